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
     - until fcount has counted the ring, about 8 after it starts
     - 1
     - 0
     - 01
     - 1
     - 0
     - 0
   * - 2
     - hold
     - 17, 18 with both overrides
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
     - about 126
     - 1
     - 0
     - 00, 1x, then the closing preset
     - 1 while counting
     - 0
     - 0
   * - 5
     - loop close
     - 17
     - 0
     - 0
     - the closing preset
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

tune_release lets the slow tuning path integrate from loop close on. It is high in the loop
close, acquisition, calibration and frozen states, decoded from the state names, and low
through reset, bias settle, hold, band search and the K_VCO count, so the path is held at
its set point whenever a search runs, and falls again with any return to the search.

In bias settle fcount is enabled and the sequencer waits for the ring. It goes on to hold
once the count has moved by at least 2 in each of 4 reference cycles in a row, each step
within 2 of the one before, which takes about 8 cycles after the ring starts, the two
synchronizer flip-flops included. If the ring has not been counted 3 µs (150 cycles) after
bias settle began, the ring time-out bit of the status register is set. The sequencer then
stays in bias settle with fcount enabled and never starts a search on a silent ring. A ring
that starts later is counted and the start-up goes on, with the bit kept until a write to
the status register. A reset or a power cycle is the way out of a ring that never starts.

The band search is a five-step binary search over the 32 bands with the loop held at the
0.85 V preset. Each step sets one band bit, counts fcount's divide-by-2 periods over 10
reference cycles (the last step over 40), and keeps the bit while the count is at or above
N·cycles/2. The first two intervals of a step are not counted, because the Gray count passes
two flip-flops before it is read. The result is the slowest band whose 0.85 V frequency is at
or above the target.

The K_VCO count then holds the loop at the 0.60 V and 1.10 V presets in turn (sel 00 and
1x, taps 12 and 22 of a 36-unit ladder of vdd), waits 8 cycles for each preset to settle,
and counts over 48 cycles at each. It is counted once. The 1.10 V preset is selected as the
last 0.60 V sample is taken, while the two samples still in the synchronizer finish that
count. The difference Δc of the two counts sets the pump code, the one nearest in pump
current to (8 + code)·Δc = 64·N·48/103, which makes I_CP·K_VCO/N equal to its nominal value
(200 µA at 150 MHz/V and N 19.3125). The span is 10/36 of vdd, so Δc grows with vdd as the
pump current of a code does through the V/R reference, and the chosen loop gain does not
move with the supply.

.. list-table:: K_VCO count and pump code, N 19.3125
   :header-rows: 1

   * - K_VCO at the lock point
     - Δc over 48 cycles and 0.5 V
     - code
     - count error, ±2 counts
     - code rounding, half a step
     - worst error of the loop gain
   * - 112.5 MHz/V
     - 27
     - 13
     - 7.4 %
     - 2.4 %
     - 9.8 %
   * - 150 MHz/V
     - 36
     - 8
     - 5.6 %
     - 3.1 %
     - 8.7 %
   * - 200 MHz/V
     - 48
     - 4
     - 4.2 %
     - 4.2 %
     - 8.3 %

Δc is K_VCO·0.5 V·48·20 ns/2, and each count is within one of the true count. The code is
found by a binary search in 4 cycles, as the smallest code with
103·(17 + 2·code)·Δc ≥ 2·48·N64, where N64 is the word in steps of 1/64 (word[20:10]).
The bench checks these three rows against set counts. A 33-cycle count at the wider span
gives 8.1 % at 150 MHz/V, and 96 cycles would bring the sum to 5.9 % but add 1.9 µs to the
cold start; 48 cycles keep the logic bench's cold start within the 7.7 µs budget.

From the two counts and the target the count picks the preset nearest the interpolated lock
vctrl, v = 0.60 + 0.50·(target − count_low)/Δc, with the target N·24 counts: 0.60 V below
0.725 V, 1.10 V above 0.975 V, and 0.85 V between. The loop closes at that preset, 8 cycles
after it is selected, or at once when it is 1.10 V. If the target lies outside the counted
range, the band moves one step toward it without a second count, the loop closes at 0.85 V,
and the range is marked invalid for word moves. Otherwise the two counts are kept as the
band's range for word moves. The presets return to 0.85 V once the vpre buffer is off.

hold falls one reference cycle after the close is due. The divider is held while hold is
high and starts its first division on the reference edge where hold falls, without an edge
of its own, so the first dck comes in the second division. The modulator is preset from the
word, taken while the divider is held and frozen a cycle before hold falls, and both first
divisions take its rounded value, with a half rounded down (15 at N = 15.5, 11 at N = 11.3).
Its error word, DAC code and remainders start from the lateness those divisions leave, so
the modulator steps on from the first dck as if it had run on the word from the start. The
divider modulus is steady for a whole reference period before hold falls. The dck domain,
which has no clock before the loop closes, leaves reset from the reference domain in the
hold state that follows bias settle. A word written while the divider is held reaches
the modulator as the latest value, never an older one.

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
schematic) the ring stays silent for 1.2 µs after the reset release, and the cold starts at
N = 11.0, 11.3, 15.5, 19.3125 and 22.0 locked 7.6 to 7.7 µs after it. The K_VCO count took
2.5 µs from its first preset to the fall of hold.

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
     - an update for \|e\| ≥ 0.25 when the sign of e differs from that of the previous
       update, a vote up when sign(Δv)·sign(e) is positive and down otherwise; at most one
       step in a window of 32 comparisons, the way the window's votes went where they
       differ by three or more; each step reaches the DAC over the next 32 comparisons;
       held within ±20
   * - offset_trim
     - one step down on a high decision and one up on a low one, every comparison; held
       within ±31

The gain updates alternate in the sign of e, so that the parts of the charge pair that are
even in e cancel in pairs. Each step moves the locked phase by 0.01 T_VCO, which the loop's
settling would put into one 16-cycle window, up to about 100 ppm at the low end of the range.
The DAC therefore takes the new trim in a share of the 32 comparisons after a step that rises
by 1/32 a comparison (a first-order accumulator), and the window's vote margin of three keeps
the trim from wandering near the match. Every update counts toward the 256, whether it steps
or only votes. Calibration takes 10.5 to 12.3 µs from the lock flag (N = 11.3 to 20.1 in the
logic bench). At an integer N the large values of e can keep one sign for a long time, and
calibration then stays pending. After 256 gain updates both trims are frozen at their mean over
the last 128 updates, rounded, unless the gain trim has moved three steps or more since those
128 began: the last 128 are then counted again. The offset trim takes its mean at once, and
the gain trim walks to its mean at one step per 32 comparisons before calibration is done. A gain trim frozen at +20 or −20 raises the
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
   * - locked, \|ΔN\| > 0.15, target inside the band's range at 0.60 to 1.10 V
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
     - read; a write clears the refused and ring time-out flags
     - 0x011000 (band 16, pump code 8)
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
   * - 18
     - ring time-out
     - bias settle passed 3 µs without counting the ring; sticky until any write to
       address 4
   * - 23:19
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
later. The sequence then runs bias settle, hold, loop close, acquisition and calibration,
with fcount on only in bias settle. With one override alone, the other step runs as usual.
