.subckt astutesink avdd dvdd vss iref out dump clk rst_n code7 code6 code5 code4 code3 code2 code1 code0

xlogic clk rst_n code7 code6 code5 code4 code3 code2 code1 code0
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 dvdd vss dac_logic

xcore iref out dump t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 avdd dvdd vss dac_core

.ends astutesink
