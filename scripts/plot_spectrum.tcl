set library [file join [file dirname [info script]] .. tcl]
source [file join $library measure.tcl]
source [file join $library plot.tcl]

# The sine bench samples the out current at 100 kS/s.
set rate 100e3

plot::main "usage: tclsh scripts/plot_spectrum.tcl SINK_TXT PNG (columns sample and sink, a power of two of rows, sampled at 100 kS/s)" 2 {
    lassign $argv table png
    set columns [measure::read_columns $table]
    if {[dict keys $columns] ne {sample sink}} {
        error "'$table' has columns [join [dict keys $columns] {, }], not sample and sink"
    }
    set index 0
    foreach sample [dict get $columns sample] {
        if {$sample != $index} {
            error "'$table' row [expr {$index + 1}] holds sample $sample, not $index"
        }
        incr index
    }
    set sink [dict get $columns sink]
    set result [measure::sfdr $sink]
    set count [llength $sink]

    # SPECTRUM FROM DC TO HALF THE SAMPLE RATE
    # The axis stops 20 dB below the lowest bin, or at -200 dBc, so rounding noise of an ideal record does not
    # squeeze the spurs into the top of the plot.
    set spectrum [dict get $result spectrum_dbc]
    set rows {}
    set bin 0
    foreach level $spectrum {
        lappend rows [list [expr {$bin * $rate / $count / 1e3}] $level]
        incr bin
    }
    set lowest [tcl::mathfunc::min {*}[lrange $spectrum 1 end]]
    set bottom [expr {max(-200, 20 * floor($lowest / 20) - 20)}]

    set fundamental [dict get $result fundamental_bin]
    set spur [dict get $result spur_bin]
    set marks [list [list [expr {$fundamental * $rate / $count / 1e3}] 0.0] \
        [list [expr {$spur * $rate / $count / 1e3}] [dict get $result spur_dbc]]]

    set script [plot::datablock spectrum $rows][plot::datablock marks $marks]
    append script [string map [list @CORNER@ [plot::run_label $table] @COUNT@ $count @RATE@ [format %g [expr {$rate / 1e3}]] \
        @TONE@ [format %.4g [expr {$fundamental * $rate / $count / 1e3}]] \
        @AMPLITUDE@ [format %.4g [expr {[dict get $result amplitude] * 1e3}]] \
        @MEAN@ [format %.4g [expr {[dict get $result mean] * 1e3}]] \
        @SFDR@ [format %.1f [dict get $result sfdr_dbc]] \
        @SPUR@ [format %.4g [expr {$spur * $rate / $count / 1e3}]] \
        @HALF@ [expr {$rate / 2e3}] @BOTTOM@ $bottom] {
set title "Spectrum of the out current, @COUNT@ samples at @RATE@ kS/s, no window, @CORNER@\ntone @TONE@ kHz, @AMPLITUDE@ mA peak on @MEAN@ mA, SFDR @SFDR@ dBc (worst spur at @SPUR@ kHz)"
set grid
set key off
set xrange [0:@HALF@]
set yrange [@BOTTOM@:10]
set xlabel "frequency (kHz)"
set ylabel "power (dBc)"
plot $spectrum using 1:2 with lines lc rgb "#0060c0", \
     $marks using 1:2 with points pt 6 ps 1.5 lc rgb "#c00000"
}]
    plot::render $script $png
}
