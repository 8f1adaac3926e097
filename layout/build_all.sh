#!/usr/bin/env bash
# Cell layout build
set -euo pipefail
cd "$(dirname "$0")/.."

[ $# -gt 0 ] || { echo "usage: layout/build_all.sh CELL..." >&2; exit 2; }
[ -n "${PDK_ROOT:-}" ] || { echo "layout: PDK_ROOT is not set" >&2; exit 1; }
mkdir -p build/layout

for cell in "$@"; do
    [ -f "cells/$cell/$cell.tcl" ] || { echo "layout: cells/$cell/$cell.tcl not found" >&2; exit 1; }
    log=build/layout/$cell.log

    # Paint the cell and write mag, GDS and LEF
    if ! CELL=$cell magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
            layout/build.tcl > "$log" 2>&1 || ! grep -q "^layout: wrote $cell" "$log"; then
        tail -20 "$log" >&2
        echo "layout: $cell failed, see $log" >&2
        exit 1
    fi

    # Give the wells their own LEF pins
    tclsh layout/lef_wells.tcl "build/lef/$cell.lef"
    echo "layout: $cell done"
done
