range_switch: code 255 written with the low range after reset, then the range changed both ways, out held at 1.5 V
.include ../spice/unit_array.spice
.include ../spice/dac_core.spice

xdut iref_pin out dump t15 t14 t13 t12 t11 t10 t9 t8 t7 t6
+ t5 t4 t3 t2 t1 b3 b2 b1 b0 f1 f0 rng ack dvdd avdd dvdd 0 dac_core

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
vdump dump avdd 0
vout out 0 1.5

* REFERENCE, 10 uA WITH ITS SOURCE IMPEDANCE
iref 0 iref_src 10u
rref iref_src 0 10meg
cref iref_src 0 1p
vref_meter iref_src iref_pin 0

* REGISTER
* After reset the register holds code 0 in the 1.02 mA range. At 1 us it takes code 255 with the 0.255 mA range, at
* 22 us the 1.02 mA range and at 43 us the 0.255 mA range again. The force sources set the final states for the
* operating points after the transient.
vfull full_step 0 pwl(0 0 1u 0 1.002u 1)
vfull_force full full_step dc 0
vrange range_step 0 pwl(0 0 1u 0 1.002u 1 22u 1 22.002u 0 43u 0 43.002u 1)
vrange_force range range_step dc 0

* REGISTER OUTPUTS AS THE LOGIC DRIVES THEM
* Every segment line is held at 0 while the range line and ack differ. Each logic level is a tanh of its node, that of
* ack 0.2 V wide because ack comes from an inverter in tens of picoseconds, and the lines rise in about 1 ns, as from
* a logic driver, through 50 ohm and 20 pF. Each line has its own 50 ohm.
brng rng_src 0 v = {vddl} * v(range)
rrng rng_src rng 50
bseg seg_ideal 0 v = {vddl} * level(v(full), 0.5, 0.02) * (level(v(range), 0.5, 0.02) * level(v(ack), {vddl} / 2, 0.2)
+ + (1 - level(v(range), 0.5, 0.02)) * (1 - level(v(ack), {vddl} / 2, 0.2)))
rseg seg_ideal seg_src 50
cseg seg_src 0 20p
.func level(x, threshold, width) {0.5 * (1 + tanh((x - threshold) / width))}
rt15 seg_src t15 50
rt14 seg_src t14 50
rt13 seg_src t13 50
rt12 seg_src t12 50
rt11 seg_src t11 50
rt10 seg_src t10 50
rt9 seg_src t9 50
rt8 seg_src t8 50
rt7 seg_src t7 50
rt6 seg_src t6 50
rt5 seg_src t5 50
rt4 seg_src t4 50
rt3 seg_src t3 50
rt2 seg_src t2 50
rt1 seg_src t1 50
rb3 seg_src b3 50
rb2 seg_src b2 50
rb1 seg_src b1 50
rb0 seg_src b0 50
rf1 seg_src f1 50
rf0 seg_src f0 50

.control
save i(vout) i(vdvdd) v(ack) v(iref_pin) v(xdut.vcn) v(xdut.vsw) v(xdut.xbias.stu2)
tran 20n 64u
let sink = -i(vout)
set wr_singlescale
set wr_vecnames
wrdata range_switch.txt sink v(ack) v(iref_pin) v(xdut.vcn) v(xdut.vsw) v(xdut.xbias.stu2)

* FINAL CURRENTS
* Code 255 held in each range, with ack equal to the range line.
alter vfull_force dc = 1
alter vrange_force dc = 1
op
let final_low = -i(vout)
set final_low = "$&final_low"
alter vrange_force dc = 0
op
let final_high = -i(vout)
set final_high = "$&final_high"
setplot new
let index = vector(2)
let finals = vector(2)
let finals[0] = $final_low
let finals[1] = $final_high
setscale index
wrdata range_finals.txt finals
.endc
