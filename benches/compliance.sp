compliance: full-scale current as out sweeps from 0.8 V to 2.7 V, in each range
.include ../spice/unit_array.spice
.include ../spice/dac_core.spice

xdut iref_pin out dump t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 f1 f0 rng ack dvdd avdd dvdd 0 dac_core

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

* RANGE LINE
* vsel selects the range: 0 the 1.02 mA range, 1 the 0.255 mA range.
vsel sel 0 0
brng rng 0 v = v(sel) * {vddl}

* CODE 255 (1020 AT 10 BITS), EACH LINE THROUGH 50 OHM
vcode_high high 0 {vddl}
rt15 high t15 50
rt14 high t14 50
rt13 high t13 50
rt12 high t12 50
rt11 high t11 50
rt10 high t10 50
rt9 high t9 50
rt8 high t8 50
rt7 high t7 50
rt6 high t6 50
rt5 high t5 50
rt4 high t4 50
rt3 high t3 50
rt2 high t2 50
rt1 high t1 50
rb3 high b3 50
rb2 high b2 50
rb1 high b1 50
rb0 high b0 50
rf1 0 f1 50
rf0 0 f0 50

.control
save i(vout) i(vref_meter)
set wr_singlescale
set wr_vecnames
foreach range 0 1
  alter vsel dc = $range
  dc vout 0.8 2.7 0.01
  let sink = -i(vout)
  let reference = i(vref_meter)
  set table = compliance.txt
  if $range = 1
    set table = compliance_low.txt
  end
  wrdata $table sink reference
end
.endc
