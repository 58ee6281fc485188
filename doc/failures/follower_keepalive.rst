Switch-rail follower starved by the keep-alive
==============================================

At the crossings of run X3 the switch-rail follower MF of the 0.255 mA range carried 0.90 uA at fs, -40 C, avdd
3.6 V, dvdd 1.08 V, against 5.6 uA or more at the locked corners, and compliance_low read 0.82 LSB at ss, -40 C,
avdd 3.6 V, dvdd 1.32 V, against 0.5. There the follower still carried 2.9 uA, so it was not starved outright.

Cause: MF's current was the difference between the sinks under the switch replica (M9, with M9L in the low range)
and M8, and M8 copied the bias mirror's input, which holds the keep-alive MKA. MKA is a long NMOS with its gate at
avdd, so its current grows with avdd: 3.41 uA at ss, -40 C, avdd 3.6 V against 2.23 uA at avdd 3.0 V (run F1). In
the low range M3 gives the mirror only 2 uA, so the keep-alive was over half of M7 and M8, and at avdd 3.6 V M8
took 16.5 of the 19.5 uA that M9 and M9L sink. The same crossing moved vsw up three ways, measured at out = 0.8 V
in the low range (run F2), at avdd 3.6 V against 3.0 V:

- vcn rose 33 mV, because M7 carried 16.5 uA against 12.9 uA,
- the replica MS needed 46 mV more gate voltage for M8's larger current,
- MF, down from 6.4 to 2.8 uA, needed 30 mV less, so its source sref rose.

vsw stood at 1.556 V against 1.442 V. The segment nodes still had room at that operating point, but with MF near
its threshold sref was barely held, and the DC sweep of the compliance deck landed twice on points where MF was cut
off (1 nA) and vsw sat at 1.80 V. Those points do not satisfy the current balance at vsw (M8 gives 16.50 uA and MS
takes 19.49 uA), yet ngspice accepted them. At out = 0.80 V the on switch of t8 then had 0.076 V across it against
a VDSat of 0.18 V, and the full scale read 252.69 uA; at 2.25 V it read 252.36 uA. Every other point of the sweep
lay within 0.05 uA of 253.13 uA. The 0.82 LSB came from those two points.

Fix: M8 takes its current from its own two-unit copy of vbn (M3B) through its own mirror input (M4B), four times
over, so the switch rail carries 8 units of the range's unit current and none of the keep-alive. MF now carries the
difference of two copies of the same gate line, 2 units in the 1.02 mA range and, with M9L, about 11 uA in the low
range, whatever avdd does. M7 still takes the keep-alive, which vcn needs before the gate line starts. Run F1 gave
the follower 7.3 to 7.5 uA and 10.9 to 11.0 uA in the two ranges at tt, ss_cold_high and fs_cold_split, and at ss,
-40 C, avdd 3.6 V, dvdd 1.32 V vsw fell to 1.410 V with MF at 10.9 uA and the switch at 0.36 V against a VDSat of
0.16 V (run F2). compliance_low reads 0.079 LSB there (run F3). The rows follower_low_cold and compliance_low_high
hold both cases at every sign-off.
