import json
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchlib import BenchError, report  # noqa: E402

STAGE_DIR = "sky130hd/pll_ctrl/base"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
DERATES = {"early": 0.95, "late": 1.05}
# cells that the flow adds for the die, not for the logic
PHYSICAL_ONLY = ("Fill cell", "Tap cell", "Antenna cell")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing {path}")
    return path.read_text(errors="replace")


def section(text, title):
    """Body of one '====\\nTITLE\\n----' section of an ORFS report."""
    pattern = re.compile(r"^=+\n" + re.escape(title) + r"\n-+\n(.*?)(?=^=+\n|\Z)", re.M | re.S)
    match = pattern.search(text)
    if not match:
        raise BenchError(f"no section '{title}' in the final report")
    return match.group(1)


def corner_power(report_text):
    """Total power in W of each corner in the final report."""
    body = section(report_text, "finish report_power")
    parts = re.split(r"^Corner: (\S+)\s*$", body, flags=re.M)
    power = {}
    for corner, table in zip(parts[1::2], parts[2::2]):
        totals = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})", table, re.M)
        if len(totals) != 1:
            raise BenchError(f"no single Total row for corner {corner} in report_power")
        power[corner] = float(totals[0][3])
    if set(power) != set(CORNERS):
        raise BenchError(f"report_power has corners {sorted(power)}, expected {sorted(CORNERS)}")
    return power


def route_violations(route_log):
    """Violation count of the last detailed-routing iteration."""
    end = route_log.rfind("Complete detail routing")
    if end < 0:
        raise BenchError("detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", route_log[:end])
    if not counts:
        raise BenchError("no violation count in the routing log")
    if re.search(r"Number of violations = ", route_log[end:]):
        raise BenchError("routing went on after its last completion")
    return int(counts[-1])


def antenna_violations(route_log):
    """Net and pin violations of the last antenna check after routing."""
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", route_log)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", route_log)
    if not nets or not pins:
        raise BenchError("no antenna check in the routing log")
    return int(nets[-1]) + int(pins[-1])


def check_corners(log_text):
    """The final report must have read the slow and fast views and no other."""
    views = dict(re.findall(r"^read_liberty -corner (\S+) (\S+)\s*$", log_text, re.M))
    for corner, library in CORNERS.items():
        if corner not in views or Path(views[corner]).name != library:
            raise BenchError(f"the final report did not read {library} for corner {corner}")
    if set(views) != set(CORNERS):
        raise BenchError(f"the final report read corners {sorted(views)}")


def check_derates(sdc_text):
    """The SDC of the final report must carry the 5 % derates on cells and nets."""
    # write_sdc gives one line without a type flag where cell and net derates are equal
    types = ("cell_delay", "net_delay", "cell_check")
    found = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        if any(word.startswith("[") or word in ("-clock", "-data", "-rise", "-fall") for word in words):
            raise BenchError(f"derate the figures do not cover: {line.strip()}")
        try:
            value = float(words[-1])
        except ValueError:
            raise BenchError(f"unparsed derate: {line.strip()}") from None
        named = [kind for kind in types if f"-{kind}" in words] or ["cell_delay", "net_delay"]
        for kind in ("early", "late"):
            if f"-{kind}" in words:
                for target in named:
                    found[kind, target] = value
    for kind, value in DERATES.items():
        for target in ("cell_delay", "net_delay"):
            if (kind, target) not in found or abs(found[kind, target] - value) > 1e-9:
                raise BenchError(f"no {kind} {target} derate of {value} in the final SDC")


def logic_cells(log_text):
    """Count and area of the final netlist's cells less fill, tap and antenna cells."""
    start = log_text.rfind("Cell type report:")
    if start < 0:
        raise BenchError("no cell type report in the final log")
    rows = {}
    for line in log_text[start:].splitlines()[1:]:
        match = re.match(rf"^\s+([A-Za-z][A-Za-z -]*?)\s+(\d+)\s+({NUMBER})\s*$", line)
        if not match:
            break
        rows[match.group(1)] = (int(match.group(2)), float(match.group(3)))
    if "Total" not in rows:
        raise BenchError("no Total row in the cell type report")
    count, area = rows["Total"]
    for name in PHYSICAL_ONLY:
        count -= rows.get(name, (0, 0.0))[0]
        area -= rows.get(name, (0, 0.0))[1]
    return count, area


def metric(metrics, key):
    if key not in metrics:
        raise BenchError(f"no {key} in the final metrics")
    try:
        value = float(metrics[key])
    except (TypeError, ValueError):
        raise BenchError(f"{key} is not a number: {metrics[key]!r}") from None
    # OpenSTA gives about 1e30 where no path was timed
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise BenchError(f"{key} is {value}, so nothing was timed")
    return value


def figures(work):
    work = Path(work)
    logs = work / "logs" / STAGE_DIR
    final_report = read(work / "reports" / STAGE_DIR / "6_finish.rpt")
    final_log = read(logs / "6_report.log")
    check_corners(final_log)
    check_derates(read(work / "results" / STAGE_DIR / "6_1_fill.sdc"))
    try:
        metrics = json.loads(read(logs / "6_report.json"))
    except json.JSONDecodeError as error:
        raise BenchError(f"unreadable final metrics: {error}") from None

    route_log = read(logs / "5_2_route.log")
    power = corner_power(final_report)
    cells, cell_area = logic_cells(final_log)
    return {
        "setup_slack_ns": metric(metrics, "finish__timing__setup__ws"),
        "hold_slack_ns": metric(metrics, "finish__timing__hold__ws"),
        "route_violations": route_violations(route_log),
        "antenna_violations": antenna_violations(route_log),
        "power_slow_mw": power["slow"] * 1e3,
        "power_fast_mw": power["fast"] * 1e3,
        "cells": cells,
        "cell_area_um2": cell_area,
        "core_area_um2": metric(metrics, "finish__design__core__area"),
    }


def main():
    if len(sys.argv) != 2:
        print("usage: flow_figures.py RUN_DIRECTORY", file=sys.stderr)
        return 2
    try:
        report(figures(sys.argv[1]))
    except BenchError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
