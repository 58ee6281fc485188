lassign $argv table png
if {$png eq "" || ![file readable $table]} {
    error "usage: tclsh scripts/plot_transfer.tcl RAMP_TABLE PNG (the ramp bench writes ramp.txt in its run folder)"
}
if {[auto_execok gnuplot] eq ""} {
    error "gnuplot is not installed"
}

set script [string map [list TABLE $table PNG $png] {
set terminal pngcairo size 800,560 font ",10"
set output "PNG"
set multiplot layout 2,1
set key off
set grid
set xrange [0:255]
set ylabel "output current (uA)"
plot "TABLE" skip 1 using 1:($2 * 1e6) with lines lw 2
set ylabel "step (uA)"
set xlabel "code"
plot "TABLE" skip 1 using 1:($3 * 1e6) with points pt 7 ps 0.4
unset multiplot
}]
exec gnuplot << $script
puts "wrote $png"
