source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl stimulus.tcl]

proc column {columns name} {
    if {![dict exists $columns $name]} {
        error "range_edge.txt has no column $name"
    }
    return [dict get $columns $name]
}

set columns [measure::read_columns [file join $env(SIGNOFF_DIR) range_edge.txt]]
set times [column $columns time]

# WINDOW
# From the start of the clock's rise at edge 0, which loads the low range, to the end of the deck.
set stimulus::first_edge $stimulus::range_edge_first
set edge [stimulus::edge 0]
set from [expr {$edge - $stimulus::edge_time / 2}]
set to [lindex $times end]
set dvdd [measure::window_mean $times [column $columns v(dvdd)] $from $to]

# ack releases the lines, so a window that reaches the release cannot judge the edge.
set ack [lindex [measure::window_peak $times [column $columns v(xdut.ack)] $from $to] 0]
if {$ack >= $dvdd / 2} {
    error "ack reaches [format %.3f $ack] V before the end of the deck, so the lines are released within it"
}

# LINES
set peak {}
foreach line {t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 f1 f0} {
    lassign [measure::window_peak $times [column $columns v(xdut.$line)] $from $to] level at
    if {$peak eq "" || $level > [lindex $peak 1]} {
        set peak [list $line $level $at]
    }
}
lassign $peak line level at
puts "peak line: $line"
puts "line_peak_v = $level"
puts "line_peak_ns = [expr {($at - $edge) * 1e9}]"
puts "line_peak_ratio = [expr {$level / $dvdd}]"

set sink [lindex [measure::window_peak $times [column $columns sink] $from $to] 0]
puts "out_peak_ua = [expr {$sink * 1e6}]"
