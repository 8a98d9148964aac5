#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow report.tcl]

set work [file join $root build flow]
set cores 2

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# TOOLS AND KIT
foreach tool {make yosys openroad} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}
if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not hold the OpenROAD flow"
}
set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
set libraries [dict create \
    slow [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]]
foreach file [concat [dict values $libraries] [list [file join $platform rcx_patterns.rules]]] {
    if {![file isfile $file]} {
        fail "kit file missing: $file"
    }
}

# FLOW
# A fresh work folder every run, so no stage is taken from an older one.
file delete -force $work
file mkdir $work
set begin [clock milliseconds]
set command [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    LIRMAC_ROOT=$root WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=$cores finish]
if {[catch {exec {*}$command > [file join $work make.log] 2>@1}]} {
    fail "the flow stopped; see [file join $work make.log]"
}
set results [file join $work results ihp-sg13g2 lirmac_trimseq base]
set logs [file join $work logs ihp-sg13g2 lirmac_trimseq base]
foreach file [list [file join $results 6_final.odb] [file join $results 6_final.gds] \
              [file join $logs 5_2_route.log]] {
    if {![file isfile $file]} {
        fail "the flow left no $file"
    }
}

# ROUTING VIOLATIONS
if {[catch {
    set violations [::flow::route_violations [::flow::read [file join $logs 5_2_route.log]]]
} message]} {
    fail $message
}

# TIMING, ONE CORNER A RUN
set slack [dict create]
foreach corner {slow fast} {
    set env(FLOW_CORNER) $corner
    set env(FLOW_RESULTS) $results
    set env(FLOW_SDC) [file join $root flow lirmac_trimseq.sdc]
    set env(FLOW_LIBERTY) [dict get $libraries $corner]
    set env(FLOW_RCX_RULES) [file join $platform rcx_patterns.rules]
    set log [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -threads 1 -exit [file join $root flow sta.tcl] > $log 2>@1}]} {
        fail "timing at $corner stopped; see $log"
    }
    if {[catch {
        dict set slack $corner [::flow::corner_slack [::flow::read $log]]
    } message]} {
        fail "timing at $corner: $message"
    }
}
set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]

# FIGURES
foreach corner {slow fast} {
    lassign [dict get $slack $corner] setup hold
    puts "$corner corner: setup slack $setup ns, hold slack $hold ns"
}
puts "flow and timing took [format %.0f $seconds] s"
puts "violations = $violations"
puts "slack_slow_ns = [::flow::worst [dict get $slack slow]]"
puts "slack_fast_ns = [::flow::worst [dict get $slack fast]]"
