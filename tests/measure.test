package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]
set cases [file join $here cases]

# Numbers match when every element agrees to 1e-9 relative, or 1e-12 absolute.
proc close_to {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-9 * abs($e) + 1e-12} {
            return 0
        }
    }
    return 1
}
customMatch close close_to

# Values of a dictionary in the order named.
proc pick {figures names} {
    lmap name $names {dict get $figures $name}
}

# Ramp of 16 codes, 4 uA LSB on a 2 uA offset. Code 5 is pulled down by 0.2 LSB
# and code 6 by 0.45 LSB, so INL peaks at code 6 and DNL at code 7.
proc dict_get_default {dictionary key default} {
    expr {[dict exists $dictionary $key] ? [dict get $dictionary $key] : $default}
}
proc bent_ramp {{sign 1}} {
    set currents {}
    for {set k 0} {$k < 16} {incr k} {
        set bend [dict_get_default {5 -0.2 6 -0.45} $k 0.0]
        lappend currents [expr {$sign * (2e-6 + 4e-6 * ($k + $bend))}]
    }
    return $currents
}

# READ_COLUMNS
test read_columns-1.1 {vector names from the header of an ngspice file} -body {
    dict keys [measure::read_columns [file join $cases wrdata_resistor.txt]]
} -result {v-sweep v(in) i(vin)}

test read_columns-1.2 {current column of a 1 kohm sweep} -body {
    dict get [measure::read_columns [file join $cases wrdata_resistor.txt]] i(vin)
} -match close -result {0 -2.5e-4 -5e-4 -7.5e-4 -1e-3}

test read_columns-1.3 {sweep column keeps its order} -body {
    dict get [measure::read_columns [file join $cases wrdata_resistor.txt]] v-sweep
} -match close -result {0 0.25 0.5 0.75 1.0}

test read_columns-2.1 {missing file} -body {
    measure::read_columns [file join $cases wrdata_absent.txt]
} -returnCodes error -match glob -result {measure::read_columns: cannot read *wrdata_absent.txt'}

test read_columns-2.2 {empty file} -body {
    measure::read_columns [file join $cases wrdata_empty.txt]
} -returnCodes error -match glob -result {measure::read_columns: *wrdata_empty.txt' is empty}

test read_columns-2.3 {numbers where the header should be} -body {
    measure::read_columns [file join $cases wrdata_no_header.txt]
} -returnCodes error -match glob -result {measure::read_columns: *line 1 holds numbers where the header*}

test read_columns-2.4 {header without rows} -body {
    measure::read_columns [file join $cases wrdata_header_only.txt]
} -returnCodes error -match glob -result {measure::read_columns: *has a header but no rows}

test read_columns-2.5 {row with a field missing} -body {
    measure::read_columns [file join $cases wrdata_short_row.txt]
} -returnCodes error -match glob -result {measure::read_columns: *line 3 has 2 fields, the header has 3}

test read_columns-2.6 {letter O in place of a zero} -body {
    measure::read_columns [file join $cases wrdata_garbled_field.txt]
} -returnCodes error -match glob -result {measure::read_columns: *line 3 field 2 is '2.5000O000e-01', not a finite number}

test read_columns-2.7 {nan from a failed simulation} -body {
    measure::read_columns [file join $cases wrdata_nan_field.txt]
} -returnCodes error -match glob -result {measure::read_columns: *line 2 field 3 is 'nan', not a finite number}

test read_columns-2.8 {no file name} -body {
    measure::read_columns ""
} -returnCodes error -result {measure::read_columns: no file name given}

# ENDPOINT_FIT
test endpoint_fit-1.1 {LSB of the bent ramp} -body {
    dict get [measure::endpoint_fit [bent_ramp]] lsb
} -match close -result 4e-6

test endpoint_fit-1.2 {INL of the bent ramp} -body {
    dict get [measure::endpoint_fit [bent_ramp]] inl
} -match close -result {0 0 0 0 0 -0.2 -0.45 0 0 0 0 0 0 0 0 0}

test endpoint_fit-1.3 {DNL of the bent ramp, codes 1 to 15} -body {
    dict get [measure::endpoint_fit [bent_ramp]] dnl
} -match close -result {0 0 0 0 -0.2 -0.25 0.45 0 0 0 0 0 0 0 0}

test endpoint_fit-1.4 {INL peak, sign and code} -body {
    set fit [measure::endpoint_fit [bent_ramp]]
    list [dict get $fit inl_max] [dict get $fit inl_code]
} -match close -result {-0.45 6}

test endpoint_fit-1.5 {DNL peak, sign and code} -body {
    set fit [measure::endpoint_fit [bent_ramp]]
    list [dict get $fit dnl_max] [dict get $fit dnl_code]
} -match close -result {0.45 7}

test endpoint_fit-1.6 {negative sink currents give the same INL} -body {
    dict get [measure::endpoint_fit [bent_ramp -1]] inl
} -match close -result {0 0 0 0 0 -0.2 -0.45 0 0 0 0 0 0 0 0 0}

test endpoint_fit-1.7 {negative sink currents give a negative LSB} -body {
    dict get [measure::endpoint_fit [bent_ramp -1]] lsb
} -match close -result -4e-6

test endpoint_fit-1.8 {gain error alone leaves INL at zero} -body {
    dict get [measure::endpoint_fit {1e-6 3e-6 5e-6 7e-6}] inl_max
} -match close -result 0

test endpoint_fit-2.1 {two codes are too few} -body {
    measure::endpoint_fit {0 1}
} -returnCodes error -result {measure::endpoint_fit: currents has 2 values, at least 3 needed}

test endpoint_fit-2.2 {equal end points} -body {
    measure::endpoint_fit {1e-6 2e-6 1e-6}
} -returnCodes error -match glob -result {measure::endpoint_fit: LSB is 0.0*}

test endpoint_fit-2.3 {text among the currents} -body {
    measure::endpoint_fit {0 1e-6 abc 3e-6}
} -returnCodes error -result {measure::endpoint_fit: currents entry 2 is 'abc', not a finite number}

test endpoint_fit-2.4 {infinite current} -body {
    measure::endpoint_fit {0 1e-6 2e-6 inf}
} -returnCodes error -result {measure::endpoint_fit: currents entry 3 is 'inf', not a finite number}

# WORST
test worst-1.1 {negative peak after a smaller positive} -body {
    measure::worst {0.2 -0.5}
} -match close -result {-0.5 1}

test worst-1.2 {negative peak before a smaller positive} -body {
    measure::worst {-0.5 0.2}
} -match close -result {-0.5 0}

test worst-1.3 {positive peak before a smaller negative} -body {
    measure::worst {0.5 -0.2}
} -match close -result {0.5 0}

test worst-1.4 {positive peak after a smaller negative} -body {
    measure::worst {-0.2 0.5}
} -match close -result {0.5 1}

test worst-1.5 {peak in the middle} -body {
    measure::worst {0.1 -0.3 0.7 0.2}
} -match close -result {0.7 2}

test worst-2.1 {empty list} -body {
    measure::worst {}
} -returnCodes error -result {measure::worst: values has 0 values, at least 1 needed}

# FS_ERROR_PCT
test fs_error_pct-1.1 {full scale 1 % above 102 times 10 uA} -body {
    measure::fs_error_pct 1.0302e-3 10e-6 102
} -match close -result 1.0

test fs_error_pct-1.2 {full scale 2 % below} -body {
    measure::fs_error_pct 0.9996e-3 10e-6 102
} -match close -result -2.0

test fs_error_pct-2.1 {zero ratio} -body {
    measure::fs_error_pct 1e-3 10e-6 0
} -returnCodes error -result {measure::fs_error_pct: ratio times reference is zero}

test fs_error_pct-2.2 {missing reference} -body {
    measure::fs_error_pct 1e-3 "" 102
} -returnCodes error -result {measure::fs_error_pct: reference is '', not a finite number}

# ROUT_SLOPE
# 2 Mohm between 1 and 3 V, with a steep knee below 1 V that must stay out of the fit.
set volts {0.0 0.5 1.0 1.5 2.0 2.5 3.0}
set amps {}
foreach v $volts {
    lappend amps [expr {$v < 1.0 ? 1e-3 * $v : 1e-3 + ($v - 1.0) / 2e6}]
}

test rout_slope-1.1 {2 Mohm above the knee} -body {
    measure::rout_slope $volts $amps 1.0 3.0
} -match close -result 2e6

test rout_slope-1.2 {current falling with voltage gives a negative resistance} -body {
    measure::rout_slope $volts [lmap i $amps {expr {2e-3 - $i}}] 1.0 3.0
} -match close -result -2e6

# The scatter is orthogonal to the line, so the fit gives 1 Mohm, where the end points alone would give 1.07 Mohm.
test rout_slope-1.3 {least squares through scattered points} -body {
    measure::rout_slope {1 2 3 4} {1.1e-6 1.7e-6 3.3e-6 3.9e-6} 0 5
} -match close -result 1e6

test rout_slope-2.1 {two points in the window} -body {
    measure::rout_slope $volts $amps 2.2 3.0
} -returnCodes error -result {measure::rout_slope: 2 points between 2.2 and 3.0 V, at least 3 needed}

test rout_slope-2.2 {flat current} -body {
    measure::rout_slope {1 2 3} {1e-3 1e-3 1e-3} 1 3
} -returnCodes error -result {measure::rout_slope: slope is zero, the output resistance is unbounded}

test rout_slope-2.3 {lists of different length} -body {
    measure::rout_slope {1 2 3} {1e-3 2e-3} 1 3
} -returnCodes error -result {measure::rout_slope: volts has 3 values and amps has 2}

# FS_CHANGE
test fs_change-1.1 {lowest current first} -body {
    set change [measure::fs_change {0.8 1.5 2.7} {1.019e-3 1.02e-3 1.0204e-3} 1.5 255]
    pick $change {full_scale lsb change_lsb}
} -match close -result {1.02e-3 4e-6 0.35}

test fs_change-1.2 {highest current first} -body {
    dict get [measure::fs_change {0.8 1.5 2.7} {1.0204e-3 1.02e-3 1.019e-3} 1.5 255] change_lsb
} -match close -result 0.35

test fs_change-1.3 {both extremes inside the sweep} -body {
    dict get [measure::fs_change {0.8 1.0 1.5 2.0 2.7} {1.0201e-3 1.0192e-3 1.02e-3 1.0206e-3 1.0203e-3} 1.5 255] \
        change_lsb
} -match close -result 0.35

test fs_change-1.4 {LSB from the point nearest 1.5 V, low range} -body {
    pick [measure::fs_change {0.8 1.45 1.62 2.7} {254e-6 255e-6 256e-6 257e-6} 1.5 255] {full_scale lsb change_lsb}
} -match close -result {255e-6 1e-6 3.0}

test fs_change-1.5 {sweep from the top down} -body {
    dict get [measure::fs_change {2.7 1.5 0.8} {1.0204e-3 1.02e-3 1.019e-3} 1.5 255] lsb
} -match close -result 4e-6

test fs_change-2.1 {lists of different length} -body {
    measure::fs_change {0.8 1.5 2.7} {1e-3 1e-3} 1.5 255
} -returnCodes error -result {measure::fs_change: volts has 3 values and amps has 2}

test fs_change-2.2 {sweep that stops short of 1.5 V} -body {
    measure::fs_change {0.8 1.0 1.2} {1e-3 1e-3 1e-3} 1.5 255
} -returnCodes error -result {measure::fs_change: sweep from 0.8 to 1.2 V does not reach 1.5 V}

test fs_change-2.3 {no current at 1.5 V} -body {
    measure::fs_change {0.8 1.5 2.7} {1e-3 0.0 1e-3} 1.5 255
} -returnCodes error -result {measure::fs_change: current at 1.5 V is 0.0, no full-scale current}

test fs_change-2.4 {garbled current} -body {
    measure::fs_change {0.8 1.5 2.7} {1e-3 1e-3 l.02e-3} 1.5 255
} -returnCodes error -result {measure::fs_change: amps entry 2 is 'l.02e-3', not a finite number}

test fs_change-2.5 {zero steps} -body {
    measure::fs_change {0.8 1.5 2.7} {1e-3 1e-3 1e-3} 1.5 0
} -returnCodes error -result {measure::fs_change: steps '0' is not a positive integer}

# SETTLE_TIME
# Overshoot that leaves the 0.05 band last at 3 ns, going from 1.06 to 0.97.
# The band edge at 1.05 is crossed 1/9 of the way, at 3.111 ns.
set times {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9}
set response {0 0.5 1.2 1.06 0.97 1.01 1.0 1.0}

test settle_time-1.1 {overshoot from below} -body {
    measure::settle_time $times $response 1.0 0.05 0
} -match close -result [expr {3e-9 + 1e-9 / 9}]

test settle_time-1.2 {time counted from the start} -body {
    measure::settle_time $times $response 1.0 0.05 1e-9
} -match close -result [expr {2e-9 + 1e-9 / 9}]

test settle_time-1.3 {mirrored response from above} -body {
    measure::settle_time $times [lmap v $response {expr {2.0 - $v}}] 1.0 0.05 0
} -match close -result [expr {3e-9 + 1e-9 / 9}]

test settle_time-1.4 {start between two samples} -body {
    measure::settle_time $times $response 1.0 0.05 2.5e-9
} -match close -result [expr {0.5e-9 + 1e-9 / 9}]

test settle_time-1.5 {already settled at the start} -body {
    measure::settle_time $times $response 1.0 0.05 5e-9
} -match close -result 0

test settle_time-1.6 {start inside the last excursion} -body {
    measure::settle_time {0 1e-9 2e-9} {0 2 1} 1.0 0.1 0.5e-9
} -match close -result [expr {1e-9 + 0.9e-9 - 0.5e-9}]

test settle_time-2.1 {never settles} -body {
    measure::settle_time $times {0 0.5 1.2 1.06 0.97 1.01 1.0 1.3} 1.0 0.05 0
} -returnCodes error -match glob -result {measure::settle_time: value 1.3 at the end is outside 1.0 +- 0.05}

test settle_time-2.2 {data ends before the start} -body {
    measure::settle_time $times $response 1.0 0.05 8e-9
} -returnCodes error -result {measure::settle_time: data ends at 7e-9, before the start at 8e-9}

test settle_time-2.3 {zero tolerance} -body {
    measure::settle_time $times $response 1.0 0 0
} -returnCodes error -result {measure::settle_time: tolerance is 0, it must be positive}

test settle_time-2.4 {time running backwards} -body {
    measure::settle_time {0 2e-9 1e-9} {0 1 1} 1.0 0.05 0
} -returnCodes error -result {measure::settle_time: times fall at index 2}

# MIN_STEP
test min_step-1.1 {smallest step late in the list} -body {
    measure::min_step {0 1 1.5 3}
} -match close -result {0.5 2}

test min_step-1.2 {smallest step early in the list} -body {
    measure::min_step {0 0.5 1.5 3}
} -match close -result {0.5 1}

test min_step-1.3 {falling step of a non-monotonic curve} -body {
    measure::min_step {0 1 0.8 2}
} -match close -result {-0.2 2}

test min_step-2.1 {one value} -body {
    measure::min_step {1}
} -returnCodes error -result {measure::min_step: values has 1 values, at least 2 needed}

# WINDOW_MEAN
# Step from 0 to 2 at 2 ns on a coarse and uneven grid; its mean over 1 to 5 ns is 1.5.
set step_times {0 1e-9 1.9e-9 2.1e-9 4e-9 6e-9}
set step_values {0 0 0 2 2 2}

test window_mean-1.1 {mean across a step, uneven steps} -body {
    measure::window_mean $step_times $step_values 1e-9 5e-9
} -match close -result 1.5

test window_mean-1.2 {window that starts and ends between samples} -body {
    measure::window_mean {0 1 2} {0 2 4} 0.5 1.5
} -match close -result 2.0

test window_mean-1.3 {window before the step is zero} -body {
    measure::window_mean $step_times $step_values 0 1.5e-9
} -match close -result 0.0

test window_mean-2.1 {window outside the data} -body {
    measure::window_mean $step_times $step_values 1e-9 7e-9
} -returnCodes error -result {measure::window_mean: window 1e-9 to 7e-9 is outside the data, 0 to 6e-9}

test window_mean-2.2 {empty window} -body {
    measure::window_mean $step_times $step_values 2e-9 2e-9
} -returnCodes error -result {measure::window_mean: window 2e-9 to 2e-9 is empty}

test window_mean-2.3 {garbled sample} -body {
    measure::window_mean {0 1 2} {0 O 4} 0.5 1.5
} -returnCodes error -result {measure::window_mean: values entry 1 is 'O', not a finite number}

# WINDOW_PEAK
test window_peak-1.1 {pulse inside the window} -body {
    measure::window_peak {0 1e-9 1.2e-9 1.5e-9 3e-9} {0 0 0.9 0.1 0} 0.5e-9 2e-9
} -match close -result {0.9 1.2e-9}

test window_peak-1.2 {a pulse before the window is left out} -body {
    measure::window_peak {0 1e-9 2e-9 3e-9 4e-9} {0 1.1 0 0.3 0} 2e-9 4e-9
} -match close -result {0.3 3e-9}

test window_peak-1.3 {rising edge cut by the end of the window} -body {
    measure::window_peak {0 1 2} {0 2 4} 0 1.5
} -match close -result {3.0 1.5}

test window_peak-1.4 {negative waveform} -body {
    measure::window_peak {0 1 2} {-3 -1 -2} 0 2
} -match close -result {-1 1}

test window_peak-2.1 {window outside the data} -body {
    measure::window_peak {0 1 2} {0 1 0} 1 3
} -returnCodes error -result {measure::window_peak: window 1 to 3 is outside the data, 0 to 2}

test window_peak-2.2 {empty window} -body {
    measure::window_peak {0 1 2} {0 1 0} 1 1
} -returnCodes error -result {measure::window_peak: window 1 to 1 is empty}

test window_peak-2.3 {garbled sample} -body {
    measure::window_peak {0 1 2} {0 nan 0} 0 2
} -returnCodes error -result {measure::window_peak: values entry 1 is 'nan', not a finite number}

# LARGEST_DIFFERENCE
# A follower's gate, drain, source and grounded bulk: the source is pulled to 2.5 V while the gate stays at 0.8 V.
set follower {gate {0.8 0.8 0.8} drain {1.2 1.2 1.2} source {0.5 2.5 1.0} bulk {0 0 0}}

test largest_difference-1.1 {source far above its grounded bulk} -body {
    lassign [measure::largest_difference $follower] volts high low index
    list [format %.3f $volts] $high $low $index
} -result {2.500 source bulk 1}

test largest_difference-1.2 {gate far above source: the higher node is named first} -body {
    lassign [measure::largest_difference {gate {1.0 3.0} source {0.4 0.9}}] volts high low index
    list [format %.3f $volts] $high $low $index
} -result {2.100 gate source 1}

test largest_difference-1.3 {the same pair in the other order} -body {
    lassign [measure::largest_difference {source {0.4 0.9} gate {1.0 3.0}}] volts high low index
    list [format %.3f $volts] $high $low $index
} -result {2.100 gate source 1}

test largest_difference-1.4 {the worst pair wins over a smaller one at a later sample} -body {
    lassign [measure::largest_difference {a {0 1.6 0} b {0 0 1.2} c {0 0.1 1.0}}] volts high low index
    list [format %.3f $volts] $high $low $index
} -result {1.600 a b 1}

test largest_difference-2.1 {one waveform alone} -body {
    measure::largest_difference {gate {0.8 0.8}}
} -returnCodes error -result {measure::largest_difference: needs at least two named waveforms}

test largest_difference-2.2 {waveforms of unequal length} -body {
    measure::largest_difference {gate {0.8 0.8} source {0.1}}
} -returnCodes error -result {measure::largest_difference: source has 1 values, gate has 2}

test largest_difference-2.3 {garbled sample} -body {
    measure::largest_difference {gate {0.8 x} source {0.1 0.2}}
} -returnCodes error -result {measure::largest_difference: gate entry 1 is 'x', not a finite number}

test largest_difference-2.4 {not a dictionary} -body {
    measure::largest_difference {gate {0.8 0.8} source}
} -returnCodes error -result {measure::largest_difference: needs at least two named waveforms}

# FIRST_CROSSING
test first_crossing-1.1 {rising supply passes 90 % of 3.3 V} -body {
    measure::first_crossing {0 1e-6 2e-6 3e-6} {0 0 3.3 3.3} 2.97
} -match close -result 1.9e-6

test first_crossing-1.2 {falling waveform} -body {
    measure::first_crossing {0 1 2} {4 2 0} 1
} -match close -result 1.5

test first_crossing-1.3 {first of two crossings} -body {
    measure::first_crossing {0 1 2 3 4} {0 2 0 2 0} 1
} -match close -result 0.5

test first_crossing-2.1 {level never reached} -body {
    measure::first_crossing {0 1 2} {0 1 2} 3
} -returnCodes error -result {measure::first_crossing: values never reach 3}

# LAST_CROSSING
# An early pulse, then a main rise that starts from a low level at 3.4 and reaches half of 100 at 5.
test last_crossing-1.1 {start of the main rise after an early pulse} -body {
    measure::last_crossing {0 1 2 3 4 5 6} {0 10 0 0 5 50 100} 2 5
} -match close -result 3.4

test last_crossing-1.2 {a crossing after the given time is left out} -body {
    measure::last_crossing {0 1 2 3} {0 4 0 4} 2 2
} -match close -result 1.5

test last_crossing-1.3 {falling waveform} -body {
    measure::last_crossing {0 1 2} {4 2 0} 3 2
} -match close -result 0.5

test last_crossing-2.1 {no crossing before the given time} -body {
    measure::last_crossing {0 1 2} {0 0 5} 2 1.0
} -returnCodes error -result {measure::last_crossing: values do not cross 2 before 1.0}

test last_crossing-2.2 {garbled sample} -body {
    measure::last_crossing {0 1 2} {0 x 4} 2 2
} -returnCodes error -result {measure::last_crossing: values entry 1 is 'x', not a finite number}

test last_crossing-2.3 {garbled time} -body {
    measure::last_crossing {0 1 2} {0 1 4} 2 nan
} -returnCodes error -result {measure::last_crossing: before is 'nan', not a finite number}

# SEGMENT_CODES
# A DAC whose segments carry known currents: t1 to t15 carry 64 uA plus j nA, b0 to b3 carry 4 uA times 2^k plus
# k times 10 nA, and code 0 leaves 1 pA. The codes that add one segment at a time are 0, 1, 3, 7, 15, 31, ..., 255.
proc segment_dac {code} {
    set current 1e-12
    for {set j 1} {$j <= ($code >> 4)} {incr j} {
        set current [expr {$current + 64e-6 + $j * 1e-9}]
    }
    for {set k 0} {$k < 4} {incr k} {
        if {($code >> $k) & 1} {
            set current [expr {$current + 4e-6 * (1 << $k) + $k * 10e-9}]
        }
    }
    return $current
}
proc ladder_codes {} {
    set codes {0 1 3 7 15}
    for {set j 1} {$j < 16} {incr j} {
        lappend codes [expr {15 + 16 * $j}]
    }
    return $codes
}
proc ladder_currents {codes} {
    lmap code $codes {segment_dac $code}
}
proc all_codes {} {
    set all {}
    for {set code 0} {$code < 256} {incr code} {
        lappend all [segment_dac $code]
    }
    return $all
}

test segment_codes-1.1 {all 256 codes from the 20 ladder codes} -body {
    set codes [ladder_codes]
    measure::segment_codes $codes [ladder_currents $codes]
} -match close -result [all_codes]

test segment_codes-1.2 {the ladder may run in another order of segments} -body {
    set codes {0 16 17 19 23 31 47 63 79 95 111 127 143 159 175 191 207 223 239 255}
    lindex [measure::segment_codes $codes [ladder_currents $codes]] 128
} -match close -result [segment_dac 128]

test segment_codes-2.1 {first code not 0} -body {
    measure::segment_codes {1 3} {4e-6 12e-6}
} -returnCodes error -result {measure::segment_codes: the first code is 1, not 0}

test segment_codes-2.2 {a step that adds two segments} -body {
    measure::segment_codes {0 3} {0 12e-6}
} -returnCodes error -result {measure::segment_codes: code 3 adds 2 segments to code 0, not one}

test segment_codes-2.3 {a step that turns a segment off} -body {
    measure::segment_codes {0 1 2} {0 4e-6 8e-6}
} -returnCodes error -result {measure::segment_codes: code 2 turns segment b0 back off}

test segment_codes-2.4 {a segment that no code measures} -body {
    set codes [lrange [ladder_codes] 0 end-1]
    measure::segment_codes $codes [ladder_currents $codes]
} -returnCodes error -result {measure::segment_codes: no code measures segment t15}

test segment_codes-2.5 {codes and currents of different lengths} -body {
    measure::segment_codes {0 1 3} {0 4e-6}
} -returnCodes error -result {measure::segment_codes: 3 codes against 2 currents}

test segment_codes-2.6 {a code that is not an integer} -body {
    measure::segment_codes {0 1.5} {0 4e-6}
} -returnCodes error -result {measure::segment_codes: code '1.5' is not an integer from 0 to 255}

test segment_codes-2.7 {a current that is not a number} -body {
    measure::segment_codes {0 1} {0 nan}
} -returnCodes error -result {measure::segment_codes: currents entry 1 is 'nan', not a finite number}

test segment_codes-2.8 {a width other than 8 or 10 bits} -body {
    measure::segment_codes {0 1} {0 4e-6} 9
} -returnCodes error -result {measure::segment_codes: bits '9' is not 8 or 10}

# SEGMENT_CODES AT 10 BITS
# The same DAC at 10 bits, 1 uA a step: t1 to t15 from code[9:6], b0 to b3 from code[5:2] as above, f1 carries 2 uA
# plus 3 nA and f0 1 uA less 2 nA. The ladder adds f0, f1, b0 to b3, then t1 to t15: 0, 1, 3, 7, 15, 31, 63, 127,
# then 191 to 1023 in steps of 64.
proc segment_dac10 {code} {
    set current [segment_dac [expr {(($code >> 6) << 4) | (($code >> 2) & 15)}]]
    if {$code & 2} {
        set current [expr {$current + 2e-6 + 3e-9}]
    }
    if {$code & 1} {
        set current [expr {$current + 1e-6 - 2e-9}]
    }
    return $current
}
proc ladder10_codes {} {
    set codes {0 1 3 7 15 31 63}
    for {set j 0} {$j < 15} {incr j} {
        lappend codes [expr {127 + 64 * $j}]
    }
    return $codes
}
proc ladder10_currents {codes} {
    lmap code $codes {segment_dac10 $code}
}
proc all_codes10 {} {
    set all {}
    for {set code 0} {$code < 1024} {incr code} {
        lappend all [segment_dac10 $code]
    }
    return $all
}

test segment_codes-3.1 {all 1024 codes from the 22 ladder codes} -body {
    set codes [ladder10_codes]
    measure::segment_codes $codes [ladder10_currents $codes] 10
} -match close -result [all_codes10]

test segment_codes-3.2 {a ladder from the top segment down to f0} -body {
    set codes {0}
    for {set j 1} {$j <= 15} {incr j} {
        lappend codes [expr {64 * $j}]
    }
    lappend codes 992 1008 1016 1020 1022 1023
    set currents [measure::segment_codes $codes [ladder10_currents $codes] 10]
    list [llength $currents] [lindex $currents 513] [lindex $currents 1023]
} -match close -result [list 1024 [segment_dac10 513] [segment_dac10 1023]]

test segment_codes-3.3 {segments of a 10-bit code} -body {
    measure::Segments 711 10
} -result {t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 b0 f0 f1}

test segment_codes-3.4 {the same code at 8 bits has no fractional segments} -body {
    measure::Segments 177
} -result {t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 b0}

test segment_codes-4.1 {a 10-bit ladder read as 8-bit codes} -body {
    set codes [lrange [ladder10_codes] 0 6]
    measure::segment_codes $codes [ladder10_currents $codes]
} -returnCodes error -result {measure::segment_codes: code 63 adds 2 segments to code 31, not one}

test segment_codes-4.2 {a ladder that never turns f0 on} -body {
    set codes {0 2 6 14 30 62}
    for {set j 0} {$j < 15} {incr j} {
        lappend codes [expr {126 + 64 * $j}]
    }
    measure::segment_codes $codes [ladder10_currents $codes] 10
} -returnCodes error -result {measure::segment_codes: no code measures segment f0}

test segment_codes-4.3 {a code beyond 10 bits} -body {
    measure::segment_codes {0 1 1024} {0 1e-6 2e-6} 10
} -returnCodes error -result {measure::segment_codes: code '1024' is not an integer from 0 to 1023}

# SWEEP_CODES
# Segment errors in LSB of 10 bits on an ideal DAC of 1 a step, given as segment and error. The errors add up to zero,
# so full scale stays at 1023, the LSB at exactly 1 and every INL and DNL is exact.
proc ladder10_columns {errors} {
    set codes [ladder10_codes]
    set sink {}
    foreach code $codes {
        set current 0.0
        foreach segment [measure::Segments $code 10] {
            set units [dict get {t 64 b3 32 b2 16 b1 8 b0 4 f1 2 f0 1} \
                [expr {[string index $segment 0] eq "t" ? "t" : $segment}]]
            set current [expr {$current + $units + [dict_get_default $errors $segment 0.0]}]
        }
        lappend sink $current
    }
    dict create code10 $codes sink $sink
}
proc fit10 {errors} {
    set fit [measure::endpoint_fit [dict get [measure::sweep_codes [ladder10_columns $errors]] sink]]
    list [dict get $fit inl_max] [dict get $fit inl_code] [dict get $fit dnl_max] [dict get $fit dnl_code]
}

test sweep_codes-1.1 {a 10-bit ladder gives 1024 codes and the 256 codes with f1 and f0 off} -body {
    set codes [ladder10_codes]
    set sweep [measure::sweep_codes [dict create code10 $codes sink [ladder10_currents $codes]]]
    list [dict get $sweep bits] [llength [dict get $sweep sink]] [llength [dict get $sweep sink8]] \
        [lindex [dict get $sweep sink8] 177] [lindex [dict get $sweep sink] 711]
} -match close -result [list 10 1024 256 [segment_dac 177] [segment_dac10 711]]

test sweep_codes-1.2 {the 8-bit codes of a 10-bit ladder match the 8-bit ladder} -body {
    set codes [ladder10_codes]
    dict get [measure::sweep_codes [dict create code10 $codes sink [ladder10_currents $codes]]] sink8
} -match close -result [all_codes]

test sweep_codes-1.3 {an 8-bit ladder} -body {
    set codes [ladder_codes]
    set sweep [measure::sweep_codes [dict create dac_code $codes sink [ladder_currents $codes]]]
    set sink8 [dict get $sweep sink8]
    list [dict get $sweep bits] [expr {[dict get $sweep sink] eq $sink8}] [lindex $sink8 128]
} -match close -result [list 8 1 [segment_dac 128]]

test sweep_codes-1.4 {a sweep of every 8-bit code is taken as it is} -body {
    set codes {}
    for {set code 0} {$code < 256} {incr code} {
        lappend codes $code.0
    }
    set sink [lmap code $codes {expr {$code * 4e-6 + ($code == 100 ? 1e-7 : 0.0)}}]
    lindex [dict get [measure::sweep_codes [dict create dac_code $codes sink $sink]] sink8] 100
} -match close -result 4.001e-4

test sweep_codes-2.1 {equal worst DNL of both signs, the positive one first} -body {
    fit10 {t3 0.5 t10 -0.5}
} -match close -result {0.5 192 0.5 192}

test sweep_codes-2.2 {equal worst DNL of both signs, the negative one first} -body {
    fit10 {t3 -0.5 t10 0.5}
} -match close -result {-0.5 192 -0.5 192}

test sweep_codes-2.3 {worst negative DNL after a smaller positive one} -body {
    fit10 {t3 0.25 t10 -0.5 t12 0.25}
} -match close -result {0.25 192 -0.5 640}

test sweep_codes-2.4 {worst positive DNL after a smaller negative one} -body {
    fit10 {t3 -0.25 t10 0.5 t12 -0.25}
} -match close -result {-0.25 192 0.5 640}

test sweep_codes-2.5 {f1 short and b0 long, worst DNL at the first b0 carry} -body {
    fit10 {b0 0.5 f1 -0.5}
} -match close -result {-0.5 2 1.0 4}

test sweep_codes-2.6 {worst positive INL after a smaller negative one} -body {
    fit10 {t2 -0.25 t5 0.5 t6 0.25 t9 -0.5}
} -match close -result {0.5 384 0.5 320}

test sweep_codes-2.7 {worst negative INL after a smaller positive one} -body {
    fit10 {t2 0.25 t5 -0.5 t6 -0.25 t9 0.5}
} -match close -result {-0.5 384 -0.5 320}

test sweep_codes-3.1 {no code column} -body {
    measure::sweep_codes {code {0 1 3} sink {0 1 3}}
} -returnCodes error -result {measure::sweep_codes: no column code10 or dac_code}

test sweep_codes-3.2 {a code that is not an integer} -body {
    measure::sweep_codes {code10 {0 1.5} sink {0 1}}
} -returnCodes error -result {measure::sweep_codes: code 1.5 is not an integer}

test sweep_codes-3.3 {a 10-bit ladder short of t15} -body {
    set codes [lrange [ladder10_codes] 0 end-1]
    measure::sweep_codes [dict create code10 $codes sink [ladder10_currents $codes]]
} -returnCodes error -result {measure::segment_codes: no code measures segment t15}

# POST SCRIPTS
# A bench's post script runs on tables from tests/cases, each copied under the name its deck writes, and its figures
# come back as a dictionary. A script that fails returns its error, after anything it printed.
proc post_figures {script tables args} {
    set folder [makeDirectory post_run]
    foreach {table name} $tables {
        file copy -force $table [file join $folder $name]
    }
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    try {
        set output [exec [info nameofexecutable] [file join $::here .. benches $script] {*}$args]
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
        removeDirectory post_run
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}
proc linearity_figures {high low args} {
    set tables {}
    if {$high ne ""} {
        lappend tables [file join $::cases $high] linearity.txt
    }
    if {$low ne ""} {
        lappend tables [file join $::cases $low] linearity_low.txt
    }
    post_figures linearity_post.tcl $tables {*}$args
}

# LINEARITY POST SCRIPT
# tests/cases/linearity_ladder10.txt holds the 22 ladder codes of a DAC of 1 uA a step, 10 uA into the reference,
# whose segments are off by (uA) t3 +0.5, t4 -0.4, t9 -0.1, b3 +0.1, b2 -0.1, b1 +0.04, b0 -0.04, f1 +0.02 and f0 -0.02.
# The errors of t and b add up to zero, so the full scale of 8 bits is exactly 102 times the reference. INL peaks with
# t3, b3, b1 and f1 on and the others off (10-bit code 234, 8-bit code 58 without f1), and DNL at the carry into t3.
set ladder_high linearity_ladder10.txt
set ladder_low linearity_low_ladder10.txt

test linearity_post-1.1 {8-bit figures of a 10-bit ladder} -body {
    pick [linearity_figures $ladder_high $ladder_low] \
        {codes_measured inl_max_lsb inl_code dnl_max_lsb dnl_code lsb_ua iref_ua}
} -match close -result {22 0.16 58 0.125 48 4.0 10.0}

test linearity_post-1.2 {full-scale error of a 10-bit ladder} -body {
    expr {abs([dict get [linearity_figures $ladder_high $ladder_low] fs_error_pct]) < 1e-9}
} -result 1

test linearity_post-1.3 {10-bit figures} -body {
    pick [linearity_figures $ladder_high $ladder_low] {inl10_max_lsb inl10_code dnl10_max_lsb dnl10_code lsb10_ua}
} -match close -result {0.66 234 0.5 192 1.0}

test linearity_post-1.4 {no 10-bit figures from 8-bit codes} -body {
    set table [makeFile "" linearity_ladder8.txt]
    set channel [open $table w]
    puts $channel "dac_code sink reference"
    foreach code [ladder_codes] current [ladder_currents [ladder_codes]] {
        puts $channel "$code $current 1e-05"
    }
    close $channel
    set figures [post_figures linearity_post.tcl [list $table linearity.txt] high]
    removeFile linearity_ladder8.txt
    list [dict exists $figures inl_max_lsb] [dict exists $figures inl10_max_lsb]
} -result {1 0}

test linearity_post-1.5 {the high range alone, as linearity_full runs it} -body {
    set figures [linearity_figures $ladder_high "" high]
    list [dict size $figures] [dict exists $figures inl_low_max_lsb] [dict get $figures dnl10_code]
} -result {13 0 192}

test linearity_post-1.6 {high-range figures are the same with the low range beside them} -body {
    set both [linearity_figures $ladder_high $ladder_low]
    set alone [linearity_figures $ladder_high "" high]
    expr {[dict filter $both script {name value} {expr {![string match *_low* $name]}}] eq $alone}
} -result 1

# LOW RANGE
# tests/cases/linearity_low_ladder10.txt holds the 22 ladder codes of a DAC of 0.25 uA a 10-bit step with a gain of
# 1.01 and 10 uA into the reference, whose segments are off by (10-bit steps) t4 +0.3, t12 -0.5, b1 +0.1 and f0 -0.05.
# The 8-bit full scale is 1.01 (255 - 0.025) uA, 0.990098 % above 25.5 times the reference. The 8-bit DNL is +0.075
# at the carry into t4 and -0.125 at the carry into t12 before the endpoint fit, so the negative one is the worst;
# INL peaks just below that carry. linearity_low_reversed.txt swaps the errors of t4 and t12, so the worst of each
# comes first, at the carry into t4, and INL is negative there. The expected values come from the same DAC worked out
# code by code in exact decimal arithmetic.
set reversed_low linearity_low_reversed.txt

test linearity_post-2.1 {8-bit figures of the low range} -body {
    pick [linearity_figures $ladder_high $ladder_low] \
        {codes_low_measured inl_low_max_lsb inl_low_code dnl_low_max_lsb dnl_low_code lsb_low_ua iref_low_ua}
} -match close -result {22 0.118737131091283 191 0.149916658495931 192 1.00990098039216 10.0}

test linearity_post-2.2 {full-scale error of the low range against 25.5 times the reference} -body {
    dict get [linearity_figures $ladder_high $ladder_low] fs_error_low_pct
} -match close -result 0.990098039215686

test linearity_post-2.3 {10-bit figures of the low range} -body {
    pick [linearity_figures $ladder_high $ladder_low] \
        {inl10_low_max_lsb inl10_low_code dnl10_low_max_lsb dnl10_low_code lsb10_low_ua}
} -match close -result {0.512391846311776 766 0.549934007919050 768 0.252462976539589}

test linearity_post-2.4 {worst INL and DNL of the low range before the smaller ones} -body {
    pick [linearity_figures $ladder_high $reversed_low] \
        {inl_low_max_lsb inl_low_code dnl_low_max_lsb dnl_low_code fs_error_low_pct}
} -match close -result {0.118737131091283 64 0.149916658495931 64 0.990098039215686}

test linearity_post-2.5 {10-bit worst of the low range before the smaller ones} -body {
    pick [linearity_figures $ladder_high $reversed_low] \
        {inl10_low_max_lsb inl10_low_code dnl10_low_max_lsb dnl10_low_code}
} -match close -result {0.512391846311776 257 0.549934007919050 256}

test linearity_post-2.6 {the low range alone} -body {
    set figures [linearity_figures "" $ladder_low low]
    list [dict size $figures] [dict exists $figures inl_max_lsb] [dict get $figures dnl_low_code]
} -result {13 0 192}

test linearity_post-3.1 {low-range table missing} -body {
    linearity_figures $ladder_high ""
} -returnCodes error -match glob -result {measure::read_columns: cannot read *linearity_low.txt'*}

test linearity_post-3.2 {high-range table missing} -body {
    linearity_figures "" $ladder_low
} -returnCodes error -match glob -result {measure::read_columns: cannot read *linearity.txt'*}

test linearity_post-3.3 {letter O in a current of the low range} -body {
    linearity_figures $ladder_high linearity_low_garbled.txt
} -returnCodes error -match glob \
    -result {measure::read_columns: *linearity_low.txt' line 14 field 2 is '1.12955875e-O4', not a finite number*}

test linearity_post-3.4 {low-range table without the reference} -body {
    linearity_figures $ladder_high linearity_low_no_reference.txt
} -returnCodes error -match glob -result {linearity_low.txt has no column reference*}

test linearity_post-3.5 {a range that the deck does not sweep} -body {
    linearity_figures $ladder_high $ladder_low high medium
} -returnCodes error -match glob -result {range 'medium' is not one of high, low*}

# COMPLIANCE POST SCRIPT
# tests/cases/compliance_high.txt sweeps out from 0.8 to 2.7 V in 0.1 V steps: 1.02 mA at 1.5 V on 100 Mohm, pulled
# down by 20 nA at 0.8 V and 5 nA at 0.9 V, so the lowest current comes first and the highest last, 39 nA apart, or
# 0.00975 LSB of 4 uA. compliance_low.txt holds 255 uA at 1.5 V on 400 Mohm, pulled down by 30 nA at 2.6 V and 60 nA
# at 2.7 V, so the highest current (2.5 V) comes before the lowest (2.7 V), 59.5 nA apart, or 0.0595 LSB of 1 uA.
proc compliance_figures {high low} {
    set tables {}
    if {$high ne ""} {
        lappend tables [file join $::cases $high] compliance.txt
    }
    if {$low ne ""} {
        lappend tables [file join $::cases $low] compliance_low.txt
    }
    post_figures compliance_post.tcl $tables
}

test compliance_post-1.1 {figures of both ranges} -body {
    pick [compliance_figures compliance_high.txt compliance_low.txt] \
        {fs_change_lsb rout_mohm fs_ua compliance_low_lsb rout_low_mohm fs_low_ua}
} -match close -result {0.00975 100.0 1020.0 0.0595 400.0 255.0}

test compliance_post-1.2 {figure names, the high range's first} -body {
    dict keys [compliance_figures compliance_high.txt compliance_low.txt]
} -result {fs_change_lsb rout_mohm fs_ua compliance_low_lsb rout_low_mohm fs_low_ua}

test compliance_post-1.3 {the ranges swapped, highest current first in the high range} -body {
    pick [compliance_figures compliance_low.txt compliance_high.txt] {fs_change_lsb compliance_low_lsb}
} -match close -result {0.0595 0.00975}

test compliance_post-2.1 {low-range table missing} -body {
    compliance_figures compliance_high.txt ""
} -returnCodes error -match glob -result {measure::read_columns: cannot read *compliance_low.txt'*}

test compliance_post-2.2 {high-range table missing} -body {
    compliance_figures "" compliance_low.txt
} -returnCodes error -match glob -result {measure::read_columns: cannot read *compliance.txt'*}

test compliance_post-2.3 {row of the low range with a field missing} -body {
    compliance_figures compliance_high.txt compliance_low_short_row.txt
} -returnCodes error -match glob \
    -result {measure::read_columns: *compliance_low.txt' line 6 has 2 fields, the header has 3*}

test compliance_post-2.4 {low-range table without the sink current} -body {
    compliance_figures compliance_high.txt compliance_low_no_sink.txt
} -returnCodes error -match glob -result {compliance_low.txt has no column sink*}

# SFDR
# Coherent records of 4096 samples: a tone of amplitude 1 at a bin, 41 cycles unless given, and harmonics given as
# order and level in dBc. A harmonic beyond 2048 folds back as the sampling makes it.
proc tone_record {harmonics {bin 41} {offset 0.0}} {
    set count 4096
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        set value [expr {$offset + sin(2 * $pi * $bin * $k / $count)}]
        foreach {order level} $harmonics {
            set value [expr {$value + 10 ** ($level / 20.0) * sin(2 * $pi * $order * $bin * $k / $count + 0.7)}]
        }
        lappend samples $value
    }
    return $samples
}
set second_60 [tone_record {2 -60}]

test sfdr-1.1 {pure tone, spurs from rounding alone} -body {
    expr {[dict get [measure::sfdr [tone_record {}]] sfdr_dbc] > 150}
} -result 1

test sfdr-1.2 {second harmonic at -60 dBc} -body {
    set result [measure::sfdr $second_60]
    list [dict get $result sfdr_dbc] [dict get $result fundamental_bin] [dict get $result spur_bin]
} -match close -result {60.0 41 82}

test sfdr-1.3 {third harmonic above the second} -body {
    set result [measure::sfdr [tone_record {2 -60 3 -50}]]
    list [dict get $result sfdr_dbc] [dict get $result spur_bin]
} -match close -result {50.0 123}

test sfdr-1.4 {second harmonic above the third} -body {
    set result [measure::sfdr [tone_record {2 -50 3 -60}]]
    list [dict get $result sfdr_dbc] [dict get $result spur_bin]
} -match close -result {50.0 82}

test sfdr-1.5 {half the harmonic amplitude gains 6.02 dB} -body {
    set half [measure::sfdr [tone_record [list 2 [expr {-60 - 20 * log10(2)}]]]]
    expr {[dict get $half sfdr_dbc] - [dict get [measure::sfdr $second_60] sfdr_dbc]}
} -match close -result [expr {20 * log10(2)}]

test sfdr-1.6 {second harmonic of bin 1500 folds to bin 1096} -body {
    set result [measure::sfdr [tone_record {2 -60} 1500]]
    list [dict get $result sfdr_dbc] [dict get $result fundamental_bin] [dict get $result spur_bin]
} -match close -result {60.0 1500 1096}

test sfdr-1.7 {offset stays out of the spurs and the spectrum} -body {
    set result [measure::sfdr [tone_record {2 -60} 41 0.5]]
    set direct [lindex [dict get $result spectrum_dbc] 0]
    list [dict get $result sfdr_dbc] [dict get $result spur_bin] [dict get $result mean] [expr {$direct < -150}]
} -match close -result {60.0 82 0.5 1}

test sfdr-1.8 {fundamental given below a larger tone} -body {
    set result [measure::sfdr $second_60 -bin 82]
    list [dict get $result sfdr_dbc] [dict get $result fundamental_bin] [dict get $result spur_bin]
} -match close -result {-60.0 82 41}

test sfdr-1.9 {spectrum in dBc from bin 0 to 2048} -body {
    set spectrum [dict get [measure::sfdr $second_60] spectrum_dbc]
    list [llength $spectrum] [lindex $spectrum 41] [lindex $spectrum 82] [expr {[lindex $spectrum 0] < -150}]
} -match close -result {2049 0.0 -60.0 1}

test sfdr-1.10 {amplitude and mean of a sink current} -body {
    set result [measure::sfdr [lmap value [tone_record {2 -60} 41 1.02] {expr {0.5e-3 * $value}}]]
    list [dict get $result amplitude] [dict get $result mean] [dict get $result sfdr_dbc]
} -match close -result {0.5e-3 0.51e-3 60.0}

# A spur at n/2 has no mirror image, so samples of +-1e-3 there carry 1e-6 of power against 0.5 in the tone.
test sfdr-1.11 {spur at the Nyquist bin} -body {
    set samples [tone_record {}]
    set k 0
    set result [measure::sfdr [lmap value $samples {expr {$value + ([incr k] % 2 ? 1e-3 : -1e-3)}}]]
    list [dict get $result sfdr_dbc] [dict get $result spur_bin]
} -match close -result [list [expr {10 * log10(0.5 / 1e-6)}] 2048]

test sfdr-1.12 {eight samples, tone at bin 1 and its second harmonic at -20 dBc} -body {
    set samples {}
    for {set k 0} {$k < 8} {incr k} {
        lappend samples [expr {sin(acos(-1) * $k / 4) + 0.1 * cos(acos(-1) * $k / 2)}]
    }
    set result [measure::sfdr $samples]
    list [dict get $result sfdr_dbc] [dict get $result fundamental_bin] [dict get $result spur_bin]
} -match close -result {20.0 1 2}

test sfdr-2.1 {text among the samples} -body {
    measure::sfdr [lreplace $second_60 5 5 abc]
} -returnCodes error -result {measure::sfdr: samples entry 5 is 'abc', not a finite number}

test sfdr-2.2 {4095 samples} -body {
    measure::sfdr [lrange $second_60 0 end-1]
} -returnCodes error -result {measure::sfdr: samples has 4095 values, not a power of two}

test sfdr-2.3 {constant record} -body {
    measure::sfdr [lrepeat 4096 1e-3]
} -returnCodes error -result {measure::sfdr: every sample is 1e-3, the record holds no tone}

test sfdr-2.4 {empty record} -body {
    measure::sfdr {}
} -returnCodes error -result {measure::sfdr: samples has 0 values, at least 8 needed}

test sfdr-2.5 {four samples} -body {
    measure::sfdr {0 1 0 -1}
} -returnCodes error -result {measure::sfdr: samples has 4 values, at least 8 needed}

test sfdr-2.6 {fundamental bin at n/2} -body {
    measure::sfdr $second_60 -bin 2048
} -returnCodes error -result {measure::sfdr: bin '2048' is not an integer from 1 to 2047}

test sfdr-2.7 {unknown option} -body {
    measure::sfdr $second_60 -window hann
} -returnCodes error -result {measure::sfdr: unknown option '-window', should be -bin}

test sfdr-2.8 {option without its value} -body {
    measure::sfdr $second_60 -bin
} -returnCodes error -result {measure::sfdr: option '-bin' has no value}

test sfdr-2.9 {tone at the Nyquist bin alone} -body {
    measure::sfdr {1 -1 1 -1 1 -1 1 -1}
} -returnCodes error -result {measure::sfdr: bin 1 holds no power, the record holds no tone}

# RANGE SWITCH POST SCRIPT
# tests/cases/range_switch.txt holds the three edges of the range_switch deck (1, 22 and 43 us) against finals of
# 250 uA and 1 mA: ack follows 5, 2 and 4 us after them, the current peaks at 260 uA after the first edge and at
# 1.05 mA just after the third, and it sits 0.4 uA and 0.1 uA off its final value 20 us after the second and third,
# 0.102 LSB of each range. stu2 reads 1 V before the first microsecond and 0.05 V at most after it.
proc range_switch_figures {finals} {
    post_figures range_switch_post.tcl [list [file join $::cases range_switch.txt] range_switch.txt \
        [file join $::cases $finals] range_finals.txt]
}

test range_switch_post-1.1 {hold after each edge} -body {
    set figures [range_switch_figures range_finals.txt]
    lmap name {hold_first_us hold_up_us hold_down_us} {format %.4f [dict get $figures $name]}
} -result {5.0000 2.0000 4.0000}

test range_switch_post-1.2 {peaks against the larger final, the worst taken} -body {
    set figures [range_switch_figures range_finals.txt]
    lmap name {peak_first_ratio peak_up_ratio peak_down_ratio peak_ratio} {format %.4f [dict get $figures $name]}
} -result {1.0400 1.0004 1.0500 1.0500}

test range_switch_post-1.3 {error 20 us after each edge in LSB of the new range, the worst taken} -body {
    set figures [range_switch_figures range_finals.txt]
    lmap name {error_first_lsb error_up_lsb error_down_lsb settle_error_lsb} {format %.4f [dict get $figures $name]}
} -result {0.0000 0.1020 0.1020 0.1020}

test range_switch_post-1.4 {stu2 after the first microsecond only} -body {
    format %.3f [dict get [range_switch_figures range_finals.txt] stu2_max_v]
} -result 0.050

test range_switch_post-2.1 {a finals table with one value} -body {
    range_switch_figures range_finals_one.txt
} -returnCodes error -match glob -result {*range_finals.txt holds 1 values, not the two final currents*}

# RANGE EDGE POST SCRIPT
# tests/cases/range_edge.txt holds edge 0 of the range_edge deck at 60 ns with dvdd at 1.2 V: t1 reaches 0.3 V
# 0.4 ns after the edge, b3 0.6 V 0.6 ns after it and out 57.5 uA with b3. f0 at 1.2 V and out at 200 uA come at
# 30 ns, before the edge. range_edge_reversed.txt has t1 at 0.66 V and b3 at 0.3 V, dvdd at 1.32 V and out at 20 uA.
proc range_edge_run {table} {
    set folder [makeDirectory post_run]
    if {$table ne ""} {
        file copy -force [file join $::cases $table] [file join $folder range_edge.txt]
    }
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    try {
        set output [exec [info nameofexecutable] [file join $::here .. benches range_edge_post.tcl]]
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
        removeDirectory post_run
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name [format %.4g $value]
        } elseif {[regexp {^peak line: (\w+)$} $line -> name]} {
            dict set figures line $name
        }
    }
    return $figures
}

test range_edge_post-1.1 {highest line after the edge against dvdd, an earlier pulse left out} -body {
    range_edge_run range_edge.txt
} -result {line b3 line_peak_v 0.6 line_peak_ns 0.6 line_peak_ratio 0.5 out_peak_ua 57.5}

test range_edge_post-1.2 {the other line highest, another dvdd} -body {
    range_edge_run range_edge_reversed.txt
} -result {line t1 line_peak_v 0.66 line_peak_ns 0.4 line_peak_ratio 0.5 out_peak_ua 20}

test range_edge_post-2.1 {ack rising within the deck} -body {
    range_edge_run range_edge_ack.txt
} -returnCodes error -match glob -result {*ack reaches 1.200 V before the end of the deck*}

test range_edge_post-2.2 {a line missing from the table} -body {
    range_edge_run range_edge_no_line.txt
} -returnCodes error -match glob -result {*range_edge.txt has no column v(xdut.f0)*}

test range_edge_post-2.3 {a garbled table} -body {
    range_edge_run wrdata_garbled_field.txt
} -returnCodes error -match glob -result {*not a finite number*}

test range_edge_post-2.4 {no table} -body {
    range_edge_run {}
} -returnCodes error -match glob -result {*cannot read*range_edge.txt*}

cleanupTests
