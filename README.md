# diptych

diptych is a fractional-N charge-pump PLL for the core clock of an inference accelerator on
SKY130. It synthesises 0.55 to 1.1 GHz from a 50 MHz reference in steps of 763 Hz, from one
1.8 V supply (±5 %) over −40 to 125 °C, with a 2 MHz loop bandwidth. The bandwidth is kept wide
by cancelling the modulator's quantization error: in every reference cycle a current-steering
DAC sinks the charge that the pump delivers because of the divider's accumulated error, so that
I_CP·T_VCO = I_DAC·T_DAC. A retiming divider sets the DAC pulse to four VCO periods, overlapping
the pump pulse, and a fixed one-period DN offset keeps the pump on one side of its
characteristic.

```
 ref ──►┌─────┐ up ┌──────┐ cp ┌────────┐ vctrl ┌──────┐   ┌────────┐
        │ pfd │───►│ pump │───►│ filter │──────►│ ring │──►│ buffer │──┬──► ck (clk_out)
 div ──►│     │ dn │      │ ▲  └────────┘       └──────┘   └────────┘  │
   ▲    └─────┘───►└──────┘ │ sinks     cp ──► signdet ──► sign        │
   │      ▲ dnoff           │                                          │
   │    ┌──────────┐      ┌─────┐ code ┌──────────────────────┐        │
   └────│ retimer  │─────►│ dac │◄─────│ dsm (SystemVerilog)  │◄─ dck  │
        │ r0..r7   │dacen └─────┘      └──────────────────────┘        │
        └──────────┘◄── divraw ◄── divider (4 TSPC 2/3 cells, 8..31) ◄─┤
                                   fcount (÷2 and Gray counter) ◄──────┘
```

The analog blocks are hand-written SPICE subcircuits in `spice/`, one a file, on the kit's
devices, with the reason for each size beside the device. `spice/pll_core.spice` joins them.
The modulator is `rtl/dsm.sv`. The behavioural loop that the model grows out of is in `model/`.

## Results

Figures of `signoff run signoff/diptych.toml` at tt, as CI ran it on the schematic with
estimated wire loads (no block is drawn yet). The verdict is SIGNOFF OPEN: every other row of
the specification stands in `signoff/pending` with its reason.

| Row | Limit | Result | Run | Source |
|---|---|---|---|---|
| lock_typical, transistor loop holds lock | at most 100 ppm | 57.6 ppm | loop bench, 3 µs from presets with a 100 ps phase step | schematic: bias, PFD, pump, DAC, filter and sign detector on transistors; oscillator and dividers behavioural, fitted at tt |
| cycles_typical, wrong counts and wrong-signed corrections | 0 | 0 | cycles bench, ten reference cycles | schematic, every block on transistors |
| power, analog blocks in lock | at most 22 mW | 5.71 mW | cycles bench | schematic, every block on transistors, logic excluded |

The loop bench also gives a cp swing of 114 mV peak to peak around vctrl and a mean
reference edge 0.157 VCO periods ahead of r3 in the last microsecond. In the cycles bench the
phase moves from −320 ps to +818 ps over the ten cycles, because the start pulls vctrl down,
and every correction has the sign that opposes it. The same loop with behavioural blocks
around the kit filter (`make behavioural`) gives 8.6 ppm. Random jitter is not estimated yet:
the devices of a transient run are noiseless.

![lock transient](doc/lock_transient.png)

## Use

Two commands, from the project's root:

```
make lock    # the tt lock: loop bench at tt, writes doc/lock_transient.png
make test    # measurement tests, modulator testbench, then signoff run on signoff/diptych.toml
```

`.ci/run` installs what the tests need and calls `make test`.

The project needs these tools of the machine: ngspice 45 with d_cosim, Icarus Verilog 13
(iverilog and vvp, with ngspice's ivlng shim), Python 3 with the packages of
`requirements.txt`, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command.
`signoff run signoff/diptych.toml` judges every row of the specification; only a last line
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending` with its reason.

Other targets: `make blocks` runs each block's own bench at tt, `make behavioural` the
behavioural loop, and `make transistor-lock` the settling run with every block on transistors
(hours of CPU; its record is in `runs/`).

## Documents

| File | Content |
|---|---|
| `doc/design.rst` | blocks, ports, loop values and the benches |
| `doc/design_review.rst` | the faults found in the plan, their fixes and the tests that cover them |
| `doc/failures.rst` | design failures met while building, each with its cause and fix |
| `runs/` | records of runs that are too long for CI |
