# Strap insertion tests
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. layout strap.tcl]
set cases [file join $here cases]
set table [file join $cases strap_table.rst]
set netlist [file join $cases strap_core.spice]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run the script and return the lines it wrote
proc strap {table netlist} {
    set target [makeFile {} strapped.spice]
    exec tclsh $::script $table $netlist $target
    return [split [read_text $target] "\n"]
}

# Write a copy of a case with some text replaced
proc variant {source name changes} {
    makeFile [string map $changes [read_text $source]] $name
}

proc line {lines name} {
    lsearch -inline -regexp $lines "^$name "
}

test strap-resistors {one resistor a key, its value from the last column of the key's own row} -body {
    lsearch -inline -all -regexp [strap $table $netlist] {^R}
} -result {{Rstrap_sw sw sw_strap 0.2} {Rstrap_drain DRAIN drain_strap 0.3} {Rstrap_vss VSS vss_strap 0.1} {Rstrap_vdde VDDE vdde_strap 0.25} {Rstrap_vg VG vg_strap 0.75} {Rstrap_gsw GSW gsw_strap 1.5}}

test strap-cascode {the cascode's drain, gate, source and body move, in either diffusion order} -body {
    set lines [strap $table $netlist]
    list [line $lines XM0] [line $lines XM1]
} -result {{XM0 drain_strap vg_strap sw_strap sw_strap sky130_fd_pr__nfet_g5v0d10v5 w=962.5 l=0.5 nf=22 ad=139 as=139 pd=968 ps=968} {XM1 sw_strap vg_strap drain_strap sw_strap sky130_fd_pr__nfet_g5v0d10v5 w=612.5 l=0.5 nf=14 ad=88 as=101 pd=616 ps=704}}

test strap-switch {the switch's gate, source and body move, its drain stays on the switch node} -body {
    line [strap $table $netlist] XM2
} -result {XM2 vss_strap gsw_strap sw vss_strap sky130_fd_pr__nfet_01v8 w=500 l=0.15 nf=50 ad=85 as=82 pd=537 ps=516}

test strap-bypass {the bypass moves its VDDE end in either terminal order, the GSWB capacitor stays} -body {
    set lines [strap $table $netlist]
    list [line $lines X0] [line $lines X1] [line $lines X2]
} -result {{X0 VG vdde_strap sky130_fd_pr__cap_mim_m3_1 l=30 w=30} {X1 vdde_strap vg sky130_fd_pr__cap_mim_m3_1 l=30 w=30} {X2 GSWB sw sky130_fd_pr__cap_mim_m3_1 l=14 w=14}}

test strap-kept {the replica, control devices and every capacitor stay on their nets} -body {
    set lines [strap $table $netlist]
    set original [split [read_text $netlist] "\n"]
    set changed {}
    foreach name {XM3 XM4 XM5 C0 C1 C2 C3} {
        if {[line $lines $name] ne [line $original $name]} {
            lappend changed $name
        }
    }
    list $changed [lsearch -inline $lines .ends*]
} -result {{} {.ends ce_core}}

test strap-progress {one line a key with its resistance and devices moved} -body {
    set target [makeFile {} strapped.spice]
    lrange [split [exec tclsh $script $table $netlist $target] "\n"] 0 end-1
} -result {{strap: SW 0.2 ohm between sw and sw_strap, 2 devices moved} {strap: DRAIN 0.3 ohm between DRAIN and drain_strap, 2 devices moved} {strap: VSS 0.1 ohm between VSS and vss_strap, 1 device moved} {strap: VDDE 0.25 ohm between VDDE and vdde_strap, 2 devices moved} {strap: VG 0.75 ohm between VG and vg_strap, 2 devices moved} {strap: GSW 1.5 ohm between GSW and gsw_strap, 1 device moved}}

test strap-missing-key {a key without a row fails} -body {
    strap [variant $table missing.rst {"VSS            source" "VSS, B         source"}] $netlist
} -returnCodes error -match glob -result {*strap: no VSS row*}

test strap-repeated-key {a key given twice fails} -body {
    strap [variant $table repeated.rst {"VG, quarter A" "DRAIN        "}] $netlist
} -returnCodes error -match glob -result {*strap: DRAIN is given twice*}

test strap-garbled {a value that is not a number fails} -body {
    strap [variant $table garbled.rst {"5.3      0.25" "5.3      0,25"}] $netlist
} -returnCodes error -match glob -result {*strap: VDDE has no resistance in ohm*'0,25'*}

test strap-negative {a negative value fails} -body {
    strap [variant $table negative.rst {"4.3      0.2" "4.3      -0.2"}] $netlist
} -returnCodes error -match glob -result {*strap: SW has no resistance in ohm*'-0.2'*}

test strap-no-section {a file without the strap table section fails} -body {
    strap [variant $table no_section.rst {"Strap table" "Strap notes"}] $netlist
} -returnCodes error -match glob -result {*strap: no section titled "Strap table"*}

test strap-no-device {a key whose devices are not in the netlist fails} -body {
    strap $table [variant $netlist no_switch.spice {"XM2 VSS GSW sw VSS" "XM2 VDDE GSW sw VDDE"}]
} -returnCodes error -match glob -result {*strap: no device to move for VSS on VSS*}

test strap-no-netlist {a missing netlist fails} -body {
    strap $table [file join $cases no_such_core.spice]
} -returnCodes error -match glob -result {*strap: no extracted netlist*}

test strap-no-table {a missing table file fails} -body {
    strap [file join $cases no_such_table.rst] $netlist
} -returnCodes error -match glob -result {*strap: no strap table*}

cleanupTests
