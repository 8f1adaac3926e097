#!/usr/bin/env bash
# Build cell layouts
set -euo pipefail
cd "$(dirname "$0")/.."
for cell in "$@"; do
    CELL=$cell magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" layout/build.tcl > build/layout_$cell.log 2>&1 || { tail -20 build/layout_$cell.log; exit 1; }
    grep "^layout:" build/layout_$cell.log
done
