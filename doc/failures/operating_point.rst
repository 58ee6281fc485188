Operating point fell back to a transient one
============================================

After the start-up flags were added, ngspice's operating point stopped converging by plain Newton iteration. On some
variants gmin stepping and then source stepping failed as well, and ngspice silently ran a transient operating point.
The bias then drifted for microseconds after time zero, and a held code read 7 mV low on vcn at 3 us, which the tail
figure took for a tail.

Cause: the start-up circuit has a second, zero-current solution and the iteration limit of 100 ran out on the way to
the right one.

Fix: every simulation runs with itl1=300. In a copy of the failing deck the plain operating point then converged by
gmin stepping to the intended state (stu at 11 mV, vcn at 0.999 V at tt).
