package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] flow report.tcl]

# ROUTING VIOLATIONS
set route_clean {[INFO DRT-0199]   Number of violations = 44.
    Completing 10% with 44 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.}

test route-last-count {the router's last count is taken} -body {
    ::flow::route_violations $route_clean
} -result 0

test route-last-count-reversed {a count that rises at the end is taken too} -body {
    ::flow::route_violations [string map {{= 44.} {= 0.} {= 0.} {= 3.}} $route_clean]
} -result 3

test route-antenna-added {antenna nets add to the router's count} -body {
    ::flow::route_violations [string map {{Found 0 net} {Found 2 net}} $route_clean]
} -result 2

test route-no-count {a log without the router's count fails} -body {
    ::flow::route_violations {[INFO ANT-0002] Found 0 net violations.}
} -returnCodes error -match glob -result {no detailed-routing*}

test route-no-antenna {a log without the antenna check fails} -body {
    ::flow::route_violations {[INFO DRT-0199]   Number of violations = 0.}
} -returnCodes error -match glob -result {no antenna*}

# CORNER SLACK
set sta_report {Startpoint: dout (input port clocked by clk)
constraints_clean = 1
setup_slack_ns = 1.3975
hold_slack_ns = 0.4183}

test slack-known {setup and hold slack as printed} -body {
    ::flow::corner_slack $sta_report
} -result {1.3975 0.4183}

test slack-worst-both-orders {the lower slack wins in either order} -body {
    list [::flow::worst {1.3975 0.4183}] [::flow::worst {-0.2 0.4183}]
} -result {0.4183 -0.2}

test slack-missing {a report without hold slack fails} -body {
    ::flow::corner_slack [string map {{hold_slack_ns = 0.4183} {}} $sta_report]
} -returnCodes error -match glob -result {expected one 'hold_slack_ns*}

test slack-garbled {a garbled slack fails} -body {
    ::flow::corner_slack [string map {0.4183 0.4x83} $sta_report]
} -returnCodes error -match glob -result {garbled*}

test slack-unconstrained {unconstrained paths fail} -body {
    ::flow::corner_slack [string map {{clean = 1} {clean = 0}} $sta_report]
} -returnCodes error -match glob -result {check_setup*}

test slack-no-path {an infinite slack, no path timed, fails} -body {
    ::flow::corner_slack [string map {1.3975 1e+30} $sta_report]
} -returnCodes error -match glob -result {no timed path*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
