Datasheet
=========

diptych is a fractional-N charge-pump PLL that generates the core clock of an inference
accelerator on SKY130. It synthesises 550 to 1100 MHz from a 50 MHz reference in steps of
763 Hz, from one 1.8 V supply, with a loop bandwidth near 2 MHz. The modulator's
quantization error is cancelled by a DAC in the charge path, so the loop can stay wide
enough to suppress the ring oscillator's noise without passing the modulator's. The PLL consists of the analog core ``pll_core`` (``spice/pll_core.spice``) and the
control logic ``pll_ctrl`` (``rtl/pll_ctrl.sv``). The accelerator sees a reference input,
a clock output, a lock output, a reset and a register port.

Operation
---------

A second-order delta-sigma modulator turns the 21-bit frequency word into one division a
reference cycle, 10 to 24 VCO periods, which a divider of four TSPC 2/3 cells counts on
the buffered ring clock. Eight retiming flip-flops (taps r0 to r7) align every window of a
comparison to whole VCO periods. The tri-state PFD compares the reference with r5, and a
fixed DN offset of one VCO period (dnoff, r4 to r5) keeps the pump on one side of its
characteristic. In the same comparison the DAC sinks code·I_CP/128 for four VCO periods
(dacen, r1 to r5), where code = 32 + 32e and e is the divider's accumulated lateness in VCO
periods. Pump and DAC charge then balance for every e (I_CP·T_VCO = I_DAC·T_DAC), and the
filter sees only the gain error between them.

The gain error is trimmed in calibration. A sampling sign detector compares v(cp) before
and after each comparison, and a sign-LMS loop in the logic steps the DAC gain trim by 1 %
(±20 % range) and the detector's own offset trim. Once the trims have converged they are
frozen.

The ring is a three-stage current-starved oscillator with 32 switched-capacitor bands (0
fastest, 31 slowest). At start-up the logic picks the band by a binary search with fcount
counting the ring at the 0.85 V preset, then counts the ring at the 0.60 V and 1.10 V
presets to measure K_VCO and sets the 4-bit pump code so that the loop gain I_CP·K_VCO/N
stays near its nominal value for every band and word. Once the loop has closed, a slow integrator compares
vctrl with a set point of 17/36 of vdd (0.85 V at 1.8 V) and feeds a second tuning current
to the ring. Its unity gain is 6 to 25 kHz, well below the loop's, so it only holds vctrl
near the middle of the 0.60 to 1.10 V lock window as supply and temperature drift.

The synthesised frequency is f_ref·(N_int + (frac + 0.5)/2¹⁶). The half step comes from
the modulator's LSB dither, and it places the output 381 Hz above the word's nominal value.

.. image:: tuning_curves.png

The tuning curves of every band come from the oscillator bench at tt
(``signoff sim signoff/diptych.toml oscillator --corner tt``, ``make oscillator``) on the
schematic of bias, ring and buffer of commit d17d2ac (421.0 to 1390.1 MHz over vctrl 0.60 to
1.10 V, least overlap 6.67 %, the same figures as the band rows under Performance).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply vdd
     - 1.71
     - 1.80
     - 1.89
     - V
   * - Temperature
     - −40
     - 27
     - 125
     - °C
   * - Reference frequency
     -
     - 50
     -
     - MHz
   * - Output frequency
     - 550
     - 965.625
     - 1100
     - MHz
   * - Division ratio N
     - 11.0
     - 19.3125
     - 22.0
     -
   * - Frequency step (f_ref/2¹⁶)
     -
     - 762.9
     -
     - Hz
   * - Load on ck as simulated, besides the divider, retimer and fcount
     -
     - 200
     -
     - fF
   * - Loop bandwidth, open-loop unity gain
     - 1.4
     - 2.073
     - 2.8
     - MHz
   * - Lock time from reset release, within 100 ppm
     -
     - 7.80
     - 10
     - µs

The typical bandwidth and lock time are the model bench's at tt in the run named under
Performance. The 10 µs maximum holds at ss, where the rows at N = 11.1 and 11.7 are taken,
at every word recorded, and at tt, ss and ff at N = 19.3125; at tt and ff some words miss it
(Limitations). The benches drive the reference through 200 Ω with 50 ps edges, and the jitter
budget takes the reference as noiseless.

Ports
-----

The accelerator connects to the ports below. ref drives both the PFD in ``pll_core`` and
ref_clk of ``pll_ctrl``, and clk_out is the ck port of ``pll_core``.

.. list-table::
   :header-rows: 1

   * - Name
     - Direction
     - Domain
     - Function
   * - vdd, vss
     - supply
     - analog
     - 1.8 V supply and ground of every block
   * - ref (ref_clk)
     - input
     - ref_clk
     - 50 MHz reference, rising edge compared
   * - ck (clk_out)
     - output
     - ck
     - buffered ring clock, 550 to 1100 MHz, valid only while lock is high
   * - rst_n
     - input
     - asynchronous
     - reset, low active, asserted at once and released on each clock by two flip-flops
   * - reg_write
     - input
     - ref_clk
     - register write strobe, taken on the rising edge of ref_clk
   * - reg_addr[3:0]
     - input
     - ref_clk
     - register address
   * - reg_wdata[23:0]
     - input
     - ref_clk
     - write data
   * - reg_rdata[23:0]
     - output
     - ref_clk
     - read data, a combinational read of reg_addr
   * - lock
     - output
     - ref_clk
     - high in the calibration and frozen states
   * - cp, vctrl
     - output
     - analog
     - filter nodes, brought out for observation only, because any load on them adds to the
       loop filter

The nets between ``pll_core`` and ``pll_ctrl`` stay inside the PLL. They are listed for
integration and test.

.. list-table::
   :header-rows: 1

   * - pll_core
     - pll_ctrl
     - Direction
     - Domain
     - Function
   * - pd
     - pd
     - to core
     - ref_clk
     - high turns the vpre buffer off, from the acquisition state on
   * - sel1, sel0
     - sel[1:0]
     - to core
     - ref_clk
     - vpre preset, 00 for 0.60 V, 01 for 0.85 V, 10 and 11 for 1.10 V
   * - hold
     - hold
     - to core
     - ref_clk
     - holds cp at vpre, the PFD and dacen cleared and the divider at a division boundary
   * - en
     - fcount_en
     - to core
     - ref_clk
     - fcount enable
   * - fg4..fg0
     - count[4:0]
     - to logic
     - ck
     - Gray count of ring periods over two, synchronised in the logic
   * - band4..band0
     - band[4:0]
     - to core
     - ref_clk
     - ring band
   * - icp3..icp0
     - icp[3:0]
     - to core
     - ref_clk
     - pump code, I_CP = 100 + 12.5·code µA, also scales the DAC
   * - p4..p0
     - p[4:0]
     - to core
     - dck
     - divider modulus of the next division
   * - t6..t0, b2..b0
     - therm[6:0], bin[2:0]
     - to core
     - dck
     - DAC code as seven thermometer units of 8 LSB and three binary bits
   * - g5..g0
     - gain_trim[5:0]
     - to core
     - dck
     - DAC gain trim, two's complement, 1 % a step
   * - o5..o0
     - offset_trim[5:0]
     - to core
     - dck
     - sign detector offset trim, two's complement
   * - dck
     - dck
     - to logic
     - ck
     - retimer tap r7, clock of the modulator and calibration, one edge a division
   * - sign
     - sign
     - to logic
     - dck
     - sign detector decision, resolved after r7
   * - release
     - tune_release
     - to core
     - ref_clk
     - high lets the slow tuning path integrate, low holds it at its set point
   * - dacen
     - dacen
     - to logic
     - ck
     - DAC window r1 to r5, sampled by the lock detector on both edges of ref_clk

The cycles bench joins the lock detector to the transistor retimer's dacen through this
port. The loop and model benches feed it from their behavioural retimer.

Register map
------------

Registers are 24 bits wide and are written on the rising edge of ref_clk while reg_write is
high, one register a cycle. Drive reg_write, reg_addr and reg_wdata from the falling edge of
ref_clk. The first write taken after reset is the one at the third rising edge of ref_clk
after rst_n rises.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Content
   * - 0
     - word
     - read, write
     - 0x135000
     - [20:16] N_int and [15:0] frac, reset to N = 19.3125 (965.625 MHz), read back as the
       target word
   * - 1
     - control
     - read, write
     - 0x000003
     - fields below
   * - 2
     - band_override
     - read, write
     - 0x000010
     - [4:0] band used while the band override is enabled
   * - 3
     - pump_override
     - read, write
     - 0x000008
     - [3:0] pump code used while the pump override is enabled
   * - 4
     - status
     - read, and any write clears bits 3 and 18
     - 0x011000
     - fields below
   * - 5
     - trims
     - read
     - 0x000000
     - [5:0] gain_trim, [13:8] offset_trim, two's complement
   * - 6 to 15
     -
     - read
     - 0x000000
     - not used

.. list-table:: control, address 1
   :header-rows: 1

   * - Bit
     - Name
     - Reset
     - Function
   * - 0
     - cancel
     - 1
     - quantization-error cancellation, 0 holds the DAC code at 32
   * - 1
     - calibrate
     - 1
     - calibration after lock, 0 goes from acquisition straight to the frozen state
   * - 2
     - rerun
     - 0
     - writing 1 restarts the sequence from hold, reads as 0
   * - 3
     - band_override_en
     - 0
     - drives band_override to the ring and skips the band search
   * - 4
     - pump_override_en
     - 0
     - drives pump_override to the pump and DAC and skips the K_VCO count
   * - 23:5
     -
     - 0
     - must be written as 0

.. list-table:: status, address 4
   :header-rows: 1

   * - Bit
     - Name
     - Reset
     - Content
   * - 0
     - lock
     - 0
     - the lock output
   * - 1
     - cal_done
     - 0
     - 256 updates made for the current calibration
   * - 2
     - rail
     - 0
     - the frozen gain trim is at +20 or −20
   * - 3
     - refused
     - 0
     - a write was refused, sticky until a write to address 4
   * - 7:4
     - state
     - 0
     - sequencer state (start-up table below)
   * - 12:8
     - band
     - 16
     - band driven to the ring
   * - 16:13
     - pump code
     - 8
     - code driven to the pump and DAC
   * - 17
     - moving
     - 0
     - the word applied to the modulator differs from the target
   * - 18
     - ring time-out
     - 0
     - bias settle passed 3 µs without counting the ring, sticky until a write to address 4
   * - 23:19
     -
     - 0
     - 0

A write is refused, and the old value kept, when the word is below 0x0B0000 (11.0), above
0x160000 (22.0) or has a bit of 23:21 set, when a control, band or pump value has a bit set
beyond its field, or when the address is 5 to 15. A refused write sets the refused bit. A
write to the status register is never refused.

The word and the overrides steer the first start-up when they are written within 30
reference cycles of the reset release, before the sequencer leaves hold. A later change of
the override enables takes effect at the next start-up, which a write of the rerun bit
begins at once. For a manual start, write band_override, pump_override and then control
0x1B within those 30 cycles, or control 0x1F later.

Start-up and calibration
------------------------

After reset the sequencer steps through the states below. The state is readable in status
bits 7:4, and the lengths are in reference cycles (20 ns).

.. list-table::
   :header-rows: 1

   * - State
     - Name
     - Length
     - What happens
   * - 0
     - reset
     - 1
     - hold high, vpre at 0.85 V
   * - 1
     - bias settle
     - about 8 after the ring starts
     - fcount runs until the ring has been counted in 4 steady steps
   * - 2
     - hold
     - 17
     - loop held at the 0.85 V preset, dck domain leaves reset
   * - 3
     - band search
     - about 90
     - five-step binary search over 32 bands at the 0.85 V preset
   * - 4
     - K_VCO count
     - about 126
     - 48 ring-count cycles at 0.60 V and at 1.10 V, pump code and closing preset chosen
   * - 5
     - loop close
     - 17
     - hold falls, divider starts on that reference edge, slow path released
   * - 6
     - acquisition
     - 66 to 2048
     - vpre buffer off, lock detector counts good windows
   * - 7
     - calibration
     - 256 gain updates
     - lock high, sign-LMS trims DAC gain and detector offset
   * - 8
     - frozen
     - until a restart
     - lock high, trims held at their mean over the last 128 updates

The lock detector samples dacen on both edges of ref_clk. In lock the rising
edge falls inside dacen and the falling edge outside it. Lock is declared after 64 good
windows in a row and lost after 2 bad windows in a row. The falling-edge sample catches a
stopped ring.

clk_out is valid only while lock is high, so the accelerator's glitch-free clock switch
must take the lock output. A loss of lock, or an acquisition without lock within 2048
cycles, returns the sequencer to hold, the band search and the K_VCO count, and lock stays
low until the loop has locked again.

Calibration takes 10.5 to 12.3 µs from the lock flag (N = 11.3 to 20.1 in the logic bench). A
gain update is made for \|e\| ≥ 0.25 when the sign of e differs from that of the previous
update. The trim takes at most one step in a window of 32 comparisons, and only where that
window's updates voted one way by three or more, and each step reaches the DAC over the next
32 comparisons in a rising share of them, because a step moves the locked phase by 0.01 T_VCO.
The mean of the last 128 updates is counted again while the trim has moved three steps or more
since that count began, so a trim that needs many steps reaches them before it is frozen. At an integer N the error can keep one sign
for a long time, and calibration then stays pending with lock high. A gain trim frozen at
+20 or −20 sets the rail bit, and the loop stays locked. The trims stay frozen until the next
start-up.

.. image:: lock_transient.png

The lock transient is the loop bench at tt (``make lock`` on a fresh clone of commit
a4cf0fb with an empty HOME, 29.0 ppm and 17.4 % agreement), with the extracted pump_dac, the schematic charge path and the behavioural
oscillator and dividers fitted at the corner, settling from a 300 ps phase step.

Frequency word changes
~~~~~~~~~~~~~~~~~~~~~~

A written word is the target, and the word applied to the modulator follows it by these
rules. The trim window is \|ΔN\| ≤ 0.15 (7.5 MHz), within which the loop follows without a
new search.

.. list-table::
   :header-rows: 1

   * - Condition
     - Applied word
     - lock
   * - not locked
     - the target at once, with a new search when \|ΔN\| > 0.15
     - low
   * - locked, \|ΔN\| ≤ 0.15
     - the target, at least 101 cycles (2.02 µs) after the previous change
     - kept
   * - locked, \|ΔN\| > 0.15, target inside the band's counted range
     - steps of 0.15 (9830 LSB), 101 cycles apart
     - kept
   * - locked, target outside the band's counted range or the range not measured
     - the target at once, then hold, band search and K_VCO count
     - falls

The whole 21-bit word crosses to the modulator's clock in one handshake, so a write across an
integer boundary never presents a mixed word. Status bit 17 stays high while the applied word
walks toward the target.

Performance
-----------

The figures below come from ``signoff run signoff/diptych.toml`` and ``signoff run
signoff/pump_dac.toml``, run by ``.ci/run`` on a clean clone of commit 225d567, with every band figure at the band
that the logic keeps in the model's cold start at the corner (bands 5, 2 and 8 with pump codes
2, 3 and 0 at tt, ss and ff; at ff the search can keep band 7 as well, and drift_follow is the
worse of the two). Corners are
tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, −40 °C, low R and C).
The pump_dac cell is its extracted netlist (capacitance only) in every bench, and the other
blocks are schematics with estimated wire loads. Model rows come from the behavioural model
fitted at each corner to that run's own block simulations. Transient runs are noiseless, so
no figure below is random jitter.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Run
     - Source
   * - band_low, lowest band at vctrl 0.60 to 1.10 V, MHz
     - ≤ 550
     - 421.0
     - 366.9
     - 486.9
     - oscillator bench
     - schematic
   * - band_high, highest band at vctrl 0.60 to 1.10 V, MHz
     - ≥ 1100
     - 1390.1
     - 1168.4
     - 1536.8
     - oscillator bench
     - schematic
   * - band_overlap, least overlap of adjacent bands, %
     - ≥ 3
     - 6.67
     - 3.92
     - 9.06
     - oscillator bench
     - schematic
   * - drift_follow, margin of loop pull and slow path over supply and temperature drift, %
     - ≥ 0
     - 8.51
     - 1.27
     - 6.61
     - oscillator bench
     - schematic
   * - bandwidth, open-loop unity gain of the loop left by the cold start, MHz
     - 1.4 to 2.8
     - 2.073
     - 1.974
     - 2.275
     - model bench
     - model
   * - phase_margin, same loop, degrees
     - ≥ 50
     - 54.4
     - 53.2
     - 55.0
     - model bench
     - model
   * - lock_time, reset release with the ring at rest to 100 ppm, µs
     - ≤ 10
     - 7.80
     - 8.98
     - 7.70
     - model bench
     - model
   * - drift_lock, lock held through the drift ramp
     - 1
     - 1
     - 1
     - 1
     - drift bench, 10 µs ramp for 100 µs
     - model
   * - jitter, integrated 10 kHz to 25 MHz at 965.625 MHz, ps rms (missed)
     - ≤ 15
     - 19.93
     - 17.28
     - 21.47
     - noise bench
     - model loop, estimate from device noise
   * - cancel_gain, jitter with cancellation off against on, dB (stretch)
     - ≥ 6
     - 9.61
     - 9.81
     - 10.27
     - noise bench
     - model loop, estimate from device noise
   * - frac_spur, dBc (stretch), an upper bound where no line stands out
     - ≤ −40
     - −56.9
     - −58.2
     - −54.6
     - noise bench
     - model
   * - ref_spur, pump ripple with the oscillator gain, dBc
     - ≤ −32
     - −42.2
     - −41.7
     - −36.2
     - pump bench
     - extracted pump_dac, schematic blocks
   * - duty, worst of ten mismatch samples, %
     - 47 to 53
     - 48.34
     - 47.77
     - 49.05
     - buffer bench
     - schematic
   * - dac_match, DAC charge step against the pump's after trim, worst of ten samples, %
     - ≤ 3
     - 2.40
     - 2.73
     - −2.41
     - match bench, ``signoff/pump_dac.toml``, which follows the two trims' decisions by its own
       search on transistors, not by the logic's update rule
     - extracted pump_dac, schematic sign detector, retimer, PFD and filter
   * - dac_untrimmed, the same before trim, % (printed only)
     -
     - −17.70 to 20.54
     - −15.92 to 19.39
     - −18.88 to 21.58
     - match bench, ``signoff/pump_dac.toml``
     - the same
   * - lock_typical and lock_corners, transistor loop holds lock, ppm
     - ≤ 100
     - 28.3
     - 25.9
     - 32.6
     - loop bench, 300 ps step after 25 cycles in lock from presets
     - extracted pump_dac, schematic charge path, behavioural oscillator and dividers
   * - agreement, model against transistors on the step response, %
     - ≤ 20
     - 5.1
     - 4.6
     - 8.2
     - loop bench
     - the same against the model
   * - cycles_typical and cycles_corners, wrong counts and wrong-signed corrections
     - 0
     - 0
     - 0
     - 0
     - cycles bench, ten reference cycles from lock
     - extracted pump_dac, every other block schematic
   * - power, analog blocks in lock, mW
     - ≤ 22 at tt
     - 5.43
     - 4.75
     - 6.33
     - cycles bench
     - the same, logic excluded
   * - logic_bench, failed checks of 341
     - 0
     - 0
     -
     -
     - logic bench
     - RTL in Icarus
   * - logic_reset, unknown outputs after reset
     - 0
     - 0
     -
     -
     - logic bench
     - RTL in Icarus
   * - setup_slack, slow and fast, 5 % derate, ns
     - ≥ 0
     - 0.330
     -
     -
     - flow bench
     - routed logic
   * - hold_slack, slow and fast, 5 % derate, ns
     - ≥ 0
     - 0.086
     -
     -
     - flow bench
     - routed logic
   * - route_violations
     - 0
     - 0
     -
     -
     - flow bench
     - routed logic

The jitter row is missed at every corner. The ring in the design gives 16.4 ps of it at tt
(−82.9 dBc/Hz at 1 MHz at its lock point) and the pump and DAC 10.7 ps, and it stands open
until the ring is replaced (three attempts in ``runs/jitter_attempts.txt``). Every figure of
the table is that ``.ci/run``'s, the dac_untrimmed ranges excepted, which come from the run of
4d7f141. The loop
configuration does not run the match bench, so its own dac_match row stands open with that
reason. The drawn pump_dac is DRC clean, matches its
schematic in LVS (212 devices, 30 ports) and covers 19414 µm².

The PFD rows pfd_reset_clear and pfd_false_sets came after that run. In ``signoff sim
signoff/diptych.toml pfd_windows`` (schematic, every corner and crossing of the rows) the
phase flip-flops' reset ends 1025.7 to 1407.7 ps before div falls at 1.1 GHz, against at
least 200 ps, and the DN flip-flop never sets again after its reset.

Cancellation off
~~~~~~~~~~~~~~~~

With cancel cleared in the control register the DAC code is held at 32, so the DAC still
sinks its half-scale charge but no longer follows e.

.. list-table::
   :header-rows: 1

   * - Figure
     - Cancellation on, tt / ss / ff
     - Cancellation off
     - Run
   * - jitter, ps rms
     - 19.93 / 17.28 / 21.47
     - 60.27 / 53.47 / 70.01
     - noise bench in the ``.ci/run`` of fabb0ed and of 225d567, model loop, estimate from device noise
   * - modulator's share of the jitter, ps rms
     - 2.72 / 2.47 / 3.27
     - 56.94 / 50.67 / 66.72
     - the same, the model's quantization noise
   * - lock_ppm, loop bench, last microsecond
     - 28.3 / 25.9 / 32.6
     - 471.6 at tt
     - loop bench with ``-D cancel=0`` at commit d49f621 (``runs/loop_tt_cancel_off.txt``),
       schematic charge path with behavioural oscillator and dividers
   * - cycles errors, every block on transistors
     - 0 / 0 / 0
     - 0 at tt
     - cycles bench with ``-D cancel=0`` at commit e064915 (``runs/cycles_tt_cancel_off.txt``)
   * - power, analog blocks, mW
     - 5.43 at tt
     - 5.36 at tt
     - the same

Power
-----

The specification's power row is judged on the cycles bench, which runs every analog block
on transistors in lock at N = 19.3125 and takes the mean supply power over ten reference
cycles. It reads 5.43 mW at tt (``.ci/run`` of 2bbdb9e). The block benches below were run once each at tt on commit
a93bb33 (``signoff sim signoff/diptych.toml BENCH --corner tt``, schematic), and each
states its own operating point. The oscillator bench ran with ``OSCILLATOR_PARALLEL=1``, one
deck at a time, and repeated the tt figures of the band and drift rows above.

.. list-table::
   :header-rows: 1

   * - Block
     - Power, mW
     - Bench and operating point
   * - ring
     - 2.655
     - oscillator, band 5 at vctrl 0.85 V (964.05 MHz without the 5 fF on ringout that the bench
       now carries), slow path held (2.542 at 920.9 MHz without it in ring_block)
   * - buffer
     - 1.232
     - ring_block, 260 fF on ck
   * - retimer
     - 0.347
     - retimer_block, at 1.1 GHz (0.172 at 550 MHz), rerun at tt with div from r5 to r7
   * - slowtune
     - 0.153
     - slowtune_block, held at its set point
   * - signdet
     - 0.103
     - signdet_block, 57.0 µA over a decision
   * - bias
     - 0.071
     - bias_block, vpre buffer off as in lock (0.290 with it on)
   * - pfd
     - 0.053
     - pfd_block, 29.41 µA at 50 MHz in the dnoff case, input buffers included
   * - fcount
     - 0.014
     - fcount_block, idle as in lock (7.76 µA), 0.306 while counting
   * - sum of the blocks above
     - 4.63
     -
   * - divider, pump_dac, filter
     - not measured
     - their benches print no supply current
   * - analog blocks in lock, whole core
     - 5.43
     - cycles bench, ``.ci/run`` of 2bbdb9e (5.37 in the runs of b26ed33 to 4d7f141, before
       the presets kept the search's band and pump code)
   * - logic
     - 4.09 to 5.88
     - the flow's estimate at the slow and fast corners with OpenSTA's default activity and dck
       at 18 ns (flow bench in the ``.ci/run`` of 2bbdb9e, 5786 cells), not part of the
       transistor figure

The 0.80 mW between the cycles bench and the sum of the blocks holds the divider, the pump
and DAC and the filter's hold gates, which no block bench measures, and the difference
between each block bench's operating point and the loop's.

Layout
------

.. image:: pump_dac_layout.png

The pump and DAC are one drawn cell, pump_dac, 108.07 by 179.64 µm, with 1699 fF of extracted
wiring (``signoff run signoff/pump_dac.toml``). The other blocks are not drawn yet.

Phase noise
-----------

.. image:: phase_noise.png

The phase noise by source at tt is plotted by the noise bench (``make noise``; the plot is
that of the noise bench at tt in the ``.ci/run`` of 2bbdb9e, model loop fitted to the
schematic blocks and the extracted pump_dac). It combines simulated
sensitivities with the devices' .noise at the cycle's bias points, so the plot and the
jitter row are estimates, because ngspice has no periodic noise analysis and its devices are
silent in transient. The modulator's curves are its quantization noise in the noiseless
model with cancellation on and off.

Limitations
-----------

The misses below stand in ``signoff/pending``, each with its reason and the record of its
run.

- The ring's phase noise is estimated at −82.9 dBc/Hz at 1 MHz at tt at its lock point
  (noise bench, schematic), against −93 dBc/Hz in the jitter budget, and the jitter row is
  missed at every corner (19.93 ps at tt). A quieter ring that meets the budget misses the
  band and drift rows.
- K_VCO/f at the lock points of the kept bands spans 0.187 to 0.349 per volt at tt and 0.229
  to 0.342 at ff, beyond the 0.113 to 0.276 that the pump code trims, so words above about
  1 GHz at tt and most words at ff run at pump code 0.
- The lock flag can rise before the frequency has settled within 100 ppm. After the flag the
  worst 16-cycle window reads 326.3 ppm in the model's cold starts (ss, N = 18, ``make
  cold-starts``, runs of dc7a46d), and 104.5 ppm, 0.32 µs after the flag, in the logic bench
  (N = 20.1, RTL in Icarus, run of 52f0d21); from 2 µs after the flag the logic bench's worst
  is 78.5 ppm (N = 11.3).
- Where a band search step's count falls within one count of its threshold, the search keeps
  either of two bands as the count window falls against the ring. At ff and N = 19.3125 that
  is band 7 or band 8; both meet the drift row. The transistor benches judge band 8, which the
  logic keeps in the model's cold start there.
- At ff and 125 °C the bottom of the range is not reached at either end of the supply range.
  The slowest band stops at 583 MHz at 1.71 V, and at 1.89 V it also stays above 550 MHz at
  vctrl 0.60 V with the ring driven by the bias block and the slow path, as in pll_core. At
  ss, 1.71 V and −40 °C bands 1 and 2 overlap by 0.75 %.
- With ff transistors at 1.89 V and −40 °C and the high resistor and capacitor corner, the ring
  does not start from rest in its fastest bands (bands 0 to 13, and band 0 after a supply ramp), and a ring that
  stops there stays stopped while the band is kept. It starts from rest in every band at tt,
  ss and ff.
- The drift row holds at tt, ss and ff. On slow silicon a band kept at 1.71 V and −40 °C
  does not reach the target inside the 0.60 to 1.10 V lock window once the supply rises to
  1.89 V, and lock counts as held only inside that window.
- At ss, 1.71 V and −40 °C the divider counts 16 where 14 is asked in every 1.1 GHz division
  of its block bench. The 550 MHz divisions are right. The cause is not known yet.
- At ss, 1.71 V and −40 °C the untrimmed DAC gives 80.6 % of the pump's charge at code 32,
  which needs +24 % of trim against the ±20 % available, so calibration would end on the
  rail there.
- At N = 11.3 (565 MHz) one of ten mismatch samples at tt trims to −3.53 %, outside the
  specification's 3 %. The match bench has not been run at N = 22 with the present sign
  detector.
- In the loop bench the mean reference edge sits −0.068, −0.062 and −0.022 VCO periods from
  r3 at tt, ss and ff, against an aim of 0.05 periods, so the static phase offset misses
  that aim at tt and ss.
- The ring starts 1.0 to 1.3 µs after the supply ramp, over the 0.5 µs that the cold-start
  budget allows. In ``make cold-starts`` (model, runs of dc7a46d, 32 words from 11.0 to 22.0
  a corner, each record judged until calibration has frozen and 1 µs more) every cold start at
  ss locks within 9.42 µs, over the 7.7 µs budget at 24 of the 32 words. At tt and ff the
  cold start misses 10 µs at some words: 12 of 64 runs, up to 20.94 µs (ff, N = 11 and 12),
  and at ff, N = 15.5 calibration still steps at the record's end, so no lock time is read.
- K_VCO is 310 MHz/V at ff at the kept band, above the 100 to 250 MHz/V aim, so the pump code
  is 0 there.
- Two 48-cycle K_VCO counts leave the loop gain within 8.3 to 9.8 % instead of 6 %. The
  bandwidth and margin rows hold at 0.83 and 1.19 times the aimed gain at every corner.
  The phase margin peaks at 0.42 to 0.57 times the aimed gain rather than at it.
- The PFD reset loop is 334.8 ps at ss, 1.71 V and −40 °C against a 150 to 250 ps window,
  and its lock offset is −14.4 ps at tt.
- The retimer's windows spread 33.3 ps at 1.1 GHz at ss, 1.71 V and −40 °C, against 30 ps.
- The sign detector's kickback peaks at 1.09 mV on cp at tt against a 0.5 mV aim, and its
  offset under mismatch is 11.0 to 11.5 mV sigma, inside the trim's reach of +38.3 and
  −36.3 mV at tt.
- The band search waits 160 ns after each preset change, while vpre settles in 224 to
  264 ns at tt and up to 520 ns at ss and −40 °C.
- The slow tuning path is not a listed cell, so the sign-off netlists do not carry it. The
  loop top and the oscillator and model benches include its schematic directly.
- The block benches have not all been run at the crossings of the supply and temperature
  ranges, and the settling run with every block on transistors has not finished at any
  corner (about 8.5 hours at tt).
