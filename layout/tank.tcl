# ----------------------------------------------------------------------------------------------
# tank.tcl -- switched-MIM tank array, drawn by Magic in batch
# ----------------------------------------------------------------------------------------------

# ---- device sizes (um) -----------------------------------------------------------------------
set mim_w    9.7      ;# unit MIM side (capm), every bit and every dummy
set sw_type  nfet_01v8_lvt  ;# switch device (lvt: less junction capacitance off)
set sw_w     8.25     ;# switch finger width (12 via1 cuts a strip half)
set sw_l     0.15     ;# switch length
set sw_nf    9        ;# switch fingers under one unit (bit k: 2^k such slices in parallel)
set pa_w     2        ;# inverter PMOS width
set pa_l     0.35     ;# inverter PMOS length
set na_w     1        ;# inverter NMOS width
set na_l     0.15     ;# inverter NMOS length
set rp_w     0.35     ;# plate pull resistor width
set rp_l     19.2     ;# plate pull resistor length

# ---- floor plan (um; x = 0 is the axis, y = 0 the middle row) --------------------------------
set rows     {d 2 1 2 0 2 1 2 d}                 ;# top to bottom: each row's bit, d = dummies
set py       [expr {$mim_w + 1.85}]              ;# row pitch
set px       [expr {$mim_w + 3.05}]              ;# unit column to dummy column
set x_plate  5.395                               ;# unit bottom plates, inner edge
set x_strap  5.05                                ;# switch straps on met2, outer edge
set we       16.0                                ;# met5 entry from the pin, width
set br_w     0.6                                 ;# dummy ring bridges on met4
set g_w      0.3                                 ;# gate lines on met4, width
set b_w      0.3                                 ;# inner-node lines on met2, width
set y_cb     [expr {-4*$py - $mim_w/2}]          ;# lowest capm, bottom edge
set y_per    [expr {$y_cb - 1.125}]              ;# top of the periphery (vss bar)
set y_bot    [expr {$y_cb - 31.525}]             ;# bottom edge: input and vdd pins
set y_rc     [expr {$y_cb - 17.725}]             ;# pull resistor centres
set y_pm     [expr {$y_cb - 9.525}]              ;# inverter PMOS row
set y_nm     [expr {$y_cb - 17.025}]             ;# inverter NMOS row
set y_mid    [expr {$y_cb - 13.525}]             ;# inverter gate landings
set y_gj     [expr {$y_cb - 5.525}]              ;# gate line jogs over the inverters
set x_rv     11.4                                ;# vss verticals, |x|
set x_vdd    -10.4                               ;# vdd vertical
set x_inv    3.6                                 ;# gate inverter to plate-pull inverter
array set xg   {2 0.0     1 -0.7    0 0.7}       ;# gate lines, per bit, between the strap sheets
array set xb   {2 -6.75   1 -6.15   0 -5.55}     ;# p-side inner-node lines (n mirrored)
array set xr   {2 18.0    1 15.5    0 13.0}      ;# pull resistors, |x|
array set yjog {2 -2.7    1 -3.4    0 -4.1}      ;# inner-node jogs to the resistor tops, from y_cb
array set yl   {2 -27.475 1 -28.275 0 -29.075}   ;# plate-pull lines to resistor bottoms, from y_cb
foreach k {2 1 0} { set yjog($k) [expr {$y_cb + $yjog($k)}]; set yl($k) [expr {$y_cb + $yl($k)}] }
array set xa   {2 -1.8    1 -9.0    0 5.4}       ;# gate inverter columns

# ---- kit drawings of the small devices (um from the device centre) ---------------------------
set pp_pad   1.205    ;# PMOS gate pads, inner edge (top and bottom)
set pp_sd    0.205    ;# PMOS source and drain strips, inner edge (0.23 wide, +-1.0 long)
set pp_ring  1.745    ;# PMOS n-tap ring, inner edge of the top side (0.17 wide)
set nn_pad   0.66     ;# NMOS gate pads, inner edge
set nn_sd    0.105    ;# NMOS strips, inner edge (0.23 wide, +-0.5 long)
set nn_ring  1.2      ;# NMOS p-tap ring, inner edge of the bottom side (0.17 wide)
set rr_pad   0.55     ;# pull resistor: via on its end pad, beyond the body's end
set rr_ring  2.645    ;# pull resistor: p-tap ring centre, beyond the body's end

# ---- helpers ---------------------------------------------------------------------------------
proc um {v} { return [format %.3fum $v] }
proc rect {layer x1 y1 x2 y2} {
    set a [lsort -real [list $x1 $x2]]
    set b [lsort -real [list $y1 $y2]]
    box values [um [lindex $a 0]] [um [lindex $b 0]] [um [lindex $a 1]] [um [lindex $b 1]]
    paint $layer
}
# a contact with its metals grown past it (the one-direction overlaps of via.5a, via2.4a ...)
proc via {type x1 y1 x2 y2} {
    set a [lsort -real [list $x1 $x2]]
    set b [lsort -real [list $y1 $y2]]
    lassign $a x1 x2
    lassign $b y1 y2
    switch $type {
        mcon { set m {m1 0.06} }
        via1 { set m {m1 0.06 m2 0.06} }
        via2 { set m {m2 0.05 m3 0.05} }
        via3 { set m {m3 0.05 m4 0.05} }
        via4 { set m {m5 0.12} }
    }
    foreach {l g} $m { rect $l [expr {$x1-$g}] [expr {$y1-$g}] [expr {$x2+$g}] [expr {$y2+$g}] }
    rect $type $x1 $y1 $x2 $y2
}
# the same along x only, for strips whose neighbours are close in y
proc via_x {type x1 y1 x2 y2} {
    set a [lsort -real [list $x1 $x2]]
    lassign $a x1 x2
    foreach l {m1 m2} { rect $l [expr {$x1-0.06}] $y1 [expr {$x2+0.06}] $y2 }
    rect $type $x1 $y1 $x2 $y2
}
proc place {cell name x y {orient ""}} {
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
    identify $name
}
proc mkcell {type args} {
    magic::gencell $type gen_tmp {*}$args
    set c [instance list celldef gen_tmp]
    select cell gen_tmp
    delete
    return $c
}

# ---- devices (the kit's own generators) ------------------------------------------------------
drc off
units microns
snap internal
load tank
box values 0 0 0 0
set c_unit [mkcell sky130::sky130_fd_pr__cap_mim_m3_1 w $mim_w l $mim_w]
set c_sw   [mkcell sky130::sky130_fd_pr__$sw_type w $sw_w l $sw_l nf $sw_nf]
set c_pa   [mkcell sky130::sky130_fd_pr__pfet_01v8 w $pa_w l $pa_l nf 1]
set c_na   [mkcell sky130::sky130_fd_pr__nfet_01v8 w $na_w l $na_l nf 1]
set c_rp   [mkcell sky130::sky130_fd_pr__res_high_po_0p35 w $rp_w l $rp_l]

# MIM drawing of the kit, about the cell centre (plate side on +x): bottom plate met3 is
# w + 1.86 by w + 0.4, capm sits 0.2 in from the far side, the bottom-plate via strip on met4
# lies at the near side, the top plate on met4 is 0.195 inside capm.
proc mim {w} {
    set hw [expr {($w + 1.86) / 2.0}]
    return [dict create hw $hw hh [expr {$w/2.0 + 0.2}] \
        cl [expr {-$hw + 0.2}] cr [expr {$hw - 1.66}] ch [expr {$w/2.0}] \
        tl [expr {-$hw + 0.395}] tr [expr {$hw - 1.855}] th [expr {$w/2.0 - 0.195}] \
        sl [expr {$hw - 0.5}] sr [expr {$hw - 0.02}] sh [expr {$w/2.0 + 0.14}]]
}
set mu [mim $mim_w]
dict with mu {}
set xp  [expr {-($x_plate + $hw)}]
set xd  [expr {$xp - $px}]
set x_ring [expr {$xd - $hw}]

# switch slice turned a quarter: fingers run along x, the sw_nf + 1 strips stack along y
set s_pitch  0.48                                   ;# strip pitch at L 0.15
set s_half   [expr {$sw_w / 2.0}]                   ;# strip half-length
set s_top    [expr {$sw_nf / 2.0 * $s_pitch}]       ;# centre of the top strip
set s_gp     [expr {$s_half + 0.16}]                ;# gate pads, inner edge
set s_ring   [expr {$s_half + 0.70}]                ;# guard ring side, inner edge
set s_ry     [expr {$s_top + 0.485}]                ;# guard ring top, inner edge
set s_hy     [expr {$s_top + 0.26}]                 ;# strap half-height
set x_sh     1.0                                    ;# strap sheets end; the via1 teeth go on
set s_ext    1.4                                    ;# straps grown below the slice: more via2 cuts
set x_ext    1.6                                    ;# ... from this |x| outward

proc row_y {r} { global py; return [expr {(4 - $r) * $py}] }
# topmost row of each bit: its inner-node and gate lines start there
for {set r [expr {[llength $rows] - 1}]} {$r >= 0} {incr r -1} {
    if {[lindex $rows $r] ne "d"} { set r_top([lindex $rows $r]) $r }
}

# ---- array: unit MIMs, dummy ring ------------------------------------------------------------
# p units on the left with their bottom-plate strip toward the axis; n units mirrored.
set n_unit {0 0 1 0 2 0}
for {set r 0} {$r < [llength $rows]} {incr r} {
    set y [row_y $r]
    set bit [lindex $rows $r]
    if {$bit eq "d"} {
        set cols [list $xd $xp [expr {-$xp}] [expr {-$xd}]]
    } else {
        set cols [list $xd [expr {-$xd}]]
        set k [dict get $n_unit $bit]
        dict set n_unit $bit [expr {$k + 1}]
        place $c_unit CP${bit}_$k $xp $y
        place $c_unit CN${bit}_$k [expr {-$xp}] $y h
    }
    set j 0
    foreach x $cols {
        if {$x < 0} { place $c_unit D${r}_$j $x $y } else { place $c_unit D${r}_$j $x $y h }
        incr j
    }
}

# dummies: top plate to bottom-plate strip (both on vss), then joined in a ring on met4;
# m = 1 draws the p side (left, as the kit draws the cell), m = -1 its mirror
proc dummy_short {x y m} {
    global tr sr
    rect m4 [expr {$x + $m*($tr - 0.1)}] [expr {$y - 1.0}] [expr {$x + $m*$sr}] [expr {$y + 1.0}]
}
set y0 [row_y 0]
set y8 [row_y 8]
foreach m {1 -1} {
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set y [row_y $r]
        dummy_short [expr {$m*$xd}] $y $m
        if {[lindex $rows $r] eq "d"} { dummy_short [expr {$m*$xp}] $y $m }
    }
    # side columns
    rect m4 [expr {$m*($xd + $tl)}] $y8 [expr {$m*($xd + $tl + $br_w)}] $y0
    # top and bottom rows, dummy column to unit column
    foreach y [list $y0 $y8] {
        rect m4 [expr {$m*($xd + $sr)}] [expr {$y - $br_w/2}] [expr {$m*($xp + $tl)}] \
            [expr {$y + $br_w/2}]
    }
}
# top row across the axis (the gate lines leave through the bottom row)
rect m4 [expr {$xp + $sr}] [expr {$y0 - $br_w/2}] [expr {-$xp - $sr}] [expr {$y0 + $br_w/2}]

# ---- switches: one slice of sw_nf fingers between each p unit and its n mirror ---------------
# Bit k's switch is 2^k such slices on the axis, each beside its own units; LVS merges them.
# Hazard: with the switch off, each fF from an inner node to its mirror costs code 7 about
# 20 MHz (it counts twice in the differential mode), to vss or a gate about 10 MHz.  The kit's
# finger metal alone gives 1.23 fF a finger between the two; the straps add about 0.37 a finger,
# so the two sheets stay 2 um apart across the axis (the via1 teeth on the strips run on to
# 0.2 um) and their grown part 3.2 um.
for {set r 1} {$r <= 7} {incr r} {
    set y [row_y $r]
    set bit [lindex $rows $r]
    place $c_sw MS${bit}_r$r 0 $y 90
    # even strips to the p unit (strap on the left half), odd strips to the n unit
    for {set i 0} {$i <= $sw_nf} {incr i} {
        set ys [expr {$y + $s_top - $i*$s_pitch}]
        if {$i % 2 == 0} {
            via_x via1 [expr {-$s_half + 0.05}] [expr {$ys - 0.13}] -0.2 [expr {$ys + 0.13}]
        } else {
            via_x via1 0.2 [expr {$ys - 0.13}] [expr {$s_half - 0.05}] [expr {$ys + 0.13}]
        }
    }
    foreach s {-1 1} {
        rect m2 [expr {$s*$x_strap}] [expr {$y - $s_hy}] [expr {$s*($x_sh - 0.05)}] \
            [expr {$y + $s_hy}]
        rect m3 [expr {$s*$x_plate}] [expr {$y - $s_hy - 0.1}] [expr {$s*($x_sh + 0.05)}] \
            [expr {$y + $s_hy + 0.1}]
        via via2 [expr {$s*($x_strap - 0.05)}] [expr {$y - $s_hy + 0.05}] \
            [expr {$s*($x_sh + 0.1)}] [expr {$y + $s_hy - 0.05}]
        # the straps' outer part grown below the slice, clear of the axis
        set yb [expr {$y - $s_hy - $s_ext}]
        rect m2 [expr {$s*$x_strap}] $yb [expr {$s*$x_ext}] [expr {$y - $s_hy + 0.1}]
        rect m3 [expr {$s*$x_plate}] [expr {$yb - 0.1}] [expr {$s*($x_ext + 0.05)}] \
            [expr {$y - $s_hy}]
        via via2 [expr {$s*($x_strap - 0.05)}] [expr {$yb + 0.05}] [expr {$s*($x_ext + 0.1)}] \
            [expr {$y - $s_hy + 0.05}]
    }
    # gate pads on both ends joined over the top of the guard ring, up to the bit's gate line
    set yt [expr {$y + $s_ry - 0.125}]
    rect m1 [expr {-$s_gp - 0.23}] [expr {$y - $s_top}] [expr {-$s_gp}] [expr {$yt + 0.3}]
    rect m1 $s_gp [expr {$y - $s_top + 0.48}] [expr {$s_gp + 0.23}] [expr {$yt + 0.3}]
    rect m1 [expr {-$s_gp - 0.23}] $yt [expr {$s_gp + 0.23}] [expr {$yt + 0.3}]
    set x $xg($bit)
    rect m1 [expr {$x - 0.2}] $yt [expr {$x + 0.2}] [expr {$yt + 1.1}]
    set yv [expr {$yt + 0.65}]
    via via1 [expr {$x - 0.2}] $yv [expr {$x + 0.2}] [expr {$yv + 0.4}]
    via via2 [expr {$x - 0.2}] $yv [expr {$x + 0.2}] [expr {$yv + 0.4}]
    via via3 [expr {$x - 0.2}] $yv [expr {$x + 0.2}] [expr {$yv + 0.4}]
    # guard ring sides to the vss rails
    foreach s {-1 1} {
        via mcon [expr {$s*$s_ring}] [expr {$y - $s_ry + 0.1}] [expr {$s*($s_ring + 0.17)}] \
            [expr {$y + $s_ry - 0.1}]
    }
}
set y_top_sw [expr {[row_y 1] + $s_ry + 0.3}]
foreach s {-1 1} {
    rect m1 [expr {$s*($s_ring - 0.08)}] [expr {$y_per - 0.8}] [expr {$s*($s_ring + 0.25)}] \
        $y_top_sw
}

# ---- tank buses, and the loop resistance counted by hand -------------------------------------
# Kit sheet resistance: met5 0.029, met4 and met3 0.047, met2 0.125 ohm/sq; per cut: via4 0.38,
# mimcc 4.5, via2 3.41, via1 4.5 ohm.  One side, from the pin to the switch's finger metal (the
# fingers, their contacts and the channel belong to the kit's device):
#   entry, met5 13.1 x 16.0 um                          0.82 sq     0.024
#   column, met5 over met4 (0.018 ohm/sq), 9.31 wide    1.24 sq     0.022 a row pitch
#   unit   via4                                         25 cuts     0.015
#          top plate, met4 (vias over all of it)                    0.002
#          mimcc                                        529 cuts    0.009
#          bottom plate, capm to its edge, met3         0.32 sq     0.015
#          plate strip beyond capm, met3                0.16 sq     0.008
#          wing met3 over strap met2, via1 teeth                    0.017
#          via2                                         142 cuts    0.024
#          via1 on 5 strips (end strips half loaded)    60 cuts     0.079
#          unit total, ru                                           0.168
#   bit 0  entry + ru                                               0.192
#   bit 1  entry + (2 pitches + ru) / 2                             0.130
#   bit 2  entry + (1 pitch + ru || (2 pitches + ru)) / 2           0.082
# The wing, strap, teeth and via lines solved as one ladder (two sheets, two via fields) give
# 0.120.
# The loop through a bit and back is twice the figure.
foreach m {1 -1} {
    set x1 [expr {$m*($xp + $tl)}]
    set x2 [expr {$m*($xp + $tr)}]
    set yt [expr {[row_y 1] + $th}]
    set yb [expr {[row_y 7] - $th}]
    rect m4 $x1 $yb $x2 $yt
    rect m5 $x1 $yb $x2 $yt
    for {set r 1} {$r <= 7} {incr r} {
        set y [row_y $r]
        via via4 [expr {$x1 + $m*0.19}] [expr {$y - $th + 0.19}] [expr {$x2 - $m*0.19}] \
            [expr {$y + $th - 0.19}]
    }
    # entry from the pin at the ring's edge over the dummy column
    rect m5 [expr {$m*$x_ring}] [expr {-$we/2}] $x1 [expr {$we/2}]
}

# ---- inner nodes: one met2 line a bit a side, to the pull resistor tops ----------------------
for {set r 1} {$r <= 7} {incr r} {
    set y [row_y $r]
    set bit [lindex $rows $r]
    foreach m {1 -1} {
        set x [expr {$m*$xb($bit)}]
        via via2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
    }
}
set y_res_top [expr {$y_rc + $rp_l/2 + $rr_pad}]
foreach bit {2 1 0} {
    foreach m {1 -1} {
        set x  [expr {$m*$xb($bit)}]
        set xx [expr {-$m*$xr($bit)}]
        set yj $yjog($bit)
        rect m2 [expr {$x - $b_w/2}] [expr {$yj - $b_w/2}] [expr {$x + $b_w/2}] \
            [expr {[row_y $r_top($bit)] + 0.3}]
        rect m2 $x [expr {$yj - $b_w/2}] [expr {$xx - $m*0.15}] [expr {$yj + $b_w/2}]
        rect m2 [expr {$xx - 0.15}] [expr {$y_res_top - 0.2}] [expr {$xx + 0.15}] \
            [expr {$yj + $b_w/2}]
        via via1 [expr {$xx - 0.13}] [expr {$y_res_top - 0.2}] [expr {$xx + 0.13}] \
            [expr {$y_res_top + 0.2}]
        place $c_rp R[expr {$m > 0 ? "P" : "N"}]$bit $xx $y_rc
    }
}

# ---- gate drive: per bit a gate inverter (b -> g) and a plate-pull inverter (g -> pl) --------
set y_rb [expr {$y_rc - $rp_l/2 - $rr_ring}]   ;# resistor guard ring, bottom side
foreach bit {2 1 0} {
    set xA $xa($bit)
    set xB [expr {$xA + $x_inv}]
    foreach {x nm} [list $xA A $xB B] {
        place $c_pa MP${nm}$bit $x $y_pm
        place $c_na MN${nm}$bit $x $y_nm
        # gate: PMOS bottom pad to NMOS top pad
        rect m1 [expr {$x - 0.145}] [expr {$y_nm + $nn_pad}] [expr {$x + 0.145}] \
            [expr {$y_pm - $pp_pad}]
        via via1 [expr {$x - 0.26}] [expr {$y_mid - 0.2}] $x [expr {$y_mid + 0.2}]
        # drains
        via via1 [expr {$x + $pp_sd}] [expr {$y_pm - 0.6}] [expr {$x + $pp_sd + 0.26}] \
            [expr {$y_pm + 0.6}]
        via via1 [expr {$x + $nn_sd}] [expr {$y_nm - 0.35}] [expr {$x + $nn_sd + 0.26}] \
            [expr {$y_nm + 0.35}]
        set yd [expr {$nm eq "A" ? $y_nm - 0.35 : $yl($bit)}]
        rect m2 [expr {$x + 0.25}] $yd [expr {$x + 0.55}] [expr {$y_pm + 0.6}]
        # sources to the rails, rings under the rails
        rect m1 [expr {$x - 0.75}] [expr {$y_pm + 0.6}] [expr {$x - $pp_sd}] [expr {$y_pm + 0.9}]
        rect m1 [expr {$x - 0.75}] [expr {$y_pm + 0.6}] [expr {$x - $pp_sd - 0.23}] \
            [expr {$y_pm + 1.7}]
        via mcon [expr {$x - 0.6}] [expr {$y_pm + $pp_ring}] [expr {$x + 0.6}] \
            [expr {$y_pm + $pp_ring + 0.17}]
        # the unused gate pads, grown to the minimum met1 area
        rect m1 [expr {$x - 0.155}] [expr {$y_pm + $pp_pad}] [expr {$x + 0.155}] \
            [expr {$y_pm + 1.5}]
        rect m1 [expr {$x - 0.145}] [expr {$y_nm - 0.95}] [expr {$x + 0.145}] \
            [expr {$y_nm - $nn_pad}]
        rect m1 [expr {$x - 0.7}] [expr {$y_nm - 0.5}] [expr {$x - $nn_sd}] [expr {$y_nm - 0.2}]
        rect m1 [expr {$x - 0.7}] [expr {$y_nm - $nn_ring}] [expr {$x - 0.4}] [expr {$y_nm - 0.2}]
        via mcon [expr {$x - 0.6}] [expr {$y_nm - $nn_ring - 0.17}] [expr {$x + 0.6}] \
            [expr {$y_nm - $nn_ring}]
    }
    # input b from the bottom edge to the gate inverter
    rect m2 [expr {$xA - 0.5}] $y_bot [expr {$xA - 0.2}] [expr {$y_mid + 0.2}]
    rect m2 [expr {$xA - 0.5}] [expr {$y_mid - 0.26}] $xA [expr {$y_mid + 0.26}]
    # g: gate inverter drain to the plate-pull gate, and up to the gate line
    rect m2 [expr {$xA + 0.25}] [expr {$y_mid - 0.2}] [expr {$xB + 0.06}] [expr {$y_mid + 0.2}]
    set xs [expr {$xA + 1.8}]
    via via2 [expr {$xs - 0.2}] [expr {$y_mid - 0.2}] [expr {$xs + 0.2}] [expr {$y_mid + 0.2}]
    via via3 [expr {$xs - 0.2}] [expr {$y_mid - 0.2}] [expr {$xs + 0.2}] [expr {$y_mid + 0.2}]
    set yj [expr {$xs == $xg($bit) ? $y_mid : $y_gj}]
    rect m4 [expr {$xs - $g_w/2}] [expr {$y_mid - 0.2}] [expr {$xs + $g_w/2}] [expr {$yj + $g_w/2}]
    rect m4 $xs [expr {$yj - $g_w/2}] $xg($bit) [expr {$yj + $g_w/2}]
    rect m4 [expr {$xg($bit) - $g_w/2}] [expr {$yj - $g_w/2}] [expr {$xg($bit) + $g_w/2}] \
        [expr {[row_y $r_top($bit)] + $s_ry + 1.2}]
    # pl: plate-pull drain to both pull resistor bottoms
    set y $yl($bit)
    via via2 [expr {$xB + 0.2}] [expr {$y - 0.2}] [expr {$xB + 0.6}] [expr {$y + 0.2}]
    rect m3 [expr {-$xr($bit) + 0.35}] [expr {$y - 0.2}] [expr {$xr($bit) - 0.35}] [expr {$y + 0.2}]
    foreach s {-1 1} {
        set xx [expr {$s*$xr($bit)}]
        via via1 [expr {$xx - 0.13}] [expr {$y - 0.2}] [expr {$xx + 0.13}] [expr {$y + 0.2}]
        rect m2 [expr {$xx + $s*0.19}] [expr {$y - 0.26}] [expr {$xx - $s*0.8}] [expr {$y + 0.26}]
        via via2 [expr {$xx - $s*0.35}] [expr {$y - 0.2}] [expr {$xx - $s*0.75}] [expr {$y + 0.2}]
    }
}

# ---- supplies --------------------------------------------------------------------------------
# vss: the top periphery bar joins the switch rings, the dummy ring and the verticals that
# carry it to the inverter NMOS rail and the resistor rings; it taps the substrate everywhere.
set x_inv_r [expr {$xa(0) + $x_inv + 1.6}]
rect m1 [expr {$xp - 4.2}] [expr {$y_per - 0.8}] [expr {-$xp + 4.2}] $y_per
foreach s {-1 1} {
    set x [expr {$s*$xp}]
    rect m4 [expr {$x - 3.0}] [expr {$y_per - 0.8}] [expr {$x + 3.0}] [expr {$y8 - $th + 0.1}]
    via via3 [expr {$x - 2.9}] [expr {$y_per - 0.75}] [expr {$x - 0.9}] [expr {$y_per - 0.35}]
    via via2 [expr {$x + 0.9}] [expr {$y_per - 0.75}] [expr {$x + 2.9}] [expr {$y_per - 0.35}]
    rect m3 [expr {$x - 2.9}] [expr {$y_per - 0.75}] [expr {$x + 2.9}] [expr {$y_per - 0.35}]
    via via1 [expr {$x + 0.9}] [expr {$y_per - 0.75}] [expr {$x + 2.9}] [expr {$y_per - 0.35}]
    rect m1 [expr {$s*$x_rv - 0.2}] [expr {$y_rb - 0.2}] [expr {$s*$x_rv + 0.2}] $y_per
}
rect m1 [expr {-$x_rv - 0.2}] [expr {$y_nm - 1.45}] [expr {$x_rv + 0.2}] [expr {$y_nm - 1.1}]
rect m1 [expr {-$xr(2) - 1.0}] [expr {$y_rb - 0.2}] [expr {$xr(2) + 1.0}] [expr {$y_rb + 0.2}]
foreach bit {2 1 0} {
    foreach s {-1 1} {
        set xx [expr {$s*$xr($bit)}]
        via mcon [expr {$xx - 0.6}] [expr {$y_rb - 0.085}] [expr {$xx + 0.6}] [expr {$y_rb + 0.085}]
    }
}
# vdd: PMOS rail over the n-well rings, down to the bottom edge
rect m1 [expr {$x_vdd - 0.2}] [expr {$y_pm + 1.65}] [expr {$x_inv_r}] [expr {$y_pm + 2.0}]
via via1 [expr {$x_vdd - 0.2}] [expr {$y_pm + 1.625}] [expr {$x_vdd + 0.2}] [expr {$y_pm + 2.025}]
rect m2 [expr {$x_vdd - 0.2}] $y_bot [expr {$x_vdd + 0.2}] [expr {$y_pm + 2.0}]

# ---- ports -----------------------------------------------------------------------------------
proc pin {name layer x y idx} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $idx
}
pin outp m5 [expr {$x_ring + 0.5}] 0 1
pin outn m5 [expr {-$x_ring - 0.5}] 0 2
pin b2 m2 [expr {$xa(2) - 0.35}] [expr {$y_bot + 0.3}] 3
pin b1 m2 [expr {$xa(1) - 0.35}] [expr {$y_bot + 0.3}] 4
pin b0 m2 [expr {$xa(0) - 0.35}] [expr {$y_bot + 0.3}] 5
pin vdd m2 $x_vdd [expr {$y_bot + 0.3}] 6
pin vss m1 [expr {$xr(2) + 0.5}] $y_rb 7

# ---- write -----------------------------------------------------------------------------------
select top cell
file mkdir build/gds
gds write build/gds/tank.gds
quit -noprompt
