source [file join [file dirname [file normalize [info script]]] model_lib.tcl]

set VREF_V 1.0               ;# regeneration law's reference input
set TOL_V 20e-6              ;# trip bisection resolution
set PEDESTAL_TOL_V 10e-6
set LIMIT_V 5e-3             ;# offset row's limit, the function check's trip point
set REPEATS 50
# The law is fitted at 3 and 10 mV. From about 30 mV up the delay falls
# faster than the law predicts, so 100 mV is printed as a check, not fitted.
set FITTED_V {3e-3 10e-3}
set PREDICTED_V 1e-3
set LARGE_V 100e-3
set COLUMN_CASES {{0 0} {1 0} {8 8} {9 8} {15 15} {16 15}}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "$name is not set"
    }
    return $::env($name)
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# One strobe of the comparator: its decision, or its results with the delay.
proc strobe {dv code test {vos 0.0} {delay 0}} {
    incr ::strobes
    set deck [::model::strobe_deck $::header $::netlist $dv $code $test $vos 6e-9 $delay]
    set results [::model::run_deck $deck $::dir [format strobe%03d $::strobes]]
    if {$delay} {
        return $results
    }
    ::model::decision $results
}

proc decide_input {code dv} {
    strobe $dv $code 0
}

proc decide_test {code vos} {
    strobe 0.0 $code 1 $vos
}

proc delay_at {trip overdrive} {
    set results [strobe [expr {$trip + $overdrive}] 16 0 0.0 1]
    set sign [expr {$overdrive > 0 ? 1 : -1}]
    if {[::model::decision $results] != $sign} {
        error "[format %+.0f [expr {$overdrive * 1e3}]] mV beyond the trip point: decision [::model::decision $results]"
    }
    lassign [::model::require $results {tclk tfall} "delay at $overdrive V"] tclk tfall
    expr {$tfall - $tclk}
}

proc main {} {
    global VREF_V TOL_V PEDESTAL_TOL_V LIMIT_V REPEATS FITTED_V PREDICTED_V LARGE_V COLUMN_CASES
    set start [clock milliseconds]
    set root [pwd]
    set ::header [::model::read_header [setting SIGNOFF_HEADER]]
    set ::netlist [setting SIGNOFF_NETLIST]
    if {![file isfile $::netlist]} {
        error "no netlist '$::netlist'"
    }
    set ::dir [file join [setting SIGNOFF_DIR] model]
    file mkdir $::dir
    set ::strobes 0
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : 1}]

    # TRIP POINTS AND STEP
    set trip_mid [::model::bisect_near {decide_input 16} 0.0 15e-3 $TOL_V]
    set trip_zero [::model::bisect_near {decide_input 0} [expr {$trip_mid - 14e-3}] 10e-3 $TOL_V]
    set step [expr {($trip_mid - $trip_zero) / 16.0}]
    if {!($step > 0)} {
        error "a lower code did not lower the trip point (step [expr {$step * 1e3}] mV)"
    }
    set trip_test [::model::bisect_near {decide_test 16} [expr {$trip_mid - 0.5 * $step}] 3e-3 $PEDESTAL_TOL_V]
    set pedestal [expr {($trip_mid - $trip_test) / $step}]
    figure trip_c16_mv [expr {$trip_mid * 1e3}]
    figure trip_c0_mv [expr {$trip_zero * 1e3}]
    figure step_mv [expr {$step * 1e3}]
    figure trip_test_c16_mv [expr {$trip_test * 1e3}]
    figure pedestal_steps $pedestal

    # DELAYS
    set points {}
    foreach v $FITTED_V {
        foreach sign {1 -1} {
            set overdrive [expr {$sign * $v}]
            set delay [delay_at $trip_mid $overdrive]
            lappend points [list $overdrive $delay]
            figure [format "delay_%s_%gmv_ns" [expr {$sign > 0 ? "pos" : "neg"}] [expr {$v * 1e3}]] [expr {$delay * 1e9}]
        }
    }
    lassign [::model::fit_regeneration $points $VREF_V] t0 tau
    figure t0_ns [expr {$t0 * 1e9}]
    figure tau_ns [expr {$tau * 1e9}]
    set measured [dict create]
    foreach v [list $PREDICTED_V $LARGE_V] {
        foreach sign {1 -1} {
            set name [format "%s_%gmv" [expr {$sign > 0 ? "pos" : "neg"}] [expr {$v * 1e3}]]
            dict set measured $name [delay_at $trip_mid [expr {$sign * $v}]]
            figure delay_${name}_ns [expr {[dict get $measured $name] * 1e9}]
        }
    }

    # NOISE
    set results [::model::run_deck [::model::noise_deck $::header $::netlist] $::dir noise]
    lassign [::model::require $results {tint noise} "noise deck"] tint noise
    if {!($tint > 0) || !($noise > 0)} {
        error "noise deck: integration time $tint s, noise $noise V"
    }
    figure t_int_ns [expr {$tint * 1e9}]
    figure noise_mv [expr {$noise * 1e3}]
    puts "echo: noise_mv is an estimate from .noise at the integration point, input pair only"

    # COLUMN
    set deck [::model::column_deck $::header $::netlist [file join $root spice lirmac_column.spice] $COLUMN_CASES]
    set results [::model::run_deck $deck $::dir column]
    set column_points {}
    set c 0
    foreach case $COLUMN_CASES {
        lassign [::model::require $results dv$c "column deck"] v
        lappend column_points [list {*}$case $v]
        puts [format "echo: column N %d, T %d: SUM - REF %.3f mV" {*}$case [expr {$v * 1e3}]]
        incr c
    }
    lassign [::model::fit_column $column_points] gain column_offset
    figure gain_mv [expr {$gain * 1e3}]
    figure column_offset_mv [expr {$column_offset * 1e3}]

    # MODEL IN ICARUS
    set parameters [dict create GAIN_V $gain COL_OFFSET_V $column_offset OFFSET_V $trip_mid STEP_V $step \
        PEDESTAL_STEPS $pedestal T0_S $t0 TAU_S $tau VREF_V $VREF_V NOISE_V $noise \
        LIMIT_V $LIMIT_V REPEATS $REPEATS SEED $seed]
    ::model::write_parameters [file join $::dir model.params] \
        "corner [setting SIGNOFF_CORNER] vdd [setting SIGNOFF_VDD] temp [setting SIGNOFF_TEMP]" $parameters
    set log [::model::run_model $root $::dir $parameters]
    set results [::model::read_model_log $log]

    set model_trip_mid [lindex [::model::require $results trip_c16 "model bench"] 0]
    set model_trip_zero [lindex [::model::require $results trip_c0 "model bench"] 0]
    if {abs($model_trip_mid - $trip_mid) > 2e-6 || abs($model_trip_zero - $trip_zero) > 2e-6} {
        error "the model's trip points ($model_trip_mid, $model_trip_zero V) are not the characterised ones"
    }
    # the model bench's overdrives are 1, 3, 10 and 100 mV (index 0 to 3)
    foreach v [list $PREDICTED_V $LARGE_V] index {0 3} {
        set pairs {}
        foreach sign {pos neg} value {1 -1} {
            lassign [::model::require $results [list decision_$sign$index delay_$sign$index] "model bench"] decision delay
            if {$decision != $value} {
                error "model: decision $decision at [expr {$v * 1e3}] mV beyond its trip point, sign $value"
            }
            set name [format "%s_%gmv" $sign [expr {$v * 1e3}]]
            figure model_delay_${name}_ns [expr {$delay * 1e9}]
            lappend pairs [list $delay [dict get $measured $name]]
        }
        set error_pct([expr {$v == $PREDICTED_V ? "predicted" : "large"}]) [::model::worst_error_pct $pairs]
    }
    figure delay_error_pct $error_pct(predicted)
    figure delay_error_100mv_pct $error_pct(large)
    puts [format "echo: t0 and tau fitted at %s mV beyond the trip point, both signs, with Vref %g V;\
        at %g and %g mV the model predicts and the transistors are measured" \
        [join [lmap v $FITTED_V {format %g [expr {$v * 1e3}]}] " and "] $VREF_V [expr {$PREDICTED_V * 1e3}] [expr {$LARGE_V * 1e3}]]

    lassign [::model::require $results {decisions missing errors margin_min} "model bench"] decisions missing errors margin
    set expected [expr {2 * 32 * $REPEATS}]
    if {$decisions != $expected} {
        error "model bench made $decisions main-function decisions, not $expected"
    }
    figure model_margin_mv [expr {$margin * 1e3}]
    figure model_missing $missing
    figure errors $errors
    puts [format "echo: errors counts wrong or missing decisions of the model, every N against thresholds N and N - 1,\
        %d times each, trip point at +%g and -%g mV, seeded noise %.3f mV rms" $REPEATS [expr {$LIMIT_V * 1e3}] \
        [expr {$LIMIT_V * 1e3}] [expr {$noise * 1e3}]]
    puts [format "echo: %d ngspice runs and one Icarus run in %.1f s" $::model::runs [expr {([clock milliseconds] - $start) / 1e3}]]
}

if {[catch main message]} {
    puts stderr "model.tcl: $message"
    exit 1
}
