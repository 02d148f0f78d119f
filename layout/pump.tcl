# pump: split charge pump, one leaf cell drawn from the kit's device generators

cellname rename (UNNAMED) pump
load pump

# drawing helpers (um)

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    pad metal1 $x $y 0.16
    pad metal2 $x $y 0.2
    pad via1 $x $y 0.13
}

proc via2 {x y} {
    pad metal2 $x $y 0.2
    pad metal3 $x $y 0.2
    pad via2 $x $y 0.14
}

proc via3 {x y} {
    pad metal3 $x $y 0.25
    pad metal4 $x $y 0.25
    pad via3 $x $y 0.16
}

proc hline {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vline {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Every generator cell is placed by its own origin, so the wiring below can use the
# generator's fixed offsets: diffusion from -W/2-o to W/2-o and the gate contact on top.
proc place {name gencell orient x y params} {
    box 0 0 0 0
    magic::gencell sky130::$gencell $name {*}$params
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
}

# channels and tracks
# Each net of a channel has one metal3 track. Device pins drop to it on metal1 or
# metal2 and meet it with a via stack. pins(channel,net) collects the x of each drop.

array set track {}
array set pins {}

proc tracks {channel y0 step nets} {
    global track
    set y $y0
    foreach net $nets {
        set track($channel,$net) $y
        set y [expr {$y + $step}]
    }
}

proc drop {channel net layer x yfrom} {
    global track pins
    set y $track($channel,$net)
    if {$layer eq "metal1"} {
        vline metal1 $x $yfrom $y
        via1 $x $y
    } else {
        vline metal2 $x $yfrom $y
    }
    via2 $x $y
    lappend pins($channel,$net) $x
}

# One transistor of a row. The row's drain and source edge is at edge, the gate
# contacts face away from it (side +1 for the pfet row, -1 for the nfet row).
# Strips of pin a (even strips, counted from the a side) join under the device on
# metal1 and leave beside it; strips of pin b join on metal2 inside it.
proc fet {name gencell cx w l nf row a b g {flip 0} {gates ""}} {
    global rows
    lassign $rows($row) side edge sdchannel gatechannel
    if {$gates ne ""} { set gatechannel $gates }
    set pfet [string match *pfet* $gencell]
    set offset [expr {$pfet ? 0.18 : 0.155}]
    set local [expr {$w / 2.0 + $offset}]
    set cy [expr {$edge + $side * $local}]
    place $name $gencell [expr {$side > 0 ? "0" : "v"}] $cx $cy \
        [list w $w l $l nf $nf guard 0 topc 1 botc 0]

    set pitch [expr {$l + 0.29}]
    set hand [expr {$flip ? -1 : 1}]
    set half [expr {$nf / 2.0 * $pitch + 0.115}]
    set jog [expr {$cx - $hand * ($half + 0.6)}]
    set bar [expr {$edge - $side * 0.75}]
    set inner [expr {$edge + $side * 0.35}]

    # pin a: strips out past the edge, joined by a bar that ends beside the device
    set far $jog
    for {set k 0} {$k <= $nf} {incr k 2} {
        set x [expr {$cx + $hand * ($k - $nf / 2.0) * $pitch}]
        vline metal1 $x $edge $bar 0.23
        set far $x
    }
    hline metal1 $bar $jog $far
    drop $sdchannel $a metal1 $jog $bar

    # pin b: vias inside the diffusion, joined on metal2
    set first ""
    for {set k 1} {$k <= $nf} {incr k 2} {
        set x [expr {$cx + $hand * ($k - $nf / 2.0) * $pitch}]
        via1 $x $inner
        if {$first eq ""} { set first $x } else { hline metal2 $inner $first $x 0.32 }
    }
    drop $sdchannel $b metal2 $first $inner

    # gate: one bar over every finger's contact
    set g0 [expr {$edge + $side * ($w + ($pfet ? 0.205 : 0.16))}]
    set g1 [expr {$edge + $side * ($w + ($pfet ? 0.435 : 0.39))}]
    if {$nf > 1} {
        set reach [expr {($nf - 1) / 2.0 * $pitch + $l / 2.0 - 0.02}]
        rect metal1 [expr {$cx - $reach}] [expr {min($g0, $g1)}] \
            [expr {$cx + $reach}] [expr {max($g0, $g1)}]
    }
    drop $gatechannel $g metal1 $cx $g0
}

# floor plan (um)
# From the bottom: nfet gate channel, nfet row, drain channel of the nfet row, drain
# channel of the pfet row, pfet row with the capacitors over it, pfet gate channel. The
# steering pairs sit at the left end, next to the driver ports, and take their gates
# from short driver tracks of their own (pd, nd) beside them rather than from the gate
# channels. Each driver line is an inv_2 output of the PFD, and the longer lines of the
# gate channels slowed its edges by more than 100 ps.

set rowN 29.5
set rowP 59.4
set rows(n) [list -1 $rowN mn b]
set rows(p) [list 1 $rowP mp t]

tracks b 1.0 0.9 {preset ap dump out ib nb vss}
tracks nd 18.6 1.8 {dnpb dnp dn dnb}
tracks mn 30.8 0.9 {vss cn1 nr1 cn2 dn1 dn2 nm1 nb cp pb tn ap an presetb vmid dump out}
tracks mp 46.4 0.9 {out dump vmid presetb an ap tp pb dp2 dp1 cp2 pr1 cp1 vdd}
tracks pd 69.9 1.8 {uppb upp upb up}
tracks t 103.0 0.9 {vss out preset presetb an dump vdd pb cp ib vsscap}

# pfet steering pairs, mirror images about x = 17.5
# The pedestal pair is the one nearer the ports, because the pedestal width is read
# at these pins and has the least margin.
fet xmdp2 sky130_fd_pr__pfet_01v8 12.5 8 0.15 1 p dump dp2 upp 0 pd
fet xmop2 sky130_fd_pr__pfet_01v8 15.5 8 0.15 1 p dp2 out uppb 0 pd
fet xmop1 sky130_fd_pr__pfet_01v8 19.5 8 0.15 1 p dp1 out upb 1 pd
fet xmdp1 sky130_fd_pr__pfet_01v8 22.5 8 0.15 1 p dump dp1 up 1 pd

# pfet cascodes
fet xmkp1 sky130_fd_pr__pfet_01v8 29 5 0.5 5 p cp1 dp1 cp
fet xmcp0 sky130_fd_pr__pfet_01v8 35 10 0.5 1 p pr1 pb cp
fet xmkp2 sky130_fd_pr__pfet_01v8 41 5 0.5 5 p cp2 dp2 cp

# pfet mirror
# Ip1 (a) and Ip2 (b) fingers in the order a b b a a, reference, b b a b a, between
# dummies, so both halves share the reference's centroid.
set x 48
foreach {name a b g} {
    xmdmp1 vdd vdd vdd
    xmsp1a vdd cp1 pb  xmsp2a vdd cp2 pb  xmsp2b vdd cp2 pb  xmsp1b vdd cp1 pb  xmsp1c vdd cp1 pb
    xmp0 vdd pr1 pb
    xmsp2c vdd cp2 pb  xmsp2d vdd cp2 pb  xmsp1d vdd cp1 pb  xmsp2e vdd cp2 pb  xmsp1e vdd cp1 pb
    xmdmp2 vdd vdd vdd
} {
    set w [expr {$name eq "xmp0" ? 40 : 20}]
    fet $name sky130_fd_pr__pfet_01v8 $x $w 2 1 p $a $b $g
    set x [expr {$x + 4}]
}

# follower, pfet pair and its loads
fet xmtailp sky130_fd_pr__pfet_01v8 103 40 2 1 p vdd tp pb
fet xmp1 sky130_fd_pr__pfet_01v8_lvt 109 16 0.5 1 p tp ap out
fet xmp2 sky130_fd_pr__pfet_01v8_lvt 114 16 0.5 1 p tp dump dump
fet xmln1 sky130_fd_pr__pfet_01v8_lvt 120 8 1 1 p vdd an an
fet xmln2 sky130_fd_pr__pfet_01v8_lvt 125 8 1 1 p vdd dump an

# preset switch, pfet side
fet xmpip sky130_fd_pr__pfet_01v8 131 2 0.15 1 p vdd presetb preset
fet xmtp sky130_fd_pr__pfet_01v8 136 8 0.15 1 p vmid out presetb

# nfet steering pairs
fet xmdn2 sky130_fd_pr__nfet_01v8 12.5 4 0.15 1 n dump dn2 dnpb 0 nd
fet xmon2 sky130_fd_pr__nfet_01v8 15.5 4 0.15 1 n dn2 out dnp 0 nd
fet xmon1 sky130_fd_pr__nfet_01v8 19.5 4 0.15 1 n dn1 out dn 1 nd
fet xmdn1 sky130_fd_pr__nfet_01v8 22.5 4 0.15 1 n dump dn1 dnb 1 nd

# nfet cascodes
fet xmkn1 sky130_fd_pr__nfet_01v8 29 5 0.5 4 n cn1 dn1 ib
fet xmcn0 sky130_fd_pr__nfet_01v8 35 8 0.5 1 n nr1 nb ib
fet xmkn2 sky130_fd_pr__nfet_01v8 41 5 0.5 4 n cn2 dn2 ib

# nfet mirror
# In1 (a) and In2 (b) fingers in the order a b b a, reference, b a a b, between dummies,
# so both halves share the reference's centroid.
set x 52
foreach {name a b g} {
    xmdmn1 vss vss vss
    xmsn1a vss cn1 nb  xmsn2a vss cn2 nb  xmsn2b vss cn2 nb  xmsn1b vss cn1 nb
    xmn0 vss nr1 nb
    xmsn2c vss cn2 nb  xmsn1c vss cn1 nb  xmsn1d vss cn1 nb  xmsn2d vss cn2 nb
    xmdmn2 vss vss vss
} {
    set w [expr {$name eq "xmn0" ? 16 : 10}]
    fet $name sky130_fd_pr__nfet_01v8 $x $w 2 1 n $a $b $g
    set x [expr {$x + 4}]
}

# follower, nfet pair and its loads
fet xmtailn sky130_fd_pr__nfet_01v8 103 16 2 1 n vss tn nb
fet xmn1 sky130_fd_pr__nfet_01v8_lvt 109 8 0.5 1 n tn an out
fet xmn2 sky130_fd_pr__nfet_01v8_lvt 114 8 0.5 1 n tn dump dump
fet xmlp1 sky130_fd_pr__nfet_01v8 120 4 1 1 n vss ap ap
fet xmlp2 sky130_fd_pr__nfet_01v8 125 4 1 1 n vss dump ap

# preset switch, nfet side
fet xmpi sky130_fd_pr__nfet_01v8 131 1 0.15 1 n vss presetb preset
fet xmtn sky130_fd_pr__nfet_01v8 136 4 0.15 1 n vmid out preset

# pfet reference fed by an nfet copy
fet xmref1 sky130_fd_pr__nfet_01v8 143 16 2 1 n vss nm1 nb
fet xmrefc1 sky130_fd_pr__nfet_01v8 148 8 0.5 1 n nm1 cp ib

# cascode bias resistors, laid flat under the drain channel
# The two are offset by 2.5 um so that the ib end of xrcn can drop past xrcp.
place xrcn sky130_fd_pr__res_high_po_0p69 90 168 27.5 {l 25.4 guard 0}
place xrcp sky130_fd_pr__res_high_po_0p69 90 170.5 25.0 {l 25.4 guard 0}
drop b ib metal1 154.3 27.5
drop mn nb metal1 181.7 27.5
drop mn pb metal1 156.8 25.0
drop mn cp metal1 184.2 25.0

# capacitors over the pfet row
# They sit where the row has no via2, and their plates rise to the gate channel through
# metal3 and metal4 tabs above them. The cascode gates ib and cp take the top plates, so
# that neither carries a bottom plate's substrate capacitance.
set capY 79.0
foreach {name cx top bottom tabtop tabbottom} {
    xdcib 62.0 ib vsscap 58.0 54.0
    xdccp 98.0 cp vdd 86.0 90.0
    xcdump 160.0 dump vsscap 154.0 146.0
} {
    place $name sky130_fd_pr__cap_mim_m3_1 0 $cx $capY {w 31.5 l 31.5 wmax 0 lmax 0}
    set plate [expr {$capY + 15.95}]
    vline metal3 $tabbottom [expr {$plate - 0.5}] 99.0 0.5
    via2 $tabbottom 99.0
    drop t $bottom metal2 $tabbottom 99.0
    vline metal4 $tabtop [expr {$capY + 15.0}] 99.0 0.5
    via3 $tabtop 99.0
    via2 $tabtop 99.0
    drop t $top metal2 $tabtop 99.0
}

# well and substrate taps
# Each row is tapped along both long sides, the drain side's strip lying under its
# supply track. The pfet row also has columns beside its 40 um fingers and at the ends
# of its mirror array, so that no diffusion is more than 15 um from a tap.
proc tap {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
        rect locali [expr {$x1 + 0.1}] [expr {$y - 0.17}] [expr {$x2 - 0.1}] [expr {$y + 0.17}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
        rect locali [expr {$x - 0.17}] [expr {$y1 + 0.1}] [expr {$x + 0.17}] [expr {$y2 - 0.1}]
    }
}

proc tapstack {channel net x y} {
    pad mcon $x $y 0.085
    pad metal1 $x $y 0.2
    via1 $x $y
    if {$y == $::track($channel,$net)} {
        via2 $x $y
        lappend ::pins($channel,$net) $x
    } else {
        drop $channel $net metal2 $x $y
    }
}

set tapP $track(mp,vdd)
set tapN $track(mn,vss)
rect nwell 10.0 [expr {$tapP - 0.6}] 180.0 102.0
tap n 10.5 101.0 179.5 101.6
tap n 10.5 [expr {$tapP - 0.3}] 179.5 [expr {$tapP + 0.3}]
foreach x {50 70 74 94 106.3} {
    tap n [expr {$x - 0.3}] $tapP [expr {$x + 0.3}] 101.3
}
foreach x {12 20 26 44.5 70 106 117 128 150 178} {
    tapstack t vdd $x 101.3
}
foreach x {13.64 25.0 31.0 37.0 43.5 50.14 66.14 82.14 94.14 98.5 116.5 128 145 160 175} {
    tapstack mp vdd $x $tapP
}
tap p 10.5 11.2 179.5 11.8
tap p 10.5 [expr {$tapN - 0.3}] 179.5 [expr {$tapN + 0.3}]
foreach x {12 20 32 38 45 50 70 98 117 128 139.5 151 165 175} {
    tapstack b vss $x 11.5
}
foreach x {13.64 25.0 31.5 37.0 44.0 50.14 66.14 82.14 90.14 98.5 116.5 128 139 151 165} {
    tapstack mn vss $x $tapN
}

# out between the steering pairs' two channels, on the axis of symmetry
set outP $track(mp,out)
set outN $track(mn,out)
vline metal2 17.5 $outN $outP
via2 17.5 $outN
via2 17.5 $outP
lappend pins(mp,out) 17.5
lappend pins(mn,out) 17.5

# switch-driver ports on the left edge, in the PFD's order
# up, upb, dnp and dnpb are their own driver tracks run out to the edge. dn, dnb, upp
# and uppb enter on metal3 and turn to their tracks on metal2, each in its own column,
# placed so that the pedestal lines (upp, uppb) stay short and dn and dnb take the
# long way down.
foreach {net channel portY column} {
    up pd 0 0  upb pd 0 0
    dn nd 68.0 1.0  dnb nd 67.0 2.8  upp pd 66.0 1.9  uppb pd 65.0 3.7
    dnp nd 0 0  dnpb nd 0 0
} {
    if {$column == 0} {
        set portY $track($channel,$net)
        lappend pins($channel,$net) 0.2
    } else {
        hline metal3 $portY 0.0 $column 0.4
        via2 $column $portY
        vline metal2 $column $portY $track($channel,$net)
        via2 $column $track($channel,$net)
        lappend pins($channel,$net) $column
    }
    set portbox($net) [list 0.0 [expr {$portY - 0.15}] 0.3 [expr {$portY + 0.15}] metal3]
}

# grounded shield column between the driver ports and the drain channels
set shield 8.2
foreach {channel net} {b vss mn vss t vss t vsscap} {
    via2 $shield $track($channel,$net)
    lappend pins($channel,$net) $shield
}
vline metal2 $shield $track(b,vss) $track(t,vsscap)

# risers on the right edge
# Nets used in more than one channel meet here, and the remaining ports are labelled.
set riser 188.0
foreach net {vdd vss nb ib pb cp out dump an ap preset presetb vmid} {
    set ys {}
    foreach key [array names track *,$net] {
        if {[info exists pins($key)]} { lappend ys $track($key) }
    }
    if {$net eq "vss"} { lappend ys $track(t,vsscap); lappend pins(t,vsscap) $riser }
    foreach y $ys { via2 $riser $y }
    foreach key [array names track *,$net] {
        if {[info exists pins($key)]} { lappend pins($key) $riser }
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [expr {max([tcl::mathfunc::max {*}$ys], $low + 0.6)}]
    vline metal2 $riser $low $high
    set riserx($net) $riser
    set risery($net) [expr {$low + 0.45}]
    set riser [expr {$riser + 0.9}]
}

# tracks, each from its first drop to its last
foreach key [array names pins] {
    set xs $pins($key)
    hline metal3 $track($key) [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] 0.4
}

# remaining ports, on the risers
foreach net {vdd vss ib preset vmid out} {
    set x $riserx($net)
    set y $risery($net)
    set portbox($net) [list [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] metal2]
}

# ports in the schematic's order
set index 1
foreach net {vdd vss up upb dn dnb upp uppb dnp dnpb ib preset vmid out} {
    lassign $portbox($net) x1 y1 x2 y2 layer
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $net c $layer
    port make $index
    incr index
}

select top cell
save pump
writeall force
gds write pump
quit -noprompt
