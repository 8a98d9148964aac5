namespace eval ::flow {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc ::flow::read {path} {
    if {![file isfile $path]} {
        error "missing $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

# ROUTING
# The detailed router's last count, plus the nets that the antenna check
# after routing flags.
proc ::flow::route_violations {log} {
    set drc [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} $log]
    if {[llength $drc] == 0} {
        error "no detailed-routing violation count in the route log"
    }
    set antenna [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$} $log]
    if {[llength $antenna] == 0} {
        error "no antenna check in the route log"
    }
    expr {[lindex $drc end] + [lindex $antenna end]}
}

# TIMING
# Setup and hold slack of one corner's report. The report must say that the
# constraints are complete, and each slack must be a finite number.
proc ::flow::corner_slack {log} {
    variable number
    set values [dict create]
    foreach name {constraints_clean setup_slack_ns hold_slack_ns} {
        set found [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $log]
        if {[llength $found] != 2} {
            error "expected one '$name = ...' line"
        }
        set value [lindex $found 1]
        if {![regexp $number $value]} {
            error "garbled value for $name: '$value'"
        }
        dict set values $name $value
    }
    if {[dict get $values constraints_clean] != 1} {
        error "check_setup reported unconstrained or unclocked paths"
    }
    set setup [dict get $values setup_slack_ns]
    set hold [dict get $values hold_slack_ns]
    if {abs($setup) > 1e3 || abs($hold) > 1e3} {
        error "no timed path (setup $setup ns, hold $hold ns)"
    }
    list $setup $hold
}

# The lower of a corner's setup and hold slack.
proc ::flow::worst {slacks} {
    if {[llength $slacks] != 2} {
        error "expected setup and hold slack, got '$slacks'"
    }
    ::tcl::mathfunc::min {*}$slacks
}
