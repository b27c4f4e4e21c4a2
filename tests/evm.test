# OFDM error vector tests
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench evm.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Multiply every sample by a complex gain
proc scaled {samples gain degrees} {
    set angle [expr {$degrees * $::evm::pi / 180.0}]
    set result {}
    foreach sample $samples {
        lassign $sample re im
        lappend result [list [expr {$gain * ($re * cos($angle) - $im * sin($angle))}] \
                             [expr {$gain * ($re * sin($angle) + $im * cos($angle))}]]
    }
    return $result
}

# Delay the samples cyclically
proc delayed {samples delay} {
    concat [lrange $samples end-[expr {$delay - 1}] end] [lrange $samples 0 end-$delay]
}

set symbols [evm::draw_symbols 2 7]
set signal [evm::waveform $symbols]

test evm-length {a symbol holds the prefix and the useful part} -body {
    llength $signal
} -result 5120

test evm-clean {the signal itself has no error vector} -body {
    set result [evm::error_vector [evm::expected $symbols 0] [evm::demodulate $signal 2]]
    list [near [dict get $result rms_pct] 0.0 1e-6] [near [dict get $result gain] 1.0 1e-9]
} -result {1 1}

test evm-gain {a complex gain is taken out} -body {
    set result [evm::error_vector [evm::expected $symbols 0] [evm::demodulate [scaled $signal 0.5 30.0] 2]]
    list [near [dict get $result rms_pct] 0.0 1e-6] [near [dict get $result gain] 0.5 1e-9] \
        [near [dict get $result gain_deg] 30.0 1e-6]
} -result {1 1 1}

test evm-delay {an output three samples late matches a reference three samples late} -body {
    set late [evm::demodulate [delayed $signal 3] 2]
    set on [dict get [evm::error_vector [evm::expected $symbols 3] $late] rms_pct]
    set early [dict get [evm::error_vector [evm::expected $symbols -3] $late] rms_pct]
    set none [dict get [evm::error_vector [evm::expected $symbols 0] $late] rms_pct]
    list [near $on 0.0 1e-6] [expr {$early > 5.0}] [expr {$none > 2.0}]
} -result {1 1 1}

# Scale one carrier up and another down by d in every symbol: the best gain stays 1, and the
# error is d sqrt(2 / 52), so d = 0.1 sqrt(26) gives 10%
test evm-known {a known error reads 10% and -20 dB} -body {
    set d [expr {0.1 * sqrt(26.0)}]
    set received {}
    foreach points $symbols {
        lassign [lindex $points 4] a b
        lset points 4 [list [expr {(1.0 + $d) * $a}] [expr {(1.0 + $d) * $b}]]
        lassign [lindex $points 40] a b
        lset points 40 [list [expr {(1.0 - $d) * $a}] [expr {(1.0 - $d) * $b}]]
        lappend received $points
    }
    set result [evm::error_vector $symbols $received]
    format "%.4f %.3f %.6f" [dict get $result rms_pct] [dict get $result rms_db] [dict get $result gain]
} -result {10.0000 -20.000 1.000000}

test evm-silent {a silent output fails} -body {
    set zero {}
    foreach points $symbols {
        set row {}
        foreach point $points {
            lappend row {0.0 0.0}
        }
        lappend zero $row
    }
    evm::error_vector $symbols $zero
} -returnCodes error -match glob -result {*no output*}

test evm-symbol-count {a symbol count that differs fails} -body {
    evm::error_vector $symbols [lrange $symbols 0 0]
} -returnCodes error -match glob -result {*1 symbols received, 2 sent*}

test evm-demodulate-short {a short output fails} -body {
    evm::demodulate [lrange $signal 0 end-1] 2
} -returnCodes error -match glob -result {*5119 samples, not 5120*}

# Write and read the files of the testbench
test evm-stimulus {the envelope peaks at full scale and the phase lags by the delay} -body {
    set path [makeFile {} evm_stimulus.txt]
    evm::write_stimulus $path $signal 0.8 2
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set peak 0.0
    foreach line [lrange $lines 1 end] {
        set peak [expr {max($peak, [lindex $line 0])}]
    }
    lassign [lindex $signal 100] re im
    set phase [lindex [lindex $lines 103] 1]
    list [llength $lines] [near [lindex $lines 0] 1.5625 1e-9] [near $peak 0.8 1e-9] \
        [near $phase [expr {atan2($im, $re) * 180.0 / $::evm::pi}] 1e-6]
} -cleanup {
    removeFile evm_stimulus.txt
} -result {5121 1 1 1}

test evm-response {amplitude and phase read as a complex sample} -body {
    lassign [evm::read_response [file join $cases evm_response_two.txt] 2] first second
    list [near [lindex $first 0] 1.0 1e-9] [near [lindex $second 0] 0.0 1e-9] [near [lindex $second 1] 2.0 1e-9]
} -result {1 1 1}

test evm-response-missing {a missing response fails} -body {
    evm::read_response [file join $cases no_such_response.txt] 2
} -returnCodes error -match glob -result {*no response*}

test evm-response-garbled {a garbled response line fails} -body {
    evm::read_response [file join $cases evm_response_garbled.txt] 3
} -returnCodes error -match glob -result {*cannot read line 2*}

test evm-response-count {a response of the wrong length fails} -body {
    evm::read_response [file join $cases evm_response_two.txt] 3
} -returnCodes error -match glob -result {*holds 2 samples, not 3*}

cleanupTests
