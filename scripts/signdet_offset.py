"""Input-referred offset of the sign detector under the kit's mismatch models, one seed a sample."""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
LIBRARY = PDK / "libs.tech/combined/sky130.lib.spice"
KIT_CELLS = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# process, resistor and capacitor corner, temperature and supply, as in signoff/diptych.limits.toml
CONDITIONS = {
    "tt": ("tt", "typ", "typ", 27, 1.8),
    "ss": ("ss", "high", "high", 125, 1.71),
    "ff": ("ff", "low", "low", -40, 1.89),
    "slow-cold": ("ss", "high", "high", -40, 1.71),
    "fast-hot": ("ff", "low", "low", 125, 1.71),
}
# bisection bracket on the sampled difference, and its steps
BRACKET_MV = 64.0
STEPS = 12
# a step this close to the threshold may end its window undecided
UNDECIDED_V = 0.25e-3
# the bias node may move between runs of one sample by no more than this
REPEAT_V = 1e-7


class BenchError(RuntimeError):
    pass


def section(name, library=LIBRARY):
    """Model cards of a library section, with whole paths and called sections written out."""
    text = library.read_text()
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise BenchError(f"{library} has no section {name}")
    lines = []
    for line in found[1].split("\n"):
        words = line.split()
        if line.startswith(".lib "):
            lines += section(words[2], library.parent / words[1])
        elif line.startswith(".include "):
            lines.append(f".include {library.parent / words[1]}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def header(condition, seed, library=LIBRARY):
    """Mismatch models of one sample at a condition, with the passive corner swapped in as signoff does.

    Seed 0 gives the models without mismatch.
    """
    process, res, cap, temp, vdd = CONDITIONS[condition]
    name = f"{process}_mm" if seed else process
    text = "\n".join(section(name, library))
    if res != "typ":
        if "res_nom" not in text:
            raise BenchError(f"section {name} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return f"{text}\n.option seed={seed or 1}\n.temp {temp}\n.param vdd={vdd}\n"


def kit_cells(names, library=KIT_CELLS):
    text = library.read_text()
    cells = []
    for name in sorted(names):
        found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M | re.I)
        if not found:
            raise BenchError(f"{library} has no cell {name}")
        cells.append(found[0])
    return "\n".join(cells) + "\n"


def deck(condition, seed, schematic, trim):
    body = schematic.read_text()
    names = set(re.findall(r"sky130_fd_sc_hd__\w+", body)) | {"sky130_fd_sc_hd__buf_2"}
    word = trim % 64
    vdd = CONDITIONS[condition][4]
    bits = "\n".join(f"vo{k} o{k} 0 {vdd * ((word >> k) & 1)}" for k in range(6))
    return f"""signdet offset, {condition}, sample {seed}
{header(condition, seed)}
{kit_cells(names)}
{body}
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


def statistics(offsets):
    offsets = np.asarray(offsets, float)
    if offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise BenchError(f"need two or more finite offsets, not {offsets}")
    worst = offsets[np.argmax(np.abs(offsets))]
    return {"offset_mean_mv": offsets.mean(), "offset_sigma_mv": offsets.std(ddof=1), "offset_worst_mv": worst}


def run(condition, seed, work, schematic, trim):
    folder = Path(work) / f"{condition}_seed_{seed}_trim_{trim}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       "set ngbehavior=hsa\n")
    path = folder / "offset.spice"
    path.write_text(deck(condition, seed, schematic, trim))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    (folder / "offset.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"ngspice exit {done.returncode} at {condition}, sample {seed}; see {folder / 'offset.log'}")
    found, undecided, runts = threshold(done.stdout, CONDITIONS[condition][4])
    print(f"undecided_steps_seed_{seed}_trim_{trim} = {undecided}\nrunt_steps_seed_{seed}_trim_{trim} = {runts}")
    return found


def codes(text):
    found = [int(word) for word in text.split(",")]
    if any(not -32 <= code <= 31 for code in found):
        raise argparse.ArgumentTypeError(f"trim codes run from -32 to 31, not {text}")
    return found


def seeds(text):
    first, _, last = text.partition("-")
    return list(range(int(first), int(last or first) + 1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=CONDITIONS, default="tt")
    parser.add_argument("--seeds", type=seeds, default=seeds("1-8"), help="first-last; 0 is the sample without mismatch")
    parser.add_argument("--trims", type=codes, default=[0], help="offset trim codes, with commas between them")
    parser.add_argument("--schematic", type=Path, default=ROOT / "spice/signdet.spice")
    parser.add_argument("--work", type=Path)
    args = parser.parse_args(argv)
    work = args.work or Path(tempfile.mkdtemp(prefix="signdet_offset_"))
    untrimmed = []
    for seed in args.seeds:
        offsets = {}
        for trim in args.trims:
            offsets[trim] = 1e3 * run(args.corner, seed, work, args.schematic, trim)
            print(f"offset_seed_{seed}_trim_{trim}_mv = {offsets[trim]:.4f}", flush=True)
        if len(args.trims) > 1:
            for name, value in trim_figures(offsets).items():
                print(f"{name.replace('trim_', f'trim_seed_{seed}_', 1)} = {value:.4f}")
        if 0 in offsets:
            untrimmed.append(offsets[0])
    if len(untrimmed) > 1:
        for name, value in statistics(untrimmed).items():
            print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
