drc off
snap internal
load lirmac_trim
units microns

proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A square of side s centred on (x, y)
proc square {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make
    select clear
}

# Poly contact with a Metal1 landing pad
proc polycontact {x y {m1 0.32}} {
    square poly $x $y 0.30
    square pc $x $y 0.16
    if {$m1 > 0} { square metal1 $x $y $m1 }
}

# A pad size of 0 leaves the landing to the wire already there
proc via1 {x y {m1 0.32} {m2 0.38}} {
    if {$m1 > 0} { square metal1 $x $y $m1 }
    square via1 $x $y 0.20
    if {$m2 > 0} { square metal2 $x $y $m2 }
}

proc via2 {x y} {
    square metal2 $x $y 0.38
    square via2 $x $y 0.20
    square metal3 $x $y 0.30
}

proc via3 {x y} {
    square metal3 $x $y 0.38
    square via3 $x $y 0.20
    square metal4 $x $y 0.38
}

proc stack12 {x y} { via1 $x $y; via2 $x $y }

# GEOMETRY
# Every unit is a 0.15/0.3 finger on its own island. A column holds up to four
# islands under one vertical gate, so DIP and DIN reach four units through one
# contact and carry little wire. The 0.15 um channel cannot hold a contact, so
# each island is a dogbone: 0.3 um landings 0.07 um clear of the gate.
set pitch   1.25        ;# column pitch
set stripe  0.51        ;# island pitch
set w       0.15        ;# channel width
set l       0.30        ;# gate length
set land    0.30        ;# landing side
set half    [expr {$l / 2 + 0.07 + $land}]  ;# island half length
set sd      [expr {$l / 2 + 0.07 + $land / 2}]  ;# gate centre to contact centre
set x0      3.00        ;# centre of the west dummy column
set ybot    5.00        ;# bottom edge of stripe 4
set ytop    [expr {$ybot + 3 * $stripe + $land}]
set track   0.50        ;# channel track pitch
set busgap  0.62        ;# island edge to DIP or DIN bus centre

proc colx {c} { global x0 pitch; return [expr {$x0 + $c * $pitch}] }
proc stripey {s} {
    global ybot stripe land
    return [expr {$ybot + (4 - $s) * $stripe + $land / 2.0}]
}
proc upper {i} { global ytop track; return [expr {$ytop + 1.05 + $i * $track}] }
proc lower {i} { global ybot track; return [expr {$ybot - 1.05 - $i * $track}] }

# One column of unit islands. Gate contact on top for a DIP column, at the
# bottom for DIN; the source-drain straps are joined at the far end so that
# the riser to the channel crosses the other side's bus, never its own.
proc unitcolumn {c stripes gate} {
    global half sd w l land ytop ybot busgap
    set xc [colx $c]
    set hl [expr {$l / 2.0}]
    set ys {}
    foreach s $stripes { lappend ys [stripey $s] }
    set yhi [tcl::mathfunc::max {*}$ys]
    set ylo [tcl::mathfunc::min {*}$ys]
    foreach y $ys {
        rect ndiff [expr {$xc - $half}] [expr {$y - $w / 2}] [expr {$xc + $half}] [expr {$y + $w / 2}]
        foreach s {-1 1} {
            rect ndiff [expr {$xc + $s * ($hl + 0.07)}] [expr {$y - $land / 2}] [expr {$xc + $s * $half}] [expr {$y + $land / 2}]
            square ndc [expr {$xc + $s * $sd}] $y 0.16
        }
    }
    foreach dx [list -$sd $sd] {
        rect metal1 [expr {$xc + $dx - 0.08}] [expr {$ylo - 0.13}] [expr {$xc + $dx + 0.08}] [expr {$yhi + 0.13}]
    }
    # Past the end caps the gate narrows to 0.13 um on its way to the contact,
    # which takes field poly off Di.
    set glo [expr {$ylo - $w / 2 - 0.18}]
    set ghi [expr {$yhi + $w / 2 + 0.18}]
    rect poly [expr {$xc - $hl}] $glo [expr {$xc + $hl}] $ghi
    if {$gate eq "top"} {
        rect poly [expr {$xc - 0.065}] $ghi [expr {$xc + 0.065}] [expr {$ytop + $busgap}]
        polycontact $xc [expr {$ytop + $busgap}] 0
        set yjoin $ylo
    } else {
        rect poly [expr {$xc - 0.065}] [expr {$ybot - $busgap}] [expr {$xc + 0.065}] $glo
        polycontact $xc [expr {$ybot - $busgap}] 0
        set yjoin $yhi
    }
    # The join bar is Metal2, because one in Metal1 across the gate put 0.2 fF
    # more on Di.
    via1 [expr {$xc - $sd}] $yjoin 0.30 0
    via1 [expr {$xc + $sd}] $yjoin 0.30 0
    rect metal2 [expr {$xc - $sd - 0.15}] [expr {$yjoin - 0.15}] [expr {$xc + $sd + 0.15}] [expr {$yjoin + 0.15}]
    return $yjoin
}

# Riser from a column's join bar to its channel track
proc riser {c yjoin ytrack} {
    set xc [colx $c]
    via2 $xc $ytrack
    rect metal2 [expr {$xc - 0.1}] [expr {min($yjoin, $ytrack) - 0.145}] \
        [expr {$xc + 0.1}] [expr {max($yjoin, $ytrack) + 0.145}]
}

proc hwire {layer x1 x2 y wd} {
    rect $layer $x1 [expr {$y - $wd / 2.0}] $x2 [expr {$y + $wd / 2.0}]
}

# TRIM ARRAY
# Pairs of columns (DIP, DIN) from west to east; the order is point
# symmetric about the array centre, so DIP and DIN see mirror images.
set pairs {4 3 4 2 1 0 d 1 2 4 3 4}       ;# d: dummy MDUM, then pedestal MPED
array set slot {4 0 3 1 2 2 1 3 0 4 d 5}   ;# channel track of each pair's nets
set c 1
foreach bit $pairs {
    switch -- $bit {
        4 - 3 { set sp {1 2 3 4}; set sn {1 2 3 4} }
        2     { set sp {1 2};     set sn {3 4} }
        default { set sp {1};     set sn {4} }
    }
    set y [unitcolumn $c $sp top]
    riser $c $y [lower $slot($bit)]
    lappend columns(P$bit) $c
    incr c
    set y [unitcolumn $c $sn bottom]
    riser $c $y [upper $slot($bit)]
    lappend columns(N$bit) $c
    incr c
}

# Row-end dummies: gate, source and drain on VSS, strapped down to the rail
foreach c {0 25} {
    set y [unitcolumn $c {1 2 3 4} bottom]
    set xc [colx $c]
    rect metal1 [expr {$xc - $sd - 0.08}] 0.25 [expr {$xc + $sd + 0.08}] [expr {$y + 0.13}]
}

# DIP and DIN buses, each from its first gate contact to its last, so the two
# are equally long and each is the other's image about the array centre
set ydip [expr {$ytop + $busgap}]
set ydin [expr {$ybot - $busgap}]
hwire metal1 [expr {[colx 1] - 0.15}] [expr {[colx 23] + 0.15}] $ydip 0.16
hwire metal1 [expr {[colx 2] - 0.15}] [expr {[colx 24] + 0.15}] $ydin 0.16

# SUPPLY RAILS AND TIES
set xlogic  [expr {[colx 25] + 1.5}]
set xedge   [expr {$xlogic + 0.6 + 10 * 1.2 + 1.2}]
set yvdd    [expr {$ytop + 4.0}]
rect metal1 0 0 $xedge 0.5
rect psd 0.1 0.1 [expr {$xedge - 0.1}] 0.4
rect psc 0.2 0.17 [expr {$xedge - 0.2}] 0.33
rect metal1 0 $yvdd $xedge [expr {$yvdd + 0.5}]
rect nwell 0 [expr {$yvdd - 0.3}] $xedge [expr {$yvdd + 0.8}]
rect nsd 0.35 [expr {$yvdd + 0.1}] [expr {$xedge - 0.35}] [expr {$yvdd + 0.4}]
rect nsc 0.42 [expr {$yvdd + 0.17}] [expr {$xedge - 0.42}] [expr {$yvdd + 0.33}]

# LOGIC: one inverter column per stage, PMOS under VDD, NMOS over VSS
set ypmos [expr {$yvdd - 1.03}]
rect nwell [expr {$xlogic - 0.12}] [expr {$ypmos - 0.31}] $xedge $yvdd
proc inverter {xg wn} {
    global ypmos yvdd
    set yn 1.0
    rect ndiff [expr {$xg - 0.405}] $yn [expr {$xg + 0.405}] [expr {$yn + $wn}]
    rect ndc [expr {$xg - 0.335}] [expr {$yn + 0.07}] [expr {$xg - 0.175}] [expr {$yn + $wn - 0.07}]
    rect ndc [expr {$xg + 0.175}] [expr {$yn + 0.07}] [expr {$xg + 0.335}] [expr {$yn + $wn - 0.07}]
    rect metal1 [expr {$xg - 0.335}] 0.25 [expr {$xg - 0.175}] [expr {$yn + $wn - 0.02}]
    rect pdiff [expr {$xg - 0.405}] $ypmos [expr {$xg + 0.405}] [expr {$ypmos + 0.5}]
    rect pdc [expr {$xg - 0.335}] [expr {$ypmos + 0.07}] [expr {$xg - 0.175}] [expr {$ypmos + 0.43}]
    rect pdc [expr {$xg + 0.175}] [expr {$ypmos + 0.07}] [expr {$xg + 0.335}] [expr {$ypmos + 0.43}]
    rect metal1 [expr {$xg - 0.335}] [expr {$ypmos + 0.02}] [expr {$xg - 0.175}] [expr {$yvdd + 0.25}]
    rect poly [expr {$xg - 0.065}] [expr {$yn - 0.18}] [expr {$xg + 0.065}] [expr {$ypmos + 0.68}]
    # drain strap, wide enough for via stacks
    rect metal1 [expr {$xg + 0.15}] [expr {$yn + 0.02}] [expr {$xg + 0.36}] [expr {[upper 5] + 0.16}]
    return [expr {$xg + 0.255}]
}

# Gate contact beside the gate, clear of the drain strap
proc gatetap {xg y} {
    set xp [expr {$xg - 0.2}]
    rect poly [expr {$xg - 0.35}] [expr {$y - 0.15}] [expr {$xg + 0.065}] [expr {$y + 0.15}]
    square pc $xp $y 0.16
    square metal1 $xp $y 0.32
    return $xp
}

array set wn {0 0.3 1 0.5 2 1.0 3 2.0 4 4.0}
array set yinput {t 5.30 0 5.71 1 6.12 2 6.53 3 6.94 4 7.35}
set i 0
foreach k {4 3 2 1 0} {
    set x1 [expr {$xlogic + 0.6 + $i * 1.2}]
    set x2 [expr {$x1 + 1.2}]
    set d1 [inverter $x1 $wn($k)]
    set d2 [inverter $x2 $wn($k)]
    set y $yinput($k)
    set xp [gatetap $x1 $y]
    via1 $xp $y 0 0
    hwire metal2 [expr {$xp - 0.19}] $xedge $y 0.2
    pin T$k metal2 [expr {$xedge - 0.2}] $y
    gatetap $x2 $y
    rect metal1 [expr {$d1 - 0.105}] [expr {$y - 0.13}] [expr {$x2 - 0.2}] [expr {$y + 0.13}]
    set drain1($k) $d1
    set drain2($k) $d2
    incr i 2
}
set xt [expr {$xlogic + 0.6 + 10 * 1.2}]
set dt [inverter $xt 0.3]
set xp [gatetap $xt $yinput(t)]
via1 $xp $yinput(t) 0 0
hwire metal2 [expr {$xp - 0.19}] $xedge $yinput(t) 0.2
pin TEST metal2 [expr {$xedge - 0.2}] $yinput(t)

# TEST SWITCH (west): MSN over VSS, MSP in its own well under VDD
set xs 1.5
rect ndiff [expr {$xs - 0.405}] 2.0 [expr {$xs + 0.405}] 3.0
rect ndc [expr {$xs - 0.335}] 2.07 [expr {$xs - 0.175}] 2.93
rect ndc [expr {$xs + 0.175}] 2.07 [expr {$xs + 0.335}] 2.93
rect poly [expr {$xs - 0.065}] [lower 6] [expr {$xs + 0.065}] 3.18
polycontact $xs [lower 6]
stack12 $xs [lower 6]
set yp0 [expr {[upper 1] + 0.22}]
rect nwell [expr {$xs - 0.405 - 0.31}] [expr {$yp0 - 0.31}] [expr {$xs + 0.405 + 0.31}] [expr {$yvdd}]
rect pdiff [expr {$xs - 0.405}] $yp0 [expr {$xs + 0.405}] [expr {$yp0 + 1.0}]
rect pdc [expr {$xs - 0.335}] [expr {$yp0 + 0.07}] [expr {$xs - 0.175}] [expr {$yp0 + 0.93}]
rect pdc [expr {$xs + 0.175}] [expr {$yp0 + 0.07}] [expr {$xs + 0.335}] [expr {$yp0 + 0.93}]
rect poly [expr {$xs - 0.065}] [expr {$yp0 - 0.18}] [expr {$xs + 0.065}] [upper 5]
polycontact $xs [upper 5]
stack12 $xs [upper 5]
rect metal1 [expr {$xs - 0.335}] 2.02 [expr {$xs - 0.175}] [expr {$yp0 + 0.98}]
rect metal1 [expr {$xs + 0.175}] 2.02 [expr {$xs + 0.335}] [expr {$yp0 + 0.98}]

# CHANNELS
# Upper: DIN-column nets and XT; lower: DIP-column nets, the dummy's VDD, TEST.
foreach k {4 3 2 1 0} {
    set xw [expr {[colx [lindex $columns(N$k) 0]] - 0.15}]
    set y [upper $slot($k)]
    hwire metal3 $xw [expr {$drain2($k) + 0.15}] $y 0.2
    stack12 $drain2($k) $y
    pin XN$k metal3 [expr {$drain2($k) - 0.6}] $y
    set xw [expr {[colx [lindex $columns(P$k) 0]] - 0.15}]
    set y [lower $slot($k)]
    hwire metal3 $xw [expr {$drain1($k) + 0.15}] $y 0.2
    stack12 $drain1($k) $y
    pin XP$k metal3 [expr {$drain1($k) - 0.6}] $y
}
hwire metal3 [expr {$xs - 0.15}] [expr {$dt + 0.15}] [upper 5] 0.2
stack12 $dt [upper 5]
pin XT metal3 [expr {$dt - 0.6}] [upper 5]

# TEST reaches MSN along the lower channel and joins the input line east
set xtest [expr {$xt + 0.8}]
hwire metal3 [expr {$xs - 0.15}] [expr {$xtest + 0.15}] [lower 6] 0.2
via2 $xtest [lower 6]
rect metal2 [expr {$xtest - 0.1}] [expr {[lower 6] - 0.19}] [expr {$xtest + 0.1}] [expr {$yinput(t) + 0.1}]

# The dummy's VDD runs east in the lower channel, then up to the rail on Metal4
set xvdd [expr {$xlogic - 0.6}]
hwire metal3 [expr {[colx [lindex $columns(Pd) 0]] - 0.15}] [expr {$xvdd + 0.15}] [lower 5] 0.2
via3 $xvdd [lower 5]
stack12 $xvdd [expr {$yvdd + 0.25}]
via3 $xvdd [expr {$yvdd + 0.25}]
rect metal4 [expr {$xvdd - 0.1}] [expr {[lower 5] - 0.15}] [expr {$xvdd + 0.1}] [expr {$yvdd + 0.4}]

# PORTS
pin DIP metal1 [expr {[colx 1] + $pitch / 2}] $ydip
pin DIN metal1 [expr {[colx 2] + $pitch / 2}] $ydin
pin INP metal1 [expr {$xs - 0.255}] 5.5
pin INN metal1 [expr {$xs + 0.255}] 5.5
pin VDD metal1 0.1 [expr {$yvdd + 0.25}]
pin VSS metal1 0.1 0.25

# OUTPUT
file mkdir build/layout
gds write build/layout/lirmac_trim.gds
save build/layout/lirmac_trim.mag
quit -noprompt
