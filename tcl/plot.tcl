namespace eval plot {}

# SCRIPT FRAME
# The body runs at global level. Too few arguments exit 2 with the usage, and any error exits 1 with its message alone.
proc plot::main {usage minimum body} {
    if {[llength $::argv] < $minimum} {
        puts stderr $usage
        exit 2
    }
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "[file tail $::argv0]: $message"
        exit 1
    }
}

# INPUT
proc plot::column {columns name path} {
    if {![dict exists $columns $name]} {
        error "'$path' has no column '$name', only [join [dict keys $columns] {, }]"
    }
    return [dict get $columns $name]
}

# Corner and mismatch sample of a run, from the folder that holds its file as signoff names it (tt, tt_sample_3).
proc plot::corner {path} {
    regsub {_sample_[0-9]+$} [file tail [file dirname [file normalize $path]]] "" corner
    return $corner
}

proc plot::sample {path} {
    if {[regexp {_sample_([0-9]+)$} [file tail [file dirname [file normalize $path]]] -> sample]} {
        return $sample
    }
    return ""
}

proc plot::run_label {path} {
    set sample [sample $path]
    return [expr {$sample eq "" ? [corner $path] : "[corner $path] sample $sample"}]
}

proc plot::datablock {name rows} {
    set lines [list "\$$name << EOD"]
    foreach row $rows {
        lappend lines [join $row " "]
    }
    lappend lines EOD
    return [join $lines \n]\n
}

# Tic step of 1, 2 or 5 times a power of ten that puts four to ten tics on a span. gnuplot draws no tics of its own
# on an axis tied to another by set link, so these must be given.
proc plot::tic_step {span} {
    set span [expr {abs(double($span))}]
    if {$span == 0.0} {
        return 1.0
    }
    set decade [expr {10.0 ** floor(log10($span))}]
    foreach factor {0.1 0.2 0.5} {
        set step [expr {$factor * $decade}]
        if {$span / $step <= 10} {
            return $step
        }
    }
    return $decade
}

# PANELS OF A MULTIPLOT
# panels holds a title line and a plot command for each panel. The last panel gets the x label, and the key is drawn
# in the first alone.
proc plot::panels {panels xlabel} {
    set last [expr {[llength $panels] / 2 - 1}]
    set script ""
    set panel 0
    foreach {title command} $panels {
        if {$panel == $last} {
            append script "set xlabel \"$xlabel\"\n"
        }
        append script $title\n$command\nunset\ key\n
        incr panel
    }
    append script "unset multiplot\n"
    return $script
}

# OUTPUT
proc plot::render {script png {size 800,560}} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    file delete $png
    set header "set terminal png noenhanced size $size font \",10\"\nset output \"$png\"\n"
    if {[catch {exec gnuplot << $header$script} message]} {
        file delete $png
        error "gnuplot failed: $message"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
    puts "wrote $png"
}
