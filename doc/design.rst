Design
======

diptych is a fractional-N charge-pump PLL on SKY130. It locks a three-stage ring oscillator
to a 50 MHz reference and cancels the modulator's quantization error with a DAC, so that the
loop can keep a 2 MHz bandwidth.

Every figure in this document comes from a simulation of the schematic with estimated wire
loads. No layout exists yet. Each table names the run that produced it. Block figures are at
tt (1.8 V, 27 °C) unless the table says otherwise.

How the loop works
------------------

The modulator (``rtl/dsm.sv``) turns the 21-bit frequency word into one division a
reference cycle, 10 to 24 VCO periods, and presents it to the divider as p[4:0]. The divider
is four TSPC 2/3 cells clocked by the buffered ring. Its raw edge is retimed by eight
flip-flops on the same clock, taps r0 to r7, so every window of one comparison is a whole
number of VCO periods and tracks T_VCO.

.. list-table::
   :header-rows: 1

   * - Signal
     - Window
     - Purpose
   * - sa
     - rising at r0
     - the sign detector samples v(cp) before any current flows
   * - dacen
     - r1 to r5, four periods
     - DAC pulse
   * - dnoff
     - r4 to r5, one period
     - fixed DN offset, ORed into DN in the PFD
   * - div
     - r5 to r7, two periods
     - PFD feedback edge, high until the PFD's reset has ended
   * - sb, dck
     - rising at r7
     - second sample of v(cp), and the clock of the modulator

The divider edge is late by e·T_VCO, where e is the modulator's accumulated error, bounded in
(−1, +1). In lock the reference edge sits near r3 − e·T_VCO. UP runs from the reference edge
to r5, so its excess is (2 + e)·T_VCO, between one and three periods, and the pump never
works near its dead zone. DN adds one period through dnoff. The DAC sinks code·I_LSB during
dacen, with code = 32 + 32e and I_LSB = I_CP/128, which is (1 + e)·T_VCO of pump charge.
Pump and DAC charge then balance for every e, and what is left on cp is the gain error
between pump and DAC. The sign detector compares v(cp) at sa and sb, and the plan's sign-LMS
logic uses that decision to trim the DAC gain (g5..g0, 1 % a step) during start-up.

The filter takes the net charge on C1 in parallel with R1 and C2, then R3 and C3 to vctrl.
The bias derives the pump reference from a supply tap forced across a resistor of the R1
unit, so I_CP·R1 follows the supply ratio only. Before the loop closes, hold ties cp and
the node between R1 and C2 to vpre, one of three presets (0.60, 0.85 or 1.10 V). fcount
counts ring periods for the band search and the K_VCO measurement, and the 4-bit pump code
trims the loop gain.

Loop values at tt
-----------------

The plan sets the loop for 2.0 MHz open-loop unity gain and 59° of phase margin with
I_CP 200 µA, K_VCO 150 MHz/V and N 19.3125. The block benches give the values below.

.. list-table:: Loop values, plan and schematic block benches at tt
   :header-rows: 1

   * - Quantity
     - Plan
     - Block bench (schematic, tt)
     - Run
   * - f_ref, N, f_VCO
     - 50 MHz, 19.3125, 965.625 MHz
     -
     -
   * - I_CP at code 8, v(cp) 0.85 V
     - 200 µA
     - 196.91 µA up, 196.97 µA down, from a 9.867 µA bench sink
     - pump_block
   * - K_VCO, band 7, 0.80 to 0.90 V
     - 150 MHz/V
     - 188.0 MHz/V
     - ring_block
   * - C1
     - 1.4 pF
     - 0.972 pF, with 40 fF of bench load, about 1.35 pF with the loads on cp in the loop
     - filter_block
   * - R1
     - 8.3 kΩ
     - 8.724 kΩ
     - filter_block
   * - C2
     - 67 pF
     - 72.59 pF
     - filter_block
   * - R3, C3
     -
     - 20.00 kΩ, 0.439 pF with the bench's ring load
     - filter_block
   * - zero, pole
     -
     - 251.3 kHz, 19.03 MHz (bench loads)
     - filter_block
   * - ripple pole R3 C3
     - near 16 MHz
     - 18.13 MHz
     - filter_block
   * - MIM area
     - about 69 pF
     - 36520 µm², 74.0 pF
     - filter_block
   * - DAC charge at code 32 against the pump
     - equal after trim
     - 97.16 %, untrimmed
     - dac_block
   * - lock window v(vctrl)
     - 0.60 to 1.10 V
     -
     -

K_VCO misses the plan's 150 MHz/V. The higher gain keeps the top band overlap above 3 %,
and the pump code can take the loop gain back (code 4 to 5 at band 7).

The filter is re-centred from the plan's values for the loop that the cold start leaves. In
the loop the pump, DAC and sign detector add about 0.43 pF to cp, so the plan's C1 acted as
1.75 pF, and with the PFD's half-period delay the margin peaked at half the logic's aimed
loop gain and fell to 51.3° at 1.19 times it. A peak at the aimed gain needs the zero near
0.6 MHz and C1 and the R3–C3 pole both faster, which raises the reference spur by 10 dB or
more, and within the spur's budget such a peak reached only 52 to 54°. C1 is therefore
0.9 pF and C2 73 pF, with R1 8.7 kΩ for the bandwidth: the margin is flat across the count's
error window, and the spur rises 2.2 dB to −39.4 dBc at tt (``runs/model_filter_attempts.txt``).

.. list-table:: loop at the logic's aimed gain and at the K_VCO count's worst error, model bench (``signoff sim signoff/diptych.toml model --corner tt``, ss, ff), schematic blocks, re-centred filter, ``runs/model_bench_corners.txt``
   :header-rows: 1

   * - Corner
     - 0.83 times, MHz / deg
     - aimed gain, MHz / deg
     - 1.19 times, MHz / deg
     - margin peak, times / deg
   * - tt
     - 1.63 / 58.0
     - 1.94 / 55.6
     - 2.25 / 52.7
     - 0.48 / 60.9
   * - ss
     - 1.52 / 58.0
     - 1.81 / 55.1
     - 2.11 / 51.8
     - 0.42 / 62.4
   * - ff
     - 1.75 / 58.2
     - 2.07 / 56.3
     - 2.42 / 53.9
     - 0.57 / 59.6

Blocks
------

Each block is one subcircuit in ``spice/`` with its bench in ``benches/``. A bench runs only
through signoff, which supplies models, corner, temperature and kit cells. The 10 µA bias
sinks in the benches are kit resistors into NMOS mirrors unless a table says otherwise.

bias
~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V
   * - pd
     - input
     - high turns the vpre buffer off
   * - sel1, sel0
     - input
     - vpre preset, 00 for 0.60 V, 01 for 0.85 V, 10 and 11 for 1.10 V
   * - iref_cp, iref_dac, iref_ring, iref_sd
     - output
     - 10 µA sinks for the pump, DAC, ring and a spare
   * - vpre
     - output
     - buffered preset for the filter in hold

A five-transistor OTA forces tap 20 of a 36-unit supply ladder across 12 units of the R1
resistor, so the current is 10 µA and I_CP·R1 follows VDD only. The OTA tail comes from a
400 kΩ resistor, so the core has no zero-current state and needs no start-up circuit. A
PMOS copy feeds a wide-swing cascoded NMOS mirror with four sinks. The vpre buffer is a
two-stage amplifier in unity gain with a 40/0.5 µm PMOS output, and pd cuts its bias. The
presets are taps 12, 17 and 22 of the same ladder, 0.60, 0.85 and 1.10 V at 1.8 V, a span of
0.5 V for the K_VCO count.

.. list-table:: bias, schematic, ``signoff sim signoff/diptych.toml bias_block --corner tt``, supply columns with ``--at vdd=1.71,1.89``, with the presets at taps 14, 17 and 20
   :header-rows: 1

   * - Figure
     - tt 1.8 V
     - tt 1.71 V
     - tt 1.89 V
   * - i_cp_ua, i_dac_ua, i_ring_ua, i_sd_ua, each
     - 10.034
     - 9.507
     - 10.546
   * - v_iref_cp, V (4/1 µm diode load)
     - 0.542
     - 0.460
     - 0.625
   * - power_on_mw, power_off_mw
     - 0.288, 0.070
     - 0.259, 0.063
     - 0.319, 0.078
   * - icp_r1_drift_pct, −40 to 125 °C
     - 0.13
     - 0.38
     - 0.08

.. list-table:: vpre presets at taps 12, 17 and 22, schematic, ``signoff sim signoff/diptych.toml bias_block`` with ``--corner tt``, ``--corner ss`` (1.71 V), ``--corner ff`` (1.89 V), ``--corner ss --at temp=-40`` (1.71 V) and ``--corner ff --at vdd=1.71 --at temp=125``
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss −40 °C
     - ff 1.71 V 125 °C
   * - vpre_00_v, vpre_01_v, vpre_10_v
     - 0.5988, 0.8495, 1.0993
     - 0.5710, 0.8074, 1.0441
     - 0.6284, 0.8919, 1.1542
     - 0.5651, 0.8070, 1.0440
     - 0.5678, 0.8065, 1.0438
   * - vpre_err_00_mv, vpre_err_01_mv, vpre_err_10_mv, against the tap
     - −1.2, −0.5, −0.7
     - 1.0, −0.1, −0.9
     - −1.6, −0.6, −0.8
     - −4.9, −0.5, −1.0
     - −2.2, −1.0, −1.2
   * - start_settle_ns, C2 from 0 to the 01 preset, 0.1 %
     - 125.7
     - 129.5
     - 101.6
     - 299.0
     - 80.1
   * - step_00_settle_ns, 01 down to 00, 0.1 %
     - 224.5
     - 310.1
     - 162.8
     - 520.5
     - 199.9
   * - step_10_settle_ns, 00 up to 10, 0.1 %
     - 263.8
     - 358.7
     - 195.8
     - 386.4
     - 228.4
   * - rout_ohm, about 100 µA step at the 10 preset
     - 19.8
     - 11.7
     - 16.9
     - 37.5
     - 23.9

The bench steps sel through 01, 00, 10 and 11, the order of the band search and the K_VCO
count. The buffer drives both ends within 5 mV of its tap at every corner and crossing, the
worst being the 0.60 V preset at ss and −40 °C, where its input pair and tail have the least
headroom. The settling takes longer than before, because the steps are now 0.25 and 0.5 V
into C2. The down step at ss and −40 °C needs 520 ns, more than the 8 reference cycles
(160 ns) that the band search discards before each count.

At ss and ff (``--corner ss``, ``--corner ff``) I_CP·R1 stays within 1576 to 1581 mV and
1749 to 1750 mV over −40 to 125 °C, while the sink current moves from 8.19 µA to 12.25 µA.
The pump code trims that out. Sink mismatch is not simulated. At 1.71 V v(iref) is 0.46 V,
close to the 0.4 to 0.5 V that the cascoded sink needs.

pfd
~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V
   * - ref
     - input
     - reference edge
   * - div
     - input
     - feedback edge from the retimer (r5 to r7)
   * - dnoff
     - input
     - one-period DN offset from the retimer, ORed into DN
   * - up, upb
     - output
     - pump UP switch and its complement
   * - dn, dnb
     - output
     - pump DN switch and its complement
   * - hold
     - input
     - high holds all three flip-flops reset

Two kit dfrbp_1 flip-flops are reset by one nand2_2, and their own reset-to-Q sets the reset
loop with no added delay gate. dnoff sets a third dfrbp_1, so DN starts after the same
clock-to-Q as UP and the lock point stays at r3 − e·T_VCO. The DN flip-flop's q_n clears
that third flop once DN is held by the phase flop, through an inv_1 and a nor2_1, so the
reset loop carries no extra load.

hold holds all three flip-flops reset. It cuts the reset nand2_2's supply through a 4 µm
PMOS and pulls rstb low, and through the nor2_1 it clears the dnoff flop, which otherwise
would latch DN on at the first dnoff edge of hold. The switch sits on the supply side, so the
falling edge of the reset loop sees the nand2_2 alone. The loop closes on the first
reference edge after hold falls, with no pulse pending.
DN is the OR of the two q_n outputs, made as a nand2_2, and UP takes the same gate. Each
output pair splits into an inv_2 path and a pass-gate path into inv_4 drivers, so true and
complement switch together.

At the pump's gates the UP pulse is 2 to 10 ps longer than the DN pulse plus (1 + e) VCO
periods at the 50 % points, 5.5 ps on average (pump bench deck at the lock point with the
modulator's codes, tt, pump code 2), which adds +0.7 fC per comparison. The pump's switches conduct only near the far end of
each edge (upb below about 0.2 V, dn above about 1.45 V), which shortens UP more than DN
and takes more than that back.

.. list-table:: pfd, schematic, ``signoff sim signoff/diptych.toml pfd_block --corner tt``, outputs loaded with 20 fF and 3 fF of wire, with the same bench before the hold gates beside it
   :header-rows: 1

   * - Figure
     - tt
     - tt before hold
   * - min_pulse_ps
     - 263.4
     - 257.7
   * - reset_loop_ps
     - 249.5
     - 245.6
   * - lock_offset_ps, UP less DN less 1 ns in the lock case
     - −14.4
     - −1.3
   * - skew_up_ps, up against upb
     - 8.2
     - 8.1
   * - skew_dn_ps
     - 8.2
     - 8.2

.. list-table:: pfd pulse widths, same run at tt, positive delay means div lags ref
   :header-rows: 1

   * - Case
     - up, ps
     - dn, ps
   * - same edge
     - 279.3
     - 278.6
   * - div lags 50 ps, 500 ps, 2 ns
     - 327.6, 788.9, 2289.3
     - 263.4, 266.5, 266.9
   * - div leads 50 ps, 500 ps, 2 ns
     - 266.6, 263.8, 263.8
     - 329.5, 786.8, 2286.8
   * - lock, ref, then dnoff 1 ns ahead of div 2 ns later
     - 2289.3
     - 1303.7
   * - dnoff 1 ns ahead of coincident ref and div
     -
     - 1308.2

In the hold case a second PFD drives the pump at code 8 into 20 pF at cp. hold is high from
the start through four reference edges and three dnoff and div pairs, and falls 350 ps after
the fourth reference edge. The divider then starts, so the next dnoff and div come with the
comparisons at 85 and 105 ns, in the lock pattern.

.. list-table:: pfd hold case, same run at tt
   :header-rows: 1

   * - Figure
     - Value
   * - hold_charge_fc, charge into cp from the start to the first comparison
     - 0.00001
   * - hold_up_peak_v, hold_dn_peak_v, hold_dnoff_peak_v, while hold is high
     - 0.0000003, 0.0000002, 0.0014
   * - first_up_width_ps, first_dn_width_ps, first comparison after hold
     - 2301.5, 1313.4
   * - first_vs_second_ps, UP less DN, first against second comparison
     - 0.34
   * - first_charge_fc, second_charge_fc
     - 186.3, 186.2

A DN latched on through the same window would have put about 200 µA for 80 ns, 16 pC, on cp.
The first comparison after hold matches the second to 0.34 ps, so no pulse was pending.

At ss and −40 °C (``--corner ss --at temp=-40``, 1.71 V) the same bench gives a reset loop of
334.8 ps, min_pulse_ps 360.1, lock_offset_ps −16.1, skews of 8.3 ps, idd_ua 27.1,
hold_charge_fc 0.000001, and a first comparison after hold within 4.8 ps of the second (149.9
against 148.1 fC).

The lock offset moved from −1.3 to −14.4 ps, because hold's gate in the dnoff flop's clear
path makes that flop clear 76 ps after q_n, past the 56 ps that the reset loop leaves before
it ends DN (see failures). The reset loop grew by 3.9 ps, mostly the hold NMOS on rstb.

The reset loop misses the 150 to 250 ps window at ss, where it is 341 ps.

The pfd_windows bench drives the PFD from the transistor retimer on a clock through the
buffer, with the reference at r3 as lock places it, through 200 Ω with 50 ps edges, for three
comparisons at each of 1100, 966 and 550 MHz. It reads the end of the phase flip-flops'
reset against the first falling edge of div or ref, the start of the dnoff flop's reset
against dnoff's falling edge, and dnq halfway to the next reference edge. Rows pfd_reset_clear
hold the first margin to at least 200 ps, room for a drawn PFD's wiring and for mismatch, at
every corner and at the crossings, and rows pfd_false_sets hold dnq low.

.. list-table:: pfd against the retimed windows, schematic, ``signoff sim signoff/diptych.toml pfd_windows``, end of the reset to the first fall of div or ref, ps, ``runs/pfd_windows.txt``
   :header-rows: 1

   * - Condition
     - 1100 MHz
     - 966 MHz
     - 550 MHz
     - dnoff flop, ps
     - dnq set again
   * - tt
     - 1266.5
     - 1514.7
     - 3084.3
     - 340.0
     - 0
   * - ss
     - 1045.8
     - 1297.9
     - 2856.2
     - 481.8
     - 0
   * - ff
     - 1407.7
     - 1655.0
     - 3217.7
     - 250.7
     - 0
   * - ss, 1.71 V, −40 °C
     - 1025.7
     - 1278.1
     - 2847.5
     - 485.9
     - 0
   * - ss, 1.89 V, −40 °C
     - 1198.5
     - 1457.0
     - 3023.9
     - 377.9
     - 0
   * - ff, 1.71 V, 125 °C
     - 1331.1
     - 1582.3
     - 3143.1
     - 299.9
     - 0

pump and DAC
~~~~~~~~~~~~

The pump and the DAC are one leaf cell, ``pump_dac`` (``spice/pump_dac.spice``), because they
are drawn together. Its ports are those of the two tables below, with the pump's reference
sink on iref_cp, the DAC's on iref_dac, and one output to cp. The two halves share no device.

pump
""""

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V
   * - up, upb, dn, dnb
     - input
     - switch drives from the pfd
   * - icp3..icp0
     - input
     - pump code, I_CP = 100 + 12.5·code µA
   * - iref_cp
     - input
     - 10 µA sink from the bias into a diode PMOS
   * - out
     - output
     - pump current into cp

The current sources sit on the rails and are cascoded, with 0.5 µm sources and 0.3 µm
cascodes. Current is steered at the cascode drain, and the off switch is a follower to the
opposite rail, so source and cascode never switch off. Code legs of 8, 4, 2 and 1 units add
to a fixed 8, and the DN sink is ten times the reference stack. A one-tenth replica branch
has its drain held at v(out) by a five-transistor amplifier on the UP source gate, with
0.8 pF of Miller capacitance. The amplifier sees v(out) through a 100 kΩ and 1 pF low pass,
because in the loop cp dips by 60 mV while the DAC sinks ahead of UP, and an amplifier
following that dip lowered the UP current by 8 % during the pulse. Each follower is narrower
than its switch (4 against 8 µm for UP, 2 against 4.2 µm for DN). It carries the same
current at a larger drain voltage, so at equal width its lower threshold would hold the
steered node 0.1 V from its on-state voltage, and every pulse would charge or empty that
node through out. With the narrower followers both nodes sit within 10 mV of their on-state
voltage at v(out) 0.85 V and pump code 2. The on-state voltages still follow v(out), so the
charge that the pump leaves per comparison falls by about 37 fC for each volt of lock vctrl.

.. list-table:: pump, schematic, ``signoff sim signoff/diptych.toml pump_block --corner tt``, and the same with ``--at vdd=1.71``
   :header-rows: 1

   * - Figure
     - tt 1.8 V
     - tt 1.71 V
   * - iref_ua, bench sink
     - 9.867
     - 9.024
   * - i_up_045_ua, i_up_085_ua, i_up_125_ua
     - 196.62, 197.20, 197.33
     - 179.48, 179.92, 179.94
   * - i_dn_045_ua, i_dn_085_ua, i_dn_125_ua
     - 196.61, 197.26, 197.34
     - 179.49, 180.02, 180.07
   * - updn_mismatch_pct, 0.85 V
     - −0.032
     - −0.057
   * - updn_mismatch_max_pct, 0.45 to 1.25 V
     - 0.032
     - 0.071
   * - i_flat_pct
     - 0.334
     - 0.295
   * - i_up_code0_ua, i_up_code15_ua
     - 98.746, 283.08
     - 90.116, 258.20
   * - i_dn_code0_ua, i_dn_code15_ua
     - 98.767, 283.40
     - 90.143, 258.64
   * - q_pair_fc, 1 ns UP and DN together
     - 3.06
     - 1.63
   * - q_up_fc, q_dn_fc, 1 ns alone
     - 209.31, 206.37
     - 191.28, 190.19

The bench reference is a resistor from vdd, so every current falls with vdd. At 1.71 V the
UP current stays within 0.3 % from 0.45 to 1.25 V. The true and complement drives must arrive together. A one-stage lead of dnb over dn
leaves both NMOS switches open and costs −17 fC on a matched pair.

The pulse charges of this bench come from ideal drives with 50 ps edges at code 8. There the
narrower followers take the current back later at each turn-off, so q_up_fc and q_dn_fc
rose by 10.1 and 7.2 fC and q_pair_fc moved from −0.89 to +3.06 fC (−3.68 to +1.63 fC at
1.71 V), against the same bench with the 4.2 and 8 µm followers. In the loop the pulse ends of UP and DN coincide, and the charge
per comparison at the lock point rose by 1.7 fC at pump code 2 and by about 4 fC at code 8.

dac
"""

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V
   * - dacen
     - input
     - DAC window from the retimer, r1 to r5
   * - t6..t0
     - input
     - thermometer units of 8 LSB, t0 first
   * - b2, b1, b0
     - input
     - binary units of 4, 2 and 1 LSB
   * - g5..g0
     - input
     - gain trim, two's complement, 1 % a step
   * - icp3..icp0
     - input
     - pump code, so that I_LSB = I_CP/128
   * - iref_dac
     - input
     - 10 µA sink from the bias into a diode PMOS
   * - out
     - output
     - sink current from cp

The DAC copies the pump reference with the same code legs. A trim stage of 100 NMOS units,
68 fixed and switched legs of 32, 16, 8, 4, 2 and 1, gives (100 + g) %, and 5/8 of it feeds
an 8-LSB reference stack. Seven thermometer sinks and three binary sinks use the pump DN
device with a 0.3 µm cascode and are steered at the drain between out and a follower to vdd.
Each segment's gates come from nand2, inv and nand2 cells, so the on switch closes before
the off switch opens at the rising dacen edge.

At trim 0 the DAC's code-32 current does not track the pump over the pump code. Its
reference passes two mirrors more than the pump's, and their drains sit up to 0.2 V apart
(the code legs drain into n1 at about 0.55 V where the pump's drain into nref at 0.70 V,
the trim units sit at p2 against n1, nrd against p2), by amounts that move with the current.
The gain trim takes this out in calibration. Mirrors 4 µm long halve the spread, but a 1 %
trim step then settles to 10 % in 58 ns instead of 5 ns (n1 carries about 9 pF of gate).
That is about three reference periods, and the calibration may step back at the next
comparison, so the mirrors stay 1 µm long.

.. list-table:: untrimmed DAC code-32 current against the pump's UP current, four times I_DAC32 over I_UP, operating point of bias, pump and dac at v(out) 0.849 V, tt
   :header-rows: 1

   * - Pump code
     - 0
     - 2
     - 8
     - 15
   * - ratio less 1
     - +2.53 %
     - +1.85 %
     - +0.44 %
     - −0.59 %

.. list-table:: dac, schematic, ``signoff sim signoff/diptych.toml dac_block --corner tt``, dacen 4.142 ns, out held at 0.85 V, pump code 8
   :header-rows: 1

   * - Figure
     - Value
   * - q_dac_code0_fc
     - 0.00012
   * - q_dac_code16_fc, q_dac_code32_fc, q_dac_code48_fc, q_dac_code63_fc
     - 100.24, 200.56, 300.96, 393.61
   * - i_off_code63_na, dacen low
     - 0.0085
   * - gain_p1_pct, gain_m1_pct
     - 0.991, −0.870
   * - gain_m20_pct, gain_p19_pct
     - −19.70, 18.73
   * - q_pump_1tvco_fc, bench pump, UP for 1.0356 ns
     - 216.33
   * - dac_pump_ratio_pct
     - 92.71

dac_pump_ratio_pct sets the DAC against a lone UP pulse with ideal drives, which carries the
pump's turn-off charge (216.33 fC against 206.32 fC with the 8 µm UP follower, see pump), so
it was 97.16 % before the followers were narrowed. The operating points above give the ratio
of the currents. The steps differ from 1 % because the trim units' drain voltages differ
from the diode's.

pump_dac layout
"""""""""""""""

``layout/pump_dac.py`` draws the cell from the kit's layers with klayout.db (``make layout``).
Each device group is one row in its own guard ring, a p+ ring for NMOS and an n+ ring in
nwell for PMOS, with dummies at the row ends tied to the rail. The pump's and the DAC's 2/1 µm
mirror units sit in interleaved rows. The pump's DN sink and the DAC's segment sinks share
the 2/0.5 µm unit and one ring, interleaved, because their current densities must match. The
231 trim units fill six rows placed symmetrically about the array's centre, and each DAC
cascode sits under its own switch pair above its steering gates, which are kit cells placed as
instances. The two MIM capacitors stand beside the 108 µm resistor, drawn as three bars in
series with its own tap ring. Rows face each other across bands of horizontal metal2, and nets
that span several bands run on vertical metal3.

.. list-table:: pump_dac layout, ``signoff run signoff/pump_dac.toml --only drc,lvs,pex`` (``runs/pump_dac_layout.txt``)
   :header-rows: 1

   * - Check
     - Result
   * - DRC, Magic's full rules and the kit's KLayout deck
     - 0 errors
   * - LVS, netgen
     - match, 212 devices and 30 ports
   * - Area
     - 19414 µm² (108.07 by 179.64 µm)
   * - Wiring capacitance, extracted
     - 1699 fF, of which out 38.6, dacen 34.6, n1 263.6, vbp 87.7, rep 74.9, nref 74.3 fF

Magic writes each finger as its own transistor, 636 in all, so every time step evaluates the
trim bank's 231 units one by one. ``scripts/merge_parallel.py`` merges fingers on the same nets
with the same model and size into one device with m, and drops the shorted dummies, which
leaves 209 devices. Both configurations simulate that netlist (``extracted`` of pump_dac), and
signoff checks that it matches the schematic and keeps Magic's capacitance. The pump bench at
tt gives −41.807 dBc from it and −41.795 dBc from Magic's own netlist.

.. image:: pump_dac_layout.png

filter
~~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V
   * - hold
     - input
     - high ties cp and the node between R1 and C2 to vpre
   * - vpre
     - input
     - preset from the bias
   * - cp
     - inout
     - pump, DAC and sign detector node
   * - vctrl
     - output
     - ring control voltage

C1 is one 21 by 21 µm MIM, C2 is 40 MIM units of 29.9 by 30 µm, and R1 and R3 are
res_high_po_0p35. A small transmission gate ties cp to vpre and a large one (40 µm NMOS,
120 µm PMOS) ties the node between R1 and C2, since R1·C2 is 0.63 µs. The hold PMOS wells
sit on vpre.

.. list-table:: filter, schematic, ``signoff sim signoff/diptych.toml filter_block --corner tt``
   :header-rows: 1

   * - Figure
     - Value
   * - c1_pf, with 40 fF of bench load
     - 0.972
   * - c2_pf
     - 72.59
   * - c3_pf, with ring load
     - 0.439
   * - ctot_pf
     - 74.01
   * - r1_kohm, r3_kohm
     - 8.724, 20.00
   * - f_zero_khz, f_pole_mhz
     - 251.3, 19.03
   * - f_ripple_mhz, R3 and C3
     - 18.13
   * - hold_settle_ns, 0 to 0.60 V, 0.1 %, from 170 Ω
     - 104.5
   * - step_settle_ns, 0.60 to 1.10 V, 0.1 %
     - 128.8
   * - release_step_mv
     - 0.38
   * - mim_area_um2
     - 36520

The corner and −40 °C figures of the earlier filter (zero 218.9 and 375.5 kHz at ss and ff)
have not been rerun for these values. With hold low and the vpre buffer still on, cp more
than about 0.5 V above vpre forward-biases the hold PMOS drains, so pd must rise when hold
falls, or hold must be released from the 0.85 or 1.10 V preset. Leakage of the hold gates at
hot corners is not measured.

ring
~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V
   * - vctrl
     - input
     - tuning voltage, lock window 0.60 to 1.10 V, frequency rises with vctrl
   * - band4..band0
     - input
     - band code, 0 fastest, 31 slowest
   * - iref
     - input
     - 10 µA sink from the bias into a diode PMOS
   * - out
     - output
     - third ring node, full swing, about 46 % duty at vdd/2
   * - pbias
     - input
     - the stage bias diode's node, where the slow tuning path sinks or sources its current

Three current-starved inverters of lvt devices (PMOS 30/0.35 µm, NMOS 8/0.15 µm) are
fully starved by sources and sinks of 0.5 µm length. The starving current is the sum of a
self-biased PTAT core, started by about 1 µA taken from iref, and a 29 µA copy of iref, and
three degenerated NMOS branches on vctrl add the tuning part. One branch serves every band,
one adds about 40 % of slope in bands 0 to 15 and one about 70 % more in bands 0 to 3,
switched by lvt PMOS, so the gain stays in range across the bank. Each node carries a
binary MIM bank of a 1.41 µm unit with no fixed capacitor, switched to vss. The fully starved
stages follow the supply far less than the first cut (+117 %/V), and the lvt stages keep
1.1 GHz within reach at ss.

The fixed share is filtered before the tuning current joins it at pbias. The PTAT mirror
(46.4/2 µm) and the iref copy (5.8/4 µm) take their gates through 590 kΩ xhigh_po resistors,
each loaded by a 20/20 µm MOS capacitor, for corners near 70 kHz. The tuning branches do not
pass through them, and the pole from vctrl to pbias and nbias stays at 73 to 100 MHz over the
corners. At power-up a 1 pF MIM capacitor lifts tmr with the supply, and lvt switches short
both resistors while tmr is high. The core discharges tmr with about 0.4 µA, so the switches
open about 1 µs after the core starts and the bias does not wait for the 2 µs filter time
constant. The PMOS copy to the NMOS side carries four times the stage bias into a diode the
size of a stage sink, which halves the sink diode's flicker referred to vctrl.

.. list-table:: cold start, schematic, bias, ring and buffer from a 100 ns supply ramp, band 5, vctrl 0.85 V (``runs/ring_cold_start.txt``)
   :header-rows: 1

   * - Corner
     - Clock from
     - Within 1 % of the final frequency
     - Frequency at 1.5, 2.0, 3.0 µs
   * - ss, 1.71 V, −40 °C
     - 1.16 µs
     - 1.58 µs
     - 979, 988, 993 MHz
   * - ff, 1.89 V, 125 °C
     - 1.08 µs
     - 1.11 µs
     - 883, 883, 883 MHz

At ss and −40 °C the iref copy's filter is still 9 mV short at 3 µs, because its switch has
little overdrive at the 0.97 V diode voltage, and the frequency creeps by 1.4 % over those
microseconds. Without the filters the clock ran from 0.66 µs (ss) and 0.53 µs (ff), so the
filter capacitors, charged by the core through the bypass, cost about 0.5 µs of cold start
against the budget's 0.5 µs for bias and reset.

.. list-table:: oscillator bench, schematic, ``signoff sim signoff/diptych.toml oscillator --corner tt`` (ss, ff), ring and buffer on 260 fF, vctrl 0.60 to 1.10 V
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - f_low_mhz, limit at most 550
     - 424.5
     - 369.7
     - 490.9
   * - f_high_mhz, limit at least 1100
     - 1423.3
     - 1192.4
     - 1577.4
   * - overlap_pct, least, limit at least 3
     - 6.64
     - 3.82
     - 9.03
   * - band for 965.625 MHz nearest 0.85 V
     - 5
     - 3
     - 7
   * - kvco_mhz_per_v at that band
     - 251.2
     - 242.2
     - 326.5
   * - drift_supply_pct, ±5 %
     - −2.57
     - +2.99
     - −7.60
   * - drift_temp_pct, −40 to 125 °C
     - −5.39
     - −3.27
     - +6.05
   * - pull_low_pct, pull_high_pct
     - 5.88, 6.66
     - 7.71, 4.46
     - 6.38, 9.68
   * - power_mw, ring
     - 2.66
     - 2.37
     - 3.22

These figures come from the ring before the slow tuning path was added. Supply and
temperature drift each fit the pull left at tt and ss but not at ff, and together they
exceed it at every corner. The slow tuning path (below) covers them at every corner. The ring's input capacitance on vctrl is 96 fF, and C3 was reduced to keep the
ripple pole. The phase noise, estimated from 24 charge kicks for the impulse sensitivity and
.noise at the cycle's bias points, is about −83 dBc/Hz at 1 MHz against the budget's
−92.5 dBc/Hz (``runs/ring_phase_noise.txt``, schematic, tt, band 5). The bias network gives
−84 dBc/Hz (342 nV/√Hz referred to vctrl), led by the thermal noise of the PTAT mirror and
the flicker of the two bias diodes, and the stage sinks' flicker gives −90 dBc/Hz, over the
budget alone. Both stand in ``signoff/pending``. The tuning curves of
every band are in ``doc/tuning_curves.png``.

slowtune
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V
   * - vctrl
     - input
     - the filter's output, compared with the set point
   * - release
     - input
     - logic, low holds the integrator at its set point, high lets it integrate
   * - itune
     - output
     - current into the ring's pbias, positive out of the ring (faster), zero at the set point

The ring's frequency at a fixed band and vctrl moves with supply and temperature by more than
the pull that the band search leaves to the loop at ff. The slow tuning path holds vctrl near
the middle of the lock window instead. Its integrator compares vctrl with a set point and
integrates the difference on a capacitor, and a degenerated transconductor turns the
capacitor's voltage into a current that is added to the tuning current at the ring's bias
diode. The main loop then sees the slow path as a second, slow tuning input, and its own vctrl
returns to the set point after any drift.

The set point is 17/36 of vdd from two res_high_po resistors in series (0.85 V at 1.8 V), the
ratio of the bias block's ladder tap for the 0.85 V preset. The pump's output window and so
the lock window move with vdd, and a ratio of one resistor type holds at every process
corner, so the set point stays in the middle of the window without a bandgap. Its 8 kΩ
source resistance pulls the held capacitor to the set point within 1.0 to 1.8 µs from empty,
ahead of the band search, and the divider's noise and supply ripple reach vctrl only through
the slow loop's bandwidth. The divider draws 56 µA.

The integrator is a five-transistor OTA with a 4/2 µm pair in weak inversion on a tail of
about 0.12 µA, mirrored from a 10 µA resistor bias by two 1/20 µm devices in series (a single
0.42/20 µm device has no valid ss model bin). It integrates on 20 pF of MIM, which is linear
over the integrator's 0.24 to 1.79 V swing where a MOS capacitor is not. While release is
low, the tail is off and a transmission gate of 4/0.5 µm devices ties the capacitor to the
set point, so the band search and the K_VCO count see the ring exactly as its own benches
measure it. The output transconductor is an lvt pair with 8 kΩ of source degeneration on a
40 µA tail, with an lvt PMOS mirror (5 kΩ degeneration) that returns one side's current, so
the net current into pbias is zero at the set point and saturates at ±40 µA. Its drains sit
near the bias diode's 1.1 V, which keeps the held current within 0.1 µA. Benches that leave
the ring's pbias port open therefore see the held path.

With the main loop holding the frequency, the slow loop's unity gain is
f_u = g_m·(K_slow/K_VCO)/(2π·C), where K_slow/K_VCO is the ratio of the path's current per
volt of the integrator to the tuning branches' current per volt of vctrl, both into the bias
diode. It lies at 6 to 25 kHz over the corners, at least 80 times below the loop's 2 MHz, so
it costs the loop at most 0.7° of phase margin.

The sequencer releases the path when it leaves the K_VCO count (state close) and holds it again
on every return to hold, band search and K_VCO count. The logic bench checks this on every
reference cycle and in the case release_timing (cold start, loss of lock, new search).

.. list-table:: slow path block bench, schematic, ``signoff sim signoff/diptych.toml slowtune_block --corner tt`` (ss, ff), band 5 ring as load
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - vref_v, set point
     - 0.853
     - 0.810
     - 0.896
   * - itune_held_ua, held output current
     - 0.003
     - −0.067
     - 0.086
   * - gm_us, integrator
     - 1.21
     - 0.67
     - 2.03
   * - cint_pf
     - 20.1
     - 22.4
     - 17.8
   * - gain_ratio, K_slow/K_VCO
     - 1.33
     - 1.26
     - 1.39
   * - bandwidth_khz, slow loop's unity gain
     - 12.7
     - 6.0
     - 25.2
   * - itune_high_ua, itune_low_ua at ±0.35 V
     - 20.2, −14.0
     - 16.1, −10.8
     - 25.1, −18.3
   * - range_high_mv, range_low_mv, vctrl equivalent at ±0.35 V
     - 490, −339
     - 470, −315
     - 509, −372
   * - vint_high_v, vint_low_v, integrator rails
     - 1.794, 0.237
     - 1.700, 0.288
     - 1.887, 0.217
   * - hold_reach_us, within 2 mV from an empty capacitor
     - 1.31
     - 1.81
     - 0.95
   * - ramp_v_per_ms against gm·20 mV/C
     - 1.16, 1.20
     - 0.61, 0.60
     - 2.12, 2.28
   * - power_uw
     - 153
     - 116
     - 201

The oscillator bench holds the path in every band run and forces the integrator node 0.45 V
either side of its held value (released) for the reach runs. Its drift figures are spans from
one end of the supply or temperature range to the other, since the band search may end at
either end, and each is taken in both directions. ``pull_margin_pct`` is the least pull of
the band less the larger drift, the loop alone. ``follow_margin_pct`` adds the slow path's
range at vctrl 0.85 V to the pull on each side, and ``reach_margin_pct`` is the least distance
of the target from the frequencies reached with vctrl and the slow path together at both ends,
at the corner and at each end of supply and temperature.

.. list-table:: drift against pull at the band that the search keeps, schematic with 5 fF on ringout, ``signoff sim signoff/diptych.toml oscillator --corner tt`` (ss) of commit d17d2ac (``runs/ring_oscillator_tt.txt``, ``_ss``) and the ff bench of the ``.ci/run`` of fabb0ed (``runs/ring_oscillator_ff.txt``), band 7 of the two that the search can keep there
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band kept at the middle tap (0.85, 0.8075, 0.8925 V), settled frequency there
     - 5, 949.8 MHz
     - 2, 975.7 MHz
     - 7, 973.7 MHz
   * - drift_supply_pct, drift_temp_pct
     - −3.44, −4.92
     - +2.66, −5.46
     - −8.48, +6.18
   * - pull_low_pct, pull_high_pct
     - 7.66, 4.69
     - 4.03, 8.15
     - 7.96, 7.78
   * - pull_margin_pct, loop alone
     - −0.22
     - −1.43
     - −0.70
   * - slow_range_down_pct, slow_range_up_pct
     - 9.20, 15.67
     - 5.35, 9.80
     - 13.30, 21.71
   * - follow_low_pct, follow_high_pct
     - 16.86, 20.37
     - 9.38, 17.95
     - 21.26, 29.49
   * - follow_margin_pct, loop and slow path
     - +11.95
     - +3.92
     - +12.78
   * - follow_combined_margin_pct, against both drifts together (drift_follow)
     - +8.51
     - +1.27
     - +6.61
   * - reach_margin_pct
     - +13.09
     - +2.55
     - +11.69

The kept band's lock point lies within about half a band step of the middle tap, on either
side. At ss the target sits 1.0 % below band 2's tap frequency, and the slow path's smaller
downward range there leaves drift_follow 1.27 % in hand, the least of the three corners.
Before the bench carried the ringout wire it read every band 1.5 to 2 % fast, and before it
took the search's rule it judged the band nearest the target at 0.85 V, which the search does
not always keep.

With the held path on pbias the supply drift moved from −2.57 to −3.42 % at tt, from +2.99 to
+2.40 % at ss and from −7.60 to −8.58 % at ff against the ring alone, so the held path's
output current moves with the supply by about 1 µA. Once released, the integrator takes that
up with the rest of the drift (those three pairs come from the bench before the ringout wire).
At the kept band the loop alone misses by 0.2, 1.4 and 0.7 % at tt, ss and ff, and the slow
path covers both drifts together at every corner, with at least 1.27 % in hand.
The phase noise estimate at tt, band 5, with the held path on pbias is −83.1 dBc/Hz at 1 MHz
against −83.0 without it (``runs/ring_phase_noise.txt``), so the path leaves the ring's noise
as it was.

buffer
~~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V
   * - in
     - input
     - ring output
   * - out
     - output
     - clock root, 200 fF plus divider, retimer and fcount inputs

The ring node is AC-coupled by a 72 fF MIM into a small inverter that a 93 kΩ resistor
biases from its own output, so the slicer input sits at the mean of its output and the duty
stays near 50 %. Three inverters with a P/N of 3 and a fanout of about 3 drive the clock
root. The coupling time constant is about 7 ns.

.. list-table:: buffer, schematic, ``signoff sim signoff/diptych.toml buffer_block --corner tt``, 200 fF, 44 fF and nine dfxtp_1 clocks
   :header-rows: 1

   * - Figure
     - Value
   * - duty_pct, band 7, 0.85 V, 968 MHz
     - 49.96
   * - duty_low_pct, band 31, 0.60 V, 515 MHz
     - 49.60
   * - duty_high_pct, band 0, 1.10 V, 1305 MHz
     - 50.29
   * - rise_ps, fall_ps, 10 to 90 %
     - 107.2, 87.7
   * - power_buffer_mw, band 7, 0.85 V, 260 fF (ring_block)
     - 1.30

With ``--at temp=-40,27,125`` the duty at bands 7, 31 and 0 is 49.26, 49.19 and 49.50 % at
−40 °C and 50.65, 49.84 and 51.19 % at 125 °C. With ``--samples 10`` of mismatch it is 49.42
to 50.48 % (sigma 0.36) at band 7, 49.12 to 50.03 % at the low band and 49.67 to 50.87 % at
the high band.

div23 and divider
~~~~~~~~~~~~~~~~~

.. list-table:: div23
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V
   * - ckin
     - input
     - clock from the previous cell or the ring
   * - modin
     - input
     - modulus control from the next cell
   * - p
     - input
     - divide by 3 in this cell's count when high
   * - ckout
     - output
     - clock to the next cell
   * - modout
     - output
     - modulus control to the previous cell
   * - extend
     - input
     - high sets modout at the next clock, for the range extension
   * - hold
     - input
     - high keeps the cell at ckout low and modout high, with its clock running or stopped

.. list-table:: divider
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V
   * - ck
     - input
     - buffered ring clock
   * - p4..p0
     - input
     - modulus, 8 to 31
   * - out
     - output
     - one ring period high, once a division
   * - hold
     - input
     - high holds the divider at a division boundary, out high; counting starts when it falls

Each div23 cell is two TSPC flip-flops with the logic in their first stage, and divides by
2, or by 3 in the one output period where its modout is high and p is 1. Four cells give
16 + 8·p3 + 4·p2 + 2·p1 + p0. For 8 to 15 the fourth cell is held, and its modout high also
extends the range, so no gate sits on the third cell's modin. p0 to p2 are used as they
come, and p3 and p4 are registered at the divider edge, because the fourth cell reads p3 up
to eight periods after the edge, past the next modulus update. out is the first cell's
modout, one TSPC delay after ck.

hold is taken on ck by a dfxbp_1, and its output holds every cell at ckout low and modout
high, the state that all four cells share at the output edge, from which the chain counts
a full division of p. The first cell reaches the state through its
second stage while its clock runs, so its first ckout low stops the other cells' clocks,
and two small devices in every cell keep qz and mz where a stopped clock leaves them
floating. No holding device meets a pull the other way. The release lands a clock-to-Q
after a clock edge, so no cell sees hold fall across its sampling edge, and the first
divider edge follows p clock edges after that one. While held, out stays high, so the p3
and p4 registers are clocked from ck through a mux2_1 and hold p at the release. The fourth
cell's extend is a nand2_1 of the registered p4 and the complement of the held hold.

The divider bench drives p from a SystemVerilog stimulus through d_cosim, clocked by the
retimer's dck through a buf_2. It counts each division against the modulus given 1.2 ns
after the dck that followed the previous edge, so a late p shows as an error. The list
15 16 14 17 16 15 17 14 10 24 10 24 18 19 20 21 runs at 1.1 GHz, then at 0.55 GHz. The
compiled stimulus must exist before the first run on a clean tree, and ``make build``
makes it.

.. list-table:: divider, schematic, ``signoff sim signoff/diptych.toml divider_block --corner tt``
   :header-rows: 1

   * - Figure
     - Value
   * - count_errors
     - 0
   * - divisions_checked, at 1.1 GHz and 0.55 GHz
     - 24
   * - crossings_15_16
     - 14
   * - out_high_min_periods, out_high_max_periods
     - 0.97968, 1.0059
   * - out_delay_max_ps, ck to out at 1.1 GHz
     - 147.09
   * - p_window_early_ns, p_window_late_ns
     - 3.9924, 9.2274
   * - p_change_min_ns, p_change_max_ns, modulator at 1.1 GHz
     - 7.9456, 7.9733
   * - p_margin_ns, p change to the next edge, least
     - 1.1241
   * - start_modulus, p while held
     - 16
   * - start_edges, clock edges from hold falling to the first edge
     - 17
   * - start_periods, hold falling to the first edge, 1.1 GHz periods
     - 16.988
   * - held_out_min_v, out while held
     - 1.7745

The bench holds the divider from the start and releases it at 20.37 ns, at no particular
phase of the clock. The first edge comes 17 clock edges later, the synchroniser's edge and
then a full division of p = 16, so it lands between p and p + 1 periods after hold falls plus
out's delay, depending on where hold falls in the period. The divisions that follow count
as before.

At ff, 1.71 V and 125 °C (``--corner ff --at vdd=1.71 --at temp=125``) it counts every
division right, start_edges is 17 again, out_delay_max_ps 142.6 and p_margin_ns 1.159.
At ss and −40 °C (``--corner ss --at temp=-40``, 1.71 V) the bench fails: every division
at 1.1 GHz counted 16 while the stimulus asked 14, and the first edge came 10 clock edges
after hold fell. The 0.55 GHz divisions were right. The cause is open (see failures).

p may change between p_window_early_ns and p_window_late_ns after the divider edge for the
shortest division, 10 periods at 1.1 GHz. A cycle model of the same equations also ran 1231
divisions of 10 to 31 with p moving four to nine periods after the edge, with no wrong
count. The divider ran at tt only and not at 1.25 GHz.

retimer
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V
   * - ck
     - input
     - buffered ring clock
   * - divraw
     - input
     - divider output, one period wide
   * - div
     - output
     - PFD feedback edge, r5 to r7
   * - dnoff
     - output
     - r4 to r5
   * - dacen
     - output
     - r1 to r5
   * - sa
     - output
     - first sample, r0
   * - sb, dck
     - output
     - second sample and modulator clock, r7
   * - hold
     - input
     - high keeps dacen low

Ten kit flip-flops make the windows. Eight shift the one-period pulse into taps r0 to r7,
the ninth makes dacen from the OR of r0 to r3, so dacen runs from r1 to r5, and the tenth
makes div from the OR of r4 and r5, so div runs from r5 to r7. Each window leaves a
flip-flop. The dacen OR settles 424 ps after the clock at ss and 1.1 GHz. Every window
leaves its flop through the same two-inverter driver with hvt PMOS, the lighter outputs are
padded with MOS capacitance up to the dacen load, and the div and dacen flops carry dummy
inputs so that each driving tap loads like r0. The windows then leave within 15 ps of each
other at tt, ss and ff.

div is two periods wide because the PFD's reset ends up to 0.8 ns after div rises (ss,
−40 °C), close to one period at 1.1 GHz, and a phase flip-flop must not see its clock fall
while it is being reset. The div OR is a nand2_1 of stopb, which is r4 NOR hold, and an
inv_1 on r5, so no window tap carries an extra gate and div stays high under hold, as every
tap does.

hold and r4 gate the D input of the dacen flop through a nor2_1 and an a21boi_1, so dacen
falls at the first clock edge after hold rises and stays low. The nor2_1 takes the place of
r4's dummy input, and the a21boi_1 has the AND stack of the nand2_1 it replaces, so no
window moves. While hold is high the divider holds its output high and every tap fills. When
hold falls the taps clear from r0 upwards, and r4 clears only after r0 to r3, so no dacen
pulse comes from the flush. The retimer bench raises hold after its fourth window and reads
dacen over the two windows that follow.

.. list-table:: retimer, schematic, ``signoff sim signoff/diptych.toml retimer_block --corner tt,ss,ff``, ps after the clock edge at 1100 and 550 MHz, real next-stage loads
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - sa_rise
     - 371.2, 373.0
     - 498.0, 501.1
     - 290.9, 297.5
   * - dacen_rise, dacen_fall
     - 371.2, 368.6
     - 496.2, 491.6
     - 292.1, 296.3
   * - dnoff_rise, dnoff_fall
     - 368.9, 364.6
     - 495.3, 486.9
     - 288.8, 291.3
   * - div_rise
     - 366.6, 369.8
     - 492.7, 496.1
     - 286.5, 289.9
   * - sb_rise, dck_rise
     - 365.5, 369.1
     - 491.5, 495.8
     - 285.4, 288.6
   * - window_spread_ps, larger of the two frequencies
     - 6.60
     - 11.12
     - 14.78
   * - power at 1.1 GHz, µW
     - 347
     - 312
     - 385
   * - hold_dacen_peak_mv, two windows under hold
     - 0.0015
     - 0.0014
     - 0.0019

At the crossings (``--corner ss --at temp=-40 --at vdd=1.71`` and ``--corner ff --at
vdd=1.71 --at temp=125``) the windows leave 491 to 530 ps and 344 to 372 ps after the clock,
with spreads of 33.3 and 19.2 ps, and dacen stays below 0.003 mV under hold. At ss and
−40 °C the falling edges of dacen and dnoff lead the rising ones by about 30 ps, over the
30 ps aim (see failures).

Before this change dacen left 514 ps after the clock at tt against 285 to 335 ps for the
other windows, a spread of 227 ps.

signdet
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V
   * - in
     - input
     - cp
   * - sa
     - input
     - first sample on its rising edge
   * - sb
     - input
     - second sample on its rising edge, then the decision
   * - sign
     - output
     - held until the next decision
   * - o5..o0
     - input
     - offset trim, two's complement, from lms

Two 200 fF MIM capacitors have their bottom plates on in, and NMOS switches hold their top
plates at vss while tracking. A dfrtp_1 on each of sa and sb opens its switch on the rising
edge, so after sb the top plates differ by v(in at sb) − v(in at sa) at a common mode near
vss. A PMOS pair with resistor loads drives a double-tail latch. Its first stage, a PMOS
pair clocked through a dlygate4sd3_1, integrates onto fa and fb. Its second stage is a pair
of cross-coupled inverters that are held high until fa or fb rises, and two small inverters
(la, lb) drive the nor2 latch that holds sign. The clear comes through two dlygate4sd3_1 and
one dlygate4sd1_1, so the latch evaluates for 1.44 ns at the crossings. Half-width dummies
take back the switch charge. The detector biases itself from a 25 kΩ resistor and does not
use iref_sd. The offset trim switches six binary PMOS currents from the preamplifier's bias
into taps halfway up the load resistors, o4 to o0 into the b side and o5 into the a side, so
that a positive code acts as a positive sampled difference. Dummy off switches give both
taps the same load.

.. list-table:: signdet, schematic, ``signoff sim signoff/diptych.toml signdet_block`` (``runs/signdet_decision.txt``), real filter preset and then floating, sa and sb 7 ns apart
   :header-rows: 1

   * - Condition
     - Wrong decisions
     - Trim step, mV
     - Reach up, down, mV
     - Kickback, mV
     - sb to sign, ns
     - Current, µA
   * - tt
     - 0
     - 1.184
     - 38.3, 36.3
     - 1.087
     - 1.62
     - 57.0
   * - ss
     - 0
     - 1.379
     - 44.1, 42.7
     - 1.037
     - 2.03
     - 53.9
   * - ff
     - 0
     - 1.110
     - 36.3, 33.6
     - 1.176
     - 1.21
     - 64.3
   * - ss, 1.71 V, −40 °C
     - 0
     - 0.907
     - 29.9, 27.3
     - 0.898
     - 1.65
     - 46.5
   * - ff, 1.71 V, 125 °C
     - 0
     - 1.359
     - 44.1, 41.5
     - 1.146
     - 1.70
     - 56.7

The trim current enters a tap of the load, so its input-referred step is the unit current
over the pair's transconductance. The pair runs near weak inversion, and the step follows
absolute temperature. The kickback peak misses the 0.5 mV aim. It is a spike of about 100 ps
at the switch edges. Under the kit's mismatch models the input-referred offset is 11.0, 11.2
and 11.5 mV sigma at tt, ss and ff over eight samples (``signoff sim signoff/diptych.toml signdet_offset --samples 8``), and
the preamplifier sets about as much of it as the latch.

fcount
~~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V
   * - ck
     - input
     - buffered ring clock
   * - en
     - input
     - count enable, asynchronous
   * - g4..g0
     - output
     - Gray code of the count of ring periods over two

A kit clock gate (dlclkp_1) passes the ring clock only while en is high, and a weak NMOS
holds the TSPC stage's dynamic node low while the gated clock rests, so the counter draws
7.8 µA idle at tt against 170 µA counting. A TSPC flip-flop divides the ring by two, and a
clkbuf_4 clocks eleven kit flip-flops. Two
synchronise en, five hold the binary count and four hold g3..g0 of its Gray code, both
loaded from the next binary value, with g4 the top binary bit. Every g bit is a flip-flop
output, so one bit moves a step.

.. list-table:: fcount, schematic, ``signoff sim signoff/diptych.toml fcount_block --corner tt``
   :header-rows: 1

   * - Figure
     - Value
   * - gray_errors
     - 0
   * - count_965_per_20ns, expected 9.66
     - 10
   * - count_1100_per_20ns, expected 11.0
     - 11
   * - steps_after_en_low, from 4 ns after en falls
     - 0

Modulator
---------

.. list-table:: dsm
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - dck from the retimer, r7
   * - rst_n
     - input
     - asynchronous reset, low active
   * - word[20:0]
     - input
     - n_int in bits 20 to 16, frac in bits 15 to 0
   * - cancel
     - input
     - low holds the DAC code at 32 and clears the residue
   * - p[4:0]
     - output
     - divider modulus of the division that starts at the next divider edge
   * - code[5:0]
     - output
     - DAC code, 32 + 32e, saturated at 0 and 63
   * - therm[6:0], bin[2:0]
     - output
     - code as thermometer units of 8 and binary bits
   * - err[17:0]
     - output
     - e in units of 2⁻¹⁶ VCO period, signed

The modulator is a second-order error-feedback loop with NTF (1 − z⁻¹)², output −1 to +2,
and one LSB of dither from a 23-bit LFSR. e is formed as q[k] − q[k−1] from its own
quantizer error, so it includes the dither and stays in (−1, +1). A first-order
requantizer rounds 32 + 32e to the code and saturates it inside its feedback, so a clipped
part is carried into the next cycle. Every output is a register, so p and the code change a
clock-to-Q after r7, and the word is sampled whole at every dck. Reset values are p 19,
code 32 and the LFSR at 1. Yosys maps it to 94 dfrtp_1 and 8 dfstp_1, 5162 µm² in all.

The dither has a mean of half an LSB, so the synthesised N is n_int + (frac + 0.5)/2¹⁶,
381 Hz above the word at 50 MHz. Since the word is sampled at every dck, the crossing from
the reference domain must change all 21 bits at once in the dck domain.

The testbench ``tests/dsm_tb.sv``, run by ``tests/run_dsm_tb.sh``, drives a behavioural
divider from an ideal VCO and checks every edge. err must equal the divider's lateness
within 10⁻⁶ T_VCO, the code must lie within 1 of 32 + 32·lateness (2 on a saturating cycle
and the one after), the residue must stay in range, p must stay within 10 to 24, and no
output may be unknown.

.. list-table:: dsm testbench, ``tests/run_dsm_tb.sh``, 9 passed, 0 failed, 21.3 s
   :header-rows: 1

   * - Case
     - Divisions
     - Result
   * - reset at time 0 with word and cancel unknown, then a reset while running
     - 250
     - pass
   * - tracking at N 19.3125
     - 8192
     - pass
   * - tracking at N 19.5
     - 8192
     - pass
   * - range at N 11 + 16/2¹⁶
     - 65536
     - pass, p 10 to 12
   * - range at N 19.3125
     - 131072
     - pass, p 18 to 21
   * - range at N 21 + 64881/2¹⁶
     - 65536
     - pass, p 20 to 23
   * - e near ±1 over all runs
     -
     - pass, 88 saturations at 63, each recovered the next cycle, worst residue 0.991 code
   * - word 20.0 to 19.94 and back while running
     - 6146
     - pass, mean of the next 256 moduli 19.94141 and 20.00000
   * - cancel off for 2048 divisions, then on
     - 3072
     - pass, code 32 while off

The worst difference between the code and 32 + 32·lateness is 0.9990 away from a rail and
1.4297 at a rail. Ten single faults planted in copies of the modulator (sign of e, gain of 64,
code a cycle late or early, wrap in place of saturation, saturation outside the feedback, no
dither, a half-written word, p a cycle late, cancel ignored) each make the testbench fail.

Logic
-----

The control logic is ``rtl/pll_ctrl.sv`` around the modulator, with the register block,
sequencer, band search, lock detector and calibration, one module a file. Its ports,
registers, start-up sequence and the logic bench are in ``doc/registers.rst``. Yosys maps
it to 4092 cells, 35 622 µm² and 513 flip-flops on sky130_fd_sc_hd at tt (``make
logic-synth``).

The band search is a successive approximation from band 16 at the middle tap (17/36 of
vdd), four steps of 10 reference cycles and a last one of 40. A trial band is kept while its
count reaches the target less about half a band step, so the kept band locks near the middle
tap rather than anywhere from the tap to a whole step below it. The ring's band step grows
about as f² in frequency (its period is linear in the band code), so the threshold is
lowered by (105·N4² >> 9)/128 of a 40-cycle count, with N4 the word in quarters, which is
2.46 % of the target at N = 19.3125 and 1.41 % and 2.82 % at the range ends. The
threshold comes from a table of 128 entries on N4 (``rtl/band_search.sv``).
The count is a whole number of ring/2 edges in the window, the lower or the upper neighbour of
f·cycles/(2·f_ref) as the window falls against the ring, so a band is kept in every start from
the whole count that reaches the threshold (95 counts, 950 MHz, in a 10-cycle step at
N = 19.3125), and in none a count below it; ``modellib.search_threshold`` takes the frequency
at which it is kept in half of the starts (945 MHz there). ``modellib.settled_search`` makes
the search's decisions on a table of band frequencies, with the bands beside the decision read
again 120 ns after the ring's start, as the ring's bias settles over about 100 ns. The
oscillator bench and the model's fit keep their band by it. Where a trial band's
count may fall either side of the whole count it needs, the search can end on either band
(``modellib.search_outcomes``), and the oscillator bench judges each of them, its drift row
taking the worse. At ff and N = 19.3125 band 8 reads 943.0 MHz settled at the tap, so the logic
keeps it in about 30 % of its starts and band 7 in the rest. The loop, cycles and pump benches
preset the band and pump code that the logic leaves in the model's cold start at the corner
(``modellib.started_choice``, band 8 and code 0 at ff), the start that the model and noise
benches share, and the loop and cycles benches print the settled-read rule's band and code
beside them. The logic bench checks the kept band on its own band table with the
target 0.6 % either side of the word at which band 12 meets the threshold (cases
``band_kept_below`` and ``band_kept_above``); the search without the offset keeps band 11
and 10 there and fails both.

Model
-----

The model is an ngspice deck written by ``scripts/modellib.py`` at each corner. The kit's
filter subcircuit is the only transistor block in it. The oscillator is a Verilog-A module
(``model/vco.va``, compiled by OpenVAF and loaded with ``pre_osdi``) that integrates its
phase in cycles on an internal node and bounds each time step to half the time left to the
next rising crossing, so the bridge to the logic sees every ring edge within 0.5 ps. The
logic is ``pll_ctrl`` itself, with a behavioural divider, retimer and fcount, through
d_cosim and Icarus (``model/pll_cosim.sv``). PFD and sign detector are XSPICE flip-flops and
behavioural sources, and pump and DAC are behavioural current sources on cp.

.. list-table:: Model values and the block simulation each comes from, same corner
   :header-rows: 1

   * - Model value
     - Simulation
   * - vpre presets, bias sinks
     - operating point of bias
   * - each band's frequency, gain and curvature at the 0.85 V preset
     - ring and buffer on 265 fF, all 32 bands at the three presets in one transient, band by
       band, the presets in alternate directions
   * - tuning curve of the band that the search keeps: its gain and curvature, and the cubic
       term of every band, over 0.60 to 1.10 V
     - same, the three presets and the window's ends and quarters, at most seven points
   * - UP and DN current at the pump code
     - operating point of pump at the lock vctrl
   * - DAC charge per LSB, offset and trim step
     - dac, three windows of 4 T_VCO
   * - PFD reset pulse
     - pfd on coincident edges
   * - loop impedance v(vctrl)/i(cp) and the load on cp
     - .ac of the filter, bare and with pump, DAC, sign detector and ring
   * - slow path set point and integrator gm
     - operating point of slowtune, loaded by the ring, vctrl 5 mV either side of the set point
   * - slow path gain and range, relative to the band's frequency
     - ring and buffer at the chosen band and 0.85 V, integrator node forced 0.1 and 0.45 V
       either side of its held value
   * - drift of the chosen band over supply and temperature
     - bias, ring, held slow path and buffer at ±5 % supply and at −40 and 125 °C

The model, drift, loop and noise benches of one run share the fit at each corner and word:
the first to ask for it fits and stores it in ``build/fit_cache`` under a digest of the kit
header, the netlist without its comment lines, the slow path's cell and the fitting code, and
the others wait on its lock and take it. Each bench's log names the folder that holds the
fit's simulations. A patched netlist, as the filter fault's, fits anew.

Each band's curve is f_band·(1 + k_band·x + c_band·x² + k3·x³) with x = vctrl − 0.85 V,
held linear at the band's gain outside the fitted window. Through its three presets each
band's K_VCO count and its slope at the lock point follow the ring's; at tt the gain over
the frequency runs from 0.21 to 0.36 per volt over the bands, at ss from 0.16 to 0.26, at ff
from 0.25 to 0.47. The fit's band and pump code are those that the logic reaches with the
fitted curves: the search's band, the code that the K_VCO count sets from its chord between
the two count presets (the logic's own arithmetic, on unrounded counts), and one band toward
the target where the target lies outside that chord. Where the target lies beyond a band's
window, the lock point is taken on the band's straight continuation. The bandwidth and
phase-margin rows judge the loop that the cold start leaves: the band and pump code that the
logic chose, K_VCO the fitted slope at that band's lock point, and the filter's impedance
with its loads at that band and code. The bandwidth row is the unity-gain frequency of
I_CP·K_VCO·Z(s)/(N·s)·exp(−s·T_ref/2), and the closed-loop −3 dB bandwidth is printed
beside it. The bench also prints the same loop at the
fitted band and code (``bandwidth_fit_mhz``, ``phase_margin_fit_deg``) and at the logic's
aimed loop gain, I_CP·K_VCO/N of 200 µA × 150 MHz/V over 19.3125, scaled by 0.83 and 1.19,
the K_VCO count's worst error of 13 % with the pump code's rounding of 5 % (``_nominal``,
``_gain_low``, ``_gain_high``).

The cold start runs from rest. A transistor run of bias, filter, ring and buffer measures
when the ring starts at the corner (``ring_start_us``): the supply ramps from 0 in 100 ns,
hold is high, and the ring sits at the reset band 16 with the middle preset through the
filter. The start is the first clock edge after the last period longer than twice the
final one. The model's oscillator stays silent until then, and the logic leaves bias
settle once fcount has counted it. Reset and the register writes are made in the first
femtoseconds of the run, since the silent ring cannot pace them, so the lock time counts
from the reset release at time zero. Its frequency is taken from the oscillator's phase
over windows of 16 reference periods, and the lock time is the end of the last window
outside 100 ppm, with at least 1 µs inside the limit after it. ``ppm_after_lock_worst`` is
the worst of the windows that begin at or after the rise of the logic's lock flag.

While hold is high no pump or DAC charge reaches cp. Hold resets both PFD flip-flops and
holds dnoff off, the retimer holds dacen low, and the divider stays at a division boundary.
Hold falls just after a reference edge, and the divider then counts a whole division of
its modulus before its first edge, so the first comparison sees a few VCO periods of phase
error. ``vctrl_min_after_close_v`` is the least vctrl from the fall of hold to the end of the
run.

.. list-table:: model bench, ``signoff sim signoff/diptych.toml model --corner tt`` (ss, ff), commit 594ce9e, model fitted to schematic blocks at the corner, each band with its own gain and curvature (``runs/model_bench_corners.txt``)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ring_start_us
     - 1.141
     - 1.326
     - 1.029
   * - close_us, lock_flag_us
     - 5.98, 7.62
     - 6.18, 7.82
     - 5.88, 7.52
   * - lock_time_us
     - 7.70
     - 8.98
     - 7.78
   * - ppm_after_lock_worst
     - 57.1
     - 160.1
     - 99.9
   * - lock_band, lock_icp_code
     - 5, 2
     - 2, 3
     - 7, 0
   * - vctrl_min_after_close_v, at a lock point of
     - 0.849, 0.911
     - 0.752, 0.766
     - 0.859, 0.872
   * - lock_kvco_mhz_per_v
     - 260.0
     - 241.5
     - 329.0
   * - loop gain against the aim
     - 1.08
     - 1.11
     - 1.10
   * - bandwidth_mhz, phase_margin_deg
     - 2.076, 54.3
     - 1.978, 53.2
     - 2.250, 55.1
   * - band_fit, icp_code_fit (the logic's rules on the fitted curves)
     - 5, 2
     - 2, 3
     - 7, 0
   * - tuning_fit_error_pct, tuning_three_point_error_pct
     - 0.016, 0.042
     - 0.020, 0.065
     - 0.036, 0.041
   * - cpu_s
     - 180
     - 195
     - 231

Every row holds at every corner. The loop closes 5.9 to 6.2 µs after the reset release,
0.8 to 1.1 µs later than the budget's 5.1 µs for the stages before the close, and the
acquisition then takes 1.7 to 2.8 µs, against its 2.6 µs (over it at ss). At ss the lock
flag rises 1.16 µs before the error stays within 100 ppm. At ff the K_VCO of 329 MHz/V
leaves the pump at code 0 and the loop 1.10 times the aim. The logic chose the band and
code of the fit at every corner. The bench takes 3 to 4 CPU minutes a corner, of which the
fit takes 1.6 to 2.0 minutes (the 96 ring settings 1.2 at tt) and the ring's start 0.3 to 0.7.

``make cold-starts`` fits the model once a corner at N = 19.3125 (the model bench with
``--save-fit``) and runs the cold start on that fit at every 0.5 of N from 11.0 to 22.0, at
11.1, 11.2, 11.25, 11.3, 11.35, 11.4, 11.7 and 12.2 (``--fit``), with the filter's impedance
taken again at the band and code that the logic left; it writes
``runs/model_cold_starts.txt``. Each record runs 24 µs, and its lock time is judged over all of
it, which must run on for 1 µs after calibration froze or, at an integer N where calibration
stays pending, after the gain trim's last step. In the runs of commit dc7a46d the 32 cold
starts at ss lock within 6.80 to 9.42 µs. At tt and ff 13 runs miss 10 µs (pending
cold_start_words): at integer N, at 11.5 and at 17.5 a single window of about 100 to 126 ppm
comes 20.6 to 20.9 µs after the reset release with the trim constant, and at ff, N = 11.7 two
trim steps read 144 ppm. The loops they leave have at least 52.0° of margin.

The oscillator has a second input for the slow path, with the fitted gain and its range as
hard limits. The integrator is a tanh transconductor (weak-inversion pair, 70 mV) on the
kit's 100/100 µm MIM capacitor, held at the set point by 10 kΩ until the logic's
tune_release goes high. The phase step keeps it held, because the transistor runs that it is
compared with have no slow path.

The drift case is a bench of its own (``scripts/drift_bench.py``, bench ``drift``), so the
model bench runs only what its rows need. It fits the model as the model bench does and runs
the same cold start on past its 12 µs: the oscillator's free-running frequency is ramped by
the larger of the supply and temperature drifts measured at the corner, in its measured
direction, over 10 µs, followed by 2 µs at the new value. A slew of 165 °C in 100 µs is
already far faster than a die warms, and the run shortens it ten times more to stay near its
CPU time. The integrator's gm is raised ten times during the ramp, so ramp and slow loop keep
the ratio of the 100 µs case, and the slow loop's unity gain (at most 250 kHz then) stays
eight times below the loop's. Lock is held (``drift_lock_held``) when the logic's lock stays
high from the ramp's start to the end, vctrl stays within 0.60 to 1.10 V, where the pump
keeps its current, and the last 0.5 µs is within 100 ppm. ``drift_ppm_worst`` is the worst
error of the 16-period windows that end after the ramp's start.

.. list-table:: drift case, then part of the model bench, ``signoff sim signoff/diptych.toml model --corner tt`` (ss, ff) before the split, model fitted to schematic blocks at the corner, first filter
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - drift_supply_pct, drift_temp_pct
     - −3.29, −4.91
     - +2.60, −5.72
     - −8.18, +5.71
   * - drift_pct, ramped
     - −4.91
     - −5.72
     - −8.18
   * - drift_lock_held
     - 1
     - 1
     - 1
   * - drift_ppm_worst, drift_ppm_end
     - 92, 13
     - 431, 51
     - 1408, 21
   * - drift_vctrl_min_v, drift_vctrl_max_v
     - 0.872, 0.895
     - 0.771, 0.919
     - 0.827, 0.916
   * - drift_vint_start_v, drift_vint_end_v
     - 0.867, 1.030
     - 0.802, 0.917
     - 0.844, 0.971
   * - slow_bandwidth_khz, unboosted
     - 12.6
     - 4.5
     - 22.0
   * - cpu_s, whole model bench
     - 458
     - 428
     - 446

The logic's lock stays high and vctrl stays near the middle of the window at every corner.
The worst errors come where the ramp's slope starts and stops at once (at ff 8200 ppm a
microsecond, ten times the 100 µs case), and a real slew changes its rate far more gently.
With the gm boost kept on after the ramp, the first attempt left 127 and 131 ppm in the last
0.5 µs at ss and ff (``runs/model_drift.txt``), because the slow path then moved vint at ten
times its real rate while vctrl was still returning to the set point. The model bench then
took 7 to 9 CPU minutes a corner, 3 of them for the drift case. On its own bench, from rest
and with the merged logic, the case holds lock at tt (``drift_lock_held`` 1, 26 ppm at the
end, vctrl 0.746 to 0.881 V, 519 CPU seconds, ``runs/model_drift.txt``).

Loop and cycles benches
-----------------------

``scripts/loop_bench.py`` and ``scripts/cycles_bench.py`` share ``scripts/benchlib.py``.
Both take the word (``-D word=…``) and size every window in VCO periods. Both first pick the
band that the search keeps, by the search's own successive approximation on the transistor
ring and buffer at the middle tap against its threshold (``modellib.settled_search``), and fit
its frequency at five vctrl points from 0.60 to 1.20 V with the ring output's wire load. The
pump code is the one that the logic's K_VCO count sets from the searched band's frequencies at
the count presets (taps 12 and 22 of 36, ``modellib.count_code``), and the band moves one step
toward the target where the target lies outside them, as in ``modellib.logic_choice``. cp, vctrl and C2 are preset to the lock
voltage. The reference is a 50 MHz source through 200 Ω with 50 ps edges.

The loop bench is the settling run. Bias, pfd, pump, dac, filter and signdet are on
transistors. The oscillator is a d_osc table fitted to the transistor ring. Divider and
retimer are XSPICE gates (d_dff, d_lut, d_buffer) on the oscillator's edges, with the
retimer's delays fitted to ring, buffer and retimer on transistors. The logic is
``pll_ctrl`` through d_cosim (``model/pll_cosim.sv``) in its external timing, clocked by the
gates' dck and given their dacen. Icarus cannot step back when ngspice rejects a step or
backs up to an oscillator edge, so ring-rate timing is kept out of the co-simulation and
only the modulator's outputs, once a reference cycle, cross it. The bench first fits the
model at the corner and runs it from the same band and pump code, at the model's own lock
vctrl, with the same phase step. Both runs start the reference at the lock point of the
first comparison 145 VCO periods after reset (150 ns at N = 19.3125), once the modulator
runs the word, at r5 − (2 + e)·T_VCO, run 25 reference cycles in lock, and move every
reference edge from the 26th on by the step, so that the DAC's windows have run and each
loop sits at its own static offset when the step comes. They keep the feedback
edge, dnoff and the DAC window away from the charge path until half a period before that
lock point, so that the modulator's first divisions after reset do not add to the step.
The model takes the word a few divisions later than the bench's logic, which is configured
before its first step, so the model's first comparison is the first of its divisions after
those 145 periods whose error word is that of the transistor run's first comparison
(``modellib.matching_edge``): both responses then see the same modulator sequence. That first
comparison is the first after the 145 periods whose division has |e| of at most 1/4, since the
gate opens while that division's DAC window is already on: the model's DAC then sinks its share
at once, and the transistor DAC's first window after a long idle does not; the 25 cycles in
lock keep that first window out of the response. The
transistor run then lasts the model's settling time plus the 1 µs measuring window and
0.2 µs after the stepped reference edge, at most 3 µs after it. It prints lock_ppm (the worst
frequency error over windows of 16 reference cycles in the last 1 µs, from the feedback
edges with each division's ring periods spread evenly between them), the cp swing around
vctrl, the mean reference edge against r3 in VCO periods (ref_from_r3_periods), and
agreement_pct.

agreement_pct compares the two responses to the phase step on vctrl. Each response is vctrl
averaged over whole reference periods from the stepped reference edge and taken from its value
one VCO period before that comparison's lock point. The model's time axis is shifted so that
both stepped edges fall together. The figure is
the RMS difference of the two over the settling window, at least 0.5 µs, divided by the
peak excursion of the transistor response, in percent.

The cycles bench runs every block on transistors in ``spice/pll_core.spice``, with
``pll_ctrl`` through the same wrapper in its external timing and fcount idle, for ten
reference cycles. There the wrapper's divider, retimer and counter are stopped and the
modulator is clocked by the transistor retimer's dck. The divider and
retimer start from a preset division boundary, with the storage nodes of every retimer and
PFD flip-flop preset for q low, so that no corner's operating point can hold a latch the
other way. The reference train starts at the lock point r3 − e·T of the first counted
division, so the run starts in lock. Should a preset window still make a feedback edge, it
gets a reference edge of its own at its lock point. errors is the
sum of wrong division counts against the modulus asked and wrong-signed corrections. The
lateness of a comparison is the feedback edge less one period and code/32 periods, against
the reference edge. A correction is the charge on C1, C2 and C3 between two sa edges. The
loop's own lock point is the lateness at which a straight line through the ten
(lateness, charge) pairs gives no charge, and the line must rise. A correction is wrong when
it does not oppose a lateness more than 20 ps from that lock point. power_mw is the mean
supply power over those cycles without the logic.

Both benches hold band, pump code and gain trim at their presets, as ties on the
transistors and as register writes with the loop closed and calibration off in the logic.
The wrapper makes the reset, the writes and two modulator clock pulses for the dck reset
synchronizer in the first femtoseconds of the run (``+early``), before ngspice's first
time step, and holds the modulator clock off until ``reset_ns`` (1 ns in the loop bench,
12 ns in the cycles bench). The modulator therefore takes its first step at the first dck
after ``reset_ns`` from its reset state. A word or cancel other than the reset values
(19.3125, on) reaches the modulator in the same femtoseconds at the cost of three
modulator steps, which the modulator log records. In the external timing the wrapper's ck
input is held low, since each ring edge on a d_cosim input is a simulator breakpoint.

With Icarus behind d_cosim, ngspice reports a time reversal whenever it backs up after the
Verilog has advanced. In the cycles bench each is under 40 ps and falls between modulator
clocks, and the figures are taken with them.

Pump and buffer benches
-----------------------

The pump bench (``scripts/pump_bench.py``) takes the band that the logic keeps in the model's
cold start at the corner (``modellib.started_choice``), takes K_VCO there from 0.80 and 0.90 V
on the transistor ring, then runs pll_charge with the transistor
retimer at 965.625 MHz through two comparisons at each DAC code 16, 40 and 63. Its
reference period is 19 VCO periods, so every comparison at one code sees the same e. The
ripple on vctrl is taken by DFT over one whole cycle with the drift removed, and the spur is
20·log10(K_VCO·A/(2·k·f_ref)) for harmonic k, the worst over codes and harmonics 1 to 4. It
also prints cp_swing_mv and the net charge that the judged comparison at each code leaves on
the filter with the reference at the ideal lock point r3 − e·T (net_charge_codeN_fc), which
sets the static phase offset.

.. list-table:: pump bench, schematic, ``signoff sim signoff/diptych.toml pump --corner tt`` (ss, ff), pump code 8, net charge in fC at DAC codes 16, 40 and 63 (e −0.5, 0.25, 0.97)
   :header-rows: 1

   * - Corner
     - net charge, with the 8 and 4.2 µm pump followers
     - net charge
     - ref_spur_dbc
   * - tt
     - −6.86, −7.05, −2.09
     - −2.85, −3.14, +1.82
     - −41.6
   * - ss
     - −13.74, −15.01, −14.42
     - −8.52, −9.74, −9.25
     - −45.5
   * - ff
     - −9.74, −9.59, −7.02
     - −4.17, −6.62, −2.85
     - −35.8

At tt the charge was split by block with an ammeter between cp and each block, at pump code
2 and the modulator's codes for N = 19.3125 (``runs/static_offset_attempts.txt``). Per
comparison the pump leaves −3.1 fC (its switch edges −3.5, its current between pulses
−0.2, UP/DN mismatch −0.05, the PFD's pulse widths +0.7), the DAC +0.2 fC (its gain at
trim 0 −2.4, its switching +2.8, the width of dacen −0.15) and the sign detector 0.0 fC,
−2.9 fC in all at vctrl 0.85 V. The charge falls by about 37 fC for each volt of lock
vctrl. The sign-LMS zeroes the part of this charge that is linear in e, which leaves about
−1.6 fC (0.012 T) at the converged trim. The buffer bench (``benches/buffer_duty.spice``) drives the buffer
from a source shaped like the ring at tt (46 % duty, edges of 0.27 and 0.17 of a period,
through 300 Ω) at 550, 965 and 1100 MHz into 260 fF, and prints the duty farthest from 50 %.

Match bench
-----------

The match bench (``scripts/match_bench.py``) judges the DAC's charge against the pump's after
the two sign-LMS loops have trimmed it, on the drawn pump_dac with the real filter and the
transistor sign detector. It records the transistor retimer's and PFD's windows once, with the
reference edge at r3 − eT for e = +0.5 and −0.5, and replays them into one ngspice session per
mismatch sample, so that the sample's mismatch holds over the whole search. In lock the loop's
integral path holds the comparisons' mean charge at zero, so the bench moves the reference
edge with the gain trim by the same amount. The shift at gain 0 comes from the charges there,
and its slope from the nominal 1 % a gain step.

At each gain trim that the loops visit, the offset trim is bisected until the pair's
decisions split, and the way they split moves the gain trim. A gain trim at which two adjacent
offset codes, both tried, give both decisions low and both high is a dead band, where the
loops stop. From starts of −20 % and +20 % the bench follows the gain trim to the codes that it
settles on or toggles between, and then integrates the pump's and the DAC's charges at those
codes. error_pct is the worst DAC charge step against the pump's between e = +0.5 and −0.5,
never a decision. The replayed windows set no breakpoints, so every transient runs at a
20 ps maximum step. A sample costs about 4 CPU minutes.

.. list-table:: match bench, extracted pump_dac, schematic sign detector, retimer, PFD and filter, ten mismatch samples a corner (``runs/match_attempts.txt``, attempt 3)
   :header-rows: 1

   * - Corner
     - error_pct, least and greatest
     - error_untrimmed_pct, least and greatest
     - Gain trims ended on
   * - tt
     - −2.07, 2.40
     - −17.70, 20.54
     - −19 to 20
   * - ss
     - −1.42, 2.73
     - −15.92, 19.39
     - −18 to 20
   * - ff
     - −2.41, 1.21
     - −18.88, 21.58
     - −20 to 20

The DAC untrimmed is within ±22 % of the pump in every sample, so the trim's ±20 % is nearly
used up. What is left after trim follows the reference edge's place in lock, which the pump's
UP/DN mismatch and the DAC's half-scale charge set up to 0.2 T from r3. That offset puts a
term linear in e into the first moment of the comparison's charge, which the sign-LMS takes
for a gain error, by about 0.01 % a picosecond.

Noise bench
-----------

``scripts/noise_bench.py`` estimates the integrated jitter from 10 kHz to 25 MHz at
965.625 MHz, one corner a run. It first finds the loop that the cold start leaves at the
corner, as the model bench does (band, pump code, gain trim, lock vctrl and K_VCO at that
band, loaded filter impedance). Every device source is then referred to the output through
that loop with ``scripts/noise_budget.py``: the ring's own noise through 1/(1 + G), current
noise into cp through 2πN/I_CP and G/(1 + G), vctrl noise through K_VCO/f and 1/(1 + G),
edge-time noise at div through 2πf_out and G/(1 + G). ngspice's devices are silent in
transient, so every device share is an estimate from simulated sensitivities and .noise.
The reference is taken as noiseless.

.. list-table:: sources
   :header-rows: 1

   * - Source
     - How it is found
   * - ring
     - impulse sensitivity from 8 charge kicks of 1 fC on each of the first stage's source and
       sink nodes, 3 periods apart, at the lock band and vctrl; white stage noise from .noise of
       replica devices at their gate voltages; flicker and the bias network through the gate
       gains measured by forcing each gate 5 mV, with one .noise of the frequency that both
       gates set, so their correlation is kept
   * - pump and DAC
     - .noise of the current into cp in four states (UP, DN, DAC at code 32, all off) on the
       extracted pump_dac; white noise weighted by each state's share of the period, flicker by
       its square
   * - filter
     - .noise at vctrl of the filter's resistors, loaded as in lock
   * - slow tuning path
     - its devices' share of the ring's bias .noise
   * - divider and retimer
     - ck to div delay of the retimer and the current noise of one kit flip-flop's devices
   * - modulator
     - the model in lock from presets at the cold start's band, code and trim, with
       cancellation on (1000 reference periods) and off (500), seed 1; its quantization noise
       is deterministic, and its phase record gives the spectrum and the fractional spur
       (``scripts/modulator_noise.py``)

The ring's estimate with 8 kicks a node is within 0.06 dB of one with 24 kicks a node 6
periods apart at a seventh of the CPU time, and the modulator's records are within 1.2 dB of
5000-period records (``runs/noise_tt.txt``, ``runs/modulator_noise.txt``). A corner costs
about 9.5 CPU minutes.

.. list-table:: noise bench, ``signoff sim signoff/diptych.toml noise`` at commit 56a94ab (``runs/noise_tt.txt``), model loop fitted to the schematic blocks and the extracted pump_dac, estimate from device noise
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ring_phase_noise_dbc, ring at its lock point, 1 MHz (dBc/Hz)
     - −82.11
     - −85.62
     - −80.52
   * - jitter_ring_ps
     - 19.81
     - 13.88
     - 19.16
   * - jitter_pump_dac_ps
     - 9.50
     - 10.26
     - 11.07
   * - jitter_slowtune_ps
     - 2.88
     - 2.24
     - 2.65
   * - jitter_filter_ps
     - 0.91
     - 1.13
     - 0.92
   * - jitter_divider_ps
     - 0.07
     - 0.12
     - 0.05
   * - jitter_modulator_ps, cancellation on
     - 3.03
     - 2.28
     - 3.57
   * - jitter_ps, every source (row: at most 15)
     - 22.38
     - 17.59
     - 22.58
   * - jitter_modulator_off_ps
     - 47.56
     - 46.15
     - 65.95
   * - jitter_cancel_off_ps
     - 52.48
     - 49.34
     - 69.62
   * - cancel_gain_db (stretch: at least 6)
     - 7.40
     - 8.96
     - 9.78
   * - frac_spur_dbc, an upper bound (stretch: at most −40)
     - −58.82
     - −59.21
     - −54.97
   * - lock band, pump code, gain trim
     - 4, 1, 1
     - 2, 2, 5
     - 7, 0, 4

The ring sets the jitter row's miss. At its lock point it estimates −82.1 dBc/Hz at 1 MHz at
tt, where its budget line needs −93 dBc/Hz, and the pump and DAC give 9.5 ps against a 3 ps
line. About three quarters of the pump's UP-state noise at 1 MHz comes from the two 1/10
replica sinks of its reference (``xsr`` and ``xsnr``), whose noise reaches the output about
ten times larger through nref and the replica loop. The slow tuning path has no line in the
budget and gives about 2.9 ps.

The ring's estimate here departs from the oscillator bench's phase-noise mode, which stays
for design runs. That mode runs at vctrl 0.85 V rather than at the lock point, takes its
kicks on the ring output, where a device's mean sensitivity reads 2 to 4.6 times the forced
gate's gain, and divides its stage terms by 4 and 8 where one-sided densities give 2.

Flow
----

``flow/run.sh`` takes ``pll_ctrl`` through the kit's stock OpenROAD-flow-scripts (sky130hd)
in a fresh run directory under ``build/``, and ``scripts/flow_figures.py`` reads the figures
from the flow's final report, metrics and routing log. The flow repairs and times both
corners in one session, ss_100C_1v60 and ff_n40C_1v95, with 5 % early and late derates on
cells and nets and setup and hold margins of 0.1 ns. The slow view lies below the supply
range (1.60 V), and the kit has no view at 125 °C. ABC maps the modulator's adders, because
the kit's full-adder chains left its start path 0.29 ns short at the slow corner.

.. list-table:: constraints, ``flow/pll_ctrl.sdc``
   :header-rows: 1

   * - Clock, port or path
     - Constraint
     - Reason
   * - ref_clk
     - 20 ns
     - reference
   * - dck
     - 18 ns
     - shortest division, 10 periods at 550 MHz
   * - register port, reference-domain outputs
     - 4 ns outside ref_clk
     - a fifth of the period
   * - sign
     - 1.2 to 2.5 ns after dck
     - sb to sign, 1.21 to 2.03 ns (signdet bench)
   * - p, therm, bin
     - within 4.5 ns of dck
     - next divider edge: three periods of 1.67 ns below N = 12, less the retimer's delay
   * - gain_trim, offset_trim
     - within half a dck period
     - at most one step in 32 comparisons, reaching the DAC over the next 32
   * - count, dacen, rst_n
     - at most 1.5, 1.0 and 20 ns, no hold check
     - synchronisers; Gray step of two VCO periods, lock window of two periods
   * - ref_clk to dck and back
     - at most 18 ns, no hold check
     - handshake synchronisers and held words
   * - start word
     - at most 38 ns into dck registers, 20 ns to p, therm and bin
     - frozen a reference period before hold falls

.. list-table:: flow, routed logic, ``signoff sim signoff/diptych.toml flow --corner tt`` (commit 8d5655a, 18.3 CPU minutes)
   :header-rows: 1

   * - Figure
     - Value
   * - setup_slack_ns, worst of slow and fast
     - 0.339
   * - hold_slack_ns, worst of slow and fast
     - 0.105
   * - route_violations, after detailed routing
     - 0
   * - antenna_violations
     - 0
   * - cells, fill, tap and antenna cells aside
     - 5269
   * - cell_area_um2
     - 45345
   * - core_area_um2
     - 101888
   * - power_slow_mw, power_fast_mw, default activity
     - 4.02, 5.80

The worst setup path is dacen into the lock detector's first sample at the slow corner
(0.38 ns against its 1.0 ns bound), then therm, which leaves 4.05 ns after dck. The worst
hold path is the reset release into the sequencer at the fast corner. The power is OpenSTA's
estimate with its default input activity and dck at 18 ns, not a simulated workload. Note
that p, code, therm and bin pass through a multiplexer on ``starting`` after their registers,
and that path is the slowest modulator output. The divider bench still feeds p 1.2 ns after
dck, and it has not been rerun with the routed logic's delay.

Cancellation off
----------------

With the cancel bit of the control register low, the modulator holds the DAC code at 32,
so the DAC sinks a fixed charge and the pump carries the divider's accumulated error into
the filter. The noise bench runs the modulator's record both ways at every corner, and the
cycles and loop benches take ``-D cancel=0`` (``make cancel-off``).

.. list-table:: cancellation off against on, tt, N = 19.3125
   :header-rows: 1

   * - Figure
     - Off
     - On
     - Run and source
   * - jitter, 10 kHz to 25 MHz (ps rms)
     - 52.5
     - 22.4
     - noise bench (``runs/noise_tt.txt``), estimate from device noise and the model's
       quantization noise
   * - modulator's share alone (ps rms)
     - 47.6
     - 3.0
     - the same
   * - wrong counts and wrong-signed corrections
     - 0
     - 0
     - cycles bench, every block on transistors (``runs/cycles_tt_cancel_off.txt``)
   * - phase after ten comparisons, the modulator's lateness removed (ps)
     - 86.3
     - 4 to 35
     - the same
   * - power (mW)
     - 5.36
     - 5.37
     - the same
   * - lock_ppm, last microsecond
     - 471.6
     - 35.1
     - loop bench at commit d49f621, extracted pump_dac, schematic charge path, behavioural
       oscillator and dividers (``runs/loop_tt_cancel_off.txt``)

Crossings
---------

Every block's shortest bench was run at the crossings that the specification's ranges
allow: ss transistors at 1.71 V and −40 °C with high passives (slow-cold), ff transistors at
1.71 V and 125 °C with low passives (fast-hot), and ss or ff transistors with the opposite
resistor and capacitor corner (``make crossings-blocks``, ``runs/crossings.txt``, schematic
blocks and the extracted pump_dac). signoff takes the resistor and capacitor corner only
from a corner of the locked configuration, so the passive crossings are the ss and ff decks
that signoff wrote, rerun by ngspice with the kit's other resistor and capacitor sections.

Every block but the divider keeps its function there. The pump holds its current within
1.6 % over 0.45 to 1.25 V, fcount, signdet and the slow tuning path work as at tt, and the
duty stays within 47.7 to 49.9 % over ten mismatch samples. At slow-cold the divider counts
16 where 14 is asked in every 1.1 GHz division, the PFD's reset loop is 335 ps against 150
to 250 ps, the retimer's windows spread 32.9 ps against 30 ps, the untrimmed DAC needs
+24 % of gain trim against the ±20 % available, and the 0.60 V preset sits 8.8 mV below its
tap. The ring's slowest band at 0.60 V stays above 550 MHz at fast-hot (561 MHz) and with ss
transistors and low passives (571 to 584 MHz). Each of these stands in ``signoff/pending``.

Not run yet
-----------

- A settling run with every block on transistors at ss and ff.
