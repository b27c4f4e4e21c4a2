# Waveform measurements
package require Tcl 8.6

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
}

# Read a table written by ngspice wrdata with wr_singlescale and wr_vecnames
proc measure::read_table {path} {
    if {![file exists $path]} {
        error "measure: no table $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "measure: $path holds fewer than two rows"
    }
    set names [string tolower [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "measure: $path has no header beginning with time"
    }
    set width [llength $names]
    foreach name $names {
        set column($name) {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $width} {
            error "measure: $path line $row has [llength $line] fields, not $width"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "measure: $path line $row holds '$value', not a number"
            }
            lappend column($name) $value
        }
    }

    # Refuse a scale that runs backwards, which a garbled file gives
    set previous -Inf
    foreach time $column(time) {
        if {$time < $previous} {
            error "measure: $path time runs backwards at $time"
        }
        set previous $time
    }

    set table [dict create]
    foreach name $names {
        dict set table $name $column($name)
    }
    return $table
}

# Return one column, or fail naming what the table holds
proc measure::column {table name} {
    set name [string tolower $name]
    if {![dict exists $table $name]} {
        error "measure: no column $name among [dict keys $table]"
    }
    return [dict get $table $name]
}

# Check that a window lies inside the sampled time
proc measure::check_window {times t0 t1} {
    if {$t1 <= $t0} {
        error "measure: empty window $t0 to $t1"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "measure: window $t0 to $t1 is outside the data ([lindex $times 0] to [lindex $times end])"
    }
}

# Index of the first sample later than t, by bisection
proc measure::first_after {times t} {
    set low 0
    set high [llength $times]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# Integrate x(t) * weight(t) over a window, trapezoid on the samples
# with the ends interpolated; weight is a command prefix called with t
proc measure::integrate {times values t0 t1 {weight {}}} {
    check_window $times $t0 $t1
    set sum 0.0
    set count [llength $times]
    for {set i [expr {max(1, [first_after $times $t0])}]} {$i < $count} {incr i} {
        set ta [lindex $times [expr {$i - 1}]]
        set tb [lindex $times $i]
        if {$ta >= $t1} {
            break
        }
        if {$tb <= $t0 || $tb == $ta} {
            continue
        }
        set xa [lindex $values [expr {$i - 1}]]
        set xb [lindex $values $i]
        set slope [expr {($xb - $xa) / ($tb - $ta)}]
        set left [expr {max($ta, $t0)}]
        set right [expr {min($tb, $t1)}]
        set x_left [expr {$xa + $slope * ($left - $ta)}]
        set x_right [expr {$xa + $slope * ($right - $ta)}]
        if {$weight ne ""} {
            set x_left [expr {$x_left * [{*}$weight $left]}]
            set x_right [expr {$x_right * [{*}$weight $right]}]
        }
        set sum [expr {$sum + 0.5 * ($x_left + $x_right) * ($right - $left)}]
    }
    return $sum
}

# Time average over a window
proc measure::mean {times values t0 t1} {
    return [expr {[integrate $times $values $t0 $t1] / ($t1 - $t0)}]
}

proc measure::cosine {omega t} {
    return [expr {cos($omega * $t)}]
}

proc measure::sine {omega t} {
    return [expr {sin($omega * $t)}]
}

# Amplitude and phase (degrees, cosine reference) at frequency over whole cycles
proc measure::dft {times values frequency t0 cycles} {
    variable pi
    if {$frequency <= 0 || $cycles < 1 || $cycles != int($cycles)} {
        error "measure: dft needs a positive frequency and a whole number of cycles"
    }
    set t1 [expr {$t0 + $cycles / double($frequency)}]
    set omega [expr {2.0 * $pi * $frequency}]
    set span [expr {$t1 - $t0}]
    set in_phase [expr {2.0 / $span * [integrate $times $values $t0 $t1 [list measure::cosine $omega]]}]
    set quadrature [expr {2.0 / $span * [integrate $times $values $t0 $t1 [list measure::sine $omega]]}]
    set amplitude [expr {hypot($in_phase, $quadrature)}]
    set phase [expr {atan2(-$quadrature, $in_phase) * 180.0 / $pi}]
    return [list $amplitude $phase]
}

# Wrap an angle into (-180, 180]
proc measure::wrap {degrees} {
    set wrapped [expr {fmod($degrees, 360.0)}]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    } elseif {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}

# Unwrap a sequence of phases so that neighbours differ by at most 180 degrees
proc measure::unwrap {phases} {
    if {[llength $phases] == 0} {
        error "measure: no phases to unwrap"
    }
    set result [list [lindex $phases 0]]
    set previous [lindex $phases 0]
    foreach phase [lrange $phases 1 end] {
        set next [expr {$previous + [wrap [expr {$phase - $previous}]]}]
        lappend result $next
        set previous $next
    }
    return $result
}

# Largest less smallest value
proc measure::peak_to_peak {values} {
    if {[llength $values] < 2} {
        error "measure: peak to peak needs at least two values"
    }
    set low [lindex $values 0]
    set high $low
    foreach value $values {
        if {![string is double -strict $value]} {
            error "measure: '$value' is not a number"
        }
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    return [expr {$high - $low}]
}

# Largest value and its index
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "measure: no values to pick the worst of"
    }
    set best_index 0
    set best [lindex $values 0]
    set index 0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "measure: '$value' is not a number"
        }
        if {$value > $best} {
            set best $value
            set best_index $index
        }
        incr index
    }
    return [list $best $best_index]
}

# Least-squares straight line with offset, returns slope and offset
proc measure::line_fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "measure: line fit needs two or more pairs"
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0.0} {
        error "measure: line fit needs two different x values"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# Worst deviation in dB of amplitudes from their straight-line fit
proc measure::line_deviation_db {xs ys} {
    lassign [line_fit $xs $ys] slope offset
    set deviations {}
    foreach x $xs y $ys {
        set fitted [expr {$slope * $x + $offset}]
        if {$fitted <= 0.0 || $y <= 0.0} {
            error "measure: amplitude $y or its fit $fitted is not positive at $x"
        }
        lappend deviations [expr {abs(20.0 * log10($y / $fitted))}]
    }
    return [lindex [worst $deviations] 0]
}

# Power of a sine amplitude into a resistance, in dBm
proc measure::dbm {amplitude resistance} {
    if {$amplitude <= 0.0} {
        error "measure: no signal for a power in dBm"
    }
    return [expr {10.0 * log10($amplitude ** 2 / (2.0 * $resistance) / 1e-3)}]
}

# Loop gain T = -return/forward at each tone, as {frequency magnitude phase}
proc measure::loop_gain {times forward return frequencies t0 span} {
    set rows {}
    foreach frequency $frequencies {
        set cycles [expr {round($span * $frequency)}]
        if {abs($cycles - $span * $frequency) > 1e-6} {
            error "measure: the window holds no whole number of cycles of $frequency Hz"
        }
        lassign [dft $times $forward $frequency $t0 $cycles] forward_amplitude forward_phase
        lassign [dft $times $return $frequency $t0 $cycles] return_amplitude return_phase
        if {$forward_amplitude == 0.0} {
            error "measure: no injected tone at $frequency Hz"
        }
        set phase [wrap [expr {$return_phase - $forward_phase + 180.0}]]
        lappend rows [list $frequency [expr {$return_amplitude / $forward_amplitude}] $phase]
    }
    return $rows
}

# Unity crossing and phase margin from loop-gain rows in rising frequency
proc measure::phase_margin {rows} {
    if {[llength $rows] < 2} {
        error "measure: phase margin needs two or more tones"
    }
    set phases [unwrap [lmap row $rows {lindex $row 2}]]
    for {set i 1} {$i < [llength $rows]} {incr i} {
        lassign [lindex $rows [expr {$i - 1}]] fa ma
        lassign [lindex $rows $i] fb mb
        if {$ma >= 1.0 && $mb < 1.0} {
            set share [expr {log($ma) / (log($ma) - log($mb))}]
            set crossing [expr {exp(log($fa) + $share * (log($fb) - log($fa)))}]
            set pa [lindex $phases [expr {$i - 1}]]
            set pb [lindex $phases $i]
            set phase [expr {$pa + $share * ($pb - $pa)}]
            return [list $crossing [expr {180.0 + $phase}]]
        }
    }
    error "measure: the loop gain does not cross unity between [lindex $rows 0 0] and [lindex $rows end 0] Hz"
}

# Closed-loop -3 dB frequency from {frequency gain} rows, against the first tone
proc measure::bandwidth {rows} {
    if {[llength $rows] < 2} {
        error "measure: bandwidth needs two or more tones"
    }
    set reference [lindex $rows 0 1]
    if {$reference <= 0.0} {
        error "measure: no response at the first tone"
    }
    set limit [expr {$reference / sqrt(2.0)}]
    for {set i 1} {$i < [llength $rows]} {incr i} {
        lassign [lindex $rows [expr {$i - 1}]] fa ga
        lassign [lindex $rows $i] fb gb
        if {$ga >= $limit && $gb < $limit} {
            set share [expr {log($ga / $limit) / log($ga / $gb)}]
            return [list [expr {exp(log($fa) + $share * (log($fb) - log($fa)))}] crossed]
        }
    }
    return [list [lindex $rows end 0] above]
}

# Time after start until x stays within a fraction of its final value
proc measure::settle_time {times values start fraction} {
    set final [lindex $values end]
    if {$final == 0.0} {
        error "measure: final value is zero, so no relative band"
    }
    if {$start < [lindex $times 0] || $start >= [lindex $times end]} {
        error "measure: start $start is outside the data"
    }
    set band [expr {abs($final) * $fraction}]
    set last_out $start
    foreach time $times value $values {
        if {$time >= $start && abs($value - $final) > $band} {
            set last_out $time
        }
    }
    return [expr {$last_out - $start}]
}
