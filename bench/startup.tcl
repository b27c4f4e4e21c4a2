# Start-up figures from the startup testbench
source [file join [file dirname [file normalize [info script]]] lib run.tcl]

namespace eval startup {}

# Time after start until x stays within a fraction of a target
proc startup::settle_to {times values start target fraction} {
    if {$target == 0.0} {
        error "startup: a target of zero has no relative band"
    }
    if {$start < [lindex $times 0] || $start >= [lindex $times end]} {
        error "startup: start $start is outside the data"
    }
    set band [expr {abs($target) * $fraction}]
    set final [lindex $values end]
    if {abs($final - $target) > $band} {
        error [format "startup: never settles, ends at %.4g against a target of %.4g" $final $target]
    }
    set last_out $start
    foreach time $times value $values {
        if {$time >= $start && abs($value - $target) > $band} {
            set last_out $time
        }
    }
    return [expr {$last_out - $start}]
}

# Lowest and highest sample inside a window
proc startup::extremes {times values t0 t1} {
    measure::check_window $times $t0 $t1
    set low Inf
    set high -Inf
    foreach time $times value $values {
        if {![string is double -strict $value]} {
            error "startup: '$value' is not a number"
        }
        if {$time >= $t0 && $time <= $t1} {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    if {$low == Inf} {
        error "startup: no sample between $t0 and $t1"
    }
    return [list $low $high]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [run::folder $argv]
    puts "startup: reading [file join $folder startup.txt]"
    set table [measure::read_table [file join $folder startup.txt]]
    set windows [run::windows [file join $folder windows.txt]]
    set enable [run::window $windows enable]
    set times [measure::column $table time]
    set vg [measure::column $table v(xpa.vg)]
    set vdde [measure::column $table v(xpa.vdde)]
    set vlog [measure::column $table v(xpa.vlog)]

    # Range of VLOG with the clock stopped, then with the sequencer running
    lassign [startup::extremes $times $vlog [run::window $windows idle] [run::window $windows clocked]] idle_low idle_high
    lassign [startup::extremes $times $vlog [run::window $windows clocked] [lindex $times end]] clocked_low clocked_high
    puts [format "startup: VLOG %.3f to %.3f V idle, %.3f to %.3f V clocked" $idle_low $idle_high $clocked_low $clocked_high]
    run::figure vlog_v [expr {min($idle_low, $clocked_low)}]
    run::figure vlog_v [expr {max($idle_high, $clocked_high)}]

    run::stress_note $folder

    # Settle VDDE against twice ENV and the cascode gate against its own end
    # A run that misses the target prints its other figures first, then fails.
    set target [expr {2.0 * [run::window $windows envelope]}]
    puts [format "startup: final cascode gate %.3f V, VDDE %.3f V against %.3f V" [lindex $vg end] [lindex $vdde end] $target]
    set settle_vg [measure::settle_time $times $vg $enable 0.01]
    if {[catch {startup::settle_to $times $vdde $enable $target 0.01} settle_vdde]} {
        puts stderr "startup: VDDE has no settling time, $settle_vdde"
        exit 1
    }
    puts [format "startup: cascode gate settles in %.3f us, VDDE in %.3f us" [expr {$settle_vg * 1e6}] [expr {$settle_vdde * 1e6}]]
    run::figure settle_us [expr {1e6 * max($settle_vg, $settle_vdde)}]
}
