# ============================================================================
# lna_rf.tcl   Layout of the drawn RF core
# ============================================================================

file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag] { file delete $old }
units internal
snap internal

# ============================================================================
# Device sizes
# ============================================================================
# Written as in the schematics: type, total W, L, nf (um). A MIM is w, nx, ny.

array set size {
    XM1   {nfet 450  0.15 90}
    XM2   {nfet 225  0.15 45}
    XMT   {nfet 265  1    53}
    XMF   {nfet 200  0.15 40}
    XMS   {nfet 340  0.5  68}
    XMR   {nfet 5    0.5  1}
    XMN   {nfet 2.8  0.5  1}
    XM1R  {nfet 5    0.15 1}
    XM2R  {nfet 2.5  0.15 1}
    XMC   {nfet 1.25 0.15 1}
    XIN   {nfet 0.5  0.15 1}
    XMB   {nfet 2    2    1}
    XMO   {nfet 0.5  0.15 1}
    XPD   {pfet 50   1    10}
    XPR   {pfet 53   1    10}
    XPC   {pfet 25   1    5}
    XPT   {pfet 8    1    2}
    XPK   {pfet 5    1    1}
    XIP   {pfet 1    0.15 1}
    XPS   {pfet 2    0.15 1}
    XPTS  {pfet 2    0.15 1}
}
array set mim {
    XCGS  {11   1 1}
    XCC   {30   1 1}
    XCD   {23.3 3 3}
    XCO   {23.3 3 3}
    XCS   {30   1 1}
    XCB   {30   1 1}
    XCG   {30   1 1}
    XCIN  {21   3 3}
    XCV   {28   4 4}
}
array set res {
    XRD1  {5p73 2.2}
    XRD2  {5p73 2.2}
    XRC   {0p35 16}
    XRS   {0p35 50}
    XRB   {0p35 10}
    XRG   {0p35 20}
}

# ============================================================================
# Drawing procedures
# ============================================================================

proc u {x} { return [expr {round($x * 200.0)}] }

proc at {x0 y0 x1 y1} {
    box values [u [expr {min($x0,$x1)}]] [u [expr {min($y0,$y1)}]] \
        [u [expr {max($x0,$x1)}]] [u [expr {max($y0,$y1)}]]
}

proc rect {layer x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    paint $layer
}

# Via stack from metal a to metal b over one rectangle
proc via {a b x0 y0 x1 y1} {
    for {set m $a} {$m < $b} {incr m} {
        at $x0 $y0 $x1 $y1
        sky130::via${m}_draw
    }
}

# Labelled port on metal
proc pin {name layer x0 y0 x1 y1} {
    global pins current
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
    set pins($current,$name) [list $layer $x0 $y0 $x1 $y1]
}

# Tap ring on the given centre line, contacted up to metal 1 on every side.
# Drawn here rather than with the kit's guard ring, which fills its whole
# inside with the well type and sets the cell's boundary.
proc ring {kind x0 y0 x1 y1} {
    if {$kind eq "p"} {
        lassign {psd psc} tap cont
    } else {
        lassign {nsd nsc} tap cont
    }
    set sides [list $x0 $y0 $x1 $y0 h  $x0 $y1 $x1 $y1 h  $x0 $y0 $x0 $y1 v  $x1 $y0 $x1 $y1 v]
    foreach {a b c d dir} $sides {
        if {$kind eq "n"} {
            rect nwell [expr {$a-0.6}] [expr {$b-0.6}] [expr {$c+0.6}] [expr {$d+0.6}]
        }
        rect $tap [expr {$a-0.145}] [expr {$b-0.145}] [expr {$c+0.145}] [expr {$d+0.145}]
        rect li   [expr {$a-0.145}] [expr {$b-0.145}] [expr {$c+0.145}] [expr {$d+0.145}]
        rect m1   [expr {$a-0.115}] [expr {$b-0.115}] [expr {$c+0.115}] [expr {$d+0.115}]
        if {$dir eq "h"} {
            rect $cont [expr {$a+0.3}] [expr {$b-0.085}] [expr {$c-0.3}] [expr {$d+0.085}]
            at [expr {$a+0.45}] [expr {$b-0.085}] [expr {$c-0.45}] [expr {$d+0.085}]
        } else {
            rect $cont [expr {$a-0.085}] [expr {$b+0.3}] [expr {$c+0.085}] [expr {$d-0.3}]
            at [expr {$a-0.085}] [expr {$b+0.45}] [expr {$c+0.085}] [expr {$d-0.45}]
        }
        sky130::mcon_draw
    }
}

# Place a generated cell with its centre at (cx, cy)
proc place {name cx cy} {
    select cell $name
    set b [box values]
    set dx [expr {[u $cx] - ([lindex $b 0] + [lindex $b 2]) / 2}]
    set dy [expr {[u $cy] - ([lindex $b 1] + [lindex $b 3]) / 2}]
    move to [expr {[lindex $b 0] + $dx}] [expr {[lindex $b 1] + $dy}]
    select clear
}

# Finger pitch of the kit's generator. Its short nfet fingers keep a pitch
# of 0.48 um, wider than the gate length asks for.
proc pitch {type l} {
    if {$type eq "nfet"} {
        return [expr {max($l + 0.29, 0.48)}]
    }
    return [expr {$l + 0.29}]
}

# MOSFET from the kit's generator, no ring of its own
proc mos {name cx cy} {
    global size geo
    lassign $size($name) type w l nf
    set fw [expr {$w / double($nf)}]
    set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set p w $fw
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$p
    place $name $cx $cy
    set pitch [pitch $type $l]
    set pad [expr {$type eq "nfet" ? 0.16 : 0.205}]
    set geo($name) [dict create cx $cx cy $cy w $fw l $l nf $nf pitch $pitch pad $pad]
    return $geo($name)
}

# Stripe x of source/drain k, and the device's diffusion edges
proc stripe {name k} {
    global geo
    dict with geo($name) {}
    return [expr {$cx + ($k - $nf / 2.0) * $pitch}]
}
proc edges {name} {
    global geo
    dict with geo($name) {}
    set half [expr {$nf * $pitch / 2.0 + 0.145}]
    return [list [expr {$cx - $half}] [expr {$cy - $w/2.0}] \
                 [expr {$cx + $half}] [expr {$cy + $w/2.0}]]
}

# Via 1 along a source/drain stripe. The stripe's metal 1 is widened to the
# via's width, so that it also covers the via's ends.
proc stripevia {x y0 y1} {
    rect m1 [expr {$x-0.13}] $y0 [expr {$x+0.13}] $y1
    rect via1 [expr {$x-0.13}] [expr {$y0+0.05}] [expr {$x+0.13}] [expr {$y1-0.05}]
}

# Source/drain straps on metal 2: even stripes down to a bar below the
# device, odd stripes up to a bar above it. Returns both bars.
proc sd {name {bar 1.0} {gap 0.6}} {
    global geo
    dict with geo($name) {}
    set yb [expr {$cy - $w/2.0}]
    set yt [expr {$cy + $w/2.0}]
    set lo [list]
    set hi [list]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [stripe $name $k]
        stripevia $x $yb $yt
        if {$k % 2 == 0} {
            rect m2 [expr {$x-0.13}] [expr {$yb-$gap}] [expr {$x+0.13}] $yt
            lappend lo $x
        } else {
            rect m2 [expr {$x-0.13}] $yb [expr {$x+0.13}] [expr {$yt+$gap}]
            lappend hi $x
        }
    }
    set a [list [expr {[lindex $lo 0]-0.13}] [expr {$yb-$gap-$bar}] \
                [expr {[lindex $lo end]+0.13}] [expr {$yb-$gap}]]
    set b [list [expr {[lindex $hi 0]-0.13}] [expr {$yt+$gap}] \
                [expr {[lindex $hi end]+0.13}] [expr {$yt+$gap+$bar}]]
    rect m2 {*}$a
    rect m2 {*}$b
    return [list $a $b]
}

# Gate bars on metal 1 over the poly contact rows, joined at one side.
# Returns the join, from the bottom bar to the top bar.
proc gate {name {side left}} {
    global geo
    dict with geo($name) {}
    lassign [edges $name] x0 y0 x1 y1
    if {$side eq "left"} {
        set xl [expr {$x0 - 0.55}]
        set xr [expr {[stripe $name $nf] - $pitch/2.0 + 0.15}]
        set jl $xl
    } else {
        set xl [expr {[stripe $name 0] + $pitch/2.0 - 0.15}]
        set xr [expr {$x1 + 0.55}]
        set jl [expr {$xr - 0.3}]
    }
    set bot [list $xl [expr {$y0-$pad-0.23}] $xr [expr {$y0-$pad}]]
    set top [list $xl [expr {$y1+$pad}] $xr [expr {$y1+$pad+0.23}]]
    rect m1 {*}$bot
    rect m1 {*}$top
    set join [list $jl [lindex $bot 1] [expr {$jl+0.3}] [lindex $top 3]]
    rect m1 {*}$join
    dict set geo($name) join $join
    return $join
}

# Dummy finger beside a row, gate, source and drain tied on metal 2 and
# taken down to the ring at height tie
proc dummy {name cx cy like tie} {
    global size geo
    lassign $size($like) type w l nf
    set size($name) [list $type [expr {$w / double($nf)}] $l 1]
    mos $name $cx $cy
    dict with geo($name) {}
    set xa [expr {[stripe $name 0] - 0.13}]
    set xb [expr {[stripe $name 1] + 0.13}]
    set yb [expr {$cy - $w/2.0}]
    set yt [expr {$cy + $w/2.0}]
    foreach k {0 1} {
        set x [stripe $name $k]
        stripevia $x $yb $yt
    }
    via 1 2 [expr {$cx-0.13}] [expr {$yb-$pad-0.245}] [expr {$cx+0.13}] [expr {$yb-$pad+0.015}]
    rect m1 [expr {$cx-0.2}] [expr {$yt+$pad}] [expr {$cx+0.2}] [expr {$yt+$pad+0.23}]
    rect m2 $xa [expr {$tie-0.18}] $xb $yt
    via 1 2 $xa [expr {$tie-0.13}] $xb [expr {$tie+0.13}]
}

# MIM array from the kit's generator, top plates joined by a metal 4 bar
# above or below. The kit would join the bottom plates on metal 4 strips
# that cross that bar, so its bottom connection is left out and the plates
# are merged on metal 3 instead. Returns the plate and the bar's outer half.
proc caps {name cx cy {side top} {bar 2.4}} {
    global mim
    lassign $mim($name) w nx ny
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $w
    dict set p nx $nx
    dict set p ny $ny
    dict set p bconnect 0
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    place $name $cx $cy
    set pitch [expr {$w + 3.06}]
    set hx [expr {$nx * $pitch / 2.0}]
    set hy [expr {$ny * ($w + 1.6) / 2.0}]
    set plate [list [expr {$cx-$hx+0.6}] [expr {$cy-$hy+0.6}] \
                    [expr {$cx+$hx-0.6}] [expr {$cy+$hy-0.6}]]
    rect m3 {*}$plate
    set first [expr {$cx - $hx + $pitch/2.0 - 0.73}]
    set last  [expr {$cx + $hx - $pitch/2.0 - 0.73}]
    set bx0 [expr {min($first - 0.26, $cx - $hx + 0.6)}]
    set bx1 [expr {max($last + 0.26, $cx + $hx - 0.6)}]
    if {$side eq "top"} {
        set top [list $bx0 [expr {$cy+$hy}] $bx1 [expr {$cy+$hy+$bar}]]
    } else {
        set top [list $bx0 [expr {$cy-$hy-$bar}] $bx1 [expr {$cy-$hy}]]
    }
    rect m4 {*}$top
    for {set i 0} {$i < $nx} {incr i} {
        set x [expr {$first + $i * $pitch}]
        rect m4 [expr {$x-0.26}] [expr {$cy-$hy}] [expr {$x+0.26}] [expr {$cy+$hy}]
    }

    # Vias land on the outer half of the bar, clear of the plate
    lassign $top x0 y0 x1 y1
    if {$side eq "top"} {
        set land [list $x0 [expr {$y1 - $bar/2.0}] $x1 $y1]
    } else {
        set land [list $x0 $y0 $x1 [expr {$y0 + $bar/2.0}]]
    }
    return [list $plate $land]
}

# Poly resistor from the kit's generator, with its own ring. Returns the
# metal 1 heads, bottom then top.
proc poly {name cx cy} {
    global res
    lassign $res($name) kind l
    set p [sky130::sky130_fd_pr__res_high_po_${kind}_defaults]
    dict set p l $l
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_$kind $name {*}$p
    place $name $cx $cy
    set hw [expr {$kind eq "0p35" ? 0.125 : 2.845}]
    set y0 [expr {$l/2.0 + 0.1}]
    set y1 [expr {$l/2.0 + 1.9}]
    return [list [list [expr {$cx-$hw}] [expr {$cy-$y1}] [expr {$cx+$hw}] [expr {$cy-$y0}]] \
                 [list [expr {$cx-$hw}] [expr {$cy+$y0}] [expr {$cx+$hw}] [expr {$cy+$y1}]]]
}

# Grow a rectangle by d on every side
proc grow {r d} {
    lassign $r x0 y0 x1 y1
    return [list [expr {$x0-$d}] [expr {$y0-$d}] [expr {$x1+$d}] [expr {$y1+$d}]]
}

# Ring centre line around a device and its straps
proc around {name} {
    lassign [edges $name] x0 y0 x1 y1
    return [list [expr {$x0-1.0}] [expr {$y0-0.8}] [expr {$x1+0.7}] [expr {$y1+0.8}]]
}

# Isolated p-well in a deep n-well. The p ring is the body, the n ring
# holds the well at its own net. Returns the n ring's centre line.
proc isolate {pring} {
    set deep [grow $pring 2.1]
    rect dnwell {*}$deep
    rect pwell {*}[grow $pring 0.9]
    ring p {*}$pring
    set nring [grow $pring 1.6]
    ring n {*}$nring

    # The n-well ring straddles the deep n-well's edge, which needs 0.4 um
    # outside and 1.03 um inside
    lassign $deep x0 y0 x1 y1
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect nwell [expr {$a-1.2}] [expr {$b-1.2}] [expr {$c+1.2}] [expr {$d+1.2}]
    }
    return $nring
}

proc cell {name} {
    global current
    load $name
    box 0 0 0 0
    set current $name
}

# Instance of a drawn block with its origin at (dx, dy)
proc inst {name cellname dx dy} {
    global offset
    box 0 0 0 0
    getcell $cellname child 0 0 parent [u $dx] [u $dy]
    identify $name
    select clear
    set offset($cellname) [list $dx $dy]
}

# A block's pin or anchor rectangle, moved into the top cell
proc moved {cellname r} {
    global offset
    lassign $offset($cellname) dx dy
    lassign $r x0 y0 x1 y1
    return [list [expr {$x0+$dx}] [expr {$y0+$dy}] [expr {$x1+$dx}] [expr {$y1+$dy}]]
}
proc pinof {cellname name} {
    global pins
    return [moved $cellname [lrange $pins($cellname,$name) 1 end]]
}

# ============================================================================
# lna_core
# ============================================================================

cell lna_core

# ---- Input device with end dummies ------------------------------------------
mos XM1 0 0
lassign [sd XM1] m1_src m1_mid
set m1_gate [gate XM1]
lassign [edges XM1] x0 y0 x1 y1
set m1_ring [list [expr {$x0-2.1}] [expr {$y0-0.8}] [expr {$x1+1.6}] [expr {$y1+0.8}]]
dummy DM1L [expr {$x0-1.235}] 0 XM1 [lindex $m1_ring 1]
dummy DM1R [expr {$x1+0.735}] 0 XM1 [lindex $m1_ring 1]
ring p {*}$m1_ring

# ---- Cascode ----------------------------------------------------------------
# Its source bar overlaps the drain bar of M1 (MID), and both rings share a side
lassign $size(XM2) type w l nf
set m2y [expr {$y1 + 2.0 + $w / (2.0 * $nf)}]
mos XM2 0 $m2y
lassign [sd XM2] m2_mid m2_drn
set m2_gate [gate XM2 right]
lassign [edges XM2] x0 y0 x1 y1
set m2_ring [list [expr {$x0-1.0}] [lindex $m1_ring 3] [expr {$x1+1.2}] [expr {$y1+0.8}]]
ring p {*}$m2_ring

# ---- Triode load device, above the cascode -------------------------------------
# Its row spans the core between the bias and the buffer, clear of the DRN bar
lassign $size(XMT) type w l nf
set fw [expr {$w / double($nf)}]
set half [expr {$nf * [pitch $type $l] / 2.0 + 0.145}]
set mtx [expr {[lindex $m1_ring 0] + 1.6 + $half}]
lassign $size(XM2) t2 w2 l2 nf2
set mty [expr {$m2y + $w2 / (2.0 * $nf2) + 3.5 + $fw / 2.0}]
mos XMT $mtx $mty
lassign [sd XMT] mt_vss mt_loadt
set mt_gate [gate XMT]
lassign [edges XMT] x0 y0 x1 y1
set mt_ring [list [expr {$x0-1.0}] [expr {$y0-0.8}] [expr {$x1+0.7}] [expr {$y1+0.8}]]
ring p {*}$mt_ring
rect m1 [expr {[lindex $m1_ring 0]-0.115}] [expr {[lindex $m1_ring 3]-0.115}] \
    [expr {[lindex $mt_ring 0]+0.115}] [expr {[lindex $mt_ring 1]+0.115}]
lassign $mt_vss x0 y0 x1 y1
via 1 2 $x0 [expr {[lindex $mt_ring 1]-0.13}] $x1 [expr {[lindex $mt_ring 1]+0.13}]

# ---- VCAS ---------------------------------------------------------------------
# From the cascode gate to the bypass capacitor, right of the input ring
lassign $m2_gate x0 y0 x1 y1
set vx [expr {[lindex $m1_ring 2] + 2.0}]
set vcas [list $x0 [expr {$m2y-0.3}] $vx [expr {$m2y+0.3}]]
via 1 2 $x0 [lindex $vcas 1] $x1 [lindex $vcas 3]
rect m2 {*}$vcas

# ---- Drain load resistor -----------------------------------------------------
# Two bars side by side, right of the DRN strap, from the triode drains up to
# the DC block's plate
lassign $m2_drn x0 y0 x1 y1
set rdx [expr {$x1 + 8.0}]
set rdy [expr {[lindex $mt_ring 3] + 6.0}]
set rdtop {}
foreach name {XRD1 XRD2} {
    lassign [poly $name $rdx $rdy] rd_bot rd_top
    lassign $rd_bot x0 y0 x1 y1
    via 1 2 $x0 $y0 $x1 $y1
    rect m2 $x0 [lindex $mt_loadt 1] $x1 $y1
    lappend rdtop $rd_top
    set rdx [expr {$rdx + 8.0}]
}

# ---- Drain DC block ----------------------------------------------------------
lassign $mim(XCD) w nx ny
set cdy [expr {[lindex $rd_top 3] + 4.0 + $ny * ($w + 1.6) / 2.0}]
lassign [caps XCD 0 $cdy bottom] cd_plate cd_land
foreach rd_top $rdtop {
    lassign $rd_top x0 y0 x1 y1
    via 1 3 $x0 $y0 $x1 $y1
    rect m3 $x0 $y0 $x1 [expr {[lindex $cd_plate 1] + 2.0}]
}

# ---- DRN --------------------------------------------------------------------
lassign $m2_drn x0 y0 x1 y1
via 2 3 $x0 $y0 $x1 $y1
rect m3 $x0 $y0 $x1 [lindex $cd_land 3]
via 3 4 $x0 [lindex $cd_land 1] $x1 [lindex $cd_land 3]

# ---- Gate-source capacitor ---------------------------------------------------
lassign $mim(XCGS) w nx ny
lassign [edges XM1] x0 y0 x1 y1
set hy [expr {$ny * ($w + 1.6) / 2.0}]
set hx [expr {$nx * ($w + 3.06) / 2.0}]
set cgy [expr {[lindex $m1_src 1] - 1.0 - 2.4 - $hy}]
set cgx [expr {$x0 + $hx}]
lassign [caps XCGS $cgx $cgy top] cg_plate cg_land

# ---- GATE -------------------------------------------------------------------
lassign $m1_gate x0 y0 x1 y1
via 1 4 [expr {$x0 - 0.05}] -0.3 [expr {$x1 + 0.05}] 0.3
lassign $cg_land a0 b0 a1 b1
rect m4 [expr {$a0 - 4.0}] -0.3 $x1 0.3
rect m4 [expr {$a0 - 4.0}] $b0 [expr {$a0 + 2.0}] 0.3
pin GATE m4 [expr {$a0 - 4.0}] $b0 [expr {$a0 - 2.0}] $b1

# ---- SRC --------------------------------------------------------------------
lassign $cg_plate a0 b0 a1 b1
lassign $m1_src x0 y0 x1 y1
via 2 3 [expr {$a1 - 4.0}] $y0 $a1 $y1
rect m3 [expr {$a1 - 4.0}] [expr {$b1 - 1.0}] $a1 $y1
pin SRC m3 [expr {$a1 - 4.0}] [expr {$b0 - 2.0}] $a1 $b0

# ---- Cascode gate bypass ------------------------------------------------------
lassign $mim(XCC) w nx ny
set hy [expr {$ny * ($w + 1.6) / 2.0}]
set hx [expr {$nx * ($w + 3.06) / 2.0}]
set ccx [expr {[lindex $m1_ring 2] + 3.0 + $hx}]
set ccy [expr {[lindex $m1_ring 3] - 1.5 - 2.4 - $hy}]
lassign [caps XCC $ccx $ccy top] cc_plate cc_land
lassign $vcas x0 y0 x1 y1
via 2 4 [expr {$vx - 1.0}] $y0 $vx $y1
lassign $cc_land a0 b0 a1 b1
rect m4 [expr {$vx - 1.0}] $b0 $vx $y1
set keep(core_vcas) [list [expr {$vx - 1.0}] $b0 $vx $y1]
rect m4 [expr {$vx - 1.0}] $b0 [expr {$a0 + 2.0}] $b1
pin VCAS m4 $a1 $b0 [expr {$a1 + 2.0}] $b1

# ---- VSS --------------------------------------------------------------------
lassign $m1_ring x0 y0 x1 y1
lassign $cc_plate a0 b0 a1 b1
via 1 3 [expr {$x1 - 0.15}] [expr {$y0 + 0.5}] [expr {$x1 + 0.15}] [expr {$y1 - 0.5}]
rect m3 [expr {$x1 - 0.15}] [expr {$y0 + 0.5}] [expr {$a0 + 1.0}] [expr {$y0 + 2.5}]
pin VSS m3 $a0 [expr {$b0 - 2.0}] [expr {$a0 + 4.0}] $b0

# ---- DRN port ---------------------------------------------------------------
set keep(core_drn) $cd_land
set keep(core_ring) $m1_ring
lassign $cd_land a0 b0 a1 b1
pin DRN m4 [expr {$a0 - 2.0}] $b0 $a0 $b1

# ---- VDD --------------------------------------------------------------------
# The core draws no supply current, so its VDD port is a bare pad that the
# top cell ties to the supply
pin VDD m4 [expr {$a0 - 6.0}] [expr {$b1 + 2.0}] [expr {$a0 - 4.0}] [expr {$b1 + 4.0}]

# ---- Triode gate filter -------------------------------------------------------
# Left of the DC block, over the free corner above the bias. LOADG leaves the
# triode's gate join on metal 2, VCAS comes from the bias track on metal 4.
lassign $mt_gate x0 y0 x1 y1
set yg [expr {[lindex $mt_ring 3] + 2.5}]
set xg [expr {[lindex $cd_plate 0] - 8.0}]
via 1 2 $x0 [expr {$y1-0.3}] $x1 $y1
rect m2 $x0 [expr {$y1-0.3}] $x1 [expr {$yg+0.2}]
rect m2 $xg [expr {$yg-0.2}] $x1 [expr {$yg+0.2}]

lassign $mim(XCG) w nx ny
set hx [expr {$nx * ($w + 3.06) / 2.0}]
set hy [expr {$ny * ($w + 1.6) / 2.0}]
set cgbar [expr {[lindex $cd_land 3] + 1.0}]
set xcg [expr {$xg - 6.5 - $hx}]
lassign [caps XCG $xcg [expr {$cgbar + 2.4 + $hy}] bottom] cgf_plate cgf_land
lassign $cgf_land a0 b0 a1 b1
set yl [expr {($b0 + $b1) / 2.0}]
via 2 4 [expr {$a1-0.6}] [expr {$yl-0.3}] $a1 [expr {$yl+0.3}]
rect m2 [expr {$a1-0.6}] [expr {$yl-0.2}] [expr {$xg+0.2}] [expr {$yl+0.2}]
rect m2 [expr {$xg-0.2}] [expr {$yg-0.2}] [expr {$xg+0.2}] $yl

lassign $res(XRG) kind l
set xr [expr {$xg - 3.0}]
lassign [poly XRG $xr [expr {$b1 + 3.0 + $l / 2.0}]] rg_bot rg_top
lassign $rg_bot x0 y0 x1 y1
set yb [expr {($y0 + $y1) / 2.0}]
via 1 2 [expr {$xr-0.13}] [expr {$yb-0.3}] [expr {$xr+0.13}] [expr {$yb+0.3}]
rect m2 [expr {$xr-0.13}] [expr {$yb-0.2}] [expr {$xg+0.2}] [expr {$yb+0.2}]
rect m2 [expr {$xg-0.2}] $yl [expr {$xg+0.2}] [expr {$yb+0.2}]
lassign $rg_top x0 y0 x1 y1
set yt [expr {($y0 + $y1) / 2.0}]
via 1 4 [expr {$xr-0.17}] [expr {$yt-0.3}] [expr {$xr+0.17}] [expr {$yt+0.3}]
set xv [expr {$xr - 1.6}]
rect m4 [expr {$xv-0.3}] [expr {$yt-0.3}] [expr {$xr+0.17}] [expr {$yt+0.3}]
set keep(core_vcas_gf) [list [expr {$xv-0.3}] [expr {$yg+1.0}] [expr {$xv+0.3}] [expr {$yt+0.3}]]
rect m4 {*}$keep(core_vcas_gf)

# The filter's VSS plate reaches the triode ring on metal 3
lassign $mt_ring x0 y0 x1 y1
set ys [expr {$yg + 2.5}]
via 1 3 [expr {$x0+1.0}] [expr {$y1-0.15}] [expr {$x0+1.6}] [expr {$y1+0.15}]
rect m3 [expr {$x0+1.0}] [expr {$y1-0.15}] [expr {$x0+1.6}] [expr {$ys+0.3}]
lassign $cgf_plate a0 b0 a1 b1
rect m3 [expr {$a1-2.0}] [expr {$ys-0.3}] [expr {$x0+1.6}] [expr {$ys+0.3}]
rect m3 [expr {$a1-2.0}] [expr {$ys-0.3}] [expr {$a1-1.0}] [expr {$b0+1.0}]

# ============================================================================
# lna_bias
# ============================================================================
# Devices stand about a band of metal 3 tracks: the poly resistors at its
# left end, the pfets above, the capacitors and nfets below. Each terminal
# reaches its track, or its row's supply ring, on one metal 2 lead.

cell lna_bias

# ---- Tracks -----------------------------------------------------------------
set tracks {IBIAS PB VB1 VCAS MIDR CR VBD PT VBC ENB PK DET_EN}
set ty [dict create]
for {set i 0} {$i < [llength $tracks]} {incr i} {
    dict set ty [lindex $tracks $i] [expr {0.6 + 1.2 * $i}]
}
set band [expr {1.2 * [llength $tracks]}]

# Lead from stripe k (or the gate join, k = g) of a device to its net
proc term {name k net} {
    global geo ty rail
    dict with geo($name) {}
    if {$k eq "g"} {
        lassign $join x0 ya x1 yb
        set x [expr {($x0 + $x1) / 2.0}]
        set hw 0.15
    } else {
        set x [stripe $name $k]
        set hw 0.13
        set ya [expr {$cy - $w/2.0}]
        set yb [expr {$cy + $w/2.0}]
        stripevia $x $ya $yb
    }
    if {[info exists rail($net)]} {
        set t $rail($net)
    } else {
        set t [dict get $ty $net]
    }
    if {$k eq "g"} {
        if {$t > $yb} {
            set ya [expr {$yb - 0.3}]
        } else {
            set yb [expr {$ya + 0.3}]
        }
        via 1 2 [expr {$x-$hw}] $ya [expr {$x+$hw}] $yb
    }
    rect m2 [expr {$x-$hw}] [expr {min($ya, $t)}] [expr {$x+$hw}] [expr {max($yb, $t)}]
    if {[info exists rail($net)]} {
        via 1 2 [expr {$x-0.135}] [expr {$t-0.135}] [expr {$x+0.135}] [expr {$t+0.135}]
    } else {
        via 2 3 [expr {$x-0.14}] [expr {$t-0.14}] [expr {$x+0.14}] [expr {$t+0.14}]
    }
}

# ---- Poly resistors ------------------------------------------------------------
# Each top head sits under its own track, and the other tracks pass over
set xres(XRS) 1.0
set xres(XRC) 4.0
foreach {name net} {XRS IBIAS XRC CR} {
    lassign $res($name) kind l
    set t [dict get $ty $net]
    set cx $xres($name)
    lassign [poly $name $cx [expr {$t - $l/2.0 - 1.0}]] head(${name}_bot) head(${name}_top)
    via 1 3 [expr {$cx-0.15}] [expr {$t-0.3}] [expr {$cx+0.15}] [expr {$t+0.3}]
}

# ---- pfet mirror row ----------------------------------------------------------
# The mirror is cut into units of two fingers (one where a finger is left
# over) and the units interleaved, all under one gate line.
set order {XPD XPR XPC XPD XPR XPK XPR XPD XPC XPR XPD XPC XPR XPD}
set ptop [expr {$band + 7.6}]
set px0 [expr {$xres(XRC) + 4.0}]
foreach name {XPD XPR XPC XPK} {
    lassign $size($name) type w l nf
    set left($name) $nf
    set count($name) 0
}
set x $px0
set units {}
foreach name $order {
    lassign $size($name) type w l nf
    set fw [expr {$w / double($nf)}]
    set n [expr {min(2, $left($name))}]
    if {$n == 0} {
        continue
    }
    incr left($name) -$n
    incr count($name)
    set unit ${name}_$count($name)
    set size($unit) [list $type [expr {$fw * $n}] $l $n]
    set half [expr {($n * [pitch $type $l] + 0.29) / 2.0}]
    set cx [expr {$x + 0.6 + $half}]
    mos $unit $cx [expr {$ptop - $fw / 2.0}]
    lappend units $unit $name
    set x [expr {$cx + $half}]
}
foreach name {XPD XPR XPC XPK} {
    if {$left($name) > 0} {
        error "$name has $left($name) fingers more than its places in the mirror row"
    }
}
lassign $size(XPT) type w l nf
set half [expr {($nf * [pitch $type $l] + 0.29) / 2.0}]
set cx [expr {$x + 0.6 + $half}]
mos XPT $cx [expr {$ptop - $w / $nf / 2.0}]
set x [expr {$cx + $half}]

# ---- Enable switches ---------------------------------------------------------------
foreach name {XIP XPS XPTS} {
    lassign $size($name) type w l nf
    set half [expr {([pitch $type $l] + 0.29) / 2.0}]
    set cx [expr {$x + 1.6 + $half}]
    mos $name $cx [expr {$ptop - $w / 2.0}]
    gate $name
    set x [expr {$cx + $half}]
}

set pwmax 0
foreach name [concat [dict keys $units] XPT XIP XPS XPTS] {
    set pwmax [expr {max($pwmax, [dict get $geo($name) w])}]
}
set rail(VDD) [expr {$ptop + 0.8}]
set pring [list [expr {$px0-1.6}] [expr {$ptop - $pwmax - 1.1}] [expr {$x + 1.0}] $rail(VDD)]
rect nwell {*}[grow $pring 0.6]
ring n {*}$pring

# ---- nfet row ---------------------------------------------------------------
# Tops aligned under the band, right of the pfet row so that no two leads
# share a column. The M1 replica ends the row between dummies, at the cell's
# edge, so that it stands in line with M1 in the top cell.
set nrow {XMR XMN XM2R XMC XIN XMO XMB XM1R}
set ntop -2.5
set wmax 0
foreach name $nrow {
    lassign $size($name) type w l nf
    set wmax [expr {max($wmax, $w / double($nf))}]
}
set rail(VSS) [expr {$ntop - $wmax - 0.8}]
lassign $mim(XCB) w nx ny
set hx [expr {$nx * ($w + 3.06) / 2.0}]
set csx [expr {$xres(XRC) + 3.0 + $hx}]
set cbx [expr {$csx + 2.0 * $hx + 3.0}]
set nx0 [expr {max([lindex $pring 2] + 1.5, $cbx + $hx + 2.0)}]
set x $nx0
foreach name $nrow {
    lassign $size($name) type w l nf
    set fw [expr {$w / double($nf)}]
    set half [expr {($nf * [pitch $type $l] + 0.29) / 2.0}]
    if {$name eq "XM1R"} {
        set x [expr {$x + 1.7}]
    }
    set cx [expr {$x + 0.9 + $half}]
    mos $name $cx [expr {$ntop - $fw / 2.0}]
    gate $name
    set x [expr {$cx + $half}]
}
lassign [edges XM1R] x0 y0 x1 y1
dummy DM1RL [expr {$x0-1.235}] [expr {($y0+$y1)/2.0}] XM1R $rail(VSS)
dummy DM1RR [expr {$x1+0.735}] [expr {($y0+$y1)/2.0}] XM1R $rail(VSS)
set nring [list [expr {$nx0 - 0.3}] $rail(VSS) [expr {$x1 + 1.6}] [expr {$ntop + 0.8}]]
ring p {*}$nring

# Rails a little wider than the rings, so that the lead vias sit inside them
lassign $nring x0 y0 x1 y1
rect m1 [expr {$x0-0.2}] [expr {$y0-0.2}] [expr {$x1+0.2}] [expr {$y0+0.2}]
lassign $pring x0 y0 x1 y1
rect m1 [expr {$x0-0.2}] [expr {$y1-0.2}] [expr {$x1+0.2}] [expr {$y1+0.2}]

# ---- Leads --------------------------------------------------------------------
set drain {XPD PB XPR VB1 XPC VCAS XPK PK}
foreach {unit name} $units {
    dict with geo($unit) {}
    for {set k 0} {$k <= $nf} {incr k} {
        term $unit $k [expr {$k % 2 ? [dict get $drain $name] : "VDD"}]
    }
}
term XPT 0 VDD
term XPT 1 PT
term XPT 2 VDD

set pline [list [expr {$px0-0.6}] [expr {$ptop + 0.205}] [expr {[stripe XPT 2] - 0.35}] [expr {$ptop + 0.435}]]
rect m1 {*}$pline
dict set geo(PBLINE) join [list [expr {$px0-0.6}] [expr {$ptop + 0.16}] [expr {$px0-0.3}] [expr {$ptop + 0.46}]]
dict set geo(PBLINE) cx 0
dict set geo(PBLINE) cy 0
term PBLINE g PB

foreach {name a b g} {
    XIP  VDD  ENB   DET_EN
    XPS  PK   VBC   ENB
    XPTS PT   VBD   ENB
    XMR  VSS  IBIAS IBIAS
    XMN  VSS  PB    IBIAS
    XM2R MIDR VB1   VCAS
    XMC  CR   VCAS  VCAS
    XIN  VSS  ENB   DET_EN
    XMO  VSS  VBC   ENB
    XMB  VSS  VBC   VBC
    XM1R VSS  MIDR  VB1
} {
    term $name 0 $a
    term $name 1 $b
    term $name g $g
}

# ---- Gate filter and replica bypass capacitors ----------------------------------
lassign $mim(XCB) w nx ny
set hy [expr {$ny * ($w + 1.6) / 2.0}]
set hx [expr {$nx * ($w + 3.06) / 2.0}]
set cy [expr {-1.5 - 2.4 - $hy}]
lassign [caps XCS $csx $cy bottom] cs_plate cs_land
lassign [caps XCB $cbx $cy top] cb_plate cb_land

# VB1 comes down on metal 4 from its track
set t [dict get $ty VB1]
lassign $cb_land x0 y0 x1 y1
via 3 4 [expr {$x1-2.0}] [expr {$t-0.3}] $x1 [expr {$t+0.3}]
rect m4 [expr {$x1-2.0}] $y0 $x1 [expr {$t+0.3}]

# Bottom plates to a metal 1 line under the capacitors, joined to the nfet
# ring. No via may stand under the MIM layer.
set ys [expr {$cy - $hy - 1.0}]
set xr [lindex $nring 0]
rect m1 [expr {$xr-0.6}] [expr {$ys-0.5}] [expr {$xr+0.1}] $rail(VSS)
rect m1 [expr {$xres(XRC)-0.5}] [expr {$ys-0.5}] [expr {$xr+0.1}] [expr {$ys+0.5}]
foreach plate [list $cb_plate $cs_plate] {
    lassign $plate x0 y0 x1 y1
    rect m3 [expr {$x1-3.0}] [expr {$ys-0.4}] [expr {$x1-1.0}] [expr {$y0+1.0}]
    via 1 3 [expr {$x1-3.0}] [expr {$ys-0.4}] [expr {$x1-1.0}] [expr {$ys+0.4}]
}

# XRC's foot straight down to that line
lassign $head(XRC_bot) x0 y0 x1 y1
set xc $xres(XRC)
via 1 2 [expr {$xc-0.15}] [expr {$y0+0.2}] [expr {$xc+0.15}] [expr {$y1-0.2}]
rect m2 [expr {$xc-0.15}] [expr {$ys-0.3}] [expr {$xc+0.15}] [expr {$y1-0.2}]
via 1 2 [expr {$xc-0.15}] [expr {$ys-0.3}] [expr {$xc+0.15}] [expr {$ys+0.3}]

# VBS from the foot of XRS to the top plates of XCS, on metal 4
lassign $head(XRS_bot) x0 y0 x1 y1
set yf [expr {($y0 + $y1) / 2.0}]
set xc $xres(XRS)
via 1 4 [expr {$xc-0.17}] [expr {$yf-0.3}] [expr {$xc+0.17}] [expr {$yf+0.3}]
lassign $cs_land a0 b0 a1 b1
set yv [expr {min($yf, $b0) - 2.0}]
rect m4 [expr {$xc-0.15}] $yv [expr {$xc+0.15}] [expr {$yf+0.3}]
rect m4 [expr {$xc-0.15}] $yv [expr {$a0+2.0}] [expr {$yv+1.0}]
rect m4 $a0 $yv [expr {$a0+2.0}] $b1
pin VBS m4 [expr {$xc-2.15}] $yv [expr {$xc-0.15}] [expr {$yv+1.0}]

# ---- Tracks and their ports ---------------------------------------------------
set xend [lindex $nring 2]
set keep(bias_ring) $nring
set keep(bias_pring) $pring
foreach net $tracks {
    set y [dict get $ty $net]
    rect m3 -3.0 [expr {$y-0.3}] $xend [expr {$y+0.3}]
}
foreach net {IBIAS VB1 VCAS VBD VBC DET_EN} {
    set y [dict get $ty $net]
    pin $net m3 -5.0 [expr {$y-0.3}] -3.0 [expr {$y+0.3}]
}
via 1 2 [expr {$px0-1.7}] [expr {$rail(VDD)-0.135}] [expr {$px0-1.1}] [expr {$rail(VDD)+0.135}]
pin VDD m2 -5.0 [expr {$rail(VDD)-0.5}] [expr {$px0-1.1}] [expr {$rail(VDD)+0.5}]
set xr [lindex $nring 2]
via 1 2 [expr {$xr-0.3}] [expr {$rail(VSS)-0.135}] [expr {$xr+0.3}] [expr {$rail(VSS)+0.135}]
pin VSS m2 [expr {$xr-0.3}] [expr {$rail(VSS)-2.5}] [expr {$xr+0.3}] $rail(VSS)

# ============================================================================
# lna_buf
# ============================================================================

cell lna_buf

# ---- Sink -----------------------------------------------------------------
mos XMS 0 0
lassign [sd XMS] sink_vss sink_out
set sink_gate [gate XMS]
set sink_ring [around XMS]
ring p {*}$sink_ring

# ---- Follower in its own p-well ---------------------------------------------
lassign $size(XMF) type w l nf
set fy [expr {[lindex $sink_ring 3] + 7.0 + $w / (2.0 * $nf)}]
mos XMF 0 $fy
lassign [sd XMF] fol_out fol_vdd
set fol_gate [gate XMF]
set fol_ring [around XMF]
set fol_well [isolate $fol_ring]

# ---- DC block ---------------------------------------------------------------
lassign $mim(XCO) w nx ny
set half [expr {$ny * ($w + 1.6) / 2.0}]
set cy [expr {[lindex $fol_well 3] + 6.0 + $half}]
lassign [caps XCO 0 $cy bottom] co_plate co_top

# ---- OUT --------------------------------------------------------------------
# One metal 2 sheet from the sink drains to the follower sources, tied to the
# follower's p ring on its way
set xl [expr {max([lindex $fol_out 0], [lindex $sink_out 0])}]
set xr [expr {min([lindex $fol_out 2], [lindex $sink_out 2])}]
rect m2 $xl [lindex $sink_out 1] $xr [lindex $fol_out 3]
via 1 2 $xl [expr {[lindex $fol_ring 1]-0.13}] $xr [expr {[lindex $fol_ring 1]+0.13}]
set ox0 [expr {$xr - 3.0}]
rect m2 $ox0 [lindex $fol_out 1] $xr [lindex $fol_out 3]
via 2 3 $ox0 [lindex $fol_out 1] $xr [lindex $fol_out 3]
rect m3 $ox0 [lindex $fol_out 1] $xr [lindex $co_top 3]
via 3 4 $ox0 [lindex $co_top 1] $xr [lindex $co_top 3]

# ---- VDD --------------------------------------------------------------------
set vy0 [lindex $fol_vdd 1]
set vy1 [expr {[lindex $fol_well 3] + 1.0}]
set vx0 [expr {[lindex $sink_ring 0] - 3.0}]
rect m2 [lindex $fol_vdd 0] $vy0 [expr {$ox0 - 1.0}] $vy1
via 1 2 [lindex $fol_vdd 0] [expr {[lindex $fol_well 3]-0.13}] [expr {$ox0 - 1.0}] [expr {[lindex $fol_well 3]+0.13}]
pin VDD m2 $vx0 [expr {$vy1 - 2.0}] [lindex $fol_vdd 0] $vy1

# ---- VSS --------------------------------------------------------------------
lassign $sink_vss x0 y0 x1 y1
set sy [lindex $sink_ring 1]
rect m2 $x0 [expr {$sy - 1.0}] $x1 $y1
via 1 2 $x0 [expr {$sy-0.13}] $x1 [expr {$sy+0.13}]
pin VSS m2 $vx0 [expr {$sy - 1.0}] $x0 [expr {$sy + 1.0}]

# ---- Gates ------------------------------------------------------------------
foreach {net g} [list VBS $sink_gate DRN $fol_gate] {
    lassign $g x0 y0 x1 y1
    set ym [expr {($y0 + $y1) / 2.0}]
    via 1 2 $x0 [expr {$ym-0.3}] $x1 [expr {$ym+0.3}]
    pin $net m2 $vx0 [expr {$ym-0.3}] $x1 [expr {$ym+0.3}]
}

# ---- RFOUT ------------------------------------------------------------------
lassign $co_plate x0 y0 x1 y1
pin RFOUT m3 $x1 [expr {($y0+$y1)/2.0 - 2.0}] [expr {$x1 + 4.0}] [expr {($y0+$y1)/2.0 + 2.0}]

# ============================================================================
# lna_det
# ============================================================================
# The tap, coupling and bypass capacitors form one array of 6 um units inside
# a ring of dummy units. Below it stand bands of metal 3 tracks with the
# devices above and below each band, as in lna_bias.

cell lna_det
set keep(bias_ty) $ty

# ---- Devices: type, W, L, nf, then drain, gate, source -------------------------
array set detdev {
    XSIP  {pfet 1    0.15 1   SIB     SEL_IN  VDD}
    XSIN  {nfet 0.5  0.15 1   SIB     SEL_IN  VSS}
    XSOP  {pfet 1    0.15 1   SOB     SEL_OUT VDD}
    XSON  {nfet 0.5  0.15 1   SOB     SEL_OUT VSS}
    XENP  {pfet 1    0.15 1   DEB     DET_EN  VDD}
    XENN  {nfet 0.5  0.15 1   DEB     DET_EN  VSS}
    XSI1  {nfet 16   0.15 4   TI      SEL_IN  MI}
    XSIH  {nfet 0.5  0.15 1   MI      SIB     VSS}
    XSI2  {nfet 16   0.15 4   MI      SEL_IN  SW}
    XDI1  {nfet 8    0.15 2   TI      SIB     TI}
    XDI2  {nfet 16   0.15 4   MI      SIB     MI}
    XDI3  {nfet 8    0.15 2   SW      SIB     SW}
    XSO1  {nfet 16   0.15 4   TO      SEL_OUT MO}
    XSOH  {nfet 0.5  0.15 1   MO      SOB     VSS}
    XSO2  {nfet 16   0.15 4   MO      SEL_OUT SW}
    XDO1  {nfet 8    0.15 2   TO      SOB     TO}
    XDO2  {nfet 16   0.15 4   MO      SOB     MO}
    XDO3  {nfet 8    0.15 2   SW      SOB     SW}
    XMA   {nfet 8    1    2   VBD     VBD     VSS}
    XMB1  {nfet 16   1    2   NB      VBD     SB}
    XMB2  {nfet 16   1    2   NB      VBD     SB}
    XMB3  {nfet 16   1    2   NB      VBD     SB}
    XMB4  {nfet 16   1    2   NB      VBD     SB}
    XPB   {pfet 8    2    2   NB      NB      VDD}
    XPR1  {pfet 8    2    2   VBL     NB      VDD}
    XPR2  {pfet 8    2    2   VBL     NB      VDD}
    XMR1  {nfet 32   0.5  4   VBL     VBL     VSS}
    XMR2  {nfet 32   0.5  4   VBL     VBL     VSS}
    XMD   {nfet 16   0.5  2   DX      DG      VSS}
    XMEN  {nfet 4    0.15 2   PDI     DET_EN  DX}
    XMPD  {pfet 4    2    1   PDI     PDI     VDD}
    XPO1  {pfet 20   2    4   ND      PDI     VDD}
    XPO2  {pfet 20   2    4   ND      PDI     VDD}
    XNO   {nfet 22   1    4   ND      ND      VSS}
    XNOD  {nfet 0.5  0.15 1   ND      DEB     VSS}
    XSK1  {nfet 50   1    10  VDET    ND      VSS}
    XSK2  {nfet 50   1    10  VDET    ND      VSS}
    XSK3  {nfet 50   1    10  VDET    ND      VSS}
    XSK4  {nfet 50   1    10  VDET    ND      VSS}
    XSK5  {nfet 50   1    10  VDET    ND      VSS}
    XSK6  {nfet 50   1    10  VDET    ND      VSS}
    XSK7  {nfet 50   1    10  VDET    ND      VSS}
    XSK8  {nfet 50   1    10  VDET    ND      VSS}
}
foreach name [array names detdev] {
    set size($name) [lrange $detdev($name) 0 3]
}

# Poly resistors: kind, length of one segment, segments, then the nets at the
# band-facing end and at the far end. An even snake has both ends facing the
# band. Its end segments carry the heads, so its segments are drawn longer
# than an equal share of the schematic's length (100 um and 10 um here).
# XRB and XRL stay straight, because their values set the reading.
array set detres {
    XRI   {0p35 12.91 8  TI   MI}
    XRO   {0p35 12.91 8  TO   MO}
    XRSW  {0p35 7.02  2  SW   VSS}
    XRG   {0p35 7.02  2  VBL  DG}
    XRB   {0p35 15    1  SB   VSS}
    XRL   {2p85 11.5  1  VDET VDD}
}

# ---- Capacitor array -------------------------------------------------------------
# Rows from the top, columns from the left, inside the dummy ring. A unit kind
# gives its top plate net, bottom plate net, the metal 5 line that takes its
# top plate (L1 or L2), and whether its bottom plate leaves on the tab line T.
# Nets in tbars leave the array at its top, those in bbars at its bottom, each
# list from the array outwards.
set detmap {
    {D A B A B A D}
    {D A B A C A D}
    {D A C A C A D}
    {D A C E C A D}
    {D D C E C D D}
    {D D E E C D D}
    {F F E G F F F}
}
array set unitkind {
    A {PAD   TI  L1 1}
    B {RFOUT TO  L1 1}
    C {TO    VSS L2 0}
    D {DG    SW  L2 1}
    E {VBL   VSS L1 0}
    F {VDET  VSS L1 0}
    G {VDET  VSS L2 0}
}
set tbars {TI RFOUT PAD}
set bbars {TO SW DG VBL VDET}

set unitw   6
set upitch  10.0
set vpitch  7.6
# Line offsets from a unit's centre. A via 4 keeps the generator's via 3 grid
# phase and stays 0.7 um in from the top plate's edge, because Magic reads a
# narrower leftover of the plate contact as a width error (via3.1).
set lineoff [dict create L1 -2.2 L2 1.0 T 4.2]

# One unit from the kit's generator, centred at (cx, cy)
proc unit {name cx cy} {
    global unitw
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $unitw
    dict set p l $unitw
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    place $name $cx $cy
}

# Via 4 from a unit's plate or tab up to its metal 5 line
proc lineto {x y} {
    via 4 5 [expr {$x-0.6}] [expr {$y-0.6}] [expr {$x+0.6}] [expr {$y+0.6}]
}

set ax0 12.0
set ay0 -10.0
set ncol [expr {[llength [lindex $detmap 0]] + 2}]
set nrow [expr {[llength $detmap] + 2}]
for {set i 0} {$i < $ncol} {incr i} {
    for {set j 0} {$j < $nrow} {incr j} {
        set cx [expr {$ax0 + $i * $upitch}]
        set cy [expr {$ay0 - $j * $vpitch}]
        set ucx($i,$j) $cx
        set ucy($i,$j) $cy
        unit CU${i}_$j $cx $cy
        if {$i == 0 || $j == 0 || $i == $ncol-1 || $j == $nrow-1} {
            set ubot($i,$j) VSS
            rect m4 [expr {$cx+2.0}] [expr {$cy-0.5}] [expr {$cx+3.5}] [expr {$cy+0.5}]
            continue
        }
        lassign $unitkind([lindex $detmap [expr {$j-1}] [expr {$i-1}]]) top bot line tab
        set ubot($i,$j) $bot
        lappend onto($i,$line) [list $j $top]
        if {$tab} {
            rect m4 [expr {$cx+3.43}] [expr {$cy-0.6}] [expr {$cx+4.8}] [expr {$cy+0.6}]
            lappend onto($i,T) [list $j $bot]
        }
    }
}

# Bottom plates of equal nets merged on metal 3
for {set i 0} {$i < $ncol} {incr i} {
    for {set j 0} {$j < $nrow} {incr j} {
        set cx $ucx($i,$j)
        set cy $ucy($i,$j)
        if {$i+1 < $ncol && $ubot($i,$j) eq $ubot([expr {$i+1}],$j)} {
            rect m3 [expr {$cx+3.9}] [expr {$cy-3.2}] [expr {$cx+$upitch-3.9}] [expr {$cy+3.2}]
        }
        if {$j+1 < $nrow && $ubot($i,$j) eq $ubot($i,[expr {$j+1}])} {
            rect m3 [expr {$cx-3.93}] [expr {$cy-$vpitch+3.1}] [expr {$cx+3.93}] [expr {$cy-3.1}]
        }
    }
}

# ---- Bars and metal 5 lines ------------------------------------------------------
# Each line carries one net up to the top bars and one down to the bottom
# bars. The bars are metal 4 outside the array, crossed by the lines.
set ytop [expr {$ay0 + 3.2}]
set ybot [expr {$ay0 - ($nrow - 1) * $vpitch - 3.2}]
set k 0
foreach net $tbars {
    dict set bary $net [expr {$ytop + 1.7 + 2.2 * $k}]
    incr k
}
set k 0
foreach net $bbars {
    dict set bary $net [expr {$ybot - 1.7 - 2.2 * $k}]
    incr k
}
for {set i 1} {$i < $ncol - 1} {incr i} {
    foreach line {L1 L2 T} {
        if {![info exists onto($i,$line)]} {
            continue
        }
        set x [expr {$ucx($i,0) + [dict get $lineoff $line]}]
        set up {}
        set down {}
        foreach item [lsort -integer -index 0 $onto($i,$line)] {
            lassign $item j net
            if {[lsearch $tbars $net] >= 0} {
                if {[llength $down]} {
                    error "column $i line $line: $net lies below a net that leaves at the bottom"
                }
                lappend up $j $net
            } else {
                lappend down $j $net
            }
        }
        foreach {group end} [list $up top $down bottom] {
            if {![llength $group]} {
                continue
            }
            set nets [lsort -unique [dict values $group]]
            if {[llength $nets] > 1} {
                error "column $i line $line: $nets share one line"
            }
            set by [dict get $bary $nets]
            set ys {}
            foreach {j net} $group {
                lineto $x $ucy($i,$j)
                lappend ys $ucy($i,$j)
            }
            lineto $x $by
            lappend barx($nets) $x
            set y0 [expr {min($by, [tcl::mathfunc::min {*}$ys])}]
            set y1 [expr {max($by, [tcl::mathfunc::max {*}$ys])}]
            rect m5 [expr {$x-0.8}] [expr {$y0-0.8}] [expr {$x+0.8}] [expr {$y1+0.8}]
        }
    }
}

# Bars, with their exits: a drop on metal 2 at the left, or the cell's edge
set xcell1 [expr {$ax0 + ($ncol - 1) * $upitch + 6.0}]
set dropx [dict create TI 2.6 VBL 3.4 DG 4.2 SW 5.0 TO 5.8 ND 6.6 VDET 7.4]
foreach net [concat $tbars $bbars] {
    set y [dict get $bary $net]
    set x0 [expr {[tcl::mathfunc::min {*}$barx($net)] - 0.7}]
    set x1 [expr {[tcl::mathfunc::max {*}$barx($net)] + 0.7}]
    if {$net eq "PAD"} {
        set x0 0
    } elseif {$net eq "RFOUT"} {
        set x1 $xcell1
    } else {
        set x0 [expr {[dict get $dropx $net] - 0.3}]
        via 2 4 $x0 [expr {$y-0.3}] [expr {$x0+0.6}] [expr {$y+0.3}]
    }
    rect m4 $x0 [expr {$y-0.7}] $x1 [expr {$y+0.7}]
    set barend($net) [list $x0 $x1]
}
lassign [dict get $bary PAD] y
pin PAD m4 0 [expr {$y-0.7}] 2.0 [expr {$y+0.7}]
set y [dict get $bary RFOUT]
pin RFOUT m4 [expr {$xcell1-2.0}] [expr {$y-0.7}] $xcell1 [expr {$y+0.7}]

# ============================================================================
# Detector bands
# ============================================================================

proc band {nets top} {
    global ty
    set ty [dict create]
    set i 0
    foreach net $nets {
        dict set ty $net [expr {$top - 0.6 - 1.2 * $i}]
        incr i
    }
    return [expr {$top - 1.2 * $i}]
}

# Resistor from the kit's generator with its band-facing end at height y,
# above (side 1) or below (side -1) the band. Returns its right edge.
proc resistor {name x side y} {
    global detres geo
    lassign $detres($name) kind l nx near far
    set p [sky130::sky130_fd_pr__res_high_po_${kind}_defaults]
    dict set p l $l
    dict set p nx $nx
    if {$nx > 1} {
        dict set p snake 1
    }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_$kind $name {*}$p
    select cell $name
    lassign [box values] bx0 by0 bx1 by1
    select clear
    set hw [expr {($bx1 - $bx0) / 400.0}]
    set hh [expr {($by1 - $by0) / 400.0}]
    set cx [expr {$x + $hw}]
    set cy [expr {$y + $side * ($hh - 0.1)}]
    place $name $cx $cy
    if {$side < 0} {
        select cell $name
        upsidedown
        select clear
    }
    if {$nx > 1} {
        set off [expr {($nx - 1) / 2.0 * 0.83}]
        set ya [expr {$cy - $side * $l / 2.0}]
        set yb [expr {$ya + $side * 2.16}]
        set heads [list [expr {$cx - $off}] $ya $yb $near [expr {$cx + $off}] $ya $yb $far]
        foreach {hx ya yb net} $heads {
            at [expr {$hx-0.145}] [expr {min($ya,$yb)+0.1}] [expr {$hx+0.145}] [expr {max($ya,$yb)-0.1}]
            sky130::mcon_draw
            rlead $hx $ya $yb $net 0
        }
    } else {
        set y0 [expr {$l / 2.0 + 0.1}]
        set y1 [expr {$l / 2.0 + 1.9}]
        rlead $cx [expr {$cy - $side * $y1}] [expr {$cy - $side * $y0}] $near 0
        rlead $cx [expr {$cy + $side * $y0}] [expr {$cy + $side * $y1}] $far [expr {$hw + 0.9}]
    }
    return [expr {$x + 2.0 * $hw}]
}

# Lead from a resistor head to its track, with a sideways jog for the far end
proc rlead {x ya yb net jog} {
    global ty
    set t [dict get $ty $net]
    set y0 [expr {min($ya, $yb)}]
    set y1 [expr {max($ya, $yb)}]
    set ym [expr {($y0 + $y1) / 2.0}]
    via 1 2 [expr {$x-0.13}] [expr {$ym-0.3}] [expr {$x+0.13}] [expr {$ym+0.3}]
    set xl [expr {$x + $jog}]
    if {$jog != 0} {
        rect m2 [expr {$x-0.13}] [expr {$ym-0.2}] [expr {$xl+0.15}] [expr {$ym+0.2}]
    }
    rect m2 [expr {$xl-0.15}] [expr {min($ym, $t)-0.15}] [expr {$xl+0.15}] [expr {max($ym, $t)+0.15}]
    via 2 3 [expr {$xl-0.15}] [expr {$t-0.15}] [expr {$xl+0.15}] [expr {$t+0.15}]
}

# Dummy finger with gate, source and drain tied to the rail at height tie
proc tied {name cx cy like tie} {
    global size geo
    lassign $size($like) type w l nf
    set size($name) [list $type [expr {$w / double($nf)}] $l 1]
    mos $name $cx $cy
    dict with geo($name) {}
    set xa [expr {[stripe $name 0] - 0.13}]
    set xb [expr {[stripe $name 1] + 0.13}]
    set yb [expr {$cy - $w/2.0}]
    set yt [expr {$cy + $w/2.0}]
    foreach k {0 1} {
        stripevia [stripe $name $k] $yb $yt
    }
    set yg [expr {$yb - $pad - 0.245}]
    via 1 2 [expr {$cx-0.13}] $yg [expr {$cx+0.13}] [expr {$yb-$pad+0.015}]
    rect m1 [expr {$cx-0.2}] [expr {$yt+$pad}] [expr {$cx+0.2}] [expr {$yt+$pad+0.23}]
    rect m2 $xa [expr {min($tie-0.18, $yg)}] $xb [expr {max($tie+0.18, $yt)}]
    via 1 2 $xa [expr {$tie-0.13}] $xb [expr {$tie+0.13}]
}

# Row of devices from x, above (side 1) or below (side -1) the band, its edge
# near the band at height y. An entry NAME:LIKE is a dummy finger of LIKE.
# Returns the row's ring.
proc devrow {entries side y x} {
    global size geo detdev detres rail
    set wmax 0
    set type ""
    foreach entry $entries {
        set like [lindex [split $entry :] end]
        if {[info exists detdev($like)]} {
            lassign $size($like) type w l nf
            set wmax [expr {max($wmax, $w / double($nf))}]
        }
    }
    set gap [expr {$type eq "pfet" ? 1.1 : 0.8}]
    set near [expr {$y - $side * $gap}]
    set far [expr {$y + $side * ($wmax + $gap)}]
    array unset rail
    set supply [expr {$type eq "pfet" ? "VDD" : "VSS"}]
    set rail($supply) $far
    set xring [expr {$x - 0.3}]
    set x [expr {$x + 0.9}]
    set lastdev ""
    set xend $x
    foreach entry $entries {
        lassign [split $entry :] name like
        if {$like ne ""} {
            lassign $size($like) ltype lw ll lnf
            set fw [expr {$lw / double($lnf)}]
            set half [expr {([pitch $ltype $ll] + 0.29) / 2.0}]
            set cx [expr {$x - 0.55 + $half}]
            tied $name $cx [expr {$y + $side * $fw / 2.0}] $like $far
            set x [expr {$cx + $half + 0.9}]
            set xend [expr {$cx + $half}]
            continue
        }
        lassign $size($name) type w l nf
        set fw [expr {$w / double($nf)}]
        set half [expr {($nf * [pitch $type $l] + 0.29) / 2.0}]
        set cx [expr {$x + 0.6 + $half}]
        mos $name $cx [expr {$y + $side * $fw / 2.0}]
        gate $name
        lassign $detdev($name) type w l nf dnet gnet snet
        for {set k 0} {$k <= $nf} {incr k} {
            term $name $k [expr {$k % 2 ? $dnet : $snet}]
        }
        term $name g $gnet
        set x [expr {$cx + $half + 0.9}]
        set xend [expr {$cx + $half}]
    }
    set r [list $xring [expr {min($near, $far)}] [expr {$xend + 1.0}] [expr {max($near, $far)}]]
    if {$type eq "pfet"} {
        rect nwell {*}[grow $r 0.6]
        ring n {*}$r
    } else {
        ring p {*}$r
    }
    return $r
}

# Resistors side by side from x, each in its own guard ring. Returns the
# right edge.
proc resrow {names side y x} {
    foreach name $names {
        set x [expr {[resistor $name $x $side $y] + 1.5}]
    }
    return $x
}

# ---- Band layout ------------------------------------------------------------------
# Every band's rows stand in separate x ranges, so that no two leads share a
# column. Nets that several bands share drop on metal 2 at the left edge.
dict set dropx SB 8.2
set detpins {SEL_IN SEL_OUT VBD DET_EN VDET}
set xvdd 0.5
set xvss 1.5
set rings {}
set bands {}

proc tracks {xend} {
    global ty dropx detpins xvdd xvss bands
    dict for {net y} $ty {
        if {[lsearch $detpins $net] >= 0} {
            set x0 0
        } elseif {$net eq "VDD"} {
            set x0 [expr {$xvdd - 0.3}]
            via 2 3 $x0 [expr {$y-0.3}] [expr {$x0+0.6}] [expr {$y+0.3}]
        } elseif {$net eq "VSS"} {
            set x0 [expr {$xvss - 0.3}]
            via 2 3 $x0 [expr {$y-0.3}] [expr {$x0+0.6}] [expr {$y+0.3}]
        } elseif {[dict exists $dropx $net]} {
            set x0 [expr {[dict get $dropx $net] - 0.3}]
        } else {
            set x0 8.7
        }
        rect m3 $x0 [expr {$y-0.3}] $xend [expr {$y+0.3}]
    }
    lappend bands $ty
}

# ---- Band A: tap switches, select inverters, resistors ------------------------------
set yrow [expr {[dict get $bary VBL] - 0.7 - 21.0}]
set bottom [band {SEL_IN SEL_OUT SIB SOB VDD TI MI SW TO MO VSS SB VBL DG VDET} [expr {$yrow - 2.0}]]
set r [devrow {XSIP XSOP} 1 $yrow 9.0]
lappend rings n $r
set x [resrow {XRI XRO XRSW XRB XRG XRL} 1 $yrow [expr {[lindex $r 2] + 2.5}]]
set r [devrow {XSIN XSON XDI1 XSI1 XDI2 XSIH XSI2 XDI3 XDO1 XSO1 XDO2 XSOH XSO2 XDO3} \
           -1 [expr {$bottom - 1.7}] $x]
lappend rings p $r
tracks [expr {[lindex $r 2] + 0.5}]
set xwide [lindex $r 2]

# ---- Band B: ratio pair, square-law cell and replica, output pfets ----------------
set ytopb [expr {[lindex $r 1] - 1.5}]
set prow {DPL:XPR1 XPR1 XPB XPR2 DPM:XPR2 DOL:XPO1 XPO1 XMPD XPO2 DOR:XPO2 XENP}
set pw 0
foreach name {XPR1 XPO1 XMPD XENP} {
    lassign $size($name) type w l nf
    set pw [expr {max($pw, $w / double($nf))}]
}
set yrow [expr {$ytopb - 1.7 - $pw}]
set bottom [band {NB VBL PDI DET_EN DEB VBD SB DG DX ND} [expr {$yrow - 2.0}]]
set r [devrow $prow 1 $yrow 9.0]
lappend rings n $r
set x [expr {[lindex $r 2] + 1.0}]
set nrow {DBL:XMB1 XMB1 XMB2 XMA XMB3 XMB4 DBR:XMB4 DRL:XMR1 XMR1 XMD XMR2 DRR:XMR2 XMEN XENN XNOD}
set r [devrow $nrow -1 [expr {$bottom - 1.7}] $x]
lappend rings p $r
tracks [expr {[lindex $r 2] + 0.5}]
set xwide [expr {max($xwide, [lindex $r 2])}]

# ---- Bands C: output sinks about the output diode ----------------------------------
set ytopc [expr {[lindex $r 1] - 1.0}]
foreach row {{XSK1 XSK2 XNO XSK3 XSK4} {XSK5 XSK6 XSK7 XSK8}} {
    set bottom [band {ND VDET} $ytopc]
    set r [devrow $row -1 [expr {$bottom - 1.7}] 9.0]
    lappend rings p $r
    tracks [expr {[lindex $r 2] + 0.5}]
    set xwide [expr {max($xwide, [lindex $r 2])}]
    set ytopc [expr {[lindex $r 1] - 1.0}]
}

# ---- Drops --------------------------------------------------------------------------
dict for {net x} $dropx {
    set ys {}
    if {[dict exists $bary $net]} {
        lappend ys [dict get $bary $net]
    }
    foreach ty $bands {
        if {[dict exists $ty $net]} {
            set y [dict get $ty $net]
            lappend ys $y
            via 2 3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
        }
    }
    rect m2 [expr {$x-0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x+0.2}] [tcl::mathfunc::max {*}$ys]
}

# ---- Supplies -------------------------------------------------------------------------
# VSS enters on metal 3 through the dummy ring, VDD on metal 4 above it
set yss $ucy(0,4)
rect m3 0 [expr {$yss-0.5}] [expr {$ucx(0,4)-3.0}] [expr {$yss+0.5}]
via 2 3 [expr {$xvss-0.3}] [expr {$yss-0.3}] [expr {$xvss+0.3}] [expr {$yss+0.3}]
pin VSS m3 0 [expr {$yss-0.5}] 1.0 [expr {$yss+0.5}]
set ydd -4.0
rect m4 0 [expr {$ydd-0.3}] [expr {$xvdd+0.3}] [expr {$ydd+0.3}]
via 2 4 [expr {$xvdd-0.3}] [expr {$ydd-0.3}] [expr {$xvdd+0.3}] [expr {$ydd+0.3}]
pin VDD m4 0 [expr {$ydd-0.3}] 0.6 [expr {$ydd+0.3}]
set ylow $ydd
foreach {kind r} $rings {
    lassign $r x0 y0 x1 y1
    set ym [expr {($y0 + $y1) / 2.0}]
    set xl [expr {$kind eq "n" ? $xvdd : $xvss}]
    rect m1 [expr {$xl-0.3}] [expr {$ym-0.3}] $x0 [expr {$ym+0.3}]
    via 1 2 [expr {$xl-0.3}] [expr {$ym-0.3}] [expr {$xl+0.3}] [expr {$ym+0.3}]
    set low($kind) $ym
}
rect m2 [expr {$xvdd-0.3}] $low(n) [expr {$xvdd+0.3}] $ydd
rect m2 [expr {$xvss-0.3}] $low(p) [expr {$xvss+0.3}] $yss

# ---- Guard ring -------------------------------------------------------------------------
select top cell
lassign [box values] x0 y0 x1 y1
select clear
set guard [list [expr {$x0 / 200.0 - 1.5}] [expr {$y0 / 200.0 - 1.5}] \
               [expr {$x1 / 200.0 + 1.5}] [expr {$y1 / 200.0 + 1.5}]]
ring p {*}$guard
rect m1 [lindex $guard 0] [expr {$yss-0.3}] [expr {$xvss+0.3}] [expr {$yss+0.3}]
via 1 2 [expr {$xvss-0.3}] [expr {$yss-0.3}] [expr {$xvss+0.3}] [expr {$yss+0.3}]

# ---- Ports on the tracks ---------------------------------------------------------------
foreach ty $bands {
    dict for {net y} $ty {
        if {[lsearch $detpins $net] >= 0 && ![info exists pinned($net)]} {
            pin $net m3 0 [expr {$y-0.3}] 1.0 [expr {$y+0.3}]
            set pinned($net) 1
        }
    }
}
set ty $keep(bias_ty)
set keep(det_width) [expr {max($xwide, $xcell1)}]

# ============================================================================
# lna_rf
# ============================================================================
# Bias, core and buffer stand in one row, the M1 replica in line with M1.
# Below them are Cin at the input side and the supply bypass, with the
# detector under the buffer beside the bypass.

cell lna_rf

# ---- Blocks -------------------------------------------------------------------
inst XCORE lna_core 0 0
set m1_ring [moved lna_core $keep(core_ring)]
set bias_edge [lindex $keep(bias_ring) 2]
set bx [expr {[lindex $m1_ring 0] - 1.6 - $bias_edge}]
set by [expr {0.0 - [dict get $geo(XM1R) cy]}]
inst XBIAS lna_bias $bx $by
set ux [expr {[lindex [pinof lna_core VCAS] 2] + 3.2 - [lindex $pins(lna_buf,VDD) 1]}]
inst XBUF lna_buf $ux 0

# ---- Gate bias resistor -------------------------------------------------------
set bias_ring [moved lna_bias $keep(bias_ring)]
lassign $res(XRB) kind l
set rbx [expr {[lindex $bias_ring 2] - 6.0}]
set rby [expr {[lindex $bias_ring 1] - 1.6 - 3.9 - $l / 2.0}]
lassign [poly XRB $rbx $rby] rb_bot rb_top

# VB1 from its track, down on metal 4
set yb1 [expr {[dict get $ty VB1] + $by}]
lassign $rb_top x0 y0 x1 y1
via 3 4 [expr {$rbx-0.3}] [expr {$yb1-0.3}] [expr {$rbx+0.3}] [expr {$yb1+0.3}]
rect m4 [expr {$rbx-0.3}] [expr {($y0+$y1)/2.0-0.3}] [expr {$rbx+0.3}] [expr {$yb1+0.3}]
via 1 4 [expr {$rbx-0.17}] [expr {($y0+$y1)/2.0-0.3}] [expr {$rbx+0.17}] [expr {($y0+$y1)/2.0+0.3}]

# GATE from the foot of XRB to the core's gate pin
lassign $rb_bot x0 y0 x1 y1
set yg [expr {($y0+$y1)/2.0}]
via 1 4 [expr {$rbx-0.17}] [expr {$yg-0.3}] [expr {$rbx+0.17}] [expr {$yg+0.3}]
lassign [pinof lna_core GATE] a0 b0 a1 b1
rect m4 [expr {$rbx-0.3}] [expr {$yg-0.3}] $a1 [expr {$yg+0.3}]
rect m4 $a0 [expr {$yg-0.3}] $a1 $b1
pin GATE m4 [expr {$rbx-2.3}] [expr {$yg-0.3}] [expr {$rbx-0.3}] [expr {$yg+0.3}]

# ---- VCAS ---------------------------------------------------------------------
set yc [expr {[dict get $ty VCAS] + $by}]
set xc [expr {[lindex $bias_ring 2] - 2.0}]
via 3 4 [expr {$xc-0.6}] [expr {$yc-0.3}] $xc [expr {$yc+0.3}]
lassign [moved lna_core $keep(core_vcas)] a0 b0 a1 b1
rect m4 [expr {$xc-0.6}] [expr {$yc-0.3}] $a1 [expr {$yc+0.3}]
rect m4 $a0 $b1 $a1 [expr {$yc+0.3}]

# VCAS also reaches the triode gate filter, on metal 4 from the same track
lassign [moved lna_core $keep(core_vcas_gf)] a0 b0 a1 b1
via 3 4 $a0 [expr {$yc-0.3}] $a1 [expr {$yc+0.3}]
rect m4 $a0 [expr {$yc-0.3}] $a1 $b0

# ---- DRN to the follower gate -------------------------------------------------
lassign [moved lna_core $keep(core_drn)] a0 b0 a1 b1
lassign [pinof lna_buf DRN] x0 y0 x1 y1
set xd [expr {$x0 - 1.2}]
rect m4 [expr {$a1-1.2}] $y0 $a1 $b1
rect m4 [expr {$a1-1.2}] $y0 [expr {$xd+0.6}] $y1
rect m2 $xd $y0 $x1 $y1
via 2 4 $xd $y0 [expr {$xd+0.6}] $y1
pin DRN m4 [expr {$a1-2.0}] $b0 $a1 $b1

# ---- VBS along the bottom of the blocks, on metal 4 ------------------------------
lassign [pinof lna_bias VBS] x0 y0 x1 y1
lassign [pinof lna_buf VBS] a0 b0 a1 b1
set yv [expr {$y0 - 3.0}]
set xs [expr {$a0 - 2.0}]
rect m4 $x0 $yv $x1 $y1
rect m4 $x0 $yv $xs [expr {$yv+1.0}]
rect m4 [expr {$xs-0.3}] $yv [expr {$xs+0.3}] $b1
rect m4 [expr {$xs-0.3}] $b0 [expr {$a0+0.6}] $b1
via 2 4 $a0 $b0 [expr {$a0+0.6}] $b1

# ---- Input coupling -------------------------------------------------------------
lassign $mim(XCIN) w nx ny
set hx [expr {$nx * ($w + 3.06) / 2.0}]
set hy [expr {$ny * ($w + 1.6) / 2.0}]
set cix [expr {$bx - 5.0 + $hx}]
set ciy [expr {$yv - 3.0 - 2.4 - $hy}]
lassign [caps XCIN $cix $ciy top] ci_plate ci_land
lassign $ci_land a0 b0 a1 b1
pin PAD m4 [expr {$a0-3.0}] $b0 $a0 $b1
lassign $ci_plate a0 b0 a1 b1
pin LGA m3 [expr {$a0-3.0}] $b0 $a0 [expr {$b0+2.0}]

# ---- Supply bypass ------------------------------------------------------------
lassign $mim(XCV) w nx ny
set hx [expr {$nx * ($w + 3.06) / 2.0}]
set hy [expr {$ny * ($w + 1.6) / 2.0}]
set cvx [expr {$a1 + 4.0 + $hx}]
set cvy [expr {$yv - 3.0 - 2.4 - $hy}]
lassign [caps XCV $cvx $cvy top] cv_plate cv_land

# ---- Detector ----------------------------------------------------------------------
# Under the buffer, beside the bypass. PAD runs on metal 4 between the bars
# and the VBS line, RFOUT down the right side.
lassign $cv_plate a0 b0 a1 b1
set dx [expr {$a1 + 6.4}]
set dy -52.0
inst XDET lna_det $dx $dy

lassign $ci_land x0 y0 x1 y1
lassign [pinof lna_det PAD] a0 b0 a1 b1
rect m4 [expr {$x1-2.0}] $y0 $x1 $b1
rect m4 [expr {$x1-2.0}] $b0 $a1 $b1

lassign [pinof lna_buf RFOUT] x0 y0 x1 y1
lassign [pinof lna_det RFOUT] a0 b0 a1 b1
rect m3 $x0 $y0 $a1 $y1
via 3 4 $a0 $y0 $a1 $y1
rect m4 $a0 $b0 $a1 $y1

lassign [pinof lna_det VDD] a0 b0 a1 b1
lassign $cv_land x0 y0 x1 y1
rect m4 [expr {$x1-1.0}] $b0 $a1 $b1

lassign [pinof lna_det VSS] a0 b0 a1 b1
lassign $cv_plate x0 y0 x1 y1
rect m3 [expr {$x1-1.0}] $b0 $a1 $b1

# VBD and DET_EN from the bias tracks, left of the bias, along the channel
# under it and down beside the bypass
set k 0
foreach {net ych xdown} [list DET_EN [expr {$dy-1.4}] [expr {$dx-4.5}] VBD [expr {$dy-0.6}] [expr {$dx-3.5}]] {
    lassign [pinof lna_bias $net] x0 y0 x1 y1
    set xup [expr {$x0 - 2.4 + 0.8 * $k}]
    set yp [expr {($y0 + $y1) / 2.0}]
    via 2 3 $x0 [expr {$yp-0.3}] [expr {$x0+0.6}] [expr {$yp+0.3}]
    rect m2 [expr {$xup-0.2}] [expr {$yp-0.2}] [expr {$x0+0.6}] [expr {$yp+0.2}]
    rect m2 [expr {$xup-0.2}] [expr {$ych-0.2}] [expr {$xup+0.2}] [expr {$yp+0.2}]
    rect m2 [expr {$xup-0.2}] [expr {$ych-0.2}] [expr {$xdown+0.2}] [expr {$ych+0.2}]
    lassign [pinof lna_det $net] a0 b0 a1 b1
    set yd [expr {($b0 + $b1) / 2.0}]
    rect m2 [expr {$xdown-0.2}] [expr {$yd-0.3}] [expr {$xdown+0.2}] [expr {$ych+0.2}]
    via 2 3 [expr {$xdown-0.3}] [expr {$yd-0.3}] [expr {$xdown+0.3}] [expr {$yd+0.3}]
    rect m3 [expr {$xdown-0.3}] [expr {$yd-0.3}] $a1 [expr {$yd+0.3}]
    incr k
}

# ---- VDD ----------------------------------------------------------------------
# A metal 5 trunk from the pfet ring of the bias, over the core, to the
# buffer, and down to the bypass
set pring [moved lna_bias $keep(bias_pring)]
lassign [pinof lna_buf VDD] x0 y0 x1 y1
set yt0 $y0
set yt1 [expr {$y0 + 2.0}]
set xv [expr {[lindex $pring 2] - 1.0}]
set yr [lindex $pring 3]
via 1 2 [expr {$xv-0.15}] [expr {$yr-0.15}] [expr {$xv+0.15}] [expr {$yr+0.15}]
rect m2 [expr {$xv-0.15}] [expr {$yr-0.15}] [expr {$xv+0.15}] [expr {$yr+2.0}]
via 2 5 [expr {$xv-0.7}] [expr {$yr+1.0}] [expr {$xv+0.7}] [expr {$yr+2.4}]
rect m5 [expr {$xv-0.8}] $yt0 [expr {$xv+0.8}] [expr {$yr+2.6}]
set xb [expr {$x0 + 0.8}]
set xd [expr {[lindex $cv_land 2] - 3.0}]
rect m5 [expr {$xv-0.8}] $yt0 [expr {max($xb, $xd)+0.8}] $yt1
via 2 5 [expr {$xb-0.7}] [expr {$yt0+0.3}] [expr {$xb+0.7}] [expr {$yt0+1.7}]
lassign [pinof lna_core VDD] a0 b0 a1 b1
rect m4 $a0 $yt0 $a1 $b1
via 4 5 [expr {$a0+0.3}] [expr {$yt0+0.3}] [expr {$a0+1.7}] [expr {$yt0+1.7}]
lassign $cv_land a0 b0 a1 b1
rect m5 [expr {$xd-0.8}] [expr {$b1-1.8}] [expr {$xd+0.8}] $yt1
via 4 5 [expr {$xd-0.7}] [expr {$b1-1.6}] [expr {$xd+0.7}] [expr {$b1-0.2}]
pin VDD m5 [expr {$xv-0.8}] [expr {$yr+0.3}] [expr {$xv+0.8}] [expr {$yr+2.6}]

# ---- VSS ----------------------------------------------------------------------
# Buffer and core straight down to the bypass plate on metal 3, bias ring to
# the core ring on metal 1
lassign $cv_plate a0 b0 a1 b1
foreach cellname {lna_buf lna_core} {
    lassign [pinof $cellname VSS] x0 y0 x1 y1
    if {$cellname eq "lna_buf"} {
        via 2 3 $x0 $y0 [expr {$x0+1.0}] $y1
        set x1 [expr {$x0+1.0}]
    }
    rect m3 $x0 [expr {$b1-1.0}] $x1 $y1
}
pin VSS m3 $x0 [expr {$b1+3.0}] $x1 [expr {$b1+5.0}]
lassign [pinof lna_bias VSS] x0 y0 x1 y1
via 1 2 $x0 $y0 $x1 [expr {$y0+0.3}]
rect m1 $x0 $y0 [lindex $m1_ring 0] [expr {$y0+0.3}]
rect m1 [expr {[lindex $m1_ring 0]-0.115}] $y0 [expr {[lindex $m1_ring 0]+0.115}] [lindex $m1_ring 1]

# ---- Ports on the blocks ----------------------------------------------------------
foreach {name cellname} {SRC lna_core IBIAS lna_bias VBC lna_bias DET_EN lna_bias RFOUT lna_buf
                         SEL_IN lna_det SEL_OUT lna_det VDET lna_det} {
    pin $name [lindex $pins($cellname,$name) 0] {*}[pinof $cellname $name]
}

gds write lna_rf.gds
quit -noprompt
