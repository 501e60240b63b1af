# diptych

diptych is a fractional-N charge-pump PLL for the core clock of an inference accelerator on
SKY130. It synthesises 0.55 to 1.1 GHz from a 50 MHz reference in steps of 763 Hz, from one
1.8 V supply (±5 %) over −40 to 125 °C, with a 2 MHz loop bandwidth. The bandwidth is kept wide
by cancelling the modulator's quantization error: in every reference cycle a current-steering
DAC sinks the charge that the pump delivers because of the divider's accumulated error, so that
I_CP·T_VCO = I_DAC·T_DAC. A retiming divider sets the DAC pulse to four VCO periods, overlapping
the pump pulse, and a fixed one-period DN offset keeps the pump on one side of its
characteristic. Once the loop has closed, a slow integrator (`spice/slowtune.spice`) holds
vctrl near 0.85 V through a second tuning input on the ring, so that at the tt, ss and ff
corners (the drift row) the band chosen at start-up still suits as the supply and the die
temperature drift. On slow silicon a band kept at 1.71 V and −40 °C does not reach the target
inside the 0.60 to 1.10 V lock window once the supply rises to 1.89 V, a limitation listed in
the datasheet.

```
 ref ──►┌─────┐ up ┌──────┐ cp ┌────────┐ vctrl ┌──────┐   ┌────────┐
        │ pfd │───►│ pump │───►│ filter │──────►│ ring │──►│ buffer │──┬──► ck (clk_out)
 div ──►│     │ dn │      │ ▲  └────────┘       └──────┘   └────────┘  │
   ▲    └─────┘───►└──────┘ │ sinks     cp ──► signdet ──► sign        │
   │      ▲ dnoff           │                                          │
   │    ┌──────────┐      ┌─────┐ code ┌──────────────────────┐        │
   └────│ retimer  │─────►│ dac │◄─────│ pll_ctrl (SV): dsm,  │◄─ dck  │
        │ r0..r7   │dacen └─────┘ trim │ lms, band search,    │        │
        └──────────┘◄── divraw ◄─┐     │ lock detect, seq,regs│◄─ count│
                                 │     └──────────────────────┘        │
                     divider (4 TSPC 2/3 cells, 8..31) ◄───────────────┤
                     fcount (÷2 and Gray counter) ◄────────────────────┘
```

The analog blocks are hand-written SPICE subcircuits in `spice/`, one a file, on the kit's
devices, with the reason for each size beside the device. `spice/pll_core.spice` joins them.
The pump and the DAC are one cell, `pump_dac`, drawn by `layout/pump_dac.py` (klayout.db) and
checked by Magic and netgen through signoff; every bench simulates its extracted netlist.
The control logic is `rtl/pll_ctrl.sv` with its modules in `rtl/`. The behavioural model is in
`model/`: a Verilog-A oscillator compiled by OpenVAF, behavioural PFD, pump, DAC and dividers,
the kit's filter and `pll_ctrl` through d_cosim.

## Results

Figures of `signoff run signoff/diptych.toml` and `signoff run signoff/pump_dac.toml`, run by
`.ci/run` on a clean clone of commit 225d567 with an empty HOME. Every bench simulates the
extracted netlist of the drawn pump_dac (capacitance only, fingers merged) and the schematic of
every other block, with estimated wire loads. Every band figure is taken at the band that the
band search keeps for 965.625 MHz at the corner. The model rows come from the model fitted at
each corner to that run's own block simulations, and judge the loop that the model's cold
start leaves, from rest, with the band and pump code that the logic chose. Every row that is
missed or not built yet stands in `signoff/pending` with its reason. A transient run's devices
are noiseless, so the jitter row is an estimate from simulated sensitivities and device noise,
referred to the output through the model's loop (the noise bench).

| Row | Limit | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|---|
| band_low, lowest band at vctrl 0.60 to 1.10 V | at most 550 MHz | 421.0 | 366.9 | 486.9 | oscillator bench | schematic |
| band_high, highest band at vctrl 0.60 to 1.10 V | at least 1100 MHz | 1390.1 | 1168.4 | 1536.8 | oscillator bench | schematic |
| band_overlap, least overlap of adjacent bands | at least 3 % | 6.67 | 3.92 | 9.06 | oscillator bench | schematic |
| drift_follow, supply and temperature drift of the kept band inside the loop's pull and the slow path's range | margin at least 0 % | 8.51 | 1.27 | 6.61 | oscillator bench, the worse of bands 7 and 8 at ff | schematic |
| bandwidth, open-loop unity gain of the loop the cold start leaves | 1.4 to 2.8 MHz | 2.073 | 1.974 | 2.275 | model bench | model fitted to the blocks at the corner |
| phase_margin, of the same loop | at least 50° | 54.4 | 53.2 | 55.0 | model bench | model fitted to the blocks at the corner |
| lock_time, from reset release with the ring at rest to 100 ppm | at most 10 µs | 7.80 | 8.98 | 7.70 | model bench | model fitted to the blocks at the corner |
| drift_lock, lock held through the drift ramp after the cold start | 1 | 1 | 1 | 1 | drift bench, 10 µs ramp standing for 100 µs | model fitted to the blocks at the corner |
| ref_spur, pump ripple with the oscillator gain | at most −32 dBc | −42.2 | −41.7 | −36.2 | pump bench | extracted pump_dac, schematic blocks |
| lock_typical, lock_corners, transistor loop holds lock | at most 100 ppm | 28.3 | 25.9 | 32.6 | loop bench, 300 ps step after 25 cycles in lock from presets | extracted pump_dac, schematic charge path, behavioural oscillator and dividers fitted at the corner |
| agreement, model against transistors | at most 20 % | 5.1 | 4.6 | 8.2 | loop bench | the same against the model |
| cycles_typical, cycles_corners, wrong counts and wrong-signed corrections | 0 | 0 | 0 | 0 | cycles bench, ten reference cycles from lock | extracted pump_dac, every other block on transistors |
| power, analog blocks in lock | at most 22 mW | 5.43 | 4.75 | 6.33 | cycles bench | the same, logic excluded |
| duty, worst of ten mismatch samples | 47 to 53 % | 48.34 | 47.77 | 49.05 | buffer bench | schematic |
| dac_match, DAC charge step against the pump's after trim, worst of ten mismatch samples | at most 3 % | 2.40 | 2.73 | −2.41 | match bench, trims from −20 and +20 % starts (`signoff/pump_dac.toml`) | extracted pump_dac, schematic sign detector, retimer, PFD and filter |
| logic_bench, failed checks of 341 | 0 | 0 |  |  | logic bench | RTL in Icarus |
| logic_reset, unknown outputs after reset | 0 | 0 |  |  | logic bench | RTL in Icarus |
| jitter, 10 kHz to 25 MHz at 965.625 MHz, missed | at most 15 ps | 19.93 | 17.28 | 21.47 | noise bench | model loop fitted at the corner, estimate from device noise |
| cancel_gain, stretch, jitter with cancellation off against on | at least 6 dB | 9.61 | 9.81 | 10.27 | noise bench, the same runs | the same, with the model's quantization noise |
| frac_spur, stretch, an upper bound where no line stands out | at most −40 dBc | −56.9 | −58.2 | −54.6 | noise bench, the same runs | model |
| setup_slack, worst of slow and fast, 5 % derate | at least 0 ns | 0.330 |  |  | flow bench | routed logic |
| hold_slack, worst of slow and fast, 5 % derate | at least 0 ns | 0.086 |  |  | flow bench, the same run | routed logic |
| route_violations, after detailed routing | 0 | 0 |  |  | flow bench, the same run | routed logic |

The power row is judged at tt; ss and ff are that run's own figures. The loop, cycles and pump
benches preset the band and pump code that the logic leaves in the model's cold start at each
corner: bands 5, 2 and 8 with pump codes 2, 3 and 0 at tt, ss and ff, the model bench's lock
band at every corner. At ff band 8 lies within one count of its 10-cycle search step, so the
logic may keep band 7 there as well, as the settled-read rule does; the oscillator bench judges
both. At band 8 the agreement at ff first read 21.6 % (17.1 % at band 7), because the step
came at the first comparison after a gated start, where the model's DAC sank its share and the
idle transistor DAC did not; both runs now take the step after 25 reference cycles in lock
(`runs/agreement_attempts.txt`). The
model bench prints the ring's measured start (1.14, 1.33 and 1.03 µs) and the least vctrl
after the loop closes (0.849, 0.752 and 0.891 V). The loop bench prints the mean reference
edge against r3 (−0.074, −0.063 and −0.079 periods at tt, ss and ff, against the 0.05 aim,
which stays in `signoff/pending`). `make loop-words` runs the loop bench at five words at
every corner (`runs/loop_words.txt`, runs of bff0114, before the step from lock): lock holds at every one, within
69.8 ppm, and the agreement reads 12.3 to 17.4 %. `make cold-starts` runs the model's cold start at every 0.5 of N from 11.0
to 22.0, at eight more words from 11.1 to 12.2 and at 19.3125 at every corner, on the model
fitted once a corner at 19.3125, each record running until calibration has frozen and 1 µs
more (`runs/model_cold_starts.txt`, runs of dc7a46d, schematic pump and DAC): at ss every one
locks within 9.42 µs, and at tt and ff 13 of 64 miss, listed in `signoff/pending`
(cold_start_words). The quiet ring that
meets the phase-noise budget misses the band and drift rows, so it is kept as a record in
`runs/ring_quiet/` and the ring above is the one of the corner work. Records of runs too long
for CI and the attempts at the rows still missed are in `runs/`.

The ring in the design estimates −82.9 dBc/Hz at 1 MHz at its lock point at tt, which alone
gives 16.4 ps of the jitter, and the pump and DAC 10.7 ps. The jitter row therefore stays in
`signoff/pending` until the ring is replaced; its three attempts are in
`runs/jitter_attempts.txt`, where the quiet ring of `runs/ring_quiet/` brings it to 10.97 ps.
With cancellation off the same estimate reads 60.3 ps at tt. The loop bench's frequency stays
within 471.6 ppm with cancellation off against 35.1 ppm with it on, at the commit of that record
(`runs/loop_tt_cancel_off.txt`), and the cycles bench on transistors still counts and corrects
without error (`runs/cycles_tt_cancel_off.txt`). The block benches at the crossings of the ranges are in
`runs/crossings.txt`. The datasheet (`doc/datasheet.rst`) gives every row and the power by
block.

`signoff run signoff/pump_dac.toml` judges the drawn cell: DRC clean in Magic's full rules
and the kit's KLayout deck, LVS matched by netgen (212 devices, 30 ports), 19414 µm², 1699 fF
of extracted wiring, and its planted layout fault caught by LVS. Its row dac_match is met in
all 30 mismatch samples (the .ci/run of 225d567, as in those of f523269 and fabb0ed; `runs/match_ci_b26ed33.txt`
has an earlier run), and that configuration ends SIGNOFF PASS. The loop configuration does not
run the match bench, whose samples cost about 2 CPU minutes each, so its own dac_match row
stays in `signoff/pending`.
That `.ci/run` took 1956 s on eight cores, the two configurations one after the other (1566 s
and 356 s), and 191.5 CPU minutes (user and system of every child, 152.4 and 38.5 of them in the
two configurations). The run of f523269 before it, with every other figure the same and the
loop bench's step taken without the 25 cycles in lock, took 2771 s and 260.2 CPU minutes on
the same machine, and earlier clean clones 196.3 to 201.3 CPU minutes, so CI's CPU time is not
reliably under the 200 CPU minutes that a two-core machine allows and stands in
`signoff/pending` (ci_cpu_time); the cuts tried and where the time goes are in
`runs/ci_time_attempts.txt`. The loop configuration ended SIGNOFF
OPEN, with every failed item in `signoff/pending`, and the analog configuration SIGNOFF PASS.
On a machine about twice as slow (its model fit 315 to 387 CPU s against 97.5), the clean-clone
`.ci/run` of e0b48e8 took 97 minutes and 588 CPU minutes (118 and 684 beside a `make lock`), and the model,
noise and flow benches ran past their time-outs; `signoff/diptych.toml` now sets patience = 3,
which triples every bench's time-out, as `signoff/pump_dac.toml` sets 4. So set, with the two
configurations side by side, the clean-clone `.ci/run` of 7be0776 on that machine took 88 minutes
and 606 CPU minutes and exited 0, SIGNOFF OPEN and SIGNOFF PASS.

![tuning curves](doc/tuning_curves.png)

![pump_dac layout](doc/pump_dac_layout.png)

![lock transient](doc/lock_transient.png)

![phase noise by source](doc/phase_noise.png)

## Use

Two commands, from the project's root. Each sets up its own Python environment in
`build/venv` first.

```
make lock    # the loop bench at tt, then writes doc/lock_transient.png
make test    # python tests, modulator testbench, then signoff run on both configurations
```

`make lock` draws the plot from its run even where a row of the loop bench misses, and then
exits non-zero. `.ci/run` installs what the tests need and calls `make test`.

The project needs these tools of the machine: ngspice 45 with d_cosim, Icarus Verilog 13
(iverilog and vvp, with ngspice's ivlng shim), OpenVAF, Yosys with read_slang, OpenROAD-flow-scripts
at `$FLOW_HOME` with its sky130hd platform, Python 3 with
the packages of `requirements.txt`, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command. `signoff run signoff/diptych.toml` judges every row of the specification,
and `signoff run signoff/pump_dac.toml` judges the drawn pump and DAC (DRC, LVS, extraction and
the charge match on the extracted cell). `make test` runs both on every core of the machine:
side by side where it has eight cores or more, the analog configuration at nice 5, and one after
the other on fewer, so that on two cores no bench waits on the other's CPU. Only a last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending` with its reason.

Other targets:

| Target | What it runs |
|---|---|
| `make blocks` | each block's own bench at tt |
| `make layout` | `build/gds/pump_dac.gds` from `layout/pump_dac.py`, and `doc/pump_dac_layout.png` |
| `make oscillator` | the oscillator bench at tt, and `doc/tuning_curves.png` |
| `make logic-bench`, `make logic-synth` | the logic bench, and Yosys synthesis of pll_ctrl |
| `make loop-words` | the loop bench at N = 11.0625, 13.0, 15.5, 17.6 and 21.999 at tt, ss and ff, `runs/loop_words.txt` |
| `make cold-starts` | the model's cold start at every 0.5 of N from 11.0 to 22.0, at eight words from 11.1 to 12.2 and at 19.3125 at every corner, `runs/model_cold_starts.txt` |
| `make ring-start-crossings` | the ring's start from rest in every band at ss and ff and at the passive crossings, `runs/ring_start_crossings.txt` |
| `make cycles-words` | the cycles bench at N = 15.5 and 11.3 at tt, records in `runs/` |
| `make match-words` | the match bench at N = 11.3 and 22 at tt, records in `runs/` |
| `make loop-trim TRIM=1` | the loop bench at tt with a DAC gain trim, record in `runs/` |
| `make behavioural` | the first behavioural loop |
| `make noise` | the noise bench at tt, then `doc/phase_noise.png` |
| `make flow` | the logic through the kit's OpenROAD flow, slow and fast corners |
| `make cancel-off` | the loop and cycles benches at tt with cancellation off, records in `runs/` |
| `make crossings-blocks` | every block bench at the crossings of the ranges (about 3 CPU hours), `runs/crossings_blocks.txt` |
| `make transistor-lock` | the settling run with every block on transistors (hours of CPU) |

## Documents

| File | Content |
|---|---|
| `doc/datasheet.rst` | the PLL as an integrator sees it: ports, registers, start-up, results, power and limitations |
| `doc/design.rst` | blocks, ports, loop values, the model and the benches |
| `doc/registers.rst` | the control logic, its start-up, calibration and register map |
| `doc/design_review.rst` | the faults found in the plan, their fixes and the tests that cover them |
| `doc/failures.rst` | design failures met while building, each with its cause and fix |
| `runs/` | records of runs that are too long for CI, and of attempts at missed rows |
