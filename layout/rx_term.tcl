# rx_term.tcl -- layout of the receiver termination (spice/rx/rx_term.spice): eight parallel
# res_high_po segments, w 2.85 um, l 3.59 um, from the pad to vss.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rx_term.tcl
# writes build/layout/rx_term.gds (run from the project's root).
#
# Sign-off choice (signoff/rx_fe.toml): the three leaves rx_term, rx_ls and slicer are listed as
# cells (the slicer with no layout until its drawing is signed off: layout/slicer.tcl), not rx_fe,
# because the lane instances them apart (rx_term and rx_ls in grs_rx, also
# for the clock lane, which has no slicer) and a listed parent would hide its children's layouts;
# layout/rx_fe.tcl only places them for the floorplan, and the level above keeps its Cw estimates.
#
# Floorplan: the eight segments stand side by side, the pad strap runs across their top ends and
# the vss strap across their bottom ends; the pad strap reaches both side edges, so the pad enters
# at the left (the pad edge) and leaves at the right to rx_ls. A substrate-tap ring (vss) closes
# around the segments.
# Current: the pad swings up to ~0.2 V peak into 69 ohm, ~3 mA in all, 0.37 mA a segment. Rule
# used: the kit's DC average limits at Tj 90 C (sky130_fd_sc_hd techlef: met1, met2 2.8 mA/um;
# mcon 0.36 mA, via 0.29 mA a cut). Straps are 2 um of met1 under 2 um of met2 (5.6 mA each,
# ~2x margin for the 125 C corner); each segment end has 2.7 x 1.6 um of via1 (40 cuts in
# build/layout/rx_term.gds, 11.6 mA) for its 0.37 mA.

# no stale result: the old GDS goes first, so a script that stops writes none
file delete -force build/layout/rx_term.gds

drc off
# coordinates are written in um and turned into Magic's internal units (0.005 um) by u;
# snap internal makes Magic take box and getcell values in those units
snap internal
load rx_term
select top cell
box values 0 0 0 0

# um to Magic's internal grid (0.005 um)
proc u {x} { return [expr {round($x * 200)}] }
proc rect {layer x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}
# substrate-tap ring (p+ diffusion, li, met1), outer edges x0 y0 x1 y1, width w: tied to vss
proc tapring {x0 y0 x1 y1 w} {
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + $w}] \
                           $x0 [expr {$y1 - $w}] $x1 $y1 \
                           $x0 $y0 [expr {$x0 + $w}] $y1 \
                           [expr {$x1 - $w}] $y0 $x1 $y1] {
        rect psubdiff $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
    }
    # contacts 0.2 um short of each side's ends (licon.7, li.5 want 0.12 / 0.08 one way)
    foreach {a b c d} [list [expr {$x0 + 0.2}] $y0 [expr {$x1 - 0.2}] [expr {$y0 + $w}] \
                           [expr {$x0 + 0.2}] [expr {$y1 - $w}] [expr {$x1 - 0.2}] $y1 \
                           $x0 [expr {$y0 + 0.2}] [expr {$x0 + $w}] [expr {$y1 - 0.2}] \
                           [expr {$x1 - $w}] [expr {$y0 + 0.2}] $x1 [expr {$y1 - 0.2}]] {
        rect psubdiffcont $a $b $c $d
        rect viali [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    }
}

# --- the eight segments: one generator call, nx 8, pitch 3.33 um, centred on (0, 0) ---------
# body 2.85 x 3.59 um each (the schematic's w, l); ends at y +-(1.77 .. 3.815) um in met1
set res [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
             w 2.85 l 3.59 nx 8 guard 0]
load rx_term
select top cell
box values 0 0 0 0
getcell $res child 0 0 parent 0 0
identify XRt
select clear

set half 13.1   ;# half the span of the eight ends' met1 (8 x 3.33 um pitch)
# --- pad strap: met2 over the top ends, met1 under it joining them ---------------------------
rect metal1 -$half 1.8 $half 3.8
for {set i 0} {$i < 8} {incr i} {
    set xc [expr {($i - 3.5) * 3.33}]
    rect via1 [expr {$xc - 1.35}] 2.0 [expr {$xc + 1.35}] 3.6
}
# the strap runs on to both side edges of the cell (pad in at the left, out at the right)
rect metal2 -16.5 1.8 16.5 3.8
# --- vss strap: the bottom ends, down to the tap ring ---------------------------------------
rect metal1 -$half -3.8 $half -1.8
for {set i 0} {$i < 8} {incr i} {
    set xc [expr {($i - 3.5) * 3.33}]
    rect via1 [expr {$xc - 1.35}] -3.6 [expr {$xc + 1.35}] -2.0
}
rect metal2 -$half -6.2 $half -1.8
# tap ring, 0.6 um wide, 1.2 um clear of the resistor bodies' poly
tapring -15.0 -6.2 15.0 5.6 0.6
# vss strap to the ring's bottom side: met1 through via1
rect metal1 -$half -6.2 $half -5.0
rect via1 [expr {-$half + 0.3}] -5.9 [expr {$half - 0.3}] -5.3

# --- ports, on metal in the top cell ------------------------------------------------------
box values [u -16.5] [u 1.8] [u -15.5] [u 3.8]
label pad FreeSans 0.5 0 0 0 c metal2
port make 1
box values [u -13.0] [u -5.6] [u -12.0] [u -4.6]
label vss FreeSans 0.5 0 0 0 c metal2
port make 2

select top cell
puts "rx_term: bbox [box values] (internal units of 0.005 um)"
drc on
drc check
drc catchup
puts "rx_term: magic drc count [drc list count total]"
foreach {why boxes} [drc listall why] { puts "  drc: $why ([llength $boxes])" }

file mkdir build/layout
gds write build/layout/rx_term.gds
quit -noprompt
