# Finger merge tests
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. layout merge_fingers.tcl]
set cases [file join $here cases]

proc merge {source} {
    set target [makeFile {} merged.spice]
    exec tclsh $::script $source $target
    set channel [open $target r]
    set text [read $channel]
    close $channel
    return [split $text "\n"]
}

test merge-pair {fingers of one pair join, with the areas on each net summed} -body {
    set lines [merge [file join $cases fingers.spice]]
    lsearch -inline -all -regexp $lines {^XM.* s }
} -result {{XM0 d G s B sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=3 ad=10 as=11 pd=100 ps=110}}

test merge-other {a finger on another net stays apart} -body {
    set lines [merge [file join $cases fingers.spice]]
    lsearch -inline -all -regexp $lines {^XM.* x }
} -result {{XM1 d G x B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=7 as=8 pd=70 ps=80}}

test merge-kept {capacitors are copied as they are} -body {
    set lines [merge [file join $cases fingers.spice]]
    list [lsearch -inline $lines X4*] [lsearch -inline $lines C0*] [lsearch -inline $lines .ends*]
} -result {{X4 d s sky130_fd_pr__cap_mim_m3_1 w=30 l=30} {C0 d B 1.5e-15} {.ends ce_core}}

test merge-suffix {a scaled value counts at its scale} -body {
    set source [makeFile "X0 d G s B sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=1.5k w=1 l=0.15\nX1 s G d B sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=250m w=1 l=0.15\n.ends\n" scaled.spice]
    lsearch -inline -all [merge $source] XM*
} -result {{XM0 d G s B sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=4 as=4 pd=2.25 ps=1502}}

test merge-bad-suffix {an unknown scale fails} -body {
    set source [makeFile "X0 d G s B sky130_fd_pr__nfet_01v8 ad=1 pd=2x as=2 ps=2 w=1 l=0.15\n.ends\n" badscale.spice]
    merge $source
} -returnCodes error -match glob -result {*merge: cannot read 'pd=2x'*}

test merge-missing {a missing netlist fails} -body {
    merge [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {*merge: no extracted netlist*}

test merge-garbled {a garbled parameter fails} -body {
    set source [makeFile "X0 d G s B sky130_fd_pr__nfet_01v8 ad=1 pd=x as=2 ps=2 w=1 l=0.15\n.ends\n" garbled.spice]
    merge $source
} -returnCodes error -match glob -result {*merge: cannot read 'pd=x'*}

cleanupTests
