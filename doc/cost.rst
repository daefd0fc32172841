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
``signoff`` runs eight simulations at a time on an 8-core machine. The
figures below come from the whole run of 22 December 2026 on a clean clone
of commit aa27175, which passed. It took 24 minutes of wall time, and
``.ci/run`` printed 142.1 CPU-minutes at its end, against a budget of 120
CPU-minutes for the whole run with the drawn core and of 30 minutes of wall
time. A second whole run on commit 20a4ae4 gave the same figures in 24
minutes and 152.8 CPU-minutes, with xo at ss taking 1262 s.

The table below was printed by ``tools/cost_table.py`` from the run folders
of the benches that print ngspice's statistics (``rusage all``). Analysis
time is ngspice's wall-clock time, which equals CPU time when no more runs
than cores are under way, as here. Accepted and rejected time points and
Newton iterations are means a run.

::

    =========  ====  ==============  ===========  ========  ========  ============
    Bench      Runs  Mean a run (s)  Total (min)  Accepted  Rejected    Iterations
    =========  ====  ==============  ===========  ========  ========  ============
    xo            3          1046.4         52.3    414449     53759       1498001
    clock        26           100.4         43.5     27719      5966        145907
    powerup       9           211.3         31.7     71435     13956        306011
    chirp         9            41.2          6.2     10011      2342         53981
    lag          20            12.5          4.2      8100       834         32445
    all          67                        137.9
    =========  ====  ==============  ===========  ========  ========  ============

The xo runs took 974 s at tt, 1183 s at ss and 982 s at ff, so the xo
bench at ss misses its budget of 15 CPU-minutes by about 5 minutes. The
benches that print no statistics are short. Their CPU times a run, from the
crossed-corner runs of the same day under ``/usr/bin/time``, are 3 to 4 s
for rn and pull and 8 to 10 s for driver, and a design run of the bias
bench on the merged core at tt took 5 s. The drawn core's own
configuration took 23 s in all. The 9 rn runs of the planted bias fault,
the 23 bias runs, 27 pull runs, 9 rn runs and 3 driver runs add about
5 CPU-minutes.

2. Levers
---------

Each step ceiling below was checked against a run at half of it or less
(schematic core, tt, 27 C, 22 December 2026).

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
all      extracted core with its fingers         rn 452.95 against 453.06 ohm        with the unmerged netlist xo
         merged into nf                          at tt, 27 C                         at tt had not finished after
                                                                                     26 CPU-minutes
=======  ======================================  ==================================  =============================

The xo bench keeps a ceiling of 0.2 ns, because the crystal needs it, and
an error tolerance of 1, because the chirp's motional current moved with
any looser setting. It simulates about 40 us of chirp at ss and 41 us of
growth after release, and its cost is set by the number of time points
(414,000 accepted on average) and by about 270 MOSFETs, each of which costs
a few microseconds an iteration in this ngspice. The budget of the whole
run and of xo at ss is listed as open.
