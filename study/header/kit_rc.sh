#!/usr/bin/env bash
# Header bench with RC kit cells

set -euo pipefail

started_in=$PWD
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$root"

fail() {
    echo "kit_rc: error: $*" >&2
    exit 1
}

usage() {
    echo "usage: study/header/kit_rc.sh [--work DIR] [--compare]" >&2
    exit 2
}

config=signoff/uvhold.toml
bench=benches/header.sp
corners=(tt_025C_1v80 ss_100C_1v60)
cells=(sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dlclkp_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__buf_2)
figures=(droop_mv off_leakage_na wake_ns inrush_ma discharge_us ron_ohm header_peak_ma)
work=
compare_only=0
start=$SECONDS

# Read the options
# --compare redoes only the log checks and the table, from an earlier run's work folder.
# A relative --work is taken from the folder the script was started in, not the project root.
while [ $# -gt 0 ]; do
    case $1 in
        --work) [ $# -ge 2 ] && [ -n "$2" ] || usage; work=$2; shift 2 ;;
        --compare) compare_only=1; shift ;;
        *) usage ;;
    esac
done
if [ -z "$work" ]; then
    work=build/kit_rc
elif [[ $work != /* ]]; then
    work=$started_in/$work
fi

# Read one figure from a log, or fail
figure() {
    local name=$1 log=$2 value
    value=$(sed -nE "s/^$name = ([-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?)$/\1/p" "$log" | tail -1)
    [ -n "$value" ] || fail "no '$name = number' line in $log"
    echo "$value"
}

# Check the RC runs' logs and compare their figures with signoff's
compare() {
    local corner variant copy errors name base rc lumped
    rm -f "$work/table.txt" "$work/table.txt.part"

    # Check the logs for errors, with signoff's patterns
    for corner in "${corners[@]}"; do
        for variant in rc lumped; do
            copy=$work/${variant}_$corner
            [ -f "$copy/run.log" ] || fail "no run log $copy/run.log"
            errors=$(grep -E '^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit' "$copy/run.log" | grep -vE '^\s*(Error|ERROR)\s*=' | head -5 || true)
            [ -z "$errors" ] || fail "errors in $copy/run.log: $errors"
        done
    done

    # Compare the figures
    {
        printf '%-13s %-15s %14s %14s %9s %14s %9s\n' corner figure "signoff (C)" "RC kit" "change" "RC, C-only" "change"
        for corner in "${corners[@]}"; do
            for name in "${figures[@]}"; do
                base=$(figure "$name" "$work/signoff_$corner/spec/header/$corner/run.log")
                rc=$(figure "$name" "$work/rc_$corner/run.log")
                lumped=$(figure "$name" "$work/lumped_$corner/run.log")
                awk -v corner="$corner" -v name="$name" -v base="$base" -v rc="$rc" -v lumped="$lumped" 'BEGIN {
                    if (base == 0) { print "kit_rc: error: signoff gives " name " = 0 at " corner > "/dev/stderr"; exit 1 }
                    printf "%-13s %-15s %14.6g %14.6g %8.2f%% %14.6g %8.2f%%\n", corner, name, base, rc,
                        100 * (rc - base) / (base < 0 ? -base : base), lumped, 100 * (lumped - base) / (base < 0 ? -base : base)
                }' || fail "could not compare $name at $corner"
            done
        done
    } > "$work/table.txt.part"
    mv "$work/table.txt.part" "$work/table.txt"
    cat "$work/table.txt"
    echo "kit_rc: table in $work/table.txt, $((SECONDS - start)) s"
}

# Compare an earlier run alone
if [ $compare_only = 1 ]; then
    [ -d "$work" ] || fail "no work folder $work"
    compare
    exit 0
fi

# Check the tools and the kit
for tool in signoff magic ngspice stdbuf awk; do
    command -v $tool >/dev/null || fail "$tool is not on PATH"
done
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
magicrc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
[ -f "$magicrc" ] || fail "no Magic start-up file at $magicrc"
[ -f "$bench" ] || fail "$bench not found"

# Check that the bench uses exactly these kit cells
used=$(grep -oE 'sky130_fd_sc_hd__[a-z0-9_]+' "$bench" | sort -u | tr '\n' ' ')
wanted=$(printf '%s\n' "${cells[@]}" | sort -u | tr '\n' ' ')
[ "$used" = "$wanted" ] || fail "$bench uses kit cells '$used', expected '$wanted'"

# Clear the last run's folders
rm -rf "$work/cells" "$work"/rc_* "$work"/lumped_* "$work/table.txt"
mkdir -p "$work/cells"

# Run the bench through signoff at both corners
pids=()
for corner in "${corners[@]}"; do
    echo "kit_rc: signoff sim header at $corner"
    signoff sim "$config" header --corner "$corner" --out "$work/signoff_$corner" > "$work/signoff_$corner.txt" 2>&1 &
    pids+=($!)
done
for k in "${!pids[@]}"; do
    wait "${pids[k]}" || fail "signoff sim failed at ${corners[k]}, see $work/signoff_${corners[k]}.txt"
done

# Check signoff's run folders and how it ran ngspice
references=()
for corner in "${corners[@]}"; do
    run=$work/signoff_$corner/spec/header/$corner
    for file in run.sp cells.spice run.log run.log.cmd; do
        [ -f "$run/$file" ] || fail "no $run/$file"
    done
    grep -qE "stdbuf -oL ngspice -b [^ ]*/run\.sp$" "$run/run.log.cmd" \
        || fail "unexpected ngspice command in $run/run.log.cmd: $(cat "$run/run.log.cmd")"
    grep -qx ".include cells.spice" "$run/run.sp" || fail "$run/run.sp does not include cells.spice"
    init=$work/signoff_$corner/spice/.spiceinit
    [ -f "$init" ] || fail "no $init"
    grep -qx "set num_threads=1" "$init" || fail "$init does not set num_threads=1"
    references+=("$(cd "$run" && pwd)/cells.spice")
done

# Extract the kit cells with resistance
for cell in "${cells[@]}"; do
    echo "kit_rc: extracting $cell"
    folder=$work/cells/$cell
    mkdir -p "$folder"
    KIT_RC_CELL=$cell KIT_RC_OUT=$folder KIT_RC_REFERENCE="${references[*]}" \
        magic -dnull -noconsole -rcfile "$magicrc" study/header/kit_rc.tcl < /dev/null > "$folder/magic.log" 2>&1 \
        || { grep '^kit_rc:' "$folder/magic.log" >&2 || true; fail "extraction of $cell failed, see $folder/magic.log"; }
    grep '^kit_rc: .*: \(.* transistors match\|capacitance\)' "$folder/magic.log" || true
    for file in "$cell.spice" "$cell.lumped.spice"; do
        [ -s "$folder/$file" ] || fail "no $folder/$file"
    done
done

# Copy each run folder and swap in the kit cells, as Magic writes them (rc) and with C-only capacitors (lumped)
runs=()
for corner in "${corners[@]}"; do
    for variant in rc lumped; do
        suffix=.spice
        [ $variant = lumped ] && suffix=.lumped.spice
        copy=$work/${variant}_$corner
        cp -r "$work/signoff_$corner/spec/header/$corner" "$copy"
        rm -f "$copy/run.log" "$copy/run.log.cmd" "$copy/waves.txt"
        cp "$work/signoff_$corner/spice/.spiceinit" "$copy/.spiceinit"
        awk -v kit="${cells[*]}" -v folder="$work/cells" -v suffix="$suffix" '
            BEGIN { split(kit, names, " "); for (k in names) wanted[names[k]] = 1 }
            $1 == "*" && ($2 in wanted || substr($2, 1, length($2) - 1) in wanted) && $0 ~ /, extracted by Magic$/ { next }
            $1 == ".subckt" && $2 in wanted {
                name = $2
                done[name]++
                file = folder "/" name "/" name suffix
                while ((getline line < file) > 0) print line
                close(file)
                skip = 1
                next
            }
            skip && $1 == ".ends" { skip = 0; next }
            !skip { print }
            END {
                for (name in wanted) if (done[name] != 1) { print "kit_rc: error: " name " found " done[name] + 0 " times" > "/dev/stderr"; exit 1 }
            }
        ' "$work/signoff_$corner/spec/header/$corner/cells.spice" > "$copy/cells.spice" \
            || fail "could not swap the kit cells into $copy/cells.spice"

        # Check that the same subcircuits remain and that each kit cell now holds resistors
        before=$(grep -i '^\.subckt' "$work/signoff_$corner/spec/header/$corner/cells.spice" | awk '{ print $2 }' | sort | tr '\n' ' ')
        after=$(grep -i '^\.subckt' "$copy/cells.spice" | awk '{ print $2 }' | sort | tr '\n' ' ')
        [ "$before" = "$after" ] || fail "$copy/cells.spice holds '$after', signoff's '$before'"
        for cell in "${cells[@]}"; do
            count=$(sed -n "/^\.subckt $cell /,/^\.ends/p" "$copy/cells.spice" | grep -c '^R' || true)
            [ "$count" -gt 0 ] || fail "$cell holds no resistors in $copy/cells.spice"
        done
        runs+=("$copy")
    done
done

# Run ngspice in each copy, one thread a run
echo "kit_rc: running ngspice in ${#runs[@]} folders"
pids=()
for copy in "${runs[@]}"; do
    (
        cd "$copy"
        echo "cd $(pwd) && SPICE_USERINIT_DIR=$(pwd) OMP_NUM_THREADS=1 stdbuf -oL ngspice -b run.sp" > run.log.cmd
        SPICE_USERINIT_DIR=$(pwd) OMP_NUM_THREADS=1 stdbuf -oL ngspice -b run.sp > run.log 2>&1
    ) &
    pids+=($!)
done
failed=0
for k in "${!pids[@]}"; do
    if wait "${pids[k]}"; then
        echo "kit_rc: ngspice finished in ${runs[k]}"
    else
        echo "kit_rc: error: ngspice failed in ${runs[k]}, see ${runs[k]}/run.log" >&2
        failed=1
    fi
done
[ $failed = 0 ] || fail "an ngspice run failed"

# Check the logs and write the table
compare
