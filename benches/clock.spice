* clock: steady-state duty and power with a pre-charged crystal
* ---------------------------------------------------------------------------
* clock.spice : duty and power, crystal pre-charged
* ---------------------------------------------------------------------------
.include ip/tobkick.spice
.include benches/ctrl_cosim.spice
.include benches/crystal.spice

* ---------------------------------------------------------------------------
* Supply and pins
* ---------------------------------------------------------------------------
Vsupply  vsrc  0     {vdd}
Rsupply  vsrc  vdd   0.5
Cdecap   vdd   0     1n

Ven      en_s  0     pwl 0 0 0.1u 0 0.12u {vdd}
Xen      en_s  0 0 vdd vdd en  sky130_fd_sc_hd__buf_2

* NSEL = 0, so the chirp is one cycle a code and the ring stops early
Rn3      nsel3 0     1k
Rn2      nsel2 0     1k
Rn1      nsel1 0     1k
Rn0      nsel0 0     1k

* ---------------------------------------------------------------------------
* Oscillator, crystal pre-charged near its final amplitude
* ---------------------------------------------------------------------------
Xdut     vdd 0 en nsel3 nsel2 nsel1 nsel0 xin xout clk ready tobkick
Xcrystal xin xout crystal_charged im0=1.0m
Xclkload clk 0 0 vdd vdd clk_next sky130_fd_sc_hd__buf_1
Cclk     clk 0 20f

* KLU sparse solver. At a 0.5 ns ceiling it once lost a pulse of CLK at
* ff_1v98_85, by the same ringing of the clock gate's latch that the
* 0.25 ns ceiling below removes. At 0.25 ns on 23 December 2026 it gave
* duty within 0.03 points and power within 0.02 uW of the default solver
* at tt, ss_1v62_m40 and ff_1v98_85, no bad cycle in the 20 mismatch
* samples, and took 23% less time (Simulation cost, section 2).
.options method=trap klu
.save v(clk) v(ready) v(xdut.done) i(vsupply) l.xcrystal.l#branch

.control
set num_threads=1
* The step error tolerance is raised from the 1 that ngspice forces with
* d_cosim to 3, which halves the run and moves duty by 0.1 points. Duty
* and power are measured from READY, about 2.2 us after done, to the end
* of the run 3.6 us after done. The restore block settles the core's bias
* within a few cycles of release, and on 22 December 2026 this window gave
* the same duty and power, within 0.1 points and 0.2 uW at each corner, as
* a window from 4.5 to 5.5 us after done. The step ceiling is 0.25 ns.
* At 0.5 ns the trapezoidal rule rang on the latch node of the kit clock
* gate at an edge of CLK_RAW in the mismatch sample 3 at tt, the latch
* flipped with READY high and one pulse of CLK was lost. At 0.25 ns the
* same deck kept every pulse for 12% more time, and a ceiling of 1 ns had
* already moved duty from 51.49 to 46.79% at ff_1v98_85.
set xtrtol=3
set wr_singlescale
set wr_vecnames
stop when v(xdut.done) > 0.8 when time > 0.5u
tran 0.25n 60u 0 0.25n
let t_hold = time[length(time)-1] + 3.6u
delete all
stop when time > $&t_hold
resume
wrdata clock.dat v(clk) v(ready) v(xdut.done) i(vsupply) l.xcrystal.l#branch
rusage all
.endc
.end
