# pa_ctrl place and route

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]
set started [clock seconds]

# Stop with the reason
proc fail {message} {
    puts stderr "ctrl_flow: $message"
    exit 1
}

# Print progress
proc step {message} {
    global started
    puts "ctrl_flow: [format %3d [expr {[clock seconds] - $started}]] s  $message"
    flush stdout
}

# Choose the work folder
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name does not name a folder"
    }
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work
set log [file join $work flow.log]
set make [list make --no-print-directory -C $env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2]

# Run the stock flow
# Each stage is a make target of its own, so a failure names its stage.
foreach stage {synth floorplan place cts route finish} {
    step $stage
    if {[catch {exec {*}$make $stage >>& $log} message]} {
        puts stderr [exec tail -n 30 $log]
        fail "$stage failed, see $log"
    }
}

# Find the results and the corner libraries
if {[catch {exec {*}$make print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR \
        print-SLOW_LIB_FILES print-FAST_LIB_FILES print-SDC_FILE} printed]} {
    fail "cannot read the flow's variables: $printed"
}
if {[catch {flow::variables $printed {RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES SDC_FILE}} variables]} {
    fail $variables
}

# Count the routing violations
step "route report"
if {[catch {flow::route_violations [file join [dict get $variables LOG_DIR] 5_2_route.log] \
        [file join [dict get $variables REPORTS_DIR] 5_route_drc.rpt]} violations]} {
    fail $violations
}

# Time each corner in a session of its own
# One library at a time keeps the clock latency of one corner out of the other.
set env(FLOW_RESULTS) [dict get $variables RESULTS_DIR]
set env(FLOW_SDC) [dict get $variables SDC_FILE]
foreach corner {slow fast} {
    step "timing at the $corner corner"
    set liberty [dict get $variables [string toupper $corner]_LIB_FILES]
    if {[llength $liberty] != 1 || ![file exists $liberty]} {
        fail "no single $corner library: $liberty"
    }
    set env(FLOW_LIBERTY) $liberty
    set output [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -exit -threads 1 [file join $root flow sta.tcl] > $output 2>@1}]} {
        puts stderr [exec tail -n 30 $output]
        fail "timing at the $corner corner failed, see $output"
    }
    if {[catch {flow::timing_figures [flow::read_text $output]} figures]} {
        fail $figures
    }
    set slack($corner) [dict get $figures worst_slack_ns]
    step [format "%s: setup %.3f ns, hold %.3f ns on %s" $corner \
        [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns] [file tail $liberty]]
}
step "[dict get $figures cells] cells, [dict get $figures area_um2] um2 of cells"

# Print the figures
puts "slack_slow_ns = [flow::slack_text $slack(slow)]"
puts "slack_fast_ns = [flow::slack_text $slack(fast)]"
puts "route_violations = $violations"
