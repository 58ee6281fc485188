.subckt astutesink avdd dvdd vss iref out dump clk rst_n code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 range

xlogic clk rst_n code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 range ack
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 f1 f0 rng dvdd vss dac_logic

xcore iref out dump t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 f1 f0 rng ack rst_n avdd dvdd vss dac_core


* WIRE LOADS
* The decoder lines run from the logic to the 21 drivers, and rng and ack between the logic and ref_bias, about 100 um
* each.
xw_t15 t15 vss cparasitic c=10f
xw_t14 t14 vss cparasitic c=10f
xw_t13 t13 vss cparasitic c=10f
xw_t12 t12 vss cparasitic c=10f
xw_t11 t11 vss cparasitic c=10f
xw_t10 t10 vss cparasitic c=10f
xw_t9 t9 vss cparasitic c=10f
xw_t8 t8 vss cparasitic c=10f
xw_t7 t7 vss cparasitic c=10f
xw_t6 t6 vss cparasitic c=10f
xw_t5 t5 vss cparasitic c=10f
xw_t4 t4 vss cparasitic c=10f
xw_t3 t3 vss cparasitic c=10f
xw_t2 t2 vss cparasitic c=10f
xw_t1 t1 vss cparasitic c=10f
xw_b3 b3 vss cparasitic c=10f
xw_b2 b2 vss cparasitic c=10f
xw_b1 b1 vss cparasitic c=10f
xw_b0 b0 vss cparasitic c=10f
xw_f1 f1 vss cparasitic c=10f
xw_f0 f0 vss cparasitic c=10f
xw_rng rng vss cparasitic c=10f
xw_ack ack vss cparasitic c=10f

.ends astutesink
