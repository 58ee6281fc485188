Corner crossings
================

The locked corners tie each process to one supply and one temperature, with the slow corners at the low supplies and the fast one at the high supplies. The specification allows any combination within its supply and temperature ranges, so before the corners count as closed we run the shortest bench of each block once at the crossings that the locked corners do not hold. This run is made outside CI.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
   * - ref_bias
     - refloop, startup
   * - unit_sink and unit_array
     - compliance
   * - steer_pair
     - overlap
   * - ls_driver
     - driver
   * - whole circuit with dac_logic
     - settling
   * - ref_bias in the 0.255 mA range, range_hold
     - op, range_switch

Crossings
---------

The crossings are the corners of crossings/astutesink.toml:

- ss_cold_high and ff_hot_low reverse the pairing of the locked corners. Slow and cold silicon gets both high supplies, and fast and hot silicon both low ones.
- sf and fs (slow NMOS with fast PMOS, and the reverse) run at -40 C and at 125 C with typical passives. Each runs at both low supplies (``_low``) and at the high avdd with the low dvdd (``_split``). The split supply is the driver's case of a weak input pair against a strong latch. The low one leaves the least headroom to the PMOS mirror of the bias generator and to the driver's pull-ups, and the driver's flip time turned out longer there, so both are kept.
- ss_cold_bcs and ff_hot_wcs put best-case passives under slow transistors and worst-case ones under fast transistors. Each keeps the temperature and supplies of a locked corner (ss_cold and ff_hot), so a change against that corner comes from the passives. The design's passives are the four MIM capacitors on the switch rail and the kit's cparasitic wire loads, which both follow the cap corner. The capacitors on vcn are MOS devices and follow the transistors. The resistor of range_hold (rhigh) follows the res corner and sets the hold after a range change. No HBT is used, so hbt moves nothing.

The first table of the results is read back from the decks that ran, and shows the model sections that each crossing loaded. The kit has no skewed diode corner, so sf and fs load the typical diode models.

Running
-------

``make crossings`` builds everything, runs every bench at every crossing two runs at a time with one ngspice thread each, and writes the tables below to doc/crossings_table.rst. CROSSING_BENCHES and CROSSINGS narrow the run (for example ``make crossings CROSSING_BENCHES="refloop driver"``), and the tables then hold only those runs.

The configuration includes the main configuration whole, so every bench, row and limit is the one that sign-off judges. It keeps the name astutesink, and each run therefore writes to its own folder under build/crossings. The driver row holds vdd at 3.6 V with its own ``at``, which would override the crossing's supply, so each run sets vdd back to its crossing's value.

The verdicts are signoff's own. A run that misses a row, stops on an ngspice error or times out is listed as failed with what it printed, and the target fails once the tables are written. A block that misses a row at a crossing is mended and the case kept as a row of the main configuration, or listed in signoff/pending.

Findings
--------

Run X3 (``make crossings CROSSING_JOBS=8`` at commit b385898, with the 0.255 mA range, 96 runs at 12 crossings)
failed 5 runs. Three are findings in the design and stand in signoff/pending. They were made on the earlier ref_bias,
before the switch rail had its own copy of vbn and its start current, and have not been run again on the present one:

- At avdd 3.6 V and -40 C the switch-rail follower kept less of its share. M8 then copied the bias mirror's input,
  which holds the keep-alive current, and both grow with avdd. In the 0.255 mA range the follower carried 0.90 uA at
  fs_cold_split, under the 1 uA that follower_low then asked, against 5.6 uA or more at the locked corners, and 2.3
  and 2.9 uA at sf_cold_split and ss_cold_high. It carried 3.6 uA there in the 1.02 mA range.
- With the follower weak, vsw rose, to 1.555 V at ss_cold_high in the 0.255 mA range against 1.447 V at ss_cold, and
  the out switches left saturation at out = 0.8 V. compliance_low read 0.82 LSB there, over its 0.5 LSB, all of it
  between 0.85 and 0.8 V. At fs_cold_split the range_switch row read 0.22 LSB and a peak of 1.065, inside their
  limits but far from the locked corners' figures.
- The settling bench at fs_cold_split found no operating point of the whole circuit, even by ngspice's transient
  fallback, where run X2 found one on the design before the 0.255 mA range.

A larger M9L would have given the follower its share back in the 0.255 mA range, or a keep-alive that followed avdd
less. Neither was made. The present ref_bias gives M8 its own copy of vbn, with no keep-alive in it. The row
follower_low_cold holds -40 C and avdd 3.6 V on the processes of the four corners (10.83 uA at worst, run C14), and
compliance_low_high the point ss_cold_high itself (0.079 LSB, run C14), but neither holds fs or sf. The other two
failures were the range_switch deck, which stopped with the time step too small at sf_cold_split and ss_cold_bcs when
every segment turned on at the end of a hold. Its segment lines now rise in about 1 ns and its logic level of ack is 0.2
V wide, and both crossings ran through (run A2), with the figures at the locked corners unchanged to 0.002 LSB (run A1).

The other benches passed at every crossing:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Range over the crossings
     - Limit
   * - refloop
     - phase margin
     - 89.0 to 89.3 deg
     - at least 45 deg
   * - driver
     - flip time
     - 1.54 to 2.72 ns
     - at most 5 ns
   * - overlap
     - error charge
     - 0.0003 to 0.0009 pC
     - at most 0.1 pC
   * - compliance
     - full-scale change, 1.02 mA range
     - 0.017 to 0.030 LSB
     - at most 0.5 LSB
   * - startup
     - settling, and peak against final
     - 12.7 to 16.1 us, 1.0000 to 1.0000
     - at most 20 us, at most 1.1
   * - settling
     - step up, step down (11 crossings)
     - 130.2 to 132.3 ns, 131.0 to 132.0 ns
     - at most 500 ns
   * - range_switch
     - hold toward the 0.255 mA range, and back (10 crossings)
     - 4.5 to 11.8 us, 1.8 to 4.0 us
     - none

Run X2 of the design before the 0.255 mA range follows.


Run X2 (``make crossings CROSSING_JOBS=8`` at commit eb60bc6, the 10-bit design with the doubled unit, 72 runs at
12 crossings) passed every row at every crossing. The worst figure of each bench over the crossings was:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Range over the crossings
     - Limit
   * - refloop
     - phase margin
     - 88.9 to 89.3 deg
     - at least 45 deg
   * - driver
     - flip time
     - 1.54 to 2.72 ns
     - at most 5 ns
   * - overlap
     - error charge
     - 0.0003 to 0.0009 pC
     - at most 0.1 pC
   * - compliance
     - full-scale change
     - 0.017 to 0.030 LSB
     - at most 0.5 LSB
   * - startup
     - settling, and peak against final
     - 12.3 to 16.4 us, 1.0000 to 1.0000
     - at most 20 us, at most 1.1
   * - settling
     - step up, step down
     - 130.2 to 132.3 ns, 131.0 to 132.1 ns
     - at most 500 ns

Start-up has the least margin. The doubled unit doubled the gate line that the reference charges, and the slowest
crossing, sf at -40 C with avdd 3.6 V and dvdd 1.08 V, settles in 16.4 us against 13.8 us at the slowest locked
corner (ss_hot, run S8). Run X1 of the 8-bit design, at commit 162e400, gave 6.4 to 7.4 us there.

Two earlier runs of the same set, on the way to commit 162e400, stopped the settling bench at sf, -40 C on a node of the
logic at a clock edge ("Timestep too small"), once at avdd 3.0 V and once at 3.6 V. The logic netlist had no wire
loads; it now has them, and the case is kept in the note on the logic node stall. No block stopped working or missed
a row at a crossing in X2, so no row was added to the main configuration for the crossings.

Results
-------

.. include:: crossings_table.rst
