source [file join [file dirname [info script]] .. tcl measure.tcl]

# Settling is counted from the moment both supplies have passed 90%, to within 0.5 LSB of the last microsecond's mean.
# The reference_late order counts from its reference current passing 90% instead, and has a row of its own.
set settles {}
set peaks {}
set charges {}
set stresses {}
foreach order {together reference_first avdd_first dvdd_unpowered reference_late reference_absent} {
    set columns [measure::read_columns [file join $env(SIGNOFF_DIR) startup_$order.txt]]
    set times [dict get $columns time]
    set sink [dict get $columns sink]
    set end [lindex $times end]

    # LV FOLLOWER MF
    # Every pair of its four terminals, the bulk on vss.
    set vcn [dict get $columns v(xdut.vcn)]
    set sref [dict get $columns v(xdut.xbias.sref)]
    set dvdd [dict get $columns v(dvdd)]
    set bulk [lrepeat [llength $times] 0.0]
    lassign [measure::largest_difference [dict create gate $vcn drain $dvdd source $sref bulk $bulk]] \
        stress high low index
    puts "mf_${order}_max_v = $stress"
    puts "mf_${order}_at_us = [expr {[lindex $times $index] * 1e6}]"
    puts "MF in $order: the largest voltage is from $high to $low"
    foreach {name first second} {vgs vcn sref vgd vcn dvdd vds dvdd sref} {
        set waveforms [dict create first [set $first] second [set $second]]
        puts "mf_${order}_${name}_max_v = [lindex [measure::largest_difference $waveforms] 0]"
    }
    lappend stresses $stress
    if {$order eq "reference_absent"} {
        continue
    }

    set supplies_up 0
    foreach supply {v(avdd) v(dvdd)} {
        set volts [dict get $columns $supply]
        set level [expr {0.9 * [lindex $volts end]}]
        set supplies_up [expr {max($supplies_up, [measure::first_crossing $times $volts $level])}]
    }
    set start $supplies_up
    if {$order eq "reference_late"} {
        set reference [dict get $columns i(vref_meter)]
        set start [expr {max($start, [measure::first_crossing $times $reference [expr {0.9 * [lindex $reference end]}]])}]
    }

    set final [measure::window_mean $times $sink [expr {$end - 1e-6}] $end]
    set settle [measure::settle_time $times $sink $final [expr {$final / 255.0 / 2}] $start]
    puts "settle_${order}_us = [expr {$settle * 1e6}]"
    if {$order eq "reference_late"} {
        set settle_late $settle
    } else {
        lappend settles $settle
    }

    # PEAK OF THE OUT CURRENT AGAINST ITS FINAL VALUE
    set peak [expr {[tcl::mathfunc::max {*}$sink] / $final}]
    puts "peak_${order} = $peak"
    lappend peaks $peak

    # CHARGE INTO OUT BEFORE THE MAIN RISE
    # The main rise starts where the out current last leaves 1 % of its final value before reaching half of it.
    # Before that no unit conducts, and what flows charges the segment nodes through the switches.
    set half [measure::first_crossing $times $sink [expr {0.5 * $final}]]
    set rise [measure::last_crossing $times $sink [expr {0.01 * $final}] $half]
    set begin [lindex $times 0]
    set charge [expr {[measure::window_mean $times $sink $begin $rise] * ($rise - $begin)}]
    set early [lrange $sink 0 [lsearch -sorted -real -bisect $times $rise]]
    puts "early_charge_${order}_pc = [expr {$charge * 1e12}]"
    puts "early_peak_${order}_ua = [expr {[tcl::mathfunc::max {*}$early] * 1e6}]"
    puts "main_rise_${order}_us = [expr {$rise * 1e6}]"
    if {$order ne "reference_late"} {
        lappend charges $charge
    }

    # HOLD AT POWER-UP
    # Once rst_n is released, ack must be low, or the hold keeps every segment at dump after dvdd arrives. ack
    # follows dvdd part of the way up before the preset takes hold, which rst_n covers.
    set released [measure::first_crossing $times [dict get $columns v(rst_n)] [expr {0.5 * [lindex [dict get $columns v(dvdd)] end]}]]
    set index [lsearch -sorted -real -bisect $times $released]
    puts "ack_max_${order}_v = [tcl::mathfunc::max {*}[lrange [dict get $columns v(ack)] $index end]]"
}
puts "early_charge_pc = [expr {[tcl::mathfunc::max {*}[lmap charge $charges {expr {abs($charge)}}]] * 1e12}]"
puts "peak_ratio = [tcl::mathfunc::max {*}$peaks]"
puts "settle_us = [expr {[tcl::mathfunc::max {*}$settles] * 1e6}]"
puts "settle_reference_late_us = [expr {$settle_late * 1e6}]"
puts "mf_terminal_max_v = [tcl::mathfunc::max {*}$stresses]"
