proc fail {message} {
    puts stderr "verilog_spice: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Escaped Verilog names keep their brackets, so code[7] and \code[7] both become code7.
proc spice_net {name} {
    set name [string trimleft $name \\]
    if {[regexp {^([A-Za-z_][\w$]*)\[(\d+)\]$} $name -> base bit]} {
        set name $base$bit
    }
    if {![regexp {^[A-Za-z_][\w$]*$} $name]} {
        fail "net name '$name' has no SPICE form"
    }
    return $name
}

# A bus range such as code[7:0] expands to code7 ... code0, in the order written.
proc expand_port {port} {
    if {[regexp {^(\w+)\[(\d+):(\d+)\]$} $port -> base high low]} {
        set step [expr {$high >= $low ? -1 : 1}]
        set bits {}
        for {set i $high} {$i != $low + $step} {incr i $step} {
            lappend bits $base$i
        }
        return $bits
    }
    return [list $port]
}

if {[llength $argv] < 6} {
    fail "usage: tclsh verilog_spice.tcl NETLIST.v CELLS.spice OUT.spice POWER GROUND PORT..."
}
lassign $argv netlist_path cells_path out_path power ground
set port_order {}
foreach port [lrange $argv 5 end] {
    lappend port_order {*}[expand_port $port]
}

# CELL PIN ORDER
set cell_pins [dict create]
foreach line [split [read_text $cells_path] \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        dict set cell_pins $cell [regexp -all -inline {\S+} $pins]
    }
}
if {[dict size $cell_pins] == 0} {
    fail "no .subckt found in $cells_path"
}

# VERILOG STATEMENTS
set text [read_text $netlist_path]
regsub -all {/\*.*?\*/} $text {} text
regsub -all {//[^\n]*} $text {} text
set statements [lmap statement [split $text \;] {string trim $statement}]

set module ""
set verilog_ports {}
set aliases [dict create]
set instances {}
foreach statement $statements {
    if {$statement eq "" || $statement eq "endmodule"} {
        continue
    }
    regsub -all {\s+} $statement { } statement

    if {[regexp {^module (\S+) ?\((.*)\)$} $statement -> module port_list]} {
        continue
    }
    if {[regexp {^(input|output|inout) (.+)$} $statement -> direction names]} {
        if {[string match {\[*} $names]} {
            fail "multi-bit port '$names' (run splitnets -ports before write_verilog)"
        }
        lappend verilog_ports [spice_net $names]
        continue
    }
    if {[regexp {^wire } $statement]} {
        continue
    }
    if {[regexp {^assign (\S+) ?= ?(\S+)$} $statement -> left right]} {
        if {[string match {*'*} $right]} {
            fail "constant assignment '$statement' (map constants to tie cells)"
        }
        dict set aliases [spice_net $right] [spice_net $left]
        continue
    }
    if {[regexp {^(\S+) (\S+) ?\((.*)\)$} $statement -> cell instance body]} {
        set connections [dict create]
        foreach {-> pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $body] {
            if {$net eq "" || [regexp {['{},]} $net]} {
                fail "instance $instance pin $pin has connection '$net', which is not a single net"
            }
            dict set connections $pin [spice_net $net]
        }
        lappend instances [list $cell [string trimleft $instance \\] $connections]
        continue
    }
    fail "statement not understood: '$statement'"
}
if {$module eq ""} {
    fail "no module in $netlist_path"
}

# PORT CHECK
if {[lsort $verilog_ports] ne [lsort $port_order]} {
    fail "port list '$port_order' does not match the ports of $module: [lsort $verilog_ports]"
}
if {[llength [lsort -unique $port_order]] != [llength $port_order]} {
    fail "port list '$port_order' repeats a port"
}
foreach supply [list $power $ground] {
    if {$supply in $port_order} {
        fail "supply $supply is also a signal port"
    }
}

# An assign joins two nets. Keep the port name, and refuse two ports joined, because SPICE has no plain alias.
proc resolve {net} {
    global aliases
    set seen {}
    while {[dict exists $aliases $net] && $net ni $seen} {
        lappend seen $net
        set net [dict get $aliases $net]
    }
    return $net
}
dict for {right left} $aliases {
    if {$right in $port_order && $left in $port_order} {
        fail "ports $left and $right are the same net"
    }
    if {$right in $port_order} {
        dict unset aliases $right
        dict set aliases $left $right
    }
}

# SUBCIRCUIT
set lines [list "* $module, synthesised to sg13g2_stdcell" \
    ".subckt $module [join $port_order] $power $ground"]
set used_names {}
set nets [dict create]
foreach instance $instances {
    lassign $instance cell name connections
    if {![dict exists $cell_pins $cell]} {
        fail "cell $cell of instance $name is not in $cells_path"
    }
    regsub -all {[^\w]} $name {} clean
    set spice_name X$clean
    if {$spice_name in $used_names} {
        fail "instance name $spice_name occurs twice"
    }
    lappend used_names $spice_name

    set nodes {}
    foreach pin [dict get $cell_pins $cell] {
        switch -- $pin {
            VDD {lappend nodes $power}
            VSS {lappend nodes $ground}
            default {
                if {![dict exists $connections $pin]} {
                    fail "instance $name ($cell) leaves pin $pin unconnected"
                }
                lappend nodes [resolve [dict get $connections $pin]]
                dict unset connections $pin
            }
        }
    }
    if {[dict size $connections] > 0} {
        fail "instance $name ($cell) connects pins not in the cell: [dict keys $connections]"
    }
    lappend lines "$spice_name [join $nodes] $cell"
    foreach node $nodes {
        if {$node ne $power && $node ne $ground} {
            dict set nets $node 1
        }
    }
}

# WIRE LOADS
# Every net of the block gets 2 fF for its local route; the lines that leave it are loaded one level up. Without
# them the cold corners stalled ngspice on a bare inverter node at a clock edge.
foreach net [lsort [dict keys $nets]] {
    lappend lines "xw_$net $net $ground cparasitic c=2f"
}
lappend lines ".ends $module"

set channel [open $out_path w]
puts $channel [join $lines \n]
close $channel
