import argparse
import os
import sys
from pathlib import Path

import numpy as np

LSB_NS = 0.1
INTERVALS_NS = (0.25, 0.75, 1.25, 1.85)
EDGE_INTERVALS_NS = (0.02, 0.05, 0.95, 1.0, 1.05, 1.8, 1.9)
INTERVAL_TOLERANCE_NS = 0.02
CODE_BITS = ("code4", "code3", "code2", "code1", "code0")
TRIM_BITS = ("trim4", "trim3", "trim2", "trim1", "trim0")
LOW_FRACTION = 0.3
HIGH_FRACTION = 0.7
READ_BEFORE_END_NS = 1.0


class MeasureError(Exception):
    """A run that cannot give the figure asked for."""


# RAW FILES

def _normal_name(name):
    name = name.strip().lower()
    if name.endswith("#branch"):
        return f"i({name[:-len('#branch')]})"
    return name


def read_raw(path):
    """Vectors of an ngspice raw file (binary or ASCII, real data), by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    blob = path.read_bytes()
    header = {}
    names = []
    offset = 0
    body_kind = None
    while offset < len(blob):
        end = blob.find(b"\n", offset)
        if end < 0:
            break
        line = blob[offset:end].decode("ascii", errors="replace")
        offset = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = blob.find(b"\n", offset)
                if end < 0:
                    raise MeasureError(f"{path}: variable list is cut off")
                fields = blob[offset:end].decode("ascii", errors="replace").split()
                offset = end + 1
                if len(fields) < 3:
                    raise MeasureError(f"{path}: garbled variable line {fields}")
                names.append(_normal_name(fields[1]))
            continue
        if key in ("binary", "values"):
            body_kind = key
            break
        header[key] = value.strip()

    if body_kind is None or not names:
        raise MeasureError(f"{path}: not an ngspice raw file")
    if "complex" in header.get("flags", "real").lower():
        raise MeasureError(f"{path}: complex data is not a transient run")
    try:
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no point count in the header") from None
    if len(names) != int(header.get("no. variables", -1)):
        raise MeasureError(f"{path}: variable count disagrees with the list")

    if body_kind == "binary":
        values = np.frombuffer(blob, dtype="<f8", offset=offset)
        if values.size < points * len(names):
            raise MeasureError(f"{path}: {values.size} values, header promises "
                               f"{points * len(names)}")
        table = values[: points * len(names)].reshape(points, len(names))
    else:
        tokens = blob[offset:].decode("ascii", errors="replace").split()
        stride = len(names) + 1
        if len(tokens) < points * stride:
            raise MeasureError(f"{path}: ASCII data is cut off")
        try:
            numbers = np.array(tokens[: points * stride], dtype=float)
        except ValueError:
            raise MeasureError(f"{path}: garbled ASCII data") from None
        table = numbers.reshape(points, stride)[:, 1:]

    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: data holds NaN or infinity")
    vectors = {name: table[:, k].copy() for k, name in enumerate(names)}
    if "time" not in vectors:
        raise MeasureError(f"{path}: no time vector")
    if np.any(np.diff(vectors["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return vectors


def vector(data, name):
    key = _normal_name(name)
    if key not in data:
        key = f"v({key})"
    if key not in data:
        raise MeasureError(f"no vector {name} in the run")
    return data[key]


# WAVEFORMS

def crossings(time, wave, level, edge="rise"):
    """Interpolated times at which wave crosses level, rising or falling."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    above = wave > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def logic_value(volts, vdd):
    """0 or 1 for a settled CMOS level; an undecided level is an error."""
    if volts <= LOW_FRACTION * vdd:
        return 0
    if volts >= HIGH_FRACTION * vdd:
        return 1
    raise MeasureError(f"level {volts:.3f} V is neither 0 nor 1 at vdd {vdd} V")


def code_from_bits(bits):
    """Unsigned integer from bits given most significant first."""
    code = 0
    for bit in bits:
        if bit not in (0, 1):
            raise MeasureError(f"bit {bit!r} is not 0 or 1")
        code = 2 * code + bit
    return code


def read_bits(data, names, at, vdd):
    time = vector(data, "time")
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"read time {at * 1e9:.3f} ns is outside the run")
    return [logic_value(float(np.interp(at, time, vector(data, name))), vdd)
            for name in names]


def mean_period(time, wave, vdd, start, stop, skip=1):
    """Mean period of rising edges in [start, stop], after skipping the first few."""
    edges = crossings(time, wave, vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < skip + 3:
        raise MeasureError(f"only {len(edges)} rising edges between "
                           f"{start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    edges = edges[skip:]
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def average_power(time, current, vdd, start, stop):
    """Mean of vdd times the supply current over [start, stop], in watts."""
    if not stop > start:
        raise MeasureError("power window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("power window lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    return vdd * np.trapezoid(i, t) / (stop - start)


# CONVERSIONS

def conversion_error_lsb(code, interval_ns, lsb_ns=LSB_NS):
    """Code minus the ideal code of the interval, in LSB."""
    return code - interval_ns / lsb_ns


def worst(values):
    """The (name, value) whose magnitude is largest; the first on a tie."""
    if not values:
        raise MeasureError("no values to pick a worst from")
    return max(values.items(), key=lambda item: abs(item[1]))


def nominal_interval(measured_ns):
    nearest = min(INTERVALS_NS, key=lambda nominal: abs(nominal - measured_ns))
    if abs(nearest - measured_ns) > INTERVAL_TOLERANCE_NS:
        raise MeasureError(f"interval {measured_ns:.3f} ns is none of {INTERVALS_NS}")
    return nearest


def find_conversions(data, vdd, lead_ns=5.0):
    """Each START rise with its STOP rise, eoc rise and START fall.

    STOP may lead START by up to lead_ns, which makes a negative interval.
    """
    time = vector(data, "time")
    start_rise = crossings(time, vector(data, "start"), vdd / 2, "rise")
    start_fall = crossings(time, vector(data, "start"), vdd / 2, "fall")
    stop_rise = crossings(time, vector(data, "stop"), vdd / 2, "rise")
    eoc_rise = crossings(time, vector(data, "eoc"), vdd / 2, "rise")
    conversions = []
    for t_start in start_rise:
        later_fall = start_fall[start_fall > t_start]
        if not len(later_fall):
            raise MeasureError(f"START rising at {t_start * 1e9:.2f} ns never falls")
        t_end = later_fall[0]
        stops = stop_rise[(stop_rise > t_start - lead_ns * 1e-9) & (stop_rise < t_end)]
        if len(stops) != 1:
            raise MeasureError(f"{len(stops)} STOP rises in the conversion at "
                               f"{t_start * 1e9:.2f} ns")
        first = min(t_start, stops[0])
        eocs = eoc_rise[(eoc_rise > first) & (eoc_rise < t_end)]
        conversions.append({
            "start": t_start,
            "stop": stops[0],
            "end": t_end,
            "eoc": eocs[0] if len(eocs) else None,
        })
    if not conversions:
        raise MeasureError("no conversion in the run")
    return conversions


def label(interval_ns):
    return f"t{round(interval_ns * 1000)}"


def convert_figures(data, vdd):
    """The whole-circuit deck's figures, by the names the limits use."""
    time = vector(data, "time")
    figures = {}
    errors = {}
    longest = None
    powers = []

    if code_from_bits(read_bits(data, ["done"], time[0], vdd)) != 1:
        raise MeasureError("trim is not done when the conversions begin")
    figures["trim_code"] = code_from_bits(read_bits(data, TRIM_BITS, time[0], vdd))

    for conversion in find_conversions(data, vdd):
        interval_ns = (conversion["stop"] - conversion["start"]) * 1e9
        nominal = nominal_interval(interval_ns)
        name = label(nominal)
        if conversion["eoc"] is None:
            raise MeasureError(f"no eoc in the conversion of {nominal} ns")
        read_at = conversion["end"] - READ_BEFORE_END_NS * 1e-9
        if read_bits(data, ["eoc"], read_at, vdd) != [1]:
            raise MeasureError(f"eoc does not hold in the conversion of {nominal} ns")
        code = code_from_bits(read_bits(data, CODE_BITS, read_at, vdd))
        figures[f"code_{name}"] = code
        figures[f"tin_{name}_ns"] = interval_ns
        errors[f"err_{name}_lsb"] = conversion_error_lsb(code, interval_ns)
        powers.append(average_power(time, -vector(data, "i(vmeas)"), vdd,
                                    conversion["start"], conversion["eoc"]))
        cycles = conversion["eoc"] - conversion["start"]
        if longest is None or cycles > longest[1] - longest[0]:
            longest = (conversion["start"], conversion["eoc"])

    missing = [label(n) for n in INTERVALS_NS if f"err_{label(n)}_lsb" not in errors]
    if missing:
        raise MeasureError(f"no conversion for {', '.join(missing)}")
    figures.update(errors)
    figures["worst_err_lsb"] = abs(worst(errors)[1])
    figures["period_ns"] = mean_period(time, vector(data, "fs"), vdd, *longest) * 1e9
    figures["power_mw"] = max(powers) * 1e3
    return figures


def edges_figures(data, vdd, intervals_ns=EDGE_INTERVALS_NS):
    """Codes at the range ends, the order flag and the held code."""
    time = vector(data, "time")
    conversions = find_conversions(data, vdd)
    if len(conversions) != len(intervals_ns) + 2:
        raise MeasureError(f"{len(conversions)} conversions, expected "
                           f"{len(intervals_ns) + 2}")
    figures = {}
    errors = {}
    false_flags = 0

    for conversion, nominal in zip(conversions, intervals_ns):
        interval_ns = (conversion["stop"] - conversion["start"]) * 1e9
        if abs(interval_ns - nominal) > INTERVAL_TOLERANCE_NS:
            raise MeasureError(f"interval {interval_ns:.3f} ns, expected {nominal} ns")
        if conversion["eoc"] is None:
            raise MeasureError(f"no eoc in the conversion of {nominal} ns")
        read_at = conversion["end"] - READ_BEFORE_END_NS * 1e-9
        code = code_from_bits(read_bits(data, CODE_BITS, read_at, vdd))
        false_flags += read_bits(data, ["err"], read_at, vdd)[0]
        figures[f"code_{label(nominal)}"] = code
        errors[f"err_{label(nominal)}_lsb"] = conversion_error_lsb(code, interval_ns)

    order = conversions[len(intervals_ns)]
    if not order["stop"] < order["start"]:
        raise MeasureError("the order case has STOP after START")
    order_read = order["end"] - READ_BEFORE_END_NS * 1e-9
    figures["order_flag"] = read_bits(data, ["err"], order_read, vdd)[0]

    hold = conversions[-1]
    if hold["eoc"] is None:
        raise MeasureError("no eoc in the hold case")
    early = code_from_bits(read_bits(data, CODE_BITS, hold["end"], vdd))
    late = code_from_bits(read_bits(data, CODE_BITS, time[-1], vdd))
    figures["hold_code"] = early
    figures["hold_drift_lsb"] = late - early
    figures["hold_eoc"] = read_bits(data, ["eoc"], time[-1], vdd)[0]
    false_flags += read_bits(data, ["err"], time[-1], vdd)[0]

    figures["false_order_flags"] = false_flags
    figures.update(errors)
    figures["worst_err_lsb"] = abs(worst(errors)[1])
    return figures


# COMMAND LINE

def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


FIGURES = {"convert": convert_figures, "edges": edges_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hopvernier.measure")
    parser.add_argument("bench", choices=["convert", "edges"])
    parser.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    if not args.run_dir:
        parser.error("no run folder: give one or set SIGNOFF_DIR")
    vdd = args.vdd
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            parser.error("no supply: give --vdd or set SIGNOFF_VDD")

    try:
        data = read_raw(Path(args.run_dir) / f"{args.bench}.raw")
        figures = FIGURES[args.bench](data, vdd)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
