# rx_fe.tcl -- floorplan of the receiver front end of one bit: rx_term at the pad edge, rx_ls
# beside it, and the two slicers (even, odd) above, mirrored about the vo / vr pair.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rx_fe.tcl
# reads build/layout/{rx_term,rx_ls,slicer}.gds (written by their own scripts) and writes
# build/layout/rx_fe.gds (run from the project's root).
#
# rx_fe is not a sign-off cell: signoff/rx_fe.toml lists the three leaves, since the lane
# instances them apart (rx_term and rx_ls in grs_rx, also for the clock lane, which has no
# slicer; the two slicers in data_rx) and a listed parent would hide its children's layouts.
# This cell is for the floorplan and its picture; the wire lengths it draws (printed at the end)
# are the estimates that the level above keeps as Cw... capacitors (data_rx's Cw_vo and Cw_vr
# in spice/lane/lane.spice).
#
# Placement (um, x from the pad edge):
#   rx_term with its pad strap's left end on x = 0 (the pad enters there);
#   rx_ls 2 um to its right, its pad port level with rx_term's pad strap;
#   slicer_e (as drawn) and slicer_o (slicer_e mirrored about x = xaxis) above rx_ls, their
#   vo / vr pins (the slicer's bottom edge) facing down to rx_ls; clk, q and qb are labelled
#   where the slicer has them, in its middle column.
# Wiring, straight metal: pad (met2, rx_term to rx_ls); vss (met4, rx_term's vss strap to
# rx_ls's vss spine); vo and vr each from rx_ls's spine to a tap 0.45 um either side of xaxis,
# then one met2 branch a net out to the two slicers' pins (the branches are mirror images).

# no stale result: the old GDS goes first, so a script that stops writes none
file delete -force build/layout/rx_fe.gds
foreach leaf {rx_term rx_ls slicer} {
    if {![file exists build/layout/$leaf.gds]} {
        puts stderr "rx_fe: build/layout/$leaf.gds is missing (run layout/$leaf.tcl first)"
        exit 1
    }
}

drc off
# coordinates are written in um and turned into Magic's internal units (0.005 um) by u;
# snap internal makes Magic take box and getcell values in those units
snap internal
gds read build/layout/rx_term.gds
gds read build/layout/rx_ls.gds
gds read build/layout/slicer.gds

proc u {x} { return [expr {round($x * 200)}] }
proc um {v} { return [expr {$v / 200.0}] }
proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { set t $x0; set x0 $x1; set x1 $t }
    if {$y0 > $y1} { set t $y0; set y0 $y1; set y1 $t }
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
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
# a port label's rectangle in its cell's own coordinates: x0 y0 x1 y1 (um)
proc pin {cell name} {
    load $cell
    select top cell
    findlabel $name
    return [lmap v [box values] {um $v}]
}
proc bbox {cell} {
    load $cell
    select top cell
    return [lmap v [box values] {um $v}]
}
# the cells' pins, read from their layouts
foreach n {pad vss} { set term($n) [pin rx_term $n] }
foreach n {pad vo vr vdd vss} { set ls($n) [pin rx_ls $n] }
set sl_names {vo vr clk q qb vdd vss t0 t1 t2 t3 t4 t5}
foreach n $sl_names { set sl($n) [pin slicer $n] }
set tb [bbox rx_term]
set lb [bbox rx_ls]
set sb [bbox slicer]

load rx_fe
select top cell
proc place {cell name orient x y} {
    load rx_fe
    select top cell
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell $orient child 0 0 parent [u $x] [u $y]
    }
    identify $name
    select clear
}
proc cx {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }
proc cy {r} { return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}] }

# --- rx_term at the pad edge, rx_ls beside it ------------------------------------------------
set xt [expr {-[lindex $tb 0]}]
set xl [expr {[lindex $tb 2] - [lindex $tb 0] + 2.0}]
set yl 0.0
# rx_term's pad strap (its pad label) level with rx_ls's pad port
set yt [expr {$yl + [cy $ls(pad)] - [cy $term(pad)]}]
place rx_term XTERM 0 $xt $yt
place rx_ls XLS 0 $xl $yl

# pad: met2 from rx_term's strap (right end at its cell edge) to rx_ls's met3 pad port
set ypad [expr {$yl + [cy $ls(pad)]}]
set xpad0 [expr {$xt + [lindex $tb 2] - 0.5}]
set xpad1 [expr {$xl + [lindex $ls(pad) 0] + 0.4}]
rect metal2 $xpad0 [expr {$ypad - 0.5}] $xpad1 [expr {$ypad + 0.5}]
v23 [expr {$xpad1 - 0.2}] $ypad
set len_pad [expr {$xpad1 - $xpad0}]

# vss: met4 from rx_term's vss strap (met2) to rx_ls's vss spine (met3)
set xv0 [expr {$xt + [cx $term(vss)]}]
set yv [expr {$yt + [cy $term(vss)]}]
set xv1 [expr {$xl + [cx $ls(vss)]}]
v23 $xv0 $yv
v34 $xv0 $yv
v34 $xv1 $yv
rect metal4 [expr {$xv0 - 0.25}] [expr {$yv - 0.3}] [expr {$xv1 + 0.25}] [expr {$yv + 0.3}]

# --- the two slicers, mirrored about x = xaxis ------------------------------------------------
# slicer_e as drawn, slicer_o mirrored ("h": x -> -x); their vo / vr edge (the slicer's bottom,
# local y = ybot0) 7 um over rx_ls's top edge
set half [expr {-[lindex $sb 0] + 1.4}]
set xaxis [expr {$half - [lindex $sb 0] + 1.0}]
set ybot0 [lindex $sb 1]
set ybot [expr {[lindex $lb 3] + $yl + 7.0}]
set ys [expr {$ybot - $ybot0}]
place slicer XSLE 0 [expr {$xaxis - $half}] $ys
place slicer XSLO h [expr {$xaxis + $half}] $ys
# a slicer pin's x in rx_fe: side -1 for slicer_e, +1 for slicer_o
proc slx {side name} {
    global sl xaxis half
    if {$side < 0} { return [expr {$xaxis - $half + [cx $sl($name)]}] }
    return [expr {$xaxis + $half - [cx $sl($name)]}]
}
proc sly {name} {
    global sl ys
    return [expr {$ys + [cy $sl($name)]}]
}

# vo and vr: up from rx_ls's spines (met3), across (met2) to the taps beside xaxis, up (met3) to
# their branches (met2), which run out to both slicers' pins; the last leg is met3 into the pin
set ylstop [expr {$yl + [lindex $lb 3]}]
set len(vo) 0.0
set len(vr) 0.0
foreach {net ytr ybr tap} [list vo [expr {$ylstop + 1.5}] [expr {$ylstop + 3.5}] -0.45 \
                                vr [expr {$ylstop + 2.5}] [expr {$ylstop + 4.5}] 0.45] {
    set x0 [expr {$xl + [cx $ls($net)]}]
    set xtap [expr {$xaxis + $tap}]
    rect metal3 [expr {$x0 - 0.25}] [expr {$ylstop - 0.5}] [expr {$x0 + 0.25}] [expr {$ytr + 0.2}]
    v23 $x0 $ytr
    rect metal2 $x0 [expr {$ytr - 0.15}] $xtap [expr {$ytr + 0.15}]
    v23 $xtap $ytr
    rect metal3 [expr {$xtap - 0.2}] $ytr [expr {$xtap + 0.2}] $ybr
    v23 $xtap $ybr
    set xe [slx -1 $net]
    set xo [slx 1 $net]
    rect metal2 $xe [expr {$ybr - 0.15}] $xo [expr {$ybr + 0.15}]
    foreach xp [list $xe $xo] {
        v23 $xp $ybr
        rect metal3 [expr {$xp - 0.17}] $ybr [expr {$xp + 0.17}] [expr {$ybot + 0.1}]
    }
    # lengths: common trunk, then one branch (to slicer_e; slicer_o's is its mirror, +-0.9 um)
    set trunk [expr {($ytr - $ylstop) + abs($xtap - $x0) + ($ybr - $ytr)}]
    set branch [expr {abs($xtap - $xe) + ($ybot - $ybr)}]
    puts [format "rx_fe: %s wire: trunk %.1f um, branch to slicer_e %.1f um, to slicer_o %.1f um" \
              $net $trunk $branch [expr {abs($xo - $xtap) + ($ybot - $ybr)}]]
}
puts [format "rx_fe: pad wire rx_term to rx_ls %.1f um of met2 (1 um wide)" $len_pad]
puts [format "rx_fe: vss join %.1f um of met4" [expr {$xv1 - $xv0}]]

# --- ports of the joined front end (labels on the cells' pins, in the top cell) -------------
proc lab {name layer x0 y0 x1 y1} {
    load rx_fe
    select top cell
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    label $name FreeSans 0.3 0 0 0 c $layer
}
lab pad metal2 [expr {$xt + [lindex $term(pad) 0]}] [expr {$yt + [lindex $term(pad) 1]}] \
    [expr {$xt + [lindex $term(pad) 2]}] [expr {$yt + [lindex $term(pad) 3]}]
foreach n {vdd vss} {
    lab $n metal3 [expr {$xl + [lindex $ls($n) 0]}] [expr {$yl + [lindex $ls($n) 1]}] \
        [expr {$xl + [lindex $ls($n) 2]}] [expr {$yl + [lindex $ls($n) 3]}]
}
foreach n {vo vr} {
    lab $n metal3 [expr {$xl + [lindex $ls($n) 0]}] [expr {$yl + [lindex $ls($n) 1]}] \
        [expr {$xl + [lindex $ls($n) 2]}] [expr {$yl + [lindex $ls($n) 3]}]
}
foreach {side sfx} {-1 _e 1 _o} {
    foreach n {clk q qb t0 t1 t2 t3 t4 t5 vdd vss} {
        set x [slx $side $n]
        set y [sly $n]
        lab $n$sfx metal3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

load rx_fe
select top cell
set fb [lmap v [box values] {um $v}]
puts [format "rx_fe: bbox %.2f %.2f %.2f %.2f um, %.0f x %.0f um" {*}$fb \
          [expr {[lindex $fb 2] - [lindex $fb 0]}] [expr {[lindex $fb 3] - [lindex $fb 1]}]]
drc on
drc check
drc catchup
puts "rx_fe: magic drc count [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "  drc: $why ([llength $boxes])"
    foreach b [lrange $boxes 0 3] { puts "     at [lmap v $b {um $v}] um" }
}
gds write build/layout/rx_fe.gds
quit -noprompt
