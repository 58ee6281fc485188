* astutesink reference and unit array operating point
.include ../spice/unit_array.spice

* DEVICE UNDER TEST
xref vbn vbn vcn vsw avdd dvdd 0 ref_bias
xarray t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 f1 f0 dump vbn vcn 0 unit_array

* SUPPLY, REFERENCE AND SEGMENT NODES
va avdd 0 {vdd}
vd dvdd 0 {vddl}
iref 0 vbn 10u
vdump dump 0 {vdd}
vt15 t15 0 1.5
vt14 t14 0 1.5
vt13 t13 0 1.5
vt12 t12 0 1.5
vt11 t11 0 1.5
vt10 t10 0 1.5
vt9 t9 0 1.5
vt8 t8 0 1.5
vt7 t7 0 1.5
vt6 t6 0 1.5
vt5 t5 0 1.5
vt4 t4 0 1.5
vt3 t3 0 1.5
vt2 t2 0 1.5
vt1 t1 0 1.5
vb3 b3 0 1.5
vb2 b2 0 1.5
vb1 b1 0 1.5
vb0 b0 0 1.5
vf1 f1 0 1.5
vf0 f0 0 1.5

.control
op

* one unit of t8 near the array centre
set suffix = ".nsg13_hv_nmos["
set close = "]"
set joint = "_"
set quantities = ( vgs vds ids vdss vth gm gds )
set prefix = "@n.xarray.x_r04_c05.x"
foreach device m1 m2
  foreach quantity $quantities
    let value = $prefix$device$suffix$quantity$close
    echo "$device$joint$quantity = $&value"
  end
end
set prefix = "@n.xref.x"
foreach device m1r m2r m5 m6
  foreach quantity $quantities
    let value = $prefix$device$suffix$quantity$close
    echo "$device$joint$quantity = $&value"
  end
end

let ratio = @n.xarray.x_r04_c05.xm1.nsg13_hv_nmos[vds] / @n.xarray.x_r04_c05.xm1.nsg13_hv_nmos[vdss]
echo "m1_vds_over_vdsat = $&ratio"
let unit_ua = -i(vt8) / 16 * 1e6
echo "unit_current_ua = $&unit_ua"
echo "vbn = $&v(vbn)"
echo "vcn = $&v(vcn)"
.endc
.end
