import re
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


def ramp_pulse(time, at, until, edge=100e-12):
    """A pulse with linear edges whose 50% crossings are exactly at and until."""
    rise = np.clip((time - at) / edge + 0.5, 0.0, 1.0)
    fall = np.clip((time - until) / edge + 0.5, 0.0, 1.0)
    return VDD * (rise - fall)


def bit_levels(code, names):
    return {f"v({name})": VDD * (code >> (len(names) - 1 - position) & 1)
            for position, name in enumerate(names)}


def conversion_run(codes, intervals_ns=measure.INTERVALS_NS, current_ma=0.5,
                   eoc_hold=True, ts_ns=2.0, tf_ns=1.9, ratio_code=0b01011, bad_bit=None,
                   trim_err=0, gates_open=False):
    """A run with one conversion a slot; each slot's counter shows its code."""
    slot = 100e-9
    time = np.arange(0.0, slot * len(intervals_ns), 2e-12)
    start = np.zeros_like(time)
    stop = np.zeros_like(time)
    eoc = np.zeros_like(time)
    fs = np.zeros_like(time)
    ff = np.zeros_like(time)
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
        ff += square(time, t0 + interval * 1e-9 + 0.3e-9, tf_ns * 1e-9, stop=t_eoc)
        running = (time >= t0) & (time < t_eoc)
        current[running] = current_ma * 1e-3
        for position, name in enumerate(measure.CODE_BITS):
            if code >> (4 - position) & 1:
                bits[name] += step(time, t_eoc, t_end)
    vectors = {"time": time, "v(start)": start, "v(stop)": stop, "v(eoc)": eoc,
               "v(fs)": fs, "v(ff)": ff, "v(done)": np.full_like(time, VDD),
               "v(fs_clock)": fs if gates_open else np.zeros_like(time),
               "v(ff_clock)": ff if gates_open else np.zeros_like(time),
               "v(trim_err)": np.full_like(time, VDD * trim_err), "i(vmeas)": -current}
    for name, level in (bit_levels(0b10010, measure.TRIM_BITS)
                        | bit_levels(ratio_code, measure.RATIO_BITS)).items():
        vectors[name] = np.full_like(time, level)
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


def test_raw_cut_inside_a_point_fails():
    with pytest.raises(MeasureError, match="holds 1.25 points, and it ends inside a point"):
        measure.read_raw(CASES / "cut_inside_point_raw.txt")


@pytest.mark.parametrize("cut_bytes", [1, 8, 12, 24, 3 * 8 * 11])
def test_binary_raw_cut_short_fails(tmp_path, cut_bytes):
    time = np.linspace(0, 1e-9, 11)
    path = tmp_path / "a.raw"
    write_raw(path, {"time": time, "v(a)": 2 * time, "i(vmeas)": -time})
    path.write_bytes(path.read_bytes()[:-cut_bytes])
    with pytest.raises(MeasureError, match="cut off: the header promises 11 points"):
        measure.read_raw(path)


def test_binary_raw_keeps_what_follows_its_points(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = tmp_path / "a.raw"
    write_raw(path, {"time": time, "v(a)": 2 * time})
    path.write_bytes(path.read_bytes() + b"Title: next plot\n")
    assert np.allclose(measure.read_raw(path)["v(a)"], 2 * time)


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


# INTERVALS OF A USER'S RUN

def convert_data(tmp_path, codes, intervals_ns, **options):
    write_raw(tmp_path / "convert.raw", conversion_run(codes, intervals_ns, **options))
    return measure.read_raw(tmp_path / "convert.raw")


def test_spice_numbers():
    assert measure.spice_number("0.6n") == pytest.approx(0.6e-9)
    assert measure.spice_number("6e-10") == pytest.approx(0.6e-9)
    assert measure.spice_number("1.37e-09") == pytest.approx(1.37e-9)
    assert measure.spice_number("2.0") == 2.0
    assert measure.spice_number("1meg") == pytest.approx(1e6)
    assert measure.spice_number("1m") == pytest.approx(1e-3)
    assert measure.spice_number("250ps") == pytest.approx(250e-12)
    with pytest.raises(MeasureError, match="not a number"):
        measure.spice_number("n0.6")


def test_deck_intervals_default_to_todays_four():
    assert measure.convert_intervals({}) == measure.INTERVALS_NS
    assert measure.convert_intervals({"SIGNOFF_TIN3": "1.3n"}) == (0.25, 0.75, 1.3, 1.85)


def test_deck_intervals_follow_the_slots():
    environment = {"SIGNOFF_SLOTS": "2.0", "SIGNOFF_TIN1": "6e-10", "SIGNOFF_TIN2": "1.37e-09"}
    assert measure.convert_intervals(environment) == (0.6, 1.37)
    assert measure.convert_intervals({"SIGNOFF_SLOTS": "1"}) == (0.25,)


@pytest.mark.parametrize("environment", [{"SIGNOFF_SLOTS": "0"}, {"SIGNOFF_SLOTS": "5"},
                                         {"SIGNOFF_SLOTS": "2.5"}, {"SIGNOFF_TIN1": "short"}])
def test_garbled_deck_settings_fail(environment):
    with pytest.raises(MeasureError, match="the convert deck's settings"):
        measure.convert_intervals(environment)


def test_names_are_intervals_rounded_to_10_ps():
    names = measure.conversion_names([0.24998, 0.6004, 1.37, 1.843, 0.5996, 0.6])
    assert names == ["t250", "t600", "t1370", "t1840", "t600_2", "t600_3"]


def test_user_intervals_known_answer(tmp_path):
    data = convert_data(tmp_path, [6, 13], (0.6, 1.37))
    figures = measure.convert_figures(data, VDD, (0.6, 1.37))
    assert figures["code_t600"] == 6
    assert figures["code_t1370"] == 13
    assert figures["tin_t1370_ns"] == pytest.approx(1.37, abs=0.005)
    assert figures["err_t600_lsb"] == pytest.approx(0.0, abs=0.03)
    assert figures["err_t1370_lsb"] == pytest.approx(-0.7, abs=0.03)
    assert figures["worst_err_lsb"] == pytest.approx(0.7, abs=0.03)
    assert not any("t250" in name for name in figures)


@pytest.mark.parametrize("order", [0, 1])
def test_user_worst_in_both_orders(tmp_path, order):
    codes, intervals = [7, 13], (0.6, 1.37)
    if order:
        codes, intervals = codes[::-1], intervals[::-1]
    figures = measure.convert_figures(convert_data(tmp_path, codes, intervals), VDD, intervals)
    assert figures["err_t600_lsb"] == pytest.approx(1.0, abs=0.03)
    assert figures["worst_err_lsb"] == pytest.approx(1.0, abs=0.03)


def test_repeated_interval_keeps_both_conversions(tmp_path):
    data = convert_data(tmp_path, [6, 7, 14], (0.6, 0.6, 1.37))
    figures = measure.convert_figures(data, VDD, (0.6, 0.6, 1.37))
    assert figures["code_t600"] == 6
    assert figures["code_t600_2"] == 7
    assert figures["err_t600_lsb"] == pytest.approx(0.0, abs=0.03)
    assert figures["err_t600_2_lsb"] == pytest.approx(1.0, abs=0.03)
    assert figures["code_t1370"] == 14


def test_user_run_missing_a_slot_fails(tmp_path):
    data = convert_data(tmp_path, [6, 13], (0.6, 1.37))
    with pytest.raises(MeasureError, match="no conversion for t1900"):
        measure.convert_figures(data, VDD, (0.6, 1.37, 1.9))
    with pytest.raises(MeasureError, match="no conversion for t600_2"):
        measure.convert_figures(data, VDD, (0.6, 0.6, 1.37))


def test_conversion_the_deck_did_not_set_fails(tmp_path):
    data = convert_data(tmp_path, [6, 10], (0.6, 1.0))
    with pytest.raises(MeasureError, match="interval 1.000 ns is none of the set 0.6, 1.37 ns"):
        measure.convert_figures(data, VDD, (0.6, 1.37))
    data = convert_data(tmp_path, [6, 6], (0.6, 0.6))
    with pytest.raises(MeasureError, match="2 conversions, and the deck set 1 intervals"):
        measure.convert_figures(data, VDD, (0.6,))


def test_command_reads_the_slots_signoff_set(tmp_path, capsys, monkeypatch):
    write_raw(tmp_path / "convert.raw", conversion_run([6, 13], (0.6, 1.37)))
    monkeypatch.setenv("SIGNOFF_SLOTS", "2.0")
    monkeypatch.setenv("SIGNOFF_TIN1", "6e-10")
    monkeypatch.setenv("SIGNOFF_TIN2", "1.37e-09")
    assert measure.main(["convert", str(tmp_path), "--vdd", "1.8"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "code_t600 = 6" in lines
    assert "code_t1370 = 13" in lines
    monkeypatch.delenv("SIGNOFF_SLOTS")
    assert measure.main(["convert", str(tmp_path), "--vdd", "1.8"]) == 1
    assert "no conversion for t1250, t1850" in capsys.readouterr().err


# TRIMMED STEP AND RATIO CODE

def ring_run(slots, stray_ns=None):
    """fs and ff of one conversion a slot, each ring from its own launch until eoc.

    slots holds (interval, slow period, fast period, eoc) in ns from START. After
    eoc both rings run on at 1 ns, and with stray_ns ff has one early edge that
    long before STOP.
    """
    slot = 100e-9
    time = np.arange(0.0, slot * len(slots), 2e-12)
    fs = np.zeros_like(time)
    ff = np.zeros_like(time)
    conversions = []
    for k, (interval, slow, fast, eoc) in enumerate(slots):
        t0 = k * slot + 10e-9
        t_stop, t_eoc = t0 + interval * 1e-9, t0 + eoc * 1e-9
        fs += square(time, t0 + 0.3e-9, slow * 1e-9, stop=t_eoc)
        ff += square(time, t_stop + 0.3e-9, fast * 1e-9, stop=t_eoc)
        after = square(time, t_eoc + 0.6e-9, 1e-9, stop=t0 + 80e-9)
        fs += after
        ff += after
        if stray_ns is not None:
            ff += step(time, t_stop - stray_ns * 1e-9, t_stop - stray_ns * 1e-9 + 0.2e-9)
        conversions.append({"start": t0, "stop": t_stop, "end": t0 + 85e-9, "eoc": t_eoc})
    data = {"time": time, "v(fs)": np.minimum(fs, VDD), "v(ff)": np.minimum(ff, VDD)}
    return data, conversions


def test_trimmed_step_known_answer():
    data, conversions = ring_run([(0.25, 2.0, 1.9, 45.0)])
    assert measure.trimmed_step_ps(data, conversions, VDD) == pytest.approx(100.0, abs=0.5)


@pytest.mark.parametrize("fast, step_ps", [(1.8, 200.0), (2.1, -100.0)])
def test_trimmed_step_scale_and_sign(fast, step_ps):
    data, conversions = ring_run([(0.25, 2.0, fast, 45.0)])
    assert measure.trimmed_step_ps(data, conversions, VDD) == pytest.approx(step_ps, abs=0.5)


def test_trimmed_step_is_the_mean_of_the_conversions():
    data, conversions = ring_run([(0.25, 2.0, 1.9, 45.0), (1.25, 2.0, 1.88, 45.0)])
    assert measure.trimmed_step_ps(data, conversions, VDD) == pytest.approx(110.0, abs=0.5)


def test_trimmed_step_leaves_out_short_conversions():
    # Two fs edges and three ff edges before an eoc at 2.7 ns
    short = (0.2, 2.0, 1.0, 2.7)
    data, conversions = ring_run([(0.25, 2.0, 1.9, 45.0), short])
    assert measure.trimmed_step_ps(data, conversions, VDD) == pytest.approx(100.0, abs=0.5)
    data, conversions = ring_run([short])
    with pytest.raises(MeasureError, match="no conversion has 3 rising edges"):
        measure.trimmed_step_ps(data, conversions, VDD)


def test_trimmed_step_takes_ff_from_stop():
    # An ff edge between START and STOP must not count as the fast ring's first
    data, conversions = ring_run([(1.5, 2.0, 1.9, 45.0)], stray_ns=1.0)
    assert measure.trimmed_step_ps(data, conversions, VDD) == pytest.approx(100.0, abs=0.5)


def test_convert_prints_the_trimmed_step_and_ratio_code(tmp_path):
    figures = measure.convert_figures(convert_data(tmp_path, [2, 7, 12, 18], measure.INTERVALS_NS,
                                                   tf_ns=1.9, ratio_code=0b10000), VDD)
    assert figures["trimmed_step_ps"] == pytest.approx(100.0, abs=0.5)
    assert figures["ratio_code"] == 16
    assert figures["trim_code"] == 0b10010
    figures = measure.convert_figures(convert_data(tmp_path, [2, 7, 12, 18], measure.INTERVALS_NS,
                                                   ratio_code=0b00001), VDD)
    assert figures["ratio_code"] == 1


def test_convert_reads_trim_err(tmp_path):
    write_raw(tmp_path / "convert.raw", conversion_run([2, 7, 13, 18], trim_err=1))
    figures = measure.convert_figures(measure.read_raw(tmp_path / "convert.raw"), VDD)
    assert figures["trim_err"] == 1
    write_raw(tmp_path / "convert.raw", conversion_run([2, 7, 13, 18]))
    figures = measure.convert_figures(measure.read_raw(tmp_path / "convert.raw"), VDD)
    assert figures["trim_err"] == 0


def test_convert_counts_edges_past_the_clock_gates(tmp_path):
    write_raw(tmp_path / "convert.raw", conversion_run([2, 7, 13, 18]))
    figures = measure.convert_figures(measure.read_raw(tmp_path / "convert.raw"), VDD)
    assert figures["gated_clock_edges"] == 0
    run = conversion_run([2, 7, 13, 18], gates_open=True)
    fast_edges = len(measure.crossings(run["time"], run["v(ff)"], VDD / 2))
    slow_edges = len(measure.crossings(run["time"], run["v(fs)"], VDD / 2))
    write_raw(tmp_path / "convert.raw", run)
    figures = measure.convert_figures(measure.read_raw(tmp_path / "convert.raw"), VDD)
    assert slow_edges > 0 and fast_edges > 0
    assert figures["gated_clock_edges"] == slow_edges + fast_edges


def test_convert_trim_err_that_moves_fails(tmp_path):
    run = conversion_run([2, 7, 13, 18])
    run["v(trim_err)"][len(run["time"]) // 2:] = VDD
    write_raw(tmp_path / "convert.raw", run)
    with pytest.raises(MeasureError, match="trim_err changes"):
        measure.convert_figures(measure.read_raw(tmp_path / "convert.raw"), VDD)


@pytest.mark.parametrize("absent", ["v(ff)", "v(ratio4)", "v(ratio0)", "v(trim_err)", "v(fs_clock)",
                                    "v(ff_clock)"])
def test_convert_without_the_release_2_vectors_fails(tmp_path, absent):
    run = conversion_run([2, 7, 12, 18])
    del run[absent]
    write_raw(tmp_path / "convert.raw", run)
    name = absent[2:-1]
    with pytest.raises(MeasureError, match=rf"no vector {name} in the run"):
        measure.convert_figures(measure.read_raw(tmp_path / "convert.raw"), VDD)


def test_undecided_ratio_bit_fails(tmp_path):
    write_raw(tmp_path / "convert.raw", conversion_run([2, 7, 12, 18], bad_bit="ratio2"))
    with pytest.raises(MeasureError, match="neither 0 nor 1"):
        measure.convert_figures(measure.read_raw(tmp_path / "convert.raw"), VDD)


# MAKE CONVERT REPORT

POST_LOG = """trim_code = 13
ratio_code = 16
trim_err = 0
code_t600 = 7
tin_t600_ns = 0.59998
code_t1370 = 13
tin_t1370_ns = 1.37002
err_t600_lsb = 1.0002
err_t1370_lsb = -0.700199
worst_err_lsb = 1.0002
period_ns = 2.0292
power_mw = 1.4401
trimmed_step_ps = 97.2841
"""


def convert_out(tmp_path, text=POST_LOG, point="tt_slots_2.0_tin1_6e-10_tin2_1.37e-09"):
    """A signoff sim output folder whose one convert run printed text."""
    run_dir = tmp_path / "out" / "spec" / "convert" / point
    run_dir.mkdir(parents=True)
    (run_dir / "post.log").write_text(text)
    return tmp_path / "out"


def test_convert_report_known_answer(tmp_path, capsys):
    folder = convert_out(tmp_path)
    lines = measure.convert_report(folder)
    assert lines == ["trim code 13, ratio code 16, trim_err 0, trimmed step 97.3 ps",
                     "Tin 0.600 ns: code 7, error +1.00 LSB",
                     "Tin 1.370 ns: code 13, error -0.70 LSB"]
    assert measure.main(["convert-report", str(folder)]) == 0
    assert capsys.readouterr().out.splitlines() == lines


def test_convert_report_reads_what_the_post_prints(tmp_path, capsys, monkeypatch):
    run_dir = tmp_path / "out" / "spec" / "convert" / "tt"
    run_dir.mkdir(parents=True)
    write_raw(run_dir / "convert.raw", conversion_run([6, 7, 14], (0.6, 0.6, 1.37)))
    monkeypatch.setenv("SIGNOFF_SLOTS", "3")
    for slot, interval in enumerate(("0.6n", "0.6n", "1.37n"), 1):
        monkeypatch.setenv(f"SIGNOFF_TIN{slot}", interval)
    assert measure.main(["convert", str(run_dir), "--vdd", "1.8"]) == 0
    (run_dir / "post.log").write_text(capsys.readouterr().out)
    lines = measure.convert_report(tmp_path / "out")
    assert re.fullmatch(r"trim code 18, ratio code 11, trim_err 0, trimmed step (99\.9|100\.[01]) ps",
                        lines[0])
    assert [line[:8] for line in lines[1:]] == ["Tin 0.60", "Tin 0.60", "Tin 1.37"]
    assert [line.split(": ")[1].split(",")[0] for line in lines[1:]] == ["code 6", "code 7",
                                                                        "code 14"]


def test_convert_report_of_a_failed_run_fails(tmp_path, capsys):
    folder = convert_out(tmp_path, point="tt")
    log = folder / "spec" / "convert" / "tt" / "post.log"
    log.write_text("measure: no vector ff in the run\n")
    with pytest.raises(MeasureError, match="no vector ff in the run"):
        measure.convert_report(folder)
    log.write_text("trim_code = 18\ncode_t600 = 7\n")
    with pytest.raises(MeasureError, match="no ratio_code"):
        measure.convert_report(folder)
    log.write_text("trim_code = eighteen\n")
    with pytest.raises(MeasureError, match="garbled line"):
        measure.convert_report(folder)
    log.unlink()
    assert measure.main(["convert-report", str(folder)]) == 1
    assert "0 convert runs with a post log, expected 1" in capsys.readouterr().err


def test_convert_report_wants_one_run(tmp_path):
    folder = convert_out(tmp_path)
    other = folder / "spec" / "convert" / "tt_sample_1"
    other.mkdir()
    (other / "post.log").write_text("trim_code = 18\n")
    with pytest.raises(MeasureError, match="2 convert runs"):
        measure.convert_report(folder)


# PULSED CONVERSIONS

SLOT = 40e-9
PRESET = 31


def pulsed_run(codes, intervals_ns, lead_ns=None, settle_ns=2.0, eoc_ns=25.0,
               order_flag=1, false_flag_slot=None, missing_eoc_slot=None,
               late_slot=None, trim_code=11, done=True):
    """Conversions of 1 ns START and STOP pulses, one a slot, each ended by clr.

    The code settles settle_ns before eoc rises (after it, if negative) and is
    preset while clr is high. With lead_ns, a last slot has STOP leading START.
    """
    slots = len(intervals_ns) + (lead_ns is not None)
    time = np.arange(0.0, SLOT * slots + 2e-9, 4e-12)
    waves = {name: np.zeros_like(time) for name in
             ("start", "stop", "eoc", "err", "fs", "ff", *measure.CODE_BITS)}
    clr = np.full_like(time, VDD)

    def show(code, t_from, t_to):
        for position, name in enumerate(measure.CODE_BITS):
            if code >> (4 - position) & 1:
                waves[name] += step(time, t_from, t_to)

    for k in range(slots):
        t_slot = k * SLOT
        t_release = t_slot + 1e-9
        t_clear = t_slot + SLOT - 4e-9
        clr[(time >= t_release) & (time < t_clear)] = 0.0
        t0 = t_slot + 3e-9
        t_eoc = t0 + eoc_ns * 1e-9
        show(PRESET, t_slot, t_release + 1e-9)
        show(PRESET, t_clear, t_slot + SLOT)
        if k < len(intervals_ns):
            waves["start"] += ramp_pulse(time, t0, t0 + 1e-9)
            t_stop = t0 + intervals_ns[k] * 1e-9
            waves["stop"] += ramp_pulse(time, t_stop, t_stop + 1e-9)
            settle = -1.0 if k == late_slot else settle_ns
            t_code = t_eoc - settle * 1e-9
            show(PRESET, t_release + 1e-9, t_code)
            show(codes[k], t_code, t_clear)
            if k != missing_eoc_slot:
                waves["eoc"] += step(time, t_eoc, t_clear)
            waves["fs"] += square(time, t0 + 1.8e-9, 2e-9, stop=t_eoc)
            waves["ff"] += square(time, t_stop + 1.7e-9, 1.9e-9, stop=t_eoc)
            if k == false_flag_slot:
                waves["err"] += step(time, t_stop, t_clear)
        else:
            waves["stop"] += ramp_pulse(time, t0, t0 + 1e-9)
            t_start = t0 + lead_ns * 1e-9
            waves["start"] += ramp_pulse(time, t_start, t_start + 1e-9)
            show(PRESET, t_release + 1e-9, t_eoc - 2e-9)
            show(0, t_eoc - 2e-9, t_clear)
            waves["eoc"] += step(time, t_eoc, t_clear)
            if order_flag:
                waves["err"] += step(time, t0 + 0.3e-9, t_clear)
    vectors = {"time": time, "v(clr)": clr}
    vectors.update({f"v({name})": wave for name, wave in waves.items()})
    vectors["v(done)"] = np.full_like(time, VDD if done else 0.0)
    for position, name in enumerate(measure.TRIM_BITS):
        level = VDD if trim_code >> (4 - position) & 1 else 0.0
        vectors[f"v({name})"] = np.full_like(time, level)
    return vectors


def hold_run(code=7, drift=0, idle_s=10.05e-6, after_s=10.05e-6, eoc_kept=True):
    """One conversion of 0.75 ns after idle_s of armed idle, run on for after_s after eoc.

    The code moves by drift 5 us after eoc, and eoc falls 1 us after it rose
    unless eoc_kept.
    """
    t_release = 5e-9
    t0 = t_release + idle_s
    t_eoc = t0 + 20e-9
    t_end = t_eoc + after_s
    time = np.concatenate([np.arange(0.0, t0 - 10e-9, 1e-9),
                           np.arange(t0 - 10e-9, t_eoc + 100e-9, 4e-12),
                           np.arange(t_eoc + 100e-9, t_end, 1e-9)])
    waves = {"v(clr)": VDD * (time < t_release),
             "v(start)": step(time, t0, t0 + 1e-9),
             "v(stop)": step(time, t0 + 0.75e-9, t0 + 1.75e-9),
             "v(eoc)": step(time, t_eoc, np.inf if eoc_kept else t_eoc + 1e-6),
             "v(err)": np.zeros_like(time),
             "v(fs)": square(time, t0 + 1.8e-9, 2e-9, stop=t_eoc)}
    for position, name in enumerate(measure.CODE_BITS):
        early = code >> (4 - position) & 1
        late = (code + drift) >> (4 - position) & 1
        waves[f"v({name})"] = VDD * (early * ((time >= t_eoc - 2e-9) & (time < t_eoc + 5e-6))
                                     + late * (time >= t_eoc + 5e-6))
    waves["time"] = time
    return waves


def test_pulsed_conversions_end_at_clr(tmp_path):
    write_raw(tmp_path / "a.raw", pulsed_run([2, 9], (0.25, 0.95)))
    data = measure.read_raw(tmp_path / "a.raw")
    first, second = measure.find_pulsed_conversions(data, VDD)
    assert measure.interval_ns(first) == pytest.approx(0.25, abs=1e-4)
    assert first["end"] == pytest.approx(SLOT - 4e-9, abs=5e-12)
    assert second["eoc"] == pytest.approx(SLOT + 28e-9, abs=5e-12)


def test_code_read_at_eoc_catches_a_late_code(tmp_path):
    write_raw(tmp_path / "a.raw", pulsed_run([2, 9, 12], (0.25, 0.95, 1.25), late_slot=1))
    data = measure.read_raw(tmp_path / "a.raw")
    rows = measure.conversion_codes(data, measure.find_pulsed_conversions(data, VDD),
                                    (0.25, 0.95, 1.25), VDD)
    assert [row["code"] for row in rows] == [2, 9, 12]
    assert [row["late"] for row in rows] == [False, True, False]
    assert rows[0]["margin"] == pytest.approx(2e-9, abs=10e-12)
    assert rows[1]["margin"] == pytest.approx(-1e-9, abs=10e-12)


def test_undecided_bit_at_eoc_is_a_mismatch(tmp_path):
    run = pulsed_run([2], (0.25,))
    conversion_eoc = 3e-9 + 25e-9
    at = np.abs(run["time"] - conversion_eoc) < 20e-12
    run["v(code2)"][at] = VDD / 2
    write_raw(tmp_path / "a.raw", run)
    data = measure.read_raw(tmp_path / "a.raw")
    rows = measure.conversion_codes(data, measure.find_pulsed_conversions(data, VDD),
                                    (0.25,), VDD)
    assert rows[0]["late"]


def test_missing_eoc_fails(tmp_path):
    write_raw(tmp_path / "a.raw", pulsed_run([2, 9], (0.25, 0.95), missing_eoc_slot=1))
    data = measure.read_raw(tmp_path / "a.raw")
    with pytest.raises(MeasureError, match="no eoc in the conversion of 0.95"):
        measure.conversion_codes(data, measure.find_pulsed_conversions(data, VDD),
                                 (0.25, 0.95), VDD)


def test_conversion_without_clr_release_fails(tmp_path):
    run = pulsed_run([2], (0.25,))
    run["v(clr)"] = np.full_like(run["time"], VDD)
    write_raw(tmp_path / "a.raw", run)
    with pytest.raises(MeasureError, match="not released"):
        measure.find_pulsed_conversions(measure.read_raw(tmp_path / "a.raw"), VDD)


# EDGES

EDGE_CODES = [0, 0, 2, 9, 10, 10, 12, 17, 19]


def edges_files(tmp_path, codes=EDGE_CODES, **hold):
    write_raw(tmp_path / "edges.raw",
              pulsed_run(codes, measure.EDGE_INTERVALS_NS, lead_ns=measure.ORDER_LEAD_NS))
    write_raw(tmp_path / "edges_hold.raw", hold_run(**hold))
    return (measure.read_raw(tmp_path / "edges.raw"),
            measure.read_raw(tmp_path / "edges_hold.raw"))


def test_edges_known_answer(tmp_path):
    figures = measure.edges_figures(*edges_files(tmp_path), VDD)
    assert figures["code_t20"] == 0
    assert figures["code_t1000"] == 10
    assert figures["code_t1250"] == 12
    assert figures["err_t950_lsb"] == pytest.approx(-0.5, abs=0.05)
    assert figures["err_t250_lsb"] == pytest.approx(-0.5, abs=0.05)
    assert figures["err_t1800_lsb"] == pytest.approx(-1.0, abs=0.05)
    assert figures["worst_err_lsb"] == pytest.approx(1.0, abs=0.05)
    assert figures["order_flag"] == 1
    assert figures["false_order_flags"] == 0
    assert figures["hold_code"] == 7
    assert figures["hold_drift_lsb"] == 0
    assert figures["hold_eoc"] == 1
    assert figures["eoc_code_mismatches"] == 0
    assert figures["eoc_margin_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["period_ns"] == pytest.approx(2.0, rel=1e-3)
    assert figures["step_ps"] == pytest.approx(100.0, abs=1.0)


def test_edges_catches_lost_codes_and_flags(tmp_path):
    write_raw(tmp_path / "edges.raw",
              pulsed_run(EDGE_CODES, measure.EDGE_INTERVALS_NS, lead_ns=measure.ORDER_LEAD_NS,
                         order_flag=0, false_flag_slot=3, late_slot=4))
    write_raw(tmp_path / "edges_hold.raw", hold_run(drift=-2, eoc_kept=False))
    figures = measure.edges_figures(measure.read_raw(tmp_path / "edges.raw"),
                                    measure.read_raw(tmp_path / "edges_hold.raw"), VDD)
    assert figures["order_flag"] == 0
    assert figures["false_order_flags"] == 1
    assert figures["hold_drift_lsb"] == -2
    assert figures["hold_eoc"] == 0
    assert figures["eoc_code_mismatches"] == 1
    assert figures["eoc_margin_ns"] == pytest.approx(-1.0, abs=0.02)


@pytest.mark.parametrize("late_slot", [0, len(measure.EDGE_INTERVALS_NS) - 1])
def test_edges_worst_margin_in_both_orders(tmp_path, late_slot):
    write_raw(tmp_path / "edges.raw",
              pulsed_run(EDGE_CODES, measure.EDGE_INTERVALS_NS, lead_ns=measure.ORDER_LEAD_NS,
                         late_slot=late_slot))
    write_raw(tmp_path / "edges_hold.raw", hold_run())
    figures = measure.edges_figures(measure.read_raw(tmp_path / "edges.raw"),
                                    measure.read_raw(tmp_path / "edges_hold.raw"), VDD)
    assert figures["eoc_code_mismatches"] == 1
    assert figures["eoc_margin_ns"] == pytest.approx(-1.0, abs=0.02)


def test_edges_wrap_at_the_top_is_a_large_error(tmp_path):
    figures = measure.edges_figures(*edges_files(tmp_path, EDGE_CODES[:-1] + [0]), VDD)
    assert figures["worst_err_lsb"] == pytest.approx(19.0, abs=0.05)


def test_edges_short_hold_fails(tmp_path):
    with pytest.raises(MeasureError, match="hold case waits"):
        measure.edges_figures(*edges_files(tmp_path, after_s=5e-6), VDD)
    with pytest.raises(MeasureError, match="hold case waits"):
        measure.edges_figures(*edges_files(tmp_path, idle_s=2e-6), VDD)


def test_edges_wrong_case_count_fails(tmp_path):
    write_raw(tmp_path / "edges.raw", pulsed_run([2, 7], (0.25, 0.75)))
    write_raw(tmp_path / "edges_hold.raw", hold_run())
    with pytest.raises(MeasureError, match="expected"):
        measure.edges_figures(measure.read_raw(tmp_path / "edges.raw"),
                              measure.read_raw(tmp_path / "edges_hold.raw"), VDD)


# SWEEP

def sweep_codes(start_ns, top=(19, 19)):
    """Codes of the sweep for code 10 beginning at start_ns, code 9 a step lower."""
    codes = [10 if tin >= start_ns else 9 if tin >= start_ns - 0.1 else 8
             for tin in measure.SWEEP_INTERVALS_NS]
    return codes + list(top)


SWEEP_COUNT = len(measure.SWEEP_INTERVALS_NS) + len(measure.TOP_INTERVALS_NS)


def sweep_data(tmp_path, codes):
    intervals = measure.SWEEP_INTERVALS_NS + measure.TOP_INTERVALS_NS
    write_raw(tmp_path / "sweep.raw", pulsed_run(codes, intervals))
    return measure.read_raw(tmp_path / "sweep.raw")


def test_sweep_known_answer(tmp_path):
    figures = measure.sweep_figures(sweep_data(tmp_path, sweep_codes(0.955, top=(18, 20))), VDD)
    assert figures["code10_start_ns"] == 0.96
    assert figures["sweep_decreases"] == 0
    assert figures["sweep_steps"] == 2
    assert figures["code_t1920"] == 18
    assert figures["code_t1950"] == 20
    assert figures["eoc_code_mismatches"] == 0


def test_sweep_counts_a_decrease(tmp_path):
    codes = sweep_codes(0.945)
    position = measure.SWEEP_INTERVALS_NS.index(0.97)
    codes[position] = 9
    figures = measure.sweep_figures(sweep_data(tmp_path, codes), VDD)
    assert figures["sweep_decreases"] == 1
    assert figures["sweep_steps"] == 3
    assert figures["code10_start_ns"] == 0.95


def test_sweep_interval_off_its_setting_fails(tmp_path):
    intervals = list(measure.SWEEP_INTERVALS_NS + measure.TOP_INTERVALS_NS)
    intervals[intervals.index(0.93)] += 0.005
    write_raw(tmp_path / "sweep.raw", pulsed_run(sweep_codes(0.955), intervals))
    with pytest.raises(MeasureError, match="expected 0.93 ns"):
        measure.sweep_figures(measure.read_raw(tmp_path / "sweep.raw"), VDD)


def test_sweep_start_outside_the_sweep_fails(tmp_path):
    with pytest.raises(MeasureError, match="at or before the first"):
        measure.sweep_figures(sweep_data(tmp_path, [10] * SWEEP_COUNT), VDD)
    with pytest.raises(MeasureError, match="no swept interval"):
        measure.sweep_figures(sweep_data(tmp_path, [9] * SWEEP_COUNT), VDD)


# TRIM SEARCH RECORD

def test_rtl_n_keep_is_read_from_the_source(tmp_path):
    source = tmp_path / "trim.sv"
    source.write_text("module m #(\n    parameter int N_KEEP = 163  // comment\n) ();\n")
    assert measure.rtl_n_keep(source) == 163
    source.write_text("module m ();\n")
    with pytest.raises(MeasureError, match="no N_KEEP"):
        measure.rtl_n_keep(source)
    assert measure.rtl_n_keep() > 100


def test_search_record_and_pins(tmp_path):
    record = tmp_path / "search.txt"
    record.write_text("n_keep 161\ntrim_code 11\n")
    data = sweep_data(tmp_path, sweep_codes(0.955))
    measure.check_search(measure.read_search(record), data, VDD, 161)
    with pytest.raises(MeasureError, match="the trim logic up to 162"):
        measure.check_search(measure.read_search(record), data, VDD, 162)
    record.write_text("n_keep 161\ntrim_code 12\n")
    with pytest.raises(MeasureError, match="trim pins read 11"):
        measure.check_search(measure.read_search(record), data, VDD, 161)


def test_garbled_or_missing_search_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no trim search record"):
        measure.read_search(tmp_path / "absent.txt")
    record = tmp_path / "search.txt"
    record.write_text("n_keep 161\ntrim_code eleven\n")
    with pytest.raises(MeasureError, match="garbled"):
        measure.read_search(record)
    record.write_text("n_keep 161\n")
    with pytest.raises(MeasureError, match="no trim_code"):
        measure.read_search(record)


def test_command_runs_edges(tmp_path, capsys):
    edges_files(tmp_path)
    (tmp_path / "edges_search.txt").write_text(f"n_keep {measure.rtl_n_keep()}\ntrim_code 11\n")
    assert measure.main(["edges", str(tmp_path), "--vdd", "1.8"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "code_t50 = 0" in lines
    assert "eoc_code_mismatches = 0" in lines


def test_command_fails_without_the_hold_run(tmp_path, capsys):
    edges_files(tmp_path)
    (tmp_path / "edges_hold.raw").unlink()
    (tmp_path / "edges_search.txt").write_text(f"n_keep {measure.rtl_n_keep()}\ntrim_code 11\n")
    assert measure.main(["edges", str(tmp_path), "--vdd", "1.8"]) == 1
    assert "edges_hold.raw: no such raw file" in capsys.readouterr().err


# TRANSFER CURVE

def test_transfer_parts_cover_the_grid_once():
    parts = [measure.transfer_intervals(part) for part in range(1, 5)]
    assert [len(p) for p in parts] == [26, 25, 25, 25]
    assert parts[0][:3] == (0.0, 0.08, 0.16)
    assert parts[0][-1] == 2.0
    assert parts[3][:2] == (0.06, 0.14)
    merged = sorted(tin for p in parts for tin in p)
    assert merged == [round(0.02 * k, 3) for k in range(101)]
    with pytest.raises(MeasureError, match="part 5"):
        measure.transfer_intervals(5)


def transfer_data(tmp_path, codes, intervals, **options):
    write_raw(tmp_path / "transfer.raw", pulsed_run(codes, intervals, **options))
    return measure.read_raw(tmp_path / "transfer.raw")


def test_transfer_known_answer(tmp_path):
    data = transfer_data(tmp_path, [0, 5, 10], (0.02, 0.5, 1.02),
                         missing_eoc_slot=1, false_flag_slot=2)
    rows = measure.transfer_rows(data, VDD, (0.02, 0.5, 1.02))
    lines = measure.transfer_lines(11, rows)
    assert lines[0] == "trim_code = 11"
    assert lines[1] == "code_t20 = 0  tin 0.0200 ns, eoc 1, err 0"
    assert lines[2] == "code_t500 = 5  tin 0.5000 ns, eoc 0, err 0"
    assert lines[3] == "code_t1020 = 10  tin 1.0200 ns, eoc 1, err 1"


def test_transfer_undecided_bit_is_a_failure_line(tmp_path):
    run = pulsed_run([0, 5], (0.02, 0.5))
    at = np.abs(run["time"] - (2 * SLOT - 5e-9)) < 0.2e-9
    run["v(code2)"][at] = VDD / 2
    write_raw(tmp_path / "transfer.raw", run)
    rows = measure.transfer_rows(measure.read_raw(tmp_path / "transfer.raw"), VDD, (0.02, 0.5))
    lines = measure.transfer_lines(11, rows)
    assert lines[1].startswith("code_t20 = 0 ")
    assert lines[2].startswith("code_t500 = failed (level ")
    assert "tin" not in lines[2]


def test_transfer_interval_off_the_grid_is_a_failure_line(tmp_path):
    data = transfer_data(tmp_path, [0, 5], (0.02, 0.505))
    rows = measure.transfer_rows(data, VDD, (0.02, 0.5))
    assert "code" in rows[0]
    assert "expected 0.5 ns" in rows[1]["failure"]


def test_transfer_lost_conversion_fails(tmp_path):
    data = transfer_data(tmp_path, [0, 5], (0.02, 0.5))
    with pytest.raises(MeasureError, match="2 conversions, expected 3"):
        measure.transfer_rows(data, VDD, (0.02, 0.5, 1.0))


def transfer_files(tmp_path, part=2, codes=None):
    intervals = measure.transfer_intervals(part)
    codes = [round(tin * 10) for tin in intervals] if codes is None else codes
    write_raw(tmp_path / "transfer.raw", pulsed_run(codes, intervals, trim_code=13))
    (tmp_path / "transfer_search.txt").write_text(
        f"n_keep {measure.rtl_n_keep()}\ntrim_code 13\n")
    (tmp_path / "transfer_part.txt").write_text(f"part {part}\n")


def test_command_runs_transfer(tmp_path, capsys):
    transfer_files(tmp_path)
    assert measure.main(["transfer", str(tmp_path), "--vdd", "1.8"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 26
    assert lines[0] == "trim_code = 13"
    assert lines[1] == "code_t20 = 0  tin 0.0200 ns, eoc 1, err 0"
    assert lines[-1] == "code_t1940 = 19  tin 1.9400 ns, eoc 1, err 0"


def test_command_transfer_fails_without_its_records(tmp_path, capsys):
    transfer_files(tmp_path)
    (tmp_path / "transfer_part.txt").unlink()
    assert measure.main(["transfer", str(tmp_path), "--vdd", "1.8"]) == 1
    assert "no part record" in capsys.readouterr().err
    (tmp_path / "transfer_part.txt").write_text("part two\n")
    assert measure.main(["transfer", str(tmp_path), "--vdd", "1.8"]) == 1
    assert "garbled part record" in capsys.readouterr().err
    (tmp_path / "transfer_part.txt").write_text("part 1\n")
    assert measure.main(["transfer", str(tmp_path), "--vdd", "1.8"]) == 1
    assert "25 conversions, expected 26" in capsys.readouterr().err


# TRANSFER RECORD

def row(nominal, code, eoc=1, err=0):
    return {"nominal": nominal, "code": code, "interval": nominal, "eoc": eoc, "err": err}


CURVE = [row(0.0, 0), row(0.1, 1), row(0.2, 1), row(0.3, 3), row(0.4, 2), row(0.5, 4),
         row(0.6, 5, eoc=0), row(0.7, 20), row(0.8, 0), {"nominal": 0.9, "failure": "x"}]


@pytest.mark.parametrize("rows", [CURVE, CURVE[::-1]])
def test_transfer_analysis_known_answer(rows):
    analysis = measure.transfer_analysis(rows)
    assert analysis["steps"] == [(0.1, 0, 1), (0.3, 1, 3), (0.5, 2, 4), (0.7, 4, 20)]
    assert analysis["decreases"] == [(0.4, 3, 2)]
    assert analysis["wraps"] == [(0.8, 20, 0)]
    assert analysis["starts"] == {0: 0.0, 1: 0.1, 3: 0.3, 2: 0.4, 4: 0.5, 20: 0.7}
    assert analysis["missing"] == list(range(5, 20))


def test_transfer_log_round_trip(tmp_path):
    rows = [row(0.02, 0), {"nominal": 0.5, "failure": "level 0.900 V is neither 0 nor 1"},
            row(1.02, 10, err=1)]
    log = tmp_path / "post.log"
    log.write_text("\n".join(measure.transfer_lines(12, rows)) + "\n")
    trim_code, read = measure.read_transfer_log(log)
    assert trim_code == 12
    assert read[0.02] == row(0.02, 0)
    assert read[1.02]["err"] == 1
    assert read[0.5]["failure"].startswith("level 0.900 V")


def test_garbled_or_failed_transfer_log_fails(tmp_path):
    log = tmp_path / "post.log"
    with pytest.raises(MeasureError, match="no post log"):
        measure.read_transfer_log(log)
    log.write_text("trim_code = 12\ncode_t20 = zero\n")
    with pytest.raises(MeasureError, match="garbled line"):
        measure.read_transfer_log(log)
    log.write_text("code_t20 = 0  tin 0.0200 ns, eoc 1, err 0\n")
    with pytest.raises(MeasureError, match="no trim code"):
        measure.read_transfer_log(log)
    log.write_text("measure: no such raw file\n")
    with pytest.raises(MeasureError, match="no such raw file"):
        measure.read_transfer_log(log)


def test_transfer_record_keeps_a_failed_run(tmp_path):
    for part in (1, 2, 4):
        folder = tmp_path / "spec" / "transfer" / f"tt_part_{part}.0"
        folder.mkdir(parents=True)
        rows = [row(tin, round(tin * 10)) for tin in measure.transfer_intervals(part)]
        (folder / "post.log").write_text("\n".join(measure.transfer_lines(13, rows)) + "\n")
    (tmp_path / "spec" / "transfer" / "tt_part_3.0").mkdir()
    runs = measure.collect_transfer(tmp_path, ("tt",))
    assert [run["failure"] for run in runs][:2] == [None, None]
    assert "no post log" in runs[2]["failure"]
    csv = measure.transfer_csv(runs).splitlines()
    assert csv[0].startswith("# Written by make transfer-curve")
    assert csv[1] == "corner,tin_ns,code"
    assert len(csv) == 2 + 101
    assert "tt,1.04,10" in csv
    assert "tt,0.04," in csv
    text = measure.transfer_markdown(runs)
    assert "written by `make transfer-curve`" in text
    assert "| tt | 13 |" in text
    assert "part 3 failed: " in text


def test_code_widths_leave_out_code_zero_and_the_top():
    starts = {0: 0.0, 1: 0.06, 2: 0.16, 3: 0.24, 4: 0.36}
    assert measure.code_widths(starts) == {1: 0.1, 2: 0.08, 3: 0.12}
