* Tobkick injection driver testbench
* ---------------------------------------------------------------------------
* driver.spice : driver on-resistance, leakage and edges
* ---------------------------------------------------------------------------

.include ip/inj_driver.spice

* ---------------------------------------------------------------------------
* Supply and stimulus
* ---------------------------------------------------------------------------
vvdd   vdd    0     {vdd}
vvss   vss    0     0

* 56 MHz chirp and its late phase, a sixth of a period behind
vchf   chf_in 0     pulse(0 {vdd} 2n 100p 100p 8.83n 17.86n)
xbchf  chf_in vss vss vdd vdd chirp_fast sky130_fd_sc_hd__buf_2
vchfl  chfl_in 0    pulse(0 {vdd} 4.977n 100p 100p 8.83n 17.86n)
xbchfl chfl_in vss vss vdd vdd chirp_fast_late sky130_fd_sc_hd__buf_2

* static chirp for the forced drivers, low then high
vchs   chs_in 0     pwl(0 0 100n 0 101n {vdd})
xbchs  chs_in vss vss vdd vdd chirp_slow sky130_fd_sc_hd__buf_2

* enable and disable
ven    en_in  0     {vdd}
xben   en_in  vss vss vdd vdd drv_en sky130_fd_sc_hd__buf_2
vdis   dis_in 0     0
xbdis  dis_in vss vss vdd vdd drv_dis sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Loaded driver (C1, C2 and crystal C_0)
* ---------------------------------------------------------------------------
xload  vdd vss drv_en chirp_fast chirp_fast_late xin_load xout_load inj_driver
c1     xin_load  vss        12p
c2     xout_load vss        12p
c0     xin_load  xout_load  2p

* ---------------------------------------------------------------------------
* On-resistance, outputs forced to mid-supply
* ---------------------------------------------------------------------------
xron   vdd vss drv_en chirp_slow chirp_slow xin_mid xout_mid inj_driver
vxinm  xin_mid  0 {vdd/2}
vxoutm xout_mid 0 {vdd/2}

* ---------------------------------------------------------------------------
* Leakage, disabled outputs held at each rail
* ---------------------------------------------------------------------------
xlklo  vdd vss drv_dis chirp_slow chirp_slow xin_lo xout_lo inj_driver
vxinl  xin_lo   0 0
vxoutl xout_lo  0 0
xlkhi  vdd vss drv_dis chirp_slow chirp_slow xin_hi xout_hi inj_driver
vxinh  xin_hi   0 {vdd}
vxouth xout_hi  0 {vdd}

* ---------------------------------------------------------------------------
* Off-state output capacitance at the core's bias point
* ---------------------------------------------------------------------------
xcoff  vdd vss drv_dis chirp_slow chirp_slow xin_off xout_off inj_driver
vxinc  xin_off  0 dc 0.75 ac 1
vxoutc xout_off 0 dc 0.75

.control
set num_threads=1
* The step is capped because the run otherwise stalls at the slow
* chirp edge on some corners.
tran 20p 200n 0 50p

* Mid-supply currents: chirp low in 60-95 ns, high in 160-195 ns. A source
* current is positive when the driver pushes current into the forced node.
* On-resistance is taken as (VDD/2)/I with the output forced to mid-supply,
* because the incremental resistance there is that of a saturated device.
let bad = 0
if time[length(time)-1] < 199.9n
  echo "ERROR: transient ended early"
  let bad = 1
end
let sentinel = 1e99
let i_xin_dn = sentinel
let i_xout_up = sentinel
let i_xin_up = sentinel
let i_xout_dn = sentinel
meas tran i_xin_dn  avg i(vxinm)  from=60n  to=95n
meas tran i_xout_up avg i(vxoutm) from=60n  to=95n
meas tran i_xin_up  avg i(vxinm)  from=160n to=195n
meas tran i_xout_dn avg i(vxoutm) from=160n to=195n

* leakage in both chirp states
let lk_lo_in_a  = sentinel
let lk_lo_out_a = sentinel
let lk_hi_in_a  = sentinel
let lk_hi_out_a = sentinel
let lk_lo_in_b  = sentinel
let lk_lo_out_b = sentinel
let lk_hi_in_b  = sentinel
let lk_hi_out_b = sentinel
meas tran lk_lo_in_a  avg i(vxinl)  from=60n  to=95n
meas tran lk_lo_out_a avg i(vxoutl) from=60n  to=95n
meas tran lk_hi_in_a  avg i(vxinh)  from=60n  to=95n
meas tran lk_hi_out_a avg i(vxouth) from=60n  to=95n
meas tran lk_lo_in_b  avg i(vxinl)  from=160n to=195n
meas tran lk_lo_out_b avg i(vxoutl) from=160n to=195n
meas tran lk_hi_in_b  avg i(vxinh)  from=160n to=195n
meas tran lk_hi_out_b avg i(vxouth) from=160n to=195n

* edges into the crystal load, 10 to 90 percent, after four cycles
let low_level  = 0.1*v(vdd)[0]
let high_level = 0.9*v(vdd)[0]
let t_xout_rise = sentinel
let t_xout_fall = sentinel
let t_xin_rise = sentinel
let t_xin_fall = sentinel
meas tran t_xout_rise trig v(xout_load) val=$&low_level rise=4 targ v(xout_load) val=$&high_level rise=4
meas tran t_xout_fall trig v(xout_load) val=$&high_level fall=4 targ v(xout_load) val=$&low_level fall=4
meas tran t_xin_rise  trig v(xin_load)  val=$&low_level rise=4 targ v(xin_load)  val=$&high_level rise=4
meas tran t_xin_fall  trig v(xin_load)  val=$&high_level fall=4 targ v(xin_load)  val=$&low_level fall=4

foreach name i_xin_dn i_xout_up i_xin_up i_xout_dn lk_lo_in_a lk_lo_out_a lk_hi_in_a lk_hi_out_a lk_lo_in_b lk_lo_out_b lk_hi_in_b lk_hi_out_b t_xout_rise t_xout_fall t_xin_rise t_xin_fall
  let value = $name
  if value >= sentinel
    echo "ERROR: measure $name failed"
    let bad = 1
  end
end

if bad = 0
  let half = v(vdd)[0]/2
  let r_xin_up   = half/abs(i_xin_up)
  let r_xin_dn   = half/abs(i_xin_dn)
  let r_xout_up  = half/abs(i_xout_up)
  let r_xout_dn  = half/abs(i_xout_dn)
  let ron = max(vecmax(r_xin_up), vecmax(r_xin_dn))
  let ron = max(ron, vecmax(r_xout_up))
  let ron = max(ron, vecmax(r_xout_dn))
  let leak = 0
  foreach name lk_lo_in_a lk_lo_out_a lk_hi_in_a lk_hi_out_a lk_lo_in_b lk_lo_out_b lk_hi_in_b lk_hi_out_b
    let value = abs($name)
    let leak = max(leak, value)
  end
  let off_leak = leak*1e9
  let edge = max(t_xout_rise, t_xout_fall)
  let edge = max(edge, t_xin_rise)
  let edge = max(edge, t_xin_fall)
  let edge_ns = edge*1e9
  echo "ron_xin_up_ohm = $&r_xin_up"
  echo "ron_xin_down_ohm = $&r_xin_dn"
  echo "ron_xout_up_ohm = $&r_xout_up"
  echo "ron_xout_down_ohm = $&r_xout_dn"
  echo "ron_ohm = $&ron"
  echo "off_leak_na = $&off_leak"
  echo "edge_10_90_ns = $&edge_ns"
end

ac lin 1 24meg 24meg
let c_off = -imag(i(vxinc))/(2*pi*24e6)*1e15
echo "cout_off_ff = $&c_off"
rusage all
.endc

.end
