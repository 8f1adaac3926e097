# Cell template check

import argparse
import re
import subprocess
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]

LAYERS = {
    "boundary": (235, 4),
    "nwell": (64, 20),
    "li1": (67, 20),
    "met1": (68, 20),
    "met2": (69, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
}

LENGTHS = [
    "site_width", "site_height", "site2_height", "rail_width", "rail_li_width",
    "vddc_y", "vddc_width", "nwell_y", "nwell_overhang",
    "implant_y", "implant_overhang", "hvtp_y", "tap_ptap_top",
]

GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


def read_template(path):
    """Return the template values printed by template::dump."""
    if not path.is_file():
        raise InputError(f"template {path} does not exist")
    if re.search(r"[{}\\]", str(path)):
        raise InputError(f"template path {path} has braces or backslashes, which Tcl would misread")

    # Run tclsh, which reports a script error on stdin but still exits 0 unless caught
    script = (
        f"if {{[catch {{source {{{path}}}; template::dump}} message]}} "
        "{ puts stderr $message; exit 1 }\nexit 0\n"
    )
    try:
        result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise InputError("tclsh is not installed or not on PATH")
    except subprocess.TimeoutExpired:
        raise InputError(f"tclsh timed out reading {path}")
    if result.returncode != 0:
        raise InputError(f"tclsh failed on {path}: {result.stderr.strip() or 'exit status ' + str(result.returncode)}")

    values = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition("=")
        if sep:
            values[name.strip()] = value.strip()
    missing = [name for name in LENGTHS + ["site_name", "site2_name"] if name not in values]
    if missing:
        raise InputError(f"template {path} does not define {', '.join(missing)}")
    for name in LENGTHS:
        try:
            values[name] = Decimal(values[name])
        except InvalidOperation:
            raise InputError(f"template value {name}={values[name]} is not a number")
    return values


def to_units(value, dbu, what):
    """Convert microns to whole database units, refusing off-grid values."""
    units = value / dbu
    if units != units.to_integral_value():
        raise InputError(f"{what} = {value} um is not on the {dbu} um database grid")
    return int(units)


def read_gds(path):
    """Return the layout and its top cell named after the file."""
    if not path.is_file():
        raise InputError(f"GDS {path} does not exist")
    with open(path, "rb") as stream:
        head = stream.read(4)
    if head != GDS_HEADER:
        raise InputError(f"{path} is not a GDSII stream (no HEADER record at the start)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path} cannot be read as GDS: {error}")
    name = path.stem
    cell = layout.cell(name)
    if cell is None or not cell.is_top():
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise InputError(f"{path} has no top cell named {name} (top cells: {tops})")
    return layout, cell


def read_lef(path, name):
    """Return the SIZE and SITE of macro NAME in a LEF file."""
    if not path.is_file():
        raise InputError(f"LEF {path} does not exist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"LEF {path} cannot be read: {error}")
    match = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                      text, re.M | re.S)
    if not match:
        raise InputError(f"LEF {path} has no MACRO {name}")
    body = match.group(1)
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    if not size:
        raise InputError(f"LEF {path} macro {name} has no SIZE")
    try:
        width, height = Decimal(size.group(1)), Decimal(size.group(2))
    except InvalidOperation:
        raise InputError(f"LEF {path} macro {name} has a garbled SIZE: {size.group(0).strip()}")
    site = re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.M)
    return width, height, site.group(1) if site else None


class Cell:
    """Merged layers of one cell, with checks against the template."""

    def __init__(self, name, layout, top, lef, template):
        self.name = name
        self.template = template
        self.dbu = Decimal(repr(layout.dbu))
        self.digits = max(3, -self.dbu.as_tuple().exponent)
        self.lef_width, self.lef_height, self.lef_site = lef
        self.units = {key: to_units(template[key], self.dbu, f"template {key}") for key in LENGTHS}
        for key in ["rail_width", "rail_li_width", "vddc_width"]:
            to_units(template[key] / 2, self.dbu, f"half of template {key}")
        self.layers = {}
        for key, (number, datatype) in LAYERS.items():
            index = layout.find_layer(db.LayerInfo(number, datatype))
            region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            region.merge()
            self.layers[key] = region
        self.results = []

    # Formatting

    def um(self, units):
        return f"{Decimal(units) * self.dbu:.{self.digits}f}"

    def span(self, box):
        return f"x {self.um(box.left)}..{self.um(box.right)} y {self.um(box.bottom)}..{self.um(box.top)}"

    def shapes(self, region):
        if region.is_empty():
            return "none"
        parts = []
        for polygon in region.each():
            text = self.span(polygon.bbox())
            if not polygon.is_box():
                text += " (not a rectangle)"
            parts.append(text)
        return ", ".join(parts) + " um"

    def report(self, check, passed, text):
        status = "PASS" if passed else "FAIL"
        print(f"{status} {self.name} {check}: {text}", flush=True)
        self.results.append(passed)

    # Region checks

    def exact(self, check, region, expected):
        """Pass if REGION is exactly EXPECTED."""
        missing = expected - region
        extra = region - expected
        if missing.is_empty() and extra.is_empty():
            self.report(check, True, self.shapes(region))
            return
        notes = []
        if not missing.is_empty():
            notes.append(f"missing {self.span(missing.bbox())}")
        if not extra.is_empty():
            notes.append(f"extra {self.span(extra.bbox())}")
        self.report(check, False, f"measured {self.shapes(region)}, expected {self.shapes(expected)} "
                                  f"({'; '.join(notes)})")

    def covered(self, check, region, layer):
        """Pass if LAYER covers all of REGION."""
        missing = region - layer
        if missing.is_empty():
            self.report(check, True, f"{self.shapes(region)} covered")
        else:
            self.report(check, False, f"missing {self.span(missing.bbox())} um, expected {self.shapes(region)} covered")

    def exact_boxes(self, check, boxes):
        """Pass if the layer named CHECK is exactly BOXES."""
        expected = db.Region()
        for box in boxes:
            expected.insert(box)
        self.exact(check, self.layers[check], expected)

    def report_well(self, nwell, missing, stray_words, stray, expected):
        """Report the n-well check from what it lacks and what lies where it must not."""
        notes = []
        if not missing.is_empty():
            notes.append(f"missing {self.span(missing.bbox())}")
        if not stray.is_empty():
            notes.append(f"{stray_words} {self.span(stray.bbox())}")
        if notes:
            self.report("nwell", False, f"measured {self.shapes(nwell)}, {expected} ({'; '.join(notes)})")
        else:
            self.report("nwell", True, self.shapes(nwell))

    def band(self, y, half):
        return db.Box(0, y - half, self.width, y + half)

    # Checks

    def run(self):
        self.check_size()
        if self.width is None:
            for check in ["met1 rail bottom", "met1 rail top", "li1 rail bottom", "li1 rail top",
                          "vddc track", "nwell", "nsdm", "psdm", "hvtp"]:
                self.report(check, False, "not measured without a cell boundary")
            return all(self.results)
        if self.double:
            self.check_rails_double()
            self.check_vddc_double()
            self.check_nwell_double()
            self.check_implants_double()
            return all(self.results)
        self.check_rails()
        self.check_vddc()
        self.check_nwell()
        self.check_implants()
        return all(self.results)

    def check_size(self):
        units = self.units
        boundary = self.layers["boundary"]
        site_width = units["site_width"]
        self.width = None
        self.double = False

        # Check the boundary is one rectangle from the origin
        if boundary.is_empty():
            self.report("boundary", False, "measured none, expected one rectangle on 235/4")
            height = None
        else:
            box = boundary.bbox()
            good = boundary.count() == 1 and boundary.is_box() and box.left == 0 and box.bottom == 0
            self.report("boundary", good, f"measured {self.shapes(boundary)}, expected one rectangle from 0, 0"
                        if not good else self.shapes(boundary))
            self.width = box.width()
            height = box.height()

        # Take a cell two rows high as one on the double site
        self.double = height == units["site2_height"]
        row_height = units["site2_height"] if self.double else units["site_height"]

        # Check the height from the GDS and the LEF
        expected = f"expected {self.um(row_height)} um"
        if height is None:
            self.report("height gds", False, f"measured none, {expected}")
        else:
            self.report("height gds", height == row_height, f"measured {self.um(height)} um, {expected}")
        lef_height = self.lef_height / self.dbu
        self.report("height lef", lef_height == row_height, f"measured {self.lef_height} um, {expected}")

        # Check the widths are whole sites
        expected = f"expected a multiple of {self.um(site_width)} um"
        if self.width is None:
            self.report("width gds", False, f"measured none, {expected}")
        else:
            good = self.width > 0 and self.width % site_width == 0
            self.report("width gds", good, f"measured {self.um(self.width)} um "
                                           f"({Decimal(self.width) / site_width:.3f} sites), {expected}")
        lef_width = self.lef_width / self.dbu
        good = lef_width > 0 and lef_width == lef_width.to_integral_value() and lef_width % site_width == 0
        self.report("width lef", good, f"measured {self.lef_width} um ({lef_width / site_width:.3f} sites), {expected}")

        # Compare the LEF SIZE with the boundary
        if self.width is None:
            self.report("lef size", False, f"measured {self.lef_width} by {self.lef_height} um, no boundary to compare")
        else:
            good = lef_width == self.width and lef_height == height
            self.report("lef size", good, f"measured {self.lef_width} by {self.lef_height} um, "
                                          f"expected the boundary {self.um(self.width)} by {self.um(height)} um")

        # Check the LEF site
        site = self.template["site2_name" if self.double else "site_name"]
        self.report("lef site", self.lef_site == site, f"measured {self.lef_site or 'none'}, expected {site}")

    def check_rails(self):
        units = self.units
        met1 = self.layers["met1"]
        li1 = self.layers["li1"]
        for label, y in [("bottom", 0), ("top", units["site_height"])]:

            # Check the met1 rail is exactly its band
            band = db.Region(self.band(y, units["rail_width"] // 2))
            self.exact(f"met1 rail {label}", met1.interacting(band), band)

            # Check the li1 rail covers its band
            band = db.Region(self.band(y, units["rail_li_width"] // 2))
            self.covered(f"li1 rail {label}", band, li1)

    def check_vddc(self):
        units = self.units
        band = db.Region(self.band(units["vddc_y"], units["vddc_width"] // 2))
        self.exact("vddc track", self.layers["met2"].interacting(band), band)

    def check_nwell(self):
        units = self.units
        nwell = self.layers["nwell"]
        over = units["nwell_overhang"]
        bottom = units["nwell_y"]
        cover = db.Region(db.Box(-over, bottom, self.width + over, units["site_height"] + over))

        # Check the well covers its box and nothing of it lies below its edge
        missing = cover - nwell
        below = db.Region()
        extent = nwell.bbox()
        if not nwell.is_empty() and extent.bottom < bottom:
            below = nwell & db.Region(db.Box(extent.left, extent.bottom, extent.right, bottom))
        expected = f"expected {self.shapes(cover)} covered and nothing below y {self.um(bottom)} um"
        self.report_well(nwell, missing, "below the edge", below, expected)

    def check_implants(self):
        units = self.units
        width = self.width
        height = units["site_height"]
        over = units["implant_overhang"]

        # Build the islands that uv::frame draws
        if "tap" in self.name:
            ptap = units["tap_ptap_top"]
            nsdm = [db.Box(0, -over, width, over), db.Box(0, ptap, width, height - over)]
            psdm = [db.Box(0, over, width, ptap), db.Box(0, height - over, width, height + over)]
        else:
            nsdm = [db.Box(0, -over, width, units["implant_y"])]
            psdm = [db.Box(0, units["implant_y"], width, height + over)]

        # Check each implant is exactly its islands
        self.exact_boxes("nsdm", nsdm)
        self.exact_boxes("psdm", psdm)
        self.exact_boxes("hvtp", [db.Box(0, units["hvtp_y"], width, height)])


    # Checks of a cell two rows high: an R0 row under a flipped one

    def check_rails_double(self):
        units = self.units
        met1 = self.layers["met1"]
        li1 = self.layers["li1"]
        rails = [("bottom", 0), ("middle", units["site_height"]), ("top", units["site2_height"])]
        for label, y in rails:
            band = db.Region(self.band(y, units["rail_width"] // 2))

            # Check the edge rails are exactly their bands, and the middle one, which
            # meets no other cell, at least covers its band
            if label == "middle":
                self.covered("met1 rail middle", band, met1)
            else:
                self.exact(f"met1 rail {label}", met1.interacting(band), band)

            # Check each li1 rail covers its band
            band = db.Region(self.band(y, units["rail_li_width"] // 2))
            self.covered(f"li1 rail {label}", band, li1)

    def check_vddc_double(self):
        units = self.units
        half = units["vddc_width"] // 2
        low = units["vddc_y"]
        high = units["site2_height"] - units["vddc_y"]
        between = db.Region(db.Box(0, low - half, self.width, high + half))
        met2 = self.layers["met2"]
        for label, y in [("bottom", low), ("top", high)]:

            # Check the track is whole, and that what touches it stays between the tracks
            band = db.Region(self.band(y, half))
            missing = band - met2
            outside = met2.interacting(band) - between
            notes = []
            if not missing.is_empty():
                notes.append(f"missing {self.span(missing.bbox())}")
            if not outside.is_empty():
                notes.append(f"outside the tracks {self.span(outside.bbox())}")
            if notes:
                self.report(f"vddc track {label}", False, f"measured {self.shapes(met2.interacting(band))}, "
                                                          f"expected {self.shapes(band)} covered ({'; '.join(notes)})")
            else:
                self.report(f"vddc track {label}", True, f"{self.shapes(band)} covered")

    def check_nwell_double(self):
        units = self.units
        nwell = self.layers["nwell"]
        over = units["nwell_overhang"]
        low = units["nwell_y"]
        high = units["site2_height"] - units["nwell_y"]
        cover = db.Region(db.Box(-over, low, self.width + over, high))

        # Check the well covers the middle and nothing of it lies past either edge
        missing = cover - nwell
        outside = nwell - db.Region(db.Box(nwell.bbox().left, low, nwell.bbox().right, high))
        expected = f"expected {self.shapes(cover)} covered and nothing outside y {self.um(low)}..{self.um(high)} um"
        self.report_well(nwell, missing, "past the edges", outside, expected)

    def check_implants_double(self):
        units = self.units
        width = self.width
        height = units["site2_height"]
        over = units["implant_overhang"]
        low = units["implant_y"]
        high = height - units["implant_y"]
        self.exact_boxes("nsdm", [db.Box(0, -over, width, low), db.Box(0, high, width, height + over)])
        self.exact_boxes("psdm", [db.Box(0, low, width, high)])
        self.exact_boxes("hvtp", [db.Box(0, units["hvtp_y"], width, height - units["hvtp_y"])])


def main():
    parser = argparse.ArgumentParser(description="Check cell layouts against the uvhold template.")
    parser.add_argument("gds", nargs="+", type=Path, help="cell GDS files, each with a top cell named as the file")
    parser.add_argument("--lef-dir", type=Path, required=True, help="folder holding CELL.lef for each CELL.gds")
    parser.add_argument("--template", type=Path, default=ROOT / "tech" / "template.tcl", help="template Tcl file")
    arguments = parser.parse_args()

    # Read the template
    try:
        template = read_template(arguments.template)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 2
    print(f"template: {arguments.template}", flush=True)

    # Check each cell
    failed = 0
    checked = 0
    errors = 0
    for path in arguments.gds:
        name = path.stem
        try:
            layout, top = read_gds(path)
            lef = read_lef(arguments.lef_dir / f"{name}.lef", name)
            cell = Cell(name, layout, top, lef, template)
        except InputError as error:
            print(f"error: {error}", file=sys.stderr, flush=True)
            errors += 1
            continue
        cell.run()
        checked += len(cell.results)
        failed += cell.results.count(False)

    print(f"template check: {checked} checks, {failed} failed, {errors} input errors", flush=True)
    if errors:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
