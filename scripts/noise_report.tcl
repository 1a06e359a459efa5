# doc/noise.rst from the logs and noise listings of make noise
#
#   tclsh scripts/noise_report.tcl build/noise > doc/noise.rst

source [file join [file dirname [file normalize [info script]]] records.tcl]

namespace eval noise {}

# Integrated output noise of each device from ngspice's "print all" of the integrated
# plot. A device's own sources are listed as its name followed by "_" and the source,
# so a name that extends another name is left out.
proc noise::devices {path} {
    set totals [dict create]
    foreach line [split [records::slurp $path] \n] {
        if {![string match onoise_total_* $line]} {
            continue
        }
        if {![regexp {^onoise_total_(.+?)\s+=\s+(\S+)\s*$} $line -> name value] || ![records::number $value]} {
            error "noise: $path: unreadable figure in '$line'"
        }
        dict set totals $name $value
    }
    if {[dict size $totals] == 0} {
        error "noise: $path lists no device"
    }
    set result [dict create]
    dict for {name value} $totals {
        set own 1
        set start 0
        while {[set index [string first _ $name $start]] > 0} {
            if {[dict exists $totals [string range $name 0 [expr {$index - 1}]]]} {
                set own 0
                break
            }
            set start [expr {$index + 1}]
        }
        if {$own} {
            dict set result $name $value
        }
    }
    return $result
}

# Devices by falling share of the output noise power, as {name share} with share in %
proc noise::ranked {devices} {
    set power 0.0
    dict for {name value} $devices {
        set power [expr {$power + $value * $value}]
    }
    if {$power <= 0} {
        error "noise: no output noise"
    }
    set result {}
    dict for {name value} $devices {
        lappend result [list $name [expr {100.0 * $value * $value / $power}]]
    }
    return [lsort -real -decreasing -index 1 [lsort -index 0 $result]]
}

# Root sum of squares of the devices whose names match a pattern
proc noise::part {devices pattern} {
    set power 0.0
    dict for {name value} $devices {
        if {[string match $pattern $name]} {
            set power [expr {$power + $value * $value}]
        }
    }
    return [expr {sqrt($power)}]
}

# wrdata of a noise spectrum: {frequency density} pairs, frequency rising
proc noise::spectrum {path} {
    set result {}
    set last -1
    foreach line [split [records::slurp $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![records::number [lindex $fields 0]] || ![records::number [lindex $fields 1]]} {
            error "noise: $path: unreadable line '$line'"
        }
        lassign $fields frequency density
        if {$frequency <= $last} {
            error "noise: $path: frequency $frequency does not rise"
        }
        set last $frequency
        lappend result [list $frequency $density]
    }
    if {[llength $result] < 2} {
        error "noise: $path holds [llength $result] points"
    }
    return $result
}

# Root of the integrated power of a current density from lower to upper (trapezoids)
proc noise::band {spectrum lower upper} {
    set power 0.0
    foreach left [lrange $spectrum 0 end-1] right [lrange $spectrum 1 end] {
        lassign $left f1 d1
        lassign $right f2 d2
        if {$f1 >= $lower && $f2 <= $upper} {
            set power [expr {$power + 0.5 * ($d1 * $d1 + $d2 * $d2) * ($f2 - $f1)}]
        }
    }
    return [expr {sqrt($power)}]
}

# Walk of a capacitor's voltage that a current noise leaves over a window T, from the
# lower frequency up. The current's integral over T has the weight
# (sin(pi f T) / (pi f))^2, and the capacitor divides it by C.
proc noise::walk {spectrum window capacitance lower} {
    set pi [expr {acos(-1)}]
    set power 0.0
    set previous ""
    foreach point $spectrum {
        lassign $point frequency density
        set weight [expr {(sin($pi * $frequency * $window) / ($pi * $frequency * $capacitance)) ** 2}]
        set value [expr {$density * $density * $weight}]
        if {$previous ne "" && [lindex $previous 0] >= $lower} {
            set power [expr {$power + 0.5 * ($value + [lindex $previous 1]) * ($frequency - [lindex $previous 0])}]
        }
        set previous [list $frequency $value]
    }
    return [expr {sqrt($power)}]
}

proc noise::need {figures name} {
    if {![dict exists $figures $name]} {
        error "noise: the log prints no $name"
    }
    return [dict get $figures $name]
}

# Kit device names as ngspice lists them (n.xcol.xmload.nsg13_hv_pmos) to the instance path
proc noise::instance {name} {
    regsub {^[nr]\.} $name "" name
    regsub {\.n(sg13_hv_[np]mos|r1)$} $name "" name
    return $name
}

proc noise::rst {folder} {
    set column [records::printed [file join $folder column.log]]
    set ramp [records::printed [file join $folder ramp.log]]
    set rppd [records::printed [file join $folder rppd.log]]
    set columnDevices [devices [file join $folder column_noise_devices.txt]]
    set bufferDevices [devices [file join $folder buffer_noise_devices.txt]]

    set ratio [need $rppd rppd_noise_ratio]
    if {abs($ratio - 1) > 0.05} {
        error "noise: the rppd resistor gives [format %.3f $ratio] of 4kTR in .noise"
    }

    set columnUv [need $column column_noise_uv]
    set senseUv [need $column sense_noise_uv]
    set bufferUv [need $ramp buffer_noise_uv]
    set core [spectrum [file join $folder core_noise.txt]]
    set walkUv [expr {1e6 * [walk $core 44e-6 20e-12 10e3]}]
    set gain [need $column gain_low]
    set corner [need $column f3db_hz]
    set unity [need $column unity_hz]
    set trip [need $column dc_trip_mv]
    set isink [need $ramp isink_na]
    set white [need $ramp core_white_fa]
    set slowPpm [expr {1e6 * [band $core 10 10e3] / ($isink * 1e-9)}]
    set total [expr {sqrt($columnUv ** 2 + $bufferUv ** 2 + $walkUv ** 2)}]
    set columnRppd [part $columnDevices *.nr1]
    set bufferRppd [part $bufferDevices *.nr1]
    if {$columnRppd <= 0 || $bufferRppd <= 0} {
        error "noise: an rppd resistor of the benches makes no noise in the listing"
    }
    set bufferOut 0.0
    dict for {name value} $bufferDevices {
        set bufferOut [expr {$bufferOut + $value * $value}]
    }
    set bufferOut [expr {sqrt($bufferOut)}]

    set out "Noise estimate\n==============\n\n"
    append out "Written by scripts/noise_report.tcl from the runs of ``make noise`` (benches/noise_column.sp,\n"
    append out "benches/noise_ramp.sp and benches/noise_rppd.sp) at the typical corner, on the schematics,\n"
    append out "with the ramp bench's DAC array as its extracted layout. The figures are an estimate from ngspice's\n"
    append out "small-signal .noise analysis at a fixed operating point. The conversion itself is a\n"
    append out "large-signal, clocked event, and ngspice's devices make no noise in a transient run.\n\n"
    append out "After calibration one code is 1 mV of FD, so a figure in mV rms at FD is also in\n"
    append out "codes rms. The column bench holds FD with the input source and sets the ramp to the DC\n"
    append out "trip point, where COMP crosses half of VDDD. The ramp bench holds the ramp capacitor\n"
    append out "at 1.7 V with a source, takes the buffer and the line at RAMPX with that node quiet, and\n"
    append out "takes the core's current into the capacitor apart.\n\n"
    append out "Band\n----\n\n"
    append out "The column and the ramp buffer are integrated from 10 kHz to 10 MHz. The count at\n"
    append out "20 MHz resolves 50 ns, so noise above its Nyquist frequency of 10 MHz cannot move a code\n"
    append out "by more than the count's own quantisation, and the comparator passes little of it: from\n"
    append out "FD to the sense node the gain at the trip point is [format %.0f $gain] with a pole at\n"
    append out "[format %.0f [expr {$corner / 1e3}]] kHz and unity gain at [format %.1f [expr {$unity / 1e6}]] MHz.\n"
    append out "Above the pole the sense node integrates, as it does while the ramp passes FD. Below\n"
    append out "10 kHz a CDS pair (reset and signal conversion, about 100 us in all) sees the same\n"
    append out "error twice, and it cancels. The ramp's capacitor integrates the core's current from\n"
    append out "the release, so that part is taken over the whole 880-code window with the weight\n"
    append out "(sin(pi f T) / (pi f C))^2, T = 44 us and C = 20 pF, from 10 kHz up. Below 10 kHz the\n"
    append out "sink's current noise changes the slope alike in both conversions of a CDS pair, so it\n"
    append out "acts as a gain error and is given apart, in ppm of the current.\n\n"
    append out "Figures\n-------\n\n"
    append out ".. list-table::\n   :header-rows: 1\n\n"
    append out "   * - Part\n     - Where\n     - At FD (mV rms, codes rms)\n"
    append out "   * - pixel, column and bias\n     - sense node, referred to FD\n     - [format %.3f [expr {$columnUv / 1000}]]\n"
    append out "   * - ramp buffer, bias and ramp line\n     - RAMPX under the row load\n     - [format %.3f [expr {$bufferUv / 1000}]]\n"
    append out "   * - ramp core and DAC current, from 10 kHz\n     - capacitor, integrated over 880 codes (44 us)\n     - [format %.3f [expr {$walkUv / 1000}]]\n"
    append out "   * - one conversion, root sum of squares\n     - \n     - [format %.3f [expr {$total / 1000}]]\n"
    append out "   * - CDS pair (two conversions)\n     - \n     - [format %.3f [expr {sqrt(2) * $total / 1000}]]\n\n"

    append out ".. list-table::\n   :header-rows: 1\n\n"
    append out "   * - Operating point and check\n     - Figure\n"
    append out "   * - DC trip point, ramp less FD (FD 1.7 V)\n     - [format %.2f $trip] mV\n"
    append out "   * - gain from FD to the sense node at 10 kHz\n     - [format %.1f $gain]\n"
    append out "   * - its -3 dB frequency, unity-gain frequency\n     - [format %.1f [expr {$corner / 1e3}]] kHz, [format %.2f [expr {$unity / 1e6}]] MHz\n"
    append out "   * - noise at the sense node, 10 kHz to 10 MHz\n     - [format %.2f [expr {$senseUv / 1000}]] mV rms\n"
    append out "   * - ramp sink current at trim 195, and its noise at 10 MHz\n     - [format %.1f $isink] nA, [format %.0f $white] fA/rtHz\n"
    append out "   * - sink current noise from 10 Hz to 10 kHz, as a slope error\n     - [format %.0f $slowPpm] ppm rms\n"
    append out "   * - rppd noise in .noise against 4kTR (one 0.5/20 resistor)\n     - [format %.4f $ratio]\n"
    append out "   * - rppd share of the sense node's noise (bias resistors)\n     - [format %.2f [expr {100 * ($columnRppd / $senseUv * 1e6) ** 2}]] % of the power\n"
    append out "   * - rppd share of RAMPX's noise (buffer zero resistors, bias)\n     - [format %.2f [expr {100 * ($bufferRppd / $bufferOut) ** 2}]] % of the power\n\n"

    foreach {title devices} [list "Largest shares at the sense node (column bench)" $columnDevices \
            "Largest shares at RAMPX (ramp bench, capacitor node quiet)" $bufferDevices] {
        append out "$title:\n\n.. list-table::\n   :header-rows: 1\n\n   * - Device\n     - Share of the output noise power\n"
        foreach entry [lrange [ranked $devices] 0 7] {
            append out "   * - [instance [lindex $entry 0]]\n     - [format %.1f [lindex $entry 1]] %\n"
        }
        append out "\n"
    }

    append out "Notes\n-----\n\n"
    append out "* The kit's rppd resistors make thermal noise in .noise: a single 0.5/20 resistor gives\n"
    append out "  [format %.4f $ratio] of sqrt(4kTR) at 1 MHz (benches/noise_rppd.sp), and every rppd of the\n"
    append out "  benches has its entry in the integrated listing. ngspice lists each OSDI device's own\n"
    append out "  sources (body thermal, end resistance, 1/f) after the device. In the input-referred\n"
    append out "  listing those sources are not divided by the gain, so only the output-referred sources\n"
    append out "  and the device totals are read here.\n"
    append out "* The reset switch's kTC noise on FD (about 45 fF, 0.30 mV rms) is not in the column\n"
    append out "  bench, because the source holds FD. Digital CDS cancels it in an image conversion, where\n"
    append out "  both conversions see the same reset. Calibration converts each reference after its own\n"
    append out "  reset, so each reference carries it.\n"
    append out "* The ramp and the bias lines are shared by the 128 columns, so the ramp's noise and the\n"
    append out "  bias's share of the column's noise are common to a row.\n"
    append out "* The count adds its quantisation, 0.29 codes rms a conversion.\n"
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/noise_report.tcl NOISE_FOLDER"
        exit 2
    }
    if {[catch {puts -nonewline [noise::rst [lindex $argv 0]]} message]} {
        puts stderr $message
        exit 1
    }
}
