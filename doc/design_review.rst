Design review
=============

The plan was reviewed before any circuit existed, from three sides: ordinary operation, limits and mode changes, and
budgets. A second reading of the plan and the specification added one case on the steering switches. The first cut
(every block at transistor level, every built row met on schematics) was then reviewed by reading its netlists and the
waveforms of a clean-clone CI run, which gave cases F1 to F7. The table keeps each case that held, with what was done
about it and the row or run that covers it now. Figures of R1 to S2 come from `signoff sim signoff/astutesink.toml
BENCH --corner CORNER` on the schematics of the first cut. Figures of F1 to F7 come from run C4 of the README, with
the array extracted from its layout, unless the row says otherwise.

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
     - The HV input NMOS of ls_driver is 10u/0.45u against a 0.3u/1u latch PMOS. It flips in 1.62 ns at ss, -40 C,
       avdd 3.6 V, dvdd 1.08 V.
     - Row driver_flip (ss_cold at avdd 3.6 V), and the locked rows at ss_cold.
   * - R2
     - A clocked ramp of 256 codes through the whole circuit runs 25 to 51 minutes, past the 30-minute run limit.
     - high
     - The ramp bench runs eight part-ramps from reset side by side, each overlapping the next by one code, about
       5.3 CPU minutes each at tt. Every whole-circuit bench sets minutes. The transient step limit is 1 ns, which cut
       a 2.4 us run from 6.4 to 2.2 minutes with the same settling figures.
     - Row ramp at tt, and the CI wall time recorded in the README.
   * - R3
     - A reference that arrives before avdd has no path and charges the 60 to 85 pF gate line toward the source's
       compliance, past the gate rating.
     - medium
     - Three diode-connected sg13_hv_nmos clamp iref to vss (2.78 V at tt, 2.38 V at ff_hot with avdd off). Their
       leakage in operation is 1.7 nA at ff_hot.
     - Row startup in its one order with the reference ahead of avdd, by 5 us, and row fs_error at ff_hot.
   * - R4
     - With VDSat of 0.20 V and 0.15 V at 27 C the lowest output at ss_hot is 0.74 V, inside the 0.8 V edge of the
       compliance window.
     - medium
     - M1 is biased at 0.183 V and M2 at 0.135 V of VDSat (tt), with Vds(M1) at 1.50 VDSat. A unit stays within
       0.1 % of its current down to 0.41 V on its drain at ss_hot. The full-scale change over 0.8 to 2.7 V is at most
       0.026 LSB.
     - Row compliance at ss_hot and ff_hot.
   * - R5
     - The 10 uA reference charges the gate line in 6 to 9 us and the loop settles in about 5 us more, so start-up
       takes 11 to 13 us of the 20 us and grows with the unit area.
     - medium
     - M1 is kept at 75 um2. No start-up boost is needed at this area. The slowest order settles in 8.3 us
       (ss_hot, supplies and reference together).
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
     - The switch gates swing only from 0 V to the rail vsw (1.63 to 1.98 V over the corners), so with both gates
       high the segment node stays below about 1.2 V, and only a small current flows from dump into out. The driver's
       output inverters let the rising gate lead, so both switches carry the segment at the crossing. The error
       charge is 0.010 to 0.054 pC a transition. In a scratch copy of the earlier driver, with gates at avdd and
       plain output inverters, the overlap bench gave 1.14 pC at ff_hot.
     - Row overlap_charge at every corner (out at 0.8 V, code alternating 0 and 1 at 10 MHz).
   * - S2
     - Switch gates that swing to avdd leave an off segment's node near 2.1 V and an on one at the output voltage.
       When every segment changes over, the step couples through the cascodes' gate-drain capacitance into vcn,
       which fell by 66 mV and recovered in about 0.6 us. The codes bench read 4.45 LSB at tt.
     - high
     - Found in the first whole-circuit runs. The switch rail vsw is generated in ref_bias by a replica of the switch
       at the current density of a 64 uA segment over a diode, and decoupled by a 100 um by 100 um MIM capacitor. An on switch is then a second
       cascode and the segment node stays near 0.8 V in both states. This changes the plan, so the new rail was
       worked through as the plan was: in a scratch deck at out 0.8 V and ss_hot, a 64 uA segment kept 0.66 V on its node and its full
       current; vsw comes from the same mirror as vcn, so it has no zero-current state while iref flows; while vsw is
       low both switches are off, as in R10.
     - Row codes at every corner (0.392 LSB at tt), rows compliance and startup.
   * - F1
     - Start-up overshoots by up to 6 times full scale. In the startup bench (code 255, out at 1.5 V) the out current
       peaked at 2.4 to 6.4 mA in every supply order at every corner, 1.5 to 2.8 nC above final. vcn came from a copy
       of vbn, so M2R had no gate drive while the gate line charged and vbn rose to 0.90 V against 0.737 V final.
     - high
     - vcn and vsw no longer wait for vbn. A keep-alive sink and a start current on the bias mirror raise them with
       avdd, and a flag (stu) holds the reference node and midr at 0 V until vcn has passed about 0.6 V with dvdd
       present. The gate line then charges from zero under a settled vcn and with every driver defined, so no unit
       ever leaves triode under a full vbn. The note on the start-up overshoot keeps the three attempts that fell short.
       The out current peaks at 1.0002 times final (ss_hot), and start-up takes at most 7.04 us (ff_hot).
     - Own row startup_peak (at most 1.1 times final, every order, every corner) and row startup.
   * - F2
     - The codes row took its line from the sample right after the step from 0 to 255, while a bias tail of about
       0.2 LSB was still there. Each change of segment stepped the segment nodes by 44 mV (the short switch's Vgs
       follows its drain) plus the droop of vsw, and the step reached vcn through the cascodes' gate-drain capacitance.
     - medium
     - Switches 1 um long, scaled with their segment, so a node moves by about 15 mV. vcn carries 72 pF of MOS
       capacitors and is fed three times the mirror current (time constant under 0.65 us), vsw has 34 pF. The codes
       bench takes its line from code 0 before the step and from code 255 held 3 us. The extracted array added 220 fF
       from the segment lines to vbn, which read 0.22 LSB of tail at tt in `signoff sim` before the shielding, so the
       gate lines are shielded in the layout.
       fs_tail reads at most 0.030 LSB (ss_hot).
     - Own row fs_tail (at most 0.1 LSB, every corner), from the codes runs; row codes.
   * - F3
     - With out at 0.8 V an on switch left saturation and its segment node followed out, 150 to 240 mV below its
       level in dump. The codes sequence read 1.04 LSB at tt, over its limit.
     - high
     - The segment node level is set to vcn less one LV Vgs (0.53 to 0.58 V over the corners) by a replica of the
       switch on an LV follower from dvdd, which tracks what the unit stack needs, and every switch is 0.75 um wide
       for each unit of its segment, so all nodes sit at that level. codes_low reads at most 0.095 LSB (ss_hot).
     - Own row codes_low (the codes sequence with out at 0.8 V, at most 1 LSB, every corner).
   * - F4
     - A capacitance-only extraction cannot see the vss drop between the reference and the array, where 1 mV moves
       full scale by about 1 %.
     - medium
     - vss is drawn as a mesh (TopMetal1 columns over Metal5 rows and the Metal1 ties of every unit, with a TopMetal1
       bar below the array), and ref_bias is to join it at a sense point, the vss pin in the middle of that bar.
       scripts/vss_drop.tcl solves the drawn mesh with the kit's sheet and via resistances (Magic's extraction file)
       and 4 uA in each of the 256 live units. The worst drop is 61.2 uV with typical and 84.2 uV with high
       resistance (mean 52.3 and 74.2 uV), which lowers full scale by 0.051 and 0.072 % against the reference.
     - Run V1 of the README (`make vss-drop`) and the tcltest cases of the script.
   * - F5
     - The vsw capacitor was one 100 um by 100 um cap_cmim, against 5,625 um2 for one MIM device (MIM.g).
     - low
     - Four cap_cmim devices of 75 um by 75 um, 34 pF in all. ref_bias is not drawn yet, so the kit's DRC has not
       judged it.
     - The netlist of ref_bias, and the settling and codes rows that use the capacitor.
   * - F6
     - The driver bench stood an ideal 64 uA source in for the array.
     - low
     - The driver loads a 16-unit switch pair whose segment is 16 unit_sink instances on the bench's ref_bias.
     - Own row driver_flip.
   * - F7
     - The settling finals came from the same waveform 0.95 us after each step, while bias tails of hundreds of
       nanoseconds could still be there.
     - low
     - Full scale is held 4 us, more than five time constants of the slowest bias node (the reference loop, 0.75 us
       at ss_hot; vcn and vsw settle within 0.65 us). Code 0 steers every unit to dump, so its level is the supply
       through the load and is taken before the step up, in the state held since the operating point.
     - Rows settle_up and settle_down.

Release and modes plan
----------------------

The release was reviewed by a clean-clone CI run and by reading its netlists, layout script, start-up waveforms and
pending list, which gave G1 and G2. The plan for 10-bit codes and a second full-scale range was reviewed by reading,
which gave M1 to M5. M1, M2, M3 and M5 concern the low range and are closed by its rows. The table below gives the
figures of the runs that closed them, and run S9 of the README gives every row at every corner.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - While dvdd comes up with avdd 5 us ahead, out sank 81 uA for about 15 ns and sourced 5.7 uA at the same
       instant (tt, run S2). The gate line is at 0 V then, so no unit conducts, and the cause was not traced.
     - low
     - None needed. The startup_trace bench (run T1) shows that before dvdd both switches of every pair are off and
       the segment nodes float at 0.23 V. When the drivers resolve, the out switches join them to out, which charges
       them toward their working level (102 uA at the peak, about 4.6 pC within the first microsecond). The source
       current before it is the rising on lines coupling through the switches. It is the charge of the nodes, not a
       fault, and the note on the start-up overshoot traces it.
     - Stretch row startup_charge (every order, every corner), bench startup_trace (run T1) and the note on the
       start-up overshoot.
   * - G2
     - Clean-clone CI of the release took 20.8 to 30.0 minutes on 8 cores, and the load went above 12, because the
       ramp's and the codes bench's own ngspice runs came on top of signoff's jobs.
     - medium
     - The codes and ramp decks integrate by the trapezoidal rule (xmu 0.4) with a 5 ns step limit, and a deck that
       it stops on a logic node is run again by gear. The settling and power decks keep gear at 5 ns, the startup
       deck has a 50 ns limit, and the settling run ends six cycles after the step down. Every command bench runs one
       simulation at a time but the ramp, which runs two, and signoff gets the cores that are left. No row and no
       hold that a row needs changed. A whole sign-off took 163.9 CPU minutes before (run U1) and 120.1 after
       (run U4), with every figure within 0.00015 LSB, 1.8 ns and 0.01 us of the one before.
     - The CPU table of the README (runs U1 and U4) and the CI wall time of run C9.
   * - M1
     - In the low range M3 and M9 fall by four and the keep-alive does not, so the switch-rail follower would have to
       sink 0.1 to 3.5 uA. It cannot, so vsw climbs until M8 runs out of headroom and the segment nodes lose their
       level. No DC row would see it.
     - high
     - M9L, ten units of current at a third of M9's gate area (120u/4u), joins sref through an HV switch in the low
       range. The follower then sources 5.6 to 9.0 uA in the low range and 8.5 to 12.1 uA in the 1.02 mA range, which
       is unchanged (op bench, run O1). During start-up in the 1.02 mA range the follower still falls to 0.14 uA
       while the gate line charges, and vsw reaches 2.76 V at 11.6 us against 1.64 V final (startup_trace, run T3).
       That is the form which T1 showed. It ends before the out current settles and the startup rows hold, so it is
       left as it is.
     - Rows follower_low (every corner) and codes_range_low (the codes sequence in the low range at ss_hot).
   * - M2
     - A range change loaded with a code switches the segments within 10 ns while vbn needs about 1 us to move. After
       reset, code 255 written with the low range would sink nearly 1 mA against a final 255 uA.
     - high
     - The logic holds every segment at dump while the range line rng and ack differ. ack is rng delayed by an RC in
       range_hold, so the hold ends with the clock stopped. The first RC gave ack 2.2 us after the edge at ff_hot, when
       the out current would have been 1.086 times final (run H1). The RC was doubled: the hold now lasts 4.4 to
       11.5 us toward the 0.255 mA range and 1.9 to 4.0 us back, and the peak stays within 1.005 times the larger
       final current (run S10). The hold gates the decoder's input, and at the edge the decoder's lines can lead the
       hold: on the whole circuit at ff_hot, code 255 written with the low range after reset lifted t1 to 0.95 V and
       b3 to 1.11 V for about half a nanosecond and out to 57.5 uA for about 1 ns (run W1), a fifth of the new final
       current.
     - Rows range_switch and range_switch_peak (the first write after reset and both changes, every corner), and the
       hold checks of the logic testbench.
   * - M3
     - In the low range vcn falls by 0.14 to 0.19 V, into the band where stu2 adds its start current.
     - medium
     - stu2 latches once it has fallen, and only stu clears the latch (MU6 to MU9). Without MU6, stu2 rose to 1.13 V in
       the low range at ff_hot and the start current came back (run N1). With it stu2 stays below 20 mV through every
       range change. The op bench prints vcn and stu2 in both ranges. Its operating point does not know the latch's
       history, which is why it can show the comparator alone.
     - Row start_flag_low (every corner), the op bench in both ranges and row startup.
   * - M4
     - Runs of the same rows took 20.8 to 30.0 minutes, and the modes add rows at every corner, so CI had no margin.
     - medium
     - G2 freed the time first. The 10-bit rows come from the 22-code linearity run that the 8-bit rows already use,
       and the 1024-code ramp runs outside CI (`make ramp10`). The range change runs on dac_core with sources on
       the driver inputs, and the codes sequence in the low range stops the clock while the gate line moves.
     - The CPU table of the README (runs S9 and S10) and the CI wall time of the last run recorded there.
   * - M5
     - If the 15 extra reference fingers share midr while only five M2R drains stay connected, all 20 share the
       10 uA and full scale falls to a quarter in the high range.
     - low
     - M1RL and M2RL are a stack of their own on midrl, joined to iref by the switch MRS in the low range. The ratio
       of the two ranges is 3.9998 to 4.0007 (run O1).
     - Rows range_ratio, fs_error_low and the locked fs_error, and the fault stack_on_midr, which joins M1RL to midr
       and fails range_ratio.

The low range as built was reviewed from the waveforms and bias nodes of its benches, from run S9 and from the
crossings of run X3, which gave Q1 to Q4.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Q1
     - ngspice takes the kit's mismatch draws in netlist order, and dac_core placed ref_bias before the array, so the
       16 devices of the low range moved every draw of the array. The new draws missed dnl10 at 0.512 LSB (tt,
       sample 2, run D1).
     - high
     - The array is now the first block of dac_core, so no other block moves its draws. This restores no margin:
       dnl10 is at most 0.324 LSB in run S10 and 0.357 LSB over 64 samples at tt (run Y1), but one draw in 80 at tt
       has missed it. 5 + 5 segmentation would add the margin.
     - Row dnl10, the note on mismatch draws moved by another block.
   * - Q2
     - The range stack M1RL and the sink M9L add gate area to vbn, which the reference charges at start-up. Start-up
       at ss_hot rose from 13.8 us (run S8) to 14.9 us with M9L at the unit finger (run T2).
     - low
     - M9L is 120u/4u, the current of ten units at a third of their gate area, since it needs no match. Start-up is
       14.5 us at ss_hot (run S10), and the low range adds 4 % to the gate line.
     - Row startup.
   * - Q3
     - Run S9 took 1831 s, past the 30 minutes of CI, and at ss_cold the range_switch deck stopped at the end of a
       hold, where its segment sources stepped with ack.
     - medium
     - The code sequences stop the clock for 2.6 us of their held full scale (runs K1 and K2 give the same figures to
       0.00012 LSB), the range_switch deck takes 21 us after each edge, the rows of the two longest own benches come
       first, and the deck's logic levels are steep tanh functions of their nodes. Run S10 took 1496 s.
     - The CPU table of the README and row range_switch at ss_cold.
   * - Q4
     - At avdd 3.6 V and -40 C, M8's share of the switch rail grew with the keep-alive and the follower kept less:
       0.90 uA in the 0.255 mA range at fs_cold_split, and vsw 1.555 V at ss_cold_high, where compliance_low read
       0.82 LSB. The settling bench found no operating point at fs_cold_split. All from run X3, on the earlier
       ref_bias.
     - high
     - M8 now copies a vbn of its own, with no keep-alive in it (rows follower_low_cold and compliance_low_high), but
       the crossings have not been run again on the present ref_bias. The cases stand in signoff/pending.
     - The crossings of doc/crossings.rst (run X3), signoff/pending.
   * - Q5
     - With no reference the rail's start current never ends, and sref stands up to 2.8 V above vss, past MF's
       1.5 V (run Z1).
     - high
     - MKR returns the start current to vss under the follower.
     - Rows follower_terminals and startup_reference_late.
   * - Q6
     - A reference 50 us before avdd lifts out to 11.6 times full scale; 100 us ramps sink 430 pC (run Z8).
     - medium
     - Operating conditions bound the reference lead to 5 us; charge stated for 1 us ramps.
     - Row startup.

10-bit DNL
----------

At a major carry one 16-unit segment replaces 15.75 units, so that step has a sigma of sigma_u sqrt(31.75) units of
4 LSB each. With the unit of the release the worst of 15 carries over 8 draws came close to the 0.5 LSB limit of
dnl10. `scripts/error_budget.tcl` printed three ways out from the unit sigma of run B1, the spec rows of the 8-bit design:

.. list-table:: Ways to meet dnl10 at ss_cold, the largest unit sigma (0.79 %) of run B1
   :header-rows: 1

   * - Option
     - M1 gate area (um2)
     - Worst DNL (LSB of 10 bits)
     - INL (LSB of 10 bits)
     - Array area (um2)
     - Gate-line capacitance
     - Start-up (us)
     - CI time
   * - 4 + 6 segments, the unit of the release
     - 75
     - 0.535
     - 0.759
     - 104,566
     - 1x
     - 7.0
     - no change
   * - 4 + 6 segments, M1 of twice the area
     - 150
     - 0.378
     - 0.537
     - about 155,000
     - 2x
     - 14.1 (start-up scaled with the gate line)
     - no change
   * - 5 + 5 segments, the unit of the release
     - 75
     - 0.377
     - 0.759
     - 104,566 and 17 more pairs and drivers
     - 1x
     - 7.0
     - 17 more drivers and pairs in every whole-circuit bench, 16 more codes in the ladder

We doubled M1's area (21u/7u, W/L kept at 3). It has the margin that the unchanged unit lacks, keeps the 21
segments and the drivers of the 8-bit design, and the start-up row had room for the doubled gate line. Segmentation of
5 + 5 bits would have added 17 pairs and drivers to every whole-circuit bench and 16 codes to the ladder, with CI
already close to its 30 minutes. M1R, M3 and
M9 in ref_bias follow the unit finger (10.5u/7u), so every ratio of the bias generator stays. The result, run S8:

- inl10 0.427 and dnl10 0.349 LSB of 10 bits at worst (ss_cold, samples 7 and 6), against 0.528 and 0.372 that the
  budget predicts from this run's unit sigma of 0.42 to 0.55 %.
- The 8-bit inl and dnl fell to 0.104 and 0.072 LSB at worst, and every locked row still holds.
- The array grew from 104,566 to 152,879 um2, and start-up from 7.0 to 13.8 us at worst (ss_hot), against the
  20 us of its row.
