Driver handover left a segment without a path
=============================================

The first cut of ls_driver crossed its two switch gates at 0.84 to 0.90 V at tt, in the driver bench. During the handover neither
switch carried the segment current, and the seg node of a 64 uA segment fell to 0.12 V, taking the unit out of
saturation for a few hundred picoseconds.

Cause: the pull-downs of the NOR output pair (1u/0.45u) were strong against their series pull-ups (2u/0.4u), so the
falling gate dropped below threshold before the rising gate reached it.

Fix: the pull-downs fed from the latch were made long and narrow (0.3u/0.8u) and the series pull-ups wider (4u/0.4u).
The gates now cross at about 1.3 V at tt, 1.0 V at ss_cold with avdd 3.0 V and 1.56 V at ff_hot. The driver bench
prints the lowest seg node voltage of the handover (seg_min_v, 0.63 V at ss_cold with avdd 3.6 V, from
`signoff sim signoff/astutesink.toml driver`).

The NOR pair was later replaced by two inverters on the switch rail vsw, where the latch node that falls leads the
one that rises. That change and its figures are in the note on the cascode gate kick.
