* boost_ring testbench: free ringing of the boost mode with C_S only
* ---------------------------------------------------------------------------
* boost_ring.spice : kicked transient of the boost mode
* ---------------------------------------------------------------------------
.include ../ip/bias.spice
.include ../ip/xo_core.spice
.include ../ip/inj_driver.spice
.include ../ip/slicer.spice
.include ../ip/ampdet.spice
.include ../ip/restore.spice
.include ../ip/boost.spice
.include benches/boost_mode.spice

* BOOST high from the operating point
VBOOST BIN   0     {vdd}
.param cs_pf = 2

* Kick of zero net charge, so that the ringing is excited and the slow
* settling of the pin means through R_F is not.
Ikick  XOUT  XIN   pwl(0 0 20n 0 20.5n 200u 22.5n 200u 23.5n -200u 25.5n -200u 26n 0)

.options method=trap

.control
set num_threads=1

* The early window opens 14 ns after the kick and the late one 2.3 us
* later. A mode whose envelope decays in 1 us gives about 0.1 there.
* The late swing is at the numerical floor of a few tens of microvolts.
* At tt the early swing agrees within 1.1% at ceilings of 0.14, 0.2 and
* 0.28 ns. The ratio at 0.28 ns reads within 4.5% of that at 0.14 ns at tt
* and ff_1v98_85, but at 0.2 ns 31 to 68% above it at tt, so the ceiling
* is 0.28 ns (24 December 2026).
tran 0.28n 3u 0 0.28n
let vd = v(xin) - v(xout)
meas tran pp_early pp vd from=40n  to=240n
meas tran pp_late  pp vd from=2.5u to=3u
if pp_early gt 0
  let ring_growth = pp_late/pp_early
  print ring_growth
else
  echo "boost_ring: no ringing after the kick"
end
rusage all
.endc

.end
