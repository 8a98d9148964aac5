package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root records yield.tcl]
file mkdir [file join $root build yield_test]
configure -tmpdir [file join $root build yield_test] {*}$argv

# A walk run with both benches at the twelve points; WEIGHT gives each
# point's weight, and a point named in BAD gets the line LINE instead.
proc walk_run {name weight {bad {}} {line ""}} {
    set run [makeDirectory $name]
    foreach bench {offset_p offset_m} {
        foreach point $::yield::POINTS {
            lassign $point corner vdd temp
            set dir [file join $run spec $bench ${corner}_temp_${temp}_vdd_$vdd]
            file mkdir $dir
            set f [open [file join $dir command.log] w]
            puts $f "step_mv = 0.9"
            puts $f "step_trim_point_mv = [expr {$corner eq "ss" ? 0.85 : 1.0}]"
            if {$point eq $bad} {
                puts $f $line
            } else {
                puts $f "weight = $weight"
            }
            close $f
        }
    }
    return $run
}

test worst-weight-1 {the weight further from 1, in both orders} {
    list [::yield::worst_weight {0.8 1.3}] [::yield::worst_weight {1.3 0.8}] \
         [::yield::worst_weight {0.6 1.1}] [::yield::worst_weight {1.1 0.6}]
} {1.3 1.3 0.6 0.6}

test worst-weight-2 {a weight that is not positive fails} -body {
    ::yield::worst_weight {1.0 -0.2}
} -returnCodes error -match glob -result {*not positive*}

test macro-1 {the macro's fraction of eight columns} {
    format %.6f [::yield::macro_fraction 0.01 8]
} 0.077255

test walk-1 {twelve weights in point order and the smallest step} {
    lassign [::yield::read_walk [walk_run good 0.7]] weights step
    list [llength $weights] [lindex $weights 0] $step
} {12 0.7 0.85}

test walk-2 {a missing point folder fails} -body {
    set run [walk_run missing 0.7]
    file delete -force [file join $run spec offset_m ff_temp_125_vdd_1.32]
    ::yield::read_walk $run
} -returnCodes error -match glob -result {0 folders for ff, 1.32 V, 125 C*}

test walk-3 {a garbled weight fails} -body {
    ::yield::read_walk [walk_run garbled 0.7 {ss 1.0 -40} "weight = 0.7x"]
} -returnCodes error -match glob -result {*is not a number*}

test walk-4 {a missing weight fails} -body {
    ::yield::read_walk [walk_run noweight 0.7 {tt 1.32 125} "step = 1"]
} -returnCodes error -match glob -result {*has no line 'weight = number'*}

test batch-1 {a batch log without a figure fails} -body {
    ::yield::add_batch [dict create] "dies = 1000\nover = 2\nsaturated = 0\n"
} -returnCodes error -match glob -result {*'unfinished = ...' line, found 0*}

test params-1 {the parameter file holds the twelve weights in order} {
    set path [makeFile {} params.svh]
    ::yield::write_params $path 3.0 1.0 0.2 {0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6}
    set f [open $path]
    set text [read $f]
    close $f
    list [regexp {SIGMA_V = 3\.000000e-03;} $text] [regexp {11: return 1\.60000;} $text] [regexp {0: return 0\.50000;} $text]
} {1 1 1}

cleanupTests
