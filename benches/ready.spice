* ready: READY after release of a pre-charged crystal
* ---------------------------------------------------------------------------
* ready.spice : READY against motional current at release
* ---------------------------------------------------------------------------
.include ip/tobkick.spice
.include benches/ctrl_cosim.spice
.include benches/crystal.spice

* ---------------------------------------------------------------------------
* Cases
* ---------------------------------------------------------------------------
* 1: 20 uA, READY must stay low. 2: 1.21 mA, 90% of the final motional
* current at ss_1v62_m40, the smallest final amplitude of the corners.
.param ready_case = 1
.param im_ready   = {ready_case == 1 ? 20u : 1.21m}

Vcase    case  0     {ready_case}

* ---------------------------------------------------------------------------
* Supply and pins
* ---------------------------------------------------------------------------
Vsupply  vsrc  0     {vdd}
Rsupply  vsrc  vdd   0.5
Cdecap   vdd   0     1n

Ven      en_s  0     pwl 0 0 0.3u 0 0.32u {vdd}
Xen      en_s  0 0 vdd vdd en  sky130_fd_sc_hd__buf_2

* NSEL = 0, so the chirp is one cycle a code and the ring stops early
Rn3      nsel3 0     1k
Rn2      nsel2 0     1k
Rn1      nsel1 0     1k
Rn0      nsel0 0     1k

* BOOST_EN low, so the hand-over counts as done at release and READY
* follows the qualifier's count
Xboost   0     0 0 vdd vdd boost_en sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Oscillator, crystal pre-charged
* ---------------------------------------------------------------------------
Xdut     vdd 0 en nsel3 nsel2 nsel1 nsel0 boost_en xin xout clk ready tobkick
Xcrystal xin xout crystal_charged im0={im_ready}
Xclkload clk 0 0 vdd vdd clk_next sky130_fd_sc_hd__buf_1
Cclk     clk 0 20f
Xrdyload ready 0 0 vdd vdd ready_next sky130_fd_sc_hd__buf_1

* KLU sparse solver: the same equations; runs at tt on 22 December 2026
* took 14 to 28% less time than with the default solver (Simulation cost).
.options method=trap klu
.save v(case) v(en) v(clk) v(ready) v(xdut.done) v(xdut.clk_raw) v(xdut.drv_en) v(xdut.qual) l.xcrystal.l#branch

.control
set num_threads=1
* Same step error tolerance and 0.5 ns ceiling as the clock bench, but
* with KLU, which gave the same ready_cycles at ff_1v98_85. At 1 ns the slicer edges and the detector just after release
* moved, and ready_cycles at ff_1v98_85 went from 51 to 54. The run goes
* on 3.3 us after done in case 2 and 5.5 us in case 1, because at small
* amplitude XOUT sits at the supply for up to 2 us after release and
* CLK_RAW skips those cycles.
set xtrtol=3
set wr_singlescale
set wr_vecnames
stop when v(xdut.done) > 0.8 when time > 0.5u
tran 0.5n 60u 0 0.5n
let t_more = 3.3u
if v(case)[0] lt 1.5
  let t_more = 5.5u
end
let t_hold = time[length(time)-1] + t_more
delete all
stop when time > $&t_hold
resume
wrdata ready.dat v(case) v(en) v(clk) v(ready) v(xdut.clk_raw) v(xdut.drv_en) v(xdut.qual) l.xcrystal.l#branch
rusage all
.endc
.end
