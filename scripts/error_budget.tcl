set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/error_budget.tcl RUN_FOLDER RUN_NAME OUTPUT.rst"
    exit 2
}
lassign $argv run name output
set root [file normalize [file join [file dirname [info script]] ..]]
set corners {tt ss_cold ss_hot ff_hot}
set units 255
set window 1.9
set full_scale 1.02e-3

proc figure {path name} {
    if {![file isfile $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "no figure $name in $path"
    }
    return $value
}

# The value of a row at a place, from the run's spec/values.csv
proc row_values {run row} {
    set path [file join $run spec values.csv]
    if {![file isfile $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[lindex $fields 0] eq $row} {
            lappend values [lindex $fields 2]
        }
    }
    if {[llength $values] == 0 || ![string is double -strict [lindex $values 0]]} {
        error "no values of row $row in $path"
    }
    return $values
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc rms {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value ** 2}]
    }
    expr {sqrt($sum / [llength $values])}
}

# UNIT MISMATCH
# Each sample's fifteen 16-unit segments give the spread of a segment, and a unit's is four times that when its
# units are independent. The linearity bench writes the 1.02 mA range into linearity.txt and the 0.255 mA range into
# linearity_low.txt.
proc unit_mismatch {run corner table} {
    set folders [lsort -dictionary [glob -nocomplain -type d [file join $run spec linearity ${corner}_sample_*]]]
    if {[llength $folders] == 0} {
        error "no linearity samples at $corner under $run"
    }
    set spreads {}
    set worst 0.0
    set worst_dnl10 {}
    set worst_inl10 {}
    foreach folder $folders {
        set sweep [measure::sweep_codes [measure::read_columns [file join $folder $table]]]
        set currents [dict get $sweep sink8]
        set segments {}
        for {set k 1} {$k <= 15} {incr k} {
            lappend segments [expr {[lindex $currents [expr {16 * $k}]] - [lindex $currents [expr {16 * ($k - 1)}]]}]
        }
        set average [mean $segments]
        lappend spreads [rms [lmap value $segments {expr {$value / $average - 1.0}}]]
        set fit [measure::endpoint_fit $currents]
        set worst [expr {max($worst, abs([dict get $fit inl_max]))}]

        # worst DNL and INL of 10 bits, where the run swept 10-bit codes
        if {[dict get $sweep bits] == 10} {
            set fit10 [measure::endpoint_fit [dict get $sweep sink]]
            set worst_dnl10 [tcl::mathfunc::max {*}$worst_dnl10 [expr {abs([dict get $fit10 dnl_max])}]]
            set worst_inl10 [tcl::mathfunc::max {*}$worst_inl10 [expr {abs([dict get $fit10 inl_max])}]]
        }
    }
    dict create samples [llength $folders] unit_sigma [expr {4.0 * [rms $spreads]}] inl $worst \
        dnl10 $worst_dnl10 inl10 $worst_inl10
}

set rows {}
set low_rows {}
foreach corner $corners {
    set high [unit_mismatch $run $corner linearity.txt]
    set unit_sigma [dict get $high unit_sigma]
    set inl_sigma [expr {0.5 * sqrt($units) * $unit_sigma}]
    lappend rows [list $corner [dict get $high samples] [expr {100.0 * $unit_sigma}] [expr {3.0 * $inl_sigma}] \
        [dict get $high inl]]
    dict set measured10 $corner [list [dict get $high dnl10] [dict get $high inl10]]
    dict set unit_sigmas $corner $unit_sigma

    set low [unit_mismatch $run $corner linearity_low.txt]
    set low_sigma [dict get $low unit_sigma]
    lappend low_rows [list $corner [expr {100.0 * $low_sigma}] [expr {$low_sigma / $unit_sigma}] \
        [expr {3.0 * 0.5 * sqrt($units) * $low_sigma}] [dict get $low inl] [dict get $low dnl10]]
}

# 10 BITS
# A unit is 4 LSB of 10 bits. A major carry of the 4 + 6 split turns one 16-unit segment on and 15.75 units off, and
# one of a 5 + 5 split an 8-unit segment on and 7.75 units off. The worst carry and the mid-scale INL are taken at
# 3 sigma, as in the INL budget above.
proc budget10 {unit_sigma carry_units} {
    list [expr {3.0 * 4.0 * $unit_sigma * sqrt($carry_units)}] [expr {3.0 * 4.0 * 0.5 * sqrt(255.75) * $unit_sigma}]
}
set rows10 {}
foreach corner $corners {
    lappend rows10 [list $corner {*}[budget10 [dict get $unit_sigmas $corner] 31.75] {*}[dict get $measured10 $corner]]
}

# UNIT OF THIS RUN
set channel [open [file join $root build xschem unit_sink.spice]]
set unit_netlist [read $channel]
close $channel
if {![regexp -line {^XM1 .* w=([0-9.]+)u l=([0-9.]+)u ng=([0-9]+)} $unit_netlist -> m1_width m1_length m1_fingers]} {
    error "no M1 in build/xschem/unit_sink.spice"
}
source [file join $root layout geometry.tcl]

# WAYS TO MEET THE 10-BIT DNL
# Twice M1's area at the same W/L grows each finger by the square root of 2 in both directions, and the unit cell
# with it. The gate line's capacitance is mostly M1's gates, so it doubles, and so does the start-up time, which the
# gate line's charge and the reference loop's settling set.
set worst_corner [lindex [lsort -stride 2 -index 1 -real -decreasing $unit_sigmas] 0]
set sigma [dict get $unit_sigmas $worst_corner]
set area [lindex [row_values $run array_area] 0]
set startup [tcl::mathfunc::max {*}[row_values $run startup]]
set growth [expr {sqrt(2.0) - 1.0}]
set wider [expr {$pitch_x + $m1_fingers * $m1_length * $growth}]
set taller [expr {$pitch_y + $m1_width / $m1_fingers * $growth}]
set gate_area [expr {$m1_width * $m1_length}]
set options [list \
    [list "4 + 6 segments, this unit" $gate_area {*}[budget10 $sigma 31.75] [format %.0f $area] 1 $startup "no change"] \
    [list "4 + 6 segments, M1 of twice the area" [expr {2 * $gate_area}] {*}[budget10 [expr {$sigma / sqrt(2.0)}] 31.75] \
        [format "about %.0f" [expr {$area * $wider * $taller / ($pitch_x * $pitch_y)}]] 2 [expr {2 * $startup}] "no change"] \
    [list "5 + 5 segments, this unit" $gate_area {*}[budget10 $sigma 15.75] [format %.0f $area] 1 $startup \
        "17 more drivers and pairs in every whole-circuit bench, 16 more codes in the linearity ladder"]]

# OUTPUT RESISTANCE
# A load that moves out across the whole window with the code bends the transfer curve by
# N R_load / (4 Rout_fs) LSB at mid-scale, with R_load = window / full scale.
set load [expr {$window / $full_scale}]
set rout_rows {}
foreach corner $corners {
    set log [file join $run spec rout $corner run.log]
    set formula [figure $log formula_gohm]
    set slope [figure $log slope_gohm]
    set unit_only [expr {$units * $load / (4.0 * $slope * 1e9 / $units)}]
    lappend rout_rows [list $corner $formula $slope $unit_only [figure [file join $run spec compliance $corner post.log] fs_change_lsb]]
}
set model_logs [lsort -dictionary [glob -nocomplain [file join $run spec model tt_sample_* command.log]]]
if {[llength $model_logs] == 0} {
    error "no model runs under $run"
}
set model_rout [mean [lmap log $model_logs {figure $log fs_rout_mohm}]]
set model_bow [expr {$units * $load / (4.0 * $model_rout * 1e6)}]

# TABLES
set lines [list \
    ".. Generated by scripts/error_budget.tcl from run $name; make error-budget writes it again." \
    "" \
    ".. list-table:: Unit mismatch" \
    "   :header-rows: 1" \
    "" \
    "   * - Corner" \
    "     - Samples" \
    "     - Unit sigma (%)" \
    "     - Predicted INL, 3 sigma (LSB)" \
    "     - Measured worst INL (LSB)"]
foreach row $rows {
    lassign $row corner count sigma predicted worst
    lappend lines "   * - $corner" "     - $count" "     - [format %.2f $sigma]" "     - [format %.3f $predicted]" \
        "     - [format %.3f $worst]"
}
lappend lines "" \
    ".. list-table:: Unit mismatch in the 0.255 mA range, 1 uA a unit" \
    "   :header-rows: 1" \
    "" \
    "   * - Corner" \
    "     - Unit sigma (%)" \
    "     - Against 4 uA a unit" \
    "     - Predicted INL, 3 sigma (LSB of 1 uA)" \
    "     - Measured worst INL (LSB of 1 uA)" \
    "     - Measured worst DNL (LSB of 10 bits)"
foreach row $low_rows {
    lassign $row corner sigma ratio predicted worst dnl10
    lappend lines "   * - $corner" "     - [format %.2f $sigma]" "     - [format %.2f $ratio]" \
        "     - [format %.3f $predicted]" "     - [format %.3f $worst]" "     - [format %.3f $dnl10]"
}
lappend lines "" \
    ".. list-table:: Output resistance" \
    "   :header-rows: 1" \
    "" \
    "   * - Corner" \
    "     - Unit Rout, formula (Gohm)" \
    "     - Unit Rout, slope (Gohm)" \
    "     - INL bow from the unit alone (LSB)" \
    "     - Compliance row (LSB)"
foreach row $rout_rows {
    lassign $row corner formula slope bow compliance
    lappend lines "   * - $corner" "     - [format %.3f $formula]" "     - [format %.3f $slope]" \
        "     - [format %.3f $bow]" "     - [format %.3f $compliance]"
}
lappend lines "" \
    "With its switch on top, a whole segment's slope in the model bench (tt, [llength $model_logs] samples) gives a\
full-scale Rout of [format %.0f $model_rout] Mohm and an INL bow of [format %.4f $model_bow] LSB for a load of\
[format %.0f $load] ohm."

lappend lines "" \
    ".. list-table:: 10 bits from the unit of this run, 3 sigma" \
    "   :header-rows: 1" \
    "" \
    "   * - Corner" \
    "     - Predicted worst DNL (LSB of 10 bits)" \
    "     - Predicted INL (LSB of 10 bits)" \
    "     - Measured worst DNL (LSB of 10 bits)" \
    "     - Measured worst INL (LSB of 10 bits)"
foreach row $rows10 {
    lassign $row corner dnl inl measured_dnl measured_inl
    lappend lines "   * - $corner" "     - [format %.3f $dnl]" "     - [format %.3f $inl]"
    foreach value [list $measured_dnl $measured_inl] {
        lappend lines [expr {$value eq "" ? "     - -" : "     - [format %.3f $value]"}]
    }
}
lappend lines "" \
    ".. list-table:: Ways to meet the 10-bit DNL, at $worst_corner, the largest unit sigma of this run" \
    "   :header-rows: 1" \
    "" \
    "   * - Option" \
    "     - M1 gate area (um2)" \
    "     - Worst DNL (LSB of 10 bits)" \
    "     - INL (LSB of 10 bits)" \
    "     - Array area (um2)" \
    "     - Gate-line capacitance" \
    "     - Start-up (us)" \
    "     - CI time"
foreach option $options {
    lassign $option label gate dnl inl array capacitance time ci
    lappend lines "   * - $label" "     - [format %.0f $gate]" "     - [format %.3f $dnl]" "     - [format %.3f $inl]" \
        "     - $array" "     - [format %gx $capacitance]" "     - [format %.1f $time]" "     - $ci"
}

set channel [open $output w]
puts $channel [join $lines \n]
close $channel
