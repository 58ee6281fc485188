#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] .. tcl rules.tcl]

# Exit 1 for a broken rule and 2 for a check that cannot run
proc fail {message} {
    puts stderr "check_rules: $message"
    exit 2
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    fail "usage: tclsh scripts/check_rules.tcl GDS \[TOPCELL\]"
}
lassign $argv path top

# A reader or rule error is reported as is, anything else with its trace.
if {[catch {rules::check $path $top} result options]} {
    if {[lindex [dict get $options -errorcode] 0] ni {GDS RULES}} {
        set result [dict get $options -errorinfo]
    }
    fail $result
}

# FIGURES
set shapes [dict get $result shapes]
set total 0
dict for {name count} $shapes {
    incr total $count
}
puts "check_rules: top cell [dict get $result top], $total shapes on the checked layers"

set lu_b [dict get $result lu_b_violations]
puts "lu_b_nplus_areas = [dict get $result nplus_areas]"
puts "lu_b_tie_areas = [dict get $result tie_areas]"
if {[dict get $result nplus_areas] > 0} {
    set worst [dict get $result lu_b_worst]
    if {$worst eq "Inf"} {
        puts "lu_b_worst_um = inf"
    } else {
        puts [format "lu_b_worst_um = %.3f" $worst]
        puts [format "LU.b worst point at (%.3f, %.3f) um" {*}[dict get $result lu_b_worst_at]]
    }
}
puts "lu_b_violations = [llength $lu_b]"

set spaces [dict get $result wide_space_violations]
set metal_layers {metal1 Metal1 metal2 Metal2 metal3 Metal3 metal4 Metal4 metal5 Metal5 topmetal2 TopMetal2}
set per_layer [dict create]
dict for {layer label} $metal_layers {
    dict set per_layer $layer 0
}
foreach violation $spaces {
    dict incr per_layer [lindex $violation 1]
}
dict for {layer count} $per_layer {
    puts "wide_space_$layer = $count"
}
puts "wide_space_violations = [llength $spaces]"

# VIOLATIONS
foreach violation $lu_b {
    lassign $violation limit x y distance
    if {$distance eq "Inf"} {
        puts [format "LU.b: N+ area at (%.3f, %.3f) um, no tie in the layout" $x $y]
    } else {
        puts [format "LU.b: N+ point (%.3f, %.3f) um is %.3f um from the nearest tie, limit %g um" \
                  $x $y $distance $limit]
    }
}
foreach violation $spaces {
    lassign $violation rule layer x1 y1 x2 y2 measured required length
    puts [format "%s: %s space from (%.3f, %.3f) to (%.3f, %.3f) um is %.3f um over a run of %.3f um,\
                  %g um needed" $rule [dict get $metal_layers $layer] $x1 $y1 $x2 $y2 $measured $length $required]
}

# A layout with nothing to judge is taken for a wrong cell or layer map, not for a pass.
set metal 0
foreach layer [dict keys $metal_layers] {
    incr metal [dict get $shapes $layer]
}
if {[dict get $result nplus_areas] == 0} {
    fail "no N+ active outside a well in [dict get $result top], so LU.b has nothing to measure"
}
if {$metal == 0} {
    fail "no shapes on Metal1 to Metal5 or TopMetal2 in [dict get $result top]"
}
exit [expr {[llength $lu_b] + [llength $spaces] > 0}]
