# Source and drain length check tests

import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from test_template import copy_cell, edit_gds, expect_error, record, run_suite

ROOT = Path(__file__).resolve().parents[1]
CHECKER = ROOT / "tests" / "poly7_check.py"
CASES = ROOT / "tests" / "cases" / "poly7"
GDS_DIR = ROOT / "build" / "gds"

LINE = re.compile(r"^(PASS|FAIL) (\S+) poly\.7: (.*)$")
GATES = re.compile(r"^(\d+) gates, each with")
LENGTHS = re.compile(r"(\d+\.\d+) um at \(")


def run_checker(gds_paths):
    command = [sys.executable, str(CHECKER), *map(str, gds_paths)]
    return subprocess.run(command, capture_output=True, text=True, timeout=300)


def parse(stdout):
    """Return {cell: (status, text)} from the checker output."""
    return {m.group(2): (m.group(1), m.group(3)) for m in map(LINE.match, stdout.splitlines()) if m}


def schematic_has_fets(name):
    """Tell whether the cell's schematic names a kit transistor."""
    netlist = ROOT / "cells" / name / f"{name}.spice"
    return re.search(r"sky130_fd_pr__[np]fet_", netlist.read_text()) is not None


def test_built_cells(built):
    result = run_checker(built)
    lines = parse(result.stdout)
    for gds in built:
        name = gds.stem
        status, text = lines.get(name, ("none", "no line for the cell"))
        gates = GATES.match(text)
        count = int(gates.group(1)) if gates else -1

        # Require gates exactly where the schematic has transistors
        want_gates = schematic_has_fets(name)
        passed = status == "PASS" and (count > 0) == want_gates
        detail = f"{status}, {text}" if passed else \
            f"{status}, {text}; expected PASS with {'some' if want_gates else 'no'} gates"
        record(f"built {name}", passed, detail, result.stderr)
    record("built exit", result.returncode == 0, f"exit {result.returncode}", result.stdout + result.stderr)


def test_planted(case, scratch):
    name = f"case {case.stem}"
    try:
        spec = tomllib.loads(case.read_text())
        cell = spec["cell"]
        fail = spec["fail"]
        length = spec.get("length")
        gds, _ = copy_cell(cell, scratch / case.stem)
        edit_gds(gds, cell, spec["edit"])
    except (OSError, KeyError, ValueError, RuntimeError, tomllib.TOMLDecodeError) as error:
        record(name, False, f"case could not be set up: {error}")
        return

    # Compare the verdict, the exit status and the measured length with the case
    result = run_checker([gds])
    status, text = parse(result.stdout).get(cell, ("none", "no line for the cell"))
    measured = [float(value) for value in LENGTHS.findall(text)]
    want_status = "FAIL" if fail else "PASS"
    passed = status == want_status and result.returncode == (1 if fail else 0)
    if fail:
        passed = passed and measured == [length]
    detail = f"exit {result.returncode}, {status} {text}"
    if not passed:
        detail += f"; expected {want_status}" + (f" at {length} um" if fail else "")
    record(name, passed, detail, result.stdout + result.stderr)


def test_bad_inputs(scratch):
    folder = scratch / "inputs"
    gds, _ = copy_cell("uvhold_sc__inv_1", folder)

    # Name a GDS that does not exist
    absent = folder / "gds" / "uvhold_sc__absent_1.gds"
    expect_error("missing gds", run_checker([absent]), "does not exist")

    # Give a text file named .gds
    garbled = folder / "gds" / "uvhold_sc__garbled_1.gds"
    shutil.copyfile(CASES / "not_gds.txt", garbled)
    expect_error("garbled gds", run_checker([garbled]), "is not a GDSII stream")

    # Cut a real GDS in half
    truncated = folder / "gds" / "uvhold_sc__lector_inv_1.gds"
    data = (GDS_DIR / "uvhold_sc__lector_inv_1.gds").read_bytes()
    truncated.write_bytes(data[: len(data) // 2])
    expect_error("truncated gds", run_checker([truncated]), "cannot be read as GDS")

    # Rename a GDS so its top cell no longer matches
    renamed = folder / "gds" / "uvhold_sc__other_1.gds"
    shutil.copyfile(gds, renamed)
    expect_error("wrong top cell", run_checker([renamed]), "has no top cell named uvhold_sc__other_1")

    # Check that one bad input among good ones still fails the run
    result = run_checker([gds, absent])
    expect_error("missing gds among good", result, "does not exist", others_pass=True)


def main():
    return run_suite("poly.7 tests", "poly7_test_", CASES, test_built_cells, test_planted, test_bad_inputs)


if __name__ == "__main__":
    sys.exit(main())
