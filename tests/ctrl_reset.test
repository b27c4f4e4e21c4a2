# Reset test driver tests
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench ctrl_reset.tcl]
set cases [file join $here cases]

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Read the summary of a log
test reset-summary-pass {a clean log reads no unknown output} -body {
    ctrl_reset::summary [read_case ctrl_reset_pass.txt]
} -result {checks 342 unknown 0}

test reset-summary-two {two listed unknown outputs read as two} -body {
    dict get [ctrl_reset::summary [read_case ctrl_reset_two_unknown.txt]] unknown
} -result 2

test reset-summary-truncated {a log without its summary fails} -body {
    ctrl_reset::summary [read_case ctrl_reset_truncated.txt]
} -returnCodes error -match glob -result {*0 summary lines*}

test reset-summary-garbled {a summary that does not parse fails} -body {
    ctrl_reset::summary [read_case ctrl_reset_garbled.txt]
} -returnCodes error -match glob -result {*cannot read the summary*}

test reset-summary-disagree {a summary that hides a listed unknown output fails} -body {
    ctrl_reset::summary [read_case ctrl_reset_disagree.txt]
} -returnCodes error -match glob -result {*counts 0 unknown outputs but 1 are listed*}

# Run the whole test on the RTL and on the gate-level netlist
test reset-run {the RTL and the netlist leave no output unknown} -body {
    set folder [makeDirectory ctrl_reset_run]
    ctrl_reset::run $folder
} -cleanup {
    removeDirectory ctrl_reset_run
} -output * -match glob -result 0

# Leave reset unasserted, and the netlist's flops must read unknown
test reset-missing {without reset the netlist's outputs read unknown} -body {
    set folder [makeDirectory ctrl_reset_none]
    set channel [open [file join $ctrl_reset::root bench ctrl_reset.sv] r]
    set text [read $channel]
    close $channel
    set changed [regsub {(\n\s+)rst_n = 1'b0;} $text {\1rst_n = 1'b1;} text]
    set bench [file join $folder ctrl_reset_none.sv]
    set channel [open $bench w]
    puts -nonewline $channel $text
    close $channel
    set netlist [ctrl_reset::synthesize $folder]
    set result [ctrl_reset::simulate $folder gates [list {*}[ctrl_reset::cell_models] $netlist] $bench]
    list $changed [expr {[dict get $result unknown] > 0}]
} -cleanup {
    removeDirectory ctrl_reset_none
} -output * -match glob -result {1 1}

cleanupTests
