# astutesink

astutesink is a 10-bit current-steering sink DAC for IHP SG13G2 that sets the excitation current of RTD and bridge
sensors. It sinks 0 to 1.023 mA in 1 uA steps into its output pin while that pin sits anywhere from 0.8 V to 2.7 V,
and its full scale is 102.3 times a 10 uA reference current. An 8-bit code on code[9:2], with code[1:0] at 0, gives
the 4 uA steps to 1.02 mA of the specification, and every row of the specification is judged that way. The analog core
runs on sg13_hv devices from avdd (3.0 to 3.6 V), the input register and decoder on sg13g2_stdcell from dvdd (1.08 to
1.32 V), from -40 C to 125 C.

The unit sources are low-swing cascode mirrors. A triode device in the bias generator sets the cascode gate vcn so
that every bottom device sits at 1.5 VDSat, and the reference branch is a 5-finger replica of the 2-finger unit
stack. code[9:6] drives fifteen thermometer segments of 16 units, code[5:2] binary segments of 8, 4, 2 and 1 units,
and code[1:0] two fractional segments, f1 (half a unit) and f0 (a quarter), that share one cell of the array with a
quarter-unit spare. Each segment is steered to out or to dump by an NMOS pair whose gates swing from 0 V to vsw, a
rail that the bias generator sets with a replica of the switch on an LV follower from vcn. The segment node then sits
at vcn less one LV Vgs, just above what the unit stack needs, and every switch is 0.75 um wide for each unit of its
segment, so the nodes sit within a few tens of millivolts of one another and barely move when a segment changes over,
even with out at 0.8 V. f0's switch would need 0.19 um, below the kit's 0.3 um, so it is 0.3 um wide and 1.6 um long.

A second full-scale range of a quarter of the current, 0.255 mA at 8 bits (1 uA steps) and 255.75 uA at 10 bits,
serves Pt1000 sensors and high-impedance bridges. The range input is loaded with the code, and 1 selects the low range.
ref_bias then joins 15 more fingers of the reference stack, on a midpoint of their own, to iref through an HV switch,
so 10 uA gives 1 uA a unit, and ten more units of sink under the switch-rail follower, so the follower still carries
current. The logic holds every segment at dump until ack, a copy of the range line delayed by an RC in range_hold
(1.7 to 11.5 us, run C14), has followed the change, because the gate line needs microseconds to move while the segments switch
within 10 ns. The hold is taken from the range input as well as from the register, so it is asserted before the clock
edge that loads a new range, and no segment line moves at that edge (row range_edge, run C14).

At power-up vcn comes up with avdd, fed by a keep-alive sink and a start current on the bias mirror. Until vcn has
passed about 0.6 V and dvdd is present, a start-up flag holds the reference node at 0 V, so the gate line always
charges under a settled cascode gate and the out current rises to full scale without overshoot in any order of the
supplies, with the reference applied no more than 5 us before avdd. A reference applied longer before avdd, or kept
on through an avdd dropout, charges the gate line toward the iref clamp. When avdd returns, out then overshoots to
several times full scale, and vcn, the gate of the LV follower MF, rises past the 1.5 V that the kit allows its LV
devices (run Z8), so the datasheet's operating conditions bound the order. The switch rail waits for the flag's
release and then has a start current of its own until the gate line comes up, and MKR returns it to vss under the
follower, so with the reference absent vsw and the follower's source stay near their working levels, and in each
order of the startup bench the LV follower stays within its 1.5 V (row follower_terminals).

The unit array with its dummy ring is drawn in Magic and every bench simulates it as extracted (capacitance only).
ref_bias, the switches, the drivers and the logic are still schematics with estimated wire loads.

## Block diagram

```
code[9:0], range, clk, rst_n
   |
 dac_logic (dvdd) -- t[15:1], b[3:0], f[1:0] --> ls_driver x21 (dvdd to vsw)
 input register, range hold,                      | on, onb (0 V to vsw)
 4-to-15 decoder                                  v
   |  ^ ack
   |  +-- range_hold (RC delay of rng)
   | rng
   v
 iref --> ref_bias --- vbn, vcn ---> unit_array ---> steer_pair x21 ---> out
             |                       16x16 units     seg nodes     \---> dump
             +-- vsw (switch rail)   + dummy ring    spare -------------^
```

| Block | View | Contents |
|---|---|---|
| unit_sink | xschem | M1 21u/7u (2 fingers) under cascode M2 20u/2u, 4 uA |
| ref_bias | xschem | M1R/M2R with 5 fingers each; the low range's stack M1RL/M2RL of 15 fingers each on its own midpoint, joined to iref by an HV switch; bias mirror from a two-unit copy of vbn; vcn generator (M5 diode over triode M6) with 72 pF of MOS capacitors; vsw generator (switch replica on an LV follower from vcn) with four 75 um by 75 um MIM capacitors, and ten more units of sink under it in the low range; keep-alive, start currents of the bias mirror and of the switch rail, the second returned to vss under the follower by MKR; start-up flags, the second latched until the next start; level shifter of the range line; iref clamp of three diodes |
| range_hold | xschem | RC delay of the range line (rhigh 0.5 um by 1000 um, 40 um by 40 um MIM capacitor) and LV inverters, giving ack |
| steer_pair | hand-written SPICE | two sg13_hv_nmos, 0.75 um wide for each unit of the segment and 1 um long (f0 0.3 um by 1.6 um), with a common source at the segment node |
| ls_driver | xschem | LV inverter, HV input pair 10u/0.45u, latch PMOS 0.3u/1u, output inverters on vsw |
| unit_array | SPICE typed out by `scripts/unit_array.tcl`, layout drawn in Magic by `layout/unit_array.tcl`, both from `array/assignment.txt` | 18 x 18 cells, 255 units and the fractional cell (f1, f0 and the spare) in a common centroid, dummy ring, vss mesh, gate lines shielded from the segment lines |
| dac_core | hand-written SPICE | the analog blocks and the estimated wire loads outside the array |
| dac_logic | SystemVerilog, synthesised by Yosys to sg13g2_stdcell | 11 flip-flops with asynchronous reset (code and range), the range hold, 4-to-15 decoder |
| astutesink | hand-written SPICE | dac_logic and dac_core |

## Pins

| Pin | Range | Function |
|---|---|---|
| avdd | 3.0 to 3.6 V | bias generator, drivers |
| dvdd | 1.08 to 1.32 V | logic, driver inputs, the LV follower that sets the segment node level; the DAC waits for it at start-up |
| vss | 0 V | one ground for both domains and the substrate |
| iref | 10 uA into the pin | sets the full scale, 102.3 times the current that enters |
| out | 0.8 to 2.7 V | sinks the code times 1 uA with 10 uA into iref (T = code[9:6] segments of 64 uA, B = code[5:2] and F = code[1:0]), a quarter of that in the 0.255 mA range |
| dump | tied to avdd | takes the current of segments that are off and of the spare |
| clk | 10 MHz | loads the code on its rising edge |
| rst_n | active low, asynchronous | clears the register, so every segment goes to dump once dvdd is up |
| code[9:0] | code[9] is the MSB | an 8-bit code goes on code[9:2] with code[1:0] at 0 |
| range | 0 or 1 | loaded with the code; 0 selects the 1.02 mA range, 1 the 0.255 mA range (a quarter of the current); rst_n selects 0 |

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, the operating conditions, every row at tt and
at its worst corner, the main curves, the model, the INL error budget and the area.

Most figures below come from run C14, a clean-clone CI run of the present netlists, and the Run column names the run
of each. Each was simulated on the unit array as extracted from its layout (capacitance
only), the schematics of ref_bias, unit_sink, ls_driver and range_hold, the hand-written steer_pair, the synthesised
logic netlist and the estimated wire loads outside the array. The model rows come from the Verilog-A model of dac_core
with its parameters from block simulations of those transistors, the logic rows from Icarus and the stock OpenROAD
flow. signoff's table marks each row "met on the schematic", since ref_bias, steer_pair, ls_driver and range_hold have
no layout yet; the array in every bench is the extracted one. The runs are named in a section below. The 8-bit rows
take the code on code[9:2], and every row but those of the 0.255 mA range runs in the 1.02 mA range.

| Row | Limit | Worst | Where | Run |
|---|---|---|---|---|
| inl | at most 1 LSB | 0.090 LSB | ss_cold, sample 8 | C14 |
| dnl | at most 0.5 LSB | 0.084 LSB | ss_cold, sample 3 | C14 |
| fs_error | -3 % to 3 % | -0.78 % | ss_cold, sample 1 | C14 |
| compliance | at most 0.5 LSB | 0.025 LSB | ss_cold | C14 |
| settle_up | at most 500 ns | 134 ns | ss_hot | C14 |
| settle_down | at most 500 ns | 133 ns | ss_hot | C14 |
| power | at most 600 uW | 358 uW | tt | C14 |
| ramp | at least 0.5 LSB | 0.999 LSB | tt, code 241 | C14 |
| codes | at most 1 LSB | 0.099 LSB | ff_hot | C14 |
| ref_loop | at least 45 deg | 89.0 deg | ss_hot | C14 |
| startup | at most 20 us | 14.7 us | ss_hot | C14 |
| model_inl | at most 0.2 LSB | 4.4e-7 LSB | tt, sample 1 | C14 |
| sfdr (stretch) | at least 55 dBc | 67.36 dBc | tt, sample 1, model | C14 |
| logic_bench | 0 | 0 of 13,915 checks | Icarus, RTL | C14 |
| logic_reset | 0 | 0 | Icarus, RTL and gate netlist | C14 |
| route | 0 | 0 | OpenROAD flow | C14 |
| setup_slack | at least 0 ns | 57.9 ns | slow corner, 5 % derate | C14 |
| hold_slack | at least 0 ns | 0.110 ns | fast corner, 5 % derate | C14 |
| inl10 (own row) | at most 1 LSB of 10 bits | 0.383 LSB | ss_cold, sample 8 | C14 |
| dnl10 (own row) | at most 0.5 LSB of 10 bits | 0.324 LSB | ss_cold, sample 8 | C14 |
| driver_flip (own row) | at most 5 ns | 1.82 ns | ss_cold with avdd 3.6 V | C14 |
| overlap_charge (own row) | at most 0.1 pC | 0.00094 pC | ff_hot | C14 |
| fs_tail (own row) | at most 0.1 LSB | 0.016 LSB | tt | C14 |
| codes_low (own row) | at most 1 LSB | 0.073 LSB | tt | C14 |
| startup_peak (own row) | at most 1.1 | 1.000 | every corner | C14 |
| startup_reference_late (own row) | at most 20 us | 13.5 us | ss_hot | C14 |
| follower_terminals (own row) | at most 1.5 V | 1.32 V, dvdd from drain to bulk | ff_hot | C14 |
| dvdd_backfeed (own row) | at most 0.1 V | 0.11 mV | ff_hot | C14 |
| model_linearity (own row) | at most 1 LSB | 0.073 LSB | tt, sample 1, model | C14 |
| fs_error_low (own row) | -3 % to 3 % | -0.42 % | ss_cold, sample 5 | C14 |
| inl_low (own row) | at most 1 LSB (1 uA) | 0.147 LSB | ss_cold, sample 8 | C14 |
| dnl_low (own row) | at most 0.5 LSB (1 uA) | 0.137 LSB | ss_cold, sample 3 | C14 |
| compliance_low (own row) | at most 0.5 LSB (1 uA) | 0.113 LSB | ss_hot | C14 |
| compliance_low_high (own row) | at most 0.5 LSB (1 uA) | 0.079 LSB | ss, -40 C, avdd 3.6 V, dvdd 1.32 V | C14 |
| follower_low (own row) | at least 2 uA | 10.77 uA | ff_hot | C14 |
| follower_low_cold (own row) | at least 2 uA | 10.83 uA | ff, -40 C, avdd 3.6 V | C14 |
| range_ratio (own row) | 3.88 to 4.12 | 3.9998 | ss_hot | C14 |
| range_switch (own row) | at most 0.5 LSB of the new range | 0.0097 LSB | ss_cold | C14 |
| range_switch_peak (own row) | at most 1.1 | 1.004 | ff_hot | C14 |
| start_flag_low (own row) | at most 0.3 V | 0.017 V | ff_hot | C14 |
| range_edge (own row) | at most 0.25 of dvdd | 0.00119 of dvdd | ff_hot | C14 |
| codes_range_low (own row) | at most 1 LSB (1 uA) | 0.171 LSB | ss_hot, the row's one corner | C14 |
| dnl10_low (own stretch row) | 0.5 LSB of 10 bits | 0.538 LSB, 4 of 32 samples above 0.5 | ss_cold, sample 8 | C14 |
| model_inl_low (own stretch row) | at most 0.2 LSB | 5.0e-7 LSB | tt, sample 1, model | C14 |
| startup_charge (own stretch row) | none | 3.1 to 9.2 pC, supplies rising in 1 us | tt is 8.6 pC | C14 |
| level_spread (own stretch row) | none | 53.9 to 69.6 mV | tt is 53.9 mV | C14 |
| unit_rout (own stretch row) | none | 0.87 to 1.37 Gohm | ss_cold to ff_hot | C14 |
| mirror_ratio (unit_array) | 14.55 to 15.45 | 15.125 to 15.222 | greatest at tt, sample 7 | C14 |
| fraction_weight (unit_array, own row) | 0.45 to 0.55 | 0.476 to 0.494 | lowest at ss_cold, sample 5 | C14 |

The inl, dnl, inl10 and dnl10 rows come from one DC sweep of 22 10-bit codes, each turning one more segment on, with
every other code built from the segment currents (the note on the cold linearity sweep gives the reason and the
comparison with all 256 codes). The model bench sweeps all 256 8-bit codes on the same transistors, and its curves
match to 1e-6 LSB. The stretch row array_area reads 152,879 um2. Every planted fault (narrow_triode, crossed_bits,
late_segment and stack_on_midr in the whole design, spare_tied_off and fraction_swapped in the drawn array) failed
the row it aims at, and both configurations ended SIGNOFF PASS. The only row out of its limit is the stretch row
dnl10_low, which gates nothing. In the op bench at tt (the 0.255 mA range), in the range_switch bench at ss_cold and
in the rout bench's drain sweep at ss_cold, ngspice found an operating point only by its transient fallback, which
signoff notes. The op figures lie among those of the other corners. range_switch at ss_cold gives the row's largest
error, 0.0097 LSB against 0.0008 to 0.0058 elsewhere, and the rout slope at ss_cold reads 5 % under the cascode
formula, against 0.9 to 1.1 % at the other corners. At the crossings of process, supply and temperature outside the
locked corners, run X3 found the follower of the 0.255 mA range at 0.90 uA at fs, -40 C, avdd 3.6 V, and
compliance_low at 0.82 LSB at ss, -40 C, avdd 3.6 V, on the earlier ref_bias, whose M8 copied the bias mirror's
input. The present ref_bias gives M8 its own copy of vbn. The row follower_low_cold holds -40 C and avdd 3.6 V on the
processes of the four corners (10.83 uA at worst), and compliance_low_high the point ss, -40 C, avdd 3.6 V, dvdd
1.32 V itself (0.079 LSB), but the crossings have not been run again on it. Both findings stand in signoff/pending
(case Q4 of the design review).

INL and DNL of all 1024 codes at tt, eight mismatch samples, built from the ladder of run C14:

![INL and DNL at 10 bits](doc/linearity10.png)

The 10-bit error budget (`doc/error_budget.rst`, from run C14): a major carry, where one 16-unit segment replaces
15.75 units, has a sigma of sigma_u sqrt(31.75) units of 4 LSB, and the worst of 15 carries over 8 draws lies near
3 sigma. The unit is the doubled one that the design review's section on the 10-bit DNL chose. dnl10 has little
margin at the tail of the mismatch: a set of draws that the array took before it was placed first in dac_core missed
it at 0.512 LSB (run D1, the note on mismatch draws moved by another block), while 64 samples at tt stay within
0.357 LSB (run Y1).

| Corner | Unit sigma (%) | Predicted worst DNL (LSB of 10 bits) | Measured worst DNL | Predicted INL | Measured worst INL |
|---|---|---|---|---|---|
| tt | 0.47 | 0.316 | 0.299 | 0.448 | 0.352 |
| ss_cold | 0.51 | 0.343 | 0.324 | 0.486 | 0.383 |
| ss_hot | 0.38 | 0.257 | 0.245 | 0.365 | 0.286 |
| ff_hot | 0.40 | 0.269 | 0.256 | 0.382 | 0.299 |

The bias in both ranges at tt, 10 uA into iref, segment nodes at 1.5 V (op bench, run C14). M1R, the reference
finger at the unit's current density under the same cascode, stands for the unit's M1, whose devices the extracted
array renumbers. The datasheet gives the four corners.

| Quantity | 1.02 mA range | 0.255 mA range |
|---|---|---|
| unit current (uA) | 4.001 | 1.000 |
| vbn (V) | 0.733 | 0.620 |
| vcn (V) | 0.995 | 0.851 |
| vsw (V) | 1.652 | 1.294 |
| VDSat of M1R (V) | 0.183 | 0.133 |
| Vds/VDSat of M1R | 1.44 | 1.59 |
| switch-rail follower MF (uA) | 7.48 | 10.88 |
| stu2 (V) | 0.014 | 0.014 |

The transfer curve of run C14, with each step taken inside one part-ramp:

![Transfer curve at tt](doc/transfer.png)

### The 0.255 mA range

INL and DNL of the 8-bit codes in the 0.255 mA range at tt, eight mismatch samples, and the full-scale current of
that range across the compliance window, both from run C14:

![INL and DNL in the 0.255 mA range](doc/linearity_low.png)

![Compliance in the 0.255 mA range](doc/compliance_low.png)

The error budget of the 0.255 mA range (`doc/error_budget.rst`, run C14): at 1 uA a unit has 1.55 to 1.62 times
the sigma it has at 4 uA.

| Corner | Unit sigma at 1 uA (%) | Against 4 uA | Predicted INL, 3 sigma (LSB of 1 uA) | Measured worst INL | Measured worst DNL (LSB of 10 bits) |
|---|---|---|---|---|---|
| tt | 0.74 | 1.59 | 0.178 | 0.132 | 0.487 |
| ss_cold | 0.82 | 1.62 | 0.197 | 0.147 | 0.538 |
| ss_hot | 0.59 | 1.55 | 0.142 | 0.105 | 0.389 |
| ff_hot | 0.62 | 1.55 | 0.147 | 0.109 | 0.406 |

The range changes of the range_switch bench at tt (run C14, four corners): code 255 written with the 0.255 mA range
as the first write after reset, then the change to the 1.02 mA range and back. Every segment waits at dump until ack
has followed the range line, 7.9, 3.2 and 7.3 us after the three edges at tt, and 1.7 to 11.5 us over the four
corners.

![Range changes](doc/range_switch.png)

The drawn unit array (`doc/unit_array.png`, written by `layout/plot.py` from the GDS that `layout/unit_array.tcl`
draws): 152,879 um2 with its dummy ring and the fractional cell at its centre, DRC and LVS clean in run C14.

![Unit array layout](doc/unit_array.png)

## Runs

| Run | Command | Commit | What it printed |
|---|---|---|---|
| C14 | `bash .ci/run` in a fresh clone beside the shared lock, with an empty HOME | b68f430 | 338 passed, 0 failed; lock check passed; astutesink SIGNOFF PASS with 41 of 41 spec items (1550 s) and 4 of 4 faults caught (218 s); unit_array SIGNOFF PASS with 3 of 3 spec items and 2 of 2 faults caught; LU.b and wide-line space checks with 0 violations; CI wall time 1785 s (29.8 min) on 8 cores, with the scratch runs of Z8 beside it at nice 19 for its first 27 minutes. ngspice took its transient fallback in the op bench at tt (0.255 mA range), range_switch at ss_cold and the rout drain sweep at ss_cold. The README's and the datasheet's figures, plots and tables come from this run, drawn by `make plots RUN_NAME=C14` in its clone |
| Z8 | `signoff sim signoff/astutesink.toml BENCH --corner tt` on a scratch copy with four decks made from benches/startup.sp, code 255 and out at 1.5 V: the reference 50 us ahead of both supplies; avdd off from 40 to 91 us under dvdd, the reference and code 255; both supplies rising together over 100 us with rst_n low until 1 us after the ramp; and that ramp again to 40 us with the latch of t8's driver saved | b68f430 and those decks | reference ahead: gate line 2.69 V when avdd came, out peak 11.6 times full scale and above 1.1 times it for 4.0 us, vcn 1.66 V and above 1.5 V for 1.1 us; avdd dropout: out peak 11.9 times full scale, vcn 1.66 V and above 1.5 V for 1.2 us; slow ramp: out peak 384 uA at 34.6 us (avdd 1.11 V, dvdd 0.40 V), above 38 uA for 1.9 us, 430 pC before the main rise, and a second spike of 16 uA for about 10 ns at 46.9 us; t8's latch with xb at avdd, x low and on following vsw while its line was at 0 |
| T2 | `signoff sim signoff/astutesink.toml startup_trace --corner tt` | b68f430 | segment nodes at 0.23 V and vsw at 0.014 V before dvdd; out at most 0.034 uA and 0.0024 uA sourced while dvdd rises; stu released at 6.66 us; vsw peak 1.650 V at 29.5 us, its final level; follower 7.45 uA at the end and at least 2.04 uA after 8 us |
| Z7 | `signoff sim signoff/astutesink.toml startup -j 4`, the same with `--corner ff_hot --at temp=-40`, op and compliance at the four corners, settling and range_switch at tt, and `signoff run signoff/astutesink.toml --only faults`, stopped in its clean baseline | efd6645 with MKR at 0.4u/2u | follower_terminals 1.08 to 1.32 V (dvdd, drain to bulk), 1.32 V at ff, -40 C, avdd 3.6 V; startup 13.06 to 14.68 us, startup_reference_late 12.25 to 13.48 us (11.95 at ff, -40 C, avdd 3.6 V), startup_peak 1.0000001, dvdd_backfeed 0.11 mV, startup_charge 9.2 pC; compliance and compliance_low within 0.00002 LSB and the follower rows within 0.006 uA of run Z1; settle_up 130.9 ns, range_switch 0.0008 LSB at tt; 38.4 CPU minutes for the four startup corners; with crossed_bits the model_fit bench ran through both samples, inl_max 4.04 and 4.06 LSB |
| C13 | `bash .ci/run` in a fresh clone beside the shared lock, with an empty HOME | efd6645, MKR 0.6u/2u | 338 passed, 0 failed; lock check passed; astutesink SIGNOFF FAIL: spec 35 of 41 items in 3288 s, with the ramp (its last pair of parts unfinished at 30 minutes), codes at ss_cold (codes_low run again by gear), codes_range at ss_hot and op at ss, -40 C, avdd 3.6 V stopped at their time-outs; faults 3 of 4, crossed_bits uncaught because the model bench's operating point of sample 2 failed source stepping. unit_array SIGNOFF PASS |
| Z6 | the startup commands of run Z3 with MKR's source on kb | efd6645 and that change | dvdd_backfeed missed at 0.23 to 0.50 V; not kept |
| Z5 | ngspice on copies of the model bench's blocks decks of mismatch sample 2 from run C13, with the crossed_bits patch, for MKR at 0.6u/2u, 0.6u/4u, 0.45u/2u, 0.4u/2u, 0.3u/3u and 0.3u/2u, off (gate on vss), shorted, and with its source on kb | efd6645 and those changes | the first operating point failed gmin and source stepping at 0.6u/2u and 0.6u/4u and was found in every other case; at 0.4u/2u the unpatched decks of sample 2 were found as well |
| Z4 | ngspice on scratch decks of dac_core with every line low, out at 1.5 V and no reference: 2 ms at tt and ss_cold with the comparator of run Z2, 12 us at the four corners and at ff, -40 C, avdd 3.6 V with MKR 0.4u/2u, and 12 us at tt, ss_cold, ff_hot and ff, -40 C, avdd 3.6 V on the ref_bias of b0acf38; a DC sweep of that comparator alone | 341e005 and those decks | comparator of Z2: trip 0.92 to 1.51 V, vsw 1.36 to 1.59 V and sref 0.80 to 1.08 V from 10 us to 2 ms at tt (1.57 to 1.69 V and 0.85 to 1.03 V at ss_cold), still rising. MKR: vsw 1.35 to 1.48 V, sref 0.37 to 0.47 V, MF 1.3 to 6.3 uA from dvdd; avdd 36.3 uA and dvdd 3.1 uA at tt, against 16.5 uA and 1 nA on b0acf38 |
| Z3 | `signoff sim signoff/astutesink.toml startup -j 4`, the same with `--corner ff_hot --at temp=-40`, then op and compliance at the four corners and settling and range_switch at tt | 341e005 with MKR 0.6u/2u | every startup row met; follower_terminals 1.08 to 1.32 V; op at ss, -40 C, avdd 3.6 V took 110 s; not kept after run C13 |
| Z2 | the startup commands of run Z3 with the comparator MV3 and MV4 on vsw in place of MKR | 341e005 and that change | follower_terminals 1.08 to 1.32 V within the bench's 58 us; not kept (the note on the LV follower beyond its rating) |
| Z1 | `signoff sim signoff/astutesink.toml startup -j 4` and the same with `--corner ff_hot --at temp=-40`, with a line of the post script's printout reworded after the run; op and compliance at the four corners | 341e005, and b0acf38 (the same ref_bias) for op and compliance | follower_terminals missed at 2.24 to 2.81 V (sref above vss) and 2.88 V at ff, -40 C, avdd 3.6 V; with no reference MF's source 1.70 V above its gate at tt, 2.14 V at ff_hot and 1.87 V at ff, -40 C, avdd 3.6 V, and 1.80 V at tt with the reference 10 us late |
| J6 | `signoff sim signoff/astutesink.toml flow`, then OpenSTA on its final database with both Liberty corners and the final SPEF | e471abc | route_violations 0, setup_slack 57.94 ns (range to b[0] through the hold, slow corner), hold_slack 0.110 ns (removal of rst_n, fast corner). rng reaches the hold's NOR gate 0.81 ns after the rising edge at the clk pin (slow corner, max), and range reaches it 0.34 ns after a change at the pin (fast corner, min) |
| J5 | `signoff sim signoff/astutesink.toml logic`, the same on a scratch copy with the late_segment patch, and benches/logic.tcl on a scratch copy with the dac_logic.sv of 1c36514 | e471abc | logic_tb 13,915 checks (414 during a hold), 0 mismatches; logic_reset 40 checks on the RTL and on the netlist, 0 outputs off 0. With late_segment logic_bench missed with 12,562 mismatches. With the old logic 126 mismatches of 13,932 checks, and 21 and 23 outputs off 0 in logic_reset on the RTL and the netlist, where the lines move in zero time at the edge that loads the low range |
| J4 | `signoff sim signoff/astutesink.toml range_edge --corner ff_hot` with a 20 ps step limit | e471abc and that deck | line_peak_ratio 0.00119 (1.6 mV), out_peak_ua 0.026; 12.6 CPU minutes |
| J3 | `signoff sim signoff/astutesink.toml range_edge --corner CORNER` at the four corners | e471abc | line_peak_ratio 0.00101 (tt), 0.00092 (ss_cold), 0.00086 (ss_hot) and 0.00115 (ff_hot), t2 the highest line but at ss_cold (t1); out_peak_ua at most 0.033 (ff_hot); 5.7 to 5.8 CPU minutes a corner |
| J2 | J1 with the 50 ps step limit of the committed deck, at the four corners | e471abc, with the dac_logic.sv of 1c36514 | b3 the highest line at every corner: 0.863 (tt), 0.911 (ss_cold), 0.894 (ss_hot) and 0.842 (ff_hot) of dvdd, 0.45 to 1.06 ns after the edge; out_peak_ua 61.2, 65.1, 50.3 and 57.5; 5.6 to 5.9 CPU minutes a corner |
| J1 | `signoff sim signoff/astutesink.toml range_edge --corner ff_hot` on a scratch copy with the dac_logic.sv of 1c36514, synthesised by the same script, and a 20 ps step limit | e471abc, with the dac_logic.sv of 1c36514 | b3 at 1.111 V, 0.842 of dvdd, 0.45 ns after the edge; out_peak_ua 58.5; 12.6 CPU minutes |
| C12 | `bash .ci/run` in a fresh clone beside the shared lock, with an empty HOME | a63a46f | the finished issue: 317 passed, 0 failed; lock check passed; astutesink SIGNOFF PASS with 35 of 35 spec items (1296 s) and 4 of 4 faults caught (118 s); unit_array SIGNOFF PASS with 3 of 3 spec items and 2 of 2 faults caught; LU.b and wide-line space checks with 0 violations; CI wall time 1434 s (23.9 min) on 8 cores. All 382 values in its spec/values.csv equal those of run C11 |
| C11 | `bash .ci/run` in a fresh clone beside the shared lock, with an empty HOME | 8fc08b6 | 312 passed, 0 failed; lock check passed; astutesink SIGNOFF PASS with 35 of 35 spec items (1444 s) and 4 of 4 faults caught (111 s); unit_array SIGNOFF PASS with 3 of 3 spec items and 2 of 2 faults caught; LU.b and wide-line space checks with 0 violations; CI wall time 1577 s (26.3 min) on 8 cores. Of the 382 values in its spec/values.csv, all equal those of run S10 but the 12 of range_switch, range_switch_peak and start_flag_low, which equal those of run A1. codes_low at ss_cold ran again by gear |
| A2 | `signoff sim crossings/astutesink.toml range_switch --corner CORNER` at sf_cold_split and ss_cold_bcs, with the deck of run A1 | b385898 and that deck | both ran through: settle error 0.0010 and 0.0006 LSB, peak 1.059 and 1.003, stu2 at most 0.017 V |
| A1 | `signoff sim signoff/astutesink.toml range_switch --corner CORNER` at the four corners, with the segment lines rising in about 1 ns (20 pF) and ack's logic level 0.2 V wide | b385898 and that deck | settle error at most 0.0057 LSB (ff_hot), peak at most 1.0049 (ff_hot), stu2 at most 0.017 V, holds as in S10; the deck that the last commit holds |
| X3 | `make crossings CROSSING_JOBS=8` with range_switch and op added | b385898 | 96 runs at 12 crossings, 5 failed: follower_low 0.90 uA at fs_cold_split, compliance_low 0.82 LSB at ss_cold_high, settling at fs_cold_split without an operating point, and the range_switch deck stopped with the time step too small at sf_cold_split and ss_cold_bcs (`doc/crossings.rst`) |
| C10 | `bash .ci/run` in a fresh clone beside the shared lock, with an empty HOME | f6cb618 | 312 passed, 0 failed; lock check passed; astutesink SIGNOFF PASS with 35 of 35 spec items (1564 s) and 4 of 4 faults caught (158 s); unit_array SIGNOFF PASS with 3 of 3 spec items and 2 of 2 faults caught; LU.b and wide-line space checks with 0 violations; CI wall time 1739 s (29.0 min) on 8 cores. codes at ss_cold took 1159 s, the last bench to end, because codes_low there stopped under the trapezoidal rule and ran again by gear |
| S10 | `make cpu-minutes`, the whole sign-off with every simulation clocked | 7627efe | the second range as built: astutesink SIGNOFF PASS with 35 of 35 spec items (1378 s) and 4 of 4 faults caught (116 s); unit_array SIGNOFF PASS with 3 of 3 spec items and 2 of 2 faults caught; 157.7 CPU minutes, 1496 s on 8 cores. codes_low at ss_cold stopped under the trapezoidal rule at 6.2 us and ran again by gear. The README's and the datasheet's figures, plots and tables came from this run until run C14, which replaced them on the present ref_bias |
| S9 | `make cpu-minutes` | 9c173dc | astutesink SIGNOFF FAIL with 32 of 35 spec items (1713 s) and 4 of 4 faults caught: at ss_cold the range_switch deck stopped with the time step too small at the end of the hold, where its segment sources stepped with ack, so range_switch, range_switch_peak and start_flag_low had no value there. unit_array SIGNOFF PASS. 166.4 CPU minutes, 1831 s, with codes_range started last and running alone for its last 280 s. The GDS was written again, with the same geometry, while this run went on |
| P3 | `signoff sim signoff/astutesink.toml codes --corner ss_cold` with codes_low alone, on three scratch copies: the held full scale unclocked for 2.5 us, for 2.7 us, and xmu 0.45 with 2.6 us | f6cb618 and those changes | 2.5 us and xmu 0.45 ran through under the trapezoidal rule (codes_low 0.077568 and 0.077635 LSB), 2.7 us stopped and ran again by gear; not kept |
| K1 | `signoff sim signoff/astutesink.toml codes --corner ss_cold` with the held full scale unclocked for 2.6 us | 9c173dc and that change | codes 0.09066 (0.09066 in S9), codes_low 0.077572 (0.077689) and fs_tail 0.019258 (0.019259) LSB; codes_low stopped under the trapezoidal rule at 6.2 us and ran again by gear |
| K2 | `signoff sim signoff/astutesink.toml codes_range --corner ss_hot` with the same change | 9c173dc and that change | codes_range_low 0.206774 LSB (0.206775 in S9), 335 CPU seconds against 426 |
| W1 | the codes_range command on a scratch copy whose deck writes code 255 with range 1 at the first edge after reset and stops the clock, 0 to 450 ns at ff_hot with a 20 ps step limit | 20e0b6c and that deck | the edge race of the range hold on the whole circuit: t1 at 0.95 V and b3 at 1.11 V for about half a nanosecond, on_t15 at 0.6 mV, out at most 57.5 uA |
| Y1 | `signoff sim signoff/astutesink.toml linearity --corner tt -j 2 --samples 64` | 0b7f10f | 64 mismatch samples with the array placed first: inl 0.126, dnl 0.086, inl10 0.522, dnl10 0.357 LSB, fs_error -0.83 to 0.63 %, inl_low 0.202, dnl_low 0.138 LSB, fs_error_low -0.82 to 0.57 %, dnl10_low 0.559 LSB with 2 of 64 samples above 0.5 |
| D2 | `signoff sim signoff/astutesink.toml linearity --corner tt -j 3` | 0b7f10f | the 8 samples of the row with the array placed first: dnl10 at most 0.299, inl10 0.353 LSB |
| D1 | `signoff sim signoff/astutesink.toml linearity --corner tt` | 956032c | the range stack placed before the array in netlist order: dnl10 0.512 LSB at sample 2, over its 0.5 (the note on mismatch draws moved by another block) |
| O1 | `signoff sim signoff/astutesink.toml op --corner CORNER` at the four corners | 9c173dc | follower 8.5 to 12.1 uA and 5.6 to 9.0 uA in the 0.255 mA range, range_ratio 3.9998 to 4.0007, vcn lower by 0.13 to 0.20 V in the 0.255 mA range |
| N1 | `signoff sim signoff/astutesink.toml range_switch --corner ff_hot` on a copy without MU6, the stu2 latch | 0b7f10f and that change | stu2 at 1.13 V in the 0.255 mA range, against 0.017 V with the latch |
| H1 | `signoff sim signoff/astutesink.toml range_switch --corner CORNER` with a scratch deck of code 255 held while the range changed, and the first RC (rhigh 500 um long) | 956032c | ack 3.9, 5.7, 4.3 and 2.2 us after the edge (tt, ss_cold, ss_hot, ff_hot); the gate line reached 1.07 times the final current 2 us after the edge at tt, and at ff_hot the current was 1.086 times final when ack came |
| T3 | `signoff sim signoff/astutesink.toml startup_trace --corner tt` with the dvdd current printed | 9c173dc and that change | the switch-rail follower falls to 0.14 uA while the gate line charges, 0.88 uA when vsw peaks at 2.76 V (11.6 us), 8.4 uA at the end |
| T2 | `signoff sim signoff/astutesink.toml startup --corner ss_hot` before and after M9L was shortened to 4 um | 0b7f10f and that change | startup 14.89 and then 14.49 us, against 13.8 us in S8 |
| C9 | `bash .ci/run` in a fresh clone beside the shared lock, with an empty HOME | ca1fef3 | the finished issue: 268 passed, 0 failed; lock check passed; astutesink SIGNOFF PASS with 25 of 25 spec items (1396 s) and 3 of 3 faults caught (51 s); unit_array SIGNOFF PASS with 3 of 3 spec items and 2 of 2 faults caught; LU.b and wide-line space checks with 0 violations; CI wall time 1467 s (24.5 min) on 8 cores. Every value in the spec/values.csv of both configurations equals that of run S8 |
| C8 | `bash .ci/run` in a fresh clone beside the shared lock, with an empty HOME | eb60bc6 | 268 passed, 0 failed; lock check passed; astutesink SIGNOFF PASS with 25 of 25 spec items (1374 s) and 3 of 3 faults caught (55 s); unit_array SIGNOFF PASS with 3 of 3 spec items and 2 of 2 faults caught; LU.b and wide-line space checks with 0 violations; CI wall time 1451 s (24.2 min) on 8 cores. All 227 values in its spec/values.csv equal those of run S8 |
| S8 | `make cpu-minutes`, the whole sign-off with every simulation clocked | d81da4d | astutesink SIGNOFF PASS with 25 of 25 spec items (1421 s) and 3 of 3 faults caught (59 s), unit_array SIGNOFF PASS with 3 of 3 spec items and 2 of 2 faults caught; 140.6 CPU minutes, 1481 s on 8 cores. Every value in its spec/values.csv equals that of run S7. The README's and the datasheet's figures, plots and tables came from this run until run S10 |
| S7 | `make cpu-minutes` | e175370 | the first whole run of the 10-bit design: astutesink SIGNOFF PASS with 25 of 25 spec items (1360 s) and 3 of 3 faults caught (499 s), unit_array SIGNOFF PASS with 3 of 3 spec items and 2 of 2 faults caught; 142.8 CPU minutes, 1860 s. The model bench's sample 2 and the crossed_bits fault spent 8.4 and 7.4 CPU minutes in gmin stepping (the note on the model bench slowed by gmin stepping) |
| M1 | `signoff sim signoff/astutesink.toml model --corner tt -j 1` with the 8-bit sweep split into two halves side by side, not kept | e175370 and that change | the figures of run S7; sample 2's halves took 269 and 272 s against 557 s in one deck |
| I1, I2, I3 | ngspice alone on sample 2's sweep deck of run S7: itl2 at 400, itl2 at 150, and codes in an order that flips one driver at a time | e175370 | stopped early after 8, 16 and 10 gmin steppings, at about the rate of run S7 |
| R3 | `make ramp10` | 6c8ffcf | all 1024 10-bit codes clocked through the whole circuit at tt in 32 part-ramps, 8 at a time, none run again by gear: smallest step 0.950 LSB of 10 bits at code 1005, row ramp10 met; about 18 minutes |
| U4 | `make cpu-minutes` on the 8-bit design with the G2 repair | 7d740b9 | astutesink SIGNOFF PASS with 23 of 23 spec items (1182 s) and 3 of 3 faults caught; unit_array SIGNOFF PASS; 120.1 CPU minutes, 1316 s. codes_low at ss_cold stopped under the trapezoidal rule at 2.9 CPU minutes and ran again by gear |
| U1 | `make cpu-minutes` on the released design | 4ca1d88 | astutesink SIGNOFF PASS with 23 of 23 spec items (1467 s) and 3 of 3 faults caught; unit_array SIGNOFF PASS; 163.9 CPU minutes, 1565 s, with other runs on the machine for most of that time |
| E1 | `signoff sim signoff/astutesink.toml codes --corner ss_cold` with the codes decks on gear and a 5 ns step limit | 1e1d18e | codes 0.068, codes_low 0.052 and fs_tail 0.0024 LSB; 14.3 CPU minutes for both sequences |
| B1 | `signoff run -j 7 signoff/astutesink.toml --only spec` | 1e1d18e | ERROR, 20 of 23 items: codes_low at ss_cold stopped with the time step too small on a logic node under the trapezoidal rule, as in the CI run of the same commit, which failed after 1122 s. Every other run gave its figures; its linearity runs give the unit sigma of the 10-bit error budget in `doc/design_review.rst` |
| T1 | `signoff sim signoff/astutesink.toml startup_trace --corner tt` | 638979a | segment nodes at 0.23 V before dvdd, out pulse of 102 uA at 6.43 us, 5.3 uA sourced just before it, stu released at 6.64 us, vsw at 2.70 V at 11.5 us against 1.64 V at 29.9 us |
| P2 | `signoff sim signoff/astutesink.toml op --corner tt --schematic` (the op bench probes device numbers, which the extracted array renumbers) | 6c8ffcf | the operating-point table above |
| V2 | `make vss-drop` | 9c2f77a | worst vss drop 67.5 uV typical and 90.9 uV at high resistance, -0.056 % and -0.078 % of full scale |
| C7 | `bash .ci/run` in a fresh clone beside the shared lock, with an empty HOME | 7454976 | 218 passed, 0 failed; LOCK PASS; astutesink SIGNOFF PASS with 23 of 23 spec items (1464 s) and 3 of 3 faults caught (105 s); unit_array SIGNOFF PASS; CI wall time 1595 s (26.6 min) on 8 cores. All 155 values in its spec/values.csv equal those of run S2 |
| C6 | `bash .ci/run` in a fresh clone beside the shared lock, with an empty HOME | 64b8ff7 | 218 passed, 0 failed; LOCK PASS; astutesink SIGNOFF PASS with 23 of 23 spec items (1513 s) and 3 of 3 faults caught (125 s); unit_array SIGNOFF PASS; CI wall time 1661 s (27.7 min) on 8 cores. The benches ran as slowly as in C5; the last run to start was startup at ff_hot, which waited for a free slot until the codes runs at tt and ss_cold were done |
| C5 | `bash .ci/run` in a fresh clone beside the shared lock, with an empty HOME | 79f603f | 218 passed, 0 failed; LOCK PASS; astutesink SIGNOFF PASS with 23 of 23 spec items and 3 of 3 faults caught; unit_array SIGNOFF PASS; CI wall time 1801 s, just over the 30 minutes that CI aims at. Every bench ran about a fifth slower than in S2, and the four codes_low runs, queued behind every locked row, ran alone for the last seven minutes. The codes bench then took both sequences side by side |
| S2 | `make signoff` | 30147ec | astutesink SIGNOFF PASS with 23 of 23 spec items and 3 of 3 faults caught; unit_array SIGNOFF PASS; 1462 s (24.4 min) for the build and both configurations side by side on 8 cores. The datasheet of the 8-bit release took its figures, plots and tables from this run |
| S1 | `make signoff` | 1f0c1eb | the first whole run with the model, logic and flow benches: SIGNOFF PASS on both configurations, 1689 s; the unit_rout stretch row gave no value at ss_cold (the note on the output resistance bench) |
| C4 | `bash .ci/run` in a fresh clone, with an empty HOME | 30a090d | 155 passed, 0 failed; astutesink SIGNOFF OPEN with 16 of 22 spec items passed and every built row met; unit_array SIGNOFF PASS; CI wall time 1440 s (24.0 min) on 8 cores. The clone sat outside /work, so its lock check read N/A; `signoff lock` in the project at the same commit printed LOCK PASS |
| C1 | `bash .ci/run` in a fresh clone, with an empty HOME | e0c883f | the first cut on schematics: 63 passed, 0 failed; SIGNOFF OPEN with 13 of 19 spec items passed; CI wall time 1312 s (21.9 min), 160 CPU minutes on 8 cores |
| L1 | `make signoff` on eab0e0d, with `rshunt=1e12` taken out of the [spice] options and `noopiter` put in, stopped after its linearity runs | eab0e0d | 32 sweeps of all 256 codes, 124 CPU minutes; used in the note on the cold linearity sweep |
| X2 | `make crossings CROSSING_JOBS=8` | eb60bc6 | 72 runs at 12 crossings, 0 failed; start-up 12.3 to 16.4 us, the slowest at sf, -40 C, avdd 3.6 V (`doc/crossings.rst`) |
| X1 | `make crossings CROSSING_JOBS=8` | 162e400 | 72 runs at 12 crossings, 0 failed, on the 8-bit design |
| V1 | `make vss-drop` | eab0e0d | worst vss drop 61.2 uV typical and 84.2 uV at high resistance, -0.051 % and -0.072 % of full scale |
| P1 | `signoff sim signoff/astutesink.toml op --corner tt --schematic` (the op bench probes device numbers, which the extracted array renumbers) | 30a090d | the operating-point table of the 8-bit design (M1 15u/5u) |

## CPU time

CPU minutes of each bench of a whole `make cpu-minutes` run, all corners, samples and faults together, on one 8-core
machine. The before (run U1) is the released design with its decks as they were, the after (run U4) the same 8-bit
design with the G2 repair of the design review, run S8 the 10-bit design as signed off, and runs S9 and S10 the
design with the 0.255 mA range before and after the repairs below. Each figure is the user
and system time of the bench's ngspice and Icarus runs and the flow's step logs; signoff's own DRC, LVS and
extraction are not clocked.

| Bench | Runs | U1 | U4 | S8 | S9 | S10 |
|---|---|---|---|---|---|---|
| codes | 4 corners, two sequences each | 63.2 | 49.0 | 49.8 | 50.0 | 46.6 |
| ramp | 8 part-ramps at tt | 43.9 | 30.7 | 34.0 | 36.1 | 35.7 |
| settling | 4 | 17.4 | 12.6 | 15.1 | 16.7 | 15.8 |
| startup | 4, three supply orders each | 17.6 | 5.5 | 6.2 | 7.5 | 7.6 |
| model | 2 samples at tt | 3.7 | 3.5 | 11.0 | 5.7 | 5.6 |
| linearity | 32 (8 samples at 4 corners), both ranges from S9 | 5.9 | 7.0 | 7.8 | 14.9 | 14.3 |
| range_switch | 4 | | | | 8.1 | 7.1 |
| codes_range | 1, at ss_hot | | | | 7.2 | 5.8 |
| op and fault stack_on_midr | 4 each | | | | 2.0 | 1.9 |
| fault crossed_bits | 2 samples at tt | 4.2 | 3.9 | 1.2 | 1.8 | 1.7 |
| power | 1 | 3.0 | 2.6 | 3.1 | 3.1 | 2.9 |
| array (unit_array) | 32 | 1.9 | 2.1 | 2.3 | 2.0 | 1.9 |
| fraction and fault fraction_swapped (unit_array) | 32 each | | | 4.0 | 4.0 | 3.9 |
| levels, model_fit | 4 and 2 | | | 2.3 | 2.7 | 2.4 |
| compliance, refloop, overlap, driver, rout, flow, logic, faults narrow_triode and late_segment | | 2.9 | 3.1 | 3.8 | 4.7 | 4.4 |
| total | | 163.9 | 120.1 | 140.6 | 166.4 | 157.7 |
| wall time of the whole run | | 1565 s | 1316 s | 1481 s | 1831 s | 1496 s |

The 0.255 mA range added 26 CPU minutes in run S9: the range_switch and codes_range benches, the second sweep of
every linearity run and the op bench with its fault. The model bench fell by 5 minutes, because with the array placed
first in dac_core its sample 2 no longer needs gmin stepping. Run S9 took 1831 s, past the 30 minutes that CI aims at.
signoff started the benches in the order of their rows, so codes_range, the longest own bench, started last and ran
alone for its last 280 s. Three repairs brought run S10 to 1496 s with every row still met:

- The code sequences stop the clock for the first 2.6 us of their 3 us held full scale and run its last four cycles,
  since a held code needs no edge. Runs K1 and K2 gave the codes, codes_low, fs_tail and codes_range_low figures of S9
  to within 0.00012 LSB.
- The range_switch deck takes 21 us after each edge in place of 30 us. Its row reads the current 20 us after.
- The rows of codes_range and range_switch come first among the own rows, so their benches start as soon as the
  locked rows' benches are under way.

The G2 repair of the 8-bit design cut the CPU time by 27 % and the four longest benches (codes, ramp, startup,
settling) from 142.1 to 97.8 minutes, with every row and every hold that a row needs unchanged:

- The codes and ramp decks integrate by the trapezoidal rule, damped with xmu 0.4, where gear ran before, and every
  clocked deck has a 5 ns step limit instead of 2 ns. A deck that the trapezoidal rule stops is run again by gear (the
  note on clocked decks stopped by the trapezoidal rule), which run U4 did once, for codes_low at ss_cold. The
  settling and power decks, which signoff runs with no second try, stay on gear.
- The startup deck has a 50 ns step limit instead of 10 ns, and its error control still resolves the supply ramps.
- The settling run ends six cycles after the step down instead of ten, which is past the 500 ns limit.
- Every command bench runs one simulation at a time, but the ramp, which runs two, and signoff gets the cores that are
  left (six for astutesink beside one for unit_array), so the load stays at the core count.

The 10-bit design of run S8 adds 20 CPU minutes to U4. Most of it is the model bench, whose transistor sweep of
the 8-bit codes needs gmin stepping at many codes with mismatch sample 2 (8.8 CPU minutes of its 11.0, the note on
the model bench slowed by gmin stepping), and the rest the fraction_weight row and its fault, the levels and
model_fit benches, two more codes in every linearity run and the doubled unit in every simulation.

Every figure of run U4 is within 0.00015 LSB of run U1 in the LSB rows, within 1.8 ns in settle_up and settle_down
(the 5 ns step limit against 2 ns, both by gear) and within 0.01 us in startup. Run U1 shared the machine with other
runs for most of its time and U4 did not, so their wall times are not a fair pair; the CI wall times are the ones to
compare. Runs C8 and C9 of the 10-bit design took 1451 and 1467 s on 8 cores, against 1595 s for run C7 of the
8-bit release, and runs C10, C11 and C12 with the 0.255 mA range 1739, 1577 and 1434 s. The spread of these three
runs of nearly the same decks is 300 s.

## Use

`signoff`, the project's sign-off command, must be on the PATH, with ngspice, xschem, Yosys, Magic, KLayout and the
IHP SG13G2 kit under `PDK_ROOT`, with OpenVAF, Icarus Verilog and OpenROAD-flow-scripts under `FLOW_HOME`. Only a
last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN would mean that every failed item is on the
pending list. On a fresh machine, `make setup` installs the Debian packages that the scripts use (tcl, tcllib,
gnuplot) and creates `~/.xschem`.

The main job, the clocked code ramp through the whole circuit at tt, which prints its smallest step and writes the
transfer curve to `doc/transfer.png`:

```
make setup ramp
```

The tests: netlists, array netlist and layout, synthesis, the compiled model and decks built from source, the tcltest
cases of the measurement, model, logic, flow and layout scripts, the project's own LU.b and wide-line space check on
the drawn array, and `signoff run` on every configuration in `signoff/`:

```
make setup check
```

`make bench-NAME CORNER=ss_cold` runs one bench at one corner while working. `make crossings` runs each block's
shortest bench at the crossings of process, supply, temperature and passives that the locked corners do not hold, and
writes `doc/crossings_table.rst` (see `doc/crossings.rst`). `make vss-drop` solves the drawn vss mesh. `make
linearity-full` sweeps all 256 codes one after another at the linearity row's corners and samples, where the row's own
bench measures a ladder of 22 10-bit codes and builds the rest from the segment currents. `make ramp10` clocks all
1024 10-bit codes through the whole circuit at tt as 32 part-ramps, `RAMP_JOBS` (8) at a time, into `build/ramp10`,
and judges its smallest step against the ramp10 row of `full/astutesink.toml`. `make flow` takes dac_logic through the
stock OpenROAD flow into `build/flow`. `make cpu-minutes` runs the whole sign-off with every ngspice and Icarus run
clocked and writes the CPU minutes of each bench to `build/cpu_minutes.txt`. After `make signoff`, `make plots
RUN_NAME=NAME` draws the datasheet's curves and writes its characteristics and error budget tables from
`build/signoff/astutesink`. CI runs `.ci/run`, which installs make and then calls `make setup check`.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells ref_bias, unit_sink, ls_driver and range_hold |
| `array/assignment.txt`, `scripts/unit_array.tcl`, `spice/unit_array.spice` | array assignment table, its netlist script and the generated netlist |
| `layout/` | the Magic script that draws the unit array from the same table, its dimensions, and the KLayout script of its picture |
| `spice/` | steer_pair, dac_core and astutesink |
| `rtl/` | dac_logic and its Yosys script; `scripts/verilog_spice.tcl` turns the netlist into SPICE |
| `model/` | the Verilog-A model of dac_core, compiled by `make model` |
| `flow/` | the OpenROAD flow configuration of dac_logic, its constraints and hooks |
| `benches/` | ngspice decks, their Tcl post scripts, the ramp, model, logic and flow commands, and the logic testbench and reset test; `scripts/decks.tcl` types out the clocked decks |
| `tcl/` | measurement library (with the spectrum), model parameters, the reader of the array table, the side-by-side ngspice runner, bench stimulus, logic and flow report readers, plot helpers, GDS reader and writer, and the LU.b and wide-line space measurements |
| `scripts/plot_*.tcl`, `scripts/characteristics.tcl`, `scripts/error_budget.tcl` | the datasheet's curves and tables |
| `scripts/check_rules.tcl`, `scripts/vss_drop.tcl` | the rule check that `make rules` runs on the drawn array, and the vss drop of its mesh |
| `crossings/`, `scripts/crossings.tcl`, `scripts/crossings_table.tcl` | the crossings configuration, its runner and the script that writes its table |
| `full/` | the configuration of the 256-code linearity sweep and the 1024-code ramp, outside CI |
| `tests/` | tcltest cases, their inputs, and the planted faults |
| `signoff/` | sign-off configurations of the whole design and of the drawn array, the locked limits and the pending list |
| `doc/` | datasheet, design review table, crossings, notes on design failures and the plots |
