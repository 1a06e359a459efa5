# Merges the extracted DAC array's parallel devices into one instance with m,
# and its parallel capacitors into one, for the slice's benches
#
#   tclsh scripts/merge_units.tcl build/extracted/dac_array.spice build/pex/dac_array.spice
#
# Devices merge only where model, size and all four nets agree, so a bit's units
# become one device and every device with a private node stays on its own.

proc fail {message} {
    puts stderr "merge_units: $message"
    exit 1
}

lassign $argv input target
if {[llength $argv] != 2 || ![file readable $input]} {
    fail "usage: tclsh scripts/merge_units.tcl EXTRACTED.spice MERGED.spice"
}
set channel [open $input r]
set text [string map {"\n+" " "} [read $channel]]
close $channel

proc number {text} {
    set scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {[regexp {^([-+0-9.eE]+)([afpnumk]?)$} [string tolower $text] -> value unit] && [string is double -strict $value]} {
        return [expr {$value * ($unit eq "" ? 1 : [dict get $scale $unit])}]
    }
    fail "unreadable value '$text'"
}

set header ""
set devices {}
set order {}
set capacitors {}
set pairs {}
set inside 0
set ended 0
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq "" || [string index $first 0] eq "*"} {
        continue
    }
    if {$first eq ".subckt"} {
        if {$inside || $header ne ""} {
            fail "more than one subcircuit in $input"
        }
        set header $line
        set inside 1
        continue
    }
    if {$first eq ".ends"} {
        set inside 0
        set ended 1
        continue
    }
    if {!$inside} {
        fail "unexpected line outside the subcircuit: $line"
    }
    switch -- [string index $first 0] {
        x {
            lassign [lrange $words 1 5] drain gate source bulk model
            set sizes {}
            set areas {}
            foreach word [lrange $words 6 end] {
                if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                    fail "unparsed parameter '$word' in: $line"
                }
                set key [string tolower $key]
                if {$key in {as ad ps pd}} {
                    dict set areas $key [number $value]
                } elseif {$key eq "m"} {
                    fail "a device already carries m: $line"
                } else {
                    lappend sizes $key=$value
                }
            }
            foreach key {as ad ps pd} {
                if {![dict exists $areas $key]} {
                    fail "no $key in: $line"
                }
            }
            # source and drain are interchangeable, so the pair is sorted
            set ends [lsort [list $drain $source]]
            set key [list $model $gate $bulk $ends $sizes]
            if {![dict exists $devices $key]} {
                lappend order $key
                dict set devices $key [dict create nets [list $drain $gate $source $bulk] count 0 as 0 ad 0 ps 0 pd 0]
            }
            # areas follow the first device's orientation
            set flipped [expr {$drain ne [lindex [dict get $devices $key nets] 0]}]
            set entry [dict get $devices $key]
            dict incr entry count
            foreach {own other} {as ad ad as ps pd pd ps} {
                dict set entry $own [expr {[dict get $entry $own] + [dict get $areas [expr {$flipped ? $other : $own}]]}]
            }
            dict set devices $key $entry
        }
        c {
            if {[llength $words] != 4} {
                fail "unparsed capacitor: $line"
            }
            set pair [lsort [lrange $words 1 2]]
            if {![dict exists $capacitors $pair]} {
                lappend pairs $pair
                dict set capacitors $pair 0
            }
            dict set capacitors $pair [expr {[dict get $capacitors $pair] + [number [lindex $words 3]]}]
        }
        default {
            fail "unparsed line: $line"
        }
    }
}
if {$header eq "" || !$ended || [llength $order] == 0} {
    fail "no complete subcircuit with devices in $input"
}

set out [list "* DAC array with parallel devices merged: written by scripts/merge_units.tcl from $input" $header]
set index 0
set before 0
foreach key $order {
    set entry [dict get $devices $key]
    set count [dict get $entry count]
    incr before $count
    set areas {}
    foreach name {as ad ps pd} {
        lappend areas [format "%s=%.6g" $name [expr {[dict get $entry $name] / $count}]]
    }
    lappend out "X$index [dict get $entry nets] [lindex $key 0] [join $areas] [join [lindex $key 4]] m=$count"
    incr index
}
set index 0
foreach pair $pairs {
    set farads [dict get $capacitors $pair]
    if {[lindex $pair 0] ne [lindex $pair 1]} {
        lappend out [format "C%d %s %s %.6g" $index {*}$pair $farads]
        incr index
    }
}
lappend out ".ends"

file mkdir [file dirname $target]
set channel [open $target w]
puts $channel [join $out \n]
close $channel
puts "merge_units: $before devices into [llength $order], [llength $pairs] capacitor pairs into $index"
