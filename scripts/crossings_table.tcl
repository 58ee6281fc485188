set usage "usage: tclsh scripts/crossings_table.tcl RUN_FOLDER RST_FILE"

lassign $argv folder target
if {$target eq ""} {
    puts stderr $usage
    exit 2
}
set manifest_path [file join $folder manifest.tcl]
if {![file readable $manifest_path]} {
    puts stderr "cannot read $manifest_path, so there is no crossings run to collect"
    exit 1
}
set channel [open $manifest_path]
set manifest [read $channel]
close $channel
foreach key {command commit changed runs} {
    if {![dict exists $manifest $key]} {
        puts stderr "$manifest_path lacks '$key'"
        exit 1
    }
}

# TEXT HELPERS
proc escape {text} {
    string map {\\ \\\\ * \\* ` \\` | \\| _ \\_} $text
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ONE RUN
# The table takes what signoff printed for a run: its figure line, its row verdicts and its exit code.
# The last ten other lines of a failed run are kept too, so the reason stays in the table.
proc read_run {folder corner bench} {
    set base [file join $folder $corner $bench]
    set run [dict create figures {} rows {} errors {} other {} exit "did not finish" seconds ""]

    if {[file readable $base.status]} {
        set status [read_file $base.status]
        dict set run exit [dict get $status exit]
        dict set run seconds [dict get $status seconds]
    }
    if {![file readable $base.log]} {
        dict lappend run errors "no output was recorded"
        return $run
    }

    foreach line [split [read_file $base.log] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match "Not a sign-off.*" $line]} continue
        if {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> row verdict detail]} {
            regsub { at \S+( \S+=\S+)*$} $detail {} detail
            dict lappend run rows [list $row $verdict $detail]
        } elseif {[regexp "^[list $bench] [list $corner](?: \\S+=\\S+)*: (.*)$" $line -> printed]} {
            set pairs [split [string map {", " \x1f} $printed] \x1f]
            set figures {}
            foreach pair $pairs {
                if {![regexp {^(\w+)=(\S+)$} $pair -> name value]} {
                    set figures {}
                    break
                }
                lappend figures $name $value
            }
            if {[llength $figures]} {
                dict set run figures $figures
            } else {
                dict lappend run errors $printed
            }
        } else {
            dict lappend run other $line
        }
    }
    if {[dict get $run exit] ne "0"} {
        dict lappend run errors {*}[lrange [dict get $run other] end-9 end]
        if {[llength [dict get $run errors]] + [llength [dict get $run rows]] == 0} {
            dict lappend run errors "printed nothing"
        }
    }
    return $run
}

proc result {run} {
    set code [dict get $run exit]
    if {$code eq "0"} {return passed}
    if {[string is integer -strict $code]} {return "failed (exit $code)"}
    return "failed ($code)"
}

# CONDITIONS FROM THE DECKS THAT RAN
# Read from every run.sp of a crossing, so the table shows the model sections that were really loaded.
# A value that differs between the benches of one crossing is shown with all its variants.
proc deck_conditions {deck} {
    set found [dict create]
    foreach line [split [read_file $deck] \n] {
        if {[regexp -nocase {^\.lib\s+\S*/corner(\w+)\.lib\s+(\S+)} $line -> kind section]} {
            dict set found [string tolower $kind] $section
        } elseif {[regexp -nocase {^\.temp\s+(\S+)} $line -> value]} {
            dict set found temp $value
        } elseif {[regexp -nocase {^\.param\s+(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc cell {found keys} {
    set values {}
    foreach key $keys {
        if {![dict exists $found $key]} {return "not found"}
        lappend values [dict get $found $key]
    }
    join $values ", "
}

proc conditions {folder corner benches} {
    set columns {{moslv moshv} {res cap hbt} vdd vddl temp}
    set seen [lrepeat [llength $columns] {}]
    foreach bench $benches {
        foreach deck [glob -nocomplain [file join $folder $corner $bench spec $bench * run.sp]] {
            set found [deck_conditions $deck]
            set index 0
            foreach keys $columns {
                set value [cell $found $keys]
                if {$value ni [lindex $seen $index]} {lset seen $index end+1 $value}
                incr index
            }
        }
    }
    if {[llength [lindex $seen 0]] == 0} {return {}}
    lmap values $seen {join $values " / "}
}

# TABLES
proc list_table {title header rows} {
    set lines [list ".. list-table:: [escape $title]" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach item $row {
            set cell_lines [split $item \n]
            if {[llength $cell_lines] == 0} {set cell_lines [list ""]}
            set lead [expr {$first ? "   * - " : "     - "}]
            set indent "       "
            lappend lines [string trimright "$lead[lindex $cell_lines 0]"]
            foreach extra [lrange $cell_lines 1 end] {
                lappend lines "$indent$extra"
            }
            set first 0
        }
    }
    lappend lines ""
    return $lines
}

proc line_block {items} {
    if {[llength $items] == 0} {return ""}
    join [lmap item $items {string cat "| " $item}] \n
}

set runs [dict get $manifest runs]
set corners {}
set benches {}
foreach run $runs {
    lassign $run corner bench
    if {$corner ni $corners} {lappend corners $corner}
    if {$bench ni $benches} {lappend benches $bench}
}

set note ""
if {[dict get $manifest changed] eq "1"} {
    set note " with uncommitted changes to tracked files"
} elseif {[dict get $manifest changed] ne "0"} {
    set note ", whose working tree could not be read"
}
set output [list ".. Generated by scripts/crossings_table.tcl from the run folder of make crossings; remake it, do not edit it." "" "These results were made by ``[dict get $manifest command]`` at commit\
``[dict get $manifest commit]``$note." ""]

set condition_rows {}
foreach corner $corners {
    set found [conditions $folder $corner $benches]
    if {[llength $found] == 0} {
        lappend condition_rows [list [escape $corner] "no deck was written" "" "" "" ""]
        continue
    }
    lappend condition_rows [lmap item [linsert $found 0 $corner] {escape $item}]
}
lappend output {*}[list_table "Crossings as simulated" \
    {Crossing "MOS models (LV, HV)" "Passives (res, cap, hbt)" "avdd (V)" "dvdd (V)" "Temperature (C)"} $condition_rows]

set failed 0
foreach bench $benches {
    set rows {}
    foreach run $runs {
        lassign $run corner run_bench
        if {$run_bench ne $bench} continue
        set outcome [read_run $folder $corner $bench]
        if {[dict get $outcome exit] ne "0"} {incr failed}

        set verdicts [lmap row [dict get $outcome rows] {
            lassign $row name verdict detail
            escape "$name $verdict: $detail"
        }]
        set printed [lmap {name value} [dict get $outcome figures] {string cat "``$name`` = " [escape $value]}]
        foreach error [dict get $outcome errors] {lappend printed [escape $error]}

        lappend rows [list [escape $corner] [line_block $verdicts] [line_block $printed] \
            [result $outcome] [dict get $outcome seconds]]
    }
    lappend output {*}[list_table $bench {Crossing Rows Printed Result "Time (s)"} $rows]
}

set channel [open $target w]
puts -nonewline $channel [join $output \n]
close $channel
puts "wrote $target: [llength $runs] runs, $failed failed"
exit [expr {$failed > 0}]
