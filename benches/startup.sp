startup: supplies and reference in three orders, code 255, out held at 1.5 V
.include ../spice/unit_array.spice
.include ../spice/dac_core.spice

xdut iref_pin out dump high high high high high high high high high high high high high high high high high high high
+ 0 0 0 ack dvdd avdd dvdd 0 dac_core

* RAMP STARTS
* Each supply and the reference ramp up in 1 us from their own start time.
.param t_avdd = 1u
.param t_dvdd = 1u
.param t_ref = 1u

* SUPPLIES
vavdd avdd 0 pwl(0 0 {t_avdd} 0 {t_avdd + 1u} {vdd})
vdvdd dvdd 0 pwl(0 0 {t_dvdd} 0 {t_dvdd + 1u} {vddl})
vdump dump avdd 0
vout out 0 1.5

* REFERENCE, 10 uA WITH ITS SOURCE IMPEDANCE
iref 0 iref_src pwl(0 0 {t_ref} 0 {t_ref + 1u} 10u)
rref iref_src 0 10meg
cref iref_src 0 1p
vref_meter iref_src iref_pin 0

* CODE 255
* The driver inputs follow dvdd through 50 ohm, as the register outputs would.
rhigh dvdd high 50

.control
* A 50 ns step limit, and the error control resolves the supply ramps and the early out current. Against a 10 ns limit
* the settling times moved by under 0.01 us (runs U1 and U4 of the README).
save i(vout) v(avdd) v(dvdd)
set wr_singlescale
set wr_vecnames

* together
tran 50n 36u
let sink = -i(vout)
wrdata startup_together.txt sink v(avdd) v(dvdd)

* reference 5 us ahead of both supplies
alterparam t_avdd = 6u
alterparam t_dvdd = 6u
reset
tran 50n 36u
let sink = -i(vout)
wrdata startup_reference_first.txt sink v(avdd) v(dvdd)

* avdd 5 us ahead of dvdd
alterparam t_avdd = 1u
alterparam t_dvdd = 6u
reset
tran 50n 36u
let sink = -i(vout)
wrdata startup_avdd_first.txt sink v(avdd) v(dvdd)
.endc
