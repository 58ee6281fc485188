# Endpoint INL, DNL and full-scale error of the linearity sweep in each range. A ladder gives every code from its
# segment currents; the 256-code sweep of linearity_full is taken as it is. The 8-bit figures come from the codes with
# f1 and f0 off, and a ladder of 10-bit codes adds the figures over all 1024 codes.
source [file join [file dirname [info script]] .. tcl measure.tcl]

# RANGES
# Each range has its own table, its 8-bit full scale as a multiple of the reference, and a tail in its figure names.
# A deck that sweeps one range names it, as linearity_full does with high.
set ranges {high {linearity.txt 102 ""} low {linearity_low.txt 25.5 _low}}
set chosen [expr {$argc > 0 ? $argv : [dict keys $ranges]}]

# Every figure is worked out before any is printed, so a range that fails leaves no figures behind.
set figures {}
foreach range $chosen {
    if {![dict exists $ranges $range]} {
        error "range '$range' is not one of [join [dict keys $ranges] {, }]"
    }
    lassign [dict get $ranges $range] table ratio tail
    set columns [measure::read_columns [file join $env(SIGNOFF_DIR) $table]]
    if {![dict exists $columns reference]} {
        error "$table has no column reference"
    }
    set sweep [measure::sweep_codes $columns]
    set reference [dict get $columns reference]

    # 8 BITS
    set sink [dict get $sweep sink8]
    set fit [measure::endpoint_fit $sink]
    lappend figures \
        codes${tail}_measured [llength [dict get $sweep codes]] \
        inl${tail}_max_lsb [expr {abs([dict get $fit inl_max])}] \
        inl${tail}_code [dict get $fit inl_code] \
        dnl${tail}_max_lsb [expr {abs([dict get $fit dnl_max])}] \
        dnl${tail}_code [dict get $fit dnl_code] \
        fs_error${tail}_pct [measure::fs_error_pct [lindex $sink end] [lindex $reference end] $ratio] \
        lsb${tail}_ua [expr {[dict get $fit lsb] * 1e6}] \
        iref${tail}_ua [expr {[lindex $reference end] * 1e6}]

    # 10 BITS
    if {[dict get $sweep bits] == 10} {
        set fit10 [measure::endpoint_fit [dict get $sweep sink]]
        lappend figures \
            inl10${tail}_max_lsb [expr {abs([dict get $fit10 inl_max])}] \
            inl10${tail}_code [dict get $fit10 inl_code] \
            dnl10${tail}_max_lsb [expr {abs([dict get $fit10 dnl_max])}] \
            dnl10${tail}_code [dict get $fit10 dnl_code] \
            lsb10${tail}_ua [expr {[dict get $fit10 lsb] * 1e6}]
    }
}

foreach {name value} $figures {
    puts "$name = $value"
}
