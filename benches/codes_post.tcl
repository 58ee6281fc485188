source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl stimulus.tcl]

# A deck whose clock stops gives each stop as EDGE SECONDS.
if {[llength $argv] % 2} {
    error "usage: tclsh benches/codes_post.tcl ?EDGE SECONDS ...?"
}
set stimulus::pause $argv

set columns [measure::read_columns [file join $env(SIGNOFF_DIR) codes.txt]]
set times [dict get $columns time]
set sink [dict get $columns sink]

proc settled {times values index} {
    set edge [stimulus::edge $index]
    return [measure::window_mean $times $values [expr {$edge + 70e-9}] [expr {$edge + 95e-9}]]
}
proc held {times values index} {
    set edge [stimulus::edge $index]
    return [measure::window_mean $times $values [expr {$edge - 30e-9}] [expr {$edge - 5e-9}]]
}

# END POINTS FROM HELD CODES
# Code 0 steers every unit to dump, so its level does not wait for the bias; it is taken just before full scale.
set full_edge $stimulus::lead
set rest_edge [expr {$full_edge + $stimulus::hold}]
set zero [held $times $sink $full_edge]
set full [held $times $sink $rest_edge]
set lsb [expr {($full - $zero) / 255.0}]

# FULL SCALE RIGHT AFTER THE STEP FROM 0
set early [settled $times $sink $full_edge]
puts "fs_tail_lsb = [expr {abs($early - $full) / $lsb}]"

# ERROR OF EVERY CODE AGAINST THE LINE, 70 TO 95 NS AFTER ITS EDGE
set codes [concat 255 $stimulus::codes_sequence]
set samples [list $early]
set index $rest_edge
foreach code $stimulus::codes_sequence {
    lappend samples [settled $times $sink $index]
    incr index
}
set errors [lmap code $codes sample $samples {
    expr {($sample - $zero - $code * $lsb) / $lsb}
}]
lassign [measure::worst $errors] worst position
puts "worst_error_lsb = [expr {abs($worst)}]"
puts "worst_code = [lindex $codes $position]"
puts "lsb_ua = [expr {$lsb * 1e6}]"
puts "full_scale_ua = [expr {$full * 1e6}]"
