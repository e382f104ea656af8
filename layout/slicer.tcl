# slicer.tcl -- layout of the slicer (spice/rx/slicer.spice): static preamp with the trim pair,
# StrongARM core, two inverter stages into an SR latch with keepers, two 6-bit R-2R trim ladders
# with their bit drivers, two MIM bypass caps, the bias.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/slicer.tcl
# writes build/layout/slicer.gds (run from the project's root; the environment's SLICER_GDS, if
# set, names another file). Every transistor, resistor and capacitor is the kit's generator
# (magic::gencell / gencell_makecell); every net's wires are written below, coordinates in um.
# As layout/rx_term.tcl says, the leaves are listed in signoff/rx_fe.toml; this cell is drawn
# once and placed twice by layout/rx_fe.tcl.
#
# Floorplan. Middle column, bottom to top: the trim bit drivers, the preamp, then the core
# cluster, drawn in columns (an nfet under a pfet at each x, gates facing one channel between
# the rows; the section's header below has the table): the StrongARM's nfets, channel X, its
# pfets, then over them and in the same n-well the output stage's pfets, channel Y, its nfets.
# One substrate-tap ring around the core nfets, one n-well with its tap ring around both pfet
# rows, one substrate-tap ring around the output nfets; no device has a ring of its own. The
# load and bias resistors stand beside the preamp and core; the trim ladders with their MIM caps
# on the far flanks.
#   trim bit drivers: I2 (tb_i -> ta_i) left, I1 (t_i -> tb_i) right, bit i in column
#     +-(0.665 + 1.33 i); N W 1 gate up, P W 2 gate down, the gates joined by met1; outputs rise
#     on met3 between the columns; tb_i crosses to I2's gate on the tracks above the pfets;
#   preamp: Mpb at the axis, tails Mpt (left) and Mtt (right), input pair Mp_a | Mp_b, trim pair
#     Ma1 | Ma2 outside it; gates below, sources and drains up (pn | pp on to the core).
# Flanks: load resistors Rla | Rlb (res_high_po 1.41 x 11.72: the generator draws no w 1) and
# the bias resistor Rpb (left), then the ladders (one generator array of 20 stripes 0.35 x 52 each
# side, stripe 19 innermost) with a 7 x 7 um MIM over each; vo / vr and vta / vtb rise on met3
# beside the middle column; vss (left) and vdd (right) rails on met4, buses on met4 at the top.
# Mirrored nets get the same neighbours (unequal neighbours of xo and xr give the slicer an
# offset: doc/failures.rst): in channel X, pp | pn, clk, xo, xr, clk.
# Ports: vo, vr, t0..t5 on met3 at the bottom edge; clk on met3 at the axis in channel X, q and
# qb on their met3 lines in channel Y; vss, vdd on the met4 buses.
# Drawn wiring (pex of signoff/rx_fe.toml,
# capacitance only, each net's sum) is written beside each net's drawing below; clk carries
# 16 um of gate (Mt 8, the four resets W 2), as spice/rx/slicer.spice's clk does.
#
# DRC clean in Magic's full rules and the kit's KLayout deck and LVS-equal to
# spice/rx/slicer.spice (signoff/rx_fe.toml); 3932 um2 (63.1 x 62.2 um).

# no stale GDS survives a failed run
set gdsout [expr {[info exists ::env(SLICER_GDS)] ? $::env(SLICER_GDS) : "build/layout/slicer.gds"}]
file delete -force $gdsout
drc off
snap internal
load slicer
select top cell
box values 0 0 0 0

# --- drawing helpers (um; Magic's internal grid is 0.005 um) -------------------------------
proc u {x} { return [expr {round($x * 200)}] }
proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { set t $x0; set x0 $x1; set x1 $t }
    if {$y0 > $y1} { set t $y0; set y0 $y1; set y1 $t }
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}
# via1, via2, via3 centred on (x, y), with their metal pads
proc v12 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc v23 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.2}] [expr {$x + 0.17}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc v34 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
# a via stack from met1 to met3 (v13) and from met2 to met4 (v24)
proc v13 {x y} { v12 $x $y; v23 $x $y }
proc v24 {x y} { v23 $x $y; v34 $x $y }
# wires: met2 track (0.3 wide) at y from x0 to x1; met3 line (0.34 wide) at x from y0 to y1;
# met1 line (0.23 wide) at x from y0 to y1; met4 line (0.6 wide)
proc m2h {x0 x1 y} { rect metal2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}] }
proc m3v {x y0 y1} { rect metal3 [expr {$x - 0.17}] $y0 [expr {$x + 0.17}] $y1 }
proc m1v {x y0 y1} { rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1 }
proc m4v {x y0 y1} { rect metal4 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1 }
proc m4h {x0 x1 y} { rect metal4 $x0 [expr {$y - 0.4}] $x1 [expr {$y + 0.4}] }
# a tap ring's li tied up to met1 at (x, y) (mcon with a 0.3 um met1 pad)
proc tie {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
# substrate-tap ring (vss) and n-well with an n-tap ring (vdd) on the box's outline (li only)
proc pring {x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    sky130::subconn_guard_draw
}
proc nring {x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    sky130::nwell_draw
}

# --- devices: the kit's generator, nf 1, one gate contact ------------------------------------
# dev NAME MODEL W L SIDE XC Y: SIDE b puts the gate contact below the diffusion, whose bottom
# is at Y; SIDE t puts it above, the diffusion's top at Y. Measured from the generator's cells
# (origin at the cell's centre): the diffusion is L + 0.58 wide, its source/drain met1 stripes
# (0.23 wide) centred at +-(L / 2 + 0.145); the gate's met1 pad 0.29 wide, 0.16 .. 0.39 (nfet)
# or 0.205 .. 0.435 (pfet) beyond the diffusion; the diffusion sits 0.155 (nfet) or 0.18 (pfet)
# off the origin, away from the gate contact.
array set D {}
set cells [dict create]
proc dev {name model w l side xc y} {
    global D cells
    set key "$model/$w/$l/$side"
    if {![dict exists $cells $key]} {
        if {$side eq "b"} { set tc 0; set bc 1 } else { set tc 1; set bc 0 }
        dict set cells $key [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf 1 m 1 guard 0 topc $tc botc $bc]
    }
    set p [string match pfet* $model]
    set off [expr {$p ? 0.18 : 0.155}]
    if {$side eq "b"} {
        set yb $y; set yt [expr {$y + $w}]
        set yo [expr {$yb + $w / 2.0 - $off}]
        set gy [expr {$yb - ($p ? 0.32 : 0.275)}]
    } else {
        set yt $y; set yb [expr {$y - $w}]
        set yo [expr {$yb + $w / 2.0 + $off}]
        set gy [expr {$yt + ($p ? 0.32 : 0.275)}]
    }
    load slicer
    select top cell
    box values 0 0 0 0
    getcell [dict get $cells $key] child 0 0 parent [u $xc] [u $yo]
    identify $name
    select clear
    set s [expr {$l / 2.0 + 0.145}]
    set D($name,l) [expr {$xc - $s}]
    set D($name,r) [expr {$xc + $s}]
    set D($name,x) $xc
    set D($name,yb) $yb
    set D($name,yt) $yt
    set D($name,gy) $gy
    set D($name,side) $side
    # the gate pad's half width (generator: 0.145 up to L 0.3, 0.155 at L 0.35, 0.23 at L 0.5)
    set D($name,ph) [expr {$l >= 0.5 ? 0.23 : ($l >= 0.35 ? 0.155 : 0.145)}]
}
# a source/drain stripe (l or r) of a device to a met2 track at y, by a met1 stub and via1
proc sd {name which y} {
    global D
    set x $D($name,$which)
    if {$y > $D($name,yt)} { m1v $x [expr {$D($name,yt) - 0.2}] $y } \
    elseif {$y < $D($name,yb)} { m1v $x $y [expr {$D($name,yb) + 0.2}] }
    v12 $x $y
}
# the stripe's x
proc sx {name which} { global D; return $D($name,$which) }
# a gate pad to a met2 track at y (met1 0.29 wide from the pad, via1)
proc gt {name y} {
    global D
    set x $D($name,x)
    set g $D($name,gy)
    set h $D($name,ph)
    rect metal1 [expr {$x - $h}] [expr {$g}] [expr {$x + $h}] $y
    v12 $x $y
}
# ============================================================================================
# Levels (y, um). Each row's devices line up on the edge of their diffusion that faces their
# gate contacts' opposite side, and every row's met2 tracks are named here.
# ============================================================================================
# trim drivers (bottom block)
set yE {0.8 1.4 2.0 2.6 3.2 3.8}   ;# bit i's output track to its ladder input d_i
set yEd 4.4                         ;# nfet drains to their output risers
set yEs 5.0                         ;# vss of the driver nfets
set yDn 6.6                         ;# driver nfets' diffusion top (gates above)
set yDp 8.7                         ;# driver pfets' diffusion bottom (gates below)
set yGj 7.65                        ;# driver gate joins' via
set yH1 11.6                        ;# pfet drains to their output risers
set yH2 12.2                        ;# vdd of the driver pfets
proc yH {i} { return [expr {12.8 + 0.6 * $i}] }  ;# tb_i from I1 (right) to I2's gate (left)
# preamp: gate tracks below, the row, source/drain tracks above (channel A)
set yP3 16.3; set yP2 16.9; set yP1 17.5
set yPn 18.07
set yAvss 22.57; set yApt 23.17; set yAptt 23.77
# channel A under the core: pn (left) | pp (right) from the preamp, the core's vss, the tail
# link and io (right) | ir (left); yRl: the load resistors' lower ends
set yApn 24.37; set yAvc 24.97; set yAtail 25.57; set yAio 26.17; set yRl 26.77
# the core cluster (right half = xo side; the left half is its mirror image)
set yNt 31.77                       ;# core nfets' diffusion top (gates up into channel X)
set wmt 1                           ;# the tail's finger width (8 fingers: W 8)
set yNtail [expr {$yNt - 0.25}]     ;# over the tail nfets and Mi: tail
set yNvss [expr {$yNt - 0.75}]      ;# over the tail nfets: vss
# channel X: pp | pn, clk (the nfets' side), xo, xr, clk (the pfets' side)
set yX1 32.22; set yX2 32.72; set yX3 33.22; set yX4 33.72; set yX5 34.22
set yPb 34.87                       ;# core pfets' diffusion bottom (gates down into X)
set yBv 38.32                       ;# vdd of both pfet rows
set yOpt 41.27                      ;# output pfets' diffusion top (gates up into channel Y)
# channel Y: sob | srb, q, qb, so, sr
set yY1 41.72; set yY2 42.22; set yY3 42.72; set yY4 43.22; set yY5 43.72
set yOnb 44.37                      ;# output nfets' diffusion bottom (gates down into Y)
set yEv 46.32                       ;# vss of the output nfets
set ycore 46.9                      ;# the top of the middle column
# ladders, top buses, cell edges
set yL 4.0                          ;# the ladders' poly starts here (56.16 um long)
set yLt [expr {$yL + 56.16}]
set yBvss 60.9; set yBvdd 61.9       ;# met4 buses' centres (0.8 wide)
set ytop 62.5
set xvss -10.4; set xvdd 10.4       ;# met4 rails

# ============================================================================================
# Trim bit drivers (slicer_tdrv): I1 (t_i -> tb_i) in the right half, I2 (tb_i -> ta_i) in
# the left half, bit i in column x = +-(0.665 + 1.33 i). N W 1 (gate on top), P W 2 (gate
# below), the two gates joined by met1; outputs rise on met3 between the columns.
# ============================================================================================
for {set i 0} {$i < 6} {incr i} {
    foreach s {-1 1} {
        set x [expr {$s * (0.665 + 1.33 * $i)}]
        if {$s < 0} { set nm I2_$i; set dn l; set sn r } else { set nm I1_$i; set dn r; set sn l }
        dev XMd${i}${nm}n nfet_01v8 1 0.15 t $x $yDn
        dev XMd${i}${nm}p pfet_01v8 2 0.15 b $x $yDp
        # gate join
        rect metal1 [expr {$x - 0.145}] [expr {$yDn + 0.16}] [expr {$x + 0.145}] [expr {$yDp - 0.205}]
        v13 $x $yGj
        # sources: vss below, vdd above; the rings tied on bit 0's
        sd XMd${i}${nm}n $sn $yEs
        sd XMd${i}${nm}p $sn $yH2
        # drains to the output riser at x + s 0.665
        set xr [expr {$x + $s * 0.665}]
        sd XMd${i}${nm}n $dn $yEd
        m2h [sx XMd${i}${nm}n $dn] $xr $yEd
        v23 $xr $yEd
        sd XMd${i}${nm}p $dn $yH1
        m2h [sx XMd${i}${nm}p $dn] $xr $yH1
        v23 $xr $yH1
        set ye [lindex $yE $i]
        v23 $xr $ye
        if {$s < 0} {
            m3v $xr [expr {$ye - 0.2}] [expr {$yH1 + 0.2}]
            # tb_i comes down to I2's gate from its crossing track
            m3v $x $yGj [expr {[yH $i] + 0.2}]
            v23 $x [yH $i]
        } else {
            m3v $xr [expr {$ye - 0.2}] [expr {[yH $i] + 0.2}]
            v23 $xr [yH $i]
            # t_i comes up from the bottom edge
            m3v $x 0 [expr {$yGj + 0.2}]
            m2h [expr {-(0.665 + 1.33 * $i)}] $xr [yH $i]
        }
    }
}
tie -0.445 5.1
tie 0.445 5.1
tie -0.445 11.1
tie 0.445 11.1
m2h -8.0 8.0 $yEs
m2h $xvss -8.0 $yEs
m2h -8.0 $xvdd $yH2
pring -8.3 5.1 8.3 7.3
nring -8.5 7.9 8.5 11.1
# ============================================================================================
# Preamp row: bias diode Mpb at the axis, tails Mpt (left) and Mtt (right), input pair and
# trim pair mirrored (vo side left). Gates below (vbp, vo / vr, vta / vtb), sources and drains
# up into channel A.
# ============================================================================================
dev XMpb nfet_01v8 1 0.5 b 0 $yPn
dev XMpt nfet_01v8 4 0.5 b -1.68 $yPn
dev XMtt nfet_01v8 3.93 0.5 b 1.68 $yPn
dev XMp_a nfet_01v8 4 0.15 b -3.185 $yPn
dev XMp_b nfet_01v8 4 0.15 b 3.185 $yPn
dev XMa1 nfet_01v8 0.95 0.35 b -4.615 $yPn
dev XMa2 nfet_01v8 0.95 0.35 b 4.615 $yPn
# vbp: the three gates, Mpb's drain (over its body, down beside it), the bias resistor
foreach d {XMpb XMpt XMtt} { gt $d $yP2 }
v12 [sx XMpb r] [expr {$yPn + 0.5}]
rect metal2 [sx XMpb r] [expr {$yPn + 0.35}] 0.99 [expr {$yPn + 0.65}]
rect metal2 0.69 [expr {$yP2 - 0.15}] 0.99 [expr {$yPn + 0.65}]
m2h -13.225 1.68 $yP2
# vo, vr: up from the bottom edge beside the drivers, across to the input pair's gates
foreach {s d net} {-1 XMp_a vo 1 XMp_b vr} {
    set xf [expr {$s * 8.8}]
    m3v $xf 0 [expr {$yP3 + 0.2}]
    v23 $xf $yP3
    m2h $xf [expr {$s * 3.185}] $yP3
    gt $d $yP3
}
# vta, vtb: from the ladders' outputs (up the flank on met3) to the trim pair's gates
foreach {s d} {-1 XMa1 1 XMa2} {
    set xf [expr {$s * 9.6}]
    m3v $xf [expr {5.7 - 0.2}] [expr {$yP1 + 0.2}]
    v23 $xf $yP1
    v23 $xf 5.7
    m2h $xf [expr {$s * 4.615}] $yP1
    gt $d $yP1
}
# sources and drains into channel A
sd XMpb l $yAvss; sd XMpt r $yAvss; sd XMtt l $yAvss
m2h $xvss 1.285 $yAvss
tie [sx XMpb l] $yAvss
sd XMpt l $yApt; sd XMp_a r $yApt; sd XMp_b l $yApt
m2h -2.965 2.965 $yApt
sd XMa1 l $yAptt; sd XMtt r $yAptt; sd XMa2 r $yAptt
m2h -4.935 4.935 $yAptt
sd XMp_a l $yApn; sd XMa1 r $yApn
sd XMp_b r $yApn; sd XMa2 l $yApn
pring -5.7 [expr {$yPn - 1.0}] 5.7 $yAvss

# ============================================================================================
# The core cluster, drawn in columns: an nfet under a pfet at each x (pitch 1.33), gates facing
# the channel between them, so that an inverter's two gates join by one met1 line across the
# channel and its two drains by one met3 line on via stacks over the devices; sources leave
# outwards. Right half (left: the mirror image, xo <-> xr, io <-> ir, pp <-> pn, so <-> sr):
#   x       0.665        1.995        3.325        4.655      5.8
#   nfet    Mn1 lvt W3   B1n W1       Mi1 W3       -          Mt: nf 4 cell, W 1.25 fingers
#   pfet    Mp1 W1       B1p W3       Mr1 W2       Mr3 W1
#   stripes io | xo       vss | so     io | tail    io | vdd   vss tail vss tail vss
#           vdd | xo      vdd | so     xo | vdd
# then, over the core pfets and sharing their n-well, the output stage in the same manner:
#   nfet    K1n W0.42    Qn W1.5      -            B3n lvt W1.5
#   pfet    K1p W0.42    Qp W2.5      Qp W2.5      B3p W0.42
#   stripes vss | q       q | vss                   sob | vss
#           vdd | q       q | vdd      q | vdd      sob | vdd
# One substrate-tap ring around the core nfets, one n-well with its tap ring around both pfet
# rows, one substrate-tap ring around the output nfets; no device has a ring of its own.
# ============================================================================================
foreach {s sfx} {-1 2 1 1} {
    # core nfets (top in line at yNt) and pfets (bottom in line at yPb)
    dev XMn$sfx nfet_01v8_lvt 3 0.15 t [expr {$s * 0.665}] $yNt
    dev XB${sfx}n nfet_01v8 1 0.15 t [expr {$s * 1.995}] $yNt
    dev XMi$sfx nfet_01v8 3 0.15 t [expr {$s * 3.325}] $yNt
    dev XMp$sfx pfet_01v8 1 0.15 b [expr {$s * 0.665}] $yPb
    dev XB${sfx}p pfet_01v8 3 0.15 b [expr {$s * 1.995}] $yPb
}
foreach {s r1 r3} {-1 XMr2 XMr4 1 XMr1 XMr3} {
    dev $r1 pfet_01v8 2 0.15 b [expr {$s * 3.325}] $yPb
    dev $r3 pfet_01v8 2 0.15 b [expr {$s * 4.655}] $yPb
}
# Mt: two nf 4 generator cells (W 1.25 a finger, gates contacted above and below, the two bars
# joined by a met1 strip on the outer side); the left one mirrored. Stripes at xc - 0.96 + 0.48 k:
# vss at k = 0, 2, 4, tail at k = 1, 3, each on a met2 track over the fingers
set mtcell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $wmt l 0.15 nf 4 m 1 \
    guard 0 topc 1 botc 1]
foreach {s nm o} {-1 XMt_1 h 1 XMt_2 0} {
    set xc [expr {$s * 5.8}]
    load slicer; select top cell; box values 0 0 0 0
    if {$o eq "0"} {
        getcell $mtcell child 0 0 parent [u $xc] [u [expr {$yNt - $wmt / 2.0}]]
    } else {
        getcell $mtcell $o child 0 0 parent [u $xc] [u [expr {$yNt - $wmt / 2.0}]]
    }
    identify $nm; select clear
    set yb [expr {$yNt - $wmt}]
    set xo [expr {$xc + $s * 1.54}]
    set xi [expr {$xc - $s * 0.87}]
    rect metal1 $xo [expr {$yb - 0.39}] $xi [expr {$yb - 0.16}]
    rect metal1 $xo [expr {$yNt + 0.16}] $xi [expr {$yNt + 0.39}]
    rect metal1 [expr {$xc + $s * 1.31}] [expr {$yb - 0.39}] $xo [expr {$yNt + 0.39}]
    # clk: from the top bar up to both clk tracks of channel X
    rect metal1 [expr {$xc - 0.145}] [expr {$yNt + 0.16}] [expr {$xc + 0.145}] [expr {$yX5 + 0.16}]
    v12 $xc $yX2; v12 $xc $yX5
    for {set k 0} {$k < 5} {incr k} {
        set x [expr {$xc - 0.96 + 0.48 * $k}]
        if {$k % 2 == 0} { v12 $x $yNvss } else { v12 $x $yNtail }
    }
    # vss over the fingers out to the ring; tail over the fingers in to Mi's tail stripe
    m2h [expr {$s * 4.84}] [expr {$s * 8.2}] $yNvss
    v12 [expr {$s * 8.2}] $yNvss; tie [expr {$s * 8.2}] $yNvss
    m2h [expr {$s * 3.545}] [expr {$s * 6.28}] $yNtail
    v12 [expr {$s * 3.545}] $yNtail
}
pring -8.2 24.67 8.2 [expr {$yNt + 1.0}]
# channel A: io / ir (Mn's and Mi's inner stripes, Mr3 / Mr4 by a met3 line down), the tail link
# (Mi's outer stripes), vss (B1n / B2n), the ring tied at both ends
sd XMn1 l $yAio; sd XMi1 l $yAio; sd XMn2 r $yAio; sd XMi2 r $yAio
m2h 0.445 4.435 $yAio
m2h -4.435 -0.445 $yAio
sd XMi1 r $yAtail; sd XMi2 l $yAtail
m2h -3.545 3.545 $yAtail
sd XB1n l $yAvc; sd XB2n r $yAvc
m2h $xvss 8.2 $yAvc
foreach x {-8.2 8.2} { v12 $x $yAvc; tie $x $yAvc }
foreach {x p} {4.435 XMr3 -4.435 XMr4} {
    v13 $x [expr {$yPb + 0.5}]
    m3v $x [expr {$yAio - 0.2}] [expr {$yPb + 0.7}]
    v23 $x $yAio
}
# pp / pn: from channel A (yApn) up beside the tail cells to channel X, to Mi's gates
foreach {s d} {1 XMi1 -1 XMi2} {
    set xf [expr {$s * 7.7}]
    m2h [expr {$s * 3.405}] [expr {$s * 11.9}] $yApn
    m3v $xf [expr {$yApn - 0.2}] [expr {$yX1 + 0.2}]
    v23 $xf $yApn; v23 $xf $yX1
    m2h [expr {$s * 3.325}] $xf $yX1
    gt $d $yX1
}
# clk: both tracks of channel X; the resets' gates come down to the upper one; the port on met3
# at the axis. Drawn wiring (pex): clk 8.9 fF (vss 3.3, vdd 1.4, xo / xr 1.0 each)
m2h -5.8 5.8 $yX2
m2h -5.8 5.8 $yX5
foreach d {XMr1 XMr2 XMr3 XMr4} { gt $d $yX5 }
v23 0 $yX2
rect metal3 -0.17 [expr {$yX2 - 0.4}] 0.17 [expr {$yX2 + 0.4}]
# xo / xr: the gate joins (Mn2 + Mp2 and B1n + B1p on xo; mirrored on xr) on their tracks; the
# latch's drains joined by a met3 line on via stacks (Mn1's xo stripe, Mp1's), and Mr1's drain
# by a met2 strap across B1p. Drawn wiring (pex): xo 5.7, xr 5.7 fF (vdd 1.4, each other
# 1.0, clk 1.0, vss 0.9, so / sr 0.7, io / ir 0.6); aimed at 4
foreach {s sa sb tr xn xp xrs} {1 1 2 yX3 XMn1 XMp1 XMr1 -1 2 1 yX4 XMn2 XMp2 XMr2} {
    set y [set $tr]
    # gate joins on this net: the other side's latch column and this side's first inverter
    gt XMn$sb $y; gt XMp$sb $y
    gt XB${sa}n $y; gt XB${sa}p $y
    m2h [expr {-$s * 0.665}] [expr {$s * 1.995}] $y
    # the drains
    # (the met3 line stands 0.215 um off the drain stripes, clear of the other net's gate join
    # at 0.665, which it would otherwise cover across the channel)
    set xd [expr {$s * 0.885}]
    set x3 [expr {$s * 1.1}]
    v12 $xd [expr {$yNt - 1.5}]
    v12 $xd [expr {$yPb + 0.5}]
    m2h $xd $x3 [expr {$yNt - 1.5}]
    v23 $x3 [expr {$yNt - 1.5}]
    v23 $x3 [expr {$yPb + 0.5}]
    m3v $x3 [expr {$yNt - 1.7}] [expr {$yPb + 0.7}]
    v23 $x3 $y
    v12 [expr {$s * 3.105}] [expr {$yPb + 0.5}]
    m2h $xd [expr {$s * 3.105}] [expr {$yPb + 0.5}]
}
# vdd: the core pfets' sources up to the vdd track over them, which the n-well ring shares
sd XMp1 l $yBv; sd XB1p l $yBv; sd XMr1 r $yBv; sd XMr3 r $yBv
sd XMp2 r $yBv; sd XB2p r $yBv; sd XMr2 l $yBv; sd XMr4 l $yBv

# --- the output stage: pfets (top in line at yOpt, gates up into Y), nfets (bottom in line at
# yOnb, gates down into Y) ------------------------------------------------------------------
foreach {s k q1 q2 b} {1 XK1 XQp_1 XQp_2 XB3 -1 XK2 XQbp_1 XQbp_2 XB4} {
    dev ${k}p pfet_01v8 0.42 0.3 t [expr {$s * 0.665}] $yOpt
    dev $q1 pfet_01v8 2.5 0.15 t [expr {$s * 1.995}] $yOpt
    dev $q2 pfet_01v8 2.5 0.15 t [expr {$s * 3.325}] $yOpt
    dev ${b}p pfet_01v8 0.42 0.15 t [expr {$s * 4.655}] $yOpt
    dev ${k}n nfet_01v8 0.42 0.3 b [expr {$s * 0.665}] $yOnb
    dev ${b}n nfet_01v8_lvt 1.5 0.15 b [expr {$s * 4.655}] $yOnb
}
dev XQn nfet_01v8 1.5 0.15 b 1.995 $yOnb
dev XQbn nfet_01v8 1.5 0.15 b -1.995 $yOnb
nring -5.6 [expr {$yPb - 1.0}] 5.6 [expr {$yOpt + 1.0}]
foreach x {-5.6 5.6} { v12 $x $yBv; tie $x $yBv }
pring -5.6 [expr {$yOnb - 1.0}] 5.6 $yEv
foreach x {-5.0 5.0} { v12 $x $yEv; tie $x $yEv }
# sources: pfets down to vdd (yBv), nfets up to vss (yEv)
foreach {s k q1 q2 b n} {1 XK1 XQp_1 XQp_2 XB3 XQn -1 XK2 XQbp_1 XQbp_2 XB4 XQbn} {
    if {$s > 0} { set o l; set i r } else { set o r; set i l }
    sd ${k}p $o $yBv; sd $q1 $i $yBv; sd $q2 $i $yBv; sd ${b}p $i $yBv
    sd ${k}n $o $yEv; sd $n $i $yEv; sd ${b}n $i $yEv
}
m2h -5.6 $xvdd $yBv
# B1p's and Qp's vdd stubs meet on the track 0.44 apart: one met1 pad for both
foreach s {-1 1} { rect metal1 [expr {$s * 1.615}] [expr {$yBv - 0.16}] [expr {$s * 2.375}] [expr {$yBv + 0.16}] }
m2h $xvss 5.6 $yEv
# q / qb: the keeper's drain strapped in met1 to the driver's in each row, the second driver
# pfet by a met2 strap; one met3 line joins the rows on the keepers' stripes, the port on it.
# Drawn wiring (pex): q 4.4, qb 4.6 fF (vdd 2.0 / 1.9, vss 0.8 / 0.9, each other 0.7); aimed at 4
foreach {s k q1 q2 n tr tg} {1 XK1 XQp_1 XQp_2 XQn yY2 XK2 -1 XK2 XQbp_1 XQbp_2 XQbn yY3 XK1} {
    set y [set $tr]
    set xk [expr {$s * 0.96}]
    rect metal1 $xk [expr {$yOpt - 0.325}] [expr {$s * 1.775}] [expr {$yOpt - 0.095}]
    rect metal1 $xk [expr {$yOnb + 0.095}] [expr {$s * 1.775}] [expr {$yOnb + 0.325}]
    v12 [expr {$s * 1.775}] [expr {$yOpt - 1.2}]
    v12 [expr {$s * 3.105}] [expr {$yOpt - 1.2}]
    m2h [expr {$s * 1.775}] [expr {$s * 3.105}] [expr {$yOpt - 1.2}]
    v13 $xk [expr {$yOpt - 0.21}]
    v13 $xk [expr {$yOnb + 0.21}]
    m3v $xk [expr {$yOpt - 0.41}] [expr {$yOnb + 0.41}]
    # the other keeper's gates (a join across Y)
    gt ${tg}p $y; gt ${tg}n $y
    m2h [expr {-$s * 0.665}] $xk $y
    v23 $xk $y
}
# sob / srb: the second inverter's drains on a met3 line, to the pfet drivers' gates
foreach {s b q1 q2} {1 XB3 XQp_1 XQp_2 -1 XB4 XQbp_1 XQbp_2} {
    set xb [expr {$s * 4.435}]
    v13 $xb [expr {$yOpt - 0.21}]
    v13 $xb [expr {$yOnb + 0.75}]
    m3v $xb [expr {$yOpt - 0.41}] [expr {$yOnb + 0.95}]
    v23 $xb $yY1
    gt $q1 $yY1; gt $q2 $yY1
    m2h [expr {$s * 1.995}] $xb $yY1
}
# so / sr: the first inverter's drains (B1n, B1p) on a met3 line up through the pfet rows into
# Y, to the second inverter's gates (a join) and the other side's nfet driver (Qbn for so).
# Drawn wiring (pex): so 5.7, sr 5.6 fF (vdd 1.4 / 1.3, vss 1.2 / 1.4, xo / xr 0.7, each other
# 0.7); aimed at 4: the line crosses both pfet rows
foreach {s a b tr qn} {1 1 3 yY4 XQbn -1 2 4 yY5 XQn} {
    set y [set $tr]
    set xs [expr {$s * 2.215}]
    v13 $xs [expr {$yNt - 0.5}]
    v13 $xs [expr {$yPb + 2.0}]
    m3v $xs [expr {$yNt - 0.7}] [expr {$y + 0.2}]
    v23 $xs $y
    gt XB${b}n $y; gt XB${b}p $y
    gt $qn $y
    m2h [expr {-$s * 1.995}] [expr {$s * 4.655}] $y
}
# the nfet drivers' gates: Qn on sr (above), Qbn on so (above); done in the loop
# ============================================================================================
# Flanks: load resistors Rla (pn) / Rlb (pp), bias resistor Rpb (left only), the rails.
# ============================================================================================
proc resgen {name model w l nx x0 y0} {
    box values [u $x0] [u $y0] [u $x0] [u $y0]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nx $nx guard 0
}
resgen XRla res_high_po_1p41 1.41 11.72 1 -12.61 24.8
resgen XRlb res_high_po_1p41 1.41 11.72 1 11.2 24.8
resgen XRpb res_high_po_0p35 0.35 21 1 -13.4 15.4
v12 -11.9 $yRl; v12 11.9 $yRl; v12 -13.225 $yP2
# the loads' lower ends down to the pn / pp tracks
foreach x {-11.9 11.9} { rect metal2 [expr {$x - 0.15}] $yApn [expr {$x + 0.15}] $yRl }
foreach {x y} {-11.9 39.6 11.9 39.6 -13.225 39.5} {
    v13 $x $y
    m3v $x [expr {$y - 0.2}] [expr {$yBvdd + 0.25}]
    v34 $x $yBvdd
}
# vss (left) and vdd (right) rails on met4, each row's track stacked up to them
m4v $xvss [expr {$yEs - 0.2}] 61.2
foreach y [list $yEs $yAvss $yAvc $yEv] { v24 $xvss $y }
m4v $xvdd [expr {$yH2 - 0.2}] 60.2
foreach y [list $yH2 $yBv] { v24 $xvdd $y }
v34 $xvdd 60.0
m3v $xvdd 59.8 [expr {$yBvdd + 0.25}]
v34 $xvdd $yBvdd

# ============================================================================================
# The R-2R ladders (slicer_r2r), each one generator array of 20 stripes 0.35 x 52 um at
# 0.83 um pitch, vta's at the left and vtb's at the right flank, stripe 19 innermost.
# Stripe k's ends (bottom / top), the order that puts every join between neighbours:
#   bottom: m0 m0 a0 a0 n1 n1 d1 n1 a2 a2 n3 n3 d3 n3 a4 a4 out out d5 out
#   top:    vss n0 n0 d0 n0 a1 a1 n2 n2 d2 n2 a3 a3 n4 n4 d4 n4 a5 a5 vdd
# (stripe 0: Rt1, 1: Rt0, 2: Rb0, 3: Ra0, 4: Rs1, 5: Rb1, 6: Ra1, 7: Rs2, ... 19: Ro).
# Joins of neighbours in met1 across their heads; a join over a bit input's head is a met2
# bridge. Bit inputs d0 d2 d4 (top) come down on met2 over their own stripes.
# ============================================================================================
# stripe k's centre x on the side being drawn (ls = -1 left, 1 right)
proc xk {k} { return [expr {$::ls * (30.395 - 0.83 * $k)}] }
foreach {s lad out cap} {-1 XLa vta XCa 1 XLb vtb XCb} {
    set ::ls $s
    if {$s < 0} { set x0 -30.57 } else { set x0 14.45 }
    resgen $lad res_high_po_0p35 0.35 52 20 $x0 $yL
    set yb1 [expr {$yL + 1.4}]; set yb2 [expr {$yL + 1.8}]
    set yt1 [expr {$yLt - 0.56}]; set yt2 [expr {$yLt - 0.16}]
    foreach {a b} {0 1 2 3 4 5 8 9 10 11 14 15 16 17} {
        rect metal1 [xk $a] $yb1 [xk $b] $yb2
    }
    foreach {a b} {5 7 11 13} {
        v12 [xk $a] [expr {$yL + 0.9}]; v12 [xk $b] [expr {$yL + 0.9}]
        m2h [xk $a] [xk $b] [expr {$yL + 0.9}]
    }
    foreach {a b} {1 2 5 6 7 8 11 12 13 14 17 18} {
        rect metal1 [xk $a] $yt1 [xk $b] $yt2
    }
    foreach {a b} {2 4 8 10 14 16} {
        v12 [xk $a] [expr {$yLt - 0.86}]; v12 [xk $b] [expr {$yLt - 0.86}]
        m2h [xk $a] [xk $b] [expr {$yLt - 0.86}]
    }
    # bit inputs: the drivers' output tracks (yE) from their risers to the stripes
    for {set i 0} {$i < 6} {incr i} {
        set k [expr {3 + 3 * $i}]
        set ye [lindex $yE $i]
        m2h [xk $k] [expr {$s * (1.33 + 1.33 * $i)}] $ye
        if {$i % 2 == 1} {
            rect metal1 [expr {[xk $k] - 0.125}] [expr {$ye - 0.1}] [expr {[xk $k] + 0.125}] [expr {$yL + 0.3}]
            v12 [xk $k] $ye
        } else {
            v12 [xk $k] [expr {$yLt - 1.56}]
            rect metal2 [expr {[xk $k] - 0.15}] [expr {$ye - 0.15}] [expr {[xk $k] + 0.15}] [expr {$yLt - 1.56}]
        }
    }
    # output: heads 17 and 19 on the vt track, which goes on to the MIM and the flank riser
    v12 [xk 17] 5.7; v12 [xk 19] 5.7
    m2h [expr {$s * 16.6}] [expr {$s * 9.6}] 5.7
    # MIM bypass 7 x 7 um over the ladder: top plate (met4) down to a via3 2.3 um below it,
    # bottom plate (met3) up to the vss bus
    if {$s < 0} { set cx -23.2 } else { set cx 14.34 }
    box values [u $cx] [u 8.0] [u $cx] [u 8.0]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $cap w 7 l 7
    set xv [expr {$s * 16.6}]
    rect metal4 [expr {$xv - 0.3}] 5.45 [expr {$xv + 0.3}] 8.6
    v24 $xv 5.7
    set xs [expr {$s * 22.8}]
    rect metal3 [expr {$xs - 0.3}] 15.3 [expr {$xs + 0.3}] [expr {$yBvss + 0.25}]
    v34 $xs $yBvss
    # vss (stripe 0, tied to the ring) and vdd (stripe 19) up to the buses
    set xr [expr {$s * 31.4}]
    rect metal1 $xr 59.35 [xk 0] 59.65
    tie $xr 59.5
    v13 [xk 0] 59.5
    m3v [xk 0] 59.3 [expr {$yBvss + 0.25}]
    v34 [xk 0] $yBvss
    v13 [xk 19] 59.5
    m3v [xk 19] 59.3 [expr {$yBvdd + 0.25}]
    v34 [xk 19] $yBvdd
    if {$s < 0} { pring -31.4 3.4 -10.6 60.9 } else { pring 10.6 3.4 31.4 60.9 }
}
# buses (met4): vss, then vdd above it
rect metal4 -31.4 60.6 31.4 61.2
rect metal4 -31.4 61.6 31.4 62.2

# ============================================================================================
# Ports: labels on metal in the top cell
# ============================================================================================
proc plabel {name layer x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    label $name c $layer
    port make
}
plabel vo metal3 -8.97 0 -8.63 0.4
plabel vr metal3 8.63 0 8.97 0.4
for {set i 0} {$i < 6} {incr i} {
    set x [expr {0.665 + 1.33 * $i}]
    plabel t$i metal3 [expr {$x - 0.17}] 0 [expr {$x + 0.17}] 0.4
}
plabel clk metal3 -0.17 [expr {$yX2 - 0.2}] 0.17 [expr {$yX2 + 0.2}]
plabel q metal3 0.79 [expr {$yY3 - 0.2}] 1.13 [expr {$yY3 + 0.2}]
plabel qb metal3 -1.13 [expr {$yY2 - 0.2}] -0.79 [expr {$yY2 + 0.2}]
plabel vss metal4 -3.0 60.6 -2.0 61.2
plabel vdd metal4 -3.0 61.6 -2.0 62.2
set i 1
foreach p {vo vr clk t0 t1 t2 t3 t4 t5 q qb vdd vss} { port $p index $i; incr i }

select top cell
lassign [box values] bx0 by0 bx1 by1
puts [format "slicer: %.3f x %.3f um" [expr {($bx1 - $bx0) / 200.0}] [expr {($by1 - $by0) / 200.0}]]
file mkdir [file dirname $gdsout]
gds write $gdsout
quit -noprompt
