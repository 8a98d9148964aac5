#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tb icarus.tcl]

set rtl [file join $root rtl lirmac_trimseq.sv]
if {$argc > 0} {
    set rtl [file normalize [lindex $argv 0]]
}

if {[catch {
    set log [::icarus::run [::icarus::workdir $root sequencer] lirmac_trimseq_tb [list \
        [file join $root model lirmac_model.sv] $rtl \
        [file join $root tb lirmac_trimseq_tb.sv]]]
    set groups [regexp -all -line {^sigma [0-9.]+ steps: } $log]
    if {$groups != 4} {
        error "expected four noise groups in the log, found $groups"
    }
    set failures [::icarus::figure $log failures]
} message]} {
    puts stderr "sequencer: $message"
    exit 1
}

foreach line [split $log \n] {
    if {[regexp {^(sigma |FAIL )} $line]} {
        puts $line
    }
}
puts "failures = $failures"
