* astutesink reference and unit array operating point
.include ../spice/unit_array.spice

* DEVICE UNDER TEST
xref vbn vbn vcn vsw avdd dvdd 0 rng ref_bias
xarray t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 f1 f0 dump vbn vcn 0 unit_array

* SUPPLY, REFERENCE AND SEGMENT NODES
va avdd 0 {vdd}
vd dvdd 0 {vddl}
iref 0 vbn 10u

* RANGE LINE
* vsel selects the range: 0 the 1.02 mA range, 1 the 0.255 mA range.
vsel sel 0 0
brng rng 0 v = v(sel) * {vddl}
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
* The array is extracted, which renumbers its devices, so M1R and M1RL stand for the unit's M1: the same finger at
* the same current density under the same cascode. Names of the low range end in _low. The operating point does not
* know the stu2 latch's history, so stu2 may show its comparator alone. Where that trips, the start current is on,
* which lowers the follower's current against the latched state after start-up.
set suffix = ".nsg13_hv_nmos["
set close = "]"
set joint = "_"
set quantities = ( vgs vds ids vdss vth gm gds )
foreach range 0 1
  alter vsel dc = $range
  op
  set tail = ""
  if $range = 1
    set tail = "_low"
  end
  set prefix = "@n.xref.x"
  foreach device m1r m2r m1rl m2rl m5 m6 m9 m9l
    foreach quantity $quantities
      let value = $prefix$device$suffix$quantity$close
      echo "$device$joint$quantity$tail = $&value"
    end
  end
  let ratio = @n.xref.xm1r.nsg13_hv_nmos[vds] / @n.xref.xm1r.nsg13_hv_nmos[vdss]
  echo "m1_vds_over_vdsat$tail = $&ratio"
  let unit_ua = -i(vt8) / 16 * 1e6
  echo "unit_current_ua$tail = $&unit_ua"
  set unit_ua$tail = "$&unit_ua"
  let follower_ua = @n.xref.xmf.nsg13_lv_nmos[ids] * 1e6
  echo "follower_ua$tail = $&follower_ua"
  echo "vbn$tail = $&v(vbn)"
  echo "vcn$tail = $&v(vcn)"
  echo "vsw$tail = $&v(vsw)"
  echo "stu$tail = $&v(xref.stu)"
  echo "stu2$tail = $&v(xref.stu2)"
end
let range_ratio = $unit_ua / $unit_ua_low
echo "range_ratio = $&range_ratio"
.endc
.end
