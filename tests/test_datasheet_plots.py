import io

import pytest

from hopvernier import datasheet_plots as plots
from hopvernier.datasheet_plots import RecordError

STEP_LOG = """\
first               =  1.927995e-09 targ=  4.978277e-09 trig=  3.050282e-09
trim_code = 13
trim_count = 161
period_ns = 1.98248
step_ps = 97.274
"""


def make_run(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_step_log_known_values(tmp_path):
    make_run(tmp_path / "tt", STEP_LOG)
    assert plots.read_step_log(tmp_path / "tt" / "run.log") == {
        "trim_code": 13.0, "period_ns": 1.98248, "step_ps": 97.274}


def test_step_rows_sort_corners_and_samples(tmp_path):
    make_run(tmp_path / "ff_hot", STEP_LOG.replace("97.274", "98.120"))
    make_run(tmp_path / "tt_sample_2", STEP_LOG.replace("97.274", "95.500"))
    make_run(tmp_path / "tt", STEP_LOG)
    make_run(tmp_path / "unrelated", "nothing")
    rows = plots.step_rows(tmp_path)
    assert [(row["corner"], row["sample"]) for row in rows] == [("tt", 0), ("tt", 2), ("ff_hot", 0)]
    assert [row["step_ps"] for row in rows] == [97.274, 95.5, 98.12]
    assert rows[0]["trim_code"] == 13 and rows[0]["period_ns"] == 1.98248
    out = io.StringIO()
    plots.write_step_csv(rows, out, "runs")
    lines = out.getvalue().splitlines()
    assert lines[0].startswith("# written by make step-record")
    assert lines[2] == "tt,0,13,1.98248,97.274"


def test_step_log_without_a_figure_fails(tmp_path):
    make_run(tmp_path / "tt", STEP_LOG.replace("step_ps = 97.274", "step bench: 1 trials without two periods"))
    with pytest.raises(RecordError, match="no step_ps"):
        plots.step_rows(tmp_path)


def test_no_step_runs_fails(tmp_path):
    with pytest.raises(RecordError, match="no step runs"):
        plots.step_rows(tmp_path)


def test_read_csv(tmp_path):
    path = tmp_path / "curve.csv"
    path.write_text("# written by make transfer-curve\ncorner,tin_ns,code\ntt,0.10,1\nss_cold,0.20,2\n")
    rows = plots.read_csv(path, ("corner", "tin_ns", "code"))
    assert [(row["corner"], row["tin_ns"], row["code"]) for row in rows] == [("tt", 0.1, 1.0), ("ss_cold", 0.2, 2.0)]


@pytest.mark.parametrize("text, words", [
    ("corner,tin_ns\ntt,0.1\n", "header"),
    ("corner,tin_ns,code\nnokit,0.1,1\n", "unknown corner"),
    ("corner,tin_ns,code\ntt,0.1,one\n", "garbled"),
    ("corner,tin_ns,code\n", "no rows"),
    ("corner,tin_ns,code\ntt,,1\n", "garbled"),
])
def test_read_csv_bad_input(tmp_path, text, words):
    path = tmp_path / "curve.csv"
    path.write_text(text)
    with pytest.raises(RecordError, match=words):
        plots.read_csv(path, ("corner", "tin_ns", "code"))


def test_read_csv_keeps_a_failed_conversion(tmp_path):
    path = tmp_path / "curve.csv"
    path.write_text("corner,tin_ns,code\ntt,0.10,\n")
    assert plots.read_csv(path, ("corner", "tin_ns", "code"))[0]["code"] is None


def test_missing_csv_fails(tmp_path):
    with pytest.raises(RecordError, match="no record"):
        plots.read_csv(tmp_path / "none.csv", ("corner", "tin_ns", "code"))


def test_plots_are_written(tmp_path):
    transfer = [{"corner": "tt", "tin_ns": 0.1 * k, "code": float(k)} for k in range(20)]
    steps = [{"corner": "tt", "sample": 0, "step_ps": 97.3}, {"corner": "tt", "sample": 1, "step_ps": 96.0}]
    plots.plot_transfer(transfer, tmp_path / "a.png")
    plots.plot_step(steps, tmp_path / "b.png")
    assert (tmp_path / "a.png").stat().st_size > 1000
    assert (tmp_path / "b.png").stat().st_size > 1000
