import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import cold_starts  # noqa: E402
from modellib import ModelError  # noqa: E402

LIMITS = {"bandwidth_mhz": (1.4, 2.8), "phase_margin_deg": (50, math.inf), "lock_time_us": (-math.inf, 10)}


def row(corner, word, **values):
    figures = {name: math.nan for name in cold_starts.FIGURES}
    figures.update(values)
    return {"corner": corner, "word": word, **figures}


def full(corner, word, lock, ppm, bandwidth=2.0, margin=55.0):
    return row(corner, word, lock_time_us=lock, ppm_after_lock_worst=ppm, bandwidth_mhz=bandwidth,
               phase_margin_deg=margin)


def test_run_figures_last_value_and_missing():
    text = "lock_band = 4\nlock_band = 5\nlock_time_us = 7.7\nppm_after_lock_worst = nan\n"
    figures = cold_starts.run_figures(text)
    assert figures["lock_band"] == 5
    assert figures["lock_time_us"] == 7.7
    assert math.isnan(figures["ppm_after_lock_worst"])
    assert math.isnan(figures["bandwidth_mhz"])


def test_worst_finds_the_largest_and_least():
    rows = [full("tt", 11.0, 7.5, 40), full("ss", 15.5, 9.1, 20), full("ff", 22.0, 6.0, 80),
            row("tt", 12.0)]
    assert cold_starts.worst(rows, "lock_time_us")["corner"] == "ss"
    assert cold_starts.worst(rows, "ppm_after_lock_worst")["word"] == 22.0
    assert cold_starts.worst(rows, "lock_time_us", largest=False)["corner"] == "ff"
    assert cold_starts.worst([row("tt", 11.0)], "lock_time_us") is None


def test_summary_names_worst_and_misses():
    rows = [full("tt", 11.0, 7.5, 40), full("ss", 15.5, 9.1, 20, margin=48.0), full("ff", 22.0, 6.0, 80),
            row("tt", 12.0, lock_time_us=8.0), full("ss", 20.0, 10.5, 30, bandwidth=2.9)]
    lines = cold_starts.summary(rows, LIMITS)
    assert "worst lock time: 10.5 at N = 20, ss" in lines
    assert "worst ppm after lock: 80 at N = 22, ff" in lines
    assert "least phase margin: 48 at N = 15.5, ss" in lines
    assert "runs with a figure missing or outside its limit: 3" in lines
    text = "\n".join(lines)
    assert "N = 12, tt: no ppm_after_lock_worst, bandwidth_mhz, phase_margin_deg" in text
    assert "N = 15.5, ss: phase_margin_deg 48 outside 50 to inf" in text
    assert "N = 20, ss: bandwidth_mhz 2.9 outside 1.4 to 2.8; lock_time_us 10.5 outside -inf to 10" in text


def test_summary_of_clean_runs():
    lines = cold_starts.summary([full("tt", 11.0, 7.5, 40)], LIMITS)
    assert lines[-1] == "runs with a figure missing or outside its limit: 0"


def test_table_marks_missing_figures():
    lines = cold_starts.table([row("tt", 19.3125, lock_time_us=7.7, lock_band=5)])
    assert lines[0].split()[:3] == ["corner", "N", "lock_time_us"]
    cells = lines[1].split()
    assert cells[:4] == ["tt", "19.3125", "7.7", "-"]
    assert cells[4] == "5"


def test_model_limits_from_the_project_file():
    limits = cold_starts.model_limits(cold_starts.modellib.ROOT / "signoff/diptych.limits.toml")
    assert limits["bandwidth_mhz"] == (1.4, 2.8)
    assert limits["phase_margin_deg"] == (50, math.inf)
    assert limits["lock_time_us"] == (-math.inf, 10)


@pytest.mark.parametrize("text", ["", "[[spec]\n", '[[spec]]\nfigure = "model.bandwidth_mhz"\nmin = 1\n'])
def test_model_limits_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ModelError):
        cold_starts.model_limits(path)
    with pytest.raises(ModelError):
        cold_starts.model_limits(tmp_path / "missing.toml")
