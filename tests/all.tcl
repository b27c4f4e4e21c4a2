# Arbrix test runner
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] arbrix-tests-[pid]]
file mkdir $scratch
::tcltest::configure -tmpdir $scratch -testdir $here -file *.test -singleproc 1 -verbose {start pass skip error}
puts "Running the measurement tests in $here"

# Keep the running counts, which runAllTests clears when it finishes
proc ::tcltest::cleanupTestsHook {} {
    foreach kind {Total Passed Skipped Failed} {
        set ::arbrix_count($kind) [expr {max($::arbrix_count($kind), $::tcltest::numTests($kind))}]
    }
}
array set ::arbrix_count {Total 0 Passed 0 Skipped 0 Failed 0}
::tcltest::runAllTests

file delete -force $scratch
puts "$::arbrix_count(Passed) passed, $::arbrix_count(Failed) failed, $::arbrix_count(Skipped) skipped"
exit [expr {$::arbrix_count(Failed) > 0}]
