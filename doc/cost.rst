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
and the planted faults last. The budget is 120 CPU-minutes for the whole
run and never more than 160, which a 2-core machine finishes in about 85
minutes, with 20 CPU-minutes for any one ngspice run and 10 CPU-minutes for
the planted faults' reruns together.

The last whole run, of commit bd0e1aa on 24 December 2026 on a clean clone
with an empty HOME and 8 cores, printed 191.3 CPU-minutes at its end in 32
minutes of wall time, with the same verdicts as before and four new rows.
Of those, 31.0 CPU-minutes went to the new handover_clock bench, 18 runs
of about 15 us each (every corner at -40, 27 and 85 C, two pre-charge
cases), and 0.9 more to the handover deck, whose qualifier now counts 192
cycles in a run of 13 us. On the same machine that run took 961.5 s a run
for xo and 149.1 s for ready, against 1111.5 s and 158.2 s in the run of
commit 2ba59cd, so it ran faster than that one. The whole run, the dual-mode
rows (about 62 CPU-minutes with the model's boost staircase and growth
runs, against 15) and the model bench (12.1 CPU-minutes a corner against
10) are over their budgets, and xo at ss_1v62_m40 (1134 s) and the planted
faults' reruns (8.3 CPU-minutes) are within theirs. At the speed of this
run a 2-core machine needs about 96 minutes, and one two times slower
about 190, over CI's 120. The run of commit bd89ce3 later that day, the
same design with documents refreshed, printed 233.1 CPU-minutes in about
40 minutes with the same verdicts and figures, on a machine that ran xo at
1206.2 s and ready at 162.2 s a run on average; handover_clock took 34.8
of them, and xo at ss_1v62_m40 1370 s, over its 20 CPU-minutes. All of
this is listed under ci_time. The run of commit 9240b52 on 25 December 2026,
which changed only limits and documents, printed 242.5 CPU-minutes in 46 minutes with
the same verdicts and figures, xo taking 1244.3 s a run.

The run of commit 2ba59cd on 24 December 2026 on a clean clone with an
empty HOME and 8 cores printed 180.1 CPU-minutes at its end in 33
minutes of wall time. The runs of commits f30c749 and 4987de8 on the same
day, each with part of the levers of section 3, had printed 166.5 and 174.7
CPU-minutes in 29 and 32 minutes. The machine slowed over the day: the
ready deck, unchanged in all three runs, took 136, 140 and 158 s a run on
average, so the third run was 16% slower than the first on the same deck,
while the xo run at ss_1v62_m40 took 1099, 1170 and 1329 s though it ran
0.8 us less and at a 4% longer step ceiling in the third run. The whole run
of commit 51e3c18, before these levers, had printed 221.2 CPU-minutes. At
the speed of that run a 2-core machine needs about 90 minutes, and one
two times slower about 180, over CI's 120. The whole run, the xo run at
ss_1v62_m40 (22.2 CPU-minutes against 20) and the model bench (13.3
CPU-minutes a corner against 10) are over their budgets, and the planted
faults' reruns (9.7 CPU-minutes, 9.0 of them the model's) are within
theirs. All of this is listed under ci_time. The run of commit 9240b52 on 25 December 2026,
which changed only limits and documents, printed 242.5 CPU-minutes in 46 minutes with
the same verdicts and figures, xo taking 1244.3 s a run. The run of commit 400d3c1,
which changed only limits and documents, printed 178.9 CPU-minutes in 32
minutes with the same verdicts. The run of commit 61d35c2, the same design with
the limits of section 2, printed 151.5 CPU-minutes in 28 minutes with the
same verdicts, its xo run at ss_1v62_m40 taking 1075 s and the model 11.0
CPU-minutes a corner, on a machine that ran the ready deck in 139 s a run.

The table below was printed by ``tools/cost_table.py`` from the run
folders of the last run, the model's block runs and the planted faults'
reruns included. Every deck prints ngspice's statistics (``rusage all``).
Analysis time is ngspice's wall-clock time, which equals CPU time when no
more runs than cores are under way, as here. Accepted and rejected time
points and Newton iterations are means a run, and a dash marks the
benches of operating points and AC analyses alone.

::

    ==========================  ====  ==============  ===========  ========  ========  ============
    Bench                       Runs  Mean a run (s)  Total (min)  Accepted  Rejected    Iterations
    ==========================  ====  ==============  ===========  ========  ========  ============
    xo                             3           961.5         48.1    270219     47141       1223656
    model                          3           725.8         36.3    350120     21143       1311292
    handover_clock                18           103.3         31.0     31601      3155        139594
    ready                          6           149.1         14.9     26258      5251        143122
    clock                         26            25.7         11.1      8991       200         30614
    handover                       3           173.8          8.7     95308      2550        318023
    fault bias_resistor_double     1           491.2          8.2    216919     18331        870023
    powerup                        9            48.5          7.3     10815      3128         65577
    boost_ring                    29            11.9          5.7     10741         0         22317
    chirp                          9            29.1          4.4      5790      1751         34075
    lag                           20             5.0          1.7      3305       333         13117
    ampdet                         3            32.6          1.6     18342      1095         69239
    bias                          23             3.6          1.4      1274        49          3302
    driver                         3            10.2          0.5      4386       118         14431
    pull                          27             0.4          0.2         0         0             0
    fault boost_caps_large         9             0.3          0.1         0         0             0
    boost                          9             0.3          0.0         0         0             0
    fault bias_resistor_slip       9             0.2          0.0         0         0             0
    boost_off                      9             0.2          0.0         0         0             0
    rn                             9             0.1          0.0         0         0             0
    all                          228                        181.2
    ==========================  ====  ==============  ===========  ========  ========  ============

The benches of the dual-mode start (boost, boost_ring, boost_off, handover
and handover_clock) and the model's boost staircase and growth runs took
about 62 CPU-minutes of that run, against the 15 budgeted for them.

2. Bench limits
---------------

Each bench's time limit (``minutes``) is four times its longest run over
the CI runs of 24 and 25 December 2026, rounded up, taken as the time from its
command file to the last file that it wrote. The slowest of them were
the runs of commits bd89ce3, 9240b52 and ed16279, the design of commit
bd0e1aa with documents and limits changed. The model's own limits on its block runs
follow the same rule: 30 minutes for its chirp run (447 s at ss_1v62_m40),
14 for a staircase (199 s), 10 for a growth run (140 s) and 6 for the
detector ramp.

==============  ============  =======  ======================================
Bench           Longest (s)   Limit    Where
==============  ============  =======  ======================================
xo              1476          99 min   ss_1v62_m40, commit 9240b52
model           1044          70 min   ss_1v62_m40, commit 9240b52
ready           238           16 min   ss_1v62_m40, case 1, commit 9240b52
handover        233           16 min   ff_1v98_85, commit bd89ce3
handover_clock  169           12 min   ff_1v98_85, case 2, -40 C, commit
                                       ed16279
flow            185           13 min   one run, commit bd89ce3
powerup         91            7 min    ss_1v62_m40, case 3, commit 400d3c1
chirp           66            5 min    ff_1v98_85, -40 C, commit bd89ce3
clock           49            4 min    tt, sample 19, commit 9240b52
seq             46            4 min    one run, commit 9240b52
ampdet          53            4 min    tt, commit 9240b52
boost_ring      26            2 min    tt, sample 4, commit 2ba59cd
driver          12            1 min    tt, commit 2ba59cd
lag             9             1 min    tt, sample 4, commit 2ba59cd
bias            8             1 min    tt, sample 2, commit 2ba59cd
others          2 or less     1 min    rn, pull, boost, boost_off
slicer          22            2 min    a design bench that no row uses, timed
                                       with ``signoff sim`` on 23 December
==============  ============  =======  ======================================

3. Levers of 24 December 2026
-----------------------------

The changes below were made to bring the whole run within 160
CPU-minutes. Each was tried with ``signoff sim`` outside CI and checked at
tt and ff_1v98_85 against the figures of the same bench before the change,
and at ss_1v62_m40 where the table says so. Trial runs shared the machine
with other runs, so their times do not compare, and the effect is given as
the change of Newton iterations or time points, or from the CI runs of
commits f30c749, 4987de8 and 2ba59cd. Rows marked "not kept" were undone.

============  =====================================  =====================================  ===============================
Bench         Change                                 Check                                  Effect
============  =====================================  =====================================  ===============================
xo            growth read 15 us after the release,   im_chirp unchanged; growth 1.550,      iterations at tt 1.69 M against
              run ended 15.2 us after it, for 40     1.139 and 1.367 at tt, ss_1v62_m40     1.17 M; the growth phase runs
              and 41 us                              and ff_1v98_85 against the limit of    with device bypass, so the
                                                     1.02                                   analysis time fell by about a
                                                                                            fifth, not a third
boost         one deck split into three: op and AC   every figure unchanged at tt, -40,     a ringing run 16 s against 30
              (boost), the kicked transient          27 and 85 C                            to 36 s for the whole deck; the
              without the copy that has no boost                                            AC and off-current runs take
              (boost_ring), and the supply with                                             about 1 s, so the nine reruns
              BOOST low against that copy                                                   of the boost fault cost seconds
              (boost_off)
boost_off     row boost_off_current at -40, 27 and   adds two temperatures                  no run at the corner's own
              85 C                                                                          conditions alone
boost_ring    ceiling 0.28 ns for 0.2 ns             early swing within 1.1% at 0.14, 0.2   about 30% fewer time points
                                                     and 0.28 ns; ring_growth at 0.28 ns
                                                     within 4.5% of 0.14 ns at tt and
                                                     ff_1v98_85, where 0.2 ns read 31 to
                                                     68% above it, at the numerical floor
                                                     of 2 to 5e-4
model         staircases at a 0.8 ns ceiling for     R_N within 0.7% (core) and 0.25%       iterations of each staircase
              0.4 ns                                 (boost) at tt, 1.2% at the core's      down by 40 to 43%
                                                     2.1 mA level and 0.7% (boost) at
                                                     ff_1v98_85; start-up, energy and
                                                     hand-over within 0.93%
model         the core's staircase ends after its    the same levels are read               15% of the core's staircase
              2.45 mA level, at 47.25 us
model,        detector ramp at 0.8 ns for 0.2 ns     threshold within 0.03% and duty at     iterations down by 68%
ampdet                                               50 uA within 0.6% against 0.4 ns, and
                                                     0.4 ns within 0.01% and 0.4% against
                                                     0.2 ns
model         chirp run held 1.5 us after the        t_release at ss_1v62_m40 is 1.0 us,    iterations down by 9%, and
              release for 3 us, and enabled at 0.1   inside the hold; the exponent is in    about 3% fewer time points
              us for 0.5 us                          the row below
xo, model     step ceiling 0.208 ns, 1/200 of a      xo: im_chirp within 0.41%, growth      about 4% fewer time points
              crystal period, for 0.2 ns             within 0.14%; model: start-up within
                                                     0.92%, tci_exponent 0.4993 against
                                                     0.4940 at tt (1.05%, inside its
                                                     spread of 0.455 to 0.557 over
                                                     ring-delay steps), t_release at
                                                     ff_1v98_85 3 periods against 1
clock         READY armed at 1.4 us for 2.2 us, run  duty up to 0.17 points lower and       time points at tt 8,991 against
              ended at 2.2 us for 3.6 us             power up to 0.15% higher than over     14,679 in the CI run of commit
                                                     4.5 to 7.5 us in 8 us runs at the      51e3c18
                                                     three corners; no bad period over 20
                                                     mismatch samples at tt
clock         device bypass, which skips the         duty within 0.06 points and power      15% in the trial of 23 December
              stopped ring                           within 0.1% at the three corners and   2026
                                                     over the 20 samples at tt; no bad
                                                     period
handover      qualifier built with a count of 128    VBP excursion 4.856, 5.887 and 6.181   the run 10.5 us against 14.5 us
              for 192, run of 10.5 us for 14.5 us    mV and READY 2.018, 2.017 and 2.018
              (undone in commit bd0e1aa, so that     us after BOOST at tt, ss_1v62_m40 and
              the boost settles before BOOST         ff_1v98_85, as before; BOOST high for
              falls)                                 4.2 us, over the 4 us window and the
                                                     3.2 us that stage 3 takes at
                                                     ss_1v62_m40
handover      ceiling 0.14 ns for 0.1 ns             VBP excursion within 0.2% at the       about 30% fewer time points
                                                     three corners, and 0.07 ns within
                                                     0.22% of 0.14 ns at ss_1v62_m40
powerup       charge tolerance of the step error     the same first code (63) and count     time points on the slow ramp at
              1e-12 C for 1e-14 C                    of done (1) in all nine runs at the    tt 16,218 against 47,584; the
                                                     three corners; no time reversal        bench 7.3 against 21.4
                                                                                            CPU-minutes
chirp, lag    run ended at the first of stops at     f_low, f_high and the lags within      a quarter of the time at tt
              0.5, 0.8 and 1.1 us after the sixth    0.05% at tt
              fall of the slow ring's late phase
all decks     ``rusage all`` in every deck           none needed                            the cost table counts every
                                                                                            bench
ready         charge tolerance 1e-12 C (not kept)    ready_cycles 51 against 50 at          17 to 33% cheaper
                                                     ss_1v62_m40
ready         device bypass (not kept)               ready_cycles 51 against 50 at          not read
                                                     ss_1v62_m40
xo            charge tolerance 1e-12 C (not kept)    im_chirp 25.80 against 22.92 uA at     iterations at tt 0.72 M against
                                                     ff_1v98_85                             1.17 M
xo            growth read 12 us after the release    growth 1.055 at ss_1v62_m40, too       not run
              (not kept)                             close to 1.02
============  =====================================  =====================================  ===============================

The xo bench keeps a ceiling of 1/200 of a crystal period and an error
tolerance of 1, because the chirp's motional current moved with any looser
setting. It simulates about 40 us of chirp at ss_1v62_m40 and 15.2 us of
growth after release, and its cost is set by the number of time points
(270,000 accepted on average in the last run) and by the whole circuit's
MOSFETs, each of which costs a few microseconds an iteration. Device bypass
skips the idle ring and logic, mostly during the growth, so the chirp now
takes most of the run.

4. Levers of 22 and 23 December 2026
------------------------------------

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
