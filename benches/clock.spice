* clock: steady-state duty and power with a pre-charged crystal
* ---------------------------------------------------------------------------
* clock.spice : duty and power, crystal pre-charged
* ---------------------------------------------------------------------------
.include ip/tobkick.spice
.include benches/ctrl_steady.spice
.include benches/crystal.spice

* ---------------------------------------------------------------------------
* Supply and pins
* ---------------------------------------------------------------------------
Vsupply  vsrc  0     {vdd}
Rsupply  vsrc  vdd   0.5
Cdecap   vdd   0     1n

* EN is high from the operating point, so the bias and the core start at
* their own settled bias, as after the restore switch has opened.
Ven      en_s  0     {vdd}
Xen      en_s  0 0 vdd vdd en  sky130_fd_sc_hd__buf_2

* NSEL = 0
Rn3      nsel3 0     1k
Rn2      nsel2 0     1k
Rn1      nsel1 0     1k
Rn0      nsel0 0     1k

* BOOST_EN low, so the hand-over counts as done at release and READY
* follows the qualifier's count
Xboost   0     0 0 vdd vdd boost_en sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Oscillator, crystal pre-charged near its final amplitude
* ---------------------------------------------------------------------------
Xdut     vdd 0 en nsel3 nsel2 nsel1 nsel0 boost_en xin xout clk ready tobkick
Xcrystal xin xout crystal_charged im0=1.0m
Xclkload clk 0 0 vdd vdd clk_next sky130_fd_sc_hd__buf_1
Cclk     clk 0 20f

* READY is armed 1.4 us into the run, once the pin means have settled from
* the operating point, and duty and power are read from READY to the end
* at 2.2 us, 18 whole cycles. In runs of 8 us at tt, ss_1v62_m40 and
* ff_1v98_85 on 24 December 2026, this window read duty up to 0.17 points
* lower and power up to 0.15% higher than the window from 4.5 to 7.5 us,
* against 0.07 points and 0.1% when READY was armed at 2.2 us. Armed at
* 1.0 us, the duty read up to 0.41 points low.
.param t_arm_us = 1.4

* The step ceiling is 0.25 ns. At 0.5 ns the trapezoidal rule rang on the
* latch node of the kit clock gate and flipped it with READY high, so a
* pulse of CLK was lost. Device bypass skips the stopped ring. It moved
* duty by under 0.06 points and power by under 0.1% at the three corners
* and over the 20 mismatch samples at tt, with no bad period (24 December
* 2026).
.options method=trap klu bypass=1
.save v(clk) v(ready) i(vsupply) l.xcrystal.l#branch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.25n 2.2u 0 0.25n
wrdata clock.dat v(clk) v(ready) i(vsupply) l.xcrystal.l#branch
rusage all
.endc
.end
