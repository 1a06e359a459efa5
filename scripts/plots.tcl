# Plots for the datasheet, drawn with gnuplot from the runs that signoff sim left in build/
#
#   make plots   (after: signoff sim signoff/atrip.toml ramp --corner slow,
#                        signoff sim signoff/atrip.toml slice --corner typ,
#                        signoff sim signoff/atrip.toml trip --corner typ --at vfd=1.7)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
set runs [file join $root build signoff]
set out [file join $root doc]

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} {
        fail "no $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot not found"
    }
    exec gnuplot << $script
}

set style {set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set grid
set key off}

# Ramp slope in 50 mV windows at trim 255, slow corner, both temperatures
set data [file join $root build plots ramp.dat]
file mkdir [file dirname $data]
set channel [open $data w]
foreach temp {-20 85} {
    set text [slurp [file join $runs atrip.sim.ramp spec ramp slow_temp_$temp run.log]]
    foreach {- level slope} [regexp -all -inline {down to (\S+) V, slope (\S+) mV/us} $text] {
        puts $channel "$level $slope"
    }
    puts $channel "\n"
}
close $channel
gnuplot "$style
set key top left
set output '[file join $out ramp_slope.png]'
set title 'Buffered ramp at trim 255, slow corner (schematic, ramp bench)'
set xlabel 'ramp level at the far end of the line (V)'
set ylabel 'slope in 50 mV windows (mV/us)'
set xrange \[2.5:1.2\]
plot '$data' index 0 with linespoints title '-20 C', '' index 1 with linespoints title '85 C'"

# Power-up search on transistors, typical corner
set folder [file join $runs atrip.sim.slice spec slice typ]
set events [measure::read_vcd [file join $folder events.vcd]]
set records [measure::conversions $events 13e-6]
set data [file join $root build plots search.dat]
set channel [open $data w]
set step 0
foreach first [lrange $records 0 end-1] second [lrange $records 1 end] {
    if {[dict get $first rd_sel] == 2 && [dict get $second rd_sel] == 4} {
        incr step
        puts $channel "$step [dict get $first trim] [expr {[dict get $second code] - [dict get $first code]}]"
    }
}
close $channel
gnuplot "$style
set key top right
set output '[file join $out search.png]'
set title 'Power-up search, typical corner (schematic, slice bench)'
set xlabel 'reference pair'
set ylabel 'trim'
set y2label 'VREFL code less VREFH code'
set ytics nomirror
set y2tics
set xtics 1
plot '$data' using 1:2 axes x1y1 with linespoints title 'trim', '' using 1:3 axes x1y2 with linespoints title 'codes for 256 mV', 256 axes x1y2 with lines dashtype 2 title 'target'"

# Trip offset over mismatch samples, typical corner, FD at 1.7 V
set data [file join $root build plots trip.dat]
set channel [open $data w]
foreach log [lsort -dictionary [glob -nocomplain -directory [file join $runs atrip.sim.trip spec trip] typ_vfd_1.7_sample_*/run.log]] {
    if {[regexp {sample_(\d+)} $log -> sample] && [regexp {offset_mv\s*=\s*(\S+)} [slurp $log] -> offset]} {
        puts $channel "$sample $offset"
    }
}
close $channel
gnuplot "$style
set output '[file join $out trip_offset.png]'
set title 'Trip offset, 40 mismatch samples, typical, FD 1.7 V (schematic, trip bench)'
set xlabel 'sample'
set ylabel 'ramp at the trip less FD (mV)'
set yrange \[-60:60\]
plot '$data' with points pointtype 7"
