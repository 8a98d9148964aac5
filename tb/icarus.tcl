namespace eval ::icarus {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# COMPILE AND RUN
# Returns the simulation's output. A missing tool or source, a compile error,
# a non-zero exit or an error message from the run is an error.
proc ::icarus::run {work top sources} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool not found"
        }
    }
    foreach source $sources {
        if {![file isfile $source]} {
            error "missing source $source"
        }
    }
    file mkdir $work
    set image [file join $work $top.vvp]
    set logfile [file join $work $top.log]
    file delete -force $image $logfile

    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$sources 2>@1} log]} {
        error "iverilog failed on $top:\n$log"
    }
    set failed [catch {exec vvp -n $image 2>@1} log]
    set channel [open $logfile w]
    puts $channel $log
    close $channel
    if {$failed} {
        error "vvp failed on $top:\n$log"
    }
    foreach line [split $log \n] {
        if {[regexp {^(ERROR|FATAL|VVP error|internal error)} $line]} {
            error "$top: $line"
        }
    }
    return $log
}

# FIGURES
# The value printed once as "name = number"; none, two or a garbled one is an
# error.
proc ::icarus::figure {log name} {
    variable number
    set values {}
    foreach line [split $log \n] {
        if {[regexp "^$name = (.*)\$" [string trim $line] -> value]} {
            lappend values [string trim $value]
        }
    }
    if {[llength $values] != 1} {
        error "expected one '$name = ...' line, found [llength $values]"
    }
    set value [lindex $values 0]
    if {![regexp $number $value]} {
        error "garbled value for $name: '$value'"
    }
    return $value
}

# The folder a run works in: signoff's own, else one under build/.
proc ::icarus::workdir {root name} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return [file join $::env(SIGNOFF_DIR) $name]
    }
    return [file join $root build tb $name]
}
