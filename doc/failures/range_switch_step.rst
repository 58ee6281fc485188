Range change deck stopped at the end of a hold
==============================================

In run S9 the range_switch deck stopped at ss_cold with the time step too small, at 12.5 us on a midpoint node of
the array. So range_switch, range_switch_peak and start_flag_low had no value at that corner, and astutesink ended
SIGNOFF FAIL. The other three corners gave their figures.

Cause: the deck drives the 21 segment lines as the logic would, low while the range line and ack differ. Its
behavioural source compared v(ack) with half of dvdd in a conditional, so the lines stepped in zero time at the
moment ack crossed, 11.5 us after the first edge at ss_cold, and all 21 segments switched at once from a
discontinuous source that depends on a circuit node. At the other corners the same step came through by chance.

Fix: every logic level in that source is now a steep tanh of its node (20 mV wide), so the lines stay continuous in
ack, and the register's edge still rises in about 100 ps through 50 ohm and 2 pF. The deck ran at ss_cold alone and
in run S10 at every corner with no stop. At the other corners the error 20 us after each edge moved by less than
1e-5 LSB, and the peak ratio fell from 1.03 to 1.06 (S9) to 1.002 to 1.005 (S10). The stepped source had also lifted
the out current for a fraction of a nanosecond at the edge that turns every segment off, to 1072 uA at tt, where
the continuous lines now give at most 1017.6 uA against 1015.4 uA before the edge.

The crossings of run X3 stopped the same deck twice more, at sf_cold_split and ss_cold_bcs, again at the end of a hold
when every segment turns on. ack comes from an inverter in tens of picoseconds, and a logic level 20 mV wide turned
that edge into a step of the segment lines in about a picosecond. Its logic level is now 0.2 V wide and the lines rise
in about 1 ns through 50 ohm and 20 pF, as from a logic driver. Both crossings ran through (run A2), and at the four
locked corners the error 20 us after an edge moved by at most 0.002 LSB and the peak ratio by at most 0.004 (run A1).
