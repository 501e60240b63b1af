"""Input-referred offset of the sign detector under the kit's mismatch models, one seed a sample."""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchlib import KIT_CELLS, BenchError, defined_subcircuits  # noqa: E402

# bisection bracket on the sampled difference, and its steps
BRACKET_MV = 64.0
STEPS = 12
# a step this close to the threshold may end its window undecided
UNDECIDED_V = 0.25e-3
# the bias node may move between runs of one sample by no more than this
REPEAT_V = 1e-7


def deck(header, netlist, vdd, trim):
    """The sample's header and netlist, an ideal step between sa and sb, and a bisection on it."""
    if "signdet" not in defined_subcircuits(netlist):
        raise BenchError(f"{netlist} has no signdet")
    word = trim % 64
    bits = "\n".join(f"vo{k} o{k} 0 {vdd * ((word >> k) & 1)}" for k in range(6))
    return f"""signdet offset, trim {trim}
.include {header}
.include {netlist}
.include {KIT_CELLS}
.option method=trap
vdd vdd 0 {{vdd}}
vss vss 0 0
* ideal input with a step of v(amp) between the two samples, set by alter so that the sample is not parsed again
vamp amp 0 0
vunit unit 0 pwl(0 0 14n 0 14.1n 1)
bin in 0 v = 0.85 + v(amp)*v(unit)
vsa sasrc 0 pulse(0 {{vdd}} 10n 100p 100p 2n 40n)
vsb sbsrc 0 pulse(0 {{vdd}} 17n 100p 100p 2n 40n)
xbsa sasrc vss vss vdd vdd sa sky130_fd_sc_hd__buf_2
xbsb sbsrc vss vss vdd vdd sb sky130_fd_sc_hd__buf_2
{bits}
xdut vdd vss in sa sb sign o5 o4 o3 o2 o1 o0 signdet
xload sign vss vss vdd vdd signl sky130_fd_sc_hd__buf_2
cw_sign sign vss 5f
.control
set num_threads=1
set lo = {-BRACKET_MV / 1e3}
set hi = {BRACKET_MV / 1e3}
set k = 1
while $k le {STEPS}
  let mid = ($lo + $hi)/2
  set m = $&mid
  alter vamp dc = $m
  tran 10p 21n
  meas tran rest find v(xdut.pbias) at=9n
  meas tran la_max max v(xdut.la) from=17n to=21n
  meas tran lb_max max v(xdut.lb) from=17n to=21n
  meas tran level find v(sign) at=21n
  echo "step $m rest $&rest la $&la_max lb $&lb_max sign $&level"
  if level gt {vdd / 2}
    set hi = $m
  else
    set lo = $m
  end
  let kn = $k + 1
  set k = $&kn
end
.endc
.end
"""


STEP_LINE = re.compile(r"^step (\S+) rest (\S+) la (\S+) lb (\S+) sign (\S+)$", re.M)


def threshold(log, vdd):
    """Sampled difference at which the decision turns high, from the bisection's log, in volts.

    Returns the threshold and the counts of steps left undecided and of steps whose latch output
    crossed vdd/2 without setting sign before the clear. Every step must have decided once (one
    latch output high, sign on its side), but for steps within UNDECIDED_V of the threshold, and
    the bias node must repeat, so that the sample kept its mismatch.
    """
    steps = [tuple(map(float, found)) for found in STEP_LINE.findall(log)]
    if len(steps) != STEPS:
        raise BenchError(f"{len(steps)} bisection steps in the log, not {STEPS}")
    rests = np.array([step[1] for step in steps])
    if np.ptp(rests) > REPEAT_V:
        raise BenchError(f"the bias node moved {np.ptp(rests) * 1e6:.3f} uV between runs")
    high, low, undecided, runts = [], [], [], []
    for amp, _, la, lb, sign in steps:
        if (la > vdd / 2) == (lb > vdd / 2):
            undecided.append((amp, la, lb))
            continue
        if (la > vdd / 2) != (sign > vdd / 2):
            runts.append((amp, la, lb, sign))
            continue
        (high if sign > vdd / 2 else low).append(amp)
    if not high or not low:
        raise BenchError(f"the search ended on an edge of its {BRACKET_MV:g} mV bracket")
    if max(low) >= min(high):
        raise BenchError(f"decisions out of order: high at {min(high) * 1e3:.4f} mV, low at {max(low) * 1e3:.4f} mV")
    found = (max(low) + min(high)) / 2
    for amp, la, lb in undecided:
        if abs(amp - found) > UNDECIDED_V:
            raise BenchError(f"no single decision at {amp * 1e3:.4f} mV, {abs(amp - found) * 1e3:.3f} mV from the"
                             f" threshold: la {la:.3f} V, lb {lb:.3f} V")
    for amp, la, lb, sign in runts:
        if abs(amp - found) > UNDECIDED_V:
            raise BenchError(f"sign {sign:.3f} V against the latch at {amp * 1e3:.4f} mV: la {la:.3f} V, lb {lb:.3f} V")
    return found, len(undecided), len(runts)


def trim_figures(offsets):
    """Step and reach of the offset trim from the offsets at codes 0, 31 and -32."""
    if not {0, 31, -32} <= offsets.keys():
        raise BenchError(f"the trim figures need codes 0, 31 and -32, not {sorted(offsets)}")
    return {"trim_step_mv": (offsets[-32] - offsets[31]) / 63, "trim_reach_up_mv": offsets[0] - offsets[31],
            "trim_reach_down_mv": offsets[-32] - offsets[0]}


def run(work, header, netlist, vdd, trim):
    folder = Path(work) / f"trim_{trim}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "offset.spice"
    path.write_text(deck(header, netlist, vdd, trim))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    (folder / "offset.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"ngspice exit {done.returncode} at trim {trim}; see {folder / 'offset.log'}")
    found, undecided, runts = threshold(done.stdout, vdd)
    print(f"undecided_steps_trim_{trim} = {undecided}\nrunt_steps_trim_{trim} = {runts}")
    return found


def codes(text):
    found = [int(word) for word in text.split(",")]
    if any(not -32 <= code <= 31 for code in found):
        raise argparse.ArgumentTypeError(f"trim codes run from -32 to 31, not {text}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trims", type=codes, default=[0], help="offset trim codes, with commas between them")
    parser.add_argument("--work", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; the bench runs under signoff sim") from None
    work = args.work or Path(tempfile.mkdtemp(prefix="signdet_offset_"))
    offsets = {}
    for trim in args.trims:
        offsets[trim] = 1e3 * run(work, header, netlist, vdd, trim)
        print(f"offset_trim_{trim}_mv".replace("-", "minus") + f" = {offsets[trim]:.4f}", flush=True)
    if 0 in offsets:
        print(f"offset_mv = {offsets[0]:.4f}")
    if len(offsets) > 1:
        for name, value in trim_figures(offsets).items():
            print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
