* rn testbench: negative resistance of the Pierce core at 24 MHz
* ---------------------------------------------------------------------------
* rn.spice : small-signal negative resistance at the crystal pins
* ---------------------------------------------------------------------------
.include ../ip/bias.spice
.include ../ip/xo_core.spice
.include ../ip/inj_driver.spice
.include ../ip/slicer.spice
.include ../ip/ampdet.spice
.include ../ip/restore.spice
.include ../ip/boost.spice

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
Vsup  SUP   0     {vdd}
Rsup  SUP   VDD   1
Cdec  VDD   DECR  100n
Rdec  DECR  0     0.05

* ---------------------------------------------------------------------------
* Control inputs through kit buffers
* ---------------------------------------------------------------------------
Xben  VDD   0     0     VDD   VDD   EN      sky130_fd_sc_hd__buf_2
Xbdrv 0     0     0     VDD   VDD   DRV_EN  sky130_fd_sc_hd__buf_2
Xbchp 0     0     0     VDD   VDD   CHIRP   sky130_fd_sc_hd__buf_2
Xbbst 0     0     0     VDD   VDD   BOOST   sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Oscillator without the motional arm
* ---------------------------------------------------------------------------
Xbias VDD   0     EN    VBP   BIAS_OK  VBB  bias
Xcore VDD   0     EN    VBP   DRV_EN   CHIRP  CHIRP  XIN  XOUT  xo_core
Xslc  VDD   0     EN    XOUT  CLK   slicer
Xdet  VDD   0     EN    VBP   DRV_EN   XOUT   QUAL  ampdet
Xrst  VDD   0     DRV_EN   XIN   XOUT  restore
Xboost VDD  0     VBB   BOOST XIN   XOUT  BOOST_ON  boost
CS    XIN   XOUT  {cs_pf*1p}

.param cs_pf = 2

* test current into XIN, out of XOUT
Itest XOUT  XIN   dc 0 ac 1

.control
set num_threads=1
op
ac lin 1 24meg 24meg
let rn_ohm = -real(v(xin) - v(xout))
if length(rn_ohm) eq 1
  print rn_ohm
else
  echo "rn: no AC result"
end
rusage all
.endc

.end
