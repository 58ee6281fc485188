source [file join [file dirname [info script]] .. tcl measure.tcl]

# RANGES
# Each range's sweep at code 255 is a table of its own, and each figure name is given in full. The LSB is the current
# at 1.5 V over 255.
set ranges {
    compliance.txt fs_change_lsb rout_mohm fs_ua
    compliance_low.txt compliance_low_lsb rout_low_mohm fs_low_ua
}

# Both tables are read before anything is printed, so a range that fails leaves no figures behind.
set figures {}
foreach {table change_name rout_name full_scale_name} $ranges {
    set columns [measure::read_columns [file join $env(SIGNOFF_DIR) $table]]
    foreach name {v-sweep sink} {
        if {![dict exists $columns $name]} {
            error "$table has no column $name"
        }
    }
    set volts [dict get $columns v-sweep]
    set sink [dict get $columns sink]
    set change [measure::fs_change $volts $sink 1.5 255]
    lappend figures \
        $change_name [dict get $change change_lsb] \
        $rout_name [expr {[measure::rout_slope $volts $sink 1.2 1.8] / 1e6}] \
        $full_scale_name [expr {[dict get $change full_scale] * 1e6}]
}

foreach {name value} $figures {
    puts "$name = $value"
}
