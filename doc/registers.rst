Control logic and registers
===========================

The control logic, ``pll_ctrl``, starts the loop, keeps it locked and calibrates the DAC. It
runs on two clocks. The reference clock (ref_clk, 50 MHz) clocks the register block, the
sequencer, the band search and the lock detector. The retimer's dck (r7, one edge a division)
clocks the modulator and the calibration, so the frequency word, the DAC code and the divider
modulus change only at a division boundary. Words cross between the two clocks by a request
and acknowledge handshake. The source holds its copy from the request until the acknowledge
returns, so every bit of a word changes at the same destination edge.

The register port is synchronous to ref_clk. A write is taken on the rising edge of ref_clk
while reg_write is high, one register a cycle. reg_rdata is a combinational read of
reg_addr.

Start-up and lock
-----------------

After reset the sequencer steps through the states below. The state number is readable in
the status register.

.. list-table::
   :header-rows: 1

   * - State
     - Name
     - Length (reference cycles)
     - hold
     - pd
     - sel
     - fcount_en
     - lock
     - tune_release
   * - 0
     - reset
     - 1
     - 1
     - 0
     - 01
     - 0
     - 0
     - 0
   * - 1
     - bias settle
     - 21
     - 1
     - 0
     - 01
     - 0
     - 0
     - 0
   * - 2
     - hold
     - 17
     - 1
     - 0
     - 01
     - 0
     - 0
     - 0
   * - 3
     - band search
     - about 90
     - 1
     - 0
     - 01
     - 1
     - 0
     - 0
   * - 4
     - K_VCO count
     - about 95, about 180 with a band step
     - 1
     - 0
     - 00, 10, 01
     - 1 while counting
     - 0
     - 0
   * - 5
     - loop close
     - 17
     - 0
     - 0
     - 01
     - 0
     - 0
     - 1
   * - 6
     - acquisition
     - at least 66, at most 2048
     - 0
     - 1
     - 01
     - 0
     - 0
     - 1
   * - 7
     - calibration
     - until 256 updates
     - 0
     - 1
     - 01
     - 0
     - 1
     - 1
   * - 8
     - frozen
     - until a restart
     - 0
     - 1
     - 01
     - 0
     - 1
     - 1

tune_release lets the slow tuning path integrate from loop close on. It is low through reset,
hold, band search and the K_VCO count, so the path is held at its set point whenever a search
runs, and falls again with any return to the search.

The band search is a five-step binary search over the 32 bands with the loop held at the
0.85 V preset. Each step sets one band bit, counts fcount's divide-by-2 periods over 10
reference cycles (the last step over 40), and keeps the bit while the count is at or above
N·cycles/2. The first two intervals of a step are not counted, because the Gray count passes
two flip-flops before it is read. The result is the slowest band whose 0.85 V frequency is at
or above the target.

The K_VCO count then holds the loop at the 0.70 V and 1.00 V presets in turn, waits 8 cycles
for the preset to settle, and counts over 33 cycles at each. The difference Δc of the two
counts sets the pump code: the code is the one nearest to (8 + code)·Δc = 12.303·N, which
makes I_CP·K_VCO/N equal to its nominal value (200 µA at 150 MHz/V and N 19.3125). Each
count is within one of the true count, so Δc is within two, which is 13 % of Δc at 965 MHz.
If the target lies outside the band's measured range at 0.70 to 1.00 V, the band moves one
step toward it as soon as the 1.00 V count ends, and the count is repeated once before the
pump code is chosen. The two counts are kept as the band's range for word moves. The
0.85 V preset returns at the end of the last count, and the loop closes once the pump code
is set and at least 8 cycles have passed, the settling time of the count presets.

The lock detector samples dacen on both edges of ref_clk. In lock the rising edge falls
inside dacen (between r2 and r4) and the falling edge, half a reference period earlier, falls
outside it. A window with both samples right is good. Lock is declared after 64 good windows
in a row and lost after 2 bad windows in a row. The falling-edge sample catches a stopped
ring, whose retimer can hold dacen high.

lock is high in the calibration and frozen states. clk_out is valid only while lock is high,
and the accelerator's glitch-free clock switch takes the lock output for that reason. A loss
of lock returns the sequencer to hold, then the band search and the K_VCO count. An
acquisition that finds no lock within 2048 cycles does the same.

In the logic bench (a run on the real-valued model of the analog blocks, not on the
schematic) the cold starts at N = 11.0, 19.3125 and 22.0 locked 6.2 to 6.3 µs after the
reset release.

Calibration
-----------

The calibration runs on dck during the calibration state, when the calibrate bit is set.
The sign detector's decision at a dck edge belongs to the comparison whose e the modulator
gave at the previous edge, so e is held for one dck cycle and paired with that decision.

.. list-table::
   :header-rows: 1

   * - Trim
     - Rule
   * - gain_trim
     - one step up when sign(Δv)·sign(e) is positive, one down otherwise, only for
       \|e\| ≥ 0.25 and only when the sign of e differs from that of the previous update;
       a step in the direction of the step before it at least 12 comparisons after the
       last such step; held within ±20
   * - offset_trim
     - one step down on a high decision and one up on a low one, every comparison; held
       within ±31

The gain updates alternate in the sign of e, so that the parts of the charge pair that are
even in e cancel in pairs. A step back is taken at once, but a run of steps one way moves
by one step per 12 comparisons at most. Each step moves the locked phase by about 10 ps,
and unlimited runs of three or four steps within 16 reference cycles took the frequency
more than 100 ppm off during calibration. An update whose step is held back still counts.
At an integer N the large values of e can keep one sign for a long time, and calibration
then stays pending. After 256 gain updates both trims are frozen at their mean over the
last 128 updates, rounded. A gain trim frozen at +20 or −20 raises the
rail flag. The loop stays locked with the trim at its rail. The trims stay frozen until the
next start-up sequence (a re-run, a loss of lock or a word move beyond the band).

Frequency word moves
--------------------

A written word is the target. The word applied to the modulator follows it by these rules.

.. list-table::
   :header-rows: 1

   * - Condition
     - Applied word
   * - not locked
     - the target at once; a new search when the move is larger than 0.15
   * - locked, \|ΔN\| ≤ 0.15
     - the target at once, at least 101 cycles after the previous change
   * - locked, \|ΔN\| > 0.15, target inside the band's range at 0.70 to 1.00 V
     - steps of 0.15 (9830 LSB), 101 cycles (2.02 µs) apart, lock kept
   * - locked, target outside the band's range, or the range not measured
     - the target at once, and the sequencer returns to hold and the band search

The whole 21-bit word crosses to dck in one handshake, so a write across an integer
boundary never presents a mixed word to the modulator.

Register map
------------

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
     - 0x135000 (19.3125)
     - [20:16] N_int, [15:0] frac; accepted from 0x0B0000 (11.0) to 0x160000 (22.0)
   * - 1
     - control
     - read, write
     - 0x03
     - see below
   * - 2
     - band_override
     - read, write
     - 16
     - [4:0] band used when the band override is enabled
   * - 3
     - pump_override
     - read, write
     - 8
     - [3:0] pump code used when the pump override is enabled
   * - 4
     - status
     - read; a write clears the refused flag
     - 0
     - see below
   * - 5
     - trims
     - read
     - 0
     - [5:0] gain_trim, [13:8] offset_trim, two's complement
   * - 6 to 15
     - none
     - read as 0
     -
     - writes refused

.. list-table:: control
   :header-rows: 1

   * - Bit
     - Name
     - Reset
     - Function
   * - 0
     - cancel
     - 1
     - quantization-error cancellation; off sets the DAC code to 32
   * - 1
     - calibrate
     - 1
     - calibration after lock; off goes straight to the frozen state
   * - 2
     - rerun
     - 0
     - writing 1 restarts the sequence from hold; reads as 0
   * - 3
     - band override
     - 0
     - drives band_override to the ring and skips the band search
   * - 4
     - pump override
     - 0
     - drives pump_override to the pump and skips the K_VCO count

.. list-table:: status
   :header-rows: 1

   * - Bit
     - Name
     - Content
   * - 0
     - lock
     - the lock output
   * - 1
     - calibration done
     - 256 updates made for the current calibration
   * - 2
     - rail
     - the frozen gain trim is at +20 or −20
   * - 3
     - refused
     - a write was refused; sticky until any write to address 4
   * - 7:4
     - state
     - sequencer state
   * - 12:8
     - band
     - band driven to the ring
   * - 16:13
     - pump code
     - code driven to the pump and DAC
   * - 17
     - moving
     - the applied word differs from the target
   * - 23:18
     -
     - 0

A write is refused, and the old value kept, when the word is outside 11.0 to 22.0 or has a
bit above bit 20 set, when a control, band or pump value has a bit set beyond its field, or
when the address is 5 (read only) or 6 to 15. A refused write sets the refused flag.

Writing the registers
---------------------

Drive reg_write, reg_addr and reg_wdata from the falling edge of ref_clk and hold them for
one cycle, so that the rising edge between takes them. The reset is released on each clock
by two flip-flops, so the first write that is taken is the one at the third rising edge of
ref_clk after rst_n rises. A simulation must give rst_n a falling edge (high, then low), or
the flip-flops clocked by dck stay unknown until dck runs.

The word and the overrides steer the first start-up when they are taken within 30 reference
cycles of the reset release, before the sequencer leaves hold. A later write of the word
follows the rules above. A later change of the override enables takes effect at the next
start-up, which a write of the rerun bit begins at once.

For a manual start, write band_override (address 2), pump_override (address 3) and then
control 0x1B (cancel, calibrate and both overrides) within those 30 cycles, or control 0x1F
later. The sequence then runs hold, loop close, acquisition and calibration, with fcount off
throughout. With one override alone, the other step runs as usual.
