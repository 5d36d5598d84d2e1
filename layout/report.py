"""Wiring capacitance of both rings in the extracted core, and a picture of the drawn core."""
import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

RING_NODES = ("n1", "n2", "n3", "n4", "n5", "x1", "k1", "o1", "o2", "l1", "l2")
PAIRS = [(f"xrs_{node}", f"xrf_{node}", node) for node in RING_NODES] + [
    ("tail_s", "tail_f", "tail"),
    ("fs", "ff", "out (fs, ff)"),
    ("fsd", "ffd", "late (fsd, ffd)"),
    ("en_s", "en_f", "en"),
    ("startl", "stopl", "latched input"),
]
UNITS = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12}


class ReportError(Exception):
    """An extraction that cannot give the table."""


def value_in_farads(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fap]?)F?", text)
    if not match:
        raise ReportError(f"capacitor value {text!r} is not a number")
    return float(match.group(1)) * UNITS[match.group(2)]


def net_capacitance(netlist):
    """Total extracted capacitance on each net, to every other net and ground."""
    path = Path(netlist)
    if not path.is_file():
        raise ReportError(f"{path}: no extracted netlist")
    total = defaultdict(float)
    count = 0
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise ReportError(f"{path}: garbled capacitor line {line!r}")
        farads = value_in_farads(fields[3])
        total[fields[1]] += farads
        total[fields[2]] += farads
        count += 1
    if count == 0:
        raise ReportError(f"{path}: no capacitors, not a capacitance extraction")
    return total


def ring_table(total):
    rows = []
    for slow, fast, label in PAIRS:
        for net in (slow, fast):
            if net not in total:
                raise ReportError(f"net {net} has no extracted capacitance")
        a, b = total[slow] * 1e15, total[fast] * 1e15
        rows.append((label, a, b, 100 * (b - a) / a))
    return rows


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    colours = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 900, 500)


def core_area(gds):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()
    return top.name, box.width(), box.height()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/report.py")
    parser.add_argument("netlist")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        rows = ring_table(net_capacitance(args.netlist))
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    name, width, height = core_area(args.gds)
    picture(args.gds, args.png)

    print("# Drawn core\n")
    print("Written by `make layout-report` (layout/report.py) from the layout that "
          "layout/hopvernier_core.tcl draws and from the capacitance-only netlist that "
          "`signoff extract signoff/hopvernier_core.toml` writes.\n")
    print(f"The top cell {name} measures {width:.2f} by {height:.2f} um, "
          f"{width * height:.0f} um2 as a bounding box.\n")
    print("![Drawn core](layout.png)\n")
    print("The mirror array sits in the middle, a 7 by 17 grid of unit places with a full "
          "ring of dummies around the 8 masters, the bias device and the 66 ring units. "
          "The slow ring is on the left and the fast ring is the same cell mirrored on the "
          "right. The launch logic and the cascode bias sit below the array.\n")
    print("## Extracted capacitance of the two rings\n")
    print("Each figure is the total capacitance that extraction puts on the net, to ground "
          "and to every other net, without the devices' own capacitance.\n")
    print("| Node | Slow ring (fF) | Fast ring (fF) | Fast - slow (%) |")
    print("|---|---|---|---|")
    for label, slow, fast, diff in rows:
        print(f"| {label} | {slow:.3f} | {fast:.3f} | {diff:+.2f} |")
    print("\nThe tails differ because the fast ring has 34 units and the slow ring 32, so "
          "the fast tail carries two more drain stubs.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
