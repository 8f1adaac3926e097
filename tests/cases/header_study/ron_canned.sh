#!/usr/bin/env bash
# Canned ron.sh table for the figures tests

set -euo pipefail

# Print the table that the case chose
echo "ron: canned table, $*"
cat "$CANNED/ron_table.txt"
