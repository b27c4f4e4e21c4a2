# OFDM error vector of the model

namespace eval evm {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable length 2048        ;# samples in the useful part of a symbol
    variable prefix 512         ;# cyclic prefix, samples
    variable symbol_ns 3200.0   ;# useful part, so 312.5 kHz carrier spacing
    variable carriers {}
    variable pi [expr {acos(-1.0)}]
    for {set index -26} {$index <= 26} {incr index} {
        if {$index != 0} {
            lappend carriers $index
        }
    }
}

# Cosine and sine of 2 pi m / length
proc evm::twiddles {} {
    variable length
    variable pi
    set cosines {}
    set sines {}
    for {set m 0} {$m < $length} {incr m} {
        lappend cosines [expr {cos(2.0 * $pi * $m / $length)}]
        lappend sines [expr {sin(2.0 * $pi * $m / $length)}]
    }
    return [list $cosines $sines]
}

# Draw QPSK points for every carrier of every symbol
proc evm::draw_symbols {count seed} {
    variable carriers
    expr {srand($seed)}
    set level [expr {1.0 / sqrt(2.0)}]
    set symbols {}
    for {set symbol 0} {$symbol < $count} {incr symbol} {
        set points {}
        foreach carrier $carriers {
            set re [expr {rand() < 0.5 ? -$level : $level}]
            set im [expr {rand() < 0.5 ? -$level : $level}]
            lappend points [list $re $im]
        }
        lappend symbols $points
    }
    return $symbols
}

# Build the complex baseband of each symbol, cyclic prefix first
proc evm::waveform {symbols} {
    variable carriers
    variable length
    variable prefix
    lassign [twiddles] cosines sines
    set samples {}
    foreach points $symbols {
        set body {}
        for {set n 0} {$n < $length} {incr n} {
            set re 0.0
            set im 0.0
            foreach carrier $carriers point $points {
                lassign $point a b
                set m [expr {($carrier * $n) % $length}]
                set c [lindex $cosines $m]
                set s [lindex $sines $m]
                set re [expr {$re + $a * $c - $b * $s}]
                set im [expr {$im + $a * $s + $b * $c}]
            }
            lappend body [list $re $im]
        }
        lappend samples {*}[lrange $body end-[expr {$prefix - 1}] end] {*}$body
    }
    return $samples
}

# Demodulate every carrier of every symbol
# The window opens half a prefix early, so an output that lags by less than that stays inside the
# symbol. A window opened s samples early turns carrier k by -2 pi k s / length.
proc evm::demodulate {samples count} {
    variable carriers
    variable length
    variable prefix
    lassign [twiddles] cosines sines
    set span [expr {$length + $prefix}]
    if {[llength $samples] != $count * $span} {
        error "evm: [llength $samples] samples, not [expr {$count * $span}]"
    }
    set symbols {}
    for {set symbol 0} {$symbol < $count} {incr symbol} {
        set start [expr {$symbol * $span + $prefix / 2}]
        set body [lrange $samples $start [expr {$start + $length - 1}]]
        set points {}
        foreach carrier $carriers {
            set re 0.0
            set im 0.0
            set n 0
            foreach sample $body {
                lassign $sample x y
                set m [expr {($carrier * $n) % $length}]
                set c [lindex $cosines $m]
                set s [lindex $sines $m]
                set re [expr {$re + $x * $c + $y * $s}]
                set im [expr {$im + $y * $c - $x * $s}]
                incr n
            }
            lappend points [list [expr {$re / $length}] [expr {$im / $length}]]
        }
        lappend symbols $points
    }
    return $symbols
}

# Turn the sent points as the demodulator sees them, for an output that lags by delay samples
proc evm::expected {symbols delay} {
    variable carriers
    variable length
    variable prefix
    variable pi
    set lag [expr {$prefix / 2 + $delay}]
    set turned {}
    foreach points $symbols {
        set row {}
        foreach carrier $carriers point $points {
            lassign $point a b
            set angle [expr {-2.0 * $pi * $carrier * $lag / $length}]
            lappend row [list [expr {$a * cos($angle) - $b * sin($angle)}] [expr {$a * sin($angle) + $b * cos($angle)}]]
        }
        lappend turned $row
    }
    return $turned
}

# Error vector after the best complex gain, over every carrier of every symbol
# g = sum(Y conj X) / sum(|X|^2),  EVM = sqrt(sum|Y - g X|^2 / sum|g X|^2)
proc evm::error_vector {sent received} {
    if {[llength $sent] != [llength $received]} {
        error "evm: [llength $received] symbols received, [llength $sent] sent"
    }
    set cross_re 0.0
    set cross_im 0.0
    set power 0.0
    foreach points $sent answers $received {
        foreach point $points answer $answers {
            lassign $point a b
            lassign $answer c d
            set cross_re [expr {$cross_re + $c * $a + $d * $b}]
            set cross_im [expr {$cross_im + $d * $a - $c * $b}]
            set power [expr {$power + $a * $a + $b * $b}]
        }
    }
    if {$power <= 0.0} {
        error "evm: no reference power"
    }
    set gain_re [expr {$cross_re / $power}]
    set gain_im [expr {$cross_im / $power}]
    set gain_power [expr {($gain_re ** 2 + $gain_im ** 2) * $power}]
    if {$gain_power <= 0.0} {
        error "evm: no output on the carriers"
    }
    set error 0.0
    foreach points $sent answers $received {
        foreach point $points answer $answers {
            lassign $point a b
            lassign $answer c d
            set error [expr {$error + ($c - ($gain_re * $a - $gain_im * $b)) ** 2 +
                                      ($d - ($gain_re * $b + $gain_im * $a)) ** 2}]
        }
    }
    set ratio [expr {sqrt($error / $gain_power)}]
    return [dict create rms_pct [expr {100.0 * $ratio}] \
                        rms_db [expr {$ratio > 0.0 ? 20.0 * log10($ratio) : -inf}] \
                        gain [expr {sqrt($gain_re ** 2 + $gain_im ** 2)}] \
                        gain_deg [expr {atan2($gain_im, $gain_re) * 180.0 / $::evm::pi}]]
}

# Write the envelope and phase that the testbench plays
# The phase can be delayed by whole samples, to meet the envelope that the loop delays.
proc evm::write_stimulus {path samples env_full {delay 0}} {
    variable symbol_ns
    variable length
    variable pi
    set peak 0.0
    foreach sample $samples {
        lassign $sample re im
        set peak [expr {max($peak, hypot($re, $im))}]
    }
    set channel [open $path w]
    puts $channel [format %.9g [expr {$symbol_ns / $length}]]
    set total [llength $samples]
    for {set n 0} {$n < $total} {incr n} {
        lassign [lindex $samples $n] re im
        lassign [lindex $samples [expr {($n - $delay + $total) % $total}]] late_re late_im
        puts $channel [format "%.9e %.9e" [expr {$env_full * hypot($re, $im) / $peak}] \
                           [expr {atan2($late_im, $late_re) * 180.0 / $pi}]]
    }
    close $channel
    return $peak
}

# Read the output amplitude and phase as complex samples
proc evm::read_response {path count} {
    variable pi
    if {![file exists $path]} {
        error "evm: no response $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set samples {}
    set number 0
    foreach line $lines {
        incr number
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] ||
                ![string is double -strict [lindex $line 1]]} {
            error "evm: cannot read line $number of $path: '$line'"
        }
        lassign $line amplitude phase
        set angle [expr {$phase * $pi / 180.0}]
        lappend samples [list [expr {$amplitude * cos($angle)}] [expr {$amplitude * sin($angle)}]]
    }
    if {[llength $samples] != $count} {
        error "evm: $path holds [llength $samples] samples, not $count"
    }
    return $samples
}

# Read the comment lines at the head of a parameter file
proc evm::parameter_notes {path} {
    set channel [open $path r]
    set notes {}
    while {[gets $channel line] >= 0 && [string match "#*" $line]} {
        lappend notes [string trim [string range $line 1 end]]
    }
    close $channel
    return $notes
}

# Play the envelope and phase through the model and return the output samples
proc evm::simulate {folder parameters samples delay} {
    variable root
    set stimulus [file join $folder evm_stimulus.txt]
    set response [file join $folder evm_response.txt]
    write_stimulus $stimulus $samples 0.8 $delay
    set image [file join $folder evm.vvp]
    set sources {}
    foreach source {bench/evm.sv model/arbrix_pa.sv rtl/pa_ctrl.sv} {
        lappend sources [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} output]} {
        error "evm: iverilog failed\n$output"
    }
    if {[catch {exec vvp -n $image +params=$parameters +stimulus=$stimulus +response=$response 2>@1} output]} {
        error "evm: vvp failed\n$output"
    }
    if {[regexp -line {^(FATAL|ERROR)} $output]} {
        error "evm: the testbench stopped\n$output"
    }
    if {![regexp -line {^loop_fn_hz = (\S+)$} $output -> loop_fn_hz] ||
            ![regexp -line {^loop_zeta = (\S+)$} $output -> loop_zeta]} {
        error "evm: the testbench did not print the loop\n$output"
    }
    return [dict create samples [read_response $response [llength $samples]] \
                        loop_fn_hz $loop_fn_hz loop_zeta $loop_zeta]
}

# Run the model on the OFDM envelope and write the record
proc evm::run {folder parameters record {count 5} {seed 20}} {
    variable symbol_ns
    variable length
    variable pi
    set folder [file normalize $folder]
    set parameters [file normalize $parameters]
    file mkdir $folder

    # Build the signal
    puts "evm: drawing $count symbols of 52 QPSK carriers, seed $seed"
    set symbols [draw_symbols $count $seed]
    set samples [waveform $symbols]

    # Play it with the phase on time
    puts "evm: running the model with [file tail $parameters]"
    set plain [simulate $folder $parameters $samples 0]
    set result [error_vector [expected $symbols 0] [demodulate [dict get $plain samples] $count]]
    set loop_fn_hz [dict get $plain loop_fn_hz]
    set loop_zeta [dict get $plain loop_zeta]

    # Play it again with the phase delayed by the loop's low-frequency delay, 2 zeta / wn
    set step [expr {$symbol_ns * 1e-9 / $length}]
    set loop_delay [expr {2.0 * $loop_zeta / (2.0 * $pi * $loop_fn_hz)}]
    set delay [expr {round($loop_delay / $step)}]
    puts "evm: running again with the phase delayed by $delay samples"
    set aligned [simulate $folder $parameters $samples $delay]
    set matched [error_vector [expected $symbols $delay] [demodulate [dict get $aligned samples] $count]]

    # Second-order loop bandwidth, -3 dB
    set a [expr {1.0 - 2.0 * $loop_zeta ** 2}]
    set bandwidth [expr {$loop_fn_hz * sqrt($a + sqrt($a * $a + 1.0))}]

    set lines {}
    set commit [string trim [exec git -C $::evm::root rev-parse --short HEAD]]
    lappend lines "OFDM error vector of the real-number model (make evm on commit $commit)"
    lappend lines ""
    set shown $parameters
    if {[string first "$::evm::root/" $parameters] == 0} {
        set shown [string range $parameters [string length "$::evm::root/"] end]
    }
    lappend lines "Parameter file: $shown"
    foreach note [parameter_notes $parameters] {
        lappend lines "  $note"
    }
    lappend lines [format "Envelope loop: natural frequency %.3g MHz, damping %.3g, closed-loop bandwidth %.3g MHz, delay %.2f ns" \
                       [expr {$loop_fn_hz / 1e6}] $loop_zeta [expr {$bandwidth / 1e6}] [expr {$loop_delay * 1e9}]]
    lappend lines "Signal: 52 QPSK carriers at 312.5 kHz spacing (20 MHz channel), $count symbols of 3.2 us"
    lappend lines "  with a 0.8 us cyclic prefix, seed $seed, envelope peak at ENV = 0.8 V, RFIN 0.316 V"
    lappend lines "Error vector, rms over every carrier and symbol, after the best complex gain:"
    lappend lines [format "  phase on time:        %7.3f %% (%6.2f dB)" [dict get $result rms_pct] [dict get $result rms_db]]
    lappend lines [format "  phase delayed %.2f ns: %7.3f %% (%6.2f dB)" [expr {$delay * $step * 1e9}] \
                       [dict get $matched rms_pct] [dict get $matched rms_db]]
    set channel [open $record w]
    puts $channel [join $lines "\n"]
    close $channel
    puts [join $lines "\n"]
    return [list $result $matched]
}

# Run from make
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign $::argv folder parameters record
    if {$record eq ""} {
        puts stderr "usage: tclsh bench/evm.tcl FOLDER PARAMETERS RECORD"
        exit 1
    }
    if {[catch {evm::run $folder $parameters $record} result]} {
        puts stderr $result
        exit 1
    }
}
