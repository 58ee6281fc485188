LV follower beyond its rating with no reference
===============================================

With both supplies up and no reference, the source of the switch-rail follower MF stood 2.48 V above vss at tt and
2.79 V at ff_hot, and 1.70 and 2.14 V above its gate vcn (startup bench, reference_absent order, run Z1). MF is an
sg13_lv_nmos, and the kit gives 1.5 V as the most that its LV devices take between any two terminals. The state lasts
as long as the reference is absent. With the reference applied 10 us after both supplies, sref stood 1.80 V above vcn
at tt until the gate line came up. At ff, -40 C, avdd 3.6 V, dvdd 1.32 V, the pre-charge of the rail alone lifted sref
to 2.37 to 2.40 V above vss in every order of the bench with the reference present, and the reference_absent order read 1.87 V from
source to gate (run Z1). The startup bench had no order with the reference behind the supplies, and no bench read MF's
terminals.

Cause: the start current of the switch rail (MKB under the comparator MV1/MV2 on vbn, let through by MKS once dvdd is
present) flows until vbn rises. Nothing under sref sinks current while vbn is at 0 V, since M9 follows the gate line,
and MF can only source. So M8 pulled vsw toward avdd and the replica MS lifted sref to vsw less one Vgs. With no
reference vbn never rises, and the start current never ends.

MF is the only LV device with a terminal on a node of the avdd domain. The LV inverters of ls_driver, range_hold and
the range line sit between dvdd and vss with inputs from the logic.

A comparator on vsw was tried first: MV3, gate on vsw, over a diode MV4, pulled vq down once vsw was two Vgs up (0.9
to 1.5 V over the corners in a DC sweep of the comparator alone, run Z4). The row follower_terminals held in the
bench's 58 us (run Z2), but the comparator's low output stood one Vgs above vss, so MKB stayed slightly on. In a
scratch deck of dac_core with every line low and no reference, vsw rose from 1.36 to 1.59 V over 2 ms at tt and sref
from 0.80 to 1.08 V, both still rising, and at ss_cold vsw reached 1.69 V and sref 1.03 V (run Z4). With nothing to
sink under sref, the leakage of MS brings sref toward vsw in any case. It was not kept.

An NMOS MKR from sref to vss, with its gate on vq, came next. At 0.6u/2u it met every startup row at every corner (run
Z3), but in the CI run of that design (run C13) the model bench's first operating point failed gmin and source
stepping for mismatch sample 2 with the planted crossed_bits fault, so the fault went uncaught. In copies of that deck
the operating point was found with MKR held off or shorted, and with MKR at 0.3u/2u, 0.3u/3u, 0.4u/2u and 0.45u/2u,
but not at 0.6u/4u (run Z5). Taking MKR's source to kb, under MKS like MKB, also let it converge, but with dvdd
unpowered a current from pgb then ran through MKB and, backwards, through MKR into sref, and dvdd_backfeed read 0.23
to 0.50 V (run Z6). Neither was kept.

Fix: MKR, 0.4u/2u from sref to vss with its gate on vq, turns on and off with MKB. While the start current flows, MKR
returns it to vss through MS and sinks more besides, which MF supplies from dvdd (1.3 to 6.3 uA, run Z4). With no
reference, sref then holds at 0.37 to 0.47 V, constant after the first 20 us, and vsw at 1.35 to 1.48 V, at the four
corners and at ff, -40 C, avdd 3.6 V (runs Z4 and Z7). When the reference comes, sref rises no higher than its final
value. The largest voltage between two terminals of MF is now dvdd itself, from drain to bulk (1.08 to 1.32 V), at
every corner and at ff, -40 C, avdd 3.6 V, dvdd 1.32 V. Of the other pairs, the largest are 0.94 V between gate and
source, 1.05 V between gate and drain and 1.19 V between drain and source (run Z7). Start-up in the four earlier
orders moved by under 0.01 us at the four corners and fell by 1.2 us, to 12.0 to 12.5 us, at ff, -40 C, avdd 3.6 V.
With the reference 10 us late it takes 11.9 to 13.5 us, 0.1 to 1.2 us less than before. None of the bench's orders
overshoots.

In normal operation vq is low and MKR is off. compliance and compliance_low moved by at most 0.00002 LSB, and
follower_low and follower_low_cold by at most 0.006 uA (runs Z1 and Z7). The start current now flows as long as the
reference is absent, and avdd then draws 36.3 uA and dvdd 3.1 uA at tt, against 16.5 uA and 1 nA before (run Z4).
