import pytest

from hopvernier import tolerance
from hopvernier.tolerance import ToleranceError

REFERENCE_RUN = {
    "slow_early_ps": 2000.0, "fast_early_ps": 1900.0, "step_early_ps": 100.0,
    "slow_late_ps": 2010.0, "fast_late_ps": 1905.0, "step_late_ps": 105.0,
}


# SYNTHETIC RUN FOLDERS

def deck_log(setting, periods, points=4000):
    trtol, reltol, bound_ps, _ = tolerance.SETTINGS[setting]
    lines = [
        "Using KLU as Direct Linear Solver",
        "Total analysis time (seconds) = 26.0959",
        "Transient timepoints = 5686",
        "slow_early          =  3.844e-08 targ=  4.5e-08 trig=  6.6e-09",
        f"setting = {setting:.10e}",
        f"const.trtol_used = {trtol:.10e}",
        f"const.reltol_used = {reltol:.10e}",
        f"bound_ps = {bound_ps:.10e}",
        "largest_step_ps = 4.3749e+02",
        f"points = {points:.10e}",
    ]
    lines += [f"{name} = {value:.10e}" for name, value in periods.items()]
    return "\n".join(lines) + "\n"


def write_run(out, corner, setting, periods, cpu="26.1", trim=12):
    folder = out / "spec" / "tolerance" / f"{corner}_ratio_16.0_setting_{setting}.0_trim_{trim}.0"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(deck_log(setting, periods))
    (folder / "post.log").write_text(f"cpu_s = {cpu}\n")
    return folder


def scaled(factor, step_shift=0.0):
    run = {name: value * factor for name, value in REFERENCE_RUN.items()}
    run["step_early_ps"] = run["slow_early_ps"] - run["fast_early_ps"] + step_shift
    run["step_late_ps"] = run["slow_late_ps"] - run["fast_late_ps"] + step_shift
    return run


# ONE RUN

def test_cpu_seconds_reads_the_analysis_time():
    assert tolerance.cpu_seconds("x\nTotal analysis time (seconds) = 26.0959\n") == pytest.approx(26.0959)


@pytest.mark.parametrize("text", [
    "no rusage here\n",
    "Total analysis time (seconds) = 1.0\nTotal analysis time (seconds) = 2.0\n",
    "Total analysis time (seconds) = soon\n",
    "Total analysis time (seconds) = -3\n",
])
def test_cpu_seconds_fails_on_bad_logs(text):
    with pytest.raises(ToleranceError):
        tolerance.cpu_seconds(text)


def test_read_figures_takes_plot_prefixes_and_the_last_value():
    text = "const.trtol_used = 1.0e+00\npoints = 10\npoints = 12\n"
    assert tolerance.read_figures(text, ("trtol_used", "points")) == {"trtol_used": 1.0, "points": 12.0}


def test_read_figures_fails_on_a_missing_or_garbled_figure():
    with pytest.raises(ToleranceError, match="no points"):
        tolerance.read_figures("trtol_used = 1\n", ("trtol_used", "points"))
    with pytest.raises(ToleranceError, match="garbled"):
        tolerance.read_figures("points = many\n", ("points",))


def test_read_run_gives_the_figures(tmp_path):
    folder = write_run(tmp_path, "tt", 2, REFERENCE_RUN)
    run = tolerance.read_run(folder)
    assert run["cpu_s"] == pytest.approx(26.1)
    assert run["points"] == 4000
    assert run["slow_early_ps"] == pytest.approx(2000.0)


def test_read_run_fails_when_the_options_differ_from_the_table(tmp_path):
    folder = write_run(tmp_path, "tt", 2, REFERENCE_RUN)
    log = (folder / "run.log").read_text().replace("const.reltol_used = 1.0000000000e-03",
                                                   "const.reltol_used = 1.0000000000e-04")
    (folder / "run.log").write_text(log)
    with pytest.raises(ToleranceError, match="setting 2 ran"):
        tolerance.read_run(folder)


def test_read_run_fails_without_a_post_log(tmp_path):
    folder = write_run(tmp_path, "tt", 2, REFERENCE_RUN)
    (folder / "post.log").unlink()
    with pytest.raises(ToleranceError, match="post.log"):
        tolerance.read_run(folder)


def test_read_run_fails_on_a_missing_period(tmp_path):
    periods = dict(REFERENCE_RUN)
    del periods["fast_late_ps"]
    folder = write_run(tmp_path, "tt", 2, periods)
    with pytest.raises(ToleranceError, match="no fast_late_ps"):
        tolerance.read_run(folder)


# ERRORS AND RECORD

def test_errors_against_the_reference():
    error = tolerance.errors(scaled(1.0002, step_shift=0.5), REFERENCE_RUN)
    assert error["slow_early_ps"] == pytest.approx(0.02)
    assert error["fast_late_ps"] == pytest.approx(0.02)
    assert error["step_early_ps"] == pytest.approx(100.0 * 0.0002 + 0.5)
    assert error["worst_pct"] == pytest.approx(0.02)


def test_record_lists_errors_and_failures(tmp_path):
    for setting in tolerance.SETTINGS:
        factor = {1: 1.0, 2: 1.0001, 7: 0.99}.get(setting, 1.0)
        write_run(tmp_path, "tt", setting, scaled(factor))
    (tmp_path / "spec" / "tolerance" / "tt_ratio_16.0_setting_9.0_trim_12.0" / "run.log").write_text("crash\n")
    runs, failures = tolerance.collect([tmp_path])
    assert sorted(runs["tt"]) == sorted(set(tolerance.SETTINGS) - {9})
    assert list(failures["tt"]) == [9]

    text = tolerance.record_markdown(runs, failures, ["tt"], {"tt": (12, 16)})
    rows = {line.split("|")[1].strip(): line for line in text.splitlines() if line.startswith("| ")}
    assert "+0.0100 |" in rows["2"] and "| 0.0100 | yes |" in rows["2"]
    assert "-1.0000 |" in rows["7"] and "| 1.0000 | no |" in rows["7"]
    assert all(line.count("|") == 16 for line in text.splitlines() if line.startswith("|"))
    assert "Worst period against the reference: setting 5 0.0000%" in text
    assert "failed: " in rows["9"]
    assert "Written by `make tolerance-record`" in text


def test_record_without_reference_gives_no_errors(tmp_path):
    for setting in (2, 3):
        write_run(tmp_path, "ss_cold", setting, REFERENCE_RUN, trim=25)
    runs, failures = tolerance.collect([tmp_path])
    text = tolerance.record_markdown(runs, failures, ["ss_cold"], {"ss_cold": (25, 16)})
    assert "The reference run failed at ss_cold" in text


def test_main_record_fails_when_a_run_failed(tmp_path):
    for setting in tolerance.SETTINGS:
        write_run(tmp_path, "tt", setting, REFERENCE_RUN)
    note = tmp_path / "tolerance.md"
    assert tolerance.main(["record", str(tmp_path), "--codes", "tt=12/16", "--markdown", str(note)]) == 0
    assert tolerance.main(["record", str(tmp_path), "--codes", "tt=12/16,ss_cold=25/16",
                           "--markdown", str(note)]) == 1
    assert "## ss_cold" in note.read_text()


def test_main_record_fails_on_a_folder_without_runs(tmp_path):
    assert tolerance.main(["record", str(tmp_path), "--markdown", str(tmp_path / "t.md")]) == 1
