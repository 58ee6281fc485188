rout: output resistance of one unit, from its operating point by the cascode formula and from a sweep of its drain
.include ../spice/dac_core.spice

* ONE UNIT ON THE REFERENCE STACK
xbias iref_pin iref_pin vcn vsw avdd dvdd 0 0 ref_bias
xunit d iref_pin vcn 0 unit_sink

* SUPPLIES AND DRAIN
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vddl}
vd d 0 1.5

* REFERENCE, 10 uA WITH ITS SOURCE IMPEDANCE
iref 0 iref_src 10u
rref iref_src 0 10meg
cref iref_src 0 1p
vref_meter iref_src iref_pin 0

.control
op
let gm4 = @n.xunit.xm2.nsg13_hv_nmos[gm]
let gmb4 = @n.xunit.xm2.nsg13_hv_nmos[gmb]
let rds4 = 1 / @n.xunit.xm2.nsg13_hv_nmos[gds]
let rds2 = 1 / @n.xunit.xm1.nsg13_hv_nmos[gds]
let formula = (rds2 + rds4 + (gm4 + gmb4) * rds2 * rds4) / 1e9
let unit_ua = -i(vd) * 1e6
echo "formula_gohm = $&formula"
set formula_gohm = "$&formula"
echo "unit_ua = $&unit_ua"
let rds2_mohm = rds2 / 1e6
let rds4_mohm = rds4 / 1e6
let gm4_us = gm4 * 1e6
let gmb4_us = gmb4 * 1e6
echo "rds2_mohm = $&rds2_mohm"
echo "rds4_mohm = $&rds4_mohm"
echo "gm4_us = $&gm4_us"
echo "gmb4_us = $&gmb4_us"

* The unit's current moves by parts in 1e7 across the sweep, far below the default tolerances.
option reltol=1e-8 abstol=1e-15 vntol=1e-10
dc vd 1.3 1.7 0.1
let sink = -i(vd)
let slope = (sink[4] - sink[0]) / 0.4
let slope_gohm = 1 / slope / 1e9
let ratio = slope_gohm / $formula_gohm
echo "slope_gohm = $&slope_gohm"
echo "slope_over_formula = $&ratio"
.endc
.end
