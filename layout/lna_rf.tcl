# ============================================================================
# lna_rf.tcl   Layout of the drawn RF core
# ============================================================================

file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag] { file delete $old }
units internal
snap internal
load lna_rf

# ============================================================================
# Devices
# ============================================================================
# Type, total W, L and nf as in the schematics, then drain, gate and source.
# Units of one mirror device (XPD_1 ...) are joined again by LVS.

array set dev {
    XM1   {nfet 450  0.15 180 MID   GATE   SRC}
    XM2   {nfet 225  0.15 45  DRN   VCAS   MID}
    XMT   {nfet 265  1    53  LOADT LOADG  VSS}
    XMF   {nfet 200  0.15 40  VDD   DRN    OUT}
    XMS   {nfet 340  0.5  68  OUT   VBS    VSS}
    XMR   {nfet 5    0.5  1   IBIAS IBIAS  VSS}
    XM1R  {nfet 5    0.15 2   MIDR  VB1    VSS}
    XMN   {nfet 2.8  0.5  1   PB    IBIAS  VSS}
    XM2R  {nfet 2.5  0.15 1   VB1   VCAS   MIDR}
    XMC   {nfet 1.25 0.15 1   VCAS  VCAS   CR}
    XIN   {nfet 0.5  0.15 1   ENB   DET_EN VSS}
    XMO   {nfet 0.5  0.15 1   VBC   ENB    VSS}
    XMB   {nfet 2    2    1   VBC   VBC    VSS}
    XPD_1 {pfet 10   1    2   PB    PB     VDD}
    XPR_1 {pfet 10.6 1    2   VB1   PB     VDD}
    XPC_1 {pfet 10   1    2   VCAS  PB     VDD}
    XPK   {pfet 5    1    1   PK    PB     VDD}
    XPC_2 {pfet 5    1    1   VCAS  PB     VDD}
    XPT   {pfet 8    1    2   PT    PB     VDD}
    XIP   {pfet 1    0.15 1   ENB   DET_EN VDD}
    XPS   {pfet 2    0.15 1   VBC   ENB    PK}
    XPTS  {pfet 2    0.15 1   VBD   ENB    PT}
    XSIP  {pfet 1    0.15 1   SIB   SEL_IN  VDD}
    XSIN  {nfet 0.5  0.15 1   SIB   SEL_IN  VSS}
    XSOP  {pfet 1    0.15 1   SOB   SEL_OUT VDD}
    XSON  {nfet 0.5  0.15 1   SOB   SEL_OUT VSS}
    XENP  {pfet 1    0.15 1   DEB   DET_EN  VDD}
    XENN  {nfet 0.5  0.15 1   DEB   DET_EN  VSS}
    XSI1  {nfet 16   0.15 4   TI    SEL_IN  MI}
    XSIH  {nfet 0.5  0.15 1   MI    SIB     VSS}
    XSI2  {nfet 16   0.15 4   MI    SEL_IN  SW}
    XDI1  {nfet 8    0.15 2   TI    SIB     TI}
    XDI2  {nfet 16   0.15 4   MI    SIB     MI}
    XDI3  {nfet 8    0.15 2   SW    SIB     SW}
    XSO1  {nfet 16   0.15 4   TO    SEL_OUT MO}
    XSOH  {nfet 0.5  0.15 1   MO    SOB     VSS}
    XSO2  {nfet 16   0.15 4   MO    SEL_OUT SW}
    XDO1  {nfet 8    0.15 2   TO    SOB     TO}
    XDO2  {nfet 16   0.15 4   MO    SOB     MO}
    XDO3  {nfet 8    0.15 2   SW    SOB     SW}
    XMA   {nfet 8    1    2   VBD   VBD     VSS}
    XMB1  {nfet 16   1    2   NB    VBD     SB}
    XMB2  {nfet 16   1    2   NB    VBD     SB}
    XMB3  {nfet 16   1    2   NB    VBD     SB}
    XMB4  {nfet 16   1    2   NB    VBD     SB}
    XPB   {pfet 8    2    2   NB    NB      VDD}
    XPR1  {pfet 8    2    2   VBL   NB      VDD}
    XPR2  {pfet 8    2    2   VBL   NB      VDD}
    XMR1  {nfet 32   0.5  4   VBL   VBL     VSS}
    XMR2  {nfet 32   0.5  4   VBL   VBL     VSS}
    XMD   {nfet 16   0.5  2   DX    DG      VSS}
    XMEN  {nfet 4    0.15 2   PDI   DET_EN  DX}
    XMPD  {pfet 4    2    1   PDI   PDI     VDD}
    XPO1  {pfet 20   2    4   ND    PDI     VDD}
    XPO2  {pfet 20   2    4   ND    PDI     VDD}
    XNO   {nfet 22   1    4   ND    ND      VSS}
    XNOD  {nfet 0.5  0.15 1   ND    DEB     VSS}
}
foreach name {XPD_2 XPD_3 XPD_4 XPD_5} { set dev($name) $dev(XPD_1) }
foreach name {XPR_2 XPR_3 XPR_4 XPR_5} { set dev($name) $dev(XPR_1) }
set dev(XPC_3) $dev(XPC_1)
for {set i 1} {$i <= 8} {incr i} { set dev(XSK$i) {nfet 50 1 10 VDET ND VSS} }

# MIM arrays: unit w, nx, ny, top plate, bottom plate
array set mim {
    XCIN {21   3  3 PAD   LGA}
    XCV  {28   8  2 VDD   VSS}
    XCD  {23.3 3  3 DRN   LOADC}
    XCO  {23.3 3  3 OUT   RFOUT}
    XCGS {10   1  1 GATE  SRC}
    XCC  {30   1  1 VCAS  VSS}
    XCG  {30   1  1 LOADG VSS}
    XCS  {30   1  1 VBS   VSS}
    XCB  {30   1  1 VB1   VSS}
    XCI  {6   11  1 PAD   TI}
    XCP  {6    8  1 TO    VSS}
    XCSO {6    3  1 RFOUT TO}
    XCCD {6    8  2 DG    SW}
    XCBL {6    5  1 VBL   VSS}
    XCF  {6    6  1 VDET  VSS}
}

# Poly resistors: kind, length of a bar, then the nets at the track-facing end
# and at the far end. A snake gives its segments before the nets; its end
# segments carry the heads, so they are drawn longer than an equal share.
array set res {
    XRD1 {5p73 2.2   LOADT LOADC}
    XRD2 {5p73 2.2   LOADT LOADC}
    XRB  {0p35 10    VB1   GATE}
    XRBD {0p35 15    SB    VSS}
    XRL  {2p85 11.5  VDET  VDD}
    XRG  {0p35 12.02 2 VCAS  LOADG}
    XRS  {0p35 13.45 4 IBIAS VBS}
    XRC  {0p35 10.02 2 CR    VSS}
    XRI  {0p35 12.91 8 TI    MI}
    XRO  {0p35 12.91 8 TO    MO}
    XRSW {0p35 7.02  2 SW    VSS}
    XRGD {0p35 7.02  2 VBL   DG}
}

# ============================================================================
# Drawing procedures
# ============================================================================
# Each region is drawn about its own origin; anchors are kept in the top
# cell's coordinates.

set ox 0.0
set oy 0.0
proc origin {x y} {
    global ox oy
    set ox $x
    set oy $y
}
proc u {x} { return [expr {round($x * 200.0)}] }
proc at {x0 y0 x1 y1} {
    global ox oy
    box values [u [expr {min($x0,$x1)+$ox}]] [u [expr {min($y0,$y1)+$oy}]] \
        [u [expr {max($x0,$x1)+$ox}]] [u [expr {max($y0,$y1)+$oy}]]
}
proc rect {layer x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    paint $layer
}
proc moved {r} {
    global ox oy
    lassign $r x0 y0 x1 y1
    return [list [expr {$x0+$ox}] [expr {$y0+$oy}] [expr {$x1+$ox}] [expr {$y1+$oy}]]
}
proc grow {r d} {
    lassign $r x0 y0 x1 y1
    return [list [expr {$x0-$d}] [expr {$y0-$d}] [expr {$x1+$d}] [expr {$y1+$d}]]
}

foreach path {GATE SRC MID DRN VDD OUT VSS} { set count($path) {} }

# Cuts that Magic writes in a via box: border, cut and space of each layer
array set cutrule {1 {0.055 0.15 0.17} 2 {0.04 0.2 0.2} 3 {0.06 0.2 0.2} 4 {0.19 0.8 0.8}}
proc cuts {m w h} {
    global cutrule
    lassign $cutrule($m) b c s
    set n [expr {int((abs($w) - 2*$b + $s) / ($c + $s) + 1e-6)}]
    return [expr {$n * int((abs($h) - 2*$b + $s) / ($c + $s) + 1e-6)}]
}

# Via stack from metal a to metal b over one rectangle. A path name adds the
# cuts to that path's count.
proc via {a b x0 y0 x1 y1 {path ""}} {
    global count
    for {set m $a} {$m < $b} {incr m} {
        # The kit's via 4 grows metal 5 by 0.12 um, so its box is kept inside
        set d [expr {$m == 4 ? 0.12 : 0.0}]
        at [expr {$x0+$d}] [expr {$y0+$d}] [expr {$x1-$d}] [expr {$y1-$d}]
        sky130::via${m}_draw
        if {$path ne ""} {
            dict incr count($path) via$m [cuts $m [expr {$x1-$x0-2*$d}] [expr {$y1-$y0-2*$d}]]
        }
    }
}

# Strap on one metal with a via array down to the metal below, with both
# counted for the path
proc strap {path layer x0 y0 x1 y1 {down 0}} {
    global count
    rect m$layer $x0 $y0 $x1 $y1
    set width [expr {min(abs($x1-$x0), abs($y1-$y0))}]
    if {[dict exists $count($path) m$layer]} {
        set width [expr {min($width, [dict get $count($path) m$layer])}]
    }
    dict set count($path) m$layer [format %.2f $width]
    if {$down} {
        via [expr {$layer-1}] $layer $x0 $y0 $x1 $y1 $path
    }
}

proc pin {name layer x0 y0 x1 y1} {
    global pins
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
    set pins($name) [moved [list $x0 $y0 $x1 $y1]]
}

# Tap ring on the given centre line, contacted up to metal 1 on every side.
# The kit's guard ring fills its whole inside with well, so it is not used.
proc ring {kind x0 y0 x1 y1} {
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        tapline $kind $a $b $c $d
    }
}

# One side of a ring, a straight tap on its centre line
proc tapline {kind a b c d} {
    lassign [expr {$kind eq "p" ? {psd psc} : {nsd nsc}}] tap cont
    if {$kind eq "n"} {
        rect nwell [expr {$a-0.6}] [expr {$b-0.6}] [expr {$c+0.6}] [expr {$d+0.6}]
    }
    rect $tap [expr {$a-0.145}] [expr {$b-0.145}] [expr {$c+0.145}] [expr {$d+0.145}]
    rect li   [expr {$a-0.145}] [expr {$b-0.145}] [expr {$c+0.145}] [expr {$d+0.145}]
    rect m1   [expr {$a-0.115}] [expr {$b-0.115}] [expr {$c+0.115}] [expr {$d+0.115}]
    lassign [expr {$b == $d ? {0.3 -0.085 0.45 -0.085} : {-0.085 0.3 -0.085 0.45}}] ex ey fx fy
    rect $cont [expr {$a+$ex}] [expr {$b+$ey}] [expr {$c-$ex}] [expr {$d-$ey}]
    at [expr {$a+$fx}] [expr {$b+$fy}] [expr {$c-$fx}] [expr {$d-$fy}]
    sky130::mcon_draw
}

# Generated cell with its centre at (cx, cy), optionally upside down
proc place {name cx cy {flip 0}} {
    global ox oy
    select cell $name
    if {$flip} {
        upsidedown
    }
    set b [box values]
    set dx [expr {[u [expr {$cx+$ox}]] - ([lindex $b 0] + [lindex $b 2]) / 2}]
    set dy [expr {[u [expr {$cy+$oy}]] - ([lindex $b 1] + [lindex $b 3]) / 2}]
    move to [expr {[lindex $b 0] + $dx}] [expr {[lindex $b 1] + $dy}]
    select clear
}

# Finger pitch of the kit's generator; short nfets keep 0.48 um
proc pitch {type l} {
    return [expr {$type eq "nfet" ? max($l + 0.29, 0.48) : $l + 0.29}]
}

# MOSFET of nf fingers of width fw from the kit's generator, no ring
proc mos {name type fw l nf cx cy} {
    global geo
    set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set p w $fw
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$p
    place $name $cx $cy
    set pad [expr {$type eq "nfet" ? 0.16 : 0.205}]
    set geo($name) [dict create cx $cx cy $cy w $fw l $l nf $nf pitch [pitch $type $l] pad $pad]
}

# A schematic device drawn whole, with its own finger width
proc device {name cx cy} {
    global dev
    lassign $dev($name) type w l nf
    mos $name $type [expr {$w / double($nf)}] $l $nf $cx $cy
}

proc stripe {name k} {
    global geo
    dict with geo($name) {}
    return [expr {$cx + ($k - $nf / 2.0) * $pitch}]
}
proc finger {name k} {
    return [expr {[stripe $name $k] + [dict get $::geo($name) pitch] / 2.0}]
}
proc edges {name} {
    global geo
    dict with geo($name) {}
    set half [expr {$nf * $pitch / 2.0 + 0.145}]
    return [list [expr {$cx - $half}] [expr {$cy - $w/2.0}] [expr {$cx + $half}] [expr {$cy + $w/2.0}]]
}

# Metal 1 of a source/drain stripe widened to a via 1 column along it
proc stripevia {x ya yb} {
    set y0 [expr {min($ya, $yb)}]
    set y1 [expr {max($ya, $yb)}]
    rect m1 [expr {$x-0.13}] $y0 [expr {$x+0.13}] $y1
    rect via1 [expr {$x-0.13}] [expr {$y0+0.05}] [expr {$x+0.13}] [expr {$y1-0.05}]
}

# Source and drain leads on metal 2, one direction per stripe (d down to the
# bar below, u up to the bar above, - none). Returns both bars.
proc leads {name dirs gapd bard gapu baru} {
    global geo
    dict with geo($name) {}
    set yb [expr {$cy - $w/2.0}]
    set yt [expr {$cy + $w/2.0}]
    set xs(d) {}
    set xs(u) {}
    set k 0
    foreach dir $dirs {
        set x [stripe $name $k]
        incr k
        if {$dir eq "-"} {
            continue
        }
        stripevia $x $yb $yt
        lappend xs($dir) $x
        if {$dir eq "d"} {
            rect m2 [expr {$x-0.13}] [expr {$yb-$gapd}] [expr {$x+0.13}] $yt
        } else {
            rect m2 [expr {$x-0.13}] $yb [expr {$x+0.13}] [expr {$yt+$gapu}]
        }
    }
    set bars {}
    foreach {dir y0 y1} [list d [expr {$yb-$gapd-$bard}] [expr {$yb-$gapd}] u [expr {$yt+$gapu}] [expr {$yt+$gapu+$baru}]] {
        if {[llength $xs($dir)] == 0} {
            lappend bars {}
            continue
        }
        set bar [list [expr {[tcl::mathfunc::min {*}$xs($dir)]-0.13}] $y0 [expr {[tcl::mathfunc::max {*}$xs($dir)]+0.13}] $y1]
        rect m2 {*}$bar
        lappend bars $bar
    }
    return $bars
}
proc alternate {n {first d}} {
    set other [expr {$first eq "d" ? "u" : "d"}]
    set dirs {}
    for {set k 0} {$k <= $n} {incr k} {
        lappend dirs [expr {$k % 2 ? $other : $first}]
    }
    return $dirs
}

# Metal 1 bars over the generator's poly contact rows from finger a to b,
# joined at one side. Returns the join.
proc gate {name {side left} {a 0} {b -1}} {
    global geo
    dict with geo($name) {}
    if {$b < 0} {
        set b [expr {$nf - 1}]
    }
    set xl [expr {[finger $name $a] - 0.15}]
    set xr [expr {[finger $name $b] + 0.15}]
    if {$side eq "left"} {
        set xl [expr {[stripe $name $a] - 0.7}]
        set jl $xl
    } else {
        set xr [expr {[stripe $name [expr {$b+1}]] + 0.7}]
        set jl [expr {$xr - 0.3}]
    }
    set y0 [expr {$cy - $w/2.0 - $pad}]
    set y1 [expr {$cy + $w/2.0 + $pad}]
    rect m1 $xl [expr {$y0-0.23}] $xr $y0
    rect m1 $xl $y1 $xr [expr {$y1+0.23}]
    set join [list $jl [expr {$y0-0.23}] [expr {$jl+0.3}] [expr {$y1+0.23}]]
    rect m1 {*}$join
    return $join
}

# Poly bus over one end (side -1 below, 1 above) of fingers a to b, with two
# poly contacts and one metal 1 contact at every finger. The contacts stand on
# the generator's own, which alternate between the ends. Returns the metal 1 bar.
proc polybus {name side a b} {
    global geo count
    dict with geo($name) {}
    set e [expr {$cy + $side * $w / 2.0}]
    set f0 [finger $name $a]
    set f1 [finger $name $b]
    rect poly [expr {$f0-0.165}] [expr {$e+$side*0.11}] [expr {$f1+0.165}] [expr {$e+$side*0.78}]
    rect li [expr {$f0-0.165}] [expr {$e+$side*0.19}] [expr {$f1+0.165}] [expr {$e+$side*0.70}]
    set bar [list [expr {$f0-0.2}] [expr {$e+$side*0.16}] [expr {$f1+0.2}] [expr {$e+$side*0.82}]]
    rect m1 {*}$bar
    for {set k $a} {$k <= $b} {incr k} {
        set x [finger $name $k]
        foreach y {0.19 0.53} {
            rect pc [expr {$x-0.085}] [expr {$e+$side*$y}] [expr {$x+0.085}] [expr {$e+$side*($y+0.17)}]
        }
        rect mcon [expr {$x-0.085}] [expr {$e+$side*0.19}] [expr {$x+0.085}] [expr {$e+$side*0.36}]
    }
    if {$name ne "XM1R"} {
        dict incr count(GATE) licon [expr {2 * ($b - $a + 1)}]
        dict incr count(GATE) mcon [expr {$b - $a + 1}]
    }
    return $bar
}

# Gate band of a row of M1: the poly bus, via columns at the stripes whose
# leads leave on the other side, and a metal 3 strap from x0 to x1 over them
proc gateband {name side dirs x0 x1} {
    global geo
    dict with geo($name) {}
    set e [expr {$cy + $side * $w / 2.0}]
    polybus $name $side 0 [expr {$nf-1}]
    # A column at every fourth stripe, short and under a narrow strap, keeps
    # the gate's coupling to the leads that cross the band small
    set away [expr {$side < 0 ? "u" : "d"}]
    for {set k 1} {$k < $nf} {incr k} {
        if {[lindex $dirs $k] eq $away && $k % 4 < 2} {
            set x [stripe $name $k]
            via 1 3 [expr {$x-0.15}] [expr {$e+$side*0.21}] [expr {$x+0.15}] [expr {$e+$side*0.77}] GATE
        }
    }
    set strap [list $x0 [expr {$e+$side*0.185}] $x1 [expr {$e+$side*0.985}]]
    strap GATE 3 {*}$strap
    return $strap
}

# Dummy finger, gate, source and drain tied on metal 2 to the rail at height tie
proc dummy {name type fw l cx cy tie} {
    global geo
    mos $name $type $fw $l 1 $cx $cy
    set pad [dict get $geo($name) pad]
    set xa [expr {[stripe $name 0] - 0.13}]
    set xb [expr {[stripe $name 1] + 0.13}]
    set yb [expr {$cy - $fw/2.0}]
    set yt [expr {$cy + $fw/2.0}]
    foreach k {0 1} {
        stripevia [stripe $name $k] $yb $yt
    }
    set yg [expr {$yb - $pad - 0.245}]
    via 1 2 [expr {$cx-0.13}] $yg [expr {$cx+0.13}] [expr {$yb-$pad+0.015}]
    rect m1 [expr {$cx-0.2}] [expr {$yt+$pad}] [expr {$cx+0.2}] [expr {$yt+$pad+0.23}]
    rect m2 $xa [expr {min($tie-0.18, $yg)}] $xb [expr {max($tie+0.18, $yt)}]
    via 1 2 $xa [expr {$tie-0.13}] $xb [expr {$tie+0.13}]
}

# MIM array from the kit's generator, top plates joined by a metal 4 bar on
# one side. The kit would join the bottom plates on metal 4 strips across that
# bar, so they are merged on metal 3 instead. Returns the plate and the bar's
# outer half, where vias may land clear of the plate.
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
    set plate [list [expr {$cx-$hx+0.6}] [expr {$cy-$hy+0.6}] [expr {$cx+$hx-0.6}] [expr {$cy+$hy-0.6}]]
    rect m3 {*}$plate
    set first [expr {$cx - $hx + $pitch/2.0 - 0.73}]
    set last  [expr {$cx + $hx - $pitch/2.0 - 0.73}]
    set bx0 [expr {min($first - 0.26, $cx - $hx + 0.6)}]
    set bx1 [expr {max($last + 0.26, $cx + $hx - 0.6)}]
    set s [expr {$side eq "top" ? 1 : -1}]
    set y0 [expr {$cy + $s*$hy}]
    rect m4 $bx0 $y0 $bx1 [expr {$y0 + $s*$bar}]
    for {set i 0} {$i < $nx} {incr i} {
        set x [expr {$first + $i * $pitch}]
        rect m4 [expr {$x-0.26}] [expr {$cy-$hy}] [expr {$x+0.26}] [expr {$cy+$hy}]
    }
    set ya [expr {$y0 + $s*$bar/2.0}]
    set yb [expr {$y0 + $s*$bar}]
    return [list $plate [list $bx0 [expr {min($ya,$yb)}] $bx1 [expr {max($ya,$yb)}]]]
}

# Poly resistor from the kit's generator with its near end at height y, above
# (side 1) or below (side -1), from x. Returns its right edge and its heads as
# net, centre x, and the head's span in y.
proc resistor {name x side y} {
    global res
    lassign $res($name) kind l nx near far
    if {[llength $res($name)] == 4} {
        lassign $res($name) kind l near far
        set nx 1
    }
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
    place $name $cx $cy [expr {$side < 0}]
    if {$nx > 1} {
        set off [expr {($nx - 1) / 2.0 * 0.83}]
        set ya [expr {$cy - $side * $l / 2.0}]
        set yb [expr {$ya + $side * 2.16}]
        set heads [list $near [expr {$cx - $off}] $ya $yb $far [expr {$cx + $off}] $ya $yb]
        foreach {net hx ya yb} $heads {
            at [expr {$hx-0.145}] [expr {min($ya,$yb)+0.1}] [expr {$hx+0.145}] [expr {max($ya,$yb)-0.1}]
            sky130::mcon_draw
        }
    } else {
        set y0 [expr {$l / 2.0 + 0.1}]
        set y1 [expr {$l / 2.0 + 1.9}]
        set heads [list $near $cx [expr {$cy - $side * $y1}] [expr {$cy - $side * $y0}] \
                        $far  $cx [expr {$cy + $side * $y0}] [expr {$cy + $side * $y1}]]
    }
    return [list [expr {$x + 2.0 * $hw}] $heads]
}

# ============================================================================
# Rows beside a band of tracks
# ============================================================================
# Small devices stand in rows above and below a band of metal 3 tracks, one a
# net, and each terminal reaches its track or its row's supply ring on a
# metal 2 lead.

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

# Lead at x from a terminal spanning ya to yb to the track or rail of net. A
# gate join takes its via 1 at the end nearest the track, a resistor head at
# its middle, from where a far head first jogs sideways past the body.
proc lead {net x ya yb {hw 0.13} {on ""} {jog 0}} {
    global ty rail
    set t [expr {[info exists rail($net)] ? $rail($net) : [dict get $ty $net]}]
    if {$on eq "end"} {
        set ya [expr {$t > $yb ? $yb - 0.3 : $ya}]
        set yb [expr {$ya + 0.3}]
        via 1 2 [expr {$x-$hw}] $ya [expr {$x+$hw}] $yb
    } elseif {$on eq "mid"} {
        set ya [expr {($ya + $yb) / 2.0 - 0.15}]
        set yb [expr {$ya + 0.3}]
        via 1 2 [expr {$x-$hw}] $ya [expr {$x+$hw}] $yb
        rect m2 [expr {$x-$hw}] $ya [expr {$x+$jog+0.15}] $yb
        set x [expr {$x + $jog}]
    }
    rect m2 [expr {$x-$hw}] [expr {min($ya, $t-0.15)}] [expr {$x+$hw}] [expr {max($yb, $t+0.15)}]
    if {[info exists rail($net)]} {
        via 1 2 [expr {$x-0.135}] [expr {$t-0.135}] [expr {$x+0.135}] [expr {$t+0.135}]
    } else {
        via 2 3 [expr {$x-0.15}] [expr {$t-0.15}] [expr {$x+0.15}] [expr {$t+0.15}]
    }
}

# Row of devices from x, above (side 1) or below (side -1) the band, its edge
# near the band at height y. NAME:LIKE is a dummy finger of LIKE, and a
# resistor's name draws it. Returns the row's ring.
proc devrow {entries side y x} {
    global dev geo res rail
    set wmax 0
    set type ""
    foreach entry $entries {
        set like [lindex [split $entry :] end]
        if {[info exists dev($like)]} {
            lassign $dev($like) type w l nf
            set wmax [expr {max($wmax, $w / double($nf))}]
        }
    }
    set gap [expr {$type eq "pfet" ? 1.1 : 0.8}]
    set near [expr {$y - $side * $gap}]
    set far [expr {$y + $side * ($wmax + $gap)}]
    array unset rail
    set rail([expr {$type eq "pfet" ? "VDD" : "VSS"}]) $far
    set xring [expr {$x - 0.3}]
    set x [expr {$x + 0.9}]
    set xend $x
    foreach entry $entries {
        lassign [split $entry :] name like
        if {$like ne ""} {
            lassign $dev($like) ltype lw ll lnf
            set fw [expr {$lw / double($lnf)}]
            set half [expr {([pitch $ltype $ll] + 0.29) / 2.0}]
            set cx [expr {$x - 0.55 + $half}]
            dummy $name $ltype $fw $ll $cx [expr {$y + $side * $fw / 2.0}] $far
            set x [expr {$cx + $half + 0.9}]
            set xend [expr {$cx + $half}]
            continue
        }
        lassign $dev($name) type w l nf dnet gnet snet
        set fw [expr {$w / double($nf)}]
        set half [expr {($nf * [pitch $type $l] + 0.29) / 2.0}]
        set cx [expr {$x + 0.6 + $half}]
        mos $name $type $fw $l $nf $cx [expr {$y + $side * $fw / 2.0}]
        lassign [gate $name] jx0 jy0 jx1 jy1
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [stripe $name $k]
            set sy0 [expr {$y + $side * $fw}]
            stripevia $sx $y $sy0
            lead [expr {$k % 2 ? $dnet : $snet}] $sx [expr {min($y,$sy0)}] [expr {max($y,$sy0)}]
        }
        lead $gnet [expr {($jx0 + $jx1) / 2.0}] $jy0 $jy1 0.15 end
        set x [expr {$cx + $half + 0.9}]
        set xend [expr {$cx + $half}]
    }
    set r [list $xring [expr {min($near, $far)}] [expr {$xend + 1.0}] [expr {max($near, $far)}]]
    if {$type eq "pfet"} {
        rect nwell {*}[grow $r 0.6]
    }
    ring [expr {$type eq "pfet" ? "n" : "p"}] {*}$r
    return $r
}

# Resistors side by side from x, each lead to its track. Returns the right edge.
proc resrow {names side y x} {
    global rail
    array unset rail
    foreach name $names {
        lassign [resistor $name $x $side $y] right heads
        set jog 0
        foreach {net hx ya yb} $heads {
            lead $net $hx [expr {min($ya,$yb)}] [expr {max($ya,$yb)}] 0.15 mid $jog
            if {[llength $::res($name)] == 4} {
                set jog [expr {$right - $hx + 0.9}]
            }
        }
        set x [expr {$right + 1.5}]
    }
    return $x
}

# ============================================================================
# Input device, replica and cascode
# ============================================================================
# M1 is two rows of 90 fingers of 2.5 um. Their sources meet on one SRC bar
# between the rows, their drains on MID bars above and below. Every finger is
# contacted at both ends under a metal 3 gate strap. The four straps meet on
# metal 4 at the left end and on metal 3 at the right end, and a metal 5 bar
# over the top strap feeds the right end from the left. XM1R stands right of
# the upper row between dummy fingers.

origin 48.0 122.0
set gl -26.7
set gr 22.2
set gw 3.3
set yt 2.5
set tie -17.78
lassign $dev(XM1) type w l nf
set fw [expr {$w / double($nf)}]
set half [expr {$nf / 2}]
foreach {name cy first} {XM1A 1.25 d XM1B -10.57 u} {
    mos $name $type $fw $l $half 0 $cy
    set m1dirs($name) [alternate $half $first]
}
lassign [leads XM1A $m1dirs(XM1A) 2.66 4.0 2.66 2.5] src mida
lassign [leads XM1B $m1dirs(XM1B) 2.66 2.5 2.66 4.0] midb src
set straps {}
foreach {name side} {XM1A -1 XM1A 1 XM1B -1 XM1B 1} {
    lappend straps [gateband $name $side $m1dirs($name) $gl [expr {$gr + 1.5}]]
}

# ---- Dummies and the replica ---------------------------------------------------
set xd [expr {[finger XM1A 0] - 1.44}]
set xr [expr {[finger XM1A 89] + 1.44}]
lassign $dev(XM1R) type w l nf
mos XM1R $type [expr {$w / double($nf)}] $l $nf [expr {$xr + 1.68}] 1.25
set xr2 [expr {[finger XM1R 1] + 1.44}]
foreach {name x cy} [list DM1A $xd 1.25 DM1B $xd -10.57 DM1B_right $xr -10.57 \
                         DM1R_left $xr 1.25 DM1R_right $xr2 1.25] {
    dummy $name nfet $fw 0.15 $x $cy $tie
}
set neighbours(XM1R) [list XM1A DM1R_left $xr [finger XM1R 0] [finger XM1R 1] DM1R_right $xr2]
lassign [leads XM1R {d u d} 1.5 0.5 2.66 0.5] rvss midr
rect m2 [expr {$xr-0.37}] [lindex $rvss 1] [expr {$xr2+0.37}] [lindex $rvss 3]
polybus XM1R -1 0 1
polybus XM1R 1 0 1
set xv [stripe XM1R 0]
rect m1 [expr {$xv-0.18}] [expr {$yt+0.16}] [finger XM1R 0] [expr {$yt+1.26}]
via 1 2 [expr {$xv-0.13}] [expr {$yt+0.3}] [expr {$xv+0.13}] [expr {$yt+1.1}]

# ---- Cascode on the upper MID bar ------------------------------------------------
lassign $dev(XM2) type w l nf
set m2y [expr {$yt + 5.16 + 0.8 + $w / $nf / 2.0}]
device XM2 0 $m2y
lassign [leads XM2 [alternate 45] 0.8 2.5 1.0 2.5] m2src drn
set m2join [gate XM2 right]
lassign [edges XM2] x0 y0 x1 y1
set ring1 [list [expr {$xd - 1.36}] $tie [expr {$xr2 + 1.36}] [expr {$y1 + 4.1}]]
ring p {*}$ring1

# A tap across the middle keeps every finger within 15 um of the substrate tie
lassign $src x0 y0 x1 y1
tapline p [lindex $ring1 0] [expr {($y0 + $y1) / 2.0}] [lindex $ring1 2] [expr {($y0 + $y1) / 2.0}]

# ---- MID bars joined on metal 4 at both ends ---------------------------------------
lassign $mida a0 b0 a1 b1
lassign $midb c0 d0 c1 d1
foreach x [list $a0 [expr {$a1 - 1.2}]] {
    via 2 4 $x [expr {$b0+0.05}] [expr {$x+1.2}] [expr {$b1-0.05}] MID
    via 2 4 $x [expr {$d0+0.05}] [expr {$x+1.2}] [expr {$d1-0.05}] MID
    strap MID 4 $x [expr {$d0+0.05}] [expr {$x+1.2}] [expr {$b1-0.05}]
}
dict set count(MID) m2 [format %.2f [expr {$b1 - $b0}]]

# ---- Gate feed from both ends ---------------------------------------------------
set ys {}
foreach r $straps {
    lassign $r x0 y0 x1 y1
    via 3 4 $gl $y0 [expr {$gl + $gw}] $y1 GATE
    lappend ys $y0 $y1
}
lassign [lindex $straps 1] x0 yf0 x1 y1
set yf1 [expr {$yf0 + 1.7}]
set g0 [tcl::mathfunc::min {*}$ys]
set g1 [tcl::mathfunc::max $yf1 {*}$ys]
strap GATE 4 $gl $g0 [expr {$gl + $gw}] $g1
strap GATE 3 $gr $g0 [expr {$gr + 3.8}] $g1
via 3 5 $gr $yf0 [expr {$gr + 3.8}] $yf1 GATE
strap GATE 5 $gl $yf0 [expr {$gr + 3.8}] $yf1

# ---- SRC, with XCGS and the GATE, SRC and VSS pins on the left edge ----------------
lassign $src x0 y0 x1 y1
via 2 3 $x0 [expr {$y0+0.05}] $x1 [expr {$y1-0.05}] SRC
strap SRC 3 [expr {$gl - 2.2}] $y0 $x1 $y1
strap SRC 4 [expr {$a0 + 2.5}] $y0 [expr {$a1 - 2.5}] $y1 1
# Metal 5 stays over the SRC bar, off the gate straps
strap SRC 5 [expr {$gl - 2.2}] [expr {$y0 + 0.25}] $x1 [expr {$y1 - 0.25}]
via 4 5 [expr {$a0 + 2.5}] [expr {$y0 + 0.25}] [expr {$a1 - 2.5}] [expr {$y1 - 0.25}] SRC
dict set count(SRC) m2 [format %.2f [expr {$y1 - $y0}]]
lassign $mim(XCGS) w
set hx [expr {($w + 3.06) / 2.0}]
lassign [caps XCGS [expr {$gl - 1.6 - $hx}] [expr {($y0 + $y1) / 2.0}] top] cgs_plate cgs_land
lassign $cgs_plate a0 b0 a1 b1
set sheet [expr {$gl - 0.5}]
rect m3 -47.0 -14.0 $sheet $b1
pin SRC m3 -48.0 -14.0 -47.0 $b1

# Metals 4 and 5 on three sides of XCGS, stitched to the sheet and clear of
# the GATE plate. Each side is its own via box, so the cut arrays never meet,
# and the right side's via3 starts clear of XCGS's own plate contacts.
# Metal 4 is painted 5 nm past the via3 boxes, whose own metal 4 reaches that
# far, to keep steps out of the wide metal's outline.
set m4right [expr {$sheet + 0.005}]
set m4top [expr {$b1 + 0.005}]
rect m4 -47.605 -14.005 $m4right -10.895
rect m4 -47.605 -14.005 -41.995 $m4top
rect m4 -30.25 -14.005 $m4right $m4top
rect m5 -47.6 -12.8 $sheet -10.9
foreach {c0 c1 top} [list -47.6 -42.0 $b1  -41.6 -30.65 -10.9  -30.25 $sheet $b1] {
    via 4 5 $c0 -12.8 $c1 $top SRC
}
foreach {c0 c1 top} [list -47.6 -42.0 $b1  -41.6 -30.65 -10.9  [expr {$a1 + 0.06}] $sheet $b1] {
    via 3 4 $c0 -14.0 $c1 $top SRC
}
lassign $cgs_land a0 b0 a1 b1
# Metal 4 stays under 3 um here, so the bar does not count as wide metal
set b1 [expr {$b0 + 1.76}]
pin GATE m4 -48.0 [expr {$b0 - 1.2}] [expr {$gl + $gw}] $b1
via 4 5 -47.6 $b0 [expr {$gl + $gw}] $b1 GATE
strap GATE 5 -47.6 $b0 [expr {$gl + $gw}] [expr {$b0 + 5.0}]
set x0 [lindex $ring1 0]
via 1 3 [expr {$x0 - 0.2}] -17.5 [expr {$x0 + 0.4}] -14.5
pin VSS m3 -48.0 -17.5 [expr {$x0 + 0.4}] -14.5

# ---- DRN and VCAS ----------------------------------------------------------------
lassign $drn x0 y0 x1 y1
via 2 3 $x0 [expr {$y0+0.05}] $x1 [expr {$y1-0.05}] DRN
strap DRN 3 $x0 $y0 $x1 [expr {$y1 + 3.0}]
dict set count(DRN) m2 [format %.2f [expr {$y1 - $y0}]]
set drnstrap [moved [list $x0 [expr {$y1 + 1.0}] $x1 [expr {$y1 + 3.0}]]]

# ---- Gate bias resistor and the replica's nets -------------------------------------
# XRB stands right of the ring, its GATE end on the right gate strap and its
# VB1 end on the VB1 track
lassign [resistor XRB [expr {[lindex $ring1 2] + 1.2}] 1 -1.0] right heads
lassign $heads n0 hx ya yb n1 hx2 yc yd
set yg [expr {($ya + $yb) / 2.0}]
set yv [expr {($yc + $yd) / 2.0}]
via 1 3 [expr {$hx-0.17}] [expr {$yg-0.3}] [expr {$hx+0.17}] [expr {$yg+0.3}]
rect m3 $gr [expr {$yg-0.3}] [expr {$hx+0.17}] [expr {$yg+0.3}]
via 1 3 [expr {$hx-0.17}] [expr {$yv-0.3}] [expr {$hx+0.17}] [expr {$yv+0.3}]
lassign [list $yv [expr {$yv - 1.2}] [expr {$yv - 2.4}]] tvb1 tmidr tvcas
rect m2 [expr {$xv-0.13}] [expr {$yt+0.3}] [expr {$xv+0.13}] [expr {$tvb1+0.3}]
via 2 3 [expr {$xv-0.15}] [expr {$tvb1-0.3}] [expr {$xv+0.15}] [expr {$tvb1+0.3}]
lassign $midr x0 y0 x1 y1
set xm [expr {($x0 + $x1) / 2.0}]
rect m2 $x0 $y0 $x1 [expr {$tmidr + 0.3}]
via 2 3 [expr {$xm-0.15}] [expr {$tmidr-0.3}] [expr {$xm+0.15}] [expr {$tmidr+0.3}]
lassign $m2join x0 y0 x1 y1
via 1 2 $x0 [expr {$tvcas-0.15}] $x1 [expr {$tvcas+0.15}]
via 2 3 $x0 [expr {$tvcas-0.15}] [expr {$x1+0.3}] [expr {$tvcas+0.15}]
set corein [dict create VB1 [expr {$xv-0.15}] MIDR [expr {$xm-0.15}] VCAS $x0]
set corering [moved $ring1]
set vss [moved [list -48.0 -17.5 [expr {[lindex $ring1 0] + 0.4}] -14.5]]

# ============================================================================
# Drain load
# ============================================================================

lassign $dev(XMT) type w l nf
device XMT 0 [expr {22.0 + $w / $nf / 2.0}]
lassign [leads XMT [alternate 53] 0.8 1.0 0.8 1.0] mt_vss mt_loadt
set mt_join [gate XMT]
lassign [edges XMT] x0 y0 x1 y1
set ring2 [list [expr {$x0 - 1.4}] 20.7 [expr {$x1 + 1.0}] [expr {$y1 + 2.6}]]
ring p {*}$ring2
lassign $mt_vss x0 y0 x1 y1
via 1 2 $x0 20.57 $x1 20.83
rect m1 [expr {[lindex $ring1 0] - 0.115}] [lindex $ring1 3] [expr {[lindex $ring1 0] + 0.115}] 20.7

# ---- Drain resistors from LOADT up to the DC block's plate -----------------------
set x 14.5
set ytop [expr {[lindex $ring2 3] + 1.0}]
foreach name {XRD1 XRD2} {
    lassign [resistor $name $x 1 $ytop] right heads
    lassign $heads n0 hx ya yb n1 hx2 yc yd
    via 1 2 [expr {$hx-2.6}] [expr {$ya+0.2}] [expr {$hx+2.6}] [expr {$yb-0.2}]
    rect m2 [expr {$hx-2.6}] [lindex $mt_loadt 1] [expr {$hx+2.6}] [expr {$yb-0.2}]
    via 1 3 [expr {$hx-2.6}] [expr {$yc+0.2}] [expr {$hx+2.6}] [expr {$yd-0.2}]
    lappend loadc [list [expr {$hx-2.6}] [expr {$yc+0.2}] [expr {$hx+2.6}] [expr {$yd-0.2}]]
    set x [expr {$right + 1.5}]
}

# ---- DC block with DRN on its bar -----------------------------------------------
lassign $mim(XCD) w nx ny
set hy [expr {$ny * ($w + 1.6) / 2.0}]
set cdy [expr {$yd + 4.0 + 2.4 + $hy}]
lassign [caps XCD [expr {-5.0 + $nx * ($w + 3.06) / 2.0}] $cdy bottom] cd_plate cd_land
foreach r $loadc {
    lassign $r x0 y0 x1 y1
    rect m3 $x0 $y0 $x1 [expr {[lindex $cd_plate 1] + 2.0}]
}
lassign [moved {0 0 0 0}] gx gy
lassign $drnstrap x0 y0 x1 y1
lassign $cd_land a0 b0 a1 b1
set x0 [expr {$x0 - $gx}]
set x1 [expr {$x1 - $gx}]
strap DRN 3 $x0 [expr {$y0 - $gy}] $x1 $b1
via 3 4 [expr {$a0 + 0.3}] $b0 $x1 $b1 DRN
set drnup [moved [list $x0 $b0 [expr {$x0 + 4.0}] $b1]]
rect m3 $x0 $b0 [expr {$x0 + 4.0}] [expr {[lindex $cd_plate 3] + 8.0}]

# ---- Triode gate filter, left of the DC block ------------------------------------
# VCAS comes from the cascode's gate join on metal 4, LOADG leaves XRG for the
# triode's gate join on metal 2 and for XCG above on metal 4
lassign $m2join x0 y0 x1 y1
set yv [expr {[lindex $ring2 1] - 1.85}]
via 1 2 $x0 [expr {$y1 - 0.3}] $x1 $y1
rect m2 $x0 [expr {$y1 - 0.3}] $x1 [expr {$yv + 0.35}]
rect m2 $x0 [expr {$yv - 0.35}] [expr {$x1 + 0.7}] [expr {$yv + 0.35}]
via 2 4 [expr {$x1 + 0.1}] [expr {$yv - 0.3}] [expr {$x1 + 0.7}] [expr {$yv + 0.3}]
lassign [resistor XRG -40.0 1 [expr {[lindex $ring2 3] + 1.5}]] right heads
lassign $heads n0 hx ya yb n1 hx2 yc yd
set ym [expr {($ya + $yb) / 2.0}]
via 1 4 [expr {$hx-0.17}] [expr {$ym-0.3}] [expr {$hx+0.17}] [expr {$ym+0.3}]
rect m4 [expr {$hx-0.3}] [expr {$yv-0.3}] [expr {$x1+0.7}] [expr {$yv+0.3}]
rect m4 [expr {$hx-0.3}] [expr {$yv-0.3}] [expr {$hx+0.3}] [expr {$ym+0.3}]
via 1 2 [expr {$hx2-0.15}] [expr {$ym-0.3}] [expr {$hx2+0.15}] [expr {$ym+0.3}]
lassign $mt_join a0 b0 a1 b1
via 1 2 $a0 [expr {$b1-0.3}] $a1 $b1
rect m2 [expr {$hx2-0.15}] [expr {$ym-0.15}] $a1 [expr {$ym+0.15}]
rect m2 $a0 [expr {$b1-0.3}] $a1 [expr {$ym+0.15}]
lassign $mim(XCG) w
lassign [caps XCG -28.0 [expr {$yd + 6.0 + ($w + 1.6) / 2.0}] bottom] cg_plate cg_land
lassign $cg_land a0 b0 a1 b1
rect m2 [expr {$hx2-0.15}] $ym [expr {$hx2+0.15}] [expr {$ym+1.8}]
via 2 4 [expr {$hx2-0.3}] [expr {$ym+1.2}] [expr {$hx2+0.3}] [expr {$ym+1.8}]
rect m4 [expr {$hx2-0.3}] [expr {$ym+1.2}] [expr {$hx2+0.3}] $b1
rect m4 [expr {$hx2-0.3}] $b0 [expr {$a0+2.0}] $b1
set cgplate [moved $cg_plate]
set loadring [moved $ring2]
set cdland [moved $cd_land]

# ============================================================================
# Bias
# ============================================================================
# Right of the core, with VB1, MIDR and VCAS on the tracks that leave the core.
# The mirror is cut into units of two fingers and interleaved.

set bx 38.0
set ptop [expr {$tvb1 + 0.6}]
set bbot [band {VB1 MIDR VCAS IBIAS VBS PB CR VBD PT VBC ENB PK DET_EN VSS} $ptop]
set r [devrow {XMN XM2R XMC XIN XMO XMB} -1 [expr {$bbot - 1.7}] $bx]
set bvss [moved $r]
set r [devrow {XPD_1 XPR_1 XPC_1 XPD_2 XPR_2 XPK XPR_3 XPD_3 XPC_2 XPR_4 XPD_4 XPC_3 XPR_5 XPD_5 XPT XIP XPS XPTS} \
           1 [expr {$ptop + 2.0}] [expr {[lindex $r 2] + 1.0}]]
set bvdd [moved $r]
set x [resrow {XRS XRC} 1 [expr {$ptop + 2.0}] [expr {[lindex $r 2] + 1.5}]]
set xend 148.0
dict for {net y} $ty {
    set x0 [expr {[dict exists $corein $net] ? [dict get $corein $net] : $bx - 1.0}]
    rect m3 $x0 [expr {$y-0.3}] $xend [expr {$y+0.3}]
    set track($net) [moved [list $x0 [expr {$y-0.3}] $xend [expr {$y+0.3}]]]
}

# ---- Bypass capacitors under the nfet row, bars up to their tracks ------------
set x 78.0
set ycap [expr {[lindex $ring2 3] + 4.0}]
foreach {name net} {XCB VB1 XCS VBS XCC VCAS} {
    lassign $mim($name) w
    lassign [caps $name [expr {$x + ($w + 3.06) / 2.0}] [expr {$ycap + 2.4 + ($w + 1.6) / 2.0}] bottom] plate land
    lassign $land a0 b0 a1 b1
    set t [dict get $ty $net]
    rect m4 [expr {$a0+0.6}] $b0 [expr {$a0+1.6}] [expr {$t+0.3}]
    via 3 4 [expr {$a0+0.6}] [expr {$t-0.3}] [expr {$a0+1.6}] [expr {$t+0.3}]
    lappend biasplates [moved $plate]
    set x [expr {$x + $w + 4.0}]
}

# ============================================================================
# Follower and sink
# ============================================================================
# XMR is the 69th finger of the sink's diffusion, with a dummy tied to IBIAS
# beyond it. The sink's own left end has a dummy finger of its own.

origin 240.0 122.0
lassign $dev(XMS) type w l nf
mos XMS nfet 5 0.5 70 0 0
set dirs [lrange [alternate 68] 0 68]
lassign [leads XMS [concat $dirs - -] 0.8 3.8 0.8 3.8] sink_vss sink_out
set sink_join [gate XMS left 0 67]
set yb -2.5
set yt 2.5
set tie [expr {$yb - 2.7}]
dummy DMS nfet 5 0.5 [expr {[stripe XMS 0] - 1.6}] 0 $tie
foreach k {69 70} {
    set x [stripe XMS $k]
    stripevia $x $yb $yt
    rect m2 [expr {$x-0.13}] $yb [expr {$x+0.13}] [expr {$yt+1.6}]
}
rect m2 [expr {[stripe XMS 69]-0.13}] [expr {$yt+1.0}] [expr {[stripe XMS 70]+0.13}] [expr {$yt+1.6}]
rect m1 [expr {[finger XMS 68]-0.15}] [expr {$yt+0.16}] [expr {[finger XMS 69]+0.15}] [expr {$yt+0.42}]
via 1 2 [expr {[stripe XMS 69]-0.13}] [expr {$yt+0.16}] [expr {[stripe XMS 69]+0.13}] [expr {$yt+0.42}]
set ibias [moved [list [expr {[stripe XMS 69]-0.13}] [expr {$yt+1.0}] [expr {[stripe XMS 70]+0.13}] [expr {$yt+1.6}]]]
set neighbours(XMR) [list XMS XMS [finger XMS 67] [finger XMS 68] [finger XMS 68] DXMR [finger XMS 69]]
set ring3 [list [expr {[stripe XMS 0] - 2.6}] $tie [expr {[stripe XMS 70] + 1.0}] [expr {$yt + 5.2}]]
ring p {*}$ring3
lassign $sink_vss x0 y0 x1 y1
via 1 2 $x0 [expr {$tie-0.13}] $x1 [expr {$tie+0.13}]

# ---- Star point: the sink's VSS bar with its strap ---------------------------------
via 2 3 $x0 [expr {$y0+0.05}] $x1 [expr {$y1-0.05}] VSS
strap VSS 3 $x0 [expr {$y0 - 6.0}] $x1 $y1
via 3 4 $x0 [expr {$y0 - 6.0}] $x1 [expr {$y0 - 0.4}] VSS
strap VSS 4 $x0 [expr {$y0 - 6.0}] $x1 [expr {$y0 - 0.4}]
dict set count(VSS) m2 [format %.2f [expr {$y1 - $y0}]]
set star [moved [list $x0 [expr {$y0 - 6.0}] $x1 [expr {$y0 - 0.4}]]]

# ---- Follower in its own p-well ------------------------------------------------------
lassign $dev(XMF) type w l nf
set fy [expr {$yt + 5.2 + 7.5 + 2.5}]
device XMF 0 $fy
lassign [leads XMF [alternate 40] 0.8 3.8 0.8 3.8] fol_out fol_vdd
set fol_join [gate XMF]
lassign [edges XMF] x0 y0 x1 y1
set pring [list [expr {$x0-1.0}] [expr {$y0-0.8}] [expr {$x1+0.7}] [expr {$y1+0.8}]]
rect dnwell {*}[grow $pring 2.1]
rect pwell {*}[grow $pring 0.9]
ring p {*}$pring
set nring [grow $pring 1.6]
ring n {*}$nring

# The n-well ring straddles the deep n-well's edge, which needs 0.4 um
# outside and 1.03 um inside
lassign [grow $pring 2.1] x0 y0 x1 y1
foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
    rect nwell [expr {$a-1.2}] [expr {$b-1.2}] [expr {$c+1.2}] [expr {$d+1.2}]
}

# ---- OUT from the sink's drains to the follower's sources and body ----------------
lassign $fol_out a0 b0 a1 b1
lassign $sink_out x0 y0 x1 y1
via 1 2 $a0 [expr {[lindex $pring 1]-0.13}] $a1 [expr {[lindex $pring 1]+0.13}]
via 2 3 $a0 [expr {$b0+0.05}] $a1 [expr {$b1-0.05}] OUT
via 2 3 $a0 [expr {$y0+0.05}] $a1 [expr {$y1-0.05}] OUT
strap OUT 3 $a0 $y0 $a1 $b1
dict set count(OUT) m2 [format %.2f [expr {$y1 - $y0}]]
set outstrap [moved [list $a0 $y0 $a1 $b1]]

# ---- VDD on the follower's drains, tied to the n ring -----------------------------
lassign $fol_vdd x0 y0 x1 y1
via 1 2 $x0 [expr {[lindex $nring 3]-0.13}] $x1 [expr {[lindex $nring 3]+0.13}]
rect m2 $x0 $y0 $x1 [expr {[lindex $nring 3]+0.13}]
via 2 3 $x0 [expr {$y0+0.05}] $x1 [expr {$y1-0.05}] VDD
via 3 4 $x0 [expr {$y0+0.05}] $x1 [expr {$y1-0.05}] VDD
strap VDD 4 $x0 $y0 $x1 [expr {$y1 + 6.0}]
dict set count(VDD) m2 [format %.2f [expr {$y1 - $y0}]]
set fvdd [moved [list $x0 [expr {$y1 + 1.0}] $x1 [expr {$y1 + 6.0}]]]
set fjoin [moved $fol_join]
set sjoin [moved $sink_join]

# ============================================================================
# Detector
# ============================================================================
# The capacitor strips stand left of a column of metal 2 drops, the bands of
# devices right of it. The tap strips keep PAD at the top left and RFOUT at the
# right, with a VSS bar and the grounded plates of XCP between them.

origin 193.0 107.0
set dropx [dict create TI 2.6 VBL 3.4 DG 4.2 SW 5.0 TO 5.8 ND 6.6 VDET 7.4 SB 8.2]
set xvdd 0.5
set xvss 1.5
set bands {}
set rings {}

# Strips: name, left edge, top of the array, bar side, and where the bar and
# the plate go: a drop, the VDET port column (P), the VSS column (V), up to the
# shield (S), right into the next strip's plate (N), or an anchor kept for the
# top cell (K). A bar or plate that lies beside band A lands on its drop above
# or below the band, at the height given last, because the port and supply
# tracks cross the drops there.
set strips {
    {XCI  -115 -3.4  top    K D}
    {XCP  -115 -17.4 bottom D S -18.4}
    {XCSO -40  -17.4 top    K D -      -18.4}
    {XCCD -115 -30.4 top    D D -38.0  -44.0}
    {XCBL -115 -49.0 top    D N}
    {XCF  -60  -49.0 bottom P V}
}
foreach strip $strips {
    lassign $strip name xl ytop side bardest platedest yland ylead
    lassign $mim($name) w nx ny top bottom
    set hx [expr {$nx * ($w + 3.06) / 2.0}]
    set hy [expr {$ny * ($w + 1.6) / 2.0}]
    lassign [caps $name [expr {$xl + $hx}] [expr {$ytop - $hy}] $side] plate land
    set anchor($name) [moved $land]
    lassign $land a0 b0 a1 b1
    set ybar [expr {($b0 + $b1) / 2.0}]
    if {$yland in {"" -}} {
        set yland $ybar
    }
    if {$bardest eq "P"} {
        rect m4 $a0 $b0 -3.2 $b1
        via 2 4 -3.6 [expr {$ybar-0.3}] -3.2 [expr {$ybar+0.3}]
    } elseif {$bardest eq "D"} {
        set x [dict get $dropx $top]
        rect m4 $a0 $b0 [expr {$x + 0.3}] $b1
        rect m4 [expr {$x-0.3}] [expr {min($ybar, $yland)-0.3}] [expr {$x+0.3}] [expr {max($ybar, $yland)+0.3}]
        via 2 4 [expr {$x-0.3}] [expr {$yland-0.3}] [expr {$x+0.3}] [expr {$yland+0.3}]
        dict lappend barys $top $yland
    }
    lassign $plate p0 q0 p1 q1
    set yp [expr {$ylead eq "" ? $q1 - 1.0 : $ylead}]
    switch $platedest {
        D {
            set x [dict get $dropx $bottom]
            rect m3 $p1 [expr {$yp-0.5}] [expr {$x + 0.3}] [expr {$yp+0.5}]
            via 2 3 [expr {$x-0.3}] [expr {$yp-0.3}] [expr {$x+0.3}] [expr {$yp+0.3}]
            dict lappend barys $bottom $yp
        }
        V {
            rect m3 $p1 [expr {$yp-0.5}] [expr {$xvss + 0.3}] [expr {$yp+0.5}]
            via 2 3 [expr {$xvss-0.3}] [expr {$yp-0.3}] [expr {$xvss+0.3}] [expr {$yp+0.3}]
            dict lappend barys VSS $yp
        }
        S { rect m3 $p0 $q1 $p1 -13.9 }
        N { rect m3 $p1 [expr {$yp-0.5}] [expr {$p1 + 12.0}] [expr {$yp+0.5}] }
    }
}

# Grounded bar between the PAD strip and the RFOUT strip
set yshield -13.9
rect m3 -115.0 [expr {$yshield - 0.5}] [expr {$xvss + 0.3}] [expr {$yshield + 0.5}]
via 3 4 -115.0 [expr {$yshield - 0.5}] -12.0 [expr {$yshield + 0.5}]
via 2 3 [expr {$xvss-0.3}] [expr {$yshield-0.3}] [expr {$xvss+0.3}] [expr {$yshield+0.3}]
dict lappend barys VSS $yshield

# ---- Bands ----------------------------------------------------------------------
# Every band's rows stand in separate x ranges, so that no two leads share a
# column. Nets of several bands meet on the drops, the ports on columns that
# run down to the macro's lower edge.
set detpins [dict create SEL_IN -1.0 SEL_OUT -1.8 DET_EN -2.6 VDET -3.4 VBD -4.2]
proc tracks {xend} {
    global ty dropx detpins xvdd xvss bands
    dict for {net y} $ty {
        if {[dict exists $detpins $net]} {
            set x0 [expr {[dict get $detpins $net] - 0.2}]
            via 2 3 $x0 [expr {$y-0.3}] [expr {$x0+0.4}] [expr {$y+0.3}]
        } elseif {$net in {VDD VSS}} {
            set x0 [expr {($net eq "VDD" ? $xvdd : $xvss) - 0.3}]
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

set yrow -17.0
set bottom [band {SEL_IN SEL_OUT SIB SOB VDD TI MI SW TO MO VSS SB VBL DG VDET} [expr {$yrow - 2.0}]]
set r [devrow {XSIP XSOP} 1 $yrow 9.0]
lappend rings n $r
set x [resrow {XRI XRO XRSW XRBD XRGD XRL} 1 $yrow [expr {[lindex $r 2] + 2.5}]]
set r [devrow {XSIN XSON XDI1 XSI1 XDI2 XSIH XSI2 XDI3 XDO1 XSO1 XDO2 XSOH XSO2 XDO3} -1 [expr {$bottom - 1.7}] $x]
lappend rings p $r
tracks [expr {[lindex $r 2] + 0.5}]

set ytopb [expr {[lindex $r 1] - 1.5}]
set yrow [expr {$ytopb - 1.7 - 5.0}]
set bottom [band {NB VBL PDI DET_EN DEB VBD SB DG DX ND} [expr {$yrow - 2.0}]]
set r [devrow {DPL:XPR1 XPR1 XPB XPR2 DPM:XPR2 DOL:XPO1 XPO1 XMPD XPO2 DOR:XPO2 XENP} 1 $yrow 9.0]
lappend rings n $r
set r [devrow {DBL:XMB1 XMB1 XMB2 XMA XMB3 XMB4 DBR:XMB4 DRL:XMR1 XMR1 XMD XMR2 DRR:XMR2 XMEN XENN XNOD} \
           -1 [expr {$bottom - 1.7}] [expr {[lindex $r 2] + 1.0}]]
lappend rings p $r
tracks [expr {[lindex $r 2] + 0.5}]

set ytopc [expr {[lindex $r 1] - 1.0}]
foreach row {{XSK1 XSK2 XNO XSK3 XSK4} {XSK5 XSK6 XSK7 XSK8}} {
    set bottom [band {ND VDET} $ytopc]
    set r [devrow $row -1 [expr {$bottom - 1.7}] 9.0]
    lappend rings p $r
    tracks [expr {[lindex $r 2] + 0.5}]
    set ytopc [expr {[lindex $r 1] - 1.0}]
}
set detbottom [lindex $r 1]

# ---- Drops, supplies and port columns -----------------------------------------------
dict for {net x} $dropx {
    set ys [expr {[dict exists $barys $net] ? [dict get $barys $net] : {}}]
    foreach ty $bands {
        if {[dict exists $ty $net]} {
            set y [dict get $ty $net]
            lappend ys $y
            via 2 3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
        }
    }
    rect m2 [expr {$x-0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x+0.2}] [tcl::mathfunc::max {*}$ys]
}
foreach {kind r} $rings {
    lassign $r x0 y0 x1 y1
    set ym [expr {($y0 + $y1) / 2.0}]
    set xl [expr {$kind eq "n" ? $xvdd : $xvss}]
    rect m1 [expr {$xl-0.3}] [expr {$ym-0.3}] $x0 [expr {$ym+0.3}]
    via 1 2 [expr {$xl-0.3}] [expr {$ym-0.3}] [expr {$xl+0.3}] [expr {$ym+0.3}]
    set low($kind) $ym
}
rect m2 [expr {$xvdd-0.3}] $low(n) [expr {$xvdd+0.3}] 2.0
rect m2 [expr {$xvss-0.3}] $low(p) [expr {$xvss+0.3}] 2.0
set detvdd [moved [list [expr {$xvdd-0.3}] 1.4 [expr {$xvdd+0.3}] 2.0]]
set detvss [moved [list [expr {$xvss-0.3}] 1.4 [expr {$xvss+0.3}] 2.0]]
dict for {net x} $detpins {
    set y 2.0
    if {$net ne "VBD"} {
        set y -999
        foreach ty $bands {
            if {[dict exists $ty $net]} {
                set y [expr {max($y, [dict get $ty $net])}]
            }
        }
    }
    set col($net) [moved [list [expr {$x-0.2}] [expr {$detbottom - 1.0}] [expr {$x+0.2}] $y]]
    rect m2 [expr {$x-0.2}] [expr {$detbottom - 1.0}] [expr {$x+0.2}] $y
}

# ============================================================================
# Top level
# ============================================================================

origin 0.0 0.0

# ---- Input coupling, supply bypass, output DC block ---------------------------------
lassign $mim(XCIN) w nx ny
lassign [caps XCIN [expr {2.0 + $nx * ($w + 3.06) / 2.0}] [expr {2.0 + $ny * ($w + 1.6) / 2.0}] top] ci_plate ci_land
lassign $mim(XCV) w nx ny
lassign [caps XCV [expr {66.0 + $nx * ($w + 3.06) / 2.0}] [expr {252.0 + $ny * ($w + 1.6) / 2.0}] top] cv_plate cv_land
lassign $mim(XCO) w nx ny
lassign [caps XCO [expr {232.0 + $nx * ($w + 3.06) / 2.0}] [expr {170.0 + $ny * ($w + 1.6) / 2.0}] bottom] co_plate co_land
set xw [expr {[lindex $co_plate 2] + 3.6}]
set yh [expr {[lindex $cv_land 3]}]

# ---- PAD from Cin to the input tap ---------------------------------------------------
lassign $ci_land a0 b0 a1 b1
lassign $anchor(XCI) p0 q0 p1 q1
rect m4 [expr {$a1 - 2.0}] $b0 $a1 $q1
rect m4 [expr {$a1 - 2.0}] $q0 $p1 $q1
pin PAD m4 0 $b0 $a0 $b1
lassign $ci_plate a0 b0 a1 b1
pin LGA m3 0 [expr {($b0 + $b1) / 2.0 - 2.0}] $a0 [expr {($b0 + $b1) / 2.0 + 2.0}]

# ---- VSS trunk on metal 5 from the pin to the sink's star point -----------------------
# Only the sink returns its current here; the other blocks join at their rings.
lassign $star s0 t0 s1 t1
set trunk [list 78.0 [expr {$t0 - 8.0}] $s1 $t1]
strap VSS 5 {*}$trunk
# Under M1 the trunk runs low, clear of the gate straps and of the SRC and MID bars
lassign $vss v0 w0 v1 w1
strap VSS 5 2.0 [expr {$w0 - 8.5}] 80.0 [expr {$w0 - 0.5}]
strap VSS 5 2.0 [expr {$w0 - 8.5}] [expr {$v1 - 1.0}] $w1
via 3 5 2.0 [lindex $vss 1] [expr {[lindex $corering 0] - 1.0}] [lindex $vss 3] VSS
via 4 5 $s0 [expr {$t1 - 4.4}] $s1 $t1 VSS
lassign $bvss x0 y0 x1 y1
via 1 5 [expr {$x0 - 0.8}] [expr {$y0 - 0.8}] [expr {$x0 + 0.8}] [expr {$y0 + 0.8}]
lassign $track(VSS) a0 b0 a1 b1
via 1 3 $a0 $b0 [expr {$a0 + 0.6}] $b1
rect m1 $a0 $y1 [expr {$x0 + 0.115}] $b1
lassign $detvss x0 y0 x1 y1
rect m2 $x0 $y0 [expr {$x1 + 1.8}] [expr {$y1 + 1.8}]
via 2 5 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x1 + 1.8}] [expr {$y1 + 1.8}]

# VSS of the load, the bias capacitors and the bypass on metal 3
lassign $loadring x0 y0 x1 y1
set ybr [expr {[lindex $cdland 1] - 2.0}]
via 1 3 [expr {$x1 - 0.2}] [expr {$y1 - 2.0}] [expr {$x1 + 0.2}] [expr {$y1 - 0.5}]
rect m3 [expr {$x1 - 0.2}] [expr {$y1 - 2.0}] [expr {$x1 + 1.2}] [expr {$ybr + 0.5}]
lassign [lindex $biasplates 0] a0 b0 a1 b1
rect m3 [expr {$x1 - 0.2}] [expr {$ybr - 0.5}] [expr {$a0 + 1.0}] [expr {$ybr + 0.5}]
rect m3 $a0 [expr {$ybr - 0.5}] [expr {$a0 + 1.0}] $b1
lassign [lindex $biasplates end] c0 d0 c1 d1
rect m3 $a0 [expr {$b0 + 2.0}] $c1 [expr {$b0 + 3.0}]
rect m3 $a0 $b1 [expr {$a0 + 3.0}] [expr {[lindex $cv_plate 1] + 1.0}]
lassign $cgplate a0 b0 a1 b1
lassign $loadring x0 y0 x1 y1
rect m3 [expr {$x0 + 3.0}] [expr {$y1 - 0.3}] [expr {$x0 + 5.0}] $b0
via 1 3 [expr {$x0 + 3.0}] [expr {$y1 - 0.3}] [expr {$x0 + 5.0}] [expr {$y1 + 0.3}]

# ---- VDD: metal 5 spine from the bypass's bar down to the detector ----------------------
lassign $cv_land a0 b0 a1 b1
set spine [list 200.0 [expr {[lindex $trunk 3] + 1.8}] 204.0 $b1]
strap VDD 5 {*}$spine
via 4 5 194.0 [expr {$b0 - 1.2}] 210.0 $b1 VDD
lassign $fvdd x0 y0 x1 y1
strap VDD 5 200.0 $y0 [expr {$x0 + 4.0}] $y1
via 4 5 $x0 $y0 [expr {$x0 + 4.0}] $y1 VDD
lassign $bvdd x0 y0 x1 y1
via 1 5 [expr {$x0 - 0.8}] [expr {$y1 - 0.8}] [expr {$x0 + 0.8}] [expr {$y1 + 0.8}]
rect m5 [expr {$x0 - 0.8}] [expr {$y1 - 0.8}] 204.0 [expr {$y1 + 0.8}]
lassign $detvdd x0 y0 x1 y1
set y2 [expr {[lindex $spine 1] + 1.6}]
rect m2 $x0 $y0 $x1 $y2
rect m2 $x0 [lindex $spine 1] 201.6 $y2
via 2 5 200.0 [lindex $spine 1] 201.6 $y2
rect m4 44.0 [expr {$b0 - 1.2}] $a0 $b1
pin VDD m4 44.0 [expr {$b0 - 1.2}] 50.0 $yh

# ---- DRN: up the strap to the edge, and across to the follower's gate ---------------------
lassign $drnup x0 y0 x1 y1
rect m3 $x0 $y0 $x1 $yh
pin DRN m3 $x0 [expr {$yh - 2.0}] $x1 $yh
lassign $drnstrap x0 y0 x1 y1
lassign $fjoin f0 g0 f1 g1
set yd [expr {[lindex $loadring 1] + 3.5}]
rect m3 $x1 [expr {$yd - 1.0}] [expr {$f1 + 0.15}] [expr {$yd + 1.0}]
rect m3 [expr {$f0 - 0.15}] [expr {$g1 - 0.6}] [expr {$f1 + 0.15}] $yd
via 1 3 [expr {$f0 - 0.05}] [expr {$g1 - 0.6}] [expr {$f1 + 0.05}] $g1

# ---- OUT to the DC block, RFOUT on the far edge ---------------------------------------------
lassign $outstrap x0 y0 x1 y1
lassign $co_land a0 b0 a1 b1
rect m3 $x1 [expr {$y1 - 4.0}] [expr {$x1 + 10.0}] $y1
strap OUT 3 [expr {$x1 + 6.0}] [expr {$y1 - 4.0}] [expr {$x1 + 10.0}] $b1
via 3 4 [expr {$x1 + 6.0}] $b0 [expr {$x1 + 10.0}] $b1 OUT
lassign $co_plate a0 b0 a1 b1
set yr [expr {($b0 + $b1) / 2.0}]
lassign $anchor(XCSO) p0 q0 p1 q1
rect m4 $p1 $q0 $xw $q1
rect m4 [expr {$xw - 2.0}] $q0 $xw [expr {$yr + 2.0}]
rect m3 $a1 [expr {$yr - 2.0}] $xw [expr {$yr + 2.0}]
via 3 4 [expr {$xw - 2.0}] [expr {$yr - 2.0}] $xw [expr {$yr + 2.0}]
pin RFOUT m3 [expr {$xw - 2.0}] [expr {$yr - 2.0}] $xw [expr {$yr + 2.0}]

# ---- Bias and detector nets ---------------------------------------------------------------
lassign $track(VBS) a0 b0 a1 b1
lassign $sjoin f0 g0 f1 g1
rect m3 $a1 $b0 [expr {$f1 + 0.1}] $b1
rect m3 [expr {$f0 - 0.1}] [expr {($g0 + $g1) / 2.0}] [expr {$f1 + 0.1}] $b1
via 1 3 [expr {$f0 - 0.05}] [expr {($g0 + $g1) / 2.0 - 0.3}] [expr {$f1 + 0.05}] [expr {($g0 + $g1) / 2.0 + 0.3}]
lassign $track(IBIAS) a0 b0 a1 b1
lassign $ibias f0 g0 f1 g1
via 3 4 [expr {$a1 - 0.6}] $b0 $a1 $b1
rect m4 [expr {$a1 - 0.6}] $b0 $f1 $b1
rect m4 $f0 [expr {min($b0, $g0)}] $f1 [expr {max($b1, $g1)}]
via 2 4 $f0 $g0 $f1 $g1
foreach {net x} {IBIAS 186.4 VBC 187.2} {
    lassign $track($net) a0 b0 a1 b1
    via 2 3 [expr {$x - 0.3}] $b0 [expr {$x + 0.3}] $b1
    rect m2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $b1
    pin $net m2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
}
foreach net {VBD DET_EN} {
    lassign $col($net) x0 y0 x1 y1
    lassign $track($net) a0 b0 a1 b1
    rect m2 $x0 $y0 $x1 $b1
    via 2 3 [expr {$x0 - 0.1}] $b0 [expr {$x1 + 0.1}] $b1
}
foreach net {SEL_IN SEL_OUT DET_EN VDET} {
    lassign $col($net) x0 y0 x1 y1
    rect m2 $x0 0 $x1 $y0
    pin $net m2 $x0 0 $x1 1.0
}

# ============================================================================
# Checks
# ============================================================================

select top cell
lassign [box values] bx0 by0 bx1 by1
set bx0 [expr {$bx0 / 200.0}]
set by0 [expr {$by0 / 200.0}]
set bx1 [expr {$bx1 / 200.0}]
set by1 [expr {$by1 / 200.0}]
puts [format "macro: %.1f x %.1f um, %.0f um2" [expr {$bx1-$bx0}] [expr {$by1-$by0}] [expr {($bx1-$bx0)*($by1-$by0)}]]
foreach name [lsort [array names pins]] {
    lassign $pins($name) x0 y0 x1 y1
    set d [expr {min($x0-$bx0, $y0-$by0, $bx1-$x1, $by1-$y1)}]
    puts [format "port %-8s %5.1f um from the edge" $name $d]
}
foreach name {XM1R XMR} {
    lassign $neighbours($name) row left lx first last right rx
    puts [format "replica %-4s in the row of %s, between %s and %s, fingers %.2f and %.2f um from them" \
              $name $row $left $right [expr {$first - $lx}] [expr {$rx - $last}]]
}
foreach path {GATE SRC MID DRN OUT VDD VSS} {
    puts "path $path: $count($path)"
}

gds write lna_rf.gds
quit -noprompt
