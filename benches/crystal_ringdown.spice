* crystal_ringdown testbench: free decay of the crystal model
* ---------------------------------------------------------------------------
* crystal_ringdown.spice : ring-down time constant of the crystal model
* ---------------------------------------------------------------------------
.include crystal.spice

* ---------------------------------------------------------------------------
* Crystal closed through its own C_0
* ---------------------------------------------------------------------------
Xcr   XA    0     crystal_charged im0=17u
Rdc   XA    0     1e12

.options method=trap
.save @l.xcr.l[i]

.control
set num_threads=1
* 0.2 ns step, 1/200 of a period
tran 0.2n 600u 0 0.2n
let im = @l.xcr.l[i]
let a_early = -1
let a_late = -1
let t_early = -1
let t_late = -1
meas tran a_early max im from=10u to=10.2u
meas tran t_early max_at im from=10u to=10.2u
meas tran a_late max im from=590u to=590.2u
meas tran t_late max_at im from=590u to=590.2u
if a_early gt 0 & a_late gt 0 & t_late gt t_early
  let tau_us = (t_late - t_early)/ln(a_early/a_late)*1e6
  let tau_expected_us = 2*39.789m/60*1e6
  print tau_us
  print tau_expected_us
else
  echo "crystal_ringdown: peak measure failed"
end
.endc

.end
