#!/bin/bash
# One attempt on the supply rejection row: a study patch applied to a scratch copy of the
# project, held by every bench of the follower at every corner of signoff/ssf.toml, after
# extraction and on the schematic.
#   benches/ssf/study/psrr/attempt.sh PATCH     (STUDY_DIR and STUDY_JOBS as for variants.sh)
set -euo pipefail
patch=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
root=$(cd "$(dirname "$0")/../../../.." && pwd)
scratch=${STUDY_DIR:-$(mktemp -d)}/$(basename "$patch" .patch)
mkdir -p "$scratch/main" "$HOME/.xschem"
git -C "$root" archive HEAD | tar -x -C "$scratch/main"
ln -sfn "$root/../shared" "$scratch/shared"
cd "$scratch/main"
patch -p1 --forward --fuzz=0 < "$patch" > patch.log
make VENV="${VENV:-$root/.venv}" all > make.log 2>&1

# A missed row makes signoff sim exit 1; the figures are still printed.
for view in extracted schematic; do
    option=()
    [ "$view" = schematic ] && option=(--schematic)
    for bench in loop zout ac op psrr startup; do
        signoff sim signoff/ssf.toml "$bench" -j "${STUDY_JOBS:-2}" --samples 0 "${option[@]}" \
            > "$view.$bench.txt" 2>&1 || true
        grep "^row " "$view.$bench.txt" | sed "s/^/$view: /" || echo "$view $bench: no row printed, see $scratch/main/$view.$bench.txt"
    done
done
