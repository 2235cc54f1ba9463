#!/bin/bash
# Size study of the follower: one variant of the size table, held on the schematic by the
# loop, zout, ac and op benches, in a scratch copy of the project.
#   benches/ssf/study/variants.sh NAME [SECTION.KEY=VALUE ...]     (m1.fingers=16 rz.l=1.5 cc.w=16)
# STUDY_CONFIG names the configuration whose corners are run (signoff/ssf.toml), and
# STUDY_CORNERS a comma list of its corners (all of them), and STUDY_JOBS the cores (2).
set -euo pipefail
name=$1
shift
root=$(cd "$(dirname "$0")/../../.." && pwd)
scratch=${STUDY_DIR:-$(mktemp -d)}/$name
config=${STUDY_CONFIG:-signoff/ssf.toml}
mkdir -p "$scratch/main" "$HOME/.xschem"
git -C "$root" archive HEAD | tar -x -C "$scratch/main"
cp "$root/$config" "$scratch/main/$config"
ln -sfn "$root/../shared" "$scratch/shared"
cd "$scratch/main"

# the variant's size table, schematic and netlist
for change in "$@"; do
    section=${change%%.*} rest=${change#*.}
    key=${rest%%=*} value=${rest#*=}
    grep -q "^\[$section\]" eisbufferlib/sizing/ssf_sizes.toml || { echo "no [$section] in the size table"; exit 1; }
    sed -i "/^\[$section\]/,/^\[/ s/^$key = .*/$key = $value/" eisbufferlib/sizing/ssf_sizes.toml
done
mkdir -p build/xschem build/spice
python3 xschem/make_eis_ssf.py eisbufferlib/sizing/ssf_sizes.toml --out build/xschem/eis_ssf.sch
cp xschem/eis_ssf.sym build/xschem/
xschem -n -s -q -x --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" --tcl 'set top_is_subckt 1' \
    -o build/xschem -N eis_ssf.spice build/xschem/eis_ssf.sch > xschem.log 2>&1
cp build/xschem/eis_ssf.spice build/spice/eis_ssf.spice
cp eisbufferlib/sizing/ssf_sizes.toml build/spice/eis_ssf.sizes.toml

# A missed row makes signoff sim exit 1; the figures are still printed.
corners=()
[ -n "${STUDY_CORNERS:-}" ] && corners=(--corner "$STUDY_CORNERS")
for bench in loop zout ac op; do
    signoff sim "$config" "$bench" -j "${STUDY_JOBS:-2}" --schematic --samples 0 "${corners[@]}" > "$bench.txt" 2>&1 || true
done
python3 - "$name" <<'PY'
import re, sys
worst = {}
for bench, figure, lowest in (("loop", "pm", True), ("zout", "rout", False), ("ac", "bw", True), ("ac", "gain", True),
                              ("op", "vin", True), ("op", "idd", False)):
    values = []
    for line in open(f"{bench}.txt"):
        match = re.match(r"^\S+ (\S+) below_vdd=(\S+) cload=2p ibias_scale=(\S+): (.*)$", line)
        if match:
            found = dict(item.split("=") for item in match.group(4).split(", ") if "=" in item)
            if figure in found:
                values.append((float(found[figure]), f"{match.group(1)} {match.group(2)} V below {match.group(3)}"))
    if not values:
        sys.exit(f"{bench}.txt: no {figure} printed")
    worst[figure] = min(values) if lowest else max(values)
print(sys.argv[1], "  ".join(f"{key} {value:.4g} at {where}" for key, (value, where) in worst.items()))
PY
