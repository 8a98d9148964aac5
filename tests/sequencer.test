package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tb icarus.tcl]
set scratch [file join [::tcltest::temporaryDirectory] lirmac_tb_[pid]]
file mkdir $scratch

# Writes a copy of the sequencer with one line replaced, for a planted case.
proc planted {name from to} {
    global root scratch
    set channel [open [file join $root rtl lirmac_trimseq.sv]]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "line to plant not found: $from"
    }
    set path [file join $scratch $name.sv]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

# Runs a driver; returns its exit status and the figure that it printed.
proc driver {script figure args} {
    global root
    set failed [catch {exec tclsh [file join $root tb $script] {*}$args 2>@1} output]
    set value {}
    regexp -line "^$figure = (\\S+)\$" $output -> value
    list $failed $value
}

# FIGURES
test figure-known {a figure as printed} -body {
    ::icarus::figure "sigma 0.0 steps: 250 dies\nfailures = 3\n" failures
} -result 3

test figure-missing {a missing figure fails} -body {
    ::icarus::figure "sigma 0.0 steps: 250 dies\n" failures
} -returnCodes error -match glob -result {expected one*found 0}

test figure-twice {a figure printed twice fails} -body {
    ::icarus::figure "failures = 0\nfailures = 2\n" failures
} -returnCodes error -match glob -result {expected one*found 2}

test figure-garbled {a garbled figure fails} -body {
    ::icarus::figure "failures = x\n" failures
} -returnCodes error -match glob -result {garbled*}

# RUNS
test run-missing-source {a missing source fails} -body {
    ::icarus::run $scratch lirmac_trimseq_tb [list [file join $scratch none.sv]]
} -returnCodes error -match glob -result {missing source*}

test run-missing-tool {a missing simulator fails} -setup {
    set path $env(PATH)
    set env(PATH) $scratch
    array unset ::auto_execs
} -body {
    ::icarus::run $scratch lirmac_trimseq_tb [list [file join $root rtl lirmac_trimseq.sv]]
} -cleanup {
    set env(PATH) $path
    array unset ::auto_execs
} -returnCodes error -match glob -result {iverilog not found}

test run-fatal {a run that stops on \$fatal fails} -setup {
    set source [file join $scratch fatal.sv]
    set channel [open $source w]
    puts $channel {module fatal_tb; initial begin $display("failures = 0"); $fatal(1, "stop"); end endmodule}
    close $channel
} -body {
    ::icarus::run $scratch fatal_tb [list $source]
} -returnCodes error -match glob -result {vvp failed*}

test run-compile-error {a source that does not compile fails} -setup {
    set source [file join $scratch broken.sv]
    set channel [open $source w]
    puts $channel {module broken_tb; initial begin $display("failures = 0") end endmodule}
    close $channel
} -body {
    ::icarus::run $scratch broken_tb [list $source]
} -returnCodes error -match glob -result {iverilog failed*}

# RESET TEST
test reset-clean {the sequencer has no unknown output} -body {
    driver reset.tcl unknown_outputs
} -result {0 0}

# Without its reset, saturated is unknown from reset until the first start:
# 33 samples, one bit each.
test reset-planted {an output without reset is counted} -body {
    driver reset.tcl unknown_outputs [planted no_reset "      saturated   <= 1'b0;\n    end else begin" "    end else begin"]
} -result {0 33}

test reset-missing-rtl {a missing design fails the reset test} -body {
    driver reset.tcl unknown_outputs [file join $scratch none.sv]
} -result {1 {}}

# SEQUENCER BENCH
# Keeping a bit on a majority of zeros searches the wrong way, and every
# die fails.
test sequencer-sign {a search of the wrong sign fails every die} -body {
    lassign [driver sequencer.tcl failures [planted wrong_sign "kept\[bit_index\] = below;" "kept\[bit_index\] = !below;"]] failed failures
    list $failed $failures
} -result {0 1000}

test sequencer-missing-rtl {a missing design fails the sequencer bench} -body {
    driver sequencer.tcl failures [file join $scratch none.sv]
} -result {1 {}}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
