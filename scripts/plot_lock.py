#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import modellib  # noqa: E402
from benchlib import ring_edges  # noqa: E402

F_REF = 50e6


def run_label(folder):
    """Division ratio and corner of a loop run: the word_n that the bench printed in command.log,
    and the corner named on the first line of the header that signoff wrote."""
    folder = Path(folder)
    try:
        printed = (folder / "command.log").read_text()
        header = (folder / "header.spice").read_text()
    except OSError as error:
        raise modellib.ModelError(f"{folder}: {error}") from None
    word = modellib.parse_figures(printed, ["word_n"])["word_n"]
    modellib.frequency_word(word)
    match = re.match(r"\*\s*([a-z]+)\s*$", header.splitlines()[0] if header else "")
    if not match:
        raise modellib.ModelError(f"{folder / 'header.spice'}: no corner on its first line")
    return word, match.group(1)


def main(folder, image, source):
    folder = Path(folder)
    word, corner = run_label(folder)
    target = F_REF * word
    waves = measure.read_wrdata(folder / "loop.txt", ["ref", "div", "cp", "vctrl"])
    t, vctrl = waves["vctrl"]
    t_div, v_div = waves["div"]
    divider = measure.crossings(t_div, v_div, (v_div.min() + v_div.max()) / 2, "rise")
    edges = ring_edges(divider, folder / "logic.txt")
    window = 16 / F_REF
    _, error = measure.frequency_error_ppm(edges, target, edges[0], edges[-1], window)
    starts = edges[0] + np.arange(error.size) * window / 16 + window / 2

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(t * 1e6, waves["cp"][1], lw=0.4, color="0.7", label="cp")
    top.plot(t * 1e6, vctrl, lw=1.0, label="vctrl")
    top.set_ylabel("V")
    top.legend(loc="upper right")
    bottom.plot(starts * 1e6, error, lw=1.0)
    bottom.axhspan(-100, 100, color="tab:green", alpha=0.15, label="100 ppm")
    bottom.set_ylim(-3000, 3000)
    bottom.set_ylabel("frequency error, ppm\n(16 reference cycles)")
    bottom.set_xlabel("time, us")
    bottom.legend(loc="upper right")
    figure.suptitle(f"lock at {target / 1e6:.3f} MHz, N = {word:g}, {corner} ({source})", fontsize=10)
    figure.tight_layout()
    figure.savefig(image, dpi=90)


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "loop bench, schematic")
    except (modellib.ModelError, measure.MeasureError, OSError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        sys.exit(1)
