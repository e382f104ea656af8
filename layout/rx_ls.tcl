# rx_ls.tcl -- layout of the GRS level shifter (spice/rx/rx_ls.spice): common-gate input Mcg,
# replica leg Mrp, constant-gm bias, unit res_high_po array, two MIM caps.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rx_ls.tcl
# writes build/layout/rx_ls.gds (run from the project's root). Every device is the kit's
# generator (magic::gencell_makecell sky130::...); the wiring below is drawn by hand, coordinates
# in um. The three leaves (rx_term, rx_ls, slicer) are the drawn sign-off cells, not rx_fe: see
# layout/rx_term.tcl's header.
#
# Floorplan (x to the right, the pad edge at x = 0):
#   x  0 .. 14.4  nfet_01v8_lvt unit array (W 1, L 0.15), 7 columns x 6 rows, ptap ring:
#                 rows 0-4: Mcg 20 units and Mrp 5 units, common centroid: Mrp at the array's
#                 centre and its four inner diagonals, so both legs have the same centroid;
#                 row 5: M2 M2 M1 M2 M2 (the bias mirror's units, same density as Mcg);
#                 columns 0 and 6 of every row: dummies (gate, source, drain on vss);
#                 row 6: start-up Ms3 and Ms2 (L 0.5).
#                 pad spine on met3 at x = 2 along the pad edge; vo, sr, vr, vb, vss, pb, vdd,
#                 s2, s1 spines on met3 at x = 15 .. 23.1; the rows' met2 tracks run to them.
#   x 22 .. 54    res_high_po unit array (w 1.41, l 1.9), 13 columns x 2 rows, ptap ring;
#                 row A: D Rr1 Rr2 RL Rr3 Rr4 Rs1..Rs6 D (RL between the four Rr units);
#                 row B: D Rrt x6 Rx Rxp x4 D; series and parallel joins by met1 between ends.
#   x 25 .. 44    pfet array under the resistors (M3, M4, Ms1) in an nwell with an ntap ring.
#   x 57 .. 79    Cb (20 x 20 um, vb to vss) and Cr (15 x 15 um, vr to vdd), cap_mim_m3_1.
# Ports: pad on met3 at the left edge; vo, vr, vss, vdd on met3 spines at the top edge.
# Run (signoff run signoff/rx_fe.toml --only drc,lvs,pex): DRC clean in Magic's rules and the
# kit's KLayout deck, LVS match, 3333 um2, wiring 236 fF in all (extracted, C only), of which
# ~26 fF on vo: with it, benches/rx_ls.sp (signoff sim, tt, on a copy of signoff/tobra.toml
# with rx_term's and rx_ls's layout keys) gives -3 dB at 5.2 GHz extracted against 12.2 GHz on
# the schematic, the gain unchanged (3.95).

# no stale result: the old GDS goes first, so a script that stops writes none
file delete -force build/layout/rx_ls.gds

drc off
# coordinates are written in um and turned into Magic's internal units (0.005 um) by u;
# snap internal makes Magic take box and getcell values in those units
snap internal
load rx_ls
select top cell
box values 0 0 0 0

# --- drawing helpers (um; Magic's internal grid is 0.005 um) -------------------------------
proc u {x} { return [expr {round($x * 200)}] }
proc rect {layer x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}
# via1 (met1-met2), via2 (met2-met3), via3 (met3-met4) centred on (x, y), with their pads
proc v12 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc v23 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc v34 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
# met2 track at height y from x0 to x1 (w wide); met3 spine at x from y0 to y1 (0.5 um)
proc m2h {x0 x1 y {w 0.3}} { rect metal2 $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}] }
proc m3v {x y0 y1} { rect metal3 [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $y1 }
# met1 stripe (0.23 um wide) at x from y0 to y1
proc m1v {x y0 y1} { rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1 }
# tap ring (diffusion, li, met1), outer edges x0 y0 x1 y1, width w; kind psub (vss) or nsub (vdd)
proc tapring {x0 y0 x1 y1 w kind} {
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + $w}] $x0 [expr {$y1 - $w}] $x1 $y1 \
                           $x0 $y0 [expr {$x0 + $w}] $y1 [expr {$x1 - $w}] $y0 $x1 $y1] {
        rect ${kind}diff $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
    }
    # contacts 0.2 um short of each side's ends (licon.7 and li.5 want 0.12 and 0.08 one way)
    foreach {a b c d} [list [expr {$x0 + 0.2}] $y0 [expr {$x1 - 0.2}] [expr {$y0 + $w}] \
                           [expr {$x0 + 0.2}] [expr {$y1 - $w}] [expr {$x1 - 0.2}] $y1 \
                           $x0 [expr {$y0 + 0.2}] [expr {$x0 + $w}] [expr {$y1 - 0.2}] \
                           [expr {$x1 - $w}] [expr {$y0 + 0.2}] $x1 [expr {$y1 - 0.2}]] {
        rect ${kind}diffcont $a $b $c $d
        rect viali [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    }
}
# a generator cell placed with its origin at (x, y)
proc place {cell name x y} {
    load rx_ls
    select top cell
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $x] [u $y]
    identify $name
    select clear
}

# --- the kit's devices ---------------------------------------------------------------------
# nfet unit (origin at the channel): source met1 x -0.335..-0.105, drain 0.105..0.335,
# both y -0.655..0.345; gate contact met1 x +-0.145, y 0.505..0.735
set nu [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
            w 1 l 0.15 nf 1 m 1 guard 0 topc 1 botc 0]
# start-up nfets, L 0.5: source met1 centre -0.395, drain +0.395, gate met1 x +-0.23
set nms2 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
              w 1 l 0.5 nf 1 m 1 guard 0 topc 1 botc 0]
set nms3 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
              w 1 l 0.5 nf 1 m 1 guard 0 topc 1 botc 0]
# pfets: W 2 L 0.5 (pads y -1.18..0.82, gate 1.025..1.255); W 0.42 L 10 (source met1 centre
# -5.145, drain +5.145, pads y -0.39..0.03, gate met1 x +-4.98, y 0.235..0.465)
set pm [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
            w 2 l 0.5 nf 1 m 1 guard 0 topc 1 botc 0]
set pms1 [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
              w 0.42 l 10 nf 1 m 1 guard 0 topc 1 botc 0]
# resistor unit: poly x +-0.705, ends' met1 x +-0.655, y +-(0.895 .. 3.0)
set ru [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
            w 1.41 l 1.9 nx 1 m 1 guard 0]
# MIM caps: the met3 plate is the bottom (second terminal), the met4 over it the top (first)
set cr [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 15 l 15]
set cb [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 20 l 20]

# ===========================================================================================
# nfet unit array
# ===========================================================================================
# columns x = 4.0 + 1.5 c, rows y = 40 - 5.6 r; under each row five met2 tracks at
# y - 1.1, -1.7, -2.3, -2.9, -3.5 (T0..T4); over it the row's gate track at y + 1.4.
# Signal and gate tracks 0.2 um wide (0.4 apart: less pad and vo capacitance; ~0.1 mA each,
# under met2's 2.8 mA/um), the vss tracks 0.3.
set wt 0.2
proc colx {c} { return [expr {4.0 + 1.5 * $c}] }
proc rowy {r} { return [expr {40.0 - 5.6 * $r}] }
proc trk {r k} { return [expr {[rowy $r] - 1.1 - 0.6 * $k}] }
# spines (met3)
set xpad 2.0
set xvo 15.0
set xsr 15.9
set xvr 16.8
set xvb 17.7
set xvss 18.6
set xpb 19.5
set xvdd 21.3
set xs2 22.2
set xs1 23.1
set ytop 43.5

# a unit's source (side -1) or drain (side +1) down to track k of its row, dx: half pitch of S/D
proc sd {x y side k r {dx 0.22}} {
    set xs [expr {$x + $side * $dx}]
    set yt [trk $r $k]
    m1v $xs [expr {$yt - 0.1}] [expr {$y - 0.3}]
    v12 $xs $yt
}

# roles, rows 0-4: C = Mcg (source pad T0, drain vo T1), R = Mrp (source sr T2, drain vr T3)
set roles {
    {C C C C C}
    {C R C R C}
    {C C R C C}
    {C R C R C}
    {C C C C C}
}
set ncg 0
set nrp 0
for {set r 0} {$r < 6} {incr r} {
    set y [rowy $r]
    for {set c 0} {$c < 7} {incr c} {
        set x [colx $c]
        if {$c == 0 || $c == 6} {
            place $nu XD${r}_$c $x $y
            # dummy: gate to its source, source and drain joined down to vss (T4)
            rect metal1 [expr {$x - 0.335}] [expr {$y + 0.3}] [expr {$x - 0.105}] [expr {$y + 0.735}]
            rect metal1 [expr {$x - 0.335}] [expr {[trk $r 4] - 0.1}] [expr {$x + 0.335}] [expr {$y - 0.3}]
            v12 $x [trk $r 4]
            continue
        }
        if {$r < 5} {
            set role [lindex $roles $r [expr {$c - 1}]]
            if {$role eq "C"} {
                place $nu XMcg_$ncg $x $y
                incr ncg
                sd $x $y -1 0 $r
                sd $x $y 1 1 $r
            } else {
                place $nu XMrp_$nrp $x $y
                incr nrp
                sd $x $y -1 2 $r
                sd $x $y 1 3 $r
            }
        } else {
            # row 5, the bias units: M1 in the middle (source s1 T1, drain vb T0),
            # M2 around it (source s2 T3, drain pb T2)
            if {$c == 3} {
                place $nu XM1 $x $y
                sd $x $y -1 1 $r
                sd $x $y 1 0 $r
            } else {
                place $nu XM2_$c $x $y
                sd $x $y -1 3 $r
                sd $x $y 1 2 $r
            }
        }
    }
    # the row's active gates joined in met1, up to its gate track (vb) at y + 1.4
    rect metal1 [expr {[colx 1] - 0.145}] [expr {$y + 0.505}] [expr {[colx 5] + 0.145}] [expr {$y + 0.735}]
    m1v [colx 3] [expr {$y + 0.5}] [expr {$y + 1.5}]
    v12 [colx 3] [expr {$y + 1.4}]
    m2h [expr {[colx 3] - 0.16}] [expr {$xvb + 0.2}] [expr {$y + 1.4}] $wt
    v23 $xvb [expr {$y + 1.4}]
    # vss track T4 of every row: dummies, the ring (via1 on its right side), the vss spine
    m2h [expr {[colx 0] - 0.4}] [expr {$xvss + 0.2}] [trk $r 4]
    v12 14.1 [trk $r 4]
    v23 $xvss [trk $r 4]
}
# rows 0-4: pad T0 (to the pad spine), vo T1 (to the vo spine); rows 1-3: sr T2, vr T3
for {set r 0} {$r < 5} {incr r} {
    m2h [expr {$xpad - 0.2}] [expr {[colx 5] - 0.22 + 0.16}] [trk $r 0] $wt
    v23 $xpad [trk $r 0]
    m2h [expr {[colx 1] + 0.22 - 0.16}] [expr {$xvo + 0.2}] [trk $r 1] $wt
    v23 $xvo [trk $r 1]
    if {$r >= 1 && $r <= 3} {
        m2h [expr {[colx 1] - 0.22 - 0.16}] [expr {$xsr + 0.2}] [trk $r 2] $wt
        v23 $xsr [trk $r 2]
        m2h [expr {[colx 1] + 0.22 - 0.16}] [expr {$xvr + 0.2}] [trk $r 3] $wt
        v23 $xvr [trk $r 3]
    }
}
# row 5: vb T0 to the vb spine, s1 T1 to the s1 spine, pb T2 to the pb spine, s2 T3 to s2
m2h [expr {[colx 3] + 0.22 - 0.16}] [expr {$xvb + 0.2}] [trk 5 0] $wt
v23 $xvb [trk 5 0]
m2h [expr {[colx 3] - 0.22 - 0.16}] [expr {$xs1 + 0.2}] [trk 5 1] $wt
v23 $xs1 [trk 5 1]
m2h [expr {[colx 1] + 0.22 - 0.16}] [expr {$xpb + 0.2}] [trk 5 2] $wt
v23 $xpb [trk 5 2]
m2h [expr {[colx 1] - 0.22 - 0.16}] [expr {$xs2 + 0.2}] [trk 5 3] $wt
v23 $xs2 [trk 5 3]

# row 6: start-up. Ms3 (col 1): drain pb T1, gate x, source vb T2. Ms2 (col 4): drain x T0,
# gate vb, source vss T4. Their tracks run on to the pfets (x, pb, vb).
set y6 [rowy 6]
set xm3 [colx 1]
set xm2 [colx 4]
place $nms3 XMs3 $xm3 $y6
place $nms2 XMs2 $xm2 $y6
sd $xm3 $y6 1 1 6 0.395
sd $xm3 $y6 -1 2 6 0.395
sd $xm2 $y6 1 0 6 0.395
sd $xm2 $y6 -1 4 6 0.395
# Ms2's gate up to a vb track at y6 + 1.4
m1v $xm2 [expr {$y6 + 0.5}] [expr {$y6 + 1.5}]
v12 $xm2 [expr {$y6 + 1.4}]
m2h [expr {$xm2 - 0.16}] [expr {$xvb + 0.2}] [expr {$y6 + 1.4}] $wt
v23 $xvb [expr {$y6 + 1.4}]
# Ms3's gate (x) up, across to met3 and down to the x track T0
m1v $xm3 [expr {$y6 + 0.5}] [expr {$y6 + 1.5}]
v12 $xm3 [expr {$y6 + 1.4}]
v23 $xm3 [expr {$y6 + 1.4}]
m3v $xm3 [trk 6 0] [expr {$y6 + 1.4}]
v23 $xm3 [trk 6 0]
# row 6's vss T4 to the vss spine, through the ring
m2h [expr {$xm2 - 0.55}] [expr {$xvss + 0.2}] [trk 6 4]
v12 14.1 [trk 6 4]
v23 $xvss [trk 6 4]

# ptap ring around the nfet array (vss)
tapring 0.6 1.4 14.4 42.6 0.6 psub

# ===========================================================================================
# pfets: M3, M4 (W 2, L 0.5) and Ms1 (W 0.42, L 10) in one nwell with an ntap ring (vdd)
# ===========================================================================================
set yp 8.0
set x3 28.0
set x4 31.0
set xs1p 38.0
place $pm XM3 $x3 $yp
place $pm XM4 $x4 $yp
place $pms1 XMs1 $xs1p $yp
rect nwell 24.6 2.2 44.8 12.0
tapring 25.0 2.6 44.4 11.6 0.6 nsub
# tracks under the pfets: vdd 6.0 (sources), x 5.3, pb 4.7, vb 4.1 (the row 6 tracks, extended)
set yvdd 6.0
set yx [trk 6 0]
set ypb [trk 6 1]
set yvbp [trk 6 2]
foreach xs [list [expr {$x3 - 0.395}] [expr {$x4 - 0.395}]] {
    m1v $xs [expr {$yvdd - 0.1}] [expr {$yp - 1.0}]
    v12 $xs $yvdd
}
m1v [expr {$xs1p - 5.145}] [expr {$yvdd - 0.1}] [expr {$yp - 0.2}]
v12 [expr {$xs1p - 5.145}] $yvdd
m2h [expr {$xvdd - 0.2}] [expr {$xs1p - 5.145 + 0.16}] $yvdd
v23 $xvdd $yvdd
v12 25.3 $yvdd
# M3: drain and gate joined (diode), down to pb; M4: drain to vb, gate on M3's gate
m1v [expr {$x3 + 0.395}] [expr {$ypb - 0.1}] [expr {$yp + 1.2}]
v12 [expr {$x3 + 0.395}] $ypb
rect metal1 [expr {$x3 - 0.23}] [expr {$yp + 1.025}] [expr {$x4 + 0.23}] [expr {$yp + 1.255}]
m1v [expr {$x4 + 0.395}] [expr {$yvbp - 0.1}] [expr {$yp - 1.0}]
v12 [expr {$x4 + 0.395}] $yvbp
# Ms1: drain to x, gate to vss (via1 on its gate, met2 up and across to the vss spine)
m1v [expr {$xs1p + 5.145}] [expr {$yx - 0.1}] [expr {$yp - 0.2}]
v12 [expr {$xs1p + 5.145}] $yx
v12 $xs1p [expr {$yp + 0.35}]
rect metal2 [expr {$xs1p - 0.15}] [expr {$yp + 0.2}] [expr {$xs1p + 0.15}] 12.75
m2h [expr {$xvss - 0.2}] [expr {$xs1p + 0.15}] 12.6
v23 $xvss 12.6
# row 6 tracks extended to the pfets
m2h [expr {$xm3 - 0.2}] [expr {$xs1p + 5.145 + 0.16}] $yx
m2h [expr {$xm3 + 0.395 - 0.16}] [expr {$x3 + 0.395 + 0.16}] $ypb
v23 $xpb $ypb
m2h [expr {$xm3 - 0.395 - 0.16}] [expr {$x4 + 0.395 + 0.16}] $yvbp
v23 $xvb $yvbp

# ===========================================================================================
# resistor unit array: 13 columns x 2 rows, pitch 2.3 um, dummies in columns 0 and 12
# ===========================================================================================
proc rcx {c} { return [expr {24.7 + 2.3 * $c}] }
set yA 27.5
set yB 17.5
for {set c 0} {$c < 13} {incr c} {
    place $ru XRA_$c [rcx $c] $yA
    place $ru XRB_$c [rcx $c] $yB
}
# an end's met1 pad: row y, top (+1) or bottom (-1)
proc rpad {c y side} {
    set x [rcx $c]
    if {$side > 0} { return [list [expr {$x - 0.655}] [expr {$y + 0.895}] [expr {$x + 0.655}] [expr {$y + 3.0}]] }
    return [list [expr {$x - 0.655}] [expr {$y - 3.0}] [expr {$x + 0.655}] [expr {$y - 0.895}]]
}
# join the same end of columns c0..c1 in met1 (series turn or parallel strip)
proc rjoin {c0 c1 y side} {
    set a [rpad $c0 $y $side]
    set b [rpad $c1 $y $side]
    rect metal1 [lindex $a 0] [expr {[lindex $a 1] + 0.3}] [lindex $b 2] [expr {[lindex $a 3] - 0.3}]
}
# ptap ring around the resistors (vss), 0.6 um clear of their poly (poly.9: 0.48)
tapring 22.8 13.2 54.2 32.8 0.6 psub
# dummies: both ends to the ring's sides
foreach y [list $yA $yB] {
    foreach side {1 -1} {
        set a [rpad 0 $y $side]
        rect metal1 23.0 [expr {[lindex $a 1] + 0.3}] [lindex $a 2] [expr {[lindex $a 3] - 0.3}]
        set b [rpad 12 $y $side]
        rect metal1 [lindex $b 0] [expr {[lindex $b 1] + 0.3}] 54.0 [expr {[lindex $b 3] - 0.3}]
    }
}
# row A: c1 Rr1 (vdd - vr1), c2 Rr2 (vr1 - vr2), c3 RL (vdd - vo), c4 Rr3 (vr2 - vr3),
#        c5 Rr4 (vr3 - vr): RL in the middle of its four replica units, and next to the nfet
#        array, for the shortest vo; c6..c11 Rs1..Rs6 as a serpentine from s2 (c6 bottom) to
#        vss (c11 bottom, down to row B's vss strip)
rjoin 1 2 $yA -1
rjoin 4 5 $yA -1
rjoin 6 7 $yA 1
rjoin 7 8 $yA -1
rjoin 8 9 $yA 1
rjoin 9 10 $yA -1
rjoin 10 11 $yA 1
# c11's bottom end (vss) down across the channel (met2 tracks) to row B's top vss strip
rect metal1 [expr {[rcx 11] - 0.4}] [expr {$yB + 2.7}] [expr {[rcx 11] + 0.4}] [expr {$yA - 1.2}]
# tracks over row A's top ends: vdd 29.0 (c1, c3; 0.5 um wide: RL and the replica's 0.67 mA),
# vr2 30.0 (c2, c4), vr 31.5 (c5)
set yvddA 29.0
foreach c {1 3} { v12 [rcx $c] $yvddA }
m2h [expr {$xvdd - 0.2}] 57.2 $yvddA 0.5
v23 $xvdd $yvddA
foreach c {2 4} { v12 [rcx $c] 30.0 }
m2h [expr {[rcx 2] - 0.16}] [expr {[rcx 4] + 0.16}] 30.0
set yvr [trk 1 3]
m1v [rcx 5] [expr {$yA + 2.9}] [expr {$yvr + 0.1}]
v12 [rcx 5] $yvr
m2h [expr {$xvr - 0.2}] 55.7 $yvr
# s2 over row A's bottom ends (25.5) to c6
v12 [rcx 6] 25.5
m2h [expr {$xs2 - 0.2}] [expr {[rcx 6] + 0.16}] 25.5
v23 $xs2 25.5
# row B: c1..c6 Rrt (sr top, vss bottom); c7 Rx (s1 top, s1a bottom); c8..c11 Rxp (vss top,
# s1a bottom)
rjoin 1 6 $yB 1
rjoin 0 6 $yB -1
rjoin 7 11 $yB -1
rjoin 8 12 $yB 1
# channel between the rows: vo 21.5 (row 3's T1, on to RL's bottom end; 0.4 um wide, all of
# Mcg's 0.54 mA), s1 22.5, sr 23.5
set yvoc [trk 3 1]
m1v [rcx 3] [expr {$yvoc - 0.1}] [expr {$yA - 2.9}]
v12 [rcx 3] $yvoc
m2h [expr {$xvo - 0.2}] [expr {[rcx 3] + 0.16}] $yvoc 0.4
m1v [rcx 7] [expr {$yB + 2.9}] 22.6
v12 [rcx 7] 22.5
m2h [expr {$xs1 - 0.2}] [expr {[rcx 7] + 0.16}] 22.5
v23 $xs1 22.5
m1v [rcx 1] [expr {$yB + 2.9}] 23.6
v12 [rcx 1] 23.5
m2h [expr {$xsr - 0.2}] [expr {[rcx 1] + 0.16}] 23.5
v23 $xsr 23.5
# the resistor ring to vss: row 4's vss track on to the ring's left side
m2h $xvss 23.3 [trk 4 4]
v12 23.1 [trk 4 4]

# ===========================================================================================
# MIM caps
# ===========================================================================================
# Cb (vb top, vss bottom) at (68, 11.5); Cr (vr top, vdd bottom) at (66, 34.5)
place $cb XCb 68.0 11.5
place $cr XCr 66.0 34.5
# Cb top: met4 strap from the vb spine at y 16; bottom: met3 to the resistor ring's right side
rect metal4 [expr {$xvb - 0.2}] 15.6 59.0 16.4
v34 $xvb 16.0
rect metal3 53.7 14.5 57.6 15.5
v12 53.9 15.0
v23 53.9 15.0
# Cr top: met4 strap out to the left, via3/via2 down to the vr track; bottom: a met3 tab
# on its left edge to the vdd track
rect metal4 55.3 [expr {$yvr - 0.4}] 59.0 [expr {$yvr + 0.4}]
v34 55.5 $yvr
v23 55.5 $yvr
rect metal3 55.1 [expr {$yvr - 0.3}] 55.9 [expr {$yvr + 0.3}]
rect metal3 56.6 [expr {$yvddA - 0.4}] 58.0 [expr {$yvddA + 0.4}]
v23 57.0 $yvddA

# ===========================================================================================
# spines (met3) and ports
# ===========================================================================================
m3v $xpad [expr {[trk 4 0] - 0.2}] [expr {[trk 0 0] + 0.2}]
rect metal3 0.0 [expr {[trk 4 0] - 0.2}] [expr {$xpad + 0.25}] [expr {[trk 4 0] + 0.8}]
m3v $xvo [expr {[trk 4 1] - 0.2}] $ytop
m3v $xsr [expr {[trk 3 2] - 0.2}] [expr {[trk 1 2] + 0.2}]
m3v $xvr [expr {[trk 3 3] - 0.2}] $ytop
m3v $xvb [expr {$yvbp - 0.2}] [expr {[rowy 0] + 1.6}]
m3v $xvss [expr {[trk 6 4] - 0.2}] $ytop
m3v $xpb [expr {$ypb - 0.2}] [expr {[trk 5 2] + 0.2}]
m3v $xvdd [expr {$yvdd - 0.2}] $ytop
m3v $xs2 [expr {[trk 5 3] - 0.2}] 25.7
m3v $xs1 [expr {[trk 5 1] - 0.2}] 22.7

proc pin {name n x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    label $name FreeSans 0.5 0 0 0 c metal3
    port make $n
}
pin pad 1 0.0 [expr {[trk 4 0] - 0.2}] 0.8 [expr {[trk 4 0] + 0.8}]
pin vo 2 [expr {$xvo - 0.25}] [expr {$ytop - 0.8}] [expr {$xvo + 0.25}] $ytop
pin vr 3 [expr {$xvr - 0.25}] [expr {$ytop - 0.8}] [expr {$xvr + 0.25}] $ytop
pin vdd 4 [expr {$xvdd - 0.25}] [expr {$ytop - 0.8}] [expr {$xvdd + 0.25}] $ytop
pin vss 5 [expr {$xvss - 0.25}] [expr {$ytop - 0.8}] [expr {$xvss + 0.25}] $ytop

load rx_ls
select top cell
puts "rx_ls: bbox [box values] (internal units of 0.005 um); Mcg $ncg units, Mrp $nrp units"
drc on
drc check
drc catchup
puts "rx_ls: magic drc count [drc list count total]"
foreach {why boxes} [drc listall why] { puts "  drc: $why ([llength $boxes])"; foreach b [lrange $boxes 0 5] { puts "     at [lmap v $b {expr {$v / 200.0}}] um" } }
file mkdir build/layout
gds write build/layout/rx_ls.gds
quit -noprompt
