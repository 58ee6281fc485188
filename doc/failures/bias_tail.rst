Bias tail after a change of segments
====================================

The codes bench of the first cut read 0.39 LSB at tt, and 1.04 LSB with out at 0.8 V. Full scale read 1011.08 uA 70
to 95 ns after the step from code 0 and 1011.91 uA at the end of the sequence.

Cause: when a segment moved between dump and out its node stepped by 44 mV (the 0.45 um switch's Vgs depends on its
drain, at avdd on one side and at out on the other) plus the droop of vsw. With out at 0.8 V the switch to out could
not hold the node at its level of 0.84 V (1.03 V for the 1-unit segment) and the step grew to 150 to 240 mV. The steps
coupled through the cascodes' gate-drain capacitance into vcn, 14 pF held by 18 to 25 kohm, whose time constant of up
to 2 us left the tail. Scratch copies of dac_core with vsw or vcn forced by an ideal source showed that vcn carried
almost all of it: the tail at ss_hot fell from 0.075 to 0.011 LSB with vcn forced.

Fix: the switches are 1 um long and 0.75 um wide for each unit of their segment, so every segment node runs at the same
density and moves by about 15 mV between out and dump. The segment node level is set to vcn less one LV Vgs by a
replica of the switch on an LV follower from dvdd, 0.53 to 0.58 V over the corners, which keeps the switch to out
out of deep triode down to 0.8 V. vcn carries 72 pF of MOS capacitors, and the mirror feeds the vcn and vsw
generators three times the input current, so both settle with time constants under 0.65 us. The codes bench takes its
line from held codes. A first cut with the vcn capacitors but the old mirror current slowed start-up, so the start-up
flags described in the start-up note were sized with it.
