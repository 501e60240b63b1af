#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from benchlib import ring_edges  # noqa: E402

F_TARGET = 50e6 * (19 + 20480 / 65536)


def main(folder, image, source):
    folder = Path(folder)
    waves = measure.read_wrdata(folder / "loop.txt", ["ref", "div", "cp", "vctrl"])
    t, vctrl = waves["vctrl"]
    t_div, v_div = waves["div"]
    divider = measure.crossings(t_div, v_div, (v_div.min() + v_div.max()) / 2, "rise")
    edges = ring_edges(divider, folder / "logic.txt")
    window = 16 / 50e6
    _, error = measure.frequency_error_ppm(edges, F_TARGET, edges[0], edges[-1], window)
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
    figure.suptitle(f"lock at 965.625 MHz, tt ({source})", fontsize=10)
    figure.tight_layout()
    figure.savefig(image, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "loop bench, schematic")
