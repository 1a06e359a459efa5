# Datasheet plots, drawn with gnuplot from the record folders that signoff sim leaves
#
#   tclsh scripts/plots.tcl CORNERS_RECORD MC_RECORD   (make plots)

source [file join [file dirname [file normalize [info script]]] records.tcl]

namespace eval plots {
    variable style {set terminal pngcairo size 640,400 font "DejaVu Sans,9"
set grid
set key off}
}

# Counts in bins of the given width, as {lower count} pairs from the least to the greatest bin
proc plots::histogram {values width} {
    if {[llength $values] == 0} {
        error "plots: no values to bin"
    }
    if {$width <= 0} {
        error "plots: bin width $width"
    }
    set counts [dict create]
    foreach value $values {
        set bin [expr {int(floor(double($value) / $width))}]
        dict incr counts $bin
    }
    set bins [lsort -integer [dict keys $counts]]
    set result {}
    for {set bin [lindex $bins 0]} {$bin <= [lindex $bins end]} {incr bin} {
        set count [expr {[dict exists $counts $bin] ? [dict get $counts $bin] : 0}]
        lappend result [list [expr {$bin * $width}] $count]
    }
    return $result
}

# Values of one row at one corner and condition, in sample order
proc plots::samples {records row corner condition} {
    set found {}
    foreach record $records {
        if {[dict get $record row] eq $row && [dict get $record corner] eq $corner
                && [dict get $record condition] eq $condition} {
            lappend found [list [dict get $record sample] [dict get $record value]]
        }
    }
    if {[llength $found] == 0} {
        error "plots: no $row at $corner $condition"
    }
    set result {}
    foreach pair [lsort -integer -index 0 $found] {
        lappend result [lindex $pair 1]
    }
    return $result
}

proc plots::write {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc plots::gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        error "plots: gnuplot not found"
    }
    exec gnuplot << $script
}

proc plots::main {root cornersRecord mcRecord} {
    variable style
    set data [file join $root build plots]
    set out [file join $root doc]
    set cornersSpec [file join $cornersRecord spec]
    set mcSpec [file join $mcRecord spec]

    # Both tables must be readable, although the curves below need only part of them
    records::table [file join $cornersSpec table.md]
    records::table [file join $mcSpec table.md]

    # Ramp slope in 50 mV windows, trim 255, slow corner
    set blocks {}
    foreach temp {-20 85} {
        set lines {}
        foreach window [records::ramp_windows [file join $cornersSpec ramp slow_temp_$temp run.log]] {
            lappend lines "[lindex $window 1] [lindex $window 2]"
        }
        lappend blocks [join $lines \n]
    }
    write [file join $data ramp.dat] [list [join $blocks "\n\n\n"]]
    gnuplot "$style
set key bottom left
set output '[file join $out ramp_slope.png]'
set title 'Ramp at RAMPX, trim 255, slow corner (schematic, extracted DAC; ramp bench)'
set xlabel 'ramp level at the end of each 50 mV window (V)'
set ylabel 'slope (mV/us)'
set xrange \[2.45:1.0\]
plot '[file join $data ramp.dat]' index 0 with linespoints pointtype 7 pointsize 0.5 title '-20 C', '' index 1 with linespoints pointtype 7 pointsize 0.5 title '85 C'"

    # Trip offset histograms, 40 samples a corner and FD level
    set records [records::values [file join $mcSpec values.csv]]
    set panels {}
    foreach level {2.3 1.7} {
        foreach corner {typ slow fast} {
            set values [samples $records trip_offset $corner vfd=$level]
            set lines {}
            foreach bin [histogram $values 4.0] {
                lappend lines "[expr {[lindex $bin 0] + 2.0}] [lindex $bin 1]"
            }
            set name [file join $data trip_${corner}_$level.dat]
            write $name $lines
            append panels "set title '$corner, FD $level V ([llength $values] samples)'
plot '$name' with boxes fill solid 0.5 lc rgb '#3060a0'
"
        }
    }
    gnuplot "$style
set output '[file join $out trip_offset.png]'
set multiplot layout 2,3 title 'Trip offset over mismatch (schematic, trip bench, make mc)'
set xrange \[-60:60\]
set yrange \[0:*\]
set boxwidth 4.0
set xtics 30
set xlabel 'mV'
$panels
unset multiplot"

    # Power-up search: codes between the references against trim, pair by pair
    set series {}
    foreach corner {typ slow fast} {
        set lines {}
        foreach pair [records::search_pairs [file join $cornersSpec slice $corner command.log]] {
            lappend lines "[lindex $pair 0] [lindex $pair 1]"
        }
        set name [file join $data search_$corner.dat]
        write $name $lines
        lappend series "'$name' with linespoints pointtype 7 pointsize 0.6 title '$corner'"
    }
    gnuplot "$style
set key top right
set output '[file join $out search.png]'
set title 'Fine search around the trim from the model, each reference pair in order (schematic, extracted DAC)'
set xlabel 'trim'
set ylabel 'VREFL code less VREFH code'
plot [join $series ", "], 256 with lines dashtype 2 lc rgb 'gray' title '256'"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/plots.tcl CORNERS_RECORD MC_RECORD"
        exit 2
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {plots::main $root {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
