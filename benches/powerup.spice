* powerup: supply ramps and a brown-out with EN tied high, N = 1
* ---------------------------------------------------------------------------
* powerup.spice : chirp restart after supply ramps and a dip
* ---------------------------------------------------------------------------
.include ip/tobkick.spice
.include benches/ctrl_cosim.spice
.include benches/crystal.spice

* ---------------------------------------------------------------------------
* Supply cases
* ---------------------------------------------------------------------------
* 1: 1 us ramp, 2: 100 us ramp, 3: 1 us ramp, then a 1 us dip to 0.5 V at
* 15 us, after the first chirp has ended at every corner
.param supply_case = 1
.param t_ramp  = {supply_case == 2 ? 100u : 1u}
.param t_dip   = {supply_case == 3 ? 15u : 1}
.param t_watch = {supply_case == 3 ? 16.1u : 1n}
.param t_quiet = {supply_case == 2 ? 101u : supply_case == 3 ? 16.1u : 1u}
.param t_stop  = {supply_case == 2 ? 135u : supply_case == 3 ? 45u : 30u}

Vramp    vramp 0     pwl 0 0 {t_ramp} {vdd}
Vdip     vsrc  vramp pwl 0 0 {t_dip} 0 {t_dip + 50n} {0.5 - vdd} {t_dip + 1u} {0.5 - vdd} {t_dip + 1.05u} 0
Rsupply  vsrc  vdd   0.5
Cdecap   vdd   0     1n

* counting starts after the last supply event
Vwatch   watch 0     pwl 0 0 {t_watch} 0 {t_watch + 1n} 1

* end of the last supply event in microseconds, read by the control block
Vquiet   quiet 0     {t_quiet * 1e6}

* EN tied to the supply, NSEL = 0
Rn3      nsel3 0     1k
Rn2      nsel2 0     1k
Rn1      nsel1 0     1k
Rn0      nsel0 0     1k

* BOOST_EN low. The rows count chirps after supply ramps, and the boost
* would only add devices to the run after each release. Its own block
* decks and the xo bench run it.
Rboost   boost_en 0    1k

* ---------------------------------------------------------------------------
* Oscillator and crystal
* ---------------------------------------------------------------------------
Xdut     vdd 0 vdd nsel3 nsel2 nsel1 nsel0 boost_en xin xout clk ready tobkick
Xcrystal xin xout crystal
Cclk     clk 0 50f

.save v(quiet) v(watch) v(xdut.ring_en) v(xdut.done) v(xdut.code0) v(xdut.code1) v(xdut.code2)
+     v(xdut.code3) v(xdut.code4) v(xdut.code5)

* The crystal is not measured here, so Gear integration is used. The step
* ceiling is 10 ns, where nothing switches for most of the slow ramp. A
* 1 ns ceiling, the sequencer's time resolution, was held first so that a
* rejected step could never back up behind Icarus, but at 10 ns the nine
* runs of 23 December 2026 printed no time reversal from the Icarus shim
* and gave the same first code and count of done, for a third of the time
* points of the slow ramp. Device bypass takes a further two fifths off
* each iteration, with the same first code and count of done.
* The charge tolerance of the step error is raised from 1e-14 to 1e-12 C.
* At the default the crystal's motional arm, rung by every movement of the
* pins during the ramps, held the step near 2 ns. With 1e-12 C the slow
* ramp at tt took a third of the time points and gave the same first code
* and count of done (24 December 2026).
.options method=gear klu bypass=1 chgtol=1e-12
.tran 1n {t_stop} 0 10n

.control
set num_threads=1
* The step error tolerance is raised from the 1 that ngspice forces with
* d_cosim to 3, which halves the run. The first code and the count of done
* come from the sequencer and do not move with it.
set xtrtol=3
set wr_singlescale
set wr_vecnames

* The run goes on for 5 us after the first rise of done or after the end
* of the last supply event, whichever comes later. Without a rise of done
* it ends at t_stop and the bench fails.
stop when v(xdut.done) > 0.8 when v(watch) > 0.5
run
let t_done = time[length(time)-1]
let t_quiet = v(quiet)[0]*1e-6
let t_hold = max(t_done, t_quiet) + 5u
delete all
stop when time > $&t_hold
resume
wrdata powerup.dat v(watch) v(xdut.ring_en) v(xdut.done) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.code5)
rusage all
.endc
.end
