# Writes events_pair.vcd, events_parked.vcd and events_garbled.vcd into a folder: a
# VREFH conversion (code 150) and a VREFL conversion (code 406) at trim 192, as
# ngspice's eprvcd prints them. The tests write them afresh each run, so no event file is kept.
#
#   tclsh tests/cases/make_events.tcl FOLDER

set names {}
foreach {stem width} {code 10 trim 8 rd_sel 4} {
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend names $stem$bit
    }
}
lappend names ramp_rstb ovf

set codes {}
for {set c 33} {[llength $codes] < [llength $names]} {incr c} {
    if {[format %c $c] ni {# $}} {
        lappend codes [format %c $c]
    }
}
foreach name $names code $codes {
    set id($name) $code
}

proc bus {stem width value} {
    global id
    set changes {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend changes "[expr {($value >> $bit) & 1}]$id($stem$bit)"
    }
    return $changes
}

set lines [list {$comment written by tests/cases/make_events.tcl $end} {$timescale 1 ps $end}]
foreach name $names {
    lappend lines "\$var wire 1 $id($name) $name \$end"
}
lappend lines {$enddefinitions $end} {$dumpvars}
lappend lines {*}[bus code 10 0] {*}[bus trim 8 192] {*}[bus rd_sel 4 0] 0$id(ramp_rstb) 0$id(ovf) {$end}

foreach {ns changes} [list \
        1000 [bus rd_sel 4 2] \
        3000 [list 1$id(ramp_rstb)] \
        10950 [bus code 10 150] \
        11350 [list 0$id(ramp_rstb)] \
        12000 [bus rd_sel 4 0] \
        12100 [bus rd_sel 4 4] \
        14000 [list 1$id(ramp_rstb)] \
        34300 [bus code 10 406] \
        34700 [list 0$id(ramp_rstb)]] {
    lappend lines "#[expr {$ns * 1000}]" {*}$changes
}

set folder [lindex $argv 0]
if {$folder eq ""} {
    puts stderr "usage: tclsh tests/cases/make_events.tcl FOLDER"
    exit 1
}
file mkdir $folder
set channel [open [file join $folder events_pair.vcd] w]
puts $channel [join $lines \n]
close $channel

# the same pair as the logic runs it now: RD back at VSS before each release
set parked [lrange $lines 0 [lsearch -exact $lines {$end}]]
foreach {ns changes} [list \
        1000 [bus rd_sel 4 2] \
        2000 [bus rd_sel 4 0] \
        2050 [bus rd_sel 4 8] \
        3000 [list 1$id(ramp_rstb)] \
        10950 [bus code 10 150] \
        11350 [list 0$id(ramp_rstb)] \
        11400 [bus rd_sel 4 0] \
        11450 [bus rd_sel 4 4] \
        12500 [bus rd_sel 4 0] \
        12550 [bus rd_sel 4 8] \
        14000 [list 1$id(ramp_rstb)] \
        34300 [bus code 10 406] \
        34700 [list 0$id(ramp_rstb)]] {
    lappend parked "#[expr {$ns * 1000}]" {*}$changes
}
set channel [open [file join $folder events_parked.vcd] w]
puts $channel [join $parked \n]
close $channel

# the same with one value change cut to an unknown word
set garbled [lreplace $lines end-2 end-2 "#34300x"]
set channel [open [file join $folder events_garbled.vcd] w]
puts $channel [join $garbled \n]
close $channel
