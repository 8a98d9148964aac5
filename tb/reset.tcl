#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tb icarus.tcl]

set rtl [file join $root rtl lirmac_trimseq.sv]
if {$argc > 0} {
    set rtl [file normalize [lindex $argv 0]]
}

if {[catch {
    set log [::icarus::run [::icarus::workdir $root reset] lirmac_trimseq_reset_tb [list \
        $rtl [file join $root tb lirmac_trimseq_reset_tb.sv]]]
    set samples [::icarus::figure $log samples]
    if {!($samples > 0)} {
        error "no output sampled"
    }
    set unknown [::icarus::figure $log unknown_outputs]
} message]} {
    puts stderr "reset: $message"
    exit 1
}

foreach line [split $log \n] {
    if {[regexp {^UNKNOWN } $line]} {
        puts $line
    }
}
puts "samples = $samples"
puts "unknown_outputs = $unknown"
