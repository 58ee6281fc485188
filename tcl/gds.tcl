namespace eval gds {
    # Record code, name and the data type that GDSII prescribes for it.
    variable record_table {
        0x00 HEADER 2      0x01 BGNLIB 2      0x02 LIBNAME 6     0x03 UNITS 5
        0x04 ENDLIB 0      0x05 BGNSTR 2      0x06 STRNAME 6     0x07 ENDSTR 0
        0x08 BOUNDARY 0    0x09 PATH 0        0x0a SREF 0        0x0b AREF 0
        0x0c TEXT 0        0x0d LAYER 2       0x0e DATATYPE 2    0x0f WIDTH 3
        0x10 XY 3          0x11 ENDEL 0       0x12 SNAME 6       0x13 COLROW 2
        0x15 NODE 0        0x16 TEXTTYPE 2    0x17 PRESENTATION 1
        0x19 STRING 6      0x1a STRANS 1      0x1b MAG 5         0x1c ANGLE 5
        0x1f REFLIBS 6     0x20 FONTS 6       0x21 PATHTYPE 2    0x22 GENERATIONS 2
        0x23 ATTRTABLE 6   0x26 ELFLAGS 1     0x2a NODETYPE 2    0x2b PROPATTR 2
        0x2c PROPVALUE 6   0x2d BOX 0         0x2e BOXTYPE 2     0x2f PLEX 3
        0x30 BGNEXTN 3     0x31 ENDEXTN 3     0x32 TAPENUM 2     0x33 TAPECODE 2
        0x34 STRCLASS 1    0x36 FORMAT 2      0x37 MASK 6        0x38 ENDMASKS 0
        0x39 LIBDIRSIZE 2  0x3a SRFNAME 6     0x3b LIBSECUR 2
    }
    variable record_name
    variable record_kind
    variable record_code
    foreach {code name kind} $record_table {
        set record_name([expr {$code}]) $name
        set record_kind($name) $kind
        set record_code($name) [expr {$code}]
    }
    unset code name kind

    # Records that may appear inside each element, ahead of ENDEL
    variable element_records {
        BOUNDARY {ELFLAGS PLEX LAYER DATATYPE XY PROPATTR PROPVALUE}
        PATH     {ELFLAGS PLEX LAYER DATATYPE PATHTYPE WIDTH BGNEXTN ENDEXTN XY PROPATTR PROPVALUE}
        SREF     {ELFLAGS PLEX SNAME STRANS MAG ANGLE XY PROPATTR PROPVALUE}
        AREF     {ELFLAGS PLEX SNAME STRANS MAG ANGLE COLROW XY PROPATTR PROPVALUE}
        TEXT     {ELFLAGS PLEX LAYER TEXTTYPE PRESENTATION PATHTYPE WIDTH STRANS MAG ANGLE XY STRING
                  PROPATTR PROPVALUE}
        NODE     {ELFLAGS PLEX LAYER NODETYPE XY PROPATTR PROPVALUE}
        BOX      {ELFLAGS PLEX LAYER BOXTYPE XY PROPATTR PROPVALUE}
    }
    variable element_required {
        BOUNDARY {LAYER DATATYPE XY}
        PATH     {LAYER DATATYPE XY}
        SREF     {SNAME XY}
        AREF     {SNAME COLROW XY}
        TEXT     {LAYER TEXTTYPE XY STRING}
        NODE     {LAYER NODETYPE XY}
        BOX      {LAYER BOXTYPE XY}
    }
}

proc gds::Fail {caller message} {
    return -level 2 -code error -errorcode [list GDS $caller] "gds::$caller: $message"
}

# EIGHT-BYTE REALS
# GDSII reals are excess-64 base-16 numbers with a 56-bit mantissa, not IEEE doubles.
proc gds::DecodeReal {bytes} {
    binary scan $bytes cu* values
    set first [lindex $values 0]
    set mantissa 0
    foreach byte [lrange $values 1 end] {
        set mantissa [expr {($mantissa << 8) | $byte}]
    }
    set value [expr {$mantissa / 2.0**56 * 16.0**(($first & 0x7f) - 64)}]
    expr {$first & 0x80 ? -$value : $value}
}

proc gds::EncodeReal {value} {
    if {$value == 0} {
        return [binary format x8]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs(double($value))}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16.0} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {entier(round($value * 2.0**56))}]
    if {$mantissa >= 2**56} {
        set mantissa [expr {$mantissa >> 4}]
        incr exponent
    }
    set bytes [list [expr {$sign | $exponent}]]
    for {set shift 48} {$shift >= 0} {incr shift -8} {
        lappend bytes [expr {($mantissa >> $shift) & 0xff}]
    }
    binary format c* $bytes
}

# READER
proc gds::read {path} {
    variable record_name
    variable record_kind
    variable element_records
    variable element_required

    if {$path eq ""} {
        Fail read "no file name given"
    }
    if {![file isfile $path] || ![file readable $path]} {
        Fail read "cannot read '$path'"
    }
    set channel [open $path rb]
    set data [::read $channel]
    close $channel
    set size [string length $data]
    if {$size == 0} {
        Fail read "'$path' is empty"
    }

    if {$size < 6 || [string range $data 2 3] ne "\x00\x02"} {
        Fail read "'$path' does not start with a GDSII HEADER record"
    }

    set units {}
    set cells [dict create]
    set state header
    set offset 0
    while {$offset < $size} {

        # record head and body
        if {$state eq "done"} {
            if {[string trim [string range $data $offset end] \x00] ne ""} {
                Fail read "'$path' holds data after ENDLIB at byte $offset"
            }
            break
        }
        if {$offset + 4 > $size} {
            Fail read "'$path' is cut off inside the record at byte $offset"
        }
        binary scan $data @${offset}Sucucu length code kind
        if {$length < 4 || $length % 2} {
            Fail read "'$path' has a record of length $length at byte $offset"
        }
        if {$offset + $length > $size} {
            Fail read "'$path' is cut off inside the record at byte $offset"
        }
        if {![info exists record_name($code)]} {
            Fail read "'$path' has unknown record type $code at byte $offset"
        }
        set name $record_name($code)
        if {$kind != $record_kind($name)} {
            Fail read "'$path' record $name at byte $offset has data type $kind, not $record_kind($name)"
        }
        set body [string range $data $offset+4 [expr {$offset + $length - 1}]]
        set where $offset
        incr offset $length
        set value_size [dict get {0 1 1 2 2 2 3 4 5 8 6 1} $kind]
        if {[string length $body] % $value_size || ($kind == 0 && [string length $body])} {
            Fail read "'$path' record $name at byte $where has [string length $body] bytes of data"
        }
        switch -- $kind {
            0 {set value {}}
            1 {binary scan $body Su value}
            2 {binary scan $body S* value}
            3 {binary scan $body I* value}
            5 {
                set value {}
                for {set k 0} {$k + 8 <= [string length $body]} {incr k 8} {
                    lappend value [DecodeReal [string range $body $k [expr {$k + 7}]]]
                }
            }
            6 {set value [string trimright $body \x00]}
        }
        if {$kind in {1 2 3 5} && [llength $value] == 0} {
            Fail read "'$path' record $name at byte $where has no data"
        }

        # structure of the stream
        switch -- $state {
            header {
                if {$name ne "HEADER"} {
                    Fail read "'$path' does not start with a GDSII HEADER record"
                }
                set state library_start
            }
            library_start {
                if {$name ne "BGNLIB"} {
                    Fail read "'$path' has $name at byte $where where BGNLIB should be"
                }
                set state library
            }
            library {
                switch -- $name {
                    UNITS {
                        if {[llength $value] != 2 || [lindex $value 0] <= 0 || [lindex $value 1] <= 0} {
                            Fail read "'$path' has invalid UNITS $value"
                        }
                        set units $value
                    }
                    BGNSTR {
                        if {$units eq ""} {
                            Fail read "'$path' starts a cell before its UNITS record"
                        }
                        set state cell_name
                    }
                    ENDLIB {
                        set state done
                    }
                    LIBNAME - REFLIBS - FONTS - ATTRTABLE - GENERATIONS - FORMAT - MASK - ENDMASKS -
                    LIBDIRSIZE - SRFNAME - LIBSECUR {}
                    default {
                        Fail read "'$path' has $name at byte $where outside a cell"
                    }
                }
            }
            cell_name {
                if {$name ne "STRNAME"} {
                    Fail read "'$path' has $name at byte $where where a cell name should be"
                }
                if {$value eq "" || [dict exists $cells $value]} {
                    Fail read "'$path' defines cell '$value' twice or without a name"
                }
                set cell $value
                set elements {}
                set state cell
            }
            cell {
                switch -- $name {
                    BOUNDARY - PATH - SREF - AREF - TEXT - NODE - BOX {
                        set element_kind $name
                        set fields [dict create]
                        set element_offset $where
                        set state element
                    }
                    ENDSTR {
                        dict set cells $cell $elements
                        set state library
                    }
                    STRCLASS {}
                    default {
                        Fail read "'$path' has $name at byte $where inside cell '$cell'"
                    }
                }
            }
            element {
                if {$name eq "ENDEL"} {
                    foreach required [dict get $element_required $element_kind] {
                        if {![dict exists $fields $required]} {
                            set place "$element_kind at byte $element_offset in cell '$cell'"
                            Fail read "'$path' $place has no $required"
                        }
                    }
                    if {[catch {Element $element_kind $fields} element]} {
                        Fail read "'$path' $element_kind at byte $element_offset in cell '$cell' has $element"
                    }
                    if {$element ne ""} {
                        lappend elements $element
                    }
                    set state cell
                } elseif {$name in [dict get $element_records $element_kind]} {
                    if {$name ni {PROPATTR PROPVALUE} && [dict exists $fields $name]} {
                        Fail read "'$path' $element_kind at byte $element_offset repeats $name"
                    }
                    dict set fields $name $value
                } else {
                    Fail read "'$path' has $name at byte $where inside a $element_kind"
                }
            }
        }
    }
    if {$state ne "done"} {
        Fail read "'$path' ends before its ENDLIB record"
    }

    set meters_per_unit [lindex $units 1]
    dict create units $units um_per_unit [expr {$meters_per_unit * 1e6}] cells $cells
}

# Element as kept: {boundary LAYER DATATYPE XY}, {path LAYER DATATYPE TYPE WIDTH BEGIN END XY},
# {sref CELL STRANS MAG ANGLE XY} or {aref CELL STRANS MAG ANGLE COLUMNS ROWS XY}.
proc gds::Element {kind fields} {
    set xy [dict get $fields XY]
    set points [expr {[llength $xy] / 2}]
    if {[llength $xy] % 2} {
        error "an odd number of coordinates"
    }
    switch -- $kind {
        BOUNDARY {
            if {$points < 4} {
                error "only $points points"
            }
            list boundary [Field $fields LAYER 0] [Field $fields DATATYPE 0] $xy
        }
        BOX {
            if {$points != 5} {
                error "$points points, not 5"
            }
            list boundary [Field $fields LAYER 0] [Field $fields BOXTYPE 0] $xy
        }
        PATH {
            if {$points < 2} {
                error "only $points point"
            }
            list path [Field $fields LAYER 0] [Field $fields DATATYPE 0] [Field $fields PATHTYPE 0] \
                [Field $fields WIDTH 0] [Field $fields BGNEXTN 0] [Field $fields ENDEXTN 0] $xy
        }
        SREF {
            if {$points != 1} {
                error "$points points, not 1"
            }
            list sref [dict get $fields SNAME] [Field $fields STRANS 0] [Field $fields MAG 1.0] \
                [Field $fields ANGLE 0.0] $xy
        }
        AREF {
            set colrow [dict get $fields COLROW]
            if {$points != 3 || [llength $colrow] != 2} {
                error "$points points and COLROW '$colrow'"
            }
            lassign $colrow columns rows
            if {$columns < 1 || $rows < 1} {
                error "an array of $columns by $rows"
            }
            list aref [dict get $fields SNAME] [Field $fields STRANS 0] [Field $fields MAG 1.0] \
                [Field $fields ANGLE 0.0] $columns $rows $xy
        }
        default {
            return ""
        }
    }
}

proc gds::Field {fields key default} {
    expr {[dict exists $fields $key] ? [lindex [dict get $fields $key] 0] : $default}
}

# HIERARCHY
proc gds::top_cells {library} {
    set cells [dict get $library cells]
    set used {}
    dict for {name elements} $cells {
        foreach element $elements {
            if {[lindex $element 0] in {sref aref}} {
                dict set used [lindex $element 1] 1
            }
        }
    }
    set tops {}
    foreach name [dict keys $cells] {
        if {![dict exists $used $name]} {
            lappend tops $name
        }
    }
    return $tops
}

proc gds::top_cell {library} {
    set cells [dict get $library cells]
    if {[dict size $cells] == 0} {
        Fail top_cell "the library holds no cells"
    }
    set tops [top_cells $library]
    if {[llength $tops] == 0} {
        Fail top_cell "every cell is placed in another, so there is no top cell"
    }
    if {[llength $tops] > 1} {
        Fail top_cell "the library has [llength $tops] top cells ([join [lsort $tops] {, }]), name one"
    }
    lindex $tops 0
}

# FLATTENING
# Result: dict of "LAYER/DATATYPE" to rectangles {x1 y1 x2 y2} in database units, for the layers asked for.
# Shapes on other layers are never converted, so they may be of any form.
proc gds::flatten {library top layers} {
    variable FlatMemo
    array unset FlatMemo
    set cells [dict get $library cells]
    if {![dict exists $cells $top]} {
        Fail flatten "no cell named '$top' in the library"
    }
    set wanted [dict create]
    foreach layer $layers {
        dict set wanted $layer {}
    }
    set scale [dict get $library um_per_unit]
    set result [Flat $cells $top $wanted $scale {}]
    array unset FlatMemo
    return $result
}

proc gds::Flat {cells name wanted scale trail} {
    variable FlatMemo
    if {[info exists FlatMemo($name)]} {
        return $FlatMemo($name)
    }
    if {$name in $trail} {
        Fail flatten "cell '$name' contains itself through [join $trail { > }]"
    }
    lappend trail $name
    set result $wanted
    foreach element [dict get $cells $name] {
        switch -- [lindex $element 0] {
            boundary {
                lassign $element - layer datatype xy
                set key $layer/$datatype
                if {![dict exists $wanted $key]} {
                    continue
                }
                if {[catch {PolygonRects $xy} rects]} {
                    Fail flatten "cell '$name' layer $key: [InMicrons $rects $scale]"
                }
                dict lappend result $key {*}$rects
            }
            path {
                lassign $element - layer datatype type width begin end xy
                set key $layer/$datatype
                if {![dict exists $wanted $key]} {
                    continue
                }
                if {[catch {PathRects $type $width $begin $end $xy} rects]} {
                    Fail flatten "cell '$name' layer $key: [InMicrons $rects $scale]"
                }
                dict lappend result $key {*}$rects
            }
            sref - aref {
                set child [lindex $element 1]
                if {![dict exists $cells $child]} {
                    Fail flatten "cell '$name' places cell '$child', which is not in the library"
                }
                set shapes [Flat $cells $child $wanted $scale $trail]
                set empty 1
                dict for {key rects} $shapes {
                    if {[llength $rects]} {
                        set empty 0
                        break
                    }
                }
                if {$empty} {
                    continue
                }
                foreach origin [Origins $element $name $scale] {
                    lassign $origin a b c d tx ty
                    dict for {key rects} $shapes {
                        if {[llength $rects]} {
                            dict lappend result $key {*}[Transform $rects $a $b $c $d $tx $ty]
                        }
                    }
                }
            }
        }
    }
    set FlatMemo($name) $result
    return $result
}

# Error texts carry coordinates as "@X,Y@" in database units, turned into um here.
proc gds::InMicrons {message scale} {
    while {[regexp {@(-?\d+),(-?\d+)@} $message whole x y]} {
        set text [format "(%.3f, %.3f) um" [expr {$x * $scale}] [expr {$y * $scale}]]
        set message [string map [list $whole $text] $message]
    }
    return $message
}

# Matrix {a b c d tx ty} for each placement, with x' = a x + b y + tx and y' = c x + d y + ty.
proc gds::Origins {element parent scale} {
    lassign $element kind child strans mag angle
    set xy [lindex $element end]
    set at [format "(%.3f, %.3f) um" [expr {[lindex $xy 0] * $scale}] [expr {[lindex $xy 1] * $scale}]]
    if {$strans & 0x0006} {
        Fail flatten "cell '$parent' places '$child' at $at with absolute magnification or angle"
    }
    if {abs($mag - 1.0) > 1e-9} {
        Fail flatten "cell '$parent' places '$child' at $at magnified by $mag"
    }
    set quarter [expr {$angle / 90.0}]
    if {abs($quarter - round($quarter)) > 1e-9} {
        Fail flatten "cell '$parent' places '$child' at $at rotated by $angle degrees"
    }
    set turns [expr {entier(round($quarter)) % 4}]
    lassign [lindex {{1 0 0 1} {0 -1 1 0} {-1 0 0 -1} {0 1 -1 0}} $turns] a b c d
    if {$strans & 0x8000} {
        set b [expr {-$b}]
        set d [expr {-$d}]
    }
    if {$kind eq "sref"} {
        lassign $xy tx ty
        return [list [list $a $b $c $d $tx $ty]]
    }

    set columns [lindex $element 5]
    set rows [lindex $element 6]
    lassign $xy x0 y0 x1 y1 x2 y2
    foreach {name span count} [list column [expr {$x1 - $x0}] $columns column [expr {$y1 - $y0}] $columns \
                                   row [expr {$x2 - $x0}] $rows row [expr {$y2 - $y0}] $rows] {
        if {$span % $count} {
            Fail flatten "cell '$parent' arrays '$child' at $at with a $name pitch off the database grid"
        }
    }
    set column_x [expr {($x1 - $x0) / $columns}]
    set column_y [expr {($y1 - $y0) / $columns}]
    set row_x [expr {($x2 - $x0) / $rows}]
    set row_y [expr {($y2 - $y0) / $rows}]
    set origins {}
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            lappend origins [list $a $b $c $d [expr {$x0 + $i * $column_x + $j * $row_x}] \
                                 [expr {$y0 + $i * $column_y + $j * $row_y}]]
        }
    }
    return $origins
}

proc gds::Transform {rects a b c d tx ty} {
    set out {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set u1 [expr {$a * $x1 + $b * $y1 + $tx}]
        set v1 [expr {$c * $x1 + $d * $y1 + $ty}]
        set u2 [expr {$a * $x2 + $b * $y2 + $tx}]
        set v2 [expr {$c * $x2 + $d * $y2 + $ty}]
        if {$u1 > $u2} {
            lassign [list $u2 $u1] u1 u2
        }
        if {$v1 > $v2} {
            lassign [list $v2 $v1] v1 v2
        }
        lappend out [list $u1 $v1 $u2 $v2]
    }
    return $out
}

# SHAPES TO RECTANGLES
# Self-overlapping outlines are filled by the non-zero winding rule.
proc gds::PolygonRects {xy} {
    set points {}
    foreach {x y} $xy {
        if {[llength $points] && [lindex $points end-1] == $x && [lindex $points end] == $y} {
            continue
        }
        lappend points $x $y
    }
    if {[lindex $points 0] != [lindex $points end-1] || [lindex $points 1] != [lindex $points end]} {
        lappend points [lindex $points 0] [lindex $points 1]
    }

    # single rectangle
    if {[llength $points] == 10} {
        lassign $points xa ya xb yb xc yc xd yd
        if {($xa == $xb && $yb == $yc && $xc == $xd && $yd == $ya)
            || ($ya == $yb && $xb == $xc && $yc == $yd && $xd == $xa)} {
            if {$xa == $xc || $ya == $yc} {
                return {}
            }
            return [list [list [expr {min($xa, $xc)}] [expr {min($ya, $yc)}] \
                              [expr {max($xa, $xc)}] [expr {max($ya, $yc)}]]]
        }
    }

    # vertical edges
    set edges {}
    set ys {}
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x0 != $x1 && $y0 != $y1} {
            error "non-Manhattan edge from @$x0,$y0@ to @$x1,$y1@"
        }
        if {$x0 == $x1} {
            if {$y1 > $y0} {
                lappend edges [list $x0 $y0 $y1 1]
            } else {
                lappend edges [list $x0 $y1 $y0 -1]
            }
        }
        lappend ys $y0
    }
    set ys [lsort -integer -unique $ys]
    set edges [lsort -integer -index 0 $edges]

    # slabs
    set rects {}
    set open [dict create]
    foreach bottom [lrange $ys 0 end-1] top [lrange $ys 1 end] {
        set intervals {}
        set winding 0
        foreach edge $edges {
            lassign $edge x low high direction
            if {$low <= $bottom && $high >= $top} {
                set was $winding
                incr winding $direction
                if {($was == 0) != ($winding == 0)} {
                    lappend intervals $x
                }
            }
        }
        set next [dict create]
        foreach {left right} [Tidy $intervals] {
            set key "$left $right"
            dict set next $key [expr {[dict exists $open $key] ? [dict get $open $key] : $bottom}]
        }
        dict for {key start} $open {
            if {![dict exists $next $key]} {
                lassign $key left right
                lappend rects [list $left $start $right $bottom]
            }
        }
        set open $next
    }
    dict for {key start} $open {
        lassign $key left right
        lappend rects [list $left $start $right [lindex $ys end]]
    }
    return $rects
}

# Joins intervals that touch and drops empty ones
proc gds::Tidy {bounds} {
    set out {}
    foreach {left right} $bounds {
        if {$left == $right} {
            continue
        }
        if {[llength $out] && [lindex $out end] == $left} {
            lset out end $right
        } else {
            lappend out $left $right
        }
    }
    return $out
}

proc gds::PathRects {type width begin end xy} {
    if {$width == 0} {
        return {}
    }
    if {$width < 0} {
        error "path at @[lindex $xy 0],[lindex $xy 1]@ has an absolute width"
    }
    if {$width % 2} {
        error "path at @[lindex $xy 0],[lindex $xy 1]@ has an odd width of $width database units"
    }
    set half [expr {$width / 2}]
    switch -- $type {
        0 {set begin 0; set end 0}
        2 {set begin $half; set end $half}
        4 {}
        default {
            error "path at @[lindex $xy 0],[lindex $xy 1]@ has path type $type, which is not read"
        }
    }

    set points {}
    foreach {x y} $xy {
        if {[llength $points] && [lindex $points end-1] == $x && [lindex $points end] == $y} {
            continue
        }
        lappend points $x $y
    }
    set count [expr {[llength $points] / 2 - 1}]
    if {$count < 1} {
        return {}
    }
    set rects {}
    set last_direction {}
    for {set k 0} {$k < $count} {incr k} {
        lassign [lrange $points [expr {2 * $k}] [expr {2 * $k + 3}]] x0 y0 x1 y1
        if {$x0 != $x1 && $y0 != $y1} {
            error "non-Manhattan path segment from @$x0,$y0@ to @$x1,$y1@"
        }
        set dx [expr {$x1 > $x0 ? 1 : ($x1 < $x0 ? -1 : 0)}]
        set dy [expr {$y1 > $y0 ? 1 : ($y1 < $y0 ? -1 : 0)}]
        if {$last_direction eq [list [expr {-$dx}] [expr {-$dy}]]} {
            error "path folds back on itself at @$x0,$y0@"
        }
        set last_direction [list $dx $dy]

        # Inner joints get half a width on both segments, which fills the corner square of a mitred bend.
        set head [expr {$k == 0 ? $begin : $half}]
        set tail [expr {$k == $count - 1 ? $end : $half}]
        set xa [expr {$x0 - $dx * $head}]
        set ya [expr {$y0 - $dy * $head}]
        set xb [expr {$x1 + $dx * $tail}]
        set yb [expr {$y1 + $dy * $tail}]
        if {$dx == 0} {
            set xa [expr {$x0 - $half}]
            set xb [expr {$x0 + $half}]
        } else {
            set ya [expr {$y0 - $half}]
            set yb [expr {$y0 + $half}]
        }
        lappend rects [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] \
                           [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
    }
    return $rects
}

# WRITER
# Takes a library in the form read returns, without um_per_unit.
proc gds::write {path library} {
    set stream [Record HEADER [binary format S 600]]
    append stream [Record BGNLIB [binary format S12 [lrepeat 12 0]]]
    append stream [Record LIBNAME [Text LIB]]
    lassign [dict get $library units] user meters
    append stream [Record UNITS [EncodeReal $user][EncodeReal $meters]]
    dict for {name elements} [dict get $library cells] {
        append stream [Record BGNSTR [binary format S12 [lrepeat 12 0]]]
        append stream [Record STRNAME [Text $name]]
        foreach element $elements {
            append stream [WriteElement $element]
        }
        append stream [Record ENDSTR ""]
    }
    append stream [Record ENDLIB ""]
    set channel [open $path wb]
    puts -nonewline $channel $stream
    close $channel
}

proc gds::Record {name body} {
    variable record_code
    variable record_kind
    set head [binary format Scc [expr {[string length $body] + 4}] $record_code($name) $record_kind($name)]
    return $head$body
}
proc gds::Text {text} {
    if {[string length $text] % 2} {
        append text \x00
    }
    return $text
}

proc gds::WriteElement {element} {
    switch -- [lindex $element 0] {
        boundary {
            lassign $element - layer datatype xy
            set out [Record BOUNDARY ""]
            append out [Record LAYER [binary format S $layer]] [Record DATATYPE [binary format S $datatype]]
        }
        path {
            lassign $element - layer datatype type width begin end xy
            set out [Record PATH ""]
            append out [Record LAYER [binary format S $layer]] [Record DATATYPE [binary format S $datatype]]
            append out [Record PATHTYPE [binary format S $type]] [Record WIDTH [binary format I $width]]
            if {$type == 4} {
                append out [Record BGNEXTN [binary format I $begin]] [Record ENDEXTN [binary format I $end]]
            }
        }
        sref - aref {
            lassign $element kind child strans mag angle
            set xy [lindex $element end]
            set out [Record [string toupper $kind] ""]
            append out [Record SNAME [Text $child]]
            if {$strans || $mag != 1.0 || $angle != 0.0} {
                append out [Record STRANS [binary format S $strans]]
                if {$mag != 1.0} {
                    append out [Record MAG [EncodeReal $mag]]
                }
                if {$angle != 0.0} {
                    append out [Record ANGLE [EncodeReal $angle]]
                }
            }
            if {$kind eq "aref"} {
                append out [Record COLROW [binary format SS [lindex $element 5] [lindex $element 6]]]
            }
        }
        default {
            Fail write "cannot write element [lindex $element 0]"
        }
    }
    append out [Record XY [binary format I* $xy]] [Record ENDEL ""]
}
