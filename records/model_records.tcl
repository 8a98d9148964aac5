set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model_lib.tcl]

# The model bench's parameters that the records take over
set TAKEN {GAIN_V COL_OFFSET_V OFFSET_V STEP_V PEDESTAL_STEPS T0_S TAU_S VREF_V NOISE_V LIMIT_V SEED}
set REPEATS 200
set CYCLES 1000000
set STRESS_NOISE_V 1e-3

proc main {path} {
    global root TAKEN REPEATS CYCLES STRESS_NOISE_V
    lassign [::model::read_parameters $path $TAKEN] where all
    set parameters [dict create]
    foreach name $TAKEN {
        dict set parameters $name [dict get $all $name]
    }
    dict set parameters REPEATS $REPEATS
    dict set parameters CYCLES $CYCLES
    dict set parameters STRESS_NOISE_V $STRESS_NOISE_V
    set dir [file join $root build model_records [dict get $where corner]]
    file mkdir $dir
    set log [::model::run_model $root $dir $parameters lirmac_model_records]
    set results [::model::read_model_log $log]

    set mv {apply {{v} {format %.3f [expr {$v * 1e3}]}}}
    puts "Model records at [dict get $where corner], [dict get $where vdd] V, [dict get $where temp] C, parameters from $path"
    puts "Gain [{*}$mv [dict get $all GAIN_V]] mV a count, column offset [{*}$mv [dict get $all COL_OFFSET_V]] mV,\
        raw offset [{*}$mv [dict get $all OFFSET_V]] mV, noise [{*}$mv [dict get $all NOISE_V]] mV rms,\
        t0 [format %.4f [expr {[dict get $all T0_S] * 1e9}]] ns, tau [format %.4f [expr {[dict get $all TAU_S] * 1e9}]] ns"
    set trips [list [dict get $all OFFSET_V] [dict get $all LIMIT_V] [expr {-[dict get $all LIMIT_V]}]]
    set noises [list [dict get $all NOISE_V] $STRESS_NOISE_V]
    lassign [::model::require $results {linearity_decisions random_decisions} "records"] linear random
    puts ""
    puts "| trip point (mV) | noise (mV rms) | every N against every T: errors of [expr {int($linear)}] | worst margin (mV) | random sequence: errors of [expr {int($random)}] |"
    puts "|---|---|---|---|---|"
    for {set i 0} {$i < 6} {incr i} {
        set k [expr {$i % 3}]
        lassign [::model::require $results [list linearity_errors_$i random_errors_$i linearity_margin_$k] "records"] linear_errors random_errors margin
        if {![regexp -line "^FIRST_ONE $i: (.*)$" $log -> first]} {
            error "records: first N with DOUT = 1 of run $i missing"
        }
        set expected [lmap t [::model::names {} 16] {expr {$t + 1}}]
        set shape [expr {$first eq [join $expected] ? "" : " (first DOUT = 1 at N = $first)"}]
        puts "| [{*}$mv [lindex $trips $k]] | [{*}$mv [lindex $noises [expr {$i / 3}]]] | [expr {int($linear_errors)}]$shape |\
            [{*}$mv $margin] | [expr {int($random_errors)}] |"
    }
}

if {$argc != 1} {
    puts stderr "usage: tclsh records/model_records.tcl PARAMETER_FILE"
    exit 2
}
if {[catch {main [lindex $argv 0]} message]} {
    puts stderr "model_records.tcl: $message"
    exit 1
}
