package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl model.tcl]

proc near {expected actual} {
    expr {[string is double -strict $actual] && abs($expected - $actual) <= 1e-9 * abs($expected) + 1e-15}
}
customMatch near near

# Block table with known answers: segment k sinks its units times 4 uA at 1.5 V plus (V - 1.5) / rout, with
# rout of 2 Gohm for a 16-unit segment and 1/units of 32 Gohm otherwise (128 Gohm for the quarter unit f0). 10 uA
# enters the pin at 0.75 V, and code 0 leaks 1 nA that the segment currents must not keep. The 0.255 mA range has
# 1 uA units, and its pin sits at 0.6 V.
proc block_table {{skip {}} {unit 4e-6} {pin 0.75}} {
    set columns [dict create state {} volts {} sink {} reference {} pin {}]
    foreach volts {1.1 1.3 1.5 1.7 1.9} {
        for {set state 0} {$state <= [llength $model::segments]} {incr state} {
            if {[list $state $volts] eq $skip} {
                continue
            }
            set sink [expr {1e-9 + 1e-12 * $volts}]
            if {$state > 0} {
                set units [model::Units [lindex $model::segments $state-1]]
                set sink [expr {$sink + $units * $unit + ($volts - 1.5) * $units / 32e9}]
            }
            dict lappend columns state $state
            dict lappend columns volts $volts
            dict lappend columns sink $sink
            dict lappend columns reference 10e-6
            dict lappend columns pin $pin
        }
    }
    return $columns
}

# PARAMETERS
test parameters-1.1 {ratio of a 16-unit segment} -body {
    dict get [model::parameters [block_table] 1.5] ratio_t8
} -match near -result 6.4

test parameters-1.2 {ratio of the 1-unit segment, leakage at code 0 taken off} -body {
    dict get [model::parameters [block_table] 1.5] ratio_b0
} -match near -result 0.4

test parameters-1.3 {output conductance of the 8-unit segment} -body {
    dict get [model::parameters [block_table] 1.5] gout_b3
} -match near -result [expr {8 / 32e9}]

test parameters-1.4 {input resistance of the reference pin} -body {
    dict get [model::parameters [block_table] 1.5] rin
} -match near -result 75000.0

test parameters-1.5 {unit current and total conductance of the 8-bit full scale, f1 and f0 left out} -body {
    set parameters [model::parameters [block_table] 1.5]
    list [format %.9g [dict get $parameters unit]] [format %.9g [expr {[dict get $parameters gout_total] * 32e9}]]
} -result {4e-06 255}

test parameters-1.6 {ratio of the half-unit segment f1} -body {
    dict get [model::parameters [block_table] 1.5] ratio_f1
} -match near -result 0.2

test parameters-1.7 {ratio and output conductance of the quarter-unit segment f0} -body {
    set parameters [model::parameters [block_table] 1.5]
    list [format %.9g [dict get $parameters ratio_f0]] [format %.9g [expr {[dict get $parameters gout_f0] * 128e9}]]
} -result {0.1 1}

test parameters-2.1 {a missing point is refused} -body {
    model::parameters [block_table {7 1.7}] 1.5
} -returnCodes error -match glob -result {*state 7 has no point at 1.7000 V*}

test parameters-2.2 {a missing column is refused} -body {
    model::parameters [dict remove [block_table] pin] 1.5
} -returnCodes error -match glob -result {*no column 'pin'*}

test parameters-2.3 {a garbled current is refused} -body {
    set columns [block_table]
    dict set columns sink [lreplace [dict get $columns sink] 3 3 nan]
    model::parameters $columns 1.5
} -returnCodes error -match glob -result {*not a finite number*}

test parameters-2.4 {no point at the bias voltage} -body {
    model::parameters [block_table] 1.6
} -returnCodes error -match glob -result {*no point at out = 1.6 V*}

test parameters-2.5 {a segment that sinks nothing is refused} -body {
    set columns [block_table]
    set sinks [dict get $columns sink]
    set count [expr {[llength $model::segments] + 1}]
    foreach index [lmap volts {0 1 2 3 4} {expr {$volts * $count + 1}}] {
        set sinks [lreplace $sinks $index $index [lindex $sinks [expr {$index - 1}]]]
    }
    dict set columns sink $sinks
    model::parameters $columns 1.5
} -returnCodes error -match glob -result {*segment t15 sinks 0.0 A*}

test parameters-3.1 {ratio, unit and input resistance in the 0.255 mA range} -body {
    set parameters [model::parameters [block_table {} 1e-6 0.6] 1.5]
    lmap name {ratio_t8 ratio_b0 ratio_f0 unit rin} {format %.9g [dict get $parameters $name]}
} -result {1.6 0.1 0.025 1e-06 60000}

# MODEL CARD
proc both_ranges {} {
    list [model::parameters [block_table] 1.5] [model::parameters [block_table {} 1e-6 0.6] 1.5]
}

test card-1.1 {every segment on the card} -body {
    set card [model::card dac_model {*}[both_ranges]]
    list [regexp -all {ratio_[tbf][0-9]+=} $card] [regexp -all {gout_[tbf][0-9]+=} $card] [string range $card 0 30]
} -result {21 21 {.model dac_model dac_core_model}}

test card-1.2 {the fractional segments come last in each range, f1 before f0} -body {
    set card [model::card dac_model {*}[both_ranges]]
    list [lrange [regexp -all -inline {ratio_[tbf][0-9]+=} $card] end-2 end] \
        [lrange [regexp -all -inline {ratio_[tbf][0-9]+_low=} $card] end-2 end]
} -result {{ratio_b0= ratio_f1= ratio_f0=} {ratio_b0_low= ratio_f1_low= ratio_f0_low=}}

test card-1.3 {every segment of the 0.255 mA range, with its own values} -body {
    set card [model::card dac_model {*}[both_ranges]]
    set values [lmap name {rin_low ratio_t8_low ratio_t8} {
        regexp "$name=(\\S+)" $card -> value
        format %.9g $value
    }]
    list [regexp -all {ratio_[tbf][0-9]+_low=} $card] [regexp -all {gout_[tbf][0-9]+_low=} $card] {*}$values
} -result {21 21 60000 1.6 6.4}

test card-2.1 {ranges taken at different out voltages are refused} -body {
    lassign [both_ranges] high low
    dict set low vout0 1.3
    model::card dac_model $high $low
} -returnCodes error -match glob -result {*ranges are taken at 1.5 V and 1.3 V*}

# AGREEMENT
test agreement-1.1 {largest difference and its code} -body {
    model::agreement {0 0.1 -0.2 0.3} {0 0.15 0.1 0.25}
} -result {0.30000000000000004 2}

test agreement-1.2 {the same curves in the other order} -body {
    model::agreement {0 0.15 0.1 0.25} {0 0.1 -0.2 0.3}
} -result {0.30000000000000004 2}

test agreement-2.1 {curves of different length are refused} -body {
    model::agreement {0 1 2} {0 1}
} -returnCodes error -match glob -result {*3 codes against 2*}

# INL IN THE LOW RANGE
# tests/cases/model_ladder_low.txt holds the 22 ladder codes of the 0.255 mA range, 1 uA units, whose segments are
# off by (uA) t2 +0.2, t3 -0.02, t5 -0.18, b3 +0.05, b2 -0.05, b1 +0.01 and b0 -0.01. Full scale is then exactly
# 255 uA at 8 bits, and INL peaks at 0.26 LSB with t2, b3 and b1 on and the others off (8-bit code 42).
proc low_model {{errors {t2 0.2e-6 t3 -0.02e-6 t5 -0.18e-6 b3 0.05e-6 b2 -0.05e-6 b1 0.01e-6 b0 -0.01e-6}}} {
    set codes {}
    set sink {}
    for {set code 0} {$code < 1024} {incr code} {
        set total 0.0
        foreach segment [measure::Segments $code 10] {
            set total [expr {$total + [model::Units $segment] * 1e-6}]
            if {[dict exists $errors $segment]} {
                set total [expr {$total + [dict get $errors $segment]}]
            }
        }
        lappend sink $total
        lappend codes $code
    }
    measure::sweep_codes [dict create code10 $codes sink $sink]
}

proc low_ladder {} {
    measure::sweep_codes [measure::read_columns [file join $::cases model_ladder_low.txt]]
}

test compare_inl-1.1 {a model with the ladder's segments agrees with it} -body {
    set result [model::compare_inl [low_model] [low_ladder]]
    list [format %.9f [dict get $result model]] [format %.9f [dict get $result transistors]] \
        [expr {[dict get $result agreement] < 1e-9}]
} -result {0.260000000 0.260000000 1}

test compare_inl-1.2 {t2 of the model at its nominal 16 uA, largest difference where t2 comes on} -body {
    set result [model::compare_inl [low_model {t3 -0.02e-6 t5 -0.18e-6 b3 0.05e-6 b2 -0.05e-6 b1 0.01e-6 b0 -0.01e-6}] \
        [low_ladder]]
    list [format %.9f [dict get $result agreement]] [dict get $result code]
} -result {0.174882261 32}

# SINE CODES
test sine_codes-1.1 {full scale, first quarter cycle at the top} -body {
    set codes [model::sine_codes 4096 41]
    list [llength $codes] [lindex $codes 0] [tcl::mathfunc::max {*}$codes] [tcl::mathfunc::min {*}$codes]
} -result {4096 128 255 0}

test sine_codes-2.1 {more cycles than the Nyquist limit} -body {
    model::sine_codes 64 32
} -returnCodes error -match glob -result {*cycles '32'*}

# LINE SOURCES
test line_sources-1.1 {one edge for each change of a line, half a period before its code} -body {
    set lines [model::line_sources {0 16 16 0} 10e-6 1e-9]
    lindex $lines [expr {2 * 14}]
} -result {vt1 t1_src 0 pwl(0 0 5e-06 0 5.001e-06 {vddl} 2.5e-05 {vddl} 2.5001e-05 0)}

test line_sources-1.2 {the binary line of bit 0} -body {
    lindex [model::line_sources {1 1 0} 10e-6 1e-9] [expr {2 * 18}]
} -result {vb0 b0_src 0 pwl(0 {vddl} 1.5e-05 {vddl} 1.5001e-05 0)}

test line_sources-1.3 {8-bit codes hold f1 and f0 low} -body {
    lrange [model::line_sources {0 255 0} 10e-6 1e-9] end-3 end
} -result {{vf1 f1_src 0 pwl(0 0)} {rf1 f1_src f1 50} {vf0 f0_src 0 pwl(0 0)} {rf0 f0_src f0 50}}

test line_sources-2.1 {a code out of range is refused} -body {
    model::line_sources {0 256} 10e-6 1e-9
} -returnCodes error -match glob -result {*code '256'*}

cleanupTests
