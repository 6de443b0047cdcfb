# DEVICES
# Sizes of spice/predrv.spice and spice/pulldown.spice: w total, l, nf fingers (w/nf a finger).
# even, odd: nets of the even (0, 2, ...) and odd source/drain strips, counted from the left;
# a strip on the body net is tied to the device's guard ring, which is the row's rail.
# options: the generator's own, over the defaults in genopts
#   name  kind w    l    nf gate   even    odd      body     options
set devices {
    XMM   n    60   0.5  6  NGM    PAD     VSSIO    VSSIO    {}
    XMS   n    40   1    4  NG     PAD     VSSIO    VSSIO    {}
    XNMH  n    2    0.5  1  DNB    NGM     VSSIO    VSSIO    {}
    XNGH  n    4    0.5  1  DNB    NG      VSSIO    VSSIO    {}
    XPGH  p    4    0.5  1  UPON   PG      VDDIO    VDDIO    {}
    XPLH  p    8    0.5  1  UPON   PGL     VDDIO    VDDIO    {}
    XFB   n    2    3    1  NGM    NGM     FBX      VSSIO_Q  {}
    XFP   n    32   0.5  4  PAD    FBX     VSSIO_Q  VSSIO_Q  {}
    XPGC  n    80   0.5  8  VCN    PG      PGC1     VSSIO_Q  {}
    XPGS  n    16   0.5  2  UPON   PGM1    PGC1     VSSIO_Q  {}
    XPGM  n    80   3    8  VBN    PGM1    VSSIO_Q  VSSIO_Q  {}
    XCSW  n    4    0.5  1  VBN    VCS     VSSIO_Q  VSSIO_Q  {}
    XNMC  p    48   0.5  6  VCP    NGM     NMC1     VDDIO_Q  {}
    XNMS  p    16   0.5  2  DNB    NMM1    NMC1     VDDIO_Q  {}
    XNMM  p    48   3    12 VBP    NMM1    VDDIO_Q  VDDIO_Q  {}
    XNGM  p    48   3    12 VBP    NGM1    VDDIO_Q  VDDIO_Q  {}
    XNGS  p    16   0.5  2  DNB    NGM1    NGC1     VDDIO_Q  {}
    XNGC  p    48   0.5  6  VCP    NG      NGC1     VDDIO_Q  {}
    XINN  n    1    0.5  1  IN     INB     VSSIO_Q  VSSIO_Q  {}
    XENN  n    1    0.5  1  EN     ENB     VSSIO_Q  VSSIO_Q  {}
    XSLN  n    1    2    1  PGL    PGLON   VSSIO_Q  VSSIO_Q  {}
    XD1N  n    2    0.5  1  IN     DNON    VSSIO_Q  VSSIO_Q  {}
    XD2N  n    2    0.5  1  ENB    DNON    VSSIO_Q  VSSIO_Q  {}
    XD3N  n    2    0.5  1  PGLON  DNON    VSSIO_Q  VSSIO_Q  {}
    XDBN  n    1    0.5  1  DNON   DNB     VSSIO_Q  VSSIO_Q  {}
    XU1N  n    2    0.5  1  INB    UPON    VSSIO_Q  VSSIO_Q  {}
    XU2N  n    2    0.5  1  ENB    UPON    VSSIO_Q  VSSIO_Q  {}
    XU3N  n    4    0.5  1  NG     UPON    VSSIO_Q  VSSIO_Q  {}
    XU4N  n    1    1    1  NGM    UPON    VSSIO_Q  VSSIO_Q  {}
    XKN   n    1    0.5  1  NG     KC      VSSIO_Q  VSSIO_Q  {}
    XKD   n    1    0.5  1  DNB    KC      VSSIO_Q  VSSIO_Q  {}
    XKDB  n    1    0.5  1  DNB    KB      VSSIO_Q  VSSIO_Q  {}
    XKA   n    4    0.5  1  KC     KC      KB       VSSIO_Q  {}
    XKB   n    4    0.5  1  KB     KB      VSSIO_Q  VSSIO_Q  {}
    XPCG  n    2    0.5  1  KC     VDDIO_Q NG       VSSIO_Q  {}
    XPCM  n    2    0.5  1  KC     VDDIO_Q NGM      VSSIO_Q  {}
    XINP  p    2    0.5  1  IN     INB     VDDIO_Q  VDDIO_Q  {}
    XENP  p    2    0.5  1  EN     ENB     VDDIO_Q  VDDIO_Q  {}
    XSLP  p    4    0.5  1  PGL    PGLON   VDDIO_Q  VDDIO_Q  {}
    XD1P  p    4    0.5  1  IN     VDDIO_Q DN1      VDDIO_Q  {}
    XD2P  p    4    0.5  1  ENB    DN1     DN2      VDDIO_Q  {}
    XD3P  p    4    0.5  1  PGLON  DN2     DNON     VDDIO_Q  {}
    XDBP  p    4    0.5  1  DNON   DNB     VDDIO_Q  VDDIO_Q  {}
    XU1P  p    4    0.5  1  INB    VDDIO_Q UP1      VDDIO_Q  {}
    XU2P  p    4    0.5  1  ENB    UP1     UP2      VDDIO_Q  {}
    XU3P  p    4    0.5  1  NG     UP2     UP3      VDDIO_Q  {}
    XU4P  p    4    0.5  1  NGM    UP3     UPON     VDDIO_Q  {}
    XKP   p    2    0.5  1  NG     VDDIO_Q KE       VDDIO_Q  {}
    XKE   p    1    0.5  1  DNB    KE      KC       VDDIO_Q  {}
}
# every MOS: gate contacts at the top only, guard ring tied on the rail side
set genopts {m 1 guard 1 topc 1 botc 0 viagb 100 viagt 0 viagl 0 viagr 0 viasrc 100 viadrn 100 viagate 100}
# divider: one bar of res_high_po a segment, segments in series; body VSSIO_Q
#   name  w     l    segments  from     to
set resistors {
    XRC3  0.35  108  6         VCS      VCP
    XRC2  0.35  108  6         VCP      VCN
    XRC1  0.35  108  6         VCN      VDDIO_Q
}
#   name  w   l   top      bottom
set capacitors {
    XCCP  22  22  VDDIO_Q  VCP
    XCCN  22  22  VCN      VSSIO_Q
}

# PLACEMENT
# Rows from the bottom; each row's gates face the channel above it, but r5 (flipped) faces down.
# Logic rows r4 (NMOS) and r5 (PMOS) are columns of a pair that shares its gate net; - leaves a slot empty.
set rows {
    r1 0 {XMM XMS XNMH XNGH - XPGH XPLH}
    r2 0 {XFB XFP XPGC XPGS XPGM XCSW}
    r3 0 {XNMC XNMS XNMM XNGM XNGS XNGC}
    r4 0 {XINN XENN XSLN XD1N XD2N XD3N XDBN XU1N XU2N XU3N XU4N XKN XKD XKDB XKA XKB XPCG XPCM}
    r5 1 {XINP XENP XSLP XD1P XD2P XD3P XDBP XU1P XU2P XU3P XU4P XKP XKE -   -   -   -    -}
}
set columns {r4 r5}
# tracks of each channel, bottom first (c1 lies above r1, c4 between r4 and r5)
set channels {
    c1 {PAD NGM NG DNB UPON PG PGL}
    c2 {PAD NGM PG VCN UPON VBN VCS}
    c3 {NGM DNB VBP VCP NG}
    c4 {IN EN INB ENB PGL PGLON DNON DNB UPON NG NGM KC KB VDDIO_Q}
}
# strips joined inside a row: net, left device, right device
set jogs {
    FBX  XFB  XFP
    PGC1 XPGC XPGS
    PGM1 XPGS XPGM
    NMC1 XNMC XNMS
    NMM1 XNMS XNMM
    NGM1 XNGM XNGS
    NGC1 XNGS XNGC
    DN1  XD1P XD2P
    DN2  XD2P XD3P
    UP1  XU1P XU2P
    UP2  XU2P XU3P
    UP3  XU3P XU4P
    KE   XKP  XKE
}
# vertical trunks left of the rows, from the left edge inwards
set spines {PAD PG PGL UPON DNB NG NGM}
# the pad current's path: bars, stubs, tracks and trunk this wide, a stub on every strip
set widths {PAD 1.0}
# STRAPS (R22): the pad's whole current, sized by the kit's electromigration figures (the techlef at
# Tj = 90 C: met1/met2 2.8 mA/um average, 6.1 mA/um RMS; met3/met4 6.8 and 14.9 mA/um) for 31 mA peak,
# 9.5 mA RMS and 4.7 mA average (0101 at 50 Mb/s, ff_cold); the peak alone is held to the RMS figure:
# met2 5.2 um, met3 2.2 um, and the VSSIO rail 5.2 um of met1
set trackw {c1,PAD 5.2}   ;# a channel's track wider than its net's stubs
set spinew {PAD 2.2}      ;# a trunk wider than its net's stubs
set railw 5.2             ;# the pull-down's VSSIO rail under row r1
# strips of the pull-down's devices carry a second metal along their length (m2 over the
# generator's 0.23 um met1, a via1 column between): 0.77 um of metal a strip
set strapped {XMM XMS}
set strapw 0.45
# ports labelled on a channel track's left end
set trackports {IN c4 EN c4 VBN c2 VBP c3}
# quiet-rail tracks that run right to their bus
set bustracks {c4 VDDIO_Q}

# SPACING
set gap 1.0        ;# ring to ring
set pitch 0.7      ;# tracks and trunks
set margin 0.9     ;# device ring to first or last track
set ext 0.55       ;# single-finger strip pad moved out to its stub

# DRAWING HELPERS: layout/draw.tcl
source layout/draw.tcl
snap internal
drc off
set gtp(n) 0.275 ;# gate contact centre above the diffusion
set gtp(p) 0.32
foreach {name kind w l nf gate even odd body opts} $devices {
    set wf [expr {double($w) / $nf}]
    set gen [expr {$kind eq "n" ? "sky130_fd_pr__nfet_g5v0d10v5" : "sky130_fd_pr__pfet_g5v0d10v5"}]
    set cell [gen $gen ${gen}_$name w $wf l $l nf $nf {*}[dict merge $genopts $opts]]
    set dev($name) [list $kind $wf $l $nf $gate $even $odd $body $cell]
}
# the divider's bars, all in one generator cell (an even count a resistor keeps its taps at the bottom)
set nbar 0
foreach {name w l nseg from to} $resistors {incr nbar $nseg}
set rl [expr {double([lindex $resistors 2]) / [lindex $resistors 3]}]
foreach {name w l nseg from to} $resistors {
    if {abs(double($l) / $nseg - $rl) > 0.001 || $nseg % 2} {error "$name: bars of $rl um, an even count"}
}
set rcell(all) [gen sky130_fd_pr__res_high_po_0p35 sky130_fd_pr__res_high_po_0p35_XR \
    w [lindex $resistors 1] l $rl nx $nbar m 1 hv_guard 1 guard 1 viagl 100 viagb 0]
foreach {name w l top bot} $capacitors {
    set ccell($name) [gen sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__cap_mim_m3_1_$name w $w l $l nx 1 ny 1]
}
foreach name [array names dev] {set bb($name) [bbox [lindex $dev($name) 8]]}
set bb(res) [bbox $rcell(all)]
foreach name [array names ccell] {set bb($name) [bbox $ccell($name)]}
load pdslice
select top cell

# DEVICE GEOMETRY
# Local coordinates of the generator: rings on the bounding box, gates at the top (botc 0).
proc dx {name} {return [expr {[lindex $::dev($name) 2] + 0.29}]}
proc strip {name j} {set nf [lindex $::dev($name) 3]; return [expr {($j - $nf / 2.0) * [dx $name]}]}
proc finger {name k} {set nf [lindex $::dev($name) 3]; return [expr {($k - ($nf - 1) / 2.0) * [dx $name]}]}
proc dbot {name} {return [expr {[lindex $::bb($name) 1] + 0.655}]}
proc dtop {name} {return [expr {[dbot $name] + [lindex $::dev($name) 1]}]}
proc ygate {name} {return [expr {[dtop $name] + $::gtp([lindex $::dev($name) 0])}]}
# placed device: origin (ox, oy), flipped about x when fl = 1
proc gx {name x} {return [expr {$::org($name,x) + $x}]}
proc gy {name y} {return [expr {$::org($name,fl) ? $::org($name,y) - $y : $::org($name,y) + $y}]}
proc ringbot {name} {return [gy $name [lindex $::bb($name) 1]]}
proc ringtop {name} {return [gy $name [lindex $::bb($name) 3]]}
proc left {name} {return [gx $name [lindex $::bb($name) 0]]}
proc right {name} {return [gx $name [lindex $::bb($name) 2]]}
# strips and bar height of a net on a device
proc strips {name net} {
    lassign $::dev($name) kind wf l nf gate even odd body
    set js {}
    for {set j 0} {$j <= $nf} {incr j} {
        if {[lindex [list $even $odd] [expr {$j % 2}]] eq $net} {lappend js $j}
    }
    return $js
}
proc width {net} {return [expr {[dict exists $::widths $net] ? [dict get $::widths $net] : 0.3}]}
proc wide {net} {return [dict exists $::widths $net]}
proc wideon {name} {
    foreach net [lrange $::dev($name) 5 6] {if {[wide $net]} {return 1}}
    return 0
}
proc trackw {c net} {return [expr {[dict exists $::trackw $c,$net] ? [dict get $::trackw $c,$net] : [width $net]}]}
proc spinew {net} {return [expr {[dict exists $::spinew $net] ? [dict get $::spinew $net] : [width $net]}]}
proc barh {net} {return [expr {[wide $net] ? [width $net] - 0.15 : 0.26}]}
proc ybar {name net} {
    lassign $::dev($name) kind wf l nf gate even odd body
    set y [expr {$even eq $net ? [dtop $name] - 0.15 - max(0.15, [barh $net] / 2) : [dbot $name] + 0.25}]
    return [gy $name $y]
}
# gate contact: the first finger, or outside the ring's left side where a wide net takes every strip
proc xgate {name} {
    return [expr {[wideon $name] ? [left $name] - 0.5 : [gx $name [finger $name 0]]}]
}
# where a net leaves a device for a channel: x and y of its via2
proc access {name net role} {
    lassign $::dev($name) kind wf l nf gate even odd body
    if {$role eq "gate"} {
        return [list [list [xgate $name] [gy $name [ygate $name]]]]
    }
    set js [strips $name $net]
    if {[wide $net]} {
        return [lmap j $js {list [gx $name [strip $name $j]] [ybar $name $net]}]
    }
    if {$nf == 1} {
        set x [expr {[strip $name [lindex $js 0]] + ($net eq $even ? -$::ext : $::ext)}]
    } elseif {[llength $js] >= 2} {
        set x [strip $name [lindex $js 1]]
    } elseif {$net eq $even} {
        set x [strip $name $nf]
    } else {
        set x [expr {[strip $name $nf] + $::ext}]
    }
    return [list [list [gx $name $x] [ybar $name $net]]]
}

# PLACE
# row r: ring bottoms (rails) on one line; flipped rows hang from it
proc rowheight {names} {
    set h 0
    foreach n $names {if {$n ne "-"} {set h [expr {max($h, [lindex $::bb($n) 3] - [lindex $::bb($n) 1])}]}}
    return $h
}
proc place {name x yrail fl} {
    lassign $::bb($name) llx lly urx ury
    set ox [expr {$x - $llx}]
    set oy [expr {$fl ? $yrail + $lly : $yrail - $lly}]
    set ::org($name,x) [q $ox]; set ::org($name,y) [q $oy]; set ::org($name,fl) $fl
    box values [q $ox]um [q $oy]um [q $ox]um [q $oy]um
    getcell [lindex $::dev($name) 8] [expr {$fl ? "v" : "0"}] child 0 0 parent [q $ox]um [q $oy]um
    identify $name
}
# columns of the logic rows: one x a pair
set colx {}
set x 0
proc wd {name} {return [expr {$name eq "-" ? 0 : [lindex $::bb($name) 2] - [lindex $::bb($name) 0]}]}
foreach n [lindex $rows [expr {[lsearch $rows r4] + 2}]] p [lindex $rows [expr {[lsearch $rows r5] + 2}]] {
    set wc [expr {max([wd $n], [wd $p])}]
    lappend colx [expr {$x + $wc / 2}]
    set x [expr {$x + $wc + $gap}]
}
# channel heights from their track counts
proc chanh {c} {
    set h [expr {2 * $::margin - $::pitch}]
    foreach net [dict get $::channels $c] {set h [expr {$h + $::pitch + [trackw $c $net] - 0.3}]}
    return $h
}
set y 3.0
set ci 0
foreach {row fl names} $rows {
    set h [rowheight $names]
    set yrail [expr {$fl ? $y + $h : $y}]
    set rowtop [expr {$y + $h}]
    set x 0
    set k 0
    foreach n $names {
        set incol [expr {[lsearch $columns $row] >= 0}]
        if {$n eq "-"} {
            if {$incol} {incr k} else {set x [expr {$x + 2 * $gap}]}
            continue
        }
        set wd [wd $n]
        if {$incol} {set x [expr {[lindex $colx $k] - $wd / 2}]}
        place $n $x $yrail $fl
        set x [expr {$x + $wd + $gap}]
        incr k
    }
    set rowinfo($row) [list $yrail $fl $names]
    incr ci
    set y $rowtop
    if {[dict exists $channels c$ci]} {
        set chan(c$ci) [expr {$y + $margin}]
        set y [expr {$y + [chanh c$ci]}]
    }
}
set ytop $y

# DEVICE WIRING
# gates: one m1 bar over the finger contacts, via stack on the first finger
# strips: a via1 on each strip of a net, one m2 bar; body-net strips run to the ring (rail)
foreach name [array names dev] {
    lassign $dev($name) kind wf l nf gate even odd body
    set yg [gy $name [ygate $name]]
    if {$nf > 1} {
        hw m1 $yg [gx $name [expr {[finger $name 0] - 0.23}]] [gx $name [expr {[finger $name [expr {$nf - 1}]] + 0.23}]] 0.23
    }
    set xg [xgate $name]
    if {[wideon $name]} {hw m1 $yg $xg [gx $name [finger $name 0]] 0.23}
    cbox m1 $xg $yg 0.32 0.26
    via1 $xg $yg
    foreach net [list $even $odd] {
        if {$net eq $body} {
            foreach j [strips $name $net] {
                set xs [gx $name [strip $name $j]]
                rect m1 [expr {$xs - 0.115}] [ringbot $name] [expr {$xs + 0.115}] [gy $name [dbot $name]]
            }
            continue
        }
        set yb [ybar $name $net]
        set js [strips $name $net]
        foreach j $js {via1 [gx $name [strip $name $j]] $yb [barh $net]}
        hw m2 $yb [gx $name [strip $name [lindex $js 0]]] [gx $name [strip $name [lindex $js end]]] [barh $net]
    }
}
# straps along the pull-down's strips (row r1, not flipped): PAD's from its bar down, VSSIO's from
# the rail up to under PAD's bar; a via1 column over the diffusion, and VSSIO's cuts over the rail
foreach name $strapped {
    lassign $dev($name) kind wf l nf gate even odd body
    set ypad [ybar $name $even]
    set ystop [expr {$ypad - [barh $even] / 2 - 0.2}]
    set ylow [expr {[gy $name [dbot $name]] + 0.1}]
    foreach j [strips $name $even] {
        set xs [gx $name [strip $name $j]]
        vw m2 $xs $ylow $ypad $strapw
        via1 $xs [expr {($ylow + $ystop) / 2}] [expr {$ystop - $ylow}]
    }
    set yr1 [expr {[lindex $rowinfo(r1) 0] + 0.115 - $railw / 2}]
    foreach j [strips $name $odd] {
        set xs [gx $name [strip $name $j]]
        vw m2 $xs [expr {$yr1 - ($railw - 0.8) / 2}] $ystop $strapw
        via1 $xs [expr {($ylow + $ystop) / 2}] [expr {$ystop - $ylow}]
        via1 $xs $yr1 [expr {$railw - 0.8}]
    }
}
# jogs between neighbours of a row: m2 along the bars, down or up in the gap
foreach {net a b} $jogs {
    set ya [ybar $a $net]; set yb [ybar $b $net]
    set xa [gx $a [strip $a [lindex [strips $a $net] end]]]
    set xb [gx $b [strip $b [lindex [strips $b $net] 0]]]
    set xm [expr {([right $a] + [left $b]) / 2}]
    if {abs($ya - $yb) < 0.01} {
        hw m2 $ya $xa $xb 0.26
    } else {
        hw m2 $ya $xa [expr {$xm + 0.13}] 0.26
        vw m2 $xm $ya $yb 0.26
        hw m2 $yb [expr {$xm - 0.13}] $xb 0.26
    }
}

# CHANNELS
# each net of a channel gets a track; every pin of a facing row that is on it drops an m3 stub
set spinex0 [expr {-2.0}]
proc spinex {net} {
    set x [expr {$::spinex0 + $::pitch}]
    set wprev 0.3
    foreach n [lreverse $::spines] {
        set x [expr {$x - $::pitch - ([spinew $n] - 0.3) / 2 - ($wprev - 0.3) / 2}]
        set wprev [spinew $n]
        if {$n eq $net} {return $x}
    }
}
proc facing {c} {
    # rows whose gates face channel c: the row below it, and a flipped row above it
    set i [string range $c 1 end]
    set out [list r$i]
    set up r[expr {$i + 1}]
    if {[info exists ::rowinfo($up)] && [lindex $::rowinfo($up) 1]} {lappend out $up}
    return $out
}
foreach {c nets} $channels {
    set yt [expr {$chan($c) - $pitch}]
    set wprev 0.3
    foreach net $nets {
        set yt [expr {$yt + $pitch + ([trackw $c $net] + $wprev) / 2 - 0.3}]
        set wprev [trackw $c $net]
        set track($c,$net) $yt
        set xs {}
        foreach row [facing $c] {
            foreach name [lindex $rowinfo($row) 2] {
                if {$name eq "-"} continue
                lassign $dev($name) kind wf l nf gate even odd body
                foreach role {gate even odd} {
                if {[set $role] ne $net || $net eq $body} continue
                foreach pt [access $name $net $role] {
                lassign $pt xp yp
                set ws [expr {$role eq "gate" ? 0.3 : [width $net]}]
                set wv [expr {$ws - 0.05}]
                if {$role ne "gate"} {
                    # pad from the bar's end strip out to the stub
                    set xe [gx $name [strip $name [lindex [strips $name $net] end]]]
                    set xf [gx $name [strip $name [lindex [strips $name $net] 0]]]
                    hw m2 $yp [expr {min($xp, $xf)}] [expr {max($xp, $xe)}] [barh $net]
                    set wv [expr {min($wv, [barh $net])}]
                }
                via2 $xp $yp [expr {max(0.28, $wv)}]
                vw m3 $xp $yp $yt $ws
                via2 $xp $yt [expr {max(0.28, min($ws, [width $net]) - 0.05)}]
                lappend xs $xp
                }
                }
            }
        }
        if {[lsearch $spines $net] >= 0} {
            lappend xs [spinex $net]
            via2 [spinex $net] $yt [expr {max(0.28, min([spinew $net], [trackw $c $net]) - 0.05)}]
            lappend spiney($net) $yt
        }
        set ends($c,$net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        set he [expr {max(0.185, [spinew $net] / 2 + 0.05)}]
        hw m2 $yt [expr {[lindex $ends($c,$net) 0] - $he}] [expr {[lindex $ends($c,$net) 1] + $he}] [trackw $c $net]
    }
}
foreach net $spines {
    set ys $spiney($net)
    set he [expr {[spinew $net] / 2}]
    foreach {c n} [concat {*}[lmap k [dict keys $trackw] {split $k ,}]] {
        if {$n eq $net} {set he [expr {max($he, [trackw $c $n] / 2)}]}
    }
    vw m3 [spinex $net] [expr {[tcl::mathfunc::min {*}$ys] - $he}] [expr {[tcl::mathfunc::max {*}$ys] + $he}] [spinew $net]
}

# RAILS
# m1 along the ring sides of each row, one piece a body net
foreach {row fl names} $rows {
    set yrail [lindex $rowinfo($row) 0]
    set prev ""
    foreach name $names {
        if {$name eq "-"} {set prev ""; continue}
        set body [lindex $dev($name) 7]
        if {$body ne $prev} {
            lappend railpieces($row) [list $body [left $name] [right $name]]
        } else {
            lset railpieces($row) end 2 [right $name]
        }
        set prev $body
    }
    set rowy($row) $yrail
}
# pull-down stack rails: wide m1 under row r1
foreach piece $railpieces(r1) {
    lassign $piece net x1 x2
    rect m1 [expr {$x1 - 0.3}] [expr {$rowy(r1) + 0.115 - $railw}] [expr {$x2 + 0.3}] [expr {$rowy(r1) + 0.115}]
    portlabel $net m1 [expr {($x1 + $x2) / 2}] [expr {$rowy(r1) + 0.115 - $railw / 2}]
}
# quiet rails run right to two m3 buses
set xrows 0
foreach name [array names dev] {set xrows [expr {max($xrows, [right $name])}]}
set xbus(VDDIO_Q) [expr {$xrows + 1.5}]
set xbus(VSSIO_Q) [expr {$xbus(VDDIO_Q) + 1.6}]
set busw 1.0
foreach row {r2 r3 r4 r5} {
    foreach piece $railpieces($row) {
        lassign $piece net x1 x2
        hw m1 $rowy($row) $x1 [expr {$xbus($net) + 0.2}] 0.23
        stack $xbus($net) $rowy($row) m3
        lappend busy($net) $rowy($row)
    }
}
foreach {c net} $bustracks {
    hw m2 $track($c,$net) [lindex $ends($c,$net) 1] [expr {$xbus($net) + 0.185}] 0.3
    via2 $xbus($net) $track($c,$net)
    lappend busy($net) $track($c,$net)
}

# DIVIDER
# bars joined top and bottom in turn; taps at the bottom ends
lassign $bb(res) rllx rlly rurx rury
set rx0 [expr {$xbus(VSSIO_Q) + 1.2 - $rllx}]
set ry0 [expr {$chan(c2) + [chanh c2] + 1.0 - $rlly}]
box values [q $rx0]um [q $ry0]um [q $rx0]um [q $ry0]um
getcell $rcell(all) 0 child 0 0 parent [q $rx0]um [q $ry0]um
identify XR
proc barx {i} {return [expr {$::rx0 + ($i - ($::nbar - 1) / 2.0) * 0.83}]}
set rpad [expr {$rl / 2.0 + 1.0}]   ;# end contact centre from the bar centre
set ytopend [expr {$ry0 + $rpad}]
set ybotend [expr {$ry0 - $rpad}]
set i 0
set taps {}
foreach {name w l nseg from to} $resistors {
    if {$i == 0} {lappend taps [list $from $i]}
    for {set s 0} {$s < $nseg} {incr s} {
        set bar [expr {$i + $s}]
        if {$s < $nseg - 1} {
            set yj [expr {$s % 2 == 0 ? $ytopend + 0.9 : $ybotend - 0.9}]
            hw m1 $yj [expr {[barx $bar] - 0.125}] [expr {[barx [expr {$bar + 1}]] + 0.125}] 0.3
        }
    }
    incr i $nseg
    if {$i < $nbar} {
        hw m1 [expr {$ybotend - 0.9}] [expr {[barx [expr {$i - 1}]] - 0.125}] [expr {[barx $i] + 0.125}] 0.3
        lappend taps [list $to [expr {$i - 1}]]
    } else {
        lappend taps [list $to [expr {$i - 1}]]
    }
}
# tap via stacks: m3 down to the channel tracks (VCN, VCS), up for VCP
set ytap [expr {$ybotend - 0.6}]
foreach tap $taps {
    lassign $tap net bar
    set xt [barx $bar]
    cbox m1 $xt $ytap 0.32 0.6
    via1 $xt $ytap; via2 $xt $ytap
    set tapx($net) $xt
}
# ring to the VSSIO_Q bus
set yring [expr {$ry0}]
hw m1 $yring [expr {$xbus(VSSIO_Q)}] [expr {$rx0 + $rllx}] 0.3
via1 $xbus(VSSIO_Q) $yring; via2 $xbus(VSSIO_Q) $yring
# VDDIO_Q end to its bus, under the resistor
set yvq [expr {$ry0 + $rlly - 0.8}]
vw m3 $tapx(VDDIO_Q) $ytap $yvq 0.3
via2 $tapx(VDDIO_Q) $yvq
hw m2 $yvq $xbus(VDDIO_Q) $tapx(VDDIO_Q) 0.3
via2 $xbus(VDDIO_Q) $yvq
lappend busy(VDDIO_Q) $yvq
# channel tracks to their taps
foreach {net c} {VCN c2 VCS c2 VCP c3} {
    set yt $track($c,$net)
    hw m2 $yt [lindex $ends($c,$net) 1] [expr {$tapx($net) + 0.185}] 0.3
    via2 $tapx($net) $yt
    vw m3 $tapx($net) $ytap $yt 0.3
}

# CAPACITORS
# above row r5: XCCP over the logic, XCCN over the divider
set ycap [expr {$ytop + 2.5}]
foreach {name w l top bot} $capacitors {
    lassign $bb($name) cllx clly curx cury
    if {$name eq "XCCN"} {
        set cx [expr {$xbus(VDDIO_Q) - 0.6 - $cllx}]
    } else {
        set cx [expr {$xbus(VDDIO_Q) - 0.6 - 3.0 - $curx}]
    }
    set cy [expr {$ycap - $clly}]
    box values [q $cx]um [q $cy]um [q $cx]um [q $cy]um
    getcell $ccell($name) 0 child 0 0 parent [q $cx]um [q $cy]um
    identify $name
    set capo($name) [list $cx $cy]
}
# XCCN: bottom plate on the VSSIO_Q bus, top plate (m4) down to the VCN tap
lassign $capo(XCCN) cx cy
lassign $bb(XCCN) cllx clly curx cury
vw m3 $xbus(VSSIO_Q) [expr {[lindex $busy(VSSIO_Q) 0] - 0.3}] [expr {$cy + $clly + 1.0}] $busw
via3 $tapx(VCN) $ytap
vw m4 $tapx(VCN) $ytap [expr {$cy + $clly + 1.0}] 0.6
# XCCP: top plate (m4) on the r5 rail, bottom plate strip (m4) down to the VCP tap
lassign $capo(XCCP) px py
lassign $bb(XCCP) pllx plly purx pury
set yr5 $rowy(r5)
foreach xv [list [expr {$px + 0.7 * $pllx}] $px [expr {$px + 0.6 * $purx}]] {
    vw m4 $xv $yr5 [expr {$py + $plly + 1.0}] 0.6
    stack $xv $yr5 m4
}
set xstrip [expr {$px + $purx + 1.2}]   ;# the generator's bottom-plate strip
set ylow [expr {$py + $plly - 1.2}]
vw m4 $xstrip $ylow [expr {$py + $plly + 1.0}] 0.48
hw m4 $ylow $xstrip $tapx(VCP) 0.6
via3 $tapx(VCP) $ytap
vw m4 $tapx(VCP) $ytap $ylow 0.6
# VDDIO_Q bus
vw m3 $xbus(VDDIO_Q) [expr {[tcl::mathfunc::min {*}$busy(VDDIO_Q)] - 0.3}] [expr {[tcl::mathfunc::max {*}$busy(VDDIO_Q)] + 0.3}] $busw
portlabel VDDIO_Q m3 $xbus(VDDIO_Q) $rowy(r3)
portlabel VSSIO_Q m3 $xbus(VSSIO_Q) $rowy(r2)

# ISOLATED SUBSTRATE
# everything but row r1 sits on VSSIO_Q
set xmin [expr {[spinex [lindex $spines 0]] - 2.0}]
set xmax [expr {max($rx0 + $rurx, [lindex $capo(XCCN) 0] + [lindex $bb(XCCN) 2]) + 2.0}]
set yiso [expr {$rowy(r2) - 1.2}]
rect isosub $xmin $yiso $xmax [expr {$ycap + 25.0}]

# N-WELLS
# one well a PMOS row piece, over the generators' own
foreach row {r1 r3 r5} {
    set ns {}
    foreach name [lindex $rowinfo($row) 2] {if {$name ne "-" && [lindex $dev($name) 0] eq "p"} {lappend ns $name}}
    set x1 [tcl::mathfunc::min {*}[lmap n $ns {left $n}]]
    set x2 [tcl::mathfunc::max {*}[lmap n $ns {right $n}]]
    set y1 [tcl::mathfunc::min {*}[lmap n $ns {expr {min([ringbot $n], [ringtop $n])}}]]
    set y2 [tcl::mathfunc::max {*}[lmap n $ns {expr {max([ringbot $n], [ringtop $n])}}]]
    rect nwell [expr {$x1 - 0.475}] [expr {$y1 - 0.475}] [expr {$x2 + 0.475}] [expr {$y2 + 0.475}]
}

# PORTS
foreach net $spines {
    if {$net in {NG NGM}} {
        netlabel $net m3 [spinex $net] [lindex $spiney($net) 0]
    } elseif {$net in {PAD PG PGL}} {
        portlabel $net m3 [spinex $net] [lindex $spiney($net) 0]
    }
}
foreach {net c} $trackports {
    set xl [expr {[lindex $ends($c,$net) 0] - 1.5}]
    hw m2 $track($c,$net) $xl [lindex $ends($c,$net) 0] 0.3
    portlabel $net m2 [expr {$xl + 0.2}] $track($c,$net)
}

# OUTPUT
# picture for the docs afterwards: $PYTHON_EXE layout/png.py
finish pdslice
