# Known answers for benches/measure.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
set cases [file join $root tests cases]

# event files are written from tests/cases/make_events.tcl into build/
set eventFolder [file join $root build tests]
exec tclsh [file join $cases make_events.tcl] $eventFolder

# waveforms

test wrdata-known "wrdata columns are read by name" -body {
    set series [measure::read_wrdata [file join $cases wave_ramp.txt] {ramp isup}]
    list [llength [dict get $series ramp]] [lindex [dict get $series ramp] 3] [lindex [dict get $series isup] 5]
} -result {8 2.430e+00 3.0e-06}

test wrdata-missing "a missing waveform fails" -body {
    measure::read_wrdata [file join $cases no_such_file.txt] {ramp isup}
} -returnCodes error -match glob -result {*no waveform file*}

test wrdata-garbled "a garbled number fails" -body {
    measure::read_wrdata [file join $cases wave_garbled.txt] {ramp isup}
} -returnCodes error -match glob -result {*unreadable number*}

test wrdata-short "a short row fails" -body {
    measure::read_wrdata [file join $cases wave_short_row.txt] {ramp isup}
} -returnCodes error -match glob -result {*fields*}

test value-interpolated "a value between points is interpolated" -body {
    set series [measure::read_wrdata [file join $cases wave_ramp.txt] {ramp isup}]
    format %.4f [measure::value_at [dict get $series ramp] 3e-6]
} -result 2.3900

test value-outside "a time after the waveform fails" -body {
    measure::value_at {0 1 1e-6 2} 2e-6
} -returnCodes error -match glob -result {*after the waveform*}

# 1 uA for 1 us, a 1 us ramp to 3 uA, 3 uA for 2 us: 9 uA us over 4 us
test average-known "trapezoid average of a known current" -body {
    set series [measure::read_wrdata [file join $cases wave_ramp.txt] {ramp isup}]
    format %.4e [measure::average [dict get $series isup] 0 4e-6]
} -result 2.2500e-06

test average-window "a part window is cut at its ends" -body {
    format %.4e [measure::average {0 0 2 2} 0.5 1.5]
} -result 1.0000e+00

test average-empty "an empty window fails" -body {
    measure::average {0 0 2 2} 1 1
} -returnCodes error -match glob -result {*empty window*}

# events

test vcd-levels "levels and buses from an event file" -body {
    set events [measure::read_vcd [file join $eventFolder events_pair.vcd]]
    list [measure::bus_at $events [measure::bus_names code 10] 12e-6] \
         [measure::bus_at $events [measure::bus_names trim 8] 0] \
         [measure::level_at [dict get $events ramp_rstb] 4e-6]
} -result {150 192 1}

test vcd-missing "a missing event file fails" -body {
    measure::read_vcd [file join $eventFolder no_such_file.vcd]
} -returnCodes error -match glob -result {*no event file*}

test vcd-garbled "a garbled event file fails" -body {
    measure::read_vcd [file join $eventFolder events_garbled.vcd]
} -returnCodes error -match glob -result {*bad time*}

test vcd-edges "release and stop are told apart" -body {
    set events [measure::read_vcd [file join $eventFolder events_pair.vcd]]
    lmap time [concat [measure::changes_to [dict get $events ramp_rstb] 1] [measure::changes_to [dict get $events ramp_rstb] 0]] {format %.3e $time}
} -result {3.000e-06 1.400e-05 1.135e-05 3.470e-05}

test conversions-known "each conversion gets its code, trim and reference" -body {
    set records [measure::conversions [measure::read_vcd [file join $eventFolder events_pair.vcd]]]
    lmap record $records {dict get $record code}
} -result {150 406}

test conversions-from "releases before a time are left out" -body {
    set records [measure::conversions [measure::read_vcd [file join $eventFolder events_pair.vcd]] 5e-6]
    lmap record $records {dict get $record code}
} -result {406}

test conversions-select "the reference is read before the release" -body {
    set records [measure::conversions [measure::read_vcd [file join $eventFolder events_pair.vcd]]]
    lmap record $records {dict get $record rd_sel}
} -result {2 4}

test conversions-parked "the reference is found with RD back at VSS for the ramp" -body {
    set records [measure::conversions [measure::read_vcd [file join $eventFolder events_parked.vcd]]]
    lmap record $records {list [dict get $record rd_sel] [dict get $record code]}
} -result {{2 150} {4 406}}

test reset-level-order "the later of two levels wins" -body {
    set events [measure::read_vcd [file join $eventFolder events_parked.vcd]]
    list [measure::reset_level $events 2.5e-6] [measure::reset_level $events 13e-6]
} -result {2 4}

test reset-level-none "with no level yet the bus itself is read" -body {
    measure::reset_level [measure::read_vcd [file join $eventFolder events_parked.vcd]] 0.5e-6
} -result 0

test reset-level-missing "a missing select wire fails" -body {
    measure::reset_level [dict create ramp_rstb {0 0}] 1e-6
} -returnCodes error -match glob -result {*no wire rd_sel0*}

# span and CDS

test pair-found "the reference pair at a trim" -body {
    set records [measure::conversions [measure::read_vcd [file join $eventFolder events_pair.vcd]]]
    lmap record [measure::reference_pair $records 192] {dict get $record code}
} -result {150 406}

test pair-absent "no pair at another trim fails" -body {
    set records [measure::conversions [measure::read_vcd [file join $eventFolder events_pair.vcd]]]
    measure::reference_pair $records 193
} -returnCodes error -match glob -result {*no VREFH and VREFL*}

proc record {trim rd_sel code} {
    dict create trim $trim rd_sel $rd_sel code $code start 0 end 0 ovf 0
}

test pair-last-first "the later pair wins when it comes last" -body {
    set records [list [record 200 2 150] [record 200 4 401] [record 201 2 150] [record 201 4 399] [record 200 2 151] [record 200 4 402]]
    lmap record [measure::reference_pair $records 200] {dict get $record code}
} -result {151 402}

test pair-last-second "the later pair wins when it comes first" -body {
    set records [list [record 200 2 151] [record 200 4 402] [record 201 2 150] [record 201 4 399] [record 200 2 150] [record 200 4 401]]
    lmap record [measure::reference_pair $records 200] {dict get $record code}
} -result {150 401}

test pair-order "a VREFL conversion before VREFH is no pair" -body {
    measure::reference_pair [list [record 200 4 402] [record 200 2 151]] 200
} -returnCodes error -match glob -result {*no VREFH and VREFL*}

test span-exact "256 codes on 256 mV is 256" -body {
    format %.3f [measure::codes_per_step 150 406 2.300 2.044 256]
} -result 256.000

test span-scaled "256 codes on 251 mV is 261 codes per 256 mV" -body {
    format %.2f [measure::codes_per_step 150 406 2.300 2.049 256]
} -result 261.10

test span-half "a step twice as large halves the figure" -body {
    format %.3f [measure::codes_per_step 150 406 2.300 1.788 256]
} -result 128.000

test span-sign "a diffusion step of the wrong sign fails" -body {
    measure::codes_per_step 150 406 2.044 2.300 256
} -returnCodes error -match glob -result {*diffusion step*}

test cds-known "CDS of 200 codes on a 200 mV step" -body {
    format %.3f [measure::codes_per_step 152 352 2.292 2.092 200]
} -result 200.000

# fine search window and the model's error

set rtlCases [file join $root tests cases]

test fine-bits-known "the fine search width is read from the RTL" -body {
    measure::fine_bits [file join $rtlCases fine_bits_4.sv]
} -result 4

test fine-bits-missing "RTL without the parameter fails" -body {
    measure::fine_bits [file join $rtlCases wave_ramp.txt]
} -returnCodes error -match glob -result {*no FINE_BITS*}

test fine-window-three "three bits span trim_in - 4 to trim_in + 4" -body {
    measure::fine_window 212 3
} -result {208 216}

test fine-window-four "four bits span trim_in - 8 to trim_in + 8" -body {
    measure::fine_window 212 4
} -result {204 220}

test fine-window-low "the window stops at trim 0" -body {
    measure::fine_window 2 3
} -result {0 8}

test fine-window-high "the window stops at trim 255" -body {
    measure::fine_window 254 3
} -result {248 255}

test fine-window-garbled "a trim outside 0 to 255 fails" -body {
    measure::fine_window 256 3
} -returnCodes error -match glob -result {*not a trim*}

test model-error-high "a model 2 codes above 200 is +1 %" -body {
    format %.3f [measure::model_error_pct 202 200]
} -result 1.000

test model-error-low "a model 4 codes below 200 is -2 %" -body {
    format %.3f [measure::model_error_pct 196 200]
} -result -2.000

test model-error-garbled "a code that is no number fails" -body {
    measure::model_error_pct 202 {}
} -returnCodes error -match glob -result {*not numbers*}

# RTL parameters and result fields

test rtl-parameter-known "an integer parameter is read by name" -body {
    measure::rtl_parameter [file join $rtlCases fine_bits_4.sv] FINE_BITS
} -result 4

test rtl-parameter-missing "a parameter the module lacks fails" -body {
    measure::rtl_parameter [file join $rtlCases fine_bits_4.sv] N_TH
} -returnCodes error -match glob -result {*no N_TH parameter*}

test signed-field-negative "a 12-bit field with its top bit set reads negative" -body {
    list [measure::signed_field 4095 12] [measure::signed_field 2048 12] [measure::signed_field 2047 12] [measure::signed_field 200 12]
} -result {-1 -2048 2047 200}

test signed-field-garbled "a value wider than its field fails" -body {
    measure::signed_field 4096 12
} -returnCodes error -match glob -result {*not a 12-bit field*}

cleanupTests
