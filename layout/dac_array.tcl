# DAC unit array of the ramp generator, drawn into the current folder as dac_array.gds
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc dac_array.tcl

proc fail {message} {
    puts stderr "dac_array: $message"
    exit 1
}

# Placement table, top row first. Each letter is a unit of the bit that the
# legend gives, and "-" is the spare site, which holds a dummy.
set table {
    babababaabababab
    adacadaccadacada
    babababaabababab
    acafacaeeacafaca
    babababaabababab
    adacadaccadacada
    babababaabababab
    acaeacag-acaeaca
    acaeacahgacaeaca
    babababaabababab
    adacadaccadacada
    babababaabababab
    acafacaeeacafaca
    babababaabababab
    adacadaccadacada
    babababaabababab
}
set legend {
    a {bit 7}
    b {bit 6}
    c {bit 5}
    d {bit 4}
    e {bit 3}
    f {bit 2}
    g {bit 1}
    h {bit 0}
}
set spare -

# Sites by row (0 at the bottom) and column
set lines [lreverse $table]
if {[llength $lines] != 16} {
    fail "the table has [llength $lines] rows, not 16"
}
set sites {}
for {set row 0} {$row < 16} {incr row} {
    set line [lindex $lines $row]
    if {[string length $line] != 16} {
        fail "row $row of the table has [string length $line] sites, not 16"
    }
    for {set column 0} {$column < 16} {incr column} {
        set label [string index $line $column]
        if {$label ne $spare && ![dict exists $legend $label]} {
            fail "unknown label '$label' at row $row, column $column"
        }
        dict lappend sites $label [list $row $column]
    }
}

# Table check: each label's unit count against its bit's binary weight, and
# each centroid at the centre. The lone LSB unit and the spare site are a pair
# about the centre.
set bits {}
dict for {label entry} $legend {
    lappend bits [dict get $entry bit]
}
if {[lsort -integer $bits] ne {0 1 2 3 4 5 6 7}} {
    fail "the legend names bits [lsort -integer $bits], not 0 to 7 once each"
}
if {![dict exists $sites $spare] || [llength [dict get $sites $spare]] != 1} {
    fail "the table needs exactly one spare site"
}
dict for {label entry} $legend {
    set places [expr {[dict exists $sites $label] ? [dict get $sites $label] : {}}]
    set count [llength $places]
    set weight [expr {1 << [dict get $entry bit]}]
    if {$count != $weight} {
        fail "label $label (bit [dict get $entry bit]) has $count sites, not $weight"
    }
    if {$count == 1} {
        lappend places {*}[dict get $sites $spare]
    }
    set rows 0
    set columns 0
    foreach place $places {
        incr rows [lindex $place 0]
        incr columns [lindex $place 1]
    }
    # the centre is at 7.5, 7.5
    if {2 * $rows != 15 * [llength $places] || 2 * $columns != 15 * [llength $places]} {
        fail "label $label (bit [dict get $entry bit]) has its centroid at\
            [expr {double($rows) / [llength $places]}], [expr {double($columns) / [llength $places]}]"
    }
}
puts "dac_array: placement table checked"

# Drawing helpers, in um on the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pin {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

# One thick-oxide NMOS, channel along x from (x0, y0). Source and drain strips
# lie at both ends, and the gate contact runs along the top.
proc device {x0 y0 width length} {
    set x1 [expr {$x0 + $length}]
    set y1 [expr {$y0 + $width}]
    rect hvnmos $x0 $y0 $x1 $y1
    rect hvndiff [expr {$x0 - 0.34}] $y0 $x0 $y1
    rect hvndiff $x1 $y0 [expr {$x1 + 0.34}] $y1
    rect hvndc [expr {$x0 - 0.27}] [expr {$y0 + 0.07}] [expr {$x0 - 0.11}] [expr {$y1 - 0.07}]
    rect hvndc [expr {$x1 + 0.11}] [expr {$y0 + 0.07}] [expr {$x1 + 0.27}] [expr {$y1 - 0.07}]
    rect metal1 [expr {$x0 - 0.34}] [expr {$y0 + 0.07}] [expr {$x0 - 0.04}] [expr {$y1 - 0.07}]
    rect metal1 [expr {$x1 + 0.04}] [expr {$y0 + 0.07}] [expr {$x1 + 0.34}] [expr {$y1 - 0.07}]
    rect poly $x0 [expr {$y0 - 0.18}] $x1 $y0
    rect poly $x0 $y1 $x1 [expr {$y1 + 0.37}]
    set inset [expr {$length < 0.6 ? 0.07 : 0.11}]
    rect pc [expr {$x0 + $inset}] [expr {$y1 + 0.14}] [expr {$x1 - $inset}] [expr {$y1 + 0.30}]
    rect metal1 [expr {$x0 + $inset - 0.05}] [expr {$y1 + 0.115}] [expr {$x1 - $inset + 0.05}] [expr {$y1 + 0.325}]
}

# Substrate tap strip with its metal
proc tap {x1 x2 y metalEnd} {
    rect hvpsd $x1 $y $x2 [expr {$y + 0.36}]
    rect hvpsc [expr {$x1 + 0.1}] [expr {$y + 0.10}] [expr {$x2 - 0.1}] [expr {$y + 0.26}]
    rect metal1 $x1 [expr {$y + 0.05}] $metalEnd [expr {$y + 0.31}]
}

file delete -force dac_array.mag
load dac_array -force
units microns
snap internal

# Array geometry: site pitch, unit size and track slots over the gate
set pitchX 21.6
set pitchY 4.2
set unitW 2
set unitL 20
set deviceX 0.8
set deviceY 0.96
set stubY 0.9
proc sourceTrack {bit} { return [expr {1.0 + 0.8 * $bit}] }
proc drainTrack {bit} { return [expr {19.0 - 0.8 * $bit}] }
set gateTrack 10.0

# Rows -1 and 18 and columns -1 and 16 are dummies. Rows 16 and 17 hold the
# reference units, with a dummy in column 15.
set firstRow -1
set lastRow 18
set firstColumn -1
set lastColumn 16
set right [expr {($lastColumn + 1) * $pitchX}]
set left [expr {$firstColumn * $pitchX}]

# Risers beside the array
set ioutX [expr {$right + 1.0}]
set irefX [expr {$right + 1.8}]
set vssX [expr {$right + 2.6}]
proc stairX {index} { return [expr {-1.0 - 0.8 * $index}] }

# Bit buses below the array on Metal3: D0..D7, then S0..S7
set busTop [expr {$firstRow * $pitchY - 0.6}]
proc busY {net} {
    global busTop
    regexp {^([DS])(\d)$} $net -> kind bit
    set index [expr {$bit + ($kind eq "S" ? 8 : 0)}]
    return [expr {$busTop - 0.4 - 0.8 * $index}]
}
set busLeft [expr {[stairX 15] - 0.4}]
set busRight [expr {16 * $pitchX}]
foreach kind {D S} {
    for {set bit 0} {$bit < 8} {incr bit} {
        set y [busY $kind$bit]
        rect metal3 $busLeft [expr {$y - 0.2}] $busRight [expr {$y + 0.2}]
    }
}

# Reference buses above the array
set refTop [expr {($lastRow + 1) * $pitchY + 0.6}]
set refdBus [expr {$refTop + 0.2}]
set refsBus [expr {$refTop + 1.0}]
foreach y [list $refdBus $refsBus] {
    rect metal3 [expr {[stairX 1] - 0.4}] [expr {$y - 0.2}] $busRight [expr {$y + 0.2}]
}

# Array rows: tap strip, then the devices
for {set row $firstRow} {$row <= $lastRow} {incr row} {
    set siteY [expr {$row * $pitchY}]
    tap [expr {$left + 0.2}] [expr {$right - 0.2}] $siteY [expr {$vssX + 0.2}]
    rect metal1 [expr {$vssX - 0.2}] $siteY [expr {$vssX + 0.2}] [expr {$siteY + 0.36}]
    via via1 $vssX [expr {$siteY + 0.18}]
    for {set column $firstColumn} {$column <= $lastColumn} {incr column} {
        set x0 [expr {$column * $pitchX + $deviceX}]
        set y0 [expr {$siteY + $deviceY}]
        set x1 [expr {$x0 + $unitL}]
        set y1 [expr {$y0 + $unitW}]
        device $x0 $y0 $unitW $unitL

        set kind dummy
        if {$row >= 0 && $row < 16 && $column >= 0 && $column < 16} {
            set label [string index [lindex $lines $row] $column]
            if {$label ne $spare} {
                set kind unit
                set bit [dict get $legend $label bit]
            }
        } elseif {$row >= 16 && $row < $lastRow && $column >= 0 && $column < 15} {
            set kind reference
        }

        if {$kind eq "dummy"} {
            rect metal1 [expr {$x0 - 0.34}] [expr {$siteY + 0.05}] [expr {$x0 - 0.04}] [expr {$y0 + 0.1}]
            rect metal1 [expr {$x1 + 0.04}] [expr {$siteY + 0.05}] [expr {$x1 + 0.34}] [expr {$y0 + 0.1}]
            rect metal1 [expr {$x0 - 0.34}] [expr {$y1 - 0.1}] [expr {$x0 - 0.04}] [expr {$y1 + 0.325}]
            rect metal1 [expr {$x0 - 0.34}] [expr {$y1 + 0.115}] [expr {$x0 + 0.3}] [expr {$y1 + 0.325}]
            continue
        }

        # gate to the column's REFD track
        set gateX [expr {$x0 + $gateTrack}]
        rect metal1 [expr {$gateX - 0.2}] [expr {$y1 + 0.06}] [expr {$gateX + 0.2}] [expr {$y1 + 0.38}]
        via via1 $gateX [expr {$y1 + 0.22}]

        # source and drain stubs to their tracks
        if {$kind eq "unit"} {
            set sourceX [expr {$x0 + [sourceTrack $bit]}]
            set drainX [expr {$x0 + [drainTrack $bit]}]
        } else {
            set sourceX [expr {$x0 + [sourceTrack 0]}]
            set drainX $gateX
        }
        set y [expr {$y0 + $stubY}]
        rect metal1 [expr {$x0 - 0.34}] [expr {$y - 0.2}] [expr {$sourceX + 0.2}] [expr {$y + 0.2}]
        via via1 $sourceX $y
        rect metal1 [expr {$drainX - 0.2}] [expr {$y - 0.2}] [expr {$x1 + 0.34}] [expr {$y + 0.2}]
        via via1 $drainX $y
    }
}

# Column tracks on Metal2: bit tracks down to their buses, REFD and REFS up
set trackEnd [expr {16 * $pitchY - 0.3}]
for {set column 0} {$column < 16} {incr column} {
    set x0 [expr {$column * $pitchX + $deviceX}]
    for {set bit 0} {$bit < 8} {incr bit} {
        foreach kind {D S} offset [list [drainTrack $bit] [sourceTrack $bit]] {
            set x [expr {$x0 + $offset}]
            set y [busY $kind$bit]
            rect metal2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] $trackEnd
            via via2 $x $y
        }
    }
    set x [expr {$x0 + $gateTrack}]
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$refdBus + 0.2}]
    via via2 $x $refdBus
    if {$column < 15} {
        set x [expr {$x0 + [sourceTrack 0]}]
        rect metal2 [expr {$x - 0.15}] [expr {16 * $pitchY + 0.3}] [expr {$x + 0.15}] [expr {$refsBus + 0.2}]
        via via2 $x $refsBus
    }
}

# A row of small devices beside the array. Left strips join a Metal2 line that
# turns into a riser at stair step `step` and ends on the bus at busAt. Right
# strips drop to the row's bottom line (a tap strip where that net is VSS), and
# the gates share one Metal1 line.
proc row {base count width length step busAt bottom bottomEnd gateEnd} {
    set pitch [expr {$length + 1.2}]
    set start 0.5
    set y0 [expr {$base + 0.96}]
    set y1 [expr {$y0 + $width}]
    set mid [expr {$y0 + $width / 2.0}]
    set last [expr {$start + ($count - 1) * $pitch}]
    if {$bottom eq "tap"} {
        # the tap runs on to the risers, so that the longer cascode rows beside it stay within reach
        tap [expr {$start - 0.6}] [expr {$bottomEnd - 0.4}] $base $bottomEnd
    } else {
        rect metal1 [expr {$start - 0.34}] [expr {$base + 0.05}] $bottomEnd [expr {$base + 0.31}]
    }
    for {set index 0} {$index < $count} {incr index} {
        set x0 [expr {$start + $index * $pitch}]
        set x1 [expr {$x0 + $length}]
        device $x0 $y0 $width $length
        via via1 [expr {$x0 - 0.19}] $mid
        rect metal1 [expr {$x1 + 0.04}] [expr {$base + 0.05}] [expr {$x1 + 0.34}] [expr {$y0 + 0.1}]
    }
    set inset [expr {$length < 0.6 ? 0.07 : 0.11}]
    set gateEnd [expr {max($gateEnd, $last + $length - $inset + 0.05, $start + 1.0)}]
    rect metal1 [expr {$start + $inset - 0.05}] [expr {$y1 + 0.115}] $gateEnd [expr {$y1 + 0.325}]
    set riser [stairX $step]
    rect metal2 [expr {$riser - 0.15}] [expr {$mid - 0.15}] [expr {$last + 0.1}] [expr {$mid + 0.15}]
    rect metal2 [expr {$riser - 0.15}] [expr {min($mid, $busAt) - 0.2}] [expr {$riser + 0.15}] [expr {max($mid, $busAt) + 0.2}]
    via via2 $riser $busAt
    return [list $base $y1]
}

# Cascodes and switches below the bit buses: for each bit a cascode row (1/1,
# drain on IOUT) and a switch row (2/0.45, source on VSS), one device per unit
set top [expr {[busY S7] - 1.2}]
set step 0
set ioutYs {}
set irefYs {}
set vssYs {}
set gateLines {}
for {set bit 0} {$bit < 8} {incr bit} {
    set count [expr {1 << $bit}]
    set base [expr {$top - 3.0}]
    lassign [row $base $count 1 1 $step [busY D$bit] iout [expr {$ioutX + 0.2}] [expr {$irefX + 0.2}]] bottom y1
    lappend ioutYs [expr {$base + 0.18}]
    lappend irefYs [expr {$y1 + 0.22}]
    set top $base
    incr step

    set base [expr {$top - 4.0}]
    lassign [row $base $count 2 0.45 $step [busY S$bit] tap [expr {$vssX + 0.2}] 0] bottom y1
    lappend vssYs [expr {$base + 0.18}]
    pin B$bit metal1 [expr {0.5 + 0.45 + 0.3}] [expr {$y1 + 0.22}]
    set top $base
    incr step
}
set bottomY $top

# Reference cascodes and switch copies above the reference buses
set base [expr {$refsBus + 1.2}]
lassign [row $base 30 2 0.6 0 $refsBus tap [expr {$vssX + 0.2}] [expr {$irefX + 0.2}]] bottom y1
lappend vssYs [expr {$base + 0.18}]
lappend irefYs [expr {$y1 + 0.22}]
set base [expr {$base + 4.0}]
lassign [row $base 30 1 1 1 $refdBus iref [expr {$irefX + 0.2}] [expr {$irefX + 0.2}]] bottom y1
lappend irefYs [expr {$base + 0.18}] [expr {$y1 + 0.22}]
set topY [expr {$y1 + 0.4}]

# Risers on the right
foreach x [list $ioutX $irefX $vssX] ys [list $ioutYs $irefYs $vssYs] {
    foreach y $ys {
        rect metal1 [expr {$x - 0.2}] [expr {$y - 0.18}] [expr {$x + 0.2}] [expr {$y + 0.18}]
        via via1 $x $y
    }
}
set ioutYs [lsort -real $ioutYs]
rect metal2 [expr {$ioutX - 0.15}] [expr {[lindex $ioutYs 0] - 0.2}] [expr {$ioutX + 0.15}] [expr {[lindex $ioutYs end] + 0.2}]
set irefYs [lsort -real $irefYs]
rect metal2 [expr {$irefX - 0.15}] [expr {[lindex $irefYs 0] - 0.2}] [expr {$irefX + 0.15}] [expr {[lindex $irefYs end] + 0.2}]
set vssYs [lsort -real $vssYs]
rect metal2 [expr {$vssX - 0.15}] [expr {$bottomY}] [expr {$vssX + 0.15}] [expr {$topY}]
pin IOUT metal2 $ioutX [expr {[lindex $ioutYs 0] + 1.0}]
pin IREF metal2 $irefX [expr {[lindex $irefYs 0] + 1.0}]
pin VSS metal2 $vssX [expr {[lindex $vssYs 0] + 1.0}]

select top cell
drc catchup
set errors [drc list count total]
puts "dac_array: [lindex $errors 0] Magic DRC errors"
save dac_array
gds write dac_array.gds
puts "dac_array: wrote dac_array.gds"
quit -noprompt
