#!/usr/bin/env bash
# Retention step schedule on a failing mismatch sample

set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/test_retention_schedule
patch_file=$root/tests/cases/benches/retention_free_step.patch
limits=$root/signoff/uvhold.limits.toml
started=$EPOCHREALTIME

# Sample 3 of signoff sim's draw with seed 20261220 at ss_100C_1v60, whose
# full 2 s sleep flipped six balloons on the free step, cut to 330 cycles
seed=612200003
cycles=330
cells="uvhold_sc__header_34 sky130_fd_sc_hd__dlclkp_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nor2_1
    sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_1 uvhold_sc__retention_dff_1"

fail() {
    echo "FAIL $*"
    exit 1
}

# Check the tools and the kit
for tool in ngspice signoff patch; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
models=${PDK_ROOT:-}/sky130A/libs.tech/combined
[ -d "$models" ] || fail "no sky130A models under PDK_ROOT ('${PDK_ROOT:-}')"

# Read a row's bound from the specification
bound() {
    awk -v row="$1" -v key="$2" '
        /^\[\[spec\]\]/ { inside = 0 }
        $1 == "name" && $3 == "\"" row "\"" { inside = 1 }
        inside && $1 == key { print $3; exit }' "$limits"
}
q0_min=$(bound retention_q0 min)
q0_max=$(bound retention_q0 max)
q1_min=$(bound retention_q1 min)
for value in "$q0_min" "$q0_max" "$q1_min"; do
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "could not read the retention rows from $limits"
done

rm -rf "$work"
mkdir -p "$work" || exit 1

# Extract the bench's cells as signoff sim does
echo "extracting the bench's cells"
# shellcheck disable=SC2086
(cd "$root" && signoff extract signoff/uvhold.toml $cells --out "$work/extract" --to "$work/cells") \
    > "$work/extract.txt" 2>&1 || fail "signoff extract failed, see $work/extract.txt"
for cell in $cells; do
    cat "$work/cells/$cell.spice" || fail "no extracted netlist for $cell"
done > "$work/cells.spice"

# Write a deck: the corner, the sample's seed and the cells, then the bench
write_deck() {
    local folder=$1 bench=$2
    mkdir -p "$folder" || return 1
    cp "$work/cells.spice" "$folder/"
    printf 'set ngbehavior=hsa\nset num_threads=1\n' > "$folder/.spiceinit"
    {
        echo "* retention at ss, 1.6 V, 100 C, sample $seed, $cycles lfo_clk cycles asleep"
        echo ".param MC_MM_SWITCH=1"
        echo ".param MC_PR_SWITCH=0"
        echo ".param corner_factor=1"
        echo ".param process_mc_factor=1"
        echo ".param mismatch_factor=1"
        for file in continuous/parameters_fet_ss continuous/parameters_res_nom continuous/parameters_cap_nom \
            continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
            continuous/models_resistors continuous/models_capacitors corners/ss corners/ss/specialized_cells \
            rescap/res_typical__cap_typical rescap/res_typical__cap_typical__lin; do
            echo ".include $models/$file.spice"
        done
        echo ".option seed=$seed gmin=1e-18"
        echo ".temp 100"
        echo ".param vdd=1.6"
        echo ".include cells.spice"
        tail -n +2 "$bench" | sed "s/^\.param lfo_period=30.5176u lfo_cycles=65535$/.param lfo_period=30.5176u lfo_cycles=$cycles/"
    } > "$folder/deck.sp"
    grep -q "lfo_cycles=$cycles\$" "$folder/deck.sp" || { echo "the bench's lfo_cycles line was not found"; return 1; }
}

# Make the two decks: the bench as it is, and a copy on the free step
mkdir -p "$work/free/benches"
cp "$root/benches/retention.sp" "$work/free/benches/"
(cd "$work/free" && patch -s -p1 < "$patch_file") || fail "$patch_file does not apply to the bench"
write_deck "$work/staged" "$root/benches/retention.sp" || fail "could not write the staged deck"
write_deck "$work/free" "$work/free/benches/retention.sp" || fail "could not write the free-step deck"

# Run both at once
# The time-out only guards against a hang, and a run that meets it fails.
echo "running the sample on the staged and the free step, about four minutes"
for name in staged free; do
    (
        cd "$work/$name" || exit
        HOME=$work/$name timeout 1200 ngspice -b deck.sp > output.txt 2>&1
        echo $? > status
    ) &
done
wait

# Read one printed figure as a number
figure() {
    awk -v name="$2" '$1 == name && $2 == "=" && NF == 3 { print $3 }' "$work/$1/output.txt"
}

# Judge a run against the retention rows
# The staged run must meet both rows and keep every balloon, and the free
# run must fail a row.
judge() {
    local name=$1 want=$2 status q0 q1 margin rows met
    status=$(cat "$work/$name/status" 2>/dev/null)
    [ "$status" = 0 ] || { echo "FAIL $name: ngspice exited '${status:-none}', see $work/$name/output.txt"; return 1; }
    q0=$(figure "$name" q0_restored)
    q1=$(figure "$name" q1_restored)
    margin=$(figure "$name" balloon_margin)
    for value in "$q0" "$q1" "$margin"; do
        [[ $value =~ ^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$ ]] ||
            { echo "FAIL $name: a figure is missing or not a number ('$value')"; return 1; }
    done
    rows=$(awk -v q0="$q0" -v q1="$q1" -v q0_min="$q0_min" -v q0_max="$q0_max" -v q1_min="$q1_min" \
        'BEGIN { print (q0 >= q0_min && q0 <= q0_max && q1 >= q1_min) }')
    if [ "$want" = 1 ]; then
        met=$(awk -v rows="$rows" -v margin="$margin" 'BEGIN { print (rows && margin > 0.9) }')
    else
        met=$rows
    fi
    if [ "$met" = "$want" ]; then
        echo "PASS $name: q0_restored $q0, q1_restored $q1, balloon_margin $margin"
    else
        echo "FAIL $name: q0_restored $q0, q1_restored $q1, balloon_margin $margin"
        return 1
    fi
}

failed=0
judge staged 1 || failed=1
judge free 0 || failed=1
seconds=$(awk -v start="$started" -v end="$EPOCHREALTIME" 'BEGIN { printf "%.0f", end - start }')
echo "retention schedule: done in $seconds s"
exit $failed
