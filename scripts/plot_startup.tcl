set library [file join [file dirname [info script]] .. tcl]
source [file join $library measure.tcl]
source [file join $library plot.tcl]

plot::main "usage: tclsh scripts/plot_startup.tcl STARTUP_TXT... PNG (the startup bench writes startup_ORDER.txt for each supply order)" 2 {
    set tables [lrange $argv 0 end-1]
    set png [lindex $argv end]
    set orders {
        together "supplies and reference together"
        reference_first "reference 5 us ahead of both supplies"
        avdd_first "avdd 5 us ahead of dvdd"
        reference_late "reference 10 us after both supplies"
    }

    # ONE PANEL FOR EACH SUPPLY ORDER
    set script ""
    set panels {}
    set corners {}
    set end_us 0.0
    set index 0
    foreach table $tables {
        if {![regexp {^startup_(.+)\.txt$} [file tail $table] -> order]} {
            error "'$table' is not named startup_ORDER.txt, so its supply order is unknown"
        }
        set label [expr {[dict exists $orders $order] ? [dict get $orders $order] : [string map {_ " "} $order]}]
        set columns [measure::read_columns $table]
        set times [plot::column $columns time $table]
        set sink [plot::column $columns sink $table]
        set avdd [plot::column $columns v(avdd) $table]
        set dvdd [plot::column $columns v(dvdd) $table]
        lappend corners [plot::run_label $table]

        # Peak against the mean of the last microsecond, as in the startup bench.
        set end [lindex $times end]
        set end_us [expr {max($end_us, $end * 1e6)}]
        set final [measure::window_mean $times $sink [expr {$end - 1e-6}] $end]
        if {$final <= 0} {
            error "'$table' ends with [expr {$final * 1e6}] uA, the DAC never started"
        }
        set peak [expr {[tcl::mathfunc::max {*}$sink] / $final}]

        incr index
        set rows [lmap time $times current $sink avdd_volts $avdd dvdd_volts $dvdd {
            list [expr {$time * 1e6}] [expr {$current * 1e3}] $avdd_volts $dvdd_volts
        }]
        append script [plot::datablock order$index $rows]
        lappend panels [format {set title "%s, peak %.5f of final"} $label $peak] \
            [format {plot $order%d using 1:2 axes x1y1 with lines lw 2 lc rgb "#0060c0" title "out current", \
                $order%d using 1:3 axes x1y2 with lines lc rgb "#c00000" title "avdd", \
                $order%d using 1:4 axes x1y2 with lines lc rgb "#008000" title "dvdd"} $index $index $index]
    }

    set heading [join [lsort -unique $corners] ", "]
    append script [string map [list @COUNT@ [llength $tables] @CORNER@ $heading @END@ $end_us] {
set multiplot layout @COUNT@,1 title "Start-up at code 255, out at 1.5 V, @CORNER@"
set grid
set key at graph 0.98, graph 0.75 right top font ",9"
set ylabel "out current (mA)"
set yrange [-0.1:1.2]
set ytics 0.2
set y2label "supply (V)"
set y2range [-0.3:3.6]
set y2tics 1
set lmargin 10
set rmargin 10
set xrange [0:@END@]
}]
    append script [plot::panels $panels "time (us)"]
    plot::render $script $png 800,[expr {160 + 200 * [llength $tables]}]
}
