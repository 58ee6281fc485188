set library [file join [file dirname [info script]] .. tcl]
source [file join $library measure.tcl]
source [file join $library plot.tcl]

plot::main "usage: tclsh scripts/plot_linearity.tcl ?-bits 10? LINEARITY_TXT... PNG (one linearity.txt for each sample of a linearity run)" 2 {
    set bits 8
    set arguments $argv
    if {[lindex $arguments 0] eq "-bits"} {
        set bits [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {$bits ni {8 10}} {
        error "bits '$bits' is not 8 or 10"
    }
    if {[llength $arguments] < 2} {
        error "no linearity.txt or no PNG given"
    }
    set tables [lrange $arguments 0 end-1]
    set png [lindex $arguments end]
    set count [expr {1 << $bits}]

    # INL AND DNL OF EACH SAMPLE
    # A ladder is turned into every code as the linearity bench's post script does, and a sweep of every code is
    # taken as it is. The 8-bit codes of a 10-bit sweep are those with f1 and f0 off.
    set blocks ""
    set corners {}
    set fits {}
    set index 0
    foreach table $tables {
        set sweep [measure::sweep_codes [measure::read_columns $table]]
        if {[dict get $sweep bits] < $bits} {
            error "'$table' holds 8-bit codes, not 10-bit ones"
        }
        set fit [measure::endpoint_fit [dict get $sweep [expr {$bits == 8 ? "sink8" : "sink"}]]]
        lappend fits $fit

        set rows {}
        set code 0
        foreach inl [dict get $fit inl] dnl [concat NaN [dict get $fit dnl]] {
            lappend rows [list $code $inl $dnl]
            incr code
        }
        incr index
        append blocks [plot::datablock data$index $rows]
        lappend corners [plot::corner $table]
    }

    # RANGE OF THE SAMPLES AND THE WORST ONE
    # The samples are drawn as a grey band from their least to their greatest value at each code, and the one with the
    # largest peak as a line, which keeps the file small.
    set rows {}
    for {set code 0} {$code < $count} {incr code} {
        set inls [lmap fit $fits {lindex [dict get $fit inl] $code}]
        set row [list $code [tcl::mathfunc::min {*}$inls] [tcl::mathfunc::max {*}$inls]]
        if {$code == 0} {
            lappend row NaN NaN
        } else {
            set dnls [lmap fit $fits {lindex [dict get $fit dnl] $code-1}]
            lappend row [tcl::mathfunc::min {*}$dnls] [tcl::mathfunc::max {*}$dnls]
        }
        lappend rows $row
    }
    append blocks [plot::datablock range $rows]

    set plots {}
    foreach key {inl dnl} column {2 3} {
        set worst 0
        set worst_value -1.0
        set index 0
        foreach fit $fits {
            incr index
            if {abs([dict get $fit ${key}_max]) > $worst_value} {
                set worst $index
                set worst_value [expr {abs([dict get $fit ${key}_max])}]
            }
        }
        set worst_table [lindex $tables $worst-1]
        set sample [plot::sample $worst_table]
        set name [expr {$sample eq "" ? [plot::corner $worst_table] : "sample $sample"}]
        set band [expr {2 * $column - 2}]
        set line {}
        if {[llength $tables] > 1} {
            lappend line [format {$range using 1:%d:%d with filledcurves lc rgb "#c8c8c8" title "all %d samples"} \
                $band [expr {$band + 1}] [llength $tables]]
        }
        lappend line [format {$data%d using 1:%d with lines lw 1.5 lc rgb "#0060c0" title "%s, peak %.3f LSB"} \
            $worst $column $name $worst_value]
        lappend plots [join $line ", "]
    }

    set corners [lsort -unique $corners]
    set heading [join $corners ", "]
    # The linearity bench writes the 0.255 mA range into linearity_low.txt.
    if {[string match *_low.txt [lindex $tables 0]]} {
        set heading "0.255 mA range, $heading"
    }
    if {[llength $tables] > 1} {
        append heading ", [llength $tables] mismatch samples"
    }

    set script $blocks
    append script [string map [list @HEADING@ $heading @INL@ [lindex $plots 0] @DNL@ [lindex $plots 1] \
        @TOP@ [expr {$count - 1}] @TICS@ [expr {$count / 8}] @BITS@ $bits] {
set multiplot layout 2,1 title "Endpoint INL and DNL of @BITS@-bit codes, out at 1.5 V, @HEADING@"
set grid
set xrange [0:@TOP@]
set xtics @TICS@
set key top right opaque box font ",9"
set offsets 0, 0, graph 0.3, 0
set ylabel "INL (LSB of @BITS@ bits)"
plot @INL@
set ylabel "DNL (LSB of @BITS@ bits)"
set xlabel "code"
plot @DNL@
unset multiplot
}]
    plot::render $script $png
}
