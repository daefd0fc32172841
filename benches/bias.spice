* bias testbench: start-up time and beta-multiplier loop gain
* ---------------------------------------------------------------------------
* bias.spice : bias start-up after EN and supply ramp, loop gain
* ---------------------------------------------------------------------------
.include ../ip/bias.spice
.include ../ip/xo_core.spice
.include ../ip/inj_driver.spice
.include ../ip/boost.spice

* ---------------------------------------------------------------------------
* Start-up from EN, supply already up
* ---------------------------------------------------------------------------
* The boost hangs on VBB and the pins with BOOST low, as it is while the
* bias starts, so that the start-up sees every load of the dual-mode start.
Vsa   SUPA  0     {vdd}
Rsa   SUPA  VDDA  1
Cda   VDDA  0     100n
Ven   ENIN  0     pwl(0 0 2u 0 2.1u {vdd})
Xena  ENIN  0     0     VDDA  VDDA  ENA   sky130_fd_sc_hd__buf_2
Xba   VDDA  0     ENA   VBPA  OKA   VBBA  bias
Xca   VDDA  0     ENA   VBPA  0     0     0    XINA  XOUTA  xo_core
Xsa   VDDA  0     VBBA  0     XINA  XOUTA  BONA  boost

* ---------------------------------------------------------------------------
* Start-up from a 1 us supply ramp, EN tied high
* ---------------------------------------------------------------------------
Vsb   SUPB  0     pwl(0 0 1u {vdd})
Rsb   SUPB  VDDB  1
Cdb   VDDB  0     100n
Xenb  VDDB  0     0     VDDB  VDDB  ENB   sky130_fd_sc_hd__buf_2
Xbb   VDDB  0     ENB   VBPB  OKB   VBBB  bias
Xcb   VDDB  0     ENB   VBPB  0     0     0    XINB  XOUTB  xo_core
Xsb   VDDB  0     VBBB  0     XINB  XOUTB  BONB  boost

* ---------------------------------------------------------------------------
* Loop gain, loop broken at the gate of the mirror PMOS
* ---------------------------------------------------------------------------
* The inductor keeps VPG at the VBP operating point and opens the loop
* above a millihertz, where the capacitor couples the test source in.
Vsc   SUPC  0     {vdd}
Rsc   SUPC  VDDC  1
Cdc   VDDC  0     100n
Xenc  VDDC  0     0     VDDC  VDDC  ENC   sky130_fd_sc_hd__buf_2
Xbc   VDDC  0     ENC   VBPC  VPGC  OKC   VBBC  bias_split
Xcc   VDDC  0     ENC   VBPC  0     0     0    XINC  XOUTC  xo_core
Lbrk  VBPC  VPGC  1meg
Cinj  VPGC  INJ   1
Vinj  INJ   0     dc 0 ac 1

* Gear integration, because with the trapezoidal rule the transient of some
* mismatch samples stalled near the end of the supply ramp. No crystal is
* simulated here, so Gear's damping is harmless.
.options method=gear

.control
set num_threads=1

* enable start-up and supply-ramp start-up
* The reference current is read as the voltage across the bias resistor.
* The ramp figure counts from the start of the ramp.
tran 10n 12u
let ia_final = -1
let ib_final = -1
meas tran ia_final find v(xba.xsplit.nr) at=11.5u
meas tran ib_final find v(xbb.xsplit.nr) at=11.5u
meas tran ia_late find v(xba.xsplit.nr) at=8u
meas tran ib_late find v(xbb.xsplit.nr) at=8u
let settled = abs(ia_late - ia_final) lt 0.005*ia_final & abs(ib_late - ib_final) lt 0.005*ib_final
let ta_target = 0.95*ia_final
let tb_target = 0.95*ib_final
let t_en = -1
let ta95 = -1
let tb95 = -1
meas tran vdd_run find v(vdda) at=1u
let en_half = vdd_run/2
meas tran t_en when v(ena)=$&en_half rise=1
meas tran ta95 when v(xba.xsplit.nr)=$&ta_target cross=last
meas tran tb95 when v(xbb.xsplit.nr)=$&tb_target cross=last
if ia_final gt 0 & ib_final gt 0 & settled & t_en gt 0 & ta95 gt t_en & tb95 gt 0
  let start_us = (ta95 - t_en)*1e6
  print start_us
  let start_us = tb95*1e6
  print start_us
else
  echo "bias: start-up measure failed"
end

* BIAS_OK against the reference current
* A positive figure says that BIAS_OK rose after the current passed 95%.
let ok_a = -1
let ok_b = -1
meas tran ok_a when v(oka)=$&en_half rise=1
meas tran ok_b when v(okb)=$&en_half rise=1
if ok_a gt t_en & ok_b gt 0 & ta95 gt 0 & tb95 gt 0
  let ok_late_us = (ok_a - ta95)*1e6
  print ok_late_us
  let ok_late_us = (ok_b - tb95)*1e6
  print ok_late_us
else
  echo "bias: BIAS_OK measure failed"
end

* loop gain
ac dec 20 1 10g
let lg = mag(v(vbpc)/v(vpgc))
let loop_gain = vecmax(lg)
if length(loop_gain) eq 1 & loop_gain gt 0
  print loop_gain
else
  echo "bias: loop gain measure failed"
end
rusage all
.endc

.end
