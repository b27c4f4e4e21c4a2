# Flow report reader tests
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow reports.tcl]
set cases [file join $here cases]

# Read the route case of one name
proc route_case {log report} {
    flow::route_violations [file join $::cases $log] [file join $::cases $report]
}

# Read timing figures from a text
proc timing_case {text} {
    flow::timing_figures $text
}

test route-clean {an empty report after a last count of zero gives no violation} -body {
    route_case route_clean_log.txt route_clean.rpt
} -result 0

test route-seven {every entry of the report counts once} -body {
    route_case route_seven_log.txt route_seven.rpt
} -result 7

test route-disagree {a report that the log's last count contradicts fails} -body {
    route_case route_clean_log.txt route_seven.rpt
} -returnCodes error -match glob -result {*report lists 7 violations and the log counts 0*}

test route-empty-against-count {an empty report against a count of seven fails} -body {
    route_case route_seven_log.txt route_clean.rpt
} -returnCodes error -match glob -result {*report lists 0 violations and the log counts 7*}

test route-missing-report {a missing report fails, never reads as zero} -body {
    route_case route_clean_log.txt no_such_report.rpt
} -returnCodes error -match glob -result {*no detailed-route report*}

test route-missing-log {a missing log fails} -body {
    route_case no_such_route.log route_clean.rpt
} -returnCodes error -match glob -result {*no detailed-route log*}

test route-garbled {a garbled report fails} -body {
    route_case route_seven_log.txt route_garbled.rpt
} -returnCodes error -match glob -result {*cannot read 'srcs net:_12_*}

test route-no-count {a log without the router's count fails} -body {
    set log [makeFile "\[INFO DRT-0198\] Complete detail routing.\n" no_count.log]
    flow::route_violations $log [file join $cases route_clean.rpt]
} -returnCodes error -match glob -result {*no violation count*}

test timing-setup-lower {the slow session's setup slack is its worst} -body {
    set figures [timing_case [flow::read_text [file join $cases timing_slow.txt]]]
    format %.4f [dict get $figures worst_slack_ns]
} -result 0.0161

test timing-hold-lower {the fast session's hold slack is its worst} -body {
    set figures [timing_case [flow::read_text [file join $cases timing_fast.txt]]]
    format %.4f [dict get $figures worst_slack_ns]
} -result 0.1777

test timing-negative {a negative setup slack keeps its sign} -body {
    set figures [timing_case "period_ns = 31.25\nsetup_slack_ns = -0.25\nhold_slack_ns = 0.5\ncells = 84\narea_um2 = 974.7\n"]
    dict get $figures worst_slack_ns
} -result -0.25

test timing-negative-hold {a negative hold slack keeps its sign} -body {
    set figures [timing_case "period_ns = 31.25\nsetup_slack_ns = 0.5\nhold_slack_ns = -0.125\ncells = 84\narea_um2 = 974.7\n"]
    dict get $figures worst_slack_ns
} -result -0.125

test timing-cells {the cell count and area are read} -body {
    set figures [timing_case [flow::read_text [file join $cases timing_slow.txt]]]
    list [dict get $figures cells] [dict get $figures area_um2]
} -result {84 974.7}

test timing-untimed {a slack of OpenSTA's infinity means that nothing was timed, and fails} -body {
    timing_case "period_ns = 31.25\nsetup_slack_ns = 1e+30\nhold_slack_ns = 0.2\ncells = 84\narea_um2 = 974.7\n"
} -returnCodes error -match glob -result {*setup_slack_ns of 1e+30 ns*}

test timing-garbled {a garbled slack fails} -body {
    timing_case "period_ns = 31.25\nsetup_slack_ns = 0.1x\nhold_slack_ns = 0.2\ncells = 84\narea_um2 = 974.7\n"
} -returnCodes error -match glob -result {*cannot read 'setup_slack_ns = 0.1x'*}

test timing-missing {a session that stopped before its hold slack fails} -body {
    timing_case "period_ns = 31.25\nsetup_slack_ns = 0.1\n"
} -returnCodes error -match glob -result {*no hold_slack_ns*}

test timing-empty {an empty session fails} -body {
    timing_case ""
} -returnCodes error -match glob -result {*no period_ns*}

test slack-round-down {a slack short by a fraction of a picosecond prints as a miss} -body {
    list [flow::slack_text -0.0004] [flow::slack_text 0.0004] [flow::slack_text 0.66594] [flow::slack_text -0.25]
} -result {-0.001 0.000 0.665 -0.250}

test variables-read {the flow's printed variables are read by name} -body {
    set text "make: Entering directory '/x'\nSLOW_LIB_FILES: /lib/slow.lib\nRESULTS_DIR: /work/results\n"
    set values [flow::variables $text {SLOW_LIB_FILES RESULTS_DIR}]
    list [dict get $values SLOW_LIB_FILES] [dict get $values RESULTS_DIR]
} -result {/lib/slow.lib /work/results}

test variables-empty {an empty variable fails} -body {
    flow::variables "SLOW_LIB_FILES: \nRESULTS_DIR: /work/results\n" {SLOW_LIB_FILES RESULTS_DIR}
} -returnCodes error -match glob -result {*no value for SLOW_LIB_FILES*}

test variables-missing {a missing variable fails} -body {
    flow::variables "RESULTS_DIR: /work/results\n" {SLOW_LIB_FILES RESULTS_DIR}
} -returnCodes error -match glob -result {*no value for SLOW_LIB_FILES*}

cleanupTests
