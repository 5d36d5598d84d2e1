import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

LSB_NS = 0.1
INTERVALS_NS = (0.25, 0.75, 1.25, 1.85)
CONVERT_SLOTS = 4
RING_EDGES = 3
EDGE_INTERVALS_NS = (0.02, 0.05, 0.25, 0.95, 1.0, 1.05, 1.25, 1.8, 1.9)
ORDER_LEAD_NS = 0.5
HOLD_INTERVAL_NS = 0.75
HOLD_NS = 10000.0
SWEEP_INTERVALS_NS = (0.8, 0.82, 0.84, 0.86, 0.88, 0.9, 0.92, 0.93, 0.94, 0.95,
                      0.96, 0.97, 0.98, 0.99, 1.0, 1.02, 1.04)
TOP_INTERVALS_NS = (1.92, 1.95)
TRANSFER_STEP_NS = 0.02
TRANSFER_POINTS = 101
TRANSFER_PARTS = 4
TRANSFER_CORNERS = ("tt", "ss_cold", "ff_hot")
WRAP_DROP = 16
FIRST_CODE = 10
INTERVAL_TOLERANCE_NS = 0.02
SWEEP_TOLERANCE_NS = 0.002
CODE_BITS = ("code4", "code3", "code2", "code1", "code0")
TRIM_BITS = ("trim4", "trim3", "trim2", "trim1", "trim0")
RATIO_BITS = ("ratio4", "ratio3", "ratio2", "ratio1", "ratio0")
GATED_CLOCKS = ("fs_clock", "ff_clock")
LOW_FRACTION = 0.3
HIGH_FRACTION = 0.7
READ_BEFORE_END_NS = 1.0
READ_AFTER_EOC_NS = 40.0
RTL_TRIM = Path(__file__).resolve().parents[1] / "rtl" / "hopvernier_trim.sv"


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
        # Count the bytes before numpy sees them, since a body cut inside a
        # value makes frombuffer raise its own error.
        point_bytes = 8 * len(names)
        held = len(blob) - offset
        if held < points * point_bytes:
            inside = ", and it ends inside a point" if held % point_bytes else ""
            raise MeasureError(f"{path}: binary data is cut off: the header promises {points} "
                               f"points of {len(names)} values, the body holds "
                               f"{held / point_bytes:g} points{inside}")
        values = np.frombuffer(blob, dtype="<f8", count=points * len(names), offset=offset)
        table = values.reshape(points, len(names))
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


def nominal_interval(measured_ns, nominals_ns=INTERVALS_NS):
    nearest = min(nominals_ns, key=lambda nominal: abs(nominal - measured_ns))
    if abs(nearest - measured_ns) > INTERVAL_TOLERANCE_NS:
        raise MeasureError(f"interval {measured_ns:.3f} ns is none of the set "
                           f"{', '.join(f'{n:g}' for n in nominals_ns)} ns")
    return nearest


_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A number as a deck writes it: 0.6n, 6e-10 or 2."""
    found = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)"
                         r"(meg|[tgkmunpf])?[a-z]*\s*", text, re.IGNORECASE)
    if not found:
        raise MeasureError(f"{text!r} is not a number")
    return float(found.group(1)) * _SCALES.get((found.group(2) or "").lower(), 1.0)


def convert_intervals(environment):
    """Intervals in ns of the convert deck's slots with edges, from signoff's SIGNOFF_ variables.

    A parameter that the run did not set keeps the deck's default.
    """
    try:
        slots = spice_number(environment.get("SIGNOFF_SLOTS", str(CONVERT_SLOTS)))
        if slots not in range(1, CONVERT_SLOTS + 1):
            raise MeasureError(f"slots = {slots:g} is none of 1 to {CONVERT_SLOTS}")
        intervals = []
        for slot in range(1, int(slots) + 1):
            text = environment.get(f"SIGNOFF_TIN{slot}")
            default = INTERVALS_NS[slot - 1]
            intervals.append(default if text is None else round(spice_number(text) * 1e9, 6))
    except MeasureError as error:
        raise MeasureError(f"the convert deck's settings: {error}") from None
    return tuple(intervals)


def check_slots(measured_ns, set_ns):
    """Every conversion lies near an interval that the deck set, and every set interval has one."""
    for interval in measured_ns:
        nominal_interval(interval, set_ns)
    left = list(measured_ns)
    missing = []
    for nominal, name in zip(set_ns, conversion_names(set_ns)):
        near = [interval for interval in left if abs(interval - nominal) <= INTERVAL_TOLERANCE_NS]
        if near:
            left.remove(near[0])
        else:
            missing.append(name)
    if missing:
        raise MeasureError(f"no conversion for {', '.join(missing)}")
    if left:
        raise MeasureError(f"{len(measured_ns)} conversions, and the deck set "
                           f"{len(set_ns)} intervals")


def conversion_names(intervals_ns):
    """t600 and the like, from each interval rounded to 10 ps. A repeated name gets _2, _3."""
    names = []
    seen = {}
    for interval in intervals_ns:
        name = label(round(interval, 2))
        seen[name] = seen.get(name, 0) + 1
        names.append(name if seen[name] == 1 else f"{name}_{seen[name]}")
    return names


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


def edge_period(edges):
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def trimmed_step_ps(data, conversions, vdd):
    """Slow minus fast ring period in ps, averaged over the conversions.

    Each ring's period comes from its rising edges between its own launch (START
    for fs, STOP for ff) and eoc. A conversion with fewer than RING_EDGES edges
    of either ring is left out.
    """
    time = vector(data, "time")
    slow_edges = crossings(time, vector(data, "fs"), vdd / 2)
    fast_edges = crossings(time, vector(data, "ff"), vdd / 2)
    steps = []
    for conversion in conversions:
        if conversion["eoc"] is None:
            continue
        slow = slow_edges[(slow_edges > conversion["start"]) & (slow_edges < conversion["eoc"])]
        fast = fast_edges[(fast_edges > conversion["stop"]) & (fast_edges < conversion["eoc"])]
        if len(slow) >= RING_EDGES and len(fast) >= RING_EDGES:
            steps.append(edge_period(slow) - edge_period(fast))
    if not steps:
        raise MeasureError(f"no conversion has {RING_EDGES} rising edges of fs and of ff "
                           f"before eoc")
    return float(np.mean(steps)) * 1e12


def gated_clock_edges(data, vdd):
    """Rising edges past the trim logic's clock gates over the whole run.

    The convert deck stores only the conversions, all after done, where the
    gates must hold both gated clocks still.
    """
    time = vector(data, "time")
    return sum(len(crossings(time, vector(data, name), vdd / 2)) for name in GATED_CLOCKS)


def convert_figures(data, vdd, intervals_ns=INTERVALS_NS):
    """The whole-circuit deck's figures, by the names the limits use.

    intervals_ns are the intervals that the deck set, one a slot with edges.
    """
    time = vector(data, "time")
    figures = {}
    errors = {}
    longest = None
    powers = []

    if code_from_bits(read_bits(data, ["done"], time[0], vdd)) != 1:
        raise MeasureError("trim is not done when the conversions begin")
    figures["trim_code"] = code_from_bits(read_bits(data, TRIM_BITS, time[0], vdd))
    figures["ratio_code"] = code_from_bits(read_bits(data, RATIO_BITS, time[0], vdd))
    # trim_err is static once done is high, so it must read the same at both ends
    trim_err = {code_from_bits(read_bits(data, ["trim_err"], at, vdd)) for at in (time[0], time[-1])}
    if len(trim_err) != 1:
        raise MeasureError("trim_err changes after the trim is done")
    figures["trim_err"] = trim_err.pop()

    conversions = find_conversions(data, vdd)
    measured = [(conversion["stop"] - conversion["start"]) * 1e9 for conversion in conversions]
    check_slots(measured, intervals_ns)

    for conversion, interval_ns, name in zip(conversions, measured, conversion_names(measured)):
        if conversion["eoc"] is None:
            raise MeasureError(f"no eoc in the conversion of {interval_ns:.2f} ns")
        read_at = conversion["end"] - READ_BEFORE_END_NS * 1e-9
        if read_bits(data, ["eoc"], read_at, vdd) != [1]:
            raise MeasureError(f"eoc does not hold in the conversion of {interval_ns:.2f} ns")
        code = code_from_bits(read_bits(data, CODE_BITS, read_at, vdd))
        figures[f"code_{name}"] = code
        figures[f"tin_{name}_ns"] = interval_ns
        errors[f"err_{name}_lsb"] = conversion_error_lsb(code, interval_ns)
        powers.append(average_power(time, -vector(data, "i(vmeas)"), vdd,
                                    conversion["start"], conversion["eoc"]))
        cycles = conversion["eoc"] - conversion["start"]
        if longest is None or cycles > longest[1] - longest[0]:
            longest = (conversion["start"], conversion["eoc"])

    figures.update(errors)
    figures["worst_err_lsb"] = abs(worst(errors)[1])
    figures["period_ns"] = mean_period(time, vector(data, "fs"), vdd, *longest) * 1e9
    figures["power_mw"] = max(powers) * 1e3
    figures["trimmed_step_ps"] = trimmed_step_ps(data, conversions, vdd)
    figures["gated_clock_edges"] = gated_clock_edges(data, vdd)
    return figures


def read_post_log(path):
    """The figures that a post printed, by name, in the order printed."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no post log")
    figures = {}
    for line in path.read_text().splitlines():
        if line.startswith("measure: "):
            raise MeasureError(line[len("measure: "):])
        found = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not found:
            continue
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            raise MeasureError(f"{path}: garbled line {line!r}") from None
    return figures


def convert_report(folder):
    """Lines for make convert from a signoff sim output folder: the trim, then each interval."""
    logs = sorted((Path(folder) / "spec" / "convert").glob("*/post.log"))
    if len(logs) != 1:
        raise MeasureError(f"{folder}: {len(logs)} convert runs with a post log, expected 1")
    figures = read_post_log(logs[0])
    names = [name[len("code_"):] for name in figures if name.startswith("code_")]
    try:
        lines = [f"trim code {figures['trim_code']:.0f}, ratio code {figures['ratio_code']:.0f}, "
                 f"trim_err {figures['trim_err']:.0f}, "
                 f"trimmed step {figures['trimmed_step_ps']:.1f} ps"]
        for name in names:
            lines.append(f"Tin {figures[f'tin_{name}_ns']:.3f} ns: "
                         f"code {figures[f'code_{name}']:.0f}, "
                         f"error {figures[f'err_{name}_lsb']:+.2f} LSB")
    except KeyError as missing:
        raise MeasureError(f"{logs[0]}: no {missing.args[0]}") from None
    if not names:
        raise MeasureError(f"{logs[0]}: no conversion")
    return lines


# PULSED CONVERSIONS
# START and STOP are short pulses that the launch latches hold, and clr ends
# each conversion.

def find_pulsed_conversions(data, vdd, lead_ns=5.0):
    """Each START rise with its STOP rise, the eoc rise and the clr rise that ends it.

    A conversion lasts from the first of START and STOP to the next rise of clr,
    or to the end of the run. STOP may lead START by up to lead_ns.
    """
    time = vector(data, "time")
    start_rise = crossings(time, vector(data, "start"), vdd / 2, "rise")
    stop_rise = crossings(time, vector(data, "stop"), vdd / 2, "rise")
    clr_rise = crossings(time, vector(data, "clr"), vdd / 2, "rise")
    clr_fall = crossings(time, vector(data, "clr"), vdd / 2, "fall")
    eoc_rise = crossings(time, vector(data, "eoc"), vdd / 2, "rise")
    conversions = []
    for t_start in start_rise:
        later_clr = clr_rise[clr_rise > t_start]
        t_end = later_clr[0] if len(later_clr) else time[-1]
        stops = stop_rise[(stop_rise > t_start - lead_ns * 1e-9) & (stop_rise < t_end)]
        if len(stops) != 1:
            raise MeasureError(f"{len(stops)} STOP rises in the conversion at "
                               f"{t_start * 1e9:.2f} ns")
        first = min(t_start, stops[0])
        releases = clr_fall[clr_fall < first]
        if not len(releases) or read_bits(data, ["clr"], first, vdd) != [0]:
            raise MeasureError(f"clr is not released before the conversion at "
                               f"{t_start * 1e9:.2f} ns")
        eocs = eoc_rise[(eoc_rise > first) & (eoc_rise < t_end)]
        conversions.append({
            "start": t_start,
            "stop": stops[0],
            "release": releases[-1],
            "end": t_end,
            "eoc": eocs[0] if len(eocs) else None,
        })
    if not conversions:
        raise MeasureError("no conversion in the run")
    return conversions


def read_code(data, at, vdd):
    return code_from_bits(read_bits(data, CODE_BITS, at, vdd))


def code_when_latched(data, at, vdd):
    """The code that a register clocked at `at` would take, or None while a bit is undecided."""
    time = vector(data, "time")
    bits = []
    for name in CODE_BITS:
        volts = float(np.interp(at, time, vector(data, name)))
        if LOW_FRACTION * vdd < volts < HIGH_FRACTION * vdd:
            return None
        bits.append(logic_value(volts, vdd))
    return code_from_bits(bits)


def last_code_change(data, first, end, vdd):
    """Time of the last crossing of any code bit between first and end (first if none)."""
    time = vector(data, "time")
    last = first
    for name in CODE_BITS:
        for edge in ("rise", "fall"):
            times = crossings(time, vector(data, name), vdd / 2, edge)
            times = times[(times > first) & (times < end)]
            if len(times):
                last = max(last, times[-1])
    return last


def eoc_check(data, conversion, final_code, vdd, settled=None):
    """Whether the code at eoc's rise differs from the final code, and how long
    before eoc the code last changed (negative if after), looking up to settled."""
    first = min(conversion["start"], conversion["stop"])
    settled = conversion["end"] if settled is None else settled
    latched = code_when_latched(data, conversion["eoc"], vdd)
    margin = conversion["eoc"] - last_code_change(data, first, settled, vdd)
    return latched != final_code, margin


def interval_ns(conversion):
    return (conversion["stop"] - conversion["start"]) * 1e9


def check_interval(conversion, nominal_ns, tolerance_ns=INTERVAL_TOLERANCE_NS):
    measured = interval_ns(conversion)
    if abs(measured - nominal_ns) > tolerance_ns:
        raise MeasureError(f"interval {measured:.3f} ns, expected {nominal_ns} ns")
    return measured


def read_end(conversion):
    return conversion["end"] - READ_BEFORE_END_NS * 1e-9


def conversion_codes(data, conversions, intervals_ns, vdd,
                     tolerance_ns=INTERVAL_TOLERANCE_NS):
    """Final code, interval, error flag and eoc check of each conversion, in order."""
    rows = []
    for conversion, nominal in zip(conversions, intervals_ns):
        measured = check_interval(conversion, nominal, tolerance_ns)
        if conversion["eoc"] is None:
            raise MeasureError(f"no eoc in the conversion of {nominal} ns")
        code = read_code(data, read_end(conversion), vdd)
        late, margin = eoc_check(data, conversion, code, vdd)
        rows.append({
            "nominal": nominal,
            "interval": measured,
            "code": code,
            "err": read_bits(data, ["err"], read_end(conversion), vdd)[0],
            "late": late,
            "margin": margin,
        })
    return rows


def ring_periods_ns(data, conversions, vdd):
    """Mean fs and ff periods over the longest conversion, in ns."""
    time = vector(data, "time")
    timed = [c for c in conversions if c["eoc"] is not None]
    if not timed:
        raise MeasureError("no conversion with an eoc to take the periods from")
    longest = max(timed, key=lambda c: c["eoc"] - c["start"])
    return tuple(mean_period(time, vector(data, name), vdd, longest["stop"], longest["eoc"]) * 1e9
                 for name in ("fs", "ff"))


def period_figures(data, conversions, vdd):
    slow, fast = ring_periods_ns(data, conversions, vdd)
    return {"period_ns": slow, "step_ps": (slow - fast) * 1e3}


# EDGES

def edges_figures(data, hold, vdd, intervals_ns=EDGE_INTERVALS_NS):
    """Codes at the range ends, the order flag and the held code.

    data holds one conversion for each interval and then STOP leading START;
    hold holds one conversion with HOLD_NS of idle before START and after eoc.
    """
    conversions = find_pulsed_conversions(data, vdd)
    if len(conversions) != len(intervals_ns) + 1:
        raise MeasureError(f"{len(conversions)} conversions, expected "
                           f"{len(intervals_ns) + 1}")
    rows = conversion_codes(data, conversions, intervals_ns, vdd)
    figures = {}
    errors = {}
    for row in rows:
        figures[f"code_{label(row['nominal'])}"] = row["code"]
        errors[f"err_{label(row['nominal'])}_lsb"] = conversion_error_lsb(
            row["code"], row["interval"])
    false_flags = sum(row["err"] for row in rows)
    late = sum(row["late"] for row in rows)
    margins = [row["margin"] for row in rows]

    order = conversions[len(intervals_ns)]
    lead_ns = (order["start"] - order["stop"]) * 1e9
    if abs(lead_ns - ORDER_LEAD_NS) > INTERVAL_TOLERANCE_NS:
        raise MeasureError(f"the order case has STOP {lead_ns:.3f} ns ahead, "
                           f"expected {ORDER_LEAD_NS} ns")
    figures["order_flag"] = read_bits(data, ["err"], read_end(order), vdd)[0]
    if order["eoc"] is not None:
        order_late, margin = eoc_check(data, order, read_code(data, read_end(order), vdd), vdd)
        late += order_late
        margins.append(margin)

    held = find_pulsed_conversions(hold, vdd)
    if len(held) != 1:
        raise MeasureError(f"{len(held)} conversions in the hold run, expected 1")
    held = held[0]
    hold_time = vector(hold, "time")
    check_interval(held, HOLD_INTERVAL_NS)
    if held["eoc"] is None:
        raise MeasureError("no eoc in the hold case")
    idle_ns = (min(held["start"], held["stop"]) - held["release"]) * 1e9
    after_ns = (hold_time[-1] - held["eoc"]) * 1e9
    if idle_ns < HOLD_NS or after_ns < HOLD_NS:
        raise MeasureError(f"the hold case waits {idle_ns:.0f} ns before START and "
                           f"{after_ns:.0f} ns after eoc, less than {HOLD_NS:.0f} ns")
    settled = held["eoc"] + READ_AFTER_EOC_NS * 1e-9
    early = read_code(hold, settled, vdd)
    held_code = read_code(hold, hold_time[-1], vdd)
    hold_late, margin = eoc_check(hold, held, early, vdd, settled)
    late += hold_late
    margins.append(margin)
    figures["hold_code"] = early
    figures["hold_drift_lsb"] = held_code - early
    figures["hold_eoc"] = read_bits(hold, ["eoc"], hold_time[-1], vdd)[0]
    false_flags += read_bits(hold, ["err"], hold_time[-1], vdd)[0]

    figures["false_order_flags"] = false_flags
    figures["eoc_code_mismatches"] = late
    figures["eoc_margin_ns"] = min(margins) * 1e9
    figures.update(errors)
    figures["worst_err_lsb"] = abs(worst(errors)[1])
    figures.update(period_figures(data, conversions, vdd))
    return figures


# SWEEP

def sweep_figures(data, vdd, sweep_ns=SWEEP_INTERVALS_NS, top_ns=TOP_INTERVALS_NS):
    """Monotonicity over a fine sweep, where code FIRST_CODE begins, and the top codes."""
    conversions = find_pulsed_conversions(data, vdd)
    intervals = tuple(sweep_ns) + tuple(top_ns)
    if len(conversions) != len(intervals):
        raise MeasureError(f"{len(conversions)} conversions, expected {len(intervals)}")
    rows = conversion_codes(data, conversions, intervals, vdd, SWEEP_TOLERANCE_NS)
    swept = sorted(rows[:len(sweep_ns)], key=lambda row: row["nominal"])
    codes = [row["code"] for row in swept]
    figures = {
        "sweep_decreases": sum(b < a for a, b in zip(codes, codes[1:])),
        "sweep_steps": sum(b > a for a, b in zip(codes, codes[1:])),
    }
    reached = [row for row in swept if row["code"] >= FIRST_CODE]
    if not reached:
        raise MeasureError(f"no swept interval reads code {FIRST_CODE} or more")
    if reached[0] is swept[0]:
        raise MeasureError(f"code {FIRST_CODE} begins at or before the first swept "
                           f"interval, {swept[0]['nominal']} ns")
    # The swept interval as set, since the measured one lies within
    # SWEEP_TOLERANCE_NS of it and a few fs either way must not decide the row.
    figures[f"code{FIRST_CODE}_start_ns"] = reached[0]["nominal"]
    for row in rows[len(sweep_ns):]:
        figures[f"code_{label(row['nominal'])}"] = row["code"]
    figures["false_order_flags"] = sum(row["err"] for row in rows)
    figures["eoc_code_mismatches"] = sum(row["late"] for row in rows)
    figures["eoc_margin_ns"] = min(row["margin"] for row in rows) * 1e9
    figures.update(period_figures(data, conversions, vdd))
    return figures


# TRIM SEARCH RECORD

def rtl_n_keep(path=RTL_TRIM):
    """N_KEEP of the trim logic, read from its source."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such trim logic source")
    found = re.search(r"parameter\s+int\s+N_KEEP\s*=\s*(\d+)", path.read_text())
    if not found:
        raise MeasureError(f"{path}: no N_KEEP parameter")
    return int(found.group(1))


def read_search(path):
    """The n_keep and trim_code lines that a deck's trim search wrote."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no trim search record")
    record = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in ("n_keep", "trim_code"):
            raise MeasureError(f"{path}: garbled line {line!r}")
        try:
            record[fields[0]] = int(float(fields[1]))
        except ValueError:
            raise MeasureError(f"{path}: garbled line {line!r}") from None
    missing = {"n_keep", "trim_code"} - set(record)
    if missing:
        raise MeasureError(f"{path}: no {', '.join(sorted(missing))}")
    return record


def check_search(record, data, vdd, n_keep):
    """The search used the trim logic's N_KEEP, and its code is on the trim pins."""
    if record["n_keep"] != n_keep:
        raise MeasureError(f"the trim search kept bits up to {record['n_keep']} counts, "
                           f"the trim logic up to {n_keep}")
    time = vector(data, "time")
    if read_bits(data, ["done"], time[0], vdd) != [1]:
        raise MeasureError("done is low in the conversion run")
    pins = code_from_bits(read_bits(data, TRIM_BITS, time[0], vdd))
    if pins != record["trim_code"]:
        raise MeasureError(f"trim pins read {pins}, the search chose {record['trim_code']}")


# TRANSFER CURVE
# Part p of the transfer deck converts every fourth interval of the 20 ps
# grid from (p - 1) steps.

def transfer_intervals(part):
    if part not in range(1, TRANSFER_PARTS + 1):
        raise MeasureError(f"part {part} is none of 1 to {TRANSFER_PARTS}")
    return tuple(round(index * TRANSFER_STEP_NS, 3)
                 for index in range(part - 1, TRANSFER_POINTS, TRANSFER_PARTS))


def read_part(path):
    """The part number that the transfer deck wrote."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no part record")
    found = re.fullmatch(r"\s*part\s+(\d+)(?:\.0*)?\s*", path.read_text())
    if not found:
        raise MeasureError(f"{path}: garbled part record")
    return int(found.group(1))


def transfer_rows(data, vdd, intervals_ns):
    """Interval, code, eoc and err of each conversion, or why it could not be read.

    The code and err are read just before clr rises. A conversion whose eoc never
    rose keeps the code read there, with eoc 0.
    """
    conversions = find_pulsed_conversions(data, vdd)
    if len(conversions) != len(intervals_ns):
        raise MeasureError(f"{len(conversions)} conversions, expected {len(intervals_ns)}")
    rows = []
    for conversion, nominal in zip(conversions, intervals_ns):
        row = {"nominal": nominal}
        try:
            interval = check_interval(conversion, nominal, SWEEP_TOLERANCE_NS)
            at = read_end(conversion)
            row.update(interval=interval,
                       code=read_code(data, at, vdd),
                       eoc=int(conversion["eoc"] is not None),
                       err=read_bits(data, ["err"], at, vdd)[0])
        except MeasureError as error:
            row["failure"] = str(error)
        rows.append(row)
    return rows


def transfer_lines(trim_code, rows):
    """The post's output: the trim code, then one line a conversion."""
    lines = [f"trim_code = {trim_code}"]
    for row in rows:
        name = f"code_{label(row['nominal'])}"
        if "failure" in row:
            lines.append(f"{name} = failed ({row['failure']})")
        else:
            lines.append(f"{name} = {row['code']}  tin {row['interval']:.4f} ns, "
                         f"eoc {row['eoc']}, err {row['err']}")
    return lines


def transfer_output(run_dir, vdd):
    run_dir = Path(run_dir)
    data = read_raw(run_dir / "transfer.raw")
    record = read_search(run_dir / "transfer_search.txt")
    check_search(record, data, vdd, rtl_n_keep())
    intervals = transfer_intervals(read_part(run_dir / "transfer_part.txt"))
    return transfer_lines(record["trim_code"], transfer_rows(data, vdd, intervals))


# TRANSFER RECORD

_TRANSFER_LINE = re.compile(
    r"code_t(\d+) = (?:(\d+)  tin (\S+) ns, eoc ([01]), err ([01])|failed \((.*)\))")


def read_transfer_log(path):
    """Trim code and conversions from a transfer post's log, by nominal interval."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no post log")
    trim_code = None
    rows = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        if line.startswith("measure: "):
            raise MeasureError(line[len("measure: "):])
        found = re.fullmatch(r"trim_code = (\d+)", line)
        if found:
            trim_code = int(found.group(1))
            continue
        found = _TRANSFER_LINE.fullmatch(line)
        if not found:
            raise MeasureError(f"{path}: garbled line {line!r}")
        nominal = int(found.group(1)) / 1000
        if found.group(6) is not None:
            rows[nominal] = {"nominal": nominal, "failure": found.group(6)}
        else:
            rows[nominal] = {"nominal": nominal, "code": int(found.group(2)),
                             "interval": float(found.group(3)),
                             "eoc": int(found.group(4)), "err": int(found.group(5))}
    if trim_code is None:
        raise MeasureError(f"{path}: no trim code")
    return trim_code, rows


def valid(row):
    return "failure" not in row and row["eoc"] == 1 and row["err"] == 0


def transfer_analysis(rows):
    """Code steps, decreases, wraps and missing codes over the valid conversions by Tin."""
    curve = sorted((row for row in rows if valid(row)), key=lambda row: row["nominal"])
    starts = {}
    steps = []
    decreases = []
    wraps = []
    for before, after in zip(curve, curve[1:]):
        if after["code"] == before["code"]:
            continue
        change = (after["nominal"], before["code"], after["code"])
        if after["code"] > before["code"]:
            steps.append(change)
        elif before["code"] - after["code"] >= WRAP_DROP:
            wraps.append(change)
        else:
            decreases.append(change)
    below_wrap = curve
    if wraps:
        below_wrap = [row for row in curve if row["nominal"] < wraps[0][0]]
    for row in below_wrap:
        starts.setdefault(row["code"], row["nominal"])
    seen = {row["code"] for row in below_wrap}
    missing = [code for code in range(min(seen, default=0), max(seen, default=-1) + 1)
               if code not in seen]
    return {"starts": starts, "steps": steps, "decreases": decreases,
            "wraps": wraps, "missing": missing}


def find_transfer_runs(folder, corner):
    """{part: run folder} of one corner in a signoff sim output folder."""
    runs = {}
    bench = Path(folder) / "spec" / "transfer"
    for path in sorted(bench.glob(f"{corner}_part_*")):
        found = re.fullmatch(rf"{re.escape(corner)}_part_(\d+)(?:\.0*)?", path.name)
        if found and path.is_dir():
            runs[int(found.group(1))] = path
    return runs


def run_minutes(run_dir):
    """ngspice's wall time from the run folder's file times, or None."""
    started = run_dir / "run.log.cmd"
    ended = run_dir / "run.log"
    if not (started.is_file() and ended.is_file()):
        return None
    return (ended.stat().st_mtime - started.stat().st_mtime) / 60


def run_condition(run_dir):
    """The process, supply and temperature line that signoff put atop the run's deck."""
    deck = run_dir / "run.sp"
    if deck.is_file():
        first = deck.read_text().split("\n", 1)[0]
        if first.startswith("* run at "):
            return first[len("* run at "):]
    return None


def collect_transfer(folder, corners=TRANSFER_CORNERS):
    """Every run of the record: its trim code, rows and failure, by corner and part."""
    runs = []
    for corner in corners:
        found = find_transfer_runs(folder, corner)
        for part in range(1, TRANSFER_PARTS + 1):
            run = {"corner": corner, "part": part, "dir": found.get(part),
                   "intervals": transfer_intervals(part), "trim_code": None,
                   "rows": {}, "failure": None, "minutes": None, "condition": None}
            if run["dir"] is None:
                run["failure"] = "no run folder"
            else:
                run["minutes"] = run_minutes(run["dir"])
                run["condition"] = run_condition(run["dir"])
                try:
                    run["trim_code"], run["rows"] = read_transfer_log(run["dir"] / "post.log")
                except MeasureError as error:
                    run["failure"] = str(error)
                if run["failure"] is None:
                    extra = sorted(set(run["rows"]) - set(run["intervals"]))
                    absent = sorted(set(run["intervals"]) - set(run["rows"]))
                    if extra or absent:
                        run["failure"] = (f"the log has {len(run['rows'])} conversions, "
                                          f"not those of part {part}")
                        run["rows"] = {}
            runs.append(run)
    return runs


def _tin(value):
    return f"{value:.2f}"


def transfer_csv(runs):
    lines = ["# Written by make transfer-curve from benches/transfer.sp. The code is empty where the "
             "conversion failed, had no eoc or set err.",
             "corner,tin_ns,code"]
    by_corner = {}
    for run in runs:
        for nominal in run["intervals"]:
            row = run["rows"].get(nominal)
            code = str(row["code"]) if row and valid(row) else ""
            by_corner.setdefault(run["corner"], []).append((nominal, code))
    for corner, points in by_corner.items():
        for nominal, code in sorted(points):
            lines.append(f"{corner},{_tin(nominal)},{code}")
    return "\n".join(lines) + "\n"


def _findings(corner, analysis, runs):
    """(Tin text, finding) for every irregular step, missing code and failure of one corner."""
    found = []
    found += [(_tin(t), f"code falls from {a} to {b}") for t, a, b in analysis["decreases"]]
    found += [(_tin(t), f"code wraps from {a} to {b}") for t, a, b in analysis["wraps"]]
    found += [(_tin(t), f"code rises by {b - a}, from {a} to {b}")
              for t, a, b in analysis["steps"] if b - a > 1]
    found += [("", f"code {code} is never read below the wrap") for code in analysis["missing"]]
    for run in runs:
        if run["corner"] != corner:
            continue
        if run["failure"]:
            span = (f"{_tin(run['intervals'][0])} to {_tin(run['intervals'][-1])}, "
                    f"every {_tin(TRANSFER_PARTS * TRANSFER_STEP_NS)}")
            found.append((span, f"part {run['part']} failed: {run['failure']}"))
        for nominal, row in sorted(run["rows"].items()):
            if "failure" in row:
                found.append((_tin(nominal), f"conversion failed: {row['failure']}"))
            elif not valid(row):
                flags = ([] if row["eoc"] else ["no eoc"]) + (["err set"] if row["err"] else [])
                found.append((_tin(nominal), f"code {row['code']} read with "
                              + " and ".join(flags)))
    return found


def code_widths(starts):
    """{code: width in ns} of each code whose own start and the next code's are known.

    Code 0 is left out, since the sweep begins inside it.
    """
    return {code: round(starts[code + 1] - starts[code], 3)
            for code in starts if code > 0 and code + 1 in starts}


def _summary(corner, analysis, runs):
    own = [run for run in runs if run["corner"] == corner]
    rows = [row for run in own for row in run["rows"].values()]
    invalid = sum(not valid(row) for row in rows)
    lost = sum(len(run["intervals"]) for run in own if run["failure"])
    starts = analysis["starts"]
    if not starts:
        return "no valid conversion."
    reach = " below the wrap" if analysis["wraps"] else ", with no wrap up to the last interval"
    text = (f"codes {min(starts)} to {max(starts)}{reach}, "
            f"{len(analysis['steps'])} rising steps, {len(analysis['decreases'])} decreases, "
            f"{len(analysis['wraps'])} wraps, {len(analysis['missing'])} codes never read, "
            f"{invalid} conversions without a valid code and {lost} intervals of failed runs.")
    widths = code_widths(starts)
    if widths:
        grid = "the 20 ps grid" if not lost else "the intervals that ran, coarser than 20 ps"
        text += (f" Codes 1 to {max(widths)} are {min(widths.values()) * 1e3:.0f} to "
                 f"{max(widths.values()) * 1e3:.0f} ps wide, read on {grid}.")
    return text


def transfer_markdown(runs):
    corners = list(dict.fromkeys(run["corner"] for run in runs))
    analyses = {}
    for corner in corners:
        rows = [row for run in runs if run["corner"] == corner for row in run["rows"].values()]
        analyses[corner] = transfer_analysis(rows)
    out = []
    add = out.append

    add("# Transfer curve")
    add("")
    add("The transfer curve is the code of the whole circuit against Tin, from 0 to 2.00 ns "
        "in 20 ps steps (101 intervals), with the core extracted from its layout "
        "(capacitance only) and the reference and detector as schematics. This note and "
        "doc/transfer-curve.csv were written by `make transfer-curve` from the runs of "
        "benches/transfer.sp listed below.")
    add("")
    add("Each run works as follows:")
    add("")
    add("- The trim code comes from a search in .control that applies the trim logic's count "
        "rule, as in the sweep deck. Every part repeats it.")
    add("- START and STOP are 1 ns pulses from 50 ohm sources with 100 ps edges, and clr is "
        "high between conversions.")
    add("- The transient runs at trtol 1, reltol 3e-4 and a 1 ns step bound, as in the sweep deck.")
    add("- The code and err are read 1 ns before clr rises, and eoc counts as seen if it rose "
        "after the first of START and STOP.")
    add(f"- The intervals are split over {TRANSFER_PARTS} runs a corner. Part p converts every "
        "fourth interval from (p - 1) x 20 ps.")
    add("")
    add("The CSV leaves the code empty where a conversion failed, had no eoc or set err. "
        "Those conversions are listed under Findings.")
    add("")

    add("## Runs")
    add("")
    add("| Corner | Part | Conditions | Trim code | Conversions read | ngspice wall time (min) | Result |")
    add("|---|---|---|---|---|---|---|")
    for run in runs:
        read = sum("failure" not in row for row in run["rows"].values())
        minutes = "" if run["minutes"] is None else f"{run['minutes']:.1f}"
        trim = "" if run["trim_code"] is None else str(run["trim_code"])
        result = "failed" if run["failure"] else "ran"
        add(f"| {run['corner']} | {run['part']} | {run['condition'] or ''} | {trim} | "
            f"{read} of {len(run['intervals'])} | {minutes} | {result} |")
    add("")

    add("## Trim codes")
    add("")
    add("| Corner | Trim code |")
    add("|---|---|")
    for corner in corners:
        codes = sorted({run["trim_code"] for run in runs
                        if run["corner"] == corner and run["trim_code"] is not None})
        if len(codes) == 1:
            text = str(codes[0])
        elif not codes:
            text = "none read"
        else:
            text = "parts disagree: " + ", ".join(map(str, codes))
        add(f"| {corner} | {text} |")
    add("")

    add("## Summary")
    add("")
    for corner in corners:
        add(f"- {corner}: " + _summary(corner, analyses[corner], runs))
    add("")

    add("## Code transitions")
    add("")
    add("Each entry is the shortest Tin (ns) that reads the code below the wrap. With 20 ps "
        "steps a transition lies up to 20 ps before its entry.")
    add("")
    codes = sorted({code for analysis in analyses.values() for code in analysis["starts"]})
    add("| Code | " + " | ".join(corners) + " |")
    add("|---" * (len(corners) + 1) + "|")
    for code in codes:
        cells = [_tin(analyses[c]["starts"][code]) if code in analyses[c]["starts"] else ""
                 for c in corners]
        add(f"| {code} | " + " | ".join(cells) + " |")
    add("")

    add("## Findings")
    add("")
    add("Decreases, wraps (a fall of 16 codes or more), skipped codes and failures, by corner.")
    add("")
    add("| Corner | Tin (ns) | Finding |")
    add("|---|---|---|")
    for corner in corners:
        found = _findings(corner, analyses[corner], runs)
        if not found:
            add(f"| {corner} | | none |")
        for tin, finding in found:
            add(f"| {corner} | {tin} | {finding} |")
    add("")
    return "\n".join(out)

# COMMAND LINE

def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def run_figures(bench, run_dir, vdd):
    run_dir = Path(run_dir)
    data = read_raw(run_dir / f"{bench}.raw")
    if bench == "convert":
        return convert_figures(data, vdd, convert_intervals(os.environ))
    check_search(read_search(run_dir / f"{bench}_search.txt"), data, vdd, rtl_n_keep())
    if bench == "edges":
        return edges_figures(data, read_raw(run_dir / "edges_hold.raw"), vdd)
    return sweep_figures(data, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hopvernier.measure")
    parser.add_argument("bench", choices=["convert", "convert-report", "edges", "sweep",
                                          "transfer", "transfer-record"])
    parser.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--corners", default=",".join(TRANSFER_CORNERS))
    parser.add_argument("--csv", help="transfer-record: the table to write")
    parser.add_argument("--markdown", help="transfer-record: the note to write")
    args = parser.parse_args(argv)
    if not args.run_dir:
        parser.error("no run folder: give one or set SIGNOFF_DIR")

    # The report and the record read what the posts printed, in a signoff sim
    # output folder.
    if args.bench == "convert-report":
        try:
            lines = convert_report(args.run_dir)
        except MeasureError as error:
            print(f"measure: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0

    if args.bench == "transfer-record":
        if not (args.csv and args.markdown):
            parser.error("transfer-record needs --csv and --markdown")
        runs = collect_transfer(args.run_dir, tuple(args.corners.split(",")))
        Path(args.csv).write_text(transfer_csv(runs))
        Path(args.markdown).write_text(transfer_markdown(runs))
        return 0

    vdd = args.vdd
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            parser.error("no supply: give --vdd or set SIGNOFF_VDD")

    if args.bench == "transfer":
        try:
            lines = transfer_output(args.run_dir, vdd)
        except MeasureError as error:
            print(f"measure: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0

    try:
        figures = run_figures(args.bench, args.run_dir, vdd)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
