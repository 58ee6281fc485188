error charge of one segment toggling at 10 MHz, out held at 0.8 V
* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
vdump dump 0 {vdd}
vout out 0 0.8

* REFERENCE, 10 uA through a real source impedance
iiref 0 iref 10u
rref iref 0 10meg
cref iref 0 1p

* BIAS AND ONE UNIT AS THE SEGMENT
* iref and vbn are joined here, as one level up in the core.
xbias iref iref vcn vsw avdd dvdd 0 0 ref_bias
xunit seg iref vcn 0 unit_sink
xpair seg out dump on onb 0 steer_pair units=1
xdrv d on onb vsw dvdd avdd 0 ls_driver
xwon on 0 cparasitic c=5f
xwonb onb 0 cparasitic c=5f
xwseg seg 0 cparasitic c=10f

* INPUT, 50 ohm with 1 ns edges
* Static 0 until 4 us, static 1 until 6 us, then one transition every 100 ns.
vsrc src 0 pwl(0 0 4u 0 4.001u {vddl} 6u {vddl} 6.001u 0
+ 6.1u 0 6.101u {vddl} 6.2u {vddl} 6.201u 0 6.3u 0 6.301u {vddl} 6.4u {vddl} 6.401u 0
+ 6.5u 0 6.501u {vddl} 6.6u {vddl} 6.601u 0 6.7u 0 6.701u {vddl} 6.8u {vddl} 6.801u 0
+ 6.9u 0 6.901u {vddl} 7u {vddl} 7.001u 0 7.1u 0 7.101u {vddl} 7.2u {vddl} 7.201u 0
+ 7.3u 0 7.301u {vddl} 7.4u {vddl} 7.401u 0 7.5u 0 7.501u {vddl} 7.6u {vddl} 7.601u 0
+ 7.7u 0 7.701u {vddl} 7.8u {vddl} 7.801u 0 7.9u 0 7.901u {vddl} 8u {vddl} 8.001u 0
+ 8.1u 0 8.101u {vddl} 8.2u {vddl} 8.201u 0 8.3u 0 8.301u {vddl} 8.4u {vddl} 8.401u 0)
rsrc src d 50

.save v(d) v(seg) v(xunit.mid) i(vout)
.tran 0.1n 8.5u 0 1n

* STATIC AND ALTERNATING OUTPUT CURRENT
.meas tran i0 avg i(vout) from=3u to=4u
.meas tran i1 avg i(vout) from=5u to=6u
.meas tran ialt avg i(vout) from=6.4u to=8.4u
.meas tran i0_ua param='-i0*1e6'
.meas tran i1_ua param='-i1*1e6'
.meas tran ialt_ua param='-ialt*1e6'
.meas tran charge_pc param='abs(ialt - (i0 + i1)/2)*100n*1e12'

* HEADROOM OF THE UNIT UNDER THE PAIR
.meas tran seg_v avg v(seg) from=5u to=6u
.meas tran unit_mid_v avg v(xunit.mid) from=5u to=6u
.meas tran seg_max_v max v(seg) from=6.4u to=8.4u
.end
