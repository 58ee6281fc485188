Start-up overshoot from a late cascode gate
===========================================

The startup bench of the first cut (code 255, out at 1.5 V) showed the out current peaking at 2.97 mA with supplies and
reference together and 6.0 mA with the reference 5 us ahead, against 1.01 mA final, at tt. A scratch copy of the deck
that saved the bias nodes showed vbn at 0.90 and 1.05 V against its final 0.737 V.

Cause: vcn was generated from a copy of vbn. While the gate line charged, M2R had no gate drive, so the reference
current raised vbn past its final value, and the array then conducted hard once vcn arrived. Three fixes were tried in
scratch copies of the startup deck before the one that holds:

- A diode-connected LV device from iref to midr gave M1R a drain path before vcn existed. vbn then stayed within
  22 mV of its final value, but the out current still peaked at 1.19 times final. When vcn finally rose, every unit's
  M1 left triode and gave about 5 pC of channel charge back to the 60 pF gate line.
- A weak pull-down on one latch node of ls_driver, meant to park every segment on dump while dvdd is absent, could not
  overcome the latch PMOS, which had already set the other state as avdd rose. The switches stayed off and the same
  channel charge came back when dvdd arrived (1.32 times final at ss_cold, avdd 5 us ahead of dvdd).
- A start-up flag that also cut the start current let vcn sag back below its own trip point once the current stopped,
  and the flag toggled.

Fix: vcn and vsw no longer wait for vbn. A keep-alive sink and a start current on the bias mirror raise them as soon
as avdd is up. The flag stu holds the reference node and midr at 0 V until vcn has passed about 0.6 V with dvdd
present, so the gate line always charges from zero under a settled vcn and with every driver defined, whatever the
order of supplies and reference. A second flag keeps the start current on until vcn is within 0.13 to 0.2 V of its
final value, and the keep-alive level of vcn (0.73 V or more) stays above the first flag's trip, so it never toggles.
The out current now peaks at most 1.0004 times final at the four corners (startup bench, the corner runs of the design
review's F1). The row startup_peak holds it.

Pulses while dvdd comes up
--------------------------

With avdd 5 us ahead of dvdd, out sank 81 uA for about 15 ns at tt when dvdd came up (run S2), with the gate line
still held at 0 V. The startup_trace bench probes the segment nodes, the switch gates and vsw in that order of
supplies. In run T1 at tt:

- Before dvdd, both switches of every pair are off (R10 of the design review), and the segment nodes float at
  0.23 V.
- When dvdd passes about 0.51 V (6.43 us) the drivers resolve, each on line jumps to vsw (1.0 V) and the out switches
  connect out, held at 1.5 V, to the floating nodes. The charge that lifts the nodes is the pulse, 102 uA at its peak
  and decaying over about 100 ns. Just before it, the rising on lines couple through the gate capacitance of the
  21 out switches and out sources 5.3 uA.
- The nodes then follow vsw and vcn up to their working level (0.41 V when stu releases the gate line at 6.64 us and
  0.55 V final), still fed from out, so about 4.6 pC enters out between 6 and 7 us, with no unit conducting.

Cause: the charge of the segment nodes, the drains of the cascodes on them and the switch sources, taken from out
when the switches first turn on. It is not a fault of the circuit, so nothing was changed. The trace resolves the
pulse with a 1 ns step limit and the startup bench with 50 ns, so their peaks differ, and the charge is the figure to
compare. The startup bench prints the charge into out before the main rise in each order, and the stretch row
startup_charge holds the largest.

The same trace shows vsw rising to 2.70 V at 11.5 us, after the release, against 1.64 V final. While vbn is low, M9
sinks less than M8 gives to the switch rail, and a follower cannot sink the difference, so this is most likely the
start-up form of case M1 of the design review. The follower current was not probed, and the case is left to the fix
of M1. The segment nodes stay below out meanwhile, and the out current
rises without overshoot (row startup_peak).
