* model_ron: on-resistance of the injection drivers near each rail
* ---------------------------------------------------------------------------
* model_ron.spice : driver resistance seen by the motional current
* ---------------------------------------------------------------------------
.include ../ip/xo_core.spice
.include ../ip/inj_driver.spice

* ---------------------------------------------------------------------------
* Supply and static inputs
* ---------------------------------------------------------------------------
Vsup     VDD   0     {vdd}
Vhi      hi_s  0     {vdd}
Rhi      hi_s  hi    100
Vlo      lo_s  0     0
Rlo      lo_s  lo    100
Xbdrv    hi    0 0 VDD VDD  DRV_EN  sky130_fd_sc_hd__buf_2
Xbhigh   hi    0 0 VDD VDD  PH      sky130_fd_sc_hd__buf_2
Xblow    lo    0 0 VDD VDD  PL      sky130_fd_sc_hd__buf_2
Xben     lo    0 0 VDD VDD  EN      sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* One core for each driver output, that output held 0.1 V from its rail
* ---------------------------------------------------------------------------
* The motional current is small against the drivers' drive, so their
* resistance is taken in the linear region near the rail, where the
* crystal sees them. The core is disabled (EN low, VBP at VDD) and the
* held pin is chosen so that the core NMOS carries no current.
* XIN high: both phases high
Xinup    VDD 0 EN VDD DRV_EN PH PH inup   outup1  xo_core
Vinup    inup    0  {vdd - 0.1}
* XIN low: zero state, CHIRP high and CHIRP_LATE low
Xindn    VDD 0 EN VDD DRV_EN PH PL indn   outdn1  xo_core
Vindn    indn    0  0.1
* XOUT high: both phases low
Xoutup   VDD 0 EN VDD DRV_EN PL PL inup2  outup   xo_core
Voutup   outup   0  {vdd - 0.1}
* XOUT low: zero state
Xoutdn   VDD 0 EN VDD DRV_EN PH PL indn2  outdn   xo_core
Voutdn   outdn   0  0.1

.control
set num_threads=1
op
let r_xin_up   = 0.1 / abs(i(vinup))
let r_xin_down = 0.1 / abs(i(vindn))
let r_xout_up  = 0.1 / abs(i(voutup))
let r_xout_down = 0.1 / abs(i(voutdn))
print r_xin_up r_xin_down r_xout_up r_xout_down
print v(outup1) v(outdn1) v(inup2) v(indn2)
rusage all
.endc
.end
