package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root records sigma.tcl]
file mkdir [file join $root build sigma_test]
configure -tmpdir [file join $root build sigma_test] {*}$argv

proc near {a b tol} {
    expr {abs($a - $b) <= $tol}
}

# A bench folder with one sample folder for each value, numbered from 1.
proc bench_folder {name corner values {line "offset_mv = %s"}} {
    set folder [makeDirectory $name]
    set number 0
    foreach v $values {
        set dir [file join $folder ${corner}_sample_[incr number]]
        file mkdir $dir
        set f [open [file join $dir command.log] w]
        puts $f "code = 16"
        puts $f [format $line $v]
        puts $f "echo: 14 ngspice runs in 9.1 s"
        close $f
    }
    return $folder
}

# CHI-SQUARE QUANTILE
# For even k the distribution function is closed:
# 1 - exp(-x/2) * sum over i < k/2 of (x/2)^i / i!.
proc chi2_closed {x k} {
    set sum 0.0
    set term 1.0
    for {set i 0} {$i < $k / 2} {incr i} {
        if {$i > 0} { set term [expr {$term * $x / 2.0 / $i}] }
        set sum [expr {$sum + $term}]
    }
    expr {1.0 - exp(-$x / 2.0) * $sum}
}

test quantile-two {k = 2 is -2 ln 0.95} -body {
    near [::sigma::chi2_quantile 0.05 2] [expr {-2.0 * log(0.95)}] 1e-10
} -result 1

test quantile-even {even k against the closed distribution function} -body {
    lmap k {4 10 40 200} {
        near [chi2_closed [::sigma::chi2_quantile 0.05 $k] $k] 0.05 1e-10
    }
} -result {1 1 1 1}

# Wilson and Hilferty's cube-root approximation is within 0.1 % at these k;
# -1.6448536 is the normal distribution's lower 5 % point.
test quantile-odd {odd k, the half-whole gamma, against Wilson-Hilferty} -body {
    lmap k {29 199} {
        set h [expr {2.0 / (9.0 * $k)}]
        set approx [expr {$k * (1.0 - $h - 1.6448536 * sqrt($h)) ** 3}]
        near [::sigma::chi2_quantile 0.05 $k] $approx [expr {1e-3 * $approx}]
    }
} -result {1 1}

test quantile-table {k = 4 and k = 1 to the printed table's digits} -body {
    list [format %.4f [::sigma::chi2_quantile 0.05 4]] [format %.5f [::sigma::chi2_quantile 0.05 1]]
} -result {0.7107 0.00393}

test quantile-bad-k {no degree of freedom fails} -body {
    ::sigma::chi2_quantile 0.05 0
} -returnCodes error -match glob -result {*k >= 1*}

# STATISTICS

test summary-known {1 to 5: mean 3, s = sqrt(2.5), bound s * sqrt(4 / 0.7107)} -body {
    set r [::sigma::summary {1 2 3 4 5}]
    list [dict get $r n] [near [dict get $r mean] 3.0 1e-12] [near [dict get $r sigma] [expr {sqrt(2.5)}] 1e-12] \
        [format %.3f [dict get $r sigma_ub]]
} -result {5 1 1 3.751}

test summary-both-orders {the same set in reverse gives the same figures} -body {
    set values {2.1 -0.4 3.3 -1.7 0.9 -2.6}
    set forward [::sigma::summary $values]
    set backward [::sigma::summary [lreverse $values]]
    lmap name {n mean sigma sigma_ub} {
        near [dict get $forward $name] [dict get $backward $name] 1e-12
    }
} -result {1 1 1 1}

test summary-scale {doubling the spread doubles sigma and its bound, not the mean's sign} -body {
    set one [::sigma::summary {-1 0 1 2}]
    set two [::sigma::summary {-2.5 -0.5 1.5 3.5}]
    list [near [dict get $two sigma] [expr {2 * [dict get $one sigma]}] 1e-12] \
        [near [dict get $two sigma_ub] [expr {2 * [dict get $one sigma_ub]}] 1e-12] \
        [near [dict get $one mean] 0.5 1e-12] [near [dict get $two mean] 0.5 1e-12]
} -result {1 1 1 1}

test summary-one {one value gives no sigma} -body {
    ::sigma::summary {1.0}
} -returnCodes error -match glob -result {*needs 2 or more*}

# SAMPLE FOLDERS

test read-known {every sample read, in the order of its number} -body {
    set folder [bench_folder known tt {0.5 -1.25 2.0 3.5e-1 -4 5 6 7 8 9 10}]
    ::sigma::read_samples $folder tt offset_mv
} -result {0.5 -1.25 2.0 0.35 -4.0 5.0 6.0 7.0 8.0 9.0 10.0}

test read-both-orders {samples numbered the other way round give the reversed list} -body {
    set up [bench_folder up tt {3 -1 2}]
    set down [bench_folder down tt {2 -1 3}]
    list [::sigma::read_samples $up tt offset_mv] [::sigma::read_samples $down tt offset_mv]
} -result {{3.0 -1.0 2.0} {2.0 -1.0 3.0}}

test read-corners {two corners side by side are read apart} -body {
    set folder [bench_folder corners tt {1 2 3}]
    bench_folder corners ss {-7 -8}
    list [::sigma::read_samples $folder tt offset_mv] [::sigma::read_samples $folder ss offset_mv]
} -result {{1.0 2.0 3.0} {-7.0 -8.0}}

test read-no-corner {a corner with no sample folder fails} -body {
    set folder [bench_folder lonely tt {1 2 3}]
    ::sigma::read_samples $folder ss offset_mv
} -returnCodes error -match glob -result {0 samples at ss*}

test read-missing-folder {a missing bench folder fails} -body {
    ::sigma::read_samples [file join [temporaryDirectory] nowhere] tt offset_mv
} -returnCodes error -match glob -result {no folder*}

test read-missing-log {a sample folder without its log fails} -body {
    set folder [bench_folder unlogged tt {1 2 3}]
    file delete [file join $folder tt_sample_2 command.log]
    ::sigma::read_samples $folder tt offset_mv
} -returnCodes error -match glob -result {no file *tt_sample_2*command.log}

test read-no-figure {a log without the figure fails} -body {
    set folder [bench_folder unprinted tt {1 2} "offset_mv: %s"]
    ::sigma::read_samples $folder tt offset_mv
} -returnCodes error -match glob -result {*has no line 'offset_mv = number'}

test read-garbled {a garbled value fails} -body {
    set folder [bench_folder garbled tt {1.5 1.2.3 2.5}]
    ::sigma::read_samples $folder tt offset_mv
} -returnCodes error -match glob -result {*'1.2.3' is not a number}

test read-nan {nan is no number} -body {
    set folder [bench_folder nan tt {1.5 nan 2.5}]
    ::sigma::read_samples $folder tt offset_mv
} -returnCodes error -match glob -result {*'nan' is not a number}

test read-twice {a figure printed twice in one sample fails} -body {
    set folder [bench_folder twice tt {1.5 2.5} "offset_mv = %s\noffset_mv = 0.1"]
    ::sigma::read_samples $folder tt offset_mv
} -returnCodes error -match glob -result {*prints offset_mv 2 times}

# THE SCRIPT

test script-table {the script prints each corner's row} -body {
    set folder [bench_folder script tt {1 2 3 4 5}]
    bench_folder script ss {2 4 6 8 10}
    exec tclsh [file join $::root records sigma.tcl] $folder tt ss
} -match glob -result {*| tt | 5 | 3.000 | 1.581 | 3.751 |
| ss | 5 | 6.000 | 3.162 | 7.502 |}

test script-garbled {a garbled sample makes the script exit 1} -body {
    set folder [bench_folder script_garbled tt {1 x 3}]
    list [catch {exec tclsh [file join $::root records sigma.tcl] $folder tt} message] \
        [string match {*'x' is not a number*} $message] [lindex $::errorCode 0] [lindex $::errorCode 2]
} -result {1 1 CHILDSTATUS 1}

test script-missing {a missing folder makes the script exit 1} -body {
    catch {exec tclsh [file join $::root records sigma.tcl] [file join [temporaryDirectory] nowhere] tt} message
    list [string match {*no folder*} $message] [lindex $::errorCode 0] [lindex $::errorCode 2]
} -result {1 CHILDSTATUS 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
