source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl stimulus.tcl]
set stimulus::pause $stimulus::settle_pause

set columns [measure::read_columns [file join $env(SIGNOFF_DIR) settling.txt]]
set times [dict get $columns time]
set out [dict get $columns v(out)]

# FINAL LEVELS
# Full scale from the last 25 ns of its 4 us hold, under a running clock. Code 0 steers every unit to dump, so out then sits at the supply
# through the load whatever the bias does; its level is taken in the last 25 ns before the step up, the state held
# since the operating point.
set up_edge [stimulus::edge $stimulus::settle_up_edge]
set down_edge [stimulus::edge $stimulus::settle_down_edge]
set full [measure::window_mean $times $out [expr {$down_edge - 30e-9}] [expr {$down_edge - 5e-9}]]
set zero [measure::window_mean $times $out [expr {$up_edge - 30e-9}] [expr {$up_edge - 5e-9}]]
set half_lsb [expr {abs($zero - $full) / 255.0 / 2}]

# The rising step is judged only up to the next change of code.
set last [lsearch -sorted -real -bisect $times $down_edge]
set up [measure::settle_time [lrange $times 0 $last] [lrange $out 0 $last] $full $half_lsb $up_edge]
set down [measure::settle_time $times $out $zero $half_lsb $down_edge]
puts "settle_up_ns = [expr {$up * 1e9}]"
puts "settle_down_ns = [expr {$down * 1e9}]"
puts "swing_v = [expr {$zero - $full}]"
