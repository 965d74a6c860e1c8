#!/usr/bin/env python3
# Crossings record

"""Write doc/crossings.md from the logs that `make crossings` leaves in build/crossings/.

Each log is one bench at one crossing corner. The record keeps the figures that the bench
printed and the verdict of every row on it, failures too.
"""

import argparse
import os
import re
import sys

CORNERS = {
    "ss_cold": "ss, 1.62 V, -40 C, resistors and capacitors high",
    "ff_hot_low_supply": "ff, 1.62 V, 125 C, resistors and capacitors low",
    "ss_rc_low": "ss, 1.62 V, 27 C, resistors and capacitors low",
    "ff_rc_high": "ff, 1.98 V, 27 C, resistors and capacitors high",
}
HEAD = """# Crossings

Each block's shortest bench was run once, outside CI, at the crossings of the specification's
ranges that the five sign-off corners leave out: slow and cold at low supply (the ss_cold corner),
fast and hot at low supply, and passives against transistors. The corners are defined in
`signoff/crossings/vga.toml`, and `make crossings` ran them on the schematic (the mirror
extracted). This record is written by `doc/crossings.py` from that run's logs; it lists what each
bench printed and every row's verdict, misses included.

| Crossing | Conditions |
|---|---|
"""


class CrossingsError(Exception):
    pass


def read_log(path, bench, corner):
    """The bench's figure line and the row verdicts of one log."""
    if not os.path.isfile(path):
        raise CrossingsError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.rstrip() for line in handle]
    figures = [line for line in lines if line.startswith(f"{bench} {corner}:")]
    rows = [line for line in lines if line.startswith("row ")]
    if len(figures) != 1 or not rows:
        raise CrossingsError(f"{path}: no figures or no row verdicts")
    return figures[0].split(": ", 1)[1], rows


def render(folder, benches, corners):
    out = [HEAD.rstrip("\n")]
    for corner in corners:
        out.append(f"| `{corner}` | {CORNERS[corner]} |")
    misses = []
    for corner in corners:
        for bench in benches:
            _, rows = read_log(os.path.join(folder, f"{bench}.{corner}.log"), bench, corner)
            misses += [row.split(",")[0][4:] + f" at {corner}" for row in rows
                       if ", missed" in row or ", not measured" in row]
    out += ["", "Rows missed or not measured at a crossing: " + (", ".join(misses) if misses else "none") + "."]
    for corner in corners:
        out += ["", f"## {corner}", "", "| Bench | Printed | Rows |", "|---|---|---|"]
        for bench in benches:
            figures, rows = read_log(os.path.join(folder, f"{bench}.{corner}.log"), bench, corner)
            verdicts = "; ".join(re.sub(r"^row ", "", row).replace("|", "/") for row in rows)
            out.append(f"| `{bench}` | {figures.replace('|', '/')} | {verdicts} |")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default="build/crossings")
    parser.add_argument("--output", default="doc/crossings.md")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    arguments = parser.parse_args(argv)
    try:
        for corner in arguments.corners:
            if corner not in CORNERS:
                raise CrossingsError(f"{corner}: not a crossing corner")
        text = render(arguments.folder, arguments.benches, arguments.corners)
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(text)
    print(f"crossings: wrote {arguments.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
