set library [file join [file dirname [info script]] .. tcl]
source [file join $library measure.tcl]
source [file join $library plot.tcl]

plot::main "usage: tclsh scripts/plot_range_switch.tcl RANGE_SWITCH_TXT PNG (the range_switch bench writes range_switch.txt)" 2 {
    lassign $argv table png
    set columns [measure::read_columns $table]
    set times [plot::column $columns time $table]
    set sink [plot::column $columns sink $table]
    set ack [plot::column $columns v(ack) $table]
    set gate [plot::column $columns v(iref_pin) $table]
    if {[lindex $times end] < 64e-6} {
        error "'$table' ends at [expr {[lindex $times end] * 1e6}] us, before the last range change has settled"
    }

    # ONE PANEL FOR EACH EDGE
    # The edges of the range_switch deck: code 255 with the low range after reset, then each range change.
    set edges {
        1 "code 255 with the 0.255 mA range, first write after reset"
        22 "0.255 mA to 1.02 mA range at code 255"
        43 "1.02 mA to 0.255 mA range at code 255"
    }
    set script ""
    set panels {}
    set index 0
    foreach {edge label} $edges {
        incr index
        set rows {}
        foreach time $times current $sink ack_volts $ack gate_volts $gate {
            set shifted [expr {$time * 1e6 - $edge}]
            if {$shifted >= -1 && $shifted <= 21} {
                lappend rows [list $shifted [expr {$current * 1e6}] $ack_volts $gate_volts]
            }
        }
        append script [plot::datablock edge$index $rows]
        lappend panels "set title \"$label\"" \
            [format {plot $edge%d using 1:2 axes x1y1 with lines lw 2 lc rgb "#0060c0" title "out current", \
                $edge%d using 1:3 axes x1y2 with lines lc rgb "#c00000" title "ack", \
                $edge%d using 1:4 axes x1y2 with lines lc rgb "#008000" title "gate line"} $index $index $index]
    }

    append script [string map [list @CORNER@ [plot::run_label $table]] {
set multiplot layout 3,1 title "Range changes at code 255, out at 1.5 V, @CORNER@"
set grid
set key at graph 0.98, graph 0.6 right top font ",9"
set ylabel "out current (uA)"
set yrange [-50:1150]
set ytics 250
set y2label "ack, gate line (V)"
set y2range [-0.1:1.5]
set y2tics 0.5
set lmargin 10
set rmargin 10
set xrange [-1:21]
}]
    append script [plot::panels $panels "time after the clock edge (us)"]
    plot::render $script $png 800,760
}
