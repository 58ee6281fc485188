Output resistance bench without an operating point at ss_cold
=============================================================

The first run S1 printed the unit_rout stretch row at tt, ss_hot and ff_hot, and nothing at ss_cold, where ngspice
stopped with "Transient op failed, timestep too small" after gmin and source stepping had failed.

Cause: the bench set reltol to 1e-9, abstol to 1e-18 and vntol to 1e-12 for the whole deck, because the unit's
current moves by parts in 1e7 across its drain sweep. At ss, -40 C the operating point of the reference stack could
not converge to those tolerances. With the same tolerances set for the drain sweep alone, the operating point
passed and the sweep failed at its first point instead.

Fix: the operating point, which gives the formula, runs at the project's tolerances, and somewhat looser tight ones
are set with `option` only for the drain sweep (reltol 1e-8, abstol 1e-15, vntol 1e-10). Every corner then gave a
slope within 1 % of the formula, and the slope at tt stayed at 0.861 Gohm, as with the tighter setting (runs S1 and
S2).
