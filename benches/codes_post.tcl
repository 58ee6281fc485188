source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl stimulus.tcl]

set columns [measure::read_columns [file join $env(SIGNOFF_DIR) codes.txt]]
set times [dict get $columns time]
set sink [dict get $columns sink]

# SETTLED CURRENT OF EACH CODE, 70 TO 95 NS AFTER ITS EDGE
set samples {}
set index $stimulus::lead
foreach code $stimulus::codes_sequence {
    set edge [stimulus::edge $index]
    lappend samples [measure::window_mean $times $sink [expr {$edge + 70e-9}] [expr {$edge + 95e-9}]]
    incr index
}

# ERROR AGAINST THE LINE THROUGH CODES 0 AND 255
set zero [lindex $samples [lsearch -exact $stimulus::codes_sequence 0]]
set full [lindex $samples [lsearch -exact $stimulus::codes_sequence 255]]
set lsb [expr {($full - $zero) / 255.0}]
set errors [lmap code $stimulus::codes_sequence sample $samples {
    expr {($sample - $zero - $code * $lsb) / $lsb}
}]
lassign [measure::worst $errors] worst position
puts "worst_error_lsb = [expr {abs($worst)}]"
puts "worst_code = [lindex $stimulus::codes_sequence $position]"
puts "lsb_ua = [expr {$lsb * 1e6}]"
