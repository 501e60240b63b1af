Design review
=============

The plan was reviewed twice before the circuits were designed, by reading the plan and the
specification and working cases by hand. The first review's findings were fixed in the plan
itself. The second review's cases were taken into the design as it was built. Each row names
the test or run that covers it, or says that it is still to come and stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - DAC code of the wrong sign: at N = 19.3125 a division by 20 leaves the divider edge
       0.69 T late, and a code falling with e doubles the error instead of cancelling it
     - blocks jitter, cycles, cancellation
     - e = Σ(y − frac), the divider's lateness, formed as q[n] − q[n−1]; code = 32 + 32e
     - modulator testbench (expected codes from a behavioural divider's edge times, built);
       cycles bench, wrong-signed corrections (built)
   * - 2
     - Sign detector biased by the R1 bleed when the reference edge is centred on r2 and the
       DAC window on r3
     - blocks DAC match
     - dnoff shortened to r4–r5; the reference edge sits at r3 − eT, centred on dacen
     - loop bench prints the mean reference edge against r3 (built); match bench (to come)
   * - 3
     - A trim that keeps stepping in lock adds 11 to 13 ps rms
     - blocks jitter
     - the trim is frozen after start-up until a re-run is asked
     - logic bench and noise bench (to come)
   * - 4
     - Code 64 wraps to 0; e without the dither drifts out of range
     - blocks jitter in use
     - saturate at 0 and 63 inside the requantizer's feedback; e from the quantizer error
     - modulator testbench: 2¹⁸ divisions asserting 0 ≤ code ≤ 63, cases with e near ±1 (built)
   * - 5
     - cp leaves the pump's window when UP runs alone before DN and the DAC
     - costs margin, can block lock at ss
     - centring halves the swing; lock window vctrl 0.60 to 1.10 V
     - loop bench prints the cp swing around vctrl (built); pump bench (to come)
   * - 6
     - Counting through the divider is too coarse for the band and K_VCO decisions
     - blocks lock time
     - fcount, a ÷2 and 5-bit Gray counter of ring periods
     - fcount block bench (built); lock time in the model (to come)
   * - 7
     - A PTAT reference moves the loop gain 33 % over temperature
     - blocks bandwidth at ss and ff
     - I_CP from V/R, so I_CP·R1 follows VDD alone
     - bias block bench prints I_CP·R1 at −40, 27 and 125 °C at tt (built); bandwidth in the
       model at every corner (to come)
   * - 8
     - A reference-spur bench without the DAC measures no spur
     - hides a timing regression
     - the pump bench runs pump and DAC on the filter with the retimer's windows
     - pump bench (to come)
   * - 9
     - CI over its time aim
     - costs CI time
     - model split into dynamics and noise, fixed 3 µs settling, faults on short benches
     - ``.ci/run`` prints the wall time of each stage (built)
   * - 10
     - A frequency word written in two parts asks for ±5 % for one division
     - blocks use by the power manager
     - one 21-bit word taken at a division boundary
     - modulator testbench, a word change across an integer boundary while running (built);
       logic bench and model run (to come)
   * - 11
     - The modulator clock was not a retimer port
     - small
     - dck (r7) from the retimer clocks dsm and lms
     - cycles bench, where the transistor retimer clocks the modulator (built)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - N near 15.5 asks for 14 to 17: the fourth 2/3 cell, bypassed for divisions under 16 but
       still clocked, starts a 16 from an arbitrary state and ends it early
     - blocks lock from 0.70 to 0.85 GHz
     - the fourth cell is held in its start-of-count state while bypassed and released at a
       division boundary
     - divider block bench, a 15, 16, 14, 17 sequence on transistors (built)
   * - R2
     - A new frequency word far from the old one, or a loss of lock, leaves the band and pump
       code where they were, so the ring cannot reach the new frequency
     - blocks use by the power manager
     - the sequencer returns to hold, band search and the K_VCO count after a loss of lock or a
       word change beyond a small trim
     - logic bench: N = 11 then 22 runs the band search again; the ring forced off until lock
       is lost relocks (built)
   * - R3
     - A band chosen at one supply and temperature runs out of vctrl range as they drift
     - can lose lock inside the specified range
     - a slow second tuning input that recentres vctrl while locked
     - oscillator bench drift figures at each corner and the model's drift case (built); the
       drift exceeds the pull, so the second tuning input stays in ``signoff/pending``
   * - R4
     - Lock declared from fcount alone with the ring stuck 3 MHz off (3100 ppm)
     - calibration starts on a slipping loop
     - lock detect also samples dacen on every reference edge; a low sample marks a bad window
     - logic bench: the ring stuck 3 MHz below 965.625 MHz with vctrl at its limit is never
       reported locked (built)
   * - R5
     - Calibration at an integer N sees too small an e to resolve the gain, and freezes a
       meaningless trim
     - cancellation error up to 20 % after a later fractional trim
     - update only for |e| ≥ 0.25 and keep calibration pending until enough updates have
       occurred
     - logic bench: cold start at N = 20.0, then 20.1 written, trim within one step (built)
   * - R6
     - The charge pair of one comparison leaves a fixed offset of a few mV between the two
       samples of the sign detector, larger than a 3 % gain error gives
     - blocks DAC match
     - an offset trim in signdet, balanced at +e and −e before the gain is trimmed
     - lms has the second sign-LMS for the offset trim (logic bench, built); the sign detector's
       trim input and the match bench are not built yet (``signoff/pending``)
