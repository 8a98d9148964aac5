namespace eval ::model {
    variable ngspice ngspice
    variable iverilog iverilog
    variable vvp vvp
    variable runs 0
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# RESULTS AND DECISIONS

proc ::model::parse_results {log} {
    variable number
    set results [dict create]
    foreach line [split $log \n] {
        if {![regexp {^RESULT (\w+) = (.*)$} [string trim $line] -> name value]} {
            continue
        }
        set value [string trim $value]
        if {![regexp $number $value]} {
            error "garbled value for $name: '$value'"
        }
        dict set results $name [expr {double($value)}]
    }
    return $results
}

# +1 when OUTN fell below OUTP, -1 for the reverse, 0 for a latch still
# balanced in mid-rail at the end of the run.
proc ::model::decision {results} {
    foreach key {vop von vdd} {
        if {![dict exists $results $key]} {
            error "result $key missing"
        }
    }
    set vdd [dict get $results vdd]
    set vop [dict get $results vop]
    set von [dict get $results von]
    if {!($vdd > 0 && $vop > -0.2 * $vdd && $vop < 1.2 * $vdd && $von > -0.2 * $vdd && $von < 1.2 * $vdd)} {
        error "outputs out of range: OUTP $vop V, OUTN $von V at VDD $vdd V"
    }
    if {$vop < 0.2 * $vdd && $von < 0.2 * $vdd} {
        error "both outputs low: OUTP $vop V, OUTN $von V"
    }
    if {$vop > 0.8 * $vdd && $von > 0.8 * $vdd} {
        error "no decision: OUTP $vop V, OUTN $von V at VDD $vdd V"
    }
    if {abs($vop - $von) < 0.1 * $vdd} {
        return 0
    }
    expr {$von < $vop ? 1 : -1}
}

# SEARCHES

# Trip point of a monotonic decision command by bisection. The command gets
# the input and returns +1 above the trip point, -1 below it, 0 when balanced.
proc ::model::bisect {decide lo hi tol {dlo {}} {dhi {}}} {
    if {!($lo < $hi) || !($tol > 0)} {
        error "bad bracket $lo..$hi or resolution $tol"
    }
    if {$dlo eq {}} {set dlo [{*}$decide $lo]}
    if {$dhi eq {}} {set dhi [{*}$decide $hi]}
    if {$dlo != -1 || $dhi != 1} {
        error "trip point not within $lo..$hi (decisions $dlo, $dhi)"
    }
    while {$hi - $lo > $tol} {
        set mid [expr {0.5 * ($lo + $hi)}]
        set d [{*}$decide $mid]
        switch -- $d {
            1 {set hi $mid}
            -1 {set lo $mid}
            0 {
                # A balanced latch counts as the trip only with clear decisions either side.
                if {[{*}$decide [expr {$mid - $tol}]] == -1 && [{*}$decide [expr {$mid + $tol}]] == 1} {
                    return $mid
                }
                error "balanced decision at $mid with no clear decision $tol either side"
            }
            default {error "decision '$d' is not +1, -1 or 0"}
        }
    }
    expr {0.5 * ($lo + $hi)}
}

# Bisection in center +- half first, then in +-50 mV.
proc ::model::bisect_near {decide center half tol} {
    set lo [expr {$center - $half}]
    set hi [expr {$center + $half}]
    set dlo [{*}$decide $lo]
    set dhi [{*}$decide $hi]
    if {$dlo == -1 && $dhi == 1} {
        return [bisect $decide $lo $hi $tol $dlo $dhi]
    }
    bisect $decide -0.05 0.05 $tol
}

# FITS

# Least-squares line through x y pairs: slope and intercept.
proc ::model::fit_line {xs ys} {
    set n [llength $xs]
    if {$n != [llength $ys] || $n < 2} {
        error "a line needs two or more x y pairs, got [llength $xs] x and [llength $ys] y"
    }
    set sx 0.0; set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx <= 0} {
        error "every x is the same: no line"
    }
    set slope [expr {$sxy / $sxx}]
    list $slope [expr {$my - $slope * $mx}]
}

# Regeneration law delay = t0 + tau ln(vref / |v|) through {overdrive delay}
# pairs (volts beyond the trip point, either sign, and seconds).
proc ::model::fit_regeneration {points vref} {
    set xs {}; set ys {}
    foreach point $points {
        lassign $point v delay
        if {$v == 0 || !($delay > 0)} {
            error "point '$point' needs a non-zero overdrive and a positive delay"
        }
        lappend xs [expr {log($vref / abs($v))}]
        lappend ys $delay
    }
    lassign [fit_line $xs $ys] tau t0
    if {!($tau > 0)} {
        error "delay does not grow as the input shrinks (tau $tau s)"
    }
    list $t0 $tau
}

proc ::model::regeneration_delay {t0 tau vref v} {
    expr {$t0 + $tau * log($vref / abs($v))}
}

# Column transfer SUM - REF = (T + 0.5 - N) gain + offset through {N T volts}.
proc ::model::fit_column {points} {
    set xs {}; set ys {}
    foreach point $points {
        if {[llength $point] != 3} {
            error "column point '$point' is not N T volts"
        }
        lassign $point n t v
        lappend xs [expr {$t + 0.5 - $n}]
        lappend ys $v
    }
    lassign [fit_line $xs $ys] gain offset
    if {!($gain > 0)} {
        error "SUM - REF does not fall as N rises (gain $gain V)"
    }
    list $gain $offset
}

# Worst 100 |model - transistors| / transistors over {model transistors} pairs.
proc ::model::worst_error_pct {pairs} {
    if {[llength $pairs] == 0} {
        error "no delays to compare"
    }
    set worst {}
    foreach pair $pairs {
        lassign $pair model transistors
        if {!($transistors > 0) || !($model > 0)} {
            error "delay pair '$pair' is not two positive times"
        }
        set e [expr {100.0 * abs($model - $transistors) / $transistors}]
        if {$worst eq {} || $e > $worst} {
            set worst $e
        }
    }
    return $worst
}

# DECKS

proc ::model::read_header {path} {
    if {$path eq {} || ![file isfile $path]} {
        error "no header file '$path'"
    }
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp -line {^\.temp\s} $text] || ![regexp -line {^\.param\s+vdd\s*=} $text]} {
        error "header $path has no .temp or .param vdd line"
    }
    return $text
}

proc ::model::header_vdd {header} {
    if {![regexp -line {^\.param\s+vdd\s*=\s*(\S+)\s*$} $header -> vdd] || ![string is double -strict $vdd]} {
        error "no numeric .param vdd in the header"
    }
    return $vdd
}

# One strobe of lirmac_comp with lirmac_trim: inputs VCM +- dv/2 through 500
# ohm with 700 fF (the column), vos in series with INP after the TEST short,
# pins and CLKC through 200 ohm, 10 fF and an inverter's input on each output.
proc ::model::strobe_deck {header netlist dv code test {vos 0.0} {tstop 4.5e-9} {delay 0}} {
    set bits {}
    for {set k 0} {$k < 5} {incr k} {
        lappend bits "t$k=[expr {($code >> $k) & 1}]"
    }
    set vdd [header_vdd $header]
    set lines [list "lirmac_comp strobe" $header ".include $netlist" \
        [format {.param dv=%.9g vos=%.9g test=%d %s} $dv $vos $test [join $bits]] \
        "VS VDDS 0 {vdd}" "RS VDDS VDD 1" \
        "VP INPS 0 {vcm+dv/2}" "RP INPS INP 500" "CP INP 0 700f" \
        "VN INNS 0 {vcm-dv/2}" "RN INNS INN 500" "CN INN 0 700f" \
        "VOS INPC INP {vos}"]
    for {set k 0} {$k < 5} {incr k} {
        lappend lines "VT$k T${k}S 0 {t$k*vdd}" "RT$k T${k}S T$k 200"
    }
    lappend lines "VTE TES 0 {test*vdd}" "RTE TES TEST 200" \
        "VC CLKS 0 PWL(0 0 0.5n 0 0.6n {vdd})" "RC CLKS CLKC 200" \
        "XC CLKC INPC INN DIP DIN OUTP OUTN VDD 0 lirmac_comp" \
        "XT DIP DIN T0 T1 T2 T3 T4 TEST INP INN VDD 0 lirmac_trim" \
        "CLP OUTP 0 10f" "CLN OUTN 0 10f" \
        "XLPN YP OUTP 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u" \
        "XLPP YP OUTP VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u" \
        "XLNN YN OUTN 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u" \
        "XLNP YN OUTN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u" \
        ".control" "set num_threads=1" "save v(outp) v(outn) v(clkc)" \
        [format {tran 20p %.4gn} [expr {$tstop * 1e9}]] \
        "let n = length(v(outp)) - 1" "let vop = v(outp)\[n\]" "let von = v(outn)\[n\]" \
        {echo "RESULT vop = $&vop"} {echo "RESULT von = $&von"}
    if {$delay} {
        # 50 % of CLKC rising to 50 % of whichever output fell
        set half [expr {0.5 * $vdd}]
        lappend lines "meas tran tclk when v(clkc)=$half rise=1" "if von < vop" \
            "meas tran tfall when v(outn)=$half fall=1" "else" \
            "meas tran tfall when v(outp)=$half fall=1" "end" \
            {echo "RESULT tclk = $&tclk"} {echo "RESULT tfall = $&tfall"}
    }
    lappend lines "echo \"RESULT vdd = $vdd\"" ".endc" ".end"
    return "[join $lines \n]\n"
}

# The comparator frozen at its integration point for .noise, beside a copy
# strobed once to find that point (Di' rising through half VDD).
proc ::model::noise_deck {header netlist} {
    return [string map [list @HEADER@ $header @NETLIST@ $netlist] {lirmac_comp input-referred noise, an estimate from .noise
@HEADER@
.include @NETLIST@
VS VDDS 0 {vdd}
VHALF HALF 0 {vdd/2}
RS VDDS VDD 1
VPA INPS 0 {vcm}
RPA INPS INPA 500
CPA INPA 0 700f
VNA INNS 0 {vcm}
RNA INNS INNA 500
CNA INNA 0 700f
VC CLKS 0 PWL(0 0 0.5n 0 0.6n {vdd})
RC CLKS CLKC 200
VT4 T4S 0 {vdd}
RT4 T4S T4 200
XA CLKC INPA INNA DIPA DINA OUTPA OUTNA VDD 0 lirmac_comp
XTA DIPA DINA 0 0 0 0 T4 0 INPA INNA VDD 0 lirmac_trim
CLPA OUTPA 0 10f
CLNA OUTNA 0 10f
.param vdi=1.0
VCB CLKB 0 {vdd}
VINB INPB 0 dc {vcm} ac 1
VINNB INNB 0 dc {vcm}
VHP HP 0 {vdi}
VSP HP DIPB 0
VHN HN 0 {vdi}
VSN HN DINB 0
XB CLKB INPB INNB DIPB DINB OUTPB OUTNB VDD 0 lirmac_comp
XTB DIPB DINB 0 0 0 0 VDD 0 INPB INNB VDD 0 lirmac_trim
HP OP 0 VSP 1000
HN ON 0 VSN 1000
.control
set num_threads=1
save v(clkc) v(dipa) v(xa.dipb) v(half)
tran 5p 3n
meas tran tclk when v(clkc)=v(half) rise=1
meas tran tdi when v(xa.dipb)=v(half) rise=1
meas tran vdicross find v(dipa) at=tdi
let tint = tdi - tclk
let vdiv = (v(dipa)[0] + vdicross) / 2
let fmax = 1 / (2 * tint)
echo "RESULT tint = $&tint"
echo "RESULT vdi = $&vdiv"
alterparam vdi = $&vdiv
reset
noise v(op,on) vinb dec 20 1k $&fmax
setplot noise2
echo "RESULT noise = $&inoise_total"
.endc
.end
}]
}

# Column and comparator at mid code: SUM - REF just before the strobe of each
# cycle, one cycle a {N T} case, after every row is written 1.
proc ::model::column_deck {header netlist column cases} {
    set per 20e-9
    set tc0 20e-9
    set tev 0.6e-9
    set tewid 10.3e-9
    set tr 0.1e-9
    set ncycles [llength $cases]

    # PWL of a plate enable: high in the evaluate phase of the cycles in on
    set pwl {}
    foreach name [list {*}[names RWL 16] TE0 TE1 TE2 TE3] {
        set points [list 0 0]
        for {set c 0} {$c < $ncycles} {incr c} {
            lassign [lindex $cases $c] n t
            if {[string match RWL* $name]} {
                set high [expr {[string range $name 3 end] < $n}]
            } else {
                set high [expr {($t >> [string index $name 2]) & 1}]
            }
            if {$high} {
                set up [expr {$tc0 + $c * $per + $tev}]
                set down [expr {$up + $tewid}]
                lappend points [fmt_time $up] 0 [fmt_time [expr {$up + $tr}]] "{vdd}" \
                    [fmt_time $down] "{vdd}" [fmt_time [expr {$down + $tr}]] 0
            }
        }
        dict set pwl $name "PWL([join $points])"
    }

    set lines [list "lirmac column transfer for the model" $header ".include $netlist" ".include $column" \
        ".param tc0=[fmt_time $tc0] per=[fmt_time $per] tr=[fmt_time $tr] tev=[fmt_time $tev] tewid=[fmt_time $tewid]" \
        "vsup vdds 0 {vdd}" "rsup vdds VDD 1" "vcms vcms 0 {vcm}" "rcms vcms VCM 500" \
        "xcol [join [names WWL 16]] BL BLB [join [names RWL 16]] PHS PHSB PHB PHBB TE0 TE1 TE2 TE3 TEH VCM SUM REF VDD 0 lirmac_column" \
        "xcomp CLKC REF SUM DIP DIN OUTP OUTN VDD 0 lirmac_comp" \
        "xtrim DIP DIN T0 T1 T2 T3 T4 TEST REF SUM VDD 0 lirmac_trim" \
        "coutp OUTP 0 10f" "coutn OUTN 0 10f" \
        "vphs  phs_s  0 PULSE({vdd} 0 {tc0} {tr} {tr} 11.5n {per})" "rphs  phs_s  PHS 200" \
        "vphsb phsb_s 0 PULSE(0 {vdd} {tc0} {tr} {tr} 11.5n {per})" "rphsb phsb_s PHSB 200" \
        "vphb  phb_s  0 PULSE({vdd} 0 {tc0+0.3n} {tr} {tr} 10.9n {per})" "rphb  phb_s  PHB 200" \
        "vphbb phbb_s 0 PULSE(0 {vdd} {tc0+0.3n} {tr} {tr} 10.9n {per})" "rphbb phbb_s PHBB 200" \
        "vclk  clkc_s 0 PULSE(0 {vdd} {tc0+10n} {tr} {tr} 1.9n {per})" "rclk  clkc_s CLKC 200" \
        "vteh  teh_s  0 PULSE(0 {vdd} {tc0+tev} {tr} {tr} {tewid} {per})" "rteh  teh_s  TEH 200"]
    foreach name [dict keys $pwl] {
        set node [string tolower $name]
        lappend lines "v$node ${node}_s 0 [dict get $pwl $name]" "r$node ${node}_s $name 200"
    }

    # writes: every row 1 at 2..5 ns, then BL held high
    lappend lines "vbl bl_s 0 {vdd}" "rbl bl_s BL 200" "vblb blb_s 0 0" "rblb blb_s BLB 200"
    for {set i 0} {$i < 16} {incr i} {
        lappend lines "vwwl$i wwl${i}_s 0 PWL(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0)" "rwwl$i wwl${i}_s WWL$i 200"
    }

    # trim at mid code 16, TEST off
    foreach pin {T0 T1 T2 T3 TEST} {
        set node [string tolower $pin]
        lappend lines "v$node ${node}_s 0 0" "r$node ${node}_s $pin 200"
    }
    lappend lines "vt4 t4_s 0 {vdd}" "rt4 t4_s T4 200"

    lappend lines ".control" "set num_threads=1" "save sum ref" \
        [format {tran 20p %.4gn 0 50p} [expr {($tc0 + $ncycles * $per) * 1e9}]] \
        "let d = v(sum) - v(ref)"
    for {set c 0} {$c < $ncycles} {incr c} {
        set tm [expr {$tc0 + $c * $per + 9.9e-9}]
        lappend lines "meas tran dv$c find d at=[fmt_time $tm]" "echo \"RESULT dv$c = \$&dv$c\""
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

proc ::model::names {prefix count} {
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        lappend out $prefix$i
    }
    return $out
}

proc ::model::fmt_time {t} {
    format %.6gn [expr {$t * 1e9}]
}

# PARAMETER FILES
# A first line "corner NAME vdd V temp C", then one "NAME value" a line.

proc ::model::write_parameters {path where parameters} {
    set f [open $path w]
    puts $f $where
    dict for {name value} $parameters {
        puts $f "$name $value"
    }
    close $f
}

proc ::model::read_parameters {path required} {
    if {![file isfile $path]} {
        error "no parameter file '$path'"
    }
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    set where [lindex $lines 0]
    if {[llength $where] != 6 || [lindex $where 0] ne "corner"} {
        error "$path: first line '$where' is not 'corner NAME vdd V temp C'"
    }
    set parameters [dict create]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$path: '$line' is not a name and a number"
        }
        dict set parameters {*}$line
    }
    foreach name $required {
        if {![dict exists $parameters $name]} {
            error "$path: $name missing"
        }
    }
    list [dict create {*}$where] $parameters
}

# RUNS

# One ngspice run in dir: its parsed results. A non-zero exit, an error in
# the log or no results at all is an error.
proc ::model::run_deck {deck dir tag} {
    variable ngspice
    variable runs
    incr runs
    set path [file join $dir $tag.sp]
    set f [open $path w]
    puts -nonewline $f $deck
    close $f
    set status [catch {exec -ignorestderr $ngspice -b $path 2>@1} log options]
    set f [open [file join $dir $tag.log] w]
    puts $f $log
    close $f
    if {$status} {
        error "ngspice failed on $path: [lindex [split $log \n] end]"
    }
    check_log $log $path
}

proc ::model::check_log {log path} {
    foreach bad {Error: error: {Timestep too small} {simulation(s) aborted} doAnalyses} {
        if {[string first $bad $log] >= 0} {
            error "ngspice reported '$bad' on $path"
        }
    }
    set results [parse_results $log]
    if {[dict size $results] == 0} {
        error "no results in the log of $path"
    }
    return $results
}

# Named results of a log, each one required.
proc ::model::require {results names where} {
    set out {}
    foreach name $names {
        if {![dict exists $results $name]} {
            error "$where: result $name missing"
        }
        lappend out [dict get $results $name]
    }
    return $out
}

# The model bench's log: RESULT lines and its closing line, which must be there.
proc ::model::read_model_log {log} {
    if {[string first "RESULT done = 1" $log] < 0} {
        error "the model bench did not finish"
    }
    parse_results $log
}

# A testbench of the model (model/TOP.sv) in Icarus at these parameters: its log.
proc ::model::run_model {root dir parameters {top lirmac_model_bench}} {
    variable iverilog
    variable vvp
    set options {}
    dict for {name value} $parameters {
        lappend options -P $top.$name=$value
    }
    set program [file join $dir $top.vvp]
    set sources [list [file join $root model lirmac_model.sv] [file join $root model $top.sv]]
    if {[catch {exec $iverilog -g2012 -s $top -o $program {*}$options {*}$sources 2>@1} log]} {
        error "iverilog failed: $log"
    }
    set status [catch {exec $vvp -n $program 2>@1} log]
    set f [open [file join $dir $top.log] w]
    puts $f $log
    close $f
    if {$status} {
        error "$top failed: [lindex [split $log \n] end]"
    }
    return $log
}
