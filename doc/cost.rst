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
``signoff`` runs as many simulations at a time as the machine has cores,
and the planted faults last. The budgets are 120 CPU-minutes for the whole
run, 20 CPU-minutes for any one ngspice run and 10 CPU-minutes for the
planted faults' reruns together, so that a machine four times slower under
load still finishes within CI's 120 minutes on 8 cores. Each bench's time
limit (``minutes``) is at least four times its longest run below.

The figures below come from the whole run of 23 December 2026 on a clean
clone of commit 6b76d04 with an empty HOME, on 8 cores. It took 24 minutes
of wall time (the specification part 17.6 minutes, the planted faults 5.9),
and ``.ci/run`` printed 128.3 CPU-minutes at its end, 8.3 over the budget.
Its longest ngspice run, xo at ss_1v62_m40, took 1028 s, and the faults'
reruns about 6 CPU-minutes, both within their budgets. The run of commit
ca51141 on the same machine and day had taken 215.0 CPU-minutes and 39
minutes, with xo at 1341 s and the model fault's reruns at 19.8
CPU-minutes. A 2-core machine of this speed needs at least 128.3 / 2,
about 64 minutes, and one two times slower about 128 minutes, over CI's
limit; both are listed under ci_time.

The table below was printed by ``tools/cost_table.py`` from the run
folders of the benches that print ngspice's statistics (``rusage all``),
the model's block runs and the planted faults' reruns included. Analysis
time is ngspice's wall-clock time, which equals CPU time when no more runs
than cores are under way, as here. Accepted and rejected time points and
Newton iterations are means a run.

::

    ==========================  ====  ==============  ===========  ========  ========  ============
    Bench                       Runs  Mean a run (s)  Total (min)  Accepted  Rejected    Iterations
    ==========================  ====  ==============  ===========  ========  ========  ============
    xo                             3           908.8         45.4    417638     53971       1752463
    model                          3           348.7         17.4    267617     15727        959249
    powerup                        9           110.2         16.5     36235     16457        229120
    clock                         26            37.0         16.0     14688       312         49967
    ready                          6            94.3          9.4     26151      5217        142721
    fault bias_resistor_double     1           343.7          5.7    260471     14792        929682
    chirp                          9            36.7          5.5     10006      2346         53761
    lag                           20             9.8          3.3      8098       830         32431
    ampdet                         3            58.0          2.9     70857       900        219734
    all                           80                        122.3
    ==========================  ====  ==============  ===========  ========  ========  ============
    Benches that print no analysis time: bias, driver, fault bias_resistor_slip, pull, rn

The longest run of each bench, as the time from its command file to the
last file that it wrote in that run, set its limit below. The benches that
print no statistics (rn, pull, bias, driver) take 1 to 7 s a run, and the
drawn core's own configuration 18 s in all.

=======  ==============  =======  ======================================
Bench    Longest (s)     Limit    Where
=======  ==============  =======  ======================================
xo       1028            80 min   ss_1v62_m40
model    394             30 min   ss_1v62_m40 (fault rerun at tt: 349)
powerup  164             16 min   ss_1v62_m40, supply case 3
ready    109             10 min   ss_1v62_m40, case 1
flow     84              6 min    one run
chirp    67              5 min    ff_1v98_85, -40 C
ampdet   59              4 min    ff_1v98_85
clock    40              6 min    tt, sample 13 (80 s in a design run
                                  with twelve runs on eight cores)
seq      18              2 min    one run
lag      11              1 min    tt, sample 13
slicer   22              2 min    ff_1v98_85, a design bench that no row
                                  uses, timed with ``signoff sim`` outside CI
=======  ==============  =======  ======================================

2. Levers
---------

Each change below was tried on 22 or 23 December 2026 with ``signoff sim``
outside CI, on the schematic core until 22 December and on the extracted
core after. The step ceilings of the first rows were checked against a run
at half of them or less at tt and 27 C; after the 1 ns trial, a change is
also checked at ff_1v98_85 before it is kept. Rows marked "not kept" were
undone. Device bypass, not kept on 22 December because it moved
ready_cycles at ff and left the model's staircase unsettled at tt, was
tried again bench by bench on 23 December and kept only on the runs named
below, never on ready or the staircase.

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
clock    steady deck, 23 December 2026: the      duty 51.635 / 52.311 / 51.433 % at  37 s a run against 116 s in
         logic's outputs after the chirp         tt, ss and ff (51.764 / 52.249 /    the CI run of commit ca51141;
         through kit buffers, READY from a kit   51.557 before), power at ff, 1.8    the bench 50.4 to 16.0
         flop on the fall of CLK_RAW, EN high    V, 27 C 468.67 against 467.90 uW;   CPU-minutes
         from the operating point, 3.6 us        at 0.125 ns duty 51.671 (tt) and
                                                 51.354 % (ff), power within 0.03%;
                                                 8 us runs: 2.2 to 3.6 us within
                                                 0.12 points of 4.5 to 7.5 us
powerup  ceiling 1 to 10 ns                      same first code and count of done   case 2 at tt 412 s against
                                                 in all nine runs, no time reversal  132 s, 129,000 against 31,000
                                                 from the Icarus shim (note 42 of    time points
                                                 Design failures)
powerup  device bypass, with the 10 ns ceiling   same first code and count of done;  case 3 at tt 139 s against
                                                 iterations 296,109 against 300,374  231 s
xo       device bypass                           im_chirp 15.194 against 15.158 uA   17% cheaper at tt and ff (1015
                                                 at tt, 22.888 against 22.933 uA at  against 1231 s at tt)
                                                 ff, 9.433 at ss against 9.402 uA
                                                 in the CI run of commit ca51141;
                                                 growth within 0.2%
model    device bypass on the chirp run          im_transistor within 0.1%,          chirp run at tt 182 against
                                                 tci_exponent 0.4955 against 0.4928  241 s, at ff 170 against
                                                 at tt, 0.4736 against 0.4748 at ff  208 s
fault    planted model fault on startup_tt, a    caught at tt with 3.67 ms against   one model rerun instead of
         row at tt alone (note 43 of Design      3 ms                                three (19.8 to 5.7
         failures)                                                                   CPU-minutes)
clock    device bypass (not kept)                duty within 0.02 points and power   15% cheaper (33 against 39 s),
                                                 within 0.1% at tt and ff            not run over the mismatch
                                                                                     samples
=======  ======================================  ==================================  =============================

The xo bench keeps a ceiling of 0.2 ns, because the crystal needs it, and
an error tolerance of 1, because the chirp's motional current moved with
any looser setting. It simulates about 40 us of chirp at ss and 41 us of
growth after release, and its cost is set by the number of time points
(417,000 accepted on average in the run above) and by about 270 MOSFETs, each of which costs
a few microseconds an iteration in this ngspice. Device bypass skips the
idle ring and logic, mostly during the growth. The budget of the whole run
is listed as open.
