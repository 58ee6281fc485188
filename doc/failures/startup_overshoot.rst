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
