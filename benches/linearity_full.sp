linearity_full: all 256 codes in one DC sweep through the drivers, out held at 1.5 V
.include ../spice/unit_array.spice
.include ../spice/dac_core.spice

xdut iref_pin out dump t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 f1 f0 0 ack dvdd avdd dvdd 0 dac_core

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

* CODE LINES
* One swept 8-bit code sets the 19 driver inputs of t and b, each through 50 ohm, and f1 and f0 stay low.
vcode code 0 0
bt15 t15_src 0 v = {vddl} * (v(code) > 239.5 ? 1 : 0)
bt14 t14_src 0 v = {vddl} * (v(code) > 223.5 ? 1 : 0)
bt13 t13_src 0 v = {vddl} * (v(code) > 207.5 ? 1 : 0)
bt12 t12_src 0 v = {vddl} * (v(code) > 191.5 ? 1 : 0)
bt11 t11_src 0 v = {vddl} * (v(code) > 175.5 ? 1 : 0)
bt10 t10_src 0 v = {vddl} * (v(code) > 159.5 ? 1 : 0)
bt9 t9_src 0 v = {vddl} * (v(code) > 143.5 ? 1 : 0)
bt8 t8_src 0 v = {vddl} * (v(code) > 127.5 ? 1 : 0)
bt7 t7_src 0 v = {vddl} * (v(code) > 111.5 ? 1 : 0)
bt6 t6_src 0 v = {vddl} * (v(code) > 95.5 ? 1 : 0)
bt5 t5_src 0 v = {vddl} * (v(code) > 79.5 ? 1 : 0)
bt4 t4_src 0 v = {vddl} * (v(code) > 63.5 ? 1 : 0)
bt3 t3_src 0 v = {vddl} * (v(code) > 47.5 ? 1 : 0)
bt2 t2_src 0 v = {vddl} * (v(code) > 31.5 ? 1 : 0)
bt1 t1_src 0 v = {vddl} * (v(code) > 15.5 ? 1 : 0)
bb3 b3_src 0 v = {vddl} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bb2 b2_src 0 v = {vddl} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bb1 b1_src 0 v = {vddl} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bb0 b0_src 0 v = {vddl} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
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
vf1 f1_src 0 0
vf0 f0_src 0 0
rf1 f1_src f1 50
rf0 f0_src f0 50

.control
save i(vout) i(vref_meter) v(code)
dc vcode 0 255 1
let dac_code = v(code)
let sink = -i(vout)
let reference = i(vref_meter)
set wr_singlescale
set wr_vecnames
wrdata linearity.txt dac_code sink reference
.endc
