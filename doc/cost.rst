..
   -------------------------------------------------------------------------
   cost.rst : simulation cost of the sign-off run
   -------------------------------------------------------------------------

Simulation cost
===============

1. Whole run
------------

CI runs ``.ci/run`` on a clean clone, which builds the sequencer and the
layout, runs the tests and then ``signoff run`` on both configurations.
``signoff`` runs eight simulations at a time on an 8-core machine, and the
planted faults last, two at a time. The figures below come from the whole
run of 23 December 2026 on a clean clone of commit ca51141. It took 39
minutes of wall time, and ``.ci/run`` printed 215.0 CPU-minutes at its end,
against a budget of 160 CPU-minutes for the whole run with the model and
the flow and of 30 minutes of wall time. The run of commit 8f2ab99 later
that day, with the same benches, time points and iterations, took 233.7
CPU-minutes and 44 minutes. The run of commit bb666ff on the
same machine and day, with the clock bench on the default solver, took 238.3
CPU-minutes and 45 minutes; the run of commit ead5e07 the day before took
215.3 and 38, and that of commit 8855485, before the KLU solver, 264.1 and
42. The landing run of that commit on an earlier machine had taken 235.1,
so a machine's speed alone moves these figures by about a tenth.

The table below was printed by ``tools/cost_table.py`` from the run folders
of the benches that print ngspice's statistics (``rusage all``), the model's
block runs and the planted faults' reruns included. Analysis time is
ngspice's wall-clock time, which equals CPU time when no more runs than
cores are under way, as here. Accepted and rejected time points and Newton
iterations are means a run.

::

    =======================  ====  ==============  ===========  ========  ========  ============
    Bench                    Runs  Mean a run (s)  Total (min)  Accepted  Rejected    Iterations
    =======================  ====  ==============  ===========  ========  ========  ============
    xo                          3          1198.6         59.9    417652     54016       1753783
    clock                      26           116.4         50.4     37851      4532        167535
    powerup                     9           240.6         36.1     73394     15176        357159
    fault bank_bits_swapped     3           395.4         19.8    267530     15866        959016
    model                       3           376.3         18.8    267517     15712        956954
    ready                       6           104.9         10.5     26151      5217        142721
    chirp                       9            45.8          6.9     10006      2346         53761
    lag                        20            10.3          3.4      8098       830         32431
    ampdet                      3            59.7          3.0     70857       900        219734
    all                        82                        208.8
    =======================  ====  ==============  ===========  ========  ========  ============
    Benches that print no analysis time: bias, driver, fault bias_resistor_slip, pull, rn

The xo runs took 1109 s at tt, 1341 s at ss and 1146 s at ff, so the xo
bench at ss misses its budget of 15 CPU-minutes by about 7 minutes. The
model bench printed 361, 430 and 346 CPU-seconds of block runs at tt, ss
and ff, within its budget of 10 CPU-minutes a corner. The benches that
print no statistics are short: 3 to 10 s a run for rn, pull and driver and
about 5 s for bias, about 5 CPU-minutes in all with the drawn core's own
configuration. The clock bench runs twice at tt, once for duty and once
for the power row at 1.8 V and 27 C, and 20 times more for its mismatch
row; those runs are set by the locked rows.

2. Levers
---------

Each change below was tried on 22 December 2026 on the schematic core. The
step ceilings of the first rows were checked against a run at half of them
or less at tt and 27 C; after the 1 ns trial, a change is also checked at
ff_1v98_85 before it is kept. Rows marked "not kept" were undone.

=======  ======================================  ==================================  =============================
Bench    Change                                  Convergence check                   Effect
=======  ======================================  ==================================  =============================
clock    ceiling 0.2 to 0.5 ns, step error       duty 51.78 % at 0.2 ns against      1.8 times cheaper (177 s a
         tolerance 3 (xtrtol); the run was       51.77 % at 0.5 ns; xtrtol 3 moved   run at tt before, 100 s
         lengthened to 5.5 us after done         it to 51.63 %, power within 0.03%   after)
         (note 26)
powerup  stop 5 us after done or the last        first code and count of done are    1.6 times cheaper (1076 s
         supply event, dip at 15 us, step        digital and did not move            for three runs at tt before,
         error tolerance 3 (xtrtol)                                                  678 s after)
chirp    fast ring stopped after 0.3 us, four    lag 0.16631 at 0.1 ns against       2.2 times cheaper (116 s at
         periods from the second edge, step      0.16629 at 0.2 ns; f_low 11.183     ff, 27 C before, 52 s after)
         error tolerance 1                       against 11.184 MHz
xo       none kept                               im_chirp 15.368 uA at 0.1 ns        xtrtol 3 saved 12% but moved
                                                 against 15.289 uA at 0.2 ns         growth by 0.85%, so it was
                                                 (0.5%), growth 1.2272 against       not kept
                                                 1.2270
xo       KLU sparse solver, also in ready,       xo at tt: im_chirp 15.360 against   xo at tt 1430 s before, 1227 s
         powerup, ampdet and the model's two     15.341 uA, growth 1.2032 both;      after; powerup case 2 at tt
         transient runs                          model at tt: startup 2.1136         440 s, 380 s; model block runs
                                                 against 2.1123 ms, tci_exponent     at tt 487, 383 CPU-s; the
                                                 0.4930 against 0.4944; ready at     whole run 264.1 CPU-minutes
                                                 ff: 51 both; ampdet threshold       before, 215.3 after
                                                 163.746 uA both; powerup codes
                                                 unchanged
clock    KLU (not kept)                          duty at ff_1v98_85 46.98 % against  a pulse of the gated CLK was
                                                 51.49 % (note 32 of Design          lost; 131 s at tt against
                                                 failures)                           139 s
clock,   ceiling 0.5 to 1 ns (not kept)          duty at tt 51.70 against 51.62 %,   about 1.3 times cheaper, but
ready                                            but at ff 51.49 against 46.79 %,    not converged at ff
                                                 and ready_cycles at ff 51 against
                                                 54 (note 31 of Design failures)
all      bypass of unchanged devices             ready_cycles at ff 51 against 54,   ready at tt 87 s against
         (not kept)                              and the model's R_N staircase did   66 s
                                                 not settle at tt
model    chirp run ceiling 0.2 to 0.4 ns         tci_exponent at tt 0.4944 against   383 against 378 CPU-s, so
         (not kept)                              0.4745, 4%                          its cost is in the edges,
                                                                                     not the ceiling
xo       step error tolerance 3 (xtrtol), with   at tt im_chirp 15.090 against       21% cheaper at tt (1056 s
         the restore block (not kept)            15.158 uA and growth 1.2115         against 1339 s) and at ff,
                                                 against 1.2121, but at ff           but not converged at ff
                                                 im_chirp 26.946 against 22.933 uA
clock    run to 3.6 us after done instead of     duty and power within 0.1 points    about a fifth less simulated
         5.5 us, duty and power from READY       and 0.2 uW of a window 4.5 to       time after done
         (note 35 of Design failures)            5.5 us after done, at tt, ss and
                                                 ff
clock    ceiling 0.5 to 0.25 ns (note 38 of      duty 51.759 against 51.697 % at     12% dearer on the deck of
         Design failures)                        tt, 52.237 against 52.098 % at ss,  sample 3 at tt (158 against
                                                 51.584 against 51.487 % at ff,      141 s)
                                                 power within 0.1%
clock    KLU at the 0.25 ns ceiling, 23          duty 51.764 against 51.759 % at     23% cheaper (117 against
         December 2026                           tt, 52.249 against 52.237 % at ss,  152 s a run at tt, 1.94 against
                                                 51.557 against 51.584 % at ff,      2.53 CPU-minutes a run on
                                                 power within 0.02 uW, no bad        average in the CI runs of
                                                 cycle in 20 mismatch samples; at    commits ca51141 and
                                                 0.125 ns with KLU duty 51.770,      bb666ff); kept
                                                 52.223 and 51.562 %, power within
                                                 0.1%
all      extracted core with its fingers         rn 452.95 against 453.06 ohm        with the unmerged netlist xo
         merged into nf                          at tt, 27 C                         at tt had not finished after
                                                                                     26 CPU-minutes
=======  ======================================  ==================================  =============================

The xo bench keeps a ceiling of 0.2 ns, because the crystal needs it, and
an error tolerance of 1, because the chirp's motional current moved with
any looser setting. It simulates about 40 us of chirp at ss and 41 us of
growth after release, and its cost is set by the number of time points
(417,000 accepted on average in the run above) and by about 270 MOSFETs, each of which costs
a few microseconds an iteration in this ngspice. The budget of the whole
run and of xo at ss is listed as open.
