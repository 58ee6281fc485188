Driver flip too slow with a 2 um latch PMOS
===========================================

With the latch PMOS at 0.3u/2u, as first planned, the latch node took 2.8 ns to rise at tt and the driver flipped
in about 4.5 ns, close to the 5 ns of the driver_flip row (driver bench, `signoff sim signoff/astutesink.toml driver
--corner tt`).

Cause: the long PMOS was sized for the fight against the input NMOS at ss, -40 C, dvdd 1.08 V. The kit's threshold
at that corner is lower than the plan assumed, so the fight needs far less ratio.

Fix: the latch PMOS is 0.3u/1u, a W/L ratio of about 74 to the input NMOS. In a static fight at ss, -40 C,
avdd 3.6 V, dvdd 1.08 V the input NMOS still pulls its node to 26 mV. The flip was then 2.3 ns at the row's own corner
(`signoff sim signoff/astutesink.toml driver`). With the output inverters on the switch rail it is 1.62 ns in run C1
of the README.
