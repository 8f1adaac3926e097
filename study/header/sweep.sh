#!/usr/bin/env bash
# Header finger-count sweep

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$root"

parallel=4
out=build/header_sweep
corners=(tt_025C_1v80 ss_100C_1v60)
figures=(droop_mv off_leakage_na wake_ns inrush_ma discharge_us)
sources=(cells layout tech benches signoff lef char Makefile)

fail() {
    echo "sweep: error: $*" >&2
    exit 1
}

usage() {
    echo "usage: study/header/sweep.sh [--schematic] [N ...]" >&2
    exit 2
}

# Read the options
schematic=0
counts=()
for word in "$@"; do
    case $word in
        --schematic) schematic=1 ;;
        -*) usage ;;
        *) [[ $word =~ ^[1-9][0-9]*$ ]] || fail "not a finger count: '$word'"; counts+=("$word") ;;
    esac
done
[ ${#counts[@]} -gt 0 ] || counts=(24 32 40 48 56 64)
[ "$(printf '%s\n' "${counts[@]}" | sort | uniq -d)" = "" ] || fail "a finger count is given twice"

# Find the header, whose name carries its finger count
headers=(cells/uvhold_sc__header_*/)
[ ${#headers[@]} = 1 ] && [ -d "${headers[0]}" ] || fail "expected one cells/uvhold_sc__header_* folder, found ${#headers[@]}"
base=$(basename "${headers[0]}")

# Check the tools and the sources
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in xschem signoff ngspice; do
    command -v $tool >/dev/null || fail "$tool is not on PATH"
done
[ $schematic = 1 ] || command -v magic >/dev/null || fail "magic is not on PATH"
for source in "${sources[@]}"; do
    [ -e "$source" ] || fail "$source not found"
done
for suffix in sch sym; do
    [ -f "cells/$base/$base.$suffix" ] || fail "cells/$base/$base.$suffix not found"
done
[ $schematic = 1 ] || [ -f "cells/$base/$base.tcl" ] || fail "cells/$base/$base.tcl not found, so there is no layout to build"
[ -f benches/header.sp ] || fail "benches/header.sp not found"
mkdir -p "$HOME/.xschem"

# Copy the sources and make the variant
prepare() {
    local fingers=$1 copy=$2 cell=uvhold_sc__header_$1
    rm -rf "$copy"
    mkdir -p "$copy"
    cp -r "${sources[@]}" "$copy/"

    # Rename the cell
    if [ "$cell" != "$base" ]; then
        mv "$copy/cells/$base" "$copy/cells/$cell"
        local file
        for file in "$copy/cells/$cell/$base".*; do
            mv "$file" "$copy/cells/$cell/$cell.${file##*.}"
        done
        sed -i "s/\b$base\b/$cell/g" "$copy/cells/$cell"/* "$copy/benches/header.sp"
    fi
    grep -q "\b$cell\b" "$copy/benches/header.sp" || fail "N=$fingers: the bench does not name $cell"

    # Set the finger count of device F in the schematic
    local sheet=$copy/cells/$cell/$cell.sch
    awk -v fingers="$fingers" '
        /^C \{.*\{name=F( |$)/ { inside = 1 }
        inside && /^mult=[0-9]+$/ { $0 = "mult=" fingers; changed++ }
        inside && /^\}/ { inside = 0 }
        { print }
        END { if (changed != 1) exit 1 }
    ' "$sheet" > "$sheet.new" || fail "N=$fingers: no single mult= line of device F in $sheet"
    mv "$sheet.new" "$sheet"

    # Set the finger count of the layout
    local script=$copy/cells/$cell/$cell.tcl
    if [ -f "$script" ]; then
        [ "$(grep -cE '^set fingers [0-9]+$' "$script")" = 1 ] || fail "N=$fingers: no single 'set fingers' line in $script"
        sed -i -E "s/^set fingers [0-9]+$/set fingers $fingers/" "$script"
    fi

    # Write the configuration
    {
        echo "# Header bench on $cell"
        echo
        echo 'include = ["signoff/uvhold.limits.toml"]'
        echo "name = \"$cell\""
        echo
        echo "[library]"
        echo "cells = [\"$cell\"]"
        echo 'schematic = "cells/{cell}/{cell}.spice"'
        if [ $schematic = 0 ]; then
            echo 'layout = "build/gds/{cell}.gds"'
            echo 'lef = ["build/lef/{cell}.lef", "lef/uvhold_site.lef"]'
            echo 'parasitics = "rc"'
        fi
        echo
        echo "[[cell]]"
        echo "name = \"$cell\""
        echo 'ports = "SLEEP SLEEP_ACK VDDC VGND VNB VPB VPWR"'
        [ $schematic = 1 ] || echo 'joined = ["VGND", "VNB"]'
        echo
        echo "[[bench]]"
        echo 'name = "header"'
        echo 'deck = "benches/header.sp"'
    } > "$copy/signoff/header_sweep.toml"
}

# Read the five figures of one run, or fail
read_figures() {
    local log=$1 name value values=()
    [ -f "$log" ] || return 1
    for name in "${figures[@]}"; do
        value=$(sed -nE "s/^$name = ([-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?)$/\1/p" "$log" | tail -1)
        [ -n "$value" ] || return 1
        values+=("$value")
    done
    (IFS=,; echo "${values[*]}")
}

# Build and run one variant in its own copy
variant() {
    local fingers=$1 cell=uvhold_sc__header_$1
    local copy=$out/$fingers log=$out/$fingers.log
    local stage=() started seconds corner folder run values
    if [ $schematic = 1 ]; then
        stage=(--schematic)
    fi
    : > "$log"

    # Any failure here ends the variant, since errexit holds outside conditions
    echo "sweep: N=$fingers: copying the sources to $copy"
    prepare "$fingers" "$copy" >> "$log" 2>&1

    echo "sweep: N=$fingers: exporting the netlist"
    (cd "$copy" && cells/netlist.sh "$cell") >> "$log" 2>&1 \
        || { echo "sweep: N=$fingers failed in cells/netlist.sh, see $log" >&2; return 1; }
    grep -qE "^XF .* m=$fingers( |$)" "$copy/cells/$cell/$cell.spice" \
        || { echo "sweep: N=$fingers: the netlist has no finger device with m=$fingers, see $copy/cells/$cell/$cell.spice" >&2; return 1; }

    if [ $schematic = 0 ]; then
        echo "sweep: N=$fingers: building the layout"
        (cd "$copy" && layout/build_all.sh "$cell") >> "$log" 2>&1 \
            || { echo "sweep: N=$fingers failed in layout/build_all.sh, see $log" >&2; return 1; }
    fi

    : > "$copy/rows.csv"
    for corner in "${corners[@]}"; do
        echo "sweep: N=$fingers: simulating at $corner"
        run=build/signoff/$cell.$corner
        folder=$copy/$run/spec/header/$corner
        started=$(date +%s.%N)
        (cd "$copy" && signoff sim signoff/header_sweep.toml header --corner "$corner" "${stage[@]}" --out "$run") >> "$log" 2>&1 || true
        seconds=$(awk -v start="$started" -v end="$(date +%s.%N)" 'BEGIN { printf "%.1f", end - start }')
        if ! values=$(read_figures "$folder/run.log") || ! grep -q "^header $corner: .*droop_mv=" "$log"; then
            echo "sweep: N=$fingers failed at $corner, see $log and $folder/run.log" >&2
            return 1
        fi
        echo "$fingers,$corner,$values,$folder,$seconds" >> "$copy/rows.csv"
        echo "sweep: N=$fingers: $corner done in $seconds s: $(awk -F, -v names="${figures[*]}" '{
            split(names, name, " ")
            for (k = 1; k <= NF; k++) printf "%s%s=%.4g", (k > 1 ? " " : ""), name[k], $k
        }' <<< "$values")"
    done
}

# Stop the variants still running
stop_all() {
    local pid
    for pid in "${!running[@]}"; do
        kill -TERM -- "-$pid" 2>/dev/null || true
    done
    wait 2>/dev/null || true
}

# Run the variants, a few at once, each in its own process group
set -m
mkdir -p "$out"
rm -f "$out/sweep.csv"
mode=$([ $schematic = 1 ] && echo schematic || echo layout)
echo "sweep: N = ${counts[*]} on the $mode header, up to $parallel at once, corners ${corners[*]}"
declare -A running=()
done_count=0
pending=("${counts[@]}")
while [ ${#pending[@]} -gt 0 ] || [ ${#running[@]} -gt 0 ]; do
    if [ ${#pending[@]} -gt 0 ] && [ ${#running[@]} -lt $parallel ]; then
        variant "${pending[0]}" &
        running[$!]=${pending[0]}
        pending=("${pending[@]:1}")
        continue
    fi
    finished=
    if wait -n -p finished; then
        done_count=$((done_count + 1))
        echo "sweep: N=${running[$finished]} finished ($done_count of ${#counts[@]})"
        unset "running[$finished]"
    else
        fingers=${running[$finished]:-?}
        unset "running[$finished]"
        stop_all
        fail "N=$fingers failed, see $out/$fingers.log"
    fi
done
set +m

# Collect the rows, in the order given
header="fingers,corner,$(IFS=,; echo "${figures[*]}"),run_folder,wall_s"
{
    echo "$header"
    for fingers in "${counts[@]}"; do
        rows=$out/$fingers/rows.csv
        [ "$(wc -l < "$rows")" = ${#corners[@]} ] || fail "N=$fingers: $rows holds $(wc -l < "$rows") rows, not ${#corners[@]}"
        cat "$rows"
    done
} > "$out/sweep.csv.new"
mv "$out/sweep.csv.new" "$out/sweep.csv"
echo "sweep: wrote $out/sweep.csv"
awk -F, 'NR == 1 { printf "%-8s %-13s %9s %15s %8s %10s %13s %7s\n", "fingers", "corner", $3, $4, $5, $6, $7, $9; next }
    { printf "%-8s %-13s %9.2f %15.4f %8.3f %10.3f %13.5f %7.1f\n", $1, $2, $3, $4, $5, $6, $7, $9 }' "$out/sweep.csv"
