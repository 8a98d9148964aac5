source [file join [file dirname [file normalize [info script]]] production_trim.tcl]

proc main {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set start [clock milliseconds]
    set result [production_trim -header $::env(SIGNOFF_HEADER) -netlist $::env(SIGNOFF_NETLIST) \
        -workdir [file join $::env(SIGNOFF_DIR) trim]]
    dict with result {}
    puts [format {residual_steps = %.4f} $residual_steps]
    puts [format {residual_mv = %.4f} $residual_mv]
    puts [format {hysteresis_mv = %.4f} $hysteresis_mv]
    puts [format {step_mv = %.4f} $step_mv]
    puts "code = $code"
    puts "saturated = $saturated"
    puts "strobes = $strobes"
    puts [format {noise_mv = %.4f} $noise_mv]
    puts [format {echo: %d ngspice runs in %.1f s} $runs [expr {([clock milliseconds] - $start) / 1000.0}]]
}

if {[catch main message]} {
    puts stderr "trim: $message"
    exit 1
}
