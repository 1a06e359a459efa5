# HDR transfer curve and its error at each corner, from the hdr_model bench's hdr_transfer.dat files, drawn with gnuplot
#
#   tclsh scripts/hdr_plot.tcl RUNS_FOLDER OUTPUT.png

# Released points whose measured time n + 1/2 - d is under 8 clocks are left out
lassign $argv folder output
if {$folder eq "" || $output eq ""} {
    puts stderr "usage: tclsh scripts/hdr_plot.tcl RUNS_FOLDER OUTPUT.png"
    exit 2
}
if {[auto_execok gnuplot] eq ""} {
    puts stderr "hdr_plot: gnuplot not found"
    exit 1
}
set kept {(strcol(3) eq "dim" || (strcol(11) ne "-" && $11 >= 8))}
set colours {typ #1f77b4 slow #d62728 fast #2ca02c}
set curves {}
set errors {}
foreach corner {typ slow fast} {
    set data [file join $folder $corner hdr_transfer.dat]
    if {![file readable $data]} {
        puts stderr "hdr_plot: no $data"
        exit 1
    }
    set colour [dict get $colours $corner]
    foreach exposure {4096 2048} dash {1 2} {
        set select "\$2 == $exposure && strcol(7) ne \"-\" && $kept"
        lappend curves "'$data' using 1:($select ? \$7 : 1/0) with linespoints pointsize 0.3 lc rgb '$colour' dashtype $dash title '$corner, $exposure'"
        lappend errors "'$data' using 1:($select ? \$9 : 1/0) with linespoints pointsize 0.3 lc rgb '$colour' dashtype $dash title '$corner, $exposure'"
    }
    if {$corner eq "typ"} {
        lappend curves "'$data' using 1:(\$2 == 4096 ? \$8 : 1/0) with lines dashtype 3 lc rgb 'gray40' title 'I T_{INT} / C, typ, 4096'"
    }
}
lappend errors "5 with lines lc rgb 'gray40' dashtype 3 title '+-5 %'" "-5 with lines lc rgb 'gray40' dashtype 3 notitle"
exec gnuplot << "set terminal pngcairo size 720,720 font 'DejaVu Sans,10'
set output '$output'
set multiplot layout 2,1 title 'HDR transfer on the model (make hdr\\_model), fit from schematic block runs' font ',10'
set grid
set logscale x
set format x '10^{%L}'
set xrange \[1e-13:1e-5\]
set key top left font ',8'
set logscale y
set format y '10^{%L}'
set ylabel 'E (codes at the calibrated gain)'
plot [join $curves {, }]
unset logscale y
set format y '%g'
set yrange \[-10:10\]
set key top right font ',8' maxrows 4
set xlabel 'photocurrent (A)'
set ylabel 'E against I T_{INT} / C (%)'
plot [join $errors {, }]
unset multiplot"
