from pathlib import Path

import numpy as np
import pytest

from hopvernier import measure
from hopvernier.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


# RAW WRITERS FOR SYNTHETIC RUNS

def write_raw(path, vectors, binary=True):
    names = list(vectors)
    points = len(vectors[names[0]])
    kinds = {"time": "time"}
    lines = [
        "Title: synthetic run",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for k, name in enumerate(names):
        kind = kinds.get(name, "current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{k}\t{name}\t{kind}")
    table = np.column_stack([vectors[name] for name in names])
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(lines) + "\nValues:\n").encode())
            for row_index, row in enumerate(table):
                handle.write(f" {row_index}".encode())
                for value in row:
                    handle.write(f"\t{value:.15e}\n".encode())
                handle.write(b"\n")


def square(time, first_rise, period, stop=np.inf, high=0.5):
    phase = (time - first_rise) / period
    wave = ((phase % 1.0) < high) & (time >= first_rise) & (time < stop)
    return VDD * wave.astype(float)


def step(time, at, until=np.inf):
    return VDD * ((time >= at) & (time < until)).astype(float)


def conversion_run(codes, intervals_ns=measure.INTERVALS_NS, current_ma=0.5,
                   eoc_hold=True, ts_ns=2.0, bad_bit=None):
    """A run with one conversion a slot; each slot's counter shows its code."""
    slot = 100e-9
    time = np.arange(0.0, slot * len(intervals_ns), 2e-12)
    start = np.zeros_like(time)
    stop = np.zeros_like(time)
    eoc = np.zeros_like(time)
    fs = np.zeros_like(time)
    bits = {name: np.zeros_like(time) for name in measure.CODE_BITS}
    current = np.full_like(time, 1e-6)
    for k, (code, interval) in enumerate(zip(codes, intervals_ns)):
        t0 = k * slot + 10e-9
        t_end = k * slot + 90e-9
        t_eoc = t0 + 45e-9
        start += step(time, t0, t_end)
        stop += step(time, t0 + interval * 1e-9, t_end)
        eoc += step(time, t_eoc, t_end if eoc_hold else t_eoc + 5e-9)
        fs += square(time, t0 + 0.3e-9, ts_ns * 1e-9, stop=t_eoc)
        running = (time >= t0) & (time < t_eoc)
        current[running] = current_ma * 1e-3
        for position, name in enumerate(measure.CODE_BITS):
            if code >> (4 - position) & 1:
                bits[name] += step(time, t_eoc, t_end)
    vectors = {"time": time, "v(start)": start, "v(stop)": stop, "v(eoc)": eoc,
               "v(fs)": fs, "v(done)": np.full_like(time, VDD),
               "i(vmeas)": -current}
    for position, name in enumerate(measure.TRIM_BITS):
        vectors[f"v({name})"] = np.full_like(time, VDD if position in (0, 3) else 0.0)
    for name, wave in bits.items():
        vectors[f"v({name})"] = wave
    if bad_bit is not None:
        vectors[f"v({bad_bit})"] = np.full_like(time, VDD / 2)
    return vectors


# RAW FILES

@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "v(a)": 2 * time, "i(vmeas)": -time},
              binary=binary)
    data = measure.read_raw(tmp_path / "a.raw")
    assert np.allclose(data["v(a)"], 2 * time)
    assert np.allclose(measure.vector(data, "a"), 2 * time)
    assert np.allclose(measure.vector(data, "i(vmeas)"), -time)


def test_branch_names_are_currents(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write_raw(tmp_path / "a.raw", {"time": time, "vmeas#branch": time})
    assert "i(vmeas)" in measure.read_raw(tmp_path / "a.raw")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such raw file"):
        measure.read_raw(tmp_path / "absent.raw")


def test_cut_off_raw_fails():
    with pytest.raises(MeasureError, match="header promises"):
        measure.read_raw(CASES / "cut_off_raw.txt")


def test_text_that_is_no_raw_fails():
    with pytest.raises(MeasureError, match="not an ngspice raw file"):
        measure.read_raw(CASES / "not_raw.txt")


def test_garbled_ascii_values_fail():
    with pytest.raises(MeasureError, match="garbled ASCII data"):
        measure.read_raw(CASES / "garbled_values_raw.txt")


def test_missing_vector_fails(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write_raw(tmp_path / "a.raw", {"time": time, "v(a)": time})
    with pytest.raises(MeasureError, match="no vector eoc"):
        measure.vector(measure.read_raw(tmp_path / "a.raw"), "eoc")


# WAVEFORMS

def test_crossings_rise_and_fall_are_not_swapped():
    time = np.linspace(0, 10e-9, 10001)
    wave = square(time, 1e-9, 4e-9)
    rises = measure.crossings(time, wave, VDD / 2, "rise")
    falls = measure.crossings(time, wave, VDD / 2, "fall")
    assert np.allclose(rises, [1e-9, 5e-9, 9e-9], atol=2e-12)
    assert np.allclose(falls, [3e-9, 7e-9], atol=2e-12)


def test_crossing_is_interpolated():
    time = np.array([0.0, 1e-9])
    wave = np.array([0.0, VDD])
    assert measure.crossings(time, wave, 0.45)[0] == pytest.approx(0.25e-9)


def test_logic_value_rejects_a_middle_level():
    assert measure.logic_value(0.1, VDD) == 0
    assert measure.logic_value(1.7, VDD) == 1
    with pytest.raises(MeasureError, match="neither 0 nor 1"):
        measure.logic_value(0.9, VDD)


def test_code_bits_are_most_significant_first():
    assert measure.code_from_bits([0, 0, 0, 0, 1]) == 1
    assert measure.code_from_bits([1, 0, 0, 0, 0]) == 16
    assert measure.code_from_bits([1, 0, 0, 1, 1]) == 19
    with pytest.raises(MeasureError):
        measure.code_from_bits([1, 2])


def test_mean_period_known_answer():
    time = np.arange(0, 60e-9, 1e-12)
    slow = square(time, 0.3e-9, 2.0e-9)
    fast = square(time, 0.3e-9, 1.0e-9)
    assert measure.mean_period(time, slow, VDD, 0, 50e-9) == pytest.approx(2.0e-9, rel=1e-3)
    assert measure.mean_period(time, fast, VDD, 0, 50e-9) == pytest.approx(1.0e-9, rel=1e-3)


def test_mean_period_needs_edges():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(MeasureError, match="rising edges"):
        measure.mean_period(time, square(time, 0.3e-9, 2e-9), VDD, 0, 5e-9)


def test_average_power_known_answer():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, 0.5e-3, 0.0)
    assert measure.average_power(time, current, VDD, 0, 50e-9) == pytest.approx(0.9e-3, rel=1e-2)
    assert measure.average_power(time, current, VDD, 0, 100e-9) == pytest.approx(0.45e-3, rel=2e-2)
    with pytest.raises(MeasureError):
        measure.average_power(time, current, VDD, 50e-9, 50e-9)


# CONVERSIONS

def test_error_sign():
    assert measure.conversion_error_lsb(2, 0.25) == pytest.approx(-0.5)
    assert measure.conversion_error_lsb(3, 0.25) == pytest.approx(0.5)
    assert measure.conversion_error_lsb(18, 1.85) == pytest.approx(-0.5)


@pytest.mark.parametrize("values", [{"a": -1.5, "b": 0.5}, {"b": 0.5, "a": -1.5}])
def test_worst_in_both_orders(values):
    assert measure.worst(values) == ("a", -1.5)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst({})


def test_interval_names():
    assert measure.nominal_interval(0.2512) == 0.25
    assert measure.nominal_interval(1.843) == 1.85
    with pytest.raises(MeasureError):
        measure.nominal_interval(1.0)


def test_convert_figures_known_answer(tmp_path):
    write_raw(tmp_path / "convert.raw", conversion_run([2, 7, 13, 18]))
    figures = measure.convert_figures(measure.read_raw(tmp_path / "convert.raw"), VDD)
    assert figures["trim_code"] == 0b10010
    assert figures["code_t250"] == 2
    assert figures["code_t1850"] == 18
    assert figures["err_t250_lsb"] == pytest.approx(-0.5, abs=0.03)
    assert figures["err_t1250_lsb"] == pytest.approx(0.5, abs=0.03)
    assert figures["worst_err_lsb"] == pytest.approx(0.5, abs=0.03)
    assert figures["period_ns"] == pytest.approx(2.0, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(0.9, rel=1e-2)


def test_convert_worst_is_the_largest_magnitude(tmp_path):
    write_raw(tmp_path / "convert.raw", conversion_run([2, 10, 12, 18]))
    figures = measure.convert_figures(measure.read_raw(tmp_path / "convert.raw"), VDD)
    assert figures["err_t750_lsb"] == pytest.approx(2.5, abs=0.03)
    assert figures["worst_err_lsb"] == pytest.approx(2.5, abs=0.03)


def test_convert_missing_interval_fails(tmp_path):
    run = conversion_run([2, 7, 12], intervals_ns=(0.25, 0.75, 1.25))
    write_raw(tmp_path / "convert.raw", run)
    with pytest.raises(MeasureError, match="no conversion for t1850"):
        measure.convert_figures(measure.read_raw(tmp_path / "convert.raw"), VDD)


def test_convert_lost_eoc_fails(tmp_path):
    write_raw(tmp_path / "convert.raw", conversion_run([2, 7, 12, 18], eoc_hold=False))
    with pytest.raises(MeasureError, match="eoc does not hold"):
        measure.convert_figures(measure.read_raw(tmp_path / "convert.raw"), VDD)


def test_convert_undecided_bit_fails(tmp_path):
    write_raw(tmp_path / "convert.raw", conversion_run([2, 7, 12, 18], bad_bit="code2"))
    with pytest.raises(MeasureError, match="neither 0 nor 1"):
        measure.convert_figures(measure.read_raw(tmp_path / "convert.raw"), VDD)


def test_command_prints_figures(tmp_path, capsys):
    write_raw(tmp_path / "convert.raw", conversion_run([2, 7, 12, 18]))
    assert measure.main(["convert", str(tmp_path), "--vdd", "1.8"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "code_t750 = 7" in lines
    assert any(line.startswith("worst_err_lsb = ") for line in lines)


def test_command_fails_without_a_run(tmp_path, capsys):
    assert measure.main(["convert", str(tmp_path), "--vdd", "1.8"]) == 1
    assert "no such raw file" in capsys.readouterr().err


# EDGES

def edges_run(codes, order_flag=1, hold_drift=0, false_flag_slot=None):
    """Seven conversions, STOP leading START, then a held conversion."""
    slot = 100e-9
    intervals = list(measure.EDGE_INTERVALS_NS)
    slots = len(intervals) + 2
    hold_tail = 300e-9
    time = np.arange(0.0, slot * slots + hold_tail, 4e-12)
    waves = {name: np.zeros_like(time) for name in
             ("start", "stop", "eoc", "err", *measure.CODE_BITS)}

    def show(code, t_from, t_to):
        for position, name in enumerate(measure.CODE_BITS):
            if code >> (4 - position) & 1:
                waves[name] += step(time, t_from, t_to)

    for k, (code, interval) in enumerate(zip(codes, intervals)):
        t0 = k * slot + 10e-9
        t_end = k * slot + 90e-9
        waves["start"] += step(time, t0, t_end)
        waves["stop"] += step(time, t0 + interval * 1e-9, t_end)
        waves["eoc"] += step(time, t0 + 40e-9, t_end)
        show(code, t0 + 40e-9, t_end)
        if k == false_flag_slot:
            waves["err"] += step(time, t0 + 1e-9, t_end)

    t0 = len(intervals) * slot + 10e-9
    waves["stop"] += step(time, t0, t0 + 80e-9)
    waves["start"] += step(time, t0 + 0.5e-9, t0 + 80e-9)
    if order_flag:
        waves["err"] += step(time, t0 + 1e-9, t0 + 80e-9)

    t0 = (len(intervals) + 1) * slot + 10e-9
    waves["start"] += step(time, t0, t0 + 60e-9)
    waves["stop"] += step(time, t0 + 0.75e-9, t0 + 60e-9)
    waves["eoc"] += step(time, t0 + 30e-9, time[-1] + 1)
    show(7, t0 + 30e-9, t0 + 200e-9)
    show(7 + hold_drift, t0 + 200e-9, time[-1] + 1)

    vectors = {"time": time}
    vectors.update({f"v({name})": wave for name, wave in waves.items()})
    return vectors


EDGE_CODES = [0, 0, 9, 10, 10, 18, 19]


def test_edges_known_answer(tmp_path):
    write_raw(tmp_path / "edges.raw", edges_run(EDGE_CODES))
    figures = measure.edges_figures(measure.read_raw(tmp_path / "edges.raw"), VDD)
    assert figures["code_t20"] == 0
    assert figures["code_t1000"] == 10
    assert figures["err_t950_lsb"] == pytest.approx(-0.5, abs=0.05)
    assert figures["order_flag"] == 1
    assert figures["false_order_flags"] == 0
    assert figures["hold_code"] == 7
    assert figures["hold_drift_lsb"] == 0
    assert figures["hold_eoc"] == 1


def test_edges_catches_a_lost_code_and_flag(tmp_path):
    write_raw(tmp_path / "edges.raw",
              edges_run(EDGE_CODES, order_flag=0, hold_drift=-2, false_flag_slot=3))
    figures = measure.edges_figures(measure.read_raw(tmp_path / "edges.raw"), VDD)
    assert figures["order_flag"] == 0
    assert figures["false_order_flags"] == 1
    assert figures["hold_drift_lsb"] == -2


def test_edges_wrap_at_the_top_is_a_large_error(tmp_path):
    codes = EDGE_CODES[:-1] + [0]
    write_raw(tmp_path / "edges.raw", edges_run(codes))
    figures = measure.edges_figures(measure.read_raw(tmp_path / "edges.raw"), VDD)
    assert figures["worst_err_lsb"] == pytest.approx(19.0, abs=0.05)


def test_edges_wrong_case_count_fails(tmp_path):
    write_raw(tmp_path / "convert.raw", conversion_run([2, 7, 12, 18]))
    with pytest.raises(MeasureError, match="expected"):
        measure.edges_figures(measure.read_raw(tmp_path / "convert.raw"), VDD)
