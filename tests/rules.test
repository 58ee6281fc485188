package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl rules.tcl]
set check_script [file join $here .. scripts check_rules.tcl]

# SCRATCH LAYOUTS
# Every layout is drawn here at test time and the folder is removed at the end of the file.
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] rules_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc um {value} {
    expr {entier(round($value * 1000))}
}

proc box {layer x1 y1 x2 y2} {
    lassign [split [dict get $rules::layers $layer] /] number datatype
    lassign [list [um $x1] [um $y1] [um $x2] [um $y2]] a b c d
    list boundary $number $datatype [list $a $b $c $b $c $d $a $d $a $b]
}

proc polygon {layer args} {
    lassign [split [dict get $rules::layers $layer] /] number datatype
    set xy {}
    foreach value [concat $args [lrange $args 0 1]] {
        lappend xy [um $value]
    }
    list boundary $number $datatype $xy
}

# pSD is drawn flush with the tie, because Activ that it overlaps beside the tie would be tie as well.
proc tie {x1 y1 x2 y2} {
    list [box activ $x1 $y1 $x2 $y2] [box psd $x1 $y1 $x2 $y2]
}

proc place {cell x y {angle 0.0} {mirror 0}} {
    list sref $cell [expr {$mirror ? 0x8000 : 0}] 1.0 $angle [list [um $x] [um $y]]
}

# Columns step by {column_x column_y} and rows by {row_x row_y}, in the parent's axes
proc repeat {cell columns rows x y column_step row_step {angle 0.0} {mirror 0}} {
    lassign $column_step column_x column_y
    lassign $row_step row_x row_y
    list aref $cell [expr {$mirror ? 0x8000 : 0}] 1.0 $angle $columns $rows \
        [list [um $x] [um $y] [um [expr {$x + $columns * $column_x}]] [um [expr {$y + $columns * $column_y}]] \
             [um [expr {$x + $rows * $row_x}]] [um [expr {$y + $rows * $row_y}]]]
}

# Cells come as pairs of name and element list
proc layout {name args} {
    set path [file join $::scratch $name.gds]
    gds::write $path [dict create units {0.001 1e-9} cells [dict create {*}$args]]
    return $path
}

proc flat {elements {layers {8/0}}} {
    set path [layout flat top $elements]
    dict get [gds::flatten [gds::read $path] top $layers] [lindex $layers 0]
}

proc latchup {path} {
    set result [rules::check $path]
    set worst [dict get $result lu_b_worst]
    if {$worst ne "Inf"} {
        set worst [format %.3f $worst]
    }
    list [dict get $result nplus_areas] $worst [llength [dict get $result lu_b_violations]]
}

proc spaces {path} {
    set out {}
    foreach violation [dict get [rules::check $path] wide_space_violations] {
        lassign $violation rule layer x1 y1 x2 y2 measured required length
        lappend out [format "%s %s %.3f %.3f %.3f %.3f %.3f %g %.3f" \
                         $rule $layer $x1 $y1 $x2 $y2 $measured $required $length]
    }
    lsort $out
}

proc run_check {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::check_script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $output
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

# Every number agrees to within the LU.b tolerance of 5 nm
proc within_tolerance {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 0.005} {
            return 0
        }
    }
    return 1
}
customMatch tolerance within_tolerance

# A pair that breaks M1.e: a 0.5 um line and a 0.2 um line at 0.21 um over 5 um
set failing_pair [list [box metal1 0 0 5 0.5] [box metal1 0 0.71 5 0.91]]

# GDS STREAM
test gds-1.1 {written library reads back unchanged} -body {
    set elements [list [box metal1 0 0 1 2] [list path 10 0 2 400 0 0 {0 0 5000 0 5000 3000}] \
                      [place cell 1 2 90.0 1] [repeat cell 2 3 0 0 {4 0} {0 5} 270.0]]
    set library [gds::read [layout roundtrip cell [list [box activ 0 0 1 1]] top $elements]]
    list [dict get $library units] [dict keys [dict get $library cells]] \
        [expr {[dict get $library cells top] eq $elements}]
} -result {{0.001 1e-9} {cell top} 1}

test gds-1.2 {eight-byte reals} -body {
    set out {}
    foreach value {1e-3 1e-9 90.0 -2.5 0.0 1234.5} {
        lappend out [gds::DecodeReal [gds::EncodeReal $value]]
    }
    return $out
} -match tolerance -result {0.001 1e-9 90 -2.5 0 1234.5}

test gds-1.3 {top cell found when none is named} -body {
    gds::top_cell [gds::read [layout tops leaf [list [box metal1 0 0 1 1]] top [list [place leaf 0 0]]]]
} -result top

test gds-2.1 {missing file} -body {
    gds::read [file join $scratch absent.gds]
} -returnCodes error -match glob -result {gds::read: cannot read *absent.gds'}

test gds-2.2 {text where a stream should be} -body {
    set path [file join $scratch garbled.gds]
    set channel [open $path w]
    puts $channel "this is not a layout"
    close $channel
    gds::read $path
} -returnCodes error -match glob -result {gds::read: *does not start with a GDSII HEADER record}

test gds-2.3 {stream cut off in its last record} -body {
    set path [layout whole top [list [box metal1 0 0 1 1]]]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set channel [open [file join $scratch cut.gds] wb]
    puts -nonewline $channel [string range $data 0 end-2]
    close $channel
    gds::read [file join $scratch cut.gds]
} -returnCodes error -match glob -result {gds::read: *cut off inside the record at byte *}

test gds-2.4 {unknown record type in the middle} -body {
    set path [layout whole top [list [box metal1 0 0 1 1]]]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set at [string first [binary format Scc 6 0x0d 2] $data]
    set channel [open [file join $scratch unknown.gds] wb]
    puts -nonewline $channel [string replace $data $at+2 $at+2 \x7e]
    close $channel
    gds::read [file join $scratch unknown.gds]
} -returnCodes error -match glob -result {gds::read: *unknown record type 126 at byte *}

test gds-2.5 {empty file} -body {
    close [open [file join $scratch empty.gds] w]
    gds::read [file join $scratch empty.gds]
} -returnCodes error -match glob -result {gds::read: *is empty}

test gds-2.6 {two top cells and none named} -body {
    gds::top_cell [gds::read [layout two one [list [box metal1 0 0 1 1]] other [list [box metal1 0 0 1 1]]]]
} -returnCodes error -result {gds::top_cell: the library has 2 top cells (one, other), name one}

# FLATTENING
test flatten-1.1 {placed cell moves by its origin} -body {
    set path [layout placed leaf [list [box metal1 0 0 1 2]] top [list [place leaf 10 20]]]
    dict get [gds::flatten [gds::read $path] top 8/0] 8/0
} -result {{10000 20000 11000 22000}}

test flatten-1.2 {array turned by 90 degrees and mirrored} -body {
    set path [layout arrayed leaf [list [box metal1 0 0 1 2]] \
                  top [list [repeat leaf 2 2 0 0 {10 0} {0 20} 90 1]]]
    lsort -index 0 -integer [lsort -index 1 -integer [dict get [gds::flatten [gds::read $path] top 8/0] 8/0]]
} -result {{0 0 2000 1000} {0 20000 2000 21000} {10000 0 12000 1000} {10000 20000 12000 21000}}

test flatten-1.3 {array turned by 270 degrees} -body {
    set path [layout turned leaf [list [box metal1 0 0 1 2]] top [list [repeat leaf 1 2 0 0 {10 0} {0 20} 270]]]
    lsort [dict get [gds::flatten [gds::read $path] top 8/0] 8/0]
} -result {{0 -1000 2000 0} {0 19000 2000 20000}}

test flatten-1.4 {L-shaped polygon keeps its area} -body {
    rules::area [flat [list [polygon metal1 0 0 3 0 3 1 1 1 1 4 0 4]]]
} -result 6000000

test flatten-1.5 {path with a bend and extended ends} -body {
    set path [list path 8 0 2 400 0 0 {0 0 5000 0 5000 3000}]
    lsort [flat [list $path]]
} -result {{-200 -200 5200 200} {4800 -200 5200 3200}}

test flatten-1.6 {odd shape on a layer that is not checked} -body {
    flat [list [list boundary 5 0 {0 0 1000 0 500 700 0 0}] [box metal1 0 0 1 1]]
} -result {{0 0 1000 1000}}

test flatten-2.1 {slanted polygon on Metal1} -body {
    flat [list [polygon metal1 0 0 2 0 1 1]]
} -returnCodes error -result {gds::flatten: cell 'top' layer 8/0: non-Manhattan edge from (2.000, 0.000) um to\
 (1.000, 1.000) um}

test flatten-2.2 {instance turned by 45 degrees} -body {
    set path [layout slanted leaf [list [box metal1 0 0 1 1]] top [list [place leaf 0 0 45]]]
    gds::flatten [gds::read $path] top 8/0
} -returnCodes error -result {gds::flatten: cell 'top' places 'leaf' at (0.000, 0.000) um rotated by 45.0 degrees}

test flatten-2.3 {magnified instance} -body {
    set path [layout magnified leaf [list [box metal1 0 0 1 1]] \
                  top [list [list sref leaf 0 2.0 0.0 {0 0}]]]
    gds::flatten [gds::read $path] top 8/0
} -returnCodes error -match glob -result {*places 'leaf' at (0.000, 0.000) um magnified by 2.0}

test flatten-2.4 {round-ended path} -body {
    flat [list [list path 8 0 1 400 0 0 {0 0 5000 0}]]
} -returnCodes error -match glob -result {*path at (0.000, 0.000) um has path type 1, which is not read}

test flatten-2.5 {cell that is not in the library} -body {
    gds::flatten [gds::read [layout orphan top [list [place nowhere 0 0]]]] top 8/0
} -returnCodes error -result {gds::flatten: cell 'top' places cell 'nowhere', which is not in the library}

test flatten-2.6 {named top cell missing} -body {
    rules::check [layout named top [list [box metal1 0 0 1 1]]] other
} -returnCodes error -result {gds::flatten: no cell named 'other' in the library}

# GEOMETRY
test geometry-1.1 {overlapping rectangles merge to their union} -body {
    rules::area [rules::merge {{0 0 10000 10000} {5000 5000 15000 15000} {0 0 10000 10000}}]
} -result 175000000

test geometry-1.2 {erosion of an L by its own arm width leaves nothing} -body {
    rules::erode {{0 0 3000 1000} {0 0 1000 4000}} 500
} -result {}

test geometry-1.3 {erosion of a square across tile edges} -body {
    rules::erode {{0 0 10000 10000} {10000 0 20000 10000}} 1000
} -result {{1000 1000 19000 9000}}

test geometry-1.4 {not and and} -body {
    set a {{0 0 10000 10000}}
    set b {{5000 -1000 20000 3000}}
    list [rules::area [rules::not $a $b]] [rules::area [rules::and $a $b]]
} -result {85000000 15000000}

# LU.B
test lu_b-1.1 {N+ area whose far side is 19 um from a tie} -body {
    latchup [layout lu_19 top [list {*}[tie 0 0 1 10] [box activ 5 0 20 10]]]
} -result {1 19.000 0}

test lu_b-1.2 {N+ area whose far side is 21 um from a tie} -body {
    latchup [layout lu_21 top [list {*}[tie 0 0 1 10] [box activ 5 0 22 10]]]
} -result {1 21.000 1}

test lu_b-1.3 {long strip touching the tie at its near end} -body {
    latchup [layout lu_strip top [list {*}[tie 0 0 1 2] [box activ 1 0 30 2]]]
} -result {1 29.000 1}

test lu_b-1.4 {worst point at a corner, 9 um and 12 um off the tie} -body {
    lindex [latchup [layout lu_corner top [list {*}[tie 0 0 1 1] [box activ 5 5 10 13]]]] 1
} -match tolerance -result 15.0

test lu_b-1.5 {corner at sqrt 45 um} -body {
    lindex [latchup [layout lu_root top [list {*}[tie 0 0 1 1] [box activ 3 3 7 4]]]] 1
} -match tolerance -result 6.708204

test lu_b-1.6 {worst point halfway between two ties} -body {
    latchup [layout lu_middle top [list {*}[tie 0 0 1 2] {*}[tie 29 0 30 2] [box activ 2 0 28 2]]]
} -match tolerance -result {1 14.0 0}

test lu_b-1.7 {worst point on the bisector of two tie corners} -body {
    set path [layout lu_bisector top [list {*}[tie 0 0 1 1] {*}[tie 0 19 1 20] [box activ 4 3 10 17]]]
    lindex [latchup $path] 1
} -match tolerance -result [expr {hypot(9.0, 9.0)}]

test lu_b-1.8 {N+ inside NWell is a well tap, not judged} -body {
    set path [layout lu_nwell top [list {*}[tie 0 0 1 1] [box activ 30 0 40 5] [box nwell 29 -1 41 6] \
                                      [box activ 2 0 3 1]]]
    latchup $path
} -result {1 2.000 0}

test lu_b-1.9 {pSD Activ inside NWell is no tie} -body {
    set path [layout lu_fake top [list {*}[tie 0 0 1 1] {*}[tie 30 0 31 1] [box nwell 29 -1 32 2] \
                                     [box activ 24 0 26 1]]]
    latchup $path
} -result {1 25.000 1}

test lu_b-1.10 {Activ under nSD:block or PWell:block is no N+} -body {
    set path [layout lu_block top [list {*}[tie 0 0 1 1] [box activ 40 0 45 5] [box nsd_block 39 -1 46 6] \
                                      [box activ 50 0 55 5] [box pwell_block 49 -1 56 6] [box activ 2 0 3 1]]]
    latchup $path
} -result {1 2.000 0}

test lu_b-1.11 {far side exactly 20 um from a tie is within reach} -body {
    latchup [layout lu_20 top [list {*}[tie 0 0 1 10] [box activ 5 0 21 10]]]
} -result {1 20.000 0}

test lu_b-1.12 {one Activ with pSD over its end} -body {
    latchup [layout lu_end top [list [box activ 0 0 30 2] [box psd -0.5 -0.5 1 2.5]]]
} -result {1 29.000 1}

test lu_b-1.13 {no tie at all} -body {
    latchup [layout lu_none top [list [box activ 0 0 5 5] [box activ 10 0 15 5]]]
} -result {2 Inf 2}

# WIDE-LINE SPACE
test wide-1.1 {Metal1 wide line at 0.23 um passes} -body {
    spaces [layout m1_023 top [list [box metal1 0 0 5 0.5] [box metal1 0 0.73 5 0.93]]]
} -result {}

test wide-1.2 {Metal1 wide line at 0.21 um fails} -body {
    spaces [layout m1_021 top $failing_pair]
} -result {{M1.e metal1 0.000 0.500 5.000 0.710 0.210 0.22 5.000}}

test wide-1.3 {run of exactly 1 um is not above 1 um} -body {
    spaces [layout m1_run1 top [list [box metal1 0 0 5 0.5] [box metal1 2 0.7 3 0.9]]]
} -result {}

test wide-1.4 {run of 1.01 um} -body {
    spaces [layout m1_run101 top [list [box metal1 0 0 5 0.5] [box metal1 2 0.7 3.01 0.9]]]
} -result {{M1.e metal1 2.000 0.500 3.010 0.700 0.200 0.22 1.010}}

test wide-1.5 {two lines of exactly 0.3 um at 0.2 um are not wide} -body {
    spaces [layout m1_narrow top [list [box metal1 0 0 5 0.3] [box metal1 0 0.5 5 0.8]]]
} -result {}

test wide-1.6 {line wider than 10 um over a 20 um run needs 0.6 um} -body {
    spaces [layout m1_f top [list [box metal1 0 0 20 10.5] [box metal1 0 11 20 11.5]]]
} -result {{M1.f metal1 0.000 10.500 20.000 11.000 0.500 0.6 20.000}}

test wide-1.7 {line of exactly 10 um needs only 0.22 um} -body {
    spaces [layout m1_f10 top [list [box metal1 0 0 20 10] [box metal1 0 10.5 20 11]]]
} -result {}

test wide-1.8 {Metal3 at 0.23 um fails and at 0.25 um passes} -body {
    spaces [layout m3 top [list [box metal3 0 0 5 0.4] [box metal3 0 0.63 5 0.83] \
                               [box metal3 10 0 15 0.4] [box metal3 10 0.65 15 0.85]]]
} -result {{M3.e metal3 0.000 0.400 5.000 0.630 0.230 0.24 5.000}}

test wide-1.9 {Metal2 line of exactly 0.39 um is not wide} -body {
    spaces [layout m2_039 top [list [box metal2 0 0 5 0.39] [box metal2 0 0.61 5 0.81]]]
} -result {}

test wide-1.10 {TopMetal2 at 4.9 um over a 60 um run} -body {
    spaces [layout tm2 top [list [box topmetal2 0 0 60 6] [box topmetal2 0 10.9 60 13]]]
} -result {{TM2.bR topmetal2 0.000 6.000 60.000 10.900 4.900 5 60.000}}

test wide-1.11 {TopMetal2 run of exactly 50 um, and a wide line under IND} -body {
    spaces [layout tm2_pass top [list [box topmetal2 0 0 60 6] [box topmetal2 5 10.9 55 13] \
                                     [box topmetal2 0 100 60 106] [box topmetal2 0 110 60 112] \
                                     [box ind -1 99 61 107]]]
} -result {}

test wide-1.12 {line beyond a nearer line is judged as well} -body {
    spaces [layout tm2_beyond top [list [box topmetal2 0 0 60 6] [box topmetal2 0 7.5 60 9.5] \
                                       [box topmetal2 0 10 60 12]]]
} -result [list {TM2.bR topmetal2 0.000 6.000 60.000 10.000 4.000 5 60.000} \
                 {TM2.bR topmetal2 0.000 6.000 60.000 7.500 1.500 5 60.000}]

test wide-1.13 {two wide lines report their space once} -body {
    spaces [layout m1_both top [list [box metal1 0 0 5 0.5] [box metal1 0 0.71 5 1.21]]]
} -result {{M1.e metal1 0.000 0.500 5.000 0.710 0.210 0.22 5.000}}

test wide-1.14 {notch inside one polygon} -body {
    spaces [layout m1_notch top [list [polygon metal1 0 0 5 0 5 0.5 0.5 0.5 0.5 0.7 5 0.7 5 1.2 0 1.2]]]
} -result {{M1.e metal1 0.500 0.500 5.000 0.700 0.200 0.22 4.500}}

test wide-1.15 {vertical lines checked sideways, wide path on the left} -body {
    spaces [layout m1_side top [list [list path 8 0 0 500 0 0 {250 0 250 5000}] [box metal1 0.71 0 0.91 5]]]
} -result {{M1.e metal1 0.500 0.000 0.710 5.000 0.210 0.22 5.000}}

test wide-1.16 {wide line on the right of a narrow one} -body {
    spaces [layout m1_right top [list [box metal1 0 0 0.2 5] [box metal1 0.41 0 0.91 5]]]
} -result {{M1.e metal1 0.200 0.000 0.410 5.000 0.210 0.22 5.000}}

# HIERARCHY
test hierarchy-1.1 {failing pair placed twice} -body {
    spaces [layout sref pair $failing_pair top [list [place pair 0 0] [place pair 100 50]]]
} -result [list {M1.e metal1 0.000 0.500 5.000 0.710 0.210 0.22 5.000} \
                 {M1.e metal1 100.000 50.500 105.000 50.710 0.210 0.22 5.000}]

test hierarchy-1.2 {failing pair in an array turned by 90 degrees and mirrored} -body {
    set path [layout aref pair $failing_pair top [list [repeat pair 3 2 0 0 {10 0} {0 20} 90 1]]]
    spaces $path
} -result [lsort {
    {M1.e metal1 0.500 0.000 0.710 5.000 0.210 0.22 5.000}
    {M1.e metal1 10.500 0.000 10.710 5.000 0.210 0.22 5.000}
    {M1.e metal1 20.500 0.000 20.710 5.000 0.210 0.22 5.000}
    {M1.e metal1 0.500 20.000 0.710 25.000 0.210 0.22 5.000}
    {M1.e metal1 10.500 20.000 10.710 25.000 0.210 0.22 5.000}
    {M1.e metal1 20.500 20.000 20.710 25.000 0.210 0.22 5.000}
}]

test hierarchy-1.3 {N+ cells arrayed away from a tie in the top cell} -body {
    set path [layout lu_aref nmos [list [box activ 0 0 2 1]] \
                  top [list {*}[tie 0 0 1 1] [repeat nmos 3 1 3 0 {5 0} {0 5} 180 1]]]
    latchup $path
} -result {3 12.000 0}

# COMMAND
test command-1.1 {passing layout} -body {
    set path [layout command_pass top [list {*}[tie 0 0 1 10] [box activ 5 0 20 10] [box metal1 0 0 5 0.5]]]
    run_check $path
} -result {0 {check_rules: top cell top, 4 shapes on the checked layers
lu_b_nplus_areas = 1
lu_b_tie_areas = 1
lu_b_worst_um = 19.000
LU.b worst point at (20.000, 0.000) um
lu_b_violations = 0
wide_space_metal1 = 0
wide_space_metal2 = 0
wide_space_metal3 = 0
wide_space_metal4 = 0
wide_space_metal5 = 0
wide_space_topmetal2 = 0
wide_space_violations = 0}}

test command-1.2 {both rules broken} -body {
    set path [layout command_fail top [list {*}[tie 0 0 1 10] [box activ 5 0 22 10] {*}$failing_pair]]
    lassign [run_check $path top] status output
    set pattern {^(?:lu_b_violations|wide_space_violations) = .*|^[A-Z][A-Z0-9.]*[a-z]?: .*}
    join [list $status {*}[regexp -all -line -inline $pattern $output]] \n
} -result {1
lu_b_violations = 1
wide_space_violations = 1
LU.b: N+ point (22.000, 0.000) um is 21.000 um from the nearest tie, limit 20 um
M1.e: Metal1 space from (0.000, 0.500) to (5.000, 0.710) um is 0.210 um over a run of 5.000 um, 0.22 um needed}

test command-1.3 {missing file} -body {
    run_check [file join $scratch absent.gds]
} -match glob -result {2 {check_rules: gds::read: cannot read *absent.gds'}}

test command-1.4 {garbled file} -body {
    run_check [file join $scratch garbled.gds]
} -match glob -result {2 {check_rules: gds::read: *does not start with a GDSII HEADER record}}

test command-1.5 {no N+ to measure} -body {
    lassign [run_check [layout command_empty top $failing_pair]] status output
    list $status [lindex [split $output \n] end]
} -result {2 {check_rules: no N+ active outside a well in top, so LU.b has nothing to measure}}

test command-1.6 {N+ but no metal} -body {
    lassign [run_check [layout command_bare top [list {*}[tie 0 0 1 10] [box activ 5 0 20 10]]]] status output
    list $status [lindex [split $output \n] end]
} -result {2 {check_rules: no shapes on Metal1 to Metal5 or TopMetal2 in top}}

test command-1.7 {two top cells and none named} -body {
    run_check [file join $scratch two.gds]
} -result {2 {check_rules: gds::top_cell: the library has 2 top cells (one, other), name one}}

test command-1.8 {no file named} -body {
    run_check
} -result {2 {check_rules: usage: tclsh scripts/check_rules.tcl GDS [TOPCELL]}}

# KIT DECK
# The values and layers above must stay those of the installed kit's KLayout deck.
set deck [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}] \
              ihp-sg13g2 libs.tech klayout tech drc rule_decks]

test kit-1.1 {rule values match sg13g2_tech_default.json} -body {
    package require json
    set channel [open [file join $deck sg13g2_tech_default.json] r]
    set values [dict get [json::json2dict [read $channel]] drc_rules]
    close $channel
    set differ {}
    foreach rule $rules::wide_rules {
        lassign $rule name layer width run space
        set key [string map {. _} $name]
        if {[string match {M[2-5].*} $name]} {
            set key Mn_[string index $name end]
        }
        foreach {suffix value} [list "" $space _w $width _cr $run] {
            if {[dict get $values $key$suffix] != $value} {
                lappend differ "$name $key$suffix"
            }
        }
    }
    if {[dict get $values LU_b] != $rules::lu_b_limit} {
        lappend differ LU_b
    }
    return $differ
} -result {}

test kit-1.2 {layer numbers match layers_def.drc} -body {
    set channel [open [file join $deck layers_def.drc] r]
    set text [read $channel]
    close $channel
    set differ {}
    set names {activ activ_drw nsd_block nsd_block metal1 metal1_drw metal2 metal2_drw psd psd_drw ind ind_drw
               metal3 metal3_drw nwell nwell_drw pwell_block pwell_block metal4 metal4_drw digisub digisub_drw
               metal5 metal5_drw topmetal2 topmetal2_drw}
    dict for {layer deck_name} $names {
        if {![regexp "\n$deck_name = get_polygons\\((\\d+), (\\d+)\\)" $text - number datatype]
            || "$number/$datatype" ne [dict get $rules::layers $layer]} {
            lappend differ $layer
        }
    }
    return $differ
} -result {}

file delete -force $scratch
cleanupTests
