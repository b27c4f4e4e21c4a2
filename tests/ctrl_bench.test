# Sequencer testbench and model parameter tests
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench ctrl_bench.tcl]
set cases [file join $here cases]

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Run the testbench in a fresh folder
proc run_bench {parameters} {
    set folder [makeDirectory ctrl_bench_run]
    try {
        return [ctrl_bench::run $folder $parameters]
    } finally {
        removeDirectory ctrl_bench_run
    }
}

# Read the summary of a log
test summary-pass {a clean log reads no failures} -body {
    ctrl_bench::summary [read_case ctrl_bench_pass.txt]
} -result {checks 128 failures 0}

test summary-two {two listed failures read as two} -body {
    dict get [ctrl_bench::summary [read_case ctrl_bench_two_failures.txt]] failures
} -result 2

test summary-truncated {a log without its summary fails} -body {
    ctrl_bench::summary [read_case ctrl_bench_truncated.txt]
} -returnCodes error -match glob -result {*did not reach its end*}

test summary-garbled {a summary that does not parse fails} -body {
    ctrl_bench::summary [read_case ctrl_bench_garbled.txt]
} -returnCodes error -match glob -result {*cannot read the summary*}

test summary-disagree {a summary that hides a listed failure fails} -body {
    ctrl_bench::summary [read_case ctrl_bench_disagree.txt]
} -returnCodes error -match glob -result {*counts 0 failures but 1 are listed*}

test summary-fatal {a model that stopped fails} -body {
    ctrl_bench::summary [read_case ctrl_bench_fatal.txt]
} -returnCodes error -match glob -result {*stopped*}

test summary-empty {an empty log fails} -body {
    ctrl_bench::summary ""
} -returnCodes error -match glob -result {*did not reach its end*}

# Run the whole testbench on the linear model
test bench-linear {the sequencer passes every check on the linear model} -body {
    run_bench [file join $cases model_linear.txt]
} -match glob -output * -result {checks * failures 0}

# Refuse broken parameter files
foreach {name file message} {
    missing  no_such_model.txt       {*cannot open parameter file*}
    swapped  model_keys_swapped.txt  {*expected 'loop_fn_hz VALUE'*}
    single   model_one_point.txt     {*1 table points, at least 2 needed*}
    falling  model_falling.txt       {*VDDE 0.4 V does not rise*}
    word     model_bad_row.txt       {*expected four numbers*}
    short    model_short.txt         {*holds 2 rows, not 3*}
} {
    test model-refuses-$name "the model refuses $file" -body {
        run_bench [file join $cases $file]
    } -returnCodes error -match glob -output * -result $message
}

test model-needs-plusarg {the model refuses to run without +params} -body {
    set folder [makeDirectory ctrl_bench_plain]
    set image [file join $folder ctrl_bench.vvp]
    set sources {}
    foreach source $ctrl_bench::sources {
        lappend sources [file join $ctrl_bench::root $source]
    }
    ctrl_bench::program iverilog iverilog -g2012 -o $image {*}$sources
    ctrl_bench::program vvp vvp -n $image
} -cleanup {
    removeDirectory ctrl_bench_plain
} -returnCodes error -match glob -result {*no parameter file*}

cleanupTests
