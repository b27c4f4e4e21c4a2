# Shared steps of the bench post-processing
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval run {
    variable library [file dirname [file normalize [info script]]]
    variable carrier 2.44e9
    variable cycles 20
}

# Folder of the run: the first argument, else the sign-off tool's
proc run::folder {argv} {
    if {[llength $argv] > 0} {
        return [lindex $argv 0]
    }
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "run: no run folder given and SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}

# Read the named window starts that a deck wrote
proc run::windows {path} {
    if {![file exists $path]} {
        error "run: no window list $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set windows [dict create]
    foreach line $lines {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "run: cannot read window line '$line' of $path"
        }
        dict set windows [lindex $line 0] [lindex $line 1]
    }
    return $windows
}

proc run::window {windows name} {
    if {![dict exists $windows $name]} {
        error "run: no window $name"
    }
    return [dict get $windows $name]
}

# Carrier amplitude and phase of a column over the window
proc run::carrier {table name start} {
    variable carrier
    variable cycles
    return [measure::dft [measure::column $table time] [measure::column $table $name] $carrier $start $cycles]
}

# Mean of a column over the carrier window
proc run::average {table name start} {
    variable carrier
    variable cycles
    set stop [expr {$start + $cycles / $carrier}]
    return [measure::mean [measure::column $table time] [measure::column $table $name] $start $stop]
}

# Fundamental power that flows into a port from its voltage and current
proc run::port_power {table voltage current start} {
    lassign [carrier $table $voltage $start] v_amplitude v_phase
    lassign [carrier $table $current $start] i_amplitude i_phase
    return [expr {0.5 * $v_amplitude * $i_amplitude * cos(($v_phase - $i_phase) * acos(-1.0) / 180.0)}]
}

# Print a figure as the sign-off tool reads it
proc run::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Name the device pair that set the stress figure
proc run::stress_note {folder} {
    source [file join $::run::library stress.tcl]
    set path [file join $folder stress_worst.txt]
    if {![file exists $path]} {
        error "run: no stress result in $folder"
    }
    set channel [open $path r]
    set index [string trim [read $channel]]
    close $channel
    puts "note: worst stress on [lrange [stress::label [file join $folder stress.map] [expr {int($index)}]] 1 end]"
}

# Samples of a column over the carrier window
proc run::samples {table name start} {
    variable carrier
    variable cycles
    set stop [expr {$start + $cycles / $carrier}]
    set times [measure::column $table time]
    measure::check_window $times $start $stop
    set window {}
    foreach time $times value [measure::column $table $name] {
        if {$time >= $start && $time <= $stop} {
            lappend window $value
        }
    }
    if {[llength $window] < 2 * $cycles} {
        error "run: only [llength $window] samples of $name in the window at $start"
    }
    return $window
}

# Largest less smallest sample over the carrier window
proc run::swing {table name start} {
    return [measure::peak_to_peak [samples $table $name $start]]
}

# Largest sample over the carrier window
proc run::peak {table name start} {
    set peak -Inf
    foreach value [samples $table $name $start] {
        if {![string is double -strict $value]} {
            error "run: '$value' is not a number"
        }
        set peak [expr {max($peak, $value)}]
    }
    return $peak
}
