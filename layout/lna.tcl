# ----------------------------------------------------------------------------------------------
# lna.tcl -- drawn combined-feedback LNA, written to build/gds/lna.gds
# ----------------------------------------------------------------------------------------------

# ---- floor plan (um; x0 is the mirror axis) --------------------------------------------------
set x0        92.0    ;# mirror axis
set cellw    184.0    ;# cell width
set cellh    183.0    ;# cell height
set y_m1     151.0    ;# M1 row centre
set y_m2     167.0    ;# M2 (cascode) row centre
set y_bus    139.0    ;# RF input buses
set y_mp     128.0    ;# MP pair row centre
set y_rd     114.5    ;# ID1 resistor row centre
set y_mi     100.0    ;# ID1 switch row centre
set y_cc0     48.7    ;# CCC lower unit row centre
set y_cc1     75.3    ;# CCC upper unit row centre

# ---- devices ---------------------------------------------------------------------------------
#             type                 w      l      nf   (w is the finger width)
set D(m1)   {nfet_01v8           10.0   0.15    6}   ;# M1: two units a side, W 120 nf 12
set D(m1d)  {nfet_01v8           10.0   0.15    2}   ;# M1 row dummies
set D(m2)   {nfet_01v8_lvt       10.0   0.15    4}   ;# M2: two units a side, W 80 nf 8
set D(m2d)  {nfet_01v8_lvt       10.0   0.15    2}   ;# M2 row dummies
set D(mp)   {pfet_01v8            2.5   0.25    2}   ;# MP: two units a side, W 10 nf 4
set D(mi)   {nfet_01v8           10.0   0.15    2}   ;# ID1 switch: two units a side, W 40 nf 4
set D(mt)   {pfet_01v8            8.0   1.0     1}   ;# CMFB tail
set D(ma)   {pfet_01v8_lvt        2.0   1.0     1}   ;# CMFB pair: two units a side, W 4
set D(ml)   {nfet_01v8            1.0   2.0     1}   ;# CMFB mirror load ML1, ML2
set D(m2s)  {nfet_01v8            8.0   1.0     1}   ;# CMFB second stage
set D(m2l)  {pfet_01v8            8.0   1.0     8}   ;# CMFB second-stage source, W 64
set D(mi1p) {pfet_01v8            2.0   0.15    1}   ;# en inverters
set D(mi1n) {nfet_01v8            1.0   0.15    1}
set D(mi2p) {pfet_01v8            4.0   0.15    1}
set D(mi2n) {nfet_01v8            2.0   0.15    1}
#             type                 w      l
set R(rd)   {res_high_po_5p73    10.0   4.9 }       ;# ID1 resistor (and its dummies)
set R(rg)   {res_high_po_0p69     1.0   6.75}       ;# M1 gate feed
set R(rmp)  {res_high_po_0p69     1.0  54.0 }       ;# MP gate bias
set R(rs)   {res_high_po_0p69     1.0  27.0 }       ;# CMFB sense
#             w      l     (MIM units)
set C(ccc)  {25.0   25.0}                           ;# cross-coupling caps, four units each
set C(cmp)  {16.0   16.0}                           ;# MP gate coupling
set C(cc)   {25.0   25.0}                           ;# CMFB Miller
set C(cd)   {22.0   22.0}                           ;# cascode-gate decoupling

# ---- wiring ----------------------------------------------------------------------------------
set w_rf       3.0    ;# RF and tank wires (metal4)
set ugap       0.6    ;# gap between units in a row
set ugap_c     1.5    ;# wider in the core rows, where the p and n sides face each other
set ring_w     0.5    ;# tap ring width

# ---- helpers ---------------------------------------------------------------------------------
# um to Magic's internal unit (5 nm)
proc u {v} { expr {int(round($v * 200.0))} }

proc rect {layer xa ya xb yb} {
    box [u [expr {min($xa,$xb)}]] [u [expr {min($ya,$yb)}]] \
        [u [expr {max($xa,$xb)}]] [u [expr {max($ya,$yb)}]]
    paint $layer
}
proc crect {layer cx cy w h} {
    rect $layer [expr {$cx-$w/2.0}] [expr {$cy-$h/2.0}] [expr {$cx+$w/2.0}] [expr {$cy+$h/2.0}]
}
proc hw {layer y xa xb w} { rect $layer $xa [expr {$y-$w/2.0}] $xb [expr {$y+$w/2.0}] }
proc vw {layer x ya yb w} { rect $layer [expr {$x-$w/2.0}] $ya [expr {$x+$w/2.0}] $yb }

# one via level m -> m+1 with its two metal pads; w h size the cut area
#              cut     cut   pad(m)  pad(m+1)
array set VIA {1 {via1  0.30  0.50  0.50}
               2 {via2  0.32  0.50  0.60}
               3 {via3  0.38  0.60  0.60}}
proc via {m x y {w 0} {h 0}} {
    global VIA
    lassign $VIA($m) cut c p0 p1
    if {$w < $c} {set w $c}
    if {$h < $c} {set h $c}
    set e0 [expr {($p0-$c)/2.0}]
    set e1 [expr {($p1-$c)/2.0}]
    crect metal$m $x $y [expr {$w+2*$e0}] [expr {$h+2*$e0}]
    crect metal[expr {$m+1}] $x $y [expr {$w+2*$e1}] [expr {$h+2*$e1}]
    crect $cut $x $y $w $h
}
proc stack {x y lo hi {w 0} {h 0}} {
    for {set m $lo} {$m < $hi} {incr m} { via $m $x $y $w $h }
}

# kit device, centred at (cx, cy); every kit device is drawn about its own centre
proc place {name cx cy} {
    select cell $name
    lassign [box values] xa ya xb yb
    move to [expr {[u $cx] - ($xb-$xa)/2}] [expr {[u $cy] - ($yb-$ya)/2}]
    select clear
}
proc mos {name spec cx cy} {
    lassign $spec type w l nf
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0
    place $name $cx $cy
}
# the kit draws only fixed-width high-po resistors; wmax 0 lifts that limit
proc res {name spec cx cy} {
    lassign $spec type w l
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l wmax 0 guard 0
    place $name $cx $cy
}
proc mim {name spec cx cy {flip 0}} {
    lassign $spec w l
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    place $name $cx $cy
    if {$flip} { select cell $name; sideways; select clear }
}

# ---- MOS unit geometry -----------------------------------------------------------------------
# Finger pitch and gate-contact pads as the kit draws them: below L 0.26 the pads alternate
# between the bottom (even fingers) and the top (odd fingers).
proc pitch {l nf} {
    if {$nf > 1 && $l < 0.26} { return [expr {max($l + 0.29, 0.48)}] }
    return [expr {$l + 0.29}]
}
proc unitw {spec} {
    lassign $spec type w l nf
    set x [expr {$nf * [pitch $l $nf] + 0.29}]
    if {[string match p* $type]} { set x [expr {$x + 0.36}] }
    return $x
}
# unit record: name cx cy spec nets {g s d} (or "dummy NET") and flip (swaps s and d stripes);
# pad is the gap from the channel to the gate pad (nfet 0.16, pfet 0.205), ph the pad half-width
proc mkunit {name spec cx cy nets {flip 0}} {
    lassign $spec type w l nf
    dict create name $name cx $cx cy $cy type $type w $w l $l nf $nf nets $nets flip $flip \
        p [pitch $l $nf] h [expr {$w/2.0}] \
        pad [expr {[string match p* $type] ? 0.205 : 0.16}] \
        alt [expr {$nf > 1 && $l < 0.26}] \
        ph [expr {max(0.145, $l/2.0 - 0.02)}]
}
proc stripes {un} {
    dict with un {
        set out {}
        for {set i 0} {$i <= $nf} {incr i} {
            set x [expr {$cx + ($i - $nf/2.0) * $p}]
            if {[lindex $nets 0] eq "dummy"} {
                set net [lindex $nets 1]
            } elseif {(($i % 2) == 0) != $flip} {
                set net [lindex $nets 1]
            } else {
                set net [lindex $nets 2]
            }
            lappend out $x $net
        }
    }
    return $out
}
# fingers with a pad on side (top or bottom)
proc padx {un side} {
    dict with un {
        set out {}
        for {set k 0} {$k < $nf} {incr k} {
            set x [expr {$cx + ($k - ($nf-1)/2.0) * $p}]
            if {!$alt || ($side eq "top") == ($k % 2 == 1)} { lappend out $x }
        }
    }
    return $out
}

# a row of units, left to right, centred on cx; specs: {name spec nets ?flip?}; gap between units
proc row {cx cy specs {gap ""}} {
    global ugap
    set g [expr {$gap eq "" ? $ugap : $gap}]
    set tot [expr {-$g}]
    foreach s $specs { set tot [expr {$tot + [unitw [lindex $s 1]] + $g}] }
    set x [expr {$cx - $tot/2.0}]
    set units {}
    foreach s $specs {
        lassign $s name spec nets flip
        if {$flip eq ""} {set flip 0}
        set uw [unitw $spec]
        set ux [expr {$x + $uw/2.0}]
        mos $name $spec $ux $cy
        select cell $name
        lassign [box values] xa ya xb yb
        select clear
        if {$xb - $xa != [u $uw]} { error "unit $name: width [expr {($xb-$xa)/200.0}] not $uw" }
        set un [mkunit $name $spec $ux $cy $nets $flip]
        if {[lindex $nets 0] eq "dummy"} { dummy $un }
        lappend units $un
        set x [expr {$x + $uw + $g}]
    }
    return $units
}
# dummy: one sheet of metal1 over stripes and pads shorts gate, source and drain
proc dummy {un} {
    dict with un {
        set hx [expr {($nf * $p + 0.23) / 2.0}]
        set hy [expr {$h + $pad + 0.28}]
        rect metal1 [expr {$cx-$hx}] [expr {$cy-$hy}] [expr {$cx+$hx}] [expr {$cy+$hy}]
    }
}
proc live {units} {
    set out {}
    foreach un $units { if {[lindex [dict get $un nets] 0] ne "dummy"} { lappend out $un } }
    return $out
}
proc uleft  {un} { expr {[dict get $un cx] - [unitw \
    [list [dict get $un type] 0 [dict get $un l] [dict get $un nf]]]/2.0} }
proc uright {un} { expr {[dict get $un cx] + [unitw \
    [list [dict get $un type] 0 [dict get $un l] [dict get $un nf]]]/2.0} }

# source/drain strap (metal2) over the channel, with a via on every stripe of its net
proc sdstrap {units net ya yb xa xb} {
    rect metal2 $xa $ya $xb $yb
    foreach un [live $units] {
        foreach {x n} [stripes $un] {
            if {$n ne $net || $x < $xa || $x > $xb} continue
            set cy [dict get $un cy]
            set h [dict get $un h]
            if {$ya < $cy - $h || $yb > $cy + $h} { error "strap $net outside [dict get $un name]" }
            # the stripe is 0.23 wide: widen it around the via
            crect metal1 $x [expr {($ya+$yb)/2.0}] 0.32 [expr {$yb-$ya}]
            crect via1 $x [expr {($ya+$yb)/2.0}] 0.26 [expr {$yb-$ya-0.1}]
        }
    }
}
# gate strap (metal2) above (top) or below (bottom) the row; each unit of that gate net gets a
# metal1 bar over its pads on that side and a riser to the strap
proc gstrap {units net side ya yb xa xb} {
    rect metal2 $xa $ya $xb $yb
    set sg [expr {$side eq "top" ? 1 : -1}]
    foreach un [live $units] {
        if {[lindex [dict get $un nets] 0] ne $net} continue
        set xs [padx $un $side]
        set ph [dict get $un ph]
        set cy [dict get $un cy]
        set b0 [expr {$cy + $sg * ([dict get $un h] + [dict get $un pad])}]
        set b1 [expr {$b0 + $sg * 0.40}]
        set bxa [expr {[lindex $xs 0] - $ph}]
        set bxb [expr {[lindex $xs end] + $ph}]
        rect metal1 $bxa $b0 $bxb $b1
        if {[dict get $un alt]} { pbar $un $side }
        set rx [expr {($bxa + $bxb) / 2.0}]
        set far [expr {$side eq "top" ? $yb : $ya}]
        vw metal1 $rx $b0 $far 0.5
        crect via1 $rx [expr {($ya+$yb)/2.0}] 0.30 [expr {$yb-$ya-0.1}]
    }
}

# Below L 0.26 the kit contacts each finger at one end only; a poly bar across the finger ends
# (clear of the diffusion) feeds every finger from both ends, a quarter of the gate resistance.
proc pbar {un side} {
    set sg [expr {$side eq "top" ? 1 : -1}]
    set nf [dict get $un nf]
    set hl [expr {[dict get $un l] / 2.0}]
    set x0f [expr {[dict get $un cx] - ($nf-1)/2.0 * [dict get $un p] - $hl}]
    set x1f [expr {[dict get $un cx] + ($nf-1)/2.0 * [dict get $un p] + $hl}]
    set y0 [expr {[dict get $un cy] + $sg * ([dict get $un h] + 0.13)}]
    rect poly $x0f $y0 $x1f [expr {$y0 + $sg * 0.20}]
}

# metal1 bar over the pads on one side only (a lone kit pad is under metal1's minimum area)
proc bar {un side} {
    set sg [expr {$side eq "top" ? 1 : -1}]
    set xs [padx $un $side]
    set ph [dict get $un ph]
    set b0 [expr {[dict get $un cy] + $sg * ([dict get $un h] + [dict get $un pad])}]
    rect metal1 [expr {[lindex $xs 0] - $ph}] $b0 [expr {[lindex $xs end] + $ph}] \
        [expr {$b0 + $sg * 0.40}]
}

# tap ring: outer box xa ya xb yb; kind p (substrate, psd) or n (n-well, nsd)
proc ring {kind xa ya xb yb} {
    global ring_w
    set w $ring_w
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    foreach {a b cc dd} [list $xa $ya $xb [expr {$ya+$w}]  $xa [expr {$yb-$w}] $xb $yb \
                              $xa $ya [expr {$xa+$w}] $yb  [expr {$xb-$w}] $ya $xb $yb] {
        rect $d $a $b $cc $dd
        rect metal1 $a $b $cc $dd
        set mx [expr {($a+$cc)/2.0}]
        set my [expr {($b+$dd)/2.0}]
        if {$cc - $a > $dd - $b} {
            hw locali $my [expr {$a+0.1}] [expr {$cc-0.1}] 0.25
            hw $c $my [expr {$a+0.7}] [expr {$cc-0.7}] 0.17
            hw mcon $my [expr {$a+0.7}] [expr {$cc-0.7}] 0.17
        } else {
            vw locali $mx [expr {$b+0.1}] [expr {$dd-0.1}] 0.25
            vw $c $mx [expr {$b+0.7}] [expr {$dd-0.7}] 0.17
            vw mcon $mx [expr {$b+0.7}] [expr {$dd-0.7}] 0.17
        }
    }
    if {$kind eq "n"} { rect nwell [expr {$xa-0.2}] [expr {$ya-0.2}] [expr {$xb+0.2}] \
        [expr {$yb+0.2}] }
}

proc pin {name layer x y} {
    box [u [expr {$x-0.1}]] [u [expr {$y-0.1}]] [u [expr {$x+0.1}]] [u [expr {$y+0.1}]]
    label $name c $layer
    port make
}

# ---- start -----------------------------------------------------------------------------------
tech unlock *
units internal
snap internal
drc off
cellname rename (UNNAMED) lna
load lna

# ---- core: M1 and M2 rows, interleaved A B B A (A = p side) ----------------------------------
#             offset from the axis
set xt_sp     12.0    ;# rfp/rfn spines (metal4)
set xt_g      14.5    ;# gn/gp verticals (metal3) down to the CCCs
set xt_d       1.5    ;# dp/dn verticals (metal3) from M1 up to M2
set xt_vc     11.0    ;# vcas vertical (metal3)
set xt_o       4.5    ;# tank wires (metal4)

set m1 [row $x0 $y_m1 [list \
    [list m1d0 $D(m1d) {dummy vss}] \
    [list m1a0 $D(m1)  {gp rfp dp}] \
    [list m1b0 $D(m1)  {gn rfn dn}] \
    [list m1b1 $D(m1)  {gn rfn dn}] \
    [list m1a1 $D(m1)  {gp rfp dp}] \
    [list m1d1 $D(m1d) {dummy vss}]] $ugap_c]
set m2 [row $x0 $y_m2 [list \
    [list m2d0 $D(m2d) {dummy vss}] \
    [list m2a0 $D(m2)  {vcas dp outp}] \
    [list m2b0 $D(m2)  {vcas dn outn}] \
    [list m2b1 $D(m2)  {vcas dn outn}] \
    [list m2a1 $D(m2)  {vcas dp outp}] \
    [list m2d1 $D(m2d) {dummy vss}]] $ugap_c]

set l1 [expr {[uleft [lindex $m1 1]] - 0.2}]
set r1 [expr {[uright [lindex $m1 end-1]] + 0.2}]
set l2 [expr {[uleft [lindex $m2 1]] - 0.2}]
set r2 [expr {[uright [lindex $m2 end-1]] + 0.2}]
#            net    from   to (from the row centre)
# strap order keeps the p and n nets apart but for one wide gap
foreach {n a b xa xb} [list \
    dp    3.5  4.7  $l1 $r1 \
    rfp   1.2  2.4  [expr {$x0-$xt_sp-1.5}] $r1 \
    rfn  -2.4 -1.2  $l1 [expr {$x0+$xt_sp+1.5}] \
    dn   -4.7 -3.5  $l1 $r1] {
    sdstrap $m1 $n [expr {$y_m1+$a}] [expr {$y_m1+$b}] $xa $xb
}
foreach {n side a b xa xb} [list \
    gp top     5.9  6.4  $l1 [expr {$x0+$xt_g+0.5}] \
    gn top     7.2  7.7  [expr {$x0-$xt_g-0.5}] $r1 \
    gp bottom -6.4 -5.9  $l1 [expr {$x0+$xt_g+0.5}] \
    gn bottom -7.7 -7.2  [expr {$x0-$xt_g-0.5}] $r1] {
    gstrap $m1 $n $side [expr {$y_m1+$a}] [expr {$y_m1+$b}] $xa $xb
}
foreach {n a b xa xb} [list \
    outp  3.5  4.7  $l2 $r2 \
    dp    1.2  2.4  $l2 $r2 \
    dn   -2.4 -1.2  $l2 $r2 \
    outn -4.7 -3.5  $l2 $r2] {
    sdstrap $m2 $n [expr {$y_m2+$a}] [expr {$y_m2+$b}] $xa $xb
}
gstrap $m2 vcas top    [expr {$y_m2+5.9}] [expr {$y_m2+6.4}] $l2 [expr {$x0+$xt_vc+0.5}]
gstrap $m2 vcas bottom [expr {$y_m2-6.4}] [expr {$y_m2-5.9}] $l2 [expr {$x0+$xt_vc+0.5}]

# gate straps joined top to bottom, then down to the CCC bottom plates
set y_ccc_top [expr {$y_cc1 + 12.7}]
foreach {n sg dy} {gn -1 7.45 gp 1 6.15} {
    set x [expr {$x0 + $sg*$xt_g}]
    via 2 $x [expr {$y_m1+$dy}] 0.5 0.32
    via 2 $x [expr {$y_m1-$dy}] 0.5 0.32
    vw metal3 $x $y_ccc_top [expr {$y_m1+$dy+0.3}] 1.0
}
# cascode nodes: M1 drains up to M2 sources
foreach {sg ya yb} [list -1 [expr {$y_m1+4.1}] [expr {$y_m2+1.8}] 1 [expr {$y_m1-4.1}] \
    [expr {$y_m2-1.8}]] {
    set x [expr {$x0 + $sg*$xt_d}]
    via 2 $x $ya 0.6 0.9
    via 2 $x $yb 0.6 0.9
    vw metal3 $x $ya $yb 1.0
}
# vcas straps joined
set x [expr {$x0+$xt_vc}]
via 2 $x [expr {$y_m2+6.15}] 0.5 0.32
via 2 $x [expr {$y_m2-6.15}] 0.5 0.32
vw metal3 $x [expr {$y_m2-6.45}] [expr {$y_m2+6.45}] 1.0
# tank wires from the M2 drains to the top edge
foreach {sg dy} {-1 4.1 1 -4.1} {
    set x [expr {$x0 + $sg*$xt_o}]
    stack $x [expr {$y_m2+$dy}] 2 4 2.0 0.9
    vw metal4 $x [expr {$y_m2+$dy-0.7}] $cellh $w_rf
}
# RF inputs: M1 sources down to the spines
foreach {sg dy} {-1 1.8 1 -1.8} {
    set x [expr {$x0 + $sg*$xt_sp}]
    stack $x [expr {$y_m1+$dy}] 2 4 2.4 0.9
    vw metal4 $x [expr {$y_bus-$w_rf/2.0}] [expr {$y_m1+$dy+0.7}] $w_rf
}
# substrate ring; dummies tied to it
set core_ring [list [expr {$x0-17.0}] [expr {$y_m1-9.5}] [expr {$x0+17.0}] [expr {$y_m2+8.0}]]
ring p {*}$core_ring
foreach un [list [lindex $m1 0] [lindex $m1 end] [lindex $m2 0] [lindex $m2 end]] {
    set cx [dict get $un cx]
    set xe [expr {$cx < $x0 ? $x0-16.8 : $x0+16.8}]
    hw metal1 [dict get $un cy] $cx $xe 0.5
}

# ---- MP pair (A = MPP: gate mgp, drain rfn), crossed drains as narrow (0.45 um) straps -------
set xt_mg      8.5    ;# mgp/mgn verticals (metal3)
set y_cha    135.8    ;# channel between MP and the buses (mgp, mgn on metal2)
set mp [row $x0 $y_mp [list \
    [list mpd0 $D(mp) {dummy vdd}] \
    [list mpa0 $D(mp) {mgp vdd rfn}] \
    [list mpb0 $D(mp) {mgn vdd rfp}] \
    [list mpb1 $D(mp) {mgn vdd rfp}] \
    [list mpa1 $D(mp) {mgp vdd rfn}] \
    [list mpd1 $D(mp) {dummy vdd}]]]
set mp_ring [list [expr {$x0-11.0}] [expr {$y_mp-5.5}] [expr {$x0+11.0}] [expr {$y_mp+5.5}]]
set lp [expr {[uleft [lindex $mp 1]] - 0.2}]
set rp [expr {[uright [lindex $mp end-1]] + 0.2}]
# the vdd strap between the crossed drains shields one from the other
foreach {n a b xa xb} [list \
    rfp   0.65  1.10  [expr {$x0-$xt_sp-0.5}] $rp \
    vdd  -0.225 0.225 [expr {$x0-10.95}] [expr {$x0+10.95}] \
    rfn  -1.10 -0.65  $lp [expr {$x0+$xt_sp+0.5}]] {
    sdstrap $mp $n [expr {$y_mp+$a}] [expr {$y_mp+$b}] $xa $xb
}
foreach {n side a b xa xb} [list \
    mgp top     2.2  2.6  [expr {$x0-$xt_mg-0.5}] $rp \
    mgn top     3.0  3.4  $lp [expr {$x0+$xt_mg+0.5}] \
    mgp bottom -2.6 -2.2  [expr {$x0-$xt_mg-0.5}] $rp \
    mgn bottom -3.4 -3.0  $lp [expr {$x0+$xt_mg+0.5}]] {
    gstrap $mp $n $side [expr {$y_mp+$a}] [expr {$y_mp+$b}] $xa $xb
}
foreach {sg dy} {-1 2.4 1 3.2} {
    set x [expr {$x0 + $sg*$xt_mg}]
    via 2 $x [expr {$y_mp+$dy}] 0.5 0.32
    via 2 $x [expr {$y_mp-$dy}] 0.5 0.32
    vw metal3 $x [expr {$y_mp-$dy-0.3}] [expr {$y_cha+0.3}] 1.0
    via 2 $x $y_cha 0.5 0.32
}
foreach {sg dy} {-1 0.875 1 -0.875} {
    stack [expr {$x0 + $sg*$xt_sp}] [expr {$y_mp+$dy}] 2 4 0.6 0.32
}
ring n {*}$mp_ring
foreach x [list [expr {$x0-10.75}] [expr {$x0+10.75}]] { via 1 $x $y_mp 0.3 0.3 }
foreach un [list [lindex $mp 0] [lindex $mp end]] {
    set cx [dict get $un cx]
    hw metal1 $y_mp $cx [expr {$cx < $x0 ? $x0-10.8 : $x0+10.8}] 0.5
}
# vdd along the ring's bottom side
hw metal2 [expr {$y_mp-5.25}] [expr {$x0-10.5}] [expr {$x0+10.5}] 0.5
foreach x [list [expr {$x0-8.0}] $x0 [expr {$x0+8.0}]] { via 1 $x [expr {$y_mp-5.25}] 1.0 0.3 }

# ---- ID1 resistors (D RDP RDN D) and switches (A B B A), one substrate ring ------------------
set rd_x {-19.25 -5.75 5.75 19.25}
foreach dx $rd_x n {rdd0 rdp rdn rdd1} { res $n $R(rd) [expr {$x0+$dx}] $y_rd }
set mi [row $x0 $y_mi [list \
    [list mid0 $D(mi) {dummy vss}] \
    [list mia0 $D(mi) {vbn_id1 vss sp}] \
    [list mib0 $D(mi) {vbn_id1 vss sn}] \
    [list mib1 $D(mi) {vbn_id1 vss sn}] \
    [list mia1 $D(mi) {vbn_id1 vss sp}] \
    [list mid1 $D(mi) {dummy vss}]]]
set id_ring [list [expr {$x0-25.5}] [expr {$y_mi-8.5}] [expr {$x0+25.5}] [expr {$y_rd+6.0}]]
set lm [expr {[uleft [lindex $mi 1]] - 0.2}]
set rm [expr {[uright [lindex $mi end-1]] + 0.2}]
foreach {n a b xa xb} [list \
    sp    2.9  4.7  [expr {$x0-6.5}] $rm \
    sn    0.6  2.4  $lm [expr {$x0+6.5}] \
    vss  -4.7 -0.6  [expr {$x0-25.25}] [expr {$x0+25.25}]] {
    sdstrap $mi $n [expr {$y_mi+$a}] [expr {$y_mi+$b}] $xa $xb
}
foreach x [list [expr {$x0-25.25}] [expr {$x0+25.25}]] { via 1 $x [expr {$y_mi-2.65}] 0.3 3.5 }
set xt_vb      8.0    ;# vbn_id1 vertical (metal3)
gstrap $mi vbn_id1 top    [expr {$y_mi+5.9}] [expr {$y_mi+6.4}] $lm [expr {$x0+$xt_vb+0.5}]
gstrap $mi vbn_id1 bottom [expr {$y_mi-6.4}] [expr {$y_mi-5.9}] $lm [expr {$x0+$xt_vb+0.5}]
via 2 [expr {$x0+$xt_vb}] [expr {$y_mi+6.15}] 0.5 0.32
via 2 [expr {$x0+$xt_vb}] [expr {$y_mi-6.15}] 0.5 0.32
vw metal3 [expr {$x0+$xt_vb}] [expr {$y_mi-6.45}] [expr {$y_mi+6.45}] 1.0
ring p {*}$id_ring
foreach un [list [lindex $mi 0] [lindex $mi end]] {
    set cx [dict get $un cx]
    hw metal1 $y_mi $cx [expr {$cx < $x0 ? $x0-25.3 : $x0+25.3}] 0.5
}
# resistor heads: top to the spines, bottom down to the switch drains, dummies to the ring
set rd_top [expr {$y_rd + 3.45}]
set rd_bot [expr {$y_rd - 3.45}]
foreach sg {-1 1} n {sp sn} dy {3.8 1.5} {
    set xs [expr {$x0 + $sg*$xt_sp}]
    set xr [expr {$x0 + $sg*5.75}]
    hw metal1 $rd_top $xr $xs 1.5
    stack $xs $rd_top 1 4 0.6 0.6
    stack $xr $rd_bot 1 3 0.6 0.6
    vw metal3 $xr $rd_bot [expr {$y_mi+$dy}] 1.0
    via 2 $xr [expr {$y_mi+$dy}] 0.6 1.4
}
foreach sg {-1 1} {
    set xo [expr {$x0 + $sg*23.5}]
    vw metal1 $xo $rd_bot $rd_top 1.0
    hw metal1 $y_rd $xo [expr {$x0 + $sg*25.3}] 1.0
    hw metal1 $rd_top [expr {$x0+$sg*19.25}] $xo 1.5
    hw metal1 $rd_bot [expr {$x0+$sg*19.25}] $xo 1.5
}
# spines from the buses down to the CCC top plates
set y_ccc_tp [expr {$y_cc1 + 12.305}]
foreach sg {-1 1} { vw metal4 [expr {$x0 + $sg*$xt_sp}] [expr {$y_ccc_tp-1.0}] $y_bus $w_rf }

# ---- CCCs: 2 x 2 units a side, side by side on the axis; no metal under them -----------------
# Columns: inner strips face the axis, outer strips face out, so the top plates join between the
# columns of one side. Each side's bottom plates are one sheet of metal3 (less edge, so less
# capacitance from the M1 gate to the substrate).
set cc_ax      6.0    ;# gap between the two CCCs at the axis
set cc_sp      1.2    ;# gap between units of one CCC
set cc_m3     13.43   ;# unit half size, metal3 bottom plate (x)
set cc_m3y    12.7    ;# unit half size, metal3 bottom plate (y)
set cc_tp     13.035  ;# top plate edge from the centre, on the side without the strip
set xt_cci [expr {$cc_ax/2.0 + $cc_m3}]
set xt_cco [expr {$xt_cci + 2*$cc_m3 + $cc_sp}]
foreach sg {-1 1} tag {p n} {
    set xi [expr {$x0 + $sg*$xt_cci}]
    set xo [expr {$x0 + $sg*$xt_cco}]
    foreach y [list $y_cc0 $y_cc1] r {0 1} {
        mim cc${tag}i$r $C(ccc) $xi $y [expr {$sg > 0}]
        mim cc${tag}o$r $C(ccc) $xo $y [expr {$sg < 0}]
        # top plates joined between the columns
        rect metal4 [expr {$xo - $sg*$cc_tp}] [expr {$y-4.0}] [expr {$xi + $sg*$cc_tp}] \
            [expr {$y+4.0}]
    }
    # top plates joined between the rows
    foreach xc [list $xi $xo] {
        rect metal4 [expr {$xc-4.0}] [expr {$y_cc0+12.305}] [expr {$xc+4.0}] [expr {$y_cc1-12.305}]
    }
    # one bottom-plate sheet
    rect metal3 [expr {$xo - $sg*$cc_m3}] [expr {$y_cc0-$cc_m3y}] [expr {$xi + $sg*$cc_m3}] \
        [expr {$y_cc1+$cc_m3y}]
}

# ---- RF buses and the flanks: MP coupling and bias, CMFB sense, M1 gate feeds ----------------
#             offset from the axis, and height
set xt_rs     46.0    ;# RS resistors
set xt_rmp    53.0    ;# RMP resistors
set xt_rg     22.0    ;# RG resistors
set xt_cmp    40.0    ;# CMP caps
set xt_mgv    35.0    ;# mgp/mgn verticals (metal3) up to the CMP bottom plates
set y_cmp    163.0    ;# CMP centre
set y_rmpt   165.0    ;# RMP top head
set y_rst    135.4    ;# RS top head (just under the bus)
set y_rg     146.0    ;# RG centre
set y_tk     173.5    ;# tank wire to the CMP top plates (metal4)
#             channel C lines (metal2) across the cell, 1.34 um clear of the CCC plates
set y_cvb     89.6    ;# vbn_id1
set y_ccm     90.4    ;# cms
set y_ccg     91.2    ;# cmg
set y_cbp     92.0    ;# vbp
#             flank tracks (metal3) down to the bottom pins
set x_tcg      8.0    ;# cmg
set x_tbp     12.0    ;# vbp
set x_tcm     16.0    ;# cms
set x_tvb    172.0    ;# vbn_id1
set x_ten    176.0    ;# en
set x_vss      3.0    ;# vss trunk (metal2)
set x_vdd    181.0    ;# vdd trunk (metal2)

foreach sg {-1 1} tag {p n} {
    # bus: pin at the cell edge to the spine
    set xe [expr {$sg < 0 ? 0.0 : $cellw}]
    hw metal4 $y_bus $xe [expr {$x0 + $sg*($xt_sp - $w_rf/2.0)}] $w_rf
    # RS: top head into the bus, bottom head (cms) down to channel C
    set x [expr {$x0 + $sg*$xt_rs}]
    set c [expr {$y_rst - 14.5}]
    res rs$tag $R(rs) $x $c
    stack $x $y_rst 1 4
    vw metal4 $x [expr {$y_rst-0.3}] [expr {$y_bus-1.0}] 1.0
    stack $x [expr {$c-14.5}] 1 3
    vw metal3 $x [expr {$y_ccm-0.3}] [expr {$c-14.5}] 1.0
    via 2 $x $y_ccm 0.5 0.32
    # CMP: top plate on the tank wire, bottom plate (mgp/mgn) on the MP gates
    set xc [expr {$x0 + $sg*$xt_cmp}]
    mim cm$tag $C(cmp) $xc $y_cmp [expr {$sg < 0}]
    set xt [expr {$x0 + $sg*$xt_o}]
    rect metal4 $xt [expr {$y_tk-$w_rf/2.0}] [expr {$xc - $sg*4.0}] [expr {$y_tk+$w_rf/2.0}]
    rect metal4 [expr {$xc-4.0}] [expr {$y_cmp+7.3}] [expr {$xc+4.0}] [expr {$y_tk}]
    set x [expr {$x0 + $sg*$xt_mgv}]
    hw metal2 $y_cha [expr {$x0 + $sg*$xt_mg}] $x 0.6
    via 2 $x $y_cha 0.5 0.32
    vw metal3 $x [expr {$y_cha-0.3}] [expr {$y_cmp-8.0}] 1.0
    # RMP: top head on the CMP bottom plate, bottom head (vbp) down to channel C
    set x [expr {$x0 + $sg*$xt_rmp}]
    set c [expr {$y_rmpt - 28.0}]
    res rmp$tag $R(rmp) $x $c
    stack $x $y_rmpt 1 3
    hw metal3 $y_rmpt $x [expr {$xc - $sg*8.5}] 1.0
    stack $x [expr {$c-28.0}] 1 3
    vw metal3 $x [expr {$y_cbp-0.3}] [expr {$c-28.0}] 1.0
    via 2 $x $y_cbp 0.5 0.32
    # RG: top head on the M1 gate vertical, bottom head (cmg) down to channel C
    set x [expr {$x0 + $sg*$xt_rg}]
    res rg[expr {$sg < 0 ? "n" : "p"}] $R(rg) $x $y_rg
    stack $x [expr {$y_rg+4.37}] 1 3
    hw metal3 [expr {$y_rg+4.37}] $x [expr {$x0 + $sg*$xt_g}] 1.0
    stack $x [expr {$y_rg-4.37}] 1 3
    vw metal3 $x [expr {$y_ccg-0.3}] [expr {$y_rg-4.37}] 1.0
    via 2 $x $y_ccg 0.5 0.32
}

# channel C: join the two sides, and take each net to its flank track
hw metal2 $y_cvb [expr {$x0+$xt_vb}] $x_tvb 0.4
hw metal2 $y_ccm $x_tcm [expr {$x0+$xt_rs}] 0.4
hw metal2 $y_ccg $x_tcg [expr {$x0+$xt_rg}] 0.4
hw metal2 $y_cbp $x_tbp [expr {$x0+$xt_rmp}] 0.4
vw metal3 [expr {$x0+$xt_vb}] $y_cvb [expr {$y_mi-6.45}] 1.0
via 2 [expr {$x0+$xt_vb}] $y_cvb 0.5 0.32
foreach {x y} [list $x_tvb $y_cvb $x_tcm $y_ccm $x_tcg $y_ccg $x_tbp $y_cbp] \
    { via 2 $x $y 0.5 0.32 }

# ---- CMFB amplifier: PMOS row (M2L, MT, pair A B B A), NMOS row (ML1, ML2, M2S) --------------
set y_cp      25.0    ;# PMOS row centre
set y_cn       9.0    ;# NMOS row centre
set x_cn       6.0    ;# NMOS row centre, from the axis
set y_cms     34.2    ;# cms into the pair (metal3), under the CCCs' 1.34 um keep-out
set y_cco     32.7    ;# cmo to the Miller cap bottom plate (metal3)
set y_cx      17.0    ;# x to the Miller cap top plate (metal4)
set y_cmo4    21.0    ;# cmo between the two rows (metal4)
#             offset from the axis
set xt_cmoa   -4.0    ;# cmo pin and M2L drain (metal3)
set xt_vbpc  -15.5    ;# vbpc pin (metal3)
set xt_vxr    16.0    ;# vxref pin (metal3)
set xt_cmob   12.5    ;# cmo at M2S (metal3)
set xt_ccms   13.0    ;# cms down to the pair (metal3)
set xt_cc    -36.0    ;# Miller cap centre
set y_ccap    14.0

set cp [row $x0 $y_cp [list \
    [list m2l  $D(m2l) {vbpc vdd cmo}] \
    [list mt   $D(mt)  {vbpc vdd tail}] \
    [list mad0 $D(ma)  {dummy vdd}] \
    [list ma0  $D(ma)  {cms tail ya} 0] \
    [list mb0  $D(ma)  {vxref tail x} 0] \
    [list mb1  $D(ma)  {vxref tail x} 1] \
    [list ma1  $D(ma)  {cms tail ya} 1] \
    [list mad1 $D(ma)  {dummy vdd}]]]
set cn [row [expr {$x0+$x_cn}] $y_cn [list \
    [list ml1  $D(ml)  {ya vss ya} 1] \
    [list ml2  $D(ml)  {ya vss x} 0] \
    [list m2s  $D(m2s) {x vss cmo} 0]]]
set cp_ring [list [expr {$x0-17.5}] [expr {$y_cp-6.5}] [expr {$x0+17.5}] [expr {$y_cp+6.5}]]
set cn_ring [list [expr {$x0+$x_cn-8.5}] [expr {$y_cn-6.0}] [expr {$x0+$x_cn+8.5}] \
    [expr {$y_cn+7.0}]]
lassign $cp u_m2l u_mt u_d0 u_a0 u_b0 u_b1 u_a1 u_d1
lassign $cn u_ml1 u_ml2 u_m2s
proc ul {un} { expr {[uleft $un] - 0.2} }
proc ur {un} { expr {[uright $un] + 0.2} }

foreach {n a b xa xb} [list \
    vdd   2.5   3.5  [expr {$x0-17.25}] [expr {[uright $u_d0]}] \
    cmo  -3.5  -2.5  [ul $u_m2l] [ur $u_m2l] \
    tail  0.5   0.95 [ul $u_mt] [ur $u_a1] \
    ya   -0.2   0.2  [ul $u_a0] [ur $u_a1] \
    x    -0.95 -0.5  [ul $u_a0] [ur $u_a1]] {
    sdstrap $cp $n [expr {$y_cp+$a}] [expr {$y_cp+$b}] $xa $xb
}
foreach {n a b xa xb} [list \
    vbpc  5.0  5.4  [expr {$x0+$xt_vbpc-0.5}] [ur $u_mt] \
    cms   2.0  2.4  [ul $u_a0] [expr {$x0+$xt_ccms+0.5}] \
    vxref 2.8  3.2  [ul $u_a0] [expr {$x0+$xt_vxr+0.5}]] {
    gstrap $cp $n top [expr {$y_cp+$a}] [expr {$y_cp+$b}] $xa $xb
}
set xj [expr {[uleft $u_ml1] - 0.6}]
foreach {n a b xa xb} [list \
    ya    0.07  0.45 [expr {$xj-0.2}] [ur $u_ml1] \
    x     0.07  0.45 [ul $u_ml2] [ur $u_ml2] \
    vss  -0.45 -0.07 [expr {$x0+$x_cn-8.25}] [ur $u_ml2] \
    cmo   1.0   2.5  [ul $u_m2s] [expr {$x0+$xt_cmob+0.5}] \
    vss  -2.5  -1.0  [ul $u_m2s] [expr {$x0+$x_cn+8.25}]] {
    sdstrap $cn $n [expr {$y_cn+$a}] [expr {$y_cn+$b}] $xa $xb
}
gstrap $cn ya top [expr {$y_cn+1.4}] [expr {$y_cn+1.8}] [expr {$xj-0.2}] [ur $u_ml2]
gstrap $cn x  top [expr {$y_cn+5.0}] [expr {$y_cn+5.4}] [expr {[dict get $u_ml2 cx]-0.5}] \
    [ur $u_m2s]
# ML1 is a diode: its drain strap joins its gate strap
rect metal2 [expr {$xj-0.2}] [expr {$y_cn+0.07}] [expr {$xj+0.2}] [expr {$y_cn+1.8}]
ring n {*}$cp_ring
ring p {*}$cn_ring
# the inner dummy reaches the vdd strap through a riser; the outer one the ring
set xd [dict get $u_d0 cx]
vw metal1 $xd [expr {$y_cp+1.2}] [expr {$y_cp+3.5}] 0.5
via 1 $xd [expr {$y_cp+3.0}]
hw metal1 $y_cp [dict get $u_d1 cx] [expr {$x0+17.3}] 0.5
foreach x [list [expr {$x0-17.25}]] { via 1 $x [expr {$y_cp+3.0}] 0.3 0.6 }
foreach x [list [expr {$x0+$x_cn-8.25}]] { via 1 $x [expr {$y_cn-0.26}] 0.3 0.26 }
foreach x [list [expr {$x0+$x_cn+8.25}]] { via 1 $x [expr {$y_cn-1.75}] 0.3 1.0 }

# slim via2 on a strap too narrow for the metal2 pad
proc via2s {x y} { crect via2 $x $y 0.32 0.32; crect metal3 $x $y 0.6 0.6 }
# ya: pair drains to the mirror
set x [dict get $u_a0 cx]
via 2 $x $y_cp 0.5 0.32
via2s $x [expr {$y_cn+1.6}]
vw metal3 $x [expr {$y_cn+1.6}] $y_cp 1.0
# x: pair drains, ML2 drain, M2S gate, Miller cap top plate
set x [dict get $u_ml2 cx]
via 2 $x [expr {$y_cp-0.725}] 0.5 0.32
via2s $x [expr {$y_cn+0.26}]
via 2 $x [expr {$y_cn+5.2}] 0.5 0.32
vw metal3 $x [expr {$y_cn+0.26}] [expr {$y_cp-0.725}] 1.0
via 3 $x $y_cx
set xcc [expr {$x0+$xt_cc}]
mim ccm $C(cc) $xcc $y_ccap 1
hw metal4 $y_cx [expr {$xcc+10.0}] $x 1.0
# cmo: M2L drains, M2S drain, Miller cap bottom plate, pin
set xa [expr {$x0+$xt_cmoa}]
set xb [expr {$x0+$xt_cmob}]
via 2 $xa [expr {$y_cp-3.0}] 0.5 0.6
via 2 $xb [expr {$y_cn+1.75}] 0.5 0.6
vw metal3 $xa 0.0 [expr {$y_cco+0.5}] 1.0
vw metal3 $xb [expr {$y_cn+1.4}] [expr {$y_cmo4+0.3}] 1.0
via 3 $xa $y_cmo4
via 3 $xb $y_cmo4
hw metal4 $y_cmo4 $xa $xb 1.0
hw metal3 $y_cco $xa [expr {$xcc+1.0}] 1.0
vw metal3 [expr {$xcc+1.0}] [expr {$y_ccap+12.0}] [expr {$y_cco+0.5}] 1.0
# vbpc and vxref from their pins
set x [expr {$x0+$xt_vbpc}]
via 2 $x [expr {$y_cp+5.2}] 0.5 0.32
vw metal3 $x 0.0 [expr {$y_cp+5.5}] 1.0
set x [expr {$x0+$xt_vxr}]
via 2 $x [expr {$y_cp+3.0}] 0.5 0.32
vw metal3 $x 0.0 [expr {$y_cp+3.3}] 1.0
# cms: channel C down the left flank, under the CCCs, into the pair
vw metal3 $x_tcm [expr {$y_cms-0.5}] $y_ccm 1.0
hw metal3 $y_cms $x_tcm [expr {$x0+$xt_ccms+0.5}] 1.0
set x [expr {$x0+$xt_ccms}]
via 2 $x [expr {$y_cp+2.2}] 0.5 0.32
vw metal3 $x [expr {$y_cp+1.9}] $y_cms 1.0

# ---- en inverters (two columns: NMOS below, PMOS above) and CD -------------------------------
set x_i1     157.0    ;# first inverter column (en -> enb)
set x_i2     165.0    ;# second inverter column (enb -> vcas)
set y_in     145.0    ;# NMOS row
set y_ip     155.0    ;# PMOS row
set x_cd     166.0    ;# CD centre
set y_cd     170.8
set y_ien    143.0    ;# en into the first column (metal3)

mos mi1n $D(mi1n) $x_i1 $y_in
mos mi2n $D(mi2n) $x_i2 $y_in
mos mi1p $D(mi1p) $x_i1 $y_ip
mos mi2p $D(mi2p) $x_i2 $y_ip
set u1n [mkunit mi1n $D(mi1n) $x_i1 $y_in {en vss enb}]
set u2n [mkunit mi2n $D(mi2n) $x_i2 $y_in {enb vss vcas}]
set u1p [mkunit mi1p $D(mi1p) $x_i1 $y_ip {en vdd enb}]
set u2p [mkunit mi2p $D(mi2p) $x_i2 $y_ip {enb vdd vcas}]
set in_ring [list 153.0 [expr {$y_in-4.5}] 169.0 [expr {$y_in+4.0}]]
set ip_ring [list 153.0 [expr {$y_ip-4.3}] 169.0 [expr {$y_ip+3.6}]]
set xg1 [expr {$x_i1-1.5}]
set xo1 [expr {$x_i1+1.5}]
set xg2 [expr {$x_i2-1.5}]
set xo2 [expr {$x_i2+1.5}]
#                unit  net    y0     y1     x0              x1
foreach {un n a b xa xb} [list \
    $u1n vss  -0.45 -0.07 153.25 [ur $u1n] \
    $u1n enb   0.07  0.45 [ul $u1n] [expr {$xo1+0.5}] \
    $u2n vss  -0.95 -0.5  [ul $u2n] 168.75 \
    $u2n vcas  0.5   0.95 [ul $u2n] [expr {$xo2+0.5}] \
    $u1p vdd   0.5   0.95 153.25 [ur $u1p] \
    $u1p enb  -0.95 -0.5  [ul $u1p] [expr {$xo1+0.5}] \
    $u2p vdd   1.0   1.8  [ul $u2p] 168.75 \
    $u2p vcas -1.8  -1.0  [ul $u2p] [expr {$xo2+0.5}]] {
    set yc [dict get $un cy]
    sdstrap [list $un] $n [expr {$yc+$a}] [expr {$yc+$b}] $xa $xb
}
foreach {un n side a b xa xb} [list \
    $u1n en  top     1.4  1.8  [expr {$xg1-0.5}] [ur $u1n] \
    $u2n enb top     1.9  2.3  [expr {$xg2-0.5}] [ur $u2n] \
    $u1p en  bottom -2.3 -1.9  [expr {$xg1-0.5}] [ur $u1p] \
    $u2p enb bottom -3.3 -2.9  [expr {$xg2-0.5}] [ur $u2p]] {
    set yc [dict get $un cy]
    gstrap [list $un] $n $side [expr {$yc+$a}] [expr {$yc+$b}] $xa $xb
}
foreach un [list $u1n $u2n] { bar $un bottom }
foreach un [list $u1p $u2p] { bar $un top }
ring p {*}$in_ring
ring n {*}$ip_ring
foreach {x y} [list 153.25 [expr {$y_in-0.26}] 168.75 [expr {$y_in-0.725}] \
                    153.25 [expr {$y_ip+0.725}] 168.75 [expr {$y_ip+1.4}]] { via 1 $x $y 0.3 0.3 }
# gates and outputs of each column
via2s $xg1 [expr {$y_in+1.6}]
via 2 $xg1 [expr {$y_ip-2.1}] 0.5 0.32
vw metal3 $xg1 $y_ien [expr {$y_ip-2.1}] 1.0
via2s $xo1 [expr {$y_in+0.26}]
via 2 $xo1 [expr {$y_ip-0.725}] 0.5 0.32
vw metal3 $xo1 [expr {$y_in+0.26}] [expr {$y_ip-0.725}] 1.0
via 2 $xg2 [expr {$y_in+2.1}] 0.5 0.32
via 2 $xg2 [expr {$y_ip-3.1}] 0.5 0.32
vw metal3 $xg2 [expr {$y_in+2.1}] [expr {$y_ip-3.1}] 1.0
hw metal3 [expr {($y_in+$y_ip)/2.0}] $xo1 $xg2 1.0
via 2 $xo2 [expr {$y_in+0.725}] 0.5 0.32
via 2 $xo2 [expr {$y_ip-1.4}] 0.5 0.6
vw metal3 $xo2 [expr {$y_in+0.725}] [expr {$y_ip+3.0}] 1.0
# CD: top plate (vcas) from the second column and to the M2 gates, bottom plate to vss
mim cd $C(cd) $x_cd $y_cd
via 3 $xo2 [expr {$y_ip+3.0}]
vw metal4 $xo2 [expr {$y_ip+2.7}] [expr {$y_cd-10.0}] 1.0
set y_vc4 178.0
set x [expr {$x0+$xt_vc}]
vw metal3 $x [expr {$y_m2+6.0}] [expr {$y_vc4+0.3}] 1.0
via 3 $x $y_vc4
hw metal4 $y_vc4 $x [expr {$x_cd-10.0}] 1.0
set x_cdv    179.5    ;# CD bottom plate down to the inverter ring (metal3)
rect metal3 [expr {$x_cd+11.5}] [expr {$y_cd-10.0}] [expr {$x_cdv+0.5}] [expr {$y_cd-9.0}]
vw metal3 $x_cdv [expr {$y_in+2.0}] [expr {$y_cd-9.0}] 1.0
via 2 $x_cdv [expr {$y_in+2.0}] 0.5 0.32
hw metal2 [expr {$y_in+2.0}] 168.75 $x_cdv 0.5
via 1 168.75 [expr {$y_in+2.0}] 0.3 0.3
# en from its pin
hw metal3 $y_ien $xg1 $x_ten 1.0
vw metal3 $x_ten 0.0 [expr {$y_ien+0.5}] 1.0

# ---- power: vss trunk on the left, vdd trunk on the right (metal2) ---------------------------
vw metal2 $x_vss 0.0 [expr {$y_m1+1.5}] 1.0
hw metal2 [expr {$y_m1+1.5}] $x_vss [expr {$x0-16.75}] 1.0
via 1 [expr {$x0-16.75}] [expr {$y_m1+1.5}] 0.3 0.6
hw metal2 [expr {$y_mi-2.65}] $x_vss [expr {$x0-25.25}] 1.0
hw metal2 0.9 $x_vss [expr {$x0+$x_cn}] 1.0
vw metal2 [expr {$x0+$x_cn}] 0.9 [expr {$y_cn-5.75}] 0.5
via 1 [expr {$x0+$x_cn}] [expr {$y_cn-5.75}] 0.3 0.3
set y_vssr   143.0    ;# vss from the core ring to the inverters, clear of the gp strap
hw metal2 $y_vssr [expr {$x0+16.75}] 153.25 1.0
via 1 [expr {$x0+16.75}] $y_vssr 0.3 0.6
via 1 153.25 $y_vssr 0.3 0.6
vw metal2 $x_vdd 0.0 [expr {$y_ip+0.0}] 1.0
hw metal2 $y_ip 168.75 $x_vdd 1.0
via 1 168.75 $y_ip 0.3 0.6
hw metal2 [expr {$y_mp-5.25}] [expr {$x0+10.5}] $x_vdd 0.5
hw metal2 [expr {$y_cp+6.25}] [expr {$x0+17.25}] $x_vdd 1.0
via 1 [expr {$x0+17.25}] [expr {$y_cp+6.25}] 0.3 0.3

# ---- flank tracks to the bottom pins ---------------------------------------------------------
vw metal3 $x_tcg 0.0 $y_ccg 1.0
vw metal3 $x_tbp 0.0 $y_cbp 1.0
vw metal3 $x_tvb 0.0 $y_cvb 1.0

# ---- pins ------------------------------------------------------------------------------------
pin rfp     metal4 0.5 $y_bus
pin rfn     metal4 [expr {$cellw-0.5}] $y_bus
pin outp    metal4 [expr {$x0-$xt_o}] [expr {$cellh-0.5}]
pin outn    metal4 [expr {$x0+$xt_o}] [expr {$cellh-0.5}]
pin vbp     metal3 $x_tbp 0.5
pin cmg     metal3 $x_tcg 0.5
pin vbn_id1 metal3 $x_tvb 0.5
pin en      metal3 $x_ten 0.5
pin vbpc    metal3 [expr {$x0+$xt_vbpc}] 0.5
pin vxref   metal3 [expr {$x0+$xt_vxr}] 0.5
pin cmo     metal3 [expr {$x0+$xt_cmoa}] 0.5
pin vss     metal2 $x_vss 0.5
pin vdd     metal2 $x_vdd 0.5

# ---- write -----------------------------------------------------------------------------------
select top cell
gds write build/gds/lna.gds
quit -noprompt
