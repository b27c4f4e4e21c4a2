# Waveform measurement tests
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib measure.tcl]
set cases [file join $here cases]

# Sample a cosine at uneven steps, as a transient solver does
proc sampled_cosine {amplitude frequency phase_degrees stop {offset 0.0}} {
    set pi [expr {acos(-1.0)}]
    set period [expr {1.0 / $frequency}]
    set times {}
    set values {}
    set time 0.0
    set step_index 0
    while {$time <= $stop} {
        lappend times $time
        lappend values [expr {$offset + $amplitude * cos(2 * $pi * $frequency * $time + $phase_degrees * $pi / 180.0)}]
        set fraction [expr {$step_index % 3 == 0 ? 0.004 : 0.0065}]
        set time [expr {$time + $fraction * $period}]
        incr step_index
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Tables
test table-good {a wrdata table reads by column name} -body {
    set table [measure::read_table [file join $cases table_good.txt]]
    list [measure::column $table time] [measure::column $table V(OUT)] [lindex [measure::column $table i(vsup)] 2]
} -result {{0.000000000000e+00 1.000000000000e-09 2.000000000000e-09} {1.000000000000e+00 1.500000000000e+00 2.000000000000e+00} -3.000000000000e-03}

test table-nan {a table that holds nan fails, though Tcl reads nan as a double} -body {
    measure::read_table [file join $cases table_nan.txt]
} -returnCodes error -match glob -result {*holds 'nan', not a number}

test table-missing {a missing table fails} -body {
    measure::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {measure: no table *}

test table-garbled {a word in place of a number fails} -body {
    measure::read_table [file join $cases table_garbled.txt]
} -returnCodes error -match glob -result {*not a number}

test table-short-row {a short row fails} -body {
    measure::read_table [file join $cases table_short_row.txt]
} -returnCodes error -match glob -result {*has 2 fields, not 3}

test table-backwards {a time scale that runs backwards fails} -body {
    measure::read_table [file join $cases table_backwards.txt]
} -returnCodes error -match glob -result {*runs backwards*}

test table-no-header {a table without its header fails} -body {
    measure::read_table [file join $cases table_no_header.txt]
} -returnCodes error -match glob -result {*no header*}

test table-unknown-column {an absent column fails} -body {
    measure::column [measure::read_table [file join $cases table_good.txt]] v(in)
} -returnCodes error -match glob -result {measure: no column v(in)*}

# Mean and DFT
test mean-ramp {the mean of a ramp is its midpoint} -body {
    set times {0 1 2 3 4}
    set values {0 2 4 6 8}
    measure::mean $times $values 0.5 3.5
} -result 4.0

test dft-amplitude-phase {a known cosine gives its amplitude and phase} -body {
    lassign [sampled_cosine 0.7 2.44e9 35.0 20e-9 0.3] times values
    lassign [measure::dft $times $values 2.44e9 2e-9 20] amplitude phase
    list [near $amplitude 0.7 0.002] [near $phase 35.0 0.1]
} -result {1 1}

test dft-negative-phase {a lagging cosine gives a negative phase} -body {
    lassign [sampled_cosine 1.3 2.44e9 -120.0 20e-9] times values
    lassign [measure::dft $times $values 2.44e9 4e-9 16] amplitude phase
    list [near $amplitude 1.3 0.003] [near $phase -120.0 0.1]
} -result {1 1}

test dft-other-frequency {a tone at another harmonic is rejected} -body {
    lassign [sampled_cosine 1.0 7.32e9 10.0 20e-9] times values
    lassign [measure::dft $times $values 2.44e9 2e-9 20] amplitude phase
    near $amplitude 0.0 0.003
} -result 1

test dft-outside {a window past the data fails} -body {
    lassign [sampled_cosine 1.0 2.44e9 0.0 5e-9] times values
    measure::dft $times $values 2.44e9 2e-9 20
} -returnCodes error -match glob -result {*outside the data*}

test dft-part-cycle {a part cycle is refused} -body {
    measure::dft {0 1 2} {0 1 0} 1.0 0 1.5
} -returnCodes error -match glob -result {*whole number of cycles*}

# Phases and picks
test wrap-range {angles wrap into the half-open range} -body {
    list [measure::wrap 190.0] [measure::wrap -180.0] [measure::wrap 540.0] [measure::wrap -30.0]
} -result {-170.0 180.0 180.0 -30.0}

test unwrap-jump {a step across 180 degrees is unwrapped} -body {
    measure::unwrap {170.0 -175.0 -160.0}
} -result {170.0 185.0 200.0}

test peak-to-peak-orders {peak to peak is the same in either order} -body {
    list [measure::peak_to_peak {1.0 3.5 2.0}] [measure::peak_to_peak {3.5 1.0 2.0}] [measure::peak_to_peak {2.0 1.0 3.5}]
} -result {2.5 2.5 2.5}

test peak-to-peak-one {one value has no spread} -body {
    measure::peak_to_peak {1.0}
} -returnCodes error -match glob -result {*at least two*}

test peak-to-peak-garbled {a word among values fails} -body {
    measure::peak_to_peak {1.0 x 2.0}
} -returnCodes error -match glob -result {*not a number}

test worst-orders {the worst is found first, middle or last} -body {
    list [measure::worst {5.0 1.0 2.0}] [measure::worst {1.0 5.0 2.0}] [measure::worst {1.0 2.0 5.0}]
} -result {{5.0 0} {5.0 1} {5.0 2}}

test worst-empty {no values fails} -body {
    measure::worst {}
} -returnCodes error -match glob -result {*no values*}

# Line fit and AM-AM
test line-fit-exact {an exact line returns its slope and offset} -body {
    lassign [measure::line_fit {0.1 0.4 1.0} {1.2 1.8 3.0}] slope offset
    list [near $slope 2.0 1e-12] [near $offset 1.0 1e-12]
} -result {1 1}

test line-deviation-zero {points on a line deviate by nothing} -body {
    near [measure::line_deviation_db {0.1 0.25 0.63 1.0} {0.2 0.5 1.26 2.0}] 0.0 1e-9
} -result 1

test line-deviation-known {one low point gives its known deviation} -body {
    # Fit 0.7 x + 0.4, so the middle point lies worst, 2 against 1.8
    near [measure::line_deviation_db {1 2 3} {1 2 2.4}] [expr {20 * log10(2.0 / 1.8)}] 1e-9
} -result 1

test line-deviation-negative {an amplitude at zero fails} -body {
    measure::line_deviation_db {1 2 3} {0.0 2 3}
} -returnCodes error -match glob -result {*not positive*}

test line-fit-one-x {a single x value fails} -body {
    measure::line_fit {1 1} {2 3}
} -returnCodes error -match glob -result {*two different x*}

test dbm-known {one volt peak into 50 ohm is 10 dBm} -body {
    near [measure::dbm 1.0 50.0] 10.0 1e-9
} -result 1

# Loop gain
test loop-gain-known {a known loop gain is read back with its sign} -body {
    # Return is -T times forward, with T = 2 at -100 degrees at 10 MHz
    set pi [expr {acos(-1.0)}]
    set times {}
    set forward {}
    set return {}
    for {set i 0} {$i <= 4000} {incr i} {
        set time [expr {$i * 0.1e-9}]
        lappend times $time
        lappend forward [expr {0.01 * cos(2 * $pi * 10e6 * $time)}]
        lappend return [expr {-2.0 * 0.01 * cos(2 * $pi * 10e6 * $time - 100.0 * $pi / 180)}]
    }
    set rows [measure::loop_gain $times $forward $return {10e6} 0.0 200e-9]
    lassign [lindex $rows 0] frequency magnitude phase
    list [near $magnitude 2.0 0.01] [near $phase -100.0 0.2]
} -result {1 1}

test phase-margin-known {crossing between tones is interpolated} -body {
    # |T| falls 4 to 0.25 over one decade, crossing at 10 MHz, phase -120 there
    lassign [measure::phase_margin {{1e6 4.0 -100.0} {100e6 0.25 -140.0}}] crossing margin
    list [near $crossing 10e6 1.0] [near $margin 60.0 1e-6]
} -result {1 1}

test phase-margin-wraps {phases past -180 degrees are unwrapped} -body {
    lassign [measure::phase_margin {{1e6 10.0 -90.0} {10e6 3.0 -170.0} {30e6 0.5 170.0}}] crossing margin
    expr {$margin < 0.0}
} -result 1

test phase-margin-no-crossing {a loop that never crosses unity fails} -body {
    measure::phase_margin {{1e6 10.0 -90.0} {10e6 3.0 -120.0}}
} -returnCodes error -match glob -result {*does not cross unity*}

test bandwidth-known {the -3 dB point is interpolated} -body {
    lassign [measure::bandwidth {{1e6 2.0 0} {10e6 2.0 0} {100e6 0.2 0}}] frequency kind
    list [near $frequency [expr {10e6 * 10 ** (log10(sqrt(2.0)) / 1.0)}] 1e3] $kind
} -result {1 crossed}

test bandwidth-above {a response flat to the last tone is a lower bound} -body {
    measure::bandwidth {{1e6 2.0 0} {50e6 1.9 0}}
} -result {50e6 above}

# Settling
test settle-exponential {an exponential settles to 1% in tau ln 100} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 10000} {incr i} {
        set time [expr {$i * 1e-9}]
        lappend times $time
        lappend values [expr {$time < 1e-6 ? 0.0 : 1.0 - exp(-($time - 1e-6) / 1e-6)}]
    }
    near [measure::settle_time $times $values 1e-6 0.01] [expr {-1e-6 * log(0.01 + 0.99 * exp(-9.0))}] 2e-9
} -result 1

test settle-zero-final {a final value of zero fails} -body {
    measure::settle_time {0 1 2} {1 0.5 0.0} 0 0.01
} -returnCodes error -match glob -result {*zero*}

# AC tables
test table-ac-scale {an AC table reads with frequency as its scale} -body {
    set table [measure::read_table [file join $cases ac_good.txt] frequency]
    list [measure::column $table frequency] [measure::column $table fb_im]
} -result {{5.000000e+06 1.000000e+07} {0.0 -0.5}}

test table-ac-as-time {an AC table is refused where a time scale is expected} -body {
    measure::read_table [file join $cases ac_good.txt]
} -returnCodes error -match glob -result {*no header beginning with time}

# Whole-period windows
test whole-cycles-known {a 200 ns window holds one 5 MHz period and 488 carrier periods} -body {
    measure::whole_cycles 200e-9 {5e6 155e6 2.44e9}
} -result {1 31 488}

test whole-cycles-part {a tone with a part period in the window fails} -body {
    measure::whole_cycles 200e-9 {5e6 7.5e6}
} -returnCodes error -match glob -result {*1.5 periods of 7.5e6 Hz*}

test whole-cycles-garbled {a word among the tones fails} -body {
    measure::whole_cycles 200e-9 {5e6 x}
} -returnCodes error -match glob -result {*'x' is not a positive frequency}

# Trusted phase margin
test trusted-margin-known {a clean loop gain gives its interpolated crossing and margin} -body {
    lassign [measure::trusted_margin {{1e6 4.0 -100.0} {100e6 0.25 -140.0}}] crossing margin
    list [near $crossing 10e6 1.0] [near $margin 60.0 1e-6]
} -result {1 1}

test trusted-margin-rise {a magnitude that rises after the crossing fails} -body {
    measure::trusted_margin {{10e6 3.0 -100.0} {30e6 0.9 -130.0} {50e6 0.95 -150.0} {100e6 0.3 -170.0}}
} -returnCodes error -match glob -result {*rises from 30e6 to 50e6 Hz*}

test trusted-margin-rise-before {a magnitude that rises into the crossing fails} -body {
    measure::trusted_margin {{10e6 1.8 -100.0} {30e6 1.9 -110.0} {50e6 0.9 -150.0} {100e6 0.3 -170.0}}
} -returnCodes error -match glob -result {*rises from 10e6 to 30e6 Hz*}

test trusted-margin-two-crossings {a loop gain that crosses unity three times fails} -body {
    measure::trusted_margin {{10e6 3.0 -100.0} {30e6 0.8 -130.0} {50e6 1.2 -150.0} {100e6 0.3 -170.0}}
} -returnCodes error -match glob -result {*crosses unity 3 times*}

test trusted-margin-impossible {a margin above 180 degrees fails} -body {
    measure::trusted_margin {{1e6 4.0 20.0} {100e6 0.25 10.0}}
} -returnCodes error -match glob -result {*195.0 degrees is impossible*}

test trusted-margin-negative {a margin below zero fails} -body {
    measure::trusted_margin {{1e6 4.0 -170.0} {100e6 0.25 -200.0}}
} -returnCodes error -match glob -result {*impossible*}

test trusted-margin-garbled {a word in place of a magnitude fails} -body {
    measure::trusted_margin {{1e6 x -100.0} {100e6 0.25 -140.0}}
} -returnCodes error -match glob -result {*loop gain at 1e6 Hz*}

# Closed-loop bandwidth against the DC gain
test closed-loop-bandwidth-known {the -3 dB point is taken against the DC gain, not the first tone} -body {
    lassign [measure::closed_loop_bandwidth {{5e6 1.8} {20e6 1.5} {50e6 1.2}} 2.0 0.2] frequency kind
    list [near $frequency 25.47e6 0.01e6] $kind
} -result {1 crossed}

test closed-loop-bandwidth-above {a response flat to the last tone is a lower bound} -body {
    measure::closed_loop_bandwidth {{5e6 2.0} {85e6 1.9}} 2.0 0.2
} -result {85e6 above}

test closed-loop-bandwidth-far {a first tone far from the DC gain fails} -body {
    measure::closed_loop_bandwidth {{5e6 3.3} {25e6 2.0} {85e6 1.0}} 2.0 0.2
} -returnCodes error -match glob -result {*far from its DC value 2.0}

test closed-loop-bandwidth-half {a gain of 1 against a DC value of 2 fails} -body {
    measure::closed_loop_bandwidth {{5e6 1.0} {25e6 0.9} {85e6 0.5}} 2.0 0.2
} -returnCodes error -match glob -result {*far from its DC value*}

test closed-loop-bandwidth-garbled {a missing gain fails} -body {
    measure::closed_loop_bandwidth {{5e6 2.0} {25e6 {}}} 2.0 0.2
} -returnCodes error -match glob -result {*closed-loop gain at 25e6 Hz*}

# Return ratios
test return-ratio-sign {-y/x keeps its sign and phase} -body {
    list [measure::return_ratio 1.0 0.0 -2.0 0.0] [measure::return_ratio 1.0 0.0 2.0 0.0] [measure::return_ratio 0.0 1.0 1.0 0.0]
} -result {{2.0 0.0} {2.0 180.0} {1.0 90.0}}

test return-ratio-empty {no forward signal fails} -body {
    measure::return_ratio 0.0 0.0 1.0 0.0
} -returnCodes error -match glob -result {*no signal*}

test double-injection-known {loaded voltage and current ratios give the true loop gain} -body {
    # T = 3 with a source to load ratio of 0.5 reads Tv = 5 and Ti = 11
    lassign [measure::double_injection {5.0 0.0} {11.0 0.0}] magnitude phase
    list [near $magnitude 3.0 1e-9] [near $phase 0.0 1e-9]
} -result {1 1}

test double-injection-inverted {a loop gain of -3 keeps its phase of 180 degrees} -body {
    lassign [measure::double_injection {4.0 180.0} {7.0 180.0}] magnitude phase
    list [near $magnitude 3.0 1e-9] [near [measure::wrap $phase] 180.0 1e-6]
} -result {1 1}

# Agreement of two methods
test agreement-known {differences are taken tone by tone} -body {
    lassign [measure::agreement {{10e6 2.0 -100.0} {30e6 1.0 -130.0}} {{10e6 1.0 -104.0} {30e6 1.0 -120.0}}] rows db deg
    list [near [lindex $rows 0 1] 6.0206 1e-3] [near [lindex $rows 1 2] -10.0 1e-9] [near $db 6.0206 1e-3] [near $deg 10.0 1e-9]
} -result {1 1 1 1}

test agreement-orders {the worst is found whichever tone holds it} -body {
    lassign [measure::agreement {{10e6 1.0 0.0} {30e6 2.0 -3.0}} {{10e6 1.0 -1.0} {30e6 1.0 0.0}}] rows db_last deg_last
    lassign [measure::agreement {{10e6 2.0 -3.0} {30e6 1.0 0.0}} {{10e6 1.0 0.0} {30e6 1.0 -1.0}}] rows db_first deg_first
    list [near $db_last 6.0206 1e-3] [near $db_first 6.0206 1e-3] $deg_last $deg_first
} -result {1 1 3.0 3.0}

test agreement-tones {tones that differ fail} -body {
    measure::agreement {{10e6 1.0 0.0}} {{15e6 1.0 0.0}}
} -returnCodes error -match glob -result {*compared with*}

test agreement-empty {an empty set fails} -body {
    measure::agreement {} {}
} -returnCodes error -match glob -result {*non-empty*}

# DFT with the trend removed
test dft-detrended-ramp {a cosine on a ramp reads as the cosine alone} -body {
    lassign [sampled_cosine 0.01 5e6 30.0 400e-9] times values
    set values [lmap time $times value $values {expr {$value + 0.2 + 0.05 * $time / 200e-9}}]
    lassign [measure::dft_detrended $times $values 5e6 100e-9 1] amplitude phase
    lassign [measure::dft $times $values 5e6 100e-9 1] plain_amplitude plain_phase
    list [near $amplitude 0.01 1e-4] [near $phase 30.0 0.5] [expr {abs($plain_phase - 30.0) > 10.0}]
} -result {1 1 1}

test dft-detrended-sign {a lagging cosine keeps its sign} -body {
    lassign [sampled_cosine 0.02 25e6 -70.0 400e-9] times values
    lassign [measure::dft_detrended $times $values 25e6 100e-9 5] amplitude phase
    list [near $amplitude 0.02 2e-4] [near $phase -70.0 0.5]
} -result {1 1}

test dft-detrended-part-cycle {a part cycle is refused} -body {
    measure::dft_detrended {0 1 2} {0 1 0} 1.0 0 1.5
} -returnCodes error -match glob -result {*whole number of cycles*}

test loop-gain-detrended {the loop gain reads through a drift with the detrended transform} -body {
    set pi [expr {acos(-1.0)}]
    set times {}
    set forward {}
    set return {}
    for {set i 0} {$i <= 4000} {incr i} {
        set time [expr {$i * 0.1e-9}]
        lappend times $time
        lappend forward [expr {0.01 * cos(2 * $pi * 5e6 * $time) + 0.03 * $time / 400e-9}]
        lappend return [expr {-3.0 * 0.01 * cos(2 * $pi * 5e6 * $time - 60.0 * $pi / 180)}]
    }
    lassign [lindex [measure::loop_gain $times $forward $return {5e6} 100e-9 200e-9 dft_detrended] 0] frequency magnitude phase
    list [near $magnitude 3.0 0.02] [near $phase -60.0 0.3]
} -result {1 1}

# Several tones fitted together
proc two_tones {big small small_phase {drift 0.0}} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set time [expr {$i * 0.1e-9}]
        lappend times $time
        lappend values [expr {$big * sin(2 * $pi * 5e6 * $time)
                              + $small * cos(2 * $pi * 15e6 * $time + $small_phase * $pi / 180)
                              + 0.2 + $drift * $time / 400e-9}]
    }
    return [list $times $values]
}

test tone-fit-known {a small tone beside a large one reads true through a drift} -body {
    lassign [two_tones 0.01 0.001 40.0 0.03] times values
    lassign [measure::tone_fit $times $values {5e6 15e6} 100e-9 200e-9] large small
    list [near [lindex $large 0] 0.01 1e-4] [near [lindex $large 1] -90.0 0.5] \
        [near [lindex $small 0] 0.001 1e-5] [near [lindex $small 1] 40.0 0.5]
} -result {1 1 1 1}

test tone-fit-leak {fitted alone with the line, the large tone leaks into the small one} -body {
    lassign [two_tones 0.01 0.001 40.0] times values
    lassign [measure::dft_detrended $times $values 15e6 100e-9 3] alone
    expr {abs($alone - 0.001) > 0.5e-3}
} -result 1

test tone-fit-order {the tones read the same in either order} -body {
    lassign [two_tones 0.01 0.002 -120.0 0.03] times values
    lassign [measure::tone_fit $times $values {5e6 15e6} 100e-9 200e-9] first_large first_small
    lassign [measure::tone_fit $times $values {15e6 5e6} 100e-9 200e-9] second_small second_large
    list [near [lindex $first_small 0] [lindex $second_small 0] 1e-12] \
        [near [lindex $first_small 1] [lindex $second_small 1] 1e-9] \
        [near [lindex $first_small 0] 0.002 2e-5] [near [lindex $first_small 1] -120.0 0.5]
} -result {1 1 1 1}

test tone-fit-part-cycle {a tone without whole periods in the window is refused} -body {
    lassign [two_tones 0.01 0.001 0.0] times values
    measure::tone_fit $times $values {5e6 12e6} 100e-9 200e-9
} -returnCodes error -match glob -result {*whole number of cycles of 12e6 Hz*}

test tone-fit-twice {a tone named twice is refused} -body {
    lassign [two_tones 0.01 0.001 0.0] times values
    measure::tone_fit $times $values {5e6 15e6 5e6} 100e-9 200e-9
} -returnCodes error -match glob -result {*same tone twice*}

test tone-fit-empty {no tone is refused} -body {
    measure::tone_fit {0 1 2} {0 1 0} {} 0 2
} -returnCodes error -match glob -result {*at least one tone*}

test tone-fit-outside {a window past the data is refused} -body {
    lassign [two_tones 0.01 0.001 0.0] times values
    measure::tone_fit $times $values {5e6 15e6} 300e-9 200e-9
} -returnCodes error -match glob -result {*outside the data*}

test loop-gain-fit-known {the loop gain at a probe tone reads true beside a large reference tone} -body {
    set pi [expr {acos(-1.0)}]
    set times {}
    set forward {}
    set return {}
    for {set i 0} {$i <= 4000} {incr i} {
        set time [expr {$i * 0.1e-9}]
        set reference [expr {0.01 * sin(2 * $pi * 5e6 * $time) + 0.02 * $time / 400e-9}]
        lappend times $time
        lappend forward [expr {0.002 * cos(2 * $pi * 15e6 * $time) + $reference}]
        lappend return [expr {-1.5 * 0.002 * cos(2 * $pi * 15e6 * $time + 30.0 * $pi / 180) + $reference}]
    }
    set fitted [lindex [measure::loop_gain_fit $times $forward $return {15e6} {5e6} 100e-9 200e-9] 0]
    set alone [lindex [measure::loop_gain $times $forward $return {15e6} 100e-9 200e-9 dft_detrended] 0]
    list [near [lindex $fitted 1] 1.5 0.01] [near [lindex $fitted 2] 30.0 0.5] \
        [expr {abs([lindex $alone 1] - 1.5) > 0.1}]
} -result {1 1 1}

# Band excursions
test band-excursion-known {a step overshoot is read against its band and a droop against its target} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend times [expr {$i * 1e-9}]
        lappend values [expr {$i == 20 ? 1.85 : ($i == 70 ? 1.45 : 1.6)}]
    }
    lassign [measure::band_excursion $times $values {{0 50e-9 0.16 1.6} {60e-9 100e-9 1.6 1.6}}] worst time
    list [near $worst 0.25 1e-9] [near $time 20e-9 1e-15]
} -result {1 1}

test band-excursion-orders {the worst is found in the first or the last segment} -body {
    set times {0 1 2 3 4 5}
    set first [measure::band_excursion $times {1.0 1.4 1.0 1.0 1.1 1.0} {{0 2 1.0 1.0} {3 5 1.0 1.0}}]
    set last [measure::band_excursion $times {1.0 1.1 1.0 1.0 1.4 1.0} {{0 2 1.0 1.0} {3 5 1.0 1.0}}]
    list [near [lindex $first 0] 0.4 1e-9] [lindex $first 1] [near [lindex $last 0] 0.4 1e-9] [lindex $last 1]
} -result {1 1 1 4}

test band-excursion-below {a droop under the band counts as much as an overshoot} -body {
    lindex [measure::band_excursion {0 1 2} {0.5 0.2 0.5} {{0 2 0.4 0.6}}] 0
} -result 0.2

test band-excursion-garbled {a word in a segment fails} -body {
    measure::band_excursion {0 1 2} {0.5 0.5 0.5} {{0 2 x 0.6}}
} -returnCodes error -match glob -result {*not a number}

test band-excursion-upside-down {a band with low above high fails} -body {
    measure::band_excursion {0 1 2} {0.5 0.5 0.5} {{0 2 0.6 0.4}}
} -returnCodes error -match glob -result {*upside down}

test band-excursion-outside {a segment past the data fails} -body {
    measure::band_excursion {0 1 2} {0.5 0.5 0.5} {{1 5 0.4 0.6}}
} -returnCodes error -match glob -result {*outside the data*}

cleanupTests
