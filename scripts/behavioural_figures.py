#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

F_REF = 50e6
F_TARGET = F_REF * (19 + 20480 / 65536)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    waves = measure.read_wrdata(folder / "loop.txt", ["vco", "ref", "div", "cp", "vctrl", "dacen"])
    t_stop = waves["vco"][0][-1]
    ck_edges = measure.crossings(*waves["vco"], 0.5, "rise")
    lock_ppm, _ = measure.frequency_error_ppm(ck_edges, F_TARGET, t_stop - 1e-6, t_stop, 16 / F_REF)
    peak, _, _ = measure.swing(*waves["cp"], waves["vctrl"][1], t_stop - 1e-6, t_stop)
    ref_edges = measure.crossings(*waves["ref"], 0.5, "rise")
    div_edges = measure.crossings(*waves["div"], 0.5, "rise")
    period = 1 / F_TARGET
    offset = measure.mean_offset_periods(ref_edges[ref_edges > t_stop - 1e-6],
                                         div_edges[div_edges > t_stop - 1e-6] - 2 * period, period)
    print(f"lock_ppm = {lock_ppm:.6g}")
    print(f"cp_swing_mv = {peak * 1e3:.6g}")
    print(f"ref_from_r3_periods = {offset:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"figures failed: {error}", file=sys.stderr)
        sys.exit(1)
