import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

# Footprints of the kit's generator cells without guard rings, in um, read
# from Magic: a MOS is (l + 0.58) by (w + 0.88), a res_high_po w by (l + 4.16).
MOS_EXTRA_L = 0.58
MOS_EXTRA_W = 0.88
RESISTOR_HEADS = 4.16

BLOCK_PORTS = {
    "hopvernier_reference": "vdd 0 t4 t3 t2 t1 t0 iref",
    "hopvernier_core": "vdd 0 iref start stop clr eoc cal done startl stopl fs ff fsd ffd",
    "hopvernier_detector": "vdd 0 clr start stop fs ff fsd ffd c4 c3 c2 c1 c0 eoc err",
}


class AreaError(Exception):
    """A netlist whose devices cannot be listed."""


def mos_footprint(width, length):
    return (length + MOS_EXTRA_L) * (width + MOS_EXTRA_W)


def resistor_footprint(width, length):
    return width * (length + RESISTOR_HEADS)


def parse_show(text):
    """(w, l) in um of every MOS in the output of ngspice's `show m : w l`."""
    devices, widths, lengths = [], [], []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            devices.extend(words[1:])
        elif words[0] == "w":
            widths.extend(float(word) * 1e6 for word in words[1:])
        elif words[0] == "l":
            lengths.extend(float(word) * 1e6 for word in words[1:])
    if not devices or not (len(devices) == len(widths) == len(lengths)):
        raise AreaError(f"{len(devices)} devices, {len(widths)} widths and {len(lengths)} lengths listed")
    return list(zip(widths, lengths))


def resistors(netlist_text):
    """(w, l) in um of every res_high_po line of a netlist."""
    found = []
    for line in netlist_text.splitlines():
        words = line.split("$")[0].split()
        if len(words) > 4 and words[4].startswith("sky130_fd_pr__res_high_po"):
            params = dict(word.split("=", 1) for word in words[5:] if "=" in word)
            try:
                found.append((float(params["w"]), float(params["l"])))
            except (KeyError, ValueError):
                raise AreaError(f"resistor without w and l: {line.strip()}")
    return found


def list_devices(block, netlist):
    ports = BLOCK_PORTS.get(block)
    if ports is None:
        raise AreaError(f"unknown block {block}")
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not kit.is_file():
        raise AreaError(f"no model library at {kit}")
    deck = (f"{block} devices\n.lib {kit} tt\n.include {Path(netlist).resolve()}\n"
            f"vsupply vdd 0 1.8\nxdut {ports} {block}\n"
            ".control\nop\nshow m : w l\n.endc\n.end\n")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "devices.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        raise AreaError(f"ngspice failed on {block}: {result.stderr.strip()[-300:]}")
    return parse_show(result.stdout)


def footprint(mos, res):
    return sum(mos_footprint(w, l) for w, l in mos) + sum(resistor_footprint(w, l) for w, l in res)


def netlist_text(netlist):
    """The netlist and the files it includes, for its resistor lines."""
    netlist = Path(netlist)
    text = netlist.read_text()
    for include in re.findall(r"^\.include\s+(\S+)", text, re.M):
        text += "\n" + (netlist.parent / include).read_text()
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hopvernier.area")
    parser.add_argument("drawn_um2", type=float, help="measured area of the drawn core")
    args = parser.parse_args(argv)
    root = Path(__file__).resolve().parents[1] / "ip"
    try:
        sums = {}
        for block in BLOCK_PORTS:
            netlist = root / f"{block}.spice"
            mos = list_devices(block, netlist)
            sums[block] = (len(mos), footprint(mos, resistors(netlist_text(netlist))))
    except (AreaError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    ratio = args.drawn_um2 / sums["hopvernier_core"][1]
    print("| Block | Transistors | Device footprint (um2) | Area (um2) | Source |")
    print("|---|---|---|---|---|")
    for block, (count, total) in sums.items():
        if block == "hopvernier_core":
            print(f"| {block} | {count} | {total:.0f} | {args.drawn_um2:.0f} | drawn, measured |")
        else:
            print(f"| {block} | {count} | {total:.0f} | {ratio * total:.0f} | estimate, "
                  f"{ratio:.2f} times the device footprint as in the drawn core |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
