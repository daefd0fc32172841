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
* 1: 1 us ramp, 2: 100 us ramp, 3: 1 us ramp, then a 1 us dip to 0.5 V
.param supply_case = 1
.param t_ramp  = {supply_case == 2 ? 100u : 1u}
.param t_dip   = {supply_case == 3 ? 30u : 1}
.param t_watch = {supply_case == 3 ? 31.1u : 1n}
.param t_stop  = {supply_case == 2 ? 135u : supply_case == 3 ? 60u : 30u}

Vramp    vramp 0     pwl 0 0 {t_ramp} {vdd}
Vdip     vsrc  vramp pwl 0 0 {t_dip} 0 {t_dip + 50n} {0.5 - vdd} {t_dip + 1u} {0.5 - vdd} {t_dip + 1.05u} 0
Rsupply  vsrc  vdd   0.5
Cdecap   vdd   0     1n

* counting starts after the last supply event
Vwatch   watch 0     pwl 0 0 {t_watch} 0 {t_watch + 1n} 1

* EN tied to the supply, NSEL = 0
Rn3      nsel3 0     1k
Rn2      nsel2 0     1k
Rn1      nsel1 0     1k
Rn0      nsel0 0     1k

* ---------------------------------------------------------------------------
* Oscillator and crystal
* ---------------------------------------------------------------------------
Xdut     vdd 0 vdd nsel3 nsel2 nsel1 nsel0 xin xout clk tobkick
Xcrystal xin xout crystal
Cclk     clk 0 50f

.save v(watch) v(xdut.ring_en) v(xdut.done) v(xdut.code0) v(xdut.code1) v(xdut.code2)
+     v(xdut.code3) v(xdut.code4) v(xdut.code5)

* The crystal is not measured here, so Gear integration is used. The step
* is held to 1 ns, the time resolution of the sequencer, because a rejected
* step that backs up further than that leaves Icarus ahead of ngspice.
.options method=gear
.tran 1n {t_stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata powerup.dat v(watch) v(xdut.ring_en) v(xdut.done) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.code5)
rusage all
.endc
.end
