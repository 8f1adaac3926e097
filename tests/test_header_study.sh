#!/usr/bin/env bash
# Header study script tests

set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cases=$root/tests/cases/header_study
committed=$root/cells/uvhold_sc__header_34/figures.toml
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
passed=0
failed=0
started=$EPOCHREALTIME

# Report one case
check() {
    local name=$1 ok=$2 detail=$3
    if [ "$ok" = 1 ]; then
        passed=$((passed + 1))
        echo "PASS $name: $detail"
    else
        failed=$((failed + 1))
        echo "FAIL $name: $detail"
    fi
}

# Fill a sandbox project with copies of the study scripts and the case netlists
# Each step returns on failure by hand, because errexit is off inside a function called in a condition.
fill_box() {
    local box=$1 suffix
    mkdir -p "$box"/{study/header,cells/uvhold_sc__header_34,build/extracted,benches,layout,tech,signoff,lef,char,out} || return 1
    mkdir -p "$box"/canned/{signoff,ngspice,git} "$box"/pdk/sky130A/libs.tech/{combined,xschem} || return 1
    cp "$root"/study/header/{figures.sh,ron.sh,ron.sp,sweep.sh,kit_rc.sh} "$box/study/header/" || return 1
    cp "$root/cells/netlist.sh" "$box/cells/" || return 1
    for suffix in sch sym; do
        cp "$cases/header.$suffix" "$box/cells/uvhold_sc__header_34/uvhold_sc__header_34.$suffix" || return 1
    done
    cp "$cases/header_schematic.spice" "$box/cells/uvhold_sc__header_34/uvhold_sc__header_34.spice" || return 1
    cp "$cases/header_extracted.spice" "$box/build/extracted/uvhold_sc__header_34.spice" || return 1
    cp "$cases/header_bench.sp" "$box/benches/header.sp" || return 1
    : > "$box/Makefile" || return 1
    : > "$box/pdk/sky130A/libs.tech/combined/sky130.lib.spice" || return 1
    : > "$box/pdk/sky130A/libs.tech/xschem/xschemrc" || return 1
    echo 1a2b3c4 > "$box/canned/git/head" || return 1
    : > "$box/canned/git/status"
}

# Start a case in a fresh sandbox
new_box() {
    box=$scratch/$1
    fill_box "$box" || { check "$1" 0 "could not set up the sandbox $box"; return 1; }
}

# Point a stub at a case file
can() {
    local tool=$1 run=$2 file=$3
    ln -s "$cases/$file" "$box/canned/$tool/$run.log"
}

# Give both corners of a tool their case files
can_corners() {
    local tool=$1 prefix=$2 tt_file=$3 ss_file=$4
    can "$tool" "${prefix}tt_025C_1v80" "$tt_file"
    can "$tool" "${prefix}ss_100C_1v60" "$ss_file"
}

# Run a command in the sandbox with the stubs first on PATH
run() {
    (cd "$box" && PATH="$cases/bin:$PATH" HOME="$box" PDK_ROOT="$box/pdk" CANNED="$box/canned" \
        "$@" > "$box/stdout" 2> "$box/stderr")
    status=$?
}

# Show the first error line of the last run
said() {
    local line
    line=$(grep -m1 'error' "$box/stderr" || head -1 "$box/stderr")
    echo "${line:-no message}"
}

# Expect the last run to fail with a message holding the text
expect_failure() {
    local name=$1 text=$2 detail=$3
    if [ $status = 0 ]; then
        check "$name" 0 "$detail, but it exited 0"
    elif ! grep -qF -- "$text" "$box/stderr"; then
        check "$name" 0 "$detail, but it said '$(said)' (status $status), not '$text'"
    else
        check "$name" 1 "$detail: '$(said)'"
    fi
}

# Expect a failed figures run to have left no output file
expect_no_output() {
    local name=$1 file=$2
    if [ -e "$file" ] || [ -e "$file.new" ]; then
        check "$name" 0 "a failed run left $(ls "$file"* | head -1)"
    else
        check "$name" 1 "no output file left"
    fi
}

# Compare a file with the expected one
expect_same() {
    local name=$1 got=$2 wanted=$3 detail=$4
    if [ ! -f "$got" ]; then
        check "$name" 0 "$detail, but there is no $got (status $status, '$(said)')"
    elif ! cmp -s "$got" "$wanted"; then
        check "$name" 0 "$detail, but it differs: $(diff "$wanted" "$got" | grep -m2 '^[<>]' | paste -sd ' ')"
    else
        check "$name" 1 "$detail"
    fi
}

committed_sum=$(cksum < "$committed")

echo "figures.sh"

# Give the figures run good bench and on-resistance logs
good_figures() {
    can_corners signoff figures_ "bench_tt_025C_1v80.txt" "bench_ss_100C_1v60.txt"
    can_corners ngspice "" "ron_tt_025C_1v80.txt" "ron_ss_100C_1v60.txt"
}

# Check good logs on a committed tree
figures_good() {
    new_box figures_good || return
    good_figures
    run bash study/header/figures.sh --out out/figures.toml
    expect_same figures_good "$box/out/figures.toml" "$cases/figures_expected.toml" "all twelve figures and runs as expected"
    local loads
    loads=$(sed -nE 's/^ron: .*, load ([^,]+), .*/\1/p' "$box"/build/figures_ron_{tt_025C_1v80,ss_100C_1v60}.txt 2>/dev/null | paste -sd ' ')
    check figures_good_loads "$([ "$loads" = "0.952756m 0.583669m" ] && echo 1 || echo 0)" \
        "ron.sh loaded at each corner's header peak: '$loads'"
    check figures_good_default "$([ ! -e "$box/cells/uvhold_sc__header_34/figures.toml" ] && echo 1 || echo 0)" \
        "--out kept the run off the cell's own figures.toml"
}
figures_good

# Check good logs on a changed tree
figures_changed_tree() {
    new_box figures_changed_tree || return
    good_figures
    echo " M cells/uvhold_sc__header_34/uvhold_sc__header_34.tcl" > "$box/canned/git/status"
    run bash study/header/figures.sh --out out/figures.toml
    local count
    count=$(grep -c 'on the tree of the change on 1a2b3c4"$' "$box/out/figures.toml" 2>/dev/null)
    check figures_changed_tree "$([ $status = 0 ] && [ "$count" = 12 ] && echo 1 || echo 0)" \
        "runs name the changed tree in ${count:-0} of 12 figures (status $status)"
}
figures_changed_tree

# Drop a figure from the tt bench log
figures_missing_figure() {
    new_box figures_missing_figure || return
    good_figures
    ln -sf "$cases/bench_tt_no_wake.txt" "$box/canned/signoff/figures_tt_025C_1v80.log"
    run bash study/header/figures.sh --out out/figures.toml
    expect_failure figures_missing_figure \
        "no 'wake_ns = number' line in build/signoff/figures_tt_025C_1v80/spec/header/tt_025C_1v80/run.log" \
        "tt log without wake_ns"
    expect_no_output figures_missing_figure_output "$box/out/figures.toml"
}
figures_missing_figure

# Garble a bench figure
figures_garbled() {
    local name=$1 file=$2 detail=$3
    new_box "$name" || return
    good_figures
    ln -sf "$cases/$file" "$box/canned/signoff/figures_tt_025C_1v80.log"
    run bash study/header/figures.sh --out out/figures.toml
    expect_failure "$name" "no 'droop_mv = number' line" "$detail"
    expect_no_output "${name}_output" "$box/out/figures.toml"
}
figures_garbled figures_garbled_letter bench_tt_droop_letter.txt "droop_mv = 3.9x"
figures_garbled figures_garbled_two_points bench_tt_droop_two_points.txt "droop_mv = 39.65.2"

# Leave out the ss run log
figures_missing_log() {
    new_box figures_missing_log || return
    good_figures
    rm "$box/canned/signoff/figures_ss_100C_1v60.log"
    : > "$box/canned/signoff/figures_ss_100C_1v60.nolog"
    run bash study/header/figures.sh --out out/figures.toml
    expect_failure figures_missing_log "no run log build/signoff/figures_ss_100C_1v60/spec/header/ss_100C_1v60/run.log" \
        "signoff ran at ss but wrote no run log"
    expect_no_output figures_missing_log_output "$box/out/figures.toml"
}
figures_missing_log

# Fail the ss signoff run
figures_signoff_failed() {
    new_box figures_signoff_failed || return
    good_figures
    echo "signoff: error: ngspice failed in header at ss_100C_1v60" > "$box/canned/signoff/figures_ss_100C_1v60.fail"
    run bash study/header/figures.sh --out out/figures.toml
    expect_failure figures_signoff_failed "signoff sim failed at ss_100C_1v60, see build/figures_ss_100C_1v60.txt" \
        "signoff sim exits 1 at ss"
    expect_no_output figures_signoff_failed_output "$box/out/figures.toml"
}
figures_signoff_failed

# Stand in for ron.sh with a canned table
figures_ron_table() {
    local name=$1 table=$2 text=$3 detail=$4
    new_box "$name" || return
    good_figures
    cp "$cases/ron_canned.sh" "$box/study/header/ron.sh"
    ln -s "$cases/$table" "$box/canned/ron_table.txt"
    run bash study/header/figures.sh --out out/figures.toml
    expect_failure "$name" "$text" "$detail"
    expect_no_output "${name}_output" "$box/out/figures.toml"
}
figures_ron_table figures_ron_no_corner ron_table_no_ss.txt "no ss_100C_1v60 line in build/figures_ron_ss_100C_1v60.txt" \
    "ron.sh output without the ss line"
figures_ron_table figures_ron_garbled ron_table_nan.txt "garbled tt_025C_1v80 line in build/figures_ron_tt_025C_1v80.txt" \
    "ron.sh output with nan for the tt resistance"
figures_ron_table figures_ron_zero ron_table_zero.txt "garbled tt_025C_1v80 line in build/figures_ron_tt_025C_1v80.txt" \
    "ron.sh output with 0.000 for the tt resistance"

# Fail ron.sh
figures_ron_failed() {
    new_box figures_ron_failed || return
    good_figures
    rm "$box/canned/ngspice/ss_100C_1v60.log"
    echo "Error: ngspice stopped" > "$box/canned/ngspice/ss_100C_1v60.fail"
    run bash study/header/figures.sh --out out/figures.toml
    expect_failure figures_ron_failed "study/header/ron.sh failed, see build/figures_ron_tt_025C_1v80.txt" \
        "ngspice fails at ss in ron.sh"
    expect_no_output figures_ron_failed_output "$box/out/figures.toml"
}
figures_ron_failed

# Check the options
figures_options() {
    new_box figures_options || return
    good_figures
    run bash study/header/figures.sh --out
    expect_failure figures_out_without_file "usage: study/header/figures.sh [--out FILE]" "--out with no file"
    run bash study/header/figures.sh --out missing/figures.toml
    expect_failure figures_out_no_folder "no folder for $box/missing/figures.toml" "--out into a missing folder"
}
figures_options

echo "ron.sh"

# Check good logs at a given load
ron_good() {
    new_box ron_good || return
    can_corners ngspice "" "ron_tt_025C_1v80.txt" "ron_ss_100C_1v60.txt"
    run bash study/header/ron.sh --load 0.583669m
    tail -3 "$box/stdout" > "$box/table.txt"
    if [ $status != 0 ]; then
        check ron_good 0 "exited $status: '$(said)'"
    else
        expect_same ron_good "$box/table.txt" "$cases/ron_table.txt" "both corners' table"
    fi
    local deck=$box/build/study/header/ron/ss_100C_1v60/ron.sp
    check ron_good_deck "$(grep -qx '.param iload=0.583669m finger_w=3.72' "$deck" 2>/dev/null \
        && grep -qx '.temp 100' "$deck" && echo 1 || echo 0)" "ss deck at 100 C with the load and finger width given"
}
ron_good

# Spoil the ss log
ron_bad() {
    local name=$1 file=$2 text=$3 detail=$4
    new_box "$name" || return
    can_corners ngspice "" "ron_tt_025C_1v80.txt" "$file"
    run bash study/header/ron.sh
    expect_failure "$name" "$text" "$detail"
}
ron_bad ron_error_line ron_ss_error.txt "ss_100C_1v60: ngspice reported an error" "Error line in the ss log"
ron_bad ron_missing_figure ron_ss_no_headroom.txt "no 'headroom = number' line in build/study/header/ron/ss_100C_1v60/ron.log" \
    "ss log without headroom"
ron_bad ron_garbled_figure ron_ss_garbled.txt "no 'ron_ohm = number' line in build/study/header/ron/ss_100C_1v60/ron.log" \
    "ron_ohm = 5.0.01e+01 at ss"
ron_bad ron_zero ron_ss_zero.txt "ss_100C_1v60: a resistance is not positive" "ron_ohm = 0 at ss"
ron_bad ron_negative_finger ron_ss_negative_finger.txt "ss_100C_1v60: a resistance is not positive" "negative finger resistance at ss"

# Fail ngspice at ss
ron_ngspice_failed() {
    new_box ron_ngspice_failed || return
    can ngspice tt_025C_1v80 ron_tt_025C_1v80.txt
    echo "Error: ngspice stopped" > "$box/canned/ngspice/ss_100C_1v60.fail"
    run bash study/header/ron.sh
    expect_failure ron_ngspice_failed "ss_100C_1v60: ngspice failed, see build/study/header/ron/ss_100C_1v60/ron.log" \
        "ngspice exits 1 at ss"
}
ron_ngspice_failed

# Garble the load option
ron_load() {
    local name=$1 load=$2 text=$3
    new_box "$name" || return
    can_corners ngspice "" "ron_tt_025C_1v80.txt" "ron_ss_100C_1v60.txt"
    run bash study/header/ron.sh --load "$load"
    expect_failure "$name" "$text" "--load '$load'"
}
ron_load ron_load_garbled 0.95x "not a load current: '0.95x'"
ron_load ron_load_unit 0.95mA "not a load current: '0.95mA'"

echo "sweep.sh"

# Check the finger counts
sweep_counts() {
    local name=$1 text=$2
    shift 2
    new_box "$name" || return
    run bash study/header/sweep.sh --schematic "$@"
    expect_failure "$name" "$text" "counts $*"
    check "${name}_nothing_run" "$([ ! -e "$box/build/header_sweep" ] && echo 1 || echo 0)" "no variant started"
}
sweep_counts sweep_not_a_count "not a finger count: '4x'" 36 4x
sweep_counts sweep_zero "not a finger count: '0'" 0 36
sweep_counts sweep_repeated "a finger count is given twice" 36 48 36

# Give both variants good logs, with the tt run of one of them slow
good_sweep() {
    local slow=$1 delay=$2 fingers corner
    for fingers in 36 48; do
        for corner in tt_025C_1v80 ss_100C_1v60; do
            can signoff "uvhold_sc__header_$fingers.$corner" "sweep_${fingers}_$corner.txt"
        done
    done
    echo "$delay" > "$box/canned/signoff/uvhold_sc__header_$slow.tt_025C_1v80.delay"
}

# Check the order of arrival against the order given
sweep_order() {
    local name=$1 slow=$2 first=$3 second=$4 arrival=$5
    new_box "$name" || return
    good_sweep "$slow" 0.5
    run bash study/header/sweep.sh --schematic "$first" "$second"
    local arrived
    arrived=$(sed -nE 's/^sweep: N=([0-9]+) finished .*/\1/p' "$box/stdout" | paste -sd ' ')
    cut -d, -f1-8 "$box/build/header_sweep/sweep.csv" > "$box/sweep.csv" 2>/dev/null
    if [ $status != 0 ]; then
        check "$name" 0 "exited $status: '$(said)'"
    elif [ "$arrived" != "$arrival" ]; then
        check "$name" 0 "N=$slow was to arrive last, but they arrived $arrived"
    else
        expect_same "$name" "$box/sweep.csv" "$cases/sweep_${first}_$second.csv" \
            "given $first $second, arrived $arrived, rows in the order given"
    fi
}
sweep_order sweep_order_reversed 36 36 48 "48 36"
sweep_order sweep_order_kept 36 48 36 "48 36"

# Fail one variant while the other still runs
# The slow variant waits 3 s, so a sweep that is not stopped shows in the run time as well as in the log.
sweep_failed_variant() {
    local name=$1 detail=$2
    new_box "$name" || return
    good_sweep 36 3
    rm "$box/canned/signoff/uvhold_sc__header_48.tt_025C_1v80.log"
    case $name in
        sweep_failed_signoff) echo "signoff: error: ngspice failed in header at tt_025C_1v80" \
            > "$box/canned/signoff/uvhold_sc__header_48.tt_025C_1v80.fail" ;;
        sweep_garbled_figure) can signoff uvhold_sc__header_48.tt_025C_1v80 bench_tt_droop_two_points.txt ;;
    esac
    run bash study/header/sweep.sh --schematic 36 48
    expect_failure "$name" "N=48 failed, see build/header_sweep/48.log" "$detail"
    local stopped=1
    grep -q 'N=36: simulating at ss_100C_1v60' "$box/stdout" && stopped=0
    [ -e "$box/build/header_sweep/sweep.csv" ] && stopped=0
    check "${name}_stopped" $stopped "N=36 stopped before ss and no sweep.csv written"
}
sweep_failed_variant sweep_failed_signoff "signoff sim exits 1 for N=48 at tt"
sweep_failed_variant sweep_garbled_figure "droop_mv = 39.65.2 for N=48 at tt"

echo "kit_rc.sh --compare"

# Lay out an earlier run's logs
kit_logs() {
    local base=$1 rc=$2 lumped=$3 corner work=$box/kit
    for corner in tt_025C_1v80 ss_100C_1v60; do
        mkdir -p "$work/signoff_$corner/spec/header/$corner" "$work/rc_$corner" "$work/lumped_$corner"
        ln -s "$cases/${base/CORNER/$corner}" "$work/signoff_$corner/spec/header/$corner/run.log"
        ln -s "$cases/${rc/CORNER/$corner}" "$work/rc_$corner/run.log"
        ln -s "$cases/${lumped/CORNER/$corner}" "$work/lumped_$corner/run.log"
    done
}

# Compare good pairs both ways round
kit_good() {
    local name=$1 base=$2 rc=$3 expected=$4 line=$5 detail=$6
    new_box "$name" || return
    kit_logs "$base" "$rc" kit_lumped_CORNER.txt
    run bash study/header/kit_rc.sh --work kit --compare
    if [ $status != 0 ]; then
        check "$name" 0 "exited $status: '$(said)'"
        return
    fi
    expect_same "$name" "$box/kit/table.txt" "$cases/$expected" "whole table"
    local got
    got=$(grep -E '^tt_025C_1v80 +droop_mv ' "$box/kit/table.txt" | awk '{ print $5 }')
    check "${name}_sign" "$([ "$got" = "$line" ] && echo 1 || echo 0)" "$detail gives $got for the tt droop, wanted $line"
}
kit_good kit_rc_smaller bench_CORNER.txt kit_rc_CORNER.txt kit_table.txt -8.52% "RC droop below signoff's"
kit_good kit_rc_larger kit_rc_CORNER.txt bench_CORNER.txt kit_table_swapped.txt 9.32% "RC droop above signoff's"

# Spoil one log
kit_bad() {
    local name=$1 which=$2 file=$3 text=$4 detail=$5
    new_box "$name" || return
    kit_logs bench_CORNER.txt kit_rc_CORNER.txt kit_lumped_CORNER.txt
    if [ "$file" = none ]; then
        rm "$box/kit/$which"
    else
        ln -sf "$cases/$file" "$box/kit/$which"
    fi
    run bash study/header/kit_rc.sh --work kit --compare
    expect_failure "$name" "${text//WORK/$box/kit}" "$detail"
    check "${name}_no_table" "$([ ! -e "$box/kit/table.txt" ] && echo 1 || echo 0)" "no table.txt left"
}
kit_bad kit_signoff_missing signoff_tt_025C_1v80/spec/header/tt_025C_1v80/run.log bench_tt_no_wake.txt \
    "no 'wake_ns = number' line in WORK/signoff_tt_025C_1v80/spec/header/tt_025C_1v80/run.log" "signoff log without wake_ns"
kit_bad kit_rc_missing rc_tt_025C_1v80/run.log kit_rc_tt_no_ron.txt \
    "no 'ron_ohm = number' line in WORK/rc_tt_025C_1v80/run.log" "RC log without ron_ohm"
kit_bad kit_rc_garbled rc_tt_025C_1v80/run.log bench_tt_droop_two_points.txt \
    "no 'droop_mv = number' line in WORK/rc_tt_025C_1v80/run.log" "RC log with droop_mv = 39.65.2"
kit_bad kit_rc_no_log rc_ss_100C_1v60/run.log none \
    "no run log WORK/rc_ss_100C_1v60/run.log" "RC run at ss without a log"
kit_bad kit_signoff_zero signoff_ss_100C_1v60/spec/header/ss_100C_1v60/run.log bench_ss_zero_droop.txt \
    "signoff gives droop_mv = 0 at ss_100C_1v60" "signoff droop of 0 at ss"
kit_bad kit_error_line lumped_ss_100C_1v60/run.log kit_lumped_ss_error.txt \
    "errors in WORK/lumped_ss_100C_1v60/run.log" "Error line in the ss C-only log"

# Point the comparison at a missing work folder
kit_no_work() {
    new_box kit_no_work || return
    run bash study/header/kit_rc.sh --work kit --compare
    expect_failure kit_no_work "no work folder $box/kit" "no earlier run"
}
kit_no_work

# Check that the committed figures were not touched
check committed_figures "$([ -f "$committed" ] && [ "$(cksum < "$committed")" = "$committed_sum" ] && echo 1 || echo 0)" \
    "cells/uvhold_sc__header_34/figures.toml unchanged"

# Print the count
seconds=$(awk -v start="$started" -v end="$EPOCHREALTIME" 'BEGIN { printf "%.1f", end - start }')
echo "header study: $passed passed, $failed failed in $seconds s"
[ $failed = 0 ] && [ $passed -gt 0 ]
