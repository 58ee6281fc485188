source [file join [file dirname [info script]] .. tcl measure.tcl]

set folder $env(SIGNOFF_DIR)
set columns [measure::read_columns [file join $folder range_switch.txt]]
set times [dict get $columns time]
set sink [dict get $columns sink]
set ack [dict get $columns v(ack)]
set stu2 [dict get $columns v(xdut.xbias.stu2)]
set finals [dict get [measure::read_columns [file join $folder range_finals.txt]] finals]
if {[llength $finals] != 2} {
    error "range_finals.txt holds [llength $finals] values, not the two final currents"
}
lassign $finals final_low final_high
puts "final_low_ua = [expr {$final_low * 1e6}]"
puts "final_high_ua = [expr {$final_high * 1e6}]"

# EDGES
# name, edge time, current before, current after
set cases [list \
    first 1e-6 0.0 $final_low \
    up 22e-6 $final_low $final_high \
    down 43e-6 $final_high $final_low]
set half [expr {[tcl::mathfunc::max {*}$ack] / 2}]
set errors {}
set ratios {}
foreach {name edge before after} $cases {
    set end [expr {$edge + 21e-6}]
    set index [lsearch -sorted -real -bisect $times $edge]
    set window_times [lrange $times $index end]
    set window_ack [lrange $ack $index end]
    set hold [expr {[measure::first_crossing $window_times $window_ack $half] - $edge}]
    set peak [tcl::mathfunc::max {*}[lrange $sink $index [lsearch -sorted -real -bisect $times $end]]]
    set ratio [expr {$peak / max($before, $after)}]
    set error [expr {abs([measure::Interpolate $times $sink [expr {$edge + 20e-6}]] - $after) / ($after / 255.0)}]
    puts "hold_${name}_us = [expr {$hold * 1e6}]"
    puts "peak_${name}_ratio = $ratio"
    puts "error_${name}_lsb = $error"
    lappend errors $error
    lappend ratios $ratio
}

set index [lsearch -sorted -real -bisect $times 1e-6]
puts "stu2_max_v = [tcl::mathfunc::max {*}[lrange $stu2 $index end]]"
puts "settle_error_lsb = [tcl::mathfunc::max {*}$errors]"
puts "peak_ratio = [tcl::mathfunc::max {*}$ratios]"
