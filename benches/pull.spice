* pull testbench: oscillation frequency against supply and temperature
* ---------------------------------------------------------------------------
* pull.spice : frequency pulling from the core impedance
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
* Oscillator with C_0 of the crystal, motional arm left out
* ---------------------------------------------------------------------------
Xbias VDD   0     EN    VBP   BIAS_OK  VBB  bias
Xcore VDD   0     EN    VBP   DRV_EN   CHIRP  CHIRP  XIN  XOUT  xo_core
Xslc  VDD   0     EN    XOUT  CLK   slicer
Xdet  VDD   0     EN    VBP   DRV_EN   XOUT   QUAL  ampdet
Xrst  VDD   0     DRV_EN   XIN   XOUT  restore
Xboost VDD  0     VBB   BOOST XIN   XOUT  BOOST_ON  boost
C0    XIN   XOUT  2p

* test current into XIN, out of XOUT
Itest XOUT  XIN   dc 0 ac 1

.control
set num_threads=1

* Solve omega*L_m - 1/(omega*C_m) + X_c = 0 twice, each time with the core
* reactance X_c taken at the previous estimate. X_c hardly changes over the
* 2 kHz of pulling, so the second pass has converged.
* Shell variables carry the results across the plots of the analyses. They
* hold six digits, so they carry the offset from 24 MHz in hertz.
set lm = 39.789m
set cm = 1.1052f
set df_run = -1meg
set df_ref = -1meg

* the run's own supply and temperature
op
ac lin 1 24.0015meg 24.0015meg
let xc = imag(v(xin) - v(xout))
let f_est = (-xc + sqrt(xc^2 + 4*$lm/$cm))/(4*pi*$lm)
ac lin 1 $&f_est $&f_est
let xc = imag(v(xin) - v(xout))
let df_solved = (-xc + sqrt(xc^2 + 4*$lm/$cm))/(4*pi*$lm) - 24meg
set df_run = "$&df_solved"

* the same process at 1.8 V and 27 C
alter vsup dc = 1.8
option temp = 27
op
ac lin 1 24.0015meg 24.0015meg
let xc = imag(v(xin) - v(xout))
let f_est = (-xc + sqrt(xc^2 + 4*$lm/$cm))/(4*pi*$lm)
ac lin 1 $&f_est $&f_est
let xc = imag(v(xin) - v(xout))
let df_solved = (-xc + sqrt(xc^2 + 4*$lm/$cm))/(4*pi*$lm) - 24meg
set df_ref = "$&df_solved"

let df_run = $df_run
let df_ref = $df_ref
if abs(df_run) lt 20k & abs(df_ref) lt 20k
  let pull_ppm = (df_run - df_ref)/(24meg + df_ref)*1e6
  print pull_ppm
else
  echo "pull: frequency solve failed"
end
rusage all
.endc

.end
