source [file join [file dirname [file normalize [info script]]] sigma.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tb icarus.tcl]

namespace eval ::yield {
    variable POINTS {
        {tt 1.0 -40} {tt 1.0 125} {tt 1.32 -40} {tt 1.32 125}
        {ss 1.0 -40} {ss 1.0 125} {ss 1.32 -40} {ss 1.32 125}
        {ff 1.0 -40} {ff 1.0 125} {ff 1.32 -40} {ff 1.32 125}
    }
    variable BENCHES {offset_p offset_m}
    variable DIES 1000
}

# WALK RECORD
# The folder of one point of a walk bench, named CORNER_temp_T_vdd_V by signoff.
proc ::yield::point_folder {bench corner vdd temp} {
    set found {}
    foreach dir [glob -nocomplain -types d -directory $bench ${corner}_*] {
        set name [file tail $dir]
        if {[regexp {_vdd_([-0-9.]+)(_|$)} $name -> v] && [regexp {_temp_([-0-9.]+)(_|$)} $name -> t]
            && abs($v - $vdd) < 1e-6 && abs($t - $temp) < 1e-6} {
            lappend found $dir
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] folders for $corner, $vdd V, $temp C in $bench"
    }
    return [lindex $found 0]
}

# The weight of the point that lies further from 1, of the planted offsets of
# both signs.
proc ::yield::worst_weight {weights} {
    if {[llength $weights] == 0} {
        error "no weight"
    }
    set worst [lindex $weights 0]
    foreach w $weights {
        if {!($w > 0.0)} {
            error "weight $w is not positive"
        }
        if {abs($w - 1.0) > abs($worst - 1.0)} {
            set worst $w
        }
    }
    return $worst
}

# Twelve weights in the order of POINTS, and the smallest step at the trim
# point, since the smallest step leaves the shortest range.
proc ::yield::read_walk {run} {
    variable POINTS
    variable BENCHES
    set weights {}
    set step {}
    foreach point $POINTS {
        lassign $point corner vdd temp
        set found {}
        foreach bench $BENCHES {
            set log [file join [point_folder [file join $run spec $bench] $corner $vdd $temp] command.log]
            lappend found [::sigma::read_figure $log weight]
            set s [::sigma::read_figure $log step_trim_point_mv]
            if {!($s > 0.0)} {
                error "$log: step_trim_point_mv = $s is not positive"
            }
            if {$step eq "" || $s < $step} {
                set step $s
            }
        }
        lappend weights [worst_weight $found]
    }
    return [list $weights $step]
}

# MODEL RUN
# The parameter file that the yield bench includes.
proc ::yield::write_params {path sigma_mv step_mv noise_mv weights} {
    set f [open $path w]
    puts $f "// Written by records/yield.tcl from the walk and sigma records; do not edit."
    puts $f [format "localparam real SIGMA_V = %.6e;" [expr {$sigma_mv * 1e-3}]]
    puts $f [format "localparam real STEP_V = %.6e;" [expr {$step_mv * 1e-3}]]
    puts $f [format "localparam real NOISE_V = %.6e;" [expr {$noise_mv * 1e-3}]]
    puts $f "function automatic real weight_at(input int point);"
    puts $f "  case (point)"
    set p 0
    foreach w $weights {
        puts $f [format "    %d: return %.5f;" $p $w]
        incr p
    }
    puts $f "    default: return 0.0;"
    puts $f "  endcase"
    puts $f "endfunction"
    close $f
}

# Sums of the batches' figures; a missing or garbled figure is an error.
proc ::yield::add_batch {totals log} {
    foreach name {dies over saturated unfinished} {
        dict incr totals $name [expr {int([::icarus::figure $log $name])}]
    }
    for {set p 0} {$p < 12} {incr p} {
        dict incr totals point_over$p [expr {int([::icarus::figure $log point_over$p])}]
    }
    set worst [::icarus::figure $log worst_mv]
    if {![dict exists $totals worst_mv] || $worst > [dict get $totals worst_mv]} {
        dict set totals worst_mv $worst
        dict set totals worst_raw_mv [::icarus::figure $log worst_raw_mv]
    }
    return $totals
}

proc ::yield::macro_fraction {p columns} {
    return [expr {1.0 - (1.0 - $p) ** $columns}]
}

proc ::yield::run {root work batches jobs} {
    set work [file normalize $work]
    set image [file join $work lirmac_yield_tb.vvp]
    set sources [list [file join $root model lirmac_model.sv] [file join $root rtl lirmac_trimseq.sv] \
        [file join $root model lirmac_yield_tb.sv]]
    # Compiled in the work folder, so that the include finds this run's
    # parameters and no other file of that name.
    set here [pwd]
    cd $work
    set failed [catch {exec iverilog -g2012 -I $work -s lirmac_yield_tb -o $image {*}$sources 2>@1} log]
    cd $here
    if {$failed} {
        error "iverilog failed on the yield bench:\n$log"
    }

    # Up to JOBS batches run at once, each in its own process, read through a
    # pipe; a batch that exits non-zero or prints an error fails the record.
    variable pending
    variable totals [dict create]
    variable failure ""
    set pending 0
    set next 0
    while {$next < $batches || $pending > 0} {
        while {$next < $batches && $pending < $jobs && $failure eq ""} {
            set channel [open "|vvp -n [list $image] +batch=$next 2>@1" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::yield::collect $channel batch$next ""]
            incr pending
            incr next
        }
        if {$failure ne "" && $pending == 0} {
            break
        }
        vwait ::yield::pending
    }
    if {$failure ne ""} {
        error $failure
    }
    return $totals
}

proc ::yield::collect {channel name text} {
    variable pending
    variable totals
    variable failure
    append text [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list ::yield::collect $channel $name $text]
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set failure "$name failed: $message"
    } elseif {[catch {
        foreach line [split $text \n] {
            if {[regexp {^(ERROR|FATAL|VVP error|internal error)} $line]} {
                error "$name: $line"
            }
        }
        set totals [add_batch $totals $text]
    } message]} {
        set failure $message
    }
    incr pending -1
}

# The design sigma: the larger 95 % upper bound of the sigma record's two corners.
proc ::yield::design_sigma {folder} {
    set worst 0.0
    foreach corner {tt ss} {
        set bound [dict get [::sigma::summary [::sigma::read_samples $folder $corner offset_mv]] sigma_ub]
        if {$bound > $worst} {
            set worst $bound
        }
    }
    return $worst
}

proc ::yield::main {run sigma_folder noise_mv batches jobs} {
    variable POINTS
    variable DIES
    set root [file dirname [file dirname [file normalize [info script]]]]
    set sigma_mv [design_sigma $sigma_folder]
    lassign [read_walk $run] weights step_mv
    set work [file join $root build yield]
    file mkdir $work
    write_params [file join $work lirmac_yield_params.svh] $sigma_mv $step_mv $noise_mv $weights
    set totals [run $root $work $batches $jobs]
    if {[dict get $totals dies] != $batches * $DIES} {
        error "[dict get $totals dies] dies judged of [expr {$batches * $DIES}]"
    }
    if {[dict get $totals unfinished] > 0} {
        error "[dict get $totals unfinished] dies where the sequencer never finished"
    }
    set p [expr {double([dict get $totals over]) / [dict get $totals dies]}]
    puts [format "design sigma %.3f mV, step at the trim point %.4f mV, noise %.3f mV rms" $sigma_mv $step_mv $noise_mv]
    puts ""
    puts "| point | weight | dies over 5 mV |"
    puts "|---|---|---|"
    set k 0
    foreach point $POINTS w $weights {
        lassign $point corner vdd temp
        puts [format "| %s, %s V, %s C | %.3f | %d |" $corner $vdd $temp $w [dict get $totals point_over$k]]
        incr k
    }
    puts ""
    puts "dies = [dict get $totals dies]"
    puts "saturated = [dict get $totals saturated]"
    puts "over = [dict get $totals over]"
    puts [format "fraction = %.3e" $p]
    puts [format "macro_fraction = %.3e" [macro_fraction $p 8]]
    puts [format "worst_mv = %.3f (raw offset %.3f mV)" [dict get $totals worst_mv] [dict get $totals worst_raw_mv]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc < 3 || $argc > 5} {
        puts stderr "usage: tclsh records/yield.tcl WALK_RUN SIGMA_BENCH_FOLDER NOISE_MV ?BATCHES? ?JOBS?"
        exit 2
    }
    lassign $argv run sigma noise batches jobs
    if {$batches eq ""} { set batches 100 }
    if {$jobs eq ""} { set jobs 4 }
    if {[catch {::yield::main $run $sigma $noise $batches $jobs} message]} {
        puts stderr "yield.tcl: $message"
        exit 1
    }
}
