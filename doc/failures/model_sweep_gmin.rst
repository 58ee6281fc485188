Model bench slowed by gmin stepping
===================================

Run S7, the first whole sign-off of the 10-bit design, took 1860 s, past the 30 minutes that CI aims at once its own
steps are added. The transistor sweep of the model bench (all 256 8-bit codes, one DC sweep) took 8.4 CPU minutes
for mismatch sample 2 against 1.1 for sample 1, and the crossed_bits fault ran the same bench again for 7.4. The log
of sample 2 shows 79 dynamic gmin steppings against 2 for sample 1.

Cause, as far as these runs show: each code of the sweep flips one or more level-shifting drivers, and a latch cannot follow a DC sweep
smoothly, so Newton has to jump from the old state to the new one. With the mismatch of sample 2 that jump failed
often enough that ngspice fell back to gmin stepping of the whole circuit, about 6 s each. The linearity bench met the
same at ss_cold once (the note on the cold linearity sweep).

Tried on the decks of sample 2 from run S7, by ngspice alone:

- itl2 raised to 400 (run I1) and 150 (run I2). Both were stopped after about 70 codes with 8 and 16 gmin steppings,
  no better than before.
- Codes visited so that exactly one driver flips at each step, the thermometer count moving by one and the low
  bits in Gray order (run I3). It was stopped after 53 codes with 10 gmin steppings.
- The sweep split into two halves run side by side (run M1, `signoff sim` of the model bench at tt): 269 and 272 s
  against 557 s, with the same figures. It was not kept, because the model bench and the ramp would then both run
  two simulations at once, past the cores that signoff is given.

Fix: the model_linearity row, which reads only the model's own sweep, now comes from a bench model_fit that runs the
block simulations and the model and no transistor sweep. Its fault then takes about a minute. The model bench keeps
the 256-code transistor sweep for the model_inl row.

Operating point in the 0.255 mA range
-------------------------------------

With rng tied to dvdd, the operating point of the low range's block simulations and ladder failed dynamic gmin, true
gmin and source stepping for mismatch sample 2 (`signoff sim signoff/astutesink.toml model --corner tt`), and ngspice
went on from a transient operating point. Every segment current of the block simulations then came out 3.2e-5 of its
value low until the bias settled at the eleventh segment of the second out voltage, which put 0.0019 LSB into the
agreement of the low range against 3.2e-6 LSB otherwise.

Fix: the decks of the low range drive rng from a source, find their operating point with it at 0 and then switch it to
dvdd. Both samples then converged with dynamic gmin stepping alone. A log line with "source stepping failed" now stops
the model bench. The decks of the 1.02 mA range keep rng tied to 0, because a source on the line moved their figures
by up to 3 ppm.
