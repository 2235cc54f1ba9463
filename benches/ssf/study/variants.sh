#!/bin/bash
# Size study of the follower: one variant of the size table, held on the schematic by the
# loop, zout and ac benches at every corner, in a scratch copy of the project.
#   benches/ssf/study/variants.sh NAME M1_FINGERS RZ_LENGTH CC_SIDE
set -euo pipefail
name=$1 fingers=$2 rz=$3 cc=$4
root=$(cd "$(dirname "$0")/../../.." && pwd)
scratch=${STUDY_DIR:-$(mktemp -d)}/$name
mkdir -p "$scratch/main" "$HOME/.xschem"
git -C "$root" archive HEAD | tar -x -C "$scratch/main"
ln -sfn "$root/../shared" "$scratch/shared"
cd "$scratch/main"

# the variant's size table, schematic and netlist
sed -i -e "/^\[m1\]/,/^\[/ s/^fingers = .*/fingers = $fingers/" \
       -e "/^\[rz\]/,\$ s/^l = .*/l = $rz/" \
       -e "/^\[cc\]/,/^\[/ s/^w = .*/w = $cc/" -e "/^\[cc\]/,/^\[/ s/^l = .*/l = $cc/" \
       eisbufferlib/sizing/ssf_sizes.toml
mkdir -p build/xschem build/spice
python3 xschem/make_eis_ssf.py eisbufferlib/sizing/ssf_sizes.toml --out build/xschem/eis_ssf.sch
cp xschem/eis_ssf.sym build/xschem/
xschem -n -s -q -x --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" --tcl 'set top_is_subckt 1' \
    -o build/xschem -N eis_ssf.spice build/xschem/eis_ssf.sch > xschem.log 2>&1
cp build/xschem/eis_ssf.spice build/spice/eis_ssf.spice
cp eisbufferlib/sizing/ssf_sizes.toml build/spice/eis_ssf.sizes.toml

# A missed row makes signoff sim exit 1; the figures are still printed.
for bench in loop zout ac; do
    signoff sim signoff/ssf.toml "$bench" --schematic --samples 0 > "$bench.txt" 2>&1 || true
done
python3 - "$name" <<'PY'
import re, sys
worst = {}
for bench, figure, lowest in (("loop", "pm", True), ("zout", "rout", False), ("ac", "bw", True), ("ac", "gain", True)):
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
