#!/usr/bin/env bash
# Header on-resistance at both corners

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$root"
cell=$(basename "$(ls -d cells/uvhold_sc__header_*/ | head -1)")

fail() {
    echo "ron: error: $*" >&2
    exit 1
}

usage() {
    echo "usage: study/header/ron.sh [--netlist FILE] [--load AMPS]" >&2
    exit 2
}

# Read the options
netlist=cells/$cell/$cell.spice
load=1m
while [ $# -gt 0 ]; do
    case $1 in
        --netlist) [ $# -ge 2 ] || usage; netlist=$2; shift 2 ;;
        --load) [ $# -ge 2 ] || usage; load=$2; shift 2 ;;
        *) usage ;;
    esac
done

# Check the kit, the tools and the netlists
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
models=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
[ -f "$models" ] || fail "no model library at $models"
command -v ngspice >/dev/null || fail "ngspice is not on PATH"
[ -f "$netlist" ] || fail "netlist $netlist not found"
netlist=$(cd "$(dirname "$netlist")" && pwd)/$(basename "$netlist")
grep -qi "^\.subckt $cell " "$netlist" || fail "$netlist holds no .subckt $cell"
[[ $load =~ ^[0-9.]+(e-?[0-9]+)?[munp]?$ ]] || fail "not a load current: '$load'"

# Read the finger width and count
# An extracted netlist lists every finger apart, so it takes them from the schematic.
source=$netlist
grep -qE '^XF ' "$source" || source=cells/$cell/$cell.spice
finger=$(grep -E '^XF ' "$source" || true)
[ -n "$finger" ] || fail "no finger device XF in $source"
width=$(sed -nE 's/.* W=([0-9.]+) .*/\1/p' <<< "$finger")
fingers=$(sed -nE 's/.* m=([0-9]+)( .*)?$/\1/p' <<< "$finger")
[ -n "$width" ] && [ -n "$fingers" ] || fail "no W= or m= on the XF line of $source"
echo "ron: $netlist, load $load, $fingers fingers of W=$width"

# Write one run folder a corner
deck_for() {
    local corner=$1 section=$2 temp=$3 vdd=$4 folder=$5
    mkdir -p "$folder"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$folder/.spiceinit"
    local text
    text=$(< study/header/ron.sp)
    local edits=(
        '^\.lib "\$PDK_ROOT/sky130A/libs\.tech/combined/sky130\.lib\.spice" tt$'
        ".lib \"$models\" $section"
        '^\.temp 25$' ".temp $temp"
        '^\.param vdd=1\.8$' ".param vdd=$vdd"
        '^\.param iload=1m finger_w=1\.5$' ".param iload=$load finger_w=$width"
        '^\.include cells/uvhold_sc__header_34/uvhold_sc__header_34\.spice$' ".include \"$netlist\""
    )
    local k number
    for ((k = 0; k < ${#edits[@]}; k += 2)); do
        [ "$(grep -cE "${edits[k]}" <<< "$text")" = 1 ] || fail "ron.sp: no single line matches ${edits[k]}"
        number=$(grep -nE "${edits[k]}" <<< "$text" | cut -d: -f1)
        text=$(LINE=${edits[k+1]} awk -v number="$number" 'NR == number { print ENVIRON["LINE"]; next } { print }' <<< "$text")
    done
    printf '%s\n' "$text" > "$folder/ron.sp"
}

# Read one figure from a log, or fail
figure() {
    local name=$1 log=$2 value
    value=$(sed -nE "s/^$name = ([-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?)$/\1/p" "$log" | tail -1)
    [ -n "$value" ] || fail "no '$name = number' line in $log"
    echo "$value"
}

corners=(tt_025C_1v80:tt:25:1.8 ss_100C_1v60:ss:100:1.6)
out=build/study/header/ron

# Run the corners, one ngspice each
pids=()
for entry in "${corners[@]}"; do
    IFS=: read -r corner section temp vdd <<< "$entry"
    folder=$out/$corner
    deck_for "$corner" "$section" "$temp" "$vdd" "$folder"
    echo "ron: $corner started in $folder"
    (cd "$folder" && SPICE_USERINIT_DIR=. ngspice -b ron.sp > ron.log 2>&1) &
    pids+=($!)
done
status=0
for k in "${!pids[@]}"; do
    IFS=: read -r corner _ <<< "${corners[k]}"
    if ! wait "${pids[k]}"; then
        echo "ron: $corner: ngspice failed, see $out/$corner/ron.log" >&2
        status=1
    fi
done
[ $status = 0 ] || exit 1

# Compare the header with the finger divided by the finger count
printf '%-14s %10s %12s %12s %12s %8s\n' corner ron_ohm finger_ohm hand_ohm headroom_mv ratio
for entry in "${corners[@]}"; do
    IFS=: read -r corner _ <<< "$entry"
    log=$out/$corner/ron.log
    if grep -nE '^(Error|ERROR)|error:|Timestep too small|singular' "$log" >&2; then
        fail "$corner: ngspice reported an error, see $log"
    fi
    ron=$(figure ron_ohm "$log")
    headroom=$(figure headroom "$log")
    finger_ohm=$(figure finger_ron_ohm "$log")
    awk -v corner="$corner" -v ron="$ron" -v finger="$finger_ohm" -v fingers="$fingers" -v headroom="$headroom" 'BEGIN {
        if (ron <= 0 || finger <= 0) { print "ron: error: " corner ": a resistance is not positive" > "/dev/stderr"; exit 1 }
        hand = finger / fingers
        printf "%-14s %10.3f %12.1f %12.3f %12.3f %8.4f\n", corner, ron, finger, hand, headroom * 1e3, ron / hand
    }'
done
