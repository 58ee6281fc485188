namespace eval stimulus {
    variable period 100e-9
    variable first_edge 200e-9
    variable edge_time 1e-9
    variable reset_release 100e-9

    # Two cycles of code 0 after reset come before every sequence.
    variable lead 2

    # Full scale is held 3 us in the code sequences, the fs_tail row's reference and four time constants of the slowest
    # bias node (the reference loop, 0.75 us at ss_hot), and 4 us in the settling run, more than five. In the code
    # sequences the clock stops for the first 2.6 us of the hold, since a held code needs no edge, and runs the last
    # four cycles, so the held level is taken under a running clock as before. The settling run keeps the clock for
    # the first six cycles of its hold, past the 500 ns of the settle_up row, stops it for 3 us and runs the last four.
    variable hold 4
    variable hold_pause 2.6e-6
    variable settle_hold 10
    variable settle_up_edge 2
    variable settle_down_edge 12
    variable settle_pause {7 3e-6}
    variable codes_sequence {0 1 2 4 8 16 32 64 128 254 253 251 247 239 223 191 127 48 80 96 112 144 160 176 192 208 224 240 15 255}

    # The codes and ramp decks integrate by the trapezoidal rule, damped with xmu 0.4 (0.5 is none), which took 5.2 to
    # 5.9 CPU minutes a codes sequence against 6.9 by gear (run U4 of the README). It can stop on a logic node at a
    # clock edge with the time step too small, so their runner runs such a deck again by gear. signoff runs the settling
    # and power decks itself, with no second try, so they keep gear. Every clocked deck has a 5 ns step limit.
    variable step_limit 5n
    variable integration ".option method=trap xmu=0.4"

    # Stops of the clock, each after rising edge EDGE for SECONDS, as {EDGE SECONDS ...} in the order of the edges;
    # empty while the clock runs throughout.
    variable pause {}

    # A deck that changes the range at edge 0 stops the clock after that edge for 15 us, so that ack (7.9 us at tt,
    # 8.6 us at ss_hot and 11.5 us at ss_cold, run A1 of the README) and the gate line (about 3 us) have come before
    # the next edge.
    variable range_pause {0 15e-6}

    # The range_edge deck ends its reset at 5 ns and loads the low range at 60 ns, because its fine step limit costs as
    # much before the edge as after it.
    variable range_edge_first 60e-9
    variable range_edge_reset 5e-9
}

# Rising clock edge k, which loads code k of a sequence; the code is set up half a period earlier.
proc stimulus::edge {index} {
    variable period
    variable first_edge
    variable pause
    if {[llength $pause] % 2} {
        error "pause '$pause' is not a list of edges and seconds"
    }
    set time [expr {$first_edge + $index * $period}]
    foreach {after seconds} $pause {
        if {$index > $after} {
            set time [expr {$time + $seconds}]
        }
    }
    return $time
}

proc stimulus::format_time {seconds} {
    return [format %.6gn [expr {$seconds * 1e9}]]
}

# CLOCK AND RESET
# A clock that stops is a pulse train for each run of edges, in series, each cut off after the edge before its stop.
proc stimulus::control_lines {} {
    variable period
    variable first_edge
    variable edge_time
    variable reset_release
    variable pause
    set high [expr {$period / 2 - $edge_time}]
    set shape "1n 1n [format_time $high] [format_time $period]"
    if {[llength $pause] == 0} {
        set clock [list "vclk clk_src 0 pulse(0 {vddl} [format_time [expr {$first_edge - $edge_time / 2}]] $shape)"]
    } else {
        set clock {}
        set first 0
        set node clk_src
        set train 0
        foreach last [concat [dict keys $pause] end] {
            set start [format_time [expr {[edge $first] - $edge_time / 2}]]
            if {$last eq "end"} {
                lappend clock "vclk$train $node 0 pulse(0 {vddl} $start $shape)"
                break
            }
            set below clk_train[expr {$train + 1}]
            lappend clock "vclk$train $node $below pulse(0 {vddl} $start $shape [expr {$last - $first + 1}])"
            set node $below
            set first [expr {$last + 1}]
            incr train
        }
    }
    return [list {*}$clock \
        "rclk clk_src clk 50" \
        "vrst rst_src 0 pwl(0 0 [format_time $reset_release] 0 [format_time [expr {$reset_release + $edge_time}]] {vddl})" \
        "rrst rst_src rst_n 50"]
}

# Clock stops of the code sequences: the held full scale, and before it the range change of a deck that makes one.
proc stimulus::codes_pause {{range_change 0}} {
    variable lead
    variable hold_pause
    variable range_pause
    set stops [list $lead $hold_pause]
    if {$range_change} {
        set stops [concat $range_pause $stops]
    }
    return $stops
}

# RANGE LINE
# Held at 0 (the 1.02 mA range), or set to 1 with the code of edge high_from and held there.
proc stimulus::range_lines {{high_from ""}} {
    variable period
    variable edge_time
    if {$high_from eq ""} {
        set source "vrange range_src 0 0"
    } else {
        set start [expr {[edge $high_from] - $period / 2}]
        set source "vrange range_src 0 pwl(0 0 [format_time $start] 0 [format_time [expr {$start + $edge_time}]] {vddl})"
    }
    return [list $source "rrange range_src range 50"]
}

# CODE LINES
# Each bit of code[9:0] gets its own piecewise-linear source, with a breakpoint only where the bit changes. An 8-bit
# code goes on code[9:2] with code[1:0] at 0, as in every row of the specification.
proc stimulus::code_lines {codes {bits 8}} {
    variable period
    variable edge_time
    if {$bits ni {8 10}} {
        error "codes of $bits bits; only 8 and 10 are defined"
    }
    set top [expr {(1 << $bits) - 1}]
    set shift [expr {10 - $bits}]
    set lines {}
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        set level 0
        set points [list 0 0]
        set index 0
        foreach code $codes {
            if {![string is integer -strict $code] || $code < 0 || $code > $top} {
                error "code '$code' is not an integer from 0 to $top"
            }
            set wanted [expr {(($code << $shift) >> $bit) & 1}]
            if {$wanted != $level} {
                set start [expr {[edge $index] - $period / 2}]
                lappend points [format_time $start] [expr {$level ? "{vddl}" : 0}] \
                    [format_time [expr {$start + $edge_time}]] [expr {$wanted ? "{vddl}" : 0}]
                set level $wanted
            }
            incr index
        }
        lappend lines "vcode$bit code${bit}_src 0 pwl([join $points { }])" "rcode$bit code${bit}_src code$bit 50"
    }
    return $lines
}

# REFERENCE AND LOADS
proc stimulus::reference_lines {} {
    return [list \
        "iref 0 iref_src 10u" \
        "rref iref_src 0 10meg" \
        "cref iref_src 0 1p" \
        "vref_meter iref_src iref 0"]
}

proc stimulus::dut_line {} {
    return "xdut avdd dvdd 0 iref out dump clk rst_n code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 range astutesink"
}
