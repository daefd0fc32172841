chirp: ring frequency at bank codes 0 and 63
* ---------------------------------------------------------------------------
* chirp.spice : divided ring frequency at both bank ends
* ---------------------------------------------------------------------------

.include ../ip/ring.spice

* ---------------------------------------------------------------------------
* Supply and stimulus
* ---------------------------------------------------------------------------
VDD     vdd      0    {vdd}
VEN     en_src   0    PULSE(0 {vdd} 20n 1n 1n 10u 20u)
RSEN    en_src   en_a 100
VLO     lo_src   0    0
RSLO    lo_src   lo_a 100
VHI     hi_src   0    {vdd}
RSHI    hi_src   hi_a 100

* enable buffer
XBEN    en_a 0 0 vdd vdd ring_en sky130_fd_sc_hd__buf_1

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
XFAST   vdd 0 ring_en f5 f4 f3 f2 f1 f0 chirp_fast ring
XSLOW   vdd 0 ring_en s5 s4 s3 s2 s1 s0 chirp_slow ring

* sequencer input buffers as load
XLF     chirp_fast 0 0 vdd vdd seq_fast sky130_fd_sc_hd__buf_1
XLS     chirp_slow 0 0 vdd vdd seq_slow sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(vdd) v(chirp_fast) v(chirp_slow)
tran 0.2n 2.5u

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------
* Periods are taken from the third to the eleventh rising edge, after
* the divider has left reset. Each measure is preset to -1 because a
* failed measure leaves the vector unchanged.
let half = mean(v(vdd)) / 2
let fast_a = -1
let fast_b = -1
let slow_a = -1
let slow_b = -1
meas tran fast_a when v(chirp_fast)=half rise=3
meas tran fast_b when v(chirp_fast)=half rise=11
meas tran slow_a when v(chirp_slow)=half rise=3
meas tran slow_b when v(chirp_slow)=half rise=11

if fast_a > 0 and fast_b > fast_a
  let f_high = 8 / (fast_b - fast_a) / 1e6
  echo "f_high_mhz = $&f_high"
else
  echo "chirp: code 0 measure failed"
end
if slow_a > 0 and slow_b > slow_a
  let f_low = 8 / (slow_b - slow_a) / 1e6
  echo "f_low_mhz = $&f_low"
else
  echo "chirp: code 63 measure failed"
end
quit
.endc

.end
