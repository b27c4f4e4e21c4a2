# Test-bus reading error from the testbus testbench
source [file join [file dirname [file normalize [info script]]] lib run.tcl]

set folder [run::folder $argv]
puts "testbus: reading [file join $folder testbus.txt]"
set table [measure::read_table [file join $folder testbus.txt]]
set windows [run::windows [file join $folder windows.txt]]
set times [measure::column $table time]
set forced {10 0.08 50 0.4 100 0.8}

# Compare each reading with twice the forced ENV, or with the gate node itself
set errors {}
foreach {percent envelope} $forced {
    foreach source {vdde vg} {
        set start [run::window $windows ${source}_$percent]
        set stop [expr {$start + 10e-9}]
        set reading [measure::mean $times [measure::column $table v(atb)] $start $stop]
        if {$source eq "vdde"} {
            set reference [expr {2.0 * $envelope}]
        } else {
            set reference [measure::mean $times [measure::column $table v(xpa.vg)] $start $stop]
        }
        set error [expr {100.0 * abs($reading - $reference) / $reference}]
        puts [format "testbus: %-4s at %3d%%: reading %.4f V, reference %.4f V, error %.2f%%" $source $percent $reading $reference $error]
        lappend errors $error
    }
}
run::figure atb_err_pct [lindex [measure::worst $errors] 0]
