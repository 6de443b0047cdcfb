# bias: the beta-multiplier bias of spice/bias.spice, drawn with the kit's device generators.
# Floor plan, bottom up:
#   island  the devices that set the current: the VBP leg's 1:3 NMOS mirror, the core pair in common
#           centroid and the core resistor, wired on m1 and m2 only so that the two line decouplers
#           (MIM) sit over them
#   r1      the core start's two followers, the PMOS core cells between dummies  } channel c1
#   r2      NMOS, flipped: copies of MN1, power-down, VBN leg and boost         }
#   r3      NMOS: start-up flag and core start, line flag, pre-charge replicas  } channel c2; XCZ left
#   r4      PMOS, flipped: the same blocks' PMOS                                } of it, XCL right
#   r5      PMOS: VBP leg, boost, power-down; channel c3
# Channels are m2 tracks with m3 stubs, as in layout/pdslice.tcl. A net in two channels crosses the
# rows between them on an m3 riser beside its own pins; the island's nets and VBN run on m3 spines
# left of the rows. Rails are m1 along the rings, to two m3 buses on the right. The start-up nodes
# (Z, ZB, ZZ, GB, RB, L) settle the start time with a few fF: their devices sit together, their
# capacitors beside them.
# The whole bias sits on VSSIO_Q (one ground, no isolated substrate).

# ISLAND
# Core pair: unit fingers w=10 l=1 in one row, each unit in its own ring. XMN1 (A) sits at
# the quarter points, XMN2 (B) around it, both centroids at the row's middle; a dummy at each end
# gives every active finger the same neighbours. Drains on the left strip of every unit.
#   unit  drain    source      (gate NA; a dummy has every terminal on VSSIO_Q)
set core {
    D1    VSSIO_Q  VSSIO_Q
    B1    NB       NR
    B2    NB       NR
    A1    NA       VSSIO_Q
    B3    NB       NR
    B4    NB       NR
    B5    NB       NR
    B6    NB       NR
    A2    NA       VSSIO_Q
    B7    NB       NR
    B8    NB       NR
    D2    VSSIO_Q  VSSIO_Q
}
# VBP leg's mirror: unit w=4 l=12, XMN5 (A) interdigitated with XMN4's three units (B), dummies at
# the ends; source on the right strip (VSSIO_Q), gate ND.
#   unit  drain
set mirror {
    D1    VSSIO_Q
    B1    VBP
    A1    ND
    B2    VBP
    B3    VBP
    D2    VSSIO_Q
}
# XR (w=1 l=33): three bars of 11 um in series, between two dummy bars with both ends on VSSIO_Q.
# The kit's model gives each bar its own end resistance: the three bars read 11.86 kohm, one bar of
# 33 um 11.10 kohm (tt), so the drawn core current is about 6 % under the schematic's.
set rbar 11
set rsegs 3
# MIM capacitors (the top plate is the first terminal): the line decouplers over the island, left to
# right; the start-up flag's and the line flag's beside channel c2, on their nets' tracks
#   name   w   l   top      bottom
set capacitors {
    XCVBP  22  22  VDDIO_Q  VBP
    XCVBN  22  22  VBN      VSSIO_Q
    XCZ    8   8   PDB      Z
    XCL    10  10  L        VSSIO_Q
}
set islandcaps {XCVBP XCVBN}

# ROWS ABOVE THE ISLAND
# Sizes of spice/bias.spice: w total, l, nf fingers (w/nf a finger). XMRF, XMSS, XMRA and XMRQ are
# folded in fingers of 5 um or less, so that rows r2 and r3 stay low and the risers across them short.
# even, odd: nets of the even (0, 2, ...) and odd source/drain strips, counted from the left;
# a strip on the body net is tied to the device's guard ring, which is the row's rail.
#   name   kind w    l    nf gate     even     odd      body
set devices {
    DP1    p    1    3    1  VDDIO_Q  VDDIO_Q  VDDIO_Q  VDDIO_Q
    XMP5   p    1    3    1  NB       ND       VDDIO_Q  VDDIO_Q
    XMP3a  p    1    3    1  NB       VBN      VDDIO_Q  VDDIO_Q
    XMP1   p    1    3    1  NB       NA       VDDIO_Q  VDDIO_Q
    XMP3b  p    1    3    1  NB       VBN      VDDIO_Q  VDDIO_Q
    XMP2   p    1    3    1  NB       NB       VDDIO_Q  VDDIO_Q
    XMP3c  p    1    3    1  NB       VBN      VDDIO_Q  VDDIO_Q
    XMRB   p    1    3    1  RB       RB       VDDIO_Q  VDDIO_Q
    DP2    p    1    3    1  VDDIO_Q  VDDIO_Q  VDDIO_Q  VDDIO_Q

    XMN3   n    3    3    1  VBN      VBN      VSSIO_Q  VSSIO_Q
    XMD2   n    8    0.5  2  PD       VSSIO_Q  VBN      VSSIO_Q
    XMBN   n    6    3    1  VBN      VSSIO_Q  BS1      VSSIO_Q
    XMBS   n    4    0.5  1  Y2       BS1      VBP      VSSIO_Q
    XMNP   n    1    0.5  1  ZZ       VBN      ND       VSSIO_Q
    XMD7   n    1    0.5  1  PD       ND       VSSIO_Q  VSSIO_Q
    XMD1   n    1    0.5  1  PD       NA       VSSIO_Q  VSSIO_Q
    XMS1   n    1    1    1  Z        NA       VDDIO_Q  VSSIO_Q
    XMSS   n    20   1    4  NA       VSSIO_Q  Z        VSSIO_Q
    XMRA   n    14   1    4  NA       VSSIO_Q  GB2      VSSIO_Q
    XMRQ   n    8.4  1    2  NA       GP1      VSSIO_Q  VSSIO_Q
    XMD6   n    1    0.5  1  PD       NR       VSSIO_Q  VSSIO_Q

    XMI1   n    0.42 1    1  Z        ZB       VSSIO_Q  VSSIO_Q
    XMI3   n    1    0.5  1  ZB       ZZ       VSSIO_Q  VSSIO_Q
    XMD8   n    1    0.5  1  PD       Z        VSSIO_Q  VSSIO_Q
    XMRS   n    1    0.5  1  ZZ       GB       GB2      VSSIO_Q
    XMFL   n    0.42 3    1  Z        GB2      VSSIO_Q  VSSIO_Q
    XMRF   n    10   0.5  2  GN       RN       GN       VSSIO_Q
    XMRN   n    0.42 3    1  RN       RN       VSSIO_Q  VSSIO_Q
    XMRD   n    1    0.5  1  Y2B      GN       VSSIO_Q  VSSIO_Q
    XMPF   n    4    0.5  1  GN       VDDIO_Q  VBN      VSSIO_Q
    XMRW   n    1    0.5  1  Y2       GP1      GP       VSSIO_Q
    XMLD   n    0.42 20   1  ZB       VSSIO_Q  L        VSSIO_Q
    XML1   n    1    0.5  1  L        Y2B      VSSIO_Q  VSSIO_Q
    XML3   n    1    0.5  1  Y2B      Y2       VSSIO_Q  VSSIO_Q
    XMDL   n    1    0.5  1  PD       L        VSSIO_Q  VSSIO_Q

    XMSP   p    0.42 20   1  ZB       Z        VDDIO_Q  VDDIO_Q
    XMI2   p    1    0.5  1  Z        ZB       VDDIO_Q  VDDIO_Q
    XMI4   p    1    0.5  1  ZB       ZZ       VDDIO_Q  VDDIO_Q
    XMRV   p    0.42 10   1  ZZ       GB       VDDIO_Q  VDDIO_Q
    XMDG   p    1    0.5  1  PDB      GB       VDDIO_Q  VDDIO_Q
    XMRT   p    1    0.5  1  Y2B      GN       GN1      VDDIO_Q
    XMRG   p    4    0.5  1  GP       GP       RP       VDDIO_Q
    XMRU   p    1    0.5  1  Y2       GP       VDDIO_Q  VDDIO_Q
    XMQF   p    4    0.5  1  GP       VSSIO_Q  VBP      VDDIO_Q
    XMLC   p    1    0.5  1  ZB       L        VDDIO_Q  VDDIO_Q
    XML2   p    1    0.5  1  L        Y2B      VDDIO_Q  VDDIO_Q
    XML4   p    1    0.5  1  Y2B      Y2       VDDIO_Q  VDDIO_Q

    XMRH   p    4    0.5  1  GB       RB       GB       RB
    XMBF   p    4    0.5  1  GB       NB       VSSIO_Q  NB
    XMRP   p    0.42 3.15 1  NB       GN1      VDDIO_Q  VDDIO_Q
    XMRR   p    0.84 3    1  RP       RP       VDDIO_Q  VDDIO_Q
    XMP4   p    6    3    1  VBP      VBP      VDDIO_Q  VDDIO_Q
    XMBD   p    12   3    2  VBP      BP1      VBP      VDDIO_Q
    XMBP   p    8    0.5  2  Y2B      VDDIO_Q  BP1      VDDIO_Q
    XMD3   p    2    0.5  1  PDB      NB       VDDIO_Q  VDDIO_Q
    XMD4   p    20   0.5  4  PDB      VDDIO_Q  VBP      VDDIO_Q
}
# Rows: flipped (gates down) or not, ring-to-ring gap, devices from the left; a number is extra space,
# =NAME moves on to the left edge of NAME in a row below.
# r1: XMRH and XMBF each in its own well (bodies RB and NB), XMRH beside XMRB so that RB stays short;
# then the core cells: XMP3 at the middle and both ends of the active cells, XMP1 and XMP2 either
# side of the middle, XMRB and XMP5 at the ends, a dummy beyond each.
# r3, r4: the start-up flag and the core start on the left (XCZ beyond the spines), the two long
# devices on ZB one over the other, the line flag, then the pre-charge replicas (XCL beyond them).
set rows {
    r1 0 1.0 {XMBF 2.5 XMRH 2.5 DP1 XMRB XMP3c XMP2 XMP3b XMP1 XMP3a XMP5 DP2 XMD3 XMRP}
    r2 1 1.0 {XMSS XMS1 XMRA XMD1 XMRQ XMD6 XMD7 XMNP XMN3 XMD2 XMBN XMBS}
    r3 0 1.0 {XMD8 XMI1 XMI3 XMRS XMFL XMLD XMDL XML1 XML3 XMRF XMRN XMRD XMPF XMRW}
    r4 1 1.0 {XMI2 XMI4 XMRV XMDG =XMLD XMSP XMLC XML2 XML4 XMRT XMRG XMRU XMQF}
    r5 0 1.0 {XMRR XMP4 XMBD XMBP XMD4}
}
# bottom up: the island, gaps (um), rows and channels; a channel serves the row below it unless that
# row is flipped, and the row above it if that one is flipped
set stackup {island 2.6 r1 c1 r2 2.0 r3 c2 r4 3.0 r5 c3}
# strips joined inside a row: net, left device, right device
set jogs {
    BS1  XMBN  XMBS
    BP1  XMBD  XMBP
}
# nets on spines: the island's, and VBN (to its capacitor's top plate)
set spinenets {NA NB NR ND VBP VBN}
set ports {PD PDB VBN VBP}

# SPACING
set pitch 0.7      ;# tracks and spines
set margin 0.9     ;# device ring to first or last track
set ext 0.55       ;# strip pad moved out to its stub
set minsep 0.65    ;# stubs of a row, centre to centre
set rails {VDDIO_Q VSSIO_Q}

# DRAWING HELPERS: layout/draw.tcl
source layout/draw.tcl
snap internal
drc off

# GENERATED DEVICES: one cell a size, shared by every device of that size
set genopts {m 1 guard 1 topc 1 botc 0 viagb 100 viagt 0 viagl 0 viagr 0 viasrc 100 viadrn 100 viagate 100}
# a long gate's contact covers about 1.2 um of it, not its whole length (less wire on the start-up
# flags' gates)
proc mos {name kind w l nf gate even odd body} {
    set wf [expr {double($w) / $nf}]
    set cell [string map {. p} "${kind}_w${wf}_l${l}_nf$nf"]
    if {![info exists ::made($cell)]} {
        set gen [expr {$kind eq "n" ? "sky130_fd_pr__nfet_g5v0d10v5" : "sky130_fd_pr__pfet_g5v0d10v5"}]
        set pc [expr {$l > 2 ? int(100 * 1.2 / $l) : 100}]
        gen $gen $cell w $wf l $l nf $nf {*}$::genopts polycov $pc
        set ::made($cell) 1
    }
    set ::dev($name) [list $kind $wf $l $nf $gate $even $odd $body $cell]
}
foreach {u d s} $core {
    mos C$u n 10 1 1 [expr {[string match D* $u] ? "VSSIO_Q" : "NA"}] $d $s VSSIO_Q
}
foreach {u d} $mirror {
    mos M$u n 4 12 1 [expr {[string match D* $u] ? "VSSIO_Q" : "ND"}] $d VSSIO_Q VSSIO_Q
}
foreach {name kind w l nf gate even odd body} $devices {mos $name $kind $w $l $nf $gate $even $odd $body}
set nbar [expr {$rsegs + 2}]
# w=1 is none of the kit's listed res_high_po widths (0.35, 0.69, 1.41, ...): drawn with the 1.41 um
# generator's rules, it extracts as the generic sky130_fd_pr__res_high_po w=1 of the schematic
gen sky130_fd_pr__res_high_po_1p41 res_XR w 1.0 l $rbar nx $nbar m 1 hv_guard 1 guard 1 \
    viagb 100 viagt 100 viagl 0 viagr 0
foreach {name w l top bot} $capacitors {
    gen sky130_fd_pr__cap_mim_m3_1 cap_$name w $w l $l nx 1 ny 1
}
foreach cell [array names made] {set cellbb($cell) [bbox $cell]}
foreach name [array names dev] {set bb($name) $cellbb([lindex $dev($name) 8])}
set bb(XR) [bbox res_XR]
foreach {name w l top bot} $capacitors {set bb($name) [bbox cap_$name]}
load bias
select top cell

# DEVICE GEOMETRY
# Local coordinates of the generator: ring centre lines on the bounding box, gates at the top.
set gtp(n) 0.275 ;# gate contact centre above the diffusion
set gtp(p) 0.32
proc D {name i} {return [lindex $::dev($name) $i]}
proc dx {name} {return [expr {[D $name 2] + 0.29}]}
proc strip {name j} {return [expr {($j - [D $name 3] / 2.0) * [dx $name]}]}
proc finger {name k} {return [expr {($k - ([D $name 3] - 1) / 2.0) * [dx $name]}]}
proc dbot {name} {return [expr {[lindex $::bb($name) 1] + 0.655}]}
proc dtop {name} {return [expr {[dbot $name] + [D $name 1]}]}
proc ygate {name} {return [expr {[dtop $name] + $::gtp([D $name 0])}]}
proc wd {name} {return [expr {[lindex $::bb($name) 2] - [lindex $::bb($name) 0]}]}
proc ht {name} {return [expr {[lindex $::bb($name) 3] - [lindex $::bb($name) 1]}]}
proc strips {name net} {
    set js {}
    for {set j 0} {$j <= [D $name 3]} {incr j} {
        if {[D $name [expr {5 + $j % 2}]] eq $net} {lappend js $j}
    }
    return $js
}
# bars: the even strips' net near the gates, the odd strips' net near the ring
proc ybar {name net} {
    return [expr {[D $name 5] eq $net ? [dtop $name] - 0.28 : [dbot $name] + 0.25}]
}
# placed device: origin, flipped about x when fl = 1
proc gx {name x} {return [expr {$::org($name,x) + $x}]}
proc gy {name y} {return [expr {$::org($name,fl) ? $::org($name,y) - $y : $::org($name,y) + $y}]}
proc ringbot {name} {return [gy $name [lindex $::bb($name) 1]]}
proc ringtop {name} {return [gy $name [lindex $::bb($name) 3]]}
proc left {name} {return [gx $name [lindex $::bb($name) 0]]}
proc right {name} {return [gx $name [lindex $::bb($name) 2]]}
# x first (pins are chosen before the rows get their heights), y at placing
proc setx {name xl} {set ::org($name,x) [q [expr {$xl - [lindex $::bb($name) 0]}]]}
proc place {name yrail fl {cell ""}} {
    lassign $::bb($name) llx lly urx ury
    set oy [q [expr {$fl ? $yrail + $lly : $yrail - $lly}]]
    set ::org($name,y) $oy; set ::org($name,fl) $fl
    set ox $::org($name,x)
    if {$cell eq ""} {set cell [D $name 8]}
    box values ${ox}um ${oy}um ${ox}um ${oy}um
    getcell $cell [expr {$fl ? "v" : "0"}] child 0 0 parent ${ox}um ${oy}um
    identify $name
}
proc isjog {name net} {
    foreach {n a b} $::jogs {if {$n eq $net && ($a eq $name || $b eq $name)} {return 1}}
    return 0
}

# X PLACEMENT
foreach {row fl gap names} $rows {
    set x 0
    set members {}
    foreach n $names {
        if {[string is double $n]} {set x [expr {$x + $n}]; continue}
        if {[string index $n 0] eq "="} {set x [expr {max($x, [left [string range $n 1 end]])}]; continue}
        setx $n $x
        lappend members $n
        set x [expr {$x + [wd $n] + $gap}]
    }
    set rowfl($row) $fl
    set rowdevs($row) $members
    set rowh($row) [tcl::mathfunc::max {*}[lmap n $members {ht $n}]]
}

# PINS
# Every terminal that leaves its device for the channel it faces gets a stub position: the gate on
# a finger, a source or drain on one of its strips or beside the outer one; stubs of a row keep
# minsep apart.
proc pins {name} {
    lassign $::dev($name) kind wf l nf gate even odd body
    set out {}
    if {$gate ne $body} {lappend out [list gate $gate]}
    foreach role {even odd} {
        set net [set $role]
        if {$net eq $body && $net in $::rails} continue
        if {[isjog $name $net]} continue
        lappend out [list $role $net]
    }
    return $out
}
proc candidates {name role net} {
    lassign $::dev($name) kind wf l nf gate even odd body
    set c {}
    if {$role eq "gate"} {
        for {set k 0} {$k < $nf} {incr k} {lappend c [finger $name $k]}
        return $c
    }
    set js [strips $name $net]
    foreach j $js {lappend c [strip $name $j]}
    # beside an outer strip: over the other net's strip only where the bars lie apart
    if {[lindex $js end] == $nf || $wf >= 1} {lappend c [expr {[strip $name $nf] + $::ext}]}
    if {[lindex $js 0] == 0 || $wf >= 1} {lappend c [expr {[strip $name 0] - $::ext}]}
    return $c
}
foreach {row fl gap names} $rows {
    set taken {}
    foreach name $rowdevs($row) {
        foreach p [pins $name] {
            lassign $p role net
            set ok 0
            foreach xc [candidates $name $role $net] {
                set xa [gx $name $xc]
                set clear 1
                foreach t $taken {if {abs($t - $xa) < $minsep} {set clear 0; break}}
                if {$clear} {set ok 1; break}
            }
            if {!$ok} {error "$name $role ($net): no stub position"}
            lappend taken $xa
            set yl [expr {$role eq "gate" ? [ygate $name] : [ybar $name $net]}]
            lappend pinlist($row) [list $name $role $net $xc $yl]
            if {$role eq "gate"} {set gatex($name) $xc}
        }
    }
}

# CHANNELS: nets and track order
# A stub from below must end under a stub from above that it passes within minsep.
set chans {}
for {set i 0} {$i < [llength $stackup]} {incr i} {
    set c [lindex $stackup $i]
    if {![string match c* $c]} continue
    lappend chans $c
    set below [lindex $stackup [expr {$i - 1}]]
    set above [lindex $stackup [expr {$i + 1}]]
    set facing($c) {}
    if {[info exists rowfl($below)] && !$rowfl($below)} {lappend facing($c) $below up}
    if {[info exists rowfl($above)] && $rowfl($above)} {lappend facing($c) $above down}
    foreach {row dir} $facing($c) {set chanof($row) $c}
}
# track order of channel c, or "" when the stubs cross in a loop
proc trackorder {c} {
    set stubs $::extra($c)
    foreach {row dir} $::facing($c) {
        foreach p $::pinlist($row) {
            lassign $p name role net xc yl
            lappend stubs [list $net [gx $name $xc] $dir]
        }
    }
    set nets [lsort -unique [lmap s $stubs {lindex $s 0}]]
    foreach n $nets {set key($n) 0; set indeg($n) 0; set succ($n) {}}
    # nets of the row below low, of the row above high; a riser near the channel's side it leaves
    set k 0
    foreach s $stubs {
        lassign $s n x dir
        set wt [expr {$k < [llength $::extra($c)] ? 3 : 1}]
        set key($n) [expr {$key($n) + ($dir eq "up" ? -$wt : $wt)}]
        incr k
    }
    foreach s1 $stubs {
        lassign $s1 n1 x1 d1
        foreach s2 $stubs {
            lassign $s2 n2 x2 d2
            if {$n1 eq $n2 || abs($x1 - $x2) >= $::minsep} continue
            if {$d1 eq $d2} {error "$c: stubs of $n1 and $n2 from one side at x $x1, $x2"}
            if {$d1 eq "up" && [lsearch $succ($n1) $n2] < 0} {
                lappend succ($n1) $n2
                incr indeg($n2)
            }
        }
    }
    set order {}
    set left $nets
    while {[llength $left]} {
        set free [lsort -real -index 1 [lmap n $left {if {$indeg($n)} continue; list $n $key($n)}]]
        if {![llength $free]} {return ""}
        set n [lindex $free 0 0]
        lappend order $n
        set left [lsearch -all -inline -not -exact $left $n]
        foreach m $succ($n) {incr indeg($m) -1}
    }
    return $order
}
# a flipped row slides right in 50 nm steps until its channel orders
foreach c $chans {set extra($c) {}}
foreach c $chans {
    set shift 0
    set order [trackorder $c]
    foreach {row dir} $facing($c) {if {$dir eq "down"} {set moved $row}}
    while {$order eq "" && [info exists moved] && $shift < 6.0} {
        foreach n $rowdevs($moved) {set org($n,x) [q [expr {$org($n,x) + 0.05}]]}
        set shift [expr {$shift + 0.05}]
        set order [trackorder $c]
    }
    unset -nocomplain moved
    if {$order eq ""} {error "$c: stubs cross in a loop"}
}

# RISERS
# A net in two channels (not on a spine) crosses the rows between them on m3, at the x nearest its
# pins' middle that keeps minsep from those rows' stubs and from other risers, and that keeps both
# channels' track order free of loops; it enters the lower channel from above, the upper from below.
proc chanpins {c} {
    set out $::extra($c)
    foreach {row dir} $::facing($c) {
        foreach p $::pinlist($row) {lappend out [list [lindex $p 2] [gx [lindex $p 0] [lindex $p 3]] $dir]}
    }
    return $out
}
foreach c $chans {foreach s [chanpins $c] {lappend netchans([lindex $s 0]) $c}}
set risers {}
foreach n [lsort [array names netchans]] {
    if {$n in $spinenets || $n in $rails} continue
    set cs [lsort -unique $netchans($n)]
    foreach ca [lrange $cs 0 end-1] cb [lrange $cs 1 end] {
        set ia [lsearch $stackup $ca]; set ib [lsearch $stackup $cb]
        # everything the riser passes: rows' pins, channels' stubs, other risers' spans
        set block {}
        foreach s [lrange $stackup [expr {$ia + 1}] [expr {$ib - 1}]] {
            if {[info exists rowfl($s)]} {
                foreach p $pinlist($s) {lappend block [gx [lindex $p 0] [lindex $p 3]]}
            } elseif {[string match c* $s]} {
                foreach q [chanpins $s] {lappend block [lindex $q 1]}
            }
        }
        foreach r $risers {
            lassign $r rn rca rcb rx
            if {[lsearch $stackup $rca] < $ib && [lsearch $stackup $rcb] > $ia} {lappend block $rx}
        }
        set xs0 [lmap q [concat [chanpins $ca] [chanpins $cb]] {if {[lindex $q 0] ne $n} continue; lindex $q 1}]
        set xm [expr {([tcl::mathfunc::min {*}$xs0] + [tcl::mathfunc::max {*}$xs0]) / 2}]
        set found 0
        for {set k 0} {$k < 1600 && !$found} {incr k} {
            set xr [q [expr {$xm + ($k % 2 ? 1 : -1) * ($k / 2) * 0.05}]]
            if {$xr < 0.5} continue
            set clear 1
            foreach b $block {if {abs($b - $xr) < $minsep} {set clear 0; break}}
            if {!$clear} continue
            lappend extra($ca) [list $n $xr down]
            lappend extra($cb) [list $n $xr up]
            if {[trackorder $ca] ne "" && [trackorder $cb] ne ""} {set found 1; break}
            set extra($ca) [lrange $extra($ca) 0 end-1]
            set extra($cb) [lrange $extra($cb) 0 end-1]
        }
        if {!$found} {error "$n: no riser from $ca to $cb"}
        lappend risers [list $n $ca $cb $xr]
    }
}
foreach c $chans {
    set tracks($c) [trackorder $c]
    puts [format "%s: %d tracks: %s" $c [llength $tracks($c)] $tracks($c)]
}
proc chanh {c} {return [expr {2 * $::margin + ([llength $::tracks($c)] - 1) * $::pitch}]}

# ISLAND PLACEMENT: the mirror on y = 0, the core row and the resistor above it
set x 0
foreach {u d} $mirror {setx M$u $x; set x [expr {$x + [wd M$u] + 1.0}]}
set xmirror [expr {$x - 1.0}]
set ycore [expr {[ht MD1] + 1.0}]
set x 0
foreach {u d s} $core {setx C$u $x; set x [expr {$x + [wd C$u] + 1.0}]}
set xcore [expr {$x - 1.0}]
foreach {u d} $mirror {place M$u 0 0}
foreach {u d s} $core {place C$u $ycore 0}
lassign $bb(XR) rllx rlly rurx rury
set rx0 [q [expr {$xcore + 1.0 - $rllx}]]
set ry0 [q [expr {$ycore - $rlly}]]
box values ${rx0}um ${ry0}um ${rx0}um ${ry0}um
getcell res_XR 0 child 0 0 parent ${rx0}um ${ry0}um
identify XR
set ytop [expr {$ry0 + $rury}]

# Y PLACEMENT OF THE ROWS
set y $ytop
foreach s [lrange $stackup 1 end] {
    if {[string is double $s]} {set y [expr {$y + $s}]; continue}
    if {[string match c* $s]} {
        set chan($s) [expr {$y + $margin}]
        set y [expr {$y + [chanh $s]}]
        continue
    }
    set yrail [expr {$rowfl($s) ? $y + $rowh($s) : $y}]
    set rowy($s) $yrail
    foreach n $rowdevs($s) {place $n $yrail $rowfl($s)}
    set y [expr {$y + $rowh($s)}]
}
set ymax $y
foreach c $chans {
    set i 0
    foreach n $tracks($c) {set track($c,$n) [expr {$chan($c) + $i * $pitch}]; incr i}
}

# DEVICE WIRING
# gates: one m1 bar over the finger contacts; strips: a via1 on each strip of a net, one m2 bar;
# body-net strips run to the ring (rail); a gate on the body net is tied to a strip beside it.
proc wire {name} {
    lassign $::dev($name) kind wf l nf gate even odd body
    set yg [ygate $name]
    if {$nf > 1} {
        hw m1 [gy $name $yg] [gx $name [expr {[finger $name 0] - 0.23}]] [gx $name [expr {[finger $name [expr {$nf - 1}]] + 0.23}]] 0.23
    }
    if {$gate eq $body} {
        set xs [strip $name $nf]
        hw m1 [gy $name $yg] [gx $name [finger $name [expr {$nf - 1}]]] [gx $name [expr {$xs + 0.115}]] 0.23
        vw m1 [gx $name $xs] [gy $name [expr {[dtop $name] - 0.1}]] [gy $name [expr {$yg + 0.115}]] 0.23
    } elseif {[info exists ::gatex($name)]} {
        via1 [gx $name $::gatex($name)] [gy $name $yg]
    }
    foreach net [lsort -unique [list $even $odd]] {
        if {$net eq $body} {
            foreach j [strips $name $net] {
                set xs [gx $name [strip $name $j]]
                rect m1 [expr {$xs - 0.115}] [ringbot $name] [expr {$xs + 0.115}] [gy $name [dbot $name]]
            }
            if {$net in $::rails} continue
        }
        set yb [gy $name [ybar $name $net]]
        set js [strips $name $net]
        foreach j $js {via1 [gx $name [strip $name $j]] $yb}
        hw m2 $yb [gx $name [strip $name [lindex $js 0]]] [gx $name [strip $name [lindex $js end]]] 0.26
    }
}
foreach {row fl gap names} $rows {foreach n $rowdevs($row) {wire $n}}
# jogs between neighbours of a row: m2 along the bars, down or up in the gap
foreach {net a b} $jogs {
    set ya [gy $a [ybar $a $net]]; set yb [gy $b [ybar $b $net]]
    set xa [gx $a [strip $a [lindex [strips $a $net] end]]]
    set xb [gx $b [strip $b [lindex [strips $b $net] 0]]]
    set xm [expr {([right $a] + [left $b]) / 2}]
    hw m2 $ya $xa [expr {$xm + 0.13}] 0.26
    vw m2 $xm $ya $yb 0.26
    hw m2 $yb [expr {$xm - 0.13}] $xb 0.26
}

# STUBS, RISERS AND TRACKS
foreach c $chans {foreach n $tracks($c) {set xs($c,$n) {}}}
foreach r $risers {
    lassign $r n ca cb xr
    vw m3 $xr $track($ca,$n) $track($cb,$n) 0.3
    lappend xs($ca,$n) $xr
    lappend xs($cb,$n) $xr
}
foreach c $chans {
    foreach {row dir} $facing($c) {
        foreach p $pinlist($row) {
            lassign $p name role net xc yl
            set xp [gx $name $xc]; set yp [gy $name $yl]
            if {$role ne "gate"} {
                set js [strips $name $net]
                set xf [gx $name [strip $name [lindex $js 0]]]
                set xe [gx $name [strip $name [lindex $js end]]]
                hw m2 $yp [expr {min($xp, $xf)}] [expr {max($xp, $xe)}] 0.26
            }
            via2 $xp $yp
            vw m3 $xp $yp $track($c,$net) 0.3
            lappend xs($c,$net) $xp
        }
    }
    # stubs of one net from both sides that meet closer than minsep: one m3 piece at the track
    # (one via2 serves both)
    foreach n $tracks($c) {
        set xl [lsort -real $xs($c,$n)]
        set last -1e9
        foreach xa $xl {
            if {$xa - $last >= 0.5} {via2 $xa $track($c,$n); set last $xa}
        }
        foreach xa [lrange $xl 0 end-1] xb [lrange $xl 1 end] {
            if {$xb - $xa > 0.001 && $xb - $xa < $minsep} {hw m3 $track($c,$n) [expr {$xa - 0.165}] [expr {$xb + 0.165}] 0.33}
        }
    }
}

# ISLAND WIRING
# Buses on m2 across the units, inside their diffusion; gate bars on m1 along the gate contacts.
# Core: NA, NB and NR under the gates; the A units tie the gate bar to NA.
proc unitwire {name bus} {
    # strips: body to the ring, others a via1 on their bus; a dummy's gate tied to its right strip
    lassign $::dev($name) kind wf l nf gate even odd body
    foreach j {0 1} net [list $even $odd] {
        set xs [gx $name [strip $name $j]]
        if {$net eq $body} {
            rect m1 [expr {$xs - 0.115}] [ringbot $name] [expr {$xs + 0.115}] [gy $name [dbot $name]]
        } else {
            via1 $xs [dict get $bus $net]
        }
    }
    if {$gate eq $body} {
        set yg [ygate $name]
        set xs [strip $name 1]
        vw m1 [gx $name $xs] [gy $name [expr {[dtop $name] - 0.1}]] [gy $name [expr {$yg + 0.115}]] 0.23
        hw m1 [gy $name $yg] [gx $name 0] [gx $name [expr {$xs + 0.115}]] 0.23
    }
}
set dt [gy CD1 [dtop CD1]]
set cbus [dict create NA [expr {$dt - 0.4}] NB [expr {$dt - 1.1}] NR [expr {$dt - 1.8}]]
set dt [gy MD1 [dtop MD1]]
set mbus [dict create ND [expr {$dt - 0.4}] VBP [expr {$dt - 1.1}]]
foreach {u d s} $core {unitwire C$u $cbus}
foreach {u d} $mirror {unitwire M$u $mbus}
proc gatebar {names} {
    set a [lindex $names 0]; set b [lindex $names end]
    hw m1 [gy $a [ygate $a]] [gx $a -0.5] [gx $b 0.5] 0.23
}
gatebar [lmap {u d s} $core {if {[string match D* $u]} continue; set u C$u}]
gatebar [lmap {u d} $mirror {if {[string match D* $u]} continue; set u M$u}]
# diode connections: gate bar down to the drain bus at each unit that is its own drain's device
foreach {u d s} $core {
    if {$d ne "NA"} continue
    via1 [gx C$u 0] [gy C$u [ygate C$u]]
    vw m2 [gx C$u 0] [dict get $cbus NA] [gy C$u [ygate C$u]] 0.3
}
foreach {u d} $mirror {
    if {$d ne "ND"} continue
    via1 [gx M$u 0] [gy M$u [ygate M$u]]
    vw m2 [gx M$u 0] [dict get $mbus ND] [gy M$u [ygate M$u]] 0.3
}
# bus extents: from the left edge (the spines) to the last strip on the net
proc busend {units prefix net} {
    set x 0
    foreach name [lmap u $units {set u $prefix$u}] {
        foreach j {0 1} r {5 6} {if {[D $name $r] eq $net} {set x [expr {max($x, [gx $name [strip $name $j]])}]}}
        if {[D $name 4] eq $net && [D $name 5] eq $net} {set x [expr {max($x, [gx $name 0.15])}]}
    }
    return $x
}
set cunits [lmap {u d s} $core {set u}]
set munits [lmap {u d} $mirror {set u}]
foreach net {NA NB NR} {set islandend($net) [busend $cunits C $net]; set islandy($net) [dict get $cbus $net]}
foreach net {ND VBP} {set islandend($net) [busend $munits M $net]; set islandy($net) [dict get $mbus $net]}

# RESISTOR
# Bars 0 and nbar-1 are dummies with both ends on the ring; bars 1..rsegs in series, joined top and
# bottom in turn, NR at bar 1's bottom end, VSSIO_Q at the last bar's far end.
proc barx {i} {return [expr {$::rx0 + ($i - ($::nbar - 1) / 2.0) * 1.48}]}
set rpad [expr {$rbar / 2.0 + 1.0}]   ;# end contact centre from the bar centre
set yrt [expr {$ry0 + $rpad}]
set yrb [expr {$ry0 - $rpad}]
foreach i [list 0 [expr {$nbar - 1}]] {
    vw m1 [barx $i] [expr {$ry0 + $rury}] $yrt 0.9
    vw m1 [barx $i] [expr {$ry0 + $rlly}] $yrb 0.9
}
for {set i 1} {$i < $rsegs} {incr i} {
    set yj [expr {$i % 2 ? $yrt : $yrb}]
    hw m1 $yj [barx $i] [barx [expr {$i + 1}]] 0.4
}
set yend [expr {$rsegs % 2 ? $yrt : $yrb}]
set yring [expr {$rsegs % 2 ? $ry0 + $rury : $ry0 + $rlly}]
vw m1 [barx $rsegs] $yring $yend 0.9
# NR: the core's NR bus runs on to bar 1 and down to its bottom end
hw m2 $islandy(NR) $islandend(NR) [expr {[barx 1] + 0.15}] 0.3
vw m2 [barx 1] $yrb $islandy(NR) 0.3
via1 [barx 1] $yrb

# SPINE POSITIONS, from x = -2 leftwards
set spines [lmap n $spinenets {if {![info exists netchans($n)] && $n ni {NA NB NR ND VBP}} continue; set n}]
set i 0
foreach n $spines {set spx($n) [expr {-2.0 - $i * $pitch}]; incr i}
set xleft [expr {-2.0 - ($i - 1) * $pitch}]

# CAPACITORS
# plate (m3) of the generator: from llx to -llx; capm inside it 0.2, with the bottom plate's strip on
# its right (m4 at urx + 1.2); a via2 to the plate sits in that strip, clear of the capm (capm.8)
proc putcap {name xl yb} {
    lassign $::bb($name) cllx clly curx cury
    set cx [q [expr {$xl - $cllx}]]
    set cy [q [expr {$yb - $clly}]]
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    getcell cap_$name 0 child 0 0 parent ${cx}um ${cy}um
    identify $name
    set ::capm($name) [list [expr {$cx + $cllx + 0.2}] [expr {$cy + $clly + 0.2}] [expr {$cx + $curx - 0.2}] [expr {$cy + $cury - 0.2}]]
    set ::plate($name) [list [expr {$cx + $cllx}] [expr {$cy + $clly}] [expr {$cx - $cllx}] [expr {$cy + $cury}]]
}
proc capmid {name} {
    lassign $::capm($name) x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}
# over the island, bottom plates from y = -0.5: XCVBP's plate via2 onto the VBP bus, XCVBN's down
# to the mirror's rail
set xc 0.5
foreach name $islandcaps {
    putcap $name $xc -0.5
    set xc [expr {[lindex $plate($name) 2] + 1.4}]
}
set xv [expr {[lindex $capm(XCVBP) 2] + 0.4}]
foreach dxv {0 0.5} {via2 [expr {$xv + $dxv}] $islandy(VBP)}
hw m2 $islandy(VBP) $islandend(VBP) [expr {$xv + 0.7}] 0.3
set xv [expr {[lindex $capm(XCVBN) 2] + 0.4}]
foreach dxv {0 0.5} {via1 [expr {$xv + $dxv}] 0; via2 [expr {$xv + $dxv}] 0}
hw m2 0 [expr {$xv - 0.185}] [expr {$xv + 0.685}] 0.28
# beside channel c2, clear of other m3: XCZ left of the spines, by the start-up flag; XCL right of
# the rows, by the line flag. Each bottom plate's via2 sits in its strip, on the net's track (Z) or
# on a strap to the VSSIO_Q bus (XCL); each top plate takes m4 from a stack on its net's track.
set xm3 0
foreach {row fl gap names} $rows {foreach n $rowdevs($row) {set xm3 [expr {max($xm3, [right $n])}]}}
foreach r $risers {set xm3 [expr {max($xm3, [lindex $r 3])}]}
set xstack(XCZ) [expr {$xleft - 1.0}]
set xstack(XCL) [expr {$xm3 + 1.2}]
lassign $bb(XCZ) cllx
putcap XCZ [expr {$xstack(XCZ) - 2.4 + 2 * $cllx}] [expr {$track(c2,Z) - 2.0}]
putcap XCL [expr {$xstack(XCL) + 2.4}] [expr {$track(c2,L) - 5.2}]
set xcaps [lindex $plate(XCL) 2]
set xv [expr {[lindex $capm(XCZ) 2] + 0.4}]
hw m2 $track(c2,Z) [expr {$xv - 0.185}] [tcl::mathfunc::min {*}$xs(c2,Z)] 0.3
via2 $xv $track(c2,Z)
foreach {name net} {XCZ PDB XCL L} {
    set xt $xstack($name)
    set yt $track(c2,$net)
    set xa [tcl::mathfunc::min {*}$xs(c2,$net)]; set xb [tcl::mathfunc::max {*}$xs(c2,$net)]
    hw m2 $yt [expr {min($xa, $xt) - 0.185}] [expr {max($xb, $xt) + 0.185}] 0.3
    via2 $xt $yt; via3 $xt $yt; cbox m3 $xt $yt 0.5 0.5
    # into the top plate from above: the bottom plate's own m4 strip runs down the right side
    lassign [capmid $name] xmid ymid
    set yo [expr {[lindex $plate($name) 3] + 0.8}]
    vw m4 $xt $yt $yo 0.6
    hw m4 $yo $xt $xmid 0.6
    vw m4 $xmid $ymid $yo 0.6
}

# RAILS
# m1 along the ring sides of each row, one piece a body net; the rails' pieces run right to the buses
set xrows 0
foreach {row fl gap names} $rows {
    set prev ""
    set railpieces($row) {}
    foreach name $rowdevs($row) {
        set body [D $name 7]
        if {$body ne $prev} {
            lappend railpieces($row) [list $body [left $name] [right $name]]
        } else {
            lset railpieces($row) end 2 [right $name]
        }
        set prev $body
        set xrows [expr {max($xrows, [right $name])}]
    }
}
set xmax [tcl::mathfunc::max $xrows $xmirror [expr {$rx0 + $rurx}] $xcaps]
set xbus(VSSIO_Q) [expr {$xmax + 2.0}]
set xbus(VDDIO_Q) [expr {$xbus(VSSIO_Q) + 1.8}]
set busw 1.0
# a rail's piece that another body's piece follows joins the next piece of its net on m2, over it
foreach {row fl gap names} $rows {
    set n [llength $railpieces($row)]
    set yr $rowy($row)
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $railpieces($row) $k] net x1 x2
        hw m1 $yr $x1 $x2 0.23
        if {$net ni $rails} continue
        set next [lsearch -index 0 -start [expr {$k + 1}] $railpieces($row) $net]
        if {$next > $k + 1} {
            set x3 [lindex $railpieces($row) $next 1]
            hw m1 $yr $x2 [expr {$x2 + 0.7}] 0.23; hw m1 $yr [expr {$x3 - 0.7}] $x3 0.23
            via1 [expr {$x2 + 0.5}] $yr; via1 [expr {$x3 - 0.5}] $yr
            hw m2 $yr [expr {$x2 + 0.34}] [expr {$x3 - 0.34}] 0.26
        } elseif {$next < 0} {
            hw m1 $yr $x2 [expr {$xbus($net) + 0.2}] 0.23
            stack $xbus($net) $yr m3
            lappend busy($net) $yr
        }
    }
}
# island rails: the mirror's and the core's ring sides, the resistor's ring on the core's
foreach yr [list 0 $ycore] x2 [list $xmirror $xcore] {
    hw m1 $yr 0 [expr {$xbus(VSSIO_Q) + 0.2}] 0.23
    stack $xbus(VSSIO_Q) $yr m3
    lappend busy(VSSIO_Q) $yr
}
# rail nets on channel tracks run right to their bus
foreach c $chans {
    foreach net $rails {
        if {$net ni $tracks($c)} continue
        set yt $track($c,$net)
        hw m2 $yt [tcl::mathfunc::max {*}$xs($c,$net)] [expr {$xbus($net) + 0.185}] 0.3
        via2 $xbus($net) $yt
        lappend busy($net) $yt
    }
}

# XCL's bottom plate (VSSIO_Q) straight onto its bus
lassign $plate(XCL) x1 y1 x2 y2
hw m3 [expr {($y1 + $y2) / 2}] [expr {$x2 - 0.5}] [expr {$xbus(VSSIO_Q) + 0.5}] 2.0
lappend busy(VSSIO_Q) [expr {($y1 + $y2) / 2}]

# ISLAND CAPACITORS' TOP PLATES
# XCVBP's (VDDIO_Q) onto r1's rail above it; XCVBN's (VBN) on m4 up over r1, then left to its spine
lassign [capmid XCVBP] xv yv
vw m4 $xv $yv $rowy(r1) 0.6
stack $xv $rowy(r1) m4
lassign [capmid XCVBN] xv yv
set ym [expr {$rowy(r1) + 1.2}]
vw m4 $xv $yv [expr {$ym + 0.3}] 0.6
set m4routes [list VBN $xv $ym]

# SPINES
foreach n $spines {set spy($n) {}}
foreach c $chans {
    foreach n $tracks($c) {
        set yt $track($c,$n)
        set xa [tcl::mathfunc::min {*}$xs($c,$n)]
        set xb [tcl::mathfunc::max {*}$xs($c,$n)]
        if {$n in $spines} {
            set xa $spx($n)
            via2 $spx($n) $yt
            lappend spy($n) $yt
        }
        hw m2 $yt [expr {$xa - 0.185}] [expr {$xb + 0.185}] 0.3
    }
}
foreach n {NA NB NR ND VBP} {
    hw m2 $islandy($n) [expr {$spx($n) - 0.185}] $islandend($n) 0.3
    via2 $spx($n) $islandy($n)
    lappend spy($n) $islandy($n)
}
foreach {n xv ym} $m4routes {
    hw m4 $ym $spx($n) [expr {$xv + 0.3}] 0.6
    via3 $spx($n) $ym
    lappend spy($n) $ym
}
foreach n $spines {
    set ys $spy($n)
    vw m3 $spx($n) [expr {[tcl::mathfunc::min {*}$ys] - 0.8}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] 0.3
}

# BUSES
foreach net $rails {
    vw m3 $xbus($net) [expr {[tcl::mathfunc::min {*}$busy($net)] - 0.3}] [expr {[tcl::mathfunc::max {*}$busy($net)] + 0.3}] $busw
}

# N-WELLS: one a piece of PMOS sharing a body, over the generators' own
foreach row {r1 r4 r5} {
    foreach piece $railpieces($row) {
        lassign $piece net x1 x2
        set ns [lmap n $rowdevs($row) {if {[D $n 7] ne $net || [left $n] < $x1 - 0.01 || [right $n] > $x2 + 0.01} continue; set n}]
        set y1 [tcl::mathfunc::min {*}[lmap n $ns {expr {min([ringbot $n], [ringtop $n])}}]]
        set y2 [tcl::mathfunc::max {*}[lmap n $ns {expr {max([ringbot $n], [ringtop $n])}}]]
        rect nwell [expr {$x1 - 0.475}] [expr {$y1 - 0.475}] [expr {$x2 + 0.475}] [expr {$y2 + 0.475}]
    }
}

# PORTS AND NET NAMES
foreach n $spines {
    set y [expr {[tcl::mathfunc::min {*}$spy($n)] - 0.55}]
    if {$n in $ports} {portlabel $n m3 $spx($n) $y} else {netlabel $n m3 $spx($n) $y}
}
# other nets on their lowest channel's track, left of its first via
foreach n [lsort [array names netchans]] {
    if {$n in $spines || $n in $rails} continue
    set c [lindex [lsort $netchans($n)] 0]
    set xl [expr {[tcl::mathfunc::min {*}$xs($c,$n)] - 0.6}]
    hw m2 $track($c,$n) $xl [tcl::mathfunc::min {*}$xs($c,$n)] 0.3
    if {$n in $ports} {portlabel $n m2 [expr {$xl + 0.1}] $track($c,$n)} else {netlabel $n m2 [expr {$xl + 0.1}] $track($c,$n)}
}
portlabel VSSIO_Q m3 $xbus(VSSIO_Q) 0
portlabel VDDIO_Q m3 $xbus(VDDIO_Q) $rowy(r1)

# OUTPUT
finish bias
