LV follower beyond its rating with no reference
===============================================

With both supplies up and no reference, the source of the switch-rail follower MF stood 2.48 V above vss at tt and
2.79 V at ff_hot, and 1.70 and 2.14 V above its gate vcn (startup bench, reference_absent order, run Z1). MF is an
sg13_lv_nmos, and the kit gives 1.5 V as the most that its LV devices take between any two terminals. The state lasts
as long as the reference is absent. With the reference applied 10 us after both supplies, sref stood 1.80 V above vcn
at tt until the gate line came up. At ff, -40 C, avdd 3.6 V, dvdd 1.32 V, the pre-charge of the rail alone lifted sref
to 2.37 to 2.40 V above vss in every order with the reference present, and the reference_absent order read 1.87 V
from source to gate (run Z1). The startup bench had no order with the reference behind the supplies, and no bench
read MF's terminals.

Cause: the start current of the switch rail (MKB under the comparator MV1/MV2 on vbn, let through by MKS once dvdd
is present) flows until vbn rises. Nothing under sref sinks current while vbn is at 0 V, since M9 follows the gate
line, and MF can only source. So M8 pulled vsw toward avdd and the replica MS lifted sref to vsw less one Vgs. With
no reference vbn never rises, and the start current never ends.

MF is the only LV device with a terminal on a node of the avdd domain. The LV inverters of ls_driver, range_hold and
the range line sit between dvdd and vss with inputs from the logic.

A comparator on vsw was tried first: MV3, gate on vsw, over a diode MV4, pulled vq down once vsw was two Vgs up
(0.9 to 1.5 V over the corners in a DC sweep of the comparator alone, run Z4). The row follower_terminals held in the
bench's 58 us (run Z2), but the comparator's low output stood one Vgs above vss, so MKB stayed slightly on. In a
scratch deck of dac_core with every line low and no reference, vsw rose from 1.36 to 1.59 V over 2 ms at tt and sref
from 0.80 to 1.08 V, both still rising, and at ss_cold vsw reached 1.69 V and sref 1.03 V (run Z4). With nothing to
sink under sref, the leakage of MS brings sref toward vsw in any case. It was not kept.

Fix: MKR, an NMOS from sref to vss with its gate on vq, turns on and off with MKB. While the start current flows, MKR
returns it to vss through MS and sinks more besides, which MF supplies from dvdd (5.6 to 16.2 uA, run Z4). sref then
settles at the follower's level and vsw one MS Vgs above it. With no reference, sref holds at 0.33 to 0.39 V and no
longer moves after the first 20 us, and vsw at 1.26 to 1.40 V, at the four corners and at ff, -40 C, avdd 3.6 V (runs
Z3 and Z4). When the reference comes, sref rises no higher than its final value. The largest voltage between two
terminals of MF is now dvdd itself, from drain to bulk (1.08 to 1.32 V), at every corner and at ff, -40 C, avdd 3.6 V,
dvdd 1.32 V. Of the other pairs, the largest are 0.94 V from gate to source, 1.05 V from gate to drain and 1.20 V from
drain to source (run Z3). Start-up in the four earlier orders moved by under 0.01 us, and with the reference 10 us
late it takes 12.3 to 13.5 us, 0.1 to 0.5 us less than before, with no overshoot in any order.

In normal operation vq is low and MKR is off. compliance and compliance_low moved by at most 0.00002 LSB, follower_low
not at all and follower_low_cold by at most 0.003 uA (runs Z1 and Z3). The start current now flows as long as the
reference is absent, and avdd then draws 36.3 uA and dvdd 9.4 uA at tt, against 16.5 uA and 1 nA before (run Z4).
