import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import flow_figures  # noqa: E402
from benchlib import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"
STAGE = "sky130hd/pll_ctrl/base"
PLACES = {
    "finish.rpt": f"reports/{STAGE}/6_finish.rpt",
    "report.log": f"logs/{STAGE}/6_report.log",
    "report.json": f"logs/{STAGE}/6_report.json",
    "route.log": f"logs/{STAGE}/5_2_route.log",
    "fill.sdc": f"results/{STAGE}/6_1_fill.sdc",
}


@pytest.fixture
def run(tmp_path):
    for case, place in PLACES.items():
        (tmp_path / place).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, tmp_path / place)
    return tmp_path


def rewrite(run, case, old, new):
    path = run / PLACES[case]
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_clean_run(run):
    figures = flow_figures.figures(run)
    assert figures["setup_slack_ns"] == pytest.approx(0.437)
    assert figures["hold_slack_ns"] == pytest.approx(0.112)
    assert figures["route_violations"] == 3
    assert figures["antenna_violations"] == 1
    assert figures["power_slow_mw"] == pytest.approx(4.28)
    assert figures["power_fast_mw"] == pytest.approx(6.22)
    assert figures["cells"] == 4166
    assert figures["cell_area_um2"] == pytest.approx(44107.68)
    assert figures["core_area_um2"] == pytest.approx(95293.9)


def test_negative_slack_keeps_its_sign(run):
    metrics = json.loads((run / PLACES["report.json"]).read_text())
    metrics["finish__timing__setup__ws"] = -0.25
    metrics["finish__timing__hold__ws"] = -0.031
    (run / PLACES["report.json"]).write_text(json.dumps(metrics))
    figures = flow_figures.figures(run)
    assert figures["setup_slack_ns"] == pytest.approx(-0.25)
    assert figures["hold_slack_ns"] == pytest.approx(-0.031)


@pytest.mark.parametrize("value", [1e30, "N/A", None, float("nan")])
def test_untimed_slack_fails(run, value):
    metrics = json.loads((run / PLACES["report.json"]).read_text())
    metrics["finish__timing__hold__ws"] = value
    (run / PLACES["report.json"]).write_text(json.dumps(metrics))
    with pytest.raises(BenchError):
        flow_figures.figures(run)


def test_power_follows_corner_names_in_either_order(run):
    text = (run / PLACES["finish.rpt"]).read_text()
    head, body = text.split("Corner: slow\n")
    slow, fast = body.split("Corner: fast\n")
    (run / PLACES["finish.rpt"]).write_text(head + "Corner: fast\n" + fast + "Corner: slow\n" + slow)
    figures = flow_figures.figures(run)
    assert figures["power_slow_mw"] == pytest.approx(4.28)
    assert figures["power_fast_mw"] == pytest.approx(6.22)


def test_last_routing_counts():
    log = (CASES / "route.log").read_text()
    assert flow_figures.route_violations(log) == 3
    assert flow_figures.route_violations(log.replace("= 3.", "= 0.")) == 0


def test_routing_that_did_not_finish_fails():
    log = (CASES / "route.log").read_text()
    with pytest.raises(BenchError):
        flow_figures.route_violations(log.replace("Complete detail routing", "Start detail routing"))
    with pytest.raises(BenchError):
        flow_figures.route_violations(log + "[INFO DRT-0199]   Number of violations = 0.\n")


@pytest.mark.parametrize("case", sorted(PLACES))
def test_missing_file_fails(run, case):
    (run / PLACES[case]).unlink()
    with pytest.raises(BenchError):
        flow_figures.figures(run)


@pytest.mark.parametrize(
    "case, old, new",
    [
        ("finish.rpt", "Total                  3.81e-03", "Totl                   3.81e-03"),
        ("finish.rpt", "Corner: fast", "Corner: typical"),
        ("finish.rpt", "finish report_power", "finish report_energy"),
        ("report.log", "__ff_n40C_1v95.lib", "__ss_100C_1v60.lib"),
        ("report.log", "-corner fast", "-corner typical"),
        ("report.log", "  Total  ", "  Sum    "),
        ("report.json", '"finish__timing__hold__ws"', '"finish__timing__hold__tns_"'),
        ("report.json", "0.437,", "0.437"),
        ("route.log", "ANT-0001", "ANT-0101"),
        ("fill.sdc", "-late 1.0500", "-late 1.0000"),
        ("fill.sdc", "set_timing_derate -early 0.9500\n", ""),
        ("fill.sdc", "-early 0.9500", "-early -clock 0.9500"),
    ],
)
def test_garbled_input_fails(run, case, old, new):
    rewrite(run, case, old, new)
    with pytest.raises(BenchError):
        flow_figures.figures(run)


def test_derates_by_type():
    explicit = (
        "set_timing_derate -early -cell_delay 0.95\n"
        "set_timing_derate -early -net_delay 0.95\n"
        "set_timing_derate -late -cell_delay -net_delay 1.05\n"
    )
    flow_figures.check_derates(explicit)
    with pytest.raises(BenchError):
        flow_figures.check_derates(explicit.replace("-late -cell_delay -net_delay", "-late -cell_delay"))
    with pytest.raises(BenchError):
        flow_figures.check_derates(explicit.replace("-early -net_delay 0.95", "-early -net_delay 1.05"))


def test_main_fails_without_a_run(tmp_path, capsys):
    sys.argv = ["flow_figures.py", str(tmp_path)]
    assert flow_figures.main() == 1
    assert "missing" in capsys.readouterr().err
