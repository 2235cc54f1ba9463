#!/bin/bash
# Device-level runs behind the second review's cases, one ngspice run per line below.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
out=${1:-build/review}
lib=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
mkdir -p "$out"
cd "$out"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > .spiceinit

# deck, model section, temperature, supply
runs=(
    "starve ss 125 1.98"
    "starve ff 125 1.98"
    "mim ll 27 1.8"
    "mim tt 27 1.8"
    "mim hh 27 1.8"
    "mirror ss -40 1.62"
    "mirror ss -40 1.98"
)
status=0
for run in "${runs[@]}"; do
    read -r deck section temp vdd <<< "$run"
    printf '.lib %s %s\n.temp %s\n.param vdd=%s\n' "$lib" "$section" "$temp" "$vdd" > corner.spice
    name="${deck}_${section}_${temp}_${vdd}"
    if ngspice -b "$here/$deck.sp" > "$name.log" 2>&1 && grep -E '^[a-z_0-9]+ = [-0-9.eE+]+$' "$name.log" > "$name.txt" \
        && ! grep -qi error "$name.log"; then
        printf '%-24s %s\n' "$name" "$(tr '\n' ' ' < "$name.txt")"
    else
        echo "$name: ngspice failed, see $out/$name.log"
        status=1
    fi
done
exit $status
