# Cell template check tests

import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
CHECKER = ROOT / "tests" / "template_check.py"
CASES = ROOT / "tests" / "cases" / "template"
GDS_DIR = ROOT / "build" / "gds"
LEF_DIR = ROOT / "build" / "lef"

LINE = re.compile(r"^(PASS|FAIL) (\S+) ([^:]+): (.*)$")

results = []


def record(name, passed, detail, output=""):
    print(f"{'PASS' if passed else 'FAIL'} {name}: {detail}", flush=True)
    if not passed and output:
        print("    " + output.strip().replace("\n", "\n    "), flush=True)
    results.append(passed)


def run_checker(gds_paths, lef_dir, extra=(), env=None):
    command = [sys.executable, str(CHECKER), *map(str, gds_paths), "--lef-dir", str(lef_dir), *extra]
    return subprocess.run(command, capture_output=True, text=True, env=env, timeout=300)


def parse(stdout):
    """Return {(cell, check): status} from the checker output."""
    checks = {}
    for line in stdout.splitlines():
        match = LINE.match(line)
        if match:
            checks[(match.group(2), match.group(3))] = match.group(1)
    return checks


def to_box(values, dbu):
    units = [v / dbu for v in values]
    for unit in units:
        if abs(unit - round(unit)) > 1e-6:
            raise ValueError(f"edit box {values} is not on the {dbu} um grid")
    return db.Box(*[round(unit) for unit in units])


def edit_gds(path, name, edits):
    """Apply the case edits to the GDS copy at PATH in place."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    top.flatten(-1, True)
    for edit in edits:
        number, datatype = (int(part) for part in edit["layer"].split("/"))
        shapes = top.shapes(layout.layer(number, datatype))
        region = db.Region(shapes)
        if edit.get("clear", False):
            region = db.Region()
        for values in edit.get("remove", []):
            region -= db.Region(to_box(values, layout.dbu))
        for values in edit.get("add", []):
            region += db.Region(to_box(values, layout.dbu))
        shapes.clear()
        shapes.insert(region)
    layout.write(str(path))


def edit_lef(path, name, changes):
    """Apply the case LEF changes to the LEF copy at PATH in place."""
    text = path.read_text()
    if "size" in changes:
        width, height = changes["size"]
        text, count = re.subn(r"^(\s*)SIZE\s+\S+\s+BY\s+\S+\s*;", rf"\g<1>SIZE {width:.3f} BY {height:.3f} ;",
                              text, flags=re.M)
        if count != 1:
            raise ValueError(f"{path} has {count} SIZE statements, expected 1")
    if "site" in changes:
        text, count = re.subn(r"^(\s*)SITE\s+\S+\s*;", rf"\g<1>SITE {changes['site']} ;", text, flags=re.M)
        if count != 1:
            raise ValueError(f"{path} has {count} SITE statements, expected 1")
    path.write_text(text)


def copy_cell(name, folder):
    """Copy a built cell's GDS and LEF into FOLDER/gds and FOLDER/lef."""
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    (folder / "lef").mkdir(parents=True, exist_ok=True)
    gds = folder / "gds" / f"{name}.gds"
    lef = folder / "lef" / f"{name}.lef"
    shutil.copyfile(GDS_DIR / f"{name}.gds", gds)
    shutil.copyfile(LEF_DIR / f"{name}.lef", lef)
    return gds, lef


def test_built_cells(built):
    for gds in built:
        result = run_checker([gds], LEF_DIR)
        checks = parse(result.stdout)
        failed = [check for (cell, check), status in checks.items() if status == "FAIL"]
        passed = result.returncode == 0 and checks and not failed
        detail = f"{len(checks)} checks pass" if passed else \
            f"exit {result.returncode}, failed {', '.join(failed) or 'none'}"
        record(f"built {gds.stem}", passed, detail, result.stdout + result.stderr)


def test_planted(case, scratch):
    name = f"case {case.stem}"
    try:
        spec = tomllib.loads(case.read_text())
        cell = spec["cell"]
        expected = set(spec["fail"])
        folder = scratch / case.stem
        gds, lef = copy_cell(cell, folder)
        if spec.get("edit"):
            edit_gds(gds, cell, spec["edit"])
        if spec.get("lef"):
            edit_lef(lef, cell, spec["lef"])
    except (OSError, KeyError, ValueError, RuntimeError, tomllib.TOMLDecodeError) as error:
        record(name, False, f"case could not be set up: {error}")
        return

    # Run the checker and compare its failing checks with the case
    result = run_checker([gds], folder / "lef")
    checks = {check: status for (owner, check), status in parse(result.stdout).items() if owner == cell}
    failed = {check for check, status in checks.items() if status == "FAIL"}
    unknown = expected - set(checks)
    want_status = 1 if expected else 0
    passed = not unknown and failed == expected and result.returncode == want_status
    if unknown:
        detail = f"case names unknown checks {', '.join(sorted(unknown))}"
    else:
        detail = f"exit {result.returncode}, failed {', '.join(sorted(failed)) or 'none'}"
        if not passed:
            detail += f"; expected exit {want_status}, failed {', '.join(sorted(expected)) or 'none'}"
    record(name, passed, detail, result.stdout + result.stderr)

    # Show the measured value of each planted failure
    for line in result.stdout.splitlines():
        if line.startswith("FAIL"):
            print(f"    {line}", flush=True)


def expect_error(name, result, phrase, others_pass=False):
    errors = [line for line in result.stderr.splitlines() if line.startswith("error:")]
    passed = result.returncode == 2 and any(phrase in line for line in errors)
    if not others_pass:
        passed = passed and "PASS" not in result.stdout
    detail = errors[0] if errors else f"exit {result.returncode} without an error line"
    if not passed:
        detail += f"; expected exit 2 with an error containing '{phrase}'"
    record(name, passed, detail, result.stdout + result.stderr)


def test_bad_inputs(scratch):
    folder = scratch / "inputs"
    gds, lef = copy_cell("uvhold_sc__inv_1", folder)

    # Name a GDS that does not exist
    result = run_checker([folder / "gds" / "uvhold_sc__absent_1.gds"], folder / "lef")
    expect_error("missing gds", result, "does not exist")

    # Give a text file named .gds
    garbled = folder / "gds" / "uvhold_sc__garbled_1.gds"
    shutil.copyfile(CASES / "garbled_gds.txt", garbled)
    result = run_checker([garbled], folder / "lef")
    expect_error("garbled gds", result, "is not a GDSII stream")

    # Cut a real GDS in half
    truncated = folder / "gds" / "uvhold_sc__fill_1.gds"
    data = (GDS_DIR / "uvhold_sc__fill_1.gds").read_bytes()
    truncated.write_bytes(data[: len(data) // 2])
    shutil.copyfile(LEF_DIR / "uvhold_sc__fill_1.lef", folder / "lef" / "uvhold_sc__fill_1.lef")
    result = run_checker([truncated], folder / "lef")
    expect_error("truncated gds", result, "cannot be read as GDS")

    # Rename a GDS so its top cell no longer matches
    renamed = folder / "gds" / "uvhold_sc__other_1.gds"
    shutil.copyfile(gds, renamed)
    shutil.copyfile(lef, folder / "lef" / "uvhold_sc__other_1.lef")
    result = run_checker([renamed], folder / "lef")
    expect_error("wrong top cell", result, "has no top cell named uvhold_sc__other_1")

    # Leave out the LEF
    result = run_checker([gds], folder / "missing")
    expect_error("missing lef", result, "does not exist")

    # Give a LEF without the macro
    wrong = folder / "wrong"
    wrong.mkdir()
    (wrong / "uvhold_sc__inv_1.lef").write_text((LEF_DIR / "uvhold_sc__fill_1.lef").read_text())
    result = run_checker([gds], wrong)
    expect_error("lef without macro", result, "has no MACRO uvhold_sc__inv_1")

    # Check that one bad input among good ones still fails the run
    result = run_checker([GDS_DIR / "uvhold_sc__fill_1.gds", folder / "gds" / "uvhold_sc__absent_1.gds"], LEF_DIR)
    expect_error("missing gds among good", result, "does not exist", others_pass=True)

    # Make tclsh fail on a broken template
    broken = folder / "broken_template.tcl"
    broken.write_text("namespace eval template {\n    variable site_width\n")
    result = run_checker([gds], folder / "lef", ["--template", str(broken)])
    expect_error("broken template", result, "tclsh failed")

    # Hide tclsh from the checker
    empty = folder / "bin"
    empty.mkdir()
    env = dict(os.environ, PATH=str(empty))
    result = run_checker([gds], folder / "lef", env=env)
    expect_error("no tclsh", result, "tclsh is not installed")


def run_suite(title, prefix, cases_dir, built_test, case_test, inputs_test):
    """Run a check's tests on the built cells, the planted cases and bad inputs."""
    built = sorted(GDS_DIR.glob("*.gds"))
    print(f"{title}: {len(built)} built cells in {GDS_DIR.relative_to(ROOT)}", flush=True)
    if not built:
        record("built cells", False, "no GDS in build/gds, run layout/build_all.sh first")
    else:
        built_test(built)

    with tempfile.TemporaryDirectory(prefix=prefix) as scratch:
        scratch = Path(scratch)
        cases = sorted(cases_dir.glob("*.toml"))
        if not cases:
            record("planted cases", False, f"no case files in {cases_dir.relative_to(ROOT)}")
        for case in cases:
            case_test(case, scratch)
        inputs_test(scratch)

    passed = results.count(True)
    failed = results.count(False)
    print(f"{passed} passed, {failed} failed", flush=True)
    return 1 if failed else 0


def main():
    return run_suite("template tests", "template_test_", CASES, test_built_cells, test_planted, test_bad_inputs)


if __name__ == "__main__":
    sys.exit(main())
