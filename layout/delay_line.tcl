set P 7.0 ;# slot pitch
set Y_BVDD 0.85; set Y_VSS 4.75
set Y_BGB 3.06; set Y_BIN 3.42; set Y_BGT 3.78 ;# buffer gap: bottom, contacts, top
set Y_GB 7.6 ;# line gap bottom, where the line nMOS diffusions end
set Y_GAP [expr {$Y_GB + 0.36}]; set Y_GT [expr {$Y_GB + 0.72}]
set Y_VBN [expr {$Y_GB - 2.275}]; set Y_VBP [expr {$Y_GT + 8.32}]; set Y_CVDD 17.2
set Y_GN 5.8; set Y_IN 7.35; set Y_GP 9.4 ;# input gate rows
set x1 3.2; set x2 4.5; set x3 6.7; set X0 8.3
# x offsets in a slot: stage a starve and switch, balance, stage b starve and switch
set XS_A 1.0; set XW_A 2.45; set XM 3.55; set XS_B 5.1; set XW_B 6.55
set W [expr {$X0 + 33*$P + 9.4}]

# coordinates in um, set through `box values` in internal units (quiet)
proc f {v} { global S; return [expr {round($v*$S)}] }
proc r {layer xa ya xb yb} {
    box values [f [expr {min($xa,$xb)}]] [f [expr {min($ya,$yb)}]] [f [expr {max($xa,$xb)}]] [f [expr {max($ya,$yb)}]]
    paint $layer
}
proc rc {layer x y w h} { r $layer [expr {$x-$w/2.}] [expr {$y-$h/2.}] [expr {$x+$w/2.}] [expr {$y+$h/2.}] }
# via1 on a vertical strip (tall pads) or a horizontal jog (wide pads)
proc v1 {x y {o v}} {
    if {$o eq "v"} { set w 0.26; set h 0.32 } else { set w 0.32; set h 0.26 }
    rc metal1 $x $y $w $h; rc metal2 $x $y $w $h; rc via1 $x $y 0.26 0.26
}
proc v2 {x y} { rc metal2 $x $y 0.28 0.37; rc metal3 $x $y 0.33 0.33; rc via2 $x $y 0.28 0.28 }
proc v12 {x y {o v}} { v1 $x $y $o; v2 $x $y }
proc hw {layer y xa xb w} { r $layer $xa [expr {$y-$w/2.}] $xb [expr {$y+$w/2.}] }
proc vw {layer x ya yb w} { r $layer [expr {$x-$w/2.}] $ya [expr {$x+$w/2.}] $yb }
# poly contact with its li landing, and an mcon up to metal1 where asked
proc pcon {x y {m1 0}} {
    rc poly $x $y 0.27 0.33; rc polycont $x $y 0.17 0.17; rc locali $x $y 0.17 0.33
    if {$m1} { rc mcon $x $y 0.17 0.17; rc metal1 $x $y 0.29 0.29 }
}

# Devices: key -> type w l nf topc botc, and a last 0 where the strips stay on li. Placed by
# the centre of their diffusion.
array set DEV {
  starve_p {p 8 0.5 1 1 0}      switch_p {p 0.42 0.2 1 0 0 0}
  switch_n {n 0.42 0.15 1 0 0 0}  starve_n {n 2 1 1 0 1}
  bal2_p {p 0.84 0.25 1 0 0 0}  bal2_n {n 0.84 0.25 1 0 0 0}
  nand_p {p 0.42 0.2 1 0 1}     nand_n {n 0.84 0.15 1 1 0}
  and_p {p 0.84 0.2 1 0 1}      and_n {n 0.42 0.15 1 1 0}
  first_p {p 0.42 0.25 1 0 0 0} first_n {n 0.42 0.25 1 0 0 0}
  drive_p {p 0.84 0.2 1 0 0}    drive_n {n 0.42 0.15 1 0 0}
  load_p {p 0.84 0.15 1 0 0}    load_n {n 0.55 0.15 1 0 0}
}
array set CELL {}
foreach key [array names DEV] {
    lassign $DEV($key) t w l nf tc bc metal
    if {$metal eq ""} { set metal 1 }
    set via [expr {$metal ? 100 : 0}]
    set CELL($key) [magic::gencell_makecell sky130::sky130_fd_pr__${t}fet_01v8 \
        w $w l $l nf $nf guard 0 topc $tc botc $bc viasrc $via viadrn $via]
}
# strip offset and half width from the diffusion centre
proc so {key} { global DEV; return [expr {[lindex $DEV($key) 2]/2. + 0.145}] }
proc hw_ {key} { global DEV; return [expr {[lindex $DEV($key) 1]/2.}] }

# start from an empty cell, whatever an earlier run left in the working directory
file delete -force delay_line.mag
load delay_line
box 0um 0um 1um 1um
set S [lindex [box values] 2] ;# internal units per um
proc place {key x y} {
    global DEV CELL
    lassign $DEV($key) t w l nf tc bc
    set off [expr {$t eq "p" ? 0.18 : 0.155}]
    if {$tc} { set off [expr {-$off}] } elseif {!$bc} { set off 0 }
    box values [f $x] [f [expr {$y - $off}]] [f $x] [f [expr {$y - $off}]]
    getcell $CELL($key) child 0 0
}
# strip of a device to a rail: m1 from the strip end to the rail edge
proc torail {key x y side railedge} {
    set sx [expr {$x + $side*[so $key]}]
    if {$railedge > $y} { vw metal1 $sx $y $railedge 0.23 } else { vw metal1 $sx $railedge $y 0.23 }
}
# the same on li, down to the rail's own li
proc torail_li {key x y side yrail} {
    vw locali [expr {$x + $side*[so $key]}] $y $yrail 0.17
}
# gate line between a pMOS and an nMOS of one column, with a jog to a landing dx away at y
proc gateline {pkey nkey x yp yn yj dx} {
    set wp [hw_ $pkey]; set wn [hw_ $nkey]
    # gate pads start 0.16 (nMOS) or 0.205 (pMOS) beyond the diffusion
    if {$yp > $yn} {
        set ya [expr {$yn + $wn + 0.16}]; set yb [expr {$yp - $wp - 0.205}]
    } else {
        set ya [expr {$yp + $wp + 0.205}]; set yb [expr {$yn - $wn - 0.16}]
    }
    vw metal1 $x $ya $yb 0.29
    hw metal1 $yj $x [expr {$x + $dx}] 0.26
}
# poly gate shared by a pMOS and an nMOS of one column, drawn at the narrower length
proc polygate {pkey nkey x yp yn} {
    set l [expr {min([lindex $::DEV($pkey) 2], [lindex $::DEV($nkey) 2])}]
    if {$yp > $yn} {
        vw poly $x [expr {$yn + [hw_ $nkey]}] [expr {$yp - [hw_ $pkey]}] $l
    } else {
        vw poly $x [expr {$yp + [hw_ $pkey]}] [expr {$yn - [hw_ $nkey]}] $l
    }
}

set CVB [expr {$Y_CVDD - 0.25}]; set VST [expr {$Y_VSS + 0.25}]
set VSB [expr {$Y_VSS - 0.25}]; set BVT [expr {$Y_BVDD + 0.25}]

# LINE STAGE
# The switch pair shares one poly gate, contacted once in the line gap. The contact sits left
# of the gate, clear of the output on the right strips, and the starving gates are contacted
# on the far side of their rows, so the gap holds only the node wires.
proc stage {xS xW {m1 0}} {
    global Y_GB Y_GT Y_GAP CVB VST
    set ycp [expr {$Y_GT + 4.0}]; set ycn [expr {$Y_GB - 1.0}]
    set ysp [expr {$Y_GT + 0.21}]; set ysn [expr {$Y_GB - 0.21}]
    place starve_p $xS $ycp; place switch_p $xW $ysp
    place starve_n $xS $ycn; place switch_n $xW $ysn
    # vdd and vss: left strips, stepped out past the gate pads
    vw metal1 [expr {$xS - 0.625}] [expr {$ycp + 3.7}] $CVB 0.23
    vw metal1 [expr {$xS - 0.875}] $VST [expr {$ycn - 0.7}] 0.23
    # vbp and vbn: gate pads on the far side from the gap, up to the straps
    v1 $xS [expr {$ycp + 4.32}] h
    v12 $xS [expr {$ycn - 1.275}] h
    # pull_up and pull_down: right strips to the switch left strips, away from the gap
    r locali [expr {$xS+0.31}] [expr {$ysp+0.04}] [expr {$xW-0.16}] [expr {$ysp+0.21}]
    r locali [expr {$xS+0.56}] [expr {$ysn-0.21}] [expr {$xW-0.135}] [expr {$ysn-0.04}]
    # input: shared gate, widened to the contact on its left
    vw poly $xW [expr {$Y_GB+0.1}] $Y_GT 0.2
    r poly [expr {$xW-0.435}] [expr {$Y_GAP-0.165}] [expr {$xW+0.1}] [expr {$Y_GAP+0.165}]
    pcon [expr {$xW-0.3}] $Y_GAP $m1
    # output: right strips joined on li across the gap
    r locali [expr {$xW+0.135}] [expr {$ysn-0.21}] [expr {$xW+0.33}] [expr {$ysp+0.21}]
}
proc balance2 {xM} {
    global Y_GB Y_GT Y_GAP CVB VST
    set yp [expr {$Y_GT + 0.42}]; set yn [expr {$Y_GB - 0.42}]
    place bal2_p $xM $yp; place bal2_n $xM $yn
    foreach s {-1 1} {
        torail_li bal2_p $xM [expr {$yp+0.42}] $s $::Y_CVDD
        torail_li bal2_n $xM [expr {$yn-0.42}] $s $::Y_VSS
    }
    polygate bal2_p bal2_n $xM $yp $yn
    pcon $xM $Y_GAP
}
# TAP BUFFERS
# pMOS under nMOS, every column ending on the buffer gap with one poly gate across it
proc bcol {pkey nkey x} {
    global Y_BGB Y_BGT Y_BIN BVT VSB
    set yp [expr {$Y_BGB - [hw_ $pkey]}]; set yn [expr {$Y_BGT + [hw_ $nkey]}]
    place $pkey $x $yp; place $nkey $x $yn
    return [list $yp $yn]
}
proc bgate {pkey nkey x s} {
    global Y_BGB Y_BGT Y_BIN
    set lp [lindex $::DEV($pkey) 2]; set ln [lindex $::DEV($nkey) 2]
    vw poly $x $Y_BGB [expr {$Y_BGT - 0.1}] $lp
    vw poly $x $Y_BGB $Y_BGT $ln
    r poly [expr {$x - $s*$lp/2.}] [expr {$Y_BIN-0.165}] [expr {$x+$s*0.435}] [expr {$Y_BIN+0.165}]
    pcon [expr {$x+$s*0.3}] $Y_BIN [expr {$pkey eq "load_p"}]
}
# strips of a column on side s to both rails
proc brails {pkey nkey x s} {
    global Y_BGB Y_BGT BVT VSB Y_BVDD Y_VSS
    if {[lindex $::DEV($pkey) 6] eq "0"} {
        torail_li $pkey $x [expr {$Y_BGB - 2*[hw_ $pkey]}] $s $Y_BVDD
        torail_li $nkey $x [expr {$Y_BGT + 2*[hw_ $nkey]}] $s $Y_VSS
        return
    }
    torail $pkey $x [expr {$Y_BGB - 2*[hw_ $pkey]}] $s $BVT
    torail $nkey $x [expr {$Y_BGT + 2*[hw_ $nkey]}] $s $VSB
}
# first stage strips on side s joined across the gap on li, on to the drive contact at xc
proc lijoin {x s xc} {
    global Y_BGB Y_BGT Y_BIN
    set xs [expr {$x + $s*0.27}]
    r locali [expr {$xs-0.085}] [expr {$Y_BGB-0.21}] [expr {$xs+0.085}] [expr {$Y_BGT+0.21}]
    hw locali $Y_BIN $xs $xc 0.17
}
# strips of a column on side s joined across the gap on m1
proc bjoin {pkey nkey x s} {
    global Y_BGB Y_BGT
    set xp [expr {$x + $s*[so $pkey]}]; set xn [expr {$x + $s*[so $nkey]}]
    r metal1 [expr {min($xp,$xn)-0.115}] [expr {$Y_BGB - [hw_ $pkey]}] [expr {max($xp,$xn)+0.115}] [expr {$Y_BGT + [hw_ $nkey]}]
    return $xp
}
# drive stage at xD, its input contact facing the first stage (side -s), output on side s
proc drive {xD s {stack 1}} {
    global Y_BIN
    lassign [bcol drive_p drive_n $xD] yp yn
    brails drive_p drive_n $xD [expr {-$s}]
    bgate drive_p drive_n $xD [expr {-$s}]
    set xo [bjoin drive_p drive_n $xD $s]
    if {$stack} { v12 $xo $yp }
    return [list $xo $yp]
}
proc pin {name layer xa ya xb yb} {
    r $layer $xa $ya $xb $yb
    label $name c $layer
    port make
}

# RAILS, WELLS AND BIAS STRAPS
foreach {yc kind} [list $Y_BVDD n $Y_VSS p $Y_CVDD n] {
    hw metal1 $yc 0.2 [expr {$W-0.2}] 0.5
    hw ${kind}subdiff $yc 0.4 [expr {$W-0.4}] 0.29
    hw ${kind}subdiffcont $yc 0.52 [expr {$W-0.52}] 0.17
    hw locali $yc 0.44 [expr {$W-0.44}] 0.17
    hw mcon $yc 0.7 [expr {$W-0.7}] 0.17
}
r nwell 0 0.3 $W [expr {$Y_BGB+0.35}]
r nwell 0 [expr {$Y_GB+0.38}] $W [expr {$Y_CVDD+0.55}]
set XSTRAP0 [expr {$X0 - 0.2}]; set XSTRAP1 [expr {$W - 2.0}]
hw metal2 $Y_VBP $XSTRAP0 $XSTRAP1 0.3
hw metal3 $Y_VBN $XSTRAP0 $XSTRAP1 0.4
# vdd ties at both ends
foreach xt [list 0.6 [expr {$W-0.6}]] {
    v12 $xt $Y_BVDD; v12 $xt $Y_CVDD; vw metal3 $xt $Y_BVDD $Y_CVDD 0.33
}

# INPUT GATE
place nand_p $x1 $Y_GP; place nand_p $x2 $Y_GP
place nand_n $x1 $Y_GN; place nand_n $x2 $Y_GN
place and_p $x3 $Y_GP; place and_n $x3 $Y_GN
torail nand_p $x1 [expr {$Y_GP+0.21}] -1 $CVB
torail nand_p $x2 [expr {$Y_GP+0.21}] 1 $CVB
torail nand_n $x2 [expr {$Y_GN-0.42}] 1 $VST
torail and_p $x3 [expr {$Y_GP+0.42}] -1 $CVB
torail and_n $x3 [expr {$Y_GN-0.21}] -1 $VST
hw metal1 $Y_GP [expr {$x1+0.245}] [expr {$x2-0.245}] 0.2   ;# gate_b, pMOS side
hw metal1 $Y_GN [expr {$x1+0.22}] [expr {$x2-0.22}] 0.2     ;# nand_mid
# gate_b: nMOS strip up, across to the AND input
v1 [expr {$x1-0.22}] $Y_GN; v1 [expr {$x1+0.245}] $Y_GP
vw metal2 [expr {$x1-0.22}] $Y_GN $Y_GP 0.26
hw metal2 $Y_GP [expr {$x1-0.22}] [expr {$x3-0.65}] 0.26
vw metal2 [expr {$x3-0.65}] $Y_IN $Y_GP 0.26
gateline and_p and_n $x3 $Y_GP $Y_GN $Y_IN -0.65
v1 [expr {$x3-0.65}] $Y_IN h
# in and line_en gates, down to pins at the bottom edge
gateline nand_p nand_n $x1 $Y_GP $Y_GN $Y_IN -0.9
gateline nand_p nand_n $x2 $Y_GP $Y_GN $Y_IN 0.9
foreach {xp name} [list [expr {$x1-0.9}] in [expr {$x2+0.9}] line_en] {
    v12 $xp $Y_IN h
    vw metal3 $xp 0 $Y_IN 0.33
    pin $name metal3 [expr {$xp-0.165}] 0 [expr {$xp+0.165}] 0.4
}
# AND output (gate) to the input dummy's first stage, on m2 above the line gap
v1 [expr {$x3+0.245}] $Y_GP; v1 [expr {$x3+0.22}] $Y_GN
vw metal2 [expr {$x3+0.235}] $Y_GN $Y_GP 0.26
set xg [expr {$X0+$XW_A-0.3}]
hw metal2 $Y_GAP [expr {$x3+0.235}] $xg 0.26
v1 $xg $Y_GAP h

# LEAD, 32 ELEMENTS, TRAIL
set auxout {0 ref 8 t8 24 t24 32 fb}
for {set j 0} {$j <= 33} {incr j} {
    set xa [expr {$X0 + $j*$P}]
    stage [expr {$xa+$XS_A}] [expr {$xa+$XW_A}] [expr {$j == 0}]
    balance2 [expr {$xa+$XM}]
    stage [expr {$xa+$XS_B}] [expr {$xa+$XW_B}]
    # middle node: stage a out to the balance and stage b inputs
    hw locali $Y_GAP [expr {$xa+$XW_A+0.135}] [expr {$xa+$XW_B-0.3}] 0.17
    if {$j > 32} continue
    # node j: on to the next slot's stage a, and down to its buffers
    set xn [expr {$xa+$XW_B+0.22}]
    hw locali $Y_GAP [expr {$xa+$XW_B+0.135}] [expr {$xa+$P+$XW_A-0.3}] 0.17
    rc mcon $xn [expr {$Y_GB-0.21}] 0.17 0.17
    v1 $xn [expr {$Y_GB-0.21}]
    vw metal2 $xn $Y_BIN [expr {$Y_GB-0.21}] 0.26
    # The mux buffer input (left) and the aux buffer or aux balance input (right) share one
    # strip, one poly gate and one contact, right under the node.
    set xl [expr {$xn-0.27}]; set xr [expr {$xn+0.27}]
    bcol first_p first_n $xl; bcol first_p first_n $xr
    brails first_p first_n $xl 1
    vw poly $xl $Y_BGB $Y_BGT 0.25; vw poly $xr $Y_BGB $Y_BGT 0.25
    r poly [expr {$xn-0.395}] [expr {$Y_BIN-0.165}] [expr {$xn+0.395}] [expr {$Y_BIN+0.165}]
    pcon $xn $Y_BIN 1
    v1 $xn $Y_BIN
    lijoin $xl -1 [expr {$xn-1.1}]
    lassign [drive [expr {$xn-1.4}] -1 [expr {$j < 32}]] xt yt
    if {$j < 32} {
        vw metal3 $xt 0 $yt 0.33
        pin tap$j metal3 [expr {$xt-0.165}] 0 [expr {$xt+0.165}] 0.4
    } else {
        # mux_dummy: on m1 across the gap to the load beside it
        set xL [expr {$xn-2.6}]
        bcol load_p load_n $xL
        foreach s {-1 1} { brails load_p load_n $xL $s }
        bgate load_p load_n $xL 1
        hw metal1 $Y_BIN [expr {$xL+0.3}] $xt 0.23
    }
    if {[dict exists $auxout $j]} {
        lijoin $xr 1 [expr {$xn+1.1}]
        lassign [drive [expr {$xn+1.4}] 1] xt yt
        vw metal3 $xt 0 $yt 0.33
        pin [dict get $auxout $j] metal3 [expr {$xt-0.165}] 0 [expr {$xt+0.165}] 0.4
    } else {
        brails first_p first_n $xr 1
    }
}

# SUPPLY AND BIAS PORTS
pin vdd metal1 2.0 [expr {$Y_CVDD-0.25}] 2.6 [expr {$Y_CVDD+0.25}]
pin vss metal1 2.0 [expr {$Y_VSS-0.25}] 2.6 [expr {$Y_VSS+0.25}]
pin vbp metal2 $XSTRAP0 [expr {$Y_VBP-0.15}] [expr {$XSTRAP0+0.6}] [expr {$Y_VBP+0.15}]
pin vbn metal3 $XSTRAP0 [expr {$Y_VBN-0.2}] [expr {$XSTRAP0+0.6}] [expr {$Y_VBN+0.2}]

select top cell
lassign [box values] bx0 by0 bx1 by1
puts [format "delay_line size: %.3f x %.3f um" [expr {($bx1-$bx0)/double($S)}] [expr {($by1-$by0)/double($S)}]]
save delay_line
gds write delay_line
quit -noprompt
