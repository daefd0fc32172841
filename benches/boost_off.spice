* boost_off testbench: supply that the boost adds with BOOST low
* ---------------------------------------------------------------------------
* boost_off.spice : BOOST low against a copy without the boost
* ---------------------------------------------------------------------------
.include ../ip/bias.spice
.include ../ip/xo_core.spice
.include ../ip/inj_driver.spice
.include ../ip/slicer.spice
.include ../ip/ampdet.spice
.include ../ip/restore.spice
.include ../ip/boost.spice
.include benches/boost_mode.spice

* BOOST low
VBOOST BIN   0     0
.param cs_pf = 2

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
op
let idd_extra = (i(vsupr) - i(vsup))*1e6
if length(idd_extra) eq 1
  let idd_off_ua = idd_extra
  if idd_off_ua lt 0
    let idd_off_ua = 0
  end
  print idd_off_ua
else
  echo "boost_off: no operating point with BOOST low"
end
rusage all
.endc

.end
