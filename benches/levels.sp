levels: the 21 segment nodes at code 1023 with out at 1.5 V, and at code 0 with every segment on dump
.include ../spice/unit_array.spice
.include ../spice/dac_core.spice

xdut iref_pin out dump code code code code code code code code code code code code code code code code code code code
+ code code 0 ack dvdd avdd dvdd 0 dac_core

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
vdump dump 0 {vdd}
vout out 0 1.5

* REFERENCE, 10 uA WITH ITS SOURCE IMPEDANCE
iref 0 iref_src 10u
rref iref_src 0 10meg
cref iref_src 0 1p
vref_meter iref_src iref_pin 0

* EVERY DRIVER INPUT ON ONE LINE
vcode code 0 {vddl}

.control
set segments = ( t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 f1 f0 )
set prefix = "v(xdut.seg_"
set close = ")"
set unit = "_v"

* code 1023, every segment on out
op
let highest = 0
let lowest = 10
foreach segment $segments
  let level = $prefix$segment$close
  echo "out_$segment$unit = $&level"
  if level > highest
    let highest = level
  end
  if level < lowest
    let lowest = level
  end
end
let spread = (highest - lowest) * 1e3
echo "out_spread_mv = $&spread"

* code 0, every segment on dump
alter vcode dc = 0
op
let highest = 0
let lowest = 10
foreach segment $segments
  let level = $prefix$segment$close
  echo "dump_$segment$unit = $&level"
  if level > highest
    let highest = level
  end
  if level < lowest
    let lowest = level
  end
end
let spread = (highest - lowest) * 1e3
echo "dump_spread_mv = $&spread"
.endc
.end
