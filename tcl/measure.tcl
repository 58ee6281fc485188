namespace eval measure {}

# INPUT CHECKS
proc measure::Fail {caller message} {
    return -level 2 -code error -errorcode [list MEASURE $caller] "measure::$caller: $message"
}

proc measure::IsFinite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < inf}
}

proc measure::CheckNumbers {caller name values {minimum 1}} {
    if {[catch {llength $values} count]} {
        Fail $caller "$name is not a list"
    }
    if {$count < $minimum} {
        Fail $caller "$name has $count values, at least $minimum needed"
    }
    set index 0
    foreach value $values {
        if {![IsFinite $value]} {
            Fail $caller "$name entry $index is '$value', not a finite number"
        }
        incr index
    }
}

proc measure::CheckNumber {caller name value} {
    if {![IsFinite $value]} {
        Fail $caller "$name is '$value', not a finite number"
    }
}

# WRDATA FILES
proc measure::read_columns {path} {
    if {$path eq ""} {
        Fail read_columns "no file name given"
    }
    if {![file isfile $path] || ![file readable $path]} {
        Fail read_columns "cannot read '$path'"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set names {}
    set columns {}
    set rows 0
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        # header
        if {[llength $names] == 0} {
            foreach field $fields {
                if {[string is double -strict $field]} {
                    Fail read_columns "'$path' line $number holds numbers where the header of vector names should be"
                }
            }
            if {[llength [lsort -unique $fields]] != [llength $fields]} {
                Fail read_columns "'$path' header repeats a vector name"
            }
            set names $fields
            set columns [lrepeat [llength $names] {}]
            continue
        }

        # data row
        if {[llength $fields] != [llength $names]} {
            Fail read_columns "'$path' line $number has [llength $fields] fields, the header has [llength $names]"
        }
        set column 0
        foreach field $fields {
            if {![IsFinite $field]} {
                Fail read_columns "'$path' line $number field [expr {$column + 1}] is '$field', not a finite number"
            }
            lset columns $column end+1 $field
            incr column
        }
        incr rows
    }

    if {[llength $names] == 0} {
        Fail read_columns "'$path' is empty"
    }
    if {$rows == 0} {
        Fail read_columns "'$path' has a header but no rows"
    }
    set result [dict create]
    foreach name $names values $columns {
        dict set result $name $values
    }
    return $result
}

# WORST VALUES
proc measure::worst {values} {
    CheckNumbers worst values $values
    set worst_value [lindex $values 0]
    set worst_index 0
    set index 0
    foreach value $values {
        if {abs($value) > abs($worst_value)} {
            set worst_value $value
            set worst_index $index
        }
        incr index
    }
    return [list $worst_value $worst_index]
}

proc measure::min_step {values} {
    CheckNumbers min_step values $values 2
    set smallest {}
    set smallest_index 0
    for {set k 1} {$k < [llength $values]} {incr k} {
        set step [expr {[lindex $values $k] - [lindex $values $k-1]}]
        if {$smallest eq "" || $step < $smallest} {
            set smallest $step
            set smallest_index $k
        }
    }
    return [list $smallest $smallest_index]
}

# STATIC LINEARITY
proc measure::CheckBits {caller bits} {
    if {$bits ni {8 10}} {
        Fail $caller "bits '$bits' is not 8 or 10"
    }
}

# The segments that steer to out at a code. At 8 bits t1 to t15 come from the thermometer of code[7:4] and b0 to b3
# from code[3:0]; at 10 bits the same from code[9:6] and code[5:2], and f1 and f0 from code[1:0].
proc measure::Segments {code {bits 8}} {
    set fraction [expr {$bits - 8}]
    set on {}
    for {set j 1} {$j <= ($code >> ($bits - 4))} {incr j} {
        lappend on t$j
    }
    for {set k 0} {$k < 4} {incr k} {
        if {($code >> ($k + $fraction)) & 1} {
            lappend on b$k
        }
    }
    for {set k 0} {$k < $fraction} {incr k} {
        if {($code >> $k) & 1} {
            lappend on f$k
        }
    }
    return $on
}

# Every code's current from codes that each steer one more segment to out than the one before, starting at code 0.
# This holds where each segment's current into out does not depend on what the other segments do, as in DC with out
# and dump held by sources.
proc measure::segment_codes {codes currents {bits 8}} {
    CheckBits segment_codes $bits
    CheckNumbers segment_codes currents $currents 2
    if {[llength $codes] != [llength $currents]} {
        Fail segment_codes "[llength $codes] codes against [llength $currents] currents"
    }
    set top [expr {(1 << $bits) - 1}]
    set previous {}
    set index 0
    foreach code $codes current $currents {
        if {![string is integer -strict $code] || $code < 0 || $code > $top} {
            Fail segment_codes "code '$code' is not an integer from 0 to $top"
        }
        if {$index == 0} {
            if {$code != 0} {
                Fail segment_codes "the first code is $code, not 0"
            }
            set zero $current
        } else {
            set before [Segments $previous $bits]
            set after [Segments $code $bits]
            set added {}
            foreach segment $after {
                if {$segment ni $before} {
                    lappend added $segment
                }
            }
            foreach segment $before {
                if {$segment ni $after} {
                    Fail segment_codes "code $code turns segment $segment back off"
                }
            }
            if {[llength $added] != 1} {
                Fail segment_codes "code $code adds [llength $added] segments to code $previous, not one"
            }
            dict set segment_current [lindex $added 0] [expr {$current - $previous_current}]
        }
        set previous $code
        set previous_current $current
        incr index
    }
    foreach segment [Segments $top $bits] {
        if {![dict exists $segment_current $segment]} {
            Fail segment_codes "no code measures segment $segment"
        }
    }
    set result {}
    for {set code 0} {$code <= $top} {incr code} {
        set total $zero
        foreach segment [Segments $code $bits] {
            set total [expr {$total + [dict get $segment_current $segment]}]
        }
        lappend result $total
    }
    return $result
}

# Currents of every code from the columns of a linearity sweep. code10 holds 10-bit codes and dac_code 8-bit ones; a
# sweep of every code is taken as it is and a ladder is built up from its segment currents. The 8-bit code c is the
# 10-bit code 4c, with f1 and f0 off.
proc measure::sweep_codes {columns} {
    if {[dict exists $columns code10]} {
        set bits 10
        set values [dict get $columns code10]
    } elseif {[dict exists $columns dac_code]} {
        set bits 8
        set values [dict get $columns dac_code]
    } else {
        Fail sweep_codes "no column code10 or dac_code"
    }
    if {![dict exists $columns sink]} {
        Fail sweep_codes "no column sink"
    }
    CheckNumbers sweep_codes codes $values 2
    set codes {}
    foreach value $values {
        if {abs($value - round($value)) > 1e-6} {
            Fail sweep_codes "code $value is not an integer"
        }
        lappend codes [expr {round($value)}]
    }
    set measured [dict get $columns sink]

    set every {}
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        lappend every $code
    }
    if {$codes eq $every} {
        CheckNumbers sweep_codes currents $measured [llength $every]
        set sink $measured
    } else {
        set sink [segment_codes $codes $measured $bits]
    }
    set sink8 {}
    for {set code 0} {$code < [llength $sink]} {incr code [expr {1 << ($bits - 8)}]} {
        lappend sink8 [lindex $sink $code]
    }
    return [dict create bits $bits codes $codes sink $sink sink8 $sink8]
}

proc measure::endpoint_fit {currents} {
    CheckNumbers endpoint_fit currents $currents 3
    set count [llength $currents]
    set first [lindex $currents 0]
    set lsb [expr {([lindex $currents end] - $first) / ($count - 1.0)}]
    if {$lsb == 0.0 || ![IsFinite $lsb]} {
        Fail endpoint_fit "LSB is $lsb, the end points must differ"
    }

    set inl {}
    set dnl {}
    for {set k 0} {$k < $count} {incr k} {
        set current [lindex $currents $k]
        lappend inl [expr {($current - $first) / $lsb - $k}]
        if {$k > 0} {
            lappend dnl [expr {($current - [lindex $currents $k-1]) / $lsb - 1.0}]
        }
    }

    lassign [worst $inl] inl_max inl_code
    lassign [worst $dnl] dnl_max dnl_index
    return [dict create lsb $lsb inl $inl dnl $dnl \
        inl_max $inl_max inl_code $inl_code dnl_max $dnl_max dnl_code [expr {$dnl_index + 1}]]
}

proc measure::fs_error_pct {full_scale reference ratio} {
    CheckNumber fs_error_pct full_scale $full_scale
    CheckNumber fs_error_pct reference $reference
    CheckNumber fs_error_pct ratio $ratio
    set ideal [expr {double($ratio) * $reference}]
    if {$ideal == 0.0} {
        Fail fs_error_pct "ratio times reference is zero"
    }
    return [expr {100.0 * ($full_scale / $ideal - 1.0)}]
}

# OUTPUT RESISTANCE
proc measure::rout_slope {volts amps from to} {
    CheckNumbers rout_slope volts $volts
    CheckNumbers rout_slope amps $amps
    CheckNumber rout_slope from $from
    CheckNumber rout_slope to $to
    if {[llength $volts] != [llength $amps]} {
        Fail rout_slope "volts has [llength $volts] values and amps has [llength $amps]"
    }

    set xs {}
    set ys {}
    foreach v $volts i $amps {
        if {$v >= $from && $v <= $to} {
            lappend xs $v
            lappend ys $i
        }
    }
    set count [llength $xs]
    if {$count < 3} {
        Fail rout_slope "$count points between $from and $to V, at least 3 needed"
    }

    set x_mean [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
        set sxx [expr {$sxx + ($x - $x_mean) ** 2}]
    }
    if {$sxx == 0.0} {
        Fail rout_slope "every point between $from and $to V has the same voltage"
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope == 0.0} {
        Fail rout_slope "slope is zero, the output resistance is unbounded"
    }
    return [expr {1.0 / $slope}]
}

# COMPLIANCE
# Change of the full-scale current over a sweep of out, in LSB of the current at the given voltage over the number of
# steps to full scale. The sweep's point nearest that voltage gives the LSB.
proc measure::fs_change {volts amps at steps} {
    CheckNumbers fs_change volts $volts 2
    CheckNumbers fs_change amps $amps 2
    CheckNumber fs_change at $at
    if {![string is integer -strict $steps] || $steps < 1} {
        Fail fs_change "steps '$steps' is not a positive integer"
    }
    if {[llength $volts] != [llength $amps]} {
        Fail fs_change "volts has [llength $volts] values and amps has [llength $amps]"
    }
    set first [tcl::mathfunc::min {*}$volts]
    set last [tcl::mathfunc::max {*}$volts]
    if {$at < $first || $at > $last} {
        Fail fs_change "sweep from $first to $last V does not reach $at V"
    }

    set nearest 0
    for {set index 0} {$index < [llength $volts]} {incr index} {
        if {abs([lindex $volts $index] - $at) < abs([lindex $volts $nearest] - $at)} {
            set nearest $index
        }
    }
    set full_scale [lindex $amps $nearest]
    if {$full_scale <= 0} {
        Fail fs_change "current at [lindex $volts $nearest] V is $full_scale, no full-scale current"
    }
    set lsb [expr {$full_scale / double($steps)}]
    set low [tcl::mathfunc::min {*}$amps]
    set high [tcl::mathfunc::max {*}$amps]
    return [dict create full_scale $full_scale lsb $lsb change_lsb [expr {($high - $low) / $lsb}]]
}

# SETTLING
proc measure::settle_time {times values final tolerance start} {
    CheckNumbers settle_time times $times 2
    CheckNumbers settle_time values $values 2
    CheckNumber settle_time final $final
    CheckNumber settle_time tolerance $tolerance
    CheckNumber settle_time start $start
    if {[llength $times] != [llength $values]} {
        Fail settle_time "times has [llength $times] values and values has [llength $values]"
    }
    if {$tolerance <= 0} {
        Fail settle_time "tolerance is $tolerance, it must be positive"
    }
    for {set k 1} {$k < [llength $times]} {incr k} {
        if {[lindex $times $k] < [lindex $times $k-1]} {
            Fail settle_time "times fall at index $k"
        }
    }
    if {[lindex $times end] < $start} {
        Fail settle_time "data ends at [lindex $times end], before the start at $start"
    }
    if {[lindex $times 0] > $start} {
        Fail settle_time "data begins at [lindex $times 0], after the start at $start"
    }

    # Resample at start, so a crossing inside the first interval is interpolated.
    set ts [list $start]
    set vs {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t $times v $values {
        if {$t <= $start} {
            set previous_t $t
            set previous_v $v
            continue
        }
        if {[llength $vs] == 0} {
            lappend vs [expr {$previous_v + ($v - $previous_v) * ($start - $previous_t) / ($t - $previous_t)}]
        }
        lappend ts $t
        lappend vs $v
    }
    if {[llength $vs] == 0} {
        lappend vs $previous_v
    }

    set last_out -1
    for {set k 0} {$k < [llength $vs]} {incr k} {
        if {abs([lindex $vs $k] - $final) > $tolerance} {
            set last_out $k
        }
    }
    if {$last_out == [llength $vs] - 1} {
        Fail settle_time "value [lindex $vs end] at the end is outside $final +- $tolerance"
    }
    if {$last_out < 0} {
        return 0.0
    }

    set t0 [lindex $ts $last_out]
    set v0 [lindex $vs $last_out]
    set t1 [lindex $ts $last_out+1]
    set v1 [lindex $vs $last_out+1]
    set edge [expr {$v0 > $final ? $final + $tolerance : $final - $tolerance}]
    return [expr {$t0 + ($edge - $v0) / ($v1 - $v0) * ($t1 - $t0) - $start}]
}

# WAVEFORM SAMPLES
proc measure::CheckWaveform {caller times values} {
    CheckNumbers $caller times $times 2
    CheckNumbers $caller values $values 2
    if {[llength $times] != [llength $values]} {
        Fail $caller "times has [llength $times] values and values has [llength $values]"
    }
    for {set k 1} {$k < [llength $times]} {incr k} {
        if {[lindex $times $k] < [lindex $times $k-1]} {
            Fail $caller "times fall at index $k"
        }
    }
}

proc measure::Interpolate {times values at} {
    set k 1
    while {[lindex $times $k] < $at} {
        incr k
    }
    set t0 [lindex $times $k-1]
    set t1 [lindex $times $k]
    set v0 [lindex $values $k-1]
    set v1 [lindex $values $k]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * double($at - $t0) / ($t1 - $t0)}]
}

# Mean of a piecewise-linear waveform over from..to, so unequal time steps weigh by their length.
proc measure::window_mean {times values from to} {
    CheckWaveform window_mean $times $values
    CheckNumber window_mean from $from
    CheckNumber window_mean to $to
    if {$to <= $from} {
        Fail window_mean "window $from to $to is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        Fail window_mean "window $from to $to is outside the data, [lindex $times 0] to [lindex $times end]"
    }
    set points [list [list $from [Interpolate $times $values $from]]]
    foreach t $times v $values {
        if {$t > $from && $t < $to} {
            lappend points [list $t $v]
        }
    }
    lappend points [list $to [Interpolate $times $values $to]]
    set area 0.0
    for {set k 1} {$k < [llength $points]} {incr k} {
        lassign [lindex $points $k-1] t0 v0
        lassign [lindex $points $k] t1 v1
        set area [expr {$area + ($t1 - $t0) * ($v0 + $v1) / 2}]
    }
    return [expr {$area / double($to - $from)}]
}

# Highest level of a piecewise-linear waveform over from..to and the time it is reached. The ends are interpolated,
# so a sample beyond either end is not taken.
proc measure::window_peak {times values from to} {
    CheckWaveform window_peak $times $values
    CheckNumber window_peak from $from
    CheckNumber window_peak to $to
    if {$to <= $from} {
        Fail window_peak "window $from to $to is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        Fail window_peak "window $from to $to is outside the data, [lindex $times 0] to [lindex $times end]"
    }
    set peak [Interpolate $times $values $from]
    set at $from
    foreach t $times v $values {
        if {$t > $from && $t < $to && $v > $peak} {
            set peak $v
            set at $t
        }
    }
    set last [Interpolate $times $values $to]
    if {$last > $peak} {
        set peak $last
        set at $to
    }
    return [list $peak $at]
}

# Largest voltage between any two of the named waveforms, all on the same time points: the volts, the name of the
# higher node, the name of the lower and the sample index.
proc measure::largest_difference {waveforms} {
    if {[catch {dict size $waveforms} count] || $count < 2} {
        Fail largest_difference "needs at least two named waveforms"
    }
    set names [dict keys $waveforms]
    set length [llength [dict get $waveforms [lindex $names 0]]]
    foreach name $names {
        set values [dict get $waveforms $name]
        CheckNumbers largest_difference $name $values
        if {[llength $values] != $length} {
            Fail largest_difference "$name has [llength $values] values, [lindex $names 0] has $length"
        }
    }

    set worst [list -1 {} {} -1]
    for {set i 0} {$i < $count} {incr i} {
        set first [lindex $names $i]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set second [lindex $names $j]
            set index 0
            foreach a [dict get $waveforms $first] b [dict get $waveforms $second] {
                set volts [expr {abs($a - $b)}]
                if {$volts > [lindex $worst 0]} {
                    set worst [expr {$a >= $b ? [list $volts $first $second $index] : [list $volts $second $first $index]}]
                }
                incr index
            }
        }
    }
    return $worst
}

# First time the waveform reaches level, from either side.
proc measure::first_crossing {times values level} {
    CheckWaveform first_crossing $times $values
    CheckNumber first_crossing level $level
    set side [expr {[lindex $values 0] >= $level}]
    if {[lindex $values 0] == $level} {
        return [lindex $times 0]
    }
    for {set k 1} {$k < [llength $values]} {incr k} {
        set v [lindex $values $k]
        if {($v >= $level) != $side || $v == $level} {
            set t0 [lindex $times $k-1]
            set v0 [lindex $values $k-1]
            return [expr {$t0 + ([lindex $times $k] - $t0) * double($level - $v0) / ($v - $v0)}]
        }
    }
    Fail first_crossing "values never reach $level"
}

# Last time before the given time at which the waveform crosses level, from either side.
proc measure::last_crossing {times values level before} {
    CheckWaveform last_crossing $times $values
    CheckNumber last_crossing level $level
    CheckNumber last_crossing before $before
    set found {}
    for {set k 1} {$k < [llength $values] && [lindex $times $k-1] < $before} {incr k} {
        set v0 [lindex $values $k-1]
        set v1 [lindex $values $k]
        if {($v0 < $level) == ($v1 < $level)} {
            continue
        }
        set t0 [lindex $times $k-1]
        set crossing [expr {$t0 + ([lindex $times $k] - $t0) * double($level - $v0) / ($v1 - $v0)}]
        if {$crossing < $before} {
            set found $crossing
        }
    }
    if {$found eq ""} {
        Fail last_crossing "values do not cross $level before $before"
    }
    return $found
}

# SPECTRUM
# Radix-2 transform of a complex record whose length is a power of two, in place after a bit-reversed copy.
proc measure::Fft {real imaginary} {
    set count [llength $real]

    # bit-reversed order
    set reversed 0
    for {set index 0} {$index < $count} {incr index} {
        if {$index < $reversed} {
            set swap [lindex $real $index]
            lset real $index [lindex $real $reversed]
            lset real $reversed $swap
            set swap [lindex $imaginary $index]
            lset imaginary $index [lindex $imaginary $reversed]
            lset imaginary $reversed $swap
        }
        set bit [expr {$count >> 1}]
        while {$bit > 0 && ($reversed & $bit)} {
            set reversed [expr {$reversed ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set reversed [expr {$reversed | $bit}]
    }

    # twiddle factors
    set cosines {}
    set sines {}
    set step [expr {-2.0 * acos(-1.0) / $count}]
    for {set index 0} {$index < $count / 2} {incr index} {
        lappend cosines [expr {cos($step * $index)}]
        lappend sines [expr {sin($step * $index)}]
    }

    # butterflies
    for {set size 2} {$size <= $count} {set size [expr {2 * $size}]} {
        set half [expr {$size / 2}]
        set stride [expr {$count / $size}]
        for {set start 0} {$start < $count} {incr start $size} {
            for {set k 0} {$k < $half} {incr k} {
                set w_real [lindex $cosines [expr {$k * $stride}]]
                set w_imaginary [lindex $sines [expr {$k * $stride}]]
                set top [expr {$start + $k}]
                set bottom [expr {$top + $half}]
                set b_real [lindex $real $bottom]
                set b_imaginary [lindex $imaginary $bottom]
                set t_real [expr {$w_real * $b_real - $w_imaginary * $b_imaginary}]
                set t_imaginary [expr {$w_real * $b_imaginary + $w_imaginary * $b_real}]
                set a_real [lindex $real $top]
                set a_imaginary [lindex $imaginary $top]
                lset real $bottom [expr {$a_real - $t_real}]
                lset imaginary $bottom [expr {$a_imaginary - $t_imaginary}]
                lset real $top [expr {$a_real + $t_real}]
                lset imaginary $top [expr {$a_imaginary + $t_imaginary}]
            }
        }
    }
    return [list $real $imaginary]
}

# Spurious-free dynamic range of a coherently sampled tone, with no window. Every bin other than the fundamental's
# counts as a spur, so a record that is not coherent shows its own leakage as spurs.
proc measure::sfdr {samples args} {
    CheckNumbers sfdr samples $samples 8
    set count [llength $samples]
    if {$count & ($count - 1)} {
        Fail sfdr "samples has $count values, not a power of two"
    }
    if {[llength $args] % 2} {
        Fail sfdr "option '[lindex $args end]' has no value"
    }
    set bin {}
    foreach {option value} $args {
        switch -- $option {
            -bin {
                if {![string is integer -strict $value] || $value < 1 || $value >= $count / 2} {
                    Fail sfdr "bin '$value' is not an integer from 1 to [expr {$count / 2 - 1}]"
                }
                set bin $value
            }
            default {
                Fail sfdr "unknown option '$option', should be -bin"
            }
        }
    }
    if {[tcl::mathfunc::min {*}$samples] == [tcl::mathfunc::max {*}$samples]} {
        Fail sfdr "every sample is [lindex $samples 0], the record holds no tone"
    }

    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set centred [lmap value $samples {expr {$value - $mean}}]
    lassign [Fft $centred [lrepeat $count 0.0]] real imaginary

    # One-sided power, so a tone of amplitude A reads A^2/2 in its bin. The Nyquist bin has no mirror image.
    set half [expr {$count / 2}]
    set powers {}
    for {set k 0} {$k <= $half} {incr k} {
        set scale [expr {$k == 0 || $k == $half ? 1.0 : 2.0}]
        lappend powers [expr {$scale * ([lindex $real $k] ** 2 + [lindex $imaginary $k] ** 2) / double($count) ** 2}]
    }

    if {$bin eq ""} {
        set bin 1
        for {set k 2} {$k < $half} {incr k} {
            if {[lindex $powers $k] > [lindex $powers $bin]} {
                set bin $k
            }
        }
    }
    set fundamental [lindex $powers $bin]
    if {$fundamental == 0.0} {
        Fail sfdr "bin $bin holds no power, the record holds no tone"
    }

    set spur_bin [expr {$bin == 1 ? 2 : 1}]
    for {set k 1} {$k <= $half} {incr k} {
        if {$k != $bin && [lindex $powers $k] > [lindex $powers $spur_bin]} {
            set spur_bin $k
        }
    }

    # Empty bins read -400 dBc, so an exact record still gives finite numbers.
    set spectrum [lmap power $powers {
        expr {10.0 * log10(max($power, 1e-40 * $fundamental) / $fundamental)}
    }]
    set spur [lindex $spectrum $spur_bin]
    return [dict create sfdr_dbc [expr {-$spur}] fundamental_bin $bin spur_bin $spur_bin spur_dbc $spur \
        amplitude [expr {sqrt(2.0 * $fundamental)}] mean $mean spectrum_dbc $spectrum]
}
