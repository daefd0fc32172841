* ---------------------------------------------------------------------------
* boost_mode.spice : pins in the boost mode, motional arm left out
* ---------------------------------------------------------------------------
* Included by the boost decks, each of which drives BIN for BOOST and sets
* cs_pf.

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
Vsup   SUP   0     {vdd}
Rsup   SUP   VDD   1
Cdec   VDD   DECR  100n
Rdec   DECR  0     0.05

* ---------------------------------------------------------------------------
* Control inputs through kit buffers
* ---------------------------------------------------------------------------
Xben   VDD   0     0     VDD   VDD   EN      sky130_fd_sc_hd__buf_2
Xbdrv  0     0     0     VDD   VDD   DRV_EN  sky130_fd_sc_hd__buf_2
Xbchp  0     0     0     VDD   VDD   CHIRP   sky130_fd_sc_hd__buf_2
Xbbst  BIN   0     0     VDD   VDD   BOOST   sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Oscillator with the boost
* ---------------------------------------------------------------------------
Xbias  VDD   0     EN    VBP   BIAS_OK  VBB  bias
Xcore  VDD   0     EN    VBP   DRV_EN   CHIRP  CHIRP  XIN  XOUT  xo_core
Xslc   VDD   0     EN    XOUT  CLK   slicer
Xdet   VDD   0     EN    VBP   DRV_EN   XOUT   QUAL  ampdet
Xrst   VDD   0     DRV_EN   XIN   XOUT  restore
Xboost VDD   0     VBB   BOOST XIN   XOUT  BOOST_ON  boost
CS     XIN   XOUT  {cs_pf*1p}
