# HDR transfer curve at each corner, from the hdr_model bench's hdr_transfer.dat files, drawn with gnuplot
#
#   tclsh scripts/hdr_plot.tcl RUNS_FOLDER OUTPUT.png

# Released points with n under 8 are left out, where n + 1/2 - d nears zero
lassign $argv folder output
if {$folder eq "" || $output eq ""} {
    puts stderr "usage: tclsh scripts/hdr_plot.tcl RUNS_FOLDER OUTPUT.png"
    exit 2
}
if {[auto_execok gnuplot] eq ""} {
    puts stderr "hdr_plot: gnuplot not found"
    exit 1
}
set plots {}
foreach corner {typ slow fast} {
    set data [file join $folder $corner hdr_transfer.dat]
    if {![file readable $data]} {
        puts stderr "hdr_plot: no $data"
        exit 1
    }
    lappend plots "'$data' using 1:(\$2 == 4096 && strcol(7) ne \"-\" && (strcol(3) eq \"dim\" || \$4 >= 8) ? \$7 : 1/0) with linespoints pointsize 0.4 title '$corner, 4096'"
    if {$corner eq "typ"} {
        lappend plots "'$data' using 1:(\$2 == 2048 && strcol(7) ne \"-\" && (strcol(3) eq \"dim\" || \$4 >= 8) ? \$7 : 1/0) with linespoints pointsize 0.4 title 'typ, 2048'"
        lappend plots "'$data' using 1:(\$2 == 4096 ? \$8 : 1/0) with lines dashtype 2 lc rgb 'gray40' title 'I T_{INT} / C, typ, 4096'"
    }
}
exec gnuplot << "set terminal pngcairo size 640,400 font 'DejaVu Sans,10'
set grid
set key top left
set logscale xy
set format x '10^{%L}'
set format y '10^{%L}'
set output '$output'
set title 'HDR transfer on the model (make hdr\\_model), fit from schematic block runs' font ',9'
set xlabel 'photocurrent (A)'
set ylabel 'E (codes at the calibrated gain)'
plot [join $plots {, }]"
