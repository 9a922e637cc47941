# ----------------------------------------------------------------------------------------------
# lna.tcl -- drawn combined-feedback LNA, written to build/gds/lna.gds
# ----------------------------------------------------------------------------------------------

# ---- floor plan (um; x0 is the mirror axis) --------------------------------------------------
set x0        92.0    ;# mirror axis
set cellw    184.0    ;# cell width
set cellh    160.7    ;# cell height
set y_cc     116.9    ;# CCC row, capacitor centres
set y_m1     140.7    ;# M1 row centre
set y_m2     146.1    ;# M2 (cascode) row centre
set y_at     132.2    ;# M1 ring reference, 8.5 under the M1 row
set y_mj      91.0    ;# injector row centre
set y_mp      77.5    ;# MP pair row centre
set y_rd      62.5    ;# ID1 resistor row centre
set y_mi      48.0    ;# ID1 switch row centre

# ---- devices ---------------------------------------------------------------------------------
#             type                 w      l      nf   (w is the finger width)
set D(m1)   {nfet_01v8            2.0   0.15   15}   ;# M1: four segments a side, W 30 each
set D(m1d)  {nfet_01v8            2.0   0.15    2}   ;# M1 row dummies
set D(m2)   {nfet_01v8_lvt        2.5   0.15    8}   ;# M2: four segments a side, W 20 each
set D(m2d)  {nfet_01v8_lvt        2.5   0.15    2}   ;# M2 row dummies
#             contacts: one licon on each dpK stripe (M1's drains, M2's sources), the rest full
set K(m1)   {viasrc +30 drain_proc lna_drain dc_h 0.17 dc_y 0.3 dc_m 0.3 dc_t 0.3}
set K(m2)   {diffcov 8 viasrc 8 drain_proc lna_drain dc_h 2.38 dc_y 0 dc_m 0.55 dc_t 0.725}
set D(mp)   {pfet_01v8            2.5   0.25    2}   ;# MP: two units a side, W 10 nf 4
set D(mj)   {pfet_01v8            2.1   0.15    6}   ;# injectors, W 12.6
set D(mjd)  {pfet_01v8            2.1   0.15    2}   ;# injector row dummies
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
set R(rd)   {res_high_po_5p73    10.0   4.0 }       ;# ID1 resistor (and its dummies)
set R(rj)   {res_high_po_5p73     5.73  4.7 }       ;# injector degeneration
set R(rg)   {res_high_po_0p69     1.0   6.75}       ;# M1 gate feed
set R(rmp)  {res_high_po_0p69     1.0  54.0 }       ;# MP gate bias
set R(rs)   {res_high_po_0p69     1.0  27.0 }       ;# CMFB sense
#             w      l     (MIM units)
set C(ccc)  {25.0   25.0}                           ;# cross-coupling caps, two stacked units each
set C(cmp)  {16.0   16.0}                           ;# MP gate coupling
set C(cc)   {25.0   25.0}                           ;# CMFB Miller
set C(cd)   {22.0   22.0}                           ;# cascode-gate decoupling
set C(cj)   {20.0   20.0}                           ;# injector gate decoupling

# ---- wiring ----------------------------------------------------------------------------------
set w_rf       2.0    ;# RF lines (metal4, metal5)
set ugap       0.6    ;# gap between units in a row
set ring_w     0.5    ;# tap ring width
set nrow       3      ;# licon rows on each gate bar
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
               3 {via3  0.38  0.60  0.60}
               4 {via4  1.18  1.18  1.60}}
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
# slim via2 on a strap too narrow for the metal2 pad
proc via2s {x y} { crect via2 $x $y 0.32 0.32; crect metal3 $x $y 0.6 0.6 }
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
# hv: metal1 (and mcon) on the kit's drain and source stripes, "" for full height, or a
# coverage such as {-50 +50} (drain stripes the top half, source stripes the bottom half);
# more: further kit parameters; mirror: the device flipped left to right
proc mos {name spec cx cy {hv ""} {more {}} {mirror 0}} {
    lassign $spec type w l nf
    box 0 0 0 0
    set extra $more
    if {$hv ne ""} { lappend extra viadrn [lindex $hv 0] viasrc [lindex $hv 1] }
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 {*}$extra
    place $name $cx $cy
    if {$mirror} { select cell $name; sideways; select clear }
}
# The kit's drain with a contact of its own (its drain_proc): dc_h of licon column (at least
# one licon) centred dc_y off the finger centre, mcon and metal1 dc_m high centred dc_t off it.
# A short contact keeps a cascode node's local interconnect off the gates beside it.
proc lna_drain {parameters} {
    foreach key [dict keys $parameters] { set $key [dict get $parameters $key] }
    set he [expr {$nf > 1 ? max($min_effl, $l) / 2.0 : $l / 2.0}]
    pushbox
    box move $dside ${he}um
    box move $dside ${gate_to_diffcont}um
    if {$dc_m > 0} {
        pushbox
        if {$dc_t >= 0} { box move n ${dc_t}um } else { box move s [expr {-$dc_t}]um }
        set hm [expr {max($dc_m, 0.17) / 2.0}]
        box grow e 0.085um
        box grow w 0.085um
        box grow n ${hm}um
        box grow s ${hm}um
        sky130::mcon_draw vert
        popbox
    }
    if {$dc_y >= 0} { box move n ${dc_y}um } else { box move s [expr {-$dc_y}]um }
    set cext [sky130::draw_contact 0 $dc_h $diff_surround $metal_surround $contact_size \
        $diff_type $diff_contact_type li vert]
    popbox
    return $cext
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
# stacked MIM unit centred on its plates at (cx, cy): a cap_mim_m3_1 (metal3 under, metal4 over)
# and a cap_mim_m3_2 (metal4 under, metal5 over) sharing the metal4 plate.  sr is the side (+1
# right) of the m3_1 contact strip, the m3_2 strip on the other.  The m3_1 strip stands 1.4 off
# its plate so that its metal4 clears the m3_2 plate by 1.34 (cap2m.11).
#              strip offset  bbox centre from the plate centre
set mim_es     1.4
set mim_d1     [expr {($mim_es + 0.26) / 2.0}]
set mim_d2     1.4
proc stacked {name spec cx cy sr} {
    global mim_es mim_d1 mim_d2
    lassign $spec w l
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${name}a w $w l $l end_spacing $mim_es
    place ${name}a [expr {$cx + $sr*$mim_d1}] $cy
    if {$sr < 0} { select cell ${name}a; sideways; select clear }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_2 ${name}b w $w l $l
    place ${name}b [expr {$cx - $sr*$mim_d2}] $cy
    if {$sr > 0} { select cell ${name}b; sideways; select clear }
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
# one unit centred at cx (for rows with uneven gaps)
proc unit {name spec cx cy nets {flip 0} {hv ""} {more {}} {mirror 0}} {
    mos $name $spec $cx $cy $hv $more $mirror
    set un [mkunit $name $spec $cx $cy $nets $flip]
    if {[lindex $nets 0] eq "dummy"} { dummy $un }
    return $un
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
            # the stripe is 0.23 wide: widen it to the via's 0.26
            crect metal1 $x [expr {($ya+$yb)/2.0}] 0.26 [expr {$yb-$ya}]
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

# Below L 0.26 the kit contacts each finger at one end only, the pads alternating.  A poly bar
# across the finger ends (0.075 from the diffusion) feeds every finger from both ends; nrow rows
# of licons at 0.34 and mcons at 0.36 over each finger, li and metal1 over the bar, and a strip
# of via1 for the strap above (v1).  gpc is the kit's licon centre from the channel edge.
proc gbar {un side {v1 1}} {
    global nrow
    set sg [expr {$side eq "top" ? 1 : -1}]
    set nf [dict get $un nf]
    set p  [dict get $un p]
    set hx [expr {max(0.165, [dict get $un l] / 2.0)}]
    set gpc [expr {[string match p* [dict get $un type]] ? 0.32 : 0.275}]
    set e  [expr {[dict get $un cy] + $sg * [dict get $un h]}]
    set xa [expr {[dict get $un cx] - ($nf-1)/2.0 * $p}]
    set xb [expr {[dict get $un cx] + ($nf-1)/2.0 * $p}]
    set tp [expr {$gpc + ($nrow-1) * 0.34 + 0.165}]
    set tl [expr {$gpc + ($nrow-1) * 0.36 + 0.085}]
    set tm [expr {$tl + 0.06}]
    rect poly   [expr {$xa-$hx}] [expr {$e+$sg*0.075}] [expr {$xb+$hx}] [expr {$e+$sg*$tp}]
    rect locali [expr {$xa-$hx}] [expr {$e+$sg*($gpc-0.085)}] [expr {$xb+$hx}] [expr {$e+$sg*$tl}]
    rect metal1 [expr {$xa-0.145}] [expr {$e+$sg*($gpc-0.115)}] [expr {$xb+0.145}] \
        [expr {$e+$sg*$tm}]
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$xa + $k * $p}]
        for {set r 0} {$r < $nrow} {incr r} {
            crect pc   $x [expr {$e+$sg*($gpc+$r*0.34)}] 0.17 0.17
            crect mcon $x [expr {$e+$sg*($gpc+$r*0.36)}] 0.17 0.17
        }
    }
    if {!$v1} return
    set ym [expr {$e + $sg*($gpc - 0.115 + $tm)/2.0}]
    set hv [expr {$tm - $gpc + 0.115 - 0.38}]
    rect via1 [expr {$xa-0.1}] [expr {$ym-$hv/2.0}] [expr {$xb+0.1}] [expr {$ym+$hv/2.0}]
}
# outer edges of a gate bar's metal1 (for the strap over it)
proc gbar_y {un side} {
    global nrow
    set sg [expr {$side eq "top" ? 1 : -1}]
    set gpc [expr {[string match p* [dict get $un type]] ? 0.32 : 0.275}]
    set e  [expr {[dict get $un cy] + $sg * [dict get $un h]}]
    list [expr {$e + $sg*($gpc-0.115)}] [expr {$e + $sg*($gpc+($nrow-1)*0.36+0.145)}]
}

# the ID1 switches: a plain poly bar across the finger ends, both ends fed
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

# ---- CCCs: one row of stacked units, gp gn gn gp ---------------------------------------------
# Each unit a cap_mim_m3_1 and a cap_mim_m3_2 on one footprint: the gate on the shared metal4,
# the RF net on metal3 under it and metal5 over it, so no gate plate faces the substrate.  Outer
# units CCN (gp, rfn) under the P pairs of M1, inner units CCP (gn, rfp) under the N pairs: each
# gate takes its unit straight up.  The inner m3_2 strips (gn) meet at the axis; the metal3
# strips (RF) of one side face each other; metal3 joins metal5 through them on each unit.
set xt_cci    16.0    ;# inner unit centres (their gate strips 0.6 apart at the axis)
set xt_cco    48.22   ;# outer unit centres, 3.5 between the RF strips
set cc_h      12.5    ;# plate half size
set cc_m4     12.9    ;# gate metal4 half size (longer on its strip's side)
set cc_st     [expr {$cc_h + 0.2 + $mim_es}]    ;# RF strip centre from the plate centre
#             unit rows of metal3 to metal5 joins on the RF strips (from the row centre)
set cc_ji     {-8.0 0.0 8.0}                    ;# inner units
set cc_jo     {-4.0 4.0}                        ;# outer units
foreach sg {-1 1} s {l r} {
    foreach xt [list $xt_cci $xt_cco] tag {p n} sr [list $sg [expr {-$sg}]] \
            js [list $cc_ji $cc_jo] {
        set xc [expr {$x0 + $sg*$xt}]
        stacked cc$tag$s $C(ccc) $xc $y_cc $sr
        # metal3 to metal5: via4 pads on the strip's metal4, metal5 over to the top plate
        set xs [expr {$xc + $sr*$cc_st}]
        foreach dy $js {
            set y [expr {$y_cc + $dy}]
            rect metal4 [expr {$xs - $sr*0.24}] [expr {$y-0.59}] [expr {$xs + $sr*0.94}] \
                [expr {$y+0.59}]
            via 4 [expr {$xs + $sr*0.35}] $y
            rect metal5 [expr {$xc + $sr*12.0}] [expr {$y-0.8}] [expr {$xs + $sr*1.15}] \
                [expr {$y+0.8}]
        }
    }
}
# gn: the inner gate strips joined across the axis
rect metal4 [expr {$x0-0.5}] [expr {$y_cc-$cc_m4}] [expr {$x0+0.5}] [expr {$y_cc+$cc_m4}]
rect metal5 [expr {$x0-0.5}] [expr {$y_cc-$cc_m4-0.005}] [expr {$x0+0.5}] \
    [expr {$y_cc+$cc_m4+0.005}]

# ---- RF lines: rfp on metal4, rfn on metal5 --------------------------------------------------
# Over the array both run from their pins to the M1 sources; the inner RF strips rise to the
# rfp line, the outer top plates to the rfn line.  Under it the left inner top plate feeds the
# rfp spine, and rfn comes from the right outer top plate to its spine; the gp halves join there.
set y_lk     [expr {$y_cc + $cc_h + 2.05}]  ;# gate links onto their plate (9 via3), 1.34 off capm
set y_fp     [expr {$y_lk + 1.6}]    ;# rfp over the array, from its pin (1.2 wide)
set y_fn     [expr {$y_fp + 2.6}]    ;# rfn over the array, from its pin, 1.2 over rfp
set y_ln      97.8    ;# rfn under the array, to the ID1 spine
set y_gpj    102.0    ;# gp halves joined under the array (metal2)
set y_lb     [expr {$y_cc - $cc_h - 1.7}]   ;# gate plates down to the gp join and RG (via3)
set dx_tf      6.0    ;# outer top plates up to the rfn line, toward the axis
hw metal4 $y_fp 0.0 [expr {$x0+$xt_cco+3.8}] 1.2
hw metal5 $y_fn [expr {$x0-$xt_cco+$dx_tf-0.8}] $cellw 1.6
hw metal5 $y_ln [expr {$x0+10.5}] [expr {$x0+$xt_cco+0.8}] $w_rf
foreach sg {-1 1} {
    set xi [expr {$x0 + $sg*$xt_cci}]
    set xo [expr {$x0 + $sg*$xt_cco}]
    vw metal4 [expr {$xi + $sg*($cc_st+0.06)}] [expr {$y_cc+$cc_h}] [expr {$y_fp+0.6}] 0.6
    vw metal5 [expr {$xo - $sg*$dx_tf}] [expr {$y_cc+$cc_h-0.5}] [expr {$y_fn+0.8}] 1.6
    # gp: the outer gate plate down to the join line
    vw metal4 $xo [expr {$y_cc-$cc_h}] [expr {$y_lb-0.3}] 1.0
    via 3 $xo $y_lb 0.78 0.38
    vw metal3 $xo [expr {$y_gpj-0.3}] [expr {$y_lb+0.3}] 1.0
    via 2 $xo $y_gpj 0.5 0.32
}
hw metal2 $y_gpj [expr {$x0-$xt_cco}] [expr {$x0+$xt_cco}] 0.3
# rfn: the right outer top plate down to its line
set xo [expr {$x0+$xt_cco}]
vw metal5 $xo [expr {$y_ln-1.0}] [expr {$y_cc-$cc_h+0.5}] 1.6
# rfp: the left inner top plate down to its spine
set xs [expr {$x0-12.0}]
vw metal5 $xs [expr {$y_lb-0.8}] [expr {$y_cc-$cc_h+0.5}] 1.6
via 4 $xs [expr {$y_lb-0.5}]

# ---- core: M1 and M2 in pairs over the CCC units, P P N N | N N P P --------------------------
# Each M1 segment has its M2 straight above it, left-aligned, and beside that M2 the slot of a
# steering cascode on the same dpK.  Each dpK stripe (M1's drains, M2's sources) has one licon,
# under its strap near the finger centre; rf and the outputs have full contacts, with metal1
# only under their straps (rf below the dpK strap in M1, the outputs above it in M2).  The
# M1 segments left of each pair's centre are drawn mirrored, so dpK is the kit's drain in all.
# Per pair, three metal3 links take the gate from the CCC's metal4 plate (via3 on a tab of it,
# 1.34 over the capm) to the bottom and top straps.
# Each M2 segment's straps rise on metal2 to its own track (metal3); the eight tracks meet vcas
# on a metal2 bar at the axis.

# ---- M1 gate count, ohm a side (60 fingers; typical sheet values, res-high beside) -----------
#   element                             geometry                        typical  res-high
#   finger poly, both ends fed: R/12    13.3 sq                           53.56     59.47
#   finger end: poly neck to the bar    0.075 x 0.15, 0.5 sq              24.10     26.76
#               bar up to the licons    0.115 x 0.48, 0.24 sq             11.55     12.82
#               licon + mcon, 3 rows    ladder, 0.35 sq of bar apart      60.13     87.28
#               li, metal1              0.1 sq, 0.2 sq                     1.25      1.43
#   fingers, 60 in parallel             R/12 term                         0.893     0.991
#   ends, 60 in parallel                each side of the row              1.617     2.138
#   feed, bottom ends                   42 via1 a bar, strap 0.72 wide,   0.206     0.349
#                                       6 via2 a link, 6 links 5.1 sq
#   feed, top ends                      the same, links 7.3 sq            0.223     0.368
#   links onto the CCC's metal4         9 via3 a link, 6 links            0.063     0.123
#   ends in parallel, with the fingers, in series with the via3            1.87      2.36
set RGATE(m1)   1.87   ;# ohm a side, typical sheet values
set RGATE_HI(m1)   2.36   ;# ohm a side, res-high sheet values

# ---- M2 gate count, ohm a side, to the vcas join (4 segments of 8 fingers) -------------------
#   element                             geometry                        typical  res-high
#   finger poly, both ends fed: R/12    16.7 sq, 8 in parallel             8.37      9.29
#   finger ends as M1's, 8 in parallel  each side of the row              12.13     16.04
#   via1 22 a bar; strap 1.1 wide, fed  from the riser end                 0.50      0.87
#   riser (metal2) between the straps   3.8 x 1.4                          0.34      0.38
#   ends in parallel, with the fingers                                    14.77     17.84
#   riser to the track, via2 3, track   metal3 0.8 wide, 6-56 um        3.4-6.6   6.1-9.8
#   (metal3), via2 2 at the join
#   four segments in parallel                                              4.93      6.44
set RGATE(m2)   4.93   ;# ohm a side, typical sheet values
set RGATE_HI(m2)   6.44   ;# ohm a side, res-high sheet values

#             from the pair centre
set dx_a       5.445  ;# M1 segments
set dx_d      10.415  ;# dummies, M2 gate risers
set dx_l      12.39   ;# gate links (metal3)
set dx_2       7.125  ;# M2 segments, dpK risers
set dx_o       6.0    ;# M2 drain risers (metal4)
set dx_s       3.5    ;# M1 source risers (metal4)
set y_tk [expr {$y_m2 + 4.0}]   ;# lowest vcas track (metal3), 1.2 apart
set y_on [expr {$y_m2 + 10.6}]  ;# outn (metal4, to metal5 for the flank)
set y_op [expr {$cellh - 0.8}]  ;# outp (metal5)
set xt_fl     65.0    ;# outp/outn down the flanks to the CMP top plates (metal3)
set xt_rg1    62.3    ;# M1 and M2 ring, outer edge
#            centre                    side segments tracks
set pairs [list \
    [expr {$x0-$xt_cco}] p {0 1} {3 2} \
    [expr {$x0-$xt_cci}] n {0 1} {1 0} \
    [expr {$x0+$xt_cci}] n {2 3} {0 1} \
    [expr {$x0+$xt_cco}] p {2 3} {2 3}]
set nd 0
foreach {cx tag ks trk} $pairs {
    foreach sg {-1 1} k $ks t $trk {
        # M1 segment, its M2, their straps and the dpK riser
        set xa [expr {$cx + $sg*$dx_a}]
        set x2 [expr {$cx + $sg*$dx_2}]
        set xd [expr {$cx + $sg*$dx_d}]
        set u1 [unit m1$tag$k $D(m1) $xa $y_m1 [list g$tag rf$tag d$tag$k] [expr {$sg > 0}] "" \
            $K(m1) [expr {$sg < 0}]]
        set u2 [unit m2$tag$k $D(m2) $x2 $y_m2 [list vcas d$tag$k out$tag] 1 "" $K(m2)]
        unit m1d$nd $D(m1d) $xd $y_m1 {dummy vss}
        unit m2d$nd $D(m2d) $xd $y_m2 {dummy vss}
        incr nd
        foreach side {top bottom} { gbar $u1 $side; gbar $u2 $side }
        set l1 [expr {[uleft $u1]-0.2}]
        set r1 [expr {[uright $u1]+0.2}]
        set l2 [expr {[uleft $u2]-0.2}]
        set r2 [expr {[uright $u2]+0.2}]
        sdstrap [list $u1] d$tag$k [expr {$y_m1+0.1}]  [expr {$y_m1+0.5}]  $l1 $r1
        sdstrap [list $u1] rf$tag  [expr {$y_m1-0.55}] [expr {$y_m1-0.05}] $l1 $r1
        sdstrap [list $u2] d$tag$k [expr {$y_m2-0.2}]  [expr {$y_m2+0.2}]  $l2 $r2
        sdstrap [list $u2] out$tag [expr {$y_m2+0.45}] [expr {$y_m2+1.0}]  $l2 $r2
        via2s $x2 [expr {$y_m1+0.3}]
        via2s $x2 $y_m2
        vw metal3 $x2 [expr {$y_m1+0.3}] $y_m2 0.4
        # M1 source down to its RF line
        set xs [expr {$cx + $sg*$dx_s}]
        stack $xs [expr {$y_m1-0.3}] 2 4 1.0 0.32
        if {$tag eq "p"} {
            vw metal4 $xs [expr {$y_fp-0.6}] [expr {$y_m1-0.2}] 0.6
        } else {
            vw metal4 $xs $y_fn [expr {$y_m1-0.2}] 0.6
            via 4 $xs $y_fn
        }
        # M2 gate: bottom and top straps, riser to its own track
        set ga [expr {min($xd-0.4, $l2)}]
        set gb [expr {max($xd+0.4, $r2)}]
        rect metal2 $ga [expr {$y_m2-2.45}] $gb [expr {$y_m2-1.35}]
        rect metal2 $ga [expr {$y_m2+1.35}] $gb [expr {$y_m2+2.45}]
        set yt [expr {$y_tk + 1.2*$t}]
        vw metal2 $xd [expr {$y_m2-2.45}] [expr {$yt+0.35}] 1.4
        via 2 $xd $yt 1.2 0.52
        set sa [expr {$cx < $x0 ? -1 : 1}]
        hw metal3 $yt [expr {$xd + $sa*0.74}] [expr {$x0 + $sa*0.4}] 0.8
        via 2 [expr {$x0 + $sa*0.9}] $yt 0.8 0.52
        # M2 drain up to its output line
        set xo [expr {$cx + $sg*$dx_o}]
        stack $xo [expr {$y_m2+0.725}] 2 4 0.4 0.32
        if {$tag eq "n"} {
            vw metal4 $xo [expr {$y_m2+0.4}] [expr {$y_on+0.8}] 1.0
        } else {
            vw metal4 $xo [expr {$y_m2+0.4}] [expr {$y_op+0.59}] 1.0
            via 4 $xo $y_op
        }
        # dummies to the ring
        vw metal1 $xd [expr {$y_at+4.9}] $y_m1 0.5
        vw metal1 $xd $y_m2 [expr {$y_m2+3.4}] 0.5
    }
    # M1 gate straps (metal2) over the bars, three links down to the CCC plate
    # each strap just covers its bar's via1 (0.29 to 1.01 off the diffusion): m2 beside m2
    # couples as 1/(gap + 0.3), and the dpK and rf straps lie 0.6 inside
    foreach ya [list [expr {$y_m1-2.01}] [expr {$y_m1+1.29}]] {
        rect metal2 [expr {$cx-$dx_l-0.69}] $ya [expr {$cx+$dx_l+0.69}] [expr {$ya+0.72}]
        foreach x [list [expr {$cx-$dx_l}] $cx [expr {$cx+$dx_l}]] {
            via 2 $x [expr {$ya+0.36}] 1.2 0.7
        }
    }
    foreach x [list [expr {$cx-$dx_l}] $cx [expr {$cx+$dx_l}]] {
        vw metal3 $x [expr {$y_lk-0.7}] [expr {$y_m1+2.2}] 1.5
        via 3 $x $y_lk 1.28 1.18
        vw metal4 $x [expr {$y_cc+$cc_h}] [expr {$y_lk+0.7}] 1.5
    }
}
ring p [expr {$x0-$xt_rg1}] [expr {$y_at+4.9}] [expr {$x0+$xt_rg1}] [expr {$y_m2+3.4}]
# vcas: the tracks meet here, fed from the en buffer on the highest one
set y_tv [expr {$y_tk + 4.8}]
vw metal2 $x0 [expr {$y_tk-0.45}] [expr {$y_tv+0.45}] 3.0
via 2 [expr {$x0+0.9}] $y_tv 0.8 0.52
hw metal3 $y_tv [expr {$x0+0.4}] 151.4 0.8
# outputs: outn on metal4 (to metal5 for its flank), outp on metal5, pins at the top edge
rect metal4 [expr {$x0-23.0}] [expr {$y_on-0.8}] [expr {$x0+24.2}] [expr {$y_on+0.8}]
via 4 [expr {$x0+23.6}] $y_on
rect metal5 [expr {$x0+22.8}] [expr {$y_on-0.8}] [expr {$x0+$xt_fl+0.8}] [expr {$y_on+0.8}]
rect metal5 [expr {$x0-$xt_fl-0.8}] [expr {$y_op-0.8}] [expr {$x0+$xt_cco+6.8}] $cellh
vw metal4 [expr {$x0+4.5}] $y_on $cellh 1.0
foreach sg {-1 1} y [list $y_op $y_on] {
    set x [expr {$x0 + $sg*$xt_fl}]
    via 4 $x $y
    via 3 $x $y
    vw metal3 $x [expr {$y_mp-0.3}] [expr {$y+0.3}] 0.6
}

# ---- MP pair (A = MPP: gate mgp, drain rfn) with its coupling caps beside it -----------------
# Two gate straps over each bar (mgp nearer the channel, mgn outside), each unit's via1 under
# its own; the crossed drains as narrow (0.45 um) straps, the vdd strap between them.
# ---- MP gate count, ohm a side, to its coupling cap (2 units of 2 fingers) -------------------
#   element                             geometry                        typical  res-high
#   finger poly, both ends fed: R/12    10 sq, 4 in parallel              10.04     11.15
#   finger end: neck, bar, 3 rows of    0.3 sq, 0.30 sq, ladder           89.24    119.61
#   licon + mcon, li, metal1
#   one end: 2 finger ends and 2 via1   strap 0.4 wide, 12.5 or 30 sq     28.16     40.95
#   a unit, its strap; 2 units in
#   parallel; 1 via2
#   bottom and top in parallel          with the gate vertical            14.15     20.55
#   gate vertical to the CMP plate      metal3, 10 sq                      0.48      0.54
#   total                                                                  24.7      32.2
set RGATE(mp)   24.7   ;# ohm a side, typical sheet values
set RGATE_HI(mp)   32.2   ;# ohm a side, res-high sheet values

set xt_mg      8.5    ;# mgp/mgn verticals (metal3)
set xt_sp     12.0    ;# rfp/rfn spines (metal4) down to the ID1 resistors
set xt_cmp    23.5    ;# CMP centres
set mp [row $x0 $y_mp [list \
    [list mpd0 $D(mp) {dummy vdd}] \
    [list mpa0 $D(mp) {mgp vdd rfn}] \
    [list mpb0 $D(mp) {mgn vdd rfp}] \
    [list mpb1 $D(mp) {mgn vdd rfp}] \
    [list mpa1 $D(mp) {mgp vdd rfn}] \
    [list mpd1 $D(mp) {dummy vdd}]]]
set mp_ring [list [expr {$x0-11.0}] [expr {$y_mp-4.2}] [expr {$x0+11.0}] [expr {$y_mp+4.2}]]
set lp [expr {[uleft [lindex $mp 1]] - 0.2}]
set rp [expr {[uright [lindex $mp end-1]] + 0.2}]
foreach {n a b xa xb} [list \
    rfp   0.65  1.10  [expr {$x0-$xt_sp-0.5}] $rp \
    vdd  -0.225 0.225 [expr {$x0-10.95}] [expr {$x0+10.95}] \
    rfn  -1.10 -0.65  $lp [expr {$x0+$xt_sp+0.5}]] {
    sdstrap $mp $n [expr {$y_mp+$a}] [expr {$y_mp+$b}] $xa $xb
}
foreach sg {1 -1} {
    set e [expr {$y_mp + $sg*1.25}]
    foreach {n a b xa xb} [list \
        mgp 0.22 0.62 [expr {$x0-$xt_mg-0.35}] $rp \
        mgn 0.85 1.25 $lp [expr {$x0+$xt_mg+0.35}]] {
        rect metal2 $xa [expr {$e+$sg*$a}] $xb [expr {$e+$sg*$b}]
    }
    foreach un [live $mp] {
        gbar $un [expr {$sg > 0 ? "top" : "bottom"}] 0
        set h [expr {([dict get $un nf]-1)/2.0 * [dict get $un p] + 0.1}]
        set c [expr {[lindex [dict get $un nets] 0] eq "mgp" ? 0.42 : 1.01}]
        crect via1 [dict get $un cx] [expr {$e+$sg*$c}] [expr {2*$h}] 0.26
    }
    via 2 [expr {$x0-$xt_mg}] [expr {$e+$sg*0.42}] 0.32 0.32
    via 2 [expr {$x0+$xt_mg}] [expr {$e+$sg*1.05}] 0.32 0.32
}
vw metal3 [expr {$x0-$xt_mg}] [expr {$y_mp-1.97}] [expr {$y_mp+1.97}] 0.6
vw metal3 [expr {$x0+$xt_mg}] [expr {$y_mp-2.6}] [expr {$y_mp+2.6}] 0.6
foreach {sg dy} {-1 0.875 1 -0.875} {
    stack [expr {$x0 + $sg*$xt_sp}] [expr {$y_mp+$dy}] 2 4 0.6 0.32
}
ring n {*}$mp_ring
foreach x [list [expr {$x0-10.75}] [expr {$x0+10.75}]] { via 1 $x $y_mp 0.3 0.3 }
foreach un [list [lindex $mp 0] [lindex $mp end]] {
    set cx [dict get $un cx]
    hw metal1 $y_mp $cx [expr {$cx < $x0 ? $x0-10.8 : $x0+10.8}] 0.5
}
# CMP: bottom plate (strip toward the axis) on the MP gate vertical; top plate from the flank
foreach sg {-1 1} tag {p n} {
    set xc [expr {$x0 + $sg*$xt_cmp}]
    mim cm$tag $C(cmp) $xc $y_mp [expr {$sg > 0}]
    hw metal3 [expr {$y_mp + $sg*0.6}] [expr {$x0 + $sg*$xt_mg}] [expr {$x0 + $sg*14.8}] 0.6
    set xf [expr {$x0 + $sg*$xt_fl}]
    set xv [expr {$x0 + $sg*34.0}]
    via 2 $xf $y_mp 0.4 0.32
    hw metal2 $y_mp $xf $xv 0.5
    stack $xv $y_mp 2 4 0.32 0.32
    hw metal4 $y_mp $xv [expr {$xc - $sg*8.0}] 0.6
}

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
set rd_h [expr {[lindex $R(rd) 2]/2.0 + 1.0}]
set rd_top [expr {$y_rd + $rd_h}]
set rd_bot [expr {$y_rd - $rd_h}]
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
# spines from the RF lines under the array down to the ID1 resistors
vw metal4 [expr {$x0-$xt_sp}] [expr {$rd_top-0.3}] [expr {$y_lb-0.5}] 3.0
vw metal4 [expr {$x0+$xt_sp}] [expr {$rd_top-0.3}] [expr {$y_ln+0.59}] 3.0
via 4 [expr {$x0+$xt_sp}] $y_ln

# ---- injectors (MJP MJN, gate vbq), their degeneration beside them, one n-well ring ----------
set xt_rj     27.5    ;# RJ centres
set xt_vq     54.0    ;# vbq track (metal3) from its pin
set mj [row $x0 $y_mj [list \
    [list mjd0 $D(mjd) {dummy vdd}] \
    [list mjp  $D(mj)  {vbq jsp rfp}] \
    [list mjn  $D(mj)  {vbq jsn rfn}] \
    [list mjd1 $D(mjd) {dummy vdd}]]]
lassign $mj u_jd0 u_jp u_jn u_jd1
foreach un [list $u_jp $u_jn] n {jsp jsn} f {rfp rfn} sg {-1 1} {
    set l [expr {[uleft $un]-0.2}]
    set r [expr {[uright $un]+0.2}]
    set xr [expr {$x0 + $sg*$xt_rj}]
    sdstrap [list $un] $n [expr {$y_mj+0.3}] [expr {$y_mj+0.9}] \
        [expr {min($l, $xr)}] [expr {max($r, $xr)}]
    set xs [expr {$x0 + $sg*$xt_sp}]
    sdstrap [list $un] $f [expr {$y_mj-0.9}] [expr {$y_mj-0.3}] \
        [expr {min($l, $xs-1.4)}] [expr {max($r, $xs+1.4)}]
    stack $xs [expr {$y_mj-0.6}] 2 4 2.4 0.32
    # RJ: top head on the source strap, bottom head to the ring (vdd)
    set hj [expr {[lindex $R(rj) 2]/2.0 + 1.0}]
    res rj[string index $n 2] $R(rj) $xr $y_mj
    via 2 $xr [expr {$y_mj+0.6}] 0.5 0.32
    vw metal3 $xr [expr {$y_mj+0.3}] [expr {$y_mj+$hj+0.3}] 0.6
    stack $xr [expr {$y_mj+$hj}] 1 3
    hw metal1 [expr {$y_mj-$hj}] $xr [expr {$x0 + $sg*21.25}] 0.5
}
set lj [expr {[uleft $u_jp]-0.2}]
gstrap $mj vbq top    [expr {$y_mj+2.05}] [expr {$y_mj+2.45}] $lj [expr {$x0+$xt_vq+0.5}]
gstrap $mj vbq bottom [expr {$y_mj-2.45}] [expr {$y_mj-2.05}] $lj [expr {$x0+20.8}]
via 2 [expr {$x0+20.5}] [expr {$y_mj+2.25}] 0.32 0.32
via 2 [expr {$x0+20.5}] [expr {$y_mj-2.25}] 0.32 0.32
vw metal3 [expr {$x0+20.5}] [expr {$y_mj-2.55}] [expr {$y_mj+2.55}] 0.6
via 2 [expr {$x0+$xt_vq}] [expr {$y_mj+2.25}] 0.5 0.32
ring n [expr {$x0-21.5}] [expr {$y_mj-4.5}] [expr {$x0+21.5}] [expr {$y_mj+4.5}]
foreach un [list $u_jd0 $u_jd1] {
    set cx [dict get $un cx]
    hw metal1 $y_mj $cx [expr {$cx < $x0 ? $x0-21.3 : $x0+21.3}] 0.5
}
# MP ring to the injector ring (vdd)
vw metal1 $x0 [expr {$y_mp+3.7}] [expr {$y_mj-4.0}] 0.5

# ---- flanks: M1 gate feeds, CMFB sense, MP gate bias -----------------------------------------
#             offset from the axis, and height
set xt_rg     36.0    ;# RG resistors
set xt_rs     42.0    ;# RS resistors
set xt_rmp    70.0    ;# RMP resistors
set y_rg      91.5    ;# RG centre
set y_rs      58.0    ;# RS centre
set y_rmp     67.5    ;# RMP centre
#             channel C lines (metal2) over the CMFB
set y_cvb     36.0    ;# vbn_id1
set y_ccm     36.8    ;# cms
set y_ccg     37.6    ;# cmg
set y_cbp     38.4    ;# vbp
#             flank tracks (metal3) down to the bottom pins
set x_tcg      8.0    ;# cmg
set x_tbp     12.0    ;# vbp
set x_tcm     16.0    ;# cms
set x_tvb    172.0    ;# vbn_id1
set x_ten    176.0    ;# en
set x_vss      3.0    ;# vss trunk (metal2)
set x_vdd    181.0    ;# vdd trunk (metal2)

foreach sg {-1 1} tag {p n} {
    # RG: top head on the gate (gn: the inner plate; gp: the join line), bottom head to cmg
    set x [expr {$x0 + $sg*$xt_rg}]
    set hg [expr {[lindex $R(rg) 2]/2.0 + 1.0}]
    res rg[expr {$sg < 0 ? "n" : "p"}] $R(rg) $x $y_rg
    stack $x [expr {$y_rg+$hg}] 1 3
    stack $x [expr {$y_rg-$hg}] 1 3
    vw metal3 $x $y_ccg [expr {$y_rg-$hg}] 1.0
    via 2 $x $y_ccg 0.5 0.32
    if {$sg > 0} {
        vw metal3 $x [expr {$y_rg+$hg}] [expr {$y_gpj+0.3}] 0.6
        via 2 $x $y_gpj 0.5 0.32
    } else {
        vw metal3 $x [expr {$y_rg+$hg}] [expr {$y_gpj+0.25}] 0.5
        hw metal3 $y_gpj $x [expr {$x0-19.75}] 0.5
        vw metal3 [expr {$x0-20.0}] [expr {$y_gpj-0.25}] [expr {$y_lb+0.3}] 0.6
        via 3 [expr {$x0-20.0}] $y_lb 0.38 0.38
        vw metal4 [expr {$x0-20.0}] [expr {$y_lb-0.3}] [expr {$y_cc-$cc_h}] 0.6
    }
    # RS: top head to the RF line under the array, bottom head (cms) to channel C
    set x [expr {$x0 + $sg*$xt_rs}]
    set hs [expr {[lindex $R(rs) 2]/2.0 + 1.0}]
    res rs$tag $R(rs) $x $y_rs
    stack $x [expr {$y_rs+$hs}] 1 2
    vw metal2 $x $rd_top [expr {$y_rs+$hs+0.25}] 0.5
    hw metal2 $rd_top $x [expr {$x0 + $sg*$xt_sp}] 0.5
    stack $x [expr {$y_rs-$hs}] 1 3
    vw metal3 $x $y_ccm [expr {$y_rs-$hs}] 1.0
    via 2 $x $y_ccm 0.5 0.32
    # RMP: top head to the CMP bottom plate, bottom head (vbp) to channel C
    set x [expr {$x0 + $sg*$xt_rmp}]
    set hm [expr {[lindex $R(rmp) 2]/2.0 + 1.0}]
    res rmp$tag $R(rmp) $x $y_rmp
    set xm [expr {$x0 + $sg*32.0}]
    set ym [expr {$y_mp+8.4}]
    stack $x [expr {$y_rmp+$hm}] 1 3
    vw metal3 $x [expr {$ym-0.3}] [expr {$y_rmp+$hm+0.3}] 1.0
    via 2 $x $ym 0.5 0.32
    hw metal2 $ym $x $xm 0.5
    via 2 $xm $ym 0.5 0.32
    vw metal3 $xm [expr {$y_mp+7.7}] [expr {$ym+0.3}] 0.5
    stack $x [expr {$y_rmp-$hm}] 1 3
    vw metal3 $x [expr {$y_rmp-$hm}] [expr {$y_cbp+0.3}] 1.0
    via 2 $x $y_cbp 0.5 0.32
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

# CJ beside the amplifier: top plate on the vbq track, bottom plate to the vdd trunk
set x_cj [expr {$x0+40.0}]
mim cj $C(cj) $x_cj $y_ccap 1
hw metal4 $y_ccap [expr {$x_cj+10.0}] [expr {$x0+$xt_vq+0.3}] 1.0
via 3 [expr {$x0+$xt_vq}] $y_ccap
vw metal3 $x_cj 1.5 [expr {$y_ccap-9.9}] 1.0
via 2 $x_cj 1.8 0.5 0.32
hw metal2 1.8 $x_cj $x_vdd 0.6
vw metal3 [expr {$x0+$xt_vq}] 0.0 [expr {$y_mj+2.55}] 1.0

# ---- en inverters (two columns: NMOS below, PMOS above) and CD -------------------------------
set x_i1     162.0    ;# first inverter column (en -> enb)
set x_i2     170.0    ;# second inverter column (enb -> vcas)
set y_in     119.2    ;# NMOS row
set y_ip     129.2    ;# PMOS row
set x_cd     171.5    ;# CD centre, clear of the outn flank line
set y_cd     148.9
set y_ien    117.2    ;# en into the first column (metal3)

mos mi1n $D(mi1n) $x_i1 $y_in
mos mi2n $D(mi2n) $x_i2 $y_in
mos mi1p $D(mi1p) $x_i1 $y_ip
mos mi2p $D(mi2p) $x_i2 $y_ip
set u1n [mkunit mi1n $D(mi1n) $x_i1 $y_in {en vss enb}]
set u2n [mkunit mi2n $D(mi2n) $x_i2 $y_in {enb vss vcas}]
set u1p [mkunit mi1p $D(mi1p) $x_i1 $y_ip {en vdd enb}]
set u2p [mkunit mi2p $D(mi2p) $x_i2 $y_ip {enb vdd vcas}]
set in_ring [list 158.0 [expr {$y_in-4.5}] 174.0 [expr {$y_in+4.0}]]
set ip_ring [list 158.0 [expr {$y_ip-4.3}] 174.0 [expr {$y_ip+3.6}]]
set xg1 [expr {$x_i1-1.5}]
set xo1 [expr {$x_i1+1.5}]
set xg2 [expr {$x_i2-1.5}]
set xo2 [expr {$x_i2+1.5}]
#                unit  net    y0     y1     x0              x1
foreach {un n a b xa xb} [list \
    $u1n vss  -0.45 -0.07 158.25 [ur $u1n] \
    $u1n enb   0.07  0.45 [ul $u1n] [expr {$xo1+0.5}] \
    $u2n vss  -0.95 -0.5  [ul $u2n] 173.75 \
    $u2n vcas  0.5   0.95 [ul $u2n] [expr {$xo2+0.5}] \
    $u1p vdd   0.5   0.95 158.25 [ur $u1p] \
    $u1p enb  -0.95 -0.5  [ul $u1p] [expr {$xo1+0.5}] \
    $u2p vdd   1.0   1.8  [ul $u2p] 173.75 \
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
foreach {x y} [list 158.25 [expr {$y_in-0.26}] 173.75 [expr {$y_in-0.725}] \
                    158.25 [expr {$y_ip+0.725}] 173.75 [expr {$y_ip+1.4}]] { via 1 $x $y 0.3 0.3 }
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
# vcas track to the CD top plate
via 3 151.4 $y_tv
hw metal4 $y_tv 151.1 [expr {$x_cd-10.0}] 0.6
set x_cdv    179.9    ;# CD bottom plate down to the inverter ring (metal3)
rect metal3 [expr {$x_cd+11.5}] [expr {$y_cd-10.0}] [expr {$x_cdv+0.5}] [expr {$y_cd-9.0}]
vw metal3 $x_cdv [expr {$y_in+2.0}] [expr {$y_cd-9.0}] 1.0
via 2 $x_cdv [expr {$y_in+2.0}] 0.5 0.32
hw metal2 [expr {$y_in+2.0}] 173.75 $x_cdv 0.5
via 1 173.75 [expr {$y_in+2.0}] 0.3 0.3
# en from its pin
hw metal3 $y_ien $xg1 $x_ten 1.0
vw metal3 $x_ten 0.0 [expr {$y_ien+0.5}] 1.0

# ---- power: vss trunk on the left, vdd trunk on the right (metal2) ---------------------------
vw metal2 $x_vss 0.0 [expr {$y_m1+2.5}] 1.0
hw metal2 [expr {$y_m1+2.5}] $x_vss [expr {$x0-$xt_rg1+0.25}] 1.0
via 1 [expr {$x0-$xt_rg1+0.25}] [expr {$y_m1+2.5}] 0.3 0.6
hw metal2 [expr {$y_mi-2.65}] $x_vss [expr {$x0-25.25}] 1.0
hw metal2 0.9 $x_vss [expr {$x0+$x_cn}] 1.0
vw metal2 [expr {$x0+$x_cn}] 0.9 [expr {$y_cn-5.75}] 0.5
via 1 [expr {$x0+$x_cn}] [expr {$y_cn-5.75}] 0.3 0.3
set x_vssr   157.6    ;# vss from the core ring down to the inverters
hw metal2 [expr {$y_at+5.15}] [expr {$x0+$xt_rg1-0.25}] $x_vssr 0.5
via 1 [expr {$x0+$xt_rg1-0.25}] [expr {$y_at+5.15}] 0.3 0.3
vw metal2 $x_vssr [expr {$y_in-0.45}] [expr {$y_at+5.4}] 0.5
hw metal2 [expr {$y_in-0.26}] $x_vssr 158.5 0.38
vw metal2 $x_vdd 0.0 [expr {$y_ip+0.0}] 1.0
hw metal2 $y_ip 173.75 $x_vdd 1.0
via 1 173.75 $y_ip 0.3 0.6
hw metal2 [expr {$y_mj-1.0}] [expr {$x0+21.25}] $x_vdd 0.5
via 1 [expr {$x0+21.25}] [expr {$y_mj-1.0}] 0.3 0.3
hw metal2 [expr {$y_cp+6.25}] [expr {$x0+17.25}] $x_vdd 1.0
via 1 [expr {$x0+17.25}] [expr {$y_cp+6.25}] 0.3 0.3

# ---- flank tracks to the bottom pins ---------------------------------------------------------
vw metal3 $x_tcg 0.0 $y_ccg 1.0
vw metal3 $x_tbp 0.0 $y_cbp 1.0
vw metal3 $x_tvb 0.0 $y_cvb 1.0

# ---- pins ------------------------------------------------------------------------------------
pin rfp     metal4 0.5 $y_fp
pin rfn     metal5 [expr {$cellw-0.8}] $y_fn
pin outp    metal5 [expr {$x0-4.5}] [expr {$cellh-0.5}]
pin outn    metal4 [expr {$x0+4.5}] [expr {$cellh-0.5}]
pin vbp     metal3 $x_tbp 0.5
pin cmg     metal3 $x_tcg 0.5
pin vbn_id1 metal3 $x_tvb 0.5
pin vbq     metal3 [expr {$x0+$xt_vq}] 0.5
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
