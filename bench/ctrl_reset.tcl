# Sequencer reset test driver

namespace eval ctrl_reset {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable cells [file join $pdk sky130A libs.ref sky130_fd_sc_hd]
    variable liberty sky130_fd_sc_hd__tt_025C_1v80.lib
}

# Count the unknown outputs in a reset test log
# Every unknown output has a line of its own, and the closing line must agree with them.
proc ctrl_reset::summary {text} {
    set listed 0
    set summaries {}
    foreach line [split $text "\n"] {
        if {[regexp {^(FATAL|ERROR)} $line]} {
            error "ctrl_reset: the test stopped: $line"
        }
        if {[string match "UNKNOWN *" $line]} {
            incr listed
        }
        if {[string match "ctrl_reset:*" $line]} {
            lappend summaries $line
        }
    }
    if {[llength $summaries] != 1} {
        error "ctrl_reset: [llength $summaries] summary lines, the test did not end once"
    }
    set line [lindex $summaries 0]
    if {![regexp {^ctrl_reset: ([0-9]+) checks, ([0-9]+) unknown outputs$} $line -> checks unknown]} {
        error "ctrl_reset: cannot read the summary '$line'"
    }
    if {$checks == 0} {
        error "ctrl_reset: the test made no checks"
    }
    if {$unknown != $listed} {
        error "ctrl_reset: the summary counts $unknown unknown outputs but $listed are listed"
    }
    return [dict create checks $checks unknown $unknown]
}

# Run a program and return its output, failing on a non-zero exit
proc ctrl_reset::program {what args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        error "ctrl_reset: $what failed ([dict get $options -errorcode])\n$output"
    }
    return $output
}

# Map the sequencer onto the kit's cells
proc ctrl_reset::synthesize {folder} {
    variable root
    variable cells
    variable liberty
    set library [file join $cells lib $liberty]
    set netlist [file join $folder pa_ctrl_gates.v]
    set script [file join $folder synthesize.ys]
    set channel [open $script w]
    puts $channel "read_slang [file join $root rtl pa_ctrl.sv]"
    puts $channel "synth -top pa_ctrl -flatten"
    puts $channel "dfflibmap -liberty $library"
    puts $channel "abc -liberty $library"
    puts $channel "opt_clean -purge"
    puts $channel "write_verilog -noattr -noexpr -nohex -nodec $netlist"
    close $channel

    puts "ctrl_reset: synthesizing pa_ctrl onto sky130_fd_sc_hd"
    program yosys yosys -q -s $script -l [file join $folder synthesize.log]

    # Refuse a netlist without the reset flops, which would pass for the wrong reason
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set flops [regexp -all {sky130_fd_sc_hd__df[a-z]+_[0-9]+ } $text]
    if {$flops == 0} {
        error "ctrl_reset: the netlist $netlist holds no flip-flops"
    }
    puts "ctrl_reset: $flops flip-flops in the netlist"
    return $netlist
}

# Compile the test with one view of the sequencer and run it
proc ctrl_reset::simulate {folder view sources {bench ""}} {
    variable root
    if {$bench eq ""} {
        set bench [file join $root bench ctrl_reset.sv]
    }
    set image [file join $folder ctrl_reset_$view.vvp]
    program iverilog iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $image {*}$sources $bench
    set output [program vvp vvp -n $image]
    set channel [open [file join $folder ctrl_reset_$view.log] w]
    puts $channel $output
    close $channel
    puts $output
    set result [summary $output]
    puts "ctrl_reset: $view, [dict get $result unknown] unknown outputs in [dict get $result checks] checks"
    return $result
}

# List the kit's cell models for a gate-level run
proc ctrl_reset::cell_models {} {
    variable cells
    set models [file join $cells verilog]
    return [list [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v]]
}

# Test the RTL and the gate-level netlist
proc ctrl_reset::run {folder} {
    variable root
    set folder [file normalize $folder]
    file mkdir $folder

    puts "ctrl_reset: RTL"
    set rtl [simulate $folder rtl [list [file join $root rtl pa_ctrl.sv]]]

    puts "ctrl_reset: gate level"
    set netlist [synthesize $folder]
    set gates [simulate $folder gates [list {*}[cell_models] $netlist]]

    return [expr {[dict get $rtl unknown] + [dict get $gates unknown]}]
}

# Run as the sign-off command
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] > 0} {
        set folder [lindex $::argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        puts stderr "ctrl_reset: no run folder given and SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {ctrl_reset::run $folder} result]} {
        puts stderr $result
        exit 1
    }
    puts "unknown_outputs = $result"
}
