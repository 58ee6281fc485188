# Verilog-A model of dac_core against the transistors of the same corner and mismatch sample. The model's parameters
# come from the block simulations alone.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl model.tcl]
source [file join $root tcl spice_run.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        error "$name is not set; the model bench runs under signoff"
    }
}
set folder $env(SIGNOFF_DIR)
set vout0 1.5

# With fit, the bench runs only the block simulations and the model's own sweep, for the model_linearity row and its
# fault, and leaves out the transistor sweeps and the sine.
set fit [expr {[lindex $argv 0] eq "fit"}]
if {$argc > 1 || ($argc == 1 && !$fit)} {
    error "usage: tclsh benches/model.tcl ?fit?"
}
set slope_volts {1.1 1.5 1.9}

# An operating point that fails source stepping becomes a transient one, which can leave the bias off, so it stops the
# bench.
proc run_ngspice {folder args} {
    set failures [join {
        {^(Error|ERROR|Fatal).*} {.*[Tt]imestep too small.*} {.*simulation\(s\) aborted.*} {.*[Nn]o convergence.*}
        {.*source stepping failed.*}
    } |]
    spice_run::run $folder [lmap name $args {string cat $name .sp}] $failures
}

proc write_deck {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc read_sweep {folder name bits count} {
    set sweep [measure::sweep_codes [measure::read_columns [file join $folder $name]]]
    if {[dict get $sweep bits] != $bits || [llength [dict get $sweep codes]] != $count} {
        error "$name holds [llength [dict get $sweep codes]] codes of [dict get $sweep bits] bits, not $count of $bits"
    }
    return $sweep
}

# LINE SOURCES
# mode 0 turns on segment v(step) alone (0 for none), mode 1 sets the 10-bit code v(step), and mode 2 steps through
# the linearity bench's ladder of 22 codes, which adds one segment at each step.
set ladder_code "(v(step) < 6.5 ? pow(2, floor(v(step) + 0.5)) - 1 : 127 + 64 * (floor(v(step) + 0.5) - 7))"
set line_sources [list "bcode code 0 v = v(mode) > 1.5 ? $ladder_code : v(step)"]
foreach segment $model::segments {
    set state [expr {[lsearch $model::segments $segment] + 1}]
    set index [string range $segment 1 end]
    switch [string index $segment 0] {
        t {
            set coded "(v(code) > [expr {64 * $index - 0.5}] ? 1 : 0)"
        }
        default {
            set weight [expr {[string index $segment 0] eq "b" ? 4 << $index : 1 << $index}]
            set coded "(floor((v(code) + 0.5) / $weight) - 2 * floor((v(code) + 0.5) / [expr {2 * $weight}]))"
        }
    }
    lappend line_sources \
        "b$segment ${segment}_src 0 v = {vddl} * (v(mode) > 0.5 ? $coded : (abs(v(step) - $state) < 0.5 ? 1 : 0))" \
        "r$segment ${segment}_src $segment 50"
}

# RANGE LINE
# The transistors' decks of the 1.02 mA range tie rng to 0, because a source on the line moved their figures by up to
# 3 ppm. Those of the 0.255 mA range drive it from a source, find their operating point in the 1.02 mA range and then
# switch, because an operating point found with rng at dvdd failed gmin and source stepping with mismatch sample 2 and
# put 0.002 LSB into the agreement. The sources draw no mismatch, so both ranges see the same sample. The model's
# decks tie rng to 0 or to dvdd.
set segment_lines [join $model::segments { }]
set dut_ports [dict create \
    high "iref_pin out dump $segment_lines 0 avdd dvdd 0" \
    low "iref_pin out dump $segment_lines dvdd avdd dvdd 0"]
set core_ports [dict create \
    high "iref_pin out dump $segment_lines 0 ack dvdd avdd dvdd 0" \
    low "iref_pin out dump $segment_lines rng ack dvdd avdd dvdd 0"]
set range_lines [dict create \
    high {} \
    low [list "vrange range 0 0" "brng rng 0 v = {vddl} * v(range)"]]
set range_start [dict create \
    high {} \
    low [list "op" "alter vrange dc = 1"]]
set bench_lines [list \
    "vavdd avdd 0 {vdd}" \
    "vdvdd dvdd 0 {vddl}" \
    "vdump dump 0 {vdd}" \
    "vout out 0 $vout0" \
    "iref 0 iref_src 10u" \
    "rref iref_src 0 10meg" \
    "cref iref_src 0 1p" \
    "vref_meter iref_src iref_pin 0" \
    "vstep step 0 0" \
    "vmode mode 0 0" \
    {*}$line_sources]

# TRANSISTORS
# The block simulations (each segment alone at three out voltages, in each range) and the sweeps at 1.5 V (every 8-bit
# code, then the ladder, and the ladder of the 0.255 mA range) are decks with one netlist in one instance order.
# ngspice then draws the same mismatch sample for all, and a different draw would show at once in the agreement
# figures (a tenth of an LSB against 1e-5).
foreach range {high low} {
    dict set netlist $range [list \
        ".include \"$env(SIGNOFF_HEADER)\"" \
        ".include \"$env(SIGNOFF_NETLIST)\"" \
        ".include \"$root/spice/dac_core.spice\"" \
        "xdut [dict get $core_ports $range] dac_core" \
        {*}$bench_lines \
        {*}[dict get $range_lines $range]]
}
foreach {deck range title} {
    blocks high "model bench, dac_core transistors, segments alone"
    blocks_low low "model bench, dac_core transistors, segments alone in the 0.255 mA range"
} {
    write_deck [file join $folder $deck.sp] [list \
        $title \
        {*}[dict get $netlist $range] \
        ".control" \
        {*}[dict get $range_start $range] \
        "save i(vout) i(vref_meter) v(iref_pin) v(step) v(out)" \
        "dc vstep 0 [llength $model::segments] 1 vout [lindex $slope_volts 0] [lindex $slope_volts end] 0.4" \
        "let state = v(step)" \
        "let volts = v(out)" \
        "let sink = -i(vout)" \
        "let reference = i(vref_meter)" \
        "let pin = v(iref_pin)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $deck.txt state volts sink reference pin" \
        ".endc" \
        ".end"]
}

# The transistor sweeps are not needed to fit the model, so model_fit writes and runs only the block decks.
if {$fit} {
    run_ngspice $folder blocks blocks_low
} else {
    write_deck [file join $folder sweep.sp] [list \
        "model bench, dac_core transistors, every 8-bit code and the ladder" \
        {*}[dict get $netlist high] \
        ".control" \
        "save i(vout) i(vref_meter) v(step) v(code)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "alter vmode dc = 1" \
        "dc vstep 0 1020 4" \
        "let dac_code = v(step) / 4" \
        "let sink = -i(vout)" \
        "let reference = i(vref_meter)" \
        "wrdata sweep.txt dac_code sink reference" \
        "alter vmode dc = 2" \
        "dc vstep 0 21 1" \
        "let code10 = v(code)" \
        "let sink = -i(vout)" \
        "let reference = i(vref_meter)" \
        "wrdata ladder.txt code10 sink reference" \
        ".endc" \
        ".end"]
    write_deck [file join $folder ladder_low.sp] [list \
        "model bench, dac_core transistors, the ladder in the 0.255 mA range" \
        {*}[dict get $netlist low] \
        ".control" \
        {*}[dict get $range_start low] \
        "save i(vout) i(vref_meter) v(step) v(code)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "alter vmode dc = 2" \
        "dc vstep 0 21 1" \
        "let code10 = v(code)" \
        "let sink = -i(vout)" \
        "let reference = i(vref_meter)" \
        "wrdata ladder_low.txt code10 sink reference" \
        ".endc" \
        ".end"]
    run_ngspice $folder blocks blocks_low sweep ladder_low
}

# MODEL PARAMETERS
# A range line that the core ignored would give the model two equal sets, which would still agree with the
# transistors, so the unit of the 0.255 mA range must be about a quarter of the other.
set parameters [model::parameters [measure::read_columns [file join $folder blocks.txt]] $vout0]
set parameters_low [model::parameters [measure::read_columns [file join $folder blocks_low.txt]] $vout0]
set range_ratio [expr {[dict get $parameters_low unit] / [dict get $parameters unit]}]
if {$range_ratio < 0.2 || $range_ratio > 0.3} {
    error "the unit of the 0.255 mA range is $range_ratio times that of the 1.02 mA range, not about a quarter"
}
set card [model::card dac_model $parameters $parameters_low]
write_deck [file join $folder parameters.spice] [list $card]

# MODEL, EVERY 10-BIT CODE AT 1.5 V IN EACH RANGE
foreach {deck range title} {
    model_sweep high "model bench, dac_core model sweep"
    model_sweep_low low "model bench, dac_core model sweep in the 0.255 mA range"
} {
    write_deck [file join $folder $deck.sp] [list \
        $title \
        ".include \"$env(SIGNOFF_HEADER)\"" \
        ".include parameters.spice" \
        "ndut [dict get $dut_ports $range] dac_model" \
        {*}$bench_lines \
        ".control" \
        "save i(vout) i(vref_meter) v(step)" \
        "alter vmode dc = 1" \
        "dc vstep 0 1023 1" \
        "let code10 = v(step)" \
        "let sink = -i(vout)" \
        "let reference = i(vref_meter)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $deck.txt code10 sink reference" \
        ".endc" \
        ".end"]
}
run_ngspice $folder model_sweep model_sweep_low

set model_sweep [read_sweep $folder model_sweep.txt 10 1024]
set model_sweep_low [read_sweep $folder model_sweep_low.txt 10 1024]
set model_fit [measure::endpoint_fit [dict get $model_sweep sink8]]
set model_fit10 [measure::endpoint_fit [dict get $model_sweep sink]]
set model_fit_low [measure::endpoint_fit [dict get $model_sweep_low sink8]]
if {$fit} {
    puts "inl_max_lsb = [expr {abs([dict get $model_fit inl_max])}]"
    puts "dnl_max_lsb = [expr {abs([dict get $model_fit dnl_max])}]"
    puts "inl10_max_lsb = [expr {abs([dict get $model_fit10 inl_max])}]"
    puts "dnl10_max_lsb = [expr {abs([dict get $model_fit10 dnl_max])}]"
    puts "inl_low_model_lsb = [expr {abs([dict get $model_fit_low inl_max])}]"
    exit 0
}

# MODEL, FULL-SCALE SINE
# Code n is held from (n - 0.5) to (n + 0.5) sample periods, so the sample at n periods sits mid-hold, hundreds of
# load time constants after its edge. The load is the settling row's: 1 kohm to avdd and 20 pF to ground. The sine
# runs in the 1.02 mA range.
set sine [model::sine_codes 4096 41]
write_deck [file join $folder model_sine.sp] [list \
    "model bench, dac_core model with a full-scale sine" \
    ".include \"$env(SIGNOFF_HEADER)\"" \
    ".include parameters.spice" \
    "ndut [dict get $dut_ports high] dac_model" \
    "vavdd avdd 0 {vdd}" \
    "vdvdd dvdd 0 {vddl}" \
    "vdump dump 0 {vdd}" \
    "rload avdd out 1k" \
    "cload out 0 20p" \
    "iref 0 iref_src 10u" \
    "rref iref_src 0 10meg" \
    "cref iref_src 0 1p" \
    "vref_meter iref_src iref_pin 0" \
    {*}[model::line_sources $sine 10e-6 1e-9] \
    ".control" \
    "save v(out) v(avdd)" \
    "tran 10u [expr {4095 * 10e-6}] 0 1u" \
    "let sink = (v(avdd) - v(out)) / 1k" \
    "linearize sink" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "wrdata model_sine.txt sink" \
    ".endc" \
    ".end"]
run_ngspice $folder model_sine

# LINEARITY OF BOTH
# The model's 8-bit codes are its 10-bit codes with f1 and f0 off. The transistors' 10-bit curve is built from the
# ladder, as the linearity bench builds it, and so is their 8-bit curve in the 0.255 mA range.
set transistors [read_sweep $folder sweep.txt 8 256]
set ladder [read_sweep $folder ladder.txt 10 22]
set ladder_low [read_sweep $folder ladder_low.txt 10 22]
set transistor_fit [measure::endpoint_fit [dict get $transistors sink8]]
lassign [model::agreement [dict get $model_fit inl] [dict get $transistor_fit inl]] difference code
set transistor_fit10 [measure::endpoint_fit [dict get $ladder sink]]
lassign [model::agreement [dict get $model_fit10 inl] [dict get $transistor_fit10 inl]] difference10 code10
set low [model::compare_inl $model_sweep_low $ladder_low]

# SPECTRUM
set columns [measure::read_columns [file join $folder model_sine.txt]]
set samples [dict get $columns sink]
if {[llength $samples] != 4096} {
    error "the sine holds [llength $samples] samples, not 4096"
}
set channel [open [file join $folder sine.txt] w]
puts $channel "sample sink"
set index 0
foreach value $samples {
    puts $channel "$index $value"
    incr index
}
close $channel
set spectrum [measure::sfdr $samples]

# The same codes as ideal levels, so the figure can be told apart from what rounding to 8 bits gives alone
set quantized [measure::sfdr $sine]

puts "inl_agreement_lsb = $difference"
puts "inl_agreement_code = $code"
puts "inl_max_lsb = [expr {abs([dict get $model_fit inl_max])}]"
puts "dnl_max_lsb = [expr {abs([dict get $model_fit dnl_max])}]"
puts "transistor_inl_max_lsb = [expr {abs([dict get $transistor_fit inl_max])}]"
puts "transistor_dnl_max_lsb = [expr {abs([dict get $transistor_fit dnl_max])}]"
puts "inl10_max_lsb = [expr {abs([dict get $model_fit10 inl_max])}]"
puts "dnl10_max_lsb = [expr {abs([dict get $model_fit10 dnl_max])}]"
puts "transistor_inl10_max_lsb = [expr {abs([dict get $transistor_fit10 inl_max])}]"
puts "transistor_dnl10_max_lsb = [expr {abs([dict get $transistor_fit10 dnl_max])}]"
puts "inl10_agreement_lsb = $difference10"
puts "inl10_agreement_code = $code10"
puts "unit_ua = [expr {[dict get $parameters unit] * 1e6}]"
puts "segment_rout_mohm = [expr {1e-6 / [dict get $parameters gout_t8]}]"
puts "fs_rout_mohm = [expr {1e-6 / [dict get $parameters gout_total]}]"
puts "rin_kohm = [expr {[dict get $parameters rin] * 1e-3}]"
puts "sfdr_dbc = [dict get $spectrum sfdr_dbc]"
puts "quantized_sfdr_dbc = [dict get $quantized sfdr_dbc]"
puts "inl_low_model_lsb = [dict get $low model]"
puts "inl_low_transistors_lsb = [dict get $low transistors]"
puts "inl_low_agreement_lsb = [dict get $low agreement]"
puts "inl_low_agreement_code = [dict get $low code]"
puts "unit_low_ua = [expr {[dict get $parameters_low unit] * 1e6}]"
puts "rin_low_kohm = [expr {[dict get $parameters_low rin] * 1e-3}]"
