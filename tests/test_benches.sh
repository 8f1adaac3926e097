#!/usr/bin/env bash
# Bench measurement tests

set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cases=$root/tests/cases/benches
work=$root/build/test_benches
only=${1:-}
passed=0
failed=0
missed=0
started=$EPOCHREALTIME
pending_names=()
pending_steps=()

# Cases that find a fault in a deck
# Each is reported as a miss and does not fail the run. One that passes
# fails the run, so that the list is cut back when the deck is fixed.
listed_misses=" step_cap_tmax "

# Stop at once without ngspice, since no case could run
if ! command -v ngspice > /dev/null; then
    echo "FAIL ngspice: not on PATH, so no case can run"
    exit 1
fi

rm -rf "$work"
mkdir -p "$work" || exit 1

# Report one case
check() {
    local name=$1 ok=$2 detail=$3
    if [[ $listed_misses == *" $name "* ]]; then
        if [ "$ok" = 1 ]; then
            failed=$((failed + 1))
            echo "FAIL $name: listed as a miss, but $detail; take it off the list"
        else
            missed=$((missed + 1))
            echo "MISS $name: $detail (listed deck fault)"
        fi
    elif [ "$ok" = 1 ]; then
        passed=$((passed + 1))
        echo "PASS $name: $detail"
    else
        failed=$((failed + 1))
        echo "FAIL $name: $detail"
    fi
}

# Copy a deck with the lines that signoff puts in place of its own
# The stand-ins are copied too, so that a case can patch its own. The copy
# drops KLU from the deck's options, because KLU stops on the stand-ins'
# switch edges with a time step too small; the measurement code is unchanged.
copy_deck() {
    local name=$1 bench=$2 folder=$work/$1
    mkdir -p "$folder" || return 1
    cp "$cases"/*.spice "$folder/" || return 1
    {
        head -n 1 "$root/benches/$bench.sp"
        echo ".param vdd=1.8"
        echo ".option gmin=1e-18"
        echo ".temp 25"
        echo ".include uvhold_sc__retention_dff_1.spice"
        echo ".include uvhold_sc__header_34.spice"
        echo ".include sky130_fd_sc_hd.spice"
        tail -n +2 "$root/benches/$bench.sp" | sed -E 's/^(\.option .*) klu$/\1/'
    } > "$folder/deck.sp"
}

# Append instance parameters to the one line that places an instance
plant() {
    local name=$1 instance=$2 values=$3 file=$work/$1/deck.sp lines
    lines=$(awk -v instance="$instance" '$1 == instance' "$file" | wc -l)
    if [ "$lines" != 1 ]; then
        echo "$instance is on $lines lines of the deck" > "$work/$name/unplanted"
        return 1
    fi
    awk -v instance="$instance" -v values="$values" '$1 == instance { $0 = $0 " " values } { print }' \
        "$file" > "$file.new" && mv "$file.new" "$file"
}

# Replace a whole line of a case's file, which must be there once
swap() {
    local name=$1 file=$work/$1/$2 old=$3 new=$4 lines
    lines=$(grep -cxF -- "$old" "$file")
    if [ "$lines" != 1 ]; then
        echo "'$old' is on $lines lines of $2" > "$work/$name/unplanted"
        return 1
    fi
    awk -v old="$old" -v new="$new" '$0 == old { print new; next } { print }' "$file" > "$file.new" \
        && mv "$file.new" "$file"
}

# Set one field of the one line that places an instance
set_field() {
    local name=$1 instance=$2 field=$3 value=$4 file=$work/$1/deck.sp lines
    lines=$(awk -v instance="$instance" '$1 == instance' "$file" | wc -l)
    if [ "$lines" != 1 ]; then
        echo "$instance is on $lines lines of the deck" > "$work/$name/unplanted"
        return 1
    fi
    awk -v instance="$instance" -v field="$field" -v value="$value" \
        '$1 == instance { $field = value } { print }' "$file" > "$file.new" && mv "$file.new" "$file"
}

# Add a netlist line ahead of the control section
add_line() {
    local name=$1 line=$2 file=$work/$1/deck.sp
    if [ "$(grep -cx '.control' "$file")" != 1 ]; then
        echo "no single .control line in the deck" > "$work/$name/unplanted"
        return 1
    fi
    awk -v line="$line" '$0 == ".control" { print line } { print }' "$file" > "$file.new" \
        && mv "$file.new" "$file"
}

# Patch a case's copy of a file with sed, which must change it
edit() {
    local name=$1 file=$work/$1/$2 script=$3
    sed "$script" "$file" > "$file.new" || return 1
    if cmp -s "$file" "$file.new"; then
        echo "sed '$script' left $2 as it was" > "$work/$name/unplanted"
        return 1
    fi
    mv "$file.new" "$file"
}

# Run a case's deck with ngspice, three at most at once
# The time-out only guards against a hang, and a case that meets it fails.
launch() {
    local name=$1 folder=$work/$1
    if [ -e "$folder/unplanted" ]; then
        echo 0 > "$folder/status"
        return
    fi
    while [ "$(jobs -rp | wc -l)" -ge 3 ]; do
        wait -n
    done
    (
        cd "$folder" || exit
        HOME=$folder timeout 300 ngspice -b deck.sp > output.txt 2>&1
        echo $? > status.new
        mv status.new status
    ) &
}

# Queue a case's judgement, to be given in order once its run is done
later() {
    pending_names+=("$1")
    shift
    pending_steps+=("$(printf '%q ' "$@")")
}

# Give the judgements of the finished cases at the head of the queue
# With "all", give every judgement left, finished or not.
drain() {
    local mode=${1:-}
    while [ ${#pending_names[@]} -gt 0 ]; do
        local name=${pending_names[0]}
        [ -z "$name" ] || [ "$mode" = all ] || [ -e "$work/$name/status" ] || return 0
        eval "${pending_steps[0]}"
        pending_names=("${pending_names[@]:1}")
        pending_steps=("${pending_steps[@]:1}")
    done
}

# Start a case and queue its judgement, unless a name part was given that it lacks
run_case() {
    [[ $1 == *"$only"* ]] || return 0
    launch "$1"
    later "$@"
    drain
}

# Print a heading in its place among the judgements
heading() {
    later "" echo "$1"
}

# Show the first error line of a case's run
said() {
    local line
    line=$(grep -m1 -i 'error' "$work/$1/output.txt" 2>/dev/null)
    echo "${line:-no error line}"
}

# Refuse a case whose plant did not take, or whose ngspice did not finish
# ngspice exits 0 at the end of its control section and 1 on an error or a
# quit 1, so any other status is a time-out, a crash or a failed start.
ran() {
    local name=$1 status
    if [ -e "$work/$name/unplanted" ]; then
        check "$name" 0 "could not plant: $(cat "$work/$name/unplanted")"
        return 1
    fi
    status=$(cat "$work/$name/status" 2>/dev/null)
    case $status in
        0|1) ;;
        124) check "$name" 0 "ngspice timed out"; return 1 ;;
        "") check "$name" 0 "ngspice did not run"; return 1 ;;
        *) check "$name" 0 "ngspice ended with status $status: '$(said "$name")'"; return 1 ;;
    esac
}

# Expect a clean run whose figures lie within their tolerances
# Figures come as triples of name, expected value and tolerance.
expect_figures() {
    local name=$1 detail=$2 output=$work/$1/output.txt status figure wanted tolerance got bad=""
    shift 2
    ran "$name" || return
    status=$(cat "$work/$name/status")
    if [ "$status" != 0 ] || grep -qi 'error' "$output"; then
        check "$name" 0 "$detail, but it exited $status: '$(said "$name")'"
        return
    fi
    while [ $# -ge 3 ]; do
        figure=$1 wanted=$2 tolerance=$3
        shift 3
        got=$(awk -v figure="$figure" '$1 == figure && $2 == "=" && NF == 3 { print $3 }' "$output")
        if ! [[ $got =~ ^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$ ]]; then
            bad="$bad, no number for $figure ('$got')"
        elif ! awk -v got="$got" -v wanted="$wanted" -v tolerance="$tolerance" \
            'BEGIN { exit !(got - wanted <= tolerance && wanted - got <= tolerance) }'; then
            bad="$bad, $figure = $got, not $wanted +- $tolerance"
        fi
    done
    if [ -n "$bad" ]; then
        check "$name" 0 "$detail$bad"
    else
        check "$name" 1 "$detail"
    fi
}

# Expect the deck to stop with its own message
# The message is a pattern, in which * stands for a number.
expect_stop() {
    local name=$1 message=$2 detail=$3 status line found=""
    ran "$name" || return
    status=$(cat "$work/$name/status")
    while IFS= read -r line; do
        [[ $line == $message ]] && found=$line
    done < "$work/$name/output.txt"
    if [ "$status" = 0 ]; then
        check "$name" 0 "$detail, but it exited 0"
    elif [ -z "$found" ]; then
        check "$name" 0 "$detail, but it said '$(said "$name")' (status $status), not '$message'"
    else
        check "$name" 1 "$detail: '$found'"
    fi
}

# Expect the deck to stop on a broken input, with whatever message
expect_abort() {
    local name=$1 detail=$2 status
    ran "$name" || return
    status=$(cat "$work/$name/status")
    if [ "$status" = 0 ]; then
        check "$name" 0 "$detail, but it exited 0 after '$(said "$name")'"
    else
        check "$name" 1 "$detail: '$(said "$name")' (status $status)"
    fi
}

# Expect the deck to pass a check and stop at a later one
# Both lines are patterns, as in expect_stop.
expect_past() {
    local name=$1 passed_line=$2 message=$3 detail=$4 line found=""
    ran "$name" || return
    while IFS= read -r line; do
        [[ $line == $passed_line ]] && found=$line
    done < "$work/$name/output.txt"
    if [ -z "$found" ]; then
        check "$name" 0 "$detail, but it stopped before '$passed_line': '$(said "$name")'"
    else
        expect_stop "$name" "$message" "$detail"
    fi
}

echo "running the cases, three at once"

heading "retention.sp"

# Set a case up on the retention deck, with instance parameters
retention() {
    local name=$1 instance
    shift
    copy_deck "$name" retention || return 1
    while [ $# -ge 2 ]; do
        plant "$name" "$1" "$2" || return 1
        shift 2
    done
}

# Check the figures of a clean run
# A run without plants holds 0 and 1 to a millionth, and the stand-in
# header wakes within a few picoseconds of its 1 ns delay.
retention retention_clean
run_case retention_clean expect_figures retention_clean "stand-ins as they are" \
    q0_restored 0 0.001 q1_restored 1 0.001 vpwr_asleep 0 0.001 vpwr_min 0 0.001 \
    balloon_margin 1 0.001 q0_stored 0 0.001 q1_stored 1 0.001 wake_ns 1 0.05

# Take the highest Q of the 0-storing flip-flops after the restore
retention q0_restored_first XR0 restored=0.30 XR14 restored=0.29
run_case q0_restored_first expect_figures q0_restored_first "Q restored to 0.30 on XR0 and 0.29 on XR14" \
    q0_restored 0.30 0.001 q1_restored 1 0.001
retention q0_restored_last XR0 restored=0.29 XR14 restored=0.30
run_case q0_restored_last expect_figures q0_restored_last "Q restored to 0.29 on XR0 and 0.30 on XR14" \
    q0_restored 0.30 0.001 q1_restored 1 0.001

# Take the lowest Q of the 1-storing flip-flops after the restore
retention q1_restored_first XR1 restored=0.70 XR15 restored=0.71
run_case q1_restored_first expect_figures q1_restored_first "Q restored to 0.70 on XR1 and 0.71 on XR15" \
    q1_restored 0.70 0.001 q0_restored 0 0.001
retention q1_restored_last XR1 restored=0.71 XR15 restored=0.70
run_case q1_restored_last expect_figures q1_restored_last "Q restored to 0.71 on XR1 and 0.70 on XR15" \
    q1_restored 0.70 0.001 q0_restored 0 0.001

# Take the lowest balloon margin over both nets of all flip-flops
# The deck's first loop holds the even balloon and odd balloon_n nets and
# its second loop the others, so each case puts the lowest margin at one
# end of the order and the next lowest, on the other kind of net, at the
# other end.
retention margin_balloon_early XR0 drift=0.20 XR14 drift_n=0.19
run_case margin_balloon_early expect_figures margin_balloon_early \
    "margin 0.80 on xr0.balloon, first, and 0.81 on xr14.balloon_n" balloon_margin 0.80 0.001
retention margin_balloon_late XR15 drift=0.20 XR1 drift_n=0.19
run_case margin_balloon_late expect_figures margin_balloon_late \
    "margin 0.80 on xr15.balloon, last, and 0.81 on xr1.balloon_n" balloon_margin 0.80 0.001
retention margin_balloon_n_early XR1 drift_n=0.20 XR15 drift=0.19
run_case margin_balloon_n_early expect_figures margin_balloon_n_early \
    "margin 0.80 on xr1.balloon_n, in the first loop, and 0.81 on xr15.balloon" balloon_margin 0.80 0.001
retention margin_balloon_n_late XR14 drift_n=0.20 XR0 drift=0.19
run_case margin_balloon_n_late expect_figures margin_balloon_n_late \
    "margin 0.80 on xr14.balloon_n, in the second loop, and 0.81 on xr0.balloon" balloon_margin 0.80 0.001

# Take the lowest VPWR, early in the sleep and then late
# VPWR lags the dip by about 20 ps while the target rises out of it, so the
# early low reads up to 0.003 above the dip.
retention vpwr_min_early XH1 "dip=-0.06 settle=-0.04" XH2 "dip=-0.06 settle=-0.04"
run_case vpwr_min_early expect_figures vpwr_min_early "VPWR dips to -0.06 and settles at -0.04" \
    vpwr_min -0.06 0.003 vpwr_asleep -0.04 0.001
retention vpwr_min_late XH1 "dip=-0.04 settle=-0.06" XH2 "dip=-0.04 settle=-0.06"
run_case vpwr_min_late expect_figures vpwr_min_late "VPWR dips to -0.04 and settles at -0.06" \
    vpwr_min -0.06 0.001 vpwr_asleep -0.06 0.001

# Check the stored 0 before the save, at 0.11 and 0.09 of VPWR
message="Error: retention: Q does not hold the stored 0 and 1 before the save"
retention q0_stored_first XR0 qlevel=0.11 XR14 qlevel=0.09
run_case q0_stored_first expect_stop q0_stored_first "$message" "Q at 0.11 on XR0 and 0.09 on XR14"
retention q0_stored_last XR0 qlevel=0.09 XR14 qlevel=0.11
run_case q0_stored_last expect_stop q0_stored_last "$message" "Q at 0.09 on XR0 and 0.11 on XR14"
retention q0_stored_inside XR0 qlevel=0.085 XR14 qlevel=0.09
run_case q0_stored_inside expect_figures q0_stored_inside "Q at 0.085 on XR0 and 0.09 on XR14" \
    q0_stored 0.09 0.001 q1_stored 1 0.001

# Check the stored 1 before the save, at 0.89 and 0.91 of VPWR
retention q1_stored_first XR1 qlevel=0.89 XR15 qlevel=0.91
run_case q1_stored_first expect_stop q1_stored_first "$message" "Q at 0.89 on XR1 and 0.91 on XR15"
retention q1_stored_last XR1 qlevel=0.91 XR15 qlevel=0.89
run_case q1_stored_last expect_stop q1_stored_last "$message" "Q at 0.91 on XR1 and 0.89 on XR15"
retention q1_stored_inside XR1 qlevel=0.915 XR15 qlevel=0.91
run_case q1_stored_inside expect_figures q1_stored_inside "Q at 0.915 on XR1 and 0.91 on XR15" \
    q1_stored 0.91 0.001 q0_stored 0 0.001

# Check the wake against RESTORE, 20 ns after SLEEP falls
# The stand-in header turns on at the first time point past its delay, so
# the wake reads within a few tens of picoseconds of it, 19.77 ns for 19.8.
retention wake_inside XH1 wake=19.8n XH2 wake=19.8n
run_case wake_inside expect_figures wake_inside "headers back 19.8 ns after SLEEP falls" wake_ns 19.8 0.1
retention wake_after_restore XH1 wake=20.2n XH2 wake=20.2n
run_case wake_after_restore expect_stop wake_after_restore \
    "Error: retention: VPWR reaches 90% only after RESTORE rises" "headers back 20.2 ns after SLEEP falls"

# Check that VPWR returns before the run ends, 36 ns after SLEEP falls
retention vpwr_return_inside XH1 wake=35.8n XH2 wake=35.8n
run_case vpwr_return_inside expect_stop vpwr_return_inside \
    "Error: retention: VPWR reaches 90% only after RESTORE rises" "headers back 35.8 ns after SLEEP falls"
retention vpwr_never_returns XH1 wake=36.2n XH2 wake=36.2n
run_case vpwr_never_returns expect_stop vpwr_never_returns \
    "Error: retention: VPWR did not return after the sleep" "headers back 36.2 ns after SLEEP falls"

# Check the step cap in the awake windows
# No instance line reaches the steps, so these cases patch the grid and the
# analysis line. Grid points 1.92 caps apart give a largest step of
# 50.5 ps in the write window, whose cap is 50 ps, and a maximum step of
# 10 ms lets ngspice step over grid points, as the deck says.
message="Error: retention: a step of * s in the window from * s exceeds its cap"
retention step_cap_spacing
swap step_cap_spacing deck.sp "let spacings = 0.95 * caps" "let spacings = 1.92 * caps"
run_case step_cap_spacing expect_stop step_cap_spacing "$message" "grid points 1.92 caps apart"

# Check a step that starts in a window and ends past it
# Without the collapse window's last two points, ngspice crosses the
# window's end in a 60.9 ps step. Without the last one only, every step
# stays within the cap.
retention step_cap_crossing
swap step_cap_crossing deck.sp "* Fill the awake windows and the stage in time order" \
    "let counts[2] = counts[2] - 2"
run_case step_cap_crossing expect_stop step_cap_crossing "$message" \
    "the collapse window's last two grid points dropped"
retention step_cap_crossing_inside
swap step_cap_crossing_inside deck.sp "* Fill the awake windows and the stage in time order" \
    "let counts[2] = counts[2] - 1"
run_case step_cap_crossing_inside expect_figures step_cap_crossing_inside \
    "the collapse window's last grid point dropped" q0_restored 0 0.001 balloon_margin 1 0.001
retention step_cap_tmax
set_field step_cap_tmax .tran 5 10m
run_case step_cap_tmax expect_stop step_cap_tmax "$message" "a maximum step of 10 ms"

# Check the cap of the sleep past the stage, 0.5 ms to 0.1%
message="Error: retention: a step in the sleep exceeds its cap by a factor of *"
retention sleep_step_past
set_field sleep_step_past .tran 5 0.501m
run_case sleep_step_past expect_stop sleep_step_past "$message" "a maximum step of 0.501 ms"
retention sleep_step_inside
set_field sleep_step_inside .tran 5 0.50025m
run_case sleep_step_inside expect_figures sleep_step_inside "a maximum step of 0.50025 ms" \
    q0_restored 0 0.001 q1_restored 1 0.001 balloon_margin 1 0.001

# Check the staged cap, a tenth of the time since SLEEP rose
# ngspice starts small after each stage point, so the points must lie more
# than twice the cap apart before a step passes it. At 2.1 tenths of the
# elapsed time apart the largest step is 1.007 of its cap.
retention stage_spacing_past
swap stage_spacing_past deck.sp "let stage_ratio = 1 + 0.95 * growth" "let stage_ratio = 1 + 2.1 * growth"
run_case stage_spacing_past expect_stop stage_spacing_past "$message" \
    "stage points 2.1 tenths of the elapsed time apart"
retention stage_spacing_inside
swap stage_spacing_inside deck.sp "let stage_ratio = 1 + 0.95 * growth" "let stage_ratio = 1 + 2.0 * growth"
run_case stage_spacing_inside expect_figures stage_spacing_inside \
    "stage points 2.0 tenths of the elapsed time apart" q0_restored 0 0.001 balloon_margin 1 0.001

# Check that the stage ends before the wake window opens
# The stage ends 5.1895 ms after SLEEP rises. A sleep of 170 lfo_clk cycles
# opens the wake window at 5.1880 ms and one of 171 cycles at 5.2185 ms.
message="Error: retention: the sleep ends before the staged cap reaches the sleep step"
retention sleep_short_past
swap sleep_short_past deck.sp ".param lfo_period=30.5176u lfo_cycles=65535" \
    ".param lfo_period=30.5176u lfo_cycles=170"
run_case sleep_short_past expect_stop sleep_short_past "$message" "a sleep of 170 lfo_clk cycles"
retention sleep_short_inside
swap sleep_short_inside deck.sp ".param lfo_period=30.5176u lfo_cycles=65535" \
    ".param lfo_period=30.5176u lfo_cycles=171"
run_case sleep_short_inside expect_figures sleep_short_inside "a sleep of 171 lfo_clk cycles" \
    q0_restored 0 0.001 q1_restored 1 0.001 balloon_margin 1 0.001

# Check that the stored window holds points, from 6 ns after the write to the save
retention window_empty
swap window_empty deck.sp ".param write_at=4n hold_at=10n save_at=14n sleep_at=24n" \
    ".param write_at=4n hold_at=10n save_at=9.9n sleep_at=24n"
run_case window_empty expect_stop window_empty \
    "Error: retention: a window of the sequence holds no time points" \
    "SAVE at 9.9 ns, the window closing before it opens"
retention window_inside
swap window_inside deck.sp ".param write_at=4n hold_at=10n save_at=14n sleep_at=24n" \
    ".param write_at=4n hold_at=10n save_at=10.1n sleep_at=24n"
run_case window_inside expect_figures window_inside "SAVE at 10.1 ns" q0_stored 0 0.001 q1_stored 1 0.001

# Check the reading of the balloon nets
# The deck takes a margin below minus the supply for a net it could not
# read. On the 1-storing XR1, whose balloon net holds 1, a drift of 1.95
# puts that net at -0.95 of VDDC and a drift of 2.05 at -1.05. The store
# overshoots VDDC by about 0.6% during the save, which takes the net 0.02
# further down for a moment, so the cases keep clear of that.
retention balloon_read_inside XR1 drift=1.95
run_case balloon_read_inside expect_figures balloon_read_inside "xr1.balloon at -0.95 of VDDC" \
    balloon_margin -0.95 0.001
retention balloon_read_past XR1 drift=2.05
run_case balloon_read_past expect_stop balloon_read_past "Error: retention: xr1.balloon could not be read" \
    "xr1.balloon at -1.05 of VDDC"

# Break the flip-flop stand-in
retention retention_no_balloon
edit retention_no_balloon uvhold_sc__retention_dff_1.spice 's/\<balloon_n\>/store_n/g; s/\<balloon\>/store/g'
run_case retention_no_balloon expect_stop retention_no_balloon \
    "Error: retention: xr0.balloon could not be read" \
    "stand-in without the balloon nets"
retention retention_floating_q
edit retention_floating_q uvhold_sc__retention_dff_1.spice 's/^B_Q Q VGND/B_Q q_open VGND/'
run_case retention_floating_q expect_abort retention_floating_q "stand-in with Q left floating"

heading "clock_load.sp"

# Set a case up on the clock-load deck, with instance parameters
clock_load() {
    local name=$1
    shift
    copy_deck "$name" clock_load || return 1
    while [ $# -ge 2 ]; do
        plant "$name" "$1" "$2" || return 1
        shift 2
    done
}

# Check the figures of a clean run
# The CLK charges and capacitances come out exact. The energies are the
# inner node's charge, 2 fF and 5 fF at 1.8 V, and the leakage, 1 nA and
# 2 nA, read within 1%, since the switch that charges the node turns on
# between time points.
clock_load clock_load_clean
run_case clock_load_clean expect_figures clock_load_clean "stand-ins as they are" \
    clk_cap_ratio 1.3333 0.001 clk_cap_ff 2 0.001 kit_clk_cap_ff 1.5 0.001 \
    clk_cap_second_ff 2 0.001 kit_clk_cap_second_ff 1.5 0.001 \
    clk_cap_second_ratio 1 0.001 kit_clk_cap_second_ratio 1 0.001 \
    energy_per_cycle_fj 6.487 0.065 kit_energy_per_cycle_fj 16.214 0.16 \
    energy_per_cycle_d1_fj 6.487 0.065 kit_energy_per_cycle_d1_fj 16.214 0.16 \
    energy_second_fj 6.494 0.065 kit_energy_second_fj 16.229 0.16 \
    energy_second_ratio 1.001 0.01 kit_energy_second_ratio 1.001 0.01

# Check the supply read from the operating point
clock_load supply_zero
set_field supply_zero VPWR_LOW 4 0
run_case supply_zero expect_stop supply_zero "Error: clock_load: the supply is not positive" "VPWR_LOW at 0 V"
clock_load supply_small
set_field supply_small VPWR_LOW 4 1m
run_case supply_small expect_past supply_small "clock_load: CLK low, small-signal capacitance *" \
    "Error: clock_load: Q of a cell with D low rises above 10% of the supply" \
    "VPWR_LOW at 1 mV passes the supply check, and with every clock swinging 1 mV the run stops at Q"

# Check the small-signal CLK capacitance of each cell
message="Error: clock_load: a small-signal CLK capacitance is not positive"
clock_load cap_negative XLOW cclk=-0.01f
run_case cap_negative expect_stop cap_negative "$message" "-0.01 fF on XLOW"
clock_load kit_cap_negative XKIT_LOW cclk=-0.01f
run_case kit_cap_negative expect_stop kit_cap_negative "$message" "-0.01 fF on XKIT_LOW"
clock_load cap_small XLOW cclk=0.01f XKIT_LOW cclk=0.01f
run_case cap_small expect_figures cap_small "0.01 fF on XLOW and XKIT_LOW" \
    clk_cap_second_ff 0.01 0.0001 kit_clk_cap_second_ff 0.01 0.0001

# Feed a CLK through a planted source in series
# The planted source takes a share of the CLK source's voltage, from 0
# outside its window to the given share inside, through steps about 100 ps
# wide that keep the charge integrals exact.
skew_clock() {
    local name=$1 cell=$2 share=$3 opens=$4 closes=$5
    clock_load "$name" || return
    set_field "$name" "VCLK_${cell^^}" 2 "clk_${cell}_source" || return
    add_line "$name" "B_SKEW clk_${cell}_source clk_$cell V = v(clk_${cell}_source) * $share
+ * 0.25 * (1 + tanh((time - $opens) / 5e-11)) * (1 - tanh((time - $closes) / 5e-11))"
}

# Check the period of the short run, 4 ns, to 40 ps either way
# In a window from CLK low to CLK high, CLK keeps a gain g of its source,
# so a rise crosses half the supply 50 ps / g - 50 ps late on its 100 ps
# slope. A share of 41 / 91 leaves g = 50 / 91 and the rise 41 ps late. The
# first rise late shortens the period, and the second rise late lengthens
# it. The long run's CLK is high through the second window and stays above
# half the supply there.
message="Error: clock_load: high, CLK does not run at the 4E-09 s period"
skew_clock period_4ns_short high "41 / 91" 1.5e-9 2.5e-9
run_case period_4ns_short expect_stop period_4ns_short "$message" "first rise of clk_high 41 ps late"
skew_clock period_4ns_short_inside high "39 / 89" 1.5e-9 2.5e-9
run_case period_4ns_short_inside expect_figures period_4ns_short_inside "first rise of clk_high 39 ps late" \
    clk_cap_ff 2 0.001
message="Error: clock_load: low, CLK does not run at the 4E-09 s period"
skew_clock period_4ns_long low "41 / 91" 5.5e-9 6.5e-9
run_case period_4ns_long expect_stop period_4ns_long "$message" "second rise of clk_low 41 ps late"
skew_clock period_4ns_long_inside low "39 / 89" 5.5e-9 6.5e-9
run_case period_4ns_long_inside expect_figures period_4ns_long_inside "second rise of clk_low 39 ps late" \
    clk_cap_ff 2 0.001

# Check the period of the long run, 8 ns, to 80 ps either way
# Here the planted source takes all of the CLK source's voltage and so holds
# CLK low, and a rise crosses half the supply where the hold ends, after
# its source has settled high. The clean rises are at 3.95 ns and 11.95 ns.
# In the short run the holds only bring a fall forward.
message="Error: clock_load: kit_low, CLK does not run at the 8E-09 s period"
skew_clock period_8ns_short kit_low 1 3.5e-9 4.031e-9
run_case period_8ns_short expect_stop period_8ns_short "$message" \
    "first rise of clk_kit_low 81 ps late in the long run"
skew_clock period_8ns_short_inside kit_low 1 3.5e-9 4.029e-9
run_case period_8ns_short_inside expect_figures period_8ns_short_inside \
    "first rise of clk_kit_low 79 ps late in the long run" kit_clk_cap_ff 1.5 0.001
message="Error: clock_load: kit_high, CLK does not run at the 8E-09 s period"
skew_clock period_8ns_long kit_high 1 11.5e-9 12.031e-9
run_case period_8ns_long expect_stop period_8ns_long "$message" \
    "second rise of clk_kit_high 81 ps late in the long run"
skew_clock period_8ns_long_inside kit_high 1 11.5e-9 12.029e-9
run_case period_8ns_long_inside expect_figures period_8ns_long_inside \
    "second rise of clk_kit_high 79 ps late in the long run" kit_clk_cap_ff 1.5 0.001

# Check that Q holds D in the short run, at 0.11 and 0.89 of VPWR
message="Error: clock_load: Q of a cell with D low rises above 10% of the supply"
clock_load q_low XLOW qlevel=0.11
run_case q_low expect_stop q_low "$message" "q_low at 0.11"
clock_load q_kit_low XKIT_LOW qlevel=0.11
run_case q_kit_low expect_stop q_kit_low "$message" "q_kit_low at 0.11"
message="Error: clock_load: Q of a cell with D high falls below 90% of the supply"
clock_load q_high XHIGH qlevel=0.89
run_case q_high expect_stop q_high "$message" "q_high at 0.89"
clock_load q_kit_high XKIT_HIGH qlevel=0.89
run_case q_kit_high expect_stop q_kit_high "$message" "q_kit_high at 0.89"
clock_load q_inside XLOW qlevel=0.09 XKIT_LOW qlevel=0.09 XHIGH qlevel=0.91 XKIT_HIGH qlevel=0.91
run_case q_inside expect_figures q_inside "Q at 0.09 with D low and 0.91 with D high" clk_cap_ff 2 0.001

# Check Q with D low in the long run
# The planted level starts at 21.5 ns, after the short run's counted cycles
# end at 21 ns and within the long run's, from 10 ns to 26 ns.
message="Error: clock_load: Q of a cell with D low rises above 10% of the supply"
clock_load q_low_long XLOW "qlevel=0.11 qfrom=21.5n"
run_case q_low_long expect_past q_low_long "clock_load: * time points at the 8E-09 s period" "$message" \
    "q_low at 0.11 from 21.5 ns"
clock_load q_kit_low_long XKIT_LOW "qlevel=0.11 qfrom=21.5n"
run_case q_kit_low_long expect_past q_kit_low_long \
    "clock_load: * time points at the 8E-09 s period" "$message" \
    "q_kit_low at 0.11 from 21.5 ns"
clock_load q_low_long_inside XLOW "qlevel=0.09 qfrom=21.5n" XKIT_LOW "qlevel=0.09 qfrom=21.5n"
run_case q_low_long_inside expect_figures q_low_long_inside "q_low and q_kit_low at 0.09 from 21.5 ns" \
    energy_second_ratio 1.001 0.01

# Check that each edge's CLK charge is positive
# A leak of R from CLK to VPWR takes (P / 4 - slew / 2) / R off the rising
# charge over swing and adds (P / 4 + slew / 2) / R to the falling one, with
# P = 4 ns and slew = 100 ps, and a leak to ground does the reverse. The
# edge goes below zero at R = 475 kohm on our cell's 2 fF and at 633 kohm
# on the kit's 1.5 fF. Just above zero, the edges differ by far more than 2%.
clock_load rise_negative XLOW clk_to_vpwr=470k
run_case rise_negative expect_stop rise_negative \
    "Error: clock_load: low, a CLK edge's charge is not positive" \
    "470 kohm from CLK to VPWR in XLOW, rising charge -0.021 fF"
clock_load rise_small XLOW clk_to_vpwr=480k
run_case rise_small expect_stop rise_small \
    "Error: clock_load: low, the CLK charges of the two edges differ by more than 2%" \
    "480 kohm from CLK to VPWR in XLOW, rising charge 0.021 fF"
clock_load fall_negative XKIT_HIGH clk_to_vgnd=625k
run_case fall_negative expect_stop fall_negative \
    "Error: clock_load: kit_high, a CLK edge's charge is not positive" \
    "625 kohm from CLK to ground in XKIT_HIGH, falling charge -0.020 fF"
clock_load fall_small XKIT_HIGH clk_to_vgnd=640k
run_case fall_small expect_stop fall_small \
    "Error: clock_load: kit_high, the CLK charges of the two edges differ by more than 2%" \
    "640 kohm from CLK to ground in XKIT_HIGH, falling charge 0.016 fF"

# Check the 2% between the edges, with either edge the larger
# The same leaks part the edges by 2 ns / R, which passes 2% of their mean
# below 49.98 Mohm on our cell and 66.63 Mohm on the kit's.
message="Error: clock_load: high, the CLK charges of the two edges differ by more than 2%"
clock_load rise_larger XHIGH clk_to_vgnd=49.5meg
run_case rise_larger expect_stop rise_larger "$message" "49.5 Mohm from CLK to ground in XHIGH"
clock_load rise_larger_inside XHIGH clk_to_vgnd=50.5meg
run_case rise_larger_inside expect_figures rise_larger_inside "50.5 Mohm from CLK to ground in XHIGH" \
    clk_cap_ff 2 0.001
message="Error: clock_load: kit_low, the CLK charges of the two edges differ by more than 2%"
clock_load fall_larger XKIT_LOW clk_to_vpwr=66meg
run_case fall_larger expect_stop fall_larger "$message" "66 Mohm from CLK to VPWR in XKIT_LOW"
clock_load fall_larger_inside XKIT_LOW clk_to_vpwr=67.3meg
run_case fall_larger_inside expect_figures fall_larger_inside "67.3 Mohm from CLK to VPWR in XKIT_LOW" \
    kit_clk_cap_ff 1.5007 0.0005

# Check that the energy a cycle is positive
# Without the inner charge, the leakage alone gives 0.0072 fJ a cycle.
clock_load energy_negative XLOW "cint=0 leak=-1n"
run_case energy_negative expect_stop energy_negative \
    "Error: clock_load: low, the energy a cycle is not positive" \
    "XLOW feeding 1 nA into VPWR"
clock_load kit_energy_negative XKIT_HIGH "cint=0 leak=-1n"
run_case kit_energy_negative expect_stop kit_energy_negative \
    "Error: clock_load: kit_high, the energy a cycle is not positive" "XKIT_HIGH feeding 1 nA into VPWR"
clock_load energy_small XLOW "cint=0 leak=1n" XKIT_HIGH "cint=0 leak=1n"
run_case energy_small expect_figures energy_small "XLOW and XKIT_HIGH drawing 1 nA only" \
    energy_per_cycle_fj 0.0072 0.0002 kit_energy_per_cycle_d1_fj 0.0072 0.0002

# Break the stand-ins and the wiring
clock_load clock_load_floating_q
edit clock_load_floating_q uvhold_sc__retention_dff_1.spice 's/^B_Q Q VGND/B_Q q_open VGND/'
run_case clock_load_floating_q expect_abort clock_load_floating_q "our stand-in with Q left floating"
clock_load clock_load_missing_q
set_field clock_load_missing_q XLOW 4 q_elsewhere
run_case clock_load_missing_q expect_abort clock_load_missing_q "XLOW's Q on a net the deck does not read"
clock_load clock_load_missing_cell
edit clock_load_missing_cell sky130_fd_sc_hd.spice '/^\.subckt sky130_fd_sc_hd__dfrtp_1/,/^\.ends/d'
run_case clock_load_missing_cell expect_abort clock_load_missing_cell \
    "no stand-in for sky130_fd_sc_hd__dfrtp_1"

# Give the remaining judgements
wait
drain all

# Print the count
seconds=$(awk -v start="$started" -v end="$EPOCHREALTIME" 'BEGIN { printf "%.1f", end - start }')
echo "benches: $passed passed, $failed failed, $missed listed misses in $seconds s"
[ $failed = 0 ] && [ $passed -gt 0 ]
