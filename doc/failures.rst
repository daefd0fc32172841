..
   -------------------------------------------------------------------------
   failures.rst : design failures met, with cause and fix
   -------------------------------------------------------------------------

Design failures
===============

Each failure met while designing is kept here with its cause and its fix.
The figures come from schematic simulations made while each block was
designed, with ``signoff sim`` at one corner or plain ngspice decks, unless
a CI run of 21 December 2026 is named. Those design runs are not kept.

1. Sequencer counted extra chirp edges
--------------------------------------

In the first run of the sequencer through d_cosim behind kit buffers, the
codes stepped every four or five chirp cycles instead of every six with
NSEL = 5. The input bridges had a band between their low and high
thresholds, and a pin passing through it gave the RTL an unknown value.
Both the change to unknown and the change out of it count as rising edges
in Verilog. The bridges now use one threshold with no band.

2. Bias operating point failed at the slow corner
-------------------------------------------------

A sink NMOS of l=20 in the BIAS_OK detector made every operating-point
method fail at ss, and l=80 has no model bin. The sink is now four l=16
devices in series, and the start-up pull-up is l=16.

3. Bias settled in a low-current state at ss, -40 C
---------------------------------------------------

The first start-up device ran from VBP to VBN. At ss and -40 C VBP sits
below VBN, so the device shorted the two in a stable low-current state and
rn read 12 ohm. The start-up device now pulls VBP to VSS while the diode
NMOS carries no current.

4. BIAS_OK pulsed at the edge of EN
-----------------------------------

The long-channel sink of the current detector was gated by EN, and its
gate capacitance coupled the EN edge into the detector node. BIAS_OK also
rose at only 81% of the final current. The sink gates are tied to VDD, and
a stage that rises slowly and falls fast follows the detector.

5. Pull figure came out in 4 ppm steps
--------------------------------------

ngspice shell variables hold six digits, so the absolute frequency lost
resolution when it was carried between plots. The bench carries the offset
from 24 MHz instead.

6. Comparisons in .control read as redirection
----------------------------------------------

The characters ``<`` and ``>`` in a .control expression are taken as file
redirection, which silently broke a check and left an empty file behind.
The benches use ``lt``, ``gt`` and ``eq``.

7. Crystal pre-charge pulled XIN to 231 V
-----------------------------------------

An ``.ic`` on the node between the motional inductor and capacitor holds
that node during the operating point, and the inductor and R_m carry it
onto XIN. The pre-charged crystal now starts with a current source across
the inductor that steps to zero 1 ps after the start, so the motional
current is set without ``uic`` and the rest of the circuit starts from its
own operating point.

8. Injection driver leaked 3.2 uA at ff, 85 C
---------------------------------------------

The standard PMOS at minimum length leaks about 44 nA/um there with the
output at 0 V, which through R_F would shift XIN by hundreds of millivolts
after release. Every driver PMOS is HVT, which cuts the leakage to 1.7 nA.
The output PMOS grew from 72 um to 100 um to keep its on-resistance.

9. Driver bench stalled at a slow edge
--------------------------------------

The driver bench stopped with "Timestep too small" at the 100 ns edge of
the static chirp at ss and ff. The cause was not found. The step is capped
at 50 ps, and the bench fails when the transient ends early, because a
partial run had still printed a leakage figure.

10. Slicer duty cycle at 54%
----------------------------

A plain inverter of standard devices at L = 0.5 had its trip point 120 to
190 mV below VDD/2, and the feedback resistor biases the clipping stage at
the mean of its output, so the duty cycle moved to 54.4% at tt. An LVT
PMOS with a standard NMOS at L = 0.7 keeps the trip point within 51 mV of
VDD/2 over the corners, for 49.3 to 50.9%.

11. Slicer input capacitance too high at cap high
-------------------------------------------------

With a 250 fF coupling capacitor the slicer input came to 283 fF at ss,
cap high. The coupling capacitor is 200 fF, for 235 fF at worst.

12. Ring too fast, then too slow with bottom-plate loads
--------------------------------------------------------

Minimum inverters with no fixed capacitor left about 15 fF a node, and
code 0 ran at 298 MHz after the divider. The ring uses 0.35 um channels
and a fixed MIM capacitor on each node. Adding the wire loads of the
floating bottom plates then pulled code 0 from 63.5 to 53.3 MHz at tt, so
the fixed capacitor was shrunk from 3.3 to 2.9 um.

13. Code 63 near the chirp_low limit at ff, -40 C
-------------------------------------------------

At 1.98 V the ring is fastest cold, not hot. With 1.05 um bank units code
63 came to 22.06 MHz at ff, -40 C, only 3% inside 22.8 MHz. The unit is
1.1 um, for 20.45 MHz.

14. Code 63 below 9 MHz at ss
-----------------------------

The plain ring gives code 63 at 5.30 to 5.75 MHz at ss, below the 9 MHz
floor that keeps the third harmonic of the chirp away from 24 MHz. Its
spread of 3.5 to 3.9 times from ss to ff comes from the transistors, the
supply and the edge term of the small MIM units, and the rows allow at
most 2.53 times. A second ring, with each stage charging its node through
a res_high_po resistor so that passives set the delay, narrowed the spread
to 2.8 times but reached only 7.5 MHz at ss, -40 C, missed chirp_high
there (24.97 MHz), and stopped oscillating at ff, 85 C, code 0, where the
two resistors held every node near mid-supply. The plain ring is kept and
the floor stays open.

15. Whole-circuit runs far over their CPU budget
------------------------------------------------

The first xo run at tt took 2107 s of CPU, against a budget of 15 minutes
at ss. Every kit MOSFET costs about 5 us an iteration in this ngspice, and
the crystal needs a step of 0.2 ns over about 60 us. The kit buffers on the
static inputs of the sequencer were removed and its output buffers made
buf_1, which cut the circuit from 244 to 204 MOSFETs. In the CI runs of
21 December 2026 the xo bench took 1466 to 1551 s of CPU at tt and 1834 to
1873 s at ss, still over its budget, and CI took 45 to 47 minutes against
its 30-minute aim.

16. Icarus left ahead of ngspice in the power-up bench
------------------------------------------------------

With a free step of up to 10 ns, four of the nine power-up runs printed
"time reversal in Icarus Shim VPI". ngspice had rejected a step after the
sequencer had already advanced to its end, and backed up by 0.6 to 1 ns,
which ngspice then counts as an error. The sequencer's time resolution is
now 1 ns and the power-up bench holds its step to 1 ns, so no rejected step
can back up by more than one tick of the RTL. The bench uses Gear
integration, because it does not measure the crystal.

17. Second phase lagged by 0.18 of a period
-------------------------------------------

With the fifth stage carrying twice the capacitance of the others, the
retiming flop on S4 gave CHIRP_LATE a lag of 0.173 at code 0 and 0.181 at
code 63 at tt, not a sixth. The slow edge of S5 slowed the enable NAND,
which lies on the path from the rise of S5 to the rise of S4, so the
first four stages took more than two thirds of the half period. The NAND's
NMOS were widened from 0.84 to 1.7 um, which brought the lag at code 63 to
0.164 to 0.169 over the corners and temperatures.

18. Retiming flop and divider missed captures
---------------------------------------------

At ff, 27 C the retiming flop, clocked straight from S4, once kept its
output through a rising clock edge, and after the flop clocks were
buffered the divider once skipped a toggle. Each lost edge put CHIRP_LATE a
whole cycle out of step with CHIRP in the measurement. The ring edges last
up to 10 ns at code 63, far beyond the clock slew of a kit flop, so both
flops are now clocked through a kit buffer. The remaining misses came from
the simulator's step control, not from the circuit: the chirp bench ran
with the default transient error tolerance (trtol of 7), and a single step
across a flop's internal transition settled in the old state. The bench now
sets trtol to 1, as ngspice does itself in every run with d_cosim, and the
flops capture at every edge.

19. Plain ngspice reruns disagreed with the sign-off runs
---------------------------------------------------------

A run deck copied out of a sign-off run folder and rerun with plain ngspice
gave a different lag (0.1628 against 0.1654) at the same corner. The
sign-off runs read a .spiceinit through SPICE_USERINIT_DIR that selects
ngspice's HSPICE compatibility mode, and the plain rerun did not. Debug
reruns now set SPICE_USERINIT_DIR to the run's own spice folder.

20. Lag below its window at ss, 1.98 V, 85 C
--------------------------------------------

At the crossing of slow devices with the highest supply and temperature
the lag of CHIRP_LATE at code 63 came to 0.1605, under the 0.162 limit of
chirp_lag, although every sign-off corner gave 0.1639 to 0.1685. The lag
falls with temperature and supply. A ring-style inverter in place of the
kit buffer ahead of each flop clock changed nothing, so the drift lies in
the ring itself, most likely in the enable NAND's response to the slow
edge of S5. Narrowing the NAND to 1.55 um moved every figure up by about
0.002 and put tt at -40 C to 0.1709, so 1.7 um was kept and the crossing is
listed as open. The larger ring devices of the next note moved the figure
at this crossing to 0.1616, still under the limit.

21. Lag spread of 0.0036 under mismatch
---------------------------------------

Twenty mismatch samples of the lag bench at tt gave 0.160 to 0.173, with
a sigma of 0.0036 of a period, and four samples fell outside 0.162 to
0.171. Ideal capacitors in place of the bank's MIM units left the sigma at
0.0035, so the capacitors were not the cause. Doubling the width and
length of every ring device cut it only to 0.0030. The rest came from the
kit buffers that sense S4 and S5 for the flop clocks: a threshold offset
of a few tens of millivolts on an edge of several nanoseconds moves the
clock by a hundred picoseconds or more. Each buffer became a ring-style
inverter of 2.6 um2 of gate followed by a kit inverter, which with the
doubled ring devices brought the sigma to 0.0009 and every sample within
0.165 to 0.168. The fixed bank capacitor was shrunk from 2.6 to 1.4 um to
make room for the larger devices at code 0.

22. Injected current at ss set by the third harmonic's phase
------------------------------------------------------------

With a plain square-wave drive the xo bench at ss_1v62_m40 gave 20.6, 16.4
and 6.9 uA at -40, -38 and -36 C, because the chirp's third harmonic
crossed 24 MHz and added to or cancelled the fundamental with a phase that
a 0.05% change of ring delay reverses. With the three-level drive and the
final ring the same three runs (``signoff sim signoff/tobkick.toml xo
--corner ss_1v62_m40 --at temp=-40``, then -38 and -36, on the schematic
core, 22 December 2026) gave 9.08, 9.16 and 9.36 uA, with growth of 1.165
in each. The crystal integration at the same corner gives 8.76 to 9.75 uA
over eight delay steps.

23. Extracted core tripled the whole-circuit run time
-----------------------------------------------------

With the layout key in place, the whole-circuit benches simulated Magic's
netlist of the core, which writes every finger as a device of its own: 192
MOSFETs where the schematic has 43 with nf. The xo bench at tt passed
26 CPU-minutes without finishing, and the bias bench, which holds three
copies of the core, went from 5 s to over 8 minutes. Parallel fingers with
the same model, size and nets are now merged back into one device with nf
by ``tools/merge_fingers.py`` (make target ``extracted``), and the merged
netlist, with every extracted capacitor, is the one the configuration
simulates. rn at tt, 27 C reads 452.95 ohm on it against 453.06 ohm on the
unmerged netlist.

24. Bias bench stalled under mismatch
-------------------------------------

In whole sign-off runs on 22 December 2026 the bias bench at tt, mismatch
samples 1 and 17, stayed in its transient for minutes where the other
samples took about 5 s. Copied out of the run folder with the sign-off
.spiceinit, sample 1 stalled every time between 0.9 and 1.0 us, near the
end of the 1 us supply ramp, and whether it stalled depended on the stop
time and the step ceiling (a stop at 0.97 us finished, 0.95 us did not).
The cause inside the trapezoidal run was not found. With Gear integration both samples finish in 3 to 4 s with
the same start-up times, so the bench uses Gear, which is harmless there
because it simulates no crystal. The bench also has a time limit of
3 minutes, so a stall fails its run at once instead of holding CI.

25. Extraction and sign-off shared a folder
-------------------------------------------

The make target that extracts the core ran ``signoff extract`` with its
default folder, build/signoff/xo_core, which ``signoff run`` of the core's
own configuration then refused as holding files it had not written. The
extraction now keeps its logs in build/extract.

26. Duty cycle read before the core had settled at ss
-----------------------------------------------------

With the clock bench cut to 3 us after done, and duty read from 2 us after
done, the duty row read 45.26% at ss_1v62_m40, only 0.26 points inside its
limit, against 51.8% at tt. A run held 6 us after done showed the duty at
ss dipping to 45.0% 2 us after release and settling to 52.2 to 52.3% only
from 4.5 us on, while the core recovers its bias point through R_F, which
is slowest at ss with high resistors. The bench now runs 5.5 us after done
and reads duty and power from 4.5 us after done. The old reading from 2 us
had hidden this at ss as well.

27. Detector qualified the bias step at release
-----------------------------------------------

The first amplitude detector compared the mean current of an NMOS, its gate
coupled to XOUT through 200 fF and biased at a replica's gate through
110 kohm, with four replica units. With the crystal pre-charged at 20 uA,
QUAL rose for about 300 ns after release at tt. XOUT has no settled bias at
release: the core pulls it from the drivers' low state to the supply within
about 100 ns and holds it there for 1 to 1.5 us, and the coupled step looked
like amplitude to the NMOS. At ff, 1.21 mA, the mean of XOUT fell at
release instead, so neither polarity of detector alone was safe. The
detector now senses the low swing with a PMOS, and its coupling cap is
disconnected from XOUT and held at VSS while DRV_EN is high or EN is low.
At release XOUT starts from the drivers' low state, so every later move of
its mean is a rise, which holds the PMOS off.

28. Replica gate pushed by the release step at ss
-------------------------------------------------

With the coupling cap held at VSS until release, the rise of XOUT to
1.4 V at ss_1v62_m40 put about 280 fC through the bias resistor into the
replica's gate, which moved up by 0.12 V on 2 pF and recovered only at the
replica current, in about 1.4 us. At 1.21 mA QUAL then rose 640 ns after
release and READY came 62 rises of CLK_RAW after it (limit 52). The
replica now runs at twice the unit current with 4 pF on its gate, the
comparison is made at 1.5 times the resting current instead of 4 times, the
bias resistor is 33 kohm (8 ns with the coupling cap) and the comparison
node has 50 fF, which brought QUAL to 170 ns and READY to 51 rises there.

29. Large-signal R_N did not settle deep in compression
-------------------------------------------------------

In the first staircase of the model's R_N runs, the level of 2.77 mA at
ss_1v62_m40, where abs(R_N) is near 10 ohm, changed by a ratio of 0.98 from one
window to the next, so its settled value could not be extrapolated and the
bench failed. The bias point moves through R_F, and far into compression
it settles much more slowly than the 1.6 to 2 us seen near the final
amplitude. The staircase now ends at 2.1 mA, which brackets the final
amplitude at every corner, and the levels above the second one under R_m
are left out.

30. Noise spectra were not in the current plot
----------------------------------------------

After the second noise analysis of the model's noise run, ngspice leaves
the integrated noise as the current plot, and writing onoise_spectrum
failed with "no such vector". The run selects the spectra by name.

31. A 1 ns step ceiling moved the release and the duty at ff
------------------------------------------------------------

To cut the CPU time of CI, the clock and READY benches were run with a
step ceiling of 1 ns, the sequencer's time resolution, instead of 0.5 ns.
At tt duty moved by 0.08 points, but the CI run of commit c04e96c gave
ready_cycles of 54 at ff_1v98_85 (limit 52, 51 at 0.5 ns), because the
slicer's first edges and the detector's rise just after release moved, and
duty of 46.8% at ff_1v98_85 instead of 51.5%. Both benches are back at
0.5 ns. A ceiling is now checked at ff as well as at tt before it is kept.

32. KLU at 0.5 ns dropped a pulse of the gated clock at ff
----------------------------------------------------------

With the KLU solver, the clock bench at ff_1v98_85 showed CLK low through
one whole cycle 5.1 us after done while CLK_RAW pulsed and READY stayed
high, so duty read 46.98% instead of 51.49%. The kit clock gate cannot drop
a pulse with its enable held high, and the same run at 0.25 ns with KLU,
or at 0.5 ns with the default solver, gave 51.48 and 51.49% with every
pulse present, so this is an error of the integration and not of the
circuit. The clock bench kept the default solver; the benches that use
KLU were compared with the default solver on their own figures. Once the
ceiling was 0.25 ns (note 38), the clock bench moved to KLU as well: on 23
December 2026 its three corners and 20 mismatch samples kept every pulse,
and duty moved by 0.03 points at most against the default solver.

33. The lag fix moved two phase-dependent rows out of their limits
------------------------------------------------------------------

Widening the PMOS of the S4 sensing inverter from 2.52 to 3.3 um met
chirp_lag at every crossed corner, but it moved the lag, and with it the
chirp's timing, by 0.001 of a period. In the CI run of commit ead5e07
model_sqrt read 0.630 at ss_1v62_m40 (0.534 before; limit 0.6) and
ready_cycles read 53 at ss_1v62_m40 and 56 at ff_1v98_85 (51 before; limit
52). Cause: both figures depend on phases of the chirp, the exponent on
where the codes fall against 24 MHz and the READY count on the crystal's
phase at release, and earlier steps of ring delay had already shown
model_sqrt at ss ranging 0.507 to 0.653. The passes before the change held
at those corners only. No fix is made yet: both rows, and the planted bank
fault that model_sqrt must catch, are listed as unmet.

34. The gated clock lost a pulse at ff with the default solver
--------------------------------------------------------------

In the CI runs of commits ead5e07 and 339ca1e the clock bench at
ff_1v98_85 (default solver, 0.5 ns) showed CLK low through one crystal
cycle about 5.0 us after done, as the KLU run of note 32 had, and duty read
49.3%. The same deck rerun with the latch node of the clock gate, CLK_RAW
and READY saved kept every pulse, with READY and the latch node high
throughout, so no cause in the circuit was seen. The cause is not found and
no fix is made; the item is listed as open.

35. The pin means started far from the bias point after release
---------------------------------------------------------------

The row ready_cycles read 52 to 56 in the CI run of commit ead5e07. In a
ready run at ff_1v98_85 with the pins saved, XIN swung about a mean of
1.15 V and XOUT was clipped at ground with a swing of only 0.5 V for
several hundred ns after release, so QUAL rose 264 ns after release. Cause:
the drivers stop at any phase of the motional current, which then charges
C1 and C2 from where the chirp left them, so each pin mean starts up to
I_m/(w C1), 0.67 V at 1.21 mA, from the bias point and returns only through
R_F with a time constant of 2.4 us. The same offset held the clock bench's
window 4.5 us after done. Fix: the restore block joins XIN and XOUT from
the fall of DRV_EN and opens over about 400 ns, so the core self-biases
within about 50 ns. An NMOS-only switch still left the means 0.9 V apart
for 250 ns at ss_1v62_m40, where the pins sit too high for it, so a PMOS
path was added. With that switch, releases that left the first swing
short still gave QUAL after the second rise of CLK_RAW and a count of 52,
with the detector's storage capacitor at 50 fF (ss_1v62_m40, -38 C) and at
32 fF (ff_1v98_85, 77 and 83 C). It went to 10 fF, so that one full swing
after release trips QUAL.

36. The lost pulse of the gated clock was not seen again
--------------------------------------------------------

After the restore block (note 35) the clock bench, still running 5.5 us
after done, kept every pulse of CLK from READY to its end at tt,
ss_1v62_m40, and ff_1v98_85 at 83 to 87 C in 1 C steps, with the duty of
each cycle between 50.4 and 52.7% (schematic runs of 22 December 2026,
made before the block's three 2 fF wire loads were added).
The pulse of notes 32 and 34 was lost while the core's bias was still
recovering from release, which the restore block now ends within about
50 ns, but that this was the cause is not shown. The clock bench now runs
3.6 us after done and counts every period of CLK from READY outside half
to one and a half crystal periods (rows clock_cycles and
clock_cycles_mismatch), so a lost pulse fails a row instead of moving the
duty.

37. READY raced the clock gate's latch
--------------------------------------

In the CI run of commit 0718423 the new row clock_cycles_mismatch read 1 at
tt, sample 1: CLK gave a 1.6 V spike 19 ns after READY, at the fall of the
pulse on which READY rose, so the first gated period was 20.4 ns. In
sample 19 the first gated pulse began before READY had crossed mid-supply.
Cause: READY was launched on the rise of CLK_RAW, the same edge on which
the kit clock gate's latch closes, so it arrived within that latch's hold
window, and the outcome turned on device mismatch. The earlier runs had
not looked at single periods, and the duty row averages them. Fix: the
qualifier launches READY from a flop on the fall of CLK_RAW, while the
latch is open and CLK_RAW is low, so the first gated pulse is the next
whole one, as before, and READY rises half a cycle later.

38. The lost pulse was ringing of the trapezoidal rule
------------------------------------------------------

After the fix of note 37 a run of the clock bench at tt lost one pulse of
CLK 3.4 us after done in mismatch sample 3, with READY steady high and
every pulse of CLK_RAW present. A rerun of that sample's deck with the
latch node of the kit clock gate saved showed the node falling at the rise
of CLK_RAW and coming back at its fall, and the node and CLK ringing with
a period of two time steps afterwards. Cause: at the 0.5 ns step ceiling
the trapezoidal rule rang on the gate's small internal nodes at an edge,
and the ringing flipped its latch. The reruns of that deck lost the same
pulse every time, with or without more nodes saved, when ngspice started
with the same start-up file as ``signoff``. Plain reruns without that file
(another compatibility mode) kept the pulse, so a rerun outside
``signoff`` is no check of this failure. A damping factor of 0.45 on the
trapezoidal rule (xmu) kept READY from ever rising, because it also damped
the crystal. Fix: the clock bench runs at a 0.25 ns ceiling, where the same
deck kept every pulse for 12% more time.

39. The start-up sweep failed on a missed row
---------------------------------------------

On 23 December 2026 ``make startup-sweep`` on commit ca51141 stopped with
an error after it had written its table and plot with a start-up for all
48 cases. Cause: the sweep took the exit status of ``signoff sim`` as the
model bench's own. That status is also non-zero when a row of the bench is
missed, and model_sqrt is missed at ss_1v62_m40. Fix: a corner is judged
by the record that its model bench wrote, and the sweep fails only where a
case has no start-up. A test runs the sweep on whole records and on a
missing one.

40. A driver taper that did not taper the drive
-----------------------------------------------

An exponent candidate evaluated on 22 December 2026 split each driver into
four legs and enabled one more a code from code 63. In the crystal
integration it held model_sqrt by about 0.04 and was listed as the one way
out. Cause: that evaluation scaled the drive voltage with the number of
legs. Fewer legs raise only R_on, which is in series with an arm whose
reactance away from 24 MHz is many kilohms, and on the circuit each pin is
still pulled rail to rail through its 12 pF. With R_on four times larger on
the first three codes, the integration moved the exponent by under 0.001.
Fix: the candidate is withdrawn from the pending list and the chirp
integration note (section 6), and tapers by the lag of CHIRP_LATE were
evaluated in its place. None holds the row.

41. The model bench stopped at its time limit on a slower machine
-----------------------------------------------------------------

A whole run of commit 26e36c1 on another machine of the same kind stopped
the model bench at its limit of 20 minutes at all three corners, at
ss_1v62_m40 during the whole-circuit chirp run and at tt and ff_1v98_85
during the detector's run, so the start-up rows could not be judged. That
machine ran the same decks about two times slower alone and about four
times slower with eight runs under way, and the limit had been set at
about three times the model's run on the machine where it was measured.
The xo runs took up to 72 minutes there. Fix: every bench's limit, and the
time-out of each of the model's block runs, is now at least four times the
longest run measured here, and the model bench costs less (device bypass
on its chirp run). The planted model fault now reruns the model once, at
tt, instead of three times (Simulation cost).

42. The powerup bench held a 1 ns step over a quiet ramp
--------------------------------------------------------

In the 100 us supply ramp of the powerup bench nothing switches until the
supply passes about 1.1 V after 60 us, yet the run took a time point every
nanosecond, 129,000 in all at tt, because the step ceiling had been set to
the sequencer's time resolution against a time reversal in the Icarus
shim. Cause: the ceiling was taken from the tool's rule without a trial.
Fix: at a 10 ns ceiling all nine runs gave the same first code and count
of done and printed no time reversal, with 31,000 time points at tt. The
chirp on the ramp ends about 1 us earlier than at 1 ns (13.1 against
14.2 us at tt), which no row of this bench measures.

43. A bank fault that the model caught only at some ring delays
---------------------------------------------------------------

A copy-paste slip of the bank, the switch of bit 2 gated by CODE1, was
first chosen as the planted model fault for a row of the exponent at tt.
The transistor run gave 0.190 at tt, outside 0.4 to 0.6, but the crystal
integration on that run's own periods put the exponent back inside the
window at 16 of 41 ring-delay steps from -1% to +1%. The integration on
linear periods had put it outside at every step. Cause: like model_sqrt
itself, an exponent moves with where the codes fall against 24 MHz, and
the faulty chirp's measured periods differ by up to 4% from the fault-free
periods rearranged by the slip. Fix: the planted model fault is a bias resistor drawn at twice its
length, which slows the growth at every phase and which the start-up row
at tt catches with 3.67 ms against 3 ms. The swap of bank bits 0 and 5
before it could not be judged while model_sqrt fails at ss_1v62_m40.

44. NSEL was read live during the chirp
---------------------------------------

The sequencer compared its count with the NSEL pins at every chirp cycle,
so a change of NSEL in mid-chirp changed N for the rest of the chirp (a
change from 5 to 1 at tt shortened the chirp to 9.7 us). Fix: NSEL passes
a latch that is open while the reset is asserted and closes at its
release, so a chirp runs with the N present at its start. The logic's
self-checking bench changes NSEL at random during chirps, and gave 169,937
failures on the old RTL.

45. The boost's bias loop relaxed through R_F in large signal
-------------------------------------------------------------

A first cut of the boost had its two coupling corners, into stage 2 and
into stage 3, close together. At 300 to 600 uA of drive at ss_1v62_m40 the
slow loop through R_F and both corners relaxed, XOUT was pulled to VSS and
abs(R_N) of the boost mode fell to 50 ohm. Fix: the corners are set far
apart, about 4 MHz into stage 2 and 0.2 MHz into stage 3. The
large-signal curve is then monotonic, 599 ohm at 1.21 mA at ss_1v62_m40.

46. The qualifier of the handover deck started unknown
------------------------------------------------------

The handover deck first held EN high from the operating point, so the
reset of the qualifier RTL in d_cosim never fell. Its registers stayed
unknown, and neither BOOST nor READY rose in 8 us while CLK_RAW ran.
Cause: the logic is only defined after one assertion of its reset, which
a real start gives at EN low. Fix: the qualifier's reset is the AND of
BIAS_OK and its own copy of EN, which rises at 0.1 us, while the blocks
still start from their operating point.

47. The VBP excursion read the carrier's ripple
-----------------------------------------------

The handover bench first took the largest departure of VBP from its value
20 ns before each BOOST edge. With 1.0 mA in the crystal, XOUT couples
about 20 mV of 24 MHz ripple into VBP through the core PMOS at any time,
so the figure read 62 mV whatever the edge did. Fix: the figure is the
departure of the one-period mean of VBP from its mean over the period
before the edge. It then read 27.0 mV at the rise of BOOST and 15.0 mV at
its fall at tt, a blip of about 100 ns.

48. The boost staircase drifted below the settling test
-------------------------------------------------------

The model's R_N staircase with BOOST high stopped at its first level,
whose three windows at tt gave -4159.3, -4162.1 and -4167.5 ohm, changes
that grow and so do not extrapolate, where the test takes a change of 1e-4
as settled. Cause: the mean of the second inner node follows the envelope
and reaches the stage 3 gates through their coupling, so from 50 to 300 uA
the windows of one level differ by 5 to 21%, while from 690 uA up they
agree within about 1%. Fix: in the boost mode the last window is taken
where the windows differ by under 30%. The growth runs pre-charged near
50% and 80% of the final amplitude check the curve against transistors
where most of the boost mode's time is spent. A stage 2 whose mean output
does not move (a differential or push-pull stage) would remove the drift
and was not tried.

49. The boost collapsed the bias at 500 uA at ss_1v62_m40
---------------------------------------------------------

With stage 1's gate on XIN, the staircase at ss_1v62_m40 lost the negative
resistance at 520 and 600 uA (-139 ohm, XIN mean 0.38 V). Cause: a
positive loop through R_F. The XIN mean falls and starves stage 1, stage 2
rectifies less and the mean of N2 rises, that step passes to both stage 3
gates, the NMOS pulls harder and the PMOS lets go, and XOUT and through R_F
XIN fall further. Fix: stage 1 is AC-coupled at 50 kHz and biased from the
diode gate, and the stage 3 corner moved from 0.2 to 0.1 MHz. The
staircase then read 1479 to 1457 ohm at 520 uA.

50. The boost kicks VBP by 27 mV at its rise
--------------------------------------------

VBB sits at VDD while the boost is off, so stage 2 and the stage 3
reference overshoot at turn-on, and the step of N2 passes through the
stage 3 coupling while stage 3 turns on. XOUT jumps to about 1.7 V and
couples into VBP through the core PMOS: 27.0 mV at the rise of BOOST and
15.0 mV at its fall at tt on the handover deck, before the fix of note 49,
against 10 mV. Attempts: ramped source switches alone gave 16 mV on a
BOOST step deck at tt; a sequenced turn-on (the diode gate on a node of
its own held at VSS while off, stage 3 ramped on at its sources after
stages 1 and 2 by two RC delays, and ramped off first) gave 5.1, 4.5 and
5.9 mV at tt, ss_1v62_m40 and ff_1v98_85, but its stage 3 source switches
brought the collapse of note 49 back at ss_1v62_m40, and merged with the
fix of note 49 it gave 6.5 mV at tt while the staircase at ss_1v62_m40
lost its negative resistance at 450 and 520 uA (-132 ohm, XIN mean
0.36 V), so it was not kept. The row handover_vbp is on the pending list.

51. The logic bench waited a fixed margin for READY
---------------------------------------------------

With the hand-over count raised from 4800 to 9600, the self-checking bench
reported READY missing in 4 cases. Cause: it waited the hand-over count
plus 58 crystal periods for READY, while its slicer periods drift by a
random 2 ns a half period, which over 9600 cycles exceeds the margin.
Fix: the wait grows with the count, by a thirty-second of it.

52. The model read the boost mode's reactance as unsettled
----------------------------------------------------------

In the CI run of commit 5a0fe88 the model's dual-mode start was not found
at ss_1v62_m40: the three windows of the 50 uA level gave a reactance of
-1090, -2963 and -1457 ohm, while the resistance read 6989 to 6988 ohm.
Cause: the inductive part of the boost mode resonates with C_S near 24 MHz,
so its reactance swings between windows, and the staircase settled the
reactance as well as the resistance. Fix: in the boost mode only the
resistance, which alone enters the growth, is settled.

53. The boost's stage 1 coupling slowed the bias recovery after release
-----------------------------------------------------------------------

In the same run the model's whole-circuit chirp at ff_1v98_85 failed its
check that XIN returns within 20 mV of its bias within 3 us of release.
Cause: with BOOST low the 3 pF coupling capacitor of stage 1 joined XIN
to a gate node held only through 1.06 Mohm, so the step of XIN at release
relaxed through that resistor over microseconds. Fix: the gate node is
held at VSS while BOOST is low. A direct run of the same chirp deck then
recovered in 1.67 us. The capacitor now loads XIN by its full 3 pF, and
abs(R_N) of the core at ss_1v62_m40 fell from 340 to 358 ohm to 293 to
299 ohm (limit 240).

54. The boost threshold estimate met the rails
----------------------------------------------

Direct model runs at tt and ff_1v98_85 of commit 2908a27 stopped the
dual-mode start at the threshold estimate, because the XOUT swing of the
boost staircase stops rising where XOUT meets the rails, while the
estimate required a rising swing over every level. Fix: the estimate uses
the levels up to the first that does not swing further. The same runs gave
the one-stage start-up as 2.02 ms at tt and 1.52 ms at ff_1v98_85, and
abs(R_N(A)) of the boost mode at 90% amplitude as 689 and 550 ohm. No
model run of the fix was made.

55. The stage 1 hold of the boost cost the one-stage start and drew current
---------------------------------------------------------------------------

The CI run of commit fbd8c5c on 23 December 2026 gave the one-stage
start-up as 3.11 ms at ss_1v62_m40 (limit 3 ms) and the boost's supply
current with BOOST low as 1.34 to 1.92 uA (limit 1 uA). Cause: the hold
of note 53 put the 3 pF coupling capacitor on XIN as a load, which cut
abs(R_N) of the core, and drew VDD / 1.06 Mohm from VBB, which sits at VDD
while the boost is off, through the bias resistor into the hold. Fix: while
BOOST is low a transmission gate joins the stage 1 gate to XIN, so the
capacitor holds no charge and loads nothing, and a switch cuts the bias
resistor from the diode node. Block runs of the fix gave abs(R_N) of 339
to 358 ohm at ss_1v62_m40, 0.00067 uA with BOOST low at ff_1v98_85, and
the one-stage start-up as 2.12 ms at tt and 2.83 ms at ss_1v62_m40 in the
model.

56. The boost kicked VBP through XOUT at both edges of BOOST
-------------------------------------------------------------

The same CI run read 25.3 to 34.6 mV of VBP excursion on the handover
deck (limit 10 mV). Runs of that deck with the boost's inner nodes saved
showed two causes. At the rise, the diode node and the stage 2 gate came
down from VDD, so stage 2 and the stage 3 reference overshot and XOUT
jumped; at the fall, cutting stage 3 at once removed its rectified
current from XOUT, whose mean fell from 0.87 to 0.39 V within 0.1 us.
Either step couples into VBP through the core PMOS. Fix: the diode node
is cut from its feed and held at VSS while off, so every mirror comes up
from below, and an RC of about 2 us delays a second enable: at the rise
stage 3 is released after stages 1 and 2 have settled, and at the fall
stage 3 fades through its 1.6 us gate coupling while stages 1 and 2 still
hold N2, before they stop. The excursion window of the bench grew from 1
to 2.5 us to cover the sequence. Runs of the fix on the handover deck gave
4.8, 4.4 and 6.2 mV at tt, ss_1v62_m40 and ff_1v98_85. The third attempt
recorded in note 50 was not needed.

57. The hand-over came far above the final amplitude
----------------------------------------------------

In the CI run of commit fbd8c5c the model printed no start-up energy at
tt, and direct model runs of the fix of note 55 stopped the energy at
every corner with "amplitude above the largest run". Cause: the count of
9600 cycles let the boost mode carry the crystal to 177% of the core's
final amplitude at tt and 209% at ss_1v62_m40 (model), above the core's
staircase, which ends two levels past its final amplitude. Fix: the count
is sized at ff_1v98_85, where 90% amplitude comes last, 264 us after the
first qualified cycle: 7200 cycles (300 us) hand over at 142%, 170% and
104% of the final amplitude at tt, ss_1v62_m40 and ff_1v98_85, and for the
cycles from the hand-over to READY the model continues the core's R_N on
the line of its last two levels. The excess over the final amplitude is on
the pending list (handover_overshoot).

58. The handover deck ended before stage 3 of the boost turned on at ss
-------------------------------------------------------------------------

A reading of the change after the CI run of commit 3213e01 found that the
handover deck, with a qualifier built for a count of 96, held BOOST high
for only about 3.1 us. Runs of that deck with the boost's nodes saved
showed the mean of XOUT halfway to its boost-mode value 2.2, 3.2 and 1.55
us after BOOST rose at tt, ss_1v62_m40 and ff_1v98_85, so at ss_1v62_m40
the rise of stage 3, which moves XOUT and through it VBP, came after BOOST
had fallen and the row handover_vbp did not see it. The model's start of
the boost mode, 2 us after BOOST, was also early there. Fix: the deck's
qualifier is built for 192 cycles and runs 14.5 us, the excursion window
is 4 us from each edge, and the model starts the boost mode 3.2 us after
BOOST at every corner. The deck then gave 4.8, 6.0 and 6.2 mV at tt,
ss_1v62_m40 and ff_1v98_85 (signoff sim runs of 23 December 2026). At
ss_1v62_m40 half the step ceiling moved the figure by 1.5%, to 5.89 mV, and
a quarter to 5.87 mV, so the deck's ceiling is now 0.1 ns, at about twice
the cost.

59. The boost's ringing figure was not converged in the step
--------------------------------------------------------------

Trials of a coarser ceiling for the boost's kicked transient on 24 December
2026 gave ring_growth at tt, -40 C of 3.48e-4 at 0.14 ns, 4.57e-4 at
0.2 ns and 3.53e-4 at 0.28 ns, and at 27 and 85 C the 0.2 ns figure read
48 and 68% above the 0.14 ns one. Cause: the late window holds a swing of
a few tens of microvolts, the numerical floor of the run, so the ratio
follows where the step grid falls against the kick. The early swing agreed
within 1.1% at all three ceilings. Fix: the ringing runs at 0.28 ns, where
the ratio reads within 4.5% of 0.14 ns at tt and ff_1v98_85. The figure
stays 200 times below its limit of 0.1 at every ceiling, so the row's
verdict did not depend on it.

60. READY opened the clock while the boost was still stopping
--------------------------------------------------------------

The handover_clock deck, run at ss_1v62_m40 at -40, 27 and 85 C with the
qualifier's count started at the fall of BOOST, read CLK duties of 43.98
to 76.26% over the first 30 cycles from READY, and READY came 0.45 to 0.59
us before the boost stopped (signoff sim runs of 24 December 2026). Cause:
after BOOST falls the boost fades its stage 3, which pulls the mean of XOUT
down, and stops stages 1 and 2 an RC delay of 2.5 to 2.6 us later in those
runs, when the mean steps back up. The count of 48 cycles (2.0 us) ran
meanwhile. The handover deck had no clock gate and held READY only against
the fall of BOOST, and the clock and ready decks tie BOOST_EN low, so no
bench read CLK after a hand-over. Fix: the boost brings out BOOSTE, high
while any of its stages runs, as BOOST_ON, and the qualifier holds its count
while the synchronised BOOST_ON is high. The same runs then read 49.00 to
52.11%, with READY 2.07 to 2.09 us after the boost stopped.

61. The handover_clock run stopped at its operating point at ff_1v98_85
-----------------------------------------------------------------------

The first runs of the handover_clock deck at ff_1v98_85, -40 C stopped at
the operating point and then ran the whole 40 us without writing their
data (signoff sim runs of 24 December 2026). Cause: before the RTL's reset
the d_cosim bridge drives READY at mid-supply, 0.99 V at 1.98 V, and the
deck's stop on READY above 0.8 V fired at time zero. Fix: the stop waits
for 1 us, past the reset, as the ready deck's stop on done does. The 18
runs of the CI run of commit ed16279 each found one rise of READY, after
the hand-over.
