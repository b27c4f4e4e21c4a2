# Testbench step tests
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib run.tcl]

# Build a table of an offset carrier with a ramp, 100 points a period
proc carrier_table {amplitude offset slope periods} {
    set pi [expr {acos(-1.0)}]
    set period [expr {1.0 / $::run::carrier}]
    set times {}
    set values {}
    for {set index 0} {$index <= 100 * $periods} {incr index} {
        set time [expr {$index * $period / 100.0}]
        lappend times $time
        lappend values [expr {$offset + $slope * $time + $amplitude * sin(2 * $pi * $::run::carrier * $time)}]
    }
    return [dict create time $times v(x) $values]
}

test swing-carrier {the swing of a carrier is twice its amplitude} -body {
    set table [carrier_table 0.01 1.6 0.0 30]
    format %.4f [run::swing $table v(x) [expr {2.0 / $::run::carrier}]]
} -result 0.0200

test swing-window {only samples inside the window count} -body {
    # A ramp of 1 V/us over 20 cycles (8.2 ns) adds 8.2 mV, and the ramp before the window adds nothing
    set table [carrier_table 0.0 0.0 1e6 60]
    set start [expr {30.0 / $::run::carrier}]
    set swing [run::swing $table v(x) $start]
    expr {abs($swing - 20.0 / $::run::carrier * 1e6) < 0.1e-3}
} -result 1

test swing-short {a window past the end of the run fails} -body {
    set table [carrier_table 0.01 1.6 0.0 10]
    run::swing $table v(x) 0.0
} -returnCodes error -match glob -result {measure: *}

test swing-missing {a missing column fails} -body {
    set table [carrier_table 0.01 1.6 0.0 30]
    run::swing $table v(y) 0.0
} -returnCodes error -match glob -result {measure: no column v(y)*}

test swing-garbled {a value that is not a number fails} -body {
    set table [carrier_table 0.01 1.6 0.0 30]
    set values [dict get $table v(x)]
    lset values 500 nan-ish
    dict set table v(x) $values
    run::swing $table v(x) [expr {2.0 / $::run::carrier}]
} -returnCodes error -match glob -result {measure: 'nan-ish' is not a number}

test peak-carrier {the peak of an offset carrier is offset plus amplitude} -body {
    set table [carrier_table 0.5 1.6 0.0 30]
    format %.3f [run::peak $table v(x) [expr {2.0 / $::run::carrier}]]
} -result 2.100

test peak-window {a larger value outside the window does not count} -body {
    set table [carrier_table 0.0 0.0 -1e6 60]
    set start [expr {30.0 / $::run::carrier}]
    expr {abs([run::peak $table v(x) $start] + 30.0 / $::run::carrier * 1e6) < 1e-5}
} -result 1

test peak-garbled {a value that is not a number fails} -body {
    set table [carrier_table 0.01 1.6 0.0 30]
    set values [dict get $table v(x)]
    lset values 500 {}
    dict set table v(x) $values
    run::peak $table v(x) [expr {2.0 / $::run::carrier}]
} -returnCodes error -match glob -result {run: '' is not a number}

cleanupTests
