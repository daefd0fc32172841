lag: phase lag of CHIRP_LATE at bank code 63, for mismatch samples
* ---------------------------------------------------------------------------
* lag.spice : second-phase lag of the ring at code 63
* ---------------------------------------------------------------------------

.include ../ip/ring.spice

* ---------------------------------------------------------------------------
* Supply and stimulus
* ---------------------------------------------------------------------------
VDD     vdd      0    {vdd}
VEN     en_src   0    PULSE(0 {vdd} 20n 1n 1n 10u 20u)
RSEN    en_src   en_a 100
VHI     hi_src   0    {vdd}
RSHI    hi_src   hi_a 100

XBEN    en_a 0 0 vdd vdd ring_en sky130_fd_sc_hd__buf_1
XS5     hi_a 0 0 vdd vdd s5 sky130_fd_sc_hd__buf_1
XS4     hi_a 0 0 vdd vdd s4 sky130_fd_sc_hd__buf_1
XS3     hi_a 0 0 vdd vdd s3 sky130_fd_sc_hd__buf_1
XS2     hi_a 0 0 vdd vdd s2 sky130_fd_sc_hd__buf_1
XS1     hi_a 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_1
XS0     hi_a 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------------------
* Ring under test, loaded as in the chirp bench
* ---------------------------------------------------------------------------
XSLOW   vdd 0 ring_en s5 s4 s3 s2 s1 s0 chirp late ring
XLS     chirp 0 0 vdd vdd seq sky130_fd_sc_hd__buf_1
CLS     chirp 0 25f
CLSL    late  0 27f

.control
set num_threads=1
option trtol=1
save v(vdd) v(chirp) v(late)
* The run ends at the first of these stops after the sixth fall of late,
* the last edge that the measures read, so only the slow corner runs the
* whole 1.4 us. Frequencies and lags agreed within 0.05% with whole runs
* at tt (24 December 2026).
stop when time > 0.5u
stop when time > 0.8u
stop when time > 1.1u
tran 0.2n 1.4u 0 0.2n
let half = mean(v(vdd)) / 2
let last = -1
meas tran last when v(late)=$&half fall=6
while last lt 0
  if time[length(time)-1] gt 1.39u
    break
  end
  resume
  let last = -1
  meas tran last when v(late)=$&half fall=6
end

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------
* Edges of the second and sixth cycles, rising and falling, each preset to
* -1 because a failed measure leaves the vector unchanged.
let half = mean(v(vdd)) / 2
let rise_a = -1
let rise_b = -1
let fall_a = -1
let fall_b = -1
let late_rise_a = -1
let late_rise_b = -1
let late_fall_a = -1
let late_fall_b = -1
meas tran rise_a when v(chirp)=half rise=2
meas tran rise_b when v(chirp)=half rise=6
meas tran fall_a when v(chirp)=half fall=2
meas tran fall_b when v(chirp)=half fall=6
meas tran late_rise_a when v(late)=half rise=2
meas tran late_rise_b when v(late)=half rise=6
meas tran late_fall_a when v(late)=half fall=2
meas tran late_fall_b when v(late)=half fall=6

let period = (rise_b - rise_a) / 4
let lag_1 = late_rise_a - rise_a
let lag_2 = late_rise_b - rise_b
let lag_3 = late_fall_a - fall_a
let lag_4 = late_fall_b - fall_b
let shortest = min(min(lag_1, lag_2), min(lag_3, lag_4))
let longest = max(max(lag_1, lag_2), max(lag_3, lag_4))
if rise_a gt 0 and fall_a gt 0 and fall_b gt 0 and period gt 0 and shortest gt 0 and longest lt period / 2
  let lag = (lag_1 + lag_2 + lag_3 + lag_4) / 4 / period
  echo "lag_low = $&lag"
else
  echo "lag: code 63 lag measure failed"
end
rusage all
quit
.endc

.end
