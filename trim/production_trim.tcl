package require Tcl 8.6

# The comparator's decision, the trip-point bisection and the reading of a
# run's results are the model bench's own procedures.
source [file join [file dirname [file dirname [file normalize [info script]]]] benches model_lib.tcl]
interp alias {} ::trim::decision {} ::model::decision
interp alias {} ::trim::bisect {} ::model::bisect
interp alias {} ::trim::parse_results {} ::model::parse_results

namespace eval ::trim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable ngspice [expr {[info exists ::env(NGSPICE)] ? $::env(NGSPICE) : "ngspice"}]
    variable runs 0                 ;# ngspice runs made by this process

    # TRIM CONDITIONS
    variable trim_vdd 1.2
    variable trim_temp 27
    variable period 5e-9            ;# test clock, one strobe a period
    variable max_strobes 1000       ;# a search that has not finished by then fails
    variable tolerance 10e-6        ;# bisection resolution of a trip point
    variable state_tolerance 20e-6  ;# the same for the trip after a 0
    variable run_limit 900          ;# seconds, one ngspice run
}

# DECK TEXT

proc ::trim::read_header {path {vdd {}} {temp {}}} {
    if {$path eq "" || ![file isfile $path]} {
        error "no header file '$path'"
    }
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp -line {^\.temp\s} $text] || ![regexp -line {^\.param\s+vdd\s*=} $text]} {
        error "header $path has no .temp or .param vdd line"
    }
    if {$temp ne ""} {
        regsub -all -line {^\.temp\s.*$} $text ".temp $temp" text
    }
    if {$vdd ne ""} {
        regsub -all -line {^\.param\s+vdd\s*=.*$} $text ".param vdd=$vdd" text
    }
    return $text
}

proc ::trim::header_seed {text} {
    if {![regexp -line {^\.option.*\mseed\s*=\s*(\d+)} $text -> seed]} {
        error "header has no .option seed"
    }
    return $seed
}

# Comparator, trim, output loads and the DOUT latch, the same text in every
# deck. Mismatch is drawn instance by instance in netlist order, so only
# sources and XSPICE devices may follow or differ between decks.
proc ::trim::circuit {} {
    return {* COMPARATOR AND TRIM
XC CLKC INPC INN DIP DIN OUTP OUTN VDD 0 lirmac_comp
XT DIP DIN T0 T1 T2 T3 T4 TEST INP INN VDD 0 lirmac_trim
CP INP 0 700f
CN INN 0 700f
RP INPS INP 500
RN INNS INN 500
RC CLKS CLKC 200
RT0 T0S T0 200
RT1 T1S T1 200
RT2 T2S T2 200
RT3 T3S T3 200
RT4 T4S T4 200
RTE TES TEST 200
RS VDDS VDD 1

* OUTPUT LOADS
CLP OUTP 0 10f
CLN OUTN 0 10f

* DECISION AND DOUT LATCH
XOPB OPB OUTP VDD 0 sg13g2_inv_4
XONB ONB OUTN VDD 0 sg13g2_inv_4
XDEC DECN OPB ONB VDD 0 sg13g2_xnor2_1
XSRQB QB ONB Q VDD 0 sg13g2_nor2_2
XSRQ Q OPB QB VDD 0 sg13g2_nor2_1
XDOUT DOUT OPB QB VDD 0 sg13g2_nor2_2
CDOUT DOUT 0 10f
}
}

proc ::trim::preamble {title header netlist} {
    return [join [list $title $header \
        ".include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
        ".include $netlist" "" [circuit]] \n]
}

# One strobe at a fixed code, as the offset bench makes it: VCM +- dv/2,
# CLKC rising at 0.5 ns, outputs read at the end of the run. The DOUT latch
# starts in the state that the previous decision (last) leaves, so a latch
# that loaded OUTP and OUTN by its state would show as hysteresis. Left to
# itself the operating point picks either state. Without the inverters'
# outputs in the nodeset it fell back to gmin stepping and left the latch
# at mid-rail.
proc ::trim::strobe_deck {header netlist dv code test vos last} {
    set vdd [header_vdd $header]
    set lines [list [preamble "lirmac production trim, one strobe" $header $netlist]]
    lappend lines [format {.nodeset v(q)=%s v(qb)=%s v(dout)=%s v(opb)=0 v(onb)=0} \
        [expr {$last ? $vdd : 0}] [expr {$last ? 0 : $vdd}] [expr {$last ? $vdd : 0}]]
    lappend lines "* SOURCES" \
        [format {.param dv=%.9g vos=%.9g} $dv $vos] \
        {VS VDDS 0 {vdd}} \
        {VP INPS 0 {vcm+dv/2}} \
        {VN INNS 0 {vcm-dv/2}} \
        {VOS INPC INP {vos}} \
        {VC CLKS 0 PWL(0 0 0.5n 0 0.6n {vdd})} \
        [format {VTE TES 0 %s} [expr {$test ? "{vdd}" : 0}]]
    for {set k 0} {$k < 5} {incr k} {
        lappend lines [format {VT%d T%dS 0 %s} $k $k [expr {($code >> $k) & 1 ? "{vdd}" : 0}]]
    }
    lappend lines "" .control "set num_threads=1" "save v(outp) v(outn) v(q)" "tran 20p 4.5n" \
        "let n = length(v(outp)) - 1" \
        "let vop = v(outp)\[n\]" \
        "let von = v(outn)\[n\]" \
        {echo "RESULT vop = $&vop"} \
        {echo "RESULT von = $&von"} \
        "let vq = v(q)\[0\]" \
        {echo "RESULT q0 = $&vq"} \
        "echo \"RESULT vdd = $vdd\"" \
        .endc .end
    return "[join $lines \n]\n"
}

proc ::trim::header_vdd {header} {
    if {![regexp -line {^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$} $header -> vdd] || ![string is double -strict $vdd]} {
        error "no numeric .param vdd in the header"
    }
    return $vdd
}

# The search: the sequencer in Icarus against the comparator, a test clock
# of one strobe a period. CLK rises at (k + 1/2) period and falls, with the
# strobe, at k period. The run stops 1 ns after done rises.
proc ::trim::search_deck {header netlist vvp noise vos} {
    variable period
    variable max_strobes
    set vdd [header_vdd $header]
    set half [expr {$vdd / 2.0}]
    set tstop [expr {($max_strobes + 8) * $period}]
    set high [expr {$period / 2.0 - 100e-12}]
    set lines [list [preamble "lirmac production trim, sequencer search" $header $netlist]]
    lappend lines "* SOURCES" \
        {VS VDDS 0 {vdd}} \
        {VP INPS 0 {vcm}} \
        {VN INNS 0 {vcm}} \
        "VOS INPC INP PWL([pwl_text $noise $vos])" \
        [format {VC CLKS 0 PULSE(0 {vdd} %.6g 100p 100p %.6g %.6g)} $period $high $period] \
        [format {VCLK CLK 0 PULSE(0 {vdd} %.6g 100p 100p %.6g %.6g)} [expr {$period / 2.0}] $high $period] \
        {VRST RST 0 PWL(0 0 1n 0 1.1n {vdd})} \
        [format {VSTART START 0 PWL(0 0 %.6g 0 %.6g {vdd} %.6g {vdd} %.6g 0)} \
            [expr {1.1 * $period}] [expr {1.1 * $period + 100e-12}] \
            [expr {2.1 * $period}] [expr {2.1 * $period + 100e-12}]] \
        "" \
        "* SEQUENCER" \
        "AIN \[CLK RST START DOUT\] \[dclk drst dstart ddout\] tobits" \
        "ASEQ \[dclk drst dstart ddout\] \[dtest dtrim4 dtrim3 dtrim2 dtrim1 dtrim0\
            dcode4 dcode3 dcode2 dcode1 dcode0 ddone dsat\] seq" \
        "ADRV \[dtest dtrim4 dtrim3 dtrim2 dtrim1 dtrim0\] \[TES T4S T3S T2S T1S T0S\] pins" \
        "AOBS \[dcode4 dcode3 dcode2 dcode1 dcode0 ddone dsat ddonelate\]\
            \[CODE4 CODE3 CODE2 CODE1 CODE0 DONE SAT DONELATE\] pins" \
        "ALATE ddone ddonelate late" \
        [format {.model tobits adc_bridge(in_low=%.6g in_high=%.6g rise_delay=1p fall_delay=1p)} $half $half] \
        ".model seq d_cosim(simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=1p)" \
        {.model pins dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)} \
        {.model late d_buffer(rise_delay=1n fall_delay=1n)} \
        "" .control "set num_threads=1" \
        "* XSPICE lowers trtol to 1 in a deck with A devices. The strobe decks'" \
        "* default of 7 is set back, which takes a third less time." \
        "set xtrtol=7" \
        "save v(done) v(sat) v(donelate) v(code4) v(code3) v(code2) v(code1) v(code0)\
            v(t4) v(t3) v(t2) v(t1) v(t0) v(test)" \
        [format {stop when v(donelate) > %.6g} $half] \
        [format {tran 20p %.6g 0 100p} $tstop] \
        "let n = length(v(done)) - 1"
    foreach node {done sat code4 code3 code2 code1 code0 t4 t3 t2 t1 t0 test} {
        lappend lines "let v_$node = v($node)\[n\]" [format {echo "RESULT %s = $&v_%s"} $node $node]
    }
    lappend lines [format {meas tran ttest when v(test)=%.6g rise=1} $half] \
        [format {meas tran tdone when v(done)=%.6g rise=1} $half] \
        {echo "RESULT ttest = $&ttest"} \
        {echo "RESULT tdone = $&tdone"} \
        "echo \"RESULT vdd = $vdd\"" .endc .end
    return "[join $lines \n]\n"
}

# NOISE

# Input noise as a seeded sequence of Gaussian values.
proc ::trim::noise_sequence {seed sigma count} {
    expr {srand($seed)}
    set values {}
    while {[llength $values] < $count} {
        set u1 [expr {1.0 - rand()}]
        set u2 [expr {rand()}]
        set r [expr {$sigma * sqrt(-2.0 * log($u1))}]
        lappend values [expr {$r * cos(6.283185307179586 * $u2)}] [expr {$r * sin(6.283185307179586 * $u2)}]
    }
    return [lrange $values 0 [expr {$count - 1}]]
}

# The planted offset plus one noise value a strobe. Each value is set 0.3 ns
# after CLK rises, while the comparator is in reset.
proc ::trim::pwl_text {noise vos} {
    variable period
    set points [list 0 [format %.6g $vos]]
    set previous $vos
    set k 0
    foreach value $noise {
        set t [expr {($k + 0.5) * $period + 300e-12}]
        set v [expr {$vos + $value}]
        lappend points [format %.6g $t] [format %.6g $previous] \
            [format %.6g [expr {$t + 50e-12}]] [format %.6g $v]
        set previous $v
        incr k
    }
    set text {}
    foreach {t v} $points {
        append text "\n+ $t $v"
    }
    return "$text\n+ "
}

# The comparator's .noise estimate at the given header's corner: the noise
# bench's own deck, after the run's header and cells.
proc ::trim::noise_deck {header netlist} {
    variable root
    set path [file join $root benches noise.sp]
    if {![file isfile $path]} {
        error "no noise deck $path"
    }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    return [join [list "lirmac production trim, noise estimate" $header ".include $netlist" \
        {*}[lrange $lines 1 end]] \n]
}

# RUNS AND RESULTS

proc ::trim::run_deck {deck workdir tag} {
    return [read_results [run $deck $workdir $tag]]
}

# Runs one deck in workdir and returns its log's path. A non-zero exit or a
# time-out raises.
proc ::trim::run {deck workdir tag} {
    variable ngspice
    variable runs
    variable run_limit
    incr runs
    set path [file join $workdir $tag.sp]
    set log [file join $workdir $tag.log]
    set f [open $path w]
    puts -nonewline $f $deck
    close $f
    set here [pwd]
    cd $workdir
    set status [catch {exec timeout $run_limit $ngspice -b $tag.sp >& $tag.log} message]
    cd $here
    if {$status} {
        error "ngspice failed on $path: $message"
    }
    return $log
}

proc ::trim::read_results {log} {
    if {![file isfile $log]} {
        error "no result file $log"
    }
    set f [open $log]
    set text [read $f]
    close $f
    # The search's stop at done reports a doAnalyses line, which carries the
    # last message of the time-step control whatever it was, so the line right
    # after the stop is not read.
    regsub -all -line {^\d+: condition met: stop\s+when v\(donelate\).*\n\s*doAnalyses: .*$} $text {} checked
    ::model::check_log $checked $log
}

proc ::trim::require {results args} {
    foreach name $args {
        if {![dict exists $results $name]} {
            error "result $name missing"
        }
    }
}

# A logic level read from an analog copy: within 10 % of a rail, else it
# raises.
proc ::trim::level {results name} {
    require $results $name vdd
    set v [dict get $results $name]
    set vdd [dict get $results vdd]
    if {abs($v) < 0.1 * $vdd} {
        return 0
    }
    if {abs($v - $vdd) < 0.1 * $vdd} {
        return 1
    }
    error "$name at [format %.3f $v] V is no logic level"
}

# The code, saturated flag and strobe count that a search run ended with.
# Done must be high, TEST low and TRIM equal to the code.
proc ::trim::search_outcome {results} {
    variable period
    foreach name {done sat test} {
        set $name [level $results $name]
    }
    if {!$done} {
        error "the sequencer did not finish within $::trim::max_strobes strobes"
    }
    if {$test} {
        error "TEST still high after done"
    }
    set code 0
    set trim 0
    for {set k 4} {$k >= 0} {incr k -1} {
        set code [expr {2 * $code + [level $results code$k]}]
        set trim [expr {2 * $trim + [level $results t$k]}]
    }
    if {$trim != $code} {
        error "TRIM $trim differs from the code $code presented with done"
    }
    require $results ttest tdone
    set strobes [expr {round(([dict get $results tdone] - [dict get $results ttest]) / $period)}]
    return [dict create code $code saturated $sat strobes $strobes]
}

# TRIP POINT

# A comparator sample is a dict: header, netlist, workdir, vos. The latch
# must have started in the state asked for.
proc ::trim::decide {sample code test last dv} {
    variable runs
    set deck [strobe_deck [dict get $sample header] [dict get $sample netlist] $dv $code $test \
        [dict get $sample vos] $last]
    set results [run_deck $deck [dict get $sample workdir] [format strobe%04d [expr {$runs + 1}]]]
    if {[level $results q0] != $last} {
        error "the DOUT latch did not start as after a decision of $last"
    }
    return [decision $results]
}

# Trip point V(INP) - V(INN) at a code, TEST off, after a decision of last,
# bracketed first within center +- half and then within +-50 mV.
proc ::trim::trip {sample code last center half tolerance} {
    set decide [list ::trim::decide $sample $code 0 $last]
    set lo [expr {$center - $half}]
    set hi [expr {$center + $half}]
    set dlo [{*}$decide $lo]
    set dhi [{*}$decide $hi]
    if {$dlo == -1 && $dhi == 1} {
        return [bisect $decide $lo $hi $tolerance $dlo $dhi]
    }
    return [bisect $decide -0.05 0.05 $tolerance]
}

# PRODUCTION TRIM

# Options: -header -netlist -workdir (required), -rtl, -vos (a planted
# offset in volts), -noise_mv (else the .noise estimate). Returns a dict.
proc production_trim {args} {
    set options [dict merge [dict create -rtl [file join $::trim::root rtl lirmac_trimseq.sv] \
        -vos 0.0 -noise_mv {}] $args]
    foreach key {-header -netlist -workdir} {
        if {![dict exists $options $key]} {
            error "production_trim: $key is required"
        }
    }
    dict with options {}
    set netlist [file normalize ${-netlist}]
    set workdir [file normalize ${-workdir}]
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    file mkdir $workdir
    set header [::trim::read_header ${-header} $::trim::trim_vdd $::trim::trim_temp]
    set seed [::trim::header_seed $header]

    # noise at the trim point
    if {${-noise_mv} eq ""} {
        set log [::trim::run [::trim::noise_deck $header $netlist] $workdir noise]
        set noise_mv [::trim::echoed $log noise_mv]
    } else {
        set noise_mv ${-noise_mv}
    }
    if {!($noise_mv >= 0 && $noise_mv < 10)} {
        error "noise estimate $noise_mv mV is out of range"
    }

    # sequencer in Icarus
    if {![file isfile ${-rtl}]} {
        error "no sequencer source ${-rtl}"
    }
    # The shim maps SPICE time to Verilog ticks, so a source without its own
    # timescale (Icarus defaults to 1 s) gets one here.
    set vvp [file join $workdir lirmac_trimseq.vvp]
    set f [open [file join $workdir timescale.f] w]
    puts $f +timescale+1ns/1ps
    close $f
    if {[catch {exec iverilog -g2012 -c [file join $workdir timescale.f] -o $vvp ${-rtl} 2>@1} message]} {
        error "iverilog failed on ${-rtl}: $message"
    }

    # search in TEST
    set noise [::trim::noise_sequence $seed [expr {$noise_mv * 1e-3}] [expr {$::trim::max_strobes + 8}]]
    set found [::trim::run_deck [::trim::search_deck $header $netlist $vvp $noise ${-vos}] $workdir search]
    set search [::trim::search_outcome $found]
    set code [dict get $search code]

    # residual at the code, TEST off
    # The residual is the middle of the two trip points, after a decision of
    # 1 and after one of 0, and their difference is printed as the hysteresis.
    set sample [dict create header $header netlist $netlist workdir $workdir vos ${-vos}]
    set after_one [::trim::trip $sample $code 1 0.0 1.5e-3 $::trim::tolerance]
    set after_zero [::trim::trip $sample $code 0 [expr {$after_one + 0.3e-3}] 0.8e-3 $::trim::state_tolerance]
    set residual [expr {0.5 * ($after_one + $after_zero)}]

    # step to the next code up
    if {$code < 31} {
        set next [::trim::trip $sample [expr {$code + 1}] 1 [expr {$after_one + 1.0e-3}] 1.0e-3 $::trim::tolerance]
        set step [expr {$next - $after_one}]
    } else {
        set previous [::trim::trip $sample 30 1 [expr {$after_one - 1.0e-3}] 1.0e-3 $::trim::tolerance]
        set step [expr {$after_one - $previous}]
    }
    if {!($step > 0)} {
        error "trim step at code $code is [format %.4f [expr {$step * 1e3}]] mV, not positive"
    }
    return [dict create code $code saturated [dict get $search saturated] \
        strobes [dict get $search strobes] noise_mv $noise_mv \
        residual_mv [expr {$residual * 1e3}] step_mv [expr {$step * 1e3}] \
        residual_steps [expr {abs($residual) / $step}] \
        hysteresis_mv [expr {($after_zero - $after_one) * 1e3}] runs $::trim::runs]
}

# A figure that a deck echoes itself as "name = value", exactly once.
proc ::trim::echoed {log name} {
    if {![file isfile $log]} {
        error "no result file $log"
    }
    set f [open $log]
    set text [read $f]
    close $f
    set found [regexp -all -line -inline "^$name = (.*)\$" $text]
    if {[llength $found] != 2} {
        error "$log has [expr {[llength $found] / 2}] lines '$name = ...', not one"
    }
    set value [string trim [lindex $found 1]]
    if {![string is double -strict $value]} {
        error "garbled value for $name: '$value'"
    }
    return $value
}
