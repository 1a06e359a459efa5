# Tables of the model bench's fits at each corner, from each run's log
#
#   tclsh scripts/model_table.tcl RUNS_FOLDER COMMAND > doc/model.rst

lassign $argv folder command
set corners {typ slow fast}
set parameters [dict create]
set figures [dict create]
set runs [dict create]
foreach corner $corners {
    set log [file join $folder $corner command.log]
    if {![file readable $log]} {
        puts stderr "model_table: no $log"
        exit 1
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach {- name value} [regexp -all -line -inline {^parameter (\S+) (\S+)$} $text] {
        dict set parameters $name $corner $value
    }
    foreach {- name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $text] {
        dict set figures $name $corner $value
    }
    foreach {- name cpu points} [regexp -all -line -inline {^block run (\S+): (\S+) s CPU, (\d+) timepoints$} $text] {
        dict set runs $name $corner "$cpu s, $points"
    }
    if {![dict exists $figures trim_model $corner]} {
        puts stderr "model_table: no trim in $log"
        exit 1
    }
}

proc table {title rows} {
    global corners
    set widths [list 24 16 16 16]
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    puts $title
    puts [string repeat - [string length $title]]
    puts ""
    puts $rule
    puts [format "%-24s %-16s %-16s %-16s" name {*}$corners]
    puts $rule
    dict for {name values} $rows {
        set cells {}
        foreach corner $corners {
            lappend cells [expr {[dict exists $values $corner] ? [dict get $values $corner] : "-"}]
        }
        puts [format "%-24s %-16s %-16s %-16s" $name {*}$cells]
    }
    puts $rule
    puts ""
}

set heading "The model's fit at the three corners"
puts $heading
puts [string repeat = [string length $heading]]
puts ""
puts "Written by scripts/model_table.tcl from \`$command\`. The block runs simulate the"
puts "schematic of every block and the extracted DAC array. The residuals compare each fit"
puts "with the block runs that it was made from, and the trim is the model's whole"
puts "power-up search."
puts ""
table "Figures and residuals" $figures
table "Fitted parameters (SI units)" $parameters
table "Block runs (CPU seconds, timepoints)" $runs
