* boost testbench: boost mode of the Pierce core without the motional arm
* ---------------------------------------------------------------------------
* boost.spice : negative resistance, free ringing and supply of the boost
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
Vsup   SUP   0     {vdd}
Rsup   SUP   VDD   1
Cdec   VDD   DECR  100n
Rdec   DECR  0     0.05

* ---------------------------------------------------------------------------
* Control inputs through kit buffers
* ---------------------------------------------------------------------------
* BOOST is high from the operating point, and VBOOST steps to 0 only for the
* last operating point.
VBOOST BIN   0     {vdd}
Xben   VDD   0     0     VDD   VDD   EN      sky130_fd_sc_hd__buf_2
Xbdrv  0     0     0     VDD   VDD   DRV_EN  sky130_fd_sc_hd__buf_2
Xbchp  0     0     0     VDD   VDD   CHIRP   sky130_fd_sc_hd__buf_2
Xbbst  BIN   0     0     VDD   VDD   BOOST   sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Oscillator with the boost, motional arm left out
* ---------------------------------------------------------------------------
Xbias  VDD   0     EN    VBP   BIAS_OK  VBB  bias
Xcore  VDD   0     EN    VBP   DRV_EN   CHIRP  CHIRP  XIN  XOUT  xo_core
Xslc   VDD   0     EN    XOUT  CLK   slicer
Xdet   VDD   0     EN    VBP   DRV_EN   XOUT   QUAL  ampdet
Xrst   VDD   0     DRV_EN   XIN   XOUT  restore
Xboost VDD   0     VBB   BOOST XIN   XOUT  boost
CS     XIN   XOUT  {cs_pf*1p}

.param cs_pf = 2

* test current into XIN, out of XOUT
Itest  XOUT  XIN   dc 0 ac 1

* Kick of zero net charge, so that the ringing is excited and the slow
* settling of the pin means through R_F is not.
Ikick  XOUT  XIN   pwl(0 0 20n 0 20.5n 200u 22.5n 200u 23.5n -200u 25.5n -200u 26n 0)

* ---------------------------------------------------------------------------
* Reference copy without the boost, on its own supply
* ---------------------------------------------------------------------------
Vsupr  SUPR  0     {vdd}
Rsupr  SUPR  VDDR  1
Cdecr  VDDR  DECRR 100n
Rdecr  DECRR 0     0.05
Xbenr  VDDR  0     0     VDDR  VDDR  ENR     sky130_fd_sc_hd__buf_2
Xbdrvr 0     0     0     VDDR  VDDR  DRV_ENR sky130_fd_sc_hd__buf_2
Xbchpr 0     0     0     VDDR  VDDR  CHIRPR  sky130_fd_sc_hd__buf_2
Xbiasr VDDR  0     ENR   VBPR  BIAS_OKR VBBR bias
Xcorer VDDR  0     ENR   VBPR  DRV_ENR  CHIRPR CHIRPR XINR XOUTR xo_core
Xslcr  VDDR  0     ENR   XOUTR CLKR  slicer
Xdetr  VDDR  0     ENR   VBPR  DRV_ENR  XOUTR  QUALR ampdet
Xrstr  VDDR  0     DRV_ENR  XINR  XOUTR restore
CSR    XINR  XOUTR {cs_pf*1p}

.options method=trap

.control
set num_threads=1

* supply in the boost mode
op
let idd_boost_ma = -i(vsup)*1e3
if length(idd_boost_ma) eq 1
  print idd_boost_ma
else
  echo "boost: no operating point"
end

* small-signal impedance at the fundamental and the third overtone
ac lin 1 24meg 24meg
let rn_boost_ohm = -real(v(xin) - v(xout))
if length(rn_boost_ohm) eq 1
  print rn_boost_ohm
else
  echo "boost: no AC result at 24 MHz"
end

ac lin 1 72meg 72meg
let rn_overtone = -real(v(xin) - v(xout))
if length(rn_overtone) eq 1
  let rn_overtone_ohm = rn_overtone
  if rn_overtone lt 0
    let rn_overtone_ohm = 0
  end
  print rn_overtone_ohm
else
  echo "boost: no AC result at 72 MHz"
end

* free ringing with C_S only
* The early window opens 14 ns after the kick and the late one 2.3 us
* later. A mode whose envelope decays in 1 us gives about 0.1 there.
tran 0.2n 3u 0 0.2n
let vd = v(xin) - v(xout)
meas tran pp_early pp vd from=40n  to=240n
meas tran pp_late  pp vd from=2.5u to=3u
if pp_early gt 0
  let ring_growth = pp_late/pp_early
  print ring_growth
else
  echo "boost: no ringing after the kick"
end

* extra supply with BOOST low, against the copy without the boost
alter vboost dc = 0
op
let idd_extra = (i(vsupr) - i(vsup))*1e6
if length(idd_extra) eq 1
  let idd_off_ua = idd_extra
  if idd_off_ua lt 0
    let idd_off_ua = 0
  end
  print idd_off_ua
else
  echo "boost: no operating point with BOOST low"
end
.endc

.end
