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

* BOOST_EN high, the dual-mode start
Rboost   boost_en vdd  1k

* ---------------------------------------------------------------------------
* Oscillator and crystal
* ---------------------------------------------------------------------------
Xdut     vdd 0 en nsel3 nsel2 nsel1 nsel0 boost_en xin xout clk ready tobkick
Xcrystal xin xout crystal
Cclk     clk 0 50f

* KLU, and bypass of devices whose terminals have not moved, which skips
* the idle ring and logic during the growth. On 23 December 2026 bypass
* moved im_chirp by 0.2 to 0.3% and growth by under 0.2% at tt,
* ss_1v62_m40 and ff_1v98_85, and saved 17% of the run.
.options method=trap klu bypass=1
.save v(xdut.drv_en) v(xdut.ring_en) v(xdut.done) v(ready) l.xcrystal.l#branch

* The run ends 15.2 us after the release, and the growth is read 15 us
* after it, when the boost mode has run for about 10 us. The envelope is then
* far below its final amplitude and still growing, so a reading at 15 us
* is the stricter one against the 40 us that the rows function and
* function_tt name.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
stop when v(xdut.done) > 0.8 when time > 1u
* The step ceiling is 0.208 ns, 1/200 of a crystal period.
tran 0.208n 200u 0 0.208n
let t_hold = time[length(time)-1] + 15.2u
delete all
stop when time > $&t_hold
resume
wrdata xo.dat v(xdut.drv_en) v(xdut.ring_en) v(ready) l.xcrystal.l#branch
rusage all
.endc
.end
