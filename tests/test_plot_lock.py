import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plot_lock  # noqa: E402
from modellib import ModelError  # noqa: E402


def run_folder(tmp_path, printed, header):
    (tmp_path / "command.log").write_text(printed)
    (tmp_path / "header.spice").write_text(header)
    return tmp_path


def test_run_label_reads_word_and_corner(tmp_path):
    folder = run_folder(tmp_path, "lock_ppm = 35.1\nword_n = 11.0625\nband = 22\n", "* ss\n.temp 125\n")
    assert plot_lock.run_label(folder) == (11.0625, "ss")
    folder = run_folder(tmp_path, "word_n = 21.999\n", "* ff\n")
    assert plot_lock.run_label(folder) == (21.999, "ff")


@pytest.mark.parametrize("printed, header", [
    ("band = 5\n", "* tt\n"),
    ("word_n = abc\n", "* tt\n"),
    ("word_n = 25\n", "* tt\n"),
    ("word_n = 19.3125\n", ".temp 27\n* tt\n"),
    ("word_n = 19.3125\n", ""),
])
def test_run_label_missing_or_garbled_fails(tmp_path, printed, header):
    with pytest.raises(ModelError):
        plot_lock.run_label(run_folder(tmp_path, printed, header))


def test_run_label_without_files_fails(tmp_path):
    with pytest.raises(ModelError):
        plot_lock.run_label(tmp_path)
