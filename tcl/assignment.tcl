namespace eval assignment {
    # Parts of the fractional cell, in the order of its netlist ports
    variable part_names {f1 f0 dump}
}

# The table holds the grid of tokens, a row a line, then a line for each part of the fractional cell:
# part NAME m1 WIDTH m2 WIDTH, finger widths in um with the suffix u. The grid and the parts come back in the table's
# order, each part as {m1 WIDTH m2 WIDTH} with the widths as written.
proc assignment::load {table part_names} {
    if {[catch {open $table r} channel]} {
        error "cannot read $table: $channel"
    }
    set grid {}
    set parts [dict create]
    set number 0
    set problem ""
    while {$problem eq "" && [gets $channel line] >= 0} {
        incr number
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] == 0} {
            continue
        }
        if {[lindex $tokens 0] ne "part"} {
            if {[dict size $parts] > 0} {
                set problem "$table line $number: a grid row after the part lines"
            }
            lappend grid $tokens
            continue
        }
        set problem [PartProblem $tokens $part_names $parts]
        if {$problem ne ""} {
            set problem "$table line $number: $problem"
            break
        }
        dict set parts [lindex $tokens 1] [list m1 [lindex $tokens 3] m2 [lindex $tokens 5]]
    }
    close $channel
    if {$problem ne ""} {
        error $problem
    }
    foreach name $part_names {
        if {![dict exists $parts $name]} {
            error "$table has no part line for $name"
        }
    }
    return [list $grid $parts]
}

proc assignment::PartProblem {tokens part_names parts} {
    if {[llength $tokens] != 6 || [lindex $tokens 2] ne "m1" || [lindex $tokens 4] ne "m2"} {
        return "expected part NAME m1 WIDTH m2 WIDTH, found \"[join $tokens]\""
    }
    set name [lindex $tokens 1]
    if {$name ni $part_names} {
        return "unknown part $name, expected one of $part_names"
    }
    if {[dict exists $parts $name]} {
        return "part $name given twice"
    }
    foreach device {m1 m2} width [list [lindex $tokens 3] [lindex $tokens 5]] {
        if {[microns $width] eq ""} {
            return "$device width $width of part $name is no positive number of um with the suffix u"
        }
    }
    return ""
}

# A width as written (10.5u) in um, or the empty string if it is not a positive number with the suffix u
proc assignment::microns {width} {
    if {![regexp {^(\d+(\.\d+)?)u$} $width -> value] || $value <= 0} {
        return ""
    }
    return $value
}
