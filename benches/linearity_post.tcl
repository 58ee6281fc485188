source [file join [file dirname [info script]] .. tcl measure.tcl]

set columns [measure::read_columns [file join $env(SIGNOFF_DIR) linearity.txt]]
set sink [dict get $columns sink]
set reference [dict get $columns reference]
if {[llength $sink] != 256} {
    error "linearity.txt holds [llength $sink] codes, not 256"
}

set fit [measure::endpoint_fit $sink]
set full_scale [lindex $sink end]

puts "inl_max_lsb = [expr {abs([dict get $fit inl_max])}]"
puts "inl_code = [dict get $fit inl_code]"
puts "dnl_max_lsb = [expr {abs([dict get $fit dnl_max])}]"
puts "dnl_code = [dict get $fit dnl_code]"
puts "fs_error_pct = [measure::fs_error_pct $full_scale [lindex $reference end] 102]"
puts "lsb_ua = [expr {[dict get $fit lsb] * 1e6}]"
puts "iref_ua = [expr {[lindex $reference end] * 1e6}]"
