import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from merge_parallel import MergeError, merge  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def params(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_fingers_merge_with_mean_junctions():
    lines = [
        f"X0 d g s vss {NFET} ad=0.2 pd=1 as=0.4 ps=2 w=2 l=0.5",
        f"X1 s g d vss {NFET} ad=0.6 pd=3 as=0.4 ps=2 w=2 l=0.5",
    ]
    merged, before, after = merge(lines)
    assert (before, after) == (2, 1)
    (device,) = devices(merged)
    values = params(device)
    assert values["m"] == "2"
    assert values["mult"] == "2"
    assert float(values["ad"]) == pytest.approx(0.4)
    assert float(values["pd"]) == pytest.approx(2.0)
    assert device[1:5] == ["d", "g", "s", "vss"]


def test_existing_multiplier_weights_the_mean():
    lines = [
        f"X0 d g s vss {NFET} ad=0.1 as=0.1 pd=1 ps=1 w=0.5 l=1 m=3",
        f"X1 d g s vss {NFET} ad=0.5 as=0.5 pd=1 ps=1 w=0.5 l=1",
    ]
    merged, _, _ = merge(lines)
    values = params(devices(merged)[0])
    assert values["m"] == "4"
    assert values["mult"] == "4"
    assert float(values["ad"]) == pytest.approx((3 * 0.1 + 0.5) / 4)


@pytest.mark.parametrize("second", [
    f"X1 d g2 s vss {NFET} w=2 l=0.5",
    f"X1 d g s vss {NFET} w=4 l=0.5",
    f"X1 d g s vss {NFET} w=2 l=1",
    f"X1 d g s2 vss {NFET} w=2 l=0.5",
    f"X1 d g s vdd {PFET} w=2 l=0.5",
])
def test_devices_that_differ_stay_apart(second):
    merged, before, after = merge([f"X0 d g s vss {NFET} w=2 l=0.5", second])
    assert (before, after) == (2, 2)
    assert all("m" not in params(words) and "mult" not in params(words) for words in devices(merged))


def test_shorted_dummy_dropped_and_other_lines_kept():
    lines = [
        ".subckt cell d g s vdd vss",
        f"X0 vss vss vss vss {NFET} w=2 l=0.5",
        f"X1 vdd vss vss vss {NFET} w=2 l=0.5",
        "X2 a b vss sky130_fd_pr__res_high_po_0p35 l=36",
        "C0 a b 2e-16",
        ".ends",
    ]
    merged, before, after = merge(lines)
    assert (before, after) == (2, 1)
    assert merged[0] == ".subckt cell d g s vdd vss"
    assert "X2 a b vss sky130_fd_pr__res_high_po_0p35 l=36" in merged
    assert "C0 a b 2e-16" in merged
    assert merged[-1] == ".ends"
    assert devices(merged)[0][0] == "X1"


def test_order_of_first_finger_kept():
    lines = [f"X5 a g b vss {NFET} w=1 l=1", f"X6 c g d vss {NFET} w=1 l=1", f"X7 b g a vss {NFET} w=1 l=1"]
    merged, _, _ = merge(lines)
    assert [words[0] for words in devices(merged)] == ["X5", "X6"]
    assert params(devices(merged)[0])["m"] == "2"


@pytest.mark.parametrize("line", [
    f"X0 d g s vss {NFET} l=0.5",
    f"X0 d g s vss {NFET} w=2",
    f"X0 d g s vss {NFET} w=2 l=0.5 bogus",
    f"X0 d g s vss {NFET} w=2 l=0.5 ad=zero",
])
def test_garbled_device_fails(line):
    with pytest.raises(MergeError):
        merge([line, f"X1 d g s vss {NFET} w=2 l=0.5 ad=0.1"])
