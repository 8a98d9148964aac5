package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim production_trim.tcl]
set cases [file join $root tests cases]
configure -tmpdir [file join $root build] {*}$argv

proc case_text {name} {
    set f [open [file join $::cases $name]]
    set text [read $f]
    close $f
    return $text
}

# A noiseless comparator whose trip point is trip volts.
proc planted {trip v} {
    expr {$v > $trip ? 1 : -1}
}

# SIMULATION SET-UP
# Nominal devices, schematic comparator and trim from `make netlist`, and the
# kit's compact models loaded as signoff loads them.
set work [makeDirectory trim_work]
set f [open [file join $work .spiceinit] w]
puts $f "set num_threads=1"
foreach model {psp103 r3_cmc mosvar} {
    puts $f "osdi $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
}
close $f
set env(SPICE_USERINIT_DIR) $work

set header_path [file join $work header.spice]
set f [open $header_path w]
puts -nonewline $f [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [case_text trim_header_tt.spice]]
close $f

set cells [file join $work cells.spice]
set out [open $cells w]
foreach cell {lirmac_comp lirmac_trim} {
    set f [open [file join $root build xschem $cell.spice]]
    foreach line [split [read $f] \n] {
        if {[string trim $line] ne ".end"} {
            puts $out $line
        }
    }
    close $f
}
close $out

proc nominal {vos} {
    dict create header [::trim::read_header $::header_path 1.2 27] netlist $::cells \
        workdir $::work vos $vos
}

# OFFSET MEASUREMENT
# A planted series offset at the comparator's input moves the trip point by
# exactly its own value, the other way.
test trim-1.1 {trip point follows a planted offset of either sign} -body {
    set up [::trim::trip [nominal 3e-3] 16 1 -3e-3 1.5e-3 20e-6]
    set down [::trim::trip [nominal -3e-3] 16 1 3e-3 1.5e-3 20e-6]
    list [expr {$up < -2e-3}] [expr {$down > 2e-3}] [expr {abs(($down - $up) - 6e-3) < 0.1e-3}]
} -result {1 1 1}

test trim-1.2 {bisection finds a planted trip of either sign} -body {
    set found {}
    foreach trip {3.7e-3 -3.7e-3 0.2e-3 -11.9e-3} {
        lappend found [expr {abs([::trim::bisect [list planted $trip] -0.05 0.05 10e-6] - $trip) <= 5e-6}]
    }
    set found
} -result {1 1 1 1}

test trim-1.3 {a comparator decided the wrong way round fails} -body {
    ::trim::bisect {apply {{v} {expr {-[planted 2e-3 $v]}}}} -0.05 0.05 10e-6
} -returnCodes error -match glob -result {trip point not within*}

test trim-1.4 {a trip outside the bracket fails} -body {
    ::trim::bisect [list planted 60e-3] -0.05 0.05 10e-6
} -returnCodes error -match glob -result {trip point not within*}

# RESULT FILES
test trim-2.1 {a strobe log gives its decision} -body {
    set results [::trim::read_results [file join $cases trim_strobe_good.log]]
    set swapped [dict merge $results [dict create vop [dict get $results von] von [dict get $results vop]]]
    list [::trim::decision $results] [::trim::decision $swapped]
} -result {-1 1}

test trim-2.2 {a missing result file fails} -body {
    ::trim::read_results [file join $cases trim_strobe_missing.log]
} -returnCodes error -match glob -result {no result file*}

test trim-2.3 {a garbled result file fails} -body {
    ::trim::read_results [file join $cases trim_strobe_garbled.log]
} -returnCodes error -match glob -result {garbled value for von*}

test trim-2.4 {an aborted run fails even with results} -body {
    ::trim::read_results [file join $cases trim_strobe_aborted.log]
} -returnCodes error -match glob -result {ngspice reported*}

test trim-2.5 {a result missing from a strobe fails} -body {
    ::trim::decision [dict create vop 1.2 vdd 1.2]
} -returnCodes error -result {result von missing}

test trim-2.6 {outputs both high are no decision} -body {
    ::trim::decision [dict create vop 1.2 von 1.19 vdd 1.2]
} -returnCodes error -match glob -result {no decision*}

test trim-2.7 {a search log gives its code, flag and strobe count} -body {
    ::trim::search_outcome [::trim::read_results [file join $cases trim_search_good.log]]
} -result {code 18 saturated 0 strobes 186}

test trim-2.8 {the stop at done ends a search run without an error} -body {
    dict get [::trim::search_outcome [::trim::read_results [file join $cases trim_search_stopped.log]]] code
} -result 18

test trim-2.9 {a run that stopped for another reason fails} -body {
    ::trim::read_results [file join $cases trim_search_failed.log]
} -returnCodes error -match glob -result {ngspice reported 'doAnalyses'*}

test trim-2.10 {a code bit between the rails fails} -body {
    ::trim::search_outcome [::trim::read_results [file join $cases trim_search_midlevel.log]]
} -returnCodes error -match glob -result {code2 at 0.610 V is no logic level}

test trim-2.11 {a search that did not finish fails} -body {
    ::trim::search_outcome [::trim::parse_results [case_text trim_search_unfinished.log]]
} -returnCodes error -match glob -result {the sequencer did not finish*}

test trim-2.12 {TRIM that differs from the code fails} -body {
    ::trim::search_outcome [::trim::read_results [file join $cases trim_search_trim_differs.log]]
} -returnCodes error -result {TRIM 16 differs from the code 18 presented with done}

test trim-2.13 {a missing noise figure fails} -body {
    ::trim::echoed [file join $cases trim_strobe_good.log] noise_mv
} -returnCodes error -match glob -result {*has 0 lines 'noise_mv = ...', not one}

test trim-2.14 {a header without its supply line fails} -body {
    set path [file join $work header_novdd.spice]
    set f [open $path w]
    puts $f [regsub -all -line {^\.param vdd.*$} [case_text trim_header_tt.spice] {}]
    close $f
    ::trim::read_header $path 1.2 27
} -returnCodes error -match glob -result {header * has no .temp or .param vdd line}

# NOISE
test trim-3.1 {seeded noise repeats and has its sigma} -body {
    set first [::trim::noise_sequence 7 0.2e-3 4000]
    set again [::trim::noise_sequence 7 0.2e-3 4000]
    set other [::trim::noise_sequence 8 0.2e-3 4000]
    set sum 0.0
    set squares 0.0
    foreach v $first {
        set sum [expr {$sum + $v}]
        set squares [expr {$squares + $v * $v}]
    }
    set mean [expr {$sum / 4000}]
    set sigma [expr {sqrt($squares / 4000 - $mean * $mean)}]
    list [expr {$first eq $again}] [expr {$first ne $other}] [llength $first] \
        [expr {abs($sigma - 0.2e-3) < 0.02e-3}] [expr {abs($mean) < 0.02e-3}]
} -result {1 1 4000 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
