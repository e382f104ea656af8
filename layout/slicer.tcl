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
# Why this drawing: the first one (a track and spine placer driven from tables, 61.5 x 150.7 um,
# 455 fF of wiring) put ~12 fF on xo / xr and ~10 fF on so, sr, q, qb; its W 1 resets left
# +-16 mV of hysteresis and bench slicer could not measure it (doc/failures.rst). This one is
# compact, each row mirrored about x = 0 (vo side left, vr side right), and the schematic was
# resized for it (resets, first inverters and SR latch drivers; the tail and input pair as far
# as the model bench's characterisation allows: spice/rx/slicer.spice).
#
# Floorplan. Middle column, bottom to top (a ring around each row: substrate taps around the
# nfets, an n-well with n-taps around the pfets):
#   trim bit drivers: I2 (tb_i -> ta_i) left, I1 (t_i -> tb_i) right, bit i in column
#     +-(0.665 + 1.33 i); N W 1 gate up, P W 2 gate down, the gates joined by met1; outputs rise
#     on met3 between the columns; tb_i crosses to I2's gate on the tracks above the pfets;
#   preamp: Mpb at the axis, tails Mpt (left) and Mtt (right), input pair Mp_a | Mp_b, trim pair
#     Ma1 | Ma2 outside it; gates below, sources and drains up;
#   core nfets: latch Mn2 | Mn1 at the axis (xr and xo side by side: their gates cross over
#     1.33 um), the first inverters' nfets, the input pair Mi (two W 2 halves a side), the tail
#     Mt as two nf 4 cells (W 2 fingers, gates contacted above and below, joined by a met1 ring)
#     at the ends; gates below (channel A), sources and drains up (channel X), tail and vss on
#     met2 over the devices' bodies;
#   core pfets (gates above, sources and drains down into X): Mp at the axis, the resets of xo /
#     xr (W 4) and io / ir (W 3), the first inverters' pfets (W 6);
#   output nfets (gates below, channel B) and pfets (gates above, channel D), sources and drains
#     meeting in channel C: keepers at the axis, the SR latch's drivers, the second inverters.
# Flanks: load resistors Rla | Rlb (res_high_po 1.41 x 11.72: the generator draws no w 1) and
# the bias resistor Rpb (left), then the ladders (one generator array of 20 stripes 0.35 x 52 each
# side, stripe 19 innermost) with a 7 x 7 um MIM over each; vo / vr and vta / vtb rise on met3
# beside the middle column; vss (left) and vdd (right) rails on met4, buses on met4 at the top.
# Channels: each row's met2 track levels are named at the top of the script. Mirrored pairs get
# the same neighbours: in channels A and B, clk, then xo / xr, then q / qb, then sr / so, with an
# empty track between the pairs (a first run with xo next to clk and so next to q put 0.43 fF
# more of clk on xo than on xr and a systematic +6.5 mV at the slicer input: code 33 nearest
# zero at tt, extracted).
# Ports: vo, vr, t0..t5 on met3 at the bottom edge; clk, q, qb on met3 at the top edge; vss, vdd
# on the met4 buses.
#
# Runs (DRC, LVS, pex: signoff run --only drc,lvs,pex on a scratch configuration of kind analog
# with this cell alone; bench slicer: signoff sim through a scratch copy of signoff/tobra.toml
# with this cell's layout key, the extraction simulated in place of the schematic):
#   DRC clean in Magic's full rules and the kit's KLayout deck, LVS match; 3951 um2 (63.1 x
#   62.5 um, against 9272); 311 fF of wiring in all (C only, against 455). Each node's sum:
#   xo / xr 9.9 / 9.8, io / ir 5.2, so / sr 9.6 / 9.8, sob / srb 4.4 / 4.5, q / qb 10.2, tail
#   8.1, pp / pn 4.8 / 4.9, clk 15.4, vo / vr 4.5 / 4.4 fF.
#   Extracted, bench slicer, tt / ss_hot / ff_cold: decision 228.7 / 303.6 / 171.4 ps (limit
#   200); trim range 44.4 / 42.1 / 40.0 mV (>= 40), largest step 1.80 / 1.62 / 1.96 mV (<= 2.5),
#   monotonic, code 32 nearest zero at all three; hysteresis at the slicer input 0.5 / under
#   0.5 / 0.5 mV (scratch deck with bench slicer's sources, code 32, a ramp of 0.5 mV a
#   decision up and then down through the threshold: the ramp's resolution).
# Not signed off: the decision row is missed extracted (the wiring above against the 2.5 - 3 fF
# the sizing assumed; signoff/pending), so signoff/tobra.toml has no layout key for this cell
# and signoff/rx_fe.toml lists it with layout = "": every bench simulates its schematic.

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
# core nfets' gate tracks (channel A) and the row
set yAclk 24.37; set yAxo 25.57; set yAxr 26.17; set yApn 26.77
set yCn 27.34
set wmt 2                           ;# the tail's and the input pair's finger width
set yCvss [expr {$yCn + 0.45}]      ;# over the tail nfets: vss
set yCtail [expr {$yCn + 1.55}]     ;# over the tail nfets and the input pair: tail
# channel X between the core nfets and pfets
set yX1 32.14; set yX2 32.74; set yX3 33.34; set yX4 33.94
set yCp 39.7                        ;# core pfets' diffusion top (gates above)
# channel B: the core pfets' gates and the output nfets' gates
# (clk, then xo / xr, q / qb and sr / so in pairs with an empty track between the pairs: each
# net of a mirrored pair has the same neighbours)
set yB1 40.8; set yB3 42.0; set yB4 42.6; set yB6 43.8; set yB7 44.4; set yB9 45.6; set yB10 46.2
set yOn 46.77
# channel C: output nfets' and pfets' sources and drains
set yC1 51.27; set yC2 51.87; set yC3 52.47; set yC4 53.07
set yOp 56.5                        ;# output pfets' diffusion top (gates above)
set yD1 57.4; set yD2 58.0; set yD3 58.6; set yD4 59.2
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
# Core nfets: the latch's nfets Mn2 | Mn1 at the axis (xr, xo side by side, their gates
# crossed over 1.33 um), the first inverters' nfets, the input pair Mi (two W 4 halves a
# side), the tail Mt as two halves of four W 3 fingers at the ends. Gates below (channel A);
# sources and drains up into channel X, tail and vss over the bodies.
# ============================================================================================
foreach {s sfx o} {-1 2 L 1 1 R} {
    dev XMn$sfx nfet_01v8_lvt 4 0.15 b [expr {$s * 0.665}] $yCn
    dev XB${sfx}n nfet_01v8 1 0.15 b [expr {$s * 1.995}] $yCn
    dev XMi${sfx}b nfet_01v8 $wmt 0.15 b [expr {$s * 3.325}] $yCn
    dev XMi${sfx}a nfet_01v8 $wmt 0.15 b [expr {$s * 4.655}] $yCn
}
# Mt: two nf 4 generator cells (W 2 a finger) (alternate fingers contacted above and below); the right one
# mirrored. Stripes at xc - 0.96 + 0.48 k; bottom pads at fingers 0, 2; top pads at 1, 3.
set mtcell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $wmt l 0.15 nf 4 m 1 \
    guard 0 topc 1 botc 1]
foreach {s nm o} {-1 XMt_1 0 1 XMt_2 h} {
    set xc [expr {$s * 6.725}]
    load slicer; select top cell; box values 0 0 0 0
    if {$o eq "0"} {
        getcell $mtcell child 0 0 parent [u $xc] [u [expr {$yCn + $wmt / 2.0}]]
    } else {
        getcell $mtcell $o child 0 0 parent [u $xc] [u [expr {$yCn + $wmt / 2.0}]]
    }
    identify $nm; select clear
    # gate bars: below and above the diffusion, joined by a strip on the outer side
    set xo [expr {$xc + $s * 1.54}]
    set xi [expr {$xc - $s * 0.87}]
    rect metal1 $xo [expr {$yCn - 0.39}] $xi [expr {$yCn - 0.16}]
    rect metal1 $xo [expr {$yCn + $wmt + 0.16}] $xi [expr {$yCn + $wmt + 0.39}]
    rect metal1 [expr {$xc + $s * 1.31}] [expr {$yCn - 0.39}] $xo [expr {$yCn + $wmt + 0.39}]
    # clk: below finger 0 (outer) to channel A
    set xg [expr {$xc + $s * 0.72}]
    rect metal1 [expr {$xg - 0.145}] $yAclk [expr {$xg + 0.145}] [expr {$yCn - 0.16}]
    v12 $xg $yAclk
    # stripes: vss at k = 0, 2, 4, tail at k = 1, 3
    for {set k 0} {$k < 5} {incr k} {
        set x [expr {$xc - 0.96 + 0.48 * $k}]
        if {$k % 2 == 0} { v12 $x $yCvss } else { v12 $x $yCtail }
    }
}
m2h -7.445 7.445 $yAclk
v23 0 $yAclk
m2h $xvss 9.0 $yCvss
m2h -7.205 7.205 $yCtail
# input pair: gates to pn / pp, tail over the bodies, drains up
foreach {s sfx p i} {-1 2 pn ir 1 1 pp io} {
    gt XMi${sfx}a $yApn
    gt XMi${sfx}b $yApn
    if {$s < 0} {
        v12 [sx XMi2a l] $yCtail; v12 [sx XMi2b r] $yCtail
        sd XMi2a r $yX1; sd XMi2b l $yX1
        # the pn stub from Ma1 and Mi2a's gate via, bridged
        rect metal1 -4.815 [expr {$yApn - 0.16}] -4.135 [expr {$yApn + 0.16}]
    } else {
        v12 [sx XMi1a r] $yCtail; v12 [sx XMi1b l] $yCtail
        sd XMi1a l $yX1; sd XMi1b r $yX1
        rect metal1 4.135 [expr {$yApn - 0.16}] 4.815 [expr {$yApn + 0.16}]
    }
}
m2h -11.9 -3.325 $yApn
m2h 3.325 11.9 $yApn
# latch nfets: drains xr (left) / xo (right) up to X2, sources ir / io up to X1; gates crossed
sd XMn2 l $yX2; sd XMn2 r $yX1
sd XMn1 r $yX2; sd XMn1 l $yX1
gt XMn2 $yAxo; gt XMn1 $yAxr
# first inverters' nfets: xr -> sr (left), xo -> so (right); vss to the over-body track
gt XB2n $yAxr; gt XB1n $yAxo
sd XB2n l $yX3; sd XB2n r $yCvss
sd XB1n r $yX3; sd XB1n l $yCvss
m2h -1.995 0.665 $yAxr
m2h -0.665 1.995 $yAxo
pring -9.0 [expr {$yCn - 1.0}] 9.0 $yX1
foreach x {-9.0 9.0} { v12 $x $yCvss; tie $x $yCvss }

# ============================================================================================
# Core pfets (gates above, sources and drains down into channel X): latch pfets Mp at the
# axis, resets Mr (xo / xr) and Mr' (io / ir), the first inverters' pfets.
# ============================================================================================
foreach {s sfx r1 r3 b} {-1 2 XMr2 XMr4 XB2p 1 1 XMr1 XMr3 XB1p} {
    dev XMp$sfx pfet_01v8 1.5 0.15 t [expr {$s * 0.665}] $yCp
    dev $r1 pfet_01v8 4 0.15 t [expr {$s * 1.995}] $yCp
    dev $b pfet_01v8 6 0.15 t [expr {$s * 3.325}] $yCp
    dev $r3 pfet_01v8 3 0.15 t [expr {$s * 4.655}] $yCp
}
# left: Mp2 l = xr, r = vdd; Mr2 l = vdd, r = xr; B2p l = sr, r = vdd; Mr4 l = ir, r = vdd
sd XMp2 l $yX2; sd XMp2 r $yX4
sd XMr2 l $yX4; sd XMr2 r $yX2
sd XB2p l $yX3; sd XB2p r $yX4
sd XMr4 l $yX1; sd XMr4 r $yX4
sd XMp1 r $yX2; sd XMp1 l $yX4
sd XMr1 r $yX4; sd XMr1 l $yX2
sd XB1p r $yX3; sd XB1p l $yX4
sd XMr3 r $yX1; sd XMr3 l $yX4
# channel X tracks
m2h -4.875 -0.445 $yX1
m2h 0.445 4.875 $yX1
rect metal1 -4.875 [expr {$yX1 - 0.16}] -4.435 [expr {$yX1 + 0.16}]
rect metal1 4.435 [expr {$yX1 - 0.16}] 4.875 [expr {$yX1 + 0.16}]
m2h -1.775 -0.885 $yX2
m2h 0.885 1.775 $yX2
m2h -3.545 -2.215 $yX3
m2h 2.215 3.545 $yX3
m2h -5.6 $xvdd $yX4
nring -5.6 33.2 5.6 [expr {$yCp + 0.75}]
foreach x {-5.6 5.6} { v12 $x $yX4; tie $x $yX4 }
# gates: clk to the resets, xo / xr crossed to Mp and to the first inverters
foreach d {XMr1 XMr2 XMr3 XMr4} { gt $d $yB1 }
gt XMp2 $yB3; gt XB1p $yB3
gt XMp1 $yB4; gt XB2p $yB4
m2h -4.655 4.655 $yB1
m2h -0.665 3.325 $yB3
m2h -3.325 0.665 $yB4
# xo / xr risers (met3) from channel A through X to B
foreach {x ya yb} [list 1.33 $yAxo $yB3 -1.33 $yAxr $yB4] {
    m3v $x [expr {$ya - 0.2}] [expr {$yb + 0.2}]
    v23 $x $ya; v23 $x $yX2; v23 $x $yb
}

# ============================================================================================
# Output nfets (gates below, channel B; sources and drains up into C) and pfets (gates
# above, channel D; sources and drains down into C). Left: qb's side of the SR latch.
# ============================================================================================
foreach {s sfx k q b} {-1 2 XK2n XQbn XB4n 1 1 XK1n XQn XB3n} {
    dev $k nfet_01v8 0.42 0.3 b [expr {$s * 0.94}] $yOn
    dev $q nfet_01v8 3.5 0.15 b [expr {$s * 2.345}] $yOn
    dev $b nfet_01v8_lvt 4 0.15 b [expr {$s * 3.675}] $yOn
}
foreach {s sfx k qa qb b} {-1 2 XK2p XQbp_1 XQbp_2 XB4p 1 1 XK1p XQp_1 XQp_2 XB3p} {
    dev $k pfet_01v8 0.42 0.3 t [expr {$s * 0.94}] $yOp
    dev $qa pfet_01v8 4 0.15 t [expr {$s * 2.345}] $yOp
    dev $qb pfet_01v8 4 0.15 t [expr {$s * 3.675}] $yOp
    dev $b pfet_01v8 0.42 0.15 t [expr {$s * 5.005}] $yOp
}
# nfet gates (B): sr to B4n and Qn, so to B3n and Qbn, q to K2n, qb to K1n
gt XB4n $yB9; gt XQn $yB9
gt XB3n $yB10; gt XQbn $yB10
gt XK2n $yB6; gt XK1n $yB7
m2h -3.675 2.345 $yB9
m2h -2.345 3.675 $yB10
m2h -0.94 1.6 $yB6
m2h -1.6 0.94 $yB7
# so / sr risers (met3) from channel X to B and D
foreach {x s} {-2.66 -1 2.66 1} {
    m3v $x [expr {$yX3 - 0.2}] [expr {$yD2 + 0.2}]
    v23 $x $yX3; v23 $x [expr {$s < 0 ? $yB9 : $yB10}]; v23 $x $yD2
}
# nfet sources and drains (C): left K2n l = qb, r = vss; Qbn l = vss, r = qb; B4n l = srb, r = vss
sd XK2n l $yC3; sd XK2n r $yC2
sd XQbn l $yC2; sd XQbn r $yC3
sd XB4n l $yC1; sd XB4n r $yC2
sd XK1n r $yC3; sd XK1n l $yC2
sd XQn r $yC2; sd XQn l $yC3
sd XB3n r $yC1; sd XB3n l $yC2
tie -0.645 $yC1
tie 0.645 $yC1
pring -4.6 [expr {$yOn - 1.0}] 4.6 $yC1
# pfet sources and drains (C): left K2p l = qb, r = vdd; Qbp_1 l = vdd, r = qb;
# Qbp_2 l = qb, r = vdd; B4p l = srb, r = vdd
sd XK2p l $yC3; sd XK2p r $yC4
sd XQbp_1 l $yC4; sd XQbp_1 r $yC3
sd XQbp_2 l $yC3; sd XQbp_2 r $yC4
sd XB4p l $yC1; sd XB4p r $yC4
sd XK1p r $yC3; sd XK1p l $yC4
sd XQp_1 r $yC4; sd XQp_1 l $yC3
sd XQp_2 r $yC3; sd XQp_2 l $yC4
sd XB3p r $yC1; sd XB3p l $yC4
m2h -5.225 -3.65 $yC1
m2h 3.65 5.225 $yC1
m2h $xvss 3.455 $yC2
m2h -3.895 -1.235 $yC3
m2h 1.235 3.895 $yC3
m2h -5.9 $xvdd $yC4
nring -5.9 52.0 5.9 [expr {$yOp + 0.75}]
foreach x {-5.9 5.9} { v12 $x $yC4; tie $x $yC4 }
# pfet gates (D): srb to Qbp, sr to B4p, q to K2p, qb to K1p (and mirrored)
gt XQbp_1 $yD1; gt XQbp_2 $yD1; gt XQp_1 $yD1; gt XQp_2 $yD1
gt XB4p $yD2; gt XB3p $yD2
gt XK2p $yD3; gt XK1p $yD4
m2h -3.8 -2.345 $yD1
m2h 2.345 3.8 $yD1
m2h -5.005 -2.66 $yD2
m2h 2.66 5.005 $yD2
m2h -0.94 1.6 $yD3
m2h -1.6 0.94 $yD4
# srb / sob risers (C1 to D1)
foreach x {-3.8 3.8} {
    m3v $x [expr {$yC1 - 0.2}] [expr {$yD1 + 0.2}]
    v23 $x $yC1; v23 $x $yD1
}
# q / qb: risers from B to the top edge; clk from channel A to the top edge
m3v 1.6 [expr {$yB6 - 0.2}] $ytop
v23 1.6 $yB6; v23 1.6 $yC3; v23 1.6 $yD3
m3v -1.6 [expr {$yB7 - 0.2}] $ytop
v23 -1.6 $yB7; v23 -1.6 $yC3; v23 -1.6 $yD4
m3v 0 [expr {$yAclk - 0.2}] $ytop
v23 0 $yB1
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
v12 -11.9 $yApn; v12 11.9 $yApn; v12 -13.225 $yP2
foreach {x y} {-11.9 39.6 11.9 39.6 -13.225 39.5} {
    v13 $x $y
    m3v $x [expr {$y - 0.2}] [expr {$yBvdd + 0.25}]
    v34 $x $yBvdd
}
# vss (left) and vdd (right) rails on met4, each row's track stacked up to them
m4v $xvss [expr {$yEs - 0.2}] 61.2
foreach y [list $yEs $yAvss $yCvss $yC2] { v24 $xvss $y }
m4v $xvdd [expr {$yH2 - 0.2}] 60.2
foreach y [list $yH2 $yX4 $yC4] { v24 $xvdd $y }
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
plabel clk metal3 -0.17 [expr {$ytop - 0.4}] 0.17 $ytop
plabel q metal3 1.43 [expr {$ytop - 0.4}] 1.77 $ytop
plabel qb metal3 -1.77 [expr {$ytop - 0.4}] -1.43 $ytop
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
