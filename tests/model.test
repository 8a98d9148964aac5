package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root benches model_lib.tcl]
file mkdir [file join $root build model_test]
configure -tmpdir [file join $root build model_test]

proc read_case {name} {
    set f [open [file join $::cases $name]]
    set text [read $f]
    close $f
    return $text
}

proc near {a b tol} {
    expr {abs($a - $b) <= $tol}
}

# REGENERATION FIT

test fit-regeneration-known {t0 and tau from delays on the law, both signs} -body {
    set points {}
    foreach v {10e-3 -10e-3 100e-3 -100e-3} {
        lappend points [list $v [::model::regeneration_delay 0.5e-9 80e-12 1.0 $v]]
    }
    lassign [::model::fit_regeneration $points 1.0] t0 tau
    list [near $t0 0.5e-9 1e-15] [near $tau 80e-12 1e-16]
} -result {1 1}

test fit-regeneration-prediction {the fit predicts the 1 mV delay of the law} -body {
    set points [list [list 10e-3 [expr {0.3e-9 + 0.1e-9 * log(100)}]] [list -100e-3 [expr {0.3e-9 + 0.1e-9 * log(10)}]]]
    lassign [::model::fit_regeneration $points 1.0] t0 tau
    near [::model::regeneration_delay $t0 $tau 1.0 -1e-3] [expr {0.3e-9 + 0.1e-9 * log(1000)}] 1e-15
} -result 1

test fit-regeneration-vref {another reference moves t0 alone} -body {
    set points [list [list 10e-3 0.8e-9] [list 100e-3 0.6e-9]]
    lassign [::model::fit_regeneration $points 1.0] t0_1 tau_1
    lassign [::model::fit_regeneration $points 0.1] t0_2 tau_2
    list [near $tau_1 $tau_2 1e-18] [near $t0_2 [expr {$t0_1 + $tau_1 * log(10)}] 1e-15]
} -result {1 1}

test fit-regeneration-inverted {delays that shrink with the input fail} -body {
    ::model::fit_regeneration {{10e-3 0.6e-9} {100e-3 0.8e-9}} 1.0
} -returnCodes error -match glob -result {delay does not grow*}

test fit-regeneration-one-overdrive {one overdrive alone gives no slope} -body {
    ::model::fit_regeneration {{10e-3 0.8e-9} {-10e-3 0.8e-9}} 1.0
} -returnCodes error -match glob -result {every x is the same*}

test fit-regeneration-zero {a zero overdrive fails} -body {
    ::model::fit_regeneration {{0 0.8e-9} {100e-3 0.6e-9}} 1.0
} -returnCodes error -match glob -result {*non-zero overdrive*}

test fit-regeneration-missing-delay {a point without its delay fails} -body {
    ::model::fit_regeneration {{10e-3} {100e-3 0.6e-9}} 1.0
} -returnCodes error -match glob -result {*positive delay*}

# COLUMN FIT

test fit-column-known {gain and a positive offset from N = T and T + 1} -body {
    set points {}
    foreach case {{0 0} {1 0} {8 8} {9 8} {15 15} {16 15}} {
        lassign $case n t
        lappend points [list $n $t [expr {($t + 0.5 - $n) * 33.5e-3 + 2.0e-3}]]
    }
    lassign [::model::fit_column $points] gain offset
    list [near $gain 33.5e-3 1e-12] [near $offset 2.0e-3 1e-12]
} -result {1 1}

test fit-column-negative-offset {a negative offset keeps its sign} -body {
    set points [list [list 8 8 [expr {0.5 * 28e-3 - 3e-3}]] [list 9 8 [expr {-0.5 * 28e-3 - 3e-3}]]]
    lassign [::model::fit_column $points] gain offset
    list [near $gain 28e-3 1e-12] [near $offset -3e-3 1e-12]
} -result {1 1}

test fit-column-half-unit-late {a line at common mode at N = T + 1 reads as half a count of offset} -body {
    set points {}
    foreach case {{0 0} {1 0} {8 8} {9 8}} {
        lassign $case n t
        lappend points [list $n $t [expr {($t + 1 - $n) * 33e-3}]]
    }
    lassign [::model::fit_column $points] gain offset
    near $offset 16.5e-3 1e-12
} -result 1

test fit-column-swapped {SUM - REF rising with N fails} -body {
    ::model::fit_column {{8 8 -16e-3} {9 8 16e-3}}
} -returnCodes error -match glob -result {*does not fall*}

test fit-column-garbled {a point without its value fails} -body {
    ::model::fit_column {{8 8} {9 8 -16e-3}}
} -returnCodes error -match glob -result {*is not N T volts}

# WORST DELAY ERROR

test worst-error-orders {the worst of two signs, in both orders} -body {
    lmap pairs {
        {{1.1e-9 1.0e-9} {0.95e-9 1.0e-9}} {{0.95e-9 1.0e-9} {1.1e-9 1.0e-9}}
        {{0.8e-9 1.0e-9} {1.05e-9 1.0e-9}} {{1.05e-9 1.0e-9} {0.8e-9 1.0e-9}}
    } {format %.6f [::model::worst_error_pct $pairs]}
} -result {10.000000 10.000000 20.000000 20.000000}

test worst-error-reference {the error is taken against the transistors} -body {
    format %.6f [::model::worst_error_pct {{2.0e-9 1.0e-9}}]
} -result 100.000000

test worst-error-empty {no delays fail} -body {
    ::model::worst_error_pct {}
} -returnCodes error -result {no delays to compare}

test worst-error-nonpositive {a missing delay (-1) fails} -body {
    ::model::worst_error_pct {{-1 1.0e-9}}
} -returnCodes error -match glob -result {*not two positive times}

# NGSPICE LOGS

test log-good {results of a good strobe log} -body {
    set r [::model::check_log [read_case model_strobe_good.log] good]
    list [dict get $r vop] [dict get $r von] [dict get $r vdd] [format %.5e [expr {[dict get $r tfall] - [dict get $r tclk]}]]
} -result {1.2 7.90804e-8 1.2 6.52577e-10}

test log-garbled {a garbled value fails} -body {
    ::model::check_log [read_case model_strobe_garbled.log] garbled
} -returnCodes error -match glob -result {garbled value for von*}

test log-failed {a log with an error fails, whatever it printed} -body {
    ::model::check_log [read_case model_strobe_failed.log] failed
} -returnCodes error -match glob -result {ngspice reported 'Error:'*}

test log-empty {a log without results fails} -body {
    ::model::check_log [read_case model_strobe_empty.log] empty
} -returnCodes error -match glob -result {no results*}

test log-required {a result that a step needs must be there} -body {
    ::model::require [::model::check_log [read_case model_strobe_good.log] good] {tclk noise} "noise deck"
} -returnCodes error -result {noise deck: result noise missing}

test run-deck-exit {a simulator that exits non-zero fails} -setup {
    set saved $::model::ngspice
    set ::model::ngspice false
    set dir [makeDirectory model_run]
} -body {
    ::model::run_deck "title\n.end\n" $dir exit
} -cleanup {
    set ::model::ngspice $saved
    removeDirectory model_run
} -returnCodes error -match glob -result {ngspice failed*}

test run-deck-missing-tool {a simulator that is not there fails} -setup {
    set saved $::model::ngspice
    set ::model::ngspice no_such_simulator
    set dir [makeDirectory model_run]
} -body {
    ::model::run_deck "title\n.end\n" $dir missing
} -cleanup {
    set ::model::ngspice $saved
    removeDirectory model_run
} -returnCodes error -match glob -result {ngspice failed*}

# DECISIONS

test decision-signs {OUTN low is +1, OUTP low is -1, mid-rail is 0} -body {
    list [::model::decision {vop 1.2 von 0.0 vdd 1.2}] [::model::decision {vop 0.0 von 1.2 vdd 1.2}] \
         [::model::decision {vop 0.6 von 0.58 vdd 1.2}]
} -result {1 -1 0}

test decision-none {both outputs high is no decision} -body {
    ::model::decision {vop 1.2 von 1.19 vdd 1.2}
} -returnCodes error -match glob -result {no decision*}

test decision-missing {a missing output fails} -body {
    ::model::decision {vop 1.2 vdd 1.2}
} -returnCodes error -result {result von missing}

# BISECTION

proc synthetic_decision {trip v} {
    expr {$v > $trip ? 1 : -1}
}

test bisect-known {the trip point of a synthetic comparator, either sign} -body {
    list [near [::model::bisect {synthetic_decision 1.234e-3} -0.05 0.05 20e-6] 1.234e-3 10e-6] \
         [near [::model::bisect_near {synthetic_decision -4.321e-3} 0.0 15e-3 20e-6] -4.321e-3 10e-6]
} -result {1 1}

test bisect-wide {a trip outside the narrow bracket is found in the wide one} -body {
    near [::model::bisect_near {synthetic_decision 30e-3} 0.0 15e-3 20e-6] 30e-3 10e-6
} -result 1

test bisect-swapped {decisions of the wrong sign fail} -body {
    ::model::bisect {apply {{v} {expr {$v > 0 ? -1 : 1}}}} -0.05 0.05 20e-6
} -returnCodes error -match glob -result {trip point not within*}

test bisect-balanced {a balanced latch is the trip only with clear decisions either side} -body {
    ::model::bisect {apply {{v} {expr {abs($v - 1e-3) < 1e-3 ? 0 : ($v > 1e-3 ? 1 : -1)}}}} -0.05 0.05 20e-6
} -returnCodes error -match glob -result {balanced decision*}

# HEADER AND DECKS

test header-good {the header's supply} -body {
    ::model::header_vdd [::model::read_header [file join $cases model_header_good.spice]]
} -result 1.2

test header-notemp {a header without .temp fails} -body {
    ::model::read_header [file join $cases model_header_notemp.spice]
} -returnCodes error -match glob -result {*no .temp or .param vdd line}

test header-missing {a missing header fails} -body {
    ::model::read_header [file join $cases model_no_such_header.spice]
} -returnCodes error -match glob -result {no header file*}

test strobe-deck-sign {INP is VCM + dv/2 and the code's bits are on T0..T4} -body {
    set deck [::model::strobe_deck [read_case model_header_good.spice] cells.spice -1e-3 16 1 2e-3]
    list [regexp -line {^VP INPS 0 \{vcm\+dv/2\}$} $deck] [regexp -line {^\.param dv=-0\.001 vos=0\.002 test=1 t0=0 t1=0 t2=0 t3=0 t4=1$} $deck] \
         [regexp -line {^XC CLKC INPC INN } $deck]
} -result {1 1 1}

test column-deck-cases {each cycle selects N rows and the bits of T} -body {
    set deck [::model::column_deck [read_case model_header_good.spice] cells.spice column.spice {{2 5} {0 0}}]
    list [regexp -line {^vrwl1 rwl1_s 0 PWL\(0 0 20\.6n 0 20\.7n \{vdd\} 30\.9n \{vdd\} 31n 0\)$} $deck] \
         [regexp -line {^vrwl2 rwl2_s 0 PWL\(0 0\)$} $deck] \
         [regexp -line {^vte1 te1_s 0 PWL\(0 0\)$} $deck] \
         [regexp -line {^vte2 te2_s 0 PWL\(0 0 20\.6n} $deck] \
         [regexp -line {^meas tran dv1 find d at=49\.9n$} $deck]
} -result {1 1 1 1 1}

# PARAMETER FILES

test parameters-good {a parameter file reads back as written} -setup {
    set dir [makeDirectory model_params]
} -body {
    lassign [::model::read_parameters [file join $cases model_params_good.txt] {GAIN_V NOISE_V}] where parameters
    ::model::write_parameters [file join $dir again.params] "corner [dict get $where corner] vdd 1.2 temp 27" $parameters
    lassign [::model::read_parameters [file join $dir again.params] {}] where_again again
    list [dict get $where corner] [dict get $where temp] [dict get $parameters NOISE_V] [expr {$again eq $parameters}]
} -cleanup {
    removeDirectory model_params
} -result {tt 27 0.000150029 1}

test parameters-garbled {a value with a unit after it fails} -body {
    ::model::read_parameters [file join $cases model_params_garbled.txt] {}
} -returnCodes error -match glob -result {*'TAU_S 7.66e-11 s' is not a name and a number}

test parameters-missing {a required parameter that is not there fails} -body {
    ::model::read_parameters [file join $cases model_params_missing.txt] {GAIN_V NOISE_V}
} -returnCodes error -match glob -result {*NOISE_V missing}

test parameters-no-file {a missing file fails} -body {
    ::model::read_parameters [file join $cases model_no_such.params] {}
} -returnCodes error -match glob -result {no parameter file*}

# MODEL BENCH IN ICARUS

proc model_run {name parameters} {
    set dir [makeDirectory $name]
    set defaults [dict create GAIN_V 33.6e-3 COL_OFFSET_V 0.0 OFFSET_V 1.0e-3 STEP_V 0.4e-3 PEDESTAL_STEPS 0.5 \
        T0_S 0.5e-9 TAU_S 80e-12 VREF_V 1.0 NOISE_V 0.0 LIMIT_V 5e-3 REPEATS 2 SEED 1]
    ::model::read_model_log [::model::run_model $::root $dir [dict merge $defaults $parameters]]
}

test model-law {the model's trip points and its delay at 1 mV follow its equations} -body {
    set r [model_run model_law {}]
    list [near [dict get $r trip_c16] 1.0e-3 1e-6] [near [dict get $r trip_c0] [expr {1.0e-3 - 16 * 0.4e-3}] 1e-6] \
         [near [dict get $r delay_pos0] [expr {0.5e-9 + 80e-12 * log(1000)}] 1e-13] \
         [near [dict get $r delay_neg1] [expr {0.5e-9 + 80e-12 * log(1 / 3e-3)}] 1e-13] \
         [near [dict get $r delay_pos3] [expr {0.5e-9 + 80e-12 * log(10)}] 1e-13] \
         {*}[lmap name {decision_pos0 decision_neg0 errors decisions} {expr {int([dict get $r $name])}}]
} -cleanup {
    removeDirectory model_law
} -result {1 1 1 1 1 1 -1 0 128}

test model-late-threshold {half a count of column offset fails at the positive trip point} -body {
    set r [model_run model_late {COL_OFFSET_V 16.8e-3}]
    lmap name {errors_high errors_low} {expr {int([dict get $r $name])}}
} -cleanup {
    removeDirectory model_late
} -result {32 0}

test model-early-threshold {minus half a count fails at the negative trip point} -body {
    set r [model_run model_early {COL_OFFSET_V -16.8e-3}]
    lmap name {errors_high errors_low} {expr {int([dict get $r $name])}}
} -cleanup {
    removeDirectory model_early
} -result {0 32}

test model-log-unfinished {a model log without its closing line fails} -body {
    ::model::read_model_log [read_case model_bench_unfinished.log]
} -returnCodes error -result {the model bench did not finish}

test model-missing-tool {a missing Icarus fails} -setup {
    set saved $::model::iverilog
    set ::model::iverilog no_such_compiler
    set dir [makeDirectory model_tool]
} -body {
    ::model::run_model $root $dir {GAIN_V 33.6e-3}
} -cleanup {
    set ::model::iverilog $saved
    removeDirectory model_tool
} -returnCodes error -match glob -result {iverilog failed*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
