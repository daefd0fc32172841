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

=============  ===========  ============  =========  ========  =======
Corner         Code 0, MHz  Code 63, MHz  Lag        R_on, ohm  VDD, V
=============  ===========  ============  =========  ========  =======
tt, 27 C       59.052       11.230        0.16605    110.98    1.80
ss, -40 C      33.598       5.436         0.16849    133.26    1.62
ff, 85 C       87.767       19.881        0.16411    106.09    1.98
=============  ===========  ============  =========  ========  =======

3. Eight steps at each corner
-----------------------------

Each table below was printed by the command above it.

::

    $ python3 -m tobkick.chirp --corner tt --f0 59.052 --f63 11.23 --vdd 1.8 --ron 110.98 --lag 0.16605
    Chirp at tt: code 0 at 59.052 MHz, code 63 at 11.23 MHz, VDD 1.8 V, R_on 110.98 ohm, lag 0.1661

    =  ====  ===========  =============  ================
    k  code  im N=6 (uA)  t_CI N=6 (us)  exponent N=2,4,8
    =  ====  ===========  =============  ================
    0    22        15.30          20.35             0.431
    1    22        14.97          20.36             0.420
    2    22        14.84          20.37             0.426
    3    22        14.98          20.38             0.417
    4    22        15.09          20.39             0.400
    5    22        14.92          20.40             0.406
    6    22        14.62          20.41             0.423
    7    21        14.53          20.42             0.422
    =  ====  ===========  =============  ================

    worst im at N = 6: 14.53 uA at k = 7; exponent 0.400 to 0.431

::

    $ python3 -m tobkick.chirp --corner ss_1v62_m40 --f0 33.598 --f63 5.436 --vdd 1.62 --ron 133.26 --lag 0.16849
    Chirp at ss_1v62_m40: code 0 at 33.598 MHz, code 63 at 5.436 MHz, VDD 1.62 V, R_on 133.26 ohm, lag 0.1685

    =  ====  ===========  =============  ================
    k  code  im N=6 (uA)  t_CI N=6 (us)  exponent N=2,4,8
    =  ====  ===========  =============  ================
    0     5         9.52          41.03             0.562
    1     5         9.55          41.06             0.564
    2     5         9.66          41.08             0.529
    3     5         9.21          41.10             0.541
    4     5         9.40          41.12             0.477
    5     5         9.03          41.14             0.457
    6     5         9.67          41.16             0.537
    7     5         9.02          41.18             0.572
    =  ====  ===========  =============  ================

    worst im at N = 6: 9.02 uA at k = 7; exponent 0.457 to 0.572

::

    $ python3 -m tobkick.chirp --corner ff_1v98_85 --f0 87.767 --f63 19.881 --vdd 1.98 --ron 106.09 --lag 0.16411
    Chirp at ff_1v98_85: code 0 at 87.767 MHz, code 63 at 19.881 MHz, VDD 1.98 V, R_on 106.09 ohm, lag 0.1641

    =  ====  ===========  =============  ================
    k  code  im N=6 (uA)  t_CI N=6 (us)  exponent N=2,4,8
    =  ====  ===========  =============  ================
    0    49        22.84          11.85             0.543
    1    49        22.87          11.85             0.534
    2    49        22.87          11.86             0.519
    3    49        22.85          11.86             0.500
    4    49        22.81          11.87             0.479
    5    49        22.75          11.87             0.460
    6    49        22.65          11.88             0.444
    7    49        22.51          11.89             0.433
    =  ====  ===========  =============  ================

    worst im at N = 6: 22.51 uA at k = 7; exponent 0.433 to 0.543

Every step holds both figures at every corner. The margin is smallest at
tt, where the exponent comes to 0.400 at k = 4.

4. Wider sweep
--------------

The eight steps cover only about a seventh of one code step near 24 MHz.
The same commands with ``--steps 60`` (3% of ring delay, more than one code
step) give the ranges below, with the plain square wave (``--lag 0``) for
comparison.

=============  =============================  ==============================
Corner         Three-level drive              Plain square wave
=============  =============================  ==============================
tt, 27 C       14.53 uA or more, 0.400-0.575  16.84 uA or more, 0.421-0.574
ss, -40 C      8.31 uA or more, 0.339-0.611   0.75 uA or more, -2.64-4.04
ff, 85 C       21.28 uA or more, 0.399-0.543  24.57 uA or more, 0.407-0.533
=============  =============================  ==============================

The three-level drive holds the current at every step, where the square
wave at ss falls to 0.75 uA when its third harmonic cancels the
fundamental. The exponent still moves with where the code grid falls
against 24 MHz. At ss the bank steps about 1.4 MHz a code near 24 MHz, so
a code that lands close to the crystal adds a single-tone term that grows
as N, and one that straddles it loses the square-root law, and the
exponent leaves 0.4 to 0.6 at some delays. At tt and ff it touches 0.40.
The row on the exponent is therefore at risk at every corner and is listed
as such until the model bench judges it.
