ls_driver flip time into one steer_pair
* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
vdump dump 0 {vdd}
vout out 0 0.8

* INPUT, 50 ohm with 1 ns edges
vsrc src 0 pulse(0 {vddl} 20n 1n 1n 49n 100n)
rsrc src d 50

* DEVICE UNDER TEST AND ITS LOAD
xdrv d on onb vsw dvdd avdd 0 ls_driver

* SWITCH RAIL FROM THE BIAS GENERATOR AT 10 uA
xbias iref iref vcn vsw avdd dvdd 0 0 ref_bias
iref 0 iref_src 10u
rref iref_src 0 10meg
cref iref_src 0 1p
vref_meter iref_src iref 0
bhalf half 0 v = v(vsw) / 2
xpair seg out dump on onb 0 steer_pair
xwon on 0 cparasitic c=5f
xwonb onb 0 cparasitic c=5f
xwseg seg 0 cparasitic c=50f

* ONE THERMOMETER SEGMENT, 16 UNITS ON THE BIAS ABOVE
xunit01 seg iref vcn 0 unit_sink
xunit02 seg iref vcn 0 unit_sink
xunit03 seg iref vcn 0 unit_sink
xunit04 seg iref vcn 0 unit_sink
xunit05 seg iref vcn 0 unit_sink
xunit06 seg iref vcn 0 unit_sink
xunit07 seg iref vcn 0 unit_sink
xunit08 seg iref vcn 0 unit_sink
xunit09 seg iref vcn 0 unit_sink
xunit10 seg iref vcn 0 unit_sink
xunit11 seg iref vcn 0 unit_sink
xunit12 seg iref vcn 0 unit_sink
xunit13 seg iref vcn 0 unit_sink
xunit14 seg iref vcn 0 unit_sink
xunit15 seg iref vcn 0 unit_sink
xunit16 seg iref vcn 0 unit_sink

.save v(d) v(on) v(onb) v(seg) v(half) v(vsw)
.tran 10p 100n

* FLIP TIMES
.meas tran d_rise when v(d)='vddl/2' rise=1
.meas tran on_rise when v(on)=v(half) rise=1
.meas tran onb_fall when v(onb)=v(half) fall=1
.meas tran d_fall when v(d)='vddl/2' fall=1
.meas tran on_fall when v(on)=v(half) fall=1
.meas tran onb_rise when v(onb)=v(half) rise=1
.meas tran flip_rise_ns param='(max(on_rise, onb_fall) - d_rise)*1e9'
.meas tran flip_fall_ns param='(max(on_fall, onb_rise) - d_fall)*1e9'
.meas tran flip_ns param='max(flip_rise_ns, flip_fall_ns)'

* GATE CROSSING LEVEL
.meas tran cross_rise_v find v(on) when v(on)=v(onb) cross=1
.meas tran cross_fall_v find v(on) when v(on)=v(onb) cross=2
.meas tran cross_v param='max(cross_rise_v, cross_fall_v)'

* SEGMENT NODE DURING THE HANDOVER
.meas tran seg_min_v min v(seg) from=15n to=100n
.end
