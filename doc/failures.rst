Design failures
===============

Each entry is a failure met while building the design: what failed, its cause, and its fix.

Loop and benches
----------------

Cycles bench at ss not started in lock
   After the PFD's dnoff flip-flop, the pump's replica low pass and the ring's filtered bias
   went in, the cycles bench at ss found its first judged comparison 911 ps from the lock
   point and stopped, while tt met with 0 errors. The bench preset each retimer flip-flop's
   q with .ic, but not its storage nodes, and at ss the operating point held the r5 flop's
   slave latch in the opposite state, so div rose 0.23 ns into the run and DN ran for 7.5 ns
   before the first reference edge. The bench now presets the storage nodes of every retimer
   flip-flop and of the three PFD flip-flops for q low. The retimer's preset window then makes
   no feedback edge of its own, at any corner. ss meets with 0 errors (``signoff sim
   signoff/diptych.toml cycles --corner ss``, schematic, lock point 71.6 ps).

Feedback pulse lost in the loop bench at ff
   The loop bench at ff lost one div pulse at 1.54 µs: the wrapper made it, but it never
   reached the PFD, which held UP for a reference period, and vctrl dipped by 40 mV. The
   divider and retimer then ran in Icarus on every ring edge. ngspice backs up whenever the
   d_osc oscillator's edge falls inside a step that d_cosim has already advanced through, and
   Icarus cannot follow it back. A rerun of that deck lost the same pulse after 85 such
   reversals. 10 ps of output delay on the wrapper removed the loss but broke the loop (914 ppm
   and a 0.78 T offset at tt), a 20 ps maximum step did not stop the reversals, and both were
   taken back. Divider and retimer are now XSPICE gates on the oscillator's edges, which
   follow ngspice back, and the logic runs in its external timing on their dck. The loop
   bench logs no reversal and meets at tt and ff (``signoff sim signoff/diptych.toml loop
   --corner tt`` and ``--corner ff``, schematic: 49.6 and 43.4 ppm, agreement 14.9 and
   16.4 %).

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

Loop bench started on the divider's reset divisions
   With the model mended, the loop bench ended 1322.6 ppm off at N = 11.0625 and 315.9 ppm
   off at N = 21.999 (tt, schematic). The reference was placed on the first feedback edge,
   but the behavioural divider starts with a division of 19, and the modulator's reset
   modulus is 19 as well. The second comparison therefore came 17 ns late at 553 MHz, where
   vctrl rose to 1.52 V, and 1.2 ns early at 1.1 GHz. The tail of that start outlasted a
   run set from the model's settling time. The bench now places the reference as the model
   does, at the lock point r3 − e·T of the first feedback edge 145 ring periods after
   reset, and keeps the retimer's windows off the charge path until half a period before
   it. lock_ppm is then 124.2 at N = 11.0625, 55.9 at N = 21.999 and 63.7 at N = 19.3125,
   and agreement_pct 23.1, 12.3 and 16.0 %.

Loop at N = 11.0625 at its limit (open)
   With the start mended, the loop bench at N = 11.0625 gives 124.2 ppm (tt, schematic) in
   its run of 1.70 µs after the step. The reference settles 0.20 T ahead of r3, about 400 ps
   at 553 MHz against 130 ps at 1.1 GHz, so the transistor loop moves about 700 ps after the
   300 ps step while the model moves 300 ps, and the run set from the model's settling ends
   too early. Run on to 3.32 µs, the same deck gives 98.8 ppm over its last microsecond, and
   its windows of 16 reference cycles still wander between −82 and +93 ppm, against −40 to
   +80 ppm in the model. The static offset and the uncancelled part of the modulator's error
   are fractions of a VCO period, so in time they are 1.75 times larger here than at
   N = 19.3125, while the windows stay 16 reference cycles long. The low end of the range
   therefore sits at the lock limit. Open with the static phase offset.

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

Preset steps outlast the settle cycles (open)
   With the presets at 0.60, 0.85 and 1.10 V the steps into C2 are 0.25 V down and 0.5 V up.
   C2 settles to 0.1 % in 224 and 264 ns at tt and in 520 and 386 ns at ss and −40 °C (bias
   block bench), while the band search discards 8 reference cycles, 160 ns, before each
   count. The count then starts on a moving vctrl unless that wait grows to about 27 cycles
   at the slow-cold crossing.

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

Margin peak at half the aimed loop gain
   In the loop the pump, DAC and sign detector add about 0.43 pF to cp, so the first filter's
   C1 was 1.75 pF in effect. With the PFD's half-period delay its phase margin peaked at 0.52
   times the logic's aimed loop gain (58.4°) and fell to 51.3° at 1.19 times, the K_VCO
   count's worst error (model bench, tt). Centring the peak needs the zero near 0.6 MHz with
   C1 and the R3–C3 pole both faster, and every such candidate raised the 50 MHz ripple by
   10 dB or more, while the reference spur had 3.8 dB left at ff. Inside that budget a centred
   peak reached only 52 to 54°. C1 is now 0.9 pF, C2 73 pF and R1 8.7 kΩ, which puts the
   window on the margin's flat upper shoulder: 55.6° at the aimed gain and 52.7° at 1.19
   times at tt (51.8° at ss), with the spur 2.2 dB higher at −39.4 dBc
   (``runs/model_filter_attempts.txt``).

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

DN started ahead of UP by a flop delay
   dnoff reached the DN gate through one inverter while the reference reached UP through
   the flip-flop's clock-to-Q, so DN started 201 ps early against UP in the lock case (pfd
   block bench, tt), and the lock point moved by that much. dnoff now sets a third dfrbp_1,
   cleared by the DN flop's q_n, with dummy loads on upqn and its own q, so UP less DN
   is 1 ns within 1.5 ps at every corner. Clearing it from the reset gate instead made the
   reset loop 11 ps longer.

Reset loop at ss (open)
   At ss the reset loop is 341 ps, above the 150 to 250 ps window.

Reset loop at ss not mended by a delay element (open)
   The loop is 246, 341 and 184 ps at tt, ss and ff, a ratio of 1.85 from ff to ss
   against the window's 1.67, so no chain of kit gates fits it. The reset-to-Q of
   dfrbp_1 alone is 251 ps at ss, and the fastest kit flop (dfrtp_1) clears in 162 ps at
   tt. A delay element can only lengthen the loop. Ending the output pulse from a second
   path (the reset nand2 through res_xhigh_po into the nand2 of each output) gave 248, 326
   and 195 ps, and 287, 362 and 229 ps with a longer resistor, because the flop output edge,
   the reset nand2 and the output nand2 alone take about 210 ps at tt. The same path into
   a nor2 of q_n lost the output pulse at coincident edges, a dead zone. The PFD is
   unchanged. A fix needs a reset core faster than the kit flops, for example hand-drawn
   flops whose reset acts on the output node, with a resistor and MOS-load delay in the
   loop, which moved by only 6 % between ss and ff here.

Reset loop lengthened by the hold input
   An a21oi_2 with hold on its third input made the reset loop 258 ps at tt against 245.6 ps.
   Its series PMOS sits at the output, so the node between the stacks discharges through rstb
   on every reset. hold now cuts the nand2_2's supply through a PMOS switch and pulls rstb low
   through a minimum NMOS, and the loop is 249.4 ps.

dnoff clear on the loop nodes
   Clearing the dnoff flop from a nor2 of dnq and hold, with a matching dummy on upq, loaded
   both loop nodes and made the reset loop 277 ps. The clear now starts from the DN flop's q_n.

DN lengthened by the gated dnoff clear (open)
   The dnoff flop must clear before the reset loop ends DN, and its direct clear from q_n had
   56 ps to spare at tt. With hold in that path DN ends late in the lock case: an and2_1 left
   a lock offset of −29 ps, a pass gate −22 ps (it slowed q_n's rising edge by 11 ps), a
   nor2b_1 −31 ps, and an inv_1 into a nor2_1 −14.5 ps, 76 ps from q_n to the reset pin. The
   inv_1 and nor2_1 are kept. A clear that needs no gate, such as a second dnoff flop that
   only hold resets and that enables the first one's output, would restore the margin.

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

Switched nodes jumped at each edge
   The cascode drains that UP and DN steer sat 0.1 V from their on-state voltage while off
   (UP 1.05 V off and 1.15 V on, DN 0.86 V off and 0.75 V on, code 2, v(out) 0.85 V), so
   every UP pulse charged its node from the source current and every DN pulse emptied its
   node into out. At the loop's lock point this left −5.4 fC of the pump's own charge per
   comparison at tt (decomposition deck, runs/static_offset_attempts.txt). The followers
   carry the same current at a larger drain voltage, so their lower threshold held the
   nodes apart. The UP follower is now 4 µm wide and the DN follower 2 µm, the nodes sit
   within 10 mV of their on-state voltage at 0.85 V, and the pump's part is −3.7 fC. The
   on-state voltages still follow v(out), by about 37 fC of charge per volt of lock vctrl.

Switch thresholds away from mid-rail (open)
   The UP switch conducts only once upb is below about 0.2 V, and the DN switch once dn is
   above about 1.45 V, so both pulses are shorter than their 50 % widths, and UP by more
   than DN. With channel charge and feedthrough this leaves −3.7 fC per
   comparison at tt and pump code 2 after the follower change. It is the largest part of
   the static offset that is left.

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

Supply sensitivity and the corners
   The lightly starved ring missed ff (slowest band 695 MHz) and ss (no oscillation at
   0.60 V in most bands). Its speed was set by the inverters, whose 0.30 µm devices have
   thresholds of about 0.5 and 1 V, close to the 1.71 V supply, and its fixed current came
   from iref, which follows VDD. Starving alone did not help: with a fixed current the
   regular-threshold stages still moved 17 % over ±5 % of supply. The inverters are now lvt
   switches and the stages are fully starved, so the speed follows the bias current, and the
   bias comes from a self-biased PTAT core with a small share of iref. The supply drift at
   the nominal band fell from about 21 % to between −8 % and +3 % over ±5 % of supply.

Fast bands barely tune at ss
   With the binary bank the widest band step is at the top, but at ss and 125 °C the fast
   bands tuned only 4 to 6 % over the window, because near 1.2 GHz the stages were not
   starved (source and sink devices in triode, frequency rising as the 0.4 to 0.6 power of
   the bias). The nmos switches are now 0.15 µm long, the stage current ratio is lower, and
   two switched tuning branches add 40 % of tuning slope in bands 0 to 15 and another 70 %
   in bands 0 to 3, so the top overlap at ss is 3.7 % while K_VCO at the bands holding
   965 MHz stays near 250 MHz/V.

Bias-node nmos switch stayed off
   A current switch on the 1.1 V stage-bias node, tried for band4, did not conduct: with
   its source at 1.1 V and a 1.8 V gate, body effect left it below threshold. The switched
   tuning branches use lvt pmos switches instead.

Stage bias settled too slowly for the bench
   After a step of vctrl, or at start-up, the frequency settled with a time constant of
   about 2.5 ns, so the oscillator bench saw periods still moving by 2 % in its windows.
   The 75 µA bias diode drove 1.3 pF of source gates. The diodes now carry twice the
   current at half the stage ratio, which halves the time constant, and the bench waits
   4 ns after each step.

Silent failed measure in the block bench
   The ring block bench wrote the band number as the frequency where a measure failed,
   since a failed ngspice meas keeps its old value. Each measure now starts from −1 and the
   bench quits with status 1 when one is still negative; the band sweep moved to the
   oscillator bench, whose Python measurement fails on any missing edge.

K_VCO at ff above the aim (open)
   At ff the band holding 965.625 MHz tunes 326 MHz/V, against the aim of 100 to 250 MHz/V.
   Cold fast devices starve fully and the PTAT bias is lowest there, so the tuning share is
   largest. The pump code at its lowest current leaves the loop gain 1.10 times nominal.

Temperature and supply drift beyond the pull (open)
   After the band search the ring at fixed vctrl drifts −5.4 % (tt), −3.3 % (ss) and
   +6.0 % (ff) from −40 to 125 °C, and −2.6 %, +3.0 % and −7.6 % over ±5 % of supply. The
   pull left at the band holding 965.625 MHz is 4.5 to 9.7 % on each side, and the least
   pull that the search guarantees for any target is 1.6 % at ss. At 965.625 MHz each drift
   alone fits the pull at tt and ss but not at ff, and supply and temperature together
   exceed it at every corner. A slow second tuning path is needed to hold lock through the
   worst drift.

Phase noise far above the budget (open)
   The first estimate at tt, band 5 and 0.85 V was about −73 dBc/Hz at 1 MHz against the
   budget's −92.5 dBc/Hz. In a fully starved ring the frequency follows the stage bias
   current, and the noise of the PTAT core, its mirrors and the bias diodes moved every stage
   at once. Referred to vctrl it was 1.19 µV/√Hz, since the tuning current is a small share
   of the bias. The PTAT and iref mirror gates are now low-passed near 70 kHz, the iref copy
   is 4 µm long, and the NMOS side copies four times the stage bias. This brings the bias
   network to −84 dBc/Hz (342 nV/√Hz at vctrl) and the estimate to −83 dBc/Hz, at 0.74 mW
   more ring power at tt. The rest is the thermal noise of the PTAT mirror, the flicker of
   the two bias diodes and the stage sinks' own flicker (−90 dBc/Hz), and the sinks alone
   are over the budget.

Filter capacitor wired as a drain
   The first low pass on the PTAT mirror gate took only half of the core's noise out. Its
   MOS capacitor had the filtered node on the drain and its gate on vss, so only a junction
   loaded the resistor. The gate is now on the filtered node.

Filtered bias too slow at power-up
   The 590 kΩ low passes settle with a time constant of about 2 µs, and the PTAT mirror
   works in weak inversion. The first bypass timer was discharged by the iref copy, so at ss
   and −40 °C it opened before the PTAT core had started, and in a cold start the filtered
   gate was still 85 mV short at 2 µs. The timer is now discharged by about 0.4 µA of core
   current, with lvt switches, and opens about 1 µs after the core starts. The iref copy's
   switch has little overdrive at ss and −40 °C, so that gate is still 9 mV short at 3 µs.

Cold start slower with the filter (open)
   Through the bypass the PTAT core charges both 3.3 pF filter capacitors while it starts,
   so the clock now runs from 1.16 µs (ss, −40 °C) and 1.08 µs (ff, 125 °C) instead of
   0.66 and 0.53 µs, and settles to 1 % at 1.58 and 1.11 µs instead of 0.68 and 0.55 µs.
   This is over the 0.5 µs that the cold start budget gives the bias and reset. A stronger
   start-up current for the core, or a bypass driven from the supply rather than the core,
   would take the delay back.

Longer sinks slowed the sink bias
   Stage sinks of 64/1 µm with a 16/1 µm diode halved the sink flicker, but the pole from
   vctrl to nbias fell to 54 MHz at ss and 125 °C, against about 50 MHz allowed inside the
   2 MHz loop. The sinks stay at 32/0.5 µm, and a 4x copy into a diode of the sinks' size
   lowers the diode's share instead.

PTAT mirror of another length broke the temperature drift
   A 92.8/4 µm PTAT mirror, meant to cut its flicker, no longer matched the core's 8/2 µm
   diode in weak inversion. The bands rose 4.5 % at tt and the temperature drift at the
   nominal band grew from −4.7 to −9.9 % (tt) and from −3.2 to −7.9 % (ss). The mirror is
   back at 46.4/2 µm with a separate MOS capacitor on its gate.

Ring at rest with fast transistors and high passives (open)
   With ff transistors at 1.89 V and −40 °C and the high resistor and capacitor corner, the
   ring has a stable rest point in its fastest bands: from the operating point a small kick
   dies away, and in band 0 a larger one leaves a 3.77 GHz oscillation of 0.19 V that the
   buffer does not slice. The ring and oscillator benches started the ring with n1 low and n2
   high, and its start from rest was measured in band 16 alone. At the rest point each stage
   carries 366 µA with its sinks in triode. Standard-Vt switches in place of the lvt ones
   start every band there, but slow the fastest band at ss to 865 to 1037 MHz against
   1100 MHz, so none is kept (``runs/ring_start_attempts.txt``).

Quiet ring attempt
------------------

The ring that meets the phase-noise budget is not in the design yet, because it misses the
band and drift rows (``runs/ring_quiet/``). These failures were met on the way to it.

Large stage devices stopped starving
   The first quiet ring gave its fixed sources 96/1 µm and its sinks 48/1.5 µm for less
   flicker, and ran at 2.5 GHz in band 5 with 3.7 % of tuning span. The sources and sinks sat
   in triode through most of the cycle, and half their gate capacitance then hung on sp and sn
   as a charge store that drove each edge past the starving current. The stage devices are
   back at 0.5 µm, and the sinks lose flicker weight by being stronger than the stage needs.

Filtered gates far from their state in a short run
   With the low pass in place, the gates pf and nf keep the charge of the operating point,
   where the ring stands still. Once it oscillates, the stage devices' channel charge moves
   them by 30 to 60 mV, and they return only with the filter's 20 µs time constant. Every
   bench that measures frequency from an operating point therefore runs with hold high, as
   the band search does, and the bypass settles the gates in about 10 ns. The noise runs keep
   hold low.

MOS filter capacitors added channel noise
   The first 20/20 µm MOS capacitors on pf and nf left 3.7 and 4.5 nV/√Hz on the filtered
   gates at 1 MHz, the thermal noise of their own channels, and the bias term stayed at
   −96.7 dBc/Hz. Both capacitors are now 4 pF MIM, and the gates carry 0.45 nV/√Hz.

Tuning on the PMOS side alone too weak
   With the tuning share feeding only the stage sources, K_VCO was 76 MHz/V in band 5 and the
   bands spanned 3.7 %. The tuning resistor was halved, so the tuning sources carry about a
   quarter of the source current at the lock point.

Phase-noise estimate read the output node
   The first estimate kicked the ring output and masked the impulse sensitivity by the output's
   slope to stand for each device. Its mean over the cycle gave the tuning devices 14 dB more
   slow gain than the measured K_VCO. Slow noise (flicker, bias, tuning) now goes through
   measured gains, K_VCO for the tuning gate and a forced 5 mV step for the filtered gates,
   and white noise through kicks on sp1 and sn1, where the devices drive. The earlier
   expressions also took a quarter of the flicker and half of the white term of
   L = (Γ_dc² S_flicker + Γ_rms² S_white)/(2Δω²).

Lighter starve moved the drift (open)
   Sinks eight times the unit let the sources set the speed and brought the sinks to
   −99 dBc/Hz, but the ring then rose with the supply (+7.4 % over ±5 %) and slowed when hot
   (−11.8 % from −40 to 125 °C at tt). Dropping the iref share, which rose with the supply,
   for a PTAT-only fixed share took the temperature drift to −7.2 %. Sinks six times the unit
   held the drift to +4.1 and −2.2 %, but the sinks then gave −94.6 dBc/Hz and the estimate
   −93.1 dBc/Hz. The kept ring drifts +6.9 and −7.1 % at tt, and follow_combined_margin_pct is
   −3.9 %. The drift beyond the slow path's reach stays open.

Slow path's reach down limited by the tuning diode
   The slow tuning path sources into the tuning diode to slow the ring, and that diode now
   carries only the tuning share, about 10 µA near the lock point. The reach down fell from
   9.4 to 4.2 % at tt.

Top band overlap short (open)
   The band steps are widest at the top of the bank, and there the lightly starved stages
   tune least: at tt band 0 spans 9 % against a 7.6 % step to band 1, and the least overlap is
   1.54 % at band 0 (2.74 % at band 3 at ff, 1.71 V, 125 °C). A steeper branch for bands 0 to 3
   barely helped, since those stages are not limited by their sources. More fixed capacitance
   trades the overlap against the top frequency at ss and −40 °C (band 0 reaches 1144 MHz).

Oscillator bench over its time
   The phase-noise estimate added kicks, gate steps and .noise to the band sweep, and the bench
   now takes about 990 CPU seconds at tt against the aim of about ten minutes. Run on one
   ngspice process, the fast-hot run passed its 15-minute time-out. The runs use two processes.

End runs sized too fast for slow-cold
   At ss, 1.71 V and −40 °C band 31 runs near 260 MHz at 0.60 V, below the 300 MHz from which
   the bench sized its first runs, and only four edges fell in the window. The end runs are now
   sized from 200 MHz.

Slow path's far end settled slowly
   At ss and 1.62 V the reach run with the slow path at its lowest current starved the tuning
   diode, whose node then settled too slowly for the 4 ns step. The reach runs now wait 12 ns
   after each step.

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

Wrong counts at 1.1 GHz at ss and −40 °C (open)
   With the hold devices in place the divider bench at ss and −40 °C counted 16 for every
   division at 1.1 GHz while the stimulus asked 14 and stopped advancing, 16 errors, and the
   first edge after hold came 10 clock edges after hold fell instead of 17. All eight
   divisions at 0.55 GHz were right. The divider had run at tt only before, and the same
   bench on the divider without the hold devices was stopped unfinished, so whether the
   holding devices on qy, qz and mz, the pck mux or the slow corner itself causes it is not
   known yet.

Retimer
-------

dacen through a gate between flip-flops
   dacen as a flip-flop behind an OR gate would need clock-to-Q, a gate and setup in one
   period at 1.1 GHz. dacen is now a nand2 latch set by r1 and reset by r5.

DAC window late against the reference
   The dacen edges come about 200 ps after the single-tap windows, through one latch gate
   and a buf_4 on 30 fF. The charge does not move, but the DAC window sits about 200 ps
   later than the centring at r3 − e·T_VCO. The settling run fits these delays.

DAC window aligned with the other windows
   With the latch, the retimer block bench gave a window spread of 256, 318 and 208 ps at
   tt, ss and ff (dacen 545 ps after the clock at tt against 301 to 325 ps for the rest).
   dacen is now a flip-flop whose d input is the OR of r0 to r3. That OR settles 424 ps
   after the clock at ss, so 485 ps of the 909 ps period at 1.1 GHz remain for setup.
   Every window leaves its flip-flop through the same two-inverter driver, the lighter
   outputs carry MOS capacitance up to the load of dacen, and r4, r5 and the dacen flop
   carry dummy inputs so that each driving tap sees the load of r0. The spread is now
   6.6, 9.9 and 14.9 ps at tt, ss and ff (retimer block bench, schematic), and the retimer
   draws 318 µW at 1.1 GHz at tt, up from 238 µW.

Falling window edges drift against rising ones
   The flop's q rises about 26 ps later than it falls at tt, 15 ps at ff and 38 ps at ss.
   A driver with standard-Vt PMOS balanced this at tt but left the falling edges of dacen
   and dnoff 20 ps late at ff. The driver's PMOS are now hvt like the flop's, with a wider
   first-stage PMOS, and the rise-to-fall difference stays within 9 ps at every corner.

Feedback window shorter than the PFD's reset
   div was r5 alone, one VCO period wide. At ss, 1.71 V and −40 °C the PFD's reset starts
   0.43 ns and ends 0.77 ns after div rises, so it ended only 115 ps before div fell at
   1.1 GHz (135 ps at ss), with no room for a drawn PFD's wiring or for mismatch. A
   charge-path deck made earlier at that crossing showed the reset ending 1.19 ns after div
   rose and the dn flip-flop setting again, after which the PFD ran one comparison behind.
   That set was not reproduced with the design's own retimer, charge path and core
   (``runs/pfd_windows.txt``). div now runs from r5 to r7 through a flip-flop of its own, and
   the reset ends at least 1025 ps before div falls at every corner and crossing
   (``signoff sim signoff/diptych.toml pfd_windows``, schematic).

Window spread at ss and −40 °C (open)
   At the slow-cold crossing (ss, 1.71 V, −40 °C) the falling edges of dacen and dnoff leave
   about 30 ps before the rising ones, and the window spread is 32.9 ps at 1.1 GHz and
   28.5 ps at 0.55 GHz, over the 30 ps aim (retimer block bench with the hold gate). The
   hold gate sits in the dacen flop's d input only and moves no edge at tt. The crossing had
   not been run before, and the drivers were balanced at tt, ss and ff only.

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

Offset under mismatch of about 10 mV (open)
   Eight seeds at tt gave a sigma of about 10 mV, far beyond the trim's reach at three
   sigma. The latch's own offset, about 30 mV, is divided only by the preamplifier's gain
   of 3.4. A second gain stage of about 5 between the preamplifier and the latch, with an
   8/1 µm first pair, cut the sigma to 2.95 mV over eight seeds (commit 336ca10), but in the
   block bench the second comparison of a run then failed to move sign at several levels,
   and the trim step at ss rose to 0.68 mV against 0.45 mV planned. The schematic is back to
   the single stage until both are solved.

Latch upset by a larger input pair
   A 2/0.5 µm latch input pair on the second stage's 0.55 V common mode moved the offset
   without mismatch to about −22 mV, so the latch pair stays 1/0.3 µm.

Offset search stuck on its bracket
   The bench's bisection spanned only about ±0.5 mV, which a mismatched comparator's offset
   leaves, so under mismatch the search would end on an edge and print the edge. The bracket is now about
   ±30 mV, and a search that ends on an edge fails the run.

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

Logic
-----

Calibration at an integer N froze a wrong gain trim
   In the logic bench at N = 20.0 the large values of e kept one sign for long stretches
   (a spike near −0.88 every eight divisions, its sign reversing as the dither moved the
   pattern). The part of the charge pair that is even in e then acted like a gain error of
   about 6 %, with a sign that followed the pattern, and the gain trim wandered from −1 to 9
   against a right value of 6.4 while 256 updates came within 50 µs. Gain updates now
   alternate in the sign of e, so that even terms cancel in pairs. With one sign the
   calibration stays pending.

Frozen trim taken at the last step
   The sign-LMS walks about ±2 steps around its mean, and the first runs froze trims of 4 and
   8 where the mean was 5.6. The trims are now frozen at their rounded mean over the last
   128 updates.

Stopped ring reported as locked
   With the ring stopped inside the DAC window the retimer held dacen high, and a lock
   detector that samples only the rising reference edge kept lock high with no clock. The
   detector now also requires dacen low at the falling edge, half a period before.

Word steps 1 ns short of 2 µs
   Steps applied 100 reference cycles apart reached the modulator 1.999 µs apart, because
   the handshake to dck adds up to one dck period. Steps are now 101 cycles apart.

Pump code beyond a half step
   The bench first expected the pump code within one code of the value for the true
   K_VCO, and at N = 20.0 it read 6 against 8. Each 33-cycle count is within one of the true
   count, so their difference (about 15 at 965 MHz) is within two, up to 13 % of K_VCO
   before the half step of the code. The count lengths are the plan's and were kept; the
   bench now checks the code against the bounds that two counts allow.

Unknown outputs with the reset low from time zero
   The reset test counted 81 unknown bits. The bench held rst_n low from time zero, and
   the flip-flops clocked by dck take their asynchronous reset only on a falling edge of
   rst_n or on a dck edge, so they stayed unknown until the ring's first divisions. The
   bench now starts rst_n high and pulls it low, as the co-simulation wrapper does.

Calibration runs of the gain trim beyond 100 ppm
   In the model's cold starts the gain trim, once locked, ran three or four steps one way
   within 16 reference cycles about once a microsecond. It moves between the edges of a
   band about four steps wide in which the decisions for the two signs of e disagree,
   because the sign detector has no offset trim yet and the mean term of the charge pair
   stays in every decision. Each step moves the locked phase by about 10 ps, so one such
   run took a window of 16 reference periods to 104 to 147 ppm and set the lock time at
   9.6 µs at ss and ff and 10.4 µs at tt. Slower trims (a step after four net votes, one
   step per eight comparisons, quarter steps driven rounded) stopped at the near edge of
   that band, 2 to 3 steps short of the right trim at N = 20.1 in the logic bench. A step in the direction of the step before it now waits 12
   comparisons from the last such step, and a step back is taken at once, so the dither
   that finds the middle of the band is kept.

Pump code from the K_VCO count at ss (open)
   After the ring's bias filter moved the ss lock to band 2 at 0.77 V, the cold start's K_VCO
   count picked pump code 5 where the fit at the lock point gives 2, and the model locked with
   48.2° of phase margin and 2.17 MHz of bandwidth (model bench, ss). The bench's own count
   gives 232 MHz/V against 242 MHz/V fitted, which alone would not move the code by three.
   The model's cold-start record at ss (``.ci/run`` of commit 3a374a2) shows vctrl away from
   the presets through the count, 0.665 to 0.693 V at the 0.664 V preset and 0.898 to 0.950 V
   at 0.949 V, because pump and DAC keep charging cp while hold ties it to vpre. The counted
   span is then about a fifth short and the code high (tt picks 3 against 2). Keeping pump
   and DAC off while hold is high, or a stiffer hold, is the fix, not made yet.

Modulator preset two divisions short
   The first preset took the first dck to come in the first division after hold falls, and
   the logic bench's first moduli at N = 19.3125 read 19, 19, 19, 19, 19, 20, leaving the
   divider 1.69 periods late, with DAC codes 30 off. The held divider starts without an
   edge, so its first dck comes in the second division, and in a cold start the dck
   domain's reset synchronizer took two more dck edges, the divider having been held since
   reset. An earlier run had also carried a stale remainder into the first step, half a
   period at N = 15.5. Both first divisions now take the preset modulus, the modulator
   starts from the lateness they leave, and the dck domain leaves reset from the reference
   domain while the divider is held. The first divisions now stay within one period of the
   word at N = 11.3, 15.5 and 19.3125 with the DAC code on their lateness.

Gain trim held back by free steps back
   With a step one way allowed only 16 comparisons after any step and a step back taken at
   once, the logic bench froze the trim at 3 at N = 20.1 against 6.4. Each opposite
   decision was taken at once and restarted the wait, so the trim seldom went two steps
   from where it began. The trim now takes one step at most every 16 comparisons, the way
   most of the votes since the last step went, and reached 5 there.

Frequency out of 100 ppm until calibration froze
   The model's cold start ended at 12 µs, while calibration stepped the gain trim until 17
   to 19 µs, so lock_time never saw the later windows. Run until the freeze, at ss on the fit
   at N = 19.3125, N = 11.1 and 11.7 locked only at 17.12 and 15.02 µs: single steps and
   pairs of steps one way within 32 comparisons read 98 to 123 ppm in a 16-cycle window,
   against 22 to 56 ppm once the trim froze. A step moves the locked phase by 0.01 T_VCO, and
   near the match a vote won by one kept the trim wandering over two or three steps. Ramping
   each step onto the DAC over 16 comparisons, or a vote margin of three alone, left one of
   the two words over 10 µs. A step now needs a margin of three in a window of 32
   comparisons and reaches the DAC over the next 32, and the mean is counted again while the
   trim still travels, so the rails are still reached. Both words lock in 8.16 and 9.42 µs
   with windows after 10 µs within 78 ppm (``runs/model_cold_starts.txt``).

Model
-----

Co-simulation ports wider than 32 bits
   The first model deck gave pll_cosim one 49-bit output vector and ran at about 0.3 s of
   CPU for each time step. The Icarus shim of d_cosim keeps each port's value in 32-bit
   words, so a wider port is mishandled. The outputs are now two ports of 22 and 27 bits,
   declared one after the other, so that the deck still lists one row of nodes.

Logic time ahead of a shortened step
   Runs stopped with "time reversal in Icarus Shim VPI". When the logic makes an output
   between two of ngspice's time points, d_cosim shortens the step to that output, and the
   retry can land behind the logic's time, which the co-simulation cannot undo. Switch
   elements in the sign detector model and the logic's own delays (reset, register writes,
   retimer and divider delays) set it off. The model's logic now moves on ck and ref edges
   only (zero internal delays, writes and reset on ck edges), the sign detector samples
   through conductances, and d_cosim's output delay is 10 ps, a third of which is the
   margin of a shortened step.

Phase step swamped by the start of the modulator
   The first phase-step runs moved vctrl by 70 mV for a 200 ps step. The modulator leaves
   reset about four divisions after the logic's reset, and until then it divides by 19,
   not 19.3125, and the DN offset acts with no reference. The reference of a phase step now
   starts at the lock point, r5 less (2 + e) periods, of the first comparison after 150 ns,
   and the feedback edges, dnoff and the DAC act on the loop only from then.

Word-valued plusargs stopped the deck
   A cycles deck that passed ``+timing=external`` to the wrapper stopped at parsing with
   "Undefined parameter [external]", because ngspice reads a word after an equals sign in a
   .model line as a parameter. The wrapper now takes ``+external`` and ``+early`` as flags,
   and every other plusarg is a number.

Pump and DAC running through hold
   In every cold start of the model the K_VCO count chose pump code 15 and the band search
   ended one band slower than the band table predicts, with vctrl 0.2 to 0.4 V above the
   0.85 V preset during the search. The PFD, pump and DAC keep working while hold is high,
   and their mean current through the small cp hold switch moves cp and vctrl off the
   preset, so the search and the count see the wrong vctrl. The cp hold pair of the filter
   is now 16/32 µm instead of 1/2 µm (about 10 mV at 200 µA), and C1's capacitor is 40 fF
   smaller for its junctions. The cold starts then chose the predicted code at ss and ff and
   one code higher at tt.

Lock time over 10 µs
   The model's cold start at ff was within 100 ppm from about 6 µs, but two single windows of
   16 reference periods reached 106 and 109 ppm at 8.3 and 10.3 µs, so the lock time was 10.3
   µs. The calibration was still stepping the DAC gain trim then, and one step moves the
   locked phase by about 10 ps. With the redesigned ring the miss moved to tt (10.36 µs, the
   lock flag at 8.4 µs). A gain trim that steps only after four net votes spread the steps
   but froze two to three steps short at N = 20.1, so it was not kept. A gain step in the
   same direction as the one before now waits 12 comparisons, and a band whose 1.00 V count
   already misses the target is left at once. The lock time is then 8.50, 5.82 and 6.32 µs
   at tt, ss and ff (model bench). The attempts are in ``runs/lock_time_attempts.txt``.

Phase step started before the word at the low end
   At N = 11.0625 (553 MHz) the model's phase step never settled within 100 ppm: vctrl rose
   to 2.0 V in the first 0.25 µs. The reference was placed on the first feedback edge after
   a fixed 150 ns, but the register writes, the reset synchronizers and the word's
   handshake all move on ring edges, and the modulator takes the word about 120 ring
   periods after reset. At 553 MHz that is about 215 ns, so the first comparisons ran
   against divisions of 19 and 20. The wait is now 145 ring periods (150 ns at
   N = 19.3125, 262 ns at N = 11.0625), and the run stops when the division at its first
   feedback edge has no modulus of the word. The model then settles in 0.49 µs at
   N = 11.0625 (model fitted at tt, loop bench).

Pump code held I_CP·K_VCO instead of the loop gain
   The model's fit and the loop bench's presets chose the pump code whose I_CP·K_VCO is
   nearest 200 µA × 150 MHz/V, while the K_VCO count of the logic holds I_CP·K_VCO/N at its
   value for N = 19.3125. At N = 11.0625 and 113 MHz/V they chose code 13 (263 µA), and the
   model's loop gave 3.07 MHz and 40.8° (model fitted at tt), outside the limits of 2.8 MHz
   and 50°. The code is now chosen as the logic chooses it, code 4 there (150 µA), which
   gives 1.89 MHz and 53.7°. Nothing changes at N = 19.3125.

Ring start depends on the time step
   The first transistor run of the ring's cold start, with steps of up to 1 ns, found the
   clock starting 1.49 µs after the supply at tt, against 1.14 µs with steps of 20 ps. The
   ring grows from small swings, and coarse steps delayed that growth. Steps of up to 100 ps
   give 1.141 µs, within 3 ns of the fine run, in 65 s of CPU instead of 220 s, and the
   model bench uses them.

Word stuck before the modulator in a cold start
   With the merged logic the model's cold starts at N = 11.0 and 15.5 stopped at once with
   "word and cancel did not reach the modulator", and the loop never closed. The wrapper
   wrote the word in the first femtoseconds and pushed it across to the dck domain with
   clock pulses, but the logic now keeps that domain in reset until the held divider is
   about to start, and presets the modulator from the word then. A cold start now leaves
   the dck domain to the logic, and only a run that starts with the loop closed pushes the
   word across.

Count presets out of step with the logic
   With the logic that counts K_VCO once at 0.60 and 1.10 V merged, the model's cold start at
   tt chose pump code 7 where the fit gives 2, and the loop it left had 47.5° of margin at
   1.51 times the aimed gain (model bench at tt, commit 4c7c4a9). The bias on this branch still set the presets
   at 0.70 and 1.00 V, so the counted span was 0.3 V where the logic's arithmetic takes 0.5 V.
   The model reads the presets from the bias block, so nothing in it changes: with the bias
   that sets 0.60, 0.85 and 1.10 V the cold start chooses code 1 at tt and 2 at ss, and the
   rows hold (``runs/model_bench_corners.txt``).

Loop closed on the divider's arbitrary phase
   The corner work's cold starts pulled vctrl to 0.42 V at tt and 0.22 V at ss after the
   loop closed, because the divider's phase against the reference was whatever the count
   had left. The model's divider is now held at a division boundary while hold is high and
   counts a whole division after it falls, hold resets the PFD and holds dnoff and dacen
   off. The least vctrl after the close is now 0.597 V at tt, 2 mV under the 0.60 V preset
   at which the logic closes the loop there (lock point 0.72 V), and 0.755 V at ss, 11 mV
   under its lock point. The same gating keeps pump and DAC charge off cp during
   the K_VCO count, so the count at ss now chooses the fit's code 2 in place of 5.

Frequency counter
-----------------

Counter clocked while idle
   With en low the TSPC divider, its clock buffer and the eleven counter flops kept
   running on the ring, so fcount drew 107.5 µA at tt with the ring at 1.1 GHz. The ring
   now reaches fcount only through a dlclkp_1 clock gate opened by en, and a weak NMOS holds
   the TSPC's dynamic node low while the gated clock rests low. With en low fcount draws
   7.8 µA at tt, all of it in the clock gate's own clock inverters, and the gated clock
   stays below 1.3 mV (fcount block bench, schematic).

Gray check caught the power-up state
   With its clock gated the counter leaves its power-up state only at the first gated edges
   after en rises, and the first of them made a step that was not one count. The bench
   now judges the steps from 7 ns after en rises.

Cycles bench through the one co-simulation wrapper
   The cycles bench was run once with pll_ctrl through ``model/pll_cosim.sv`` in its
   external mode, with the transistor ring clock on the wrapper's ck input. After 25 minutes
   of CPU it had simulated about 33 ns of the ten cycles, against about 3 minutes for the
   same span with the modulator-only wrapper. Each ring edge on a d_cosim input is an event,
   and so a breakpoint of the transient, and the wrapper took those edges only to time its
   reset and register writes. The wrapper now makes reset and writes in the first
   femtoseconds of the run and holds the modulator clock off until reset_ns, so its ck input
   stays low in external mode. The modulator-only wrappers are removed: at tt the cycles
   bench took 2165 s of CPU against 2340 s before and the loop bench 1177 s against 1281 s,
   with the same figures (runs of the cycles and loop benches, schematic).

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
   bench, tt), which would leave a positive charge. The PFD's DN start was matched to UP
   (see PFD) and moved it by only 4 fC. Currents probed in the pump bench at tt then showed
   the UP current at 182 to 189 µA during its pulses against 197 µA at DC, while the DAC sank
   its block-bench current. cp dips by 60 mV while the DAC sinks ahead of UP, the replica
   amplifier follows the dip and raises vbp by up to 9 mV. The amplifier now sees v(out)
   through a 100 kΩ and 1 pF low pass, the UP current is 198 to 199 µA during the pulse, and
   the net charge is −5.6 to −0.3 fC at tt.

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

Model against transistors on the phase step
   The loop bench's agreement figure is 24 to 28 % at the three corners against 20 %. The
   transistor loop settles a static offset of 0.13 to 0.27 T on top of the 300 ps step, which
   the model does not carry, because its PFD, pump and DAC have no edge-timing offsets. The
   first attempt, with a 100 ps step and the model started at the transistor fit's vctrl,
   gave 41 %. Not mended: the offset itself must come down (the PFD's and retimer's edge
   timing), or the model must carry it. Part of the difference was the transistor run's own
   start on the divider's reset divisions. With that start mended the figure at
   N = 19.3125 is 16.0 % at tt, 18.7 % at ss and 17.7 % at ff, and at tt it is 23.1 % at
   N = 11.0625 and 12.3 % at N = 21.999.

CI over its time aim
   The first CI run with every corner took longer than 60 minutes on eight cores. The cycles
   bench, ten reference cycles with every block on transistors at about 7 to 10 s of CPU a
   nanosecond, is the longest bench at every corner, and the faults run after it. Not mended.

Model fault voided the loop figures
   With R1 typed as 3.37 µm the loop at ss became too slow to lock in the model's cold start,
   and the model bench stopped, so its bandwidth figure was void and the fault counted as a
   crash, not a catch. A loop that does not settle is now a measured result: the bench leaves
   out the lock figures, so the lock-time row fails as not measured, and still prints the
   loop figures. The fault is now R1 typed as 17.37 µm, which lifts the bandwidth to 2.83 to
   3.88 MHz and cuts the phase margin to 23 to 25° at the three corners.

Slow tuning path
----------------

Integrator tail without a model at ss
   The integrator's 0.12 µA tail was first one 0.42/20 µm NMOS. At ss its model bin gave
   Pclm below zero, and ngspice stopped at the operating point. The tail is now two 1/20 µm
   devices in series, with the same current.

Held capacitor too slow
   With a 64 kΩ divider and 1/0.5 µm hold switches the empty 20 pF capacitor took 5 µs to come
   within 2 mV of the set point at tt, longer than bias settling and the band search together.
   The divider is now 32 kΩ and the switches 4/0.5 µm, which gives 1.0 to 1.8 µs over the
   corners.

Range too small
   The first output transconductor (16 µA tail, 16 kΩ degeneration) moved the ring as much as
   only 0.19 to 0.26 V of vctrl at ±0.35 V on the integrator, about 6 % at tt, less than the
   8.6 % supply drift at ff. The tail is now 40 µA and the degeneration 8 kΩ, and the
   mirror is lvt like the ring's bias diode, so its drain sits at the diode's voltage.

Phase noise estimate lost its bias node
   With pbias now a port of the ring, the oscillator bench's .noise on v(xring.pbias) found no
   such vector and ngspice stopped. The estimate reads the net on the port.

Release named after a keyword
   The sequencer's output was first named release, a Verilog keyword, which Icarus refuses.
   It is tune_release in the logic. The net in the SPICE decks keeps the name release.

Drift case over its CPU time
   The first drift case, a 20 µs ramp from preset values in a run of its own, took over 5 CPU
   minutes alone at tt on top of the 5 minutes of the rest of the model bench. The ramp now
   follows the cold start in the same run, lasts 10 µs and stands for 100 µs, with the
   integrator's gm ten times larger from its start so that ramp and slow loop keep their
   ratio.

Held path adds supply drift
   With the held path on the ring's pbias the oscillator bench's supply drift grew by about
   0.9 % of frequency at tt and ff (−3.42 and −8.58 % against −2.57 and −7.60 %), about
   1 µA of held output current over the ±5 % supply, from the output pair's and mirror's
   drain voltages. Not mended: the released integrator takes it up, and the drift figures with
   the path are measured with it. A cascode on the output pair and mirror would cut it.

Lock point from the pump's switched nodes and the DAC's untrimmed gain
   At the reference edge r3 − e·T every comparison left −4.6 fC at tt, pump code 2 and
   vctrl 0.85 V (−5.9 fC at 0.88 V), measured with an ammeter between cp and each block and
   the modulator's code sequence at N = 19.3125. The parts were the pump's switching −5.4 fC,
   the DAC's gain at trim 0 −2.4 fC, the DAC's switching +2.8 fC and the PFD's pulse widths
   +0.7 fC. UP/DN mismatch, sign detector and leakage were each within 0.25 fC. With the pump
   followers mended (see Pump) the net is −2.9 fC, and the sign-LMS, which zeroes the part
   that is linear in e, would leave about −1.6 fC (0.012 T). The record and each deck are in
   ``runs/static_offset_attempts.txt``.

Static offset still above 0.05 T at tt (open)
   With the pump followers mended the loop bench at tt settles the reference 0.070 T ahead
   of r3 (pump code 1, vctrl 0.916 V, gain trim 0), against 0.085 T before, and 0.056 T with
   the 4 µm DAC mirrors that were taken back (see DAC). At that code and vctrl the ammeter
   deck left −3.6 fC per comparison with those mirrors (0.031 T), most of it the pump's switch
   edges, whose charge grows by about 37 fC per volt of lock vctrl. The loop carries about
   2.9 fC more than the deck, and the gap was there before the mends too. Its cause is not
   traced.

DAC
---

Gain against the pump moves with the pump code (open)
   At trim 0 the DAC sinks 2.5 % more than the pump at pump code 0, 1.9 % at code 2, 0.4 % at
   code 8 and 0.6 % less at code 15 (operating point, tt). At the loop's code this is −2.4 fC
   per comparison, a third of the static offset at trim 0, and the gain trim takes it out in
   calibration. The DAC's reference passes two mirrors more than the pump's, and their
   drains sit up to 0.2 V apart by amounts that move with the current (the code legs into n1
   at 0.55 V against the pump's nref at 0.70 V, the trim units at p2 against n1, nrd against
   p2). With the reference copies, the trim stage and the trimmed PMOS pair 4 µm long the DAC
   was within +0.9 to −0.3 % of the pump from code 0 to 15, and the net charge at the lock
   point rose by 1.6 fC, but a 1 % trim step settled to 10 % in 58 ns instead of 5 ns, about
   three reference periods, while the calibration may step back at the next comparison. The
   mirrors are back at 1 µm. A cascoded trim mirror would track without the slow node.

DAC followers matched to the switch (not kept)
   A unit's switched node sits 0.09 V higher while off than while it sinks, which leaves
   about +1.5 fC per comparison at tt. 0.5 µm long followers bring it within 0.015 V, but the
   net charge at trim 0 then fell from −2.9 to −4.3 fC, because this charge covered part of
   the pump's switching charge. The followers stay at 0.15 µm until the pump's switching
   charge is mended.


Pump and DAC layout
-------------------

Implant gaps between device islands
   The first DRC of pump_dac found 37 nsdm and 10 psdm spacings under 0.38 µm (nsdm.1,
   psdm.1). Each diffusion island had its own implant with 0.125 µm of margin, and islands
   0.34 µm apart left 0.09 µm slots between them. The steering gates, spread out for their
   metal3 pin straps, left the same slots between the kit cells' implants. Each row now has
   one implant over all its islands, and the gaps between the gates are filled with the
   cells' own nsdm and psdm bands.

Contact enclosures on local interconnect and metal1
   Local interconnect exactly as wide as its contacts broke li.5 (0.08 µm on two adjacent
   edges), and 0.26 µm metal1 straps held their vias by only 0.055 µm on each side, under
   the 0.085 µm that via.5a asks on two adjacent edges. The li over every contact is now
   0.33 µm wide and the straps 0.32 µm.

Switch gates drawn as cell pin straps
   Magic reported 168 metal3 spacings and 80 uncovered mcons in the band under the DAC
   switches. That band is shared by the steering gates and the switch row, and the script
   added the switch row's gate terminals to the gates' own terminal list, which it then
   drew as metal3 pin straps. The band now holds a copy of that list, and the switch gates
   reach their tracks on metal1.

Long switched nodes in the DAC
   The first clean layout had 4 to 12 fF of wiring on the switched nodes c_t0 to c_b0, because
   the cascodes sat in one packed group while the switches followed the steering gates across
   the row. Each cascode now sits under its own switch pair, and those nodes carry 2.2 to 2.4 fF
   (signoff extract, drawn layout).

Mismatch of multiplied devices
------------------------------

The match bench's first mismatch samples spread the pump's charge step from 136 to 195 fC.
The kit's transistor subcircuits scale their mismatch by the square root of w·l·mult and
ignore m, so an instance with m=30 drew one finger's spread for all 30. The merged extraction
of pump_dac now gives each merged device mult equal to its m. Twelve w=2, l=0.5 µm NMOS with
m=30 spread their current by 4.94 % without it and 1.04 % with it.

Sign detector at slow-cold
--------------------------

At ss, 1.71 V and −40 °C the signdet block bench fails its delay measure, because sign does
not move on the second comparison at some input levels. The detector from before the offset
trim fails the same way, so the trim is not the cause. It is not traced yet. The match bench
at ss, 125 °C also loses decisions to a slow sign output in most mismatch samples.

Match bench at fixed windows
----------------------------

The match bench replayed the retimer's and PFD's windows at the recorded lock point whatever
the gain trim. At a trim of ±20 the DAC's half-scale charge then left up to 19 mV of mean
between the two samples, which the loop's integral path removes in lock by moving the
reference edge. With the comparator's own offset, that put one start of 15 samples in 30
beyond the offset trim's reach. The bench now moves the reference edge at each gain trim so
that the pair's mean charge is zero, from the charges at gain 0 and the nominal 1 % a step.

Offset bracket taken from other gains
-------------------------------------

The search took the offset codes that decisions at other gains had bounded as certain. The
gain trim's own mismatch makes the pair's mean step with the code, so a bracket could hold
no split, and the search then reported a dead band at a code whose neighbour it had never
tried (ss sample 6: ends at gain 7 and 10 from the two starts). A bracket is now only where
the search starts, and a dead band needs both adjacent codes tried at that gain.

Solver stepping over replayed edges
-----------------------------------

At a 40 ps maximum step one comparison's charge moved by up to 4.5 fC, 2 % of the pump's
step, with the offset trim alone (ff sample 1, gain 0, offset trims −13, −10 and 10). The
replayed windows are behavioural sources and set no breakpoints, so the solver stepped over
their edges. At 20 ps the charges agree within 0.001 fC across the trim and within 0.22 fC
of a 10 ps run, at 1.5 times the CPU time.

Held sign output at ss
----------------------

The bench took a decision 0.3 ns after the latch had decided, and required the held sign
output to agree by then. At ss the nor2 pair and the buffer take longer, so six samples
failed with a right decision. The bench now waits up to 1.5 ns for the sign output, which
lms samples a reference period later. Where the output still does not follow, the latch's
pulse was too short to set the nor2 pair, which is a fault of the detector.

DAC at slow-cold
----------------

At ss, 1.71 V and −40 °C the dac block bench on the extracted pump_dac gives 80.62 % of the
lone UP pulse's charge at code 32 and trim 0 (89.72 % at tt, 93.77 % at ff, 1.71 V and
125 °C), so the DAC needs +24 % of gain trim there, beyond the ±20 % that the trim is used
to (``runs/dac_crossings.txt``). Three effects compound. The trim stage's units copy the n1
diode with their drains at p2, and at slow-cold the p2 diode needs 1.24 V of source-gate
voltage, so p2 sits 0.20 V below n1 and the units carry 4.4 % less than the diode. The
DAC's code-32 pulse also delivers its static current for 3.80 ns against 3.92 ns at tt,
while the UP pulse lengthens from 1.097 to 1.122 ns of the DN sink's current. No fix is
made yet, and the cell is unchanged. The bench itself had not finished at the crossings
within signoff sim's 30 minutes, mainly because it held a second, idle pump_dac, and with one
cell and klu it now runs in about 11 minutes.

Sign detector at slow-cold, traced
----------------------------------

The strongarm latch of the sign detector stacked its input pmos, a cross-coupled pmos and a
cross-coupled nmos between vdd and vss. At ss, 1.71 V and −40 °C both thresholds are high, so
la and lb rose together to about 0.8 V and hardly separated in the 0.93 ns between the latch
clock and its clear: at a 1 mV step neither crossed vdd/2, and the set-reset latch kept the
last decision. The latch is now a double tail, a pmos integrating stage followed by
cross-coupled inverters that are held high until the first stage's outputs rise, and the
clear comes about 0.6 ns later. The block bench at slow-cold decides at every level.

Decision repeated by the sign latch's load
------------------------------------------

The first double-tail draft drove the set-reset nand gates from the latch nodes qa and qb
directly. A nand input whose output can switch loads its node with more Miller charge than
one whose output is held, so the latch leaned towards its previous decision and at tt
repeated it at ±0.5 mV. The latch nodes now drive only two matched inverters, la and lb, and
the set-reset nor gates hang on those.

Offset of the double tail's second stage
----------------------------------------

With minimum devices in the second stage the double tail had 15.1 mV of input-referred offset
sigma at tt (scripts/signdet_offset.py, seeds 1 to 8), more than the strongarm, because the
second stage decided while its hold devices still conducted and its own mismatch set the
outcome. Four times the area in the cross-coupled pair and the hold devices took the two
worst samples from 22.6 and −23.5 mV to −2.2 and 1.0 mV, but over all eight seeds the design
still has 11.0 mV of sigma at tt (runs/signdet_decision.txt). In one sample the preamplifier
itself held 7.7 mV of it, so the preamplifier's pair and load set much of the offset.

Offset trim step against temperature
------------------------------------

The trim current comes from the preamplifier's bias and enters a tap of its load, so its
input-referred step is the unit current over the pair's transconductance. The pair runs near
weak inversion, which makes the step nearly proportional to absolute temperature: 0.50 mV at
slow-cold, 0.62 at ff (−40 °C), 0.64 at tt and 0.76 at ss (125 °C) with the quarter tap. With
63 steps a reach of 30 mV on both sides and steps of at most 1 mV leave the step only 0.968 to
1.0 mV, which no step tied to the supply or to this bias can hold over the corners.

Runt decision next to the threshold
-----------------------------------

In the offset bench at ss, sample 5, an input 0.03 mV from the threshold raised la to 0.97 V
just before the fixed clear reset the latch, and sign did not follow. The match bench reads
such an la as a decision and then fails on the sign output. The clear still comes a fixed
delay after the latch clock. A clear that waits for la or lb, with the delay chain as a
time-out, would let every decision inside the match bench's 3 ns complete; it is not built.

Undecided latch in the match bench at ss
----------------------------------------

Once div ran from r5 to r7, the match bench stopped at ss in samples 1, 6 and 7 of ten: at a
trim pair next to the split, la and lb rose to about 0.1 V and fell back at the fixed clear,
and the bench waited for a decision that never came. The windows it records moved with div:
in its deck at ss the old one-period div fell 3 ps before the PFD's outputs and their reset
ended, and the UP pulse now ends 84 ps later and the DN pulse 17 ps sooner, so its searches
visit other trims. A latch cleared without deciding leaves the sign output held, and the
logic reads that. The bench now takes the held sign as the decision there and prints how many
it took (held_decisions, 1 in each of those samples); the ten samples at ss then trim to
−1.22 to 2.64 % (``signoff sim signoff/pump_dac.toml match --corner ss --samples 10``).

Flow constraints taken from the wrong edge
------------------------------------------

The first flow runs put p, therm and bin within 1.2 ns of dck and the sign input 9 ns after
dck, and timed every reference-to-dck path within one dck period. Setup came out −5.94 ns,
because the start word reaches p through the modulator's start path and the sign path runs
through lms, neither of which the design times that way. The constraints now follow the
design (``flow/pll_ctrl.sdc``): p and the DAC code within 4.5 ns of dck, since divisions of
10 occur only below N = 12, sign 1.2 to 2.5 ns after dck from the signdet bench, and the
start word frozen a reference period before hold falls (``runs/flow.txt``).

Full-adder chains on the modulator's start path
-----------------------------------------------

With the kit's full-adder cells the modulator's start path through its 19-bit sum into
p_held left 0.29 ns of setup short at the slow corner before the clock tree was built.
ABC now maps the adders (``ADDER_MAP_FILE`` empty in ``flow/config.mk``), and the routed
setup slack is 0.339 ns.

Ring estimate of the oscillator bench
-------------------------------------

The oscillator bench's phase-noise mode runs at vctrl 0.85 V rather than at the lock point,
and its charge kicks on the ring output give each stage device a mean sensitivity 4.6 times
(sources) and 2.1 times (sinks) the gain that forcing its gate measures, so its flicker terms
read 13 and 6 dB high. Its stage terms also divide by 4 and 8 where one-sided densities give
2. The noise bench therefore kicks the first stage's source and sink nodes, takes flicker and
the bias network through the forced gate gains, and checks their sum against the fitted
K_VCO, within 1.3 % at every corner (``runs/noise_tt.txt``). The design-run mode of the
oscillator bench is left as it was.

Sparse dither at the start of a record
--------------------------------------

The modulator's dither LFSR resets to 1, and its ones stay sparse for about 1000 steps (41
in the first 250), which moved the output phase by a few picoseconds for the first 20 µs.
A 1000-period record from reset read 3.07 ps against 2.92 ps. The model's wrapper now takes
``+lfsr=N`` to start the register further along its sequence, and the noise records start
4096 steps in (``runs/modulator_noise.txt``).

Loop bench with cancellation off
--------------------------------

The loop bench sizes its transistor run from the model's settling time. With cancellation
off the model's frequency never stays within 100 ppm, so the bench stopped before the
transistor run. The transistor loop now runs its whole 3 µs limit where the model does not
settle, and the agreement is taken over that run.

Calibration settles short of the match
--------------------------------------

In the noise bench's cold start at tt the sign-LMS leaves the gain trim toggling between 0
and 1, while the model's DAC matches the pump near trim 5.6. The 4.4 % gain error left adds
about 0.6 ps to the modulator's residue (2.92 ps at trim 1 against 2.32 ps at trim 5,
``runs/modulator_noise.txt``). The cold start's record ended at 12 µs, in the middle of
calibration. Run until the trim freezes, the cold start leaves trims 5, 5 and 7 at tt, ss and
ff, within 0.6, 1.0 and 0.1 % of the model's match at code 32 (``runs/model_cold_starts.txt``).

Block benches sized for tt
--------------------------

The buffer and ring block benches sized their measuring windows from tt frequencies, so at
slow-cold the ring's slower bands gave too few edges and both benches stopped. The windows
are now twice as long (20 periods at tt), and both benches measure at slow-cold with their
tt figures unchanged (``runs/crossings.txt``).

Kept band judged at another band
--------------------------------

The band search kept the slowest band that reached the target at the middle tap, so the loop
locked anywhere from the tap to a whole band step below it, while the oscillator bench, the
model's fit and the loop and cycles benches took the band nearest the target. At tt the loop
locked on band 4 (vctrl 0.717 V in the noise bench's cold start) while every band figure came
from band 5, and at ss on band 2 against band 3. The search's threshold now sits about half a
band step below the target, and every bench keeps its band by the same rule
(``modellib.choose_band``). The logic bench's ``band_kept_below`` and ``band_kept_above`` cases
fail on the old search and pass on the new one.

Oscillator bench without the ring output's wire
-----------------------------------------------

Once every bench kept its band by the search's rule, the oscillator bench and the model's fit
kept different bands at ss and ff. The oscillator bench had no wire load on ringout, while
``spice/pll_core.spice``, the model's fit and the loop and cycles benches carry 5 fF there,
so the bench read every band 1.5 to 2 % fast (band 5 at 0.85 V and tt: 967.9 MHz settled,
against 949.8 MHz with the wire). The pump bench had the same omission. Both now load ringout
as the core does. At the kept band, band_high at tt falls from 1423 to 1390 MHz and
drift_follow at ss reads 1.27 % at band 2 (``runs/ring_oscillator_ss.txt``), where the
bench without the wire gave −1.46 %.

Counter enable in the model
---------------------------

In the model's cold starts at three words (tt N = 12.5, ss N = 11.0, ff N = 14.5) the band
search refused band 16 and ended on band 15, because its first 10-cycle step counted 61 where
band 16 gives 63.6. The model's fcount synchronised its enable on a free-running divided clock,
so every enable started the count about 8 ns late. In the transistor counter the clock gate
stops the synchroniser while en is low, so it keeps its state, and after the bias settle has
counted the ring once the search's enable counts at once. ``model/fcount_model.sv`` and the
logic bench's counter now gate the synchroniser's clock as the transistor counter does.

Band table scaled by an unsettled curve
---------------------------------------

The model scales its band table to the tuning curve of the band that the search keeps, and that
curve's first point came 30 ns after the operating point. At ff the ring's bias needs about
100 ns, so the table read band 8 0.3 % low, just under the search's threshold, and the model kept
band 7 where the transistor ring keeps band 8. The curve now starts 120 ns after the operating
point.

Step responses from different points of the modulator's sequence
-----------------------------------------------------------------

At N = 17.6 the loop bench's agreement read 26.3, 25.0 and 29.6 % (``make loop-words``),
while the other words gave 12 to 17 %. Both runs started their reference at the first
comparison 145 VCO periods after reset, but the model takes the word three divisions later
than the bench's logic, which is configured before its first step, so the model's first
comparison had e = −0.6 where the transistor run's had +0.6. At 17.6 the error words swing
by ±0.8 of a period, and each period's mean of vctrl follows the pump and DAC pulses of its
own e, so the two responses differed by 14 mV in their first period. The model now takes
the first of its divisions whose error word is the transistor run's
(``modellib.matching_edge``), which gave 19.7, 19.5 and 20.1 % at tt, ss and ff. The first
period still differed by 7.6 to 8.4 mV: the gate that lets the DAC reach cp opens half a
period before the first comparison, while that division's DAC window is already on, and the
model's DAC sinks its share of e = 0.6 at once where the transistor DAC, idle until then,
does not. The first comparison is now one whose division has |e| of at most 1/4: 17.4 % at tt
and ff (``runs/agreement_attempts.txt``).

Search threshold taken as a frequency
-------------------------------------

The benches kept a band when its frequency at the tap reached the search's threshold taken
as a frequency, wanted/128 counts. The logic compares whole counts: a count of ring/2 edges
over 10 reference cycles is the lower or the upper neighbour of f·10/(2·f_ref) as the window
falls against the ring. At ff and N = 19.3125 band 8 reads 943.0 MHz settled, 0.12 % above
that threshold (941.9 MHz), so the oscillator bench kept band 8, but the logic keeps it only
when the count reaches 95, 950 MHz in every start, which 943.0 MHz does in 30 % of them. The
model, the loop and the cycles benches, whose reads came 0.3 % lower, kept band 7.
``modellib.search_threshold`` now gives the frequency at which a band is kept in half of the
starts, and every bench reads the bands beside the decision settled
(``modellib.settled_search``). A decision that close is the count window's to make, and the
model's cold start at ff keeps band 8, so the oscillator bench now judges every band that the
search can keep (``modellib.search_outcomes``) and its drift row takes the worse.

Benches preset a band that the logic did not keep
-------------------------------------------------

At ff and N = 19.3125 the search can keep band 7 or band 8, as its count window falls against
the ring. The loop, cycles and pump benches preset band 7 by the settled-read rule, while the
model's cold start, the logic itself on the fitted ring, kept band 8 with pump code 0. The
benches judged a band that the loop they stand for had not chosen. Every bench that presets
a band now takes the band and pump code that the logic leaves in the model's cold start at
the corner (``modellib.started_choice``), the fit and start that the model and noise benches
share. The loop and cycles benches print the rule's band and code beside them
(``band_rule``, ``pump_code_rule``). The pump bench lists every cell, so that its netlist is
the model bench's and it shares the same fit.

Analog configuration starved on two cores
-----------------------------------------

``make test`` ran ``signoff/pump_dac.toml`` at nice 19 beside ``signoff/diptych.toml``, so that
its match samples took the cores that the loop configuration's long benches left idle. On two
cores its first sample got almost no CPU for 80 minutes, signoff's time-out, which counts wall
time, and pump_dac ended SIGNOFF FAIL. The two configurations now run one after the other,
each on every core that the machine gives, and the oscillator bench runs at most half as many
ngspice at a time as there are cores.

Step response from a gated start
--------------------------------

Once the loop bench judged band 8 at ff, its agreement read 21.6 % against the 20 % row
(17.1 % at band 7). Both runs began the reference at the first comparison's lock point with
the step already on it, and let the feedback edge, dnoff and the DAC window reach the charge
path only from half a period before. The model's DAC sank its share of that first window at
once, 12 mV on cp by the reference edge, while the transistor DAC, idle until then, sank
nothing, and the transistor loop then swung about twice as far as the model over the next
five cycles. Measuring the pump and the DAC again at band 8's lock point, and giving band 8
its own tuning curve in the fit, changed nothing (21.61 %). Both runs now keep the reference
at the lock point for 25 cycles and move it by the step from the 26th edge on, so that the
DAC's windows have run and each loop sits at its own static offset when the step comes
(``runs/agreement_attempts.txt``).

A binary bank of single plates out of order
-------------------------------------------

The first 64-band ring drew each bit of its bank as one MIM plate, band4's 16 units as one
square and band5's as two. At ss band 16 ran 1.6 MHz faster than band 15, and so did bands
32 and 48 against 31 and 47, so the band table did not fall with the code and the oscillator
bench's search stopped in attempts 1 and 2. A MIM capacitor's perimeter adds to its area term, so the small
plates of bits 0 to 3 together hold more than the one plate of bit 4. In attempt 3 every bit is
made of whole copies of one unit plate, as the drawing will place them, and the table falls
with the code at every condition (``runs/ring64/ring_attempts.txt``, attempts 1 and 2).

A band plan on a guessed device load
------------------------------------

The band plan took the quiet ring's device load on each ring node as 27 fF, and the ring built
to it topped out at 902 MHz at ss against the 1210 MHz aim, with 27 fF fixed on each node. Attempt 3
cut the fixed capacitor to 10 fF, at least half of the 16 fF of sketched wire, and raised the
stage current 1.4 times, which brought ss to 1280 MHz and above. The plan's model keeps its
fitted spreads but its load must be read from the ring's measured band table, not guessed.

Bench time-outs on a slower machine
-----------------------------------

On a machine about twice as slow as the one the benches were timed on, the clean-clone
``.ci/run`` of e0b48e8 stopped the model bench after 15 minutes and the noise bench and the
flow after 30, so the rows they judge had no value and the configuration failed with no limit
missed. The time-outs were set for the faster machine. ``signoff/diptych.toml`` now triples
them (patience = 3), and on eight cores or more ``make test`` runs the analog configuration
beside the loop configuration, which leaves about two cores idle (``runs/ci_time_attempts.txt``).
