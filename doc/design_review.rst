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
     - loop bench prints the mean reference edge against r3 (built); match bench on the drawn
       pump_dac with the real filter and the transistor sign detector, at every corner (built,
       ``runs/match_attempts.txt``); ``make match-words`` at N = 11.3 trims 9 of 10 samples
       within 3 % (``runs/match_tt_n11.3.txt``, pending), N = 22 not rerun on this bench
   * - 3
     - A trim that keeps stepping in lock adds 11 to 13 ps rms
     - blocks jitter
     - the trim is frozen after start-up until a re-run is asked
     - logic bench (built); noise bench, with the modulator's records at the gain trim that the
       model's cold start leaves (built, ``runs/noise_tt.txt``)
   * - 4
     - Code 64 wraps to 0; e without the dither drifts out of range
     - blocks jitter in use
     - saturate at 0 and 63 inside the requantizer's feedback; e from the quantizer error
     - modulator testbench: 2¹⁸ divisions asserting 0 ≤ code ≤ 63, cases with e near ±1 (built)
   * - 5
     - cp leaves the pump's window when UP runs alone before DN and the DAC
     - costs margin, can block lock at ss
     - centring halves the swing; lock window vctrl 0.60 to 1.10 V
     - loop bench prints the cp swing around vctrl (built); pump bench (built)
   * - 6
     - Counting through the divider is too coarse for the band and K_VCO decisions
     - blocks lock time
     - fcount, a ÷2 and 5-bit Gray counter of ring periods
     - fcount block bench (built); lock time in the model at every corner (built)
   * - 7
     - A PTAT reference moves the loop gain 33 % over temperature
     - blocks bandwidth at ss and ff
     - I_CP from V/R, so I_CP·R1 follows VDD alone
     - bias block bench prints I_CP·R1 at −40, 27 and 125 °C at tt (built); bandwidth in the
       model at every corner (built)
   * - 8
     - A reference-spur bench without the DAC measures no spur
     - hides a timing regression
     - the pump bench runs pump and DAC on the filter with the retimer's windows
     - pump bench, ref_spur at every corner (built)
   * - 9
     - CI over its time aim
     - costs CI time
     - model split into dynamics and noise, fixed 3 µs settling, faults on short benches
     - ``.ci/run`` prints the wall and CPU time of each stage and of the whole run (built)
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
     - lms has the second sign-LMS for the offset trim (logic bench, built); signdet has a
       6-bit offset trim, 1.18 mV a step and about 37 mV each way at tt (signdet block bench,
       ``runs/signdet_decision.txt``); the match bench sets that trim from the pair's mean
       decision on the drawn pump_dac, and no start of 30 mismatch samples lies beyond its
       reach (``runs/match_attempts.txt``, attempt 3)

Review of the first loop and of the plan's changes
--------------------------------------------------

The first closed loop and the plan's changes for the second review's cases were reviewed
again by working cases by hand against the first loop's measured figures. The table gives
each finding with the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A word step inside the trim window trips loss of lock: a 25 MHz step peaks near 1.9 T,
       beyond dacen's ±2 T once e and the static offset are added
     - blocks use by the power manager
     - trim window \|ΔN\| ≤ 0.15; larger moves inside the band are stepped by regs, 0.15 at a
       time and 2 µs apart; clk_out is valid only while lock is high
     - logic bench: a 7.5 MHz step keeps lock, a 25 MHz move is stepped in four steps
       2.02 µs apart and keeps lock (built)
   * - C2
     - The reference edge 0.157 T ahead of r3, mostly dacen leaving the retimer 200 ps late,
       biases calibration 2 % low at 965 MHz and 3.75 % at 0.55 GHz
     - costs margin on DAC match and jitter
     - retimer windows aligned within 30 ps; static offset below 0.05 T
     - retimer block bench, window_spread_ps 6.6, 9.9 and 14.9 ps at tt, ss and ff (built);
       pfd block bench, lock_offset_ps within 1.5 ps at every corner (built); loop bench,
       ref_from_r3_periods −0.070 at tt at gain trim 0 after the pump's follower change
       (−0.085 before), so the 0.05 T aim is still missed (pending, three attempts in
       ``runs/static_offset_attempts.txt``)
   * - C3
     - The match bench cannot converge on raw decisions at e = ±0.5
     - blocks DAC match
     - offset trim first, then gain, from −20 % and +20 % starts; the charge is judged
     - lms offset trim in the logic bench (built); match bench, offset from the pair's mean
       decision, then the gain from −20 % and +20 % starts, judged on integrated charge, with
       the reference edge where the loop holds it at each gain trim (``runs/match_attempts.txt``:
       30 of 30 samples within 2.73 % in attempt 3; ``.ci/run`` in ``runs/match_ci_b26ed33.txt``)
   * - C4
     - A loop bench run for the cold-start lock time costs about 93 CPU minutes a corner
     - costs CI time
     - the loop bench runs for the model's settling time from its presets and step plus
       1 µs, at most 3 µs; fcount is idle in lock
     - loop bench prints model_settling_us and run_us; ``.ci/run`` prints each stage's time
       (built)
   * - C5
     - One ÷2 count over 10 cycles is 10 MHz, so the band search leaves as little as 0.6 %
       of pull at 1.1 GHz
     - costs margin on drift after lock
     - the last search step counts over 40 cycles
     - logic bench, search_last_step_cycles (built); oscillator bench prints the pull left at
       each corner (built)
   * - F1
     - CI took 87 minutes because the fault reran the 30-minute cycles bench
     - costs CI time
     - every fault aims at a bench of at most 10 CPU minutes: dac_enable_on_dnoff at the pump
       bench, filter_r1_length at the model bench, lms_pairing at the logic bench
     - ``.ci/run`` stage times: 3535 s in all on a clean clone of commit 3a374a2, the spec
       group 2500 s and the faults group 981 s
   * - F2
     - ``make lock`` on a fresh clone stopped at a missing figure and then at matplotlib
     - blocks a new user
     - the virtual environment is a make prerequisite of every target; the loop bench
       prints agreement_pct
     - both README commands run on a fresh clone with an empty HOME
   * - F3
     - One co-simulation wrapper for every bench
     - maintenance
     - ``model/pll_cosim.sv`` around pll_ctrl
     - model, loop, cycles and behavioural benches all co-simulate pll_ctrl through it; the
       loop and cycles benches use its external timing, so that no ring-rate edge crosses the
       co-simulation (built)
   * - F4
     - The cycles bench started with a 3 ns DN pulse, so it showed a recovery, not a lock held
     - weakens the cycles row
     - the storage nodes of every retimer and PFD flip-flop are preset for q low, the
       reference train starts at the lock point of the first counted division, the ring fit
       carries the ring output's wire load, and each correction is judged against the lock
       point fitted from the run's own comparisons
     - cycles bench prints phase_first_ps, phase_worst_ps and lock_point_ps (built)
   * - F5
     - The loop bench's retimer fit looked for edges in a fixed 45 ns window, so it failed at
       N = 11.0625
     - blocks the low end of the range
     - the benches take the word as an argument and size every window in VCO periods
     - ``make loop-words`` at N = 11.0625 and 21.999, records in ``runs/``: lock_ppm 54.9
       and 42.7, agreement 13.9 and 14.2 % at tt (built)
   * - F6
     - One script held two benches and all their fitting
     - maintenance
     - ``scripts/benchlib.py`` shared by ``loop_bench.py`` and ``cycles_bench.py``
     - python tests

Review of the corner work
-------------------------

The logic, the model and the three corners were reviewed against a clean-clone CI run, the
oscillator bench at the slow-cold crossing and the design's own records, by working cases by
hand. Rows marked pending stand in ``signoff/pending`` with their reasons.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The ring's noise alone misses the jitter row: −83 dBc/Hz at 1 MHz at tt, about 17 ps
       through the 2 MHz loop
     - blocks jitter
     - bias low-pass at the stage gates, tuning share on its own diode, stronger sinks
     - pending: the quiet-ring attempt estimates −95.1, −96.5 and −94.2 dBc/Hz at tt, ss and
       ff but misses the band and drift rows, so it is not in the design
       (``runs/ring_quiet/``); the project row comes with that ring
   * - D2
     - Pump and DAC charged cp through hold, so the K_VCO count read a fifth short and the rows
       judged the fit, not the loop that runs
     - blocks phase margin
     - hold gates the PFD's flip-flops and dacen and holds the divider; the bandwidth and
       phase-margin rows take the band and pump code of the model's cold start
     - model bench at every corner in CI, with ``bandwidth_fit_mhz`` and
       ``phase_margin_fit_deg`` beside the rows; at ss the cold start now picks code 2, the
       fit's code (``runs/model_bench_corners.txt``)
   * - D3
     - A PFD held reset latched DN on through the dnoff flip-flop
     - blocks phase margin with D2
     - hold clears the UP, DN and dnoff flip-flops
     - pfd block bench, hold case: ``hold_charge_fc`` near zero and the first comparison after
       hold within 0.34 ps of the second at tt (``runs/hold_gating.txt``)
   * - D4
     - Bias settle waited on fcount while fcount was off, and a silent ring hung the start
     - blocks every cold start
     - fcount enabled in bias settle; a 3 µs time-out sets status bit 18
     - logic bench cases for a normal start and a silent ring
   * - D5
     - The cold start was counted from a running ring
     - costs lock-time margin
     - the model's oscillator stays silent for ``ring_start_us``, measured at the corner by a
       transistor start of bias and ring; lock time counts from reset release; one K_VCO count
     - model bench at every corner and ``make cold-starts`` (``runs/model_cold_starts.txt``);
       pending: the hold-driven bias bypass comes with the quiet ring
   * - D6
     - Little margin for the count's error
     - costs phase-margin and bandwidth margin
     - presets at 0.60 and 1.10 V, 48-cycle counts, filter with C2 72.6 pF and R1 8.72 kΩ
     - model bench prints the margin at 0.83 and 1.19 times the aimed gain; pending: the peak
       sits at 0.42 to 0.57 times, because a centred peak raises the 50 MHz ripple past the
       spur row (``runs/model_filter_attempts.txt``)
   * - D7
     - A larger tuning share doubles K_VCO
     - blocks bandwidth and phase margin
     - tuning share set by the 100 to 250 MHz/V aim
     - pending with the quiet ring (127 to 191 MHz/V in its attempt)
   * - D8
     - Bands and drift fail at the slow-cold and fast-hot crossings
     - blocks band overlap at a crossing
     - the ring is designed for both crossings
     - pending: ``make crossings`` runs both, recorded for the attempt in
       ``runs/ring_quiet/oscillator_crossings.txt``
   * - D9
     - No pump code left below the loop gain at ff
     - costs bandwidth margin
     - K_VCO aimed so that the code sits inside its range
     - model bench prints the chosen code; pending: ff still picks code 0 at 329 MHz/V
   * - D10
     - The loop closed on an arbitrary phase and the first pulses pulled vctrl to 0.42 V at tt
       and 0.22 V at ss
     - costs lock-time margin
     - the divider is held while hold is high and starts on the edge where hold falls
     - divider block bench, first edge after hold; model bench prints
       ``vctrl_min_after_close_v``, 0.597, 0.755 and 0.860 V at tt, ss and ff
   * - D11
     - Runs of same-way gain-trim steps pushed the frequency past 100 ppm after the lock flag
     - blocks lock time away from the nominal word
     - at most one step in 32 comparisons, on a vote margin of three (E9)
     - logic bench checks every 16-cycle window from 2 µs after the lock flag (78.5 ppm at
       worst, N = 11.3); pending ``cold_start_after_lock``

Review of the band and noise work
---------------------------------

The band search, the benches that judge the bands, the model and the noise bench were reviewed
against the design's records by working cases by hand. Rows marked pending stand in
``signoff/pending`` with their reasons.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The ring misses the jitter budget, and the quiet ring misses its bands
     - blocks jitter
     - the ring replaced once, on a band plan made first
     - pending: ``ring_phase_noise`` and the jitter row; ``runs/jitter_attempts.txt`` shows
       the jitter row met with the quiet ring (10.97 ps at tt)
   * - E2
     - The benches judged a band that the loop does not use
     - blocks drift after lock
     - the search's threshold sits about half a band step below the target; every bench keeps
       its band by the same rule at the middle tap of its supply
     - logic bench cases ``band_kept_below`` and ``band_kept_above``, which fail on the old
       search; oscillator bench prints the kept band and judges drift_follow there
       (``runs/ring_oscillator_tt.txt``, ``_ss``, ``_ff``); loop, cycles and pump benches
       preset it; every bench decides on the logic's whole counts with the bands beside the
       decision read settled (``modellib.search_threshold``, ``modellib.settled_search``,
       tests ``test_search_threshold_half_band_below_target`` and
       ``test_settled_search_decides_on_settled_reads_beside_the_decision``); where a count may
       fall either side of its threshold the oscillator bench judges every band the search can
       keep (``modellib.search_outcomes``) and drift_follow takes the worse; the loop, cycles
       and pump benches preset the band and pump code that the logic leaves in the model's
       cold start at the corner (``modellib.started_choice``, tests
       ``test_started_choice_takes_the_cold_starts_band_and_code`` and
       ``test_started_choice_without_a_band_or_code_fails``), so the model bench's lock band is
       theirs at every corner (band 8 at ff)
   * - E3
     - The pump code cannot trim K_VCO/f over the bands
     - costs bandwidth margin
     - K_VCO/f within the codes' range at every band a word keeps; the model fits each band's gain
     - oscillator bench prints ``kvco_over_f_least`` and ``kvco_over_f_largest``; pending
       ``ring_kvco_ff`` (0.349 at tt and 0.342 at ff against 0.276); the model picks the
       logic's band and pump code from each band's own chord (``runs/model_bench_corners.txt``)
   * - E4
     - The count measures a chord, the loop runs at a slope
     - blocks phase_margin
     - the model fits each band's curvature; lock point centred
     - model bench rows on the cold start's loop; oscillator bench prints
       ``slope_ratio_largest`` (1.21, 1.20 and 1.27 at tt, ss and ff; the ring's band plan
       holds it within 1.2, pending with the ring)
   * - E5
     - New band laws break the benches' assumptions
     - blocks the ring's replacement
     - benches sized from the chosen band law
     - pending with the ring
   * - E6
     - The ring's estimate in CI costs time
     - CI time
     - the estimate made once, in the noise bench
     - ``.ci/run`` prints every stage's wall and CPU time and its total; the cuts tried and where the
       time goes are in ``runs/ci_time_attempts.txt``; the two configurations run side by side on
       eight cores or more and one after the other on fewer, so that on two cores no bench waits on
       the other's CPU (F7); time-outs tripled for a slower machine; CI's CPU time stays pending
       (``ci_cpu_time``)
   * - E7, E8
     - Divider and DAC fail at the slow-cold crossing
     - blocks lock at a legal condition
     - divider and DAC mended for ss, 1.71 V, −40 °C
     - pending: ``divider_slow_cold``, ``dac_block_crossings``
   * - E9
     - Calibration wanders after the lock flag at the low end of the range
     - blocks lock time
     - a step on a vote margin of three, one per 32 comparisons, ramped onto the DAC
     - rows ``lock_time_n11p1``, ``lock_time_n11p7`` judged until the freeze; ``make cold-starts``
   * - E10
     - Model and transistors part away from the nominal word
     - blocks agreement
     - the model fits each band's gain and curvature; its step response starts at the same
       division of the modulator's sequence as the transistor run's, one with |e| of at most 1/4,
       and the step comes after 25 reference cycles in lock; agreement shown at more words
     - ``make loop-words`` (``runs/loop_words.txt``), ``make cold-starts``
       (``runs/model_cold_starts.txt``); attempts at N = 17.6 in ``runs/agreement_attempts.txt``
   * - E11
     - div one period wide: at ss, −40 °C the PFD's reset ends 115 ps before div falls at 1.1 GHz
     - risks lock at the slow-cold crossing
     - div from r5 to r7 through its own flip-flop
     - pfd_windows bench, rows ``pfd_reset_clear`` and ``pfd_false_sets``
   * - E12
     - The ring rests in its fastest bands with ff transistors, cold, high passives
     - blocks a start at a legal condition
     - none kept: switches that start it miss band_high at ss
     - rows ``ring_start_bands``, ``ring_start_ramp``; ``make ring-start-crossings``; pending
