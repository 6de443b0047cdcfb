# pullup: six PMOS segments of spice/pullup.spice in one n-well, their gate resistors above them,
# the PG capacitor over the first segments, PAD and VDDIO straps under the row.
#
#   VDDIO strap (m3) ........................................................
#   PAD strap (m3)   ........................................................
#   P+ ring (VSSIO) / n-well: N+ ring (VDDIO)
#        XP1      XP2      XP3      XP4      XP5      XP6       PG end left, PGL end right
#        XR1      XR2      XR3      XR4      XR5                R_k above segment k, to segment k+1
#   XCPG over XP1-XP3 (m3 bottom plate PG, m4 top plate VDDIO)

# DEVICES
# segments: spice/pullup.spice, w 36 l 0.5 nf 4: fingers of 9 um
set nseg 6
set wseg 36
set lseg 0.5
set nfseg 4
# gate resistors: res_high_po w 0.35 l 2, one bar each
set rw 0.35
set rl 2
# PG capacitor: MIM w = l = 11
set cw 11

# STRAPS
# The pad's whole current (slice bench, ff_cold, 0101 at 50 Mb/s): peak 31 mA, |I| average 9.3 mA on
# PAD, 4.6 mA on VDDIO, RMS 13.4 and 9.5 mA. Kit limits (Tj 90 C) on met3: 6.8 mA/um average,
# 14.9 mA/um RMS, and the peak held to the RMS limit: 31 / 14.9 = 2.1 um, drawn 2.2.
set strapw 2.2
set strapgap 0.4
# via2 a strip at its strap: in proportion to the strip's fingers (2 fingers: 5 cuts, 1 finger: 3);
# the whole current crosses 60 (PAD) and 66 (VDDIO) via2 of 0.48 mA each, over the 20 it needs
set cuts2 {1 3 2 5}
# strip metal: the generator's m1 (0.23) widened to 0.32 for its via1 column, and m2 along it
set m1s 0.32
set m2s 0.5

# DRAWING HELPERS: layout/draw.tcl
source layout/draw.tcl
snap internal
drc off

# tap ring on centre lines x1..x2, y1..y2: tap diffusion, li, contacts and m1 with mcon on each side
# named in sides (l r b t); contacts stop short of the corners, so that no two arrays meet
proc side {tap cont x1 y1 x2 y2 {metal 1}} {
    set horiz [expr {abs($y2 - $y1) < 0.001}]
    rect $tap [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y2 + 0.145}]
    rect li [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    if {$horiz} {
        set c [list [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + 0.085}]]
    } else {
        set c [list [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + 0.085}] [expr {$y2 - 0.3}]]
    }
    rect $cont {*}$c
    if {$metal} {
        rect m1 [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y2 + 0.145}]
        rect mcon {*}$c
    }
}
proc tapring {tap cont x1 y1 x2 y2 sides} {
    if {"b" in $sides} {side $tap $cont $x1 $y1 $x2 $y1}
    if {"t" in $sides} {side $tap $cont $x1 $y2 $x2 $y2}
    if {"l" in $sides} {side $tap $cont $x1 $y1 $x1 $y2}
    if {"r" in $sides} {side $tap $cont $x2 $y1 $x2 $y2}
}

# GENERATED CELLS
# one PMOS cell for the six segments, gate contacts at the top; no ring of its own (neighbouring
# rings would overlap their contacts): the rings are drawn here, where the generator puts them
set pcell [gen sky130_fd_pr__pfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5_XP \
    w [expr {double($wseg) / $nfseg}] l $lseg nf $nfseg m 1 guard 0 topc 1 botc 0 \
    viasrc 100 viadrn 100 viagate 100]
# one bar a resistor, no ring of its own: it lies in the segments' well (body VDDIO)
set rcell [gen sky130_fd_pr__res_high_po_0p35 sky130_fd_pr__res_high_po_0p35_XR w $rw l $rl nx 1 m 1 guard 0]
set ccell [gen sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__cap_mim_m3_1_XCPG w $cw l $cw nx 1 ny 1]
# the generator's ring round such a segment (guard 1): centre lines at these offsets
lassign {-2.25 -5.335 2.25 5.335} pllx plly purx pury
lassign [bbox $ccell] cllx clly curx cury
load pullup
select top cell

# SEGMENT GEOMETRY (generator's local coordinates, rings on the guard-ring lines)
set pitch [expr {$purx - $pllx}]            ;# ring to ring: neighbours share a ring side
set dx [expr {$lseg + 0.29}]                ;# strip pitch
set dbot [expr {$plly + 0.655}]             ;# diffusion bottom
set dtop [expr {$dbot + double($wseg) / $nfseg}]
set yg [expr {$dtop + 0.32}]                ;# gate contact row
proc xseg {k} {return [expr {($k - 1) * $::pitch}]}
proc strip {k j} {return [expr {[xseg $k] + ($j - $::nfseg / 2.0) * $::dx}]}
proc finger {k i} {return [expr {[xseg $k] + ($i - ($::nfseg - 1) / 2.0) * $::dx}]}
set yrb $plly                               ;# ring bottom side (centre line)
set yrt $pury                               ;# ring top side

# PLACE
# segments in turn-on order from the left: XP1 (PG) ... XP6 (PGL)
for {set k 1} {$k <= $nseg} {incr k} {
    box values [q [xseg $k]]um 0um [q [xseg $k]]um 0um
    getcell $pcell 0 child 0 0 parent [q [xseg $k]]um 0um
    identify XP$k
}
# R_k over segment k's last finger, its bottom end straight on that gate row; its top end
# crosses to segment k+1's first finger. Bars start 0.75 um above the ring (rpm to tap).
set xr0 [expr {(($nfseg - 1) / 2.0) * $dx}]
set rhalf [expr {$rl / 2.0 + 2.08}]           ;# bar centre to poly end (2.08 um heads)
set yr [expr {$yrt + 0.145 + 0.75 + 0.2 + $rhalf}]
for {set k 1} {$k < $nseg} {incr k} {
    set x [expr {[xseg $k] + $xr0}]
    box values [q $x]um [q $yr]um [q $x]um [q $yr]um
    getcell $rcell 0 child 0 0 parent [q $x]um [q $yr]um
    identify XR$k
}
set yrhb [expr {$yr - $rl / 2.0 - 2.05}]      ;# bottom end of the bottom head's m1
set yrht [expr {$yr + $rl / 2.0 + 2.05}]      ;# top end of the top head's m1

# GATES
# an m1 bar over each segment's four gate contacts
for {set k 1} {$k <= $nseg} {incr k} {
    hw m1 $yg [expr {[finger $k 0] - 0.23}] [expr {[finger $k [expr {$nfseg - 1}]] + 0.23}] 0.23
}
# R_k bottom head down onto segment k's gate row (m1 over the ring's li)
for {set k 1} {$k < $nseg} {incr k} {
    set x [expr {[xseg $k] + $xr0}]
    rect m1 [expr {$x - 0.125}] [expr {$yg - 0.115}] [expr {$x + 0.125}] [expr {$yrhb + 0.1}]
}
# R_k top head over to segment k+1's first finger, then m2 down to its gate row
set yjoin [expr {$yrht - 0.15}]
for {set k 1} {$k < $nseg} {incr k} {
    set x1 [expr {[xseg $k] + $xr0}]
    set x2 [finger [expr {$k + 1}] 0]
    hw m1 $yjoin [expr {$x1 - 0.125}] [expr {$x2 + 0.16}] 0.3
    via1 $x2 $yjoin
    vw m2 $x2 $yg $yjoin 0.32
    via1 $x2 $yg
}
# PG: segment 1's first finger, up to the capacitor's bottom plate
set xpg [finger 1 0]
via1 $xpg $yg

# STRIPS
# even strips VDDIO (the outer ones beside the ring), odd strips PAD (two fingers each, the
# pad's drain area kept small). Each strip: m1 widened over its contacts, a via1 column, m2 along
# it and on down to its strap; VDDIO strips' m1 also runs down to the ring's bottom side (body tie).
set ypadt [expr {$yrb - 0.6}]                 ;# PAD strap top edge, under the ring's m1
set ypadc [expr {$ypadt - $strapw / 2}]
set yvddt [expr {$ypadt - $strapw - $strapgap}]
set yvddc [expr {$yvddt - $strapw / 2}]
for {set k 1} {$k <= $nseg} {incr k} {
    for {set j 0} {$j <= $nfseg} {incr j} {
        set xs [strip $k $j]
        set pad [expr {$j % 2}]
        rect m1 [expr {$xs - $m1s / 2}] $dbot [expr {$xs + $m1s / 2}] $dtop
        rect via1 [expr {$xs - 0.13}] [expr {$dbot + 0.03}] [expr {$xs + 0.13}] [expr {$dtop - 0.03}]
        set fingers [expr {($j == 0 || $j == $nfseg) ? 1 : 2}]
        set n [dict get $cuts2 $fingers]
        set lv [expr {0.28 + ($n - 1) * 0.4}]
        if {$pad} {
            rect m2 [expr {$xs - $m2s / 2}] [expr {$ypadt - $strapw}] [expr {$xs + $m2s / 2}] $dtop
            cbox via2 $xs $ypadc 0.28 $lv
        } else {
            rect m1 [expr {$xs - $m1s / 2}] $yrb [expr {$xs + $m1s / 2}] $dbot
            rect m2 [expr {$xs - $m2s / 2}] [expr {$yvddt - $strapw}] [expr {$xs + $m2s / 2}] $dtop
            cbox via2 $xs $yvddc 0.28 $lv
        }
    }
}

# WELL AND RINGS
# N+ ring in the well, tied to VDDIO: one ring a segment (m1 on its bottom and sides, joined by
# the VDDIO strips; li only on top, where the gates leave) and the outer ring round the resistors.
# P+ ring (VSSIO) outside the well, against latch-up.
set xl [expr {[xseg 1] + $pllx}]
set xr [expr {[xseg $nseg] + $purx}]
set ytop [expr {$yrht + 0.6 + 0.75}]          ;# ring top side above the resistors' heads
side mvnsd mvnsc $xl $yrb $xr $yrb
side mvnsd mvnsc $xl $yrt $xr $yrt 0
for {set k 1} {$k <= $nseg} {incr k} {side mvnsd mvnsc [expr {[xseg $k] + $pllx}] $yrb [expr {[xseg $k] + $pllx}] $yrt}
side mvnsd mvnsc $xr $yrb $xr $yrt
tapring mvnsd mvnsc $xl $yrt $xr $ytop {l r t}
set nwo 0.475
rect nwell [expr {$xl - $nwo}] [expr {$yrb - $nwo}] [expr {$xr + $nwo}] [expr {$ytop + $nwo}]
set pgap 1.0                                  ;# well edge to P+ ring: N+ to P+ tap 1.33 um (diff/tap.20: 0.76)
set po [expr {$nwo + $pgap + 0.145}]
tapring mvpsd mvpsc [expr {$xl - $po}] [expr {$yrb - $po}] [expr {$xr + $po}] [expr {$ytop + $po}] {l r b t}

# STRAPS
# PAD nearer the row (its strips the shorter); VDDIO strips pass under it to the outer strap
set xs1 [expr {[strip 1 0] - 0.6}]
set xs2 [expr {[strip $nseg $nfseg] + 0.6}]
rect m3 $xs1 [expr {$ypadt - $strapw}] $xs2 $ypadt
rect m3 $xs1 [expr {$yvddt - $strapw}] $xs2 $yvddt

# CAPACITOR
# mirrored, so that its bottom plate's free edge (outside capm, left) lies over PG's first finger;
# over XP1-XP3, clear of the PAD strap
set xc [expr {$xpg - ($cllx + 1.03)}]       ;# free edge: 1.66 um wide, via2 1.03 um in
set yc [expr {$ypadt + 1.4 - ($clly + 0.2)}]   ;# capm 1.4 um from the PAD strap (capm.11)
box values [q $xc]um [q $yc]um [q $xc]um [q $yc]um
getcell $ccell h child 0 0 parent [q $xc]um [q $yc]um
identify XCPG
# PG up to the bottom plate
set ypgc [expr {$yc + $cury - 0.7}]
vw m2 $xpg $yg $ypgc 0.32
via2 $xpg $ypgc
# top plate (m4, VDDIO) down to the VDDIO strap, across the PAD strap
set xv [expr {$xc + 1.0}]
vw m4 $xv [expr {$yvddt - $strapw}] [expr {$yc + $clly + 1.0}] 2.0
cbox via3 $xv $yvddc 1.52 1.52

# PORTS
portlabel PG m2 $xpg [expr {$yg + 0.8}]
portlabel PGL m2 [finger $nseg 0] [expr {$yg + 0.8}]
portlabel PAD m3 [expr {$xs1 + 0.5}] $ypadc
portlabel VDDIO m3 [expr {$xs1 + 0.5}] $yvddc
portlabel VSSIO m1 [expr {$xl - $po + 0.5}] [expr {$yrb - $po}]

# OUTPUT
finish pullup
