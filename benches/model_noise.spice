* model_noise: noise of the Pierce core at the crystal pins
* ---------------------------------------------------------------------------
* model_noise.spice : open-circuit noise across XIN and XOUT
* ---------------------------------------------------------------------------
.include ../ip/bias.spice
.include ../ip/xo_core.spice
.include ../ip/inj_driver.spice
.include ../ip/slicer.spice
.include ../ip/ampdet.spice
.include ../ip/restore.spice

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

* ---------------------------------------------------------------------------
* Oscillator without the motional arm
* ---------------------------------------------------------------------------
Xbias    VDD   0     EN    VBP   BIAS_OK  VBB  bias
Xcore    VDD   0     EN    VBP   DRV_EN   CHIRP  CHIRP  XIN  XOUT  xo_core
Xslc     VDD   0     EN    XOUT  CLK   slicer
Xdet     VDD   0     EN    VBP   DRV_EN   XOUT   QUAL  ampdet
Xrst     VDD   0     DRV_EN   XIN   XOUT  restore
CS       XIN   XOUT  2p

* reference input for the noise analysis, open at every frequency
Itest    XOUT  XIN   dc 0 ac 1

.control
set num_threads=1
* KLU gives wrong noise results, so the sparse solver is used.
option klu=0
option sparse
set filetype=ascii
noise v(xin,xout) Itest lin 1 24meg 24meg 1
write model_noise_24meg.raw
noise v(xin,xout) Itest dec 10 100 100meg
* The sweep leaves its integrated noise as the current plot, so its
* spectra are selected by name.
setplot noise2
set wr_singlescale
set wr_vecnames
wrdata model_noise_spectrum.dat onoise_spectrum
rusage all
.endc
.end
