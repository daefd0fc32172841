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

The figures below come from the whole run of 24 December 2026 on a clean
clone of commit 51e3c18 with an empty HOME, on 8 cores, with the dual-mode
start's boost and handover benches and their model runs. It took 38
minutes of wall time, and ``.ci/run`` printed 221.2 CPU-minutes at its end,
101.2 over the budget. Its longest ngspice run, xo at ss_1v62_m40, took
1297 s, over the 20 CPU-minutes for any one run, and the planted faults'
reruns 10.5 CPU-minutes for the model fault alone, over their 10. The run
of commit 4ef348c on 23 December 2026, the same design with a handover deck
of 8 us at a 0.2 ns ceiling, had taken 255.6 CPU-minutes and 44 minutes,
with xo at 1593 s. The whole runs of commits 6b76d04 and ca51141 on that
day, before the boost, had taken 128.3 and 215.0 CPU-minutes, and those of
commits 5a0fe88 and fbd8c5c, with earlier cuts of the boost, 217.7 and
233.0, so the machine moves the total as much as the design does. A 2-core
machine of this speed needs at least 221.2 / 2, about 111 minutes, close to
CI's limit, and one two times slower twice that; all of this is listed
under ci_time.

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
    xo                             3          1163.6         58.2    420389     55021       1764702
    model                          3           820.1         41.0    564721     16975       1932073
    powerup                        9           142.9         21.4     37440     16899        233550
    clock                         26            46.8         20.3     14679       311         49853
    ready                          6           134.7         13.5     26369      5269        143834
    handover                       3           215.2         10.8    147249      2563        475346
    fault bias_resistor_double     1           630.7         10.5    427423     15770       1485292
    chirp                          9            49.1          7.4     10006      2346         53761
    ampdet                         3            86.3          4.3     70854       872        219596
    lag                           20            10.7          3.6      8098       830         32431
    all                           83                        190.9
    ==========================  ====  ==============  ===========  ========  ========  ============
    Benches that print no analysis time: bias, boost, driver, fault bias_resistor_slip, fault boost_caps_large, pull, rn

The boost bench, new with the dual-mode start, runs three temperatures and
20 mismatch samples at each corner, 69 runs of at most 36 s, and prints no
statistics. In the model bench of the run of commit 4ef348c the boost
staircase and the two growth runs took 372 to 381 s of each corner's 987 to
1108 s.

The longest run of each bench, as the time from its command file to the
last file that it wrote in that run, over the runs of commits 4ef348c and
51e3c18, set its limit below, at four times that run rounded up. The
benches that print no statistics (rn, pull, bias, driver) take 1 to 13 s a
run, and the drawn core's own configuration 19 s in all.

========  ==============  =======  ======================================
Bench     Longest (s)     Limit    Where
========  ==============  =======  ======================================
xo        1596            110 min  ss_1v62_m40, commit 4ef348c
model     1129            80 min   ss_1v62_m40, commit 4ef348c
powerup   277             19 min   tt, supply case 3, commit 4ef348c
handover  223             15 min   tt, commit 51e3c18 (0.1 ns ceiling)
ready     161             11 min   ss_1v62_m40, case 1
flow      136             10 min   one run, commit 4ef348c
chirp     97              7 min    ff_1v98_85, -40 C, commit 4ef348c
ampdet    96              7 min    ff_1v98_85, commit 4ef348c
clock     88              6 min    tt, sample 13, commit 4ef348c
boost     37              3 min    tt, sample 18, commit 4ef348c
seq       31              3 min    one run, commit 4ef348c
lag       16              2 min    tt, sample 2, commit 4ef348c
slicer    22              2 min    ff_1v98_85, a design bench that no row
                                   uses, timed with ``signoff sim`` outside CI
========  ==============  =======  ======================================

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
