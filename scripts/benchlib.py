import hashlib
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import modellib  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COSIM_VVP = modellib.VVP
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

F_REF = 50e6
CLOCK_LOAD = "200f"
INPUT_LOAD = "60f"
# loop capacitors of spice/filter.spice with the loads on cp and vctrl
C1, C2, C3 = 1.35e-12, 72.6e-12, 0.50e-12
VCTRL_POINTS = [0.60, 0.75, 0.90, 1.05, 1.20]


class BenchError(RuntimeError):
    pass


class Word:
    def __init__(self, n):
        n = float(n)
        self.n_int = int(np.floor(n))
        self.frac = int(round((n - self.n_int) * 65536))
        if self.frac == 65536:
            self.n_int, self.frac = self.n_int + 1, 0
        if not 11 <= self.n_int + self.frac / 65536 <= 22:
            raise BenchError(f"word {n} outside 11.0 to 22.0")
        self.value = self.n_int * 65536 + self.frac
        self.n = self.n_int + self.frac / 65536
        self.f_target = F_REF * self.n
        self.period = 1 / self.f_target


def seconds(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def signoff_environment():
    """Kit header, netlist and supply of the corner that signoff runs."""
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])


def defined_subcircuits(netlist):
    """Names of the subcircuits that a netlist file defines."""
    return {match.group(1) for match in modellib.SUBCKT.finditer(Path(netlist).read_text(errors="replace"))}


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def cpu_seconds():
    """CPU time of this script and of the simulations it has waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def deck_digest(lines):
    """Digest of a deck's lines with each included file's text, less its comment lines, in place of
    its path."""
    digest = hashlib.sha256()
    for line in lines:
        if line.lower().startswith(".include"):
            path = Path(line.split(None, 1)[1])
            try:
                text = path.read_text()
            except OSError as error:
                raise BenchError(f"{path}: {error}") from None
            digest.update("\n".join(row for row in text.splitlines() if not row.startswith("*")).encode())
        else:
            digest.update(line.encode())
        digest.update(b"\n")
    return digest.hexdigest()[:24]


class Bench:
    def __init__(self, work, word):
        self.work = Path(work)
        self.work.mkdir(parents=True, exist_ok=True)
        self.header, self.netlist, self.vdd = signoff_environment()
        self.word = word
        self.static = {}
        self.ring_frequencies = {}

    def prologue(self, title):
        self.static = {}
        return [
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {KIT_CELLS}",
            f".include {ROOT}/spice/divider.spice",
            f".include {ROOT}/spice/pll_core.spice",
            f".include {ROOT}/benches/logic_ports.spice",
            "vdd vdd 0 {vdd}",
            "vss vss 0 0",
            "xtiehigh vdd vss tiehigh logic_high",
            "xtielow vdd vss tielow logic_low",
        ]

    def ties(self, names, value):
        for name, level in zip(names, bits(value, len(names))):
            self.static[name] = "tiehigh" if level else "tielow"
        return []

    def ring_ties(self, band):
        return self.ties(["band4", "band3", "band2", "band1", "band0"], band)

    def tied(self, line):
        if not line.startswith("x") or line.startswith(("xtiehigh", "xtielow")):
            return line
        words = line.split()
        return " ".join(words[:1] + [self.static.get(word, word) for word in words[1:-1]] + words[-1:])

    def run(self, name, lines, vectors, tstop, step=10e-12, maxstep=20e-12):
        data = self.work / f"{name}.txt"
        if data.exists():
            data.unlink()
        deck = self.work / f"{name}.spice"
        control = [
            ".option method=trap klu",
            ".control",
            "set num_threads=1",
            "set numdgt=15",
            f"tran {step:.4g} {tstop:.6g} 0 {maxstep:.4g}",
            f"wrdata {data} " + " ".join(vectors),
            ".endc",
            ".end",
        ]
        lines = [self.tied(line) for line in lines]
        deck.write_text("\n".join(lines + control) + "\n")
        log = self.work / f"{name}.log"
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.work, stdout=out,
                                    stderr=subprocess.STDOUT)
        if result.returncode != 0 or not data.exists():
            raise BenchError(f"ngspice failed on {deck}, see {log}")
        names = [v.replace("v(", "").replace("i(", "i_").rstrip(")") for v in vectors]
        waves = measure.read_wrdata(data, names)
        t_end = waves[names[0]][0][-1]
        if t_end < 0.999 * tstop:
            raise BenchError(f"{name}: stopped at {t_end:.4g} s of {tstop:.4g} s")
        return waves

    def oscillator(self, band):
        self.ties(["pd", "sel1", "sel0"], 0b101)
        self.ring_ties(band)
        return [
            "xbias vdd vss pd sel1 sel0 iref_cp iref_dac iref_ring iref_sd vpre bias",
            "xring vdd vss vctrl band4 band3 band2 band1 band0 iref_ring ringout ring_pbias ring",
            "xbuffer vdd vss ringout ck buffer",
            "cw_ringout ringout vss 5f",
            f"cload ck vss {CLOCK_LOAD}",
        ]

    def ring_frequency(self, band, vctrl, settled=False):
        """Ring frequency through the buffer; 12 periods to start, 12 to measure, at the word's period,
        or settled, from modellib.CURVE_START after the operating point. A band and vctrl already
        run are not run again."""
        key = (int(band), round(float(vctrl), 6), bool(settled))
        if key not in self.ring_frequencies:
            self.ring_frequencies[key] = self.run_ring(band, vctrl, settled)
        return self.ring_frequencies[key]

    def run_ring(self, band, vctrl, settled=False):
        """One ring read, shared through modellib.shared by the benches of a run whose decks
        for it are the same, included files and all (deck_digest)."""
        lines = self.prologue(f"ring at band {band}, vctrl {vctrl}") + self.oscillator(band)
        lines += [
            f"cinputs ck vss {INPUT_LOAD}",
            f"vctrl vctrl 0 {vctrl}",
            ".ic v(xring.n1)=0",
        ]
        settle = 12 * 2 * self.word.period + (modellib.CURVE_START if settled else 0.0)
        tstop = settle + 12 * 2 * self.word.period
        name = f"ring_b{band}_v{int(round(vctrl * 1000))}{'_settled' if settled else ''}"

        def compute():
            waves = self.run(name, lines, ["v(ck)"], tstop)
            edges = measure.crossings(*waves["ck"], self.vdd / 2, "rise")
            edges = edges[edges > settle]
            if edges.size < 5:
                raise BenchError(f"ring at band {band}, vctrl {vctrl}: {edges.size} edges after the start")
            return (edges.size - 1) / (edges[-1] - edges[0]), {"made_in": str(self.work)}

        # the key holds the measuring code too, so that a tree's stored reads follow its changes
        key = deck_digest([self.tied(line) for line in lines] + [f"tran {tstop!r}", f"vdd {self.vdd!r}",
                                                                  f".include {__file__}", f".include {measure.__file__}"])
        frequency, _ = modellib.shared(modellib.FIT_CACHE / f"ring_{key}.pickle", compute)
        return frequency

    def choose_band(self):
        """Band that the search keeps for the word, on the ring at the middle tap, with the bands
        beside its decision read settled (modellib.settled_search)."""
        tap = self.vdd * modellib.SEARCH_TAP
        band, _ = modellib.settled_search(lambda b: self.ring_frequency(b, tap),
                                          lambda near: [self.ring_frequency(b, tap, settled=True) for b in near],
                                          self.word.value)
        return band

    def fit_ring(self, band):
        freqs = [self.ring_frequency(band, v) for v in VCTRL_POINTS]
        if np.any(np.diff(freqs) <= 0):
            raise BenchError(f"band {band}: frequency not rising with vctrl: {freqs}")
        target = self.word.f_target
        if not freqs[0] < target < freqs[-1]:
            raise BenchError(f"band {band}: {target / 1e6:.3f} MHz outside {freqs[0] / 1e6:.1f} to "
                             f"{freqs[-1] / 1e6:.1f} MHz")
        vlock = float(np.interp(target, freqs, VCTRL_POINTS))
        k = int(np.clip(np.searchsorted(VCTRL_POINTS, vlock), 1, len(VCTRL_POINTS) - 1))
        kvco = (freqs[k] - freqs[k - 1]) / (VCTRL_POINTS[k] - VCTRL_POINTS[k - 1])
        return freqs, vlock, kvco

    def presets(self):
        """Band and pump code that the logic leaves in the model's cold start at this corner
        (modellib.started_choice), with vctrl and K_VCO at that band on the transistor ring, and the
        band and code of the settled-read rule (modellib.counted_choice) beside them."""
        band, code = modellib.started_choice(modellib.Corner.from_environment(self.work / "model"), self.word.value)
        search = self.choose_band()
        f_low, f_high = (self.ring_frequency(search, self.vdd * tap / 36) for tap in (12, 22))
        self.rule = modellib.counted_choice(search, f_low, f_high, self.word.value)
        freqs, vlock, kvco = self.fit_ring(band)
        return band, freqs, vlock, kvco, code

    def controls(self, icp, trim=0):
        """Closed-loop static controls: vpre buffer off, preset 0.85 V, hold low, fcount idle."""
        self.ties(["icp3", "icp2", "icp1", "icp0"], icp)
        self.ties(["g5", "g4", "g3", "g2", "g1", "g0"], trim & 0x3F)
        self.ties(["pd", "sel1", "sel0", "hold", "en"], 0b10100)
        return []


def preset_plusargs(word, band, icp, trim, cancel, reset_ns, external=False):
    """pll_ctrl held at the bench's presets, configured before the run's first time step."""
    plusargs = ["+external"] if external else ["+early"]
    return plusargs + [f"+word={word.value}", f"+band={band}", f"+icp={icp}", f"+trim={trim}", f"+cancel={cancel}",
                       "+calibrate=0", "+closed", f"+reset_ns={reset_ns:.3f}"]


def cosim_lines(bench, plusargs, inputs, direct, ported):
    """pll_ctrl through model/pll_cosim.sv, with the inputs not named in inputs held low.

    direct outputs drive the node of their own name through a bridge, ported ones through a
    bridge and the logic_out buffer.
    """
    unknown = set(inputs) - set(modellib.COSIM_INPUTS)
    unknown |= set(direct) - set(modellib.COSIM_OUTPUTS)
    unknown |= set(ported) - set(modellib.COSIM_OUTPUTS)
    if unknown:
        raise BenchError(f"not a port of the co-simulation wrapper: {sorted(unknown)}")
    args = ", ".join(f'"{a}"' for a in [str(COSIM_VVP)] + list(plusargs))
    ins = " ".join(inputs.get(name, "zero_d") for name in modellib.COSIM_INPUTS)
    outs = " ".join(f"{name}_q" for name in modellib.COSIM_OUTPUTS)
    bridged = list(direct) + list(ported)
    lines = [
        ".model zero_model d_pulldown",
        "azero zero_d zero_model",
        f".model to_analog dac_bridge(out_low=0 out_high={bench.vdd} t_rise=50e-12 t_fall=50e-12)",
        f".model logic_model d_cosim simulation=\"ivlng\" sim_args=[{args}] delay=1e-12",
        f"alogic [{ins}] [{outs}] logic_model",
        "aanalog [" + " ".join(f"{o}_q" for o in bridged) + "] ["
        + " ".join(list(direct) + [f"{o}_l" for o in ported]) + "] to_analog",
    ]
    return lines + [f"xport_{o} vdd vss {o}_l {o} logic_out" for o in ported]


def flop_low(flop, vdd):
    """A kit flop's storage nodes for q low, so that the operating point cannot hold the opposite state."""
    if flop.rsplit(".", 1)[-1].startswith("xf"):
        return [f"v({flop}.a_1283_21#)={vdd}", f"v({flop}.a_1847_47#)=0"]
    return [f"v({flop}.a_1059_315#)={vdd}", f"v({flop}.a_891_413#)=0", f"v({flop}.a_466_413#)={vdd}",
            f"v({flop}.a_634_159#)=0"]


def last_before(log, times):
    index = np.searchsorted(log[:, 0], times) - 1
    if np.any(index < 0):
        raise BenchError("a comparison precedes the first modulator step")
    return log[index]


def ring_edges(div_edges, log_path):
    """Ring-period edges rebuilt from the feedback edges and each division's modulus in the modulator log."""
    counts = last_before(modellib.modulator_log(log_path), div_edges[:-1])[:, 1]
    return measure.divided_edges(div_edges, counts)


def slowtune_ratio(path=ROOT / "spice/slowtune.spice"):
    """Set point of the slow tuning path as a fraction of vdd, from its divider's resistor lengths."""
    lengths = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in ("xrtop", "xrbot"):
            lengths[fields[0]] = float(next(f for f in fields if f.startswith("l="))[2:])
    if set(lengths) != {"xrtop", "xrbot"}:
        raise BenchError(f"{path}: set-point resistors xrtop and xrbot not found")
    return lengths["xrbot"] / (lengths["xrtop"] + lengths["xrbot"])


def period_near(edges, times):
    periods = np.diff(edges)
    index = np.clip(np.searchsorted(edges, times), 1, periods.size) - 1
    return periods[index]


def corner():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def main_guard(main):
    try:
        main()
    except (RuntimeError, measure.MeasureError, KeyError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
