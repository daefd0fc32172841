..
   -------------------------------------------------------------------------
   chirp_integration.rst : injected current over ring-delay steps
   -------------------------------------------------------------------------

Chirp integration
=================

1. Method
---------

The motional arm of the crystal is integrated over the stepped chirp by
``tobkick/chirp.py``. The arm (R_m, L_m, C_m) is driven through both drivers'
on-resistance by the three-level voltage that the drivers put across the
pins, from code 63 down to code 0, N cycles a code, and the motional current
is read at release. The period of every code is taken as linear in the code
between the frequencies of codes 0 and 63 from the ``chirp`` bench at the
corner's own temperature, the lag of CHIRP_LATE is the bench's figure at
code 63, and R_on is the ``driver`` bench's figure at the corner. These are
schematic runs made with ``signoff sim`` on 22 December 2026, outside CI.
The shunt capacitance and the pin capacitors are left out of the model.

A step k makes every stage delay 0.05% longer, which is about what a degree
of temperature, mismatch or extraction moves it. The current must stay at
5 uA or more at N = 6 and the exponent of the current against t_CI over
N = 2, 4 and 8 must stay within 0.4 to 0.6 at every step.

2. Inputs
---------

The inputs below come from the ``chirp`` and ``driver`` benches.

=============  ===========  ============  =========  =========  =======
Corner         Code 0, MHz  Code 63, MHz  Lag        R_on, ohm  VDD, V
=============  ===========  ============  =========  =========  =======
tt, 27 C       53.962       11.184        0.16629    110.98     1.80
ss, -40 C      34.409       5.6534        0.16892    133.26     1.62
ff, 85 C       70.858       18.439        0.16294    106.09     1.98
=============  ===========  ============  =========  =========  =======

3. Eight steps at each corner
-----------------------------

Each table below was printed by the command above it.

::

    $ python3 -m tobkick.chirp --corner tt --f0 53.962 --f63 11.184 --vdd 1.8 --ron 110.98 --lag 0.16629
    Chirp at tt: code 0 at 53.962 MHz, code 63 at 11.184 MHz, VDD 1.8 V, R_on 110.98 ohm, lag 0.1663

    =  ====  ===========  =============  ================
    k  code  im N=6 (uA)  t_CI N=6 (us)  exponent N=2,4,8
    =  ====  ===========  =============  ================
    0    21        14.87          20.73             0.456
    1    21        14.83          20.74             0.475
    2    21        14.57          20.75             0.473
    3    21        14.41          20.76             0.463
    4    20        14.59          20.77             0.472
    5    20        14.88          20.78             0.481
    6    20        14.93          20.79             0.465
    7    20        14.74          20.80             0.452
    =  ====  ===========  =============  ================

    worst im at N = 6: 14.41 uA at k = 3; exponent 0.452 to 0.481

::

    $ python3 -m tobkick.chirp --corner ss_1v62_m40 --f0 34.409 --f63 5.6534 --vdd 1.62 --ron 133.26 --lag 0.16892
    Chirp at ss_1v62_m40: code 0 at 34.409 MHz, code 63 at 5.6534 MHz, VDD 1.62 V, R_on 133.26 ohm, lag 0.1689

    =  ====  ===========  =============  ================
    k  code  im N=6 (uA)  t_CI N=6 (us)  exponent N=2,4,8
    =  ====  ===========  =============  ================
    0     5         9.38          39.54             0.476
    1     5         9.20          39.56             0.464
    2     5         9.49          39.58             0.443
    3     5         8.76          39.60             0.463
    4     5         9.32          39.62             0.494
    5     5         9.16          39.64             0.524
    6     5         9.75          39.66             0.598
    7     5         9.22          39.68             0.560
    =  ====  ===========  =============  ================

    worst im at N = 6: 8.76 uA at k = 3; exponent 0.443 to 0.598

::

    $ python3 -m tobkick.chirp --corner ff_1v98_85 --f0 70.858 --f63 18.439 --vdd 1.98 --ron 106.09 --lag 0.16294
    Chirp at ff_1v98_85: code 0 at 70.858 MHz, code 63 at 18.439 MHz, VDD 1.98 V, R_on 106.09 ohm, lag 0.1629

    =  ====  ===========  =============  ================
    k  code  im N=6 (uA)  t_CI N=6 (us)  exponent N=2,4,8
    =  ====  ===========  =============  ================
    0    43        21.59          13.12             0.439
    1    43        21.48          13.13             0.447
    2    43        21.53          13.14             0.457
    3    43        21.73          13.14             0.465
    4    43        22.06          13.15             0.469
    5    43        22.44          13.16             0.468
    6    43        22.80          13.16             0.460
    7    43        23.07          13.17             0.449
    =  ====  ===========  =============  ================

    worst im at N = 6: 21.48 uA at k = 1; exponent 0.439 to 0.469

Every step holds both figures at every corner. The margin is smallest at
ss, where the exponent comes to 0.598 at k = 6.

4. Wider sweep
--------------

The eight steps cover only about a seventh of one code step near 24 MHz.
The same commands with ``--steps 60`` (3% of ring delay, more than one code
step) give the ranges below, with the plain square wave (``--lag 0``) for
comparison.

=============  ================================  ================================
Corner         Three-level drive                 Plain square wave
=============  ================================  ================================
tt, 27 C       14.41 uA or more, 0.408 to 0.535  16.77 uA or more, 0.426 to 0.525
ss, -40 C      8.76 uA or more, 0.443 to 0.650   0.63 uA or more, -1.282 to 2.730
ff, 85 C       20.59 uA or more, 0.432 to 0.529  23.71 uA or more, 0.444 to 0.515
=============  ================================  ================================

The three-level drive holds the current at every step, where the square
wave at ss falls below 1 uA when its third harmonic cancels the
fundamental. The exponent still moves with where the code grid falls
against 24 MHz. At ss the bank steps about 1.4 MHz a code near 24 MHz, so
a code that lands close to the crystal adds a single-tone term that grows
as N, and the exponent leaves 0.4 to 0.6 at some delays of the wider
sweep. The row on the exponent is therefore at risk at ss and is listed as
such until the model bench judges it.

5. Causes of the spread, and candidates
---------------------------------------

On 22 December 2026 the crystal integration above was driven with the
periods, lag and driver resistance that the model bench measured in the CI
run of commit e2f9ca9, to find what moves the exponent. The figures below
come from the integration alone. The exploratory scripts that fed it other
period tables and code sequences are not kept in the project, and no
candidate was simulated on transistors.

Over steps of -10 to 10 the point where 24 MHz falls between two codes
moves by only 0.09 of a code at ss, while the chirp's length moves by about
half a crystal cycle. The exponent therefore moves because terms of
different phase interfere, not because another code lands nearest. The
largest terms come from the abrupt start and end of the drive. Each grows,
against the crossing of 24 MHz, as the square root of the sweep rate, so
it weighs most at N = 2 and tilts the fit. At ss the chirp ends 9.7 MHz
above 24 MHz, and at ff it starts 5.6 MHz below. With both ends removed
from a smooth chirp through the same periods, the spread at ss fell to
0.479 to 0.539, and to 0.504 to 0.521 with the lag exactly a sixth. The
staircase of codes in place of the smooth chirp widened it again to 0.504
to 0.583.

The table gives the exponent of each candidate over steps of -10 to 10, and
over -60 to 60 in brackets where it was run.

=======================================  ===============  ===============  ===============
Candidate                                tt               ss_1v62_m40      ff_1v98_85
=======================================  ===============  ===============  ===============
As built                                 0.453 to 0.557   0.523 to 0.668   0.436 to 0.526
                                         [0.422, 0.557]   [0.386, 0.668]   [0.427, 0.564]
Dither between adjacent codes            0.475 to 0.548   0.508 to 0.659   0.437 to 0.524
One unit less on every ring stage        0.458 to 0.553   0.443 to 0.564   0.456 to 0.562
                                         [0.418, 0.560]   [0.373, 0.556]   [0.419, 0.560]
1.5 units less, with the dither          0.451 to 0.515   0.413 to 0.550   0.476 to 0.568
                                         [0.445, 0.562]   [0.427, 0.584]   [0.421, 0.567]
As above, drivers in four legs enabled   0.475 to 0.504   0.444 to 0.546   0.493 to 0.539
one more a code from code 63 (see        [0.444, 0.557]   [0.451, 0.559]   [0.461, 0.538]
section 6: not a real taper)
=======================================  ===============  ===============  ===============

The ring candidates take each corner's period as linear in the stage load.
The third holds the window by 0.013, which that linear model of the ring
does not resolve. The last row scaled the drive voltage with the number of
legs enabled, which is not what fewer legs do (section 6). None is built.

6. Tapers and the fixed capacitance, on the run of commit bb666ff
-----------------------------------------------------------------

On 23 December 2026 the integration was driven with the 64 periods, lag and
driver resistance that the model bench measured in the CI run of commit
bb666ff (schematic, exponent 0.493 at tt, 0.617 at ss_1v62_m40 and 0.475 at
ff_1v98_85). As in section 5, the exploratory scripts are not kept in the
project, and no candidate was simulated on transistors. Ranges are over
steps of -10 to 10, and over -60 to 60 in steps of 4 in brackets.

Fewer legs do not taper the drive. In the integration the drivers'
resistance is in series with the motional arm, whose reactance away from
24 MHz is many kilohms, so four times R_on on the first three codes moved
the exponent by under 0.001 at every corner. On the circuit each pin is
still pulled rail to rail through its 12 pF within a few nanoseconds. The
four-leg row of section 5 is therefore not a candidate.

The harmonics are not the cause either. Driven by the fundamental of the
three-level wave alone, the staircase at ss gave 0.522 to 0.638 (steps of 2
from -10 to 10), against 0.521 to 0.664 with the whole wave.

What sets the spread is where 24 MHz falls in the chirp. The nearest code
is 20 at tt, 5 at ss and 43 at ff, and the chirp passes 24 MHz over about
sqrt(24 MHz/(N df)) codes, where df is the step between codes there (0.66,
1.34 and 0.38 MHz): 3.0 codes at ss and 5.6 at ff for N = 2. At ss the
chirp ends five codes after the crossing, and at ff it starts 20 codes
before it, so the term of the abrupt end (ss) or start (ff) is 10 to 15% of
the crossing term at N = 2 and half that at N = 8, which tilts the fit.

A real taper changes the lag of CHIRP_LATE, which the ring could take from
another stage edge in steps of 1/24 of a period. Its fundamental is
cos(pi lag), but the third harmonic is no longer cancelled.

=========================================  ===============  ===============  ===============
Candidate                                  tt               ss_1v62_m40      ff_1v98_85
=========================================  ===============  ===============  ===============
As built                                   0.455 to 0.557   0.521 to 0.664   0.436 to 0.527
                                           [0.419, 0.550]   [0.403, 0.641]   [0.426, 0.557]
End taper: codes 2, 1, 0 at lags 6, 8 and  0.458 to 0.541   0.447 to 0.579   0.429 to 0.537
10 twenty-fourths                          [0.414, 0.553]   [0.397, 0.624]   [0.434, 0.555]
Start taper: codes 63, 62, 61 at lags 10,  0.464 to 0.560   0.456 to 0.734   0.449 to 0.497
8 and 6 twenty-fourths                     [0.398, 0.580]   [0.328, 0.715]   [0.449, 0.555]
Both tapers                                0.451 to 0.546   0.384 to 0.668   0.446 to 0.491
                                           [0.403, 0.596]   [0.336, 0.624]   [0.446, 0.545]
No fixed capacitor on the ring stages      0.474 to 0.521   0.472 to 0.569   0.425 to 0.546
(1.78 units less, linear model)            [0.421, 0.565]   [0.343, 0.575]   [0.418, 0.564]
=========================================  ===============  ===============  ===============

Longer end tapers at ss (five to fourteen codes, lags 4 to 11
twenty-fourths) gave 0.385 to 0.811, worse than the three-code one, because
at ss they reach back to the crossing itself. At ss the start taper brings
back the third harmonic while the chirp runs near 5.6 MHz, 7 MHz below 24
MHz in its third harmonic. Removing 1.78, 3, 4, 5, 6 or 8 units of fixed
capacitance (beyond the 1.78 of the fixed capacitor, the stages themselves
would have to shrink), with or without the start taper, left the range at ss
0.08 to 0.21 wide over -10 to 10. Of these twelve cases only 5 units without
the taper stayed inside the window over both ranges at all three corners, by
0.002 at ss and 0.004 at ff over -60 to 60, while 4 and 6 units left it
(0.342 and 0.375 at ss). That is a pass by where the phase falls, not a
margin.

With an untrimmed ring whose frequency moves 3.0 to 3.7 times from ss to ff,
24 MHz falls near one end of the chirp at ss and at ff, and the exponent
over N = 2, 4 and 8 spans about 0.1 over a turn of phase even at tt, where
the crossing is in the middle. No change of the ring's capacitance or of
the drive's edges found here holds the window of 0.4 to 0.6 with a margin
over a turn of phase at all three corners: the one case that stayed inside
did so by 0.002, while its neighbours fell out. The row stays open as out
of reach.
