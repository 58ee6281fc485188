# Endpoint INL, DNL and full-scale error of the linearity sweep. A ladder gives every code from its segment currents;
# the 256-code sweep of linearity_full is taken as it is. The 8-bit figures come from the codes with f1 and f0 off, and
# a ladder of 10-bit codes adds the figures over all 1024 codes.
source [file join [file dirname [info script]] .. tcl measure.tcl]

set columns [measure::read_columns [file join $env(SIGNOFF_DIR) linearity.txt]]
set sweep [measure::sweep_codes $columns]
set reference [dict get $columns reference]

# 8 BITS
set sink [dict get $sweep sink8]
set fit [measure::endpoint_fit $sink]
puts "codes_measured = [llength [dict get $sweep codes]]"
puts "inl_max_lsb = [expr {abs([dict get $fit inl_max])}]"
puts "inl_code = [dict get $fit inl_code]"
puts "dnl_max_lsb = [expr {abs([dict get $fit dnl_max])}]"
puts "dnl_code = [dict get $fit dnl_code]"
puts "fs_error_pct = [measure::fs_error_pct [lindex $sink end] [lindex $reference end] 102]"
puts "lsb_ua = [expr {[dict get $fit lsb] * 1e6}]"
puts "iref_ua = [expr {[lindex $reference end] * 1e6}]"

# 10 BITS
if {[dict get $sweep bits] == 10} {
    set fit10 [measure::endpoint_fit [dict get $sweep sink]]
    puts "inl10_max_lsb = [expr {abs([dict get $fit10 inl_max])}]"
    puts "inl10_code = [dict get $fit10 inl_code]"
    puts "dnl10_max_lsb = [expr {abs([dict get $fit10 dnl_max])}]"
    puts "dnl10_code = [dict get $fit10 dnl_code]"
    puts "lsb10_ua = [expr {[dict get $fit10 lsb] * 1e6}]"
}
