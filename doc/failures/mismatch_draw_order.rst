Mismatch draws moved by another block
=====================================

The first linearity run with the range stack in ref_bias (commit 956032c, tt, 8 samples, extracted array, run D1)
missed dnl10: 0.512 LSB of 10 bits at sample 2, against 0.5. inl10 was 0.559 LSB there. Run S8, at the same seeds
and with the same array, had given at most 0.322 at tt. Sample 2 of D1 put segment t8 at -0.35 LSB of 10 bits and
the binary and fractional segments together at +0.16, so the step at the carry to t8 (10-bit code 512) was 0.49 LSB.

Cause: ngspice takes the kit's mismatch draws in netlist order, and dac_core placed ref_bias before the array. The
16 devices that the low range added to ref_bias moved every draw of the array, so the eight seeds gave eight new
patterns. The array and its unit were unchanged. D1 drew a pattern from the tail that the 8 draws of S8 had missed.

Fix: the array is now the first block of dac_core, so a device added to or taken from another block, or a block
drawn and extracted later, no longer moves the array's draws. The order was chosen for that reason and set before
its own run. With it, run D2 (tt, the 8 samples of the row) gave dnl10 at most 0.299, and run Y1 (tt, 64 samples)
at most 0.357. dnl10_low, a stretch row, exceeded 0.5 in 2 of Y1's 64 samples (0.559 at worst).

The fix restores no margin. Of the 80 draws at tt seen so far (S8, D1 and Y1), one misses dnl10. The 10-bit DNL
section of the design review gives the option that would add margin, 5 + 5 segments (31 segments of 8 units).
