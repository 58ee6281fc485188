namespace eval model {
    # Segment lines in the port order of dac_core
    variable segments {t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 f1 f0}
    variable units {t 16 b3 8 b2 4 b1 2 b0 1 f1 0.5 f0 0.25}
}

proc model::Fail {caller message} {
    return -level 2 -code error -errorcode [list MODEL $caller] "model::$caller: $message"
}

proc model::Units {segment} {
    variable units
    if {[string index $segment 0] eq "t"} {
        return [dict get $units t]
    }
    return [dict get $units $segment]
}

# PARAMETERS FROM THE BLOCK SIMULATIONS
# columns: state (0 for every segment off, k for the k-th segment alone), volts (out), sink, reference and pin, one
# row for each state at each out voltage.
proc model::parameters {columns vout0} {
    variable segments
    foreach name {state volts sink reference pin} {
        if {![dict exists $columns $name]} {
            Fail parameters "no column '$name'"
        }
        measure::CheckNumbers parameters $name [dict get $columns $name]
    }
    set count [llength $segments]
    set table {}
    foreach state [dict get $columns state] volts [dict get $columns volts] sink [dict get $columns sink] \
        reference [dict get $columns reference] pin [dict get $columns pin] {
        if {abs($state - round($state)) > 1e-6 || round($state) < 0 || round($state) > $count} {
            Fail parameters "state $state is not an integer from 0 to $count"
        }
        set key [list [expr {round($state)}] [format %.4f $volts]]
        if {[dict exists $table $key]} {
            Fail parameters "state [lindex $key 0] at [lindex $key 1] V appears twice"
        }
        dict set table $key [list $sink $reference $pin]
    }
    set all_volts {}
    dict for {key value} $table {
        if {[lindex $key 1] ni $all_volts} {
            lappend all_volts [lindex $key 1]
        }
    }
    set all_volts [lsort -real $all_volts]
    set middle [format %.4f $vout0]
    if {$middle ni $all_volts} {
        Fail parameters "no point at out = $vout0 V"
    }
    if {[llength $all_volts] < 3} {
        Fail parameters "[llength $all_volts] out voltages, at least 3 needed for a slope"
    }
    for {set state 0} {$state <= $count} {incr state} {
        foreach volts $all_volts {
            if {![dict exists $table [list $state $volts]]} {
                Fail parameters "state $state has no point at $volts V"
            }
        }
    }

    lassign [dict get $table [list 0 $middle]] zero reference pin
    if {$reference <= 0.0} {
        Fail parameters "reference current is $reference A"
    }
    set result [dict create rin [expr {$pin / $reference}] vout0 $vout0]
    set total 0.0
    set unit_sum 0.0
    set unit_count 0
    set full_scale [measure::Segments 255]
    set state 0
    foreach segment $segments {
        incr state
        set currents {}
        foreach volts $all_volts {
            lappend currents [expr {[lindex [dict get $table [list $state $volts]] 0] \
                - [lindex [dict get $table [list 0 $volts]] 0]}]
        }
        lassign [dict get $table [list $state $middle]] sink reference
        set current [expr {$sink - $zero}]
        if {$current <= 0.0} {
            Fail parameters "segment $segment sinks $current A at $vout0 V"
        }
        set rout [measure::rout_slope $all_volts $currents [lindex $all_volts 0] [lindex $all_volts end]]
        if {$rout <= 0.0} {
            Fail parameters "segment $segment has a negative output resistance, $rout ohm"
        }
        dict set result ratio_$segment [expr {$current / $reference}]
        dict set result gout_$segment [expr {1.0 / $rout}]
        dict set result current_$segment $current

        # full scale and unit of 8 bits
        if {$segment in $full_scale} {
            set total [expr {$total + 1.0 / $rout}]
            set unit_sum [expr {$unit_sum + $current}]
            incr unit_count [Units $segment]
        }
    }
    dict set result gout_total $total
    dict set result unit [expr {$unit_sum / $unit_count}]
    return $result
}

# MODEL CARD
# high and low are the parameters of the 1.02 mA and the 0.255 mA range, taken at the same out voltage.
proc model::card {name high low} {
    variable segments
    if {[dict get $high vout0] != [dict get $low vout0]} {
        Fail card "the ranges are taken at [dict get $high vout0] V and [dict get $low vout0] V"
    }
    set line ".model $name dac_core_model rin=[dict get $high rin] vout0=[dict get $high vout0]"
    foreach segment $segments {
        append line "\n+ ratio_$segment=[dict get $high ratio_$segment]\
            gout_$segment=[dict get $high gout_$segment]"
    }
    append line "\n+ rin_low=[dict get $low rin]"
    foreach segment $segments {
        append line "\n+ ratio_${segment}_low=[dict get $low ratio_$segment]\
            gout_${segment}_low=[dict get $low gout_$segment]"
    }
    return $line
}

# INL AGREEMENT
proc model::agreement {first second} {
    measure::CheckNumbers agreement first $first
    measure::CheckNumbers agreement second $second
    if {[llength $first] != [llength $second]} {
        Fail agreement "[llength $first] codes against [llength $second]"
    }
    set largest -1.0
    set largest_code 0
    set code 0
    foreach a $first b $second {
        set difference [expr {abs($a - $b)}]
        if {$difference > $largest} {
            set largest $difference
            set largest_code $code
        }
        incr code
    }
    return [list $largest $largest_code]
}

# 8-BIT INL OF THE MODEL AGAINST THE TRANSISTORS
# Both are sweeps as measure::sweep_codes returns them, so either may be a ladder built up from its segment currents.
proc model::compare_inl {model transistors} {
    set model_fit [measure::endpoint_fit [dict get $model sink8]]
    set transistor_fit [measure::endpoint_fit [dict get $transistors sink8]]
    lassign [agreement [dict get $model_fit inl] [dict get $transistor_fit inl]] difference code
    return [dict create model [expr {abs([dict get $model_fit inl_max])}] \
        transistors [expr {abs([dict get $transistor_fit inl_max])}] agreement $difference code $code]
}

# FULL-SCALE SINE
proc model::sine_codes {count cycles} {
    if {![string is integer -strict $count] || $count < 8} {
        Fail sine_codes "count '$count' is not an integer of at least 8"
    }
    if {![string is integer -strict $cycles] || $cycles < 1 || 2 * $cycles >= $count} {
        Fail sine_codes "cycles '$cycles' must lie between 1 and half the count"
    }
    set pi [expr {acos(-1)}]
    set codes {}
    for {set k 0} {$k < $count} {incr k} {
        lappend codes [expr {round(127.5 + 127.5 * sin(2 * $pi * $cycles * $k / $count))}]
    }
    return $codes
}

# Piecewise-linear line sources for a code sequence: code k is held from (k - 1/2) to (k + 1/2) periods, each line
# fed through 50 ohm. The codes are 8-bit ones, so f1 and f0 stay low.
proc model::line_sources {codes period edge} {
    variable segments
    set lines {}
    foreach segment $segments {
        set level -1
        set points {}
        set index 0
        foreach code $codes {
            if {![string is integer -strict $code] || $code < 0 || $code > 255} {
                Fail line_sources "code '$code' is not an integer from 0 to 255"
            }
            set wanted [expr {$segment in [measure::Segments $code] ? 1 : 0}]
            if {$index == 0} {
                lappend points 0 [expr {$wanted ? "{vddl}" : 0}]
            } elseif {$wanted != $level} {
                set start [expr {($index - 0.5) * $period}]
                lappend points [format %.10g $start] [expr {$level ? "{vddl}" : 0}] \
                    [format %.10g [expr {$start + $edge}]] [expr {$wanted ? "{vddl}" : 0}]
            }
            set level $wanted
            incr index
        }
        lappend lines "v$segment ${segment}_src 0 pwl([join $points { }])" "r$segment ${segment}_src $segment 50"
    }
    return $lines
}
