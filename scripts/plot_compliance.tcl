set library [file join [file dirname [info script]] .. tcl]
source [file join $library measure.tcl]
source [file join $library plot.tcl]

plot::main "usage: tclsh scripts/plot_compliance.tcl COMPLIANCE_TXT PNG (the compliance bench writes compliance.txt)" 2 {
    lassign $argv table png
    set columns [measure::read_columns $table]
    set volts [plot::column $columns v-sweep $table]
    set sink [plot::column $columns sink $table]
    if {[llength $volts] < 3} {
        error "'$table' has [llength $volts] rows, too few for a sweep"
    }

    # CURRENT AT 1.5 V AND ITS LSB
    # As in the compliance bench, the LSB is the current at 1.5 V over 255.
    set nearest 0
    for {set index 0} {$index < [llength $volts]} {incr index} {
        if {abs([lindex $volts $index] - 1.5) < abs([lindex $volts $nearest] - 1.5)} {
            set nearest $index
        }
    }
    if {abs([lindex $volts $nearest] - 1.5) > 0.05} {
        error "'$table' has no point near 1.5 V"
    }
    set middle [lindex $sink $nearest]
    set lsb [expr {$middle / 255.0}]
    if {$lsb <= 0} {
        error "'$table' has [expr {$middle * 1e6}] uA at 1.5 V, no full-scale current"
    }
    set change [expr {([tcl::mathfunc::max {*}$sink] - [tcl::mathfunc::min {*}$sink]) / $lsb}]
    set step [plot::tic_step $change]

    # The compliance bench writes the 0.255 mA range into compliance_low.txt.
    set heading [plot::run_label $table]
    if {[string match *_low.txt $table]} {
        set heading "0.255 mA range, $heading"
    }

    set rows [lmap volt $volts current $sink {list $volt [expr {$current * 1e6}]}]
    set script [plot::datablock data $rows]
    append script [string map [list @CORNER@ $heading @MIDDLE@ [expr {$middle * 1e6}] \
        @LSB@ [expr {$lsb * 1e6}] @CHANGE@ [format %.3f $change] @STEP@ $step] {
set title "Full-scale current against out voltage, code 255, @CORNER@\nchange over the sweep @CHANGE@ LSB"
set grid
set key off
set xrange [0.8:2.7]
set xlabel "out (V)"
set ylabel "sink current (uA)"
set format y "%.2f"
set y2label "change against 1.5 V (LSB)"
set link y2 via (y - @MIDDLE@) / @LSB@ inverse @MIDDLE@ + y * @LSB@
set y2tics @STEP@
set format y2 "%.3f"
set rmargin 12
plot $data using 1:2 with lines lw 2 lc rgb "#0060c0"
}]
    plot::render $script $png
}
