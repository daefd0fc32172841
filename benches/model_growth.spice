* model_growth: growth of a pre-charged crystal in the boost mode
* ---------------------------------------------------------------------------
* model_growth.spice : boost-mode growth against the staircase
* ---------------------------------------------------------------------------
.include ../ip/bias.spice
.include ../ip/xo_core.spice
.include ../ip/inj_driver.spice
.include ../ip/slicer.spice
.include ../ip/ampdet.spice
.include ../ip/restore.spice
.include ../ip/boost.spice
.include benches/crystal.spice

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
Vsup     SUP   0     {vdd}
Rsup     SUP   VDD   1
Cdec     VDD   DECR  100n
Rdec     DECR  0     0.05

* ---------------------------------------------------------------------------
* Control inputs through kit buffers
* ---------------------------------------------------------------------------
Xben     VDD   0     0     VDD   VDD   EN      sky130_fd_sc_hd__buf_2
Xbdrv    0     0     0     VDD   VDD   DRV_EN  sky130_fd_sc_hd__buf_2
Xbchp    0     0     0     VDD   VDD   CHIRP   sky130_fd_sc_hd__buf_2
Xbbst    VDD   0     0     VDD   VDD   BOOST   sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Oscillator in the boost mode, crystal pre-charged to im_pre
* ---------------------------------------------------------------------------
* The model replaces the line below with a pre-charge near 50% and 80% of
* the core's final amplitude at the corner.
.param im_pre = 0
Xbias    VDD   0     EN    VBP   BIAS_OK  VBB  bias
Xcore    VDD   0     EN    VBP   DRV_EN   CHIRP  CHIRP  XIN  XOUT  xo_core
Xslc     VDD   0     EN    XOUT  CLK   slicer
Xdet     VDD   0     EN    VBP   DRV_EN   XOUT   QUAL  ampdet
Xrst     VDD   0     DRV_EN   XIN   XOUT  restore
Xbst     VDD   0     VBB   BOOST    XIN   XOUT  BOOST_ON  boost
Xcrystal XIN   XOUT  crystal_charged im0={im_pre}

.options method=trap klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save l.xcrystal.l#branch
* The step ceiling is 0.208 ns, 1/200 of a crystal period.
tran 0.208n 13u 0 0.208n
wrdata model_growth.dat l.xcrystal.l#branch
rusage all
.endc
.end
