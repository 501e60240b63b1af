import dataclasses
import fcntl
import hashlib
import json
import math
import os
import pickle
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
OSDI = ROOT / "build/model/vco.osdi"
FIT_CACHE = ROOT / "build/fit_cache"
VVP = ROOT / "build/model/pll_cosim.vvp"

F_REF = 50e6
WORD = 19 * 65536 + 20480
CLOCK_LOAD = ("200f", "60f")
SEARCH_PRESET = "01"
RESET_BAND = 16
BAND_CENTRE = 21
# the search preset, the middle tap of the bias ladder, as a fraction of vdd
SEARCH_TAP = 17 / 36
# the ring's bias settles over about 100 ns from the operating point, most slowly at ff; the
# curve that scales the band table starts after it
CURVE_START = 120e-9
COUNT_PRESETS = ("00", "10")
COUNT_CYCLES = 48
PUMP_RATIO = 103
ICP_TARGET = 200e-6 * 150e6
N_NOMINAL = 19.3125
# the model's cold start from rest, shared by the benches of a run (shared_start)
COLD_US = 24.0
LOCK_WINDOW = (0.60, 1.10)
SLOW_HELD_RATIO = 0.4738
SLOW_STEP = 0.1
SLOW_SWING = 0.45
SLOW_TANH = 0.07
SUPPLY_STEP = 0.05
TEMPERATURES = (-40.0, 125.0)

PFD_PORTS = ("vdd", "vss", "ref", "div", "dnoff", "up", "upb", "dn", "dnb")
RING_PORTS = ("vdd", "vss", "vctrl", "band4", "band3", "band2", "band1", "band0", "iref", "out", "pbias")

# d_cosim output vector of model/pll_cosim.sv, first name is the most significant bit
COSIM_OUTPUTS = (["div", "dnoff", "dacen", "sa", "sb", "dck", "divraw"]
                 + [f"t{k}" for k in range(6, -1, -1)] + [f"b{k}" for k in range(2, -1, -1)]
                 + [f"p{k}" for k in range(4, -1, -1)] + ["frozen"] + [f"band{k}" for k in range(4, -1, -1)]
                 + [f"icp{k}" for k in range(3, -1, -1)] + [f"g{k}" for k in range(5, -1, -1)]
                 + ["hold", "pd", "sel1", "sel0", "fcount_en", "lock"]
                 + [f"o{k}" for k in range(5, -1, -1)] + ["release"])
COSIM_INPUTS = ["ck", "ref", "dck", "sign", "dacen"] + [f"count{k}" for k in range(4, -1, -1)]

# divider, retimer and counter switch with the ck edge in the model, see model_lines
ZERO_DELAYS = ["+divider_delay=0", "+fcount_delay=0"] + [f"+{name}=0" for name in (
    "sa_delay", "sb_delay", "div_delay", "dnoff_rise", "dnoff_fall", "dacen_rise", "dacen_fall")]


class ModelError(RuntimeError):
    pass


class NotSettled(ModelError):
    pass


def frequency_word(n):
    """Register word of a division ratio, N_int in [20:16] and frac in [15:0]."""
    n = float(n)
    if not 11.0 <= n <= 22.0:
        raise ModelError(f"division ratio {n} outside 11.0 to 22.0")
    return int(round(n * 65536))


def word_ratio(word):
    word = int(word)
    if not 11 * 65536 <= word <= 22 * 65536:
        raise ModelError(f"word {word} outside 11.0 to 22.0")
    return word / 65536


def pump_current(code):
    if not 0 <= int(code) <= 15:
        raise ModelError(f"pump code {code} outside 0 to 15")
    return (100 + 12.5 * int(code)) * 1e-6


def pump_code(kvco, n):
    """Pump code whose nominal current times kvco (Hz/V) over n is nearest 200 uA * 150 MHz/V / 19.3125.

    The logic's K_VCO count sets the code the same way, so the loop gain, not I_CP * K_VCO, stays
    at its nominal value over the tuning range.
    """
    kvco, n = float(kvco), float(n)
    if not math.isfinite(kvco) or kvco <= 0:
        raise ModelError(f"K_VCO {kvco} is not a positive gain")
    if not 11.0 <= n <= 22.0:
        raise ModelError(f"division ratio {n} outside 11.0 to 22.0")
    target = ICP_TARGET * n / N_NOMINAL
    return min(range(16), key=lambda code: abs(pump_current(code) * kvco - target))


# simulation

@dataclass
class Corner:
    name: str
    vdd: float
    header: str
    netlist: str
    work: Path
    runs: dict = field(default_factory=dict)

    @classmethod
    def from_environment(cls, work=None):
        try:
            header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError) as error:
            raise ModelError(f"signoff environment incomplete: {error}") from None
        work = Path(work or os.environ.get("SIGNOFF_DIR", "build/model_bench"))
        work.mkdir(parents=True, exist_ok=True)
        return cls(os.environ.get("SIGNOFF_CORNER", "tt"), vdd, header, netlist, work)

    def ports(self, name):
        """Ports of a block's subcircuit in the corner's netlist, following its includes."""
        seen, queue = set(), [Path(self.netlist)]
        while queue:
            path = queue.pop(0)
            if path in seen:
                continue
            seen.add(path)
            try:
                text = path.read_text()
            except OSError as error:
                raise ModelError(f"{path}: {error}") from None
            try:
                return subckt_ports(text, name)
            except ModelError:
                queue += [path.parent / found for found in re.findall(r"^\.include\s+\"?([^\s\"]+)", text, re.M | re.I)]
        raise ModelError(f"no .subckt {name} in {self.netlist} or its includes")

    def prologue(self, title):
        return [title, f".include {self.header}", f".include {self.netlist}", f".include {KIT_CELLS}",
                "vdd vdd 0 {vdd}", "vss vss 0 0"]


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(text, names):
    """Last value printed as 'name = number' for each name; a missing or non-numeric one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in found:
            raise ModelError(f"{name} was not printed")
        try:
            value = float(found[name])
        except ValueError:
            raise ModelError(f"{name} = {found[name]!r} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{name} = {value}")
        figures[name] = value
    return figures


def run_deck(corner, name, lines, control, figures=(), timeout=1200, osdi=False):
    """Write and run one ngspice deck in the corner's folder; returns the printed figures and the log."""
    deck = corner.work / f"{name}.spice"
    head = [".control", "set num_threads=1", "set numdgt=15"]
    if osdi:
        if not OSDI.exists():
            raise ModelError(f"{OSDI} is missing: run make build")
        head.insert(1, f"pre_osdi {OSDI}")
    deck.write_text("\n".join(lines + head + control + [".endc", ".end"]) + "\n")
    log = corner.work / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=corner.work, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{deck}: ngspice ran past {timeout} s") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0 or re.search(r"^\s*Error\b|simulation\(s\) aborted|Timestep too small",
                                           text, re.M | re.I):
        raise ModelError(f"ngspice failed on {deck}, see {log}")
    values = parse_figures(text, figures)
    corner.runs[name] = log
    return values, text


SUBCKT = re.compile(r"^\.subckt\s+(\S+)((?:[^\n]*)(?:\n\+[^\n]*)*)", re.M | re.I)


def subckt_ports(text, name):
    """Ports of subcircuit name in a netlist's text, continuation lines included."""
    for match in SUBCKT.finditer(text):
        if match.group(1).lower() == name.lower():
            ports = match.group(2).replace("\n+", " ").split()
            if not ports or any("=" in port for port in ports):
                raise ModelError(f".subckt {name}: no port list, or parameters on its header")
            return [port.lower() for port in ports]
    raise ModelError(f"no .subckt {name} in the netlist")


def subckt_blocks(text):
    """Each .subckt block's text by its lower-case name, repeated definitions joined."""
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.M | re.S | re.I):
        name = match.group(1).lower()
        blocks[name] = blocks.get(name, "") + match.group(0) + "\n"
    return blocks


def subckt_closure(text, names):
    """Text of the named subcircuits and of every subcircuit of the netlist that they instance,
    without comment lines; the kit's cells, not in the netlist, are left to their own file."""
    blocks = subckt_blocks(text)
    wanted, found = [name.lower() for name in names], []
    missing = [name for name in wanted if name not in blocks]
    if missing:
        raise ModelError(f"no .subckt {' '.join(missing)} in the netlist")
    while wanted:
        name = wanted.pop(0)
        if name in found or name not in blocks:
            continue
        found.append(name)
        body = blocks[name].replace("\n+", " ")
        for line in body.splitlines():
            if line[:1].lower() == "x":
                tokens = [token for token in line.split() if "=" not in token]
                wanted.append(tokens[-1].lower())
    return uncommented("".join(blocks[name] for name in sorted(found)))


def connect(instance, name, ports, base, nodes, hold):
    """Instance line of a subcircuit whose ports are base, or base with hold appended last."""
    if len(nodes) != len(base):
        raise ModelError(f"{instance}: {len(nodes)} nodes for {len(base)} ports")
    if ports == list(base):
        return f"{instance} {' '.join(nodes)} {name}"
    if ports == list(base) + ["hold"]:
        return f"{instance} {' '.join(nodes)} {hold} {name}"
    raise ModelError(f".subckt {name} has ports {' '.join(ports)}, not {' '.join(base)} with or without hold")


def bits(value, width):
    return [(int(value) >> k) & 1 for k in reversed(range(width))]


def static_levels(corner, names, value):
    return [f"v{name} {name} 0 {corner.vdd * level}" for name, level in zip(names, bits(value, len(names)))]


# block measurements

def measure_bias(corner):
    """vpre at each preset and the four reference currents, operating point of the bias."""
    lines = corner.prologue("bias presets") + [
        "vpd pd 0 0", "vsel1 sel1 0 0", "vsel0 sel0 0 0",
        "vcp iref_cp 0 0.5", "vdac iref_dac 0 0.5", "vring iref_ring 0 0.5", "vsd iref_sd 0 0.5",
        "xbias vdd vss pd sel1 sel0 iref_cp iref_dac iref_ring iref_sd vpre bias",
    ]
    control = []
    for sel in ("00", "01", "10"):
        control += [f"alter vsel1 dc = {corner.vdd * int(sel[0])}", f"alter vsel0 dc = {corner.vdd * int(sel[1])}",
                    "op", f"let vpre_{sel} = v(vpre)", f"echo \"vpre_{sel} = $&vpre_{sel}\""]
    for name in ("cp", "dac", "ring"):
        control += [f"let iref_{name} = -i(v{name})", f"echo \"iref_{name} = $&iref_{name}\""]
    names = ["vpre_00", "vpre_01", "vpre_10", "iref_cp", "iref_dac", "iref_ring"]
    values, _ = run_deck(corner, "bias", lines, control, names)
    if not values["vpre_00"] < values["vpre_01"] < values["vpre_10"]:
        raise ModelError(f"vpre presets not rising: {values}")
    if not all(2e-6 < values[f"iref_{name}"] < 50e-6 for name in ("cp", "dac", "ring")):
        raise ModelError(f"bias sinks out of range: {values}")
    return values


def ring_sweep(corner, bias, name, settings, settle=6e-9, periods=10, slow=None, settle_step=0.0, start=30e-9):
    """Frequency of ring and buffer at each (band, vctrl), held in turn in one transient.

    The buffer's input bias takes about 30 ns to settle from the operating point, so one run
    carries every setting and the first gets start on top of its own. A setting whose vctrl
    differs from the one before gets settle_step on top of settle. slow gives the slow path's
    integrator voltage for each setting, released and forced; without it the ring's second input
    is left open, which is the held path's zero current.
    """
    settings = [(int(band), float(vctrl)) for band, vctrl in settings]
    if not settings:
        raise ModelError("no ring settings")
    starts, settles, t = [], [], start
    for k, (band, vctrl) in enumerate(settings):
        if not 0 <= band <= 31:
            raise ModelError(f"band {band} outside 0 to 31")
        starts.append(t)
        settles.append(settle + (settle_step if k and vctrl != settings[k - 1][1] else 0.0))
        t += settles[-1] + periods * 1.3 * (1 + 0.045 * band) / 1.1e9
    stop = t

    def pwl(values):
        points = [f"0 {values[0]:.5f}"]
        for start, before, after in zip(starts[1:], values[:-1], values[1:]):
            points += [f"{start - 50e-12:.5e} {before:.5f}", f"{start:.5e} {after:.5f}"]
        return "pwl(" + " ".join(points) + ")"

    lines = corner.prologue("ring and buffer frequencies") + [
        ".option method=trap",
        f"iring iref_ring 0 {bias['iref_ring']:.6e}",
        "xring vdd vss vctrl band4 band3 band2 band1 band0 iref_ring ringout ring_pbias ring",
        "xbuffer vdd vss ringout ck buffer",
        "cw_ringout ringout vss 5f",
        f"cload ck vss {CLOCK_LOAD[0]}",
        f"cinputs ck vss {CLOCK_LOAD[1]}",
        f"vctrl vctrl 0 {pwl([vctrl for _, vctrl in settings])}",
        ".ic v(xring.n1)=0",
    ]
    if slow is not None:
        if len(slow) != len(settings):
            raise ModelError(f"{len(slow)} slow path settings against {len(settings)} ring settings")
        lines[lines.index("xring vdd vss vctrl band4 band3 band2 band1 band0 iref_ring ringout ring_pbias ring")] = \
            "xring vdd vss vctrl band4 band3 band2 band1 band0 iref_ring ringout itune ring"
        lines += [f".include {ROOT}/spice/slowtune.spice", "vrelease release 0 {vdd}",
                  "xslow vdd vss vctrl release itune slowtune", f"vforce xslow.vint 0 {pwl(list(slow))}"]
    for k, bit in enumerate("43210"):
        lines.append(f"vband{bit} band{bit} 0 " + pwl([corner.vdd * bits(band, 5)[k] for band, _ in settings]))
    data = corner.work / f"{name}.txt"
    control = [f"tran 20p {stop:.5e} 0 20p", f"wrdata {data.name} v(ck)"]

    def compute():
        run_deck(corner, name, lines, control)
        return sweep_frequencies(corner, data, settings, starts, settles, stop, periods), {"made_in": str(corner.work)}

    # a sweep depends on the kit's header, the ring and buffer and the cells they hold, and its own
    # lines: the benches of one run, and a fault that changes none of them, share it
    digest = hashlib.sha256()
    try:
        digest.update(uncommented(Path(corner.header).read_text()).encode())
        digest.update(subckt_closure(Path(corner.netlist).read_text(), ["ring", "buffer"]).encode())
        if slow is not None:
            digest.update((ROOT / "spice/slowtune.spice").read_bytes())
        for path in (Path(__file__), Path(measure.__file__)):
            digest.update(path.read_bytes())
    except OSError as error:
        raise ModelError(f"ring sweep {name}: {error}") from None
    digest.update("\n".join(line for line in lines + control if not line.lower().startswith(".include")).encode())
    digest.update(f"{corner.vdd!r} {os.environ.get('SIGNOFF_TEMP', '')}".encode())
    frequencies, _ = shared(FIT_CACHE / f"sweep_{digest.hexdigest()[:24]}.pickle", compute, log=lambda text: None)
    return frequencies


def sweep_frequencies(corner, data, settings, starts, settles, stop, periods):
    """Each setting's frequency from a ring sweep's record of ck."""
    waves = measure.read_wrdata(data, ["ck"])
    edges = measure.crossings(*waves["ck"], corner.vdd / 2, "rise")
    frequencies = []
    for (band, vctrl), start, wait, end in zip(settings, starts, settles, starts[1:] + [stop]):
        inside = edges[(edges > start + wait) & (edges < end)]
        if inside.size < periods // 2 + 2:
            raise ModelError(f"band {band}, vctrl {vctrl}: {inside.size} edges in its window")
        half = inside.size // 2
        early = (half - 1) / (inside[half - 1] - inside[0])
        late = (inside.size - half - 1) / (inside[-1] - inside[half])
        if abs(late / early - 1) > 2e-3:
            raise ModelError(f"band {band}, vctrl {vctrl}: frequency still moving, {early:.6g} then {late:.6g}")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(frequencies)


def clock_start(edges, t_end, gap=2.0, periods=50):
    """Time from which a clock runs without a gap to t_end: the first rising edge after the last
    period longer than gap times the mean of the last ten, with at least periods edges after it."""
    edges = measure._edges(edges, "edges", 12)
    t_end = measure._scalar(t_end, "t_end")
    if t_end < edges[-1]:
        raise ModelError(f"t_end {t_end:.4g} s comes before the last edge")
    intervals = np.diff(edges)
    final = intervals[-10:].mean()
    if t_end - edges[-1] > gap * final:
        raise ModelError(f"the clock stops {t_end - edges[-1]:.4g} s before the end of the record")
    long = np.flatnonzero(intervals > gap * final)
    first = 0 if long.size == 0 else long[-1] + 1
    if edges.size - first < periods:
        raise ModelError(f"{edges.size - first} edges after the last gap, {periods} needed")
    return float(edges[first]), float(1 / final)


def ring_start(corner, tstops=(1.5e-6, 2.5e-6), ramp=100e-9):
    """Start time of bias, ring and buffer from rest: supply ramped from 0, hold high, the reset band
    and the middle preset through the filter, slow path held.

    Steps of at most 100 ps give the start of 20 ps steps within a few nanoseconds; with 1 ns the
    ring started 0.35 us later. The run is made to the first of tstops, and to the next only
    where the ring has not started with enough edges by then.
    """
    ports = corner.ports("ring")
    lines = [f"ring cold start", f".include {corner.header}", f".include {corner.netlist}", f".include {KIT_CELLS}",
             f".include {ROOT}/spice/slowtune.spice",
             f"vdd vdd 0 pwl(0 0 {ramp:.4e} {corner.vdd})", "vss vss 0 0",
             ".option method=trap",
             "vpd pd 0 0",
             "xbias vdd vss pd vss vdd iref_cp iref_dac iref_ring iref_sd vpre bias",
             "xload_cp iref_cp iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "xload_dac iref_dac iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "xload_sd iref_sd iref_sd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "xfilter vdd vss vdd vpre cp vctrl filter",
             connect("xring", "ring", ports, RING_PORTS,
                     ["vdd", "vss", "vctrl"] + ["vdd" if bit else "vss" for bit in bits(RESET_BAND, 5)]
                     + ["iref_ring", "ringout", "itune"], "vdd"),
             "xslow vdd vss vctrl vss itune slowtune",
             "xbuffer vdd vss ringout ck buffer",
             "cw_ringout ringout vss 5f",
             f"cload ck vss {CLOCK_LOAD[0]}",
             f"cinputs ck vss {CLOCK_LOAD[1]}"]
    data = corner.work / "ring_start.txt"
    for k, tstop in enumerate(tstops):
        run_deck(corner, "ring_start", lines, [f"tran 100p {tstop:.4e} 0 100p uic", f"wrdata {data} v(ck) v(vctrl)"])
        waves = measure.read_wrdata(data, ["ck", "vctrl"])
        try:
            edges = measure.crossings(*waves["ck"], corner.vdd / 2, "rise")
            start, frequency = clock_start(edges, waves["ck"][0][-1])
        except (measure.MeasureError, ModelError) as error:
            if k == len(tstops) - 1:
                raise ModelError(f"the ring did not start in {tstop * 1e6:.3g} us: {error}") from None
            continue
        return {"start": start, "frequency": frequency, "vctrl": float(waves["vctrl"][1][-1]), "tstop": tstop}


def measure_slow_gm(corner, vctrl):
    """Set point and transconductance of the slow path's integrator, loaded by the ring."""
    lines = corner.prologue("slow path integrator") + [
        f".include {ROOT}/spice/slowtune.spice",
        "iring iref_ring 0 10u",
        "xring vdd vss vctrl band4 band3 band2 band1 band0 iref_ring ringout itune ring",
        "vband4 band4 0 0", "vband3 band3 0 0", "vband2 band2 0 0", "vband1 band1 0 0", "vband0 band0 0 0",
        "vrelease release 0 0",
        "xslow vdd vss vctrl release itune slowtune",
        f"vctrl vctrl 0 {vctrl:.5f}",
    ]
    control = ["op", "let slow_vset = v(xslow.vref)", "let slow_held = v(xslow.vint)",
               "echo \"slow_vset = $&slow_vset\"", "echo \"slow_held = $&slow_held\""]
    held, _ = run_deck(corner, "slow_set", lines, control, ["slow_vset", "slow_held"])

    # released, the integrator node held by a source at the set point while vctrl steps around it
    lines[lines.index("vrelease release 0 0")] = f"vrelease release 0 {corner.vdd}"
    lines.append(f"vforce xslow.vint 0 {held['slow_vset']:.6f}")
    control = []
    for sign, name in ((1, "up"), (-1, "down")):
        control += [f"alter vctrl dc = {held['slow_vset'] + sign * 0.005:.6f}", "op",
                    f"let i_{name} = i(vforce)", f"echo \"i_{name} = $&i_{name}\"", "destroy all"]
    values, _ = run_deck(corner, "slow_gm", lines, control, ["i_up", "i_down"])
    gm = abs(values["i_up"] - values["i_down"]) / 0.01
    if not 0.05e-6 < gm < 50e-6:
        raise ModelError(f"slow path gm {gm:.3g} S out of range")
    return {"vset": held["slow_vset"], "held": held["slow_held"], "gm": gm}


def measure_slow(corner, bias, band, vctrl):
    """Slow path at the corner: set point and gm, and the ring's relative gain and range over the
    integrator's voltage, at the band and vctrl given."""
    found = measure_slow_gm(corner, vctrl)
    held = found["held"]
    offsets = [0.0, -SLOW_STEP, SLOW_STEP, -SLOW_SWING, SLOW_SWING]
    frequency = ring_sweep(corner, bias, "slow_range", [(band, vctrl)] * len(offsets), settle=15e-9,
                           slow=[held + offset for offset in offsets])
    relative = frequency / frequency[0] - 1
    found.update({"kslow": float((relative[2] - relative[1]) / (2 * SLOW_STEP)),
                  "slow_low": float(relative[3]), "slow_high": float(relative[4])})
    if not found["kslow"] > 0 or not found["slow_low"] < 0 < found["slow_high"]:
        raise ModelError(f"slow path does not tune the ring: {found}")
    return found


def measure_drift(corner, band, vctrl):
    """Ring and buffer with the bias block and the held slow path, at the band and vctrl given, at the
    corner and at the supply's and temperature's ends; returns the spans in relative terms."""
    lines = corner.prologue("ring drift over supply and temperature") + [
        ".option method=trap",
        f".include {ROOT}/spice/slowtune.spice",
        "vpd pd 0 0", "vsel1 sel1 0 0", "vsel0 sel0 0 {vdd}",
        "xbias vdd vss pd sel1 sel0 iref_cp iref_dac iref_ring iref_sd vpre bias",
        "xload_cp iref_cp iref_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xload_dac iref_dac iref_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xload_sd iref_sd iref_sd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xring vdd vss vctrl band4 band3 band2 band1 band0 iref_ring ringout itune ring",
        "vrelease release 0 0",
        "xslow vdd vss vctrl release itune slowtune",
        "xbuffer vdd vss ringout ck buffer",
        "cw_ringout ringout vss 5f",
        f"cload ck vss {CLOCK_LOAD[0]}",
        f"cinputs ck vss {CLOCK_LOAD[1]}",
        f"vctrl vctrl 0 {vctrl:.5f}",
        f".ic v(xring.n1)=0 v(xslow.vint)={SLOW_HELD_RATIO * corner.vdd:.4f}",
    ] + [f"vband{bit} band{bit} 0 {corner.vdd * level}" for bit, level in zip("43210", bits(band, 5))]
    conditions = {"supply_low": (corner.vdd * (1 - SUPPLY_STEP), None),
                  "supply_high": (corner.vdd * (1 + SUPPLY_STEP), None),
                  "cold": (corner.vdd, TEMPERATURES[0]), "hot": (corner.vdd, TEMPERATURES[1])}
    tstop = 60e-9
    control = []
    for name, (vdd, temp) in conditions.items():
        data = corner.work / f"drift_{name}.txt"
        control += [f"alter vdd dc = {vdd}", f"alter vsel0 dc = {vdd}"]
        control += [f"alter vband{bit} dc = {vdd * level}" for bit, level in zip("43210", bits(band, 5))]
        if temp is not None:
            control.append(f"option temp = {temp}")
        control += [f"tran 10p {tstop:.3e} 0 20p", f"wrdata {data} v(ck)", "destroy all"]
        if temp is not None:
            control.append(f"option temp = {corner_temperature(corner)}")
    run_deck(corner, "ring_drift", lines, control)
    frequency = {}
    for name, (vdd, _) in conditions.items():
        waves = measure.read_wrdata(corner.work / f"drift_{name}.txt", ["ck"])
        edges = measure.crossings(*waves["ck"], vdd / 2, "rise")
        edges = edges[edges > 30e-9]
        if edges.size < 10:
            raise ModelError(f"ring drift at {name}: {edges.size} edges after 30 ns")
        frequency[name] = (edges.size - 1) / (edges[-1] - edges[0])
    middle = (frequency["supply_low"] + frequency["supply_high"]) / 2
    return {"supply": (frequency["supply_high"] - frequency["supply_low"]) / middle,
            "temperature": (frequency["hot"] - frequency["cold"]) / middle, "frequency": frequency}


def corner_temperature(corner):
    """Temperature of the corner's header, in Celsius."""
    match = re.search(r"^\.temp\s+(\S+)", Path(corner.header).read_text(), re.M)
    if not match:
        raise ModelError(f"{corner.header}: no .temp line")
    return float(match.group(1))


def worst_drift(spans):
    """The larger of the supply and temperature spans, with its sign."""
    missing = {"supply", "temperature"} - set(spans)
    if missing:
        raise ModelError(f"no {sorted(missing)} drift")
    values = [measure._scalar(spans[name], name) for name in ("supply", "temperature")]
    return max(values, key=abs)


def measure_pump(corner, bias, code, vout):
    """Static UP and DN currents of the pump at a code and output voltage, on the bias sink."""
    lines = corner.prologue("pump currents") + [
        f"icp iref_cp 0 {bias['iref_cp']:.6e}",
        *static_levels(corner, ["icp3", "icp2", "icp1", "icp0"], code),
        f"vup up 0 0", f"vupb upb 0 {corner.vdd}", "vdn dn 0 0", f"vdnb dnb 0 {corner.vdd}",
        f"idac iref_dac 0 {bias['iref_dac']:.6e}", "vdacen dacen 0 0",
        *static_levels(corner, ["t6", "t5", "t4", "t3", "t2", "t1", "t0", "b2", "b1", "b0"], 0),
        *static_levels(corner, ["g5", "g4", "g3", "g2", "g1", "g0"], 0),
        "xpumpdac vdd vss up upb dn dnb dacen t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 g5 g4 g3 g2 g1 g0 icp3 icp2 icp1 icp0 iref_cp iref_dac out pump_dac",
        f"vout out 0 {vout:.5f}",
    ]
    control = [
        f"alter vup dc = {corner.vdd}", "alter vupb dc = 0", "op", "let i_up = i(vout)",
        "echo \"i_up = $&i_up\"",
        f"alter vup dc = 0", f"alter vupb dc = {corner.vdd}",
        f"alter vdn dc = {corner.vdd}", "alter vdnb dc = 0", "op", "let i_dn = -i(vout)",
        "echo \"i_dn = $&i_dn\"",
    ]
    values, _ = run_deck(corner, "pump", lines, control, ["i_up", "i_dn"])
    if not (values["i_up"] > 0 and values["i_dn"] > 0):
        raise ModelError(f"pump currents of the wrong sign: {values}")
    return values


def measure_pfd(corner):
    """Width of the UP and DN pulses on coincident edges, the reset loop of the pfd."""
    lines = corner.prologue("pfd reset") + [
        ".option method=trap",
        f"vref refsrc 0 pulse(0 {corner.vdd} 1n 50p 50p 2n 4n)",
        f"vdiv divsrc 0 pulse(0 {corner.vdd} 1n 50p 50p 2n 4n)",
        "xbref refsrc vss vss vdd vdd ref sky130_fd_sc_hd__buf_2",
        "xbdiv divsrc vss vss vdd vdd div sky130_fd_sc_hd__buf_2",
        "vdnoff dnoff 0 0",
        connect("xpfd", "pfd", corner.ports("pfd"), PFD_PORTS, ["vdd", "vss", "ref", "div", "dnoff", "up", "upb", "dn", "dnb"],
                "vss"),
        "cup up vss 24f", "cupb upb vss 24f", "cdn dn vss 24f", "cdnb dnb vss 24f",
    ]
    half = corner.vdd / 2

    # the second pair of edges, after the dnoff flip-flop's power-up state has been cleared
    control = [
        "tran 5p 7n",
        f"meas tran up_rise when v(up)={half} td=3n rise=1",
        f"meas tran up_fall when v(up)={half} td=3n fall=1",
        f"meas tran dn_rise when v(dn)={half} td=3n rise=1",
        f"meas tran dn_fall when v(dn)={half} td=3n fall=1",
        "let pulse_up = up_fall - up_rise", "let pulse_dn = dn_fall - dn_rise",
        "echo \"pulse_up = $&pulse_up\"", "echo \"pulse_dn = $&pulse_dn\"",
    ]
    values, _ = run_deck(corner, "pfd", lines, control, ["pulse_up", "pulse_dn"])
    for name, value in values.items():
        if not 20e-12 < value < 2e-9:
            raise ModelError(f"pfd {name} {value:.4g} s is not a reset pulse")
    return values


def measure_dac(corner, bias, icp_code, vout, window):
    """DAC charge in one window at codes 16 and 48, and at 48 with gain trim +10, on the bias sink."""
    lines = corner.prologue("dac charge") + [
        ".option method=trap",
        f"idac iref_dac 0 {bias['iref_dac']:.6e}",
        *static_levels(corner, ["icp3", "icp2", "icp1", "icp0"], icp_code),
        *static_levels(corner, ["t6", "t5", "t4", "t3", "t2", "t1", "t0", "b2", "b1", "b0"], 0),
        *static_levels(corner, ["g5", "g4", "g3", "g2", "g1", "g0"], 0),
        f"vdacen dacensrc 0 pulse(0 {corner.vdd} 1n 50p 50p {window - 50e-12:.5e} 40n)",
        "xbdacen dacensrc vss vss vdd vdd dacen sky130_fd_sc_hd__buf_2",
        f"icp iref_cp 0 {bias['iref_cp']:.6e}",
        "vup up 0 0", f"vupb upb 0 {corner.vdd}", "vdn dn 0 0", f"vdnb dnb 0 {corner.vdd}",
        "xpumpdac vdd vss up upb dn dnb dacen t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 g5 g4 g3 g2 g1 g0 icp3 icp2 icp1 icp0 iref_cp iref_dac out pump_dac",
        f"vout out 0 {vout:.5f}",
    ]
    control = []
    cases = {"q16": (16, 0), "q48": (48, 0), "q48_trim": (48, 10)}
    for name, (code, trim) in cases.items():
        therm = (1 << (code >> 3)) - 1
        for bit, level in zip(["t6", "t5", "t4", "t3", "t2", "t1", "t0"], bits(therm, 7)):
            control.append(f"alter vt{bit[1]} dc = {corner.vdd * level}")
        for bit, level in zip(["b2", "b1", "b0"], bits(code & 7, 3)):
            control.append(f"alter v{bit} dc = {corner.vdd * level}")
        for bit, level in zip(["g5", "g4", "g3", "g2", "g1", "g0"], bits(trim & 63, 6)):
            control.append(f"alter v{bit} dc = {corner.vdd * level}")
        control += [f"tran 10p {window + 4e-9:.4e}", f"meas tran {name}_in integ i(vout) from=0.5n to={window + 4e-9:.4e}", f"let {name} = -{name}_in",
                    f"echo \"{name} = ${name}\"", "destroy all"]
    control = [line.replace("$q", "$&q") for line in control]
    values, _ = run_deck(corner, "dac", lines, control, list(cases))
    lsb = (values["q48"] - values["q16"]) / 32
    if lsb <= 0:
        raise ModelError(f"dac charge not rising with code: {values}")
    return {
        "q_lsb": lsb,
        "q_offset": values["q16"] - 16 * lsb,
        "trim_step": (values["q48_trim"] / values["q48"] - 1) / 10,
    }


def measure_filter(corner, bias, band, vlock, icp_code):
    """Transimpedance v(vctrl)/i(cp) of the kit filter by .ac, bare and with its loads on cp and vctrl.

    The loads are the pump and DAC switched off, the sign detector tracking and the ring at its
    band. An inductor holds each cp at vlock for the operating point and opens above a few kHz.
    """
    levels = lambda names, value: [f"v{n} {n} 0 {corner.vdd * b}" for n, b in zip(names, bits(value, len(names)))]
    lines = corner.prologue("filter impedance") + [
        "vhold hold 0 0",
        f"vpre vpre 0 {vlock:.5f}",
        f"vlock lock 0 {vlock:.5f}",
        "xbare vdd vss hold vpre cpbare vctrlbare filter",
        "lbare lock cpbare 1k",
        "ibare 0 cpbare dc 0 ac 1",
        "xfilter vdd vss hold vpre cp vctrl filter",
        "lload lock cp 1k",
        "iload 0 cp dc 0 ac 1",
        f"icp iref_cp 0 {bias['iref_cp']:.6e}",
        f"idac iref_dac 0 {bias['iref_dac']:.6e}",
        f"iring iref_ring 0 {bias['iref_ring']:.6e}",
        *levels(["icp3", "icp2", "icp1", "icp0"], icp_code),
        *levels(["band4", "band3", "band2", "band1", "band0"], band),
        *levels(["t6", "t5", "t4", "t3", "t2", "t1", "t0", "b2", "b1", "b0"], 0b1111000000),
        *levels(["g5", "g4", "g3", "g2", "g1", "g0"], 0),
        *levels(["o5", "o4", "o3", "o2", "o1", "o0"], 0),
        "vup up 0 0", f"vupb upb 0 {corner.vdd}", "vdn dn 0 0", f"vdnb dnb 0 {corner.vdd}",
        "vdacen dacen 0 0", "vsa sa 0 0", "vsb sb 0 0",
        "xpumpdac vdd vss up upb dn dnb dacen t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 g5 g4 g3 g2 g1 g0 icp3 icp2 icp1 icp0 iref_cp iref_dac cp pump_dac",
        "xsigndet vdd vss cp sa sb sign o5 o4 o3 o2 o1 o0 signdet",
        "csign sign vss 5f",
        "xring vdd vss vctrl band4 band3 band2 band1 band0 iref_ring ringout ring_pbias ring",
        "xbuffer vdd vss ringout ck buffer",
        "cw_ringout ringout vss 5f",
        f"cload ck vss {CLOCK_LOAD[0]}",
    ]
    data = corner.work / "filter_ac.txt"
    control = [
        "ac dec 100 10k 1g",
        "let bare_re = real(v(vctrlbare))", "let bare_im = imag(v(vctrlbare))",
        "let load_re = real(v(vctrl))", "let load_im = imag(v(vctrl))",
        "let cp_re = real(v(cp))", "let cp_im = imag(v(cp))",
        "let bare_cp_re = real(v(cpbare))", "let bare_cp_im = imag(v(cpbare))",
        f"wrdata {data} bare_re bare_im load_re load_im cp_re cp_im bare_cp_re bare_cp_im",
    ]
    run_deck(corner, "filter", lines, control)
    raw = np.loadtxt(data)
    if raw.ndim != 2 or raw.shape[1] != 16 or raw.shape[0] < 100:
        raise ModelError(f"{data}: no sweep")
    frequency = raw[:, 0]
    column = lambda k: raw[:, 2 * k + 1]
    return {
        "frequency": frequency,
        "z_bare": column(0) + 1j * column(1),
        "z_loaded": column(2) + 1j * column(3),
        "z_cp": column(4) + 1j * column(5),
        "z_cp_bare": column(6) + 1j * column(7),
    }


def cp_load(sweep, frequency=50e6):
    """Capacitance the loads add on cp, from the two cp impedances at one frequency."""
    f = sweep["frequency"]
    omega = 2 * np.pi * frequency
    loaded = np.interp(frequency, f, (1 / sweep["z_cp"]).imag)
    bare = np.interp(frequency, f, (1 / sweep["z_cp_bare"]).imag)
    return (loaded - bare) / omega


def _crossing(x, y, level):
    """First x where y falls through level, interpolated in log x."""
    below = np.flatnonzero((y[:-1] >= level) & (y[1:] < level))
    if below.size == 0:
        raise ModelError(f"no crossing of {level:.4g} between {x[0]:.4g} and {x[-1]:.4g}")
    k = below[0]
    share = (y[k] - level) / (y[k] - y[k + 1])
    return float(np.exp(np.log(x[k]) + share * (np.log(x[k + 1]) - np.log(x[k]))))


def loop_figures(frequency, z, icp, kvco, n, t_ref=1 / F_REF):
    """Open-loop unity gain, phase margin and closed-loop -3 dB bandwidth of the charge-pump loop.

    z is v(vctrl)/i(cp) in ohm at each frequency in Hz, icp in A, kvco in Hz/V, n the division
    ratio; the pfd sampling enters as a delay of t_ref/2.
    """
    frequency = measure._edges(frequency, "frequency", 10)
    z = np.asarray(z, dtype=complex)
    if z.shape != frequency.shape or not np.all(np.isfinite(z)):
        raise ModelError("impedance does not match the frequencies, or is not finite")
    for name, value in (("icp", icp), ("kvco", kvco), ("n", n), ("t_ref", t_ref)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{name} {value} is not positive")

    # fine grid, log magnitude and unwrapped phase interpolated
    fine = np.logspace(np.log10(frequency[0]), np.log10(frequency[-1]), 4000)
    magnitude = np.interp(np.log(fine), np.log(frequency), np.log(np.abs(z)))
    phase = np.interp(np.log(fine), np.log(frequency), np.unwrap(np.angle(z)))
    s = 2j * np.pi * fine
    z_fine = np.exp(magnitude + 1j * phase)
    loop = icp * kvco * z_fine / (n * s) * np.exp(-s * t_ref / 2)

    gain = np.abs(loop)
    unity = _crossing(fine, gain, 1.0)
    loop_phase = np.unwrap(np.angle(loop))
    margin = 180 + np.degrees(np.interp(np.log(unity), np.log(fine), loop_phase))
    closed = np.abs(loop / (1 + loop))
    closed_bw = _crossing(fine, closed / closed[0], 1 / math.sqrt(2))
    return {"unity_hz": unity, "margin_deg": float(margin), "closed_hz": closed_bw,
            "peaking_db": float(20 * np.log10(closed.max() / closed[0]))}


def margin_peak(frequency, z, icp, kvco, n, t_ref=1 / F_REF, low=0.1, high=4.0, points=241):
    """Loop gain, relative to icp * kvco, at which the phase margin peaks, and that margin.

    The peak must lie inside the scan from low to high times the gain.
    """
    gains = np.logspace(np.log10(low), np.log10(high), points)
    margins = np.array([loop_figures(frequency, z, icp * g, kvco, n, t_ref)["margin_deg"] for g in gains])
    k = int(np.argmax(margins))
    if k == 0 or k == gains.size - 1:
        raise ModelError(f"the margin peaks at the end of the scan, {gains[k]:.3g} times the gain")
    return {"gain": float(gains[k]), "margin_deg": float(margins[k])}


# transient model

@dataclass
class Fit:
    """Values of the behavioural loop at one corner, each from a block simulation.

    bands, gains and curvatures hold each band's frequency (Hz), relative gain (1/V) and relative
    curvature (1/V^2) at vref; k3 is one cubic term for all bands.
    """
    vdd: float
    bands: list
    gains: list
    curvatures: list
    vref: float
    k3: float
    vlow: float
    vhigh: float
    icp_code: int
    i_up: float
    i_dn: float
    q_lsb: float
    q_offset: float
    trim_step: float
    window: float
    pfd_pulse: float
    c_cp_load: float
    vpre: dict
    slow_vset: float = 0.85
    slow_held: float = 0.85
    slow_gm: float = 0.0
    kslow: float = 0.0
    slow_low: float = 0.0
    slow_high: float = 0.0

    def frequency(self, band, vctrl):
        """Oscillator frequency of the Verilog-A model, in Hz."""
        band = int(band)
        if not 0 <= band <= 31:
            raise ModelError(f"band {band} outside 0 to 31")
        gain, curvature = self.gains[band], self.curvatures[band]
        vctrl = np.asarray(vctrl, dtype=float)
        x = np.clip(vctrl, self.vlow, self.vhigh) - self.vref
        relative = 1 + gain * x + curvature * x ** 2 + self.k3 * x ** 3 + gain * (vctrl - self.vref - x)
        return self.bands[band] * relative


def save_fit(path, fit, **extra):
    """Write a fit and named values beside it as JSON."""
    Path(path).write_text(json.dumps({"fit": dataclasses.asdict(fit), **extra}, indent=1) + "\n")


def load_fit(path):
    """A fit and the values saved beside it; a missing, garbled or incomplete file fails."""
    try:
        data = json.loads(Path(path).read_text())
        fit = Fit(**data.pop("fit"))
    except (OSError, ValueError, TypeError, KeyError, AttributeError) as error:
        raise ModelError(f"{path}: no fit ({error})") from None
    for name in ("bands", "gains", "curvatures"):
        values = getattr(fit, name)
        if not isinstance(values, list) or len(values) != 32:
            raise ModelError(f"{path}: {name} is not 32 values")
        measure._array(values, name, 32)
    return fit, data


def fit_tuning(vctrl, frequency, vref, f_ref, k3=None):
    """Gain, curvature and cubic term in (v - vref) of frequency/f_ref through the measured points,
    least squares; with k3 given, gain and curvature alone, the cubic term held at k3."""
    vctrl = measure._edges(vctrl, "vctrl", 3 if k3 is not None else 4)
    frequency = measure._array(frequency, "frequency", vctrl.size)
    if frequency.size != vctrl.size or np.any(frequency <= 0):
        raise ModelError("tuning points do not match, or a frequency is not positive")
    x = vctrl - vref
    if k3 is None:
        coefficients, *_ = np.linalg.lstsq(np.column_stack([x, x ** 2, x ** 3]), frequency / f_ref - 1, rcond=None)
        return [float(c) for c in coefficients]
    k3 = measure._scalar(k3, "k3")
    coefficients, *_ = np.linalg.lstsq(np.column_stack([x, x ** 2]), frequency / f_ref - 1 - k3 * x ** 3, rcond=None)
    return [float(c) for c in coefficients] + [k3]


def fit_bands(presets, table, vref, k3):
    """Each band's frequency, gain and curvature at vref through its frequencies at the presets.

    table holds one row of 32 band frequencies for each preset voltage, one of which is vref.
    """
    presets = measure._edges(presets, "presets", 3)
    table = np.asarray(table, dtype=float)
    if table.shape != (presets.size, 32) or not np.all(np.isfinite(table)):
        raise ModelError(f"band table of shape {table.shape}, not {presets.size} presets by 32 bands")
    middle = np.flatnonzero(np.isclose(presets, vref, rtol=0, atol=1e-9))
    if middle.size != 1:
        raise ModelError(f"vref {vref} is not one of the presets {presets}")
    rows = [fit_tuning(presets, table[:, band], vref, table[middle[0], band], k3) for band in range(32)]
    return table[middle[0]].tolist(), [row[0] for row in rows], [row[1] for row in rows]


def lock_point(fit, band, target):
    """vctrl and K_VCO (Hz/V) where the band reaches target, between 0 and vdd; outside the fitted
    window the model's frequency goes on at the band's gain."""
    grid = np.linspace(0.0, fit.vdd, 3601)
    frequency = fit.frequency(band, grid)
    if np.any(np.diff(frequency) <= 0):
        raise ModelError(f"band {band}: fitted frequency not rising with vctrl")
    if not frequency[0] <= target <= frequency[-1]:
        raise ModelError(f"band {band}: {target / 1e6:.3f} MHz outside {frequency[0] / 1e6:.1f} to "
                         f"{frequency[-1] / 1e6:.1f} MHz")
    vlock = float(np.interp(target, frequency, grid))
    slope = float((fit.frequency(band, vlock + 1e-4) - fit.frequency(band, vlock - 1e-4)) / 2e-4)
    return vlock, slope


def reference_source(node, ref_start, step, step_after, tstop, high, edge, width):
    """The reference from ref_start, its edges moved by step from the edge step_after on; a pulse
    where every edge moves, a pwl to tstop otherwise."""
    if step_after <= 0:
        return f"vref {node} 0 pulse(0 {high} {ref_start + step:.6e} {edge:.4g} {edge:.4g} {width:.4g} 20n)"
    points = ["0 0"]
    for k in range(int(np.ceil((tstop - ref_start) * F_REF)) + 1):
        t = ref_start + k / F_REF + (step if k >= step_after else 0.0)
        points += [f"{t:.9e} 0", f"{t + edge:.9e} {high}", f"{t + edge + width:.9e} {high}", f"{t + 2 * edge + width:.9e} 0"]
    return f"vref {node} 0 pwl(" + " ".join(points) + ")"


def model_lines(fit, plusargs, ref_start, phase_step=0.0, preset=None, enable_at=0.0, drift=None, slow=True,
                boost=None, start_at=0.0, step_after=0, tstop=0.0):
    """Deck of the behavioural loop around pll_ctrl; preset gives vctrl for cp, zero and vctrl.

    Feedback edges and DAC windows act on the loop only from enable_at, so that a run from
    presets starts with the first reference edge. slow=False keeps the slow tuning path held
    whatever the logic's release says; boost = (factor, start, end) multiplies its integrator's
    gm from start to end. The oscillator stays silent until start_at.
    """
    if not VVP.exists():
        raise ModelError(f"{VVP} is missing: run make build")
    vdd = fit.vdd
    scale = f"(100 + 12.5*v(icpcode))/{100 + 12.5 * fit.icp_code}"
    # a logic output made between two of ngspice's events makes it shorten its step, and the
    # retry can land behind the logic's time, which the co-simulation cannot undo; the logic's
    # own delays are therefore zero, and its outputs move on ck and ref edges alone
    args = ", ".join(f'"{a}"' for a in [str(VVP)] + ZERO_DELAYS + list(plusargs))
    outputs = " ".join(f"{name}_d" for name in COSIM_OUTPUTS)
    inputs = "ck_d ref_d zero_d sign_d zero_d zero_d zero_d zero_d zero_d zero_d"
    unit = ["div", "up", "dn", "dacen", "t6", "t5", "t4", "t3", "t2", "t1", "t0", "b2", "b1", "b0",
            "g5", "g4", "g3", "g2", "g1", "g0", "icp3", "icp2", "icp1", "icp0",
            "band4", "band3", "band2", "band1", "band0", "pd", "sel1", "sel0", "sa", "sb", "lock", "fcount_en",
            "release", "frozen"]
    if not len(fit.bands) == len(fit.gains) == len(fit.curvatures) == 32:
        raise ModelError("band table, gains and curvatures need 32 values each")
    band_table = ["+ " + " ".join(f"{name}{b}={value:.7e}" for b, value in enumerate(values))
                  for name, values in (("fband", fit.bands), ("kband", fit.gains), ("cband", fit.curvatures))]
    start = preset if preset is not None else 0.0
    lines = [
        ".option method=trap",

        "* oscillator",
        ".model ring_osc vco",
        *band_table,
        f"+ vref={fit.vref:.5f} k3={fit.k3:.6e} vlow={fit.vlow:.4f} vhigh={fit.vhigh:.4f}"
        + f" vhold={fit.slow_held:.5f} kslow={fit.kslow:.6e} slow_low={fit.slow_low:.6e} slow_high={fit.slow_high:.6e}"
        + ("" if drift is None else " drift={:.6e} tdrift={:.6e} tdrift_end={:.6e}".format(*drift))
        + f" tstart={start_at:.6e}",
        "nvco vctrl band4 band3 band2 band1 band0 vco vint ring_osc",

        "* slow tuning path: integrator on the kit capacitor, held at its set point until released;",
        "* its tail current bounds the current as in a weak-inversion pair",
        f"vslowset slowset 0 {fit.slow_vset:.5f}",
        f"brelease released 0 v = {int(slow)}*v(release)",
        f"bslow 0 vint i = v(released)*{fit.slow_gm * SLOW_TANH:.6e}*tanh((v(vctrl) - v(slowset))/{SLOW_TANH})"
        + ("" if boost is None else f"*(time >= {boost[1]:.6e} && time < {boost[2]:.6e} ? {boost[0]:g} : 1)")
        + " + (1 - v(released))*(v(slowset) - v(vint))*1e-4",
        "xcint vint 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100",
        "rvco vco 0 1meg",
        ".model to_digital adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)",
        "ack [vco] [ck_d] to_digital",

        "* reference",
        reference_source("refsrc", ref_start, phase_step, step_after, tstop, 1.0, 1e-12, 9.999e-9),
        "aref [refsrc] [ref_d] to_digital",

        "* pll_ctrl with divider, retimer and counter",
        ".model zero_model d_pulldown",
        "azero zero_d zero_model",
        ".model one_model d_pullup",
        "aone one_d one_model",
        "* a step shortened for a logic output must not fall back behind the logic's time: the",
        "* output delay leaves a third of itself as margin",
        f".model logic_model d_cosim simulation=\"ivlng\" sim_args=[{args}] delay=10e-12",
        f"alogic [{inputs}] [{outputs}] logic_model",

        "* pfd, reset loop fitted to the coincident-edge pulse",
        ".model pfd_flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)",
        f".model pfd_reset d_and(rise_delay={max(fit.pfd_pulse - 2e-12, 1e-12):.4e} fall_delay=1e-12)",
        ".model pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12)",
        "* hold keeps both phase flip-flops and dnoff reset, so the loop closes with no pulse pending",
        "aup one_d ref_d null reset_d up_d null pfd_flop",
        f"venable enable 0 pwl(0 0 {enable_at:.12e} 0 {enable_at + 1e-12:.12e} 1)" if enable_at > 0 else "venable enable 0 1",
        "aenable [enable] [enable_d] to_digital",
        ".model gate d_and(rise_delay=1e-12 fall_delay=1e-12)",
        ".model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        "adivgate [div_d enable_d] divgated_d gate",
        "adn one_d divgated_d null reset_d dnpfd_d null pfd_flop",
        "aclear [up_d dnpfd_d] clear_d pfd_reset",
        "areset [clear_d hold_d] reset_d pfd_or",
        "aholdn hold_d loopon_d invert",
        "adnoffgate [dnoff_d enable_d loopon_d] dnoffgated_d gate",
        "adnor [dnpfd_d dnoffgated_d] dn_d pfd_or",

        "* logic levels",
        ".model to_unit dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=20e-12 t_fall=20e-12)",
        f".model to_supply dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=50e-12 t_fall=50e-12)",
        f"aunit [{' '.join(n + '_d' for n in unit)}] [{' '.join(unit)}] to_unit",
        "asupply [hold_d] [hold] to_supply",
        "bicp icpcode 0 v = 8*v(icp3) + 4*v(icp2) + 2*v(icp1) + v(icp0)",
        "bcode daccode 0 v = 8*(v(t6) + v(t5) + v(t4) + v(t3) + v(t2) + v(t1) + v(t0))"
        " + 4*v(b2) + 2*v(b1) + v(b0)",
        "btrim trim 0 v = -32*v(g5) + 16*v(g4) + 8*v(g3) + 4*v(g2) + 2*v(g1) + v(g0)",

        "* pump and dac, currents into cp",
        f"bpump 0 cp i = ({fit.i_up:.6e}*v(up) - {fit.i_dn:.6e}*v(dn))*{scale}",
        f"bdac cp 0 i = v(enable)*v(dacen)*({fit.q_lsb / fit.window:.6e}*v(daccode) + {fit.q_offset / fit.window:.6e})"
        f"*(1 + {fit.trim_step:.6e}*v(trim))*{scale}",
        f"ccpload cp 0 {max(fit.c_cp_load, 0):.4e}",

        "* vpre buffer, off with pd",
        f"bvset vset 0 v = v(sel1) > 0.5 ? {fit.vpre['10']:.5f} : (v(sel0) > 0.5 ? {fit.vpre['01']:.5f} : {fit.vpre['00']:.5f})",
        "bvpre 0 vpre i = (v(vset) - v(vpre))*((1 - v(pd))/15 + v(pd)*1e-7)",
        "cvpre vpre 0 10f",

        "* kit filter",
        "xfilter vdd 0 hold vpre cp vctrl filter",

        "* sign detector: tracks cp while sa and sb are high, decision taken at the next sa",
        "* conductances in place of switches, since a switch event can reject a step after the",
        "* logic has moved on, which the co-simulation cannot undo",
        "bsa 0 heldsa i = (v(cp) - v(heldsa))*1e-2*v(sa)",
        "bsb 0 heldsb i = (v(cp) - v(heldsb))*1e-2*v(sb)",
        "cheldsa heldsa 0 50f",
        "cheldsb heldsb 0 50f",
        "rheldsa heldsa 0 1e12",
        "rheldsb heldsb 0 1e12",
        "bcompare compare 0 v = 0.5 + 0.5*tanh((v(heldsb) - v(heldsa))*1e4)",
        "acompare [compare] [compare_d] to_digital",
        "asign compare_d sa_d null null sign_d null pfd_flop",

        f".ic v(cp)={start:.5f} v(xfilter.zero)={start:.5f} v(vctrl)={start:.5f} v(vpre)={start:.5f}"
        f" v(heldsa)={start:.5f} v(heldsb)={start:.5f} v(vint)={fit.slow_held:.5f}",
    ]
    return lines


def run_model(corner, fit, name, tstop, plusargs, ref_start, phase_step=0.0, preset=None, extra=(),
              resolution=1e-9, enable_at=0.0, drift=None, slow=True, boost=None, start_at=0.0, step_after=0):
    """Transient of the behavioural loop: phase of the oscillator in cycles, vctrl and cp on a fixed grid."""
    data = corner.work / f"{name}.txt"
    if data.exists():
        data.unlink()
    lines = corner.prologue(f"behavioural loop, {name}") + model_lines(fit, plusargs, ref_start, phase_step, preset,
                                                                     enable_at, drift, slow, boost, start_at,
                                                                     step_after, tstop)
    vectors = ["v(nvco#phase)", "v(vctrl)", "v(cp)"] + [f"v({name})" for name in extra]
    control = [f"tran {resolution:.4e} {tstop:.6e} 0 100p", "linearize " + " ".join(vectors),
               f"wrdata {data} " + " ".join(vectors)]
    run_deck(corner, name, lines, control, osdi=True, timeout=3600)
    names = ["phase", "vctrl", "cp"] + list(extra)
    waves = measure.read_wrdata(data, names)
    t = waves["phase"][0]
    if t[-1] < 0.999 * tstop:
        raise ModelError(f"{name}: stopped at {t[-1]:.4g} s of {tstop:.4g} s")
    return {"t": t, **{n: waves[n][1] for n in names}}


def search_threshold(word, cycles):
    """Frequency at which a band is kept in half of the search's starts, in a step of the given
    length: rtl/band_search.sv keeps it when its whole count of ring/2 edges reaches the target
    less about half a band step (wanted, in 1/128 of a count), and that count is the lower or
    the upper whole number of f cycles / (2 f_ref) as the window falls against the ring."""
    return (search_count(word, cycles) - 0.5) * 2 * F_REF / cycles


def search_count(word, cycles):
    """Whole count of ring/2 edges that keeps a trial band in a search step of the given length."""
    if cycles not in (10, 40):
        raise ModelError(f"search steps are 10 or 40 cycles, not {cycles}")
    n64, n4 = int(word) >> 10, int(word) >> 14
    centring = (n4 * n4 * 5 * BAND_CENTRE) >> 9
    wanted = n64 * cycles - (centring if cycles == 40 else centring >> 2)
    return -(-wanted // 128)


def search_cycles(bit):
    """Reference cycles that the search counts when it tries a band bit: 40 for the last."""
    return 40 if bit == 0 else 10


def search_outcomes(frequency, word, bits=5):
    """Every band that the search can keep: a step's count is the lower or the upper whole number
    of f cycles / (2 f_ref), so a trial band whose count may fall either side of search_count
    leads both ways."""
    def walk(band, bit):
        if bit < 0:
            return {band}
        trial = band | 1 << bit
        cycles = search_cycles(bit)
        count = frequency(trial) * cycles / (2 * F_REF)
        needed = search_count(word, cycles)
        outcomes = set()
        if count > needed - 1:
            outcomes |= walk(trial, bit - 1)
        if count < needed:
            outcomes |= walk(band, bit - 1)
        return outcomes
    return walk(0, bits - 1)


def search_bands(frequency, word, bits=5):
    """Band that the search keeps: successive approximation from the top bit, keeping a trial band
    while frequency(trial) at the search preset reaches the threshold, the last step over 40 cycles."""
    band = 0
    for bit in range(bits - 1, -1, -1):
        trial = band | 1 << bit
        if frequency(trial) >= search_threshold(word, search_cycles(bit)):
            band = trial
    return band


def settled_search(fast, settled, word, bits=5):
    """Band that the search keeps on fast reads of the ring, taken again with the bands beside the
    decision read settled, as the logic counts them, until all three are; settled(bands) gives
    their reads in order. Returns the band and the settled reads."""
    reads = {}

    def frequency(band):
        return reads[band] if band in reads else fast(band)

    band = search_bands(frequency, word, bits)
    while True:
        near = [b for b in (band - 1, band, band + 1) if 0 <= b < 2 ** bits and b not in reads]
        if not near:
            return band, reads
        reads.update(zip(near, settled(near)))
        band = search_bands(frequency, word, bits)


def choose_band(bands, word):
    """search_bands on a table of the 32 bands' frequencies at the search preset."""
    bands = measure._array(bands, "bands", 32)
    if bands.size != 32:
        raise ModelError(f"{bands.size} bands, not 32")
    if np.any(np.diff(bands) >= 0):
        raise ModelError("band table not falling with the band code")
    return search_bands(lambda band: bands[band], word)


def count_code(difference, word):
    """Pump code that the logic's K_VCO count sets from the frequency difference (Hz) between the two
    count presets, as rtl/band_search.sv decides on the counts, here unrounded: the smallest code
    with 103 (17 + 2 code) dc >= 96 N64, where dc is the count difference over 48 cycles (half the
    ring's cycles) and N64 the word in steps of 1/64; 15 where no code reaches, 8 where the
    difference is not positive."""
    difference = measure._scalar(difference, "difference")
    word_ratio(word)
    if difference <= 0:
        return 8
    dc = difference * COUNT_CYCLES / (2 * F_REF)
    wanted = 2 * COUNT_CYCLES * (int(word) >> 10)
    return next((code for code in range(15) if PUMP_RATIO * (17 + 2 * code) * dc >= wanted), 15)


def logic_choice(fit, word):
    """Band and pump code that the logic leaves with the fitted oscillator: the band that the search
    keeps, the code that its chord between the two count presets sets, and the band one step
    toward the target where the target lies outside that chord."""
    search = choose_band(fit.bands, word)
    low, high = (float(fit.frequency(search, fit.vpre[sel])) for sel in COUNT_PRESETS)
    band, code = counted_choice(search, low, high, word)
    return {"search_band": search, "band": band, "code": code, "difference": high - low, "low": low, "high": high}


def counted_choice(search, low, high, word):
    """Band and pump code after the K_VCO count of the searched band at the two count presets: the
    code from their difference, and the band one step toward the target where it lies outside them."""
    target = F_REF * (int(word) >> 10) / 64
    band = min(search + 1, 31) if target < low else max(search - 1, 0) if target > high else search
    return band, count_code(high - low, word)


def tuning_points(vpre, window, spacing=0.015):
    """vctrl points of the tuning curve: the three presets, then the window's ends and quarters
    where they are at least spacing from every point already taken."""
    points = [vpre[sel] for sel in ("00", "01", "10")]
    low, high = window
    for v in (low, high, low + (high - low) / 4, high - (high - low) / 4):
        if all(abs(v - p) >= spacing for p in points):
            points.append(v)
    return sorted(points)


def fit_oscillator(corner, bias, word):
    """Band table, each band's gain and curvature, and the cubic term, from the ring and buffer.

    One transient takes every band at the three presets, through which each band's gain and
    curvature pass; a second takes the tuning curve of the band that the search keeps for word at
    the presets and up to four more points, whose cubic term serves every band and whose own gain
    and curvature that band keeps. The search band is found as the logic finds it, with the bands
    beside its decision read alone and settled at vref (settled_search); the table is scaled to the
    search band's settled read, and those bands take their own, as the sweep's short reads leave the
    ring's bias differently disturbed.
    """
    vpre = {sel: bias[f"vpre_{sel}"] for sel in ("00", "01", "10")}
    vref = vpre[SEARCH_PRESET]
    presets = [vpre[sel] for sel in ("00", "01", "10")]

    # band by band, the presets in alternate directions: each step leaves a slow disturbance in the
    # ring's bias, nearly the same at a band's three points this way. Against a run from the operating
    # point for each setting, this order reads within 0.3 % and each chord within 0.8 % at tt; one
    # preset after the other read the later presets 0.6 % low, and band 5's chord 5 % low
    settings = [(band, v) for band in range(32) for v in (presets if band % 2 == 0 else presets[::-1])]
    swept = ring_sweep(corner, bias, "ring_bands", settings, settle=4e-9, periods=8, settle_step=6e-9)
    table = np.zeros((3, 32))
    for (band, v), frequency in zip(settings, swept):
        table[presets.index(v), band] = frequency
    # the sweep reads up to 0.7 % low, as the ring's bias settles over about 100 ns; the bands
    # beside the search's decision are read again alone, CURVE_START after the operating point
    search, settled = settled_search(
        lambda b: table[presets.index(vref), b],
        lambda near: [ring_sweep(corner, bias, f"ring_settled_b{b:02d}", [(b, vref)], start=CURVE_START)[0]
                      for b in near], word)

    points = tuning_points(vpre, LOCK_WINDOW)
    curve = ring_sweep(corner, bias, "ring_curve", [(search, v) for v in points], settle=20e-9, start=CURVE_START)
    index = points.index(vref)
    k1, k2, k3 = fit_tuning(points, curve, vref, curve[index])
    bands, gains, curvatures = fit_bands(presets, table, vref, k3)
    three_point = Fit(corner.vdd, bands, gains, curvatures, vref, k3, points[0], points[-1], 0, 0, 0, 0, 0, 0, 0,
                      0, 0, vpre)
    # the table is scaled to the search band's settled read, and the bands beside it take their own
    scale = settled[search] / bands[search]
    curve_scale = curve[index] / bands[search]
    bands = [settled.get(b, f * scale) for b, f in enumerate(bands)]
    gains, curvatures = list(gains), list(curvatures)
    gains[search], curvatures[search] = k1, k2
    fit = Fit(corner.vdd, bands, gains, curvatures, vref, k3, points[0], points[-1], 0, 0, 0, 0, 0, 0, 0, 0, 0, vpre)
    checks = {
        "search_band": search,
        "curve": (points, curve),
        "table": table,
        "settled": settled,
        "settled_vs_curve": float(settled[search] / curve[index] - 1),
        "tuning_residual": float(np.max(np.abs(fit.frequency(search, points) * curve[index] / settled[search]
                                               / curve - 1))),
        "three_point_residual": float(np.max(np.abs(three_point.frequency(search, points) * curve_scale / curve - 1))),
        "sweep_vs_curve": float(np.max(np.abs(table[:, search] * curve_scale / np.interp(presets, points, curve) - 1))),
    }
    return fit, checks


def uncommented(text):
    """A netlist's or deck's text without its comment lines, for the digests of stored results."""
    return "\n".join(line for line in text.splitlines() if not line.startswith("*"))


def fit_key(corner, target):
    """Digest of what a fit reads: the corner's kit header and netlist without their comment lines,
    the slow path's cell, the fitting code and the target."""
    digest = hashlib.sha256(f"{corner.name} {corner.vdd!r} {float(target)!r}".encode())
    digest.update(os.environ.get("SIGNOFF_TEMP", "").encode())
    for path in (corner.header, corner.netlist, ROOT / "spice/slowtune.spice", Path(__file__),
                 Path(measure.__file__)):
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise ModelError(f"{path}: {error}") from None
        digest.update(uncommented(text).encode())
    return digest.hexdigest()[:24]


def shared(path, compute, log=print):
    """compute()'s (result, info), made once under path by the first bench to ask; the others wait
    on its lock and take the stored one, whose info names the folder that holds its simulations."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.exists():
            with open(path, "rb") as stored:
                result, info = pickle.load(stored)
            log(f"{path.stem} taken from {path}, simulated in {info['made_in']}")
            return result, info
        result, info = compute()
        with open(path.with_suffix(".part"), "wb") as stored:
            pickle.dump((result, info), stored)
        path.with_suffix(".part").rename(path)
        return result, info


def fit_corner(corner, target, log=print):
    """The fit of fit_corner_once, shared by the benches of one run at the same corner and word
    under build/fit_cache."""
    def compute():
        fit, info = fit_corner_once(corner, target, log)
        return fit, {**info, "fitted_in": str(corner.work), "made_in": str(corner.work)}
    return shared(FIT_CACHE / f"{fit_key(corner, target)}.pickle", compute, log)


def shared_start(corner, fit, target, word, tstop, log=print):
    """The ring's start from rest (ring_start) and the model's cold start from it (cold_start, lock not
    required), shared like the fit by the model and noise benches of one run; the key adds the
    logic's and the oscillator model's builds and the cold start's settings to the fit's."""
    digest = hashlib.sha256(f"{fit_key(corner, target)} {int(word)} {float(tstop)!r}".encode())
    for path in (VVP, OSDI):
        try:
            digest.update(Path(path).read_bytes())
        except OSError as error:
            raise ModelError(f"{path}: {error}") from None

    def compute():
        ring = ring_start(corner)
        cold = cold_start(corner, fit, word, tstop=tstop, start_at=ring["start"], require_lock=False)
        return (ring, cold), {"made_in": str(corner.work)}
    (ring, cold), _ = shared(FIT_CACHE / f"start_{digest.hexdigest()[:24]}.pickle", compute, log)
    return ring, cold


def started_choice(corner, word, log=print):
    """Band and pump code that the logic leaves in the model's cold start at the corner: the fit and
    the cold start that the model and noise benches share, so that every bench that presets a band
    judges the one that the logic kept there."""
    target = F_REF * word_ratio(word)
    fit, _ = fit_corner(corner, target, log)
    _, cold = shared_start(corner, fit, target, word, COLD_US * 1e-6, log)
    band, code = cold.get("band"), cold.get("icp_code")
    if band is None or code is None or not 0 <= band <= 31 or not 0 <= code <= 15:
        raise ModelError(f"the cold start left band {band} and pump code {code}")
    return int(band), int(code)


def fit_corner_once(corner, target, log=print):
    """Measure every block value the model needs at the corner and fit the model to it.

    Pump, DAC and filter are measured at the band and pump code that the logic leaves for the
    target, at that band's lock point.
    """
    word = frequency_word(target / F_REF)
    bias = measure_bias(corner)
    fit, info = fit_oscillator(corner, bias, word)
    choice = logic_choice(fit, word)
    band = choice["band"]
    vlock, kvco = lock_point(fit, band, target)
    fit.window = 4 / target
    fit.icp_code = choice["code"]
    pump = measure_pump(corner, bias, fit.icp_code, vlock)
    fit.i_up, fit.i_dn = pump["i_up"], pump["i_dn"]
    dac = measure_dac(corner, bias, fit.icp_code, vlock, fit.window)
    fit.q_lsb, fit.q_offset, fit.trim_step = dac["q_lsb"], dac["q_offset"], dac["trim_step"]
    pfd = measure_pfd(corner)
    fit.pfd_pulse = (pfd["pulse_up"] + pfd["pulse_dn"]) / 2
    sweep = measure_filter(corner, bias, band, vlock, fit.icp_code)
    fit.c_cp_load = cp_load(sweep)
    slow = measure_slow(corner, bias, band, fit.vref)
    fit.slow_vset, fit.slow_held, fit.slow_gm = slow["vset"], slow["held"], slow["gm"]
    fit.kslow, fit.slow_low, fit.slow_high = slow["kslow"], slow["slow_low"], slow["slow_high"]
    low, high = (fit.vpre[sel] for sel in COUNT_PRESETS)
    info.update({"band": band, "vlock": vlock, "kvco": kvco, "kvco_counted": choice["difference"] / (high - low),
                 "choice": choice, "sweep": sweep, "bias": bias})
    return fit, info


# responses

def frequency_ppm(t, phase, f_target, window):
    """Frequency error in ppm over windows of the oscillator phase (cycles), stamped at each window's end."""
    t, phase = measure._wave(t, phase, "phase")
    f_target = measure._scalar(f_target, "f_target")
    window = measure._scalar(window, "window")
    if f_target <= 0 or window <= 0:
        raise ModelError("f_target and window must be positive")
    if t[-1] - t[0] < 2 * window:
        raise ModelError(f"record of {t[-1] - t[0]:.4g} s is shorter than two windows")
    ends = np.arange(t[0] + window, t[-1] + 1e-15, window / 16)
    cycles = np.interp(ends, t, phase) - np.interp(ends - window, t, phase)
    return ends, (cycles / window / f_target - 1) * 1e6


def settled_at(times, ppm, limit, margin):
    """First time from which every |ppm| stays within limit to the end, which must be margin later."""
    times = measure._edges(times, "times", 2)
    ppm = measure._array(ppm, "ppm", times.size)
    if ppm.size != times.size:
        raise ModelError(f"{ppm.size} values against {times.size} times")
    outside = np.flatnonzero(np.abs(ppm) > limit)
    start = times[0] if outside.size == 0 else times[outside[-1] + 1] if outside[-1] + 1 < times.size else None
    if start is None or times[-1] - start < margin:
        raise NotSettled(f"not settled within {limit} ppm for {margin:.3g} s before the end of the record")
    return float(start)


def first_high(t, level):
    """First time a 0 to 1 level is above one half, nan where it never is."""
    t, level = measure._wave(t, level, "level")
    high = np.flatnonzero(level > 0.5)
    return float(t[high[0]]) if high.size else math.nan


def last_change(t, values):
    """Time of the last change of a sampled value, the record's start where it never changes."""
    t, values = measure._wave(t, values, "values")
    changes = np.flatnonzero(values[1:] != values[:-1])
    return float(t[changes[-1] + 1]) if changes.size else float(t[0])


def settled_after(times, ppm, limit, margin, event):
    """settled_at over a record that must run on for margin after event, calibration's end (nan: it
    never came)."""
    times = measure._edges(times, "times", 2)
    if not event + margin <= times[-1] + 1e-15:
        raise NotSettled(f"the record ends at {times[-1]:.4g} s, less than {margin:.3g} s after calibration ended"
                         + (" (it never did)" if math.isnan(event) else f" at {event:.4g} s"))
    return settled_at(times, ppm, limit, margin)


def worst_after(ends, ppm, start, window):
    """Largest |ppm| over the windows, stamped at their ends, that begin at or after start."""
    ends = measure._edges(ends, "ends", 1)
    ppm = measure._array(ppm, "ppm", ends.size)
    if ppm.size != ends.size:
        raise ModelError(f"{ppm.size} values against {ends.size} window ends")
    after = ends - measure._scalar(window, "window") >= measure._scalar(start, "start") - 1e-15
    if not np.any(after):
        raise ModelError(f"no whole window after {start:.4g} s")
    return float(np.max(np.abs(ppm[after])))


def cycle_means(t, v, start, stop, period):
    """Mean of v over each whole period from start to stop."""
    t, v = measure._wave(t, v)
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise ModelError("no whole period between start and stop")
    bounds = start + period * np.arange(count + 1)
    measure._inside(t, bounds[0], bounds[-1])
    return measure.charge_between(t, v, bounds) / period


def value_at(t, v, time):
    """v at one time inside the record."""
    t, v = measure._wave(t, v)
    if not t[0] <= time <= t[-1]:
        raise ModelError(f"{time:.4g} s is outside the record, {t[0]:.4g} to {t[-1]:.4g} s")
    return float(np.interp(time, t, v))


def agreement_pct(t_model, v_model, t_transistor, v_transistor, start, stop, period=1 / F_REF, baseline=None):
    """Model against transistors on a step response, in percent.

    Each response is vctrl averaged over whole reference periods and taken from its own value at
    baseline (start if not given), a time before the first comparison moves it; the figure is
    the RMS difference of the two over [start, stop] divided by the peak excursion of the
    transistor response.
    """
    baseline = start if baseline is None else baseline
    if baseline > start:
        raise ModelError("the baseline comes after the start of the response")
    model = cycle_means(t_model, v_model, start, stop, period)
    transistor = cycle_means(t_transistor, v_transistor, start, stop, period)
    model = model - value_at(t_model, v_model, baseline)
    transistor = transistor - value_at(t_transistor, v_transistor, baseline)
    peak = np.max(np.abs(transistor))
    if peak < 1e-6:
        raise ModelError(f"the transistor response moves {peak:.3g} V at most, no step response")
    return float(100 * np.sqrt(np.mean((model - transistor) ** 2)) / peak)


def modulator_log(path):
    """Rows of time (s), modulus, DAC code and error word from the wrapper's log.

    Unknown values are taken only in the first nanosecond, while the wrapper holds reset.
    """
    rows = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error}") from None
    for line in lines:
        fields = line.split()
        try:
            if len(fields) != 4:
                raise ValueError
            if float(fields[0]) < 1.0 and "x" in (field.lower() for field in fields[1:]):
                continue
            rows.append([float(fields[0]) * 1e-9, int(fields[1]), int(fields[2]), int(fields[3])])
        except ValueError:
            raise ModelError(f"{path}: garbled line {line!r}") from None
    if len(rows) < 2:
        raise ModelError(f"{path}: {len(rows)} modulator steps")
    return np.array(rows)


def word_modulus(modulus, word):
    """True when a division modulus is one the modulator gives for word, n_int - 4 to n_int + 3."""
    n_int = int(word) >> 16
    return n_int - 4 <= int(modulus) <= n_int + 3


def first_feedback_edge(corner, fit, plusargs, preset, after=0.0, word=None, error_word=None):
    """Time of the first divider edge after a time, and its error e, from a run with no reference.

    With word given, the division that starts at the edge must have a modulus of that word; with
    error_word given, it is the first such division whose error word is that one (matching_edge).
    """
    span = 40e-9 if error_word is None else MATCH_DIVISIONS / F_REF
    waves = run_model(corner, fit, "feedback_start", after + span, plusargs, 1.0, preset=preset, extra=["div"],
                      resolution=1e-12, enable_at=1.0)
    edges = measure.crossings(waves["t"], waves["div"], 0.5, "rise")
    edges = edges[edges > after]
    if edges.size == 0:
        raise ModelError(f"no divider edge from {after:.3g} s to {after + span:.3g} s")
    if error_word is not None:
        return matching_edge(corner.work / "logic.txt", edges, error_word, word), int(error_word) / 65536
    return float(edges[0]), edge_error(corner.work / "logic.txt", edges[0], word)


# the model takes the word a few divisions later than a bench whose logic is configured before
# its first step, so the same division of the modulator's sequence is found by its error word
MATCH_DIVISIONS = 16


def matching_edge(path, edges, error_word, word=None):
    """The first of the divider edges whose division has the given error word in the wrapper's log."""
    for edge, error in zip(edges, edge_errors(path, edges, word)):
        if round(error * 65536) == int(error_word):
            return float(edge)
    raise ModelError(f"no division with error word {int(error_word)} among {len(edges)} divider edges")


def edge_error(path, edge, word=None):
    """The error e of the division that starts at a divider edge, from the wrapper's log.

    With word given, that division must have a modulus of that word.
    """
    return edge_errors(path, [edge], word)[0]


def edge_errors(path, edges, word=None):
    """edge_error at each of the divider edges, from one reading of the log."""
    log = modulator_log(path)
    return [division_error(log, edge, word) for edge in edges]


def division_error(log, edge, word=None):
    earlier = log[log[:, 0] < edge]
    if earlier.size == 0:
        raise ModelError(f"no modulator step before the divider edge at {edge:.4g} s")
    if word is not None and not word_modulus(earlier[-1, 1], word):
        raise ModelError(f"the division from {edge:.4g} s has modulus {int(earlier[-1, 1])}: the modulator "
                         f"has not taken word {int(word)} yet")
    return float(earlier[-1, 3]) / 65536


# reset, register writes and the word's handshake all move on ring edges, so the modulator
# takes the word about 120 ring periods after reset at any frequency; 145 periods is 150 ns
# at the reset word
START_CYCLES = 145


def manual_plusargs(band, icp_code, word, trim=None, cancel=1):
    plusargs = [f"+word={int(word)}", f"+band={int(band)}", f"+icp={int(icp_code)}", f"+cancel={int(cancel)}",
                "+calibrate=0", "+reset_ns=1", "+closed"]
    if trim is not None:
        plusargs.append(f"+trim={int(trim)}")
    return plusargs


def phase_step(corner, fit, band, vctrl, icp_code, word, step, tstop, trim=None, cancel=1, limit_ppm=100,
               start_cycles=START_CYCLES, gate=True, require_settled=True, error_word=None, step_after=0):
    """Run the model from preset band, vctrl, pump code and word with the reference moved by step seconds.

    The reference starts at the lock point of the first comparison after the modulator has taken
    the word (start_cycles oscillator periods after reset), r5 less (2 + e) periods, plus the step
    (positive: reference late), or with step_after the step from that many reference cycles later,
    so that the loop runs in lock, its DAC windows and static offset settled, before the step; with
    error_word, the first such comparison whose division has that error word, so that a response
    compared with another run sees the same modulator sequence.
    Until then feedback edges and DAC windows are kept off the loop
    (gate=False lets them act from the start, as on transistors). The slow tuning path stays
    held, as in the transistor runs that this response is compared with. Returns the record,
    the frequency error and the settling time from the stepped reference edge (ref_start), which is
    nan for a record that does not settle where require_settled is false.
    """
    plusargs = manual_plusargs(band, icp_code, word, trim, cancel)
    period = 1 / (F_REF * word_ratio(word))
    first, error = first_feedback_edge(corner, fit, plusargs, vctrl, after=start_cycles * period, word=word,
                                       error_word=error_word)
    ref_start = first - (2 + error) * period
    record = run_model(corner, fit, "phase_step", tstop, plusargs, ref_start, step, preset=vctrl,
                       enable_at=ref_start - period / 2 if gate else 0.0, slow=False, step_after=step_after)
    ends, ppm = frequency_ppm(record["t"], record["phase"], F_REF * word_ratio(word), 16 / F_REF)
    stepped = ref_start + step_after / F_REF + step
    record.update({"ref_start": stepped, "ppm_t": ends, "ppm": ppm})
    try:
        record["settling"] = settled_at(ends, ppm, limit_ppm, 0.5e-6) - stepped
    except NotSettled:
        if require_settled:
            raise
        record["settling"] = math.nan
    return record


def cold_start(corner, fit, word=WORD, tstop=COLD_US * 1e-6, limit_ppm=100, margin=1e-6, start_at=0.0, drift=None,
               boost=None, lock_until=None, name="cold_start", require_lock=True):
    """Run the model from rest through reset, bias settle, band search, K_VCO count, acquisition
    and calibration; returns the record, the lock time from the reset release, the band, pump code
    and gain trim that the logic left, the time calibration froze, and the worst 16-cycle frequency
    error from the lock flag on.

    Without lock_until the lock time is judged over the whole record, which must run on for
    margin after calibration has frozen: a record that ends sooner has no lock time.

    Reset and the register writes are made in the first femtoseconds (+early), since the ring that
    paces them otherwise stays silent until start_at, so the reset release is the time origin.
    drift = (relative change per second, start, end) ramps the oscillator's free-running frequency
    and boost speeds up the slow path (see model_lines); the lock time is then taken from the
    record up to lock_until.
    """
    plusargs = ["+early", "+reset_ns=1"]
    if word != WORD:
        plusargs.append(f"+word={int(word)}")
    extra = ["lock", "hold", "band4", "band3", "band2", "band1", "band0", "icp3", "icp2", "icp1", "icp0",
             "g5", "g4", "g3", "g2", "g1", "g0", "vint", "frozen"]
    record = run_model(corner, fit, name, tstop, plusargs, 1e-9, preset=0.0, extra=extra, drift=drift,
                       boost=boost, start_at=start_at)
    target = F_REF * word_ratio(word)
    ends, ppm = frequency_ppm(record["t"], record["phase"], target, 16 / F_REF)
    record.update({"ppm_t": ends, "ppm": ppm})
    until = tstop if lock_until is None else lock_until
    inside = ends <= until + 1e-12
    record["frozen_at"] = first_high(record["t"], record["frozen"])
    trims = sum((record[f"g{k}"] > 0.5).astype(int) << k for k in range(6))
    record["trim_settled_at"] = last_change(record["t"], trims)
    try:
        if lock_until is None:
            # where calibration stays pending (an integer N), from the gain trim's last step
            event = record["frozen_at"] if not math.isnan(record["frozen_at"]) else record["trim_settled_at"]
            record["lock_time"] = settled_after(ends, ppm, limit_ppm, margin, event)
        else:
            record["lock_time"] = settled_at(ends[inside], ppm[inside], limit_ppm, margin)
        record["lock_note"] = ""
    except ModelError as error:
        if require_lock:
            raise
        record["lock_time"], record["lock_note"] = math.nan, str(error)
    last = np.flatnonzero(record["t"] <= until)[-1]
    level = lambda name: int(record[name][last] > 0.5)
    record["band"] = sum(level(f"band{k}") << k for k in range(5))
    record["icp_code"] = sum(level(f"icp{k}") << k for k in range(4))
    record["gain_trim"] = sum(level(f"g{k}") << k for k in range(5)) - 32 * level("g5")
    high = np.flatnonzero(record["lock"] > 0.5)
    record["lock_flag"] = float(record["t"][high[0]]) if high.size else math.nan
    # the worst frequency error over the windows from the lock flag on, none where it rises too late
    whole = high.size and ends[inside][-1] - 16 / F_REF >= record["lock_flag"]
    record["ppm_after_lock"] = (worst_after(ends[inside], ppm[inside], record["lock_flag"], 16 / F_REF)
                                if whole else math.nan)
    record["close"], record["vctrl_min_after_close"] = after_close(record["t"], record["hold"] / fit.vdd,
                                                                   record["vctrl"], until)
    return record


def after_close(t, hold, v, until):
    """First fall of hold (0 to 1) after it was high, and the least v from then to until."""
    t, hold = measure._wave(t, hold, "hold")
    v = measure._array(v, "v")
    if v.size != t.size:
        raise ModelError(f"{v.size} values against {t.size} times")
    high = np.flatnonzero(hold > 0.5)
    if high.size == 0:
        raise ModelError("hold never rises")
    falls = np.flatnonzero((hold[:-1] > 0.5) & (hold[1:] <= 0.5))
    falls = falls[falls >= high[0]]
    if falls.size == 0 or t[falls[0] + 1] > until:
        raise ModelError(f"hold does not fall before {until:.4g} s")
    k = falls[0] + 1
    after = (t >= t[k]) & (t <= until)
    return float(t[k]), float(v[after].min())


def drift_figures(record, start, limit_ppm=100):
    """Drift case from a record whose ramp starts at start: lock is held when the logic's lock
    stays high from the ramp's start to the end, vctrl stays inside the lock window, where the
    pump keeps its current (the model's pump has no such limit of its own), and the last half
    microsecond is within limit_ppm. The worst frequency error is taken over the windows that
    end after the ramp's start."""
    t, ends, ppm = record["t"], record["ppm_t"], record["ppm"]
    if not t[0] < start < t[-1] - 1e-6:
        raise ModelError(f"ramp start {start:.4g} s leaves less than 1 us of the record")
    after = t >= start
    during = ends > start
    tail = ends >= t[-1] - 0.5e-6
    vctrl = record["vctrl"][after]
    figures = {
        "ppm_worst": float(np.max(np.abs(ppm[during]))),
        "ppm_end": float(np.max(np.abs(ppm[tail]))),
        "vctrl_min": float(vctrl.min()),
        "vctrl_max": float(vctrl.max()),
        "vctrl_start": float(vctrl[0]),
        "vint_start": float(record["vint"][after][0]),
        "vint_end": float(record["vint"][-1]),
        "lock_all": bool(np.all(record["lock"][after] > 0.5)),
    }
    figures["held"] = (figures["lock_all"] and figures["ppm_end"] <= limit_ppm
                       and LOCK_WINDOW[0] <= figures["vctrl_min"] and figures["vctrl_max"] <= LOCK_WINDOW[1])
    return figures
