Design failures
===============

Each entry is a failure met while building the design: what failed, its cause, and its fix.

Loop and benches
----------------

Settling run too slow with the clocked blocks on transistors
   The settling run of the loop bench with only the ring and divider behavioural ran at
   about 7 s of CPU for each nanosecond at tt, more than five hours for 3 µs. The clocked
   blocks switch at the VCO rate and force steps of about 13 ps throughout, and every
   standard cell is evaluated at each of them: fcount alone doubled the time, and the
   retimer and the buffer with their loads cost as much again. The settling run now uses a
   behavioural oscillator (ring and buffer) and behavioural dividers (divider, retimer and
   fcount), fitted at the corner to the ring, buffer and retimer on transistors, with bias,
   PFD, pump, DAC, filter and sign detector on transistors. The cycles bench keeps every block
   on transistors.

Divider start from its DC point
   The first cycles run counted divisions of 7 and 11 periods before the divider settled
   to the modulus asked, and the loop left lock at once. The TSPC cells power up in an
   arbitrary state. The cycles bench now presets the cells and the retimer to a division
   boundary, and holds the modulator in reset past that boundary's first window.

Phase step smaller than the static phase offset
   With the reference 250 ps late against the ideal lock point, the first comparison of the
   cycles run gave a correction of the wrong sign. The loop's true lock point sits about
   0.16 T from the ideal one (dacen is 200 ps later than the other windows, and pump, DAC and
   PFD add their own offsets), and the DN pulse of the start moves the phase by a few hundred
   picoseconds more. The step is now 800 ps, so every judged comparison lies well away from
   the lock point.

Cycles bench over its time-out
   The first cycles run through signoff stopped at its 30-minute time-out, with three other
   long runs sharing the machine. Ten reference cycles with every block on transistors take
   25 to 40 minutes at tt. The time-outs are now 70 minutes for the cycles bench and 100 for
   the loop bench.

Modulator held in reset
   In the first behavioural loop the divider stopped after one edge and vctrl ran to the
   rail. The reset of the d_cosim wrapper started low, so no falling edge reached the
   modulator's asynchronous reset and its registers stayed unknown. The wrapper now drives
   the reset high, then low, then high.

Bias
----

Operating point did not converge
   The bias core gave a singular matrix at vcn. The drain of the cascode bias device was
   named nc, so vcn floated. It is now named vcn.

Buffers without headroom at 1.71 V
   An NMOS source-follower vpre buffer cannot reach 1.00 V at 1.71 V, since its gate would
   need about 1.8 V, and a five-transistor OTA with a source follower in the V/R core leaves
   its input pair in triode. Both loops now use PMOS common-source stages, with the OTA input
   at 20/36 of VDD.

Sink headroom at 1.71 V (open)
   With a 4/1 µm diode load, v(iref) is 0.46 V at 1.71 V, close to the 0.4 to 0.5 V that
   the cascoded sink needs. The current still tracks the supply ratio within 0.27 %. The
   blocks' iref diodes must keep their Vsg below about 1.2 V.

Hold PMOS drains forward-biased (open)
   The hold PMOS wells sit on vpre. With hold low and the vpre buffer still on, cp more than
   about 0.5 V above vpre forward-biases their drains. pd must rise when hold falls, or hold
   must be released from the 0.85 or 1.00 V preset.

Filter
------

C2 settling through R1
   With a hold switch on cp alone, C2 would settle through R1, and R1·C2 is 0.56 µs. Hold
   had been planned as cp to vpre only. A second, larger switch now ties the node between
   R1 and C2 to vpre.

Slow preset step to 1.00 V
   The 0.70 to 1.00 V preset step took 300 ns to settle to 0.1 % with a 48/16 µm switch.
   Near 1.00 V the transmission gate is weakest, about 480 Ω. The switch is now 120/40 µm,
   which settles in 181 ns.

Preset short at −40 °C
   At −40 °C cp was still 3 mV short of 1.00 V 300 ns after the step, with the switch near
   1.1 kΩ. With the PMOS wells on vdd, body effect left the PMOS near threshold. The wells
   now sit on vpre, and the step settles in 214 ns at −40 °C and 139 ns at 27 °C.

PFD
---

Minimum pulse 413 ps
   A nand2 and two inverters sat in the reset loop on top of the flip-flops' reset-to-Q of
   158 ps. The reset now comes from the nand2 alone, and the loop is 246 ps.

Pulses widened in the output gate
   A nor2 for the dnoff OR widened the pulses by 90 ps through its slow series PMOS on the
   falling edge. The flip-flop's q_n now goes into a nand2 with inverted dnoff.

Skew between up and upb
   The skew was 41 ps with a pass gate sized like an inv_1 against an inv_1 path, then
   14 ps against an inv_2 path. An inv_2 path with a 1/1.5 µm pass gate gives 8 ps.

Larger reset gate made the loop longer
   A nand2_4 for the reset loaded the Q edge and slowed it. The reset gate is a nand2_2.

Reset loop at ss (open)
   At ss the reset loop is 341 ps, above the 150 to 250 ps window.

Pump
----

Cascode bias at 0.18 V
   In the first pump vcp sat at 0.18 V. The PMOS cascode bias diode was far too narrow for
   its 20 µA. It is now 0.84 µm wide.

Current tail after each UP pulse
   Steering between source and cascode left a 15 ns tail after each UP pulse and a −40 µA
   spike. The main cascode's source floated when off and had to recharge from out. The
   switches now sit above the cascode, and the off switch is a follower to the opposite
   rail.

Charge on a matched UP and DN pair
   A matched UP and DN pulse pair gave −17 fC when dnb came from an inv_2 and dn from a
   buf_2, one stage apart. Both NMOS switches were open together and the cascode drain
   discharged. Driven from identical cells the pair gives −0.9 fC, so the PFD must align
   its complements the same way.

UP current high at 1.71 V (open)
   At 1.71 V UP is 5.8 % high at v(cp) 1.25 V, which misses the 5 % flatness row. The UP
   stack has only 0.44 V over source, cascode and switch, and the replica loop no longer
   matches the main source. A vcp bias width of 0.6 to 1.2 µm moves it only between 5.3 and
   6.3 %, so the fix needs a wider UP source and cascode or a lower-drop UP switch.

Ring
----

Tuning too weak
   The first ring tuned only 34 MHz/V at 1.33 GHz. Its tuning current was a quarter of
   4 µA against 47 µA fixed, and the ring, not limited by its starving devices, moved only
   about 0.35 times the relative bias change. The tuning current is now mirrored by 5.5,
   with a larger fixed current.

Band steps twice too large
   Band 8 and above fell below the measurement window. The 8 fF unit was 9 % of the 92 fF
   node. The inverters were widened to 34/14 µm and a fixed capacitor added, so the unit is
   4.5 % of the node.

Top band too slow
   The second ring topped out at 994 MHz, with 60 fF of fixed capacitance on each node. The
   fixed capacitor is now 35 fF and the fixed current 80 µA.

Top of the window squeezed
   The 4/1 µm diode of the tuning current left the V-to-I NMOS with 0.3 V at 1.10 V. The
   diode is now 8/1 µm.

K_VCO above the plan (open)
   K_VCO is 188 MHz/V at band 7 against the planned 150 MHz/V. With 32 binary bands the top
   band step is 4.3 %, and at 150 MHz/V the top overlap would be about 2.9 %, below the 3 %
   row. The pump code trims the loop gain instead.

Supply sensitivity (open)
   The lightly starved ring moves +117 %/V with the supply. At tt and 1.89 V the lowest
   band is already 571.9 MHz, so ff will miss 550 MHz and ss will probably miss 1.1 GHz. A
   supply-regulated ring or a more heavily starved one is needed.

Buffer
------

Duty 48.2 %
   A P/N of 2 in the taper made the rising edge 107 ps against 72 ps falling. The taper now
   has a P/N of 3 with the last PMOS trimmed to 32 µm, and the duty is 49.96 %.

Divider
-------

A 16 after a 15 ended early
   The fourth cell was clocked but free while bypassed, so a 16 after a 15 ended about
   eight periods early. hold now sets its modout and, with p3 high, keeps its ckout low.
   hold comes from p4 registered at the divider edge.

First cell stuck with ckout high
   Stage one of a TSPC flip-flop inverts, so its pull-down must be a positive function of
   the inputs, and it had been built from ckout, modout and p. The stage now takes the
   complements qz, mz and an inverted p.

Fourth cell's modout fell after rising
   modout fell about 0.35 ns after rising. With the clock PMOS at the supply end of the
   stage-one stack, the precharged stack node shared charge into mx when ckout fell. Every
   flip-flop now has its clock PMOS next to the stage-one node.

Output edge too late
   The third cell's pulse as out came 0.59 ns after ck, 0.3 ns before the retimer's next
   sample at 1.1 GHz, after three TSPC delays. out is now the first cell's modout, one TSPC
   delay after ck, and the retimer works on a one-period pulse.

Modulus registered too early
   With p registered at the third cell's edge, a division of 10 needs p three periods
   before the next edge, but the modulator gives it 1.3 periods. p3 and p4 are read up to
   eight periods after the edge, p0 to p2 up to four. p0 to p2 are now used directly, and
   p3 and p4 are registered at the divider edge.

Retimer
-------

dacen through a gate between flip-flops
   dacen as a flip-flop behind an OR gate would need clock-to-Q, a gate and setup in one
   period at 1.1 GHz. dacen is now a nand2 latch set by r1 and reset by r5.

DAC window late against the reference (open)
   The dacen edges come about 200 ps after the single-tap windows, through one latch gate
   and a buf_4 on 30 fF. The charge does not move, but the DAC window sits about 200 ps
   later than the centring at r3 − e·T_VCO. The settling run fits these delays.

Sign detector
-------------

Second decision wrong
   The latch clock came 0.15 ns after b was held through a dlygate4sd1_1, before the
   preamplifier had settled from its equaliser, and the clear came before the latch
   resolved. Clock and clear now go through dlygate4sd3_1.

Preamplifier gain near 4
   The output common mode was 0.14 V because the bias gave half the intended current. The
   bias resistor is now 25 kΩ and the loads 42 kΩ.

Kickback above 0.5 mV (open)
   The kickback peak on cp is 0.66 mV because the switch edge reaches cp before the dummy,
   one inverter later, compensates. Driving the dummy from the flip-flop output lowered the
   sb spike to 0.3 mV but raised the closing spike to 1.1 mV, so the first version stays.

Offset under mismatch (open)
   The offset under mismatch is not simulated. The 4/0.5 µm pair is likely to have several
   mV of random offset, above the 0.5 mV resolution, and an offset-cancelled preamplifier
   would be needed.

Bench scripts
-------------

These bench mistakes were not design failures, and each is fixed.

- ngspice takes ``$``, not ``*``, for a comment after a device.
- Each ac or tran run opens a new plot, so vectors are referenced by plot name or carried
  as control variables, and ``destroy all`` no longer removes results.
- Sense-source signs gave a negative I_CP·R1 and a −11 fF vctrl capacitance, and a ``-`` in
  a figure name was rejected.
- ``{vdd}`` in a control section printed power as a vector, and ``compose`` with one value
  gives a scalar.
- The pump bench reference gave 8.5 µA until the resistor's end resistance was counted, and
  the DAC bench had a dacen source with both levels at 0 and the wrong bits for g = −20.
- Indexing vectors in a while loop made the divider analysis take minutes, and ngspice's
  shell line does not take ``&&``.
- The ring bench loads the clock with a capacitor, since nine transistor-level flip-flops
  made each transient four times slower.

Pump bench
----------

Comparison runs too slow
   The first pump bench ran one transient for each DAC code, with the retimer clocked at
   f_VCO throughout. Each deck that holds the charge path spends about 25 s expanding the
   kit's device subcircuits before its operating point, and a run of six reference cycles
   took 4 minutes at tt, so four codes came to 16 minutes against a budget of 2 to 4. The
   bench now runs every code in turn in one transient, uses KLU, and clocks the retimer in
   bursts of twelve edges around each window. Only the retimer sees the clock, so the quiet
   part of each reference period changes nothing on cp.

Retimer power-up state
   With ``.ic`` on the flip-flop outputs the first transient gave three feedback edges
   where one was expected, because the forced outputs disagreed with the flip-flops' inner
   latches. With ``.nodeset`` the feedback edges were clean, but dacen still powered up
   high and stayed high until the first r5, so the DAC sank at the first code for 15 ns.
   The 50 mV that this left on vctrl was still settling when the first code was measured
   (29 % change from one cycle to the next). The run now opens with six flushing clock
   edges and one comparison at code 0 with the reference at r4, whose UP and dnoff pulses
   cancel.

Planted DAC enable fault caught at ff only
   With the DAC enable on dnoff, three quarters of the DAC's charge is left in each
   comparison, and the pump bench on the schematic gives a reference spur of −33.1 dBc at
   tt, −39.0 dBc at ss and −27.4 dBc at ff, against −49.4, −53.4 and −44.2 dBc without it.
   Only ff crosses the −32 dBc limit, so the fault is caught there. The bench's codes span
   e from −0.5 to +0.97 (code 63), the top of the DAC's range, where the uncancelled charge
   is largest.

Net charge per comparison at the ideal lock point
   At the reference edge r3 − e·T_VCO every comparison leaves −14 to −22 fC at tt, −14 to
   −19 fC at ss and −26 to −42 fC at ff (pump bench, schematic, from the plan's filter
   capacitances). At tt this is a static phase offset near 0.1 T_VCO, twice the 0.05 T_VCO
   aim. The pump's own UP and DN currents match within 0.2 % and a matched 1 ns pulse pair
   leaves −0.9 fC at tt, −3.8 fC at ss and +1.7 fC at ff (pump block bench), about 0.02
   T_VCO at most. The untrimmed DAC sinks 2.9 % less than the pump at code 32 (DAC block
   bench, tt), which would leave a positive charge, so the negative charge comes from the
   timing of the UP, dnoff and feedback edges. Open.

Replica amplifier out of range at 1.25 V
   At 1.71 V and v(out) 1.25 V the UP current was 5.8 % high (pump block bench, tt). The
   replica amplifier's NMOS pair ran in triode: its tail rose to 0.51 V with the inputs,
   while its drains sat near 0.53 and 0.61 V, about 1.1 V below the supply across the
   PMOS mirror load at 3 µA. With equal currents in a pair in triode the inputs differed by
   135 mV, so v(rep) sat at 1.40 V against 1.27 V at v(out), the replica had less headroom
   than the main source, and the main source gave more current. The mirror load is now
   low-threshold PMOS, which lifts the drains to about 1.05 V. The UP current then stays
   within 0.3 % from 0.45 to 1.25 V at 1.71 V, and v(rep) follows v(out) within 15 mV.

Pump code switches off at ss and −40 °C
   At ss, −40 °C and 1.71 V the pump gave 93 µA at code 8 and 117 µA at code 15. The
   0.42 µm code switches, with their sources at nref (0.75 V), had a threshold of 1.01 V
   against 0.96 V of gate drive, so only the fixed 80 µA part flowed. The switches in the
   pump and in the DAC are now 1 µm low-threshold NMOS. At that crossing the pump gives
   161 µA at code 8 and 231 µA at code 15, and the switch drops 54 mV.
