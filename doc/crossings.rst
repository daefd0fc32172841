..
   -------------------------------------------------------------------------
   crossings.rst : block benches at crossed corners
   -------------------------------------------------------------------------

Crossed corners
===============

1. Results at crossed corners
-----------------------------

The sign-off corners move process, supply, temperature and passives
together (tt, ss_1v62_m40 and ff_1v98_85). The ranges of the specification
also allow the crossings below, in which fast devices meet a low supply or
a cold die, slow devices meet a high supply, or the passives move against
the devices. Each block's shortest bench was run once at each crossing,
outside CI, before the corners were counted as closed.

The crossings are defined as follows.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 10 12 12

   * - Crossing
     - Process
     - VDD (V)
     - Temp (C)
     - Resistors
     - Capacitors
   * - ff_1v62_85
     - ff
     - 1.62
     - 85
     - low
     - low
   * - ff_1v98_m40
     - ff
     - 1.98
     - -40
     - low
     - low
   * - ss_1v98_85
     - ss
     - 1.98
     - 85
     - high
     - high
   * - ss_passives_low
     - ss
     - 1.62
     - -40
     - low
     - low
   * - ff_passives_high
     - ff
     - 1.98
     - 85
     - high
     - high

Every row is judged at the crossing's own supply and temperature only, with
the limits of the project's rows of the same figure. The pull row compares
against the same process at 1.8 V and 27 C, as in sign-off. The duty row
judges duty_pct of the slicer bench, with the limits of the clock row.
The chirp_lag row judges lag_low of the chirp bench (0.162 to 0.171 of a
period), as the sign-off row of the same name does.

The figures come from simulation of the schematic, except for the Pierce
core in the rn, bias and pull benches. There the core is extracted from
build/layout/xo_core.gds by Magic with coupling capacitance and no
resistance. The driver bench reads its own copy of the injection driver
schematic. Note that ``signoff sim`` labels every figure "schematic" in its
values file, including those of the extracted core.

Every crossing and bench gave the figures below, with the CPU time of each
run.

.. list-table::
   :header-rows: 1
   :widths: 16 8 52 10 8

   * - Crossing
     - Bench
     - Figures and limits
     - Result
     - CPU (s)
   * - ff_1v62_85
     - rn
     - rn 553.8077 ohm (at least 240)
     - met
     - 2.93
   * - ff_1v62_85
     - chirp
     - chirp_high 46.818 MHz (at least 25.2); chirp_low 11.8821 MHz (at most 22.8); chirp_floor 11.8821 MHz (at least 9); chirp_lag 0.166543 (at least 0.162, at most 0.171)
     - met
     - 43.54
   * - ff_1v62_85
     - driver
     - drive_ron 125.387 ohm (at most 150)
     - met
     - 8.12
   * - ff_1v62_85
     - bias
     - bias_start 1.477782 us (at most 5), 2 values from 0.54214 to 1.4778; bias_loop 0.5197002 (at most 0.9)
     - met
     - 17.76
   * - ff_1v62_85
     - slicer
     - duty 48.6708 % (at least 45, at most 55)
     - met
     - 25.48
   * - ff_1v62_85
     - pull
     - pull -1.134467 ppm (at least -10, at most 10)
     - met
     - 3.06
   * - ff_1v98_m40
     - rn
     - rn 592.8295 ohm (at least 240)
     - met
     - 3.57
   * - ff_1v98_m40
     - chirp
     - chirp_high 83.1904 MHz (at least 25.2); chirp_low 21.1577 MHz (at most 22.8); chirp_floor 21.1577 MHz (at least 9); chirp_lag 0.166807 (at least 0.162, at most 0.171)
     - met
     - 75.38
   * - ff_1v98_m40
     - driver
     - drive_ron 77.0887 ohm (at most 150)
     - met
     - 9.92
   * - ff_1v98_m40
     - bias
     - bias_start 1.271717 us (at most 5), 2 values from 0.33211 to 1.2717; bias_loop 0.5134592 (at most 0.9)
     - met
     - 43.18
   * - ff_1v98_m40
     - slicer
     - duty 50.49 % (at least 45, at most 55)
     - met
     - 24.55
   * - ff_1v98_m40
     - pull
     - pull 1.123218 ppm (at least -10, at most 10)
     - met
     - 4.35
   * - ss_1v98_85
     - rn
     - rn 358.0815 ohm (at least 240)
     - met
     - 2.93
   * - ss_1v98_85
     - chirp
     - chirp_high 55.3335 MHz (at least 25.2); chirp_low 9.67383 MHz (at most 22.8); chirp_floor 9.67383 MHz (at least 9); chirp_lag 0.161576 (at least 0.162, at most 0.171)
     - missed chirp_lag
     - 35.86
   * - ss_1v98_85
     - driver
     - drive_ron 119.893 ohm (at most 150)
     - met
     - 8.83
   * - ss_1v98_85
     - bias
     - bias_start 1.475316 us (at most 5), 2 values from 0.57274 to 1.4753; bias_loop 0.491198 (at most 0.9)
     - met
     - 21.20
   * - ss_1v98_85
     - slicer
     - duty 50.216 % (at least 45, at most 55)
     - met
     - 26.59
   * - ss_1v98_85
     - pull
     - pull -0.02374806 ppm (at least -10, at most 10)
     - met
     - 3.63
   * - ss_passives_low
     - rn
     - rn 605.1584 ohm (at least 240)
     - met
     - 2.96
   * - ss_passives_low
     - chirp
     - chirp_high 37.1626 MHz (at least 25.2); chirp_low 9.25054 MHz (at most 22.8); chirp_floor 9.25054 MHz (at least 9); chirp_lag 0.167614 (at least 0.162, at most 0.171)
     - met
     - 34.20
   * - ss_passives_low
     - driver
     - drive_ron 133.259 ohm (at most 150)
     - met
     - 7.91
   * - ss_passives_low
     - bias
     - bias_start 1.537636 us (at most 5), 2 values from 0.55714 to 1.5376; bias_loop 0.5113448 (at most 0.9)
     - met
     - 16.65
   * - ss_passives_low
     - slicer
     - duty 50.6557 % (at least 45, at most 55)
     - met
     - 26.42
   * - ss_passives_low
     - pull
     - pull -0.1204042 ppm (at least -10, at most 10)
     - met
     - 3.31
   * - ff_passives_high
     - rn
     - rn 341.9517 ohm (at least 240)
     - met
     - 3.39
   * - ff_passives_high
     - chirp
     - chirp_high 66.0736 MHz (at least 25.2); chirp_low 11.3757 MHz (at most 22.8); chirp_floor 11.3757 MHz (at least 9); chirp_lag 0.163294 (at least 0.162, at most 0.171)
     - met
     - 46.61
   * - ff_passives_high
     - driver
     - drive_ron 106.091 ohm (at most 150)
     - met
     - 8.32
   * - ff_passives_high
     - bias
     - bias_start 1.409367 us (at most 5), 2 values from 0.49656 to 1.4094; bias_loop 0.4951615 (at most 0.9)
     - met
     - 18.59
   * - ff_passives_high
     - slicer
     - duty 49.5181 % (at least 45, at most 55)
     - met
     - 25.19
   * - ff_passives_high
     - pull
     - pull 0.04416308 ppm (at least -10, at most 10)
     - met
     - 4.26

One limit is missed. At ss_1v98_85 the lag of CHIRP_LATE at bank code 63
is 0.1616 of a period, just below its lower limit of 0.162. Every other run
met its limits. The 30 runs took 558.7 s of CPU in all.

The lag falls with temperature and with supply, by about 0.004 from -40 to
85 C and by 0.0016 from 1.62 to 1.98 V at the slow process, and the window
of the row is 0.009 wide. At the sign-off corners it stays between 0.1629
and 0.1689. Moving the whole range up by narrowing the enable NAND put tt at
-40 C at the upper limit, so the NAND was kept and the miss at this
crossing was listed as open.

A third attempt widened the PMOS of the inverter that senses S4 for the
retiming flop from 2.52 to 3.3 um, so that it trips later on the rise of S4
and the lag at code 63 rises by about 0.001 at every corner; a width of
2.9 um gave only 0.16201 at ss_1v98_85. On 22 December 2026 the chirp
bench was run on the changed ring at each crossing (``signoff sim
crossings/tobkick_crossings.toml chirp --corner NAME --samples 0``) and at
the sign-off corners (``signoff sim signoff/tobkick.toml chirp --corner
NAME``), and the lag bench with its 20 mismatch samples at tt. The row
chirp_lag then reads:

===================  ========  =========
Where                Before    3.3 um
===================  ========  =========
ss_1v98_85           0.16158   0.16263
ff_passives_high     0.16329   0.16409
ff_1v62_85           0.16654   0.16784
ss_passives_low      0.16761   0.16859
ff_1v98_m40          0.16681   0.16790
tt, -40 C            0.16797   0.16908
ss_1v62_m40, -40 C   0.16892   0.16917
===================  ========  =========

Every crossing and corner is now within 0.162 to 0.171, and lag_mismatch
reads 0.16533 to 0.16842 over its 20 samples, so the change was kept. The
rows chirp_high, chirp_low and chirp_floor were met in the same runs at
every crossing. The other benches of the crossings were not rerun, since
the change moves only the sensing of S4 after the ring.

2. Commands
-----------

The runs were made on 22 December 2026 from the project's root, on the
ring with its final sizes, one ``signoff sim`` at a time. The layout was built first, then each bench was
run at each crossing under ``/usr/bin/time -f %U``, and the table was printed
from the logs:

.. code-block:: sh

   make layout
   crossings/run_crossings.sh
   python3 crossings/crossings_table.py

For each bench and crossing, the script runs exactly:

.. code-block:: sh

   signoff sim crossings/tobkick_crossings.toml BENCH --corner NAME --samples 0

The configuration is kept in crossings/ because CI runs only the
configurations in signoff/. Logs, values and CPU times are left in
build/crossings/.

3. READY count over small temperature steps
-------------------------------------------

The row ready_cycles counts rises of CLK_RAW from release to READY. The
qualifier needs at least 50 (two for its synchronisers and 48 for the
count), so the detector must qualify before the third rise after release
to meet the limit of 52. Where that falls moves with the crystal's phase
at release, so the row is checked at small steps of temperature, which
move the ring's timing and hence that phase. On 22 December 2026 the ready
bench, case 2 (1.21 mA), was run on the schematic core with the restore
block and the 10 fF detector capacitor, at 1 C steps (``signoff sim
signoff/tobkick.toml ready --corner C --at ready_case=2 --at temp=T
--samples 0``):

============  ==============  ============  ====================
Corner        Temp (C)        ready_cycles  QUAL after release
============  ==============  ============  ====================
tt            23 to 31        50 to 51      26 to 58 ns
ss_1v62_m40   -40 to -32      50 to 51      23 to 45 ns
ff_1v98_85    77 to 85        50 to 51      26 to 61 ns
============  ==============  ============  ====================

Every step met the row with at least one cycle to spare. Case 1 (20 uA)
gave no rise of READY within 68 rises of CLK_RAW at tt (27 and 30 C),
ss_1v62_m40 (-40 and -36 C) and ff_1v98_85 (85 and 80 C). These runs were
made while READY was still launched on the rise of CLK_RAW. After it moved
to the fall (Design failures, note 37), case 2 gave 51, 50 and 51 at tt and
27 C, ss_1v62_m40 and -40 C and ff_1v98_85 and 85 C, and case 1 gave no
rise at the same three points. On 23 December 2026, on commit 1c3912d,
case 2 was run again through ``signoff sim`` with the core as CI simulates
it, at 2 C steps: 51, 51, 51, 51 and 50 at tt and 23 to 31 C, 50, 50, 50,
51 and 50 at ss_1v62_m40 and -40 to -32 C, and 51 at each of 77 to 85 C at
ff_1v98_85.

Before the restore block, the CI run of commit ead5e07 gave 52 at tt, 53 at
ss_1v62_m40 and 56 at ff_1v98_85, with QUAL rising 152 to 264 ns after
release, because the pin means started far from the bias point (Design
failures, note 35). A run with a 1 ns ceiling is not a valid check of this
row (Design failures, note 31).
