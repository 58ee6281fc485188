* astutesink reference loop gain
.include ../spice/unit_array.spice

* DEVICE UNDER TEST
xref iref vbn vcn vsw avdd dvdd 0 0 ref_bias
xarray seg seg seg seg seg seg seg seg seg seg seg seg seg seg seg seg seg seg seg seg seg dump vbn vcn 0 unit_array

* WIRE LOADS
xcvbn vbn 0 cparasitic C=2p
xcvcn vcn 0 cparasitic C=2p

* SUPPLY, REFERENCE AND ARRAY NODES
va avdd 0 {vdd}
vd dvdd 0 {vddl}
ir 0 iref 10u
rr iref 0 10meg
cr iref 0 1p
vseg seg 0 1.0
vdump dump 0 {vdd}

* Loop broken between iref and vbn by Tian's double injection, a series voltage source and a shunt current source on the vbn side
vprobe vbn iref dc 0 ac 1
iprobe 0 vbn dc 0 ac 0

.control
ac dec 20 0.1 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 0.1 1g

let voltage_ratio = -ac1.v(iref) / ac1.v(vbn)
let current_ratio = i(vprobe) / (1 - i(vprobe))
let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let gain_db = db(loop_gain)
let phase = 180 / pi * cph(loop_gain)

meas ac crossover_hz when gain_db=0
meas ac phase_at_crossover find phase at=crossover_hz
meas ac dc_gain_db find gain_db at=0.1
let margin = 180 + phase_at_crossover
echo "phase_margin_deg = $&margin"
.endc
.end
