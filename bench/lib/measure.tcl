# Waveform measurements
package require Tcl 8.6

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
}

# A finite number, which Tcl's double check alone would not refuse as nan or inf
proc measure::finite {value} {
    expr {[string is double -strict $value] && ![string is alpha [string trimleft $value +-]]}
}

# Read a table written by ngspice wrdata with wr_singlescale and wr_vecnames
proc measure::read_table {path {scale time}} {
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
    if {[lindex $names 0] ne $scale} {
        error "measure: $path has no header beginning with $scale"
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
            if {![finite $value]} {
                error "measure: $path line $row holds '$value', not a number"
            }
            lappend column($name) $value
        }
    }

    # Refuse a scale that runs backwards, which a garbled file gives
    set previous -Inf
    foreach point $column($scale) {
        if {$point < $previous} {
            error "measure: $path $scale runs backwards at $point"
        }
        set previous $point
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

proc measure::offset_time {center t} {
    return [expr {$t - $center}]
}

# As dft, fitted together with a straight line over the window
proc measure::dft_detrended {times values frequency t0 cycles} {
    if {$frequency <= 0 || $cycles < 1 || $cycles != int($cycles)} {
        error "measure: dft needs a positive frequency and a whole number of cycles"
    }
    return [lindex [tone_fit $times $values [list $frequency] $t0 [expr {$cycles / double($frequency)}]] 0]
}

# Amplitude and phase of several tones, fitted together with a straight line
# A slow settling tail would otherwise leak into the lowest tones. The line is not
# orthogonal to any tone, so a large tone fitted alone with the line leaks into the
# others through it (a 5 MHz tone puts 22% of itself into the 15 MHz reading over
# 200 ns). Every tone present in the signal must therefore be in the list. Over a
# window of whole periods of each, the tones are orthogonal to one another and to
# the constant, and only the slope couples them.
proc measure::tone_fit {times values frequencies t0 span} {
    variable pi
    if {[llength $frequencies] == 0} {
        error "measure: tone_fit needs at least one tone"
    }
    if {[llength [lsort -unique -real $frequencies]] != [llength $frequencies]} {
        error "measure: tone_fit was given the same tone twice"
    }
    set t1 [expr {$t0 + $span}]
    set center [expr {0.5 * ($t0 + $t1)}]
    set half [expr {$span / 2.0}]

    # Project the data on the ramp and on each cosine and sine
    set p_ramp [integrate $times $values $t0 $t1 [list measure::offset_time $center]]
    set numerator $p_ramp
    set denominator [expr {$span ** 3 / 12.0}]
    set terms {}
    foreach frequency $frequencies {
        set cycles [expr {round($span * $frequency)}]
        if {$frequency <= 0 || $cycles < 1 || abs($cycles - $span * $frequency) > 1e-6} {
            error "measure: the window holds no whole number of cycles of $frequency Hz"
        }
        set omega [expr {2.0 * $pi * $frequency}]
        set p_cos [integrate $times $values $t0 $t1 [list measure::cosine $omega]]
        set p_sin [integrate $times $values $t0 $t1 [list measure::sine $omega]]

        # Exact cross terms of the ramp with whole periods
        set ramp_sine [expr {-$span * (($cycles % 2) ? -1.0 : 1.0) / $omega}]
        set g_cos [expr {-sin($omega * $center) * $ramp_sine}]
        set g_sin [expr {cos($omega * $center) * $ramp_sine}]
        set numerator [expr {$numerator - ($g_cos * $p_cos + $g_sin * $p_sin) / $half}]
        set denominator [expr {$denominator - ($g_cos ** 2 + $g_sin ** 2) / $half}]
        lappend terms [list $p_cos $p_sin $g_cos $g_sin]
    }

    # Solve for the slope, then each tone
    set slope [expr {$numerator / $denominator}]
    set result {}
    foreach term $terms {
        lassign $term p_cos p_sin g_cos g_sin
        set in_phase [expr {($p_cos - $g_cos * $slope) / $half}]
        set quadrature [expr {($p_sin - $g_sin * $slope) / $half}]
        lappend result [list [expr {hypot($in_phase, $quadrature)}] [expr {atan2(-$quadrature, $in_phase) * 180.0 / $pi}]]
    }
    return $result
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
proc measure::loop_gain {times forward return frequencies t0 span {transform dft}} {
    set forward_tones {}
    set return_tones {}
    foreach frequency $frequencies {
        set cycles [expr {round($span * $frequency)}]
        if {abs($cycles - $span * $frequency) > 1e-6} {
            error "measure: the window holds no whole number of cycles of $frequency Hz"
        }
        lappend forward_tones [measure::$transform $times $forward $frequency $t0 $cycles]
        lappend return_tones [measure::$transform $times $return $frequency $t0 $cycles]
    }
    return [gain_rows $frequencies $forward_tones $return_tones]
}

# As loop_gain, with the probe tones and every other tone present fitted together
proc measure::loop_gain_fit {times forward return frequencies others t0 span} {
    set count [llength $frequencies]
    set all [concat $frequencies $others]
    set forward_tones [lrange [tone_fit $times $forward $all $t0 $span] 0 [expr {$count - 1}]]
    set return_tones [lrange [tone_fit $times $return $all $t0 $span] 0 [expr {$count - 1}]]
    return [gain_rows $frequencies $forward_tones $return_tones]
}

proc measure::gain_rows {frequencies forward_tones return_tones} {
    set rows {}
    foreach frequency $frequencies forward $forward_tones return $return_tones {
        lassign $forward forward_amplitude forward_phase
        lassign $return return_amplitude return_phase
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
    set crossing [falls_through $rows [expr {$reference / sqrt(2.0)}]]
    if {$crossing ne ""} {
        return [list $crossing crossed]
    }
    return [list [lindex $rows end 0] above]
}

# Frequency where a {frequency gain} sequence first falls through a level, log-interpolated
proc measure::falls_through {rows limit} {
    for {set i 1} {$i < [llength $rows]} {incr i} {
        lassign [lindex $rows [expr {$i - 1}]] fa ga
        lassign [lindex $rows $i] fb gb
        if {$ga >= $limit && $gb < $limit} {
            set share [expr {log($ga / $limit) / log($ga / $gb)}]
            return [expr {exp(log($fa) + $share * (log($fb) - log($fa)))}]
        }
    }
    return ""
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

# Whole periods of every frequency in a window, as a list of cycle counts
proc measure::whole_cycles {span frequencies} {
    if {$span <= 0.0 || [llength $frequencies] == 0} {
        error "measure: whole cycles need a window and at least one frequency"
    }
    set counts {}
    foreach frequency $frequencies {
        if {![string is double -strict $frequency] || $frequency <= 0.0} {
            error "measure: '$frequency' is not a positive frequency"
        }
        set cycles [expr {$span * $frequency}]
        set whole [expr {round($cycles)}]
        if {$whole < 1 || abs($cycles - $whole) > 1e-6 * max(1.0, $cycles)} {
            error "measure: a window of $span s holds $cycles periods of $frequency Hz, not a whole number"
        }
        lappend counts $whole
    }
    return $counts
}

# Phase margin that refuses a loop gain it cannot trust
# The magnitude must cross unity exactly once and fall at every tone from the
# last one above 2 to the first one below 0.5, and the margin must lie in 0 to 180 degrees.
proc measure::trusted_margin {rows} {
    if {[llength $rows] < 2} {
        error "measure: phase margin needs two or more tones"
    }
    set magnitudes {}
    foreach row $rows {
        lassign $row frequency magnitude phase
        if {![string is double -strict $magnitude] || ![string is double -strict $phase] || $magnitude <= 0.0} {
            error "measure: loop gain at $frequency Hz is '$magnitude' '$phase'"
        }
        lappend magnitudes $magnitude
    }

    # Count the unity crossings
    set crossings {}
    for {set i 1} {$i < [llength $magnitudes]} {incr i} {
        set above [expr {[lindex $magnitudes [expr {$i - 1}]] >= 1.0}]
        if {$above != ([lindex $magnitudes $i] >= 1.0)} {
            lappend crossings $i
        }
    }
    if {[llength $crossings] != 1} {
        error "measure: the loop gain crosses unity [llength $crossings] times, so it is not a loop gain to trust"
    }

    # Check the fall through the crossing
    set first 0
    set last [expr {[llength $magnitudes] - 1}]
    for {set i 0} {$i < [llength $magnitudes]} {incr i} {
        if {[lindex $magnitudes $i] >= 2.0} {
            set first $i
        }
    }
    for {set i $last} {$i >= 0} {incr i -1} {
        if {[lindex $magnitudes $i] <= 0.5} {
            set last $i
        }
    }
    set low [expr {min($first, [lindex $crossings 0] - 1)}]
    set high [expr {max($last, [lindex $crossings 0])}]
    for {set i [expr {$low + 1}]} {$i <= $high} {incr i} {
        if {[lindex $magnitudes $i] >= [lindex $magnitudes [expr {$i - 1}]]} {
            error "measure: the loop gain rises from [lindex $rows [expr {$i - 1}] 0] to [lindex $rows $i 0] Hz near the crossing"
        }
    }

    lassign [phase_margin $rows] crossing margin
    if {$margin < 0.0 || $margin > 180.0} {
        error "measure: a phase margin of $margin degrees is impossible for a loop that settles"
    }
    return [list $crossing $margin]
}

# Closed-loop -3 dB frequency against a known DC gain from {frequency gain} rows
# The first tone must lie within the given fraction of the DC gain, or the response is not trusted.
proc measure::closed_loop_bandwidth {rows dc_gain fraction} {
    if {[llength $rows] < 2} {
        error "measure: bandwidth needs two or more tones"
    }
    if {$dc_gain <= 0.0} {
        error "measure: the DC gain must be positive"
    }
    foreach row $rows {
        if {![string is double -strict [lindex $row 1]] || [lindex $row 1] < 0.0} {
            error "measure: closed-loop gain at [lindex $row 0] Hz is '[lindex $row 1]'"
        }
    }
    set first [lindex $rows 0 1]
    if {abs($first - $dc_gain) > $fraction * $dc_gain} {
        error "measure: closed-loop gain $first at [lindex $rows 0 0] Hz is far from its DC value $dc_gain"
    }
    set limit [expr {$dc_gain / sqrt(2.0)}]
    set crossing [falls_through $rows $limit]
    if {$crossing ne ""} {
        return [list $crossing crossed]
    }
    if {$first < $limit} {
        return [list [lindex $rows 0 0] below]
    }
    return [list [lindex $rows end 0] above]
}

# Return ratio -y/x of two complex values, as magnitude and phase in degrees
proc measure::return_ratio {x_real x_imag y_real y_imag} {
    variable pi
    set norm [expr {$x_real ** 2 + $x_imag ** 2}]
    if {$norm == 0.0} {
        error "measure: no signal at the forward side"
    }
    set real [expr {-($y_real * $x_real + $y_imag * $x_imag) / $norm}]
    set imag [expr {-($y_imag * $x_real - $y_real * $x_imag) / $norm + 0.0}]
    return [list [expr {hypot($real, $imag)}] [expr {atan2($imag, $real) * 180.0 / $pi}]]
}

# Loop gain from the voltage and current return ratios, after Middlebrook
proc measure::double_injection {voltage current} {
    variable pi
    lassign $voltage vm vp
    lassign $current im ip
    set vr [expr {$vm * cos($vp * $pi / 180.0)}]
    set vi [expr {$vm * sin($vp * $pi / 180.0)}]
    set ir [expr {$im * cos($ip * $pi / 180.0)}]
    set ii [expr {$im * sin($ip * $pi / 180.0)}]
    set num_r [expr {$vr * $ir - $vi * $ii - 1.0}]
    set num_i [expr {$vr * $ii + $vi * $ir}]
    set den_r [expr {$vr + $ir + 2.0}]
    set den_i [expr {$vi + $ii}]
    set norm [expr {$den_r ** 2 + $den_i ** 2}]
    if {$norm == 0.0} {
        error "measure: the two return ratios cancel"
    }
    set real [expr {($num_r * $den_r + $num_i * $den_i) / $norm}]
    set imag [expr {($num_i * $den_r - $num_r * $den_i) / $norm}]
    return [list [expr {hypot($real, $imag)}] [expr {atan2($imag, $real) * 180.0 / $pi}]]
}

# Differences in dB and degrees between two sets of {frequency magnitude phase} rows,
# tone by tone, with the worst of each
proc measure::agreement {first second} {
    if {[llength $first] == 0 || [llength $first] != [llength $second]} {
        error "measure: agreement needs two equal, non-empty sets of tones"
    }
    set rows {}
    set worst_db 0.0
    set worst_deg 0.0
    foreach a $first b $second {
        lassign $a fa ma pa
        lassign $b fb mb pb
        if {abs($fa - $fb) > 1e-6 * $fa} {
            error "measure: tone $fa Hz is compared with $fb Hz"
        }
        if {$ma <= 0.0 || $mb <= 0.0} {
            error "measure: no loop gain at $fa Hz"
        }
        set db [expr {20.0 * log10($ma / $mb)}]
        set deg [wrap [expr {$pa - $pb}]]
        lappend rows [list $fa $db $deg]
        set worst_db [expr {max($worst_db, abs($db))}]
        set worst_deg [expr {max($worst_deg, abs($deg))}]
    }
    return [list $rows $worst_db $worst_deg]
}

# Worst excursion of a waveform outside a band, over {t0 t1 low high} segments
# A segment with low equal to high reads the plain distance from that target.
proc measure::band_excursion {times values segments} {
    if {[llength $segments] == 0} {
        error "measure: no segments to check"
    }
    set worst -Inf
    set worst_time {}
    foreach segment $segments {
        if {[llength $segment] != 4} {
            error "measure: segment '$segment' is not {t0 t1 low high}"
        }
        foreach number $segment {
            if {![string is double -strict $number]} {
                error "measure: segment '$segment' holds '$number', not a number"
            }
        }
        lassign $segment t0 t1 low high
        if {$high < $low} {
            error "measure: segment '$segment' has its band upside down"
        }
        check_window $times $t0 $t1
        set count 0
        for {set i [first_after $times $t0]} {$i < [llength $times]} {incr i} {
            set time [lindex $times $i]
            if {$time > $t1} {
                break
            }
            set value [lindex $values $i]
            set excursion [expr {max($low - $value, $value - $high)}]
            if {$excursion > $worst} {
                set worst $excursion
                set worst_time $time
            }
            incr count
        }
        if {$count == 0} {
            error "measure: no sample between $t0 and $t1"
        }
    }
    return [list [expr {max($worst, 0.0)}] $worst_time]
}
