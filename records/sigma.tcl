namespace eval ::sigma {
    variable ITERATIONS 1000
    variable NUMBER {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# SAMPLE FIGURES
# One line "NAME = number" in a command's log, exactly once.
proc ::sigma::read_figure {path name} {
    variable NUMBER
    if {![file isfile $path]} {
        error "no file $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set found [regexp -all -inline -line "^$name = (.*)$" $text]
    if {[llength $found] == 0} {
        error "$path has no line '$name = number'"
    }
    if {[llength $found] > 2} {
        error "$path prints $name [expr {[llength $found] / 2}] times"
    }
    set value [string trim [lindex $found 1]]
    if {![regexp $NUMBER $value]} {
        error "$path: $name = '$value' is not a number"
    }
    return [expr {double($value)}]
}

# The figure of every folder CORNER_sample_N of a bench's run folder, in the
# order of N.
proc ::sigma::read_samples {folder corner name} {
    if {![file isdirectory $folder]} {
        error "no folder $folder"
    }
    set found {}
    foreach dir [glob -nocomplain -types d -directory $folder ${corner}_sample_*] {
        if {![regexp {_sample_([0-9]+)$} $dir -> number]} {
            error "$dir is not a sample folder"
        }
        lappend found [list [scan $number %d] $dir]
    }
    if {[llength $found] < 2} {
        error "[llength $found] samples at $corner in $folder, and a sigma needs 2 or more"
    }
    set values {}
    foreach entry [lsort -integer -index 0 $found] {
        lappend values [read_figure [file join [lindex $entry 1] command.log] $name]
    }
    return $values
}

# CHI-SQUARE QUANTILE
# ln Gamma(a) for a whole or half-whole a, which is all that k / 2 takes.
proc ::sigma::ln_gamma_half {a} {
    set twice [expr {round(2.0 * $a)}]
    if {$twice < 1 || abs(2.0 * $a - $twice) > 1e-9} {
        error "ln_gamma_half takes a whole or half-whole a > 0, not $a"
    }
    if {$twice % 2 == 0} {
        set sum 0.0
        for {set i 2} {$i < $twice / 2} {incr i} {
            set sum [expr {$sum + log($i)}]
        }
        return $sum
    }
    set sum [expr {0.5 * log(acos(-1.0))}]
    for {set j 0} {2 * $j + 1 < $twice} {incr j} {
        set sum [expr {$sum + log($j + 0.5)}]
    }
    return $sum
}

# The regularised lower incomplete gamma function P(a, x): the series below
# a + 1, the continued fraction (modified Lentz) above it.
proc ::sigma::gamma_p {a x} {
    variable ITERATIONS
    if {$x <= 0.0} {
        return 0.0
    }
    set front [expr {exp(-$x + $a * log($x) - [ln_gamma_half $a])}]
    if {$x < $a + 1.0} {
        set term [expr {1.0 / $a}]
        set sum $term
        for {set i 1} {$i <= $ITERATIONS} {incr i} {
            set term [expr {$term * $x / ($a + $i)}]
            set sum [expr {$sum + $term}]
            if {abs($term) < abs($sum) * 1e-15} {
                return [expr {$sum * $front}]
            }
        }
        error "the gamma series did not converge at a = $a, x = $x"
    }
    set tiny 1e-300
    set b [expr {$x + 1.0 - $a}]
    set c [expr {1.0 / $tiny}]
    set d [expr {1.0 / $b}]
    set h $d
    for {set i 1} {$i <= $ITERATIONS} {incr i} {
        set an [expr {-$i * ($i - $a)}]
        set b [expr {$b + 2.0}]
        set d [expr {$an * $d + $b}]
        if {abs($d) < $tiny} { set d $tiny }
        set c [expr {$b + $an / $c}]
        if {abs($c) < $tiny} { set c $tiny }
        set d [expr {1.0 / $d}]
        set step [expr {$d * $c}]
        set h [expr {$h * $step}]
        if {abs($step - 1.0) < 1e-15} {
            return [expr {1.0 - $front * $h}]
        }
    }
    error "the gamma continued fraction did not converge at a = $a, x = $x"
}

proc ::sigma::chi2_cdf {x k} {
    gamma_p [expr {$k / 2.0}] [expr {$x / 2.0}]
}

# The lower p quantile of chi-square with k degrees of freedom, by bisection.
proc ::sigma::chi2_quantile {p k} {
    variable ITERATIONS
    if {$k < 1 || $p <= 0.0 || $p >= 1.0} {
        error "chi2_quantile takes 0 < p < 1 and k >= 1, not p = $p, k = $k"
    }
    set low 0.0
    set high [expr {double($k)}]
    while {[chi2_cdf $high $k] < $p} {
        set low $high
        set high [expr {2.0 * $high}]
    }
    for {set i 0} {$i < $ITERATIONS && $high - $low > 1e-12 * $high} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[chi2_cdf $middle $k] < $p} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# STATISTICS
# n, mean, sample sigma and its one-sided 95 % upper confidence bound.
proc ::sigma::summary {values} {
    set n [llength $values]
    if {$n < 2} {
        error "$n values, and a sigma needs 2 or more"
    }
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + $v}]
    }
    set mean [expr {$sum / $n}]
    set squares 0.0
    foreach v $values {
        set squares [expr {$squares + ($v - $mean) ** 2}]
    }
    set s [expr {sqrt($squares / ($n - 1))}]
    set q [chi2_quantile 0.05 [expr {$n - 1}]]
    return [dict create n $n mean $mean sigma $s sigma_ub [expr {$s * sqrt(($n - 1) / $q)}] chi2 $q]
}

proc ::sigma::main {folder corners} {
    set rows {}
    foreach corner $corners {
        lappend rows [list $corner [summary [read_samples $folder $corner offset_mv]]]
    }
    puts "Offset before trim (offset_raw, mid code) from $folder"
    puts ""
    puts "| corner | n | mean (mV) | sigma (mV) | sigma, 95 % upper bound (mV) |"
    puts "|---|---|---|---|---|"
    foreach row $rows {
        lassign $row corner figures
        puts [format "| %s | %d | %.3f | %.3f | %.3f |" $corner [dict get $figures n] \
            [dict get $figures mean] [dict get $figures sigma] [dict get $figures sigma_ub]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc < 2} {
        puts stderr "usage: tclsh records/sigma.tcl BENCH_FOLDER CORNER..."
        exit 2
    }
    if {[catch {::sigma::main [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts stderr "sigma.tcl: $message"
        exit 1
    }
}
