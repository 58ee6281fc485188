astutesink datasheet
====================

astutesink is a 10-bit current-steering sink DAC for IHP SG13G2 that sets the excitation current of RTD and bridge
sensors. Its out pin sinks 0 to 1.023 mA in 1 uA steps while it sits anywhere from 0.8 V to 2.7 V, and the full
scale is 102.3 times the reference current that enters the iref pin (10 uA nominal). An 8-bit code on code[9:2] with
code[1:0] at 0 gives 4 uA steps to 1.02 mA, and every row of the specification is taken that way. A second range
sinks a quarter of the current (0.255 mA at 8 bits, 1 uA steps) for Pt1000 sensors and high-impedance bridges. The
analog core runs on sg13_hv devices from avdd, the input register and decoder on sg13g2_stdcell from dvdd.

How it works
------------

Every unit source is a low-swing cascode mirror: a bottom device M1 (21 um by 7 um) under a cascode M2 (20 um by 2 um)
that carries 4 uA. The bias generator sets the cascode gate vcn with a diode-connected replica over a triode device,
so that every bottom device sits at about 1.5 VDSat (1.44 at tt, run C14), and the reference branch is a 5-finger replica of
the 2-finger unit stack. The array of 18 by 18 cells holds 255 active units in a common-centroid assignment, a ring of
dummies and, at the centre, a fractional cell of three finger pairs: f1 at the unit's finger width (half a unit), f0
and a spare at half that width (a quarter unit each).

code[9:6] drives fifteen thermometer segments of 16 units, code[5:2] binary segments of 8, 4, 2 and 1 units, and
code[1:0] the fractional segments f1 and f0. Each segment is steered to out or to dump by an NMOS pair whose gates swing from 0 V to vsw, a
rail that sets the segment node just above what the unit stack needs, so the switch adds a third stacked device and
the output resistance of a segment is far above that of its units. A segment that is off sinks its current into dump,
which is tied to avdd, so the reference stack and the array always carry the same current. The spare always sinks
into dump.

At power-up vcn comes up with avdd. A start-up flag holds the reference node at 0 V until vcn has passed about 0.6 V and
dvdd is present, so the out current rises to full scale without overshoot in every order of the supplies, with the
reference applied no more than 5 us before avdd (Start-up, below). Once the flag has released and until the gate line
comes up, a start current charges the switch rail and returns to vss under the follower, so vsw and the follower's
source stay near their working levels even while the reference is absent.

The range input selects the 0.255 mA range. ref_bias then joins a second reference stack of 15 fingers, on a
midpoint of its own, to iref through an HV switch, so the 10 uA into iref spreads over 20 fingers and a unit carries
1 uA. Every current of the bias generator that follows the gate line falls by four with it, so vcn falls by 0.13 to
0.20 V and Vds(M1) stays within 1.3 to 1.7 VDSat (op bench, run C14). Ten more units of sink join the switch-rail follower's source, so the
follower still carries current. Because the gate line takes microseconds to move while the segments switch within
10 ns, the logic holds every segment at dump after a range change until ack, a copy of the range line delayed by an
RC in range_hold, has followed it.

Block diagram
-------------

::

   code[9:0], range, clk, rst_n
      |
    dac_logic (dvdd) -- t[15:1], b[3:0], f[1:0] --> ls_driver x21 (dvdd to vsw)
    input register, range hold,                      | on, onb (0 V to vsw)
    4-to-15 decoder                                  v
      | rng   ^ ack
      |       +-- range_hold (RC delay of rng)
      v
    iref --> ref_bias --- vbn, vcn ---> unit_array ---> steer_pair x21 ---> out
                |                       18x18 cells     segment nodes   \---> dump
                +-- vsw (switch rail)   + dummy ring    spare ---------------^

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Range
     - Function
   * - avdd
     - supply
     - 3.0 to 3.6 V
     - bias generator, drivers
   * - dvdd
     - supply
     - 1.08 to 1.32 V
     - logic, driver inputs, the follower that sets the segment node level
   * - vss
     - ground
     - 0 V
     - one ground for both domains and the substrate
   * - iref
     - analog input
     - 10 uA into the pin
     - sets the full scale, 102.3 times the current that enters
   * - out
     - analog output
     - 0.8 to 2.7 V
     - sinks the code times a tenth of the current into iref, a fortieth in the 0.255 mA range
   * - dump
     - analog
     - tied to avdd
     - takes the current of the segments that are off and of the spare
   * - clk
     - logic input
     - 10 MHz
     - loads the code on its rising edge
   * - rst_n
     - logic input
     - active low, asynchronous
     - clears the register, so every segment goes to dump once dvdd is up
   * - code[9:0]
     - logic input
     - code[9] is the MSB
     - T = code[9:6], B = code[5:2], F = code[1:0]; an 8-bit code goes on code[9:2] with code[1:0] at 0
   * - range
     - logic input
     - 0 or 1
     - loaded with the code; 0 selects the 1.02 mA range, 1 the 0.255 mA range; rst_n selects 0

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - avdd
     - 3.0 to 3.6 V
   * - dvdd
     - 1.08 to 1.32 V
   * - Junction temperature
     - -40 to 125 C
   * - Reference current
     - 10 uA, from a source of 10 Mohm or more
   * - Reference at power-up
     - applied no more than 5 us before avdd, and not kept on while avdd is off
   * - out
     - 0.8 to 2.7 V
   * - Clock
     - 10 MHz
   * - Load in the settling figures
     - 1 kohm to avdd and 20 pF to ground

The corners are tt (3.3 V, 1.2 V, 27 C), ss_cold (3.0 V, 1.08 V, -40 C, slow passives), ss_hot (3.0 V, 1.08 V,
125 C, slow passives) and ff_hot (3.6 V, 1.32 V, 125 C, fast passives). A row holds at all four unless it names fewer:
power, ramp and the model rows are taken at tt, driver_flip at ss_cold with avdd at 3.6 V, and the logic and flow
rows at no corner. INL, DNL and full-scale error take eight mismatch samples at each corner, and the model rows two
at tt.

Electrical characteristics
--------------------------

The table below is written by ``make characteristics`` from run C14 of the README, a clean-clone CI run of the
present netlists. "At tt" gives the typical corner's value, or the range over its mismatch samples. "Worst" is the value
nearest the limit over every corner and sample that the row names, and "Where" names that corner. The unit array is
simulated as extracted from its layout (capacitance only). ref_bias, range_hold, steer_pair, ls_driver and the synthesised logic
are simulated as schematics or netlists with estimated wire loads, which is why signoff marks the rows "met on the
schematic".

.. include:: characteristics.rst

Transfer curve and linearity
----------------------------

The ramp bench clocks all 256 8-bit codes through the whole circuit (logic, drivers, switches, array and bias) at tt
with out held at 1.5 V, and takes each code's current 70 to 95 ns after its clock edge. The smallest step is
0.999 LSB (code 241 of run C14), so the transfer curve is monotonic. The same ramp through all 1024 10-bit
codes (``make ramp10``, outside CI) gave a smallest step of 0.950 LSB of 10 bits at code 1005 (run R3, on the earlier
ref_bias, before the switch rail had its own copy of vbn and its start current; not run again since).

.. image:: transfer.png

INL and DNL come from a DC sweep of 22 10-bit codes (0, 1, 3, 7, 15, 31, 63, then 127 to 1023 in steps of 64), each
of which turns one more segment on: f0, f1, b0 to b3, then t1 to t15. In DC, with out and dump held, the segments
share no path, so every code is built from the segment currents, the 8-bit codes (10-bit code 4c, f1 and f0 off)
and all 1024 10-bit codes from the same run. The 256-code sweep of the model bench gives the same 8-bit curve to
within 1e-6 LSB. The plots show the eight mismatch samples at tt, with the worst one drawn as a line.

.. image:: linearity.png

The worst 8-bit INL over the four corners and eight samples at each is 0.090 LSB (ss_cold, sample 8) and the worst 8-bit DNL
0.084 LSB (ss_cold, sample 3, run C14). The INL has the shape of a random walk over the fifteen thermometer segments, with no
bow, as expected of a common-centroid array whose gradients cancel.

.. image:: linearity10.png

At 10 bits the worst INL is 0.383 LSB of 10 bits and the worst DNL 0.324 LSB of 10 bits (both ss_cold, sample 8,
run C14), against the rows inl10 (1.0) and dnl10 (0.5). The largest DNL sits at a major carry, where
one 16-unit segment replaces 15.75 units, and the 10-bit error budget below predicts it from the unit sigma.

The segment nodes sit at these levels at tt (levels bench, run C14), out at 1.5 V with every segment on it (code
1023) and dump at avdd with every segment on dump (code 0):

.. list-table:: Segment node levels at tt, run C14
   :header-rows: 1

   * - Segments
     - Switch (W/L, um)
     - On out, code 1023 (V)
     - On dump, code 0 (V)
   * - t15 to t1
     - 12/1
     - 0.565
     - 0.578
   * - b3
     - 6/1
     - 0.567
     - 0.581
   * - b2
     - 3/1
     - 0.575
     - 0.589
   * - b1
     - 1.5/1
     - 0.596
     - 0.612
   * - b0
     - 0.75/1
     - 0.610
     - 0.628
   * - f1
     - 0.375/1
     - 0.610
     - 0.634
   * - f0
     - 0.3/1.6
     - 0.619
     - 0.638

The spread over the 21 nodes is 54 mV on out and 59 mV on dump at tt, and at most 70 mV at the four corners (stretch
row level_spread).

Every switch has the same width for each unit of its segment, but the narrow switches of the small segments need
less Vgs at that current density, so their nodes sit higher than those of the 16-unit segments. f0's 0.3 um by
1.6 um switch keeps its node within 9 mV of f1's on out and 4 mV on dump.

Output compliance
-----------------

The full-scale current changes by at most 0.025 LSB as out sweeps from 0.8 V to 2.7 V (row compliance,
ss_cold, run C14). At tt the slope of the curve below gives an output resistance of 173 Mohm between 1.2 and 1.8 V,
falling to 21 Mohm between 0.8 and 0.9 V, where the segment node starts to lose headroom, and to 3.9 Mohm between
2.5 and 2.7 V, where the current rises by about 0.05 uA (slopes from the compliance file of run C14).

.. image:: compliance.png

Settling
--------

With 1 kohm to avdd and 20 pF to ground, the step from code 0 to 255 and back settles to 0.5 LSB in 131 ns at
tt and 134 ns at worst (run C14). The load's time constant (1 kohm and about 21 pF) sets this figure, because
ln(510) time constants are about 130 ns. After the rising step, out approaches its final value with a tail that lasts
a few microseconds while vcn recovers from the kick of the segment nodes (see the note "Bias tail after a change
of segments"). The fs_tail row holds that tail against the same code held 3 us: 0.016 LSB at tt and at ss_cold (run C14).

.. image:: settling.png

Start-up
--------

The start-up bench holds code 255 and out at 1.5 V and brings up avdd, dvdd and the reference in five orders, each
rising in 1 us: together, the reference 5 us ahead of both supplies, avdd 5 us ahead of dvdd, avdd and the reference
50 us ahead of an unpowered dvdd, and the reference 10 us after both supplies. The out current reaches full scale
within 0.5 LSB 13.2 us after both supplies pass 90 % at tt (14.7 us at worst, ss_hot, run C14), and 12.4 us after a
late reference passes 90 % (13.5 us at worst, ss_hot), with no overshoot (a peak of at most 1.0000001 times the final
value). The doubled unit doubled the gate line that the reference charges, which is why start-up takes about twice as
long as in the 8-bit release. The low range's stack and sink added 4 % to the gate line (start-up 13.8 us at ss_hot in
run S8, before them). At the crossings of process, supply and temperature that the corners do not hold, the slowest
start-up was 16.1 us (sf, -40 C, avdd 3.6 V, run X3, on the earlier ref_bias; not run again since).

.. image:: startup.png

None of these orders has the reference more than 5 us ahead of avdd, and the operating conditions bound it there.
While avdd is off, only the iref clamp holds the reference node, so a reference applied longer before avdd, or kept on
through an avdd dropout, charges the gate line toward the clamp. When avdd returns, stu releases the line as soon as
vcn passes its trip, before the line has drained, and until the reference branch drains it the units and the vcn
generator run far above their working currents. out then overshoots to several times full scale, and vcn, the gate
of the LV follower MF, rises past the 1.5 V that the kit allows its LV devices. At tt, with the reference 50 us ahead
of both supplies, the gate line stood at 2.69 V when avdd came, out peaked at 11.6 times full scale and stayed above
1.1 times it for 4.0 us, and vcn reached 1.66 V and stayed above 1.5 V for 1.1 us. With avdd off for 50 us while dvdd,
the reference and code 255 stayed on, out peaked at 11.9 times full scale and vcn at 1.66 V when avdd returned
(run Z8). No row binds while avdd is below its range, so the bound on the order is the mend.

Before the main rise, out carries a small charge, which only the stretch row startup_charge holds. Until the start-up
flag releases, which waits for dvdd, vsw stays near 0 V, so both switches of every pair are off and the segment nodes
float at about 0.23 V. With avdd 5 us ahead of dvdd at tt, vsw sat at 0.014 V before dvdd, and dvdd's arrival moved out
by at most 0.034 uA (startup_trace bench, run T2). When rst_n releases the lines, the out switches join the nodes to
out, which charges them toward their working level in a spike of about 23 uA at tt that lasts under a nanosecond, and 2
to 12 uA flow on for the one to two microseconds until the main rise. With each supply rising in 1 us, the charge into
out before the main rise is at most 9.2 pC over the four orders with the reference up by the time both supplies are, at
the four corners, and 8.6 pC at tt (run C14). It comes only at power-up, and a sensor interface that samples during
start-up must wait for the startup row's settling time in any case.

A slow supply ramp with the reference present fails that figure by far. With both supplies rising together over 100 us,
the reference present and rst_n low until 1 us after the ramp, out sank up to 384 uA at tt, above a tenth of that for
1.9 us and 430 pC in all, while avdd was near 1.1 V and dvdd near 0.4 V (run Z8). rst_n sends the segments to dump only
once dvdd is up: until then the drivers' latches, which run from avdd, settle with no input to set them (the latch of t8
put its switch on out), and the reference has charged the gate line, which stu cannot yet hold.

While the reference is absent, the start current of the switch rail keeps flowing and MKR returns it to vss under
the follower. vsw then holds at 1.35 to 1.48 V and the follower's source at 0.37 to 0.47 V at the four corners and
at ff, -40 C, avdd 3.6 V, and avdd draws 36.3 uA and dvdd 3.1 uA at tt (runs Z4 and Z7). In each of the bench's five
orders, and with both supplies up and no reference for 58 us, the largest voltage between two terminals of the LV
follower MF is dvdd itself, from drain to bulk (row follower_terminals, 1.08 to 1.32 V against 1.5 V, run C14).

Power
-----

Both supplies draw 358 uW at tt with the code alternating between 0 and 255 at 10 MHz (run C14). avdd takes 325 uW for
the bias generator and the drivers, dvdd 33 uW for the logic, the driver inputs and the follower of the switch rail.
The array's own 1.02 mA enters through out and dump, which the figure leaves out.

The 0.255 mA range
------------------

The range input is loaded with the code on the rising edge of clk, and 1 selects the 0.255 mA range, a quarter of
the current: 1 uA a unit, 255 uA at 8-bit code 255 and 255.75 uA at 10-bit code 1023, for Pt1000 sensors and
high-impedance bridges. rst_n selects the 1.02 mA range. Every row of the specification is taken in the 1.02 mA
range, and the rows below are the project's own. Each holds at every corner it names (run C14).

.. list-table:: Rows of the 0.255 mA range, run C14
   :header-rows: 1

   * - Row
     - Limit
     - At tt
     - Worst
     - Where
   * - fs_error_low, full scale against 25.5 times the current into iref
     - -3 to 3 %
     - -0.37 to 0.18 %
     - -0.42 %
     - ss_cold, sample 5
   * - inl_low, 8-bit codes, out at 1.5 V
     - at most 1 LSB (1 uA)
     - 0.081 to 0.132 LSB
     - 0.147 LSB
     - ss_cold, sample 8
   * - dnl_low
     - at most 0.5 LSB
     - 0.057 to 0.123 LSB
     - 0.137 LSB
     - ss_cold, sample 3
   * - compliance_low, code 255, out from 0.8 to 2.7 V
     - at most 0.5 LSB
     - 0.087 LSB
     - 0.113 LSB
     - ss_hot
   * - compliance_low_high, the same at ss, -40 C, avdd 3.6 V, dvdd 1.32 V
     - at most 0.5 LSB
     - not run
     - 0.079 LSB
     - the row's one point
   * - follower_low, current of the switch-rail follower
     - at least 2 uA
     - 10.88 uA
     - 10.77 uA
     - ff_hot
   * - follower_low_cold, the same at -40 C and avdd 3.6 V
     - at least 2 uA
     - 10.90 uA
     - 10.83 uA
     - ff, -40 C, avdd 3.6 V
   * - range_ratio, unit current of the two ranges
     - 3.88 to 4.12
     - 4.0002
     - 3.9998
     - ss_hot
   * - range_switch, error 20 us after a range change
     - at most 0.5 LSB of the new range
     - 0.0008 LSB
     - 0.0097 LSB
     - ss_cold
   * - range_switch_peak, peak against the larger final current
     - at most 1.1
     - 1.002
     - 1.004
     - ff_hot
   * - start_flag_low, stu2 through the range changes
     - at most 0.3 V
     - 0.014 V
     - 0.017 V
     - ff_hot
   * - codes_range_low, the codes sequence, out at 0.8 V
     - at most 1 LSB
     - not run
     - 0.171 LSB
     - ss_hot
   * - dnl10_low (stretch), 10-bit codes
     - 0.5 LSB of 10 bits
     - 0.293 to 0.487 LSB
     - 0.538 LSB, 4 of 32 above 0.5
     - ss_cold, sample 8
   * - model_inl_low (stretch)
     - at most 0.2 LSB
     - 3.5e-7 to 5.0e-7 LSB
     - 5.0e-7 LSB
     - tt, sample 1

At the crossings of process, supply and temperature that the corners do not hold, run X3 of doc/crossings.rst found
the 0.255 mA range not met everywhere on the earlier ref_bias, whose M8 copied the bias mirror's input. At avdd 3.6 V
and -40 C the switch-rail follower kept less of its share: 0.90 uA at fs, -40 C, avdd 3.6 V, dvdd 1.08 V, under the
1 uA that follower_low then asked, and at ss, -40 C, avdd 3.6 V, dvdd 1.32 V the higher vsw let the full scale fall
by 0.82 LSB at out = 0.8 V, over the 0.5 LSB of compliance_low. The present ref_bias gives M8 its own copy of vbn.
The row follower_low_cold holds -40 C and avdd 3.6 V on the processes of the four corners, and compliance_low_high
the point ss, -40 C, avdd 3.6 V, dvdd 1.32 V itself, both met (table above), but the crossings have not been run
again on it, so both findings stand on the pending list.

The bias generator follows the range. The op bench gives, at 10 uA into iref with the segment nodes at 1.5 V:

.. list-table:: Bias in both ranges, op bench, run C14
   :header-rows: 1

   * - Corner
     - vcn (V)
     - vsw (V)
     - Follower (uA)
     - Vds/VDSat of M1R
     - vcn, 0.255 mA (V)
     - vsw, 0.255 mA (V)
     - Follower, 0.255 mA (uA)
     - Vds/VDSat, 0.255 mA
   * - tt
     - 0.995
     - 1.652
     - 7.48
     - 1.44
     - 0.851
     - 1.294
     - 10.88
     - 1.59
   * - ss_cold
     - 1.060
     - 1.692
     - 7.57
     - 1.46
     - 0.927
     - 1.365
     - 11.05
     - 1.66
   * - ss_hot
     - 1.000
     - 1.686
     - 7.72
     - 1.33
     - 0.802
     - 1.222
     - 10.93
     - 1.30
   * - ff_hot
     - 0.916
     - 1.608
     - 7.46
     - 1.40
     - 0.780
     - 1.221
     - 10.77
     - 1.64

M1R is the reference finger, at the unit's current density under the same cascode, and stands for the unit's M1,
whose devices the extracted array renumbers. The start-up flag stu2 latches once vcn has passed its trip point, and
only stu clears it, so the lower vcn of the 0.255 mA range does not bring the start current back. The op bench shows
stu2 at 11 to 16 mV in both ranges but one. An operating point does not know the latch's history, though, and stu2
there is the comparator alone, which at ff_hot trips in the 0.255 mA range without the latch (1.01 V, run C14).

INL and DNL of the 8-bit codes in the 0.255 mA range, eight mismatch samples at tt:

.. image:: linearity_low.png

The INL has the same shape as in the 1.02 mA range and about 1.6 times its size. At 1 uA a unit sits at a higher
gm/Id, so the unit sigma rises from 0.38 to 0.51 % to 0.59 to 0.82 % (the error budget below). The 10-bit DNL of this
range reaches 0.538 LSB of 10 bits at ss_cold, over the 0.5 of its stretch row in 4 of 32 samples, since a major
carry in this range carries the larger unit sigma.

.. image:: compliance_low.png

The full-scale current of the 0.255 mA range changes by at most 0.113 LSB of 1 uA from 0.8 V to 2.7 V (ss_hot). At
tt its output resistance is 1.0 Gohm between 1.2 and 1.8 V, 0.63 Gohm between 0.8 and 0.9 V and 3.5 Mohm between
2.5 and 2.7 V, where the current rises by 0.06 uA (run C14).

A change of range moves the gate line between about 0.73 V and 0.62 V (tt) within about 3 us, while the segments
switch within 10 ns. The logic therefore holds every segment at dump from the moment a new range reaches the range
input, before the edge that loads it, until ack, the range line delayed by an RC in range_hold, has followed it. The range_switch bench runs dac_core with its driver
inputs and the range line from sources through 50 ohm, driven as the logic would drive them, and takes code 255
written with the 0.255 mA range as the first write after reset, then a change to the 1.02 mA range and back:

.. image:: range_switch.png

.. list-table:: Hold after a range change, range_switch bench, run C14
   :header-rows: 1

   * - Corner
     - First write after reset (us)
     - To 1.02 mA (us)
     - To 0.255 mA (us)
     - Peak against the larger final current
   * - tt
     - 7.9
     - 3.2
     - 7.3
     - 1.002
   * - ss_cold
     - 11.5
     - 4.0
     - 9.4
     - 1.002
   * - ss_hot
     - 8.6
     - 3.3
     - 7.9
     - 1.001
   * - ff_hot
     - 4.6
     - 1.7
     - 4.5
     - 1.004

The hold toward the 0.255 mA range is the longer one, because the RC node reaches the first inverter's threshold,
which lies below half of dvdd, later when it falls than when it rises. That is the direction that needs the hold:
toward the 1.02 mA range the current only rises. The hold is shortest at ff_hot, where the resistor of the RC is at
its low end. 20 us after each edge the current is within 0.010 LSB of its final value at
every corner. Because the hold runs on the RC and not on clock cycles, the DAC reaches the written code with the
clock stopped.

Model of the analog core
------------------------

``model/dac_core.va`` is a Verilog-A model of dac_core with the same pins but ack. Its equations are:

- The range line selects one of two parameter sets. With L = (1 + tanh((V(rng) - V(dvdd)/2) / 20 mV)) / 2, each of
  R_in, r_k and g_k below is (1 - L) times its value in the 1.02 mA range plus L times its value in the 0.255 mA range.
- The reference pin is a resistor, I_in = V(iref) / R_in.
- Segment k steers a fraction s_k = (1 + tanh((V(line_k) - V(dvdd)/2) / 20 mV)) / 2 of its current to out, and the
  rest to dump.
- The current of segment k into a pin at voltage V is I_k = r_k I_in + g_k (V - 1.5 V), where r_k is its ratio to the
  reference current and g_k its output conductance.
- The out current is the sum of s_k I_k over the 21 segments, with 1 pF on out.

It is continuous-time only, so it holds no event, timer or delay. The model bench takes its parameters from block
simulations of the same dac_core netlist at the same corner and mismatch sample: each segment alone at out = 1.1,
1.5 and 1.9 V, which gives r_k at 1.5 V and g_k by the slope, and the pin voltage at 10 uA, which gives R_in. It runs
them once in each range, with rng tied to 0 and then to dvdd. It then sweeps all 1024 codes through the model, and
all 256 8-bit codes and the 22-code ladder of the linearity bench through the transistors, fits both, and prints the
largest difference of the two INL curves at 8 bits (row model_inl) and at 10 bits, where the transistors' codes are
built from the ladder. In the 0.255 mA range the transistors run the ladder alone, and the largest difference of the
8-bit INL curves there is the stretch row model_inl_low. The model_linearity row reads a second bench, model_fit,
that runs only the block simulations and the model's own sweeps.

.. list-table:: Model parameters at tt, run C14
   :header-rows: 1

   * - Parameter
     - Sample 1
     - Sample 2
     - Sample 1, 0.255 mA range
     - Sample 2, 0.255 mA range
   * - R_in (kohm)
     - 73.71
     - 73.77
     - 62.28
     - 62.31
   * - r_k of the 16-unit segments
     - 6.337 to 6.370
     - 6.382 to 6.408
     - 1.588 to 1.602
     - 1.597 to 1.608
   * - r_k of b3, b2, b1, b0, f1, f0
     - 3.172, 1.586, 0.789, 0.399, 0.201, 0.096
     - 3.190, 1.592, 0.798, 0.402, 0.200, 0.096
     - 0.796, 0.398, 0.197, 0.101, 0.051, 0.024
     - 0.799, 0.398, 0.200, 0.101, 0.050, 0.024
   * - 1/g_k of the 16-unit segments (Gohm)
     - 2.69 to 2.73
     - 2.56 to 2.63
     - 17.5 to 18.7
     - 14.0 to 14.6
   * - 1/g_k of b3, b2, b1, b0, f1, f0 (Gohm)
     - 5.3, 10.3, 20.2, 33.2, 48.9, 121
     - 5.1, 9.8, 18.6, 32.0, 47.4, 116
     - 37, 73, 151, 262, 409, 1020
     - 29, 56, 112, 206, 339, 839
   * - Full-scale output resistance at 8 bits (Mohm)
     - 169.4
     - 161.8
     - 1156
     - 890

The model agrees with the transistors to 4.4e-7 LSB at 8 bits and 2.5e-6 LSB at 10 bits (run C14), far inside the 0.2 LSB of its row, because in DC with
out held the segments do not interact. What the model leaves out:

- It is static. Settling, glitches, clock feedthrough and start-up are simulated on transistors only.
- Its output conductance is a straight line through 1.1 to 1.9 V. The compliance sweep shows the output resistance
  falling near the ends of the window, which the model does not follow.
- It holds the tt parameters of one mismatch sample. Runs at other corners would need the block simulations there.
- It changes range as soon as rng crosses dvdd/2, where the gate line of the transistors takes microseconds, and it
  has no ack. The range change is simulated on transistors only.

The spectrum below is the model driven by a full-scale sine of 41 cycles in 4096 samples at 100 kS/s (codes
round(127.5 + 127.5 sin(2 pi 41 n / 4096))) into 1 kohm to avdd and 20 pF, with each code held one sample period and
its current taken mid-period. SFDR is 67.36 and 67.42 dBc for the two samples of run C14, against the stretch row's
55 dBc. The same codes as ideal levels give 67.40 dBc, so rounding to 8 bits sets the figure and the model's mismatch
and output resistance add little. Note that with this load out swings from 2.29 V to 3.3 V, above the compliance
window, where the model extends its straight line and the transistors would lose some of their output resistance.

.. image:: spectrum.png

Error budget
------------

Unit mismatch and finite output resistance are the two ways the core spends its 1 LSB of INL. The tables are written
by ``make error-budget`` from run C14.

- Mismatch. Each linearity sample gives fifteen 16-unit segment currents. Their spread, times four, is the spread of
  one unit, and an endpoint-fitted INL at mid-scale then has a sigma of sqrt(255)/2 unit sigmas. Three of those stand
  beside the worst INL that the samples gave.
- Output resistance. The unit alone has Rout = rds2 + rds4 + (gm4 + gmb4) rds2 rds4 from its operating point, where
  2 is the bottom device M1 and 4 the cascode M2, and the rout bench gives the slope of a drain sweep from 1.3 to
  1.7 V beside it. A load that moves out across the whole 1.9 V window with the code bends the curve by
  N R_load / (4 Rout_fs) at mid-scale, with N = 255 and Rout_fs = Rout_unit / 255. The steering switch on top of each
  segment raises the segment's output resistance far above the unit's, which the model bench's slope shows.

.. include:: error_budget.rst

Mismatch is the larger share. The unit sigma of 0.38 to 0.51 % predicts a 3-sigma INL of 0.09 to 0.12 LSB, and the
worst of the eight samples at each corner lies below it. Output resistance costs little. The unit stack alone, at
0.87 to 1.38 Gohm, would bend the curve by at most 0.035 LSB with out swinging across the whole window. The formula
and the slope agree within 1.1 % at tt, ss_hot and ff_hot. At ss_cold the slope reads 0.873 Gohm against 0.922 by the
formula, 5 % lower, and ngspice found the operating point of that drain sweep only by its transient fallback. The
switch multiplies a segment's output resistance many times over (2.6 to 2.7 Gohm for 16 units against 69 Mohm for
their stacks alone at tt), so the bow falls to 0.0007 LSB, and what is left is the change near the window's ends that
the compliance row measures (0.025 LSB at worst).

At 10 bits a major carry has a sigma of sigma_u sqrt(31.75) units of 4 LSB, and the worst of 15 carries over 8
draws lies near 3 sigma. The table "10 bits from the unit of this run" gives that prediction beside the measured
worst DNL and INL of 10 bits. The M1 of twice the release's area was chosen for this margin (the design review's
section on the 10-bit DNL compares it with 5 + 5 segmentation). The last table gives the same comparison from this
run's unit, whose area is already doubled.

In the 0.255 mA range a unit carries 1 uA at a higher gm/Id, so the same area gives 1.55 to 1.62 times the unit
sigma of the 1.02 mA range, 0.59 to 0.82 %. That predicts a 3-sigma INL of 0.14 to 0.20 LSB of 1 uA against 0.11 to
0.15 LSB measured, inside the 1 LSB of inl_low. The reference stack grows to twenty fingers, so the full-scale error
grows less than the unit sigma (fs_error_low at most -0.42 %). A major carry of 10 bits in this range reaches 0.54
LSB at ss_cold, over the 0.5 of the stretch row dnl10_low.

Logic
-----

dac_logic is an 11-bit register (code and range) with an asynchronous active-low reset and a 4-to-15 thermometer
decoder (t[k] = code[9:6] >= k, b = code[5:2], f = code[1:0]), synthesised by Yosys to sg13g2_stdcell. rng is the
range bit of the register. While rng or the range input differs from ack, every segment line is low and every
segment sinks into dump, and once ack has followed the lines show the register again with no clock edge. Because the
hold is taken from the range input as well, it is asserted as soon as a new range reaches the input and stays through
the edge that loads it. ack is asynchronous and the flow sets a false path from it.

The figures below come from run C14. The testbench runs in Icarus around a reference model written apart from the
RTL: every code up and down, every code followed by its complement, every 8-bit code on code[9:2] followed by its
complement, steps across each segment boundary, asynchronous resets in both clock phases, 2000 codes from a fixed
seed, and the range hold, with ack driven 1013 ns after rng: both changes, a range written back during the hold,
writes during the hold, the release with the clock stopped, the range input moved after it was loaded, with the clock
stopped and between two edges, a reset in the low range, and code 255 with the low range as the first write after
reset. It checks the lines before and after every edge and at every change during a hold, 13,915 times, 414 of them
during a hold, and found 0 mismatches. The reset test starts with
clock, code, range and reset unknown and ack unknown throughout, and counts every output bit that is not a clean 0
after reset, on the RTL and on the gate netlist with the kit's cell models (0 unknown outputs).

The hold is combinational, because it must end with the clock stopped. Since it is asserted before the edge that
loads a new range, no segment line moves at that edge. On the whole circuit, with code 255 written with the low range
as the first write after reset, the highest line reaches 0.0012 of dvdd (1.6 mV) and out rises by 0.026 uA at
ff_hot (row range_edge, run C14).

The stock OpenROAD flow takes the RTL to a routed block at 10 MHz, timed at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) corners with a 5 % derate. It reports 0 violations after detailed routing, a worst
setup slack of 57.9 ns, from range through the hold to b[0] at the slow corner, and a worst hold slack of 0.110 ns
(run C14, path from run J6). The flow times with its own extraction, one model
for both corners.

Area
----

The drawn unit array with its dummy ring covers 152,879 um2 (run C14). The rest of the core is not drawn yet, so its
area is an estimate from the device areas in its netlists:

.. list-table::
   :header-rows: 1

   * - Part
     - Basis
     - Estimate (um2)
   * - unit_array
     - drawn
     - 152,879
   * - ref_bias
     - four 75 um by 75 um MIM capacitors (22,500 um2), 20,800 um2 of MOS gate, most of it the 72 pF of MOS
       capacitors, drawn at about 1.3 times its device area
     - 56,000
   * - 21 steer_pair and 21 ls_driver
     - 670 um2 of gate, at about four times that
     - 2,700
   * - dac_logic
     - 1,254 um2 of cells after placement in the flow of run C14, routed in the space around them
     - 2,000
   * - wiring between the blocks
     - about a tenth of the above
     - 21,000
   * - core
     -
     - about 235,000

The core is therefore about 0.24 mm2, with the array close to two thirds of it.
