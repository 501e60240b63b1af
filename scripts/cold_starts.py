#!/usr/bin/env python3
import argparse
import math
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modellib  # noqa: E402

FIGURES = ["lock_time_us", "lock_flag_us", "lock_band", "lock_icp_code", "band_fit", "icp_code_fit",
           "ppm_after_lock_worst", "bandwidth_mhz", "phase_margin_deg", "lock_vctrl_v", "vctrl_min_after_close_v",
           "calibration_frozen_us"]


def run_figures(text, names=FIGURES):
    """Each figure's last printed value, nan where it was not printed or is not a number."""
    figures = {}
    for name in names:
        try:
            figures[name] = modellib.parse_figures(text, [name])[name]
        except modellib.ModelError:
            figures[name] = math.nan
    return figures


def worst(rows, name, largest=True):
    """The row with the largest (or least) value of a figure, rows without it left out; None where no row has it."""
    measured = [row for row in rows if not math.isnan(row[name])]
    if not measured:
        return None
    return (max if largest else min)(measured, key=lambda row: row[name])


def table(rows):
    lines = [f"{'corner':<6} {'N':<8}" + "".join(f" {name}" for name in FIGURES)]
    for row in rows:
        cells = "".join(f" {'-' if math.isnan(row[name]) else f'{row[name]:.6g}':>{len(name)}}" for name in FIGURES)
        lines.append(f"{row['corner']:<6} {row['word']:<8g}" + cells)
    return lines


def summary(rows, limits):
    """Worst lock time and worst error after the lock flag, with their word and corner; runs that
    miss a figure or a limit."""
    lines = []
    for name, label in (("lock_time_us", "worst lock time"), ("ppm_after_lock_worst", "worst ppm after lock")):
        row = worst(rows, name)
        lines.append(f"{label}: " + ("none measured" if row is None else
                                      f"{row[name]:.6g} at N = {row['word']:g}, {row['corner']}"))
    for name, label in (("bandwidth_mhz", "least bandwidth"), ("phase_margin_deg", "least phase margin")):
        row = worst(rows, name, largest=False)
        lines.append(f"{label}: " + ("none measured" if row is None else
                                      f"{row[name]:.6g} at N = {row['word']:g}, {row['corner']}"))
    row = worst(rows, "bandwidth_mhz")
    lines.append("largest bandwidth: " + ("none measured" if row is None else
                                         f"{row['bandwidth_mhz']:.6g} at N = {row['word']:g}, {row['corner']}"))
    missed = []
    for row in rows:
        absent = [name for name in ("lock_time_us", "ppm_after_lock_worst", "bandwidth_mhz", "phase_margin_deg")
                  if math.isnan(row[name])]
        problems = [f"no {', '.join(absent)}"] if absent else []
        for name, (low, high) in limits.items():
            value = row.get(name, math.nan)
            if not math.isnan(value) and not low <= value <= high:
                problems.append(f"{name} {value:.6g} outside {low:g} to {high:g}")
        if problems:
            missed.append(f"N = {row['word']:g}, {row['corner']}: {'; '.join(problems)}")
    lines.append(f"runs with a figure missing or outside its limit: {len(missed)}")
    lines += [f"  {line}" for line in missed]
    return lines


def model_limits(path):
    """Least and largest value of each model row's figure in a limits file."""
    try:
        specs = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise modellib.ModelError(f"{path}: {error}") from None
    limits = {}
    for spec in specs:
        bench, _, name = spec.get("figure", "").partition(".")
        if bench == "model":
            limits[name] = (spec.get("min", -math.inf), spec.get("max", math.inf))
    missing = {"bandwidth_mhz", "phase_margin_deg", "lock_time_us"} - set(limits)
    if missing:
        raise modellib.ModelError(f"{path}: no model row for {', '.join(sorted(missing))}")
    return limits


def main():
    parser = argparse.ArgumentParser(description="table of the model's cold starts from their run folders")
    parser.add_argument("--limits", default=str(modellib.ROOT / "signoff/diptych.limits.toml"))
    parser.add_argument("runs", nargs="+", help="CORNER:N:FOLDER, the folder holding the run's command.log")
    args = parser.parse_args()
    limits = model_limits(args.limits)
    rows = []
    for run in args.runs:
        corner, word, folder = run.split(":", 2)
        path = Path(folder) / "command.log"
        text = path.read_text() if path.exists() else ""
        rows.append({"corner": corner, "word": float(word), **run_figures(text)})
    print("\n".join(table(rows) + [""] + summary(rows, limits)))


if __name__ == "__main__":
    main()
