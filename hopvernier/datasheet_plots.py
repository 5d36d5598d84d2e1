import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
STEP_LIMITS_PS = (93.0, 107.0)
LSB_NS = 0.1
FIGURES = ("trim_code", "period_ns", "step_ps")


class RecordError(Exception):
    """A record that cannot be read."""


# STEP RUNS

def read_step_log(path):
    """trim_code, period_ns and step_ps from one run.log of the step bench."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no run log")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        found = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line.strip())
        if found and found.group(1) in FIGURES:
            values[found.group(1)] = float(found.group(2))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return values


def step_rows(spec_dir):
    """One row for each run folder of the step bench: CORNER or CORNER_sample_N."""
    rows = []
    for folder in sorted(Path(spec_dir).iterdir()):
        found = re.fullmatch(r"(tt|ss_cold|ff_hot)(?:_sample_(\d+))?", folder.name)
        if not found:
            continue
        row = {"corner": found.group(1), "sample": int(found.group(2) or 0)}
        row.update(read_step_log(folder / "run.log"))
        rows.append(row)
    if not rows:
        raise RecordError(f"{spec_dir}: no step runs")
    return sorted(rows, key=lambda row: (CORNERS.index(row["corner"]), row["sample"]))


def write_step_csv(rows, out, source):
    out.write(f"# written by make step-record from {source}; sample 0 is the nominal run\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(["corner", "sample", *FIGURES])
    for row in rows:
        writer.writerow([row["corner"], row["sample"], int(row["trim_code"]),
                         f"{row['period_ns']:.5f}", f"{row['step_ps']:.3f}"])


# CSV RECORDS

def read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no record")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or any(column not in reader.fieldnames for column in columns):
        raise RecordError(f"{path}: the header lacks one of {', '.join(columns)}")
    rows = list(reader)
    if not rows:
        raise RecordError(f"{path}: no rows")
    for row in rows:
        if row["corner"] not in CORNERS:
            raise RecordError(f"{path}: unknown corner {row['corner']!r}")
        try:
            for column in columns[1:]:
                # an empty code is a conversion that gave no valid code
                empty = column == "code" and row[column] == ""
                row[column] = None if empty else float(row[column])
        except (TypeError, ValueError):
            raise RecordError(f"{path}: garbled row {row}")
    return rows


# FIGURES

def plot_transfer(rows, png):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.0, 4.0), dpi=100)
    tin = np.linspace(0.0, 2.0, 401)
    axes.step(tin, np.floor(tin / LSB_NS + 0.5), where="post", color="0.6", linewidth=1.0,
              label="ideal, 100 ps")
    for shift, corner in zip((0.0, -0.2, 0.2), CORNERS):
        points = sorted((row["tin_ns"], row["code"]) for row in rows
                        if row["corner"] == corner and row["code"] is not None)
        missing = [row["tin_ns"] for row in rows if row["corner"] == corner and row["code"] is None]
        if points:
            x, y = zip(*points)
            axes.step(x, np.asarray(y) + shift, where="post", color=COLOURS[corner], linewidth=1.0,
                      label=f"{corner} (drawn {shift:+.1f} code)" if shift else corner)
        if missing:
            axes.plot(missing, [-0.3] * len(missing), "x", color=COLOURS[corner], label=f"{corner}, no code")
    axes.set_xlabel("Tin (ns)")
    axes.set_ylabel("code")
    axes.set_xlim(0.0, 2.0)
    axes.set_ylim(-0.5, 21.5)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title("Transfer curve, whole circuit, extracted core", fontsize=10)
    figure.tight_layout()
    figure.savefig(png)
    pyplot.close(figure)


def plot_step(rows, png):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.0, 3.5), dpi=100)
    for index, corner in enumerate(CORNERS):
        samples = [row["step_ps"] for row in rows if row["corner"] == corner and row["sample"] > 0]
        nominal = [row["step_ps"] for row in rows if row["corner"] == corner and row["sample"] == 0]
        offsets = np.linspace(-0.15, 0.15, len(samples)) if samples else []
        axes.plot(index + np.asarray(offsets), samples, "o", color=COLOURS[corner],
                  markersize=4, alpha=0.6, label=f"{corner}, mismatch samples" if samples else None)
        axes.plot([index] * len(nominal), nominal, "D", color="black", markersize=6)
    axes.plot([], [], "D", color="black", label="nominal")
    for limit in STEP_LIMITS_PS:
        axes.axhline(limit, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("trimmed step Ts - Tf (ps)")
    axes.set_ylim(90.0, 110.0)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(loc="upper right", fontsize=7)
    axes.set_title("Step after trim, extracted core", fontsize=10)
    figure.tight_layout()
    figure.savefig(png)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hopvernier.datasheet_plots")
    commands = parser.add_subparsers(dest="command", required=True)
    step_csv = commands.add_parser("step-csv", help="rows of a step record's runs, as CSV")
    step_csv.add_argument("spec_dir", type=Path)
    figures = commands.add_parser("figures", help="the datasheet's PNG plots")
    figures.add_argument("transfer_csv", type=Path)
    figures.add_argument("step_csv", type=Path)
    figures.add_argument("out_dir", type=Path)
    args = parser.parse_args(argv)
    try:
        if args.command == "step-csv":
            write_step_csv(step_rows(args.spec_dir), sys.stdout, args.spec_dir)
        else:
            transfer = read_csv(args.transfer_csv, ("corner", "tin_ns", "code"))
            steps = read_csv(args.step_csv, ("corner", "sample", "trim_code", "period_ns", "step_ps"))
            plot_transfer(transfer, args.out_dir / "transfer-curve.png")
            plot_step(steps, args.out_dir / "step-corners.png")
    except RecordError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
