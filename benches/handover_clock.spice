* handover_clock: CLK from READY after the hand-over from the boost mode
* ---------------------------------------------------------------------------
* handover_clock.spice : CLK cycles after a dual-mode hand-over
* ---------------------------------------------------------------------------
.include ip/tobkick.spice
.include benches/ctrl_boost.spice
.include benches/qual_cosim.spice
.include benches/crystal.spice

* ---------------------------------------------------------------------------
* Cases
* ---------------------------------------------------------------------------
* Case 1 pre-charges the crystal near the model's hand-over current of the
* corner, told apart here by its supply: 2.10 mA at tt, 2.25 mA at
* ss_1v62_m40 and 1.76 mA at ff_1v98_85 (model runs of 24 December 2026).
* Case 2 pre-charges it at 1.21 mA, as the ready bench does.
.param handover_case = 1
.param im_handover   = {vdd < 1.7 ? 2.25m : vdd > 1.9 ? 1.76m : 2.1m}
.param im_case       = {handover_case == 1 ? im_handover : 1.21m}
Vcase    case  0     {handover_case}

* ---------------------------------------------------------------------------
* Supply and pins
* ---------------------------------------------------------------------------
Vsupply  vsrc  0     {vdd}
Rsupply  vsrc  vdd   0.5
Cdecap   vdd   0     1n

Ven      en_s  0     {vdd}
Xen      en_s  0 0 vdd vdd en        sky130_fd_sc_hd__buf_2
Xbsten   en_s  0 0 vdd vdd boost_en  sky130_fd_sc_hd__buf_2
Rn3      nsel3 0     1k
Rn2      nsel2 0     1k
Rn1      nsel1 0     1k
Rn0      nsel0 0     1k

* ---------------------------------------------------------------------------
* Oscillator and crystal
* ---------------------------------------------------------------------------
Xdut     vdd 0 en nsel3 nsel2 nsel1 nsel0 boost_en xin xout clk ready tobkick
Xcrystal xin xout crystal_charged im0={im_case}
Xclkload clk 0 0 vdd vdd clk_next sky130_fd_sc_hd__buf_1
Cclk     clk 0 20f

* The qualifier's build counts 192 cycles to the hand-over, so BOOST is
* high for about 7 us and XOUT's mean has settled in the boost mode when
* it falls. At ss_1v62_m40, -40 C a build of 384 read the duties after
* READY within 0.3 point, with BOOST_ON falling 2.81 us after BOOST
* against 2.60 us. The run stops 1.4 us after READY, past the 30 cycles
* read; READY sits at mid-supply through the operating point, before the
* RTL's reset, so the stop waits for 1 us. A ceiling of 0.5 ns with device
* bypass read the duties within 0.1 point of a run at 0.25 ns without
* bypass at ss_1v62_m40. The d_cosim model lowers the step error
* tolerance to 1. At 3 the duties read within 0.35 point of 1 at tt and
* ss_1v62_m40, -40 C, for a quarter less CPU time, where 7 moved them by
* 0.7 point at tt (signoff sim runs of 24 December 2026).
.options method=trap klu bypass=1
.save v(case) v(clk) v(ready) v(xdut.boost) v(xdut.boost_on)

.control
set num_threads=1
set xtrtol=3
set wr_singlescale
set wr_vecnames
stop when v(ready) > 0.8 when time > 1u
tran 0.5n 40u 0 0.5n
let t_hold = time[length(time)-1] + 1.4u
delete all
stop when time > $&t_hold
resume
wrdata handover_clock.dat v(case) v(clk) v(ready) v(xdut.boost) v(xdut.boost_on)
rusage all
.endc
.end
