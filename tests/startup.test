# Start-up measurement tests
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench startup.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Sample a first-order rise from zero to a final value, starting at 1 us
proc rise {final tau} {
    set times {}
    set values {}
    for {set i 0} {$i <= 5000} {incr i} {
        set time [expr {$i * 1e-9}]
        lappend times $time
        lappend values [expr {$time < 1e-6 ? 0.0 : $final * (1.0 - exp(-($time - 1e-6) / $tau))}]
    }
    return [list $times $values]
}

test settle-to-known {a rise onto its target settles to 1% in tau ln 100} -body {
    lassign [rise 1.6 200e-9] times values
    near [startup::settle_to $times $values 1e-6 1.6 0.01] [expr {200e-9 * log(100.0)}] 2e-9
} -result 1

test settle-to-band-scales {a 2% band settles in tau ln 50, not tau ln 100} -body {
    lassign [rise 1.6 200e-9] times values
    near [startup::settle_to $times $values 1e-6 1.6 0.02] [expr {200e-9 * log(50.0)}] 2e-9
} -result 1

test settle-to-short {a rise to 1.42 V never reaches a 1.6 V target and fails} -body {
    lassign [rise 1.42 200e-9] times values
    startup::settle_to $times $values 1e-6 1.6 0.01
} -returnCodes error -match glob -result {*never settles*}

test settle-to-overshoot {a rise past its target by 12% fails} -body {
    lassign [rise 1.792 200e-9] times values
    startup::settle_to $times $values 1e-6 1.6 0.01
} -returnCodes error -match glob -result {*never settles*}

test settle-to-late-dip {a dip after settling counts from the dip} -body {
    lassign [rise 1.6 100e-9] times values
    set index [lsearch -real -sorted $times 3e-6]
    lset values $index 1.5
    near [startup::settle_to $times $values 1e-6 1.6 0.01] 2e-6 2e-9
} -result 1

test settle-to-zero {a target of zero fails} -body {
    startup::settle_to {0 1 2} {0 0 0} 0 0.0 0.01
} -returnCodes error -match glob -result {*zero*}

test settle-to-outside {a start past the data fails} -body {
    startup::settle_to {0 1 2} {1 1 1} 3 1.0 0.01
} -returnCodes error -match glob -result {*outside*}

test extremes-known {a dip and a peak inside the window are found} -body {
    startup::extremes {0 1 2 3 4 5} {1.7 1.6 1.8 1.5 1.9 1.2} 0.5 4.5
} -result {1.5 1.9}

test extremes-orders {the same values in the other order give the same extremes} -body {
    startup::extremes {0 1 2 3 4 5} {1.7 1.9 1.5 1.8 1.6 1.2} 0.5 4.5
} -result {1.5 1.9}

test extremes-window {samples outside the window are left out} -body {
    startup::extremes {0 1 2 3 4 5} {0.0 1.6 1.7 1.65 1.62 2.5} 1 4
} -result {1.6 1.7}

test extremes-outside {a window past the data fails} -body {
    startup::extremes {0 1 2} {1 1 1} 1 3
} -returnCodes error -match glob -result {*outside the data*}

test extremes-garbled {a word among the values fails} -body {
    startup::extremes {0 1 2} {1 low 1} 0 2
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
