* model_rn: negative resistance of the Pierce core against motional current amplitude
* ---------------------------------------------------------------------------
* model_rn.spice : large-signal R_N of the core, bias and slicer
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

* BOOST low for the core alone, high for the boost mode
.param boost_on = 0
Vbst     bst_in 0    {boost_on * vdd}
Xbbst    bst_in 0    0     VDD   VDD   BOOST   sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Oscillator with a 24 MHz current in place of the motional arm
* ---------------------------------------------------------------------------
Xbias    VDD   0     EN    VBP   BIAS_OK  VBB  bias
Xcore    VDD   0     EN    VBP   DRV_EN   CHIRP  CHIRP  XIN  XOUT  xo_core
Xslc     VDD   0     EN    XOUT  CLK   slicer
Xdet     VDD   0     EN    VBP   DRV_EN   XOUT   QUAL  ampdet
Xrst     VDD   0     DRV_EN   XIN   XOUT  restore
Xbst     VDD   0     VBB   BOOST    XIN   XOUT  BOOST_ON  boost
CS       XIN   XOUT  2p

* Amplitude staircase, in volts for amperes. Each level is reached in six
* periods and held for sixty, long enough to extrapolate the slow shift of
* the bias point that the rectified drive causes through R_F.
Vlevel   level 0 pwl(
+        0 0   0.5u 0   0.75u 10u   3.25u 10u
+        3.5u 50u   6u 50u   6.25u 150u   8.75u 150u
+        9u 300u   11.5u 300u   11.75u 450u   14.25u 450u
+        14.5u 520u   17u 520u   17.25u 600u   19.75u 600u
+        20u 690u   22.5u 690u   22.75u 790u   25.25u 790u
+        25.5u 910u   28u 910u   28.25u 1.05m   30.75u 1.05m
+        31u 1.2m   33.5u 1.2m   33.75u 1.38m   36.25u 1.38m
+        36.5u 1.58m   39u 1.58m   39.25u 1.82m   41.75u 1.82m
+        42u 2.1m   44.5u 2.1m   44.75u 2.45m   47.25u 2.45m
+        47.5u 2.85m   50u 2.85m   50.25u 3.3m   52.75u 3.3m
+        53u 3.8m   55.5u 3.8m)

* drive into XIN, out of XOUT, as the rn bench's test current
Bdrive   XOUT  XIN   I = v(level) * sin(2 * pi * 24e6 * time)

* KLU sparse solver: the same equations; runs at tt on 22 December 2026
* took 14 to 28% less time than with the default solver (Simulation cost).
.options method=trap klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xin) v(xout) v(level) vsup#branch
* No crystal here, so the ceiling is 0.8 ns, about 1/50 of a period.
* Against 0.4 ns it moved R_N by at most 0.7% of the core's levels and
* 0.25% of the boost's at tt, and 1.2% and 0.7% at ff_1v98_85 (24 December
* 2026).
* The model ends the core's own staircase at 47.25 us, after its 2.45 mA
* level, two levels above the largest final amplitude of the corners.
set staircase_end = 55.5u
tran 0.8n $staircase_end 0 0.8n
wrdata model_rn.dat v(xin) v(xout) v(level) i(vsup)
rusage all
.endc
.end
