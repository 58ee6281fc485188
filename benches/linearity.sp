linearity: 22 codes in one DC sweep through the drivers in each range, each steering one more segment, out at 1.5 V
* The sweep runs the 10-bit codes 0, 1, 3, 7, 15, 31, 63, then 127 to 1023 in steps of 64, so each step turns on one
* more segment (f0, f1, b0 to b3, t1 to t15) and none off. In DC, with out and dump held by sources and the array
* extracted without resistance, a segment's current into out does not depend on the other segments, and the post
* script builds all 1024 codes from these 22, and the 8-bit code c as the 10-bit code 4c
* (benches/linearity_full.sp sweeps all 256 8-bit codes; `make linearity-full`). The ladder runs in the 1.02 mA
* range into linearity.txt, then in the 0.255 mA range into linearity_low.txt, on the same mismatch sample.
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

* CODE LINES
* The swept step number sets the 10-bit code, and the code sets all 21 driver inputs, each through 50 ohm.
vstep step 0 0
bcode code 0 v = v(step) < 6.5 ? pow(2, floor(v(step) + 0.5)) - 1 : 127 + 64 * (floor(v(step) + 0.5) - 7)
bt15 t15_src 0 v = {vddl} * (v(code) > 959.5 ? 1 : 0)
bt14 t14_src 0 v = {vddl} * (v(code) > 895.5 ? 1 : 0)
bt13 t13_src 0 v = {vddl} * (v(code) > 831.5 ? 1 : 0)
bt12 t12_src 0 v = {vddl} * (v(code) > 767.5 ? 1 : 0)
bt11 t11_src 0 v = {vddl} * (v(code) > 703.5 ? 1 : 0)
bt10 t10_src 0 v = {vddl} * (v(code) > 639.5 ? 1 : 0)
bt9 t9_src 0 v = {vddl} * (v(code) > 575.5 ? 1 : 0)
bt8 t8_src 0 v = {vddl} * (v(code) > 511.5 ? 1 : 0)
bt7 t7_src 0 v = {vddl} * (v(code) > 447.5 ? 1 : 0)
bt6 t6_src 0 v = {vddl} * (v(code) > 383.5 ? 1 : 0)
bt5 t5_src 0 v = {vddl} * (v(code) > 319.5 ? 1 : 0)
bt4 t4_src 0 v = {vddl} * (v(code) > 255.5 ? 1 : 0)
bt3 t3_src 0 v = {vddl} * (v(code) > 191.5 ? 1 : 0)
bt2 t2_src 0 v = {vddl} * (v(code) > 127.5 ? 1 : 0)
bt1 t1_src 0 v = {vddl} * (v(code) > 63.5 ? 1 : 0)
bb3 b3_src 0 v = {vddl} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bb2 b2_src 0 v = {vddl} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bb1 b1_src 0 v = {vddl} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bb0 b0_src 0 v = {vddl} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bf1 f1_src 0 v = {vddl} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bf0 f0_src 0 v = {vddl} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
rt15 t15_src t15 50
rt14 t14_src t14 50
rt13 t13_src t13 50
rt12 t12_src t12 50
rt11 t11_src t11 50
rt10 t10_src t10 50
rt9 t9_src t9 50
rt8 t8_src t8 50
rt7 t7_src t7 50
rt6 t6_src t6 50
rt5 t5_src t5 50
rt4 t4_src t4 50
rt3 t3_src t3 50
rt2 t2_src t2 50
rt1 t1_src t1 50
rb3 b3_src b3 50
rb2 b2_src b2 50
rb1 b1_src b1 50
rb0 b0_src b0 50
rf1 f1_src f1 50
rf0 f0_src f0 50

.control
save i(vout) i(vref_meter) v(code)
set wr_singlescale
set wr_vecnames
foreach range 0 1
  alter vsel dc = $range
  dc vstep 0 21 1
  let code10 = v(code)
  let sink = -i(vout)
  let reference = i(vref_meter)
  set table = linearity.txt
  if $range = 1
    set table = linearity_low.txt
  end
  wrdata $table code10 sink reference
end
.endc
