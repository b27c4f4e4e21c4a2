# Flow report readers

namespace eval flow {}

# Read a whole file
proc flow::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Pick make variables from the flow's print targets
proc flow::variables {text names} {
    set values [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+): (.*)$} $line -> name value] && $name in $names} {
            if {[dict exists $values $name]} {
                error "flow: $name printed twice"
            }
            dict set values $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $values $name] || [dict get $values $name] eq ""} {
            error "flow: no value for $name"
        }
    }
    return $values
}

# Count the violations left by the detailed router
# The report holds one entry a violation and stays empty on a clean route, so its count is
# held against the router's own last count in the log.
proc flow::route_violations {log_path report_path} {
    if {![file exists $report_path]} {
        error "route: no detailed-route report $report_path"
    }
    if {![file exists $log_path]} {
        error "route: no detailed-route log $log_path"
    }

    # Count the report's entries
    set listed 0
    set in_entry 0
    foreach line [split [read_text $report_path] "\n"] {
        if {[string trim $line] eq ""} {
            continue
        } elseif {[string match "violation type: *" $line]} {
            incr listed
            set in_entry 1
        } elseif {$in_entry && [regexp {^\s+\w[\w ]*(:|\s=)\s} $line]} {
            continue
        } else {
            error "route: cannot read '$line' in $report_path"
        }
    }

    # Take the router's last count
    set counted {}
    foreach line [split [read_text $log_path] "\n"] {
        if {[regexp {DRT-0199\]\s+Number of violations = (\d+)\.$} $line -> number]} {
            set counted $number
        }
    }
    if {$counted eq ""} {
        error "route: no violation count in $log_path"
    }
    if {$counted != $listed} {
        error "route: the report lists $listed violations and the log counts $counted"
    }
    return $listed
}

# Read the figures of one timing session
# A slack as large as the clock period means that no path was timed.
proc flow::timing_figures {text} {
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^(\w+) = (.*)$} [string trim $line] -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "timing: cannot read '$line'"
        }
        if {[dict exists $figures $name]} {
            error "timing: $name printed twice"
        }
        dict set figures $name $value
    }
    foreach name {period_ns setup_slack_ns hold_slack_ns cells area_um2} {
        if {![dict exists $figures $name]} {
            error "timing: no $name"
        }
    }

    # Check the values
    set period [dict get $figures period_ns]
    if {$period <= 0} {
        error "timing: a clock period of $period ns"
    }
    foreach name {setup_slack_ns hold_slack_ns} {
        set slack [dict get $figures $name]
        if {abs($slack) >= $period} {
            error "timing: $name of $slack ns against a $period ns period"
        }
    }
    set cells [dict get $figures cells]
    set area [dict get $figures area_um2]
    if {![string is integer -strict $cells] || $cells <= 0 || $area <= 0} {
        error "timing: $cells cells on $area um2"
    }

    # Keep the lower slack
    set setup [dict get $figures setup_slack_ns]
    set hold [dict get $figures hold_slack_ns]
    dict set figures worst_slack_ns [expr {min($setup, $hold)}]
    return $figures
}

# Print a slack in ns, rounded down to the picosecond
# A slack that misses by a fraction of a picosecond must never print as zero.
proc flow::slack_text {slack} {
    return [format %.3f [expr {floor($slack * 1000.0 + 1e-9) / 1000.0}]]
}
