* ampdet: detector threshold as a motional current
* ---------------------------------------------------------------------------
* ampdet.spice : detector threshold against a ramped motional current
* ---------------------------------------------------------------------------
.include ip/bias.spice
.include ip/xo_core.spice
.include ip/inj_driver.spice
.include ip/slicer.spice
.include ip/ampdet.spice
.include ip/boost.spice

* ---------------------------------------------------------------------------
* Supplies and control inputs
* ---------------------------------------------------------------------------
* The detector has its own supply source, so that its current is read alone.
Vsup   SUP    0     {vdd}
Rsup   SUP    VDD   1
Cdec   VDD    DECR  100n
Rdec   DECR   0     0.05
Vdet   VDDD   0     {vdd}

Ven    en_s   0     pwl 0 0 0.1u 0 0.12u {vdd}
Xben   en_s   0     0     VDD   VDD   EN      sky130_fd_sc_hd__buf_2
Xbdrv  0      0     0     VDD   VDD   DRV_EN  sky130_fd_sc_hd__buf_2
Xbchp  0      0     0     VDD   VDD   CHIRP   sky130_fd_sc_hd__buf_2

* BOOST low, the boost attached as a load
Xbbst  0      0     0     VDD   VDD   BOOST   sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Core, slicer and detector, motional arm as a current
* ---------------------------------------------------------------------------
Xbias  VDD    0     EN    VBP   BIAS_OK  VBB  bias
Xcore  VDD    0     EN    VBP   DRV_EN   CHIRP  CHIRP  XIN  XOUT  xo_core
Xslc   VDD    0     EN    XOUT  CLK   slicer
Xdet   VDDD   0     EN    VBP   DRV_EN   XOUT   QUAL  ampdet
Xbst   VDD    0     VBB   BOOST    XIN   XOUT  BOOST_ON  boost
Xclkl  CLK    0     0     VDD   VDD   clk_next   sky130_fd_sc_hd__buf_1
Xqual  QUAL   0     0     VDD   VDD   qual_next  sky130_fd_sc_hd__buf_1
Cclk   CLK    0     20f
Cqual  QUAL   0     5f
CS     XIN    XOUT  2p

* Amplitude in uA: 50 from 0.5 us, where the duty is read once the core has
* settled, then a ramp up to 600 and down to 0, 4 us each way.
Vamp   amp    0     pwl 0 0 0.5u 0 1u 50 5.5u 50 9.5u 600 13.5u 0
Bmot   XIN    XOUT  I = v(amp)*1e-6*sin(2*pi*24e6*time)

* KLU sparse solver: the same equations; runs at tt on 22 December 2026
* took 14 to 28% less time than with the default solver (Simulation cost).
.options method=trap klu
.save v(vdd) v(amp) v(clk) v(qual) v(xout) v(xdet.det) i(vdet)

.control
set num_threads=1
let sentinel = 1e99
let bad = 0
* No crystal here, so the ceiling is 0.8 ns. Against 0.4 ns it moved the
* threshold by under 0.03% and the duty at 50 uA by under 0.6% at tt and
* ff_1v98_85, and 0.4 ns against 0.2 ns by under 0.01% and 0.4% (24
* December 2026).
tran 0.8n 14u 0 0.8n
if time[length(time)-1] < 13.99u
  echo "ERROR: transient ended early"
  let bad = 1
end
let half = v(vdd)[0]/2
let period = 1/24e6

* ---------------------------------------------------------------------------
* Duty at 50 uA over 20 whole cycles from 4.5 us
* ---------------------------------------------------------------------------
let t_first = sentinel
meas tran t_first when v(clk)=$&half rise=1 td=4.5u
if t_first >= sentinel
  echo "ERROR: no rising edge of CLK after 4.5 us"
  let bad = 1
end
let t_rise = t_first
let high = 0
let cycle = 0
while cycle < 20
  if bad = 0
    let t_fall = sentinel
    meas tran t_fall when v(clk)=$&half fall=1 td=$&t_rise
    if t_fall >= sentinel
      echo "ERROR: falling edge missing in cycle $&cycle"
      let bad = 1
    end
  end
  if bad = 0
    let t_next = sentinel
    meas tran t_next when v(clk)=$&half rise=1 td=$&t_fall
    if t_next >= sentinel
      echo "ERROR: rising edge missing in cycle $&cycle"
      let bad = 1
    end
  end
  if bad = 0
    let high = high + t_fall - t_rise
    let t_rise = t_next
  end
  let cycle = cycle + 1
end

* ---------------------------------------------------------------------------
* Threshold on the ramp
* ---------------------------------------------------------------------------
* The comparison node DET swings from about 0.1 V to VDD less 0.1 V, so it
* crosses mid-supply after the same charge going up and coming down, and the
* mean of the two currents there cancels the lag of the detector. QUAL trips
* lower on DET, so its first rise gives the current at which the detector
* qualifies on this ramp, lag included.
let q_low = sentinel
meas tran q_low max v(qual) from=1u to=5.5u
if q_low >= sentinel
  echo "ERROR: QUAL measure at 50 uA failed"
  let bad = 1
end
let t_qual = sentinel
let t_up = sentinel
let t_down = sentinel
meas tran t_qual when v(qual)=$&half rise=1 td=5.5u
meas tran t_up when v(xdet.det)=$&half rise=1 td=5.5u
meas tran t_down when v(xdet.det)=$&half fall=1 td=9.5u
if t_qual >= sentinel
  echo "ERROR: QUAL never rises on the ramp"
  let bad = 1
end
if t_up >= sentinel
  echo "ERROR: DET never rises on the ramp"
  let bad = 1
end
if t_down >= sentinel
  echo "ERROR: DET never falls on the ramp"
  let bad = 1
end
if bad = 0
  let i_qual = sentinel
  let i_up = sentinel
  let i_down = sentinel
  let x_qual = sentinel
  let t_before = t_qual - period
  meas tran i_qual find v(amp) at=$&t_qual
  meas tran i_up find v(amp) at=$&t_up
  meas tran i_down find v(amp) at=$&t_down
  meas tran x_qual pp v(xout) from=$&t_before to=$&t_qual
  if i_qual >= sentinel
    let bad = 1
  end
  if i_up >= sentinel
    let bad = 1
  end
  if i_down >= sentinel
    let bad = 1
  end
  if x_qual >= sentinel
    let bad = 1
  end
  if bad = 1
    echo "ERROR: current or amplitude at the threshold not read"
  end
end

* ---------------------------------------------------------------------------
* Detector current below and above the threshold
* ---------------------------------------------------------------------------
let i_det_low = sentinel
let i_det_high = sentinel
meas tran i_det_low avg i(vdet) from=4.5u to=5.5u
meas tran i_det_high avg i(vdet) from=9u to=10u
if i_det_low >= sentinel
  echo "ERROR: detector current at 50 uA not read"
  let bad = 1
end
if i_det_high >= sentinel
  echo "ERROR: detector current above the threshold not read"
  let bad = 1
end

if bad = 0
  let duty = 100*high/(t_rise - t_first)
  let threshold = (i_up + i_down)/2
  let qual_low = 100*q_low/v(vdd)[0]
  let xout_mv = 500*x_qual
  let idet = -1e6*max(i_det_low, i_det_high)
  echo "threshold_ua = $&threshold"
  echo "qual_rise_ua = $&i_qual"
  echo "xout_qual_mv = $&xout_mv"
  echo "duty_low_pct = $&duty"
  echo "qual_low_pct = $&qual_low"
  echo "idet_ua = $&idet"
end
rusage all
.endc
.end
