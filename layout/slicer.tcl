# slicer.tcl -- layout of the slicer (spice/rx/slicer.spice): static preamp with the trim pair,
# StrongARM core, SR output stage, two 6-bit R-2R trim ladders with their bit drivers, two MIM
# bypass caps, the bias.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/slicer.tcl
# writes build/layout/slicer.gds (run from the project's root).
#
# Not signed off yet (signoff/rx_fe.toml lists the slicer with no layout; signoff/pending,
# layout_rx_frontend). This first drawing differs from spice/rx/slicer.spice in three ways the
# schematic does not take yet: the loads Rla / Rlb as res_high_po w 1.41 l 11.72 (the kit's
# generator draws no w 1; the same 2978 ohm at tt), the tail Mt as four W 3 fingers, and two
# dummies on vss; with them and without the Cw estimates the schematic's largest trim step at
# ff_cold is 2.56 mV (limit 2.5; 2.44 as it stands). Against that variant it passed DRC in both
# decks and LVS (9272 um2, 455 fF of wiring), but its extracted netlist could not be measured by
# bench slicer at tt or ss_hot: xo / xr carry ~12 fF of wiring (the schematic's estimate: 0.8),
# which the W 1 reset pfets do not clear in the clock's low half, so the slicer keeps +-16 mV of
# hysteresis and code 0 never flips (doc/failures.rst). Its wiring is placed by the track and
# spine procedures below from this script's tables; the next drawing, with the resets and the
# output stage sized for drawn wiring, is to be more compact and wired explicitly.
# As layout/rx_term.tcl says, the leaves are listed in signoff/rx_fe.toml; this cell is drawn
# once and placed twice by layout/rx_fe.tcl.
#
# Floorplan. A middle column of device rows, symmetric about x = 0 (the vo side left, the vr
# side right): from the bottom, the twelve trim-bit nfets, the twelve trim-bit pfets, the tails
# and bias (L 0.5: Mtt, Mpb, Mpt), the input pair with its trim pair (Ma1 | dummy A B B A dummy
# | Ma2: Mp_a and Mp_b each as two W 2 halves, common centroid), the loads Rla / Rlb
# (res_high_po 1.41 x 11.72) either side of the bias resistor Rpb (0.35 x 21), the StrongARM
# nfets (Mt as four W 3 fingers at the ends, Mi1 Mn1 B1n | B2n Mn2 Mi2 at the centre), the
# StrongARM pfets with the first inverters' pfets, the output nfets and the output pfets (each
# row mirrored). The code ladder (vta) stands at the left flank and the complement ladder (vtb)
# at the right, each one generator array of 20 res_high_po 0.35 x 52 um beside the driver and
# tail rows, with its MIM cap below it.
# Every nfet row sits in a substrate-tap ring (vss), every pfet row in an n-well with an n-tap
# ring (vdd); each ladder and the resistor row in a substrate-tap ring.
# Wiring, drawn by the procedures below from the tables of this script: every device terminal
# leaves on a met1 stub (source and drain up, gate down, resistor ends up and down) to a met2
# track of its net in the channel between the rows (one track a net a channel, in the orders
# written below where the core's mirrored nets run); a net in more than one channel (or a port)
# has a vertical met3 spine, placed at the one of its stubs nearest the net's centroid that is
# 0.7 um clear of the spines already placed; the core's mirrored pairs get mirrored places, nets
# symmetric in themselves a place on the axis or two mirrored ones. The ladders' nets have their
# own spines over the ladders, reached by the middle column's tracks where these cross only the
# ladders' bodies. Ports are labelled on their met3 spines at the top edge (clk q qb vdd vss)
# and the bottom edge (vo vr t0..t5).
# Figures (signoff run signoff/rx_fe.toml --only drc,lvs,pex): DRC clean in Magic's full rules
# and the kit's KLayout deck, LVS match, 9272 um2 (61.5 x 150.7 um), 455 fF of wiring in all; of
# it (C-only extraction, each node's sum): xo 12.0, xr 11.3, io / ir 5.6, tail 8.2, pp 11.1,
# pn 10.3, so / sr 10.6 / 10.8, q / qb 9.9 / 10.1, clk 20.3 fF. The schematic assumed 0.5-0.8 fF
# on the core's nodes: extracted, the slicer bench finds no threshold at code 0 (tt, ss_hot),
# since the W 1 resets leave xo / xr short of vdd at the clock's rise (+-16 mV of hysteresis
# at the slicer input, scratch ramps at tt), and the output stage's wiring slows the decision
# (doc/failures.rst).

# no stale GDS survives a failed run
file delete -force build/layout/slicer.gds
drc off
snap internal
cellname rename (UNNAMED) slicer
load slicer
select top cell

# um to Magic's internal grid (0.005 um)
proc u {x} { return [expr {round($x * 200)}] }
proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { set t $x0; set x0 $x1; set x1 $t }
    if {$y0 > $y1} { set t $y0; set y0 $y1; set y1 $t }
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}
proc f {x} { return [format %.3f $x] }

# ---------------------------------------------------------------------------------------------
# Stubs: a list of {net x y dir channel}; x, y where the stub leaves its terminal.
set stubs {}
proc stub {net x y dir ch} { global stubs; lappend stubs [list $net $x $y $dir $ch] }

# A MOSFET, nf 1, gate contact at the bottom only, lower-left of its cell at (x0, y0).
# From the generator's geometry (measured): the diffusion starts at x0 (nfet) or x0 + 0.18
# (pfet, inside its n-well) and at y0 + 0.44 / + 0.5; it is L + 0.58 wide; the source and
# drain met1 stripes are centred 0.145 in from its sides, the gate's met1 pad sits at
# y0 + 0.05 .. 0.28 (nfet) / 0.065 .. 0.295 (pfet) under the diffusion's centre.
proc mos {name model w l x0 y0 nl ng nr chs chg} {
    box values [u $x0] [u $y0] [u $x0] [u $y0]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 topc 0 botc 1
    if {[string match pfet* $model]} {
        set dx 0.18; set dy 0.5; set gt 0.295
    } else {
        set dx 0.0; set dy 0.44; set gt 0.28
    }
    set dl [expr {$x0 + $dx}]
    set dw [expr {$l + 0.58}]
    set ytop [expr {$y0 + $dy + $w}]
    stub $nl [expr {$dl + 0.145}] [expr {$ytop - 0.1}] up $chs
    stub $nr [expr {$dl + $dw - 0.145}] [expr {$ytop - 0.1}] up $chs
    stub $ng [expr {$dl + $dw / 2.0}] [expr {$y0 + $gt - 0.05}] down $chg
}
# width of a MOSFET cell (diffusion, plus the n-well's 0.18 a side for a pfet)
proc mosw {model l} {
    if {[string match pfet* $model]} { return [expr {$l + 0.94}] }
    return [expr {$l + 0.58}]
}
# height above y0 (to the diffusion's top plus the poly end or the n-well)
proc mosh {model w} {
    if {[string match pfet* $model]} { return [expr {$w + 0.81}] }
    if {[string match *lvt $model]} { return [expr {$w + 0.62}] }
    return [expr {$w + 0.57}]
}

# res_high_po array, nx stripes of width w at pitch p, lower-left of the poly at (x0, y0);
# the met1 heads span y0 + 0.03 .. + 2.13 and the top mirror of it (generator, measured).
proc res {name model w l nx p x0 y0 tops bots cht chb} {
    box values [u $x0] [u $y0] [u $x0] [u $y0]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nx $nx guard 0
    for {set i 0} {$i < $nx} {incr i} {
        set xc [expr {$x0 + $w / 2.0 + $i * $p}]
        stub [lindex $tops $i] $xc [expr {$y0 + $l + 4.16 - 0.1}] up $cht
        stub [lindex $bots $i] $xc [expr {$y0 + 0.1}] down $chb
    }
}

# substrate-tap ring (vss) on the box's outline, tied at its two top corners (mcon with a
# 0.3 um met1 pad: 0.065 um of enclosure each way, m1.4 / m1.5)
proc pring {x0 y0 x1 y1 ch} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    sky130::subconn_guard_draw
    foreach x [list $x0 $x1] {
        rect mcon [expr {$x - 0.085}] [expr {$y1 - 0.085}] [expr {$x + 0.085}] [expr {$y1 + 0.085}]
        rect metal1 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
        stub vss $x [expr {$y1 - 0.15}] up $ch
    }
}
# n-well (0.265 beyond the box) with an n-tap ring (vdd) on the box's outline
proc nring {x0 y0 x1 y1 ch} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    sky130::nwell_draw
    foreach x [list $x0 $x1] {
        rect mcon [expr {$x - 0.085}] [expr {$y1 - 0.085}] [expr {$x + 0.085}] [expr {$y1 + 0.085}]
        rect metal1 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
        stub vdd $x [expr {$y1 - 0.15}] up $ch
    }
}

# ---------------------------------------------------------------------------------------------
# Channels: name -> {ybottom ytop}; tracks at 0.5 um pitch, 0.3 um of met2
set chans [dict create]
proc chan_open {name y nnets} {
    global chans order
    if {[dict exists $order $name]} { set nnets [llength [dict get $order $name]] }
    set h [expr {0.5 * ($nnets + 1) + 0.2}]
    dict set chans $name [list $y [expr {$y + $h}]]
    return [expr {$y + $h}]
}
# nets of a channel in order of first use
proc chan_nets {ch} {
    global stubs
    set nets {}
    foreach s $stubs {
        if {[lindex $s 4] eq $ch && [lsearch -exact $nets [lindex $s 0]] < 0} {
            lappend nets [lindex $s 0]
        }
    }
    return $nets
}

# ---------------------------------------------------------------------------------------------
# Row tables: {name model w l left-net gate-net right-net}, left to right. Each row is
# symmetric about x = 0 in its sizes (and mirrored in its nets, vo side left).
set gap 0.6

proc row_width {devs} {
    global gap
    set wsum 0
    foreach d $devs { set wsum [expr {$wsum + [mosw [lindex $d 1] [lindex $d 3]] + $gap}] }
    return [expr {$wsum - $gap}]
}
proc row_height {devs} {
    set h 0
    foreach d $devs { set h [expr {max($h, [mosh [lindex $d 1] [lindex $d 2]])}] }
    return $h
}
# places a row with its gate pads at y0; returns its outline {x0 x1 ytop}
proc row_place {devs y0 chs chg} {
    global gap
    set x [expr {-[row_width $devs] / 2.0}]
    set xs $x
    foreach d $devs {
        lassign $d name model w l nl ng nr
        mos $name $model $w $l $x $y0 $nl $ng $nr $chs $chg
        set x [expr {$x + [mosw $model $l] + $gap}]
    }
    return [list $xs [expr {$x - $gap}] [expr {$y0 + [row_height $devs]}]]
}

# trim-bit drivers (slicer_tdrv): t -> tb (I1), tb -> ta (I2), N 1 / P 2
set drvn {}; set drvp {}
for {set i 0} {$i < 6} {incr i} {
    lappend drvn [list XMd${i}n1 nfet_01v8 1 0.15 vss t$i tb$i]
    lappend drvn [list XMd${i}n2 nfet_01v8 1 0.15 ta$i tb$i vss]
    lappend drvp [list XMd${i}p1 pfet_01v8 2 0.15 vdd t$i tb$i]
    lappend drvp [list XMd${i}p2 pfet_01v8 2 0.15 ta$i tb$i vdd]
}
# tails and bias (L 0.5), single devices as in the schematic (split into W 2 halves, they moved
# the trim step at ff_cold from 2.72 to 2.94 mV, slicer bench, schematic, scratch runs)
set tails {
    {XMtt nfet_01v8 4 0.5 vss vbp ptt}
    {XMpb nfet_01v8 1 0.5 vss vbp vbp}
    {XMpt nfet_01v8 4 0.5 pt vbp vss}
}
# input pair A B B A (Mp_a: vo -> pn, Mp_b: vr -> pp) between dummies, trim pair outside
# (the W 2 halves simulate a trim step of 2.72 mV at ff_cold against 2.56 for the schematic's
# whole W 4 devices, which LVS matches to them: slicer bench, schematic, scratch runs)
set pair {
    {XMa1   nfet_01v8 0.95 0.35 ptt vta pn}
    {XDm1   nfet_01v8 2 0.15 vss vss vss}
    {XMp_a1 nfet_01v8 2 0.15 pt vo pn}
    {XMp_b1 nfet_01v8 2 0.15 pp vr pt}
    {XMp_b2 nfet_01v8 2 0.15 pt vr pp}
    {XMp_a2 nfet_01v8 2 0.15 pn vo pt}
    {XDm2   nfet_01v8 2 0.15 vss vss vss}
    {XMa2   nfet_01v8 0.95 0.35 pp vtb ptt}
}
# StrongARM nfets, the latch at the centre with the first inverters' nfets between its halves
# (xo, xr stay within a few um), Mt as four W 3 fingers at the ends
set coren {
    {XMt_1 nfet_01v8 3 0.15 vss clk tail}
    {XMt_2 nfet_01v8 3 0.15 tail clk vss}
    {XMi1  nfet_01v8 3 0.15 tail pp io}
    {XMn1  nfet_01v8_lvt 3 0.15 io xr xo}
    {XB1n  nfet_01v8 0.42 0.15 vss xo so}
    {XB2n  nfet_01v8 0.42 0.15 sr xr vss}
    {XMn2  nfet_01v8_lvt 3 0.15 xr xo ir}
    {XMi2  nfet_01v8 3 0.15 ir pn tail}
    {XMt_3 nfet_01v8 3 0.15 vss clk tail}
    {XMt_4 nfet_01v8 3 0.15 tail clk vss}
}
# StrongARM pfets (resets, latch loads) and the first inverters' pfets, right above the nfets
set corep {
    {XMr3 pfet_01v8 1 0.15 vdd clk io}
    {XMr1 pfet_01v8 1 0.15 vdd clk xo}
    {XMp1 pfet_01v8 2 0.15 vdd xr xo}
    {XB1p pfet_01v8 3 0.15 vdd xo so}
    {XB2p pfet_01v8 3 0.15 sr xr vdd}
    {XMp2 pfet_01v8 2 0.15 xr xo vdd}
    {XMr2 pfet_01v8 1 0.15 xr clk vdd}
    {XMr4 pfet_01v8 1 0.15 ir clk vdd}
}
# output nfets and pfets
set outn {
    {XB3n  nfet_01v8_lvt 1.5 0.15 vss so sob}
    {XQn   nfet_01v8 1.5 0.15 vss sr q}
    {XK1n  nfet_01v8 0.42 0.3 vss qb q}
    {XK2n  nfet_01v8 0.42 0.3 qb q vss}
    {XQbn  nfet_01v8 1.5 0.15 qb so vss}
    {XB4n  nfet_01v8_lvt 1.5 0.15 srb sr vss}
}
set prow {
    {XB3p pfet_01v8 0.42 0.15 vdd so sob}
    {XQp  pfet_01v8 5 0.15 vdd sob q}
    {XK1p pfet_01v8 0.42 0.3 vdd qb q}
    {XK2p pfet_01v8 0.42 0.3 qb q vdd}
    {XQbp pfet_01v8 5 0.15 qb srb vdd}
    {XB4p pfet_01v8 0.42 0.15 srb sr vdd}
}

# ---------------------------------------------------------------------------------------------
# The R-2R ladders (slicer_r2r): stripe order chosen so that each joint lies between
# neighbouring stripes' ends. Stripe k's top and bottom nets; d is the bit input, out the ladder
# output, vdd through Ro.
set lad_top {m0 m0 a0 a0 n1 n1 d1 n1 a2 a2 n3 n3 d3 n3 a4 a4 out out d5 out}
set lad_bot {vss n0 n0 d0 n0 a1 a1 n2 n2 d2 n2 a3 a3 n4 n4 d4 n4 a5 a5 vdd}
proc lad_nets {nets pre d o} {
    set r {}
    foreach n $nets {
        if {[regexp {^d([0-5])$} $n -> i]} { lappend r $d$i } \
        elseif {$n eq "out"} { lappend r $o } \
        elseif {$n eq "vss" || $n eq "vdd"} { lappend r $n } \
        else { lappend r ${pre}_$n }
    }
    return $r
}

# distinct nets of a row table's sources/drains and of its gates (for the channel heights)
proc sd_nets {devs extra} {
    set r $extra
    foreach d $devs { foreach n [list [lindex $d 4] [lindex $d 6]] { if {[lsearch -exact $r $n] < 0} { lappend r $n } } }
    return [llength $r]
}
proc g_nets {devs} {
    set r {}
    foreach d $devs { set n [lindex $d 5]; if {[lsearch -exact $r $n] < 0} { lappend r $n } }
    return [llength $r]
}

# ---------------------------------------------------------------------------------------------
# Track orders where the core's mirrored nets run. "a|b" is one track shared by a mirrored pair
# that stays on its own side (a left, b right): such a track, or one of a net symmetric in itself,
# gives both sides the same neighbours. Nets that cross the axis (the latch's gates, pp / pn
# of the common-centroid pair, the output latch) take mirrored places in a palindromic order.
# "-" is an empty track (1 um between pn or pp and the tails' nets). Every net of the channel is
# listed (the list sets the channel's height).
set order [dict create]
dict set order G_pair {vta vo vss vr vtb}
dict set order S_pair {pn - pt ptt vss - pp}
dict set order B_load {pn vbp pp}
dict set order G_core {pp xr clk xo pn}
dict set order S_core {tail io|ir so|sr xo|xr vss}
dict set order G_cp   {xr clk xo}
dict set order S_cp   {io|ir xo|xr so|sr vdd}
dict set order G_outn {so q qb sr}
dict set order S_outn {sob|srb q|qb vss}
dict set order G_p    {so|sr sob|srb q qb}
dict set order S_p    {sob|srb q|qb vdd}
# mirrored net pairs (left, right) and nets symmetric in themselves, for the spines
set mirror {xo xr io ir pp pn so sr sob srb q qb vo vr}
# pairs whose left net's spine must stay left of the axis (they share tracks)
set leftpairs {xo io so sob q}
set selfsym {clk tail pt ptt vbp vss vdd}

# ---------------------------------------------------------------------------------------------
# The middle column, bottom to top. Each row: its gate channel, ring, the row, its S/D channel.
set chzone [dict create]
proc nrow {devs name y kind} {
    # kind n: substrate-tap ring; p: n-well with n-tap ring
    global chzone
    set ng [g_nets $devs]
    set y [chan_open G_$name $y $ng]
    dict set chzone G_$name M
    set ry0 [expr {$y + 0.4}]
    set y0 [expr {$ry0 + 0.6}]
    lassign [row_place $devs $y0 S_$name G_$name] x0 x1 ytop
    set ry1 [expr {$ytop + 0.5}]
    if {$kind eq "n"} {
        pring [expr {$x0 - 0.9}] $ry0 [expr {$x1 + 0.9}] $ry1 S_$name
    } else {
        nring [expr {$x0 - 0.9}] $ry0 [expr {$x1 + 0.9}] $ry1 S_$name
    }
    set y [expr {$ry1 + 0.45}]
    set y [chan_open S_$name $y [sd_nets $devs {vss}]]
    dict set chzone S_$name M
    return [expr {$y + 0.3}]
}

set y 0.0
set y [nrow $drvn drvn $y n]
set y [nrow $drvp drvp $y p]
set y [nrow $tails tail $y n]
set y [nrow $pair pair $y n]

# loads and bias resistor, in their own substrate-tap ring
set y [chan_open B_load $y 4]
dict set chzone B_load M
set ry0 [expr {$y + 0.4}]
set y0 [expr {$ry0 + 1.0}]
# Rpb one stripe of l 21 as in the schematic (two l 10.02 halves, their heads compensated at tt,
# moved the trim step at ff_cold from 2.82 to 2.94 mV: the heads do not follow the body over
# the resistor corners; slicer bench, schematic, scratch runs)
set wrl 1.41; set lrl 11.72; set lrb 21
set xrpb -0.175
set xrla [expr {$xrpb - 2.2 - $wrl}]
set xrlb [expr {-$xrpb + 2.2}]
res XRla res_high_po_1p41 $wrl $lrl 1 0 $xrla $y0 {vdd} {pn} T_load B_load
res XRpb res_high_po_0p35 0.35 $lrb 1 0 $xrpb $y0 {vdd} {vbp} T_load B_load
res XRlb res_high_po_1p41 $wrl $lrl 1 0 $xrlb $y0 {vdd} {pp} T_load B_load
set ry1 [expr {$y0 + max($lrl, $lrb) + 4.16 + 1.0}]
pring [expr {$xrla - 1.2}] $ry0 [expr {$xrlb + $wrl + 1.2}] $ry1 T_load
set y [chan_open T_load [expr {$ry1 + 0.45}] 2]
dict set chzone T_load M
set y [expr {$y + 0.3}]

set y [nrow $coren core $y n]
set y [nrow $corep cp $y p]
set y [nrow $outn outn $y n]
set y [nrow $prow p $y p]
set ytopedge [expr {$y + 0.5}]

# ---------------------------------------------------------------------------------------------
# The ladders at the flanks, their bodies beside the driver and tail rows: the channels where
# the middle column's tracks reach them (S_drvn, S_drvp, G_pair) cross only their bodies.
set xmid 0
foreach r [list $drvn $drvp $tails $pair $coren $corep $outn $prow] {
    set xmid [expr {max($xmid, [row_width $r] / 2.0 + 1.0)}]
}
set lw [expr {19 * 0.83 + 0.35}]
set ly0 [expr {[lindex [dict get $chans S_drvn] 0] - 3.6}]
set lh [expr {52 + 4.16}]
set xla [expr {-$xmid - 2.5 - $lw}]
set xlb [expr {$xmid + 2.5}]
set bl [expr {$ly0 - 1.0}]
set yb [chan_open B_La [expr {$bl - 0.45 - 0.5 * 12 - 0.2}] 11]
dict set chans B_Lb [dict get $chans B_La]
set ylt [chan_open T_La [expr {$ly0 + $lh + 1.0 + 0.45}] 11]
dict set chans T_Lb [dict get $chans T_La]
foreach c {B_La T_La} { dict set chzone $c L }
foreach c {B_Lb T_Lb} { dict set chzone $c R }
res XLa res_high_po_0p35 0.35 52 20 0.83 $xla $ly0 \
    [lad_nets $lad_top la ta vta] [lad_nets $lad_bot la ta vta] T_La B_La
res XLb res_high_po_0p35 0.35 52 20 0.83 $xlb $ly0 \
    [lreverse [lad_nets $lad_top lb tb vtb]] [lreverse [lad_nets $lad_bot lb tb vtb]] T_Lb B_Lb
pring [expr {$xla - 1.0}] $bl [expr {$xla + $lw + 1.0}] [expr {$ly0 + $lh + 1.0}] T_La
pring [expr {$xlb - 1.0}] $bl [expr {$xlb + $lw + 1.0}] [expr {$ly0 + $lh + 1.0}] T_Lb
set ytopedge [expr {max($ytopedge, $ylt + 0.5)}]

# ---------------------------------------------------------------------------------------------
# MIM caps below the ladders: their places follow from the vta / vtb spines (below)
set ycap [expr {[lindex [dict get $chans B_La] 0] - 3.0 - 7.4}]
# the top plate's via3 2 um above the cap, its met3 1.8 um clear of the plate (capm.11: 1.34 um)
set ycapv [expr {$ycap + 7.4 + 2.0}]
set ybotedge [expr {$ycap - 1.0}]

# ---------------------------------------------------------------------------------------------
# Tracks: y of each net in each channel, in the channel's order (below) or else in order of
# first use; the first track nearest the row whose stubs reach it. "-" is an empty track.
set tracky [dict create]
dict for {ch yy} $chans {
    lassign $yy c0 c1
    set k 0
    set nets [chan_nets $ch]
    if {[dict exists $order $ch]} {
        set o [dict get $order $ch]
        set listed [split [join $o |] |]
        foreach n $nets { if {[lsearch -exact $listed $n] < 0} { lappend o $n } }
        set nets $o
    }
    foreach t $nets {
        if {[string match S_* $ch] || [string match T_* $ch]} {
            set ty [expr {$c0 + 0.5 + 0.5 * $k}]
        } else {
            set ty [expr {$c1 - 0.5 - 0.5 * $k}]
        }
        foreach n [split $t |] { dict set tracky $ch,$n $ty }
        incr k
    }
}
proc zone_of {ch} { global chzone; return [dict get $chzone $ch] }

# bridges: the middle channel whose track reaches a flank spine of the net
set bridge [dict create]
for {set i 0} {$i < 6} {incr i} {
    dict set bridge ta$i,L S_drvn
    dict set bridge tb$i,R S_drvn
}
dict set bridge vta,L G_pair
dict set bridge vtb,R G_pair
dict set bridge vss,L S_drvn
dict set bridge vss,R S_drvn
dict set bridge vdd,L S_drvp
dict set bridge vdd,R S_drvp
# vo and vr leave at the bottom edge, down from the input pair, so that their spines pass the
# trim drivers (static in operation), not the StrongARM (scratch extraction with vo at the top:
# 1.3 fF from xo to vo, 0.85 fF from io)
set ports_top {clk q qb vdd vss}
set ports_bot {vo vr t0 t1 t2 t3 t4 t5}

# every net's channels
set netch [dict create]
foreach s $stubs {
    lassign $s n x yy dir ch
    if {![dict exists $netch $n] || [lsearch -exact [dict get $netch $n] $ch] < 0} {
        dict lappend netch $n $ch
    }
}

# spines: {net zone x y0 y1}
set spines {}
# extra track reach: channel,net -> list of x that the track must reach
set reach [dict create]
proc zone_ok {z x} {
    global xmid xla xlb lw
    if {$z eq "M"} { return [expr {$x > -$xmid + 0.3 && $x < $xmid - 0.3}] }
    if {$z eq "L"} { return [expr {$x > $xla - 0.5 && $x < $xla + $lw + 0.5}] }
    return [expr {$x > $xlb - 0.5 && $x < $xlb + $lw + 0.5}]
}
proc bycentre {xc a b} {
    set d [expr {abs($a - $xc) - abs($b - $xc)}]
    return [expr {$d < 0 ? -1 : ($d > 0 ? 1 : 0)}]
}
proc spine_free {x y0 y1} {
    global spines
    foreach sp $spines {
        lassign $sp n z sx sy0 sy1
        if {abs($sx - $x) < 0.7 && $y0 < $sy1 + 0.7 && $y1 > $sy0 - 0.7} { return 0 }
    }
    return 1
}
# what a net's spine in a zone must join: {y0 y1 channels candidate-x}, or {} if none is needed
proc spine_need {n z} {
    global netch stubs tracky bridge ycapv ycap ports_top ports_bot ytopedge ybotedge
    set ys {}; set cands {}; set chs {}
    foreach ch [dict get $netch $n] {
        if {[zone_of $ch] eq $z} {
            lappend ys [dict get $tracky $ch,$n]
            lappend chs $ch
            foreach s $stubs { if {[lindex $s 0] eq $n && [lindex $s 4] eq $ch} { lappend cands [lindex $s 1] } }
        }
    }
    if {[llength $ys] == 0} { return {} }
    if {$z ne "M" && [dict exists $bridge $n,$z]} {
        set bch [dict get $bridge $n,$z]
        lappend ys [dict get $tracky $bch,$n]
        lappend chs $bch
    }
    if {$z ne "M" && ($n eq "vta" || $n eq "vtb")} { lappend ys $ycapv }
    if {$z ne "M" && $n eq "vss"} { lappend ys [expr {$ycap + 3.7}] }
    if {$z eq "M" && [lsearch -exact $ports_top $n] >= 0} { lappend ys $ytopedge }
    if {$z eq "M" && [lsearch -exact $ports_bot $n] >= 0} { lappend ys $ybotedge }
    if {[llength $ys] < 2} { return {} }
    # stubs nearest the net's centroid first
    set xc [expr {[tcl::mathfunc::double [expr [join $cands +]]] / [llength $cands]}]
    set cands [lsort -command [list bycentre $xc] $cands]
    return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $chs $cands]
}
proc spine_add {n z x need} {
    global spines reach
    lassign $need y0 y1 chs
    lappend spines [list $n $z $x $y0 $y1]
    foreach ch $chs { dict lappend reach $ch,$n $x }
}
set steps {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 7 -7 8 -8 9 -9 10 -10 11 -11 12 -12 13 -13 14 -14 15 -15 16 -16 17 -17 18 -18 19 -19 20 -20 21 -21 22 -22 23 -23 24 -24}
set done {}
# mirrored pairs first, at mirrored places (the same coupling on both sides of the core)
foreach {a b} $mirror {
    set na [spine_need $a M]; set nb [spine_need $b M]
    if {$na eq "" || $nb eq ""} { error "mirrored nets $a / $b need a spine each" }
    set found 0
    foreach k $steps {
        foreach c [lindex $na 3] {
            set x [expr {$c + 0.7 * $k}]
            if {[lsearch -exact $leftpairs $a] >= 0 && $x > -0.35} continue
            if {abs($x) >= 0.35 && [zone_ok M $x] && [spine_free $x [lindex $na 0] [lindex $na 1]] \
                    && [spine_free [expr {-$x}] [lindex $nb 0] [lindex $nb 1]]} { set found 1; break }
        }
        if {$found} break
    }
    if {!$found} { error "no mirrored places for the spines of $a / $b" }
    spine_add $a M $x $na
    spine_add $b M [expr {-$x}] $nb
    lappend done $a,M $b,M
}
# nets symmetric in themselves: one spine on the axis, or two at mirrored places
foreach n $selfsym {
    set nn [spine_need $n M]
    if {$nn eq ""} continue
    if {[spine_free 0 [lindex $nn 0] [lindex $nn 1]]} {
        spine_add $n M 0.0 $nn
    } else {
        set found 0
        foreach c [lsort -real [lmap c [lindex $nn 3] {expr {abs($c)}}]] {
            foreach k $steps {
                set x [expr {$c + 0.7 * $k}]
                if {$x >= 0.35 && [zone_ok M $x] && [spine_free $x [lindex $nn 0] [lindex $nn 1]] \
                        && [spine_free [expr {-$x}] [lindex $nn 0] [lindex $nn 1]]} { set found 1; break }
            }
            if {$found} break
        }
        if {!$found} { error "no mirrored places for the spines of $n" }
        spine_add $n M $x $nn
        spine_add $n M [expr {-$x}] $nn
    }
    lappend done $n,M
}
# the rest: one spine a zone, at the first place clear of the others
dict for {n chl} $netch {
    foreach z {L M R} {
        if {[lsearch -exact $done $n,$z] >= 0} continue
        set nn [spine_need $n $z]
        if {$nn eq ""} continue
        set found 0
        foreach k $steps {
            foreach c [lindex $nn 3] {
                set x [expr {$c + 0.7 * $k}]
                if {[zone_ok $z $x] && [spine_free $x [lindex $nn 0] [lindex $nn 1]]} { set found 1; break }
            }
            if {$found} break
        }
        if {!$found} { error "no place for the spine of $n in zone $z" }
        spine_add $n $z $x $nn
    }
}

# ---------------------------------------------------------------------------------------------
# draw: stubs (met1 + via1), tracks (met2), spines (met3 + via2)
foreach s $stubs {
    lassign $s n x yy dir ch
    set ty [dict get $tracky $ch,$n]
    if {$dir eq "up"} { set ye [expr {$ty + 0.18}] } else { set ye [expr {$ty - 0.18}] }
    rect metal1 [expr {$x - 0.13}] $yy [expr {$x + 0.13}] $ye
    rect via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]
}
dict for {key ty} $tracky {
    lassign [split $key ,] ch n
    if {$n eq "-"} continue
    set xs {}
    foreach s $stubs { if {[lindex $s 0] eq $n && [lindex $s 4] eq $ch} { lappend xs [lindex $s 1] } }
    if {[dict exists $reach $ch,$n]} { lappend xs {*}[dict get $reach $ch,$n] }
    if {[llength $xs] < 2} { puts "WARNING: net $n has one end only in channel $ch" }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    rect metal2 $x0 [expr {$ty - 0.15}] $x1 [expr {$ty + 0.15}]
}
foreach sp $spines {
    lassign $sp n z x y0 y1
    set e0 [expr {$y0 - 0.2}]; set e1 [expr {$y1 + 0.2}]
    if {$y1 == $ytopedge} { set e1 $ytopedge }
    if {$y0 == $ybotedge} { set e0 $ybotedge }
    rect metal3 [expr {$x - 0.17}] $e0 [expr {$x + 0.17}] $e1
    foreach ch [dict keys $chans] {
        if {[dict exists $reach $ch,$n] && [lsearch -exact [dict get $reach $ch,$n] $x] >= 0} {
            set ty [dict get $tracky $ch,$n]
            rect via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
        }
    }
}

# MIM caps: top plate (vta / vtb) up in met4 to a via3 on the spine; bottom plate (met3) to the
# vss spine of its side by a met3 strap
foreach {side cap net} {L XCa vta R XCb vtb} {
    set xs {}; set xv {}
    foreach sp $spines {
        if {[lindex $sp 1] eq $side && [lindex $sp 0] eq $net} { set xs [lindex $sp 2] }
        if {[lindex $sp 1] eq $side && [lindex $sp 0] eq "vss"} { set xv [lindex $sp 2] }
    }
    if {$xs eq "" || $xv eq ""} { error "no spine for the cap $cap" }
    set cx0 [expr {$xs - 3.7}]
    box values [u $cx0] [u $ycap] [u $cx0] [u $ycap]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $cap w 7 l 7
    rect metal4 [expr {$xs - 0.3}] [expr {$ycap + 6.5}] [expr {$xs + 0.3}] [expr {$ycapv + 0.25}]
    rect via3 [expr {$xs - 0.16}] [expr {$ycapv - 0.16}] [expr {$xs + 0.16}] [expr {$ycapv + 0.16}]
    set ym [expr {$ycap + 3.7}]
    if {$xv < $cx0} {
        rect metal3 [expr {$xv - 0.17}] [expr {$ym - 0.5}] [expr {$cx0 + 0.5}] [expr {$ym + 0.5}]
    } elseif {$xv > $cx0 + 8.86} {
        rect metal3 [expr {$cx0 + 8.36}] [expr {$ym - 0.5}] [expr {$xv + 0.17}] [expr {$ym + 0.5}]
    }
}

# ---------------------------------------------------------------------------------------------
# ports: labels on the met3 spines at the cell's top and bottom edges
foreach sp $spines {
    lassign $sp n z x y0 y1
    if {$z ne "M"} continue
    if {[lsearch -exact $ports_top $n] >= 0} { set ly [expr {$ytopedge - 0.2}] } \
    elseif {[lsearch -exact $ports_bot $n] >= 0} { set ly [expr {$ybotedge + 0.2}] } \
    else continue
    box values [u [expr {$x - 0.17}]] [u [expr {$ly - 0.17}]] [u [expr {$x + 0.17}]] [u [expr {$ly + 0.17}]]
    label $n c metal3
    port make
}
set portorder {vo vr clk t0 t1 t2 t3 t4 t5 q qb vdd vss}
set i 1
foreach p $portorder { port $p index $i; incr i }

select top cell
lassign [box values] bx0 by0 bx1 by1
puts "slicer: [f [expr {($bx1 - $bx0) / 200.0}]] x [f [expr {($by1 - $by0) / 200.0}]] um"
file mkdir build/layout
gds write build/layout/slicer.gds
quit -noprompt
