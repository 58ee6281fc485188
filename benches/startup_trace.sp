startup_trace: the segment nodes, switch gates, switch rail and out current while dvdd comes up 5 us after avdd, code 255
.include ../spice/unit_array.spice
.include ../spice/dac_core.spice

xdut iref_pin out dump high high high high high high high high high high high high high high high high high high high
+ 0 0 0 ack dvdd avdd dvdd 0 dac_core

* SUPPLIES
vavdd avdd 0 pwl(0 0 1u 0 2u {vdd})
vdvdd dvdd 0 pwl(0 0 6u 0 7u {vddl})
vdump dump avdd 0
vout out 0 1.5

* REFERENCE, 10 uA WITH ITS SOURCE IMPEDANCE
iref 0 iref_src pwl(0 0 1u 0 2u 10u)
rref iref_src 0 10meg
cref iref_src 0 1p
vref_meter iref_src iref_pin 0

* CODE 255
rhigh dvdd high 50

.control
save i(vout) v(dvdd) v(iref_pin) v(xdut.vsw) v(xdut.xbias.stu) v(xdut.seg_t1) v(xdut.seg_t8) v(xdut.seg_t15)
+ v(xdut.seg_b0) v(xdut.seg_b3) v(xdut.on_t8) v(xdut.onb_t8) i(vdvdd)
tran 1n 30u 0 1n
let sink = -i(vout)
* Once the drivers have settled, the dvdd pin's current is the switch-rail follower's.
let dvdd_current = -i(vdvdd)
set wr_singlescale
set wr_vecnames
wrdata trace.txt sink v(dvdd) v(iref_pin) v(xdut.vsw) v(xdut.xbias.stu) v(xdut.seg_t1) v(xdut.seg_t8) v(xdut.seg_t15)
+ v(xdut.seg_b0) v(xdut.seg_b3) v(xdut.on_t8) v(xdut.onb_t8) dvdd_current

* BEFORE DVDD, AT THE GATE LINE'S RELEASE AND AT THE END OF THE TRACE
meas tran seg_t8_before_v find v(xdut.seg_t8) at=5.9u
meas tran vsw_before_v find v(xdut.vsw) at=5.9u
meas tran release_s when v(xdut.xbias.stu)=0.6 fall=1
meas tran seg_t8_release_v find v(xdut.seg_t8) when v(xdut.xbias.stu)=0.6 fall=1
meas tran vsw_release_v find v(xdut.vsw) when v(xdut.xbias.stu)=0.6 fall=1
meas tran seg_t8_end_v find v(xdut.seg_t8) at=29.9u
meas tran vsw_end_v find v(xdut.vsw) at=29.9u

* SWITCH RAIL AFTER THE RELEASE
meas tran vsw_peak_v max v(xdut.vsw) from=7u to=30u
meas tran vsw_peak_s when v(xdut.vsw)=vsw_peak_v
meas tran follower_at_peak find dvdd_current at=$&vsw_peak_s
meas tran follower_min min dvdd_current from=8u to=30u
meas tran follower_end find dvdd_current at=29.9u

* OUT CURRENT WHILE DVDD RISES
meas tran early_peak max sink from=6u to=7u
meas tran early_source min sink from=6u to=7u
let early_peak_ua = early_peak * 1e6
let early_source_ua = -early_source * 1e6
echo "early_peak_ua = $&early_peak_ua"
let release_us = release_s * 1e6
echo "early_source_ua = $&early_source_ua"
echo "release_us = $&release_us"
let vsw_peak_us = vsw_peak_s * 1e6
echo "vsw_peak_us = $&vsw_peak_us"
let follower_at_peak_ua = follower_at_peak * 1e6
let follower_min_ua = follower_min * 1e6
let follower_end_ua = follower_end * 1e6
echo "follower_at_peak_ua = $&follower_at_peak_ua"
echo "follower_min_ua = $&follower_min_ua"
echo "follower_end_ua = $&follower_end_ua"
.endc
.end
