.subckt dac_core iref out dump t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 f1 f0 rng ack rst_n avdd dvdd vss

* UNIT ARRAY
* Placed first, so its mismatch draws, which ngspice takes in netlist order, stay the same when a device is added
* to or removed from another block.
xarray seg_t15 seg_t14 seg_t13 seg_t12 seg_t11 seg_t10 seg_t9 seg_t8 seg_t7 seg_t6 seg_t5 seg_t4 seg_t3 seg_t2 seg_t1
+ seg_b3 seg_b2 seg_b1 seg_b0 seg_f1 seg_f0 dump iref vcn vss unit_array

* REFERENCE AND BIAS
* iref and vbn are one net here; the loop bench breaks it between the two ports.
xbias iref iref vcn vsw avdd dvdd vss rng ref_bias

* RANGE HOLD
* ack follows the range line rng a few microseconds late; the logic holds every segment at dump while they differ.
xhold rng ack rst_n iref dvdd vss range_hold

* STEERING PAIRS
xsw_t15 seg_t15 out dump on_t15 onb_t15 vss steer_pair
xsw_t14 seg_t14 out dump on_t14 onb_t14 vss steer_pair
xsw_t13 seg_t13 out dump on_t13 onb_t13 vss steer_pair
xsw_t12 seg_t12 out dump on_t12 onb_t12 vss steer_pair
xsw_t11 seg_t11 out dump on_t11 onb_t11 vss steer_pair
xsw_t10 seg_t10 out dump on_t10 onb_t10 vss steer_pair
xsw_t9 seg_t9 out dump on_t9 onb_t9 vss steer_pair
xsw_t8 seg_t8 out dump on_t8 onb_t8 vss steer_pair
xsw_t7 seg_t7 out dump on_t7 onb_t7 vss steer_pair
xsw_t6 seg_t6 out dump on_t6 onb_t6 vss steer_pair
xsw_t5 seg_t5 out dump on_t5 onb_t5 vss steer_pair
xsw_t4 seg_t4 out dump on_t4 onb_t4 vss steer_pair
xsw_t3 seg_t3 out dump on_t3 onb_t3 vss steer_pair
xsw_t2 seg_t2 out dump on_t2 onb_t2 vss steer_pair
xsw_t1 seg_t1 out dump on_t1 onb_t1 vss steer_pair
xsw_b3 seg_b3 out dump on_b3 onb_b3 vss steer_pair units=8
xsw_b2 seg_b2 out dump on_b2 onb_b2 vss steer_pair units=4
xsw_b1 seg_b1 out dump on_b1 onb_b1 vss steer_pair units=2
xsw_b0 seg_b0 out dump on_b0 onb_b0 vss steer_pair units=1
xsw_f1 seg_f1 out dump on_f1 onb_f1 vss steer_pair units=0.5
xsw_f0 seg_f0 out dump on_f0 onb_f0 vss steer_pair w=0.3u l=1.6u

* DRIVERS
xdrv_t15 t15 on_t15 onb_t15 vsw dvdd avdd vss ls_driver
xdrv_t14 t14 on_t14 onb_t14 vsw dvdd avdd vss ls_driver
xdrv_t13 t13 on_t13 onb_t13 vsw dvdd avdd vss ls_driver
xdrv_t12 t12 on_t12 onb_t12 vsw dvdd avdd vss ls_driver
xdrv_t11 t11 on_t11 onb_t11 vsw dvdd avdd vss ls_driver
xdrv_t10 t10 on_t10 onb_t10 vsw dvdd avdd vss ls_driver
xdrv_t9 t9 on_t9 onb_t9 vsw dvdd avdd vss ls_driver
xdrv_t8 t8 on_t8 onb_t8 vsw dvdd avdd vss ls_driver
xdrv_t7 t7 on_t7 onb_t7 vsw dvdd avdd vss ls_driver
xdrv_t6 t6 on_t6 onb_t6 vsw dvdd avdd vss ls_driver
xdrv_t5 t5 on_t5 onb_t5 vsw dvdd avdd vss ls_driver
xdrv_t4 t4 on_t4 onb_t4 vsw dvdd avdd vss ls_driver
xdrv_t3 t3 on_t3 onb_t3 vsw dvdd avdd vss ls_driver
xdrv_t2 t2 on_t2 onb_t2 vsw dvdd avdd vss ls_driver
xdrv_t1 t1 on_t1 onb_t1 vsw dvdd avdd vss ls_driver
xdrv_b3 b3 on_b3 onb_b3 vsw dvdd avdd vss ls_driver
xdrv_b2 b2 on_b2 onb_b2 vsw dvdd avdd vss ls_driver
xdrv_b1 b1 on_b1 onb_b1 vsw dvdd avdd vss ls_driver
xdrv_b0 b0 on_b0 onb_b0 vsw dvdd avdd vss ls_driver
xdrv_f1 f1 on_f1 onb_f1 vsw dvdd avdd vss ls_driver
xdrv_f0 f0 on_f0 onb_f0 vsw dvdd avdd vss ls_driver

* WIRE LOADS
* The array is extracted, so only the wiring outside it is estimated here: the gate lines from ref_bias to the
* array's edge (about 150 um of metal2), the segment lines from the array's top edge to the switches (about 40 um of
* metal5), and out, dump and vsw to their pins and drivers.
xc_vbn iref vss cparasitic c=150f
xc_vcn vcn vss cparasitic c=150f
xc_vsw vsw vss cparasitic c=1p
xc_out out vss cparasitic c=1p
xc_dump dump vss cparasitic c=1p
xc_ack ack vss cparasitic c=10f
xc_t15 seg_t15 vss cparasitic c=20f
xc_t14 seg_t14 vss cparasitic c=20f
xc_t13 seg_t13 vss cparasitic c=20f
xc_t12 seg_t12 vss cparasitic c=20f
xc_t11 seg_t11 vss cparasitic c=20f
xc_t10 seg_t10 vss cparasitic c=20f
xc_t9 seg_t9 vss cparasitic c=20f
xc_t8 seg_t8 vss cparasitic c=20f
xc_t7 seg_t7 vss cparasitic c=20f
xc_t6 seg_t6 vss cparasitic c=20f
xc_t5 seg_t5 vss cparasitic c=20f
xc_t4 seg_t4 vss cparasitic c=20f
xc_t3 seg_t3 vss cparasitic c=20f
xc_t2 seg_t2 vss cparasitic c=20f
xc_t1 seg_t1 vss cparasitic c=20f
xc_b3 seg_b3 vss cparasitic c=20f
xc_b2 seg_b2 vss cparasitic c=20f
xc_b1 seg_b1 vss cparasitic c=20f
xc_b0 seg_b0 vss cparasitic c=20f
xc_f1 seg_f1 vss cparasitic c=20f
xc_f0 seg_f0 vss cparasitic c=20f

.ends dac_core
