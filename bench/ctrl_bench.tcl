# Sequencer testbench driver

namespace eval ctrl_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {bench/ctrl_bench.sv model/arbrix_pa.sv rtl/pa_ctrl.sv}
    variable parameters tests/cases/model_linear.txt
}

# Count the failures in a testbench log
# The closing line must be present and must agree with the FAIL lines above it, so a run that
# stopped early or printed a garbled summary is an error, never a pass.
proc ctrl_bench::summary {text} {
    set listed 0
    set summaries {}
    foreach line [split $text "\n"] {
        if {[regexp {^(FATAL|ERROR)} $line]} {
            error "ctrl_bench: the testbench stopped: $line"
        }
        if {[string match "FAIL *" $line]} {
            incr listed
        }
        if {[string match "ctrl_bench:*" $line]} {
            lappend summaries $line
        }
    }
    if {[llength $summaries] == 0} {
        error "ctrl_bench: no summary line, the testbench did not reach its end"
    }
    if {[llength $summaries] > 1} {
        error "ctrl_bench: [llength $summaries] summary lines"
    }
    set line [lindex $summaries 0]
    if {![regexp {^ctrl_bench: ([0-9]+) checks, ([0-9]+) failures$} $line -> checks failures]} {
        error "ctrl_bench: cannot read the summary '$line'"
    }
    if {$checks == 0} {
        error "ctrl_bench: the testbench made no checks"
    }
    if {$failures != $listed} {
        error "ctrl_bench: the summary counts $failures failures but $listed are listed"
    }
    return [dict create checks $checks failures $failures]
}

# Run a program and return its output, failing on a non-zero exit
proc ctrl_bench::program {what args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        error "ctrl_bench: $what failed ($code)\n$output"
    }
    return $output
}

# Compile the testbench with the model and the sequencer, then run it in the folder
proc ctrl_bench::run {folder {parameters ""}} {
    variable root
    variable sources
    if {$parameters eq ""} {
        set parameters [file join $root $::ctrl_bench::parameters]
    }
    set parameters [file normalize $parameters]
    set folder [file normalize $folder]
    file mkdir $folder
    set image [file join $folder ctrl_bench.vvp]
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }

    # Compile
    puts "ctrl_bench: compiling [join $sources {, }]"
    program "iverilog" iverilog -g2012 -o $image {*}$paths

    # Simulate in the run folder
    puts "ctrl_bench: running with [file tail $parameters] in $folder"
    set here [pwd]
    cd $folder
    set failed [catch {program "vvp" vvp -n $image +params=$parameters} output]
    cd $here
    set channel [open [file join $folder ctrl_bench.log] w]
    puts $channel $output
    close $channel
    if {$failed} {
        error $output
    }
    puts $output
    return [summary $output]
}

# Run as the sign-off command
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] > 0} {
        set folder [lindex $::argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        puts stderr "ctrl_bench: no run folder given and SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {ctrl_bench::run $folder} result]} {
        puts stderr $result
        exit 1
    }
    puts "failures = [dict get $result failures]"
}
