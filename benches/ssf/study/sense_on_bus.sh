#!/bin/bash
# Output resistance after extraction with M1's source on the out bus, against the block as drawn.
#   benches/ssf/study/sense_on_bus.sh
set -euo pipefail
root=$(cd "$(dirname "$0")/../../.." && pwd)
scratch=${STUDY_DIR:-$(mktemp -d)}
mkdir -p "$HOME/.xschem"

for variant in sense_line bus; do
    mkdir -p "$scratch/$variant/main"
    git -C "$root" archive HEAD | tar -x -C "$scratch/$variant/main"
    ln -sfn "$root/../shared" "$scratch/$variant/shared"
done
patch -d "$scratch/bus/main" -p1 --forward --fuzz=0 < "$root/benches/ssf/study/sense_on_bus.patch"

# A missed row makes signoff sim exit 1; the figures are still printed.
for variant in sense_line bus; do
    cd "$scratch/$variant/main"
    make VENV="${VENV:-$root/.venv}" all > make.log 2>&1
    signoff sim signoff/ssf.toml zout --samples 0 > zout.txt 2>&1 || true
    echo "$variant: $(grep '^row rout_corners' zout.txt || echo 'no rout_corners row printed, see zout.txt')"
done
