* Tobkick clock slicer testbench
* ---------------------------------------------------------------------------
* slicer.spice : slicer duty cycle, current and input capacitance
* ---------------------------------------------------------------------------

.include ip/slicer.spice

.param amp = 0.3

* ---------------------------------------------------------------------------
* Supplies and enable
* ---------------------------------------------------------------------------
vvdd   vdd    0  {vdd}
vload  vddl   0  {vdd}
ven    en_in  0  pwl(0 0 10n 0 10.2n {vdd})
xben   en_in  0 0 vddl vddl en sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Sliced sine, 24 MHz through 1 kohm
* ---------------------------------------------------------------------------
vsig   sig    0  dc 0.75 sin(0.75 {amp} 24meg)
rsig   sig    in 1k
xdut   vdd 0 en in clk slicer
cclk   clk    0  10f
xnext  clk    0 0 vddl vddl clk_next sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Input capacitance, second copy at its operating point
* ---------------------------------------------------------------------------
vprobe probe  0  dc 0.75 ac 1
xcin   vddl 0 vddl probe clk_cin slicer
ccin   clk_cin 0 10f

* ---------------------------------------------------------------------------
* Disabled copy on a DC input
* ---------------------------------------------------------------------------
vdd_off vdd_off 0  {vdd}
vin_off in_off  0  0.75
xoff   vdd_off 0 0 in_off clk_off slicer
coff   clk_off 0 10f

.control
set num_threads=1
let sentinel = 1e99
let bad = 0

* ---------------------------------------------------------------------------
* Duty cycle and current over 20 whole cycles after 0.5 us
* ---------------------------------------------------------------------------
tran 10p 1.5u 0 20p
if time[length(time)-1] < 1.499u
  echo "ERROR: transient ended early"
  let bad = 1
end
let half = v(vdd)[0]/2
let t_first = sentinel
meas tran t_first when v(clk)=$&half rise=1 td=0.5u
if t_first >= sentinel
  echo "ERROR: no rising edge of CLK after 0.5 us"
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
if bad = 0
  let i_avg = sentinel
  meas tran i_avg avg i(vvdd) from=$&t_first to=$&t_rise
  if i_avg >= sentinel
    echo "ERROR: supply current measure failed"
    let bad = 1
  end
end
* supply current of the disabled copy
let i_off = sentinel
meas tran i_off avg i(vdd_off) from=$&t_first to=$&t_rise
if i_off >= sentinel
  echo "ERROR: off-current measure failed"
  let bad = 1
end

if bad = 0
  let duty = 100*high/(t_rise - t_first)
  let idd = -i_avg*1e6
  let freq_mhz = 20/(t_rise - t_first)/1e6
  echo "duty_pct = $&duty"
  echo "idd_ua = $&idd"
  echo "clk_mhz = $&freq_mhz"
  let idd_off = -i_off*1e9
  echo "idd_off_na = $&idd_off"
end

* ---------------------------------------------------------------------------
* Input capacitance at 24 MHz
* ---------------------------------------------------------------------------
* The input looks like the coupling capacitor at low frequency, because the
* Miller-reduced feedback resistor grounds the gate node there.
ac lin 1 24meg 24meg
let y_in = -i(vprobe)
let cin = imag(y_in)/(2*pi*24e6)*1e15
let gin = real(y_in)*1e6
echo "cin_ff = $&cin"
echo "gin_us = $&gin"
ac lin 1 1meg 1meg
let y_low = -i(vprobe)
let cin_low = imag(y_low)/(2*pi*1e6)*1e15
echo "cin_1mhz_ff = $&cin_low"
rusage all
.endc

.end
