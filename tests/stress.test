# Device stress tests
package require tcltest 2.5
::tcltest::testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. bench lib stress.tcl]
source $script
set cases [file join $here cases]

# Run a stress deck in a scratch folder and return what ngspice printed
proc run_deck {text} {
    set folder [makeDirectory stress_run]
    set channel [open [file join $folder stress_pair.spice] w]
    puts $channel [string map [list STRESS_TCL $::script] $text]
    close $channel
    set previous [pwd]
    cd $folder
    set status [catch {exec ngspice -b stress_pair.spice << "" 2>@1} output]
    cd $previous
    removeDirectory stress_run
    if {$status} {
        error "ngspice failed: [string range $output end-600 end]"
    }
    return $output
}

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc printed {output name} {
    if {![regexp "(?m)^$name\\s*=\\s*(\\S+)" $output -> value]} {
        error "no $name in ngspice output"
    }
    return $value
}

test stress-flatten {devices are found through the hierarchy with their ratings} -body {
    lassign [stress::parse [stress::read_lines [file join $cases stress_pair.spice]]] subckts top
    array set unrated {}
    set devices [stress::flatten $subckts $top "" {} unrated]
    list $devices [array names unrated]
} -result {{{xdut.xm1 sky130_fd_pr__nfet_01v8 mid gate 0 0 1.95 1.95} {xdut.xm2 sky130_fd_pr__nfet_g5v0d10v5 drain xdut.bias mid mid 5.5 10.5}} {}}

test stress-unrated {a kit device without a rating is counted apart} -body {
    array set unrated {}
    set devices [stress::flatten {} {{xc1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10} {xc2 c d sky130_fd_pr__cap_mim_m3_1 w=10 l=10}} "" {} unrated]
    list $devices [array get unrated]
} -result {{} {sky130_fd_pr__cap_mim_m3_1 2}}

test stress-known {the thin device's 1.56 V gate is 80% and the worst} -constraints ngspice -body {
    set output [run_deck [read_case stress_pair.spice]]
    list [format %.2f [printed $output stress_pct]] [lindex [printed $output stress_worst] 0]
} -match regexp -result {^80\.00 \d}

test stress-other-order {the worst is the same with the devices swapped} -constraints ngspice -body {
    set text [read_case stress_pair.spice]
    set thin "xm1 mid gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
    set text [string map [list $thin ""] $text]
    set text [string map [list ".ends\n* thin" "$thin.ends\n* thin"] $text]
    format %.2f [printed [run_deck $text] stress_pct]
} -result 80.00

test stress-thick-worst {a thick drain at 9.45 V is 90% and wins} -constraints ngspice -body {
    # Gate at 4.7 V keeps its pairs at 86%, under the drain's 90%
    set text [string map {"1n 6.3 2n" "1n 9.45 2n" "vbias bias vss 3" "vbias bias vss 4.7"} [read_case stress_pair.spice]]
    format %.2f [printed [run_deck $text] stress_pct]
} -result 90.00

test stress-unknown-model {an instance of an undefined cell fails} -body {
    stress::flatten {} {{x1 a b c mystery}} "" {} unrated
} -returnCodes error -match glob -result {*neither defined nor a kit device}

test stress-wrong-pins {a rated device with three nodes fails} -body {
    stress::flatten {} {{xm1 a b c sky130_fd_pr__nfet_01v8 w=1}} "" {} unrated
} -returnCodes error -match glob -result {*3 nodes, not 4}

test stress-missing-deck {a missing netlist fails} -body {
    stress::read_lines [file join $cases no_such_deck.spice]
} -returnCodes error -match glob -result {stress: no netlist*}

test stress-label {the map names the worst pair} -body {
    set folder [makeDirectory stress_map]
    set result [stress::write_control [file join $cases stress_pair.spice] [file join $folder s.ctl] [file join $folder s.map]]
    set label [stress::label [file join $folder s.map] 0]
    removeDirectory stress_map
    list [lrange $result 0 1] [lindex $label 0]
} -result {{2 6} 1.95}

cleanupTests
