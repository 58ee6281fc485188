range_switch: scratch, code 255 range change without hold
.include ../spice/unit_array.spice
.include ../spice/dac_core.spice

xdut iref_pin out dump on on on on on on on on on on on on on on on on on on on
+ 0 0 rng ack avdd dvdd 0 dac_core

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
vdump dump avdd 0
vout out 0 1.5
iref 0 iref_src 10u
rref iref_src 0 10meg
cref iref_src 0 1p
vref_meter iref_src iref_pin 0
* range 0 -> 1 at 2 us, back at 32 us; code 255 throughout
vrng rng_src 0 pwl(0 0 2u 0 2.002u {vddl} 32u {vddl} 32.002u 0)
rrng rng_src rng 50
von on_src 0 {vddl}
ron on_src on 50

.control
save i(vout) v(iref_pin) v(xdut.vcn) v(xdut.vsw) v(ack) v(xdut.xbias.stu2) v(xdut.xbias.stu) @n.xdut.xbias.xmf.nsg13_lv_nmos[ids]
tran 20n 62u
let sink = -i(vout)
set wr_singlescale
set wr_vecnames
wrdata range_switch.txt sink v(iref_pin) v(xdut.vcn) v(xdut.vsw) v(ack) v(xdut.xbias.stu2)
meas tran i_high find sink at=1.9u
meas tran i_low find sink at=31.9u
meas tran i_high2 find sink at=61.9u
meas tran ack_rise when v(ack)=0.6 rise=1
.endc
