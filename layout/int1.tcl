# LOISA int1: the first integrator, drawn with the kit's device generators (Magic, batch).
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/int1.tcl
# Writes build/lay/mag/*.mag and build/lay/int1_raw.gds (layout/fix_gds.py adds EXTBlock after).
# Floorplan (um, x = 0 is the axis of symmetry; P side at x < 0, N side its mirror):
#   R_in      8 rppd units in a row above the C1 arrays: dummy, RI3, RI2, RI1 | RI1, RI2, RI3, dummy
#   C1        4 parallel units of 43.18 um a side (one MIM is at most 5625 um^2, 75 x 75 um), a
#             2x2 array a side with MIM dummies on its outer side and top; Metal5 bottom plate (fb),
#             TopMetal1 top plate (vg) in one sheet
#   trim      B2, B1, B0 below C1, bottom plates joined to C1's; each top plate on a TopMetal1 tab
#             down to its switch
#   switches  row at the bottom: RS, S2, S1, S0 a side, sources on one Metal3 vg line; gates on
#             Metal4 lines across both sides
#   gates     enable and trim gates in two rows in the centre, under and over the gate lines
# First cut: op-amp 1 (int1_oa) is not drawn yet; cell int1_part holds the rest and is checked
# against layout/int1_part.sp; the top cell int1 holds int1_part and int1's port labels.

set root [file normalize [file dirname [info script]]/..]
set out  $root/build/lay
file delete -force $out/mag
file mkdir $out/mag
cd $out/mag

proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc R {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { set t $x0; set x0 $x1; set x1 $t }
    if {$y0 > $y1} { set t $y0; set y0 $y1; set y1 $t }
    box values [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    paint $layer
}
# paint on the P side and its mirror on the N side
proc RM {layer x0 y0 x1 y1} { R $layer $x0 $y0 $x1 $y1; R $layer [expr {-$x0}] $y0 [expr {-$x1}] $y1 }

# one via centred at (x, y): contact c and landing pads p on both metals (enclosure rules V*.c1, M*.c1)
array set VIA {1 {via1 metal1 metal2 0.26 0.40} 2 {via2 metal2 metal3 0.26 0.40}
               3 {via3 metal3 metal4 0.26 0.40} 4 {via4 metal4 metal5 0.26 0.40}
               5 {via5 metal5 metal6 0.90 2.00}}
proc via {k x y} {
    global VIA
    lassign $VIA($k) v lo hi c p
    set q [expr {$k == 5 ? 1.10 : $p}]
    R $lo [expr {$x - $q/2}] [expr {$y - $q/2}] [expr {$x + $q/2}] [expr {$y + $q/2}]
    R $hi [expr {$x - $p/2}] [expr {$y - $p/2}] [expr {$x + $p/2}] [expr {$y + $p/2}]
    R $v  [expr {$x - $c/2}] [expr {$y - $c/2}] [expr {$x + $c/2}] [expr {$y + $c/2}]
}
# a via stack from metal `from` up to metal `to` (1..6) at (x, y)
proc stack {x y from to} { for {set k $from} {$k < $to} {incr k} { via $k $x $y } }
proc stackM {x y from to} { stack $x $y $from $to; stack [expr {-$x}] $y $from $to }

set PINS {}
proc pin {name layer x y} {
    global PINS
    lappend PINS [list $name $layer $x $y]
    box values [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}

# ---------------------------------------------------------------- generators
proc place {x y} { box values [g $x]um [g $y]um [g $x]um [g $y]um }
proc cap {name w x y} { place $x $y; magic::gencell sg13g2::cap_cmim $name w $w l $w nx 1 ny 1 wmax 75 lmax 75 }
proc res {name w l x y} { place $x $y; magic::gencell sg13g2::rppd $name w $w l $l m 1 nx 1 bar 0 }

# NMOS of nf fingers (w per finger), gate contacts on top only, at lower-left (x, y). Wires:
# sources (odd strips) to a Metal3 bar low on the strips, drains (even strips) to one high on
# them, gates joined by Metal1 and Metal2 bars over their pads. Returns {xl xr ys yd yg}: the bars' ends
# and heights.
proc nfet {name w l nf x y} {
    place $x $y
    magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf $nf m 1 topc 1 botc 0
    set p  [expr {$l + 0.38}]
    set db [expr {$y + 0.18}]
    set dt [expr {$db + $w}]
    set ys [expr {$db + 0.33}]
    set yd [expr {$dt - 0.33}]
    set yg [expr {$dt + 0.22}]
    set x0 [expr {$x + 0.15}]
    set xn [expr {$x0 + $nf * $p}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x0 + $i * $p}]
        set yy [expr {$i % 2 ? $ys : $yd}]
        R via2 [expr {$xs - 0.1}] [expr {$yy - 0.1}] [expr {$xs + 0.1}] [expr {$yy + 0.1}]
    }
    R metal3 [expr {$x0 - 0.1}] [expr {$ys - 0.15}] [expr {$xn + 0.1}] [expr {$ys + 0.15}]
    R metal3 [expr {$x0 - 0.1}] [expr {$yd - 0.15}] [expr {$xn + 0.1}] [expr {$yd + 0.15}]
    R metal2 [expr {$x0 + $p/2 - 0.1}] [expr {$yg - 0.145}] [expr {$xn - $p/2 + 0.1}] [expr {$yg + 0.145}]
    # the pads' own Metal1 is 0.08 um apart at l = 0.13 um (M1.b): join it too
    R metal1 [expr {$x0 + $p/2 - 0.215}] [expr {$yg - 0.105}] [expr {$xn - $p/2 + 0.215}] [expr {$yg + 0.105}]
    return [list $x0 $xn $ys $yd $yg]
}

# ================================================================ cell int1_part
load int1_part -silent
box values 0um 0um 0um 0um

# ---- C1: 2x2 units of 43.18 um a side (11.2 pF in parallel), gap 2.4 um
set cw 43.18 ; set cc [expr {$cw + 1.2}] ; set cg 2.4
set c1x1 -16.0 ; set c1x0 [expr {$c1x1 - 2*$cc - $cg}]
set c1y0 80.0  ; set c1y1 [expr {$c1y0 + 2*$cc + $cg}]
foreach {s sx} {P 1 N -1} {
    foreach i {0 1} {
        foreach j {0 1} {
            set x [expr {$c1x0 + $i * ($cc + $cg)}]
            if {$sx < 0} { set x [expr {-$x - $cc}] }
            cap xc1$s$i$j $cw $x [expr {$c1y0 + $j * ($cc + $cg)}]
        }
    }
}
# bottom plate (fb) in one Metal5 piece, top plate (vg) in one TopMetal1 sheet, flush with the plates
RM metal5 $c1x0 $c1y0 $c1x1 $c1y1
RM metal6 [expr {$c1x0 + 0.8}] [expr {$c1y0 + 0.8}] [expr {$c1x1 - 0.8}] [expr {$c1y1 - 0.8}]

# dummies: a unit-long MIM strip (8 um) beside each outer edge unit (outer side and top), its top
# plate shorted to its bottom plate through a TopVia1 outside the MIM, all on vss (on fb, as first
# drawn, they put 27.5 fF more on each op-amp output)
set dw 8.0 ; set dc [expr {$dw + 1.2}]
proc capwl {name w l x y} { place $x $y; magic::gencell sg13g2::cap_cmim $name w $w l $l nx 1 ny 1 wmax 75 lmax 75 }
set dx0 [expr {$c1x0 - $cg - $dc}]
set dy0 [expr {$c1y1 + $cg}]
set dy1 [expr {$dy0 + $dc}]
foreach j {0 1} {
    set y [expr {$c1y0 + $j * ($cc + $cg)}]
    capwl xd1P$j $dw $cw $dx0 $y
    capwl xd1N$j $dw $cw [expr {-$dx0 - $dc}] $y
    RM metal6 [expr {$dx0 - 3.0}] [expr {$y + 0.8}] [expr {$dx0 + 0.8}] [expr {$y + $cc - 0.8}]
    RM metal5 [expr {$dx0 - 3.0}] $y $dx0 [expr {$y + $cc}]
    stackM [expr {$dx0 - 1.5}] [expr {$y + $cc / 2.0}] 5 6
}
foreach i {0 1} {
    set x [expr {$c1x0 + $i * ($cc + $cg)}]
    capwl xd2P$i $cw $dw $x $dy0
    capwl xd2N$i $cw $dw [expr {-$x - $cc}] $dy0
    RM metal6 [expr {$x + 0.8}] [expr {$dy1 - 0.8}] [expr {$x + $cc - 0.8}] [expr {$dy1 + 3.0}]
    RM metal5 $x $dy1 [expr {$x + $cc}] [expr {$dy1 + 3.0}]
    stackM [expr {$x + $cc / 2.0}] [expr {$dy1 + 1.5}] 5 6
}
# their Metal5 joined round the array's outer corner, down to the switches' vss tap on Metal2
RM metal5 [expr {$dx0 - 3.0}] $c1y0 $dx0 [expr {$dy1 + 3.0}]
RM metal5 [expr {$dx0 - 3.0}] $dy1 $c1x1 [expr {$dy1 + 3.0}]
set xdv [expr {$dx0 - 1.5}]
stackM $xdv [expr {$c1y0 + 1.0}] 1 5
RM metal2 [expr {$xdv - 0.15}] 2.2 [expr {$xdv + 0.15}] [expr {$c1y0 + 1.0}]
stackM $xdv 2.2 1 2

# ---- trim caps B2, B1, B0 (0.91 pF per LSB), top edges aligned 4 um under C1, gap 4 um
set ty1 [expr {$c1y0 - 4.0}]
set tx $c1x1
foreach {b w} {0 24.58 1 34.78 2 49.21} {
    set c [expr {$w + 1.2}]
    set x0 [expr {$tx - $c}]
    cap xb${b}P $w $x0 [expr {$ty1 - $c}]
    cap xb${b}N $w [expr {-$tx}] [expr {$ty1 - $c}]
    set TB($b) [list $x0 $tx [expr {$ty1 - $c}]]
    set tx [expr {$x0 - 4.0}]
}
set tx0 [lindex $TB(2) 0]
# join the trim caps' bottom plates to C1's (under C1 only: the dummies beside it are on vss)
RM metal5 $c1x0 [expr {$ty1 - 1.0}] $c1x1 $c1y0

# ---- switches: RS (reset, 36u), S2 (40u), S1 (20u), S0 (10u); fingers of 5u (4.5u for RS)
set sy 4.0
set ytab 19.0
# S_b sits under its cap's top-plate tab (the plate's inner edge), the tab comes down to ytab
foreach {b nf} {0 2 1 4 2 8} {
    lassign $TB($b) x0 x1 y0
    set xt [expr {$x1 - 0.8 - 1.0}]
    set xd [expr {$xt - 0.4 - $nf * 0.51 / 2.0}]
    set SW($b) [nfet xs${b}P 5 0.13 $nf $xd $sy]
    nfet xs${b}N 5 0.13 $nf [expr {-$xd - 0.30 - $nf * 0.51}] $sy
    # tab: TopMetal1 flush with the plate's inner edge, 2 um wide, down to ytab
    RM metal6 [expr {$x1 - 0.8 - 2.0}] [expr {$ytab - 1.0}] [expr {$x1 - 0.8}] [expr {$y0 + 0.8}]
    stackM $xt $ytab 3 6
    # drain bar up to the stack on Metal3
    lassign $SW($b) xl xr ys yd yg
    RM metal3 [expr {$xt - 0.15}] $yd [expr {$xt + 0.15}] $ytab
}

# reset switch RS (vg to fb), under B2's outer half; its drain reaches the bottom plate on Metal5
set xrs [expr {$tx0 + 4.0}]
set RSW [nfet xrsP 4.5 0.13 8 $xrs $sy]
nfet xrsN 4.5 0.13 8 [expr {-$xrs - 0.30 - 8 * 0.51}] $sy
lassign $RSW xl xr ys yd yg
set yrsd $yd
set xfb [expr {($xl + $xr) / 2.0 + 0.255}]
set yb2 [lindex $TB(2) 2]
RM metal3 [expr {$xfb - 0.15}] $yd [expr {$xfb + 0.15}] [expr {$yb2 - 2.0}]
stackM $xfb [expr {$yb2 - 2.0}] 3 5
RM metal5 [expr {$xfb - 0.55}] [expr {$yb2 - 2.5}] [expr {$xfb + 0.55}] [expr {$yb2 + 0.5}]

# vg: one Metal3 line under the switches' sources, up the inner side (x = -14) to C1's sheet and R_in
set xvg -14.0
RM metal3 [expr {$xl - 0.1}] [expr {$ys - 0.15}] [expr {$xvg + 0.15}] [expr {$ys + 0.15}]

# gates: each gate bar runs 1 um out of its device, up on Metal2 to a Metal4 line across both sides
set gy 12.0
foreach {sw net} {0 ct0 1 ct1 2 ct2 rs rstg} {
    if {$sw eq "rs"} { set d $RSW } else { set d $SW($sw) }
    lassign $d xl xr ys yd yg
    set xg [expr {$xl - 1.0}]
    RM metal2 $xg [expr {$yg - 0.145}] [expr {$xl + 0.4}] [expr {$yg + 0.145}]
    RM metal2 [expr {$xg - 0.1}] [expr {$yg - 0.145}] [expr {$xg + 0.1}] $gy
    stackM $xg $gy 2 4
    R metal4 $xg [expr {$gy - 0.15}] [expr {-$xg}] [expr {$gy + 0.15}]
    set BUS($net) $gy
    set gy [expr {$gy + 1.0}]
}

# ---- C1's top plate (vg): a tab inwards from the sheet's top corner, flush with its top edge, a stack down to Metal3
set yct [expr {$c1y1 - 1.8}]
set xct -14.3
RM metal6 [expr {$c1x1 - 0.8}] [expr {$yct - 1.0}] [expr {$xct + 1.0}] [expr {$yct + 1.0}]
stackM $xct $yct 3 6
RM metal3 $xct [expr {$yct - 0.15}] $xvg [expr {$yct + 0.15}]

# ---- R_in: 8 rppd units at a 3.04 um pitch, centred on the axis; each unit's guard ring is vss
set rp 3.04
set ry 177.0
set rl 32.16
for {set i 0} {$i < 8} {incr i} {
    set cx [expr {($i - 3.5) * $rp}]
    res xr$i 1 $rl [expr {$cx - 1.06}] $ry
    set RX($i) $cx
}
set cy [expr {$ry + 17.07}]
set yr1 [expr {$cy + 16.36}]
set yr2 [expr {$cy - 16.36}]
# rings joined by Metal1 along their top edge (vss)
R metal1 [expr {$RX(0) - 1.21}] [expr {$cy + 16.99}] [expr {$RX(7) + 1.21}] [expr {$cy + 17.30}]
pin vss metal1 0 [expr {$cy + 17.15}]
# dummies (units 0 and 7): both ends to their own ring
foreach i {0 7} {
    R metal1 [expr {$RX($i) - 0.2}] [expr {$cy + 16.3}] [expr {$RX($i) + 0.2}] [expr {$cy + 17.1}]
    R metal1 [expr {$RX($i) - 0.2}] [expr {$cy - 17.1}] [expr {$RX($i) + 0.2}] [expr {$cy - 16.3}]
}
# series chain a side: RI1 (unit 3 / 4) from the input at its top, RI2 (2 / 5), RI3 (1 / 6) down to vg
RM metal2 $RX(1) [expr {$yr1 - 0.185}] $RX(2) [expr {$yr1 + 0.185}]
RM metal2 $RX(2) [expr {$yr2 - 0.185}] $RX(3) [expr {$yr2 + 0.185}]
stackM $RX(1) $yr2 2 3
RM metal3 $xvg [expr {$yr2 - 0.15}] $RX(1) [expr {$yr2 + 0.15}]
RM metal3 [expr {$xvg - 0.15}] [expr {[lindex $RSW 2] - 0.15}] [expr {$xvg + 0.15}] [expr {$yr2 + 0.15}]
pin vinp metal2 $RX(3) $yr1
pin vinn metal2 $RX(4) $yr1
pin vgp metal3 $xvg [expr {$c1y0 - 10.0}]
pin vgn metal3 [expr {-$xvg}] [expr {$c1y0 - 10.0}]
pin fbn metal3 $xfb [expr {$yrsd + 1.0}]
pin fbp metal3 [expr {-$xfb}] [expr {$yrsd + 1.0}]

# ---- substrate tap under the switch row (vss)
set xt0 [expr {$tx0 + 1.0}]
R psubdiff $xt0 1.8 [expr {-$xt0}] 2.6
R psubdiffcont [expr {$xt0 + 0.1}] 2.07 [expr {-$xt0 - 0.1}] 2.33
R metal1 $xt0 1.9 [expr {-$xt0}] 2.5
pin vss metal1 0 2.2

# ---- enable and trim gates (int1_inv, int1_invx, int1_nor2), two rows in the centre: row B under
# the gate bus (on the switches' vss tap), row A above it. A column is an NMOS (gate contact on top)
# under a PMOS (gate contact below) with their gates joined by Metal1; its output runs on a Metal2
# lane 1.2 um right of the column; nets between columns on Metal3 tracks between the N and P rows.
proc ndev {name w x y} {
    place $x $y
    magic::gencell sg13g2::sg13_lv_nmos $name w $w l 0.13 nf 1 m 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
}
proc pdev {name w x y} {
    place [expr {$x - 0.31}] $y
    magic::gencell sg13g2::sg13_lv_pmos $name w $w l 0.13 nf 1 m 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
}
set PITCH 2.5
# one column at x in the row at y0: devices, joined gates; returns {xl xr yn yp} (strips, contact heights)
proc column {name wn wp x y0} {
    ndev ${name}n $wn $x [expr {$y0 + 1.2}]
    pdev ${name}p $wp $x [expr {$y0 + 5.6}]
    set gn [expr {$y0 + 1.38 + $wn + 0.22}]
    set gp [expr {$y0 + 5.75}]
    R metal1 [expr {$x + 0.275}] [expr {$gn - 0.08}] [expr {$x + 0.535}] [expr {$gp + 0.08}]
    # strips' Metal1 over the whole contact length
    set n0 [expr {$y0 + 1.38 + 0.07}] ; set n1 [expr {$y0 + 1.38 + $wn - 0.07}]
    set p0 [expr {$y0 + 5.97 + 0.07}] ; set p1 [expr {$y0 + 5.97 + $wp - 0.07}]
    foreach xs [list [expr {$x + 0.15}] [expr {$x + 0.66}]] {
        R metal1 [expr {$xs - 0.13}] $n0 [expr {$xs + 0.13}] $n1
        R metal1 [expr {$xs - 0.13}] $p0 [expr {$xs + 0.13}] $p1
    }
    return [list [expr {$x + 0.15}] [expr {$x + 0.66}] [expr {($n0 + $n1) / 2.0}] [expr {($p0 + $p1) / 2.0}]]
}
proc tovss {xs yc y0} { R metal1 [expr {$xs - 0.13}] [expr {$y0 + 0.3}] [expr {$xs + 0.13}] $yc }
proc tovdd {xs yc y0} { R metal1 [expr {$xs - 0.13}] $yc [expr {$xs + 0.13}] [expr {$y0 + 10.7}] }
# Metal1 stub from a strip to the lane, via1 on the lane
proc tolane {xs xlane yc} { R metal1 $xs [expr {$yc - 0.1}] $xlane [expr {$yc + 0.1}]; via 1 $xlane $yc }
proc lane {xlane ya yb} { R metal2 [expr {$xlane - 0.1}] $ya [expr {$xlane + 0.1}] $yb }
# input: via1 and via2 on the column's gate line at track height
proc input {x y} { via 1 [expr {$x + 0.405}] $y; via 2 [expr {$x + 0.405}] $y }
proc rails {x0 x1 y0} {
    R psubdiff $x0 $y0 $x1 [expr {$y0 + 0.6}]
    R psubdiffcont [expr {$x0 + 0.1}] [expr {$y0 + 0.22}] [expr {$x1 - 0.1}] [expr {$y0 + 0.38}]
    R metal1 $x0 [expr {$y0 + 0.1}] $x1 [expr {$y0 + 0.5}]
    R nwell [expr {$x0 - 0.4}] [expr {$y0 + 5.3}] [expr {$x1 + 0.4}] [expr {$y0 + 11.4}]
    R nsubdiff $x0 [expr {$y0 + 10.4}] $x1 [expr {$y0 + 11.0}]
    R nsubdiffcont [expr {$x0 + 0.1}] [expr {$y0 + 10.62}] [expr {$x1 - 0.1}] [expr {$y0 + 10.78}]
    R metal1 $x0 [expr {$y0 + 10.5}] $x1 [expr {$y0 + 10.9}]
}
# inverter: NMOS left strip to vss, PMOS left strip to vdd, right strips to the lane
proc inv {name wn wp x y0} {
    lassign [column $name $wn $wp $x $y0] xl xr yn yp
    tovss $xl $yn $y0 ; tovdd $xl $yp $y0
    set xo [expr {$x + 1.2}]
    tolane $xr $xo $yn ; tolane $xr $xo $yp
    lane $xo [expr {$yn - 0.2}] [expr {$yp + 0.2}]
    return $xo
}
# NOR2: column A (input a) and B (input b) one pitch apart; NMOS in parallel, PMOS in series
# (A's PMOS from vdd, B's PMOS to the output)
proc nor2 {name x y0 yjog} {
    global PITCH
    set xb [expr {$x + $PITCH}]
    lassign [column ${name}_a 0.3 1.2 $x $y0] al ar yn yp
    lassign [column ${name}_b 0.3 1.2 $xb $y0] bl br yn yp
    tovss $al $yn $y0 ; tovss $br $yn $y0 ; tovdd $al $yp $y0
    R metal1 $ar [expr {$yp - 0.1}] $bl [expr {$yp + 0.1}]
    R metal1 $ar [expr {$yn - 0.1}] $bl [expr {$yn + 0.1}]
    set xm [expr {($ar + $bl) / 2.0}]
    via 1 $xm $yn
    set xo [expr {$xb + 1.2}]
    lane $xm [expr {$yn - 0.2}] [expr {$yjog + 0.15}]
    R metal2 [expr {$xm - 0.1}] [expr {$yjog - 0.15}] [expr {$xo + 0.1}] [expr {$yjog + 0.15}]
    tolane $br $xo $yp
    lane $xo [expr {$yjog - 0.15}] [expr {$yp + 0.2}]
    return $xo
}
# a Metal3 track from x0 to x1 at y, with via2 on Metal2 lanes where asked
proc track {x0 x1 y} { R metal3 [expr {$x0 - 0.2}] [expr {$y - 0.15}] [expr {$x1 + 0.2}] [expr {$y + 0.15}] }
proc lanevia {xo y} { via 2 $xo $y }
# a gate's output lane (from row y's output at x = o) along track t to the input at column c
proc hop {o c t y} {
    lane $o [expr {$t - 0.2}] [expr {$y + 4.6}]
    track $o [expr {$c + 0.405}] $t
    lanevia $o $t
    input $c $t
}
# output lane down (or up) to a gate bus line (Metal4)
proc tobus {xo yfrom ybus} { lane $xo $ybus $yfrom; via 2 $xo $ybus; via 3 $xo $ybus }

# row A (y0 = 16.4): GE1, GE2, GR1 (2 columns), GR2 (invx), GT0 (2 columns), GT0B
set yA 16.4
set xA -10.5
rails [expr {$xA - 0.6}] [expr {$xA + 8 * $PITCH}] $yA
set tA [list [expr {$yA + 2.4}] [expr {$yA + 3.0}] [expr {$yA + 3.6}] [expr {$yA + 4.2}]]
set c0 $xA
set c1 [expr {$xA + 1 * $PITCH}]
set c2 [expr {$xA + 2 * $PITCH}]
set c4 [expr {$xA + 4 * $PITCH}]
set c5 [expr {$xA + 5 * $PITCH}]
set c7 [expr {$xA + 7 * $PITCH}]
set oE1 [inv xge1 0.3 0.6 $c0 $yA]
set oE2 [inv xge2 0.3 0.6 $c1 $yA]
set oR1 [nor2 xgr1 $c2 $yA [expr {$yA + 4.4}]]
set oR2 [inv xgr2 2.0 4.0 $c4 $yA]
set oT0 [nor2 xgt0 $c5 $yA [expr {$yA + 4.4}]]
set oT0B [inv xgt0b 0.3 0.6 $c7 $yA]
# enb (track 0): GE1's lane to GE2, GR1b, GT0b inputs, and on to the left edge (down to row B)
set xenb -12.4
track $xenb [expr {$c5 + $PITCH + 0.405}] [lindex $tA 0]
lanevia $oE1 [lindex $tA 0]
input $c1 [lindex $tA 0]
input [expr {$c2 + $PITCH}] [lindex $tA 0]
input [expr {$c5 + $PITCH}] [lindex $tA 0]
# rstb (track 3): GR1's lane to GR2's input; ct0b (track 1): GT0's lane to GT0B's input
hop $oR1 $c4 [lindex $tA 3] $yA
hop $oT0 $c7 [lindex $tA 1] $yA
# outside inputs on their own via (track 2): en, rst, ctrim0
input $c0 [lindex $tA 2]
input $c2 [lindex $tA 2]
input $c5 [lindex $tA 2]
# outputs rstg and ct0 down to the gate bus
tobus $oR2 [expr {$yA + 2.5}] $BUS(rstg)
tobus $oT0B [expr {$yA + 2.0}] $BUS(ct0)

# row B (y0 = 1.8, on the switches' tap): GT1 (2 columns), GT1B, GT2 (2 columns), GT2B
set yB 1.8
set xB -7.5
rails [expr {$xB - 0.6}] [expr {$xB + 6 * $PITCH}] $yB
set tB [list [expr {$yB + 2.4}] [expr {$yB + 3.0}] [expr {$yB + 3.6}]]
set d0 $xB
set d2 [expr {$xB + 2 * $PITCH}]
set d3 [expr {$xB + 3 * $PITCH}]
set d5 [expr {$xB + 5 * $PITCH}]
set oT1 [nor2 xgt1 $d0 $yB [expr {$yB + 4.4}]]
set oT1B [inv xgt1b 0.3 0.6 $d2 $yB]
set oT2 [nor2 xgt2 $d3 $yB [expr {$yB + 4.4}]]
set oT2B [inv xgt2b 0.3 0.6 $d5 $yB]
track $xenb [expr {$d3 + $PITCH + 0.405}] [lindex $tB 0]
lane $xenb [expr {[lindex $tB 0] - 0.2}] [expr {[lindex $tA 0] + 0.2}]
lanevia $xenb [lindex $tB 0]
lanevia $xenb [lindex $tA 0]
input [expr {$d0 + $PITCH}] [lindex $tB 0]
input [expr {$d3 + $PITCH}] [lindex $tB 0]
hop $oT1 $d2 [lindex $tB 1] $yB
hop $oT2 $d5 [lindex $tB 1] $yB
input $d0 [lindex $tB 2]
input $d3 [lindex $tB 2]
tobus $oT1B [expr {$yB + 6.0}] $BUS(ct1)
tobus $oT2B [expr {$yB + 6.0}] $BUS(ct2)

pin en metal3 [expr {$c0 + 0.405}] [lindex $tA 2]
pin rst metal3 [expr {$c2 + 0.405}] [lindex $tA 2]
pin ctrim0 metal3 [expr {$c5 + 0.405}] [lindex $tA 2]
pin ctrim1 metal3 [expr {$d0 + 0.405}] [lindex $tB 2]
pin ctrim2 metal3 [expr {$d3 + 0.405}] [lindex $tB 2]
pin enb metal3 $xenb [lindex $tA 0]
pin ena metal2 $oE2 [expr {$yA + 3.0}]
# vdd: row B's rail out to the left, up on Metal2 to row A's
set xvdd -11.5
R metal1 [expr {$xvdd - 0.2}] [expr {$yB + 10.5}] [expr {$xB - 0.6}] [expr {$yB + 10.9}]
via 1 $xvdd [expr {$yB + 10.7}]
R metal1 [expr {$xvdd - 0.2}] [expr {$yA + 10.5}] [expr {$xA - 0.6}] [expr {$yA + 10.9}]
via 1 $xvdd [expr {$yA + 10.7}]
lane $xvdd [expr {$yB + 10.7}] [expr {$yA + 10.7}]
pin vdd metal1 0 [expr {$yA + 10.7}]
pin vdd metal1 0 [expr {$yB + 10.7}]
pin vss metal1 0 [expr {$yA + 0.3}]

select top cell
drc check
drc catchup
set nerr [drc listall count total]
puts "int1_part: Magic DRC errors: $nerr"
foreach {why boxes} [drc listall why] { puts "  DRC: $why: [llength $boxes] e.g. [lindex $boxes 0]" }
save int1_part

# ================================================================ top cell int1 (op-amp to come)
load int1 -silent
box values 0um 0um 0um 0um
getcell int1_part child 0 0 parent 0 0
# int1's ports, labelled on metal in the top cell over the sub-cell's (ena, enb stay inside)
set done {}
foreach p $PINS {
    lassign $p name layer x y
    if {$name in {ena enb} || $name in $done} { continue }
    lappend done $name
    R $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    pin $name $layer $x $y
}
save int1
# one GDS write a session: a second one (int1_part first, then int1) lost the pSD over the rppd
# bodies in the second file. layout/fix_gds.py cuts int1_part out of this one.
gds write $out/int1_raw.gds
quit -noprompt
