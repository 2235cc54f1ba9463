#!/bin/bash
# One design attempt on the delay line, run after extraction in a scratch copy of the project.
#   benches/delay_line/study/attempt.sh NAME [SECTION.KEY=VALUE ...]     (starve_n.l=3 replica_n.l=3)
# STUDY_PATCH names a patch of the tree, applied before the size changes. STUDY_CORNERS is a comma
# list of corners (sf_cold_1v98_rlow,sf_hot_1v98_rlow,ff_hot_high,tt). STUDY_SAMPLES mismatch
# samples (none) are drawn at each corner of STUDY_SAMPLE_CORNERS (tt). STUDY_JOBS is the cores (2).
set -euo pipefail
name=$1
shift
root=$(cd "$(dirname "$0")/../../.." && pwd)
scratch=${STUDY_DIR:-$(mktemp -d)}/$name
sizes=eisbufferlib/sizing/delay_line_sizes.toml
patch_file=${STUDY_PATCH:+$(realpath "$STUDY_PATCH")}
mkdir -p "$scratch/main" "$HOME/.xschem"
git -C "$root" archive HEAD | tar -x -C "$scratch/main"
ln -sfn "$root/../shared" "$scratch/shared"
cd "$scratch/main"

# the variant
if [ -n "$patch_file" ]; then
    patch -p1 --forward --fuzz=0 < "$patch_file"
fi
cp "$sizes" ../sizes.toml
for change in "$@"; do
    section=${change%%.*} rest=${change#*.}
    key=${rest%%=*} value=${rest#*=}
    grep -q "^\[$section\]" "$sizes" || { echo "no [$section] in the size table"; exit 1; }
    sed -i "/^\[$section\]/,/^\[/ s/^$key = .*/$key = $value/" "$sizes"
done
diff ../sizes.toml "$sizes" || true
make VENV="${VENV:-$root/.venv}" all > make.log 2>&1

# A missed row makes signoff sim exit 1; the figures are still printed.
jobs=${STUDY_JOBS:-2}
signoff sim signoff/delay_line.toml delay replica -j "$jobs" --samples 0 \
    --corner "${STUDY_CORNERS:-sf_cold_1v98_rlow,sf_hot_1v98_rlow,ff_hot_high,tt}" --out build/nominal \
    > nominal.txt 2>&1 || true
echo "$name, without mismatch:"
grep '^row ' nominal.txt || { echo "no row printed, see $scratch/main/nominal.txt"; exit 1; }

if [ "${STUDY_SAMPLES:-0}" -gt 0 ]; then
    for corner in ${STUDY_SAMPLE_CORNERS:-tt}; do
        signoff sim signoff/delay_line.toml delay -j "$jobs" --samples "$STUDY_SAMPLES" --corner "$corner" \
            --out "build/samples_$corner" > "samples_$corner.txt" 2>&1 || true
        echo "$name, $STUDY_SAMPLES samples at $corner:"
        grep -E '^row (stage_spread|tuning_mismatch)' "samples_$corner.txt" \
            || { echo "no row printed, see $scratch/main/samples_$corner.txt"; exit 1; }
    done
fi
