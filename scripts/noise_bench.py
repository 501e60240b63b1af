#!/usr/bin/env python3
import argparse
import importlib
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import modellib  # noqa: E402
import noise_budget as budget  # noqa: E402
import oscillator_bench  # noqa: E402
from benchlib import cpu_seconds, report  # noqa: E402

COLD_US = modellib.COLD_US
STAGES = 3
KICKS = 8
KICK_SPACING = 3
KICK_STEP = 5e-12
KICK_CHARGE = 1e-15
KICK_WIDTH = 5e-12
KICK_SETTLE = 12e-9
KICK_NODES = ("sp1", "sn1")
GATE_STEP = 0.005
GATE_TSTOP = 50e-9
GATE_SETTLE = 25e-9
WHITE_POINT = 1e9
NOISE_SWEEP = "dec 20 10k 1g"
OFFSET = 1e6
PUMP_WHITE_POINT = 25e6
DAC_HALF_CODE = 32
RETIMER_STAGES = 6


class BenchError(RuntimeError):
    pass


# measurement

def on_grid(frequency, density, grid):
    """A .noise density (per Hz) on the offsets, interpolated in log-log."""
    frequency, density = budget._spectrum(frequency, density, "density")
    if grid[0] < frequency[0] * 0.999 or grid[-1] > frequency[-1] * 1.001:
        raise BenchError(f"offsets outside the .noise sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))


def pump_duties(period, pfd_pulse, t_ref=1 / modellib.F_REF):
    """Fractions of a reference period in which UP, DN and the DAC drive cp in lock, at e = 0.

    UP runs from the reference edge, (2 + e) periods before div, to the end of the pfd's reset
    pulse; DN is dnoff, one period before div, and the reset pulse; the DAC runs four periods.
    """
    period, pfd_pulse = float(period), float(pfd_pulse)
    if not (0 < period < t_ref / 8) or not (0 <= pfd_pulse < period):
        raise BenchError(f"period {period:.4g} s or pfd pulse {pfd_pulse:.4g} s out of range")
    return {"up": (2 * period + pfd_pulse) / t_ref, "dn": (period + pfd_pulse) / t_ref, "dac": 4 * period / t_ref}


# record lengths within about 1.2 dB of 5000-period records at tt (runs/modulator_noise.txt); the
# residue with cancellation on is the slower to converge, and reads high when short
RECORD_PERIODS = {1: 1000, 0: 500}


def edge_sigma(white_relative, delay):
    """rms jitter of an edge through a path of gates, from each stage's white current noise.

    white_relative is S_i / I^2 (1/Hz) of the device that switches each stage; the noise charge
    gathered while a stage switches, S_i t / 2 over its delay t, shifts its edge by that charge over
    I, so the path's variance is S_i / I^2 times the path's delay over 2, whatever the split of stages.
    """
    if not (white_relative >= 0 and delay > 0):
        raise BenchError(f"relative noise {white_relative} or delay {delay} out of range")
    return math.sqrt(white_relative * delay / 2)


def modulator_shares(on, off, f_out, band=budget.BAND):
    """Jitter of the modulator's residue with cancellation on and off, and its fractional spur."""
    shares = {}
    for suffix, record in (("", on), ("_off", off)):
        missing = {"frequency", "phase_psd", "jitter_ps", "spur_dbc", "spur_hz"} - set(record)
        if missing:
            raise BenchError(f"modulator record lacks {sorted(missing)}")
        variance = budget.integrate_linear(record["frequency"], record["phase_psd"], band)
        shares[f"jitter_modulator{suffix}_ps"] = budget.jitter_ps(variance, f_out)
        shares[f"modulator_record{suffix}_jitter_ps"] = float(record["jitter_ps"])
    spur, offset = float(on["spur_dbc"]), float(on["spur_hz"])
    if not (math.isfinite(spur) and math.isfinite(offset)):
        raise BenchError(f"fractional spur {spur} dBc at {offset} Hz is not a figure")
    shares.update({"frac_spur_dbc": spur, "frac_spur_hz": offset})
    return shares


def load_modulator():
    try:
        return importlib.import_module("modulator_noise").modulator_record
    except (ImportError, AttributeError) as error:
        raise BenchError(f"the modulator's share needs scripts/modulator_noise.py with modulator_record: {error}") \
            from None


# decks

def noise_control(label, work, output, source, extra=()):
    # ngspice numbers a noise run's plots after the plots already held, so every run starts from none
    # and its spectra are then noise1
    data = work / f"{label}.txt"
    if data.exists():
        data.unlink()
    return [*extra, "destroy all", f"noise {output} {source} {NOISE_SWEEP} 1", "setplot noise1", f"wrdata {data} all",
            "destroy all"], data


def run_noise(bench, name, deck, runs):
    """One ngspice process with a .noise run for each (label, output, source, lines before it)."""
    control = [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", "option numdgt=15"]
    files = {}
    for label, output, source, extra in runs:
        lines, files[label] = noise_control(label, bench.work, output, source, extra)
        control += lines
    found = bench.ngspice(name, deck + control + ["quit", ".endc", ".end"])
    try:
        return found, {label: budget.read_noise(path) for label, path in files.items()}
    except budget.BudgetError as error:
        raise BenchError(f"{name}: {error}") from None


def ring_deck(bench, title, vctrl, vint):
    """The oscillator bench's circuit at vctrl, slow path released with its integrator free above a few hertz.

    The integrator's node sits on an inductor to its held value, so the operating point exists and its
    noise is kept; the slow path's input sees a quiet copy of vctrl, so that .noise refers the ring's
    own noise to vctrl through the ring alone.
    """
    deck = bench.circuit(title, forced=True)
    middle = oscillator_bench.MIDDLE
    replace = {
        f"vset setpoint 0 pwl(0 {middle} 1 {middle})": f"vset setpoint 0 dc {vctrl:.5f} ac 1",
        "xslow vdd vss vctrl release itune slowtune": "xslow vdd vss vslowin release itune slowtune",
    }
    for old, new in replace.items():
        if old not in deck:
            raise BenchError(f"the oscillator bench's circuit has no line {old!r}")
        deck[deck.index(old)] = new
    forced = [line for line in deck if line.startswith("vforce xslow.vint")]
    if len(forced) != 1:
        raise BenchError("the oscillator bench's circuit does not force the slow path's integrator")
    deck[deck.index(forced[0])] = "lfree xslow.vint vintheld 1meg"
    return deck + [f"vintheld vintheld 0 {vint:.5f}", f"vslowin vslowin 0 {vctrl:.5f}"]


def band_lines(bench, band):
    return [f"alter vcode{k} dc = {bench.vdd * ((band >> k) & 1)}" for k in range(5)]


def kick_run(bench, band, vctrl, kicks, label, tstop, step):
    """Clock edges at band and vctrl, with charge kicks (time, ring node, sign) of KICK_CHARGE."""
    deck = bench.circuit(f"ring impulse sensitivity, {label}")
    middle = oscillator_bench.MIDDLE
    deck[deck.index(f"vset setpoint 0 pwl(0 {middle} 1 {middle})")] = f"vset setpoint 0 {vctrl:.5f}"
    for node in KICK_NODES:
        corners = ["0 0"]
        for time, _, sign in (kick for kick in kicks if kick[1] == node):
            level = sign * KICK_CHARGE / KICK_WIDTH
            corners += [f"{time:.6g} 0", f"{time + 1e-12:.6g} {level:.6g}",
                        f"{time + 1e-12 + KICK_WIDTH:.6g} {level:.6g}", f"{time + 2e-12 + KICK_WIDTH:.6g} 0"]
        deck.append(f"ikick_{node} 0 xring.{node} pwl(" + " ".join(corners) + ")")
    data = bench.work / f"{label}.txt"
    if data.exists():
        data.unlink()
    control = [".control", "set num_threads=1", "set wr_vecnames", "option numdgt=15", *band_lines(bench, band),
               f"tran 1p {tstop:.6g} 0 {step:.4g}", f"wrdata {data} v(ck)", "quit", ".endc", ".end"]
    bench.ngspice(label, deck + control)
    wave = measure.read_wrdata(data, ["v(ck)"])
    t = wave["v(ck)"][0]
    if t[-1] < 0.999 * tstop:
        raise BenchError(f"{label}: stopped at {t[-1]:.4g} s of {tstop:.4g} s")
    return measure.crossings(*wave["v(ck)"], bench.vdd / 2, "rise")


def gate_gains(bench, band, vctrl, pbias, nbias):
    """Frequency per volt on the stage sources' gate (pbias) and the sinks' gate (nbias), each forced
    either side of its operating point with the other held there.

    The slow path stays held here, as in the kick runs, because its free integrator node stalls the
    transient once both gates are forced.
    """
    forced = bench.circuit(f"ring stage gates forced at band {band}, vctrl {vctrl:.4f}")
    middle = oscillator_bench.MIDDLE
    forced[forced.index(f"vset setpoint 0 pwl(0 {middle} 1 {middle})")] = f"vset setpoint 0 {vctrl:.5f}"
    forced += [f"vfp itune 0 dc {pbias:.6f}", f"vfn xring.nbias 0 dc {nbias:.6f}"]
    control = [".control", "set num_threads=1", "set wr_vecnames", "option numdgt=15", *band_lines(bench, band)]
    files = {}
    for gate in ("p", "n"):
        for sign in (-1, 1):
            data = bench.work / f"gate_{gate}{'+' if sign > 0 else '-'}.txt"
            if data.exists():
                data.unlink()
            files[(gate, sign)] = data
            control += [f"alter vfp dc = {pbias + (sign * GATE_STEP if gate == 'p' else 0):.6f}",
                        f"alter vfn dc = {nbias + (sign * GATE_STEP if gate == 'n' else 0):.6f}",
                        f"tran 10p {GATE_TSTOP:.4g} 0 10p", f"wrdata {data} v(ck)", "destroy all"]
    bench.ngspice("ring_gates", forced + control + ["quit", ".endc", ".end"])
    frequency = {}
    for key, data in files.items():
        wave = measure.read_wrdata(data, ["v(ck)"])
        t = wave["v(ck)"][0]
        if t[-1] < 0.999 * GATE_TSTOP:
            raise BenchError(f"{data.name}: stopped at {t[-1]:.4g} s of {GATE_TSTOP:.4g} s")
        edges = measure.crossings(*wave["v(ck)"], bench.vdd / 2, "rise")
        edges = edges[edges > GATE_SETTLE]
        if edges.size < 10:
            raise BenchError(f"{data.name}: {edges.size} clock edges after {GATE_SETTLE:.3g} s")
        frequency[key] = (edges.size - 1) / (edges[-1] - edges[0])
    return {gate: (frequency[(gate, 1)] - frequency[(gate, -1)]) / (2 * GATE_STEP) for gate in ("p", "n")}


def ring_noise(bench, band, vctrl, vint, f_target, grid, kicks=KICKS, spacing=KICK_SPACING, step=KICK_STEP):
    """The ring's free-running L(f) at band and vctrl, and the slow path's, from the oscillator bench's
    estimate.

    Stage sources and sinks: white noise through the impulse sensitivity of charge kicks on the nodes
    that they drive; flicker, slow against the period, through the frequency per ampere of one device
    (the forced gate's gain over three stages' gm). Bias and tuning network: .noise of the frequency that the two stage gates set, each through
    its forced gain, with the slow path's devices taken out as their own share.
    """
    deck = ring_deck(bench, f"ring noise at band {band}, vctrl {vctrl:.4f}", vctrl, vint)
    found = bench.ngspice("ring_op", deck + [".control", "set num_threads=1", *band_lines(bench, band), "op",
                                             "let pb = v(itune)", "let nb = v(xring.nbias)",
                                             "echo \"pbias = $&pb\"", "echo \"nbias = $&nb\"", "quit", ".endc",
                                             ".end"])
    if "pbias" not in found or "nbias" not in found:
        raise BenchError("ring: no operating point of pbias and nbias")
    pbias, nbias = found["pbias"], found["nbias"]

    # stage source and sink replicas at the operating bias: gm, then white and flicker
    replica = oscillator_bench.ring_noise_deck(bench, pbias, nbias)
    steps = []
    for name, offset in (("low", -GATE_STEP), ("high", GATE_STEP)):
        steps += [f"alter vgp dc = {pbias + offset:.6f}", f"alter vgn dc = {nbias + offset:.6f}", "op",
                  "let ip = -i(vsp)", "let inn = i(vsn)", f"echo \"ip_{name} = $&ip\"", f"echo \"in_{name} = $&inn\""]
    steps += [f"alter vgp dc = {pbias:.6f}", f"alter vgn dc = {nbias:.6f}"]
    currents, spectra = run_noise(bench, "ring_stage_noise", replica, [
        ("stage_source", "v(op)", "vgp", steps), ("stage_sink", "v(on)", "vgn", [])])
    stage = {}
    for kind, label in (("p", "stage_source"), ("n", "stage_sink")):
        names = [f"i{kind}_low", f"i{kind}_high"]
        if any(name not in currents for name in names):
            raise BenchError(f"ring: no replica currents {names}")
        gm = abs(currents[names[1]] - currents[names[0]]) / (2 * GATE_STEP)
        density = (spectra[label]["onoise"] / 1e6) ** 2
        white, flicker = budget.split_white(spectra[label]["frequency"], density, WHITE_POINT)
        stage[kind] = {"gm": gm, "white": white,
                       "flicker": on_grid(spectra[label]["frequency"], np.maximum(flicker, 1e-300), grid),
                       "at_offset": float(np.interp(OFFSET, spectra[label]["frequency"], density))}

    gains = gate_gains(bench, band, vctrl, pbias, nbias)

    # bias and tuning network as frequency noise, referred to vctrl by .noise's own gain
    network = deck + [f"bfrequency fnoise 0 v = {gains['p']:.6e}*v(itune) + {gains['n']:.6e}*v(xring.nbias)"]
    _, spectra = run_noise(bench, "ring_bias_noise", network, [("ring_frequency", "v(fnoise)", "vset",
                                                                band_lines(bench, band))])
    noise = spectra["ring_frequency"]
    slow_part = budget.device_power(noise, ".xslow.")
    s_bias = on_grid(noise["frequency"], noise["onoise"] ** 2 - slow_part, grid)
    s_slow = on_grid(noise["frequency"], slow_part, grid)
    kvco_gates = float(np.interp(OFFSET, noise["frequency"], noise["onoise"] / noise["inoise"]))

    # impulse sensitivity where the stage 1 source and sink meet their switches, kicks alternating
    # between the two nodes; a kick on sn1 draws charge, as the sink does
    count = len(KICK_NODES) * kicks
    tstop = KICK_SETTLE + (count + 2) * spacing / (0.8 * f_target)
    edges = kick_run(bench, band, vctrl, [], "kick_reference", tstop, step)
    period = float(np.median(np.diff(edges[-count * spacing:])))
    first = edges.size - count * spacing - spacing
    if first < 5:
        raise BenchError(f"{edges.size} reference edges are too few for {count} kicks {spacing} apart")
    index = [first + k * spacing for k in range(count)]
    phases = np.arange(kicks) / kicks
    plan = [(edges[i] + phases[k // 2] * period, KICK_NODES[k % 2], 1 if k % 2 == 0 else -1)
            for k, i in enumerate(index)]
    kicked = kick_run(bench, band, vctrl, plan, "kick_kicked", tstop, step)
    steps = measure.kick_steps(edges, kicked, index, spacing, period, KICK_CHARGE)
    sensitivity = {"p": steps[0::2], "n": steps[1::2]}

    parts = {}
    for kind, name in (("p", "sources"), ("n", "sinks")):
        slow_gain = gains[kind] / (STAGES * stage[kind]["gm"])
        parts[f"{name}_white"] = budget.stage_phase(grid, sensitivity[kind], stage[kind]["white"],
                                                    np.zeros(grid.size), STAGES)
        parts[f"{name}_flicker"] = budget.flicker_phase(grid, slow_gain, stage[kind]["flicker"], STAGES)
    parts["bias"] = budget.phase_from_frequency_noise(grid, s_bias)
    l_slow = budget.phase_from_frequency_noise(grid, s_slow)

    at = lambda values: float(np.exp(np.interp(math.log(OFFSET), np.log(grid), np.log(values))))
    dbc = lambda values: 10 * math.log10(at(values))
    total = sum(parts.values())
    figures = {
        "ring_f_mhz": 1 / period / 1e6,
        "ring_kicks": kicks,
        "ring_kick_spacing": spacing,
        **{f"isf_{node}_rms_rad_per_fc": float(np.sqrt(np.mean(sensitivity[kind] ** 2))) * 1e-15
           for kind, node in zip("pn", KICK_NODES)},
        "gate_gain_pbias_mhz_per_v": gains["p"] / 1e6,
        "gate_gain_nbias_mhz_per_v": gains["n"] / 1e6,
        "kvco_gates_mhz_per_v": kvco_gates / 1e6,
        "vctrl_noise_nv_per_rthz": math.sqrt(at(s_bias)) / kvco_gates * 1e9,
        "source_gm_ms": stage["p"]["gm"] * 1e3,
        "sink_gm_ms": stage["n"]["gm"] * 1e3,
        "source_white_pa_per_rthz": math.sqrt(stage["p"]["white"]) * 1e12,
        "source_1mhz_pa_per_rthz": math.sqrt(stage["p"]["at_offset"]) * 1e12,
        "sink_white_pa_per_rthz": math.sqrt(stage["n"]["white"]) * 1e12,
        "sink_1mhz_pa_per_rthz": math.sqrt(stage["n"]["at_offset"]) * 1e12,
    }

    # the kicks' own slow gain, which the flicker terms do not use, beside the forced gates'
    for kind, name in (("p", "sources"), ("n", "sinks")):
        mean = float(np.mean(sensitivity[kind]))
        figures[f"isf_gain_{name}_mhz_per_v"] = abs(STAGES * mean * stage[kind]["gm"] / (2 * np.pi)) / 1e6
    figures.update({f"ring_{name}_dbc": dbc(values) for name, values in parts.items()})
    figures["ring_phase_noise_dbc"] = dbc(total)
    figures["slowtune_1mhz_dbc"] = dbc(l_slow)
    return total, l_slow, figures


def pump_noise(corner, bias, icp_code, trim, vlock, grid, duties):
    """Time-averaged current noise (A^2/Hz) into cp of the pump and DAC, each state from .noise."""
    levels = lambda names, value: modellib.static_levels(corner, names, value)
    therm = (1 << (DAC_HALF_CODE >> 3)) - 1
    lines = corner.prologue("pump and dac output current noise") + [
        "vpd pd 0 {vdd}", "vsel1 sel1 0 0", "vsel0 sel0 0 {vdd}",
        "xbias vdd vss pd sel1 sel0 iref_cp iref_dac iref_ring iref_sd vpre bias",
        "xload_ring iref_ring iref_ring vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xload_sd iref_sd iref_sd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        *levels(["icp3", "icp2", "icp1", "icp0"], icp_code),
        *levels(["t6", "t5", "t4", "t3", "t2", "t1", "t0"], therm),
        *levels(["b2", "b1", "b0"], DAC_HALF_CODE & 7),
        *levels(["g5", "g4", "g3", "g2", "g1", "g0"], trim & 63),
        "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}", "vdacen dacen 0 0",
        "xpumpdac vdd vss up upb dn dnb dacen t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 g5 g4 g3 g2 g1 g0 icp3 icp2 icp1 icp0"
        " iref_cp iref_dac out pump_dac",
        f"vout out 0 dc {vlock:.5f} ac 1",
        "fsense 0 isense vout 1",
        "rsense isense 0 1meg",
    ]
    vdd = corner.vdd
    states = {
        "off": [],
        "up": [f"alter vup dc = {vdd}", "alter vupb dc = 0"],
        "dn": [f"alter vdn dc = {vdd}", "alter vdnb dc = 0"],
        "dac": [f"alter vdacen dc = {vdd}"],
    }
    reset = ["alter vup dc = 0", f"alter vupb dc = {vdd}", "alter vdn dc = 0", f"alter vdnb dc = {vdd}",
             "alter vdacen dc = 0"]
    control = ["set wr_vecnames", "set wr_singlescale"]
    files = {}
    for state, setting in states.items():
        data = corner.work / f"pump_{state}.txt"
        if data.exists():
            data.unlink()
        files[state] = data
        control += reset + setting + ["op", f"let i_{state} = i(vout)", f"echo \"i_{state} = $&i_{state}\"",
                                      "destroy all", f"noise v(isense) vout {NOISE_SWEEP} 1", "setplot noise1",
                                      f"wrdata {data} all", "destroy all"]
    values, _ = modellib.run_deck(corner, "pump_noise", lines, control, [f"i_{state}" for state in states])
    currents = {state: values[f"i_{state}"] - values["i_off"] for state in states}
    if not (currents["up"] > 0 > currents["dn"] and currents["dac"] < 0):
        raise BenchError(f"pump and dac currents of the wrong sign at the lock point: {currents}")
    total = np.zeros_like(grid)
    figures = {}
    idle = 1 - sum(duties.values())
    for state, path in files.items():
        try:
            spectrum = budget.read_noise(path)
        except budget.BudgetError as error:
            raise BenchError(str(error)) from None
        density = (spectrum["onoise"] / 1e6) ** 2
        white, flicker = budget.split_white(spectrum["frequency"], density, PUMP_WHITE_POINT)
        duty = idle if state == "off" else duties[state]
        total += budget.switched_current(white, on_grid(spectrum["frequency"], np.maximum(flicker, 1e-300), grid),
                                         max(duty, 0.0))
        figures[f"pump_{state}_white_pa_per_rthz"] = math.sqrt(white) * 1e12
        figures[f"pump_{state}_1mhz_pa_per_rthz"] = math.sqrt(np.interp(OFFSET, spectrum["frequency"], density)) * 1e12
        if state != "off":
            figures[f"pump_{state}_ua"] = abs(currents[state]) * 1e6
    figures["pump_dac_1mhz_pa_per_rthz"] = math.sqrt(np.interp(OFFSET, grid, total)) * 1e12
    return total, figures


def filter_noise(corner, bias, band, icp_code, vlock, grid):
    """Voltage noise (V^2/Hz) at vctrl of the filter's own devices, loaded as in the loop, cp open."""
    levels = lambda names, value: modellib.static_levels(corner, names, value)
    lines = corner.prologue("filter noise at vctrl") + [
        "vhold hold 0 0",
        f"vpre vpre 0 {vlock:.5f}",
        f"vlock lock 0 dc {vlock:.5f} ac 1",
        "xfilter vdd vss hold vpre cp vctrl filter",
        "lload lock cp 1k",
        f"icp iref_cp 0 {bias['iref_cp']:.6e}",
        f"idac iref_dac 0 {bias['iref_dac']:.6e}",
        f"iring iref_ring 0 {bias['iref_ring']:.6e}",
        *levels(["icp3", "icp2", "icp1", "icp0"], icp_code),
        *levels(["band4", "band3", "band2", "band1", "band0"], band),
        *levels(["t6", "t5", "t4", "t3", "t2", "t1", "t0", "b2", "b1", "b0"], 0),
        *levels(["g5", "g4", "g3", "g2", "g1", "g0"], 0),
        *levels(["o5", "o4", "o3", "o2", "o1", "o0"], 0),
        "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
        "vdacen dacen 0 0", "vsa sa 0 0", "vsb sb 0 0",
        "xpumpdac vdd vss up upb dn dnb dacen t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 g5 g4 g3 g2 g1 g0 icp3 icp2 icp1 icp0"
        " iref_cp iref_dac cp pump_dac",
        "xsigndet vdd vss cp sa sb sign o5 o4 o3 o2 o1 o0 signdet",
        "csign sign vss 5f",
        "xring vdd vss vctrl band4 band3 band2 band1 band0 iref_ring ringout ring_pbias ring",
        "xbuffer vdd vss ringout ck buffer",
        "cw_ringout ringout vss 5f",
        f"cload ck vss {modellib.CLOCK_LOAD[0]}",
    ]
    data = corner.work / "filter_noise.txt"
    if data.exists():
        data.unlink()
    control = ["set wr_vecnames", "set wr_singlescale", f"noise v(vctrl) vlock {NOISE_SWEEP} 1", "setplot noise1",
               f"wrdata {data} all"]
    modellib.run_deck(corner, "filter_noise", lines, control)
    try:
        spectrum = budget.read_noise(data)
        density = budget.device_power(spectrum, ".xfilter.")
    except budget.BudgetError as error:
        raise BenchError(str(error)) from None
    resistors = sum(d ** 2 for name, d in spectrum["devices"].items() if ".xfilter.xr" in name)
    s_filter = on_grid(spectrum["frequency"], density, grid)
    figures = {"filter_1mhz_nv_per_rthz": math.sqrt(np.interp(OFFSET, grid, s_filter)) * 1e9,
               "filter_resistors_share_pct": 100 * float(np.interp(OFFSET, spectrum["frequency"], resistors)
                                                        / np.interp(OFFSET, spectrum["frequency"], density))}
    return s_filter, figures


def divider_noise(corner, period, grid):
    """Edge-time noise (s^2/Hz) of the retimer's div edge: ck to div delay from a transient, the
    switching devices' current noise from .noise."""
    lines = corner.prologue("retimer ck to div delay") + [
        ".option method=trap",
        f"vck cksrc 0 pulse(0 {corner.vdd} 0 30p 30p {period / 2 - 30e-12:.5e} {period:.5e})",
        "xbck cksrc vss vss vdd vdd ck sky130_fd_sc_hd__buf_2",
        f"vdivraw divraw 0 pwl(0 0 {2.3 * period:.5e} 0 {2.3 * period + 30e-12:.5e} {corner.vdd})",
        "vhold hold 0 0",
        "xretimer vdd vss ck divraw div dnoff dacen sa sb dck hold retimer",
        "cck ck vss 20f",
    ]
    control = [f"tran 2p {12 * period:.5e} 0 4p",
               f"meas tran t_div when v(div)={corner.vdd / 2} rise=1",
               "let div_at = t_div", "echo \"div_at = $&div_at\""]
    control.append(f"wrdata {corner.work / 'retimer_edges.txt'} v(ck)")
    values, _ = modellib.run_deck(corner, "retimer_delay", lines, control, ["div_at"])
    waves = measure.read_wrdata(corner.work / "retimer_edges.txt", ["ck"])
    clock = measure.crossings(*waves["ck"], corner.vdd / 2, "rise")
    before = clock[clock < values["div_at"]]
    if before.size == 0:
        raise BenchError("no ck edge before the div edge")
    delay = values["div_at"] - before[-1]
    if not 0 < delay < period:
        raise BenchError(f"ck to div delay {delay:.4g} s is not inside one period")

    # on devices of the kit flop's stages, drain at half the supply
    lines = corner.prologue("switching device noise") + [
        "vgn gn 0 dc {vdd} ac 1", "vgp gp 0 dc 0 ac 1", "vdn dn 0 {vdd/2}", "vdp dp 0 {vdd/2}",
        "vsn sn dn 0", "vsp sp dp 0",
        "xn sn gn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
        "xp sp gp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
        "fn 0 on vsn 1", "rn on 0 1meg", "fp 0 op vsp 1", "rp op 0 1meg",
    ]
    files = {kind: corner.work / f"switch_{kind}.txt" for kind in ("n", "p")}
    control = ["set wr_vecnames", "set wr_singlescale", "op", "let i_n = i(vsn)", "let i_p = -i(vsp)",
               "echo \"i_n = $&i_n\"", "echo \"i_p = $&i_p\""]
    for kind, path in files.items():
        control += ["destroy all", f"noise v(o{kind}) vg{kind} {NOISE_SWEEP} 1", "setplot noise1", f"wrdata {path} all",
                    "destroy all"]
    currents, _ = modellib.run_deck(corner, "switch_noise", lines, control, ["i_n", "i_p"])
    white, flicker = [], []
    for kind, path in files.items():
        try:
            spectrum = budget.read_noise(path)
        except budget.BudgetError as error:
            raise BenchError(str(error)) from None
        scale = currents[f"i_{kind}"] ** 2
        w, f = budget.split_white(spectrum["frequency"], (spectrum["onoise"] / 1e6) ** 2, WHITE_POINT)
        white.append(w / scale)
        flicker.append(on_grid(spectrum["frequency"], np.maximum(f, 1e-300), grid) / scale)
    sigma = edge_sigma(np.mean(white), delay)
    s_time = budget.edge_time_noise(grid, sigma, (flicker[0] + flicker[1]) / 2 / RETIMER_STAGES, delay)
    return s_time, {"retimer_delay_ps": delay * 1e12, "retimer_edge_fs": sigma * 1e15}


def phase_plot(path, grid, curves, modulator, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=80)
    for name, values in curves.items():
        style = {"color": "k", "lw": 1.6} if name == "devices" else {"lw": 1}
        axes.semilogx(grid, budget.dbc(values), label=name, **style)
    for name, (frequency, values) in modulator.items():
        inside = (frequency >= grid[0]) & (frequency <= grid[-1])
        axes.semilogx(frequency[inside], budget.dbc(values[inside]), label=name, lw=0.6, alpha=0.8)
    axes.set_xlim(grid[0], grid[-1])
    axes.set_ylim(-170, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--word", type=float, default=modellib.N_NOMINAL, help="division ratio, 11.0 to 22.0")
    parser.add_argument("--work", default=None)
    parser.add_argument("--no-modulator", action="store_true",
                        help="design runs: device noise alone, without jitter_ps")
    parser.add_argument("--kicks", type=int, default=KICKS)
    parser.add_argument("--kick-spacing", type=int, default=KICK_SPACING)
    parser.add_argument("--kick-step", type=float, default=KICK_STEP, help="largest time step of the kick runs, s")
    args = parser.parse_args()

    corner = modellib.Corner.from_environment(args.work)
    word = modellib.frequency_word(args.word)
    n = modellib.word_ratio(word)
    target = modellib.F_REF * n
    record = None if args.no_modulator else load_modulator()

    # the loop as the cold start leaves it, as the model bench finds it
    fit, info = modellib.fit_corner(corner, target)
    scale = (fit.i_up + fit.i_dn) / 2 / modellib.pump_current(fit.icp_code)
    ring, cold = modellib.shared_start(corner, fit, target, word, COLD_US * 1e-6)
    band, code, trim = cold["band"], cold["icp_code"], cold["gain_trim"]
    vlock, kvco = modellib.lock_point(fit, band, target)
    sweep = info["sweep"]
    if (band, code) != (info["band"], fit.icp_code):
        sweep = modellib.measure_filter(corner, info["bias"], band, vlock, code)
    icp = scale * modellib.pump_current(code)
    loop_check = modellib.loop_figures(sweep["frequency"], sweep["z_loaded"], icp, kvco, n)
    report({"lock_band": band, "lock_icp_code": code, "lock_gain_trim": trim, "lock_vctrl_v": vlock,
            "lock_kvco_mhz_per_v": kvco / 1e6, "bandwidth_mhz": loop_check["unity_hz"] / 1e6,
            "phase_margin_deg": loop_check["margin_deg"], "loop_cpu_s": cpu_seconds()})

    grid = budget.offsets()
    loop = budget.open_loop(grid, budget.impedance_at(sweep["frequency"], sweep["z_loaded"], grid), icp, kvco, n)

    # device noise
    oscillator = oscillator_bench.Bench(corner.work)
    l_ring, l_slow, figures = ring_noise(oscillator, band, vlock, fit.slow_held, target, grid, args.kicks,
                                         args.kick_spacing, args.kick_step)
    report({**figures, "ring_cpu_s": cpu_seconds()})
    duties = pump_duties(1 / target, fit.pfd_pulse)
    s_pump, figures = pump_noise(corner, info["bias"], code, trim, vlock, grid, duties)
    report(figures)
    s_filter, figures = filter_noise(corner, info["bias"], band, code, vlock, grid)
    report(figures)
    s_edge, figures = divider_noise(corner, 1 / target, grid)
    report(figures)

    curves = {
        "ring": budget.oscillator_phase(l_ring, loop),
        "pump_dac": budget.current_phase(s_pump, loop, icp, n),
        "filter": budget.vctrl_phase(grid, s_filter, loop, kvco),
        "slowtune": budget.oscillator_phase(l_slow, loop),
        "divider": budget.edge_phase(grid, s_edge, loop, target),
    }
    shares = {f"jitter_{name}_ps": budget.jitter_ps(budget.integrate(grid, values), target)
              for name, values in curves.items()}
    curves["devices"] = sum(curves.values())
    shares["jitter_devices_ps"] = budget.total_ps(shares.values())
    report({**shares, "devices_1mhz_dbc": float(np.interp(OFFSET, grid, budget.dbc(curves["devices"])))})

    # the modulator's residue, cancellation on and off, at the trim the cold start left
    modulator = {}
    if record is not None:
        records = {cancel: record(corner, fit, band, code, trim, word, cancel, seed=1, periods=RECORD_PERIODS[cancel],
                                  log=lambda text: print(text, file=sys.stderr))
                   for cancel in (1, 0)}
        found = modulator_shares(records[1], records[0], target)
        on = budget.total_ps([shares["jitter_devices_ps"], found["jitter_modulator_ps"]])
        off = budget.total_ps([shares["jitter_devices_ps"], found["jitter_modulator_off_ps"]])
        report({**found, "jitter_ps": on, "jitter_cancel_off_ps": off, "cancel_gain_db": budget.cancel_gain_db(off, on)})
        modulator = {"modulator, cancellation on": (np.asarray(records[1]["frequency"], dtype=float),
                                                    np.asarray(records[1]["phase_psd"], dtype=float)),
                     "modulator, cancellation off": (np.asarray(records[0]["frequency"], dtype=float),
                                                     np.asarray(records[0]["phase_psd"], dtype=float))}

    title = (f"output phase noise by source, {corner.name}, N = {n:g} ({target / 1e6:.3f} MHz)\n"
             "estimate from device noise, model loop" + ("" if modulator else ", modulator not run"))
    phase_plot(corner.work / "phase_noise.png", grid, curves, modulator, title)
    report({"cpu_s": cpu_seconds()})


if __name__ == "__main__":
    try:
        main()
    except (BenchError, modellib.ModelError, measure.MeasureError, budget.BudgetError,
            oscillator_bench.BenchError, KeyError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
