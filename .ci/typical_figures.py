"""Main figures of a dac and settling run, from the values.csv that signoff sim leaves."""

import csv
import math
import sys

# row and label, then whether the row holds one value or a spread
FIGURES = (
    ("function_typ", "code errors", True),
    ("full_scale", "full scale", True),
    ("decoder_swing", "sel swing", False),
    ("power", "power", True),
    ("settling_midscale", "midscale settling", True),
    ("settling_full_scale", "full-scale settling", True),
)


class FigureError(ValueError):
    pass


def read(path):
    """{row: [(value, unit), ...]} of every row in the file."""
    rows = {}
    with open(path, newline="") as stream:
        for line, record in enumerate(csv.DictReader(stream), start=2):
            try:
                row, value, unit = record["row"], float(record["value"]), record["unit"]
            except (KeyError, TypeError, ValueError):
                raise FigureError(f"{path}, line {line}: no readable row, value and unit") from None
            if not math.isfinite(value) or unit is None:
                raise FigureError(f"{path}, line {line}: value {value} {unit}")
            rows.setdefault(row, []).append((value, unit))
    return rows


def main(argv):
    if len(argv) != 2:
        raise FigureError("usage: typical_figures.py VALUES_CSV")
    rows = read(argv[1])
    lines = []
    for row, label, single in FIGURES:
        found = rows.get(row, [])
        if not found or (single and len(found) != 1):
            raise FigureError(f"{row}: {len(found)} values in {argv[1]}")
        values = [value for value, _ in found]
        unit = found[0][1]

        # signoff keeps each distinct value of a row once, so the 24 sel swings can come out
        # as fewer rows and only their least and largest are printed
        if single:
            lines.append(f"{label:20} {values[0]:.5g} {unit}")
        else:
            lines.append(f"{label:20} {min(values):.5g} to {max(values):.5g} {unit}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (FigureError, OSError) as error:
        print(f"typical: {error}", file=sys.stderr)
        sys.exit(1)
