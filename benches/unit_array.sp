unit_array: the drawn array mirroring one of its own segments
* Segment t8 (16 units) is the reference, with both gate lines on its own line, so the array needs no other block.
* The other 14 thermometer segments, the four binary segments and the fractional cell (f1, f0 and the spare, one
* unit in all), 240 units together, sink into 1.5 V.

xarray seg seg seg seg seg seg seg ref seg seg seg seg seg seg seg seg seg seg seg seg seg seg ref ref 0 unit_array

* SEGMENT LINES
vseg seg 0 1.5

* REFERENCE, 64 uA WITH ITS SOURCE IMPEDANCE
iref 0 iref_src 64u
rref iref_src 0 10meg
cref iref_src 0 1p
vref_meter iref_src ref 0

.control
op
let ratio = -i(vseg) / i(vref_meter)
let output_ua = -i(vseg) * 1e6
let reference_ua = i(vref_meter) * 1e6
let reference_v = v(ref)
echo "mirror_ratio = $&ratio"
echo "output_ua = $&output_ua"
echo "reference_ua = $&reference_ua"
echo "reference_v = $&reference_v"
.endc
.end
