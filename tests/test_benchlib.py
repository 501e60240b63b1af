import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import benchlib
import modellib


class Supply:
    vdd = 1.8


def port_widths():
    text = (ROOT / "model/pll_cosim.sv").read_text()
    ports = re.findall(r"(input|output)\s+logic\s+\[(\d+):0\]\s+(\w+)", text)
    return {name: (direction, int(high) + 1) for direction, high, name in ports}


# wrapper ports

def test_port_lists_match_the_wrapper():
    widths = port_widths()
    assert widths["ins"] == ("input", len(modellib.COSIM_INPUTS))
    assert widths["timing_out"][1] + widths["control_out"][1] == len(modellib.COSIM_OUTPUTS)


def test_cosim_lines_place_inputs_and_hold_the_rest_low():
    lines = benchlib.cosim_lines(Supply(), ["+word=1"], {"dck": "dck_d"}, [], ["p4", "p0"])
    instance = next(line for line in lines if line.startswith("alogic"))
    inputs = instance.split("]")[0].split("[")[1].split()
    assert inputs[modellib.COSIM_INPUTS.index("dck")] == "dck_d"
    assert inputs.count("zero_d") == len(modellib.COSIM_INPUTS) - 1
    outputs = instance.split("[")[2].split("]")[0].split()
    assert outputs == [f"{name}_q" for name in modellib.COSIM_OUTPUTS]


def test_cosim_lines_bridge_direct_and_ported_outputs():
    lines = benchlib.cosim_lines(Supply(), [], {"ck": "ck_d"}, ["div", "sa"], ["t6"])
    bridge = next(line for line in lines if line.startswith("aanalog"))
    assert bridge == "aanalog [div_q sa_q t6_q] [div sa t6_l] to_analog"
    assert "xport_t6 vdd vss t6_l t6 logic_out" in lines
    assert not any(line.startswith("xport_div") for line in lines)


@pytest.mark.parametrize("inputs, direct", [({"vco": "ck_d"}, []), ({}, ["div", "dckk"])])
def test_cosim_lines_unknown_port_fails(inputs, direct):
    with pytest.raises(benchlib.BenchError):
        benchlib.cosim_lines(Supply(), [], inputs, direct, [])


def test_preset_plusargs():
    word = benchlib.Word("19.3125")
    internal = benchlib.preset_plusargs(word, 5, 9, -3, 1, 1.0)
    assert internal[0] == "+early" and "+external" not in internal
    assert "+word=1265664" in internal and "+band=5" in internal and "+icp=9" in internal
    assert "+trim=-3" in internal and "+closed" in internal and "+reset_ns=1.000" in internal
    external = benchlib.preset_plusargs(word, 7, 2, 0, 0, 12.0, external=True)
    assert external[0] == "+external"
    assert "+cancel=0" in external and "+reset_ns=12.000" in external


# ring edges from feedback edges and the modulator log

def write_log(path, rows):
    path.write_text("".join(f"{t:.3f} {modulus} 32 0\n" for t, modulus in rows))
    return path


def test_ring_edges_spread_each_division_by_its_modulus(tmp_path):
    log = write_log(tmp_path / "logic.txt", [(0.5, 19), (10.0, 20), (30.0, 19), (50.0, 20)])
    divider = np.array([20.0, 40.0, 60.0]) * 1e-9
    edges = benchlib.ring_edges(divider, log)
    assert edges.size == 20 + 19 + 1
    assert np.diff(edges[:20]) == pytest.approx(np.full(19, 1e-9), rel=1e-9)
    assert np.diff(edges[20:]) == pytest.approx(np.full(19, 20e-9 / 19), rel=1e-9)


def test_ring_edges_fail_before_the_log_or_on_a_garbled_log(tmp_path):
    log = write_log(tmp_path / "logic.txt", [(30.0, 19), (50.0, 20)])
    with pytest.raises(benchlib.BenchError):
        benchlib.ring_edges(np.array([20.0, 40.0, 60.0]) * 1e-9, log)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.5 19 32 0\n10.0 nineteen 32 0\n")
    with pytest.raises(modellib.ModelError):
        benchlib.ring_edges(np.array([20.0, 40.0]) * 1e-9, garbled)
    with pytest.raises(modellib.ModelError):
        benchlib.ring_edges(np.array([20.0, 40.0]) * 1e-9, tmp_path / "missing.txt")


# slow tuning set point

@pytest.mark.parametrize("top, bottom, ratio", [(10, 30, 0.75), (30, 10, 0.25)])
def test_slowtune_ratio_reads_the_divider(tmp_path, top, bottom, ratio):
    deck = tmp_path / "slowtune.spice"
    deck.write_text(f"xrtop vdd vref vss sky130_fd_pr__res_high_po_0p35 l={top} $ top\n"
                    f"xrbot vref vss vss sky130_fd_pr__res_high_po_0p35 l={bottom} $ bottom\n")
    assert benchlib.slowtune_ratio(deck) == pytest.approx(ratio)


def test_slowtune_ratio_of_the_design_and_a_missing_resistor(tmp_path):
    assert benchlib.slowtune_ratio() == pytest.approx(17 / 36, abs=0.002)
    deck = tmp_path / "slowtune.spice"
    deck.write_text("xrtop vdd vref vss sky130_fd_pr__res_high_po_0p35 l=17.1\n")
    with pytest.raises(benchlib.BenchError):
        benchlib.slowtune_ratio(deck)


def test_defined_subcircuits(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pump_dac vdd vss\n+ out\n.ends\n* .subckt commented\n.SUBCKT signdet a b\n.ends\n")
    assert benchlib.defined_subcircuits(netlist) == {"pump_dac", "signdet"}
    with pytest.raises(OSError):
        benchlib.defined_subcircuits(tmp_path / "missing.spice")
