Linearity sweep stalled at ss, -40 C
====================================

The first whole sign-off run spent 16 minutes on the linearity sweep at ss_cold and had passed about ten codes,
against 1.7 minutes for all 256 codes at tt. Every code needed ngspice's dynamic gmin stepping, and each stepping
took more than a minute.

Cause: at -40 C the off devices of the drivers and the off switches carry currents far below a picoampere, so the
nodes between them are close to floating and Newton's method fails at each code where a driver changes state.

Fix: every simulation runs with `rshunt=1e12`, a 1 Tohm resistor from each node to ground. It adds at most a few
picoamperes to any node, under 1e-6 LSB on the output. In a copy of the stalled deck, 40 codes at ss_cold then took
25 s, and every linearity run of run C1 of the README took under 4 minutes.
