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

With the array extracted
------------------------

`signoff sim signoff/astutesink.toml linearity --corner ss_cold --samples 2` at eab0e0d, with the extracted array,
stopped sample 1 at its 15-minute limit, and sample 2 took about 10 minutes with 62 dynamic gmin steppings. The
clean-clone CI run of eab0e0d passed its linearity runs, but took 1882 s in all, over the 30 minutes that CI aims at.

What was run, on copies of the deck that signoff wrote for sample 1 (ngspice alone, one thread each):

- Codes 0 to 15 took 54 s with the 1 Tohm shunt and 8 gmin steppings, 31 s without it and 4, and 8.5 s with the
  array's schematic in place of its extraction. Each stepping on the extracted array, with its 1,296 separate fingers,
  costs about 6 s.
- With ideal sinks in place of the array, every step where one driver turns on while another turns off (1 to 2, 3 to
  4, and so on) failed, and so did b1, b2, b3 and t1 switched alone; b0 alone converged. 2,000 iterations in place of
  50 left every one failing, so these are Newton steps that do not converge, not slow ones. A deck of one ls_driver
  and one 16-unit steer_pair on an ideal 64 uA sink failed 36 and 50 of 100 toggles at ss, -40 C with mismatch seeds
  1 and 2, none without mismatch, and none at seed 1 with a resistor in place of the sink or with the switch gates at
  3.0 V; at seed 2, taking the mismatch off any one of nine of its twelve devices cleared it. The PSP model as compiled for ngspice limits no
  junction or gate voltage between iterations, and which iterate goes astray depends on the exact device values.
- Run L1 of the README, a whole sign-off run without the shunt and with `noopiter`, took 4 to 14 minutes for each
  ss_cold sample and up to 10 minutes for a tt sample (124 CPU minutes for the 32 linearity runs).

Fix: the bench no longer sweeps all 256 codes. It sweeps the 20 codes 0, 1, 3, 7, 15, 31, 47, ..., 255, each of which
turns one more segment on and none off, and the post script builds every code from the 19 segment currents. In DC
with out and dump held by sources and the array extracted without resistance, a segment's current into out does not
depend on the other segments. The 32 sweeps of all 256 codes in run L1, rebuilt from their own 20 codes, agreed with
every measured code to better than 1e-4 LSB, and their INL and DNL to four decimals. The new bench at tt and ss_cold,
samples 1 and 2, took 1 minute for the four runs, with one gmin stepping each, and gave the INL and DNL of run L1 for
the same samples to within 1e-5 LSB (its currents sit about 0.01 LSB from run L1's, which ran without the
shunt). `make linearity-full` still sweeps all 256 codes at every corner and sample; the options, shunt included, are
as before.

The 10-bit design extends the same sweep to 22 codes, with f0 and f1 turned on first, and builds both the 8-bit and
the 10-bit codes from it.
