..
   -------------------------------------------------------------------------
   design_review.rst : plan review findings and their coverage
   -------------------------------------------------------------------------

Design review
=============

1. Findings
-----------

The plan was reviewed by hand calculation against the specification before
any circuit was drawn. A second reading added R2 and R3, and a review of
the chirp's harmonics with a crystal integration added H1 to H6, which
takes in the earlier case of the third harmonic at the slow corner. A
review of the clock-ready qualifier and the start-up model, with a Pierce
impedance calculation and the crystal integration, added Q1 to Q6. A review
of the dual-mode start, with a linear solve of the Pierce network, the
core's abs(R_N(A)) and the growth integral, added D1 to D7.
Each finding below gives the failing case, its severity, the fix taken into
the design, and the run that covers it. The last column states whether that
run exists in the project yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 15 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Exists
   * - DR1
     - With a 40 to 15 MHz sweep the slow ring puts code 0 near 21 to 26 MHz
       and the fast ring with low MIM puts code 63 near 22 to 25 MHz, so the
       crystal can sit outside the chirp and start-up falls back to noise.
     - serious
     - The bank is sized so that code 0 stays at 30 MHz or more at ss,
       1.62 V, -40 C and code 63 at 18 MHz or less at ff, 1.98 V, 85 C with
       cap low.
     - ``chirp`` at every corner and at -40, 27 and 85 C (rows chirp_high,
       chirp_low)
     - yes
   * - DR2
     - The drivers' on-resistance adds to R_m for the rest of the chirp, so
       a long or coarse chirp loses the square-root law of injected current
       (exponent near 0.3 to 0.38).
     - serious
     - N is limited to 1 to 16, the sweep rises in frequency, each driver is
       at most 150 ohm at ss and 1.62 V, and the exponent is fitted over
       N = 2, 4, 8.
     - ``driver`` (row drive_ron); ``model`` at every corner, its
       tci_exponent (row model_sqrt)
     - yes
   * - DR3
     - A fixed-length whole-circuit run reads the motional current in
       mid-chirp at ss, where the chirp lasts 35 to 50 us.
     - serious
     - The bench finds the release at the fall of DRV_EN, reads im_chirp
       there, reads the growth 15 us later and stops 15.2 us after the
       release. It fails when no release is seen.
     - ``xo`` at every corner (rows im_chirp, function_tt, function), with
       its CPU time printed
     - yes
   * - DR4
     - A supply ramp with EN tied high leaves the sequencer in a random
       state, and most states inject nothing.
     - moderate
     - BIAS_OK from a current detector holds the sequencer and the divider
       in reset until the reference is established, so every ramp or
       brown-out restarts the chirp at code 63.
     - ``powerup`` with N = 1: 1 us and 100 us ramps and a 1 us dip to
       0.5 V (rows powerup_code, powerup_done)
     - yes
   * - DR5
     - A clock-ready qualifier clocked by CHIRP stops with the chirp, and
       CLK carries the chirp and runt edges before the crystal has grown.
     - moderate
     - The qualifier runs on the slicer clock in its own domain and holds
       CLK and READY low until a count of clean cycles after done.
     - ``seq``, whose slicer clock starts late with runt pulses and is
       asynchronous to the sequencer's (row seq_bench); ``clock`` measures
       the gated CLK after READY (rows duty, power)
     - yes
   * - DR6
     - R_N is nearly proportional to g_m up to about 4 mS, and a larger
       core current breaks the power row at ff with low resistors.
     - moderate
     - The core runs at about 200 uA at typical and the whole IP at most
       330 uA at ff with low resistors.
     - ``rn`` at every corner and temperature, ``clock`` power at every
       process corner
     - yes
   * - H1
     - The ring sweeps 5.3 to 34.6 MHz at ss, 1.62 V, -40 C. The square
       wave's third harmonic crosses 24 MHz when the fundamental passes
       8 MHz and injects as much as the fundamental, with a phase that
       0.05% of ring delay reverses, so the current at release ranged from
       2.4 to 21.4 uA over seven delay steps, and the xo bench gave 20.6,
       16.4 and 6.9 uA at -40, -38 and -36 C. A floor of 9 MHz on code 63
       would avoid the crossing but needs a ring spread of 2.53 times or
       less, against 3.5 to 3.9 times.
     - serious
     - The drivers make a three-level drive from two phases of the divided
       ring a sixth of a period apart, which has no third harmonic.
     - ``chirp`` (row chirp_lag), the crystal integration table in
       ``chirp_integration.rst``, and ``xo`` at ss at -40, -38 and -36 C
       outside CI, which gave 9.08, 9.16 and 9.36 uA
     - yes
   * - H2
     - A rising-edge divider on S3 gives a second phase 2 stage delays
       early or 8 late, not a sixth of a period.
     - serious
     - The second phase is retimed from CHIRP by a flop of the same type
       clocked on the rise of S4, four stage delays after the rise of S5.
       The fifth stage carries twice the capacitance of the others, so the
       divided period is 24 stage delays and the lag is a sixth. The lag
       holds two rising and two falling edges, so it does not move with
       the PMOS to NMOS ratio. Each flop is clocked through a large
       sensing inverter and a kit inverter, because the ring edges are far
       slower than a flop's clock slew.
     - ``chirp`` prints the lag at codes 0 and 63 (row chirp_lag) and
       ``lag`` under mismatch (row lag_mismatch)
     - yes
   * - H3
     - Two dividers reset together start half a period apart, and a lost
       edge flips the phase for the rest of the chirp.
     - serious
     - The retiming flop copies CHIRP at every cycle, so it cannot start or
       stay in the wrong state.
     - ``chirp`` checks that every measured edge of CHIRP_LATE follows its
       own edge of CHIRP within half a period
     - yes
   * - H4
     - With XIN following CHIRP and XOUT the complement of CHIRP_LATE, the
       core NMOS fights the XOUT pull-up for three stage delays a period.
     - serious
     - XIN is driven by CHIRP AND CHIRP_LATE and XOUT by
       NOR(CHIRP, CHIRP_LATE), so the zero state holds both pins low.
     - ``driver`` (row drive_ron) and ``xo`` at every corner
     - yes
   * - H5
     - The fifth harmonic crosses 24 MHz if code 63 runs below 4.8 MHz.
     - serious
     - Code 63 stays at 5.0 MHz or more at every corner.
     - ``chirp`` at every corner and temperature (row chirp_fifth)
     - yes
   * - H6
     - At a lag of 3/20 the residual third harmonic injects 17.5% of the
       fundamental, and the placement of the sweep moves the exponent.
     - serious
     - The lag is made a sixth of the period, and the current and exponent
       are checked with the crystal integration over ring-delay steps.
     - ``chirp_integration.rst``; ``model`` at every corner (row
       model_sqrt)
     - yes
   * - R2
     - EN low stops the slicer, the qualifier's only clock, so READY keeps
       its state through sleep and is high at the next wake.
     - moderate
     - The qualifier is reset asynchronously while EN and BIAS_OK are not
       both high, and only the release is synchronised to the slicer clock.
     - ``seq``, which stops the slicer clock with EN and checks READY low
       (row seq_bench); the Icarus reset test (row seq_reset); ``ready``
       with EN low before enable (row ready_off)
     - yes
   * - R3
     - A fixed count of slicer cycles cannot tell that the amplitude is
       large enough for the duty-cycle row, and no row checks READY.
     - moderate
     - The count starts from an amplitude detector on XOUT, set where the
       duty cycle meets its limits, and start-up ends at the later of READY
       and 90% amplitude.
     - ``model`` start-up at every corner, taken at the later of READY and
       90% amplitude (row startup); ``ready`` at every corner (rows
       ready_quiet, ready_cycles); ``ampdet`` (row ampdet_threshold)
     - yes
   * - Q1
     - The chirp swings XOUT rail to rail, about a hundred times the 3 to
       9 mV at release. An envelope detector with a hold of about 20
       periods still reports that charge for about 27 cycles after done,
       while the slicer already toggles on runt edges, so a count of 24 or
       fewer raises READY at 7 to 21 uA after every start.
     - serious
     - The detector's storage node is discharged while DRV_EN is high, any
       unqualified cycle clears the count, and the count is 48 cycles.
     - ``seq`` case in which the qualification stays high for 40 cycles
       after done and then falls, where READY must stay low (row
       seq_bench); ``ready`` at about 20 uA (row ready_quiet)
     - yes
   * - Q2
     - The clock bench measures duty and power over a window a few us
       after done. A count above about 90 cycles leaves no gated edge in
       that window, and lengthening the bench for a long count would cost
       about 210 CPU-minutes over its runs.
     - serious
     - The count is 48 cycles, and the clock bench measures whole cycles
       of the gated CLK from READY, and counts every period outside half
       to one and a half crystal periods.
     - ``clock`` at every corner and its mismatch samples (rows duty,
       duty_mismatch, power, clock_cycles, clock_cycles_mismatch)
     - yes
   * - Q3
     - ``xo`` ends about 41 us after release near 2% of the final
       amplitude, so no planned run shows READY rising, and a detector
       threshold that follows a MOS threshold can exceed 90% of the slow
       corner's final amplitude, where READY never rises while the model
       still reports a start-up.
     - serious
     - ``xo`` prints the count of READY rises, which must be 0. A short
       pre-charged bench at each corner shows READY low for the count plus
       20 cycles at about 20 uA and high within the count plus 4 cycles at
       90% of the final amplitude. The detector's bench prints its
       threshold as a motional current, which the model takes.
     - ``ready`` at every corner (rows ready_quiet, ready_cycles,
       ready_off),
       ``ampdet`` (row ampdet_threshold), ``xo`` (row ready_xo), ``model``
     - yes
   * - Q4
     - The model's block runs would cost 20 to 27 CPU-minutes a corner if
       they repeated the default chirp at ss against a budget of 10.
     - serious
     - The model compares the motional current with a transistor run at
       N = 2, stopped at the fall of DRV_EN, and reads every code's period
       from that run.
     - ``model`` at every corner, with its CPU time printed
     - yes
   * - Q5
     - A 30% error in the injected current moves start-up by only about
       4%, while an error in abs(R_N) - R_m moves it in proportion, and no
       row compares the growth rate with transistors.
     - moderate
     - The smallest-amplitude run of abs(R_N) must agree with the ``rn``
       AC figure within 10%, checked inside the model bench, which fails
       otherwise.
     - ``model`` at every corner
     - yes
   * - Q6
     - R_F ten times low and bank bits 5 and 4 swapped move no model figure
       past its limit, so neither can serve as the planted model fault.
     - moderate
     - The planted fault swapped bank bits 0 and 5. It could not be judged
       while model_sqrt failed at ss_1v62_m40, and an exponent moves with
       the ring delay, so it was replaced by a bias resistor drawn at twice
       its length, which slows the growth at every phase (Design failures,
       note 43).
     - fault bias_resistor_double (row startup_tt, the start-up row at tt
       alone, so that the fault reruns the model once)
     - yes
   * - D1
     - A second threshold on the XOUT swing does not measure the motional
       current while the boost drives C2, so BOOST could fall far below 90%
       amplitude or never fall.
     - serious
     - BOOST falls a count of slicer cycles (HANDOVER, 7200) after the
       first qualified cycle, sized with the model at ff_1v98_85, the
       slowest corner of the boost mode after qualification (261 us to 90%
       amplitude, model, CI run of commit 51e3c18). The model estimates the
       detector threshold with BOOST high from the XOUT swing of its two
       staircases. No threshold on XIN is built, so at the faster corners
       the hand-over comes well past the final amplitude (pending item
       handover_overshoot).
     - ``model`` prints im_handover_pct at every corner (row
       handover_current); ``seq`` case with QUAL high from release
     - yes
   * - D2
     - Boost current mirrored from VBP would move VBP by 0.1 to 0.45 V at
       each edge of BOOST, drop BIAS_OK and restart the chirp.
     - serious
     - The boost takes its own node VBB, fed by a copy of M4, with its own
       diode and decoupling. VBP must stay within 10 mV at both edges. The
       boost sequences its stages over 1.5 to 3.2 us at each edge, so that
       XOUT does not step and kick VBP through the core PMOS (Design
       failures, notes 56 and 58).
     - ``handover`` rows handover_vbp (within 4 us of either edge) and
       handover_bias_ok at every corner; ``bias`` at every corner with the
       boost attached and BOOST low, as while the bias starts
     - yes
   * - D3
     - With BOOST_EN high, READY comes after the hand-over, far after the
       end of the ``clock`` and ``ready`` runs.
     - serious
     - ``clock`` and ``ready`` tie BOOST_EN low, where the hand-over counts
       as done at release.
     - ``clock`` and ``ready`` at every corner, rows unchanged
     - yes
   * - D4
     - The boost in the whole-circuit benches and a whole-circuit hand-over
       would cost 65 to 85 CPU-minutes more.
     - serious
     - ``handover``, ``boost``, ``boost_ring`` and ``boost_off`` are
       block decks. The hand-over deck's qualifier is built with a count
       of 192, so both edges and the boost's sequencing after each fall
       within 13 us. ``powerup`` ties BOOST_EN low.
     - the cost table of the first whole run with the boost
     - yes
   * - D5
     - READY rises at least 50 cycles after a hand-over past 90% amplitude,
       so the model's READY from the first threshold would be early.
     - moderate
     - The model takes READY as the hand-over plus the boost's own fall
       and the qualifier's count.
     - ``model`` prints handover_ms, ready_ms and the start-up for both
       starts
     - yes
   * - D6
     - 300 ohm at 90% amplitude at ss needs about 1 mA of fundamental from
       the boost, more than a current-fed stage gives at 0.8 mA.
     - moderate
     - Target 150 ohm or more at 90% amplitude at the worst corner. Stage 3
       is an AC-coupled push-pull pair, whose large-signal current exceeds
       its quiescent current.
     - ``model`` row boost_rn_large; ``boost`` row boost_current; ``model``
       prints energy_uj
     - yes
   * - D7
     - A small-signal comparison of the model with transistors says nothing
       about the growth above 300 uA, where most of the boost mode's time is
       spent.
     - moderate
     - Block runs pre-charged near 50% and 80% of the final amplitude with
       BOOST high, whose growth over 10 us must agree with the staircase
       within 15%.
     - ``model`` row growth_agreement at every corner
     - yes
   * - D8
     - READY rose before the boost had stopped, 2.2 to 2.8 us after BOOST
       fell, so CLK duty reached 76.3% at ss_1v62_m40.
     - serious
     - The count waits for BOOST_ON low (Design failures, note 60).
     - ``handover_clock`` rows, every corner and temperature
     - yes

2. Findings whose covering run still fails
------------------------------------------

H6 has its run, but the row model_sqrt reads 0.617 at ss_1v62_m40 against
its window of 0.4 to 0.6 in the CI run of commit ca51141 (23 December
2026). The exponent moves with where 24 MHz falls in the chirp, which an
untrimmed ring puts five codes before its end at ss; the candidates
evaluated against it are in the note Chirp integration, sections 5 and 6.
The row is on the pending list.
