drc off
load lirmac_comp -quiet
box 0 0 0 0

# DRAWING HELPERS
proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Cuts are painted last, so that no metal painted later can cover them.
set cuts {}
proc cut {layer x1 y1 x2 y2} { lappend ::cuts [list $layer $x1 $y1 $x2 $y2] }

proc via {n x y} {
    set lo [lindex {m1 m2 m3 m4} [expr {$n - 1}]]
    set hi [lindex {m2 m3 m4 m5} [expr {$n - 1}]]
    set h [expr {$n >= 3 ? 0.2 : 0.15}]
    rect $lo [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $hi [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    cut via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal2 tracks: every hookup adds its x to the span of (net, y). VSS tracks
# are kept apart on the two sides, so that none runs across the latch.
proc span {net y x} {
    set k [list $net $y]
    if {$net eq "VSS"} { lappend k [expr {$x < 0}] }
    if {[info exists ::spans($k)]} {
        lassign $::spans($k) a b
        set ::spans($k) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set ::spans($k) [list $x $x]
    }
}

set swap {DIP DIN DIN DIP DIPB DINB DINB DIPB OUTP OUTN OUTN OUTP SWP SWN SWN SWP INP INN INN INP}
proc other {net} { return [expr {[dict exists $::swap $net] ? [dict get $::swap $net] : $net}] }

# Metal3 vertical with a via2 on each track it joins (ends only extend it);
# vert2 takes the tracks from channel dicts and adds the mirror image.
proc vert {net x ys {ends {}}} {
    set lo [tcl::mathfunc::min {*}$ys {*}$ends]
    set hi [tcl::mathfunc::max {*}$ys {*}$ends]
    rect m3 [expr {$x - 0.15}] [expr {$lo - 0.15}] [expr {$x + 0.15}] [expr {$hi + 0.15}]
    foreach y $ys { via 2 $x $y ; span $net $y $x }
}
proc vert2 {net x chans {ends {}}} {
    foreach n [list $net [other $net]] sx [list $x [expr {-$x}]] {
        set ys {}
        foreach d $chans { lappend ys [dict get $d $n] }
        vert $n $sx $ys $ends
    }
}

# TRANSISTOR ROW
# The sequence names the nets of strip, gate, strip and so on. Gate contacts sit
# above (u) or below (d) the row at ypad, moved sideways by shift. Strips of rows
# under 0.3 um wide are widened into dogbones to hold a contact. Every finger is
# kept in fingers for the centroid report.
set fingers {}
proc island {name type x0 y0 w l seq gdir ypad {shift 0}} {
    set narrow [expr {$w < 0.3}]
    set g2c [expr {$narrow ? 0.14 : 0.11}]
    set edge [expr {0.23 + $g2c}]
    set inner [expr {2 * $g2c + 0.16}]
    set n [expr {([llength $seq] - 1) / 2}]
    set x1 [expr {$x0 + 2 * $edge + $n * $l + ($n - 1) * $inner}]
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set dc [expr {$type eq "n" ? "ndc" : "pdc"}]
    rect $diff $x0 $y0 $x1 [expr {$y0 + $w}]
    set ::strips($name) {}
    set ::gates($name) {}
    for {set i 0} {$i <= $n} {incr i} {
        set cx [expr {$x0 + $edge - $g2c - 0.08 + $i * ($l + $inner)}]
        if {$narrow} {
            set yc [expr {$y0 + $w / 2.0}]
            rect $diff [expr {$cx - 0.15}] [expr {$yc - 0.15}] [expr {$cx + 0.15}] [expr {$yc + 0.15}]
            set c1 [expr {$yc - 0.08}] ; set c2 [expr {$yc + 0.08}]
        } else {
            set c1 [expr {$y0 + 0.07}] ; set c2 [expr {$y0 + $w - 0.07}]
        }
        rect m1 [expr {$cx - 0.08}] [expr {$c1 - 0.05}] [expr {$cx + 0.08}] [expr {$c2 + 0.05}]
        cut $dc [expr {$cx - 0.08}] $c1 [expr {$cx + 0.08}] $c2
        lappend ::strips($name) [list [lindex $seq [expr {2 * $i}]] $cx [expr {$c1 - 0.05}] [expr {$c2 + 0.05}]]
    }
    for {set i 0} {$i < $n} {incr i} {
        set gl [expr {$x0 + $edge + $i * ($l + $inner)}]
        set gc [expr {$gl + $l / 2.0}]
        set pc [expr {$gc + $shift}]
        set hp [expr {max($l, 0.3) / 2.0}]
        if {$gdir eq "u"} { set p1 $ypad ; set p2 [expr {$ypad + 0.3}] } else { set p1 [expr {$ypad - 0.3}] ; set p2 $ypad }
        rect poly $gl [expr {min($y0 - 0.18, $p1)}] [expr {$gl + $l}] [expr {max($y0 + $w + 0.18, $p2)}]
        rect poly [expr {min($gc - $hp, $pc - 0.15)}] $p1 [expr {max($gc + $hp, $pc + 0.15)}] $p2
        rect m1 [expr {$pc - 0.15}] $p1 [expr {$pc + 0.15}] $p2
        cut pc [expr {$pc - 0.08}] [expr {$p1 + 0.07}] [expr {$pc + 0.08}] [expr {$p2 - 0.07}]
        set gate [lindex $seq [expr {2 * $i + 1}]]
        lappend ::gates($name) [list $gate $pc $p1 $p2]
        set ends [lsort [list [lindex $seq [expr {2 * $i}]] [lindex $seq [expr {2 * $i + 2}]]]]
        lappend ::fingers [list $type $gate $ends $gc [expr {$y0 + $w / 2.0}] $w]
    }
    return $x1
}

# Left island at x0 and its mirror image, nets swapped, on the right.
proc island2 {name type x0 y0 w l seq gdir ypad {shift 0}} {
    set x1 [island ${name}L $type $x0 $y0 $w $l $seq $gdir $ypad $shift]
    island ${name}R $type [expr {-$x1}] $y0 $w $l [mirror $seq] $gdir $ypad [expr {-$shift}]
}
proc mirror {seq} {
    set mseq {}
    foreach net [lreverse $seq] { lappend mseq [other $net] }
    return $mseq
}

# Metal1 from each strip or gate pad whose net has a track to that track, and a via1.
proc hook {what name tracks} {
    foreach item [set ::${what}($name)] {
        lassign $item net x a b
        if {![dict exists $tracks $net]} continue
        lassign [dict get $tracks $net] y kind
        if {$y < $a} { rect m1 [expr {$x - 0.08}] $y [expr {$x + 0.08}] $a } else { rect m1 [expr {$x - 0.08}] $b [expr {$x + 0.08}] $y }
        if {$kind ne "rail"} { via 1 $x $y ; span $net $y $x }
    }
}
proc hook2 {what name tracks} { hook $what ${name}L $tracks ; hook $what ${name}R $tracks }

# Strips taken up in metal3 from a via1/via2 stair inside the diffusion.
proc stair {x ym {dir 1}} {
    set y2 [expr {$ym + $dir * 0.45}]
    rect m2 [expr {$x - 0.15}] [expr {min($ym, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($ym, $y2) + 0.15}]
    via 1 $x $ym
    via 2 $x $y2
    return $y2
}
proc hook3 {name tracks} {
    foreach item $::strips($name) {
        lassign $item net x a b
        if {![dict exists $tracks $net]} continue
        vert $net $x [dict get $tracks $net] [stair $x [expr {($a + $b) / 2.0}]]
    }
}

# Via1 at (x, y), a Metal2 jog to x2 and via2 there, for a Metal3 line off the
# strip's column.
proc jog {x y x2} {
    rect m2 [expr {min($x, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $x2) + 0.15}] [expr {$y + 0.15}]
    via 1 $x $y
    via 2 $x2 $y
    return $y
}

# The strip of a net farthest from the cell's axis: x and the middle of its contact.
proc outer {name net} {
    set best {}
    foreach item $::strips($name) {
        lassign $item n x a b
        if {$n eq $net && ($best eq {} || abs($x) > abs([lindex $best 0]))} { set best [list $x [expr {($a + $b) / 2.0}]] }
    }
    if {$best eq {}} { error "$name has no strip on $net" }
    return $best
}

# A Metal2 bar at height y joins the strips of one net in a row of islands; only
# the outermost stays in its island's list, to be taken off alone.
proc bar {names net y} {
    set xo 0
    foreach name $names {
        foreach item $::strips($name) {
            lassign $item n x
            if {$n eq $net && abs($x) > abs($xo)} { set xo $x }
        }
    }
    foreach name $names {
        set keep {}
        foreach item $::strips($name) {
            lassign $item n x
            if {$n ne $net} { lappend keep $item ; continue }
            via 1 $x $y
            rect m2 [expr {min($x, $xo) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $xo) + 0.15}] [expr {$y + 0.15}]
            if {$x == $xo} { lappend keep $item }
        }
        set ::strips($name) $keep
    }
}

# Dummy poly fingers just beyond both ends of a row, each tied to the end strip.
# They stand on field oxide, so the tail node gets no extra junction.
proc endpoly {name x0 x1 y0 w l gdir ypad} {
    if {$gdir eq "u"} { set p1 $ypad ; set p2 [expr {$ypad + 0.3}] } else { set p1 [expr {$ypad - 0.3}] ; set p2 $ypad }
    foreach gl [list [expr {$x0 - 0.07 - $l}] [expr {$x1 + 0.07}]] k {0 end} {
        set gc [expr {$gl + $l / 2.0}]
        rect poly $gl [expr {min($y0 - 0.18, $p1)}] [expr {$gl + $l}] [expr {max($y0 + $w + 0.18, $p2)}]
        rect m1 [expr {$gc - 0.15}] $p1 [expr {$gc + 0.15}] $p2
        cut pc [expr {$gc - 0.08}] [expr {$p1 + 0.07}] [expr {$gc + 0.08}] [expr {$p2 - 0.07}]
        lassign [lindex $::strips($name) $k] net sx a b
        if {$p1 > $b} { rect m1 [expr {$sx - 0.08}] $b [expr {$sx + 0.08}] $p2 } else { rect m1 [expr {$sx - 0.08}] $p1 [expr {$sx + 0.08}] $a }
        rect m1 [expr {min($sx, $gc) - 0.08}] $p1 [expr {max($sx, $gc) + 0.08}] $p2
    }
}

# Tap rail: tap diffusion and contacts, metal1, via1 row, metal2.
proc rail {x1 x2 y tap} {
    rect $tap $x1 $y $x2 [expr {$y + 0.3}]
    rect m1 $x1 $y $x2 [expr {$y + 0.8}]
    rect m2 $x1 [expr {$y + 0.35}] $x2 [expr {$y + 0.75}]
    cut [string map {sd sc} $tap] [expr {$x1 + 0.07}] [expr {$y + 0.07}] [expr {$x2 - 0.07}] [expr {$y + 0.23}]
    cut via1 [expr {$x1 + 0.1}] [expr {$y + 0.45}] [expr {$x2 - 0.1}] [expr {$y + 0.65}]
}

# MiM cap: top plate on TopMetal1 through Vmim, bottom plate on Metal5 0.6 um around.
proc mim {x1 y1 side} {
    set x2 [expr {$x1 + $side}] ; set y2 [expr {$y1 + $side}]
    set s [expr {$side > 2 ? 0.2 : 0.03}]
    rect m5 [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    rect mimcap $x1 $y1 $x2 $y2
    rect mimcc [expr {$x1 + $s}] [expr {$y1 + $s}] [expr {$x2 - $s}] [expr {$y2 - $s}]
    set cx [expr {($x1 + $x2) / 2.0}] ; set cy [expr {($y1 + $y2) / 2.0}]
    set h [expr {max($side / 2.0 - $s, 0.82)}]
    rect m6 [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
}

set pitch 0.52
proc tracks {y0 nets} {
    set d {}
    set y $y0
    foreach net $nets {
        foreach m $net { dict set d $m $y }
        set y [expr {$y + $::pitch}]
    }
    return $d
}

# FLOORPLAN (bottom to top)
# Metal2 tracks beside a Di track are kept 0.6 um away instead of 0.22 um. Where
# the latch's outputs and Di' nets cross, DIPB and DINB lie between OUTN and OUTP,
# each output beside the Di' net of the other side, so every net sees the same
# neighbours as its partner. Capacitance between the two outputs, or between an
# output and DIPB or DINB, costs twice to three times as much delay as the same
# capacitance to ground.
set half_width 8.6
set rail_low 0.0
# An empty name leaves its track free.
set clock_drains_p [tracks 1.2 {{} {} CKSB CKS}]
set clock_p 3.3
set clock_gates [tracks 6.25 {CLKC {} CKSB}]
set clock_n 8.2
set clock_drains_n [tracks 9.6 {TAIL {} {} CKSB CKS}]
set rail_vss 12.05
set gates_b [tracks 13.25 {{INP INN}}]
set row_b 14.16
set tail_b [expr {$row_b + 3.4}]
set pair_channel [dict create DIN [expr {$tail_b + 0.8}] DIP [expr {$tail_b + 1.32}] TAIL [expr {$tail_b + 2.12}]]
set row_a [expr {$tail_b + 2.56}]
set input_cross [tracks [expr {$row_a + 3.95}] {INP INN}]
set gates_a [tracks [expr {$row_a + 4.99}] {{INN INP}}]
set neutraliser_row [expr {$row_a + 5.9}]
set neutraliser_tap [tracks [expr {$neutraliser_row + 1.58}] {{DIP DIN}}]
set rail_mid [expr {$neutraliser_row + 1.9}]
set latch_p_b [expr {$rail_mid + 1.1}]
set pad_p_b [expr {$latch_p_b + 0.75}]
set latch_cross [tracks [expr {$pad_p_b + 0.58}] {OUTN {DIPB DINB} OUTP}]
set latch_p [expr {[dict get $latch_cross OUTP] + 0.45}]
set pad_p [expr {$latch_p + 1.25}]
set gates_di [tracks [expr {$pad_p + 0.7}] {{DIP DIN}}]
set latch_gates [dict merge [tracks [expr {$pad_p + 1.52}] {CLKC}] [tracks [expr {$pad_p + 2.34}] {{DIPB DINB} {OUTP OUTN}}]]
set pad_n [expr {$pad_p + 3.52}]
set latch_n [expr {$pad_n + 0.25}]
set latch_channel [tracks [expr {$latch_n + 2.4}] {VSS SWN SWP {} OUTN DINB {} DIPB OUTP}]
set pad_n_b [expr {[dict get $latch_channel OUTP] + 0.97}]
set latch_n_b [expr {$pad_n_b + 0.25}]
set latch_top [tracks [expr {$latch_n_b + 1.4}] {{OUTP OUTN}}]
set rail_high [expr {$latch_n_b + 2.4}]
set vdd_low [dict create VDD [expr {$rail_low + 0.55}]]
set vss_rail [dict create VSS [expr {$rail_vss + 0.55}]]
set vdd_mid [dict create VDD [expr {$rail_mid + 0.55}]]
set vss_high [dict create VSS [expr {$rail_high + 0.55}]]

# WELLS AND TAPS
rect nwell [expr {-$half_width - 0.3}] -0.4 [expr {$half_width + 0.3}] 5.7
rect nwell [expr {-$half_width - 0.3}] [expr {$rail_mid - 0.4}] [expr {$half_width + 0.3}] [expr {$latch_p + 1.4}]
rail -$half_width $half_width $rail_low nsd
rail -$half_width $half_width $rail_vss psd
rail -$half_width $half_width $rail_mid nsd
rail -$half_width $half_width $rail_high psd

# CLOCK COPIES AND TAIL
# Each inverter has its pMOS under its nMOS on one gate column.
set vdd_rail_low [list [expr {$rail_low + 0.8}] rail]
set vss_rail_n [list $rail_vss rail]
foreach {p n gxc out in w_p w_n} {
    MK3P MK3N 1.8 CKSB CLKC 0.5 0.3
    MK4P MK4N 3.0 CKS CKSB 0.4 0.5
} {
    set e [expr {$w_p < 0.3 ? 0.435 : 0.405}]
    island $p p [expr {$gxc - $e}] $clock_p $w_p 0.13 [list $out $in VDD] u 5.55
    island $n n [expr {$gxc - 0.405}] $clock_n $w_n 0.13 [list $out $in VSS] d 7.95
    hook strips $p [dict merge $clock_drains_p [dict create VDD $vdd_rail_low]]
    hook gates $p $clock_gates
    hook gates $n $clock_gates
    hook strips $n [dict merge $clock_drains_n [dict create VSS $vss_rail_n]]
}
island M0 n -0.405 $clock_n 0.55 0.13 {TAIL CLKC VSS} d 7.95
hook gates M0 $clock_gates
hook strips M0 [dict merge $clock_drains_n [dict create VSS $vss_rail_n]]

vert CKSB 1.6 [list [dict get $clock_drains_p CKSB] [dict get $clock_gates CKSB] [dict get $clock_drains_n CKSB]]
vert TAIL 0 [list [dict get $clock_drains_n TAIL] $tail_b]
foreach s {-1 1} {
    vert CKS [expr {$s * 3.8}] [list [dict get $clock_drains_p CKS] [dict get $clock_drains_n CKS]] 2.0
}

# KICK COMPENSATION CAPS
# INP's pair CCP2 and CCP1 on the left, INN's on the right, over the clock copies.
foreach s {-1 1} {
    set q [expr {$s < 0 ? 0 : 1}]
    mim [expr {$q ? 2.0 : -4.9}] 3.5 2.9
    mim [expr {$q ? 2.85 : -4.05}] 7.9 1.2
    # Bottom plate taps (x, via3, via4, plate edge): CKS under CCP2, CLKC over CCP1.
    # Each via4 stays 0.85 um clear of the MiM.
    foreach {x y1 y2 y3} {3.8 2.0 2.5 2.9 4.6 9.6 10.05 9.7} {
        set x [expr {$s * $x}]
        rect m5 [expr {$x - 0.25}] [expr {min($y2, $y3) - 0.3}] [expr {$x + 0.25}] [expr {max($y2, $y3)}]
        rect m4 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
        via 3 $x $y1
        via 4 $x $y2
    }

    # Top plate down to the input's vertical through a TopVia1 clear of the Vmim.
    set x [expr {$s * 7.0}]
    rect m5 [expr {$x - 0.6}] 3.8 [expr {$x + 0.6}] 5.6
    rect m4 [expr {$x - 0.2}] 3.5 [expr {$x + 0.2}] 4.35
    via 3 $x 3.7
    via 4 $x 4.15
    rect m6 [expr {$x - 0.82}] 4.13 [expr {$x + 0.82}] 5.77
    cut via5 [expr {$x - 0.31}] 4.64 [expr {$x + 0.31}] 5.26
    rect m6 [expr {min($x, $s * 4.7)}] 4.13 [expr {max($x, $s * 4.7)}] 5.77
    rect m6 [expr {$s * 3.45 - 0.82}] 6.2 [expr {$s * 3.45 + 0.82}] 7.68
}

# INPUT PAIR
# Cross-quad: row b holds M1 on the left and M2 on the right, row a the reverse.
# Each device has one end finger in each row, so both see the same diffusion
# length. Row b reaches the channel in Metal3 so that the two rows' Di strips
# can cross over it.
set pairb {TAIL INP DIP INP TAIL INN DIN INN TAIL}
set paira {TAIL INN DIN INN TAIL INP DIP INP TAIL}
island ROWB n -1.91 $row_b 3 0.5 $pairb d [expr {$row_b - 0.25}]
island ROWA n -1.91 $row_a 3 0.5 $paira u [expr {$row_a + 3.25}]
endpoly ROWB -1.91 1.91 $row_b 3 0.5 d [expr {$row_b - 0.25}]
endpoly ROWA -1.91 1.91 $row_a 3 0.5 u [expr {$row_a + 3.25}]
hook gates ROWB $gates_b
hook3 ROWB [dict merge $pair_channel [dict create TAIL $tail_b]]
hook strips ROWA $pair_channel
hook gates ROWA $gates_a
vert2 INP 3.1 [list $input_cross $gates_a]
foreach s {-1 1} { vert TAIL [expr {$s * 2.6}] [list $tail_b [dict get $pair_channel TAIL]] }

# NEUTRALISERS
# MXN (gate INN, on DIP) on the left beside its Di, MXP on the right; 1 um fingers
# on shared strips, gates on the track of the pair's row a.
island2 MX n -5.80 $neutraliser_row 1 0.13 {DIP INN DIP INN DIP INN DIP INN DIP INN DIP INN DIP INN DIP INN DIP INN DIP INN DIP} d [expr {$neutraliser_row - 0.25}]

# A Metal1 bar along the strip ends joins each neutraliser's drains to Di's vertical.
foreach side {L R} s {-1 1} {
    set xs {}
    foreach item $strips(MX$side) { lappend xs [lindex $item 1] }
    set x [expr {$s * 6.0}]
    set y [expr {$neutraliser_row + 1.13}]
    rect m1 [expr {min($x, [tcl::mathfunc::min {*}$xs]) - 0.15}] [expr {$y - 0.15}] [expr {max($x, [tcl::mathfunc::max {*}$xs]) + 0.15}] [expr {$y + 0.15}]
    via 1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [dict get $neutraliser_tap DIP]
}

# The three inner gate pads sit too near the pair's gate vias, so a Metal1 bar
# joins all ten pads and only the outer seven get a via.
foreach side {L R} {
    set g $gates(MX$side)
    lassign [lindex $g 0] net a p1 p2
    lassign [lindex $g end] net b
    rect m1 [expr {min($a, $b) - 0.15}] $p1 [expr {max($a, $b) + 0.15}] $p2
    set ::gates(MX$side) [lrange [lsort -real -index 1 $g] [expr {$side eq "L" ? 0 : 3}] [expr {$side eq "L" ? 6 : 9}]]
    hook gates MX$side $gates_a
}

# OUTPUT LATCH AND DI PRIME INVERTERS
# M10/M15, M11/M16 and M12/M17 are cross-quads like the input pair: row a holds
# the left device's half on the left, row b the other half on the right. Row a
# is P1 and PA (pMOS) and N03, NA12 and NA11 (nMOS); row b is PB under PA and
# NB12 and NB11 over NA. The precharge switches, the Di' inverters and the reset
# pMOS are mirrored in row a only. Row a's pMOS gates come up to the shared gate
# channel and its nMOS gates down to it.
island2 P1 p -5.58 $latch_p 1 0.13 {DIP CLKC VDD DIP DIPB DIP VDD DIP DIPB DIP VDD} u $pad_p
island2 PA p -2.13 $latch_p 0.5 0.13 {SWN DIPB VDD DIPB OUTN OUTP VDD} u $pad_p
island2 N03 n -4.56 $latch_n 0.3 0.13 {VSS DIP DIPB} d $pad_n

# M12 and M11 have islands of their own, so that each half of M12 is one 2 um
# finger: narrow nMOS fingers are weaker in the kit's model, and M12 in 1 um
# fingers made the comparator 7 ps slower.
set tail_switch {SWN DIPB VSS}
set regenerating {SWN OUTP OUTN}
island2 NA12 n -2.13 $latch_n 2 0.13 $tail_switch d $pad_n
island2 NA11 n -1.11 $latch_n 1 0.13 $regenerating d $pad_n
foreach i {P1 PA N03 NA12 NA11} { hook2 gates $i [dict merge $latch_gates $gates_di] }
set vdd_rail_mid [dict create VDD [list [expr {$rail_mid + 0.8}] rail]]
hook2 strips P1 [dict merge $latch_cross $vdd_rail_mid]
foreach i {N03 NA12 NA11} { hook2 strips $i [dict remove $latch_channel DIPB DINB] }

# PB's gate contact sits half a pitch out, under PA's strip of the same net,
# which comes straight down to it and meets the output crossing on the way. The
# inner VDD strips of PA run down through PB's to the rail.
island2 PB p -1.11 $latch_p_b 0.5 0.13 {OUTP OUTN VDD} u $pad_p_b -0.255
set pad_top [expr {$pad_p_b + 0.3}]
hook2 strips PA [dict merge $vdd_rail_mid [dict create OUTN [list $pad_top rail] OUTP [list $pad_top rail]]]
hook2 strips PA [dict filter $latch_cross key OUT*]
hook2 strips PB $vdd_rail_mid
foreach side {L R} {
    lassign [lindex $gates(PB$side) 0] net x
    rect m1 [expr {$x - 0.15}] $pad_top [expr {$x + 0.15}] [dict get $latch_cross $net]
}

# NB's gates come down into the latch's channel above NA's strip tracks. Its
# SW strips are joined by a Metal2 bar low in the row, which runs out beyond
# the row to a Metal3 stair down to the SW track. Its output drains go up to a
# track of their own over NB11.
island2 NB12 n -2.13 $latch_n_b 2 0.13 [lmap net $tail_switch {other $net}] d $pad_n_b
island2 NB11 n -1.11 $latch_n_b 1 0.13 [lmap net $regenerating {other $net}] d $pad_n_b
hook2 gates NB12 $latch_channel
set vss_rail_high [dict create VSS [list $rail_high rail]]
hook2 strips NB12 $vss_rail_high
hook2 strips NB11 $latch_top
set bar_y [expr {$latch_n_b + 0.3}]
foreach side {L R} net {SWP SWN} s {-1 1} {
    bar [list NB12$side NB11$side] $net $bar_y
    set x [lindex [outer NB12$side $net] 0]
    set x_out [expr {$x + $s * 0.51}]
    vert $net $x_out [list [dict get $latch_channel $net]] [list [jog $x $bar_y $x_out]]
}

# NB's output gate lands in Metal1 on the via of NA's drain of the same net; two
# vias 0.255 um apart would be too close.
foreach side {L R} net {OUTN OUTP} {
    lassign [lsearch -inline -index 0 $gates(NB11$side) $net] - x p1
    lassign [lsearch -inline -index 0 $strips(NA11$side) $net] - x_drain
    set y [dict get $latch_channel $net]
    rect m1 [expr {$x - 0.08}] $y [expr {$x + 0.08}] $p1
    rect m1 [expr {min($x, $x_drain) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $x_drain) + 0.15}] [expr {$y + 0.15}]
}

# M6's drain lies under DIPB's vertical and joins it by a stair.
foreach side {L R} net {DIPB DINB} {
    lassign [outer N03$side $net] x y
    vert $net $x {} [list [stair $x $y]]
}

# M13's drain reaches the outer SW strip of NA in Metal3 half a pitch outside
# both rows, clear of the Di' gate contacts.
foreach side {L R} net {SWN SWP} s {-1 1} {
    lassign [outer PA$side $net] x y_a
    lassign [outer NA12$side $net] x_n y_n
    if {$x != $x_n} { error "PA and NA $net strips are not on one column" }
    set x_out [expr {$x + $s * 0.51}]
    vert $net $x_out {} [list [jog $x $y_a $x_out] [jog $x $y_n $x_out]]
}

# OUTPUT RISERS
# Each output rises in Metal3 from PB's drain through the crossing to the gate
# channel, steps there to the gap between the M12 and M11 islands (x = -+1.215)
# and goes on up to NB's drain track, so that above the gate channel it runs
# over no strip.
set riser_gap 1.215
foreach side {L R} s {-1 1} {
    foreach item $strips(PB$side) {
        lassign $item net x a b
        if {![string match OUT* $net]} continue
        set y_gate [dict get $latch_gates $net]
        set x_up [expr {$s * $riser_gap}]
        vert $net $x [list [dict get $latch_cross $net]] [list [stair $x [expr {($a + $b) / 2.0}]] $y_gate]
        rect m3 [expr {min($x, $x_up) - 0.15}] [expr {$y_gate - 0.15}] [expr {max($x, $x_up) + 0.15}] [expr {$y_gate + 0.15}]
    }
}
vert2 OUTP [expr {-$riser_gap}] [list $latch_gates $latch_channel $latch_top]

# The precharge drain reaches Di's vertical in Metal2 across the pMOS row.
set jog [expr {$latch_p + 0.5}]
foreach s {-1 1} n {DIP DIN} {
    set x [expr {$s * 5.43}]
    via 1 $x $jog
    span $n $jog $x
}

# VERTICALS
# Left side; each has its mirror with the nets swapped. Di and the inputs cross
# in the pair's channels.
vert2 INP -7.0 [list $gates_b $input_cross] 3.7
vert2 DIP -6.0 [list $pair_channel $neutraliser_tap [dict create DIP $jog DIN $jog] $gates_di]
vert2 CLKC -4.6 [list $clock_gates $latch_gates]
vert2 VSS -7.6 [list $vss_rail $latch_channel $vss_high]
vert2 VDD -8.2 [list $vdd_low $vdd_mid]
vert2 DIPB -3.9 [list $latch_channel $latch_gates $latch_cross]

# METAL2 TRACKS AND CUTS
foreach k [array names spans] {
    lassign $k net y
    lassign $spans($k) a b
    if {$b - $a < 0.2} { set a [expr {($a + $b) / 2.0 - 0.1}] ; set b [expr {$a + 0.2}] }
    rect m2 [expr {$a - 0.15}] [expr {$y - 0.15}] [expr {$b + 0.15}] [expr {$y + 0.15}]
}
foreach c $cuts { rect {*}$c }

# LABELS
# Ports in the schematic's order, then the inner nets a testbench probes. The
# latch's labels sit on its verticals at one height in the gate channel.
set probe [expr {$pad_p + 1.0}]
set i 0
foreach {net layer x y} [subst {
    CLKC m3 -4.6 20.0  INP m3 -7.0 20.0  INN m3 7.0 20.0  DIP m3 -6.0 30.0  DIN m3 6.0 30.0
    OUTP m3 -0.96 $probe  OUTN m3 0.96 $probe  VDD m3 -8.2 20.0  VSS m3 -7.6 20.0
}] {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c $layer
    port make [incr i]
}
foreach {net layer x y} [subst {
    TAIL m3 0 11.0  DIPB m3 -3.9 $probe  DINB m3 3.9 $probe  SWN m3 -2.49 $probe  SWP m3 2.49 $probe
    CKS m3 -3.8 8.0  CKSB m3 1.6 8.0
}] {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c $layer
}

# MATCHING
# Each device's centroid is the width-weighted mean of its drawn fingers, found
# by its type, gate and strip nets; its partner has the nets swapped. The log
# gets the distance between the two centroids of every pair.
proc centroid {type gate ends} {
    set sw 0.0 ; set sx 0.0 ; set sy 0.0
    foreach finger $::fingers {
        lassign $finger t g e x y w
        if {$t ne $type || $g ne $gate || $e ne [lsort $ends]} continue
        set sw [expr {$sw + $w}] ; set sx [expr {$sx + $w * $x}] ; set sy [expr {$sy + $w * $y}]
    }
    if {$sw == 0} { error "no finger of $type $gate $ends is drawn" }
    return [list [expr {$sx / $sw}] [expr {$sy / $sw}] $sw]
}
foreach {device partner type gate ends} {
    M1 M2 n INP {DIP TAIL}    MXN MXP n INN {DIP DIP}
    M3 M4 p CLKC {DIP VDD}    M5 M7 p DIP {DIPB VDD}    M6 M8 n DIP {DIPB VSS}
    M9 M14 p DIPB {OUTN VDD}  M13 M18 p DIPB {SWN VDD}  M10 M15 p OUTP {OUTN VDD}
    M11 M16 n OUTP {OUTN SWN} M12 M17 n DIPB {SWN VSS}
} {
    lassign [centroid $type $gate $ends] x1 y1 w1
    lassign [centroid $type [other $gate] [lmap e $ends {other $e}]] x2 y2 w2
    puts [format "centroid %s/%s: W %.2f/%.2f um, distance %.3f um" $device $partner $w1 $w2 [expr {hypot($x1 - $x2, $y1 - $y2)}]]
}

select top cell
gds write build/layout/lirmac_comp.gds
save build/layout/lirmac_comp
quit -noprompt
