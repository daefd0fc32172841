# Tobkick

Tobkick is a 24 MHz Pierce crystal oscillator IP for the SKY130 PDK that
starts by self-timed chirp injection. It is built as the PLL reference of a
duty-cycled processor, so start-up time and power are its main figures. A
five-stage ring with a 6-bit capacitor bank, divided by two, drives the
crystal through two tristate drivers while a sequencer steps the bank from
its lowest frequency (code 63) to its highest (code 0), N cycles a code.
The drivers take two phases of the divided ring a sixth of a period apart
and put a three-level wave across the crystal, which has no third harmonic,
so the injected current does not depend on where the chirp's harmonics
cross 24 MHz. The drivers then release the crystal to an NMOS Pierce core
biased by a beta multiplier, a switch that opens slowly after release
brings the pins back to the core's bias point, and an AC-coupled slicer
makes the clock. A
clock-ready qualifier counts 48 cycles that an amplitude detector on XOUT
qualifies, and then raises READY and opens a glitch-free gate on CLK. In
the default dual-mode start (BOOST_EN high) a three-stage amplifier whose
impedance is inductive at 24 MHz adds to the core's negative resistance
during the growth, and hands over to the core a count of slicer cycles
after the detector first qualifies, before READY.

```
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
```

## 1. Results

The figures below come from the whole sign-off run `signoff run
signoff/tobkick.toml` made by `.ci/run` on a clean clone of commit bd0e1aa
on 24 December 2026, at the corners tt, ss_1v62_m40 and ff_1v98_85. In
the benches rn, pull, bias, xo, clock, ready, ampdet, powerup, handover,
handover_clock, boost, boost_ring, boost_off and model the Pierce core with
its drivers is the extracted layout,
with its parallel fingers merged. The ring (chirp, lag), the bias block,
the slicer, the amplitude detector, the restore switch and the boost are
simulated from their schematics with estimated wire loads. The driver
bench simulates the drivers' schematic. The rows startup, startup_tt,
startup_one, startup_dual, ready_dual, handover_current, boost_rn_large,
start_energy, growth_agreement, model_im and model_sqrt come from the
Python model with its block runs at the same corner, seq_bench and
seq_reset from the RTL, and the three flow rows from the gate netlist.
The table was printed from the run's report by `tools/results_table.py`.
Each row gives the worst figure over its corners, temperatures, supplies
and mismatch samples. The rows function and function_tt read the whole
circuit's growth 15 us after the release, where their words name 40 us;
the envelope is still growing then, so the reading at 15 us is the
stricter one (datasheet, section 4). The row boost_current is read at the
boost-mode operating point with the crystal at rest, and the supply
current through a start is higher (datasheet, section 3.5).

The xo, ready and powerup benches and the model's chirp run hold the
sequencer as RTL in d_cosim. The handover_clock bench holds the
sequencer's outputs as after its chirp and the qualifier as RTL in
d_cosim, and reads 30 cycles of CLK from READY after a hand-over. The
clock bench, which gives duty, power and the count of bad clock periods,
holds the logic's steady outputs after the chirp through kit buffers, with
READY launched on a fall of the slicer clock by a kit flop
(`benches/ctrl_steady.spice`). The row
ready_clock_cycles counts the same bad periods behind READY from the RTL.

That run ended `SIGNOFF OPEN`: every row is met except model_sqrt and the
project's own chirp_floor, and all four planted faults were caught. Both
rows are listed in `signoff/pending` with their analysis and attempts. The
exponent of model_sqrt depends on where 24 MHz falls in the chirp: with an
untrimmed ring it falls five codes before the end of the chirp at
ss_1v62_m40, and in the crystal integration on the periods of the CI run
of commit ca51141 the exponent there spans 0.521 to 0.664 over small steps
of ring delay. No change of the ring's capacitance or taper of the drive
that was evaluated holds the window of 0.4 to 0.6 with a margin over a
whole turn of phase at every corner (Chirp integration, sections 5 and 6).
The locked rows startup and startup_fast judge the default, dual-mode
start, 0.335 to 0.364 ms in the model; the one-stage start (BOOST_EN low)
takes 1.80 to 2.83 ms (row startup_one). The stretch row phase_noise (an
estimate of -122.7 to -122.0 dBc/Hz against -130 dBc/Hz) gates nothing and
is listed there too, as are the boost's abs(R_N) under mismatch, which
falls below 1 kohm in some samples, and the boost mode's overshoot of the
final amplitude before the hand-over at tt and ss_1v62_m40. The run took
191.3 CPU-minutes and 32 minutes of wall time on 8 cores, against a budget
of 120 CPU-minutes and a ceiling of 160, which is listed as ci_time; the
handover_clock bench took 31.0 of them (Simulation cost).

| Row | Result | Worst figure and where |
|---|---|---|
| rn | met | 339.1178 ohm (at least 240) at ss_1v62_m40 temp=85; 9 values from 339.12 to 579.35 |
| chirp_low | met | 21.0809 MHz (at most 22.8) at ff_1v98_85 temp=-40; 9 values from 5.6421 to 21.081 |
| chirp_high | met | 34.0304 MHz (at least 25.2) at ss_1v62_m40 temp=-40; 9 values from 34.03 to 82.033 |
| im_chirp | met | 9.43947 uA (at least 5) at ss_1v62_m40; 3 values from 9.4395 to 22.933 |
| pull | met | -1.073224 ppm (at least -10, at most 10) at ff_1v98_85 temp=85 vdd=1.62; 27 values from -1.0732 to 1.0578 |
| duty | met | 52.2314 % (at least 45, at most 55) at ss_1v62_m40; 3 values from 51.208 to 52.231 |
| duty_mismatch | met | 51.9702 % (at least 45, at most 55) at tt sample 4; 20 values from 50.98 to 51.97 |
| power | met | 469.196 uW (at most 650) at ff_1v98_85 temp=27 vdd=1.8; 3 values from 373.07 to 469.2 |
| function_tt | met | 1.54938 (at least 1.02) at tt |
| function | met | 1.14284 (at least 1.02) at ss_1v62_m40; 3 values from 1.1428 to 1.5494 |
| bias_start | met | 1.656549 us (at most 5) at ss_1v62_m40; 6 values from 0.43326 to 1.6565 |
| bias_loop | met | 0.5144055 (at most 0.9) at ff_1v98_85; 3 values from 0.49516 to 0.51441 |
| startup | met | 0.364261 ms (at most 3) at ss_1v62_m40; 3 values from 0.33547 to 0.36426 |
| model_im | met | 3.67114 % (at most 30) at ff_1v98_85; 3 values from 0.084662 to 3.6711 |
| model_sqrt | missed | 0.622368 (at least 0.4, at most 0.6) at ss_1v62_m40; 3 values from 0.47501 to 0.62237, 1 outside |
| seq_bench | met | 0 (at most 0) at tt |
| seq_reset | met | 0 (at most 0) at tt |
| seq_route | met | 0 (at most 0) at tt |
| seq_setup | met | 0.9821 ns (at least 0) at tt |
| seq_hold | met | 0.0927 ns (at least 0) at tt |
| powerup_code | met | 63 (at least 63, at most 63) at tt supply_case=1; 9 values from 63 to 63 |
| powerup_done | met | 1 (at least 1, at most 1) at tt supply_case=1; 9 values from 1 to 1 |
| chirp_floor | missed | 5.64206 MHz (at least 9) at ss_1v62_m40 temp=-40; 9 values from 5.6421 to 21.081, 3 outside |
| chirp_fifth | met | 5.64206 MHz (at least 5) at ss_1v62_m40 temp=-40; 9 values from 5.6421 to 21.081 |
| chirp_lag | met | 0.169289 (at least 0.162, at most 0.171) at ss_1v62_m40 temp=-40; 9 values from 0.16382 to 0.16929 |
| lag_mismatch | met | 0.168457 (at least 0.162, at most 0.171) at tt sample 12; 20 values from 0.16548 to 0.16846 |
| bias_start_mismatch | met | 1.50928 us (at most 5) at tt sample 19; 40 values from 0.49974 to 1.5093 |
| bias_ok_late | met | 0.004995 us (at least 0) at ff_1v98_85; 6 values from 0.004995 to 0.55971 |
| bias_ok_mismatch | met | 0.126983 us (at least 0) at tt sample 8; 40 values from 0.12698 to 0.24219 |
| drive_ron | met | 133.259 ohm (at most 150) at ss_1v62_m40; 3 values from 106.09 to 133.26 |
| ampdet_threshold | met | 171.789 uA (at least 60, at most 600) at ff_1v98_85; 3 values from 171.79 to 304.52 |
| ready_quiet | met | 0 (at most 0) at tt ready_case=1; 3 values from 0 to 0 |
| ready_cycles | met | 51 (at most 52) at ss_1v62_m40 ready_case=2; 3 values from 50 to 51 |
| ready_off | met | 2.74478e-05 % (at least -5, at most 10) at ss_1v62_m40 ready_case=2; 6 values from 2.7448e-05 to 5.4613e-05 |
| clock_cycles | met | 0 (at most 0) at tt; 3 values from 0 to 0 |
| clock_cycles_mismatch | met | 0 (at most 0) at tt sample 1; 20 values from 0 to 0 |
| ready_clock_cycles | met | 0 (at most 0) at tt ready_case=2; 3 values from 0 to 0 |
| startup_tt | met | 2.11033 ms (at most 3) at tt |
| startup_one | met | 2.82898 ms (at most 3) at ss_1v62_m40; 3 values from 1.8035 to 2.829 |
| startup_dual | met | 0.364261 ms (at most 0.9) at ss_1v62_m40; 3 values from 0.33547 to 0.36426 |
| ready_dual | met | 0.364261 ms (at most 1) at ss_1v62_m40; 3 values from 0.33547 to 0.36426 |
| handover_current | met | 104.33 % (at least 90) at ff_1v98_85; 3 values from 104.33 to 170.36 |
| boost_rn_large | met | 387.223 ohm (at least 150) at ff_1v98_85; 3 values from 387.22 to 605.42 |
| start_energy | met | 0.883301 uJ (at most 2) at ff_1v98_85; 3 values from 0.67232 to 0.8833 |
| growth_agreement | met | 1.24235 % (at most 15) at ss_1v62_m40; 3 values from 0.8069 to 1.2424 |
| ready_xo | met | 0 (at most 0) at tt; 3 values from 0 to 0 |
| handover_count | met | 194 (at least 194, at most 194) at tt; 3 values from 194 to 194 |
| handover_vbp | met | 6.18584 mV (at most 10) at ff_1v98_85; 3 values from 4.8538 to 6.1858 |
| handover_bias_ok | met | 0 (at most 0) at tt; 3 values from 0 to 0 |
| handover_boost_once | met | 1 (at least 1, at most 1) at tt; 3 values from 1 to 1 |
| handover_duty_low | met | 48.2962 % (at least 45) at tt handover_case=1 temp=85; 18 values from 48.296 to 51.687 |
| handover_duty_high | met | 52.4554 % (at most 55) at ss_1v62_m40 handover_case=2 temp=-40; 18 values from 49.166 to 52.455 |
| handover_clock_cycles | met | 0 (at most 0) at tt handover_case=1 temp=-40; 18 values from 0 to 0 |
| handover_ready | met | 2.07073 us (at least 2) at ss_1v62_m40 handover_case=2 temp=27; 18 values from 2.0707 to 2.1068 |
| boost_rn | met | 1699.582 ohm (at least 1000) at ff_1v98_85 temp=-40; 9 values from 1699.6 to 4616.9 |
| boost_overtone | met | 5.650225 ohm (at most 180) at ss_1v62_m40 temp=85; 9 values from 0 to 5.6502 |
| boost_stable | met | 0.0003526687 (at most 0.1) at tt temp=-40; 9 values from 6.4276e-05 to 0.00035267 |
| boost_stable_mismatch | met | 0.0003042779 (at most 0.1) at tt sample 1; 20 values from 7.5105e-06 to 0.00030428 |
| boost_current | met | 0.9064065 mA (at most 1.5) at ff_1v98_85 temp=85; 9 values from 0.46367 to 0.90641 |
| boost_off_current | met | 0.1189411 uA (at most 1) at ff_1v98_85 temp=85; 9 values from 2.692e-05 to 0.11894 |

The drawn core's own configuration, `signoff run signoff/xo_core.toml` in
the same CI run, passed DRC, LVS and extraction, caught both of its planted
faults, and gave rn from 337.8 to 582.1 ohm on the extracted core alone
over the three corners at -40, 27 and 85 C.

The chirp's injected current no longer depends on where its third harmonic
crosses 24 MHz. At ss the xo bench gave 9.08, 9.16 and 9.36 uA at -40, -38
and -36 C (schematic core, outside CI), where the square-wave drive had
given 20.6, 16.4 and 6.9 uA. The crystal integration over ring-delay steps
is in the note Chirp integration, the crossed corners in Crossed corners
and the simulation cost in Simulation cost, all in `doc/`.

## 2. Use

Two commands on a fresh machine of this kind (SKY130 at `$PDK_ROOT`,
ngspice with d_cosim, Icarus Verilog, Magic, Netgen, KLayout and `signoff`
on the path):

    make xo         # whole oscillator at the typical corner (CORNER=tt)
    make test       # installs the Python packages, runs the tests

Other targets take `CORNER=` as well, for example
`make chirp CORNER=ss_1v62_m40`. `make layout` draws the core into
`build/layout/xo_core.gds`, and `make signoff` runs the whole sign-off of
both configurations. `make model-startup CORNER=ff_1v98_85 N=4` prints the
model's start-up of one case, `make startup-sweep` runs N = 1 to 16 at the
three corners, `make seq` and `make flow` run the logic's bench and its
OpenROAD flow, and `make datasheet` writes the datasheet's tables and
curves from the last sign-off run. The crossed corners are run by hand with
`crossings/run_crossings.sh`.

The project needs the `signoff` tool, which judges the benches against the
locked rows of the specification. Only `SIGNOFF PASS` on its last line is a
sign-off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`, which CI prints.

## 3. Drawn core

The Pierce core with its two injection drivers (xo_core) is drawn by
`layout/xo_core.tcl` with Magic's device generators. The NMOS amplifier is
placed in fingers between dummies, C1 and C2 are mirrored 2 x 2 arrays of
3 pF MIM units, and each driver sits beside the pin it drives. The core
measures 173.16 um by 123.10 um, 21,316 um2 (0.0213 mm2), as reported by
`signoff run signoff/xo_core.toml`, which also checks DRC, LVS and the
extraction. The whole-circuit benches simulate the extracted core, with
its parallel fingers merged back into one device each.

![xo_core layout](doc/xo_core_layout.png)

## 4. Layout of the project

The files are arranged as below.

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE file a block, and the top level `tobkick.spice` |
| `rtl/` | the sequencer and the clock-ready qualifier in SystemVerilog, and their testbenches in `rtl/tb/` |
| `flow/` | settings and constraints of the stock OpenROAD flow for the logic |
| `layout/` | the Magic script that draws the core |
| `benches/` | ngspice benches, the crystal model, the d_cosim wrapper of the sequencer and its steady stand-in |
| `tobkick/` | Python measurements used by the benches, the chirp integration, the start-up model's equations (`startup.py`) and its bench (`model.py`) |
| `tests/` | tests of the measurements and the chirp integration, test inputs and planted faults |
| `signoff/` | sign-off configurations, the locked rows and the pending list |
| `crossings/` | block benches at crossed corners, run by hand outside CI |
| `doc/` | datasheet, design review, design failures, chirp integration, crossed corners and simulation cost |
| `tools/` | the logic benches' runners, and scripts that print the results, cost and datasheet tables from a sign-off run |
