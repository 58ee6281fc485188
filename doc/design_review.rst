Design review
=============

The plan was reviewed before any circuit existed, from three sides: ordinary operation, limits and mode changes, and
budgets. A second reading of the plan and the specification added one case on the steering switches. The table keeps
each case that held for the plan, with what was done about it and the row or run that covers it now. Figures come from
`signoff sim signoff/astutesink.toml BENCH --corner CORNER` on the schematics, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ss, -40 C, dvdd 1.08 V an HV device whose gate sits at dvdd has 0.15 to 0.28 V of overdrive. A driver
       sized for an LV pair under such a cascode never flips against a latch PMOS with 2 V of overdrive.
     - high
     - The HV input NMOS of ls_driver is 10u/0.45u against a 0.3u/1u latch PMOS. It flips in 2.3 ns at ss, -40 C,
       avdd 3.6 V, dvdd 1.08 V.
     - Row driver_flip (ss_cold at avdd 3.6 V), and the locked rows at ss_cold.
   * - R2
     - A clocked ramp of 256 codes through the whole circuit runs 25 to 51 minutes, past the 30-minute run limit.
     - high
     - The ramp bench runs four quarter-ramps from reset side by side, each overlapping the next by one code. Every
       whole-circuit bench sets minutes. The transient step limit is 1 ns, which cut a 2.4 us run from 6.4 to 2.2
       minutes with the same settling figures.
     - Row ramp at tt, and the CI wall time recorded in the README.
   * - R3
     - A reference that arrives before avdd has no path and charges the 60 to 85 pF gate line toward the source's
       compliance, past the gate rating.
     - medium
     - Three diode-connected sg13_hv_nmos clamp iref to vss (2.78 V at tt, 2.38 V at ff_hot with avdd off). Their
       leakage in operation is 1.7 nA at ff_hot.
     - Row startup, order with the reference 5 us ahead of the supplies, and row fs_error at ff_hot.
   * - R4
     - With VDSat of 0.20 V and 0.15 V at 27 C the lowest output at ss_hot is 0.74 V, inside the 0.8 V edge of the
       compliance window.
     - medium
     - M1 is biased at 0.183 V and M2 at 0.135 V of VDSat (tt), with Vds(M1) at 1.50 VDSat. A unit stays within
       0.1 % of its current down to 0.41 V on its drain at ss_hot.
     - Row compliance at ss_hot and ff_hot.
   * - R5
     - The 10 uA reference charges the gate line in 6 to 9 us and the loop settles in about 5 us more, so start-up
       takes 11 to 13 us of the 20 us and grows with the unit area.
     - medium
     - M1 is kept at 75 um2. No start-up boost is needed at this area.
     - Row startup, three orders of supplies and reference, at every corner.
   * - R6
     - signoff draws the same 8 seeds at every corner, so a sampled row sees 8 mismatch patterns and not 32.
     - low
     - The mismatch budget counts 8 draws.
     - Rows inl, dnl and fs_error.
   * - R7
     - Yosys and the flow strip plain buffers, so buffers meant to match the decoder's delay on b[3:0] would vanish.
     - low
     - None needed. The b lines go straight from the register, and the spread of the logic outputs is 0.65 ns at
       ss, -40 C, 1.08 V against the 500 ns settling limit.
     - Rows settle_up and settle_down.
   * - R8
     - Reference fingers in the ring see the vss drop, about 0.3 % of full scale at 125 C.
     - low
     - The fingers are to be split symmetrically about the core on a vss mesh. This needs the drawn array.
     - Row fs_error on the extracted array, once it is drawn.
   * - R9
     - The 1-unit segment and the spare cannot have their centroid at the centre of an even array.
     - low
     - b0 and the spare take two of the four centre positions. The array script refuses a table where any other
       segment's centroid is more than half a pitch off the centre.
     - Rows inl and dnl.
   * - R10
     - While dvdd is absent both switches of a pair can turn off, so no segment has a path.
     - low
     - None needed. The output is defined once dvdd is up and rst_n has been asserted.
     - Row startup, order with avdd 5 us ahead of dvdd.
   * - S1
     - With both switch gates near avdd at once and out at 0.8 V, the pair passes about 0.7 mA from dump into out,
       about 2 pC a transition against 0.4 pC for one LSB over a 100 ns clock. No locked row sees it.
     - high
     - The outputs of ls_driver are a cross-coupled NOR pair, so one gate rises only once the other has fallen. The
       gates cross between 1.0 V and 1.56 V over the corners, just high enough for both switches to carry the
       segment during the handover. The error charge is 0.013 to 0.019 pC a transition. In a scratch copy with plain output inverters
       the overlap bench gave 1.14 pC at ff_hot, with current driven backwards out of the out pin.
     - Row overlap_charge at every corner (out at 0.8 V, code alternating 0 and 1 at 10 MHz).
