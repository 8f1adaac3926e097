# 90% settling time from a written waveform

import math
import sys


def crossing(t0, v0, t1, v1, level):
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        sys.exit(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        sys.exit(f"{where}: '{text}' is not a finite number")
    return value


def read_waveform(path):
    try:
        source = open(path)
    except OSError as error:
        sys.exit(f"{path}: cannot read the waveform ({error.strerror})")
    with source:
        try:
            names = source.readline().split()
            if not names:
                sys.exit(f"{path}: empty file, expected columns time v(in) v(y)")
            if names != ["time", "v(in)", "v(y)"]:
                sys.exit(f"{path}: expected columns time v(in) v(y), found {names}")
            rows = []
            for line_number, line in enumerate(source, start=2):
                fields = line.split()
                if len(fields) != 3:
                    sys.exit(f"{path}:{line_number}: expected 3 columns, found {len(fields)}")
                rows.append([number(field, f"{path}:{line_number}") for field in fields])
        except UnicodeDecodeError:
            sys.exit(f"{path}: not a text file")
    if len(rows) < 3:
        sys.exit(f"{path}: only {len(rows)} rows")
    for previous, row in zip(rows, rows[1:]):
        if row[0] <= previous[0]:
            sys.exit(f"{path}: time does not increase at {row[0]}")
    return rows


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: waveform_t90.py WAVEFORM VDD")
    rows = read_waveform(argv[1])
    vdd = number(argv[2], "VDD")
    if vdd <= 0:
        sys.exit(f"VDD: {argv[2]} V is not positive")
    half = 0.5 * vdd
    level = 0.9 * vdd

    # Find the input's falling and rising 50% crossings
    falling = rising = None
    for (t0, a0, _), (t1, a1, _) in zip(rows, rows[1:]):
        if falling is None and a0 >= half > a1:
            falling = crossing(t0, a0, t1, a1, half)
        elif falling is not None and a0 < half <= a1:
            rising = crossing(t0, a0, t1, a1, half)
            break
    if falling is None or rising is None:
        sys.exit("the input does not fall and rise again through 50%")

    # Find the last time Y comes up through 90% before the input rises
    settled = None
    for (t0, _, y0), (t1, _, y1) in zip(rows, rows[1:]):
        if t1 > rising:
            break
        if y0 < level <= y1:
            settled = crossing(t0, y0, t1, y1, level)
        elif y0 >= level > y1:
            settled = None
    if settled is None:
        sys.exit("Y does not come up through 90% of VDD and stay above it before the input rises")
    if settled <= falling:
        sys.exit(f"Y comes up through 90% of VDD at {settled:.6e} s, before the input falls at {falling:.6e} s")

    print(f"tin={falling:.6e} tcross={settled:.6e} t90={settled - falling:.6e}")


if __name__ == "__main__":
    main(sys.argv)
