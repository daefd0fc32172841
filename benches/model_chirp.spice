* model_chirp: whole oscillator from EN through a chirp of N = 2 and the release
* ---------------------------------------------------------------------------
* model_chirp.spice : transistor chirp for the start-up model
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

Ven      en_s  0     pwl 0 0 0.1u 0 0.12u {vdd}
Xen      en_s  0 0 vdd vdd en  sky130_fd_sc_hd__buf_2

* NSEL = 1, so N = 2 cycles a code
Rn3      nsel3 0     1k
Rn2      nsel2 0     1k
Rn1      nsel1 0     1k
Rn0      nsel0 vdd   1k

* ---------------------------------------------------------------------------
* Oscillator and crystal
* ---------------------------------------------------------------------------
* BOOST_EN high, the default dual-mode start. The run stops before BOOST rises.
Xdut     vdd 0 en nsel3 nsel2 nsel1 nsel0 vdd xin xout clk ready tobkick
Xcrystal xin xout crystal
Cclk     clk 0 50f

* KLU and device bypass, as in the xo bench. On 23 December 2026 bypass
* moved the motional current at release by 0.1% and the exponent that the
* model finds from this run's periods by 0.5% at tt and 0.3% at ff_1v98_85,
* and saved a fifth of the run.
.options method=trap klu bypass=1
.save v(en) v(xdut.drv_en) v(xdut.done) v(xdut.chirp) v(xdut.chirp_late)
+     v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
+     v(xin) v(xout) v(xcrystal.m2) l.xcrystal.l#branch i(vsupply)

* ---------------------------------------------------------------------------
* Run to the release and 1.5 us beyond it
* ---------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
stop when v(xdut.done) > 0.8 when time > 1u
* The step ceiling is 0.208 ns, 1/200 of a crystal period.
tran 0.208n 60u 0 0.208n
let t_hold = time[length(time)-1] + 1.5u
delete all
stop when time > $&t_hold
resume
wrdata model_chirp.dat v(en) v(xdut.drv_en) v(xdut.chirp) v(xdut.chirp_late) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(xin) v(xout) v(xcrystal.m2) l.xcrystal.l#branch i(vsupply)
rusage all
.endc
.end
