fraction_weight: the fractional cell's parts against the units beside it
* Segment t8 is the reference, as in the array bench. f1, f0 and the three units of b1 and b0 that sit next to the
* fractional cell sink into 1.5 V through their own sources, and every other segment and the spare through one.

xarray seg seg seg seg seg seg seg ref seg seg seg seg seg seg seg seg seg b1 b0 f1 f0 seg ref ref 0 unit_array

* SEGMENT LINES
vseg seg 0 1.5
vb1 b1 0 1.5
vb0 b0 0 1.5
vf1 f1 0 1.5
vf0 f0 0 1.5

* REFERENCE, 64 uA WITH ITS SOURCE IMPEDANCE
iref 0 iref_src 64u
rref iref_src 0 10meg
cref iref_src 0 1p
vref_meter iref_src ref 0

.control
op
let unit_ua = -(i(vb1) + i(vb0)) * 1e6 / 3
let f1_ua = -i(vf1) * 1e6
let f0_ua = -i(vf0) * 1e6
let f0_over_f1 = f0_ua / f1_ua
let f1_over_unit = f1_ua / unit_ua
* The row is judged on whichever ratio lies farther from its nominal 0.5.
let weight = f0_over_f1
if abs(f1_over_unit - 0.5) > abs(f0_over_f1 - 0.5)
  let weight = f1_over_unit
end
echo "unit_ua = $&unit_ua"
echo "f1_ua = $&f1_ua"
echo "f0_ua = $&f0_ua"
echo "f0_over_f1 = $&f0_over_f1"
echo "f1_over_unit = $&f1_over_unit"
echo "fraction_weight = $&weight"
.endc
.end
