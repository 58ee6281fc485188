# Endpoint INL, DNL and full-scale error of the linearity sweep. The 20-code sweep gives every code from its segment
# currents; the 256-code sweep of linearity_full is taken as it is.
source [file join [file dirname [info script]] .. tcl measure.tcl]

set columns [measure::read_columns [file join $env(SIGNOFF_DIR) linearity.txt]]
set codes {}
foreach value [dict get $columns dac_code] {
    if {abs($value - round($value)) > 1e-6} {
        error "linearity.txt holds code $value, not an integer"
    }
    lappend codes [expr {round($value)}]
}
set measured [dict get $columns sink]
set reference [dict get $columns reference]

set all_codes {}
for {set code 0} {$code < 256} {incr code} {
    lappend all_codes $code
}
if {$codes eq $all_codes} {
    set sink $measured
} else {
    set sink [measure::segment_codes $codes $measured]
}

set fit [measure::endpoint_fit $sink]
set full_scale [lindex $sink end]

puts "codes_measured = [llength $codes]"
puts "inl_max_lsb = [expr {abs([dict get $fit inl_max])}]"
puts "inl_code = [dict get $fit inl_code]"
puts "dnl_max_lsb = [expr {abs([dict get $fit dnl_max])}]"
puts "dnl_code = [dict get $fit dnl_code]"
puts "fs_error_pct = [measure::fs_error_pct $full_scale [lindex $reference end] 102]"
puts "lsb_ua = [expr {[dict get $fit lsb] * 1e6}]"
puts "iref_ua = [expr {[lindex $reference end] * 1e6}]"
