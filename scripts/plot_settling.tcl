set library [file join [file dirname [info script]] .. tcl]
source [file join $library measure.tcl]
source [file join $library stimulus.tcl]
set stimulus::pause $stimulus::settle_pause
source [file join $library plot.tcl]

plot::main "usage: tclsh scripts/plot_settling.tcl SETTLING_TXT PNG (the settling bench writes settling.txt)" 2 {
    lassign $argv table png
    set columns [measure::read_columns $table]
    set times [plot::column $columns time $table]
    set out [plot::column $columns v(out) $table]

    # FINAL LEVELS AND SETTLING TIMES
    # Taken as the settling bench's post script takes them, so the plot shows the figures of its row.
    set up_edge [stimulus::edge $stimulus::settle_up_edge]
    set down_edge [stimulus::edge $stimulus::settle_down_edge]
    if {[lindex $times end] < $down_edge + 500e-9} {
        error "'$table' ends at [lindex $times end] s, before the step down has had 500 ns"
    }
    set full [measure::window_mean $times $out [expr {$down_edge - 30e-9}] [expr {$down_edge - 5e-9}]]
    set zero [measure::window_mean $times $out [expr {$up_edge - 30e-9}] [expr {$up_edge - 5e-9}]]
    set lsb [expr {abs($zero - $full) / 255.0}]
    set last [lsearch -sorted -real -bisect $times $down_edge]
    set up [measure::settle_time [lrange $times 0 $last] [lrange $out 0 $last] $full [expr {$lsb / 2}] $up_edge]
    set down [measure::settle_time $times $out $zero [expr {$lsb / 2}] $down_edge]

    # EACH STEP FROM 50 NS BEFORE ITS CLOCK EDGE TO 450 NS AFTER
    # The lower panels give the distance from the final level in LSB of out voltage, where 0.5 LSB is 2 mV.
    set script ""
    foreach name {up down} edge [list $up_edge $down_edge] final [list $full $zero] {
        set rows {}
        foreach time $times volt $out {
            if {$time >= $edge - 50e-9 && $time <= $edge + 450e-9} {
                lappend rows [list [expr {($time - $edge) * 1e9}] $volt [expr {($volt - $final) / $lsb}]]
            }
        }
        append script [plot::datablock $name $rows]
    }
    append script [string map [list @CORNER@ [plot::run_label $table] @UP@ [format %.0f [expr {$up * 1e9}]] \
        @DOWN@ [format %.0f [expr {$down * 1e9}]] @SWING@ [format %.3f [expr {$zero - $full}]]] {
set multiplot layout 2,2 title "Settling of out, code 0 to 255 and back, 1 kohm to avdd and 20 pF, @CORNER@"
set grid
set key off
set xrange [-50:450]
set xtics 100
set ylabel "out (V)"
set title "code 0 to 255, settled in @UP@ ns"
plot $up using 1:2 with lines lw 2 lc rgb "#0060c0"
set ylabel ""
set title "code 255 to 0, settled in @DOWN@ ns"
plot $down using 1:2 with lines lw 2 lc rgb "#0060c0"
set yrange [-2:2]
set ytics 0.5
set xlabel "time from the clock edge (ns)"
set ylabel "error (LSB of @SWING@ V / 255)"
set title ""
plot $up using 1:3 with lines lw 2 lc rgb "#0060c0", 0.5 with lines dt 2 lc rgb "#c00000", -0.5 with lines dt 2 lc rgb "#c00000"
set ylabel ""
plot $down using 1:3 with lines lw 2 lc rgb "#0060c0", 0.5 with lines dt 2 lc rgb "#c00000", -0.5 with lines dt 2 lc rgb "#c00000"
unset multiplot
}]
    plot::render $script $png
}
