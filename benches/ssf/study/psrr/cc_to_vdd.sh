#!/bin/bash
# Cc returned to vdd in place of out, on the schematic netlist, in a scratch copy of the project.
#   benches/ssf/study/psrr/cc_to_vdd.sh      (STUDY_CONFIG, STUDY_DIR and STUDY_JOBS as for variants.sh)
set -euo pipefail
root=$(cd "$(dirname "$0")/../../../.." && pwd)
scratch=${STUDY_DIR:-$(mktemp -d)}/cc_to_vdd
config=${STUDY_CONFIG:-signoff/ssf.toml}
mkdir -p "$scratch/main" "$HOME/.xschem"
git -C "$root" archive HEAD | tar -x -C "$scratch/main"
cp "$root/$config" "$scratch/main/$config"
ln -sfn "$root/../shared" "$scratch/shared"
cd "$scratch/main"
make VENV="${VENV:-$root/.venv}" all > make.log 2>&1

# The layout is not redrawn, so only the schematic benches see the change.
grep -q "^XCC0 comp out " build/spice/eis_ssf.spice || { echo "no XCC0 from comp to out in the netlist"; exit 1; }
sed -i "s/^XCC0 comp out /XCC0 comp vdd /" build/spice/eis_ssf.spice

# A missed row makes signoff sim exit 1; the figures are still printed.
for bench in loop zout ac op psrr startup; do
    signoff sim "$config" "$bench" -j "${STUDY_JOBS:-2}" --schematic --samples 0 > "$bench.txt" 2>&1 || true
    grep "^row " "$bench.txt" || echo "$bench: no row printed, see $scratch/main/$bench.txt"
done
