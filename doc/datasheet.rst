..
   -------------------------------------------------------------------------
   datasheet.rst : Tobkick 24 MHz crystal oscillator datasheet
   -------------------------------------------------------------------------

Tobkick 24 MHz chirp-start crystal oscillator
=============================================

1. Description
--------------

Tobkick is a 24 MHz Pierce crystal oscillator for the SKY130 PDK. It is
built as the PLL reference of a duty-cycled processor, and starts by
self-timed chirp injection, so that a usable clock is available within
3 ms of enable at the worst corner. An NMOS common-source amplifier with a
PMOS current-source load and a poly feedback resistor sustains the crystal.
A beta-multiplier bias sets its current, so its transconductance follows a
resistor rather than a threshold.

At enable a five-stage ring with a 6-bit MIM bank, divided by two, drives
the crystal through two tristate drivers. The drivers take two phases of
the divided ring a sixth of a period apart and put a three-level wave
across the pins, which has no third harmonic. A sequencer steps the bank
from its lowest frequency (code 63) to its highest (code 0), holding each
code for N = NSEL + 1 cycles of the ring, and then releases the crystal to
the core. A switch across the pins brings them back to the core's bias
point just after release. An AC-coupled self-biased inverter slices XOUT
into the clock. A
clock-ready qualifier counts cycles that an amplitude detector on XOUT
qualifies, and then raises READY and opens a glitch-free clock gate on CLK.
During the growth a three-stage amplifier with inductive input impedance
adds to the core's negative resistance, and it hands over to the core
before READY, so the clock always comes from the one-stage core.

.. code-block:: text

    EN   NSEL[3:0]
     |      |         CODE[5:0], RING_EN    +------------------------------+
     |   +--v-----------+------------------>| ring: NAND + 4 inverters,    |
     +-->| tobkick_ctrl |<------------------| 6-bit MIM bank, divide by 2  |
     |   | sequencer    |  CHIRP            +---------------+--------------+
     |   | qualifier    |                                   | CHIRP, CHIRP_LATE
     |   +--^--^--^--+--+                                   |
     |      |  |  |  | DRV_EN                               |
     |      |  |  |  +--------------------+                 |
     |   +--+--|--|-+  VBP    +-----------v-----------------v-------------+
     +-->| bias     |-------->| xo_core: NMOS amplifier, PMOS source, R_F, |
     |   | (K = 4)  |         | C1 = C2 = 12 pF, three-level drivers       |
     |   +----------+         +-------------+---------------------+--------+
     |         |  |                     XIN |                     | XOUT
     |         |  |                   [ 24 MHz crystal, off chip ]|
     |         |  |         +--------------------+  XIN, XOUT     |
     |         |  | DRV_EN  | restore            |<---------------+
     |         |  |         +--------------------+                |
     |         |  |   QUAL  +--------------------+                |
     +---------|--+---------| ampdet             |<---------------+
     |         |            +--------------------+                |
     |         | CLK_RAW    +--------------------+                |
     +---------+------------| slicer, hd buffer  |<---------------+
                            +---------+----------+
                                      | CLK_RAW     READY
                               +------v-------------v---+
                               | clock gate (dlclkp)    |--> CLK
                               +------------------------+

2. Pins
-------

The top level ``tobkick`` (``ip/tobkick.spice``) has the pins below.

=========  =========  =========================================================
Pin        Direction  Function
=========  =========  =========================================================
VDD        supply     1.62 to 1.98 V
VSS        supply     ground
EN         input      enable, active high; low holds every block off
NSEL[3:0]  input      cycles of the ring a bank code, N = NSEL + 1 (1 to 16)
BOOST_EN   input      high (default) for the dual-mode start, low for the one-stage start
XIN        analog     crystal pin, gate of the core amplifier
XOUT       analog     crystal pin, drain of the core amplifier
CLK        output     24 MHz clock, held low until READY
READY      output     high once the clock is usable, low from the fall of EN
=========  =========  =========================================================

NSEL is sampled when EN and the internal BIAS_OK are both high, at the
release of the reset (section 3.1), and must be steady at that moment. It
can change at any other time without effect on the running chirp, and a
new value takes effect at the next enable. BOOST_EN is sampled in the same
way.

3. Operation
------------

3.1 Enable
~~~~~~~~~~

EN low holds every block off. No bias current flows, both drivers are in
high impedance, the ring and its divider are held, and CLK and READY are
low. When EN rises the bias starts and the core is enabled at once. After
an EN step or a supply ramp of 1 us, the bias block raises BIAS_OK once its
reference current has passed 95% of its final value. The sequencer, the
divider and the qualifier are reset asynchronously while EN and BIAS_OK are
not both high, so a supply ramp with EN tied high, or a brown-out, restarts
the chirp from code 63. NSEL passes a latch that is open during the reset
and closes at its release, so a chirp runs with the N present at its
release, also after a brown-out.

BIAS_OK compares half a copy of the reference current with a fixed sink
and relies on its own delay for the last part of the reference's rise. In
a supply ramp slower than that delay with EN tied high it can therefore
rise before the reference has reached 95%, while VDD is still below
1.62 V, and the chirp then runs on the rising supply. The chirp and
start-up figures of this datasheet hold for EN raised once VDD is within
1.62 to 1.98 V.

3.2 Chirp
~~~~~~~~~

When BIAS_OK rises the ring starts at code 63, its lowest frequency, and
the drivers put the three-level wave across the crystal. XIN is driven by
CHIRP AND CHIRP_LATE and XOUT by NOR(CHIRP, CHIRP_LATE), where CHIRP_LATE
lags CHIRP by a sixth of a period, so both pins sit low in the zero state.
The sequencer counts rising edges of CHIRP and lowers the code every N
edges. The injection time is t_CI = N times the sum of the code periods,
about 20 us at the typical corner with the default N = 6. The sweep covers
24 MHz with margin at every corner, so the ring needs no trim.

3.3 Release
~~~~~~~~~~~

After the N cycles of code 0 the sequencer sets done, which tristates the
drivers (DRV_EN low) and stops the ring. The crystal then holds the energy
of the chirp, and the core grows it at (abs(R_N) - R_m)/2L_m, slowing as
the amplifier compresses. Start-up ends at the later of 90% of the final
amplitude and the rise of READY. In the one-stage start (BOOST_EN low),
in the model of the CI run of commit bd0e1aa (24 December 2026), READY
rises first at every corner, at 0.55 ms at tt, 1.03 ms at ss_1v62_m40 and
0.36 ms at ff_1v98_85 with N = 6, so the start-up is the growth to 90%
amplitude. The dual-mode start of section 3.5 speeds that growth.

The drivers stop at any phase of the motional current, which then charges
C1 and C2 from where the chirp left them. The pin means can therefore start
up to I_m/(w C1) from the bias point, 0.67 V at 1.21 mA, and R_F alone
would take several microseconds to bring them back. The restore block joins
XIN and XOUT through about 3 kohm from the fall of DRV_EN, so the core
biases itself within about 50 ns, and opens over about 400 ns, slowly
against a crystal cycle, so that opening it leaves no offset of its own.
With the crystal pre-charged to 90% of the smallest final amplitude, the
READY bench counted 50 to 51 rises of CLK_RAW from release to READY, against
the count of 48 and 4 more, in schematic runs at 1 C steps over nine
temperatures at each corner on 22 December 2026 (Crossed corners, section
3). The detector qualified 23 to 61 ns after release in those runs. They
were made while READY was still launched on the rise of the slicer output;
after it moved to the fall (section 3.4), the CI runs of commits ca51141
and 6b76d04 on 23 December 2026 (extracted core) counted 50 to 51 at the
three corners,
and so did runs at 2 C steps over five temperatures at each corner on the
same day (Crossed corners, section 3).

3.4 READY
~~~~~~~~~

The qualifier runs on the slicer output in its own clock domain. It
synchronises done and the detector's output QUAL with two flops each, and
counts 48 cycles that the detector qualifies after done. Any cycle that the
detector does not qualify clears the count. It also synchronises BOOST_ON,
which the boost holds high while any of its stages runs, and holds the
count while BOOST_ON is high, so in the dual-mode start the count runs only
once the boost has stopped (section 3.5). The detector's storage node is
discharged while DRV_EN is high, because the chirp drives XOUT rail to
rail. When the count ends, READY rises at the next fall of the slicer
output, while the clock gate's latch is open, and the gate passes the next
whole pulse of the slicer output to CLK. READY stays high until EN or
BIAS_OK falls, which clears it at once.

3.5 Dual-mode start
~~~~~~~~~~~~~~~~~~~

With BOOST_EN high the qualifier raises BOOST 24 slicer cycles after it
sees done, about 1 us after release, once the restore switch has opened.
BOOST enables the boost, a three-stage amplifier from XIN to XOUT whose two
inner nodes are loaded by poly resistors and MIM capacitors, so that its
impedance is inductive at 24 MHz and cancels part of the crystal's shunt
capacitance. Its small-signal abs(R_N) with C_S = 2 pF is several times
that of the core. The boost takes its bias from its own node VBB, a copy
of the reference current, so it never loads VBP. Stage 3 is an AC-coupled
push-pull pair on XOUT, whose supply current rises with the crystal's
swing through the start, so the row boost_current of section 4, read at
the boost-mode operating point with the crystal at rest, is not the
current drawn during a start. While BOOST is low the boost draws no
current, its stage 1 coupling capacitor is shorted to XIN, so it does not
load the core, and its bias node is held at VSS.

The boost sequences its own stages from BOOST and a copy of BOOST delayed
by an RC of about 2 us: at the rise stages 1 and 2 start first and stage 3
is released 0.9 to 1.4 us later; at the fall stage 3 fades through its gate
coupling before stages 1 and 2 stop. XOUT therefore moves over microseconds
at both edges and VBP stays within 10 mV. BOOST_ON rises with BOOST and
falls when stages 1 and 2 stop, 1.7 us after the fall of BOOST at
ff_1v98_85 and 2.6 us at ss_1v62_m40, -40 C, in the handover_clock bench
(extracted core, CI run of commit ed16279), whose BOOST is high for about
7 us. After a BOOST of about 16 us, as long as the delay's RC needs to
charge fully, it fell 2.81 us after BOOST at ss_1v62_m40, -40 C (schematic
run of that bench with its qualifier built for 384 cycles, 24 December
2026).

BOOST falls 7200 slicer cycles (0.3 ms) after the first cycle that the
detector qualifies. The count is a time-out, so BOOST falls at every corner
and for every crystal. It is sized with the model at ff_1v98_85, where the
envelope reaches 90% of the core's final amplitude last, 261 us after the
first qualified cycle (model, CI run of commit 51e3c18). At the faster
corners the boost mode carries the crystal past its final amplitude before
the hand-over, up to 170% of it at ss_1v62_m40, and the excess decays after
READY; a threshold on XIN to end the boost earlier is not built. The
qualifier's count of 48 starts only after the hand-over and once BOOST_ON
has fallen, so READY and CLK come from the one-stage core, whose frequency
the pull row holds, after the mean of XOUT has settled from the boost's
fall. While stage 3 fades that mean is pulled down, and the slicer's duty
moves by several points until stages 1 and 2 stop. Over the 30 cycles
from READY the handover_clock bench read duties of 48.3 to 52.5% at every
corner and at -40, 27 and 85 C, in both pre-charge cases (extracted core,
CI run of commit bd0e1aa, 24 December 2026). EN low or BIAS_OK low clears
BOOST at once. With BOOST_EN low the hand-over counts as done at release
and the start is the one-stage start of section 3.3.

4. Electrical characteristics
-----------------------------

Every row below is held at the corners tt (1.8 V, 27 C), ss_1v62_m40
(slow, 1.62 V, -40 C, resistors and capacitors high) and ff_1v98_85 (fast,
1.98 V, 85 C, resistors and capacitors low), and at -40, 27 and 85 C where
the row says so. The Source column names what was simulated: the model
(Python, with its block runs at the same corner), the extracted core (the
drawn Pierce core and drivers extracted with their capacitance, the other
blocks from their schematics with estimated wire loads), the schematic
(every block from its schematic), the RTL or the gate netlist of the logic.
Rows beyond the specification's own are the project's, and stretch rows
gate nothing. The rows function and function_tt read the whole circuit's
growth 15 us after the release, where their words name 40 us. The envelope
is then still far below its final amplitude and growing, so the figure at
15 us is the smaller one and the stricter test of the limit of 1.02.

.. include:: datasheet_rows.rst

5. Typical curves
-----------------

.. include:: datasheet_curves.rst

6. Layout
---------

The drawn block is xo_core, the Pierce amplifier with its enable switches,
the feedback resistor, C1 and C2 and the two injection drivers. The NMOS
amplifier is placed in fingers between dummies, C1 and C2 are mirrored
arrays of 3 pF MIM units, and each driver sits beside the pin that it
drives. The block measures 173.16 um by 123.10 um (0.0213 mm2), and its
own sign-off configuration checks DRC, LVS and the extraction.

.. image:: xo_core_layout.png
   :width: 60%

7. Integration
--------------

7.1 Crystal
~~~~~~~~~~~

The design is sized for the crystal below, with the load of 6 pF that C1
and C2 give in series.

==============================  ==========
Parameter                       Value
==============================  ==========
Series resonance                24 MHz
Motional resistance R_m         60 ohm
Motional inductance L_m         39.789 mH
Motional capacitance C_m        1.1052 fF
Shunt capacitance C_S           2 pF
Quality factor                  1e5
==============================  ==========

The negative resistance falls with the shunt capacitance of the crystal and
its board. The table below gives abs(R_N) of the extracted core at the slow
corner, from ``signoff sim signoff/tobkick.toml rn --corner ss_1v62_m40
--at cs_pf=1,2,3,4,5,6 --at temp=-40,85`` (22 December 2026). A shunt
capacitance of up to 3 pF keeps abs(R_N) at 240 ohm or more, four times
R_m.

=========  ==================  =================
C_S (pF)   abs(R_N) at -40 C   abs(R_N) at 85 C
=========  ==================  =================
1          464.6               442.7
2          362.3               345.7
3          288.9               276.1
4          234.9               224.8
5          194.3               186.2
6          163.1               156.5
=========  ==================  =================

7.2 Choosing NSEL
~~~~~~~~~~~~~~~~~

A longer chirp injects more motional current, roughly as the square root
of t_CI, but the growth that follows takes most of the start-up, so the
start-up falls only slowly with N. In the table below (model, CI run of
commit bd0e1aa, 24 December 2026) the dual-mode start meets its 0.9 ms at
every N and corner, from 0.331 to 0.423 ms, and moves by at most 0.07 ms
over N, because a longer chirp adds its own length while the boost mode
makes up for a smaller injected current within tens of microseconds. In the one-stage
start N = 1 and N = 2 (NSEL = 0 and 1) miss the 3 ms limit at ss_1v62_m40
with 3.09 and 3.00 ms, and every N from 3 to 16 meets it. The default
NSEL = 5 (N = 6) gives 0.364 ms in the dual-mode start and 2.83 ms in the
one-stage start at ss_1v62_m40.

.. include:: datasheet_nsel.rst
