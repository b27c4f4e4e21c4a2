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

cleanupTests
