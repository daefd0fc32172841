* xo: whole oscillator from enable through chirp, release and growth
* ---------------------------------------------------------------------------
* xo.spice : whole oscillator from EN, default NSEL
* ---------------------------------------------------------------------------
.include ip/tobkick.spice
.include benches/ctrl_cosim.spice
.include benches/crystal.spice

* ---------------------------------------------------------------------------
* Supply and pins
* ---------------------------------------------------------------------------
Vsupply  vsrc  0     {vdd}
Rsupply  vsrc  vdd   0.5
Cdecap   vdd   0     1n

Ven      en_s  0     pwl 0 0 0.5u 0 0.52u {vdd}
Xen      en_s  0 0 vdd vdd en  sky130_fd_sc_hd__buf_2

* NSEL = 5, so N = 6 cycles a code
Rn3      nsel3 0     1k
Rn2      nsel2 vdd   1k
Rn1      nsel1 0     1k
Rn0      nsel0 vdd   1k

* ---------------------------------------------------------------------------
* Oscillator and crystal
* ---------------------------------------------------------------------------
Xdut     vdd 0 en nsel3 nsel2 nsel1 nsel0 xin xout clk ready tobkick
Xcrystal xin xout crystal
Cclk     clk 0 50f

* KLU sparse solver: the same equations; runs at tt on 22 December 2026
* took 14 to 28% less time than with the default solver (Simulation cost).
.options method=trap klu
.save v(xdut.drv_en) v(xdut.ring_en) v(xdut.done) v(ready) l.xcrystal.l#branch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
stop when v(xdut.done) > 0.8 when time > 1u
tran 0.2n 200u 0 0.2n
let t_hold = time[length(time)-1] + 41u
delete all
stop when time > $&t_hold
resume
wrdata xo.dat v(xdut.drv_en) v(xdut.ring_en) v(ready) l.xcrystal.l#branch
rusage all
.endc
.end
