source [file join [file dirname [info script]] .. tcl measure.tcl]

set columns [measure::read_columns [file join $env(SIGNOFF_DIR) compliance.txt]]
set volts [dict get $columns v-sweep]
set sink [dict get $columns sink]

# LSB FROM THE CURRENT AT 1.5 V
set nearest 0
for {set index 0} {$index < [llength $volts]} {incr index} {
    if {abs([lindex $volts $index] - 1.5) < abs([lindex $volts $nearest] - 1.5)} {
        set nearest $index
    }
}
set lsb [expr {[lindex $sink $nearest] / 255.0}]

set low [tcl::mathfunc::min {*}$sink]
set high [tcl::mathfunc::max {*}$sink]
puts "fs_change_lsb = [expr {($high - $low) / $lsb}]"
puts "rout_mohm = [expr {[measure::rout_slope $volts $sink 1.2 1.8] / 1e6}]"
puts "fs_ua = [expr {[lindex $sink $nearest] * 1e6}]"
