# Datasheet plot tests
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. doc plots plots.tcl]

# Write a text file in the test folder
proc text_file {name text} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Six level lines as the linearity testbench prints them
proc level_lines {{phase_last -167.85}} {
    set text "linearity: reading linearity.txt\n"
    foreach envelope {0.080 0.128 0.200 0.320 0.504 0.800} output {0.0806 0.1725 0.3259 0.5813 0.9559 1.5233} \
        phase {-167.67 -167.45 -166.49 -165.77 -166.28 {}} {
        if {$phase eq ""} {
            set phase $phase_last
        }
        set vdde [expr {2.0 * $envelope}]
        append text [format "linearity: envelope %.3f V, VDDE %.4f V against 2 x ENV %.4f V, output %.4f V, phase %.2f deg\n" \
            $envelope $vdde $vdde $output $phase]
    }
    append text "ampm_pp_deg = 2.07219\npout_dbm = 13.6556\n"
    return $text
}

# Table of carrier columns, 100 points a period: each column is a list of {amplitude phase order} tones and an offset
proc tone_table {columns periods} {
    set pi [expr {acos(-1.0)}]
    set period [expr {1.0 / $::run::carrier}]
    set table [dict create time {}]
    for {set index 0} {$index <= 100 * $periods} {incr index} {
        dict lappend table time [expr {$index * $period / 100.0}]
    }
    dict for {name spec} $columns {
        lassign $spec offset tones
        set values {}
        foreach time [dict get $table time] {
            set value $offset
            foreach tone $tones {
                lassign $tone amplitude phase order
                set value [expr {$value + $amplitude * cos(2 * $pi * $order * $::run::carrier * $time + $phase * $pi / 180.0)}]
            }
            lappend values $value
        }
        dict set table $name $values
    }
    return $table
}

test levels-read {the six level lines are read in order} -body {
    set rows [plots::linearity_levels [text_file post.log [level_lines]] 6]
    list [llength $rows] [lindex $rows 0] [lindex $rows 5 3] [lindex $rows 5 4]
} -result {6 {0.08 0.16 0.16 0.0806 -167.67} 1.5233 -167.85}

test levels-count {a log with five level lines fails} -body {
    set lines [split [level_lines] "\n"]
    plots::linearity_levels [text_file post.log [join [lreplace $lines 3 3] "\n"]] 6
} -returnCodes error -match glob -result {plots: * holds 5 level lines, not 6}

test levels-garbled {a level line with a word for its phase fails} -body {
    plots::linearity_levels [text_file post.log [string map {{phase -166.49} {phase nan}} [level_lines]]] 6
} -returnCodes error -match glob -result {plots: cannot read level line 'linearity: envelope 0.200 V*}

test levels-trailing {a level line with something after its phase fails} -body {
    plots::linearity_levels [text_file post.log [string map {{-166.49 deg} {-166.49 deg extra}} [level_lines]]] 6
} -returnCodes error -match glob -result {plots: cannot read level line*}

test levels-order {levels that do not rise fail} -body {
    plots::linearity_levels [text_file post.log [string map {{envelope 0.320} {envelope 0.100}} [level_lines]]] 6
} -returnCodes error -match glob -result {plots: the levels of * do not rise}

test levels-missing {a missing log fails} -body {
    plots::linearity_levels [file join [temporaryDirectory] no_such_post.log] 6
} -returnCodes error -match glob -result {plots: no file *}

test figures-read {printed figures are read by name, repeated ones kept} -body {
    set figures [plots::figures [text_file post.log "startup: reading\nvlog_v = 1.66137\nvlog_v = 1.68506\nsettle_us = 0.599328\n"]]
    list [plots::figure $figures settle_us] [dict get $figures vlog_v]
} -result {0.599328 {1.66137 1.68506}}

test figures-twice {a figure printed twice has no single value} -body {
    set figures [plots::figures [text_file post.log "vlog_v = 1.66\nvlog_v = 1.68\n"]]
    plots::figure $figures vlog_v
} -returnCodes error -result {plots: figure vlog_v was printed 2 times}

test figures-absent {a figure that was not printed fails} -body {
    set figures [plots::figures [text_file post.log "pout_dbm = 13.6\n"]]
    plots::figure $figures pae_pct
} -returnCodes error -result {plots: no figure pae_pct}

test figures-garbled {a figure that is not a number fails} -body {
    plots::figures [text_file post.log "pout_dbm = 13.6\npae_pct = -nan\n"]
} -returnCodes error -match glob -result {plots: figure pae_pct of * is '-nan', not a number}

test figures-infinite {a figure printed as Inf fails} -body {
    plots::figures [text_file post.log "pout_dbm = Inf\n"]
} -returnCodes error -match glob -result {plots: figure pout_dbm of * is 'Inf', not a number}

test figures-empty {a log with no figure fails} -body {
    plots::figures [text_file post.log "linearity: reading linearity.txt\n"]
} -returnCodes error -match glob -result {plots: * holds no figure}

test loop-read {loop-gain rows are read as printed} -body {
    plots::loop_gain_rows [text_file loop_gain.txt "15e6 1.11 -88.97\n35e6 0.476 -119.8\n55e6 0.299 -142.3\n"]
} -result {{15e6 1.11 -88.97} {35e6 0.476 -119.8} {55e6 0.299 -142.3}}

test loop-short-line {a row with two fields fails} -body {
    plots::loop_gain_rows [text_file loop_gain.txt "15e6 1.11 -88.97\n35e6 0.476\n"]
} -returnCodes error -match glob -result {plots: cannot read loop-gain line '35e6 0.476'*}

test loop-garbled {a row with a word in it fails} -body {
    plots::loop_gain_rows [text_file loop_gain.txt "15e6 1.11 -88.97\n35e6 0.476 deg\n"]
} -returnCodes error -match glob -result {plots: loop-gain line * holds 'deg', not a number}

test loop-nan {a row with NaN for its phase fails} -body {
    plots::loop_gain_rows [text_file loop_gain.txt "15e6 1.11 -88.97\n35e6 0.476 NaN\n"]
} -returnCodes error -match glob -result {plots: loop-gain line * holds 'NaN', not a number}

test loop-order {tones out of order fail} -body {
    plots::loop_gain_rows [text_file loop_gain.txt "35e6 0.476 -119.8\n15e6 1.11 -88.97\n"]
} -returnCodes error -match glob -result {plots: loop-gain line '15e6 1.11 -88.97' * out of order*}

test loop-one {a single tone fails} -body {
    plots::loop_gain_rows [text_file loop_gain.txt "15e6 1.11 -88.97\n"]
} -returnCodes error -match glob -result {plots: * holds fewer than two tones}

test power-known {1 V into 50 ohm, 1 mW in and 30 mW of supply give 10 dBm and 30%} -body {
    set table [tone_table {
        v(rfout) {0.0 {{1.0 0.0 1}}}
        v(rfin) {0.0 {{0.5 30.0 1}}}
        i_in {0.0 {{0.004 30.0 1}}}
        p_vdde {0.02 {}}
        p_vdrv {0.01 {}}
    } 30]
    lassign [plots::level_power $table [expr {5.0 / $::run::carrier}]] pout pae
    format "%.3f %.3f" $pout $pae
} -result {10.000 30.000}

test power-input-sign {input current in antiphase counts the input power as delivered the other way} -body {
    set table [tone_table {
        v(rfout) {0.0 {{1.0 0.0 1}}}
        v(rfin) {0.0 {{0.5 30.0 1}}}
        i_in {0.0 {{0.004 210.0 1}}}
        p_vdde {0.02 {}}
        p_vdrv {0.01 {}}
    } 30]
    format %.3f [lindex [plots::level_power $table [expr {5.0 / $::run::carrier}]] 1]
} -result 36.667

test power-no-supply {a window with no supply power fails} -body {
    set table [tone_table {
        v(rfout) {0.0 {{1.0 0.0 1}}}
        v(rfin) {0.0 {{0.5 0.0 1}}}
        i_in {0.0 {{0.004 0.0 1}}}
        p_vdde {0.0 {}}
        p_vdrv {0.0 {}}
    } 30]
    plots::level_power $table [expr {5.0 / $::run::carrier}]
} -returnCodes error -match glob -result {plots: no supply power in the window at *}

test power-missing {a table without the driver power fails} -body {
    set table [tone_table {
        v(rfout) {0.0 {{1.0 0.0 1}}}
        v(rfin) {0.0 {{0.5 0.0 1}}}
        i_in {0.0 {{0.004 0.0 1}}}
        p_vdde {0.02 {}}
    } 30]
    plots::level_power $table [expr {5.0 / $::run::carrier}]
} -returnCodes error -match glob -result {measure: no column p_vdrv*}

test harmonics-known {harmonics at -20 and -40 dBc are read in order} -body {
    set table [tone_table {v(rfout) {0.3 {{1.0 0.0 1} {0.1 45.0 2} {0.01 -60.0 3}}}} 30]
    lmap value [plots::harmonics $table v(rfout) [expr {5.0 / $::run::carrier}] {2 3 4}] {format %.2f $value}
} -result {-20.00 -40.00 -240.00}

test harmonics-reversed {orders asked the other way round come back the other way round} -body {
    set table [tone_table {v(rfout) {0.0 {{2.0 0.0 1} {0.2 0.0 3} {0.02 0.0 2}}}} 30]
    lmap value [plots::harmonics $table v(rfout) [expr {5.0 / $::run::carrier}] {3 2}] {format %.2f $value}
} -result {-20.00 -40.00}

test harmonics-no-carrier {a column without a fundamental fails} -body {
    set table [tone_table {v(rfout) {1.0 {}}} 30]
    plots::harmonics $table v(rfout) [expr {5.0 / $::run::carrier}] {2 3}
} -returnCodes error -match glob -result {plots: no fundamental on v(rfout)*}

test harmonics-order {an order below two fails} -body {
    set table [tone_table {v(rfout) {0.0 {{1.0 0.0 1}}}} 30]
    plots::harmonics $table v(rfout) [expr {5.0 / $::run::carrier}] {1 2}
} -returnCodes error -result {plots: '1' is not a harmonic order}

test phases-relative {phases across the wrap are taken against the last} -body {
    lmap value [plots::relative_phases {170.0 -175.0 -160.0}] {format %.1f $value}
} -result {-30.0 -15.0 0.0}

test phases-rising {a phase that falls to the last level gives positive values} -body {
    lmap value [plots::relative_phases {-160.0 -175.0 170.0}] {format %.1f $value}
} -result {30.0 15.0 0.0}

test agree-within {a value within its tolerance passes} -body {
    plots::agree "output power" 13.655 13.6556 0.01
} -result {}

test agree-outside {a value outside its tolerance fails} -body {
    plots::agree "output power" 13.60 13.6556 0.01
} -returnCodes error -match glob -result {plots: output power reads 13.6 here against 13.6556 printed*}

test folder-missing {a run without the named bench folder fails} -body {
    plots::folder [temporaryDirectory] linearity tt
} -returnCodes error -match glob -result {plots: no run folder */spec/linearity/tt}

cleanupTests
