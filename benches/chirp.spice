chirp: ring frequency and phase lag at bank codes 0 and 63
* ---------------------------------------------------------------------------
* chirp.spice : divided ring frequency and lag at both ends
* ---------------------------------------------------------------------------

.include ../ip/ring.spice

* ---------------------------------------------------------------------------
* Supply and stimulus
* ---------------------------------------------------------------------------
VDD     vdd      0    {vdd}
VEN     en_src   0    PULSE(0 {vdd} 20n 1n 1n 10u 20u)
RSEN    en_src   en_a 100
VENF    enf_src  0    PULSE(0 {vdd} 20n 1n 1n 0.3u 20u)
RSENF   enf_src  enf_a 100
VLO     lo_src   0    0
RSLO    lo_src   lo_a 100
VHI     hi_src   0    {vdd}
RSHI    hi_src   hi_a 100

* enable buffers
* The fast ring is stopped once its seventh cycle has passed at every
* corner, because its edges set the step through the rest of the run.
XBEN    en_a 0 0 vdd vdd ring_en sky130_fd_sc_hd__buf_1
XBENF   enf_a 0 0 vdd vdd fast_en sky130_fd_sc_hd__buf_1

* code buffers, fast ring at code 0
XF5     lo_a 0 0 vdd vdd f5 sky130_fd_sc_hd__buf_1
XF4     lo_a 0 0 vdd vdd f4 sky130_fd_sc_hd__buf_1
XF3     lo_a 0 0 vdd vdd f3 sky130_fd_sc_hd__buf_1
XF2     lo_a 0 0 vdd vdd f2 sky130_fd_sc_hd__buf_1
XF1     lo_a 0 0 vdd vdd f1 sky130_fd_sc_hd__buf_1
XF0     lo_a 0 0 vdd vdd f0 sky130_fd_sc_hd__buf_1

* code buffers, slow ring at code 63
XS5     hi_a 0 0 vdd vdd s5 sky130_fd_sc_hd__buf_1
XS4     hi_a 0 0 vdd vdd s4 sky130_fd_sc_hd__buf_1
XS3     hi_a 0 0 vdd vdd s3 sky130_fd_sc_hd__buf_1
XS2     hi_a 0 0 vdd vdd s2 sky130_fd_sc_hd__buf_1
XS1     hi_a 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_1
XS0     hi_a 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------------------
* Rings under test
* ---------------------------------------------------------------------------
XFAST   vdd 0 fast_en f5 f4 f3 f2 f1 f0 chirp_fast late_fast ring
XSLOW   vdd 0 ring_en s5 s4 s3 s2 s1 s0 chirp_slow late_slow ring

* sequencer input buffer, driver inputs and routes as load
XLF     chirp_fast 0 0 vdd vdd seq_fast sky130_fd_sc_hd__buf_1
XLS     chirp_slow 0 0 vdd vdd seq_slow sky130_fd_sc_hd__buf_1
CLF     chirp_fast 0 25f
CLS     chirp_slow 0 25f
CLFL    late_fast  0 27f
CLSL    late_slow  0 27f

.control
set num_threads=1
* A step error tolerance of 1 keeps the flops from missing a capture at a
* large step, which the default of 7 allowed at ff, 27 C.
option trtol=1
save v(vdd) v(chirp_fast) v(chirp_slow) v(late_fast) v(late_slow)
* The run ends at the first of these stops after the sixth fall of late_slow,
* the last edge that the measures read, so only the slow corner runs the
* whole 1.4 us. Frequencies and lags agreed within 0.05% with whole runs
* at tt (24 December 2026).
stop when time > 0.5u
stop when time > 0.8u
stop when time > 1.1u
tran 0.2n 1.4u 0 0.2n
let half = mean(v(vdd)) / 2
let last = -1
meas tran last when v(late_slow)=$&half fall=6
while last lt 0
  if time[length(time)-1] gt 1.39u
    break
  end
  resume
  let last = -1
  meas tran last when v(late_slow)=$&half fall=6
end

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------
* Periods are taken from the second to the sixth rising edge, after the
* divider has left reset. The lag of CHIRP_LATE is averaged over the
* rising and falling edges of the second and sixth cycles. Each measure
* is preset to -1 because a failed measure leaves the vector unchanged.
let half = mean(v(vdd)) / 2
let fast_a = -1
let fast_b = -1
let fast_fa = -1
let fast_fb = -1
let fast_la = -1
let fast_lb = -1
let fast_ma = -1
let fast_mb = -1
meas tran fast_a when v(chirp_fast)=half rise=2
meas tran fast_b when v(chirp_fast)=half rise=6
meas tran fast_fa when v(chirp_fast)=half fall=2
meas tran fast_fb when v(chirp_fast)=half fall=6
meas tran fast_la when v(late_fast)=half rise=2
meas tran fast_lb when v(late_fast)=half rise=6
meas tran fast_ma when v(late_fast)=half fall=2
meas tran fast_mb when v(late_fast)=half fall=6
let slow_a = -1
let slow_b = -1
let slow_fa = -1
let slow_fb = -1
let slow_la = -1
let slow_lb = -1
let slow_ma = -1
let slow_mb = -1
meas tran slow_a when v(chirp_slow)=half rise=2
meas tran slow_b when v(chirp_slow)=half rise=6
meas tran slow_fa when v(chirp_slow)=half fall=2
meas tran slow_fb when v(chirp_slow)=half fall=6
meas tran slow_la when v(late_slow)=half rise=2
meas tran slow_lb when v(late_slow)=half rise=6
meas tran slow_ma when v(late_slow)=half fall=2
meas tran slow_mb when v(late_slow)=half fall=6

if fast_a gt 0 and fast_b gt fast_a
  let f_high = 4 / (fast_b - fast_a) / 1e6
  echo "f_high_mhz = $&f_high"
else
  echo "chirp: code 0 measure failed"
end
if slow_a gt 0 and slow_b gt slow_a
  let f_low = 4 / (slow_b - slow_a) / 1e6
  echo "f_low_mhz = $&f_low"
else
  echo "chirp: code 63 measure failed"
end

* lag as a fraction of the period, every edge of CHIRP_LATE checked to
* follow its own edge of CHIRP within half a period
let period = (fast_b - fast_a) / 4
let lag_1 = fast_la - fast_a
let lag_2 = fast_lb - fast_b
let lag_3 = fast_ma - fast_fa
let lag_4 = fast_mb - fast_fb
let shortest = min(min(lag_1, lag_2), min(lag_3, lag_4))
let longest = max(max(lag_1, lag_2), max(lag_3, lag_4))
if fast_a gt 0 and fast_fa gt 0 and fast_fb gt 0 and period gt 0 and shortest gt 0 and longest lt period / 2
  let lag = (lag_1 + lag_2 + lag_3 + lag_4) / 4 / period
  echo "lag_high = $&lag"
else
  echo "chirp: code 0 lag measure failed"
end
let period = (slow_b - slow_a) / 4
let lag_1 = slow_la - slow_a
let lag_2 = slow_lb - slow_b
let lag_3 = slow_ma - slow_fa
let lag_4 = slow_mb - slow_fb
let shortest = min(min(lag_1, lag_2), min(lag_3, lag_4))
let longest = max(max(lag_1, lag_2), max(lag_3, lag_4))
if slow_a gt 0 and slow_fa gt 0 and slow_fb gt 0 and period gt 0 and shortest gt 0 and longest lt period / 2
  let lag = (lag_1 + lag_2 + lag_3 + lag_4) / 4 / period
  echo "lag_low = $&lag"
else
  echo "chirp: code 63 lag measure failed"
end
rusage all
quit
.endc

.end
