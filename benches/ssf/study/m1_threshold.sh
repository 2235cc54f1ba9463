#!/bin/bash
# M1's source-gate voltage and the input level it leaves, at -40 C and 1.62 V in every process
# section, for M1 of the size table as drawn (pfet_01v8_lvt) and with the standard-threshold pfet_01v8.
#   benches/ssf/study/m1_threshold.sh [OUT]      (build/study/m1_threshold)
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
out=${1:-build/study/m1_threshold}
lib=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
mkdir -p "$out"
cd "$out"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > .spiceinit
read -r width length fingers < <(python3 - "$root/eisbufferlib/sizing/ssf_sizes.toml" <<'PY'
import sys, tomllib
m1 = tomllib.load(open(sys.argv[1], "rb"))["m1"]
print(m1["w"], m1["l"], m1["fingers"])
PY
)

status=0
for kind in pfet_01v8_lvt pfet_01v8; do
    {
        echo ".subckt m1 d g s"
        for finger in $(seq "$fingers"); do
            echo "XF$finger d g s s sky130_fd_pr__$kind w=$width l=$length"
        done
        echo ".ends"
    } > m1.spice
    for section in tt ss ff sf fs; do
        printf '.lib %s %s\n.temp -40\n.param vdd=1.62\n.include %s\n' "$lib" "$section" \
            "$root/benches/ssf/reference.inc" > corner.spice
        name="${kind}_${section}"
        if ngspice -b "$here/m1_threshold.sp" > "$name.log" 2>&1 && ! grep -qi error "$name.log" \
            && [ "$(grep -cE '^(vsg1|input) = [-0-9.eE+]+$' "$name.log")" = 2 ]; then
            printf '%-16s %s\n' "$name" "$(grep -E '^(vsg1|input) = ' "$name.log" | tr '\n' ' ')"
        else
            echo "$name: ngspice failed, see $out/$name.log"
            status=1
        fi
    done
done
exit $status
