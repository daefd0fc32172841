* boost testbench: small-signal boost mode of the Pierce core without the motional arm
* ---------------------------------------------------------------------------
* boost.spice : negative resistance and supply of the boost mode
* ---------------------------------------------------------------------------
.include ../ip/bias.spice
.include ../ip/xo_core.spice
.include ../ip/inj_driver.spice
.include ../ip/slicer.spice
.include ../ip/ampdet.spice
.include ../ip/restore.spice
.include ../ip/boost.spice
.include benches/boost_mode.spice

* BOOST high
VBOOST BIN   0     {vdd}
.param cs_pf = 2

* test current into XIN, out of XOUT
Itest  XOUT  XIN   dc 0 ac 1

.options method=trap

.control
set num_threads=1

* supply in the boost mode
op
let idd_boost_ma = -i(vsup)*1e3
if length(idd_boost_ma) eq 1
  print idd_boost_ma
else
  echo "boost: no operating point"
end

* small-signal impedance at the fundamental and the third overtone
ac lin 1 24meg 24meg
let rn_boost_ohm = -real(v(xin) - v(xout))
if length(rn_boost_ohm) eq 1
  print rn_boost_ohm
else
  echo "boost: no AC result at 24 MHz"
end

ac lin 1 72meg 72meg
let rn_overtone = -real(v(xin) - v(xout))
if length(rn_overtone) eq 1
  let rn_overtone_ohm = rn_overtone
  if rn_overtone lt 0
    let rn_overtone_ohm = 0
  end
  print rn_overtone_ohm
else
  echo "boost: no AC result at 72 MHz"
end
rusage all
.endc

.end
