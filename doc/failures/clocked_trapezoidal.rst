Clocked decks stopped by the trapezoidal rule
=============================================

To cut the CI time (G2 of the design review) the clocked whole-circuit decks moved from gear with a 2 ns step limit to
the trapezoidal rule, damped with xmu 0.4, with a 5 ns limit. Run B1 (the spec rows of 1e1d18e) then stopped the
codes sequence with out at 0.8 V at ss_cold with "Timestep too small" at 3.9998 us, a clock edge, on node _00_ of
dac_logic, the inverter input of decoder line t8. The CI run of the same commit failed on the same run after 1122 s.
The other three corners, the settling and power decks and the 256-code ramp ran through.

Cause: the trapezoidal rule has almost no damping of its own, and a logic node that switches within a few tens of
picoseconds at a clock edge can leave it with no step that meets the truncation error. The same node stalled gear at a
coarse step limit once before (the note on the settling run that stalled on a logic node), and xmu 0.4 only narrows
the set of edges where it happens.

Fix: the runner of the command benches (codes and ramp) runs a deck that stops this way once more by gear, from a copy
that differs only in its option line, keeps the first log beside it, and the bench prints the count of such decks as
gear_reruns. signoff runs the settling and power decks itself with no second try, so they integrate by gear with the
5 ns limit. Run E1, the codes bench at ss_cold by gear with the 5 ns limit on 1e1d18e, read 0.068 LSB for codes,
0.052 LSB for codes_low and 0.0024 LSB for fs_tail, with 14.3 CPU minutes for both sequences against 16.0 by gear at
2 ns in run U1. The trapezoidal rule is kept for the decks that run through, because it takes less CPU: 5.2 to 5.9
minutes a sequence in run U4 against 6.9 for the one sequence that run U4 ran again by gear (codes_low at ss_cold,
after 2.9 minutes of the stopped run).

With the held full scale of the code sequences unclocked for 2.6 us of its 3 us, codes_low at ss_cold stops again,
at 6.2 us on a flip-flop node of the logic, and runs again by gear (runs K1, S10 and C10). In C10 that made codes at
ss_cold the last bench to end, 1159 s after its start. The stop depends on the time step's history and not on the
circuit: with the same deck at ss_cold, a pause of 2.5 us or xmu 0.45 ran through and a pause of 2.7 us stopped in
the same way (runs P3). Because any such change moves the stop to an edge that cannot be known before the run, the
decks were left as run S10 ran them, and the rerun stays.
