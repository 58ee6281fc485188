startup: supplies and reference in five orders and with no reference, code 255 through the logic's hold, out held at 1.5 V
.include ../spice/unit_array.spice
.include ../spice/dac_core.spice

xdut iref_pin out dump high high high high high high high high high high high high high high high high high high high
+ 0 0 0 ack rst_n avdd dvdd 0 dac_core

* RAMP STARTS
* Each supply and the reference ramp up in 1 us from their own start time.
.param t_avdd = 1u
.param t_dvdd = 1u
.param t_ref = 1u

* SUPPLIES
* dvdd comes from a regulator that is off until t_dvdd, seen as 1 Mohm to ground beside the logic's 2 nF of
* decoupling, and then ramps through 1 ohm. Only the dvdd_unpowered order gives dvdd time to move before its ramp.
vavdd avdd 0 pwl(0 0 {t_avdd} 0 {t_avdd + 1u} {vdd})
vregulator regulator 0 pwl(0 0 {t_dvdd} 0 {t_dvdd + 1u} {vddl})
bregulator regulator dvdd i = v(regulator, dvdd) / (time < {t_dvdd} ? 1meg : 1)
cdvdd dvdd 0 2n
vdump dump avdd 0
vout out 0 1.5

* REFERENCE, 10 uA WITH ITS SOURCE IMPEDANCE
iref 0 iref_src pwl(0 0 {t_ref} 0 {t_ref + 1u} 10u)
rref iref_src 0 10meg
cref iref_src 0 1p
vref_meter iref_src iref_pin 0

* RESET AND CODE 255
* rst_n is held low until 2 us after dvdd starts. The driver inputs then follow dvdd as the register and the hold
* drive them: range and rng stay 0 after reset, so a line is high only while ack is low. Each logic level is a tanh
* of its node against half of dvdd, and the lines rise in about 1 ns through 50 ohm and 20 pF.
vreset reset 0 pwl(0 0 {t_dvdd + 2u} 0 {t_dvdd + 2.001u} {vddl})
rreset reset rst_n 50
bline line 0 v = v(dvdd) * level(v(rst_n) - v(dvdd) / 2) * (1 - level(v(ack) - v(dvdd) / 2))
rline line high 50
cline high 0 20p
.func level(x) {0.5 * (1 + tanh(x / 0.05))}

.control
* A 50 ns step limit, and the error control resolves the supply ramps and the early out current. Against a 10 ns limit
* the settling times moved by under 0.01 us (runs U1 and U4 of the README).
* MF, the LV follower of the switch rail, has its gate on vcn, its drain on dvdd, its source on sref and its bulk on
* vss.
save i(vout) v(avdd) v(dvdd) v(ack) v(rst_n) i(vref_meter) v(xdut.vcn) v(xdut.xbias.sref)
set wr_singlescale
set wr_vecnames

* together
tran 50n 36u
let sink = -i(vout)
wrdata startup_together.txt sink v(avdd) v(dvdd) v(ack) v(rst_n) i(vref_meter) v(xdut.vcn) v(xdut.xbias.sref)

* reference 5 us ahead of both supplies
alterparam t_avdd = 6u
alterparam t_dvdd = 6u
reset
tran 50n 36u
let sink = -i(vout)
wrdata startup_reference_first.txt sink v(avdd) v(dvdd) v(ack) v(rst_n) i(vref_meter) v(xdut.vcn) v(xdut.xbias.sref)

* avdd 5 us ahead of dvdd
alterparam t_avdd = 1u
alterparam t_dvdd = 6u
reset
tran 50n 36u
let sink = -i(vout)
wrdata startup_avdd_first.txt sink v(avdd) v(dvdd) v(ack) v(rst_n) i(vref_meter) v(xdut.vcn) v(xdut.xbias.sref)

* avdd and the reference 50 us ahead of dvdd, whose regulator is off until then
alterparam t_dvdd = 51u
reset
tran 50n 86u
let sink = -i(vout)
wrdata startup_dvdd_unpowered.txt sink v(avdd) v(dvdd) v(ack) v(rst_n) i(vref_meter) v(xdut.vcn) v(xdut.xbias.sref)
meas tran dvdd_unpowered_max_v max v(dvdd) from=0 to=51u

* both supplies, then the reference 10 us later
alterparam t_dvdd = 1u
alterparam t_ref = 11u
reset
tran 50n 46u
let sink = -i(vout)
wrdata startup_reference_late.txt sink v(avdd) v(dvdd) v(ack) v(rst_n) i(vref_meter) v(xdut.vcn) v(xdut.xbias.sref)

* both supplies and no reference
alterparam t_ref = 1
reset
tran 50n 60u
let sink = -i(vout)
wrdata startup_reference_absent.txt sink v(avdd) v(dvdd) v(ack) v(rst_n) i(vref_meter) v(xdut.vcn) v(xdut.xbias.sref)
.endc
