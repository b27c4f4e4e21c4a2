# Model parameter and figure tests
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib model.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc read_lines {path} {
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    return $lines
}

# Sample H(f) = h0 fn^2 / (fn^2 - f^2 + j 2 zeta fn f) on a log grid, as the AC deck writes it
proc second_order {h0 fn zeta} {
    set rows {}
    set phases {}
    foreach exponent [lmap step [lrange [lsearch -all [lrepeat 121 x] x] 0 end] {expr {5.0 + $step / 30.0}}] {
        set f [expr {10.0 ** $exponent}]
        set real [expr {$fn * $fn - $f * $f}]
        set imag [expr {2.0 * $zeta * $fn * $f}]
        set magnitude [expr {$h0 * $fn * $fn / hypot($real, $imag)}]
        set phase [expr {-atan2($imag, $real) * 180.0 / acos(-1.0)}]
        lappend rows [list $f $magnitude $phase]
    }
    return $rows
}

# Loop fit
test loop-fit-known {a second-order response gives back its natural frequency and damping} -body {
    lassign [model::loop_fit [second_order 2.0 40e6 0.6]] fn zeta gain
    list [near $fn 40e6 0.4e6] [near $zeta 0.6 0.01] [near $gain 2.0 0.001]
} -result {1 1 1}

test loop-fit-damping-order {a lighter damping is read as lighter, not swapped} -body {
    set light [lindex [model::loop_fit [second_order 2.0 40e6 0.3]] 1]
    set heavy [lindex [model::loop_fit [second_order 2.0 40e6 1.2]] 1]
    list [near $light 0.3 0.01] [near $heavy 1.2 0.03]
} -result {1 1}

test loop-fit-no-lag {a response that never lags 90 degrees fails} -body {
    model::loop_fit {{1e5 2.0 0.0} {1e6 2.0 -10.0} {1e7 1.9 -40.0}}
} -returnCodes error -match glob -result {*never lags by 90 degrees}

test loop-fit-short {a response of two points fails} -body {
    model::loop_fit {{1e5 2.0 0.0} {1e6 2.0 -10.0}}
} -returnCodes error -match glob -result {*fewer than three points}

test corner-frequency-known {the AC -3 dB point of a second order agrees with its formula} -body {
    set rows [second_order 2.0 40e6 0.6]
    set measured [model::corner_frequency $rows]
    set formula [model::second_order_corner 40e6 0.6]
    list [near $measured $formula [expr {0.01 * $formula}]] [near $formula [expr {40e6 * 1.1482}] 0.1e6]
} -result {1 1}

test corner-frequency-critical {a critically damped second order falls 3 dB at 0.644 fn} -body {
    near [model::second_order_corner 10e6 1.0] 6.436e6 0.01e6
} -result 1

# Level lines of the model bench
test levels-good {the level lines read as numbers} -body {
    set rows [model::levels [read_lines [file join $cases model_levels_good.txt]]]
    list [llength $rows] [lindex $rows 1]
} -result {3 {55 0.440000 0.880000 0.55 -12.5}}

test levels-unfinished {a bench that did not reach its end fails} -body {
    model::levels [read_lines [file join $cases model_levels_unfinished.txt]]
} -returnCodes error -match glob -result {*did not reach its end}

test levels-garbled {a level line that holds no number fails} -body {
    model::levels [read_lines [file join $cases model_levels_garbled.txt]]
} -returnCodes error -match glob -result {*is not a number}

# Figures
test figures-known {AM-PM peak to peak and a straight AM-AM} -body {
    lassign [model::figures [model::levels [read_lines [file join $cases model_levels_good.txt]]]] ampm amam
    list [near $ampm 2.5 1e-9] [near $amam 0.0 1e-9]
} -result {1 1}

test figures-bend {a lowest level 2 dB under the line of the others reads 0.65 dB after the fit} -body {
    set rows {}
    foreach level {10 40 70 100} {
        set envelope [expr {0.008 * $level}]
        set amplitude [expr {$level == 10 ? $envelope * 10 ** (-2.0 / 20.0) : $envelope}]
        lappend rows [list $level $envelope [expr {2.0 * $envelope}] $amplitude 0.0]
    }
    set amam [lindex [model::figures $rows] 1]
    near $amam 0.650 0.005
} -result 1

test figures-phase-order {the worst phase swing is found whichever level holds it} -body {
    set rising {}
    set falling {}
    foreach level {10 50 100} phase {-170.0 -166.0 -169.0} {
        set envelope [expr {0.008 * $level}]
        lappend rising [list $level $envelope [expr {2.0 * $envelope}] $envelope $phase]
        lappend falling [list $level $envelope [expr {2.0 * $envelope}] $envelope [expr {-336.0 - $phase}]]
    }
    list [lindex [model::figures $rising] 0] [lindex [model::figures $falling] 0]
} -result {4.0 4.0}

test figures-phase-wrap {a phase that wraps through 180 degrees is unwrapped} -body {
    set rows {}
    foreach level {10 50 100} phase {179.0 -179.0 -178.0} {
        set envelope [expr {0.008 * $level}]
        lappend rows [list $level $envelope [expr {2.0 * $envelope}] $envelope $phase]
    }
    near [lindex [model::figures $rows] 0] 3.0 1e-9
} -result 1

test figures-unsettled {a VDDE off 2 x ENV by 2% fails} -body {
    model::figures {{10 0.08 0.16 0.1 0.0} {100 0.8 1.632 1.0 0.0}}
} -returnCodes error -match glob -result {*has not settled*}

# Parameter file
test params-written {the parameter file holds its keys in order and one row a point} -body {
    set path [file join [temporaryDirectory] params.txt]
    model::write_params $path tt {{0.16 0.08 -167.1 0.97 -0.005} {1.6 1.52 -167.7 2.29 -0.044}} 5.7e7 0.59
    set lines [lmap line [read_lines $path] {expr {[string match "#*" $line] || $line eq "" ? [continue] : $line}}]
    file delete $path
    list [lmap line [lrange $lines 0 3] {lindex $line 0}] [llength $lines] [lindex $lines end]
} -result {{env_full_v loop_fn_hz loop_zeta points} 6 {1.600000 1.52 -167.700000 2.290000}}

cleanupTests
