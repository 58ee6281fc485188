# astutesink

astutesink is an 8-bit current-steering sink DAC for IHP SG13G2 that sets the excitation current of RTD and bridge
sensors. It sinks 0 to 1.02 mA in 4 uA steps into its output pin while that pin sits anywhere from 0.8 V to 2.7 V, and
its full scale is 102 times a 10 uA reference current. The analog core runs on sg13_hv devices from avdd (3.0 to
3.6 V), the input register and decoder on sg13g2_stdcell from dvdd (1.08 to 1.32 V), from -40 C to 125 C.

The unit sources are low-swing cascode mirrors. A triode device in the bias generator sets the cascode gate vcn so
that every bottom device sits at 1.5 VDSat, and the reference branch is a 5-finger replica of the 2-finger unit
stack. The four MSBs drive fifteen thermometer segments of 16 units and the four LSBs drive binary segments of 8, 4,
2 and 1 units. Each segment is steered to out or to dump by an NMOS pair whose gates swing from 0 V to vsw, a rail that
the bias generator sets with a replica of the switch on an LV follower from vcn. The segment node then sits at vcn
less one LV Vgs (0.53 to 0.58 V over the corners), just above what the unit stack needs, and every switch is 0.75 um
wide for each unit of its segment, so all segment nodes sit at that level and barely move when a segment changes over,
even with out at 0.8 V.

At power-up vcn and vsw come up with avdd, fed by a keep-alive sink and a start current on the bias mirror. Until vcn
has passed about 0.6 V and dvdd is present, a start-up flag holds the reference node at 0 V, so the gate line always
charges under a settled cascode gate and the out current rises to full scale without overshoot in any order of
supplies and reference.

The unit array with its dummy ring is drawn in Magic and every bench simulates it as extracted (capacitance only).
ref_bias, the switches, the drivers and the logic are still schematics with estimated wire loads.

## Block diagram

```
code[7:0], clk, rst_n
   |
 dac_logic (dvdd) ---- t[15:1], b[3:0] ----> ls_driver x19 (dvdd to vsw)
 input register, 4-to-15 decoder                  | on, onb (0 V to vsw)
                                                  v
 iref --> ref_bias --- vbn, vcn ---> unit_array ---> steer_pair x19 ---> out
             |                       16x16 units     seg nodes     \---> dump
             +-- vsw (switch rail)   + dummy ring    spare unit ---------^
```

| Block | View | Contents |
|---|---|---|
| unit_sink | xschem | M1 15u/5u (2 fingers) under cascode M2 20u/2u, 4 uA |
| ref_bias | xschem | M1R/M2R with 5 fingers each; bias mirror from a two-unit copy of vbn; vcn generator (M5 diode over triode M6) with 72 pF of MOS capacitors; vsw generator (switch replica on an LV follower from vcn) with four 75 um by 75 um MIM capacitors; keep-alive, start current and start-up flags; iref clamp of three diodes |
| steer_pair | hand-written SPICE | two sg13_hv_nmos, 0.75 um wide for each unit of the segment and 1 um long, with a common source at the segment node |
| ls_driver | xschem | LV inverter, HV input pair 10u/0.45u, latch PMOS 0.3u/1u, output inverters on vsw |
| unit_array | SPICE typed out by `scripts/unit_array.tcl`, layout drawn in Magic by `layout/unit_array.tcl`, both from `array/assignment.txt` | 18 x 18 unit_sink, common centroid, dummy ring, vss mesh, gate lines shielded from the segment lines |
| dac_core | hand-written SPICE | the analog blocks and the estimated wire loads outside the array |
| dac_logic | SystemVerilog, synthesised by Yosys to sg13g2_stdcell | 8 flip-flops with asynchronous reset, 4-to-15 decoder |
| astutesink | hand-written SPICE | dac_logic and dac_core |

## Pins

| Pin | Range | Function |
|---|---|---|
| avdd | 3.0 to 3.6 V | bias generator, drivers |
| dvdd | 1.08 to 1.32 V | logic, driver inputs, the LV follower that sets the segment node level; the DAC waits for it at start-up |
| vss | 0 V | one ground for both domains and the substrate |
| iref | 10 uA into the pin | sets the full scale, 102 times the current that enters |
| out | 0.8 to 2.7 V | sinks 16 T + B units of 4 uA |
| dump | tied to avdd | takes the current of segments that are off and of the spare unit |
| clk | 10 MHz | loads the code on its rising edge |
| rst_n | active low, asynchronous | clears the register, so every segment goes to dump |
| code[7:0] | code[7] is the MSB | T = code[7:4], B = code[3:0] |

## Results

Every figure below comes from the schematics of the leaf cells with the kit's junction areas, the generated array
netlist, the synthesised logic netlist and the estimated wire loads of dac_core. None comes from a layout or a model.
The runs are named in the next section.

| Row | Limit | Worst | Where | Run |
|---|---|---|---|---|
| inl | at most 1 LSB | 0.206 LSB | ss_cold, sample 5 | C1 |
| dnl | at most 0.5 LSB | 0.141 LSB | ss_cold, sample 5 | C1 |
| fs_error | -3 % to 3 % | -0.92 % | ss_cold, sample 6 | C1 |
| compliance | at most 0.5 LSB | 0.026 LSB | ss_cold | C1 |
| settle_up | at most 500 ns | 150 ns | ss_cold | C1 |
| settle_down | at most 500 ns | 134 ns | ss_hot | C1 |
| power | at most 600 uW | 112 uW | tt | C1 |
| ramp | at least 0.5 LSB | 0.985 LSB | tt | C1, R1 |
| codes | at most 1 LSB | 0.392 LSB | tt | C1 |
| ref_loop | at least 45 deg | 87.7 deg | ss_cold | C1 |
| startup | at most 20 us | 8.3 us | ss_hot, supplies and reference together | C1 |
| driver_flip (own row) | at most 5 ns | 1.62 ns | ss_cold with avdd 3.6 V | C1 |
| overlap_charge (own row) | at most 0.1 pC | 0.054 pC | ss_cold | C1 |

The rows model_inl, logic_bench, logic_reset, route, setup_slack and hold_slack are not measured yet, and sfdr and
array_area are stretch rows with nothing to measure yet. They are listed in `signoff/pending`.

Operating point at tt, 10 uA into iref, segment nodes at 1.5 V (run P1). M1 and M2 are one unit of the array.

| Device | Vgs (V) | Vds (V) | Id (uA) | VDSat (V) | Vth (V) | gm (uS) | gds (uS) |
|---|---|---|---|---|---|---|---|
| M1 | 0.737 | 0.275 | 4.00 | 0.183 | 0.566 | 38.7 | 0.357 |
| M2 | 0.731 | 1.225 | 4.00 | 0.135 | 0.663 | 62.0 | 0.242 |
| M1R | 0.737 | 0.272 | 10.0 | 0.183 | 0.566 | 96.7 | 0.918 |
| M2R | 0.733 | 0.465 | 10.0 | 0.136 | 0.664 | 153 | 1.00 |
| M5 | 0.735 | 0.735 | 4.18 | 0.136 | 0.663 | 63.5 | 0.319 |
| M6 | 1.006 | 0.271 | 4.18 | 0.333 | 0.576 | 18.5 | 3.61 |

Vds(M1)/VDSat(M1) is 1.50.

The transfer curve of run R1, with each step taken inside one part-ramp:

![Transfer curve at tt](doc/transfer.png)

## Runs

| Run | Command | Commit | What it printed |
|---|---|---|---|
| C1 | `bash .ci/run` in a fresh clone, with an empty HOME | e0c883f | 63 passed, 0 failed; SIGNOFF OPEN with 13 of 19 spec items passed and every built row met; CI wall time 1312 s (21.9 min), 160 CPU minutes on 8 cores |
| R1 | `make ramp` | 7c1b700 | min_step_lsb = 0.985 at code 240, 5.5 min wall, 42 CPU minutes |
| P1 | `signoff sim signoff/astutesink.toml op --corner tt` (what `make bench-op` runs) | 7c1b700 | the operating-point table above |

Minutes of each bench in run C1, all corners and samples together. Each figure is the sum of the wall times of the
bench's runs under the load of the whole run, so it overstates the CPU time. The whole run used 160 CPU minutes.

| Bench | Runs | Minutes |
|---|---|---|
| ramp | 8 part-ramps at tt | 99.1 |
| linearity | 32 (8 samples at 4 corners) | 52.2 |
| codes | 4 | 45.0 |
| startup | 4, three supply orders each | 24.3 |
| settling | 4 | 18.3 |
| power | 1 | 5.9 |
| compliance | 4 | 0.5 |
| refloop | 4 | 0.5 |
| overlap | 4 | 0.5 |
| driver | 1 | 0.1 |

Run alone in R1, the eight part-ramps took 5.3 CPU minutes each.

## Use

`signoff`, the project's sign-off command, must be on the PATH, with ngspice, xschem, Yosys, Magic, KLayout and the
IHP SG13G2 kit under `PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means
that every failed item is on the pending list, which is the state of this design: the model, the logic's testbenches
and flow and the datasheet are not built yet. On a fresh machine, `make setup` installs the Debian packages that the
scripts use (tcl, tcllib, gnuplot) and creates `~/.xschem`.

The main job, the clocked code ramp through the whole circuit at tt, which prints its smallest step and writes the
transfer curve to `doc/transfer.png`:

```
make setup ramp
```

The tests: netlists, array netlist and layout, synthesis and decks built from source, the tcltest cases of the
measurement and layout scripts, the project's own LU.b and wide-line space check on the drawn array, and `signoff run`
on every configuration in `signoff/`:

```
make setup check
```

`make bench-NAME CORNER=ss_cold` runs one bench at one corner while working. `make crossings` runs each block's
shortest bench at the crossings of process, supply, temperature and passives that the locked corners do not hold,
and writes `doc/crossings_table.rst` (see `doc/crossings.rst`). `make vss-drop` solves the drawn vss mesh.
`make linearity-full` sweeps all 256 codes one after another at the linearity row's corners and samples, where the
row's own bench measures 20 codes and builds the rest from the segment currents. CI runs
`.ci/run`, which installs make and then calls `make setup check`.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells ref_bias, unit_sink and ls_driver |
| `array/assignment.txt`, `scripts/unit_array.tcl`, `spice/unit_array.spice` | array assignment table, its netlist script and the generated netlist |
| `layout/` | the Magic script that draws the unit array from the same table, its dimensions, and the KLayout script of its picture |
| `spice/` | steer_pair, dac_core and astutesink |
| `rtl/` | dac_logic and its Yosys script; `scripts/verilog_spice.tcl` turns the netlist into SPICE |
| `benches/` | ngspice decks, their Tcl post scripts and the ramp command; `scripts/decks.tcl` types out the clocked decks |
| `tcl/` | measurement library, bench stimulus, GDS reader and writer, and the LU.b and wide-line space measurements |
| `scripts/check_rules.tcl`, `scripts/vss_drop.tcl` | the rule check that `make rules` runs on the drawn array, and the vss drop of its mesh |
| `crossings/`, `scripts/crossings.tcl`, `scripts/crossings_table.tcl` | the crossings configuration, its runner and the script that writes its table |
| `full/` | the configuration of the 256-code linearity sweep, outside CI |
| `tests/` | tcltest cases, their inputs, and the planted faults |
| `signoff/` | sign-off configurations of the whole design and of the drawn array, the locked limits and the pending list |
| `doc/` | design review table, crossings, notes on design failures and the plots |
