Model sine record of the wrong length
=====================================

The first runs of the model bench stopped at its own check that the sine record holds 4096 samples. The first record
held 409,501 points, and the sine deck's log held 8,700 warnings of non-increasing PWL time points on the lines b0 to
b3 and on some thermometer lines.

Cause: two slips in the deck that the bench writes. ngspice's linearize puts the waveform on the grid of the
transient's print step, which was 100 ns, not on the 10 us sample period. The PWL sources wrote each edge time with
six significant digits, so late in the 41 ms record an edge start and its end 1 ns later printed as the same number.

Fix: the transient's print step is the sample period, so linearize gives one point at the middle of each held code,
and edge times are written with ten significant digits. The record then held 4096 samples, the log had no warning,
and the model bench gave an SFDR of 67.41 and 67.45 dBc for its two mismatch samples at tt (runs S1 and S2).
