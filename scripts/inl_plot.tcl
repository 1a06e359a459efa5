# INL against level at each corner, from the inl bench's inl.dat files, drawn with gnuplot
#
#   tclsh scripts/inl_plot.tcl RUNS_FOLDER OUTPUT.png

lassign $argv folder output
if {$folder eq "" || $output eq ""} {
    puts stderr "usage: tclsh scripts/inl_plot.tcl RUNS_FOLDER OUTPUT.png"
    exit 2
}
if {[auto_execok gnuplot] eq ""} {
    puts stderr "inl_plot: gnuplot not found"
    exit 1
}
set plots {}
foreach corner {typ slow fast} {
    set data [file join $folder $corner inl.dat]
    if {![file readable $data]} {
        puts stderr "inl_plot: no $data"
        exit 1
    }
    lappend plots "'$data' using 1:3 with lines title '$corner'"
}
exec gnuplot << "set terminal pngcairo size 640,400 font 'DejaVu Sans,10'
set grid
set key top right
set output '$output'
set title 'Best-fit INL on the model, make inl (fit from schematic block runs with the extracted DAC array)' font ',9'
set xlabel 'signal FD level (V)'
set ylabel 'INL (LSB)'
plot [join $plots {, }]"
