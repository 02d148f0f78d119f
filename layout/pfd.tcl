# pfd: phase-frequency detector with pedestal pulses, one leaf cell

drc off
snap internal
cellname create pfd
load pfd

# Drawing helpers, all in um
proc b {x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}
proc p {layer x1 y1 x2 y2} { b $x1 $y1 $x2 $y2; paint $layer }
proc hw {layer x1 x2 y {w 0.2}} { p $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}] }
proc vw {layer x y1 y2 {w 0.2}} { p $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }
proc pad {layer x y w h} { p $layer [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}] }
proc mc {x y} { pad viali $x $y 0.17 0.17; pad metal1 $x $y 0.26 0.34 }
proc mch {x y} { pad viali $x $y 0.17 0.17; pad metal1 $x $y 0.34 0.26 }
proc v1 {x y} { pad via1 $x $y 0.26 0.26; pad metal1 $x $y 0.26 0.34; pad metal2 $x $y 0.26 0.34 }
proc v1h {x y} { pad via1 $x $y 0.26 0.26; pad metal1 $x $y 0.34 0.26; pad metal2 $x $y 0.34 0.26 }
set via2s {}
proc v2 {x y} {
    global via2s
    lappend via2s [list $x $y]
    pad via2 $x $y 0.28 0.28; pad metal2 $x $y 0.28 0.38; pad metal3 $x $y 0.34 0.34
}
proc v3 {x y} { pad via3 $x $y 0.32 0.32; pad metal3 $x $y 0.32 0.40; pad metal4 $x $y 0.34 0.34 }
# m2 up to m4 in one stack, its m3 widened to the minimum area
proc v24 {x y} { v2 $x $y; v3 $x $y; pad metal3 $x $y 0.6 0.42 }

# Devices from the kit's generators, placed by their origin
set generated {}
proc dev {inst model x y {rot 0} args} {
    global generated
    set def [magic::gencell_makecell sky130::$model {*}$args]
    if {[lsearch $generated $def] < 0} {lappend generated $def}
    load pfd
    b $x $y $x $y
    getcell $def child 0 0 $rot
    identify $inst
}
proc fet {inst model w l x y args} {
    dev $inst $model $x $y 0 w $w l $l nf 1 guard 0 {*}$args
}

# Kit cells, by site in a row
set xd 33.0
set site 0.46
set row1 10.88
set row2 26.52
proc cell {inst type s y} {
    global xd site
    b [expr {$xd + $s * $site}] $y [expr {$xd + $s * $site}] $y
    getcell sky130_fd_sc_hd__$type child 0 0
    identify $inst
    return [expr {$xd + $s * $site}]
}
proc sx {s} { global xd site; return [expr {$xd + $s * $site}] }

# Tracks
proc t1 {i} { return [expr {14.30 + 0.64 * $i}] }
proc t2 {j} { return [expr {30.00 + 0.64 * $j}] }
# Every other long track between the analog part and the rows is on m4, so that no two
# of these nets run side by side on one layer (u and d had 6.2 fF between them on m3).
set m4tracks {9 11 13 15 17}
set spans {}
proc track {i x1 x2 {net ""}} {
    global m4tracks spans
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    lappend spans [list $i $x1 $x2 $net]
    set layer [expr {[lsearch $m4tracks $i] < 0 ? "metal3" : "metal4"}]
    hw $layer [expr {$x1 - 0.17}] [expr {$x2 + 0.17}] [t1 $i] 0.34
}
proc v3h {x y} { pad via3 $x $y 0.32 0.32; pad metal3 $x $y 0.72 0.34; pad metal4 $x $y 0.34 0.34 }
proc track2 {j x1 x2} { hw metal3 [expr {$x1 - 0.17}] [expr {$x2 + 0.17}] [t2 $j] 0.34 }

# Stubs are kept for a spacing check at the end of the script.
set stubs {}
proc pin {x y {ytrack ""} {flat 0}} {
    global stubs
    if {$flat} {mch $x $y; v1h $x $y} else {mc $x $y; v1 $x $y}
    if {$ytrack ne ""} {
        vw metal2 $x $y $ytrack
        v2 $x $ytrack
        lappend stubs [list $x $y $ytrack]
    }
}
proc term {x y {ytrack ""}} {
    global stubs
    v1 $x $y
    if {$ytrack ne ""} {
        vw metal2 $x $y $ytrack
        v2 $x $ytrack
        lappend stubs [list $x $y $ytrack]
    }
}

# li link from an output pin to the input of the cell that abuts it
proc lilink {x1 x2 y} { p locali $x1 [expr {$y + 1.10}] $x2 [expr {$y + 1.29}] }

# row rails and well across a drawn gap
proc rails {x0 x1 y} {
    p metal1 $x0 [expr {$y - 0.24}] $x1 [expr {$y + 0.24}]
    p metal1 $x0 [expr {$y + 2.48}] $x1 [expr {$y + 2.96}]
    p locali $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    p locali $x0 [expr {$y + 2.635}] $x1 [expr {$y + 2.805}]
    p nwell [expr {$x0 - 0.19}] [expr {$y + 1.42}] [expr {$x1 + 0.19}] [expr {$y + 2.91}]
}

# transmission gate, seven sites, in place of the complement's second inverter
# The nfet gate is tied up on li and the pfet gate down on m1 at the left end, which
# leaves the right end for the output loop.
proc tgate {name x0 y} {
    set xc [expr {$x0 + 1.61}]
    dev ${name}n sky130_fd_pr__nfet_01v8 [expr {$xc - 0.155}] [expr {$y + 0.715}] 90 \
        w 0.65 l 0.15 nf 1 guard 0 topc 0
    dev ${name}p sky130_fd_pr__pfet_01v8 [expr {$xc - 0.18}] [expr {$y + 1.965}] 270 \
        w 1 l 0.15 nf 1 guard 0 botc 0
    rails $x0 [expr {$x0 + 3.22}] $y

    # nfet gate to vdd on li
    p locali [expr {$xc - 1.5}] [expr {$y + 0.63}] [expr {$xc - 0.6}] [expr {$y + 0.8}]
    p locali [expr {$xc - 1.5}] [expr {$y + 0.63}] [expr {$xc - 1.33}] [expr {$y + 2.805}]
    pad viali [expr {$xc - 1.415}] [expr {$y + 2.72}] 0.17 0.17

    # pfet gate to vss on m1
    p metal1 [expr {$xc - 1.3}] [expr {$y + 1.82}] [expr {$xc - 0.705}] [expr {$y + 2.11}]
    p metal1 [expr {$xc - 1.3}] [expr {$y + 0.1}] [expr {$xc - 1.07}] [expr {$y + 2.11}]

    # nfet gate pad, widened to the minimum m1 area
    p metal1 [expr {$xc - 0.9}] [expr {$y + 0.57}] [expr {$xc - 0.485}] [expr {$y + 0.86}]

    # input: inner strips
    p metal1 [expr {$xc - 0.13}] [expr {$y + 0.95}] [expr {$xc + 0.13}] [expr {$y + 1.75}]
    v1 $xc [expr {$y + 1.34}]

    # output: outer strips joined round the right end
    p metal1 $xc [expr {$y + 0.38}] [expr {$xc + 0.9}] [expr {$y + 0.61}]
    p metal1 [expr {$xc + 0.67}] [expr {$y + 0.38}] [expr {$xc + 0.9}] [expr {$y + 2.30}]
    p metal1 $xc [expr {$y + 2.07}] [expr {$xc + 0.9}] [expr {$y + 2.30}]
    return $xc
}

# nor gate of drawn devices, in a row
# The vdd-side pfet and the nfet on input a have their gates at the left end, the
# output-side pfet and the nfet on input b at the right end. Each device is turned so
# that its width runs along the row. Returns the two gate columns and the output column.
proc nor {name x0 y wp wna wnb pa pb na nb} {
    set g1 [expr {$x0 + 0.55}]
    set g2 [expr {$g1 + 1.14 + 2 * $wp}]
    set yp [expr {$y + 1.965}]
    set yn [expr {$y + 0.715}]
    dev $pa sky130_fd_pr__pfet_01v8 [expr {$g1 + $wp / 2.0 + 0.14}] $yp 270 \
        w $wp l 0.15 nf 1 guard 0 botc 0
    dev $pb sky130_fd_pr__pfet_01v8 [expr {$g1 + 1.00 + 1.5 * $wp}] $yp 90 \
        w $wp l 0.15 nf 1 guard 0 botc 0
    dev $na sky130_fd_pr__nfet_01v8 [expr {$g1 + 0.12 + $wna / 2.0}] $yn 90 \
        w $wna l 0.15 nf 1 guard 0 topc 0
    dev $nb sky130_fd_pr__nfet_01v8 [expr {$g2 - 0.12 - $wnb / 2.0}] $yn 270 \
        w $wnb l 0.15 nf 1 guard 0 topc 0
    set width [expr {ceil(($g2 + 0.46 - $x0) / 0.46 - 1e-6) * 0.46}]
    rails $x0 [expr {$x0 + $width}] $y

    # pfets: vdd to the rail, series node joined
    set a1 [expr {$g1 + 0.32}]
    set a2 [expr {$a1 + $wp}]
    set b1 [expr {$a2 + 0.50}]
    set b2 [expr {$b1 + $wp}]
    p metal1 $a1 [expr {$y + 2.07}] $a2 [expr {$y + 2.72}]
    p metal1 $a1 [expr {$y + 1.63}] $b2 [expr {$y + 1.86}]

    # nfets: sources to the rail, drains joined
    p metal1 [expr {$g1 + 0.275}] [expr {$y + 0.0}] [expr {$g1 + 0.275 + $wna}] [expr {$y + 0.61}]
    p metal1 [expr {$g2 - 0.275 - $wnb}] [expr {$y + 0.0}] [expr {$g2 - 0.275}] [expr {$y + 0.61}]
    p metal1 [expr {$g1 + 0.275}] [expr {$y + 0.82}] [expr {$g2 - 0.275}] [expr {$y + 1.05}]

    # gate columns
    foreach g [list $g1 $g2] {
        p metal1 [expr {$g - 0.115}] [expr {$y + 0.57}] [expr {$g + 0.115}] [expr {$y + 2.11}]
    }

    # output on m2, from the pfet strip down to the nfet drains
    set xo [expr {($b1 + $b2) / 2.0}]
    v1h $xo [expr {$y + 2.185}]
    v1h $xo [expr {$y + 0.935}]
    vw metal2 $xo [expr {$y + 0.935}] [expr {$y + 2.185}]
    return [list $g1 $g2 $xo $width]
}

# nor output over to the next input on m2, at a height clear of the gate vias
proc link {xo xin y} {
    hw metal2 $xo $xin [expr {$y + 1.45}]
    vw metal2 $xin [expr {$y + 1.19}] [expr {$y + 1.45}]
}

# ---------------------------------------------------------------
# Row 1: enable inverters, idle and pedestal end gates, lock window
# flip-flop and the four switch-driver chains
# ---------------------------------------------------------------

set y $row1
cell tap1a tapvpwrvgnd_1 0 $y
set xeninv [cell xeninv inv_1 1 $y]
set xpedinv [cell xpedinv inv_1 4 $y]
set xidle [cell xidle nor2_1 7 $y]
cell fill1d fill_2 10 $y
set xendx [cell xendx nand2_1 12 $y]
lassign [nor pedend [sx 15] $y 3 0.42 0.42 xmendp1 xmendp2 xmendn2 xmendn1] peg1 peg2 peo pew
cell tap1b tapvpwrvgnd_1 33 $y

# U and D chains, 50 sites apart as their flip-flops are
# inv_1 and inv_1 to the true output pair, inv_2 and transmission gate to the complement.
set chains {}
foreach chain {u d} s {34 84} buf {xbufu xbufd} inv {xupa xdna} buf2 {xbufu2 xbufd2} \
        true {xupt xdnt} comp {xupc xdnc} tg {tgu tgd} {
    set xb [cell $buf inv_1 $s $y]
    set xi [cell $inv inv_1 [expr {$s + 3}] $y]
    set xb2 [cell $buf2 inv_2 [expr {$s + 6}] $y]
    set x0 [sx [expr {$s + 9}]]
    set xc [tgate $tg $x0 $y]
    set xt [cell $true inv_2 [expr {$s + 16}] $y]
    set xm [cell $comp inv_2 [expr {$s + 19}] $y]
    cell tap1$chain tapvpwrvgnd_1 [expr {$s + 22}] $y
    lilink [expr {$xb + 0.9}] [expr {$xi + 0.5}] $y
    mc [expr {$xb2 + 0.69}] [expr {$y + 1.83}]
    hw metal1 [expr {$xb2 + 0.69}] [expr {$x0 + 0.08}] [expr {$y + 1.75}] 0.23
    v1h [expr {$x0 - 0.05}] [expr {$y + 1.75}]
    hw metal2 [expr {$x0 - 0.05}] $xc [expr {$y + 1.75}]
    vw metal2 $xc [expr {$y + 1.34}] [expr {$y + 1.75}]
    # inputs, first inner, then outer
    lappend chains [list $chain [expr {$xb + 0.445}] [expr {$xb2 + 0.27}] \
        [expr {$xi + 0.905}] [expr {$xt + 0.23}] [expr {$xc + 0.785}] [expr {$xm + 0.23}] $xt $xm]
}

set xwin [cell xwin dfrtp_1 57 $y]
cell tap1w tapvpwrvgnd_1 77 $y
cell fill1a fill_2 78 $y
cell fill1b fill_2 80 $y
cell fill1c fill_2 82 $y

# pedestal chains, 45 sites apart as their flip-flops are
# nor gate and inv_1 to the true output pair, nor gate and transmission gate to the complement
set pchains {}
foreach chain {up dp} s {107 152} n1 {{xmupf1 xmupf2 xmunf2 xmunf1} {xmdpf1 xmdpf2 xmdnf2 xmdnf1}} \
        n2 {{xmupf3 xmupf4 xmunf4 xmunf3} {xmdpf3 xmdpf4 xmdnf4 xmdnf3}} \
        inv {xuppa xdnpa} true {xuppt xdnpt} comp {xuppc xdnpc} tg {tgup tgdp} {
    lassign [nor ${chain}nor1 [sx $s] $y 2 1.5 0.65 {*}$n1] a1 b1 o1 w1
    set xi [cell $inv inv_1 [expr {$s + 14}] $y]
    lassign [nor ${chain}nor2 [sx [expr {$s + 17}]] $y 2 1.5 0.65 {*}$n2] a2 b2 o2 w2
    set x0 [sx [expr {$s + 31}]]
    set xc [tgate $tg $x0 $y]
    set xt [cell $true inv_2 [expr {$s + 38}] $y]
    set xm [cell $comp inv_2 [expr {$s + 41}] $y]
    cell tap1$chain tapvpwrvgnd_1 [expr {$s + 44}] $y
    pin [expr {$xi + 0.445}] [expr {$y + 1.19}]
    link $o1 [expr {$xi + 0.445}] $y
    link $o2 $xc $y
    lappend pchains [list $chain $a1 $b1 $a2 $b2 [expr {$xi + 0.905}] [expr {$xt + 0.23}] \
        [expr {$xc + 0.785}] [expr {$xm + 0.23}] $xt $xm]
}
set e [sx 197]

# output inverters down to the east edge
# Each output drops 1.38 um below the one before, so the eight m3 lines run side by side
# to the ports in the order of the pump. Every line starts under the U chain's bank, so
# that all eight have one length whichever bank drives them.
set banks {}
foreach c $chains { lappend banks [lindex $c 7] [lindex $c 8] }
foreach c $pchains { lappend banks [lindex $c 9] [lindex $c 10] }
foreach x $banks k {0 1 2 3 4 5 6 7} {
    set yout [expr {9.88 - 1.38 * $k}]
    pin [expr {$x + 0.69}] [expr {$y + 0.85}] $yout
    hw metal3 [expr {[lindex $banks 0] + 0.69}] $e $yout 0.3
}

# vss lines between the output pairs, above up and below dnpb, on one riser west of the
# U bank, so that every output line has the same neighbours
# Neighbouring lines of the U and D chains had up to 2.3 fF between them.
set xs [expr {[lindex $chains 0 7] - 0.4}]
foreach ys {10.57 7.81 5.05 2.29 -0.47} {
    hw metal3 $xs $e $ys 0.3
    v2 $xs $ys
}
vw metal2 $xs -0.47 $row1
v1 $xs $row1

# chain inputs and inner nets
foreach c $chains qn {0 2} net {u_nc d_nc} {
    lassign $c chain xa xa2 xi1 xt1 xo2 xm1
    pin $xa [expr {$y + 1.19}] [t1 $qn]
    pin $xa2 [expr {$y + 1.19}] [t1 $qn]
    pin $xi1 [expr {$y + 1.19}] [t1 6]
    pin $xt1 [expr {$y + 1.19}] [t1 6]
    term $xo2 [expr {$y + 1.34}] [t1 7]
    pin $xm1 [expr {$y + 1.19}] [t1 7]
    track 6 $xi1 $xt1 ${chain}1
    track 7 $xo2 $xm1 ${chain}2
}
foreach c $pchains qn {10 9} {
    lassign $c chain a1 b1 a2 b2 xi1 xt1 xo2 xm1
    foreach g [list $a1 $a2] {
        v1 $g [expr {$y + 1.965}]
        v24 $g [expr {$y + 2.185}]
    }
    foreach g [list $b1 $b2] { term $g [expr {$y + 1.965}] [t1 $qn] }
    pin $xi1 [expr {$y + 1.19}] [t1 6]
    pin $xt1 [expr {$y + 1.19}] [t1 6]
    term $xo2 [expr {$y + 1.34}] [t1 7]
    pin $xm1 [expr {$y + 1.19}] [t1 7]
    track 6 $xi1 $xt1 ${chain}1
    track 7 $xo2 $xm1 ${chain}2
}

# left of row 1
pin [expr {$xeninv + 0.445}] [expr {$y + 1.19}] [t1 3]
pin [expr {$xeninv + 0.905}] [expr {$y + 1.19}] [t1 13]
pin [expr {$xpedinv + 0.445}] [expr {$y + 1.19}] [t1 4]
pin [expr {$xpedinv + 0.905}] [expr {$y + 1.19}] [t1 11]
set x $xidle
pin [expr {$x + 1.15}] [expr {$y + 1.19}] [t1 12]
mc [expr {$x + 0.23}] [expr {$y + 1.19}]
hw metal1 [expr {$x + 0.23}] [expr {$x + 0.69}] [expr {$y + 1.19}] 0.23
term [expr {$x + 0.69}] [expr {$y + 1.19}] [t1 16]
pin [expr {$x + 0.235}] [expr {$y + 2.21}] [t1 10] 1

# endhold straight into the pedestal end gate
set x $xendx
pin [expr {$x + 1.11}] [expr {$y + 1.19}] [t1 10]
pin [expr {$x + 0.26}] [expr {$y + 1.19}] [t1 4]
mc [expr {$x + 0.70}] [expr {$y + 1.9}]
hw metal1 [expr {$x + 0.70}] $peg1 [expr {$y + 1.9}] 0.23
term $peg2 [expr {$y + 1.965}] [t1 1]

# ped_end runs on m4 over the row, straight above the gate columns it drives, because
# in the channel its track and stubs carried 20 fF and delayed the pedestal end by 130 ps.
v24 $peo [expr {$y + 2.185}]
hw metal4 [expr {$peo - 0.17}] [expr {[lindex $pchains end 3] + 0.17}] [expr {$y + 2.185}] 0.3

# lock window flip-flop
# RESET_B is reached on the cell's own m1, lengthened upwards for the via's overlap.
proc resetb {x y} {
    p metal1 [expr {$x + 7.045}] [expr {$y + 0.965}] [expr {$x + 7.335}] [expr {$y + 1.45}]
    v1 [expr {$x + 7.19}] [expr {$y + 1.2}]
    return [list [expr {$x + 7.19}] [expr {$y + 1.2}]]
}
pin [expr {$xwin + 0.235}] [expr {$y + 1.53}] [t1 8]
pin [expr {$xwin + 1.61}] [expr {$y + 1.53}] [t1 10] 1
lassign [resetb $xwin $y] rx ry
vw metal2 $rx $ry [t1 3]
v2 $rx [t1 3]
lappend stubs [list $rx $ry [t1 3]]
pin [expr {$xwin + 8.965}] [expr {$y + 1.53}] [t1 5]

# ---------------------------------------------------------------
# Row 2: U and D flip-flops with their reset gates, pedestal
# flip-flops with the idle_ped gate
# ---------------------------------------------------------------

# Each flip-flop has its four buffers east of Q_N: Q_N feeds the first on li, Q crosses
# to the third on m1. rstb runs on m4 over the row's vdd rail, clear of the ref line.
set y $row2
set yrst [expr {$y + 3.08}]
cell fill2a fill_2 0 $y
cell fill2b fill_2 2 $y
cell fill2c fill_2 4 $y
cell fill2i fill_2 6 $y
cell tap2a tapvpwrvgnd_1 8 $y
proc ffgroup {ff bq1 bq2 bn1 bn2 s y {out inv_1}} {
    global xd site
    set x [cell $ff dfrbp_1 $s $y]
    set e1 [cell $bn1 inv_1 [expr {$s + 23}] $y]
    set e2 [cell $bn2 inv_1 [expr {$s + 26}] $y]
    set e3 [cell $bq1 inv_1 [expr {$s + 29}] $y]
    set e4 [cell $bq2 $out [expr {$s + 32}] $y]
    set ya [expr {$out eq "inv_1" ? 0.5 : 0.27}]
    set yo [expr {$out eq "inv_1" ? 0.935 : 0.73}]
    lilink [expr {$x + 10.30}] [expr {$e1 + 0.5}] $y
    lilink [expr {$e1 + 0.9}] [expr {$e2 + 0.5}] $y
    lilink [expr {$e3 + 0.9}] [expr {$e4 + $ya}] $y
    mc [expr {$x + 8.84}] [expr {$y + 0.6}]
    hw metal1 [expr {$x + 8.84}] [expr {$e3 + 0.445}] [expr {$y + 0.6}] 0.23
    vw metal1 [expr {$e3 + 0.445}] [expr {$y + 0.6}] [expr {$y + 1.19}] 0.23
    mc [expr {$e3 + 0.445}] [expr {$y + 1.19}]
    # clock pin and D tied to the rail
    mch [expr {$x + 1.61}] [expr {$y + 1.53}]
    v1h [expr {$x + 1.61}] [expr {$y + 1.53}]
    vw metal2 [expr {$x + 1.61}] [expr {$y + 1.53}] [expr {$y + 2.72}]
    v1 [expr {$x + 1.61}] [expr {$y + 2.72}]
    return [list $x [expr {$e2 + 0.935}] [expr {$e4 + $yo}]]
}
lassign [ffgroup xffu xbqu1 xbqu2 xbnu1 xbnu2 9 $y] xffu unc uout
cell tap2b tapvpwrvgnd_1 44 $y
set xrst [cell xrst a21oi_1 45 $y]
cell fill2j fill_2 49 $y
cell fill2k fill_1 51 $y
set xrst2 [cell xrst2 a21oi_1 52 $y]
cell fill2l fill_2 56 $y
cell fill2m fill_1 58 $y
lassign [ffgroup xffd xbqd1 xbqd2 xbnd1 xbnd2 59 $y] xffd dnc dout
cell tap2c tapvpwrvgnd_1 94 $y
cell fill2d fill_2 95 $y
cell fill2e fill_2 97 $y
lassign [ffgroup xffup xbqup1 xbqup2 xbnup1 xbnup2 99 $y] xffup upnc upout
cell tap2d tapvpwrvgnd_1 134 $y
cell fill2f fill_2 135 $y
set xpedor [cell xpedor nor2_1 137 $y]
cell tap2e tapvpwrvgnd_1 140 $y
cell fill2g fill_2 141 $y
cell fill2h fill_1 143 $y
lassign [ffgroup xffdp xbqdp1 xbqdp2 xbndp1 xbndp2 144 $y] xffdp dpnc dpout
cell tap2f tapvpwrvgnd_1 179 $y

# clocks up to the second channel, buffered Q and Q_N down to the first
foreach x [list $xffu $xffd $xffup $xffdp] clk {1 3 1 3} q [list $uout $dout $upout $dpout] \
        qi {12 16 15 16} qn [list $unc $dnc $upnc $dpnc] qni {0 2 10 9} rst {up up down down} {
    pin [expr {$x + 0.235}] [expr {$y + 1.53}] [t2 $clk]
    pin $q [expr {$y + 1.19}] [t1 $qi]
    pin $qn [expr {$y + 1.19}] [t1 $qni]
    lassign [resetb $x $y] rx ry
    if {$rst eq "up"} {
        vw metal2 $rx $ry $yrst
        v24 $rx $yrst
    } else {
        vw metal2 $rx $ry [t1 17]
        v2 $rx [t1 17]
        lappend stubs [list $rx $ry [t1 17]]
    }
}

# reset gates, stack inputs swapped in the second
foreach x [list $xrst $xrst2] a1 {12 16} a2 {16 12} {
    pin [expr {$x + 1.15}] [expr {$y + 1.19}] [t1 $a1]
    pin [expr {$x + 1.61}] [expr {$y + 1.19}] [t1 $a2]
    pin [expr {$x + 0.23}] [expr {$y + 0.85}] [t1 13]
    mc [expr {$x + 0.23}] [expr {$y + 1.87}]
    v1 [expr {$x + 0.23}] [expr {$y + 1.87}]
    vw metal2 [expr {$x + 0.23}] [expr {$y + 1.87}] $yrst
    v24 [expr {$x + 0.23}] $yrst
}
hw metal4 [expr {$xffu + 7.19 - 0.17}] [expr {$xffd + 7.19 + 0.17}] $yrst 0.34

# idle_ped gate
set x $xpedor
pin [expr {$x + 1.15}] [expr {$y + 1.19}] [t1 15]
mc [expr {$x + 0.23}] [expr {$y + 1.19}]
hw metal1 [expr {$x + 0.23}] [expr {$x + 0.69}] [expr {$y + 1.19}] 0.23
term [expr {$x + 0.69}] [expr {$y + 1.19}] [t1 16]
pin [expr {$x + 0.235}] [expr {$y + 2.21}] [t1 9] 1

# ---------------------------------------------------------------
# Analog part: comparator, ramp and pedestal reset devices
# ---------------------------------------------------------------

set yn 6.0
set yp 30.0

# nfet gate pads sit w/2 + 0.275 from the centre, pfet ones w/2 + 0.32
proc sx {x l} { return [expr {$x - $l / 2.0 - 0.145}] }
proc dx {x l} { return [expr {$x + $l / 2.0 + 0.145}] }
proc ng {y w s} { return [expr {$y + $s * ($w / 2.0 + 0.275)}] }
proc pg {y w s} { return [expr {$y + $s * ($w / 2.0 + 0.32)}] }
# an unused gate pad is widened to the minimum m1 area
proc spare {x y} { p metal1 [expr {$x - 0.2}] [expr {$y - 0.115}] [expr {$x + 0.2}] [expr {$y + 0.115}] }

# tail, on its side under the n row; its upper strip is ctail, the lower one vss
dev xmtail sky130_fd_pr__nfet_01v8 11.875 1.4 90 w 20 l 1 nf 1 guard 0
p metal1 0.1 0.3 2.3 0.75
p metal1 21.5 0.3 31.1 0.75

# bias termination
fet xmbd sky130_fd_pr__nfet_01v8 2 1 1.6 $yn
p metal1 0.1 6.35 1.07 6.65
p metal1 1.9 4.61 2.36 5.1
v1 1.6 [ng $yn 2 -1]
vw metal2 1.6 1.4 [ng $yn 2 -1]
v1 1.6 1.4
v2 1.6 3.0
hw metal3 0.0 1.6 3.0 0.3

# comparator pair
fet xmc1 sky130_fd_pr__nfet_01v8_lvt 6 0.15 4.0 $yn
fet xmc2 sky130_fd_pr__nfet_01v8_lvt 6 0.15 6.0 $yn
foreach x {3.78 6.22} {
    v1 $x 3.17
    vw metal2 $x 2.045 3.17
    v1 $x 2.045
}
spare 4.0 [ng $yn 6 -1]
spare 6.0 [ng $yn 6 -1]
term 4.22 8.83 [t1 1]
term 5.78 8.83 [t1 0]
p metal1 3.0 9.16 4.145 9.39
v1h 3.2 9.275
v2 3.2 9.275
p metal1 5.855 9.16 7.0 9.39
v1h 6.8 9.275
v2 6.8 9.275
v3 6.8 9.275
pad metal3 6.8 9.275 0.5 0.5

# comparator output inverter, nfet
fet xmen sky130_fd_pr__nfet_01v8 0.42 0.15 8.0 $yn
spare 8.0 [ng $yn 0.42 -1]
v1 7.78 6.0
vw metal2 7.78 0.5 6.0
v1 7.78 0.5
term 8.22 6.0 [t1 8]
p metal1 7.2 6.37 8.145 6.6
v1h 7.35 6.485
vw metal2 7.35 6.485 [t1 1]
v2 7.35 [t1 1]

# ramp discharge and ramp capacitor
fet xmdis sky130_fd_pr__nfet_01v8 2 0.15 10.0 $yn
fet xmcramp sky130_fd_pr__nfet_01v8_lvt 4 3 13.0 $yn
spare 10.0 [ng $yn 2 -1]
v1 9.78 5.17
vw metal2 9.78 0.5 5.17
v1 9.78 0.5
p metal1 10.105 5.5 11.47 6.5
v1h 10.0 [ng $yn 2 1]
vw metal2 10.0 [ng $yn 2 1] [t1 9]
v2 10.0 [t1 9]
v1 11.355 4.3
v1 14.645 4.3
hw metal2 11.355 14.645 4.3
v1h 13.0 [ng $yn 4 1]
vw metal2 13.0 [ng $yn 4 1] 13.6
v1 13.0 13.6

# ramp resistor length, centred between the supply buses
# The terminals stay where an 11.2 um resistor puts them, and a shorter one reaches them
# on m1, so that its length can change without moving any other wire.
set lramp 11.2
set xrc 8.5
set xramp [expr {$xrc + 11.2 / 2 + 1.0}]
set xnsrc [expr {$xrc - 11.2 / 2 - 1.0}]

# ramp node on m3, from the pair's gate over to the resistor
v1 10.8 6.0
v2 10.8 6.0
vw metal3 3.2 9.275 10.0 0.3
hw metal3 3.05 [expr {$xramp + 0.15}] 10.0 0.3
vw metal3 10.8 6.0 10.0 0.3
vw metal3 $xramp 10.0 12.24 0.3

# ramp resistor, between the supply buses
dev xrramp sky130_fd_pr__res_high_po_0p35 $xrc 12.24 90 l $lramp guard 0
if {$lramp < 11.2} {
    hw metal1 $xnsrc [expr {$xrc - $lramp / 2 - 1.0}] 12.24 0.3
    hw metal1 [expr {$xrc + $lramp / 2 + 1.0}] $xramp 12.24 0.3
}
v1 $xramp 12.24
v2 $xramp 12.24
term $xnsrc 12.24 [t1 2]

# pedestal reset pull-downs
fet xmnr sky130_fd_pr__nfet_01v8 2 0.15 16.5 $yn
fet xmni sky130_fd_pr__nfet_01v8 2 0.15 18.5 $yn
fet xmnu sky130_fd_pr__nfet_01v8 1 0.15 20.5 $yn
fet xmnd sky130_fd_pr__nfet_01v8 1 0.15 22.5 $yn
fet xmnu3 sky130_fd_pr__nfet_01v8 1 0.15 24.5 $yn
fet xmnd3 sky130_fd_pr__nfet_01v8 1 0.15 26.5 $yn
fet xmno sky130_fd_pr__nfet_01v8 1 0.15 28.5 $yn
fet xmne sky130_fd_pr__nfet_01v8 0.65 0.15 30.5 $yn
foreach x {16.5 18.5} { spare $x [ng $yn 2 -1] }
foreach x {20.5 22.5 24.5 26.5 28.5} { spare $x [ng $yn 1 -1] }
p metal1 30.2 5.285 30.645 5.515

# nr1, nu1, nu3 on m2, nu2 over to xmno on m3
v1 16.28 5.75
v1 18.72 5.75
hw metal2 16.28 18.72 5.75
v1 20.28 6.33
v1 22.72 6.33
hw metal2 20.28 22.72 6.33
v1 22.28 5.67
v1 24.28 5.67
hw metal2 22.28 24.28 5.67
v1 24.72 6.33
v1 26.28 6.33
hw metal2 24.72 26.28 6.33
v2 24.28 5.67
v1 28.28 5.67
v2 28.28 5.67
hw metal3 24.28 28.28 5.67 0.3

# sources to vss
v1 18.28 5.17
vw metal2 18.28 0.5 5.17
v1 18.28 0.5
v1 28.72 5.67
vw metal2 28.72 0.5 5.67
v1 28.72 0.5
p metal1 30.79 0.3 31.02 6.325

# pedrstb drains gathered on m3 below the row
foreach {x yv} {16.72 5.17 20.72 5.67 26.72 5.67 30.28 6.0} {
    v1 $x $yv
    vw metal2 $x 3.0 $yv
    v2 $x 3.0
}
hw metal3 16.57 31.65 3.0 0.3
v2 31.5 3.0
vw metal2 31.5 3.0 [t1 17]
v2 31.5 [t1 17]
lappend stubs [list 31.5 3.0 [t1 17]]

# gates up to the tracks
foreach {x w i} {16.5 2 8 18.5 2 10 20.5 1 12 22.5 1 16 24.5 1 12 26.5 1 16 28.5 1 11 30.5 0.65 13} {
    v1h $x [ng $yn $w 1]
    vw metal2 $x [ng $yn $w 1] [t1 $i]
    v2 $x [t1 $i]
    lappend stubs [list $x [ng $yn $w 1] [t1 $i]]
}

# p row: mirror load, output inverter pfet, ramp switch, pedestal reset pull-ups
fet xmld sky130_fd_pr__pfet_01v8 4 0.15 4.0 $yp
fet xmlo sky130_fd_pr__pfet_01v8 4 0.15 6.0 $yp
fet xmep sky130_fd_pr__pfet_01v8 1 0.15 8.0 $yp
fet xmchg sky130_fd_pr__pfet_01v8 6 0.15 10.5 $yp
fet xmpe sky130_fd_pr__pfet_01v8 1 0.15 12.5 $yp
fet xmpu sky130_fd_pr__pfet_01v8 1 0.15 14.5 $yp
fet xmpd sky130_fd_pr__pfet_01v8 1 0.15 16.5 $yp
fet xmpo sky130_fd_pr__pfet_01v8 1 0.15 18.5 $yp
fet xmpr sky130_fd_pr__pfet_01v8 1 0.15 20.5 $yp
fet xmpi sky130_fd_pr__pfet_01v8 1 0.15 22.5 $yp
p nwell 1.5 26.0 24.3 34.9
foreach {x w} {4.0 4 6.0 4 8.0 1 10.5 6 12.5 1 14.5 1 16.5 1 18.5 1 20.5 1 22.5 1} {
    spare $x [pg $yp $w 1]
}

# cmpd: diode and mirror gate
p metal1 4.105 27.565 4.335 28.0
p metal1 3.855 27.565 6.145 27.795
v1h 5.0 27.68
vw metal2 5.0 [t1 0] 27.68
v2 5.0 [t1 0]

# cmpo: load drain to the output pfet gate
term 6.22 28.17 [t1 1]
p metal1 7.1 29.065 8.145 29.295
v1h 7.25 29.18
hw metal2 6.22 7.25 28.17
vw metal2 7.25 28.17 29.18
term 7.78 29.67 [t1 8]

# ramp switch gate and source
p metal1 9.6 26.565 10.645 26.795
v1h 9.75 26.68
vw metal2 9.75 [t1 9] 26.68
v2 9.75 [t1 9]
term 10.72 27.17 [t1 2]

# pull-up gates down to the tracks
foreach {x i} {12.5 13 14.5 12 16.5 16 18.5 11 20.5 8 22.5 10} {
    p metal1 [expr {$x - 0.9}] 29.065 [expr {$x + 0.145}] 29.295
    v1h [expr {$x - 0.75}] 29.18
    vw metal2 [expr {$x - 0.75}] [t1 $i] 29.18
    v2 [expr {$x - 0.75}] [t1 $i]
}

# pe1, pe2 and pedrstb
p metal1 12.605 30.27 14.395 30.5
foreach x {14.28 16.28 18.28} { v1 $x 30.33 }
hw metal2 14.28 18.28 30.33
foreach x {14.72 16.72 18.72 20.28 22.28} { v1 $x 29.67 }
hw metal2 14.72 22.28 29.67
foreach x {20.72 22.72} { v1 $x 30.33 }
hw metal2 20.72 23.6 30.33
vw metal2 23.6 [t1 17] 30.33
v2 23.6 [t1 17]

# sources to the vdd bus
foreach {x yv} {3.78 31.83 5.78 31.83 8.22 30.33 10.28 32.83 12.28 30.33} {
    v1 $x $yv
    vw metal2 $x $yv 34.25
    v1 $x 34.25
}

# ---------------------------------------------------------------
# Threshold divider and its capacitors
# ---------------------------------------------------------------

dev xrtop sky130_fd_pr__res_high_po_0p35 48.58 36.2 90 l 47 guard 0
dev xrbot sky130_fd_pr__res_high_po_0p35 48.58 37.6 90 l 47 guard 0
dev xchb sky130_fd_pr__cap_mim_m3_1 6.0 40.0 0 w 8 l 8
dev xcht sky130_fd_pr__cap_mim_m3_1 17.0 40.0 0 w 8 l 8

# vhalf: resistor ends, bottom plate of xcht, top plate of xchb
p metal1 23.1 36.075 23.4 37.725
v1 23.25 36.9
v2 23.25 36.9
hw metal3 21.5 23.4 36.9 0.4
vw metal4 6.8 9.275 38.0 0.3
# The generator brings each bottom plate up to an m4 strip at the cap's east side, so the
# link from xchb's top plate to xcht's bottom plate passes over both caps.
vw metal4 8.0 43.0 45.0 0.4
hw metal4 7.8 21.67 45.0 0.4
vw metal4 21.67 43.5 45.2 0.4

# xcht to vdd, xchb to vss
vw metal4 16.0 34.25 37.0 0.4
v3 16.0 34.25
pad metal3 16.0 34.25 0.5 0.5
v2 16.0 34.25
v1 16.0 34.25
hw metal3 0.1 1.5 40.0 0.4
v2 0.35 40.0

# divider ends to the row 2 rails
v1 73.0 36.2
vw metal2 73.0 29.24 36.2
v1 73.0 29.24
v1 73.6 37.6
vw metal2 73.6 26.52 37.6
v1 73.6 26.52

# ---------------------------------------------------------------
# Supplies
# ---------------------------------------------------------------

# analog vss and vdd buses continue the row 1 rails to the west edge
p metal1 0.1 10.64 33.0 11.12
p metal1 0.1 13.36 33.0 13.84
p metal1 28.5 26.28 33.0 26.76
p metal1 28.5 29.0 33.0 29.48

# substrate tap under the vss bus, well tap under the p row's vdd bus
p psd 1.0 10.70 27.0 11.06
p psc 1.12 10.795 26.88 10.965
p locali 1.0 10.795 27.0 10.965
p viali 1.12 10.795 26.88 10.965
p metal1 0.1 34.0 24.0 34.5
p nsd 2.0 34.08 23.8 34.42
p nsc 2.12 34.165 23.68 34.335
p locali 2.0 34.165 23.8 34.335
p viali 2.12 34.165 23.68 34.335

# straps
vw metal2 0.35 0.5 40.0
foreach yv {0.5 6.5 10.88} { v1 0.35 $yv }
vw metal2 0.85 13.6 34.25
v1 0.85 13.6
v1 0.85 34.25
vw metal2 32.1 10.88 26.52
v1 32.1 10.88
v1 32.1 26.52
vw metal2 32.6 13.6 29.24
v1 32.6 13.6
v1 32.6 29.24

# ---------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------

proc most {args} { return [tcl::mathfunc::max {*}$args] }
proc least {args} { return [tcl::mathfunc::min {*}$args] }
track 0 5.0 5.78 cmpd
track 1 4.22 $peg2 cmpo
track 2 $xnsrc 10.72 nsrc
track 3 0.0 [expr {$xwin + 7.19}] en
track 4 0.0 [expr {$xendx + 0.26}] ped_en
track 5 0.0 [expr {$xwin + 8.965}] win
track 8 7.78 [expr {$xwin + 0.235}] expired
track 9 9.75 [expr {$xpedor + 0.235}] idle_ped
track 10 18.5 [expr {$xwin + 1.61}] idle
track 11 17.75 [expr {$xpedinv + 0.905}] pedoff
# u and d run 2.6 um apart with static tracks beside u, because the 4.8 fF between them
# on neighbouring tracks made the reset timing depend on which edge came last.
track 12 13.75 [most $uout [expr {$xrst2 + 1.61}]] u
track 13 11.75 [expr {$xrst2 + 0.23}] enb
track 16 15.75 [most $dout [expr {$xrst2 + 1.15}]] d
track 15 $upout [expr {$xpedor + 1.15}] uped
track 16 [expr {$xpedor + 0.69}] $dpout dped
track 17 23.6 [expr {$xffdp + 7.19}] pedrstb

# Q_N lines, the same shape for U and D and for U_ped and D_ped
foreach c $chains qn [list $unc $dnc] i {0 2} {
    track $i [least [lindex $c 1] $qn] [most [lindex $c 2] $qn] [lindex $c 0]_nc
}
foreach c $pchains qn [list $upnc $dpnc] i {10 9} {
    track $i [least [lindex $c 2] $qn] [most [lindex $c 4] $qn] [lindex $c 0]_nc
}
# ref and div with a vdd line between them, tied to the divider's vdd end at x 73
# Side by side they had 8.4 fF between them, which moved each clock edge by the other's.
# Each starts at its first flip-flop, where its port is, so that both carry about 40 um;
# from the west edge div had 18 fF against 15 fF on ref and clocked D 34 ps after U.
track2 1 [expr {$xffu + 0.235}] [expr {$xffup + 0.235}]
track2 2 [expr {$xffu + 0.235}] [expr {$xffdp + 0.235}]
track2 3 [expr {$xffd + 0.235}] [expr {$xffdp + 0.235}]
v2 73.0 [t2 2]

# stubs that land on an m4 track go on up through via3
foreach at $via2s {
    lassign $at x yv
    foreach i $m4tracks {
        if {abs($yv - [t1 $i]) < 0.001} { v3h $x $yv }
    }
}

# spacing check of the generated routing
foreach s1 $spans {
    foreach s2 $spans {
        lassign $s1 i1 a1 b1 n1
        lassign $s2 i2 a2 b2 n2
        if {$i1 == $i2 && $n1 ne $n2 && $a1 < $b2 + 0.6 && $a2 < $b1 + 0.6} {
            puts "TRACK CLASH $s1 / $s2"
        }
    }
}
set k 0
foreach s1 $stubs {
    incr k
    foreach s2 [lrange $stubs $k end] {
        lassign $s1 x1 ya1 yb1
        lassign $s2 x2 ya2 yb2
        set lo1 [least $ya1 $yb1]; set hi1 [most $ya1 $yb1]
        set lo2 [least $ya2 $yb2]; set hi2 [most $ya2 $yb2]
        # two stubs that end on one track belong to its net
        if {abs($yb1 - $yb2) < 0.001} continue
        if {abs($x1 - $x2) < 0.45 && $lo1 < $hi2 + 0.45 && $lo2 < $hi1 + 0.45} {
            puts "STUB CLASH $s1 / $s2"
        }
    }
}

# ---------------------------------------------------------------
# Ports, in the order of the schematic
# ---------------------------------------------------------------

proc port_label {name index layer x1 y1 x2 y2} {
    b $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}
port_label vdd 1 metal1 0.1 13.36 0.6 13.84
port_label vss 2 metal1 0.1 10.64 0.6 11.12
port_label ib 3 metal3 0.0 2.85 0.3 3.15
set xr [expr {$xffu + 0.235}]
set xv [expr {$xffd + 0.235}]
port_label ref 4 metal3 [expr {$xr - 0.15}] [expr {[t2 1] - 0.15}] [expr {$xr + 0.15}] [expr {[t2 1] + 0.15}]
port_label div 5 metal3 [expr {$xv - 0.15}] [expr {[t2 3] - 0.15}] [expr {$xv + 0.15}] [expr {[t2 3] + 0.15}]
port_label en 6 metal3 0.0 [expr {[t1 3] - 0.15}] 0.3 [expr {[t1 3] + 0.15}]
port_label ped_en 7 metal3 0.0 [expr {[t1 4] - 0.15}] 0.3 [expr {[t1 4] + 0.15}]
foreach name {up upb dn dnb upp uppb dnp dnpb} k {0 1 2 3 4 5 6 7} {
    set yout [expr {9.88 - 1.38 * $k}]
    port_label $name [expr {8 + $k}] metal3 [expr {$e - 0.3}] [expr {$yout - 0.15}] $e [expr {$yout + 0.15}]
}
port_label win 16 metal3 0.0 [expr {[t1 5] - 0.15}] 0.3 [expr {[t1 5] + 0.15}]

# Save the generated devices one by one: writeall would also rewrite the kit's cells.
foreach def $generated {
    load $def
    save $def
}
load pfd
save pfd
gds write pfd.gds
quit -noprompt
