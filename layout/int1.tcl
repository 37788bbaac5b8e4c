# LOISA int1: the first integrator, drawn with the kit's device generators (Magic, batch).
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/int1.tcl
# Writes build/lay/mag/*.mag and build/lay/int1_raw.gds (layout/fix_gds.py adds EXTBlock and
# rhigh's nSD after).
# Floorplan (um, x = 0 is the axis of symmetry; P side at x < 0, N side its mirror):
#   R_in      8 rppd units in a row above C1: dummy, RI3, RI2, RI1 | RI1, RI2, RI3, dummy
#   C1        8 units of 43.18 um a side (one MIM is at most 5625 um^2), P and N interleaved in a
#             common-centroid 2x4 array, MIM dummies at its ends and top; plates on bars in the gaps
#   trim      B2, B1, B0 below C1; each top plate on a TopMetal1 tab down to its switch
#   switches  row at the bottom: RS, S2, S1, S0 a side, sources on one Metal3 vg line; gates on
#             Metal4 lines across both sides
#   gates     enable and trim gates in two rows in the centre, under and over the gate lines
#   op-amp 1 the cell int1_oa under all that (y < 0): floorplan at its section below
# Cells: int1_part (all but op-amp 1), int1_oa; the top cell int1 holds both, the wires between them
# and int1's port labels. Checked as a whole against spice/int1.sp (signoff/int1.toml).
set root [file normalize [file dirname [info script]]/..]
set out  $root/build/lay
file delete -force $out/mag
file mkdir $out/mag
cd $out/mag
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
set MIR 0
proc R {layer x0 y0 x1 y1} {
    # MIR set: draw the mirror image about x = 0 (op-amp 1's N half)
    if {$::MIR} { set x0 [expr {-$x0}]; set x1 [expr {-$x1}] }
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
# Magic's DRC of the cell in hand (the Makefile greps its count), then save it
proc finish {cell} {
    select top cell ; drc check ; drc catchup
    puts "$cell: Magic DRC errors: [drc listall count total]"
    foreach {why boxes} [drc listall why] { puts "  DRC: $why: [llength $boxes] e.g. [lindex $boxes 0]" }
    save $cell
}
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

# ---- C1: a common-centroid 2x4 array of 43.18 um units, P (vgp-fbn) and N (vgn-fbp) interleaved:
#   row 1 (top)  P N N P      P units' plates reach bars in the gap above row 1 and under row 2,
#   row 2        N P P N      N units' in the gap between the rows
# each gap: a Metal5 bar (fb) low in it, a TopMetal1 bar (vg) high in it, a tab from each unit to both;
# P's two gaps joined on the left (Metal5, TopMetal1), fbp down on the right to the N trim caps
set cw 43.18 ; set cc [expr {$cw + 1.2}] ; set cg 2.4 ; set gh 8.0
set c1x0 [expr {-2 * $cc - 1.5 * $cg}] ; set c1x1 [expr {-$c1x0}] ; set c1y0 80.0
set yrow(2) [expr {$c1y0 + $gh}] ; set yrow(1) [expr {$yrow(2) + $cc + $gh}]
set c1y1 [expr {$yrow(1) + $cc + $gh}]
set gap(P1) [expr {$yrow(1) + $cc}] ; set gap(N1) [expr {$yrow(2) + $cc}] ; set gap(N2) $gap(N1) ; set gap(P2) $c1y0
set xlc [expr {$c1x0 - $cg - 3.0}]
foreach j {1 2} row {PNNP NPPN} {
    foreach i {0 1 2 3} {
        set s [string index $row $i] ; set x [expr {$c1x0 + $i * ($cc + $cg)}] ; set y $yrow($j)
        cap xc1$s$i$j $cw $x $y
        set g $gap($s$j) ; set xm [expr {$x + $cc / 2.0}]
        if {$g > $y} {
            R metal5 [expr {$xm - 3}] $g [expr {$xm + 3}] [expr {$g + 2.8}]
            R metal6 [expr {$xm - 3}] [expr {$g - 0.8}] [expr {$xm + 3}] [expr {$g + 7.0}]
        } else {
            R metal5 [expr {$xm - 3}] [expr {$g + 0.8}] [expr {$xm + 3}] [expr {$g + $gh}]
            R metal6 [expr {$xm - 3}] [expr {$g + 4.0}] [expr {$xm + 3}] [expr {$g + $gh + 0.8}]
        }
    }
}
# bars: P's from the left connector to the last P tab, N's from the first N tab to the right connector
set xt1 [expr {$c1x0 + $cc / 2.0 - 3}] ; set xt3 [expr {-$xt1}]
foreach {g x0 x1} [list $gap(P1) $xlc $xt3 $gap(P2) $xlc [expr {$cc / 2.0 + $cg / 2.0 + 3}] $gap(N1) $xt1 [expr {$c1x1 + $cg + 3}]] {
    R metal5 $x0 [expr {$g + 0.8}] $x1 [expr {$g + 2.8}]
    R metal6 $x0 [expr {$g + 4.0}] $x1 [expr {$g + 7.0}]
}
# the connectors, alike a side: P's joins its two gaps and its trim strip, N's its gap and its trim strip
RM metal5 $xlc [expr {$c1y0 - 5.0}] [expr {$xlc + 3}] [expr {$gap(P1) + 2.8}]
RM metal6 $xlc [expr {$gap(P2) + 4.0}] [expr {$xlc + 3}] [expr {$gap(P1) + 7.0}]
# dummies: a unit-long MIM strip (8 um) beside each row's ends and over each column, past the bars, its
# top plate shorted to its bottom plate through a TopVia1 outside the MIM, all on vss
set dw 8.0 ; set dc [expr {$dw + 1.2}]
proc capwl {name w l x y} { place $x $y; magic::gencell sg13g2::cap_cmim $name w $w l $l nx 1 ny 1 wmax 75 lmax 75 }
set dx0 [expr {$xlc - $cg - $dc}] ; set dy0 [expr {$c1y1 + $cg}] ; set dy1 [expr {$dy0 + $dc}]
foreach j {1 2} {
    set y $yrow($j)
    capwl xd1P$j $dw $cw $dx0 $y
    capwl xd1N$j $dw $cw [expr {-$dx0 - $dc}] $y
    RM metal6 [expr {$dx0 - 3.0}] [expr {$y + 0.8}] [expr {$dx0 + 0.8}] [expr {$y + $cc - 0.8}]
    RM metal5 [expr {$dx0 - 3.0}] $y $dx0 [expr {$y + $cc}]
    stackM [expr {$dx0 - 1.5}] [expr {$y + $cc / 2.0}] 5 6
}
foreach i {0 1 2 3} {
    set x [expr {$c1x0 + $i * ($cc + $cg)}]
    capwl xd2$i $cw $dw $x $dy0
    R metal6 [expr {$x + 0.8}] [expr {$dy1 - 0.8}] [expr {$x + $cc - 0.8}] [expr {$dy1 + 3.0}]
    R metal5 $x $dy1 [expr {$x + $cc}] [expr {$dy1 + 3.0}]
    stack [expr {$x + $cc / 2.0}] [expr {$dy1 + 1.5}] 5 6
}
# their Metal5 joined round the array (left, top, right), down to the switches' vss tap on Metal2
RM metal5 [expr {$dx0 - 3.0}] $c1y0 $dx0 [expr {$dy1 + 3.0}]
R metal5 [expr {$dx0 - 3.0}] $dy1 [expr {-$dx0 + 3.0}] [expr {$dy1 + 3.0}]
set xdv [expr {$dx0 - 1.5}]
stackM $xdv [expr {$c1y0 + 1.0}] 1 5
RM metal2 [expr {$xdv - 0.15}] 2.2 [expr {$xdv + 0.15}] [expr {$c1y0 + 1.0}]
stackM $xdv 2.2 1 2

# ---- trim caps B2, B1, B0 (0.91 pF per LSB), top edges aligned 4 um under C1, gap 4 um
set ty1 [expr {$c1y0 - 4.0}]
set tx -16.0
foreach {b w} {0 24.58 1 34.78 2 49.21} {
    set c [expr {$w + 1.2}]
    set x0 [expr {$tx - $c}]
    cap xb${b}P $w $x0 [expr {$ty1 - $c}]
    cap xb${b}N $w [expr {-$tx}] [expr {$ty1 - $c}]
    set TB($b) [list $x0 $tx [expr {$ty1 - $c}]]
    set tx [expr {$x0 - 4.0}]
}
set tx0 [lindex $TB(2) 0]
# the trim caps' bottom plates: a Metal5 strip a side over their top edges, up to the side's connector
RM metal5 $tx0 [expr {$ty1 - 1.0}] -16.0 [expr {$ty1 + 1.0}]

# ---- switches: RS (reset, 36u), S2 (40u), S1 (20u), S0 (10u); fingers of 5u (4.5u for RS)
set sy 4.0 ; set ytab 19.0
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
# reset switch RS, two in series (vg - A - rs - B - fb) under B2's outer half: B's drain reaches the bottom
# plate on Metal5, A's drain bar meets B's source bar on Metal3 between them
foreach {k x} [list b [expr {$tx0 + 4.0}] a [expr {$tx0 + 11.38}]] {
    set RS$k [nfet xrs${k}P 4.5 0.13 8 $x $sy]
    nfet xrs${k}N 4.5 0.13 8 [expr {-$x - 0.30 - 8 * 0.51}] $sy
}
lassign $RSb bl br bs
lassign $RSa xl xr ys yd yg
set xmid [expr {$xl - 2.2}]
RM metal3 $br [expr {$bs - 0.15}] [expr {$xmid + 0.15}] [expr {$bs + 0.15}]
RM metal3 [expr {$xmid - 0.15}] [expr {$bs - 0.15}] [expr {$xmid + 0.15}] [expr {$yd + 0.15}]
RM metal3 [expr {$xmid - 0.15}] [expr {$yd - 0.15}] $xl [expr {$yd + 0.15}]
set yrsd $yd ; set xfb [expr {($bl + $br) / 2.0 + 0.255}] ; set yb2 [lindex $TB(2) 2]
RM metal3 [expr {$xfb - 0.15}] $yd [expr {$xfb + 0.15}] [expr {$yb2 - 2.0}]
stackM $xfb [expr {$yb2 - 2.0}] 3 5
RM metal5 [expr {$xfb - 0.55}] [expr {$yb2 - 2.5}] [expr {$xfb + 0.55}] [expr {$yb2 + 0.5}]
# vg: one Metal3 line under the switches' sources, up the inner side (x = -14) to C1's sheet and R_in
set xvg -14.0
RM metal3 [expr {$xl - 0.1}] [expr {$ys - 0.15}] [expr {$xvg + 0.15}] [expr {$ys + 0.15}]
# gates: each gate bar runs 1 um out of its device, up on Metal2 to a Metal4 line across both sides
set gy 12.0
foreach {d net} [list $SW(0) ct0 $SW(1) ct1 $SW(2) ct2 $RSa rstg $RSb rstg] {
    lassign $d xl xr ys yd yg
    if {![info exists BUS($net)]} { set BUS($net) $gy ; set gy [expr {$gy + 1.0}] }
    set y $BUS($net) ; set xg [expr {$xl - 1.0}]
    RM metal2 $xg [expr {$yg - 0.145}] [expr {$xl + 0.4}] [expr {$yg + 0.145}]
    RM metal2 [expr {$xg - 0.1}] [expr {$yg - 0.145}] [expr {$xg + 0.1}] $y
    stackM $xg $y 2 4
    R metal4 $xg [expr {$y - 0.15}] [expr {-$xg}] [expr {$y + 0.15}]
}

# ---- C1's top plates (vg): a stack from each side's TopMetal1 bar down to its Metal3 vg line
stack $xvg [expr {$gap(P2) + 5.5}] 3 6
stack [expr {-$xvg}] [expr {$gap(N1) + 5.5}] 3 6

# ---- R_in: 8 rppd units at a 3.04 um pitch, centred on the axis; each unit's guard ring is vss
set rp 3.04 ; set ry [expr {$dy1 + 6.0}] ; set rl 32.16
for {set i 0} {$i < 8} {incr i} {
    set cx [expr {($i - 3.5) * $rp}]
    res xr$i 1 $rl [expr {$cx - 1.06}] $ry
    set RX($i) $cx
}
set cy [expr {$ry + 17.07}] ; set yr1 [expr {$cy + 16.36}] ; set yr2 [expr {$cy - 16.36}]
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
RM metal3 [expr {$xvg - 0.15}] [expr {[lindex $RSa 2] - 0.15}] [expr {$xvg + 0.15}] [expr {$yr2 + 0.15}]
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
proc ndev {name w x y} { place $x $y ; magic::gencell sg13g2::sg13_lv_nmos $name w $w l 0.13 nf 1 m 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 }
proc pdev {name w x y} { place [expr {$x - 0.31}] $y ; magic::gencell sg13g2::sg13_lv_pmos $name w $w l 0.13 nf 1 m 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 }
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
# NOR2 (NAND2 with nand 1): column A (input a) and B (input b) one pitch apart; the parallel pair (NOR: NMOS,
# NAND: PMOS) to the rail from both outer strips, the series pair from the rail through A, B to the output
proc nor2 {name x y0 yjog {nand 0}} {
    global PITCH
    set xb [expr {$x + $PITCH}]
    lassign [column ${name}_a 0.3 1.2 $x $y0] al ar yn yp
    lassign [column ${name}_b 0.3 1.2 $xb $y0] bl br yn yp
    if {$nand} { lassign [list $yp $yn tovdd tovss] yq ys tq ts } else { lassign [list $yn $yp tovss tovdd] yq ys tq ts }
    $tq $al $yq $y0 ; $tq $br $yq $y0 ; $ts $al $ys $y0
    R metal1 $ar [expr {$yp - 0.1}] $bl [expr {$yp + 0.1}]
    R metal1 $ar [expr {$yn - 0.1}] $bl [expr {$yn + 0.1}]
    set xm [expr {($ar + $bl) / 2.0}]
    via 1 $xm $yq
    set xo [expr {$xb + 1.2}]
    lane $xm [expr {min($yq, $yjog) - 0.2}] [expr {max($yq, $yjog) + 0.2}]
    R metal2 [expr {$xm - 0.1}] [expr {$yjog - 0.15}] [expr {$xo + 0.1}] [expr {$yjog + 0.15}]
    tolane $br $xo $ys
    lane $xo [expr {min($ys, $yjog) - 0.2}] [expr {max($ys, $yjog) + 0.2}]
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
set yA 16.4 ; set xA -10.5
rails [expr {$xA - 0.6}] [expr {$xA + 8 * $PITCH}] $yA
set tA [list [expr {$yA + 2.4}] [expr {$yA + 3.0}] [expr {$yA + 3.6}] [expr {$yA + 4.2}]]
foreach k {0 1 2 4 5 7} { set c$k [expr {$xA + $k * $PITCH}] }
set oE1 [inv xge1 0.3 0.6 $c0 $yA]
set oE2 [inv xge2 0.3 0.6 $c1 $yA]
set oR1 [nor2 xgr1 $c2 $yA [expr {$yA + 4.4}] 1]
set oR2 [inv xgr2 2.0 4.0 $c4 $yA]
set oT0 [nor2 xgt0 $c5 $yA [expr {$yA + 4.4}]]
set oT0B [inv xgt0b 0.3 0.6 $c7 $yA]
# enb (track 0): GE1's lane to GE2, GR1b, GT0b inputs, and on to the left edge (down to row B)
set xenb -12.4
track $xenb [expr {$c5 + $PITCH + 0.405}] [lindex $tA 0]
lanevia $oE1 [lindex $tA 0]
input $c1 [lindex $tA 0]
input [expr {$c5 + $PITCH}] [lindex $tA 0]
# ena (track 1, left of ct0b's): GE2's lane to GR1's b input (rstg = rst AND en)
track $oE2 [expr {$c2 + $PITCH + 0.405}] [lindex $tA 1]
lanevia $oE2 [lindex $tA 1]
input [expr {$c2 + $PITCH}] [lindex $tA 1]
# rstb (track 3): GR1's lane to GR2's input; ct0b (track 1): GT0's lane to GT0B's input
hop $oR1 $c4 [lindex $tA 3] $yA
hop $oT0 $c7 [lindex $tA 1] $yA
# outside inputs on their own via (track 2): en, rst, ctrim0
foreach c [list $c0 $c2 $c5] { input $c [lindex $tA 2] }
# outputs rstg and ct0 down to the gate bus
tobus $oR2 [expr {$yA + 2.5}] $BUS(rstg)
tobus $oT0B [expr {$yA + 2.0}] $BUS(ct0)
# row B (y0 = 1.8, on the switches' tap): GT1 (2 columns), GT1B, GT2 (2 columns), GT2B
set yB 1.8 ; set xB -7.5
rails [expr {$xB - 0.6}] [expr {$xB + 6 * $PITCH}] $yB
set tB [list [expr {$yB + 2.4}] [expr {$yB + 3.0}] [expr {$yB + 3.6}]]
foreach k {0 2 3 5} { set d$k [expr {$xB + $k * $PITCH}] }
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
foreach c [list $d0 $d3] { input $c [lindex $tB 2] }
tobus $oT1B [expr {$yB + 6.0}] $BUS(ct1)
tobus $oT2B [expr {$yB + 6.0}] $BUS(ct2)
foreach {n c t} [list en $c0 $tA rst $c2 $tA ctrim0 $c5 $tA ctrim1 $d0 $tB ctrim2 $d3 $tB] {
    pin $n metal3 [expr {$c + 0.405}] [lindex $t 2]
}
pin enb metal3 $xenb [lindex $tA 0]
pin ena metal2 $oE2 [expr {$yA + 3.0}]
# vdd: row B's rail out to the left, up on Metal2 to row A's
set xvdd -11.5
R metal1 [expr {$xvdd - 0.2}] [expr {$yB + 10.5}] [expr {$xB - 0.6}] [expr {$yB + 10.9}]
via 1 $xvdd [expr {$yB + 10.7}]
R metal1 [expr {$xvdd - 0.2}] [expr {$yA + 10.5}] [expr {$xA - 0.6}] [expr {$yA + 10.9}]
via 1 $xvdd [expr {$yA + 10.7}]
lane $xvdd [expr {$yB + 10.7}] [expr {$yA + 10.7}]
foreach y [list $yA $yB] { pin vdd metal1 0 [expr {$y + 10.7}] }
pin vss metal1 0 [expr {$yA + 0.3}]
finish int1_part

# ================================================================ cell int1_oa (op-amp 1)
# Sizes the common-mode loop may still change: one line each.
set CS_W 10.0    ;# XCSP/XCSN: CMFB sense caps, cap_cmim w = l (um)
set RS_L 135.0   ;# XRSP/XRSN: CMFB sense resistors, rhigh w = 0.5 um, total l (um) ...
set RS_N 5       ;# ... drawn as RS_N series units of RS_L/RS_N (series resistors merge in LVS)
set CR_W 10.0    ;# XCR: CM reference filter cap, cap_cmim w = l (um)
set CC_W 38.0    ;# XCCP/XCCN: Miller caps, cap_cmim w = l (um)
set RZ_L 4.0     ;# XRZP/XRZN: nulling resistors, rppd w = 1 um, l (um)
#
# Floorplan (x = 0 the axis; a P/N pair of devices is either a mirrored pair, P half at x < 0, wires and
# all, or interleaved units in a centred row; devices with m as fingers of one generator device, each with
# a tap column of its own, a wide NMOS (XM4, XMC5/XMC6) with one at each end). Six rows, top (under
# int1_part) to bottom, a routing channel above each:
#   1  input quad XM1PA XM1NA | XM1NB XM1PB (common centroid, one tail), then outwards the tail halves
#      XM0 and stage 2 XM2; header XMH and the loads' diode cascode XMBK (P half), XMF3/XMF5 (N half)
#   2  loads XM7 and their diode XMBL, interleaved with dummies; the PMOS cascodes XM6
#   3  fold cascodes XM5, interleaved with dummies; stage-2 sinks XM4
#   4  fold sinks XM8 round the CMFB sinks XM3, interleaved with dummies
#   5  CMFB pair XMC1 | XMC2, its diodes and cascodes XMC3/XMC5 | XMC4/XMC6, safe-state pull-downs
#      XMOP/XMON (beside XMC3/XMC4's substrate taps, LU.b), tail halves XMC0; bias, clamps
#   6  passives: Cc, Rz, the CMFB's sense caps and rhigh sense resistors; XCR, XRR1, XRR2 (N half)
# Wiring: a device's drain and gate go up on Metal3 to the channel above its row, its source and tap
# (bulk) down on Metal2 to the channel below; each net a Metal4 track in a channel (a mirrored pair's
# side nets share one), tracks of one net joined by a Metal5 spine. The passives' row wires all its
# ends up (MIM plates through TopMetal1 and Metal5 tabs).
load int1_oa -silent
box values 0um 0um 0um 0um
# rows: entries {P type w l nf nameL netsL nameR netsR} (a mirrored pair, innermost first), {L|R type w l nf
# name nets} (one half only, after the pairs) or, first in its row, {C PATTERN {letter {type w l name nets} ...}}:
# a row of one-finger units centred on the axis, one letter a unit. A palindrome puts every letter's centroid
# on the axis (each unit and its mirror average to the same x); D: dummies, every terminal on the rail.
# MOS nets {S D G B}; resistor {A B sub} (a chain of nf series units); cap {top bottom}.
set ROWS(1) {
    {P p 13.5 0.75 9 xm1na {tail x3n vgn tail} xm1nb {tail x3n vgn tail}}
    {P p 13.5 0.75 9 xm1pa {tail x3p vgp tail} xm1pb {tail x3p vgp tail}}
    {P p 4 1 7 xm0a {vdda tail vbp vdda} xm0b {vdda tail vbp vdda}}
    {P p 4 1 7 xm0c {vdda tail vbp vdda} xm0d {vdda tail vbp vdda}}
    {P p 16 0.5 16 xm2p {vdda outp xp vdda} xm2n {vdda outn xn vdda}}
    {L p 30 0.13 4 xmh {vdd vdda enb vdd}}
    {L p 4 0.5 2 xmbk {bl1 vbl vcp bl1}}
    {R n 10 5 2 xmf3 {vss fs vbf vss}}
    {R n 2 1 8 xmf5 {fs vbf vcn vss}}
}
# loads XM7 (7 + 7 units of 16u/4u) with their diode XMBL (C, 2 units): 7 is odd, so no palindrome; this
# order has equal first and second moments for A and B (uniform units), the diode near the centre
set ROWS(2) {
    {C DABBACBAABBAACBBAD {A {p 16 4 xm7p {vdda yp vbl vdda}} B {p 16 4 xm7n {vdda yn vbl vdda}}
        C {p 16 4 xmbl {vdda bl1 vbl vdda}} D {p 16 4 xm7d {vdda vdda vdda vdda}}}}
    {P p 4 0.5 7 xm6p {yp xp vcp yp} xm6n {yn xn vcp yn}}
}
set ROWS(3) {
    {C DABBAABBAABBAABBAABBAABBAABBAD {A {n 2 0.5 xm5p {x3p xp vcn vss}} B {n 2 0.5 xm5n {x3n xn vcn vss}}
        D {n 2 0.5 xm5d {vss vss vss vss}}}}
    {P n 2 1 28 xm4p {vss outp vbn vss} xm4n {vss outn vbn vss}}
}
# fold sinks XM8 (A, B: 6 + 6 of 10u/5u) round the CMFB sinks XM3 (E, F: 4 + 4 of 6u/3u)
set ROWS(4) {
    {C DABBAABEFFEEFFEBAABBAD {A {n 10 5 xm8p {vss x3p vbf vss}} B {n 10 5 xm8n {vss x3n vbf vss}}
        E {n 6 3 xm3p {vss x3p vcmfb vss}} F {n 6 3 xm3n {vss x3n vcmfb vss}} D {n 10 5 xm8d {vss vss vss vss}}}}
}
set ROWS(5) {
    {P p 4 1 8 xmc1 {ctail vcmfb vcms ctail} xmc2 {ctail dc2 vref ctail}}
    {P n 2 1 18 xmc5 {c3s vcmfb vcn vss} xmc6 {c4s dc2 vcn vss}}
    {P n 6 3 4 xmc3 {vss c3s vcmfb vss} xmc4 {vss c4s dc2 vss}}
    {P ns 0.5 0.13 1 xmop {vss outp enb vss} xmon {vss outn enb vss}}
    {P p 4 1 9 xmc0a {vdda ctail vbp vdda} xmc0b {vdda ctail vbp vdda}}
    {L n 2 1 2 xmb0 {vss vbn vbn vss}}
    {L n 2 1 2 xmb1 {vss vbp vbn vss}}
    {L n 2 0.13 1 xmsb {vbn ibias ena vss}}
    {L n 2 1 1 xmb3 {vss vcp vbn vss}}
    {L n 1 1 1 xmbn {vss vcn vcn vss}}
    {L n 2 1 1 xmb6 {vss vbl vbn vss}}
    {L ns 0.3 0.13 1 xmcn {vss vbn enb vss}}
    {L ns 0.3 0.13 1 xmcc {vss vcn enb vss}}
    {L ns 0.3 0.13 1 xmcb {vss vbf enb vss}}
    {L ns 0.3 0.13 1 xmcf {vss vcmfb enb vss}}
    {R p 4 1 4 xmbp {vdda vbp vbp vdda}}
    {R p 4 1 4 xmb2 {vdda vcn vbp vdda}}
    {R p 4 1 4 xmb4 {vdda b4d vbp vdda}}
    {R p 4 0.5 4 xmb5 {b4d vbf vcp b4d}}
    {R p 1 0.5 1 xmbc {vdda vcp vcp vdda}}
    {R ps 0.3 0.13 1 xmcp {vdda vbp ena vdda}}
    {R ps 0.3 0.13 1 xmcl {vdda vbl ena vdda}}
}
set ROWS(6) [list \
    [list P c $CC_W 0 1 xccp {outp ccp} xccn {outn ccn}] \
    [list P rp 1 $RZ_L 1 xrzp {ccp xp vss} xrzn {ccn xn vss}] \
    [list P c $CS_W 0 1 xcsn {fbn vcms} xcsp {fbp vcms}] \
    [list P rh 0.5 [expr {$RS_L / $RS_N}] $RS_N xrsn {fbn vcms vss} xrsp {fbp vcms vss}] \
    [list R c $CR_W 0 1 xcr {vref vss}] \
    [list R rh 0.5 [expr {58.36 / 2}] 2 xrr1 {vdda vref vss}] \
    [list R rh 0.5 24.24 1 xrr2 {vref vss vss}]]
set NROW 6
# side nets of the two halves that share a track (each confined to its half)
array set PAIRKEY {outn outp ccn ccp fbp fbn}
foreach {a b} [array get PAIRKEY] { set TWIN($a) $b ; set TWIN($b) $a }
proc tkey {net} { global PAIRKEY; if {[info exists PAIRKEY($net)]} { return $PAIRKEY($net) }; return $net }
# nets that leave the op-amp to int1_part, with their spines' x (int1_part's wires there)
array set SPX [list vgp $xvg vgn [expr {-$xvg}] fbn $xfb fbp [expr {-$xfb}] enb $xenb ena $oE2 vdd -9.5 vss -61.5]
# a terminal's direction: MOS drain and gate up, source and tap down; passives all up
proc terms {type nets} {
    if {$type in {c rh rp}} { return [lmap n [lrange $nets 0 2] { if {$n eq ""} continue ; list $n up }] }
    lassign $nets s d g b
    set t [list [list $s down] [list $d up] [list $g up]]
    if {$b ne $s && $type ni {ns}} { lappend t [list $b down] }
    return $t
}
proc pitch {l} { return [expr {$l + 0.38}] }
# LU.b: every part of an NMOS's N+ active within 20 um of a substrate tap. The left tap column's
# inner edge is nf * pitch + 1.0 um from the active's far end; past LUTAP (4 um inside the rule) the
# device gets a second tap column on its right, beyond its gate via (1.2 um more footprint).
set LUTAP 16.0
proc twotap {type l nf} { expr {$type eq "n" && $nf * [pitch $l] + 1.0 > $::LUTAP} }
proc foot {type w l nf} {
    switch $type {
        n - p   { return [expr {$nf * [pitch $l] + 2.65 + ([twotap $type $l $nf] ? 1.2 : 0.0)}] }
        ns      { return 2.6 }
        ps      { return 4.4 }
        rh      { return [expr {($nf - 1) * 3.6 + 2.6}] }
        rp      { return 3.3 }
        c       { return [expr {$w + 1.2}] }
    }
}
proc height {type w l} {
    switch $type {
        n - p   { return [expr {$w + 0.7}] }
        ns      { return [expr {$w + 0.55}] }
        ps      { return 0.98 }
        rh - rp { return [expr {$l + 2.9}] }
        c       { return [expr {$w + 1.2}] }
    }
}
# a row entry's devices {type w l nf name nets} (a C row's units, left to right)
proc devs {e} {
    if {[lindex $e 0] eq "C"} {
        array set U [lindex $e 2]
        set k 0
        foreach c [split [lindex $e 1] ""] { lassign $U($c) t w l n nets; lappend out [list $t $w $l 1 ${n}_[incr k] $nets] }
        return $out
    }
    set out [list [concat [lrange $e 1 4] [lrange $e 5 6]]]
    if {[lindex $e 0] eq "P"} { lappend out [concat [lrange $e 1 4] [lrange $e 7 8]] }
    return $out
}
# pass 1: tracks per channel half (channel r-1 "lo" takes row r's up-goers, channel r "hi" its down-goers)
for {set r 1} {$r <= $NROW} {incr r} {
    set H($r) 0.0
    foreach e $ROWS($r) {
        foreach u [devs $e] {
            lassign $u type w l nf name nets
            set H($r) [expr {max($H($r), [height $type $w $l])}]
            foreach t [terms $type $nets] {
                lassign $t net dir
                if {$dir eq "up"} { set ch [list [expr {$r - 1}] lo] } else { set ch [list $r hi] }
                set k [tkey $net]
                if {![info exists TRK($ch)]} { set TRK($ch) {} }
                if {$k ni $TRK($ch)} { lappend TRK($ch) $k }
            }
        }
    }
}
# pass 2: heights. Channel tracks at a 0.8 um pitch, hi half above lo half.
set TP 0.8 ; set ytop 0.0 ; set y $ytop
for {set r 1} {$r <= $NROW} {incr r} {
    foreach half {hi lo} {
        set ch [list [expr {$r - 1}] $half]
        if {![info exists TRK($ch)]} { continue }
        foreach k $TRK($ch) { set y [expr {$y - $TP}]; set TY($ch,$k) $y }
    }
    set y [expr {$y - 1.2}]
    set YB($r) [expr {$y - $H($r)}]
    set y [expr {$YB($r) - 0.6}]
}
set ybot [expr {$YB($NROW) - 0.5}]

# ---- terminals: list of {net ch x y kind}; kinds u3 (Metal3 up from a Metal3 point), d2 (Metal2 down
# from a Metal2 point), u5 (Metal5 tab up), u6 (TopMetal1 tab up)
set TERMS {}
proc term {net r dir x y kind} {
    global TERMS
    if {$dir eq "up"} { set ch [list [expr {$r - 1}] lo] } else { set ch [list $r hi] }
    if {$::MIR} { set x [expr {-$x}] }
    lappend TERMS [list $net $ch $x $y $kind]
}
# place a generated cell whose Magic box reaches off left of its x centre cx (mirrored with MIR)
proc placec {cx off y} { place [expr {($::MIR ? -$cx : $cx) - $off}] $y }
# MOS, gate contacts on top joined by the generator on Metal1 (its guard ring and its Metal2 gate bar
# break the deck: pSD.i/j, M2.b), with its own tap column on the left (n-well tap for a PMOS, inside an
# n-well of its own) and, for a wide NMOS (twotap), a second on the right; footprint's lower-left (xl, yb)
proc mos {r type name w l nf nets xl yb} {
    lassign $nets s d g b
    set p [pitch $l]
    set x0 [expr {$xl + 1.65}]
    set cx [expr {$x0 + $nf * $p / 2.0}]
    if {$type eq "n"} {
        set wd [expr {$nf * $p + 0.3}] ; set cy [expr {$yb + $w / 2.0 + 0.275}]
        placec $cx [expr {$wd / 2.0}] $yb
        magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf $nf m 1 topc 1 botc 0 guard 0 conn_gates 1 viagate 0
    } else {
        set wd [expr {$nf * $p + 0.92}] ; set cy [expr {$yb + $w / 2.0 + 0.405}]
        placec $cx [expr {$wd / 2.0}] $yb
        magic::gencell sg13g2::sg13_lv_pmos $name w $w l $l nf $nf m 1 topc 1 botc 0 guard 0 conn_gates 1 viagate 0
    }
    set ya0 [expr {$cy - $w / 2.0 - 0.095}] ; set ya1 [expr {$cy + $w / 2.0 - 0.095}]
    # drains (even strips): via2 high on the strips, a Metal3 bar, up from strip 0
    # (the strips' Metal2 ends 0.1 to 0.25 um inside the channel's ends)
    set yd [expr {$w >= 1.5 ? $cy + $w / 2.0 - 0.55 : $cy - 0.05}]
    set ysx [expr {$w >= 1.5 ? $cy - $w / 2.0 + 0.4 : $cy - 0.2}]
    for {set i 0} {$i <= $nf} {incr i 2} {
        set xs [expr {$x0 + $i * $p}]
        R via2 [expr {$xs - 0.1}] [expr {$yd - 0.1}] [expr {$xs + 0.1}] [expr {$yd + 0.1}]
    }
    set xdl [expr {$x0 + (($nf / 2) * 2) * $p}]
    R metal3 [expr {$x0 - 0.15}] [expr {$yd - 0.15}] [expr {$xdl + 0.15}] [expr {$yd + 0.15}]
    term $d $r up $x0 $yd u3
    # gate: the generator's Metal1 bar out to the right, via1 and via2, up
    set yg [expr {$cy + $w / 2.0 + 0.125}]
    set xg [expr {$x0 + $nf * $p + 0.6}]
    R metal1 [expr {$x0 + $nf * $p - 0.1}] [expr {$yg - 0.08}] $xg [expr {$yg + 0.08}]
    via 1 $xg $yg ; via 2 $xg $yg
    term $g $r up $xg $yg u3
    # sources (odd strips): down on Metal2 to a bar under the device
    set ysb [expr {$cy - $w / 2.0 - 0.7}]
    set xs1 [expr {$x0 + $p}]
    set xsl $xs1
    for {set i 1} {$i <= $nf} {incr i 2} {
        set xs [expr {$x0 + $i * $p}]
        set xsl $xs
        R metal2 [expr {$xs - 0.1}] $ysb [expr {$xs + 0.1}] $ysx
    }
    # tap column (bulk) on the left
    set xt [expr {$x0 - 1.1}]
    set yt0 [expr {min($ya0, $cy - 0.395)}] ; set yt1 [expr {max($ya1, $cy + 0.205)}]
    if {$type eq "n"} {
        R psubdiff [expr {$xt - 0.25}] $yt0 [expr {$xt + 0.25}] $yt1
        R psubdiffcont [expr {$xt - 0.08}] [expr {$yt0 + 0.17}] [expr {$xt + 0.08}] [expr {$yt1 - 0.17}]
    } else {
        R nwell [expr {$xt - 0.75}] [expr {$cy - $w / 2.0 - 0.405}] [expr {$x0 + $nf * $p + 0.46}] [expr {$cy + $w / 2.0 + 0.215}]
        R nsubdiff [expr {$xt - 0.25}] $yt0 [expr {$xt + 0.25}] $yt1
        R nsubdiffcont [expr {$xt - 0.08}] [expr {$yt0 + 0.17}] [expr {$xt + 0.08}] [expr {$yt1 - 0.17}]
    }
    R metal1 [expr {$xt - 0.15}] $yt0 [expr {$xt + 0.15}] $yt1
    set yb1 [expr {$cy - 0.095}]
    via 1 $xt $yb1
    if {$b eq $s} {
        R metal2 [expr {$xt - 0.15}] [expr {$ysb - 0.15}] [expr {$xt + 0.15}] $yb1
        R metal2 [expr {$xt - 0.15}] [expr {$ysb - 0.15}] [expr {$xsl + 0.1}] [expr {$ysb + 0.15}]
    } else {
        R metal2 [expr {$xs1 - 0.1}] [expr {$ysb - 0.15}] [expr {$xsl + 0.1}] [expr {$ysb + 0.15}]
        term $b $r down $xt $yb1 d2
    }
    if {[twotap $type $l $nf]} {
        # second substrate tap column, 0.25 um clear of the gate via's Metal1 and Metal2 pads
        set xt2 [expr {$x0 + $nf * $p + 1.25}]
        R psubdiff [expr {$xt2 - 0.25}] $yt0 [expr {$xt2 + 0.25}] $yt1
        R psubdiffcont [expr {$xt2 - 0.08}] [expr {$yt0 + 0.17}] [expr {$xt2 + 0.08}] [expr {$yt1 - 0.17}]
        R metal1 [expr {$xt2 - 0.15}] $yt0 [expr {$xt2 + 0.15}] $yt1
        via 1 $xt2 $yb1
        if {$b eq $s} {
            # the source bar runs on under the last (drain) strip, as on the left under strip 0
            R metal2 [expr {$xt2 - 0.15}] [expr {$ysb - 0.15}] [expr {$xt2 + 0.15}] $yb1
            R metal2 [expr {$xsl - 0.1}] [expr {$ysb - 0.15}] [expr {$xt2 + 0.15}] [expr {$ysb + 0.15}]
        } else {
            term $b $r down $xt2 $yb1 d2
        }
    }
    term $s $r down $xs1 $ysb d2
}
# small minimum-length device (w < 1 um) without a ring: contacts left on Metal1, own exits (D left, S
# right, gate up); a PMOS gets its own n-well tap on the right
proc small {r type name w nets xl yb} {
    lassign $nets s d g b
    if {$type eq "ns"} {
        placec [expr {$xl + 1.3}] 0.405 $yb
        magic::gencell sg13g2::sg13_lv_nmos $name w $w l 0.13 nf 1 m 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
        set cx [expr {$xl + 1.3}] ; set cy [expr {$yb + $w / 2.0 + 0.275}]
    } else {
        placec [expr {$xl + 1.3}] 0.715 $yb
        magic::gencell sg13g2::sg13_lv_pmos $name w $w l 0.13 nf 1 m 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
        set cx [expr {$xl + 1.3}] ; set cy [expr {$yb + 0.555}]
    }
    set ys [expr {$cy - 0.095}]
    # drain strip's Metal1 out to the left, source's to the right
    R metal1 [expr {$cx - 1.0}] [expr {$ys - 0.105}] [expr {$cx - 0.125}] [expr {$ys + 0.105}]
    R metal1 [expr {$cx + 0.125}] [expr {$ys - 0.105}] [expr {$cx + 1.0}] [expr {$ys + 0.105}]
    via 1 [expr {$cx - 1.0}] $ys ; via 2 [expr {$cx - 1.0}] $ys
    term $d $r up [expr {$cx - 1.0}] $ys u3
    via 1 [expr {$cx + 1.0}] $ys
    term $s $r down [expr {$cx + 1.0}] $ys d2
    # gate pad's Metal1 up to a via stack
    set ygp [expr {$cy + $w / 2.0 + 0.125}]
    set ygv [expr {$cy + $w / 2.0 + 0.85}]
    R metal1 [expr {$cx - 0.13}] [expr {$ygp - 0.08}] [expr {$cx + 0.13}] $ygv
    via 1 $cx $ygv ; via 2 $cx $ygv
    term $g $r up $cx $ygv u3
    if {$type eq "ps"} {
        R nwell [expr {$cx - 1.3}] [expr {$cy - 0.9}] [expr {$cx + 3.0}] [expr {$cy + 0.6}]
        set xt [expr {$cx + 2.3}]
        R nsubdiff [expr {$xt - 0.3}] [expr {$ys - 0.3}] [expr {$xt + 0.3}] [expr {$ys + 0.3}]
        R nsubdiffcont [expr {$xt - 0.08}] [expr {$ys - 0.08}] [expr {$xt + 0.08}] [expr {$ys + 0.08}]
        via 1 $xt $ys
        term $b $r down $xt $ys d2
    }
}
# chain of nf series resistor units (rhigh w 0.5 or rppd w 1), every end up: {A B sub}
proc reschain {r type name w l nf nets xl yb} {
    lassign $nets na nb nsub
    set dev [expr {$type eq "rh" ? "rhigh" : "rppd"}]
    set rh  [expr {$type eq "rh" ? 0.89 : 1.14}]
    set cxo [expr {$type eq "rh" ? 0.81 : 1.06}]
    set cy [expr {$yb + $l / 2.0 + 1.45}]
    set ytp [expr {$cy + $l / 2.0 + 0.24}]
    set ybp [expr {$cy - $l / 2.0 - 0.24}]
    set yrt [expr {$cy + $l / 2.0 + 0.99}]
    for {set k 0} {$k < $nf} {incr k} {
        set cx [expr {$xl + 1.3 + $k * 3.6}]
        placec $cx $cxo [expr {$yb + 0.46}]
        magic::gencell sg13g2::$dev ${name}_$k w $w l $l m 1 nx 1 bar 0
        set CX($k) $cx
        # ring to vss (sub), up from its top-left corner
        via 1 [expr {$cx - $rh + 0.08}] $yrt ; via 2 [expr {$cx - $rh + 0.08}] $yrt
        term $nsub $r up [expr {$cx - $rh + 0.08}] $yrt u3
    }
    # series joins on Metal2: bottom ends of units 0-1, top ends of 1-2, ...
    for {set k 0} {$k < $nf - 1} {incr k} {
        set yy [expr {$k % 2 ? $ytp : $ybp}]
        R metal2 $CX($k) [expr {$yy - 0.185}] $CX([expr {$k + 1}]) [expr {$yy + 0.185}]
    }
    via 2 $CX(0) $ytp
    term $na $r up $CX(0) $ytp u3
    set kl [expr {$nf - 1}]
    if {$nf % 2} {
        # free end at the bottom: Metal2 jog out to the right, up on Metal3
        set xj [expr {$CX($kl) + $rh + 0.45}]
        R metal2 $CX($kl) [expr {$ybp - 0.185}] $xj [expr {$ybp + 0.185}]
        via 2 $xj $ybp
        term $nb $r up $xj $ybp u3
    } else {
        via 2 $CX($kl) $ytp
        term $nb $r up $CX($kl) $ytp u3
    }
}
set RESERVE {}
proc mimcap {r name w nets xl yb} {
    global RESERVE
    lassign $nets top bot
    placec [expr {$xl + ($w + 1.2) / 2.0}] [expr {($w + 1.2) / 2.0}] $yb
    magic::gencell sg13g2::cap_cmim $name w $w l $w nx 1 ny 1 wmax 75 lmax 75
    set x1 [expr {$xl + $w + 1.2}]
    set yt [expr {$yb + $w + 1.2}]
    # top plate: TopMetal1 tab flush with the plate's left edge; bottom plate: Metal5 tab flush with the right edge
    term $top $r up [expr {$xl + 1.8}] [expr {$yt - 0.8}] u6
    term $bot $r up [expr {$x1 - 0.5}] $yt u5
    set m [expr {$::MIR ? -1 : 1}]
    lappend RESERVE [expr {$m * ($xl + 1.8)}] [expr {$m * ($x1 - 0.5)}]
}
proc item {r type w l nf name nets xl} {
    global YB
    set yb $YB($r)
    switch $type {
        n - p   { mos $r $type $name $w $l $nf $nets $xl $yb }
        ns - ps { small $r $type $name $w $nets $xl $yb }
        rh - rp { reschain $r $type $name $w $l $nf $nets $xl $yb }
        c       { mimcap $r $name $w $nets $xl $yb }
    }
}

# ---- place the rows
set GAP 2.0
for {set r 1} {$r <= $NROW} {incr r} {
    set xL -1.0 ; set xR 1.0
    foreach e $ROWS($r) {
        set us [devs $e]
        set f [foot {*}[lrange [lindex $us 0] 0 3]]
        switch [lindex $e 0] {
            C {
                set xc [expr {-$GAP * ([llength $us] - 1) / 2.0}]
                foreach u $us { set xc [expr {$xc - [foot {*}[lrange $u 0 3]] / 2.0}] }
                set xL [expr {$xc - $GAP}]
                foreach u $us { item $r {*}$u $xc ; set xc [expr {$xc + [foot {*}[lrange $u 0 3]] + $GAP}] }
                set xR $xc
            }
            R { item $r {*}[lindex $us 0] $xR ; set xR [expr {$xR + $f + $GAP}] }
            default {
                # L, or P: the N twin is the mirror image of the P device, wires and all
                foreach u $us { item $r {*}$u [expr {$xL - $f}] ; set MIR 1 }
                set MIR 0
                set xL [expr {$xL - $f - $GAP}]
                if {[lindex $e 0] eq "P"} { set xR [expr {$xR + $f + $GAP}] }
            }
        }
    }
    puts "int1_oa: row $r from x = $xL to $xR, y = $YB($r) + $H($r)"
}

# ---- terminals to their tracks
foreach t $TERMS {
    lassign $t net ch x y kind
    set ty $TY($ch,[tkey $net])
    switch $kind {
        u3 { R metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $ty ; via 3 $x $ty }
        d2 { R metal2 [expr {$x - 0.15}] $ty [expr {$x + 0.15}] $y ; via 2 $x $ty ; via 3 $x $ty }
        u5 { R metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] $ty ; via 4 $x $ty }
        u6 { R metal6 [expr {$x - 1.0}] [expr {$y - 0.5}] [expr {$x + 1.0}] [expr {$ty + 1.0}] ; stack $x $ty 4 6 }
    }
    lappend BX($net,$ch) $x
    if {![info exists FIRST($net)] && $kind eq "u3"} { set FIRST($net) [list $x $ty] }
}
# ---- spines (Metal5) for nets on more than one track, or leaving to int1_part
set NETS [lsort -unique [lmap k [array names BX] { lindex [split $k ,] 0 }]]
set USED {}
foreach n [array names SPX] { lappend USED $SPX($n) }
# a spine keeps 3 um from the others (long parallel Metal5) and from the MIM tabs
proc free {x} {
    foreach u $::USED { if {abs($u - $x) < 3.0} { return 0 } }
    foreach u $::RESERVE { if {abs($u - $x) < 2.0} { return 0 } }
    return 1
}
foreach net $NETS {
    set chs {} ; set xs {}
    foreach k [array names BX $net,*] { lappend chs [lindex [split $k ,] 1]; set xs [concat $xs $BX($k)] }
    if {[llength $chs] < 2 && ![info exists SPX($net)]} { continue }
    set twin [expr {[info exists TWIN($net)] ? $TWIN($net) : ""}]
    if {[info exists SPX($net)]} {
        set sx $SPX($net)
    } elseif {$twin ne "" && [info exists SPINE($twin)] && [free [expr {-$SPINE($twin)}]]} {
        # a side net's spine: the mirror of its twin's
        set sx [expr {-$SPINE($twin)}]
    } else {
        set x0 [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set sx $x0
        for {set n 0} {$n < 400} {incr n} {
            set sx [expr {$x0 + (($n % 2) ? 1 : -1) * (($n + 1) / 2) * 0.5}]
            # (and clear of the net's own via pads: a via4 pad 0.2 um beside a via3 pad leaves a Metal4 notch)
            set near 0
            foreach t $xs { if {abs($t - $sx) < 0.8} { set near 1 } }
            if {!$near && [free $sx]} { break }
        }
    }
    lappend USED $sx
    set SPINE($net) $sx
    puts "int1_oa: spine $net at x = $sx"
    set ys {}
    foreach ch $chs { lappend ys $TY($ch,[tkey $net]); lappend BX($net,$ch) $sx }
    set y0 [tcl::mathfunc::min {*}$ys] ; set y1 [tcl::mathfunc::max {*}$ys]
    if {[info exists SPX($net)]} { set y1 $ytop }
    set hw [expr {$net in {vdd vss vdda} ? 0.6 : 0.3}]
    R metal5 [expr {$sx - $hw}] [expr {$y0 - 0.2}] [expr {$sx + $hw}] [expr {$y1 + ($y1 == $ytop ? 0 : 0.2)}]
    foreach y $ys { via 4 $sx $y }
}
# ---- tracks (Metal4), one per net and channel half
foreach k [array names BX] {
    lassign [split $k ,] net ch
    set ty $TY($ch,[tkey $net])
    set x0 [tcl::mathfunc::min {*}$BX($k)] ; set x1 [tcl::mathfunc::max {*}$BX($k)]
    R metal4 [expr {$x0 - 0.2}] [expr {$ty - 0.15}] [expr {$x1 + 0.2}] [expr {$ty + 0.15}]
    set SEG($ch,[tkey $net],$net) [list $x0 $x1]
}
# a shared track's two halves must not meet
foreach k [array names SEG] {
    lassign [split $k ,] ch key net
    if {$net eq $key} { continue }
    if {[info exists SEG($ch,$key,$key)]} {
        lassign $SEG($k) a0 a1 ; lassign $SEG($ch,$key,$key) b0 b1
        if {!($a0 > $b1 + 0.6 || $b0 > $a1 + 0.6)} { puts "int1_oa: ERROR: $net meets $key on track $ch" }
    }
}
finish int1_oa

# ================================================================ top cell int1
load int1 -silent
box values 0um 0um 0um 0um
getcell int1_part child 0 0 parent 0 0
getcell int1_oa child 0 0 parent 0 0
# op-amp to int1_part: Metal5 from the op-amp's spines (top edge y = 0) up to a via stack on each net
proc up5 {x y from} { R metal5 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $y; stack $x $y $from 5 }
up5 $xvg 8.0 3
up5 [expr {-$xvg}] 8.0 3
up5 $xenb [lindex $tA 0] 3
up5 $oE2 [expr {$yA + 5.0}] 2
up5 -9.5 [expr {$yA + 10.7}] 1
up5 -61.5 2.2 1
# vss of int1_part's three pieces (switch tap and gate row B, gate row A, R_in's rings), which meet
# only through the substrate inside it, joined on Metal5 between R_in's units 6 and 7 (LVS wants metal): the
# tap to row A, R_in's rings to the dummies' ring (which reaches the tap)
set xvs [expr {($RX(6) + $RX(7)) / 2.0}]
R metal5 [expr {$xvs - 0.3}] 2.2 [expr {$xvs + 0.3}] [expr {$yA + 0.3}]
R metal5 [expr {$xvs - 0.3}] $dy1 [expr {$xvs + 0.3}] [expr {$cy + 17.3}]
foreach y [list 2.2 [expr {$yA + 0.3}] [expr {$cy + 17.3}]] { stack $xvs $y 1 5 }
# fb: up to the reset switches' Metal5 landing under B2
foreach x [list $xfb [expr {-$xfb}]] { R metal5 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {$yb2 - 2.0}] }
# int1's ports, labelled on metal in the top cell over the sub-cells' (ena, enb stay inside)
set done {}
foreach p $PINS {
    lassign $p name layer x y
    if {$name in {ena enb} || $name in $done} { continue }
    lappend done $name
    R $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    pin $name $layer $x $y
}
foreach name {outp outn ibias} {
    lassign $FIRST($name) x y
    R metal3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    pin $name metal3 $x $y
}
save int1
# one GDS write a session: a second one (int1_part first, then int1) lost the pSD over the rppd
# bodies in the second file. layout/fix_gds.py IN OUT CELL cuts a sub-cell out of this one.
gds write $out/int1_raw.gds
quit -noprompt
