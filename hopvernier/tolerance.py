import argparse
import math
import os
import re
import sys
from pathlib import Path

# Settings of benches/tolerance.sp by number: trtol, reltol, bound in ps (0 for
# ngspice's default) and the runs that use it today
SETTINGS = {
    1: (7, 1e-5, 10, "reference"),
    2: (1, 1e-3, 1000, "convert, block currents"),
    3: (1, 2e-3, 1000, "candidate"),
    4: (7, 1e-4, 40, "step bench, step search"),
    5: (7, 1e-4, 10, "step bench, ring pulling"),
    6: (7, 1e-4, 1000, "edges and sweep conversions"),
    7: (7, 1e-3, 0, "step bench, period search"),
    8: (1, 1e-3, 40, "candidate"),
    9: (1, 2e-3, 40, "candidate"),
    10: (7, 1e-6, 10, "reference check"),
    11: (7, 1e-5, 2, "reference check"),
    12: (1, 1e-4, 1000, "candidate"),
    13: (1, 1e-4, 40, "candidate"),
    14: (7, 1e-4, 20, "candidate"),
    15: (1, 5e-4, 1000, "candidate"),
    16: (1, 3e-4, 1000, "candidate"),
    17: (7, 3e-5, 1000, "candidate"),
    18: (1, 2e-4, 1000, "candidate"),
}
REFERENCE = 1
SECOND_REFERENCE = 5
REFERENCE_CHECKS = (10, 11)
PERIOD_LIMIT_PCT = 0.02
RING_FIGURES = ("slow_early_ps", "fast_early_ps", "slow_late_ps", "fast_late_ps")
STEP_FIGURES = ("step_early_ps", "step_late_ps")
DECK_FIGURES = ("setting", "trtol_used", "reltol_used", "bound_ps", "points") + RING_FIGURES + STEP_FIGURES
CPU_LINE = re.compile(r"Total analysis time \(seconds\) = (\S+)")
FIGURE_LINE = re.compile(r"\s*(?:\w+\.)?(\w+) = (\S+)\s*")
RUN_NAME = re.compile(r"(?P<corner>\w+?)_ratio_[\d.]+_setting_(?P<setting>\d+)(?:\.0)?_trim_[\d.]+")


class ToleranceError(Exception):
    """A run or a record folder that does not hold the figures asked for."""


# ONE RUN

def cpu_seconds(log_text):
    """The analysis time that ngspice's rusage printed, in CPU seconds."""
    found = CPU_LINE.findall(log_text)
    if len(found) != 1:
        raise ToleranceError(f"{len(found)} lines of analysis time, expected 1")
    try:
        value = float(found[0])
    except ValueError:
        raise ToleranceError(f"garbled analysis time {found[0]!r}") from None
    if not math.isfinite(value) or value < 0:
        raise ToleranceError(f"analysis time {found[0]!r} is not a time")
    return value


def read_figures(log_text, names):
    """The last value printed under each name, for the names asked for."""
    figures = {}
    for line in log_text.splitlines():
        found = FIGURE_LINE.fullmatch(line)
        if not found or found.group(1) not in names:
            continue
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            raise ToleranceError(f"garbled line {line!r}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise ToleranceError(f"no {', '.join(missing)}")
    return figures


def check_setting(figures):
    """The setting's number, after its printed options are checked against SETTINGS."""
    number = round(figures["setting"])
    if number not in SETTINGS:
        raise ToleranceError(f"setting {figures['setting']:g} is not one of {sorted(SETTINGS)}")
    trtol, reltol, bound_ps, _ = SETTINGS[number]
    printed = (figures["trtol_used"], figures["reltol_used"], figures["bound_ps"])
    if not all(math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-9) for a, b in zip(printed, (trtol, reltol, bound_ps))):
        raise ToleranceError(f"setting {number} ran trtol {printed[0]:g}, reltol {printed[1]:g}, "
                             f"bound {printed[2]:g} ps, expected {trtol:g}, {reltol:g}, {bound_ps:g} ps")
    return number


def read_run(folder):
    """Figures of one run folder: the deck's, with cpu_s from the post."""
    folder = Path(folder)
    try:
        deck_log = (folder / "run.log").read_text()
        post_log = (folder / "post.log").read_text()
    except OSError as error:
        raise ToleranceError(f"{folder.name}: {error.strerror}: {Path(error.filename).name}") from None
    try:
        figures = read_figures(deck_log, DECK_FIGURES)
        figures.update(read_figures(post_log, ("cpu_s",)))
        check_setting(figures)
    except ToleranceError as error:
        raise ToleranceError(f"{folder.name}: {error}") from None
    for name in RING_FIGURES:
        if not figures[name] > 0:
            raise ToleranceError(f"{folder.name}: {name} = {figures[name]:g} is not a period")
    return figures


# RECORD

def collect(folders):
    """Runs by corner and setting number, and the failures, from signoff sim output folders."""
    runs = {}
    failures = {}
    for out in folders:
        bench = Path(out) / "spec" / "tolerance"
        if not bench.is_dir():
            raise ToleranceError(f"{out}: no spec/tolerance folder")
        for folder in sorted(bench.iterdir()):
            name = RUN_NAME.fullmatch(folder.name)
            if not folder.is_dir() or not name:
                continue
            corner, number = name.group("corner"), int(name.group("setting"))
            try:
                runs.setdefault(corner, {})[number] = read_run(folder)
            except ToleranceError as error:
                failures.setdefault(corner, {})[number] = str(error)
    return runs, failures


def errors(run, reference):
    """Each ring's period error in % and the step error in ps, against the reference."""
    result = {name: (run[name] - reference[name]) / reference[name] * 100 for name in RING_FIGURES}
    result.update({name: run[name] - reference[name] for name in STEP_FIGURES})
    result["worst_pct"] = max(abs(result[name]) for name in RING_FIGURES)
    return result


def bound_text(bound_ps):
    if bound_ps == 0:
        return "default"
    if bound_ps >= 1000:
        return f"{bound_ps / 1000:g} ns"
    return f"{bound_ps:g} ps"


def corner_table(corner, runs, failures):
    lines = []
    reference = runs.get(REFERENCE)
    if reference is None:
        lines.append(f"The reference run failed at {corner} ({failures.get(REFERENCE, 'no run folder')}), "
                     f"so no error is given.")
        lines.append("")
    else:
        lines.append(f"Reference at {corner}: slow ring {reference['slow_early_ps']:.3f} ps and fast ring "
                     f"{reference['fast_early_ps']:.3f} ps over cycles 1 to 19, step {reference['step_early_ps']:.3f} ps. "
                     f"Over cycles 20 to 50: {reference['slow_late_ps']:.3f}, {reference['fast_late_ps']:.3f} and "
                     f"{reference['step_late_ps']:.3f} ps.")
        spreads = []
        for number in (SECOND_REFERENCE,) + REFERENCE_CHECKS:
            if number in runs:
                spreads.append(f"setting {number} {errors(runs[number], reference)['worst_pct']:.4f}%")
            else:
                spreads.append(f"setting {number} failed")
        lines.append(f"Worst period against the reference: {', '.join(spreads)}.")
        lines.append("")
    lines.append("| Setting | trtol | reltol | Bound | Used by | Slow 1-19 (%) | Fast 1-19 (%) | Step 1-19 (ps) "
                 "| Slow 20-50 (%) | Fast 20-50 (%) | Step 20-50 (ps) | Worst (%) | Within 0.02% | Time points | CPU (s) |")
    lines.append("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for number, (trtol, reltol, bound_ps, used) in SETTINGS.items():
        head = f"| {number} | {trtol} | {reltol:g} | {bound_text(bound_ps)} | {used} |"
        run = runs.get(number)
        if run is None:
            reason = failures.get(number, "no run folder").replace("|", "/")
            lines.append(head + f" failed: {reason} |" + " |" * 9)
            continue
        cost = f" {run['points']:.0f} | {run['cpu_s']:.1f} |"
        if reference is None:
            lines.append(head + " |" * 8 + cost)
            continue
        error = errors(run, reference)
        cells = [f"{error[name]:+.4f}" for name in ("slow_early_ps", "fast_early_ps")]
        cells.append(f"{error['step_early_ps']:+.3f}")
        cells += [f"{error[name]:+.4f}" for name in ("slow_late_ps", "fast_late_ps")]
        cells.append(f"{error['step_late_ps']:+.3f}")
        cells.append(f"{error['worst_pct']:.4f}")
        cells.append("yes" if error["worst_pct"] <= PERIOD_LIMIT_PCT else "no")
        lines.append(head + " " + " | ".join(cells) + " |" + cost)
    return lines


def record_markdown(runs, failures, corners, codes):
    lines = [
        "# Simulator tolerance and the ring periods",
        "",
        "Written by `make tolerance-record` from benches/tolerance.sp: both rings of the extracted core, with the "
        "schematic reference, launched together at fixed codes and run for 120 ns, once for each simulator setting. "
        "ngspice 45 keeps one tolerance through a whole transient, so each setting is its own run. The KLU solver "
        "is used throughout, as in every deck that runs the rings.",
        "",
        f"Each ring's period over cycles 1 to 19 and over cycles 20 to 50 is compared with the reference, setting "
        f"{REFERENCE}. A setting holds when all four periods are within {PERIOD_LIMIT_PCT}% of it. The step is the "
        f"slow period less the fast one, and its error is given in ps. Setting {SECOND_REFERENCE} is the second "
        f"reference, and settings {' and '.join(str(number) for number in REFERENCE_CHECKS)} check the reference "
        f"itself with a tighter reltol and a tighter bound. A default bound is the print step, 100 ps. CPU seconds "
        f"are ngspice's own analysis time for the run, taken while other jobs shared the machine, so the time "
        f"points are the steadier measure of cost.",
    ]
    for corner in corners:
        trim, ratio = codes[corner]
        lines += ["", f"## {corner}, trim code {trim}, ratio code {ratio}", ""]
        lines += corner_table(corner, runs.get(corner, {}), failures.get(corner, {}))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hopvernier.tolerance")
    parser.add_argument("action", choices=["post", "record"])
    parser.add_argument("folders", nargs="*",
                        help="post: the run folder (default $SIGNOFF_DIR); record: signoff sim output folders")
    parser.add_argument("--codes", default="tt=12/16,ss_cold=25/16",
                        help="record: CORNER=TRIM/RATIO for each corner, in the order of the tables")
    parser.add_argument("--markdown", help="record: the note to write")
    args = parser.parse_args(argv)

    if args.action == "post":
        folder = args.folders[0] if args.folders else os.environ.get("SIGNOFF_DIR")
        if not folder:
            parser.error("no run folder: give one or set SIGNOFF_DIR")
        try:
            print(f"cpu_s = {cpu_seconds((Path(folder) / 'run.log').read_text()):.6g}")
        except OSError as error:
            print(f"tolerance: {error}", file=sys.stderr)
            return 1
        except ToleranceError as error:
            print(f"tolerance: {folder}: {error}", file=sys.stderr)
            return 1
        return 0

    if not args.folders or not args.markdown:
        parser.error("record needs the output folders and --markdown")
    codes = {}
    for item in args.codes.split(","):
        corner, _, pair = item.partition("=")
        trim, _, ratio = pair.partition("/")
        if not (corner and trim.isdigit() and ratio.isdigit()):
            parser.error(f"--codes: {item!r} is not CORNER=TRIM/RATIO")
        codes[corner] = (int(trim), int(ratio))
    try:
        runs, failures = collect(args.folders)
    except ToleranceError as error:
        print(f"tolerance: {error}", file=sys.stderr)
        return 1
    Path(args.markdown).write_text(record_markdown(runs, failures, list(codes), codes))
    failed = sum(len(SETTINGS) - len(runs.get(corner, {})) for corner in codes)
    if failed:
        print(f"tolerance: {failed} runs failed, listed in {args.markdown}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
