Design failures
===============

Each failure met while designing, with its cause and fix, a few lines each. Figures are from
schematic runs (ngspice, kit models) unless a line says otherwise.

Lane and benches
----------------

Lane decks stopped with "timestep too small" at the pads
   The lane's transient stopped within 2 ns ("timestep too small", at a pad diode, the driver's Rs
   or a data source) whenever pad_esd held the kit's diode cells diode_pw2nd_05v5 and
   diode_pd2nw_05v5. Trapezoidal or Gear, SPARSE or KLU, rshunt, gmin, reltol and the kit's
   ``_esd`` variants moved the stop but did not clear it; with the diodes taken out the same deck
   ran with any of them. Cause: the kit's diode models in this deck (not traced further; their
   series resistance is about 1e-11 ohm at these areas). Fix: pad_esd draws the same N+/p-well
   and P+/n-well junctions as the drains of gate-off MOS clamps (ggNMOS, gdPMOS), which BSIM4
   carries, sized to the 200 fF budget; the lane decks use KLU and Gear, the faster of the
   settings that ran. The kit diode cells stay on the pending list (``pad_esd_kit_diodes``).

A supply wired straight to the ESD diodes stopped the transient at 125 C
   A source tied to pad_esd's vdd pin with the pad swinging below ground stopped at 125 C. Cause:
   the kit diodes' series resistance is about 1e-11 ohm at these areas, so an ideal source on the
   diode's terminal leaves the matrix badly conditioned. Fix: bench supplies have a 0.2 ohm source
   resistance and 1 nF of board decoupling; ESD cathodes sit on their own bench supply, out of the
   lane's energy.

SKY130 subcircuit expansion grows as the square of the instance count
   The delay-line table first ran four delay lines with their loads in one deck: 270 s of
   subcircuit expansion for 6 ns of transient (300 kit devices expand in 2 s, 1200 in 39 s).
   Fix: one instance, the code changed by ``alter`` between short transients; the trim search keeps
   one ngspice process in pipe mode and alters the trim codes between runs.
   Cause found later: a device whose W or L is an expression (``W={wn}`` in a sized local cell)
   keeps every model bin of the kit through expansion; with numbers, ngspice keeps the one that
   fits. deser4, deser_ld and rst_sync wrote their local inverters and gates that way. Fix: one
   local cell for each size, the sizes as numbers (the same devices): bench deser's deck reads
   and solves its operating point in 2.3 CPU-s against 6.7, the lane's deck in 14.6 against 39.6
   (the clean-clone CI's lane deck at tt); benches deser and txrst at tt print the same figures
   to the last digit. grs_predrv still writes its sizes as expressions (its deck reads in ~1.7 s).

CI over its CPU budget once the front end was drawn
   The clean-clone CI of a81e9ab took 158.2 CPU-minutes against 150: bench offset's 30 seeds
   (~17 CPU-s each) and the extracted rx_term and rx_ls in the nine characterisations and three
   lanes added ~15 minutes, and the planted model fault ran three corners of the model bench.
   Fix, each with the run that showed it changes no verdict: the lane's SETTLE lead at the
   clkamp bench's settle_min (20 ns for 30) and 19 words for 21 (136 bits compared, 0 wrong,
   figures within 0.6 ps / 0.2 mV of the 30 ns run at ss_hot); one decision a step for the
   offset search's trials 16 .. 1 (10.7 CPU-s a seed for 17.1, seeds 1-6 to the same codes);
   bench deser at 20 ps steps and txrl at 10 ps (figures within 3.2 ps and 0.003 dB); the
   model fault aimed at the row at tt alone (offset_timeout_tt).

The model and lane benches simulated the same characterisation twice a corner
   Both benches call tobra.characterise at their corner on the same cells, header and code:
   250-350 CPU s a corner twice over. Fix: the first to ask simulates under a lock keyed by a
   hash of every input (corner, header, netlist without its bench-name line, spice/ and
   tobra/), stores the parameters and its printed lines in build/char/, and the other reads them
   and says whose they are. Tests: one simulation for two benches, other inputs simulate
   again, a failed run stores nothing, a garbled entry fails.

A failed ``meas`` expression in a control block
   ``val={vdd/2}`` is not valid in a .control ``meas``; the delay table printed nothing. Fix: the
   bench writes the number. The bench reads only figures it printed and fails on a missing one.

The lane bench crashed on a shut eye
   A trial of a planted TX wiring slip (two inputs of the data bit's even ser4 tree crossed; the
   lane at tt in a scratch copy of a2f8f59) gave 16 bits wrong in 128 and a shut pad eye (height
   -142.5 mV, width 0), and then stopped on a division by zero in the model-agreement figures:
   signoff read no value from the run at all, so the bit-error row was "not measured" rather than
   missed, and a fault aimed at it could not be caught. The height's error also came out
   negative (-200.8%) against a negative height. Cause: the relative error was divided by the
   transistor eye's figure with no test that the eye is open. Fix (d794304): ``model_err_pct``
   leaves the figure out with a note when the transistor eye is shut, so that row has no value
   and fails, and the bench's other figures stand; tests in tests/test_lane.py.

The lane's PRBS7 transient is the largest CPU item of CI (found, not mended)
   Where it goes at tt (the bench's lane.sp from 120d7ee run again alone with ``rusage all``,
   schematic with the front end extracted, machine loaded to 6-8 runs on 8 cores): 957 CPU s,
   of which reading and expanding the deck ~34 s, the operating point ~1 s (56 iterations),
   the transient 922 s: 10,711 equations, 11,767 time points (700 rejected), the step held at
   its 10 ps limit, 4.0 Newton iterations a point; device evaluation 674 s, factoring 87, LTE
   37. ss_hot 804 and ff_cold 895 CPU s alone. Tried, each against the unchanged deck at the
   same codes (tolerances: eye 1 mV / 0.01 UI, CKd duty 0.1 point, spacing 1 ps, energy 1%):
   ``option bypass=1`` (459f596, whole bench at ss_hot and ff_cold, its deck alone at tt):
   tt 957 -> 788 CPU s with every figure within 0.3 ps / 0.05 point / 0.03 mV at the pad, ss_hot
   within 0.31 ps / 0.04 point / 0.05 mV (bench 1079 CPU s); at ff_cold the operating point differs
   (the RX pad 66.9 mV for 22.2, ck1g_rx 0.84 V for 1.68), the clock lane's first edge comes at
   8.2 ns for 2.3, the quiet pad is 18.9 mV for 22.2 at 19 ns, and CKd duty 50.65 -> 49.37%,
   spacing error 42.2 -> 34.7 ps, its drift -0.27 -> +3.9 ps, eye centre 1.6 -> 6.0 mV: not
   kept (bypass broke the characterisation at ff_cold too: entry below). A 20 ps step limit at tt:
   836 CPU s, 10,403 points with 1,900 rejected, spacing -1.9 ps and duty -0.17 point: not
   kept. Not tried: a shorter lead (SETTLE's 20 ns is the clkamp bench's settle_min, the
   shortest the product runs); an earlier end (the 16th compared ck250 rise is at 90.99 ns of
   92 at tt: ~1% saved, and that word lost wherever the RX clock comes ~1 ns later). Bypass
   set after an operating point solved without it (``stop when time > 0.1n``, then ``option
   bypass=1`` and ``resume``, the deck of the clean-clone CI of e4a0fb5 at tt): every figure the
   same to the last digit and no CPU saved (787 CPU s): ngspice takes its options when an
   analysis starts, not on resume. Not kept.
   What was done instead: the lane bench no longer simulates the characterisation that the model
   bench at the same corner has simulated (the entry below on the shared characterisation).

Package
-------

Negative external L or C in the first ladder split
   Putting 75% of the 4 dB in the conductor and 25% in the dielectric gave a negative external
   inductance. Cause: a sqrt(f) skin resistance carries an equal internal reactance, and a flat
   tan(delta) adds capacitance; 4 dB on a 75 ps line needs R(1 GHz) of about 2wL. Fix: skin held
   to 15 ohm, tan(delta) to 0.2, R_dc takes the rest; the design script refuses a non-positive
   L_ext or C_ext.

Skin-dominated channel
   Setting Z0 from the high-frequency L and C gave 8 dB return loss and 100 ps delay. Cause:
   50 ohm of skin resistance brings 7 nH of internal inductance at 1 GHz. Fix: L and C set at
   1 GHz with the split above.

Rung fit off by 45-75%
   Fixed corner frequencies for the skin and dielectric rungs. Fix: least-squares corners, within
   0.4% and 0.6%.

IFFT and transient pulse peaks 13 ps apart
   On a flat-topped 500 ps pulse a 0.1% ripple moves the maximum. Fix: compare the 50% crossings
   and the pulse centre (within 1.2 ps).

The channel's split stood for no trace (review D8)
   Skin loss held to 15 ohm sqrt(f) and tan(delta) to 0.2 kept the external L and C positive,
   and R_dc took the rest: no package trace has those together. Fix: a stated 2 um copper trace
   treated as a slab, whose internal impedance R_dc x coth x is R_dc plus rungs of 2 R_dc;
   tan(delta) 0.01 and the width solved for 4.00 dB at 1 GHz (1.82 um, R_dc 56.6 ohm). This
   supersedes the fix of "Negative external L or C" above. The width search first raised "no
   external L" from its 0.5 um lower bound, where the slab's internal inductance exceeds Z0 x T:
   it starts at 0.7 um, and a test keeps the failing case.

The stated trace left the budget's ISI line unexercised (review F2)
   4 dB in 12 mm of the stated trace is nearly all R_dc (3.89 dB at DC, 4.00 at 1 GHz, 4.23 at
   2 GHz), so the lane's RX pad pulse carries 0-1.2 mV of ISI (peak distortion of the model's
   fitted pad responses at tt / ss_hot / ff_cold) against the budget's 30-35 mV. Fix: the lane
   keeps chan_12mm; the model bench also fits and trains on spice/pkg/chan_stress.spice, the
   first ladder's split (2.46 / 4.00 / 5.06 dB at DC / 1 / 2 GHz), and reports its eye. On it
   (model bench, commits a9ca5d0 and 88114e0, model from schematic parameters) the logic trains
   at all three corners and the RX pad eye is 145.5 / 140.4 / 139.6 mV and 0.990 / 0.989 / 0.990
   UI against the lane channel's 143.9 / 139.1 / 140.0 mV and 1.000 / 1.000 / 1.000 UI: the
   steeper line adds 10-11 mV of ISI, not the review's ~30 mV, and its 1.4 dB less loss at DC
   raises the main cursor by 12-18 mV, so the eye does not shrink.

Transmitter
-----------

Even and odd bits swapped on the line
   The first lane run carried the PRBS with 26% of its bits wrong at the TX pad: each odd bit
   left before its even partner. Cause: the lane loaded the TX dividers with an 80 fF spine to
   nine lanes, so ck500 moved 0.42 ns after ck1g instead of one div2 delay (~0.17 ns), past
   ser4's retiming windows, and the data changed only 1.1 ns after the ck250 edge. Fix: each data
   bit has its own div2 pair beside its ser4 trees, and the bench's words change 2 ns from the
   capturing edge, as the contract says.

TX divider pairs could start a ck1g period apart (review F3)
   Each bit's div2 pair and the logic's own left an asynchronous reset, and a div2 toggles first
   on the first ck rise after its release: a release close to a rise reaches some pairs before
   it and others after it. Bench txrst with rst_tx buffered straight onto the reset line in place
   of rst_sync (scratch copy, tt, schematic): releases 760-784 ps after a ck1g rise (8 ps steps)
   left the far bit's ck250 0.98 ns after the near bit's, and at 770 ps both of the far bit's
   words were out of place (words_out_of_place = 2 of 32; its reset 74 ps before the rise). Fix:
   rst_sync, three flops on the ck1g rise, one output to every pair; the logic has no pair of
   its own (its word clocks are bit 0's ck250 and a div2 of it). Bench txrst (commit a320a55,
   schematic): 0 of 32 words out of place at tt, ss_hot and ff_cold, the reset 305.9 / 399.2 /
   235.6 ps from the nearest rise.

A reset release launched on ck1g's fall landed 0.11 ns before the next rise at ss_hot
   The first rst_sync launched the release from a third flop on ck1g's fall. Its driver and the
   reset line (~215 fF) put the far div2's rst at vdd/2 0.30 / 0.39 / 0.23 ns after that edge at
   tt / ss_hot / ff_cold (scratch runs of the cell with its load), 203 / 112 / 270 ps before the
   next rise, where a div2 needs its NAND settled (~0.1 ns at ss_hot). A faster driver won
   30-45 ps. Fix: the third flop on the rise, so the release lands 0.24-0.40 ns after a rise and
   0.60-0.76 ns before the next.

Eight 125 ps release steps from the rise missed the window of an unsynchronised reset
   Without rst_sync, bench txrst's first grid (0 + 125 k ps after a rise) showed 0 words out of
   place at tt: the window in which the two bits disagree is ~30 ps wide and lay between two
   steps (the nearest put the reset 31 ps from a rise, both pairs a period late). Fix: the grid
   starts 20 ps after the rise (its 770 ps step in that window at tt), and the project row
   tx_reset_margin holds the reset at least 150 ps from any rise, which one of eight steps breaks
   for any release that is not synchronised.

Bench txrst took 200-265 CPU s a corner
   Eight 15.125 ns trials with two words checked each. Word 0 alone shows a pair a ck1g period
   off (both bits' word 0 differs from itself shifted two slots either way), so a trial checks
   one word and lasts 11.125 ns (the word's last slot ~9.7 ns after the release at tt, 0.8 ns
   before the next trial's reset), with device bypass: 251 -> 132 / 117 / 153 CPU s at tt / ss_hot / ff_cold (commit 288b459,
   schematic; before, 200-265), 0 of 16 words out of place at each, the reset 306.2 / 399.2 /
   235.8 ps from the nearest rise (305.9 / 399.2 / 235.6 before). The same deck with rst_tx buffered straight onto the line (two kit inverters, scratch copy,
   tt): 10 of 16 words out of place, the reset 40.4 ps from a rise: both rows fail.


Diode-connected nfet_01v8_lvt as the lowered gate rail
   It drops 0.58-0.74 V at 0.2-3 mA, not 0.25 V. Fix: a pfet_01v8_lvt diode with a bleed and a MIM
   decoupling cap, and only the bottom-plate-to-line switches on that rail.

Pre-driver delays taken as 25 ps an inverter pair
   SKY130 fan-out-4 stages are 40-70 ps: the first cut had ~450 ps of latency and unequal gaps
   (56 and 20 ps). Fix: single-inverter clock taps at fan-out ~1.5, every gate path one AOI21 and
   three inverters.

Charge and drive gates of one cap overlapped at tt
   The 110 um tl chain ran faster than the 300 um tv chain. Fix: the second stage sized so the
   first two stages' fan-outs add up as in the 300 um chains.

An AOI output dipped to -0.26 V as the clock tap fell
   2.06 V across a gate oxide at tt. Fix: the clock input at the bottom of the nfet stack, a first
   stage of at least 3 um and lighter taps: 1.94 V at tt. ff_cold is still over (pending).

Equal 300 um switches for matched paths
   vgrs charge rose to 2.28 pC/bit and energy to 10.3 pJ/bit. Fix: back to sized switches.

Charge level read at a fixed time
   The read landed inside the drive window (84.8%) because the path latency is ~350 ps. Fix: read
   when the tv gate falls.

``>`` in an ngspice control block
   It redirects output instead of comparing, so a check silently wrote a file. Fix: ``gt``/``lt``.

Pad clamp pfet over its oxide limit (review D3)
   The gate-to-vdd pfet clamp has its drain at the pad, which swings below ground: vdd plus the
   swing across its oxide, 2.06 V at ff_cold in bench txdrv, and the gate-oxide figure did not
   cover it. Fix: both clamps are the kit's thick-oxide g5v0d10v5 devices of the same junction
   capacitance (130 fF, scratch .ac), and the figure covers every device of the pad paths.

A resistive logic rail did not lower the pre-driver's oxide stress
   Feeding the pre-driver's logic from vdd through a resistor (~0.1 V drop) left the first edges
   after idle at full vdd (2.025 V at ff_cold, scratch), since the drop is current times
   resistance and the current is zero at start and after idle; a native-nfet follower behaved
   the same in scratch .op runs. Not adopted; the row stays unmet at ff_cold (2.03 V: Miller
   overshoot of 60-140 mV on logic nodes; a scratch inverter chain at ff_cold overshoots
   154 / 110 / 87 / 61 / 49 mV at fan-outs 1.5 / 3 / 4 / 6 / 8).

A logic rail whose drop follows activity made the switch gates overlap
   The pre-driver's logic on a rail of 81 ohm series and a 1.31 kohm bleed kept the oxide at
   1.952 V at ff_cold, but the drop (0.11-0.24 V under ~1 mA of logic current) slowed the
   switch-gate falls more than the rises: break-before-make -13 ps. Fix: a stiffer rail vq
   (40 ohm series, 0.82 kohm bleed: ~0.1 V under vdd at all times, so the first edges after idle
   see it too), the last inverter of each path kept on vdd (vddl for the bottom-plate switches)
   for the full gate swing, and q3 at Wn 0.7 to widen the closing gap. Bench txdrv: 1.858 /
   1.764 / 1.947 V at tt / ss_hot / ff_cold, at ~2.5 pJ/bit more at tt (the bleed ~1.9 of it).

The clock pin's own overshoot crossed the oxide
   The NAND's clock nfet takes the clock input's overshoot whole (1.953 V at ff_cold from the
   bench's clock buffer), whatever the logic rail. Fix: a 480 ohm series res_high_po into the
   NAND (1.947 V); the margin stays thin. The NAND's en pfet saw 1.947 V against a logic node
   undershooting: the en buffers moved onto vq.

The kit's diode cells still stop the transient
   With the kit's diode cells at the pads the txdrv transient stopped at 2.13 ns ("timestep too
   small") at tt, even with their series resistance set to 0 (scratch copy). With the N+/p-well
   model's sidewall php raised from 0.2 to 0.7 V (scratch copy) the whole 40 ns run completed: the
   stop comes as the pad forward-biases that sidewall past fc x php = 0.1 V. Not adopted (a drawn
   layout carries the perimeter); pad_esd uses thick-oxide gate-off MOS clamps.

ngspice control language
   ``$var.x`` reads a variable named ``var.x`` (write ``{$var}.x``); ``if`` cannot compare
   strings (numeric codes used).

Serialiser and deserialiser
---------------------------

A single last latch in ser4's odd tree (found by analysis before simulation)
   With ck1gb on its port the latch is open while ck500 switches the final mux, so od would settle
   under 150 ps before ck1g falls at ss_hot. Fix: the final mux output is retimed by a flop on the
   port's falling edge.

ser4 order errors at ss_hot
   18 order errors and -91 ps ev setup: the final mux output moved 0.46-0.56 ns after ck1g rose
   but the even pre-latch closed at 0.59 ns. Fix: the final mux gates take ck500 directly and the
   pre-latch clock runs two inverters later than the last latch: 180 ps setup at ss_hot.

deser4 bit error at ss_hot
   One bit error; inferred (not traced) as a hold race between two inverters of clock insertion
   and data arriving ~110 ps after CKd. Fix: the transmission gates take ck directly plus one
   inverter: no errors at the three corners.

deser_ld ck250 delay sized wrong
   Four L = 0.5 um inverters gave 0.64 ns (0.25 ns estimated), pushing the word change past 3.2 ns
   at ss_hot after drift; L = 0.4 um gave a 170 ps slew and over 140 ps of setup on the sampling
   flop. Fix: two L = 0.4 um and two L = 0.15 um inverters (~0.3 ns at tt, sharp edge).

R1 bench drift missed the edge
   The drift step ignored the sampling flop's setup, then overestimated it once the edge was
   sharpened. Fix: train one inverter delay past the 50% point, and the bench fails if the drift
   did not cross the ck250 edge.

Six copies of the bit in one deser transient
   3 ns in 6 minutes and 3.5 GB (subcircuit expansion). Fix: one copy, three runs with
   alterparam and reset.

A failed-sample sentinel of -1 and a stale meas
   A settled low output at -40 uV read as a failed sample; a meas past the end of a run kept its
   old value. Fix: sentinel -100; the sampling flop's check rejects results earlier than its
   start.

Receiver front end and slicer
-----------------------------

Slicer output shorted to an internal node
   The integrating node was named q, like the output port. Fix: integrating nodes io and ir.

Integrating nodes not fully reset
   With 1 um reset pfets io and ir were still 0.16 V apart at the next edge (the trim units' drains
   load them). Fix: 3 um reset devices.

Threshold depended on the previous decision
   12 mV or more at the slicer input: the NAND latch loaded the StrongARM outputs with a
   capacitance that depended on the stored bit. Fix: equal inverters, then a NOR latch.

Trim, first to fourth attempt
   One trim tail split through switches joined io to ir (no gain, +100 mV offset); minimum pass
   devices on the unit gates lost the top bit to gate kick (78 mV jump at 31 to 32); switches above
   the units starved the current (the threshold moved the wrong way); one switch under 2-32 units
   made the larger bits light. Fix: a current DAC, one unit source and one bottom switch per unit,
   gates static.

Large input pair
   W = 4 tail and inputs shifted the threshold by 84 mV through kickback on the unequal vo and vr
   impedances and needed 1.6 mA of trim. Fix: W = 1 tail, W = 1.5 inputs, at a cost in decision
   time (still open: 475 ps at tt against a 200 ps budget at ss_hot, in signoff/pending).

Trim range spread 34-65 mV over corners
   A fixed pfet bias did not follow the input pair. Fix: the trim current from an nfet sensing vr
   (46-63 mV).

Bits 3 and 4 over-weighted
   The two sides' switch gates were driven differently (bit inputs on one side, an internal
   inverter on the other). Fix: equal internal inverters on both sides.

rx_ls gain 3.4 at ff_cold
   The regular-Vt start-up device could not pull its node low at a 0.65 V bias and kept
   injecting current. Fix: an LVT device and a weaker L = 10 pull-up.

rx_ls current density off by ~2x
   The kit's threshold depends on total W and nf, so devices of equal finger width but different
   totals differed by ~17%. Fix: identical unit devices scaled with m.

Slicer bench search voided under signoff
   A meas expected to fail voids the run, and early decisions before vr's kickback settled gave
   false flips. Fix: crossings found from the waveform, the ramp starting after 4 ns.

Slicer too slow for 200 ps (review D2), first redesign
   The first slicer decided 1.5 mV at the pad in 475 / 658 / 349 ps (tt / ss_hot / ff_cold): the
   trim's 63 unit drains and the W = 3 reset devices they needed on io and ir, the W = 1 tail, and
   the NOR latch (124-184 ps from the StrongARM outputs to q). Turning the trim's common-mode
   current off made it slower, so that was not the cause. Fix: the trim moved to a second small
   input pair beside the main one (about 1 fF on io or ir), its gates at static voltages from two
   res_high_po R-2R ladders; tail W 6, input pair W 3, LVT cross-coupled nfets; each latch node
   into two inverters, then a cross-coupled SR latch. Bench slicer: 173 / 220 / 122 ps; ss_hot
   still misses (latch regeneration ~27 ps time constant there, three gates of output path).

Kickback ate the trim range
   The larger input pair's kick on vo left one trim end at 34 mV at the pad at tt. Fix: the
   trim's centre moved by scaling one trim voltage by 8/9 (four ladder units to ground).

Trim steps grew across the codes
   Centring the trim by unequal trim devices (W 1.05 / 0.6) made the step grow 2.7-fold across
   the codes (2.56 mV at the pad at tt). Fix: equal devices, centred by voltage; W 0.95 (W 1.05
   gave 2.50 mV, at the limit).

Hysteresis from the output path
   q pulled up straight from the latch node gave 6.6 mV of hysteresis at the slicer input; an
   LVT input pair 8 mV at ss_hot; 1-2 fF kick-cancelling capacitors from clk over-cancelled
   (+16 to -19 mV). Fix: two inverters between the latch node and the SR latch; the others not
   used.

Slicer bench: a coarser time step moved the decision
   A 25 or 50 ps step limit changed which decision flipped in the threshold search. Fix: 10 ps.

Hysteresis is the slicer's hidden delay (review D2, second attempt)
   At ss_hot the threshold depends on the previous decision by ~3 mV at the slicer input, so a
   decision against the previous one sees about half of its 6 mV and loses ~24 ps in the latch;
   larger tails, latches or input pairs grow it. Sizing the core alone gave 209-250 ps at ss_hot.
   A static preamp in front (gain ~2) brought the hysteresis to 2.5 / 0.5 mV (ss_hot / tt) and
   balanced the two decisions; with the trim left in the core the preamp's gain shrank the
   pad-referred trim, so the trim moved into the preamp.

Trims in a static preamp
   A trim pair sharing the preamp's tail was one-sided (the vr-side device has a fixed gate and
   can't give back the current the trim takes: steps 0.08-7 mV); trim current sinks on the
   preamp's loads spread the range 1.8x over corners with a resistor-referenced tail (33-60 mV),
   and flat only at a preamp current that grew 2.5x from ss_hot to ff_cold. A trim pair with its
   own tail is linear and tracks the input pair; its tail bounds the trim current.

Slicer decision at ss_hot, third attempt: the preamp with the trim in it
   The second design's 220 ps at ss_hot came from a ~27 ps regeneration time constant and three
   gates of output path. A static preamp (gain 2.24, res_high_po loads) with the trim on a pair
   of its own (own tail, gates from the R-2R ladders) in front of a trim-free StrongARM core
   (tail W 12) decides in 149 / 195 / 110 ps (bench slicer, tt / ss_hot / ff_cold), trim range
   55.6 / 47.5 / 59.8 mV, largest step 2.18 / 1.84 / 2.44 mV; kick on vo 16 mV peak to peak
   (120 mV before), hysteresis 1.0 / 2.5 mV at the slicer input (tt / ss_hot); ~0.5 pJ/bit more.
   The margins are thin (4.6 ps at ss_hot, 0.06 mV of step at ff_cold), and codes 0 and 63 have
   a threshold only because the trim tail (137 uA) stays under the input pair's (150 uA): a trim
   device at L 0.15 (148.6 uA) lost code 63; no mismatch run was made.

The planted trim-pair fault no longer moved the reach
   With the trim pair fully switched at codes 0 and 63 the reach is set by the tail currents,
   not the pair's width; weakening both input devices grew both ends and closed the eye in
   training; a longer vr-side device broke the characterisation's threshold search at code 0.
   Fix: the fault is the vr-side input device at half its width (one-sided). At ff_cold it also
   moves code 0's threshold and training ends in DESKEW_TIMEOUT: the model bench now reports a
   training that ends in an error state as a result (the rows that need a trained link get no
   figure and fail) instead of stopping, since it is the link's outcome, not a failed simulation.

The planted trim-pair fault stopped the characterisation at ff_cold
   With rx_term and rx_ls extracted the fault (XMp_b at W 2) still took offset_timeout to 0
   time-outs at tt and ss_hot (trim reach 82.6 and 86.7 mV against the 80 mV case), but at
   ff_cold the characterisation's first threshold search (codes 0 and 63) did not converge in 6
   passes: the model bench exited 1 and signoff counted no catch (clean-clone CI of 0c75d35 and
   a81e9ab). Not traced. Fix: the fault is aimed at offset_timeout_tt, the same figure and limit
   at tt alone (a fault simulates every corner of its row; the characterisation costs ~5
   CPU-minutes a corner).

Clocking
--------

LSB delay cell on one node gave uneven steps
   Steps alternated 17 and 7 ps: the nfet switch passes only to ~1.2 V, so a cell weighs 2-3 times
   more on a rising node than on a falling one. Fix: equal cells on rising and falling nodes per
   bit; the LSB is two half cells, at each end of the chain.

Half cells by halving L were too heavy
   The switch's own parasitics and the pfet's overlap do not halve with L. Fix: halve the switch W
   and size the capacitor W from the bench.

LSB half-cell capacitor corrected the wrong way
   Misreading which steps were odd moved W to 0.46 and gave 24.6 ps steps. Fix: W = 0.6 (21.9 ps
   at ss_hot).

Deskew bench lost a pulse
   The delay exceeds the 1 ns period and the first pulse is lost at ss_hot at high codes, so
   counting edges read 3037 ps. Fix: measure in pieces shorter than a period, chained by time.

out/outb skew
   outb switched 12.6 ps early; a cross-coupled pair on the outputs fought the pass gate and
   pushed the duty to 45%. Fix: reverted; outb's driver sized down: skew <= 8.5 ps.

clkb 35-44 ps early in clk_amp
   The clk path drives ~150 fF, the clkb path ~20 fF. Fix: clkb driver resized; 9-23 ps remains.

Figures printed with a bench prefix
   ``deskew.range_ps = ...`` was not read: signoff takes the name without the bench. Fix: print
   ``range_ps = ...``.

clk_amp's self-bias settled too slowly for the lane (review D1)
   CKd ran at 42.6 / 34.2 / 44.7% in the first lane and the even slicer's bits were lost at
   ss_hot. The clock lane alone (bench ckpath, 200 ns) showed the cause: vo's mean drops 66-68 mV
   when the clock starts (rx_ls's common-gate stage rectifies the swing), and clk_amp's 2 pF
   coupling capacitor put that step on its self-biased input, which its 446 kohm loop took
   240-400 ns to remove; clk_amp's output ran 35-43% at ss_hot over the lane's first 190 ns. The
   clock lane's send-0 switch, the first lane's suspect, was not the cause. Fix: the coupling
   capacitor cut to 0.25 pF (a 25-50 ns loop) and a 40 kohm fast-settle path across the feedback
   resistor, closed by SETTLE; bench clkamp: 20 ns of SETTLE enough at every corner, the lane at
   50.9 / 51.0 / 51.1% with 0 bit errors at every corner.

Fast-settle paths that failed
   A bare pass gate from the input to the first inverter's output stopped the clock while settle
   was high (and with it the RX word clock that counts SETTLE); ~2 kohm left a -1.9 point duty
   step when settle fell; a vdd/2 divider on the input left +2.0 / +1.4 points (tt / ss_hot);
   10 kohm with 0.25 pF left +3 points in the clock lane. Fix: 40 kohm.

CKdb rose too early against CKd (review E4)
   dly_line's outb pass gate (n 1 / p 2 um) stood in for an inverter while CKd carries five times
   CKdb's load: CKdb rose 19-27 ps before CKd fell (spacing 462-488 ps). Fix: a slower pass gate
   (L 0.3) and the output stage's nfet at 2.5 um; all cell pairs had sat even-then-odd, costing
   ~0.15 duty points a pair at ss_hot: half the pairs now in each order. The deskew bench's loads
   (18 and 6 um of gate) stood for 48 and 10 um and hid the skew: sized from the netlists now.
   Still 15.5 ps at ss_hot at codes 56-63 (limit 15; pending).

CKdb rose ~34 ps after CKd's fall in the lane (review E4), attempts 2 and 3
   Cause: the deskew bench loads CKdb with an inverter of the odd slicer's earlier gate width
   (n 3.3 / p 6.7 and 5 fF); the drawn slicer has 16 um of gate on clk and 8.9 fF of clk wiring
   (extracted), and the CKdb driver (n 0.8 / p 1.8 behind the L 0.3 pass gate) charged it ~23 ps
   slower. Scratch runs of dly_line at tt with a 50% input, codes 0 / 32 / 63: CKdb rose 10.5-10.9
   ps after CKd's fall with the bench's loads and 33.6-34.0 ps with the lane's (two extracted
   slicers, two deser4, deser_ld), as ckpath showed (33.7-34.7). The spine's duty out of clk_amp
   (ck1g_rx 49.5% in ckpath) moves CKd's duty by under half a point: not the gap.
   Attempt 2 (kept, 0db6710): CKdb from d17 through three tapered inverters (n 0.42 / p 0.84,
   n 0.8 / p 1.6, n 3.2 / p 7.2), no pass gate. Bench deskew, 64 codes, tt / ss_hot / ff_cold:
   spacing error 10.8 / 13.4 / 5.2 ps (12.7 / 15.4 / 12.6 before), range 1040 / 1206 / 903 ps
   (1045 / 1213 / 906), largest step 18.7 / 24.9 / 16.0 ps (18.0 / 23.9 / 16.4), the line's power at
   code 0 / 63 +6.6 / +3.3% at tt; crossed corners ff_hot_lv 12.2 ps (19.8) and ss_rclow 13.4
   (15.4). ckpath at tt (code 0): 505.2 ps (526.5 at a2943dd), CKd 49.38%. Lane at tt (code 37):
   spacing error 18.0 ps (36.6 in the clean-clone CI of 95526c2), mean 514.4 ps, CKd 50.23%, 0
   bits wrong in 128, clock lane 22.97 mW. Tried on the way, not kept (scratch runs, a few codes a
   corner): B2 scaled up behind the pass gate (d17's added load took 0.8-1.3 points off CKd's
   duty); the CKdb path from d16 through its own inverter (d16's added load made CKd's duty follow
   the code); B2 at 2x behind the pass gate at L 0.5 (CKdb 15-17 ps late at ss_hot, 2 ps early at
   ff_cold); both halves of the cross-coupled pair at 2x (CKd's duty -0.7 points, 22 ps at ss_hot).
   Attempt 3 (kept): K1, the half of the cross-coupled pair that CKd drives, at n 1.68 / p 3.36
   (4x; K2 stays n 0.42 / p 0.84): it pulls CKdb up as CKd falls. Bench deskew: 10.5 / 13.3 / 4.2
   ps (10.8 / 13.4 / 5.2 with attempt 2), range and steps within 0.2 ps of attempt 2's, the line's
   power at tt +3.4 / +1.8% at code 0 / 63 over attempt 2. ckpath at tt: 504.5 ps (505.2), CKd
   49.27% (49.38), 0.6-0.7 ps nearer 500 in every window from 40 ns on. Lane, tt / ss_hot / ff_cold
   (codes 37 / 37 / 27): spacing error 17.3 / 20.7 / 7.3 ps (18.0 at tt with attempt 2; 36.6 /
   35.8 / 32.0 before both), mean 513.7 / 516.8 / 504.2 ps, CKd 50.12 / 50.36 / 49.59%, 0 bits
   wrong in 128 at each, data energy 12.75 / 10.47 / 15.80 pJ/bit (12.73 at tt with attempt 2),
   clock lane 22.97 / 18.32 / 29.87 mW (dly_line is on the data bit's supply). The model bench at
   ss_hot meets its rows. At the crossed corner ss_cold (clk_amp's clk at 45.1%) ckpath now reads
   CKd 42.70% and 456.0 ps (479.3 before): with CKdb no longer ~34 ps behind CKd's fall, the
   spacing there follows clk_amp's duty (crossed_clock_ss_cold).
   Left: with a 50% input CKd's duty moves with the code by 1.3 points at tt and 2.5 at ss_hot
   (48.3-50.8%, bench deskew): at ss_hot that 25 ps of CKd's high time, not CKdb, bounds the
   row, and it pins CKdb's delay, so CKdb still rises ~7 ps later in the lane than on the bench.
   With the lane's loads in place of the bench's (scratch, 50% input, seven codes from 0 to 63)
   CKd's duty rises 0.5-0.9 points too, and CKd rise to CKdb rise reads 511-524 / 504-530 / 507-514
   ps at tt / ss_hot / ff_cold.
   At ss_hot code 61 the chain's last loaded node d16 keeps code 0's duty, and L17 and A1, which
   see its slow edges, take 0.65 and 0.57 points off CKd (scratch, node by node).

Logic and model
---------------

DESKEW passed every delay code on the typical model
   All 64 codes passed and the centre of the cut window (code 31) was taken; case ``skews`` then
   ended in SLIP_TIMEOUT. Cause: a self-synchronising checker accepts any sampling instant whose
   decisions agree with each other, even one just past a crossing, and at tt the crossings spread
   over less than one 16.6 ps delay step, so no code shows an error. Fix: each code is judged in
   two halves of 11 words, both slicers' thresholds first above, then below, their trimmed codes
   by an offset (register 0x08, 24 codes, ~40 mV at the pad at tt): a window is where the eye
   clears the threshold by that much. 22 words a code (16 checked), ~1.5 us more training than
   the plan's 19. At 12 codes some crossing bands fell between two codes and a false 2-code gap
   between the even and odd slicers' bands was taken; 18 and 24 codes found every band.

DESKEW's 24-code move left no window at the specification's eye (review F1)
   With the launch scaled down on the logic bench's model at tt (model, typical parameters, the
   tree of d17e79a; typical eye 145.9 mV at the RX pad), training ended in DESKEW_TIMEOUT at an eye of 79 mV and trained at 95 mV: 24 codes move
   the threshold ~+36 / -39 mV, so an 80 mV eye has no code passing. Fix: the move in pad mV
   (24 mV, 12 codes at the trim step) with a second sweep at half the move, and runs longer than
   42 codes taken as no window.

A 10-code DESKEW move lost crossing bands (case c3)
   With the move at 20 mV and the trim step at 1906 uV (10 codes, ~17 mV on the logic bench's
   model; a working tree before a76a002), case c3's second training (the odd slicer 150 ps late, so the two slicers' bands no
   longer interleave) found no failing code near either slicer's crossing around code 20: a
   40-code run cut by code 0, and the 8-code gap between the odd and even bands at codes 40 and
   49 taken as the window; SLIP_TIMEOUT. Cause: at the typical eye a band is 2 x move / slew,
   under one 16.6 ps step at 17 mV. Fix: 24 mV (12 codes, ~20 mV there), every case's bands
   found (1-2 codes wide). A check on each slicer's own runs (none over 40 codes) was tried and
   not kept: every training failed it, since each slicer alone misses one of its two bands and
   the union of the two slicers' errors finds both.

The logic bench passed with the model's cross-checks failing (review G1)
   15 of the 20 case logs printed "%Fatal: ... the cover property counted 0 trained decisions"
   and every case passed: the binary had no --coverage-user, and lane_model's checks run in a
   final block after $finish, where Verilator's $fatal exits 0. Fix: the model's flags, the
   checks made before $finish in every case, and a %Fatal or %Error line failing the run in both
   benches.

Verilator never ran the asynchronous resets at time 0
   Signals start at 0 in Verilator, so a reset asserted at time 0 has no edge; the registers
   kept zeros and training ended in OFFSET_TIMEOUT after one word. Fix: the benches drive the
   resets high, then low.

Icarus rejected a variable index with a part-select on packed 2-D arrays
   ``word_i[b][7:0]`` does not compile in Icarus. Fix: flat views with indexed part-selects.

Yosys warned on temporaries inside always_ff with an asynchronous reset
   "asynchronous load value missing". Fix: the temporaries moved to always_comb.

Bits a word apart could not be made by a CKd skew
   The model's CKd skew acts only modulo 2 UI, since deser_ld re-takes its phase from ck250.
   Fix: the marker case delays bit 3's TX data by two ck250 periods, as a late ser4 divider
   would. Note: overriding a delay code while running (align low) can move the free-running load
   and rotate the words; an override needs an ALIGN pulse and SLIP again.

A channel fit with a free direct term jumped at t = 0+
   A scratch fit with a free constant term (d = 5-26) made the model's step response jump to d
   at once. Fix: the fit has no constant term, and ``|H|`` above the band is checked.

Verilator's $sscanf returns -1 when a trailing conversion finds nothing
   Every good parameter line read as garbled. Fix: the reader splits a line into tokens and
   converts each.

The cover property counted one decision too many a slicer
   An event on an initialised toggle bit fires at time 0. Fix: a 1 ps pulse and posedge.

The model's Verilator build took 6-8 minutes
   Loop unrolling over the 64-point delay grid and inlining eight copies of each bit's modules
   made 33-40 MB of C++. Fix: -fno-inline --unroll-count 8 (about 1.5 minutes).

Driver output resistance from one load was ill-conditioned
   Characterising the driver into the line alone gave R_out of 22, -50 or 56 ohm depending on
   the fit window. Fix: a second grs_tx with the same inputs drives a kit resistor, and the two
   copies give R_out (44.3 ohm at tt, 56.1 at ss_hot) and the flying capacitance.

Launch delay outside the search window at ss_hot
   ~500 ps, about one UI, against 360 ps at tt. Fix: every transition matched over 0-1.6 UI.

Threshold search of the characterisation did not converge
   The even and odd pad levels alternated by up to 250 mV and the lossy line left the pad ~8 mV
   off its target. Fix: both slicers on one code, each with its own window, targets corrected by
   the measured offset (6 passes from 11).

Channel fit: a direct term, a short delay estimate, too wide a band
   A direct term (d = 4.4) made the fitted pulse 8% wrong at its leading edge; the delay from the
   step response's 1% point gave 32 ps for a ~70 ps line; a fit to 40 GHz missed 3.3% at ff_cold
   with 19 poles. Fix: no direct term, the delay from the least group delay at the top of the
   band, a fit to 20 GHz with 6-14 poles (under 1% in band; the pulse within 2.4% of an FFT).

The delay line's code-0 delay can exceed 1 ns
   "First CKd rise after the input edge" took the wrong edge. Fix: each code's edge is searched
   from the previous code's delay less 100 ps.

No CKd through dly_line at code 63 at ss_hot with the first clk_amp
   With clk_amp's ~40% duty (review D1), dly_line at code 63 passed no clock (CKd stuck low from
   17.6 to 21.9 ns); the characterisation failed, as it should. It passes with the settled
   clk_amp.

The clock-lane characterisation is not settled to 1 ps (found, not fixed)
   A shorter deck 3 (slots of 2.3 / 2.7 / 3.1 / 3.5 ns for codes 0 / 21 / 42 / 63: 10% of its
   CPU) left every model row unchanged but moved its parameters by up to 18 ps, and so was not
   kept. The runs behind it showed three errors of the deck as it stands: at ss_hot the clock is
   still drifting when the settled figures are read (ck_amp ~0.7 ps a ns; the deck's SETTLE is
   6 ns against clk_amp's 20 ns settle_min); ck_div comes from one ck250 edge, and successive
   edges alternate by 3-4 ps at every corner; at ss_hot code 63's answer is taken from an edge
   whose falling half went through the line at code 42, ~16 ps long (1241.9 against ~1226 ps
   when code 63 is held 6.5 ns). A 5 ps step moves ck_path by 8.5 ps at tt against 10 ps. The
   model still agrees with the lane's transistors within 7% on the eye. The table's input is now
   taken from a full period at its code (below, "The characterisation stopped at ss_hot"); ck_div
   over two edges and a settled window are listed (signoff/pending, char_clock_accuracy).

The characterisation stopped at an operating point off the three corners
   "tap: the sampling instant is outside the stepped span" at an operating point inside the
   specification's ranges (found by the review's own runs). Cause: its searches were sized on
   the three corners: the tap search's span was fixed, the threshold window's moves were bounded
   only by the pass count, the clock deck's code slots were fixed. Fix (e42b789): each search
   widens until it brackets its answer and fails after a stated number of widenings (threshold
   window 4, tap span 2 within the pad-time limits a step can take, clock slots 2 at 1 ns a
   slot, each deck run again); tests/test_characterise.py has a known-answer case of each that
   needs a widening and one that never brackets. The model bench's figures at tt and ss_hot are
   those before to 0.01 ps (schematic).

The characterisation's CPU is three times its budget (found, not mended)
   272 / 244 / 291 CPU s at tt / ss_hot / ff_cold (model bench at d17e79a) against 90 (review
   F5). Where it goes, at tt (scratch copies of the decks, ngspice alone): reading and expanding
   the decks costs 12 s (driver), 2.4 s (front end) and 32 s (clock lane), of which the one
   data bit's data_rx is 18 s, and the expansion grows faster than the device count; the clock
   deck's transient costs 42 ms a time step, data_rx alone 28 ms (4297 equations), the clock
   lane without it 16 ms, and takes ~117 steps a ns. Tried: a 25 ps step limit (data_rx alone
   -33% CPU; the whole deck no faster, with rejected steps, and dly_line's code-0 delay 12.5 ps
   longer); 50 ps (ck1g_rx 75 ps later: the line's ladder needs the short step); threshold
   passes at 20 ps (no CPU saved); the clock deck's slicers trimmed away from the quiet line
   (steps and CPU unchanged). None kept. Splitting the clock deck (the clock lane alone, then
   data_rx driven by its recorded ck1g_rx and ck250) would save ~35-55 s by estimate, not
   enough alone; listed (signoff/pending, model_char_cpu).

Device bypass in the characterisation's decks: the clock deck stopped at ff_cold
   ``option bypass=1`` in every deck's control block (model bench, schematic, commit 4b5c432):
   245.2 -> 161.3 CPU s at tt (driver 31.4 -> 17.7, front end 68.5 -> 47.6, clock deck 145 ->
   96) with every model row the same (eyes within 0.04 mV) and the parameters within 2.3 ps
   (dly_line's table), 0.19 mV (thresholds), 0.7 ps (spacing); 191.5 -> 196.6 at ss_hot, rows
   the same (that run with the machine loaded to ~7 runs on 8 cores: the model's own Verilator
   CPU a bit rose 19%, the clock deck 113 -> 129). At ff_cold the clock deck stopped: "first
   CKd rise -31 ps after the first ck1g_rx rise" (a CKd edge before the clock reached the
   line; not traced). With bypass in the driver and front-end decks only (23f7763), at ff_cold
   the driver's parameters moved: v1 -5.1 mV (-2.2%), R_out -2.2%, droop +4.6%, the quiet pad
   level -3.0 mV, the eye on the lane's channel -0.69 mV, and no CPU saved with the machine
   loaded (235.3 -> 256.4). Not kept: the decks are as before. The budget is not met
   (signoff/pending, model_char_cpu). Not tried for want of time: the driver's two loads in one
   session, the clock deck split at data_rx, fewer threshold passes.

CI over its 150 CPU-minutes with the slicer drawn (152.9 CPU-minutes)
   The clean-clone CI of 4aabeea took 151 min 24 s user and 1 min 32 s system (another run on
   the machine beside it). Cause: the extracted slicers made the characterisation's front-end
   deck cost 138-148 CPU s a corner (68-76 on the schematic), the offset bench ~31 s a seed (10.7)
   and the lane ~900 s a corner of transient; bench txrst (F3) added 132-153 a corner. Fix, each
   against that run's figures: device bypass (``option bypass=1``) for the characterisation's
   threshold and tap transients only, after its op, ac and noise (front end 148 -> 98 CPU s at
   tt, 138 -> 99 at ff_cold; thresholds within 0.05 mV, the tap 2.3 ps, every model row the same;
   the driver and clock decks keep every evaluation, see the entry above); the same in bench
   offset (one seed 19.2 -> 15.1 CPU s with the same codes and residuals within 0.001 mV); the
   lane's PRBS7 run 18 words for 19 (128 bits compared, 127 asked). Tried and not kept: bypass
   in bench deser (138 -> 142 CPU s at tt, no saving).

The characterisation's CPU, second round (review F5, not met)
   Where it goes (scratch copies of the decks at tt, ngspice alone, ``rusage``): ngspice keeps
   only the bin of the kit's binned models that fits a device when its W and L are plain
   numbers on the X line; a size written as an expression (``W={wn}`` in deser4, deser_ld,
   grs_predrv, rst_sync) keeps all 48 bins of sky130_fd_pr__nfet_01v8 in every instance. The
   clock deck expanded in 26.1 s, 4.5 s with those four cells' sizes turned to numbers in a
   scratch copy (the same transient: 3082 time points, 12047 iterations, dly_line's table
   within 0.6 ps); the driver deck 5.7 -> 2.3 s. The operating point is not slow (94
   iterations, 1.0 s in the whole clock deck); the transient is device evaluation (108 of 146 s
   in the clock deck: ~6.8 us a device and iteration, 3.9 iterations a point, 121 points a ns).
   Kept (5db3d50): the clock deck in two runs, the clock lane with data_rx's first stages on
   the spine and on ck250 as its loads (ck1g_rx within 0.07 ps and ck250 0.1 ps of the whole
   deck's), then data_rx on a quiet pad from a low phase of the spine ~1.5 ns before the first
   slot, its spine and ck250 played back by an XSPICE filesource (a PWL source sets a
   breakpoint at every point, and the step after each); tap passes at 10 ps (sl_tap_s 0.5 ps
   from 5 ps at tt); the first threshold window of codes 0 and 63 at 260 mV: the pads land ~7%
   wider than their targets, and from 300 mV code 0's second bracket came out 3.1 mV (a third
   pass at tt, ss_hot and ff_cold). Model bench, schematic (front end extracted), 120d7ee ->
   5db3d50, the machine loaded (load average 6-8 on 8 cores): tt 351.7 -> 279.9 CPU s
   (driver 39.0 -> 39.1, front end 134 -> 94.7, clock 178 -> 146), ss_hot 396.3 -> 257.0
   (38.4 -> 37.5, 160 -> 96.6, 198 -> 123), ff_cold 397.7 -> 330.2 (42.5 -> 44.5, 133 -> 103,
   222 -> 182). Every model row the same (mask_violations_skewed 2028 -> 2015 at ss_hot);
   largest moves: thresholds 1.9 mV (code 63, ff_cold), sl_tap_s 5.1 ps, dly_line's table
   6.2 ps (code 42, ff_cold), ck_path 4.6 ps, ck_spacing 2.1 ps, the driver none; the
   clock's drift no larger except ck_spacing at tt (0.99 -> 1.11 ps). Tried, not kept: 13
   levels a pass (one pass less, +1 ns each; thresholds as far as with 260 mV); device bypass
   in the data bit's run (ff_cold: CKd within 2 ps, but 946 of 3646 time points rejected,
   ~15% of that run saved). deser4, deser_ld and rst_sync then took their sizes as numbers (the entry on subcircuit
   expansion above); at 90 CPU s the budget is not met.

The characterisation's CPU, third round (review F5, attempt 6, not met)
   Where it went (the decks of a2f8f59 at tt, scratch copies, ngspice alone with ``rusage``,
   load average 4-7 on 8 cores): driver deck 20.0 s (3515 equations, 1502 time points, device
   evaluation 11.8 s); front end ~66 s, of which eight transient passes of 6.9-9.3 s (15 ns
   each, ~1900 points, 3.2 iterations a point, device bypass on) and 1.9 s of op, ac and noise;
   clock lane (3a) 19.5 s (3080 points); the data bit's run (3b) 52.5 s (4665 equations, 2445
   points, device evaluation 36.8 s), 78.6 s at ff_cold (936 of 3640 points rejected). In 3b
   the two deser4 and deser_ld are 458 of data_rx's 768 devices: without them 21.2 s, dly_line's
   table against code 0 within 0.5 ps, its code-0 delay 36 ps shorter and the spacing 21 ps
   longer, so they are the line's output load and a load delays every code alike.
   Kept (e736291): (1) 3b in two runs: dly_line alone on 3a's played-back spine through the code
   slots, the table (6.7 s at tt; within 0.5 ps at tt and 2.0 ps at ff_cold of the loaded
   line's), then the whole data_rx at code 0 over the final slot's last 3.3-4.5 ns, the settled
   code-0 delay and spacing (12.8 s at tt; runs from 1.3, 2.3 and 4.3 ns before the window gave
   them within 1 ps of each other and of the whole final slot's). (2) The driver deck without its
   two slicers, static loads there (15.4 s for 20.0; v1, v0 and R_out within 0.05%, tau 0.25%,
   the quiet pad 0.015 mV). (3) The threshold search with both slicers at one code on one window,
   their levels interleaved and their decisions pooled (their brackets taken apart had differed
   by 0.4 mV or less at the locked corners but ss_hot's code 63, below), as many levels as the window needs at 2.4 mV
   apart (16 at most), a window wider than 60 mV as a staircase, one warm-up decision for two
   (with two, at tt the thresholds within 0.003 mV and the tap 0.03 ps): the threshold passes
   take 52 ns of transient at tt for 88. Model bench, schematic (front end extracted), e736291
   beside a2f8f59 at the same corner (load average 7-8 on 8 cores): tt 249.9 -> 158.9 CPU s
   (driver 33.4 -> 22.3, front end 97.0 -> 64.9, clock 119 -> 71.7), ss_hot 193.0 -> 128.8
   (28.3 -> 20.5, 78.7 -> 54.9, 86.0 -> 53.3), ff_cold 282.4 -> 166.0 (42.2 -> 28.7, 83.7 ->
   59.6, 156 -> 77.7); tt alone at load 5: 96.6 (18.6, 39.2, 38.8); 2cf2209 (comments since)
   138.4 / 131.4 / 161.1 beside another run (at ff_cold a2f8f59's, 266.9), the same
   parameters to the last digit. Every model row the same
   (mask_violations_skewed 2612 -> 2403, 1445 -> 1744, 1979 -> 1719; the eye on the lane's
   channel within 0.004 mV); largest moves: thresholds 2.1 mV (code 63 at ss_hot, below), the tap
   -9.1 / +13.2 / -13.1 ps, dly_line's table 2.0 ps (code 42, ff_cold), ck_path and
   ck_spacing 0.4 ps, the driver's tau 0.25%; bit 0's codes from the logic 29 / 29, 36 at tt
   (35 before), 29 / 29, 35 at ss_hot (28 / 28, 36), 28 / 28, 27 at ff_cold (29 / 29, 26). The
   lane bench on those codes (e736291, reading the model bench's characterisation): at tt 0 of
   128 bits wrong, eye 137.306 mV / 0.97885 UI, model against transistors 4.70% / 2.13% (a2f8f59
   at code 35: the same eye to 0.001 mV, 4.70% / 2.13%), CKd duty 49.73% (49.94%), spacing 34.7
   ps off (36.6); at ff_cold 0 of 128, eye 129.898 mV / 0.98786 UI, 7.42% / 1.21%, duty 49.54%,
   spacing 32.9 ps off.
   Found on the way: the tap follows the code-21 threshold it steps about, ~7 ps a mV (the
   front end's ~55 ps settling of a 20 mV step), and that threshold moved -1.1 / +1.3 / -1.7 mV
   within its 3 mV bracket; a decision right after a swing of ~160 mV at the pad is off by 5 mV
   or more (the front end has not settled in the 400 ps lead): the first interleaved search, in
   alternate order over 260 mV, ended 4.8 mV high at ff_cold code 0 (the even slicer's 0 at
   +79.9 mV after the odd slicer's -76.0 mV), hence the staircase; a2f8f59's code-63 threshold
   at ss_hot (-32.41 mV) held one such decision of the even slicer (a 1 at -34.4 mV after +59.6
   mV), where the odd slicer alone gave -30.74 mV and the staircase -30.32 mV. Tried, not kept:
   3a at a 20 ps step (2607 points for 3080; ck1g_rx 3.0-3.4 ps and ck250 5.3-6.8 ps later);
   the table's dly_line on 3a's spine in place of its input stages (+21 s against a separate
   run's 6.7); the driver deck at 20 ps (tau +3.4%, the flying capacitance -3.5%); a shorter
   driver pattern (the fit over the first 16 of the 20 UIs: v1 +1.1%, tau -6%); 3c without its
   front end (4% less CPU, the spacing 0.7 ps off). At 90 CPU s beside another run the budget is
   not met (signoff/pending, model_char_cpu).

The logic misses its 8 ns word at the flow's slow corner (bench flow)
   Run through the stock ORFS flow (doc/flow.rst; the kit's ss at 1.60 V, 100 C, 5% derate), the
   synthesised logic's worst setup path with ideal clocks and no wires was 14.8 ns on rx_ck125
   (train_seq: the schedule lengths of rx_cfg through ``b2 = b1 + prbs``, ``dsk_dead = b2 - g`` and
   ``cnt_q >= dsk_dead`` into the state and every register that the state enables) and 14.6 ns on
   tx_ck125 (tx_sched: ``b3 = b2 + train``, ``cnt_q + 1 < b3``); about 2,500 endpoints failed, in
   train_seq, the checkers' run-length and saturating counts and the register block. Cause: 18-bit
   sums and compares of registers that change only at a start, evaluated every word, as ripple
   chains of fa / ha and maj3 cells (~0.9 ns a bit at that corner). Tried in the flow alone: no
   adder map with ABC's delay target of 4000 ps (the same 14.8 ns: ABC keeps the ripple
   structure); the flow's wrapped operators (Han-Carlson prefix adders), not run to its end (over
   7 minutes in Yosys's extract_fa). Fix (cd8f4ec): every boundary is a flag held once the count
   reaches it by equality (past or hit), the later sums are made in two-stage 9-bit adders
   (sum_pipe) before the first word that reads them, tx_sched counts the words since each boundary
   instead of summing the lengths, the OFFSET step's result comes from flags of the words before
   its last, the move in codes is a restoring division two words a trial, the checkers' counts
   add their registered errors, the DESKEW window search takes each code as it is judged (the
   512-bit map gone, the result taken at the same word as before), and rx_gear's pair enable
   comes from a rising-edge flop a period ahead; with no adder map. With ideal clocks and no wires
   every register-to-register path then meets the slow corner but tx_gear's ck125 level (-0.16
   ns, unbuffered); the logic bench prints the same in all 26 cases, and the model bench at tt the
   same figures (train time 20.065 us, delay codes 35). After placement and the clock tree the
   logic still misses (the next entry).

The routed logic misses its port budgets and half-period crossings (bench flow)
   After the clock tree (cd8f4ec, placement parasitics): setup -3.65 ns at the slow corner, hold
   -0.31 ns at the fast. Causes (doc/flow.rst, "Where the routed logic misses"): the ports are
   timed from the ideal port clocks while rx_ck125's tree is 3.1-3.9 ns at that corner, so the
   codes' 4 ns miss by up to 3.65 ns; ``tx_d_o``'s 0.9 ns after the ck250 fall leaves 0.05 ns
   beside a flop driving its port, for a tree of 0.7-0.8 ns; the ck125 and ck250 trees are built
   apart, 2.2 ns apart on the TX side, which tx_gear's 2 ns crossing can't take; the RX reset's
   recovery; train_seq's start and phase flags, each enabling hundreds of registers, through
   their buffer trees and the state machine's depth (up to -3.3 ns). Cost: pin access alone
   takes 24 CPU-minutes at this size. Not fixed: the port budgets and the corner are the
   interface's; what it would take is in signoff/pending (flow_setup_slack).

Budgets from the mean clock arrival leave the half-period crossings and a multicycle hold (bench flow)
   Attempt 4 (f51cea4, doc/flow.rst "Attempt 4"): the ports that face the chiplet's logic
   counted from the mean arrival of their word clock (at_mean_arrival, the SDC read again after
   the trees), train_seq's start and run flag as registers set a word ahead, rx_gear's ck250
   registers released through two ck250 flops. After the clock tree: setup -2.18 ns at the slow
   corner (-3.65 before), hold -0.72 ns at the slow and -0.62 at the fast (-0.47, -0.31). Causes
   left: rx_gear's pair, held two ck250 periods, is checked for hold against the ck125 rise that
   is also a ck250 rise (no multicycle in the SDC), so the hold repair put delay buffers in it
   that then miss setup; tx_gear's 2 ns crossing between trees built apart; the register
   block's read mux behind 4 ns of input budget; the RX reset's recovery at the two ck250 reset
   flops, a synchroniser timed as a synchronous path; mid_q's weak buffer chain; OFFSET's start
   flag in train_seq; tx_d_o, which no launch the logic can make meets at ss 1.60 V 100 C (a
   finding for the interface). The logic bench printed the same in all 26 cases and the model
   bench at tt the same figures. Not fixed: signoff/pending (flow_setup_slack) lists the next
   steps.

tx_sched's saturated count sent the line back to IDLE
   The word count saturates at 2^18 - 1, and ``cnt_q + 1 < b1`` is taken in 18 bits: from then
   on (2.1 ms after the start) cnt_q + 1 is 0 and every word's mode is IDLE with the driver off.
   Found comparing the old and the new tx_sched in Icarus over 400 random schedules (lengths 0-6,
   equal everywhere else) and one run of 2^18 + 7 words. Fix (cd8f4ec): the flags are held once
   set and the counts saturate, so DATA holds.

Crossed corners (outside CI, doc/crossed_corners.rst)
-----------------------------------------------------

The driver stopped sending 0s at ss, 1.71 V, -40 C (attempt 2 kept)
   Bench txdrv could not measure there: the send-0 level near 0 V at mid-UI, gbl_a not
   switching. Cause (shown by probing the bl path in a scratch copy): the bl path's last pfet
   has its source on vddl and its n-well on vdd; vddl, a lvt diode drop under vdd, was
   1.10-1.19 V there (a 0.52-0.6 V drop cold), which left that pfet ~1.15 V of gate drive with
   0.5-0.6 V of back bias: gbl_a crept to 0.82-0.89 V. Attempt 1 (commit 8159f4f: its well on
   vddl, the pfet 141 um, the nfet 22 um, the stage before 9, the vddl diode 800 um) sent 0s
   there with every txdrv row kept at the locked corners, but in its clean-clone CI (a3722ff)
   the characterisation's clock deck at ss_hot lost CKd pulses at delay code 63 (no CKd rise
   from 18.85 to 22.21 ns): the driver's later bl opening at ss_hot (135-142 ps against
   115-120) moved the clock lane's duty, and dly_line at code 63 swallowed the shorter half.
   Tried on the way: the well alone (bl crossed vdd/2 263 ps after tv fell), the pfet doubled
   with the nfet at 10 um (bl closed 4.9 ps after tv reopened at ff_cold), a 1600 um diode.
   Attempt 2 (this tree): the rail, not the pfet, is mended. In scratch copies of txdrv at
   ss_cold the well on vddl left bl opening 283 ps after tg (70 um) or 213 ps (141 um): vddl
   itself was too low. vddl is now a divider at 0.85 vdd (384 ohm over 2.18 kohm, res_high_po
   of one width): 1.31-1.48 V at ss_cold, bl crosses vdd/2 ~40 ps after tg there, and bench txdrv
   measures (launch 143.8 mV, break-before-make 10-60 ps, gate oxide 1.773 V). The bl path's
   last pfet 62 um (70.5) and its second stage's nfet 6 um (6.5, its pfet kept at 17.2 um) hold
   bl's edges at the locked corners: bench txdrv keeps every row (gate oxide 1.85695 / 1.76356 /
   1.94563 V at tt / ss_hot / ff_cold, the same values as before); the clock lane
   alone at ss_hot (ckpath) and the characterisation's clock deck are in doc/crossed_corners.rst
   (fifth run). Costs: ~0.7 mA from vdd (energy_pj_per_bit 10.59 / 8.65 / 14.49 against 10.06 /
   8.30 / 13.67), the hand-over notch 3-6 mV deeper (135.6 / 91.2 / 129.9 mV).

A divider with a stiff output lost the code-63 pulse in the characterisation
   The first divider tried (241 ohm over 1.0 kohm, 0.806 vdd, pfet 66 um) kept every txdrv row
   and the clock lane alone at ss_hot (ckpath: CKd 49.63%, spacing 511.7 ps, 49.61% and 511.6
   before), but the model bench at ss_hot stopped ("clock: no edge within 1000 ps after
   20.493 ns"). Cause: the characterisation's clock deck releases SETTLE at 6 ns, so its clock
   carries the lane's start-up into code 63's slot; there, clk_amp ran at 44.5-45.2% where the
   diode rail gave 45.0-45.7% (vddl drooped from 1.48 V over ~10 ns as the lane started; the
   stiff divider started at its loaded level), and the one CKd pulse that the diode rail left
   at code 63 (21.035-21.273 ns, the model bench at ss_hot on the earlier driver) was lost. Fix:
   the divider's Thevenin ~330 ohm from 0.85 vdd, which droops on start as the diode did: 45.05%
   and a CKd pulse at 21.033-21.279 ns (scratch rerun of the deck); the model bench at ss_hot
   then passes with the earlier tree's rows and codes (doc/crossed_corners.rst, fifth run). The
   deck's margin at code 63 stays one pulse (char_clock_accuracy).

Gate oxide at ff, 1.89 V, 125 C (mended with the divider)
   vddl was a lvt diode drop under vdd; hot, that drop is smallest, and with the high supply
   vddl reached 1.8 V: the bl switches saw 1.978 V (a scratch copy of the txdrv deck at ff,
   1.89 V, 125 C) and 2.005 V with attempt 1 above. With vddl at 0.85 vdd
   (1.45-1.64 V there) the thin-oxide figure is 1.93974 V at ff_hot_hv (bench txdrv, crossed
   corner), the switches' 1.923 V.

The clock lane stopped at ss, 1.71 V, -40 C (clk_amp's first inverters in weak inversion; mended)
   With the driver sending (TX pad -122 / +136 mV, RX pad -49 / +81 mV, vo 1.21-1.64 V), clk_amp
   gives no edge: x swings 0.54-0.96 V, y1 0.57-1.10 V, y2 0.00-0.58 V, and S3 never switches
   (scratch copy of ckpath at ss, 1.71 V, -40 C; bench ckpath stops there). Cause: the
   self-biased inverters sit at their switching point, and with standard devices Vtn + ``|Vtp|``
   nears vdd there: S1 draws 2.4 uA (23.7 at ss_hot), its gain at 1 GHz 0.62-0.80 and S2's 1.00
   (2.1-2.8 and 2.45 at ss_hot; scratch .op and .ac). Bench clkamp passed there because its
   +-0.4 V trapezoid drives S1 twice as hard as the lane's 0.43 V peak to peak at vo: its run 4
   now drives vo with a 0.43 V peak-to-peak sine, and this clk_amp fails it at ss_cold ("clk does
   not run at the clock lane's swing while settle is high").
   Attempt 1: S1, its vr twin and S2 on lvt devices (n 1.0 um at L 0.15, p 2.0 um at L 0.35, the
   lvt pfet's shortest; S1 ~24 uA at ss_cold), S2's pfet 2.2 um (commit ed85ccb): the clock lane
   runs at ss_cold (ckpath: CKd 47.90%, spacing 502.9 ps), the model bench at ss_hot passes (its
   code-63 CKd pulse 21.007-21.298 ns, 21.040-21.288 before), but at tt CKd runs 50.92% against
   50.35 and its spacing 525.5 ps against 519.8 (ckpath, code 0), and clk_amp's power rises
   7-18% (bench clkamp). Attempt 2: S2's pfet 2.1 um (4da33e9): tt 50.42%, 520.4 ps, ss_hot
   498.96 ps (511.3 before), ss_cold CKd 47.19%, but the model bench at ss_hot loses its code-63
   CKd pulse ("clock: no edge within 1000 ps after 20.473 ns"). Neither kept. S2's pfet sets
   the duty (scratch, lane's swing: 2.0 um 48.5% at ss_hot, 2.6 um 53.6%); lvt n 0.42 / p 1.0
   left clk at 33% at ss_cold, n 0.7 / p 1.5 at 47.6%, lvt n with a standard p at 43.7%.
   Attempt 3 (kept): S1 alone on lvt (n 0.8 um, p 2.0 um at L 0.35: 55 uA at its self-bias at tt,
   22 uA at ss_cold against 2.5, op), its self-bias 15-17 mV over S2's switching point at the three
   locked corners; beside S2's standard pair an lvt pair (n 0.42, p 0.9 at L 0.35), which lifts
   S2's switching point at ss_cold from 0.79 to 0.83 V; the vr twin on its standard devices (an lvt
   twin cost +10.8 / +14.1% power at tt / ff_cold). Bench clkamp runs at ss_cold and keeps its rows
   at the locked corners (power +3.6 / +2.6 / +4.9% at tt / ss_hot / ff_cold); the clock lane runs
   at ss_cold (ckpath: CKd 42.9%, spacing 479.3 ps), and at the locked corners CKd's duty and its
   spacing to CKdb are lower or within 0.6 ps of the tree's (doc/crossed_corners.rst, eighth run);
   the model bench at ss_hot keeps its rows. ckpath's spacing is CKd's high time plus CKdb's
   33.7-34.7 ps behind CKd's fall (dly_line's CKdb path with the drawn slicer's clock load), so any
   CKd duty over ~46.6% adds to the spacing error. First compared with the seventh run's
   before-figures (519.8 / 511.3 ps, taken before the drawn slicer, when CKdb was ~16 ps behind
   CKd's fall), the design was reverted (34e7b86); against the tree's own ckpath runs it is kept.
   On the way (scratch, bench clkamp's run 4): S1 alone on lvt left clk at 37-43% at ss_cold and no
   full-swing clk while settle is high (S1's self-bias 60-70 mV over S2's switching point there);
   S1 and S2 both on lvt at n 0.8 / p 1.7 moved clk's duty at ss_hot by -2.7 points; each 0.15 um
   on S1's pfet moves tt by ~0.5 and ss_hot by ~0.9 points.
   Left: CKd at 42.9% at ss_cold (50 +-3% asked), and the lane there (crossed_clock_ss_cold).

The slicer loses its code-63 threshold at ff with res/cap high
   The end codes have a threshold only while the trim pair's tail current stays under the
   preamp's input tail (a 9% margin at tt); at ff, 1.89 V, -40 C with res/cap high the bench
   found no threshold at code 63. Not mended; listed with its decision-time misses at ss_cold
   (201 ps) and ff, 1.71 V, 125 C (207 ps).

rx_ls gain follows the resistor corner
   3.33 with res/cap low at ss and 4.68 with res/cap high at ff (4 +-15% planned): not a pure
   ratio of like resistors. Cause not traced; listed.

Layout (the drawn front end)
----------------------------

The pad-to-front-end wire counted twice
   rx_ls's schematic held Cw_in (8 fF, ~50 um of met3 from the pad) while grs_rx in the lane held
   Cw_rxw (10 fF) for the same wire. Found when the drawing took rx_ls's estimates out. Fix: the
   wire's one estimate is Cw_rxw at the level above (grs_rx; benches/rxrl.sp now has it too).

rx_ls's bandwidth fell from 12.2 to 5.0 GHz once drawn (extracted, tt)
   Cause: ~26 fF of wiring on vo inside the unit array, each unit's drain beside its source on the
   pad side (8.4 fF of pad-to-vo coupling). Fix, in part: RL and the replica's units moved beside
   the transistor array (14 um less vo track), signal tracks 0.2 um, the vo channel track 0.4 um
   (it carries 0.54 mA): 5.2 GHz alone, 3.8 GHz with the ~18 fF of vo wiring to the two slicers
   that rx_fe.tcl draws (bench rxls, tt), over the 2.5 GHz target.

rx_fe placed at twice the intended coordinates
   The leaf scripts got ``snap internal`` only as a side effect of the kit's device generator;
   rx_fe calls no generator, so Magic read box and getcell values in lambda. Fix: ``snap
   internal`` at the top of every layout script.

rx_ls.tcl stopped with "wrong # args"
   A drawing procedure named ``port`` replaced Magic's own ``port`` command. Fix: renamed ``pin``.

DRC: tap-ring corners, resistor ring spacing, via pads, via3 and met3 landings
   Tap-ring contacts ran to the ends of each side (licon.7, li.5): they stop 0.2 um short. The
   ring around the resistors sat 0.395 um from res_high_po poly (poly.9 asks 0.48): 0.6 um now.
   Dummy source/drain via pads 0.12 um apart (met1.2, met2.2 ask 0.14): one met1 plate and one
   via a dummy. via3 drawn 0.28 um (0.32) and a 0.16 um2 met3 landing (met3.6, 0.24): resized.

The drawn slicer kept +-16 mV of hysteresis (first drawing, extracted, tt)
   The first drawing of the slicer (layout/slicer.tcl, DRC and LVS clean against a variant of its
   schematic) puts ~12 fF of wiring on each of xo and xr, where the schematic estimated 0.8 fF,
   and ~10 fF on so, sr, q and qb. The W 1 reset pfets do not bring xr back to vdd in the clock's
   470 ps low half (46 mV short at tt), so each decision leans on the last: thresholds +23 and
   -9 mV at the slicer input, and at code 0 the preamp's +36 mV no longer flips it. Bench slicer
   could not measure the extracted netlist at tt or ss_hot. Scratch runs: resets at W 2 bring the
   hysteresis to 0.25 / 5.5 mV (tt / ss_hot) but the decision to 296 / 393 ps, most of it the
   output stage's wiring. Tried: the slicer resized for drawn wiring and drawn again, compactly
   (666ce28: hysteresis 0.5 mV extracted, but its decision time still over and the lane's
   CKd-to-CKdb spacing worse, so not kept, below). The first drawing stays in the tree, not
   signed off.

Drawing the slicer's devices as the generator allows costs trim step at ff_cold
   The kit's res_high_po generator draws widths 0.35, 0.69, 1.41, 2.85 and 5.73 um only: the
   loads Rla / Rlb (w 1, l 8) became w 1.41, l 11.72 (2978 ohm at tt). With that, and the
   slicer's Cw estimates taken out, the largest trim step at ff_cold is 2.56 mV (limit 2.5; 2.44
   as the schematic stands, 2.50 with only the Cw taken out). Drawing the tail or Rpb in halves
   made it 2.72-2.94 mV. The schematic is not changed until a sizing holds the row.

The first slicer extraction lost code 63
   Tracks in first-use order and the latch at the ends of its row gave xo / xr 24.0 / 19.7 fF and
   io / ir 9.5 / 12.6 fF, with unequal coupling to clk. Fix: the latch at the row's centre, its
   pfets right above it, mirrored tracks and spines: 12.0 / 11.3 and 5.56 / 5.56 fF.

The slicer's first DRC runs: tap ties and the MIM's via
   Bare mcons under 0.26 um stubs on the tap-ring ties (m1.4, m1.5) and a via3 1 um from the MIM
   (capm.2b_a, capm.11). Fix: 0.3 um met1 pads on the ties; the via3 2 um above the cap.

The slicer's second drawing: wiring 2-4 times the estimates (not kept)
   The compact drawing (commit 666ce28: layout/slicer.tcl, 3951 um2, DRC and LVS clean against
   the slicer resized for it) puts 9.9 fF on xo / xr,
   9.7 on so / sr and 10.2 on q / qb (estimates 2.5 and less): source and drain stripes beside
   gate poly and each other, tracks 0.3 um apart, the cross-coupled nets' crossing. Extracted,
   bench slicer decides in 228.7 / 303.6 / 171.4 ps at tt / ss_hot / ff_cold (schematic 148.4 /
   193.9 / 108.9); trim range and step hold (44.4 / 42.1 / 40.0 mV, step <= 1.96 mV),
   hysteresis 0.5 mV. Scratch decks put ~2.7 ps a fF on xo and ~2.1 ps a fF on so or q at tt.
   Attempts: the first drawing (+-16 mV of hysteresis, not measurable); the compact drawing
   sized from estimates (204.8 ps at tt, code 33 nearest zero, ss_hot not measurable);
   symmetric channels with resets and drivers resized and a W 32 / 8 core (201.5 / 260.1 /
   152.1 ps, the model's characterisation then failed, below); the core back at W 16 / 4 (the
   figures above). Not kept: the resized slicer's clock load (tail W 16 and resets W 4 / 3 on
   clk: 30 um of gate against 16) slowed CKdb, whose driver in dly_line is sized for the odd
   slicer alone, and the lane's CKd-to-CKdb spacing error went from 28.2 / 16.5 / 32.7 to 58.8 /
   52.0 / 57.8 ps at tt / ss_hot / ff_cold (clean-clone CI of 666ce28, 0 bits wrong); its
   decision at ff, 1.71 V, 125 C was 314 ps (crossed). The tree went back to the first drawing
   and the slicer before it; the slicer stays on its schematic in both configurations
   (pending). A next drawing needs dly_line's CKdb driver sized with it.

Unequal track neighbours gave the slicer an offset (second drawing, 666ce28)
   xo ran beside clk and so beside q in the first compact drawing: 0.43 fF more of clk on xo
   than on xr, +6.5 mV at the slicer input (code 33 nearest zero at tt, extracted). Fix: in each
   channel clk, then xo / xr, q / qb, sr / so, an empty track between pairs.

so / sr not reset at ss_hot (second drawing, 666ce28)
   The first inverter's nfet at W 0.42 left sr at 0.35 V at the clock's rise: 7 mV of
   hysteresis, bench slicer could not measure ss_hot (extracted). Fix: W 1.

A W 32 / 8 slicer core stopped the characterisation (second drawing, 666ce28)
   At code 0 the even slicer's threshold moved ~6 mV at the pad with the levels before it (the
   pair's kick reaches vo / vr through the preamp), and the threshold search did not converge in
   6 passes (model bench at tt). Fix: the core at W 16 / 4.

The slicer's schematic without its wire estimates missed trim step at ff_cold (666ce28)
   With the generator's load width (1.41 x 11.72) and no Cw, the largest step at ff_cold was
   2.56 mV (limit 2.5). Fix: the trim pair's tail Mtt at W 3.93: 2.40 mV (W 3.8 pulled the
   ff_cold range from 64.8 to 48.4 mV).

The slicer's second drawing's DRC and LVS slips (666ce28)
   Via pads 0.01-0.02 um taller than their tracks left notches between neighbouring vias (pads
   now as tall as the tracks); the ladder ring 0.455 um from the resistor poly (rule 0.48; ring
   moved); the right ladder array 0.35 um off its mirror position (origin moved to 14.45 um).

The slicer's third drawing stopped the model bench's threshold search
   layout/slicer.tcl is now drawn in columns: each nfet under a pfet, the gates of both rows
   facing one channel, an inverter's two gates joined by one met1 line across it and its two
   drains by one met3 line on via stacks, sources leaving outwards; the output stage over the
   core pfets, sharing their n-well. Drawn wiring (pex, C only): xo / xr 5.7, so / sr 5.7 /
   5.6, q / qb 4.4 / 4.6, clk 8.9 fF (the second drawing: 9.9, 9.7, 10.2, 15.4), against an aim
   of 4; DRC clean, LVS-equal to the sizes its header lists. Clock load 16 um of gate
   throughout. Attempts, numbered after the four in signoff/pending (bench slicer and the lane
   bench on the extraction, with the slicer's layout key in signoff/tobra.toml, uncommitted):
   5. the second drawing's rows and channels redrawn at this tree's sizes: xo 7.8, so 7.4, q
   7.6 fF; at ss_hot no threshold at code 2 (so / sr not back at 0 V through B1's N 0.42, as
   in the second drawing); with N 1 not run to the end. 6. the columns at this tree's sizes
   (B1 N 1): 262.0 ps at tt, trim 52.0 / 1.93 mV. 7. Mi W 5 and Mp W 1 (262 to 219 ps in
   scratch decks on the extraction): 216.4 ps at tt; at ss_hot a decision did not settle, and
   the lane bench's threshold search at code 0 did not converge (tt). Cause of the ss_hot
   stop: the W 1 resets left xo / xr short of vdd, 5.5 mV of hysteresis at the slicer input at
   code 32 and 10.7 mV at code 0 (scratch ramps up and down; W 2 resets on xo / xr: 1.5 mV at
   both). 8. resets of xo / xr at W 2, the tail at W 10: with Mi W 5 and with W 3 (229.5 ps at
   tt) the search at code 0 still did not converge. 9. all four resets W 2, tail W 8 (the
   drawing in the tree): 233.0 ps at tt, trim 52.5 / 2.06 mV; the search at code 0 does not
   converge. The same sizes on a schematic converge there (79.5 / 79.8 mV at the pad, even /
   odd slicer); extracted, the odd slicer's threshold sits at 77.5 mV and the even slicer's
   moves: one decision at 97.3 mV read 0 in the first pass (levels across +-150 mV), later
   ones read 1 down to 91.6 mV, so its bracket never closed under 3 mV. The slicer alone
   (bench slicer's sources, code 0, four decisions at +-0.6 V before the probed one) showed no
   such memory at 5 mV resolution at its input, so it comes with the lane's rx_ls, the other
   slicer or the clocks. Cause (a scratch copy of the search's first pass at code 0, vo - vr
   and both slicers' internal nodes saved): the search's deck set each pad level 250 ps before
   its slicer's decision at the source, ~170 ps at the pad, and with both slicers' windows
   alike the even slicer's level always followed the odd slicer's far one. vo - vr settles a
   step with ~55 ps a time constant (tt, slicers extracted): at the even clock's rise it stood
   at 209 of 247 mV after a 730 mV step, so the decision at 97.3 mV was a decision at about
   80 mV; the odd slicer's level had stood 700 ps. Not the slicer: the front end's settling,
   which the lane bench simulates in its bits and eye. Fix: the search sets each level
   400 ps before its decision and holds it 100 ps past it (THR_LEAD_S); the first pass's even
   and odd decisions then agree (98.5 / 98.7 mV both 1). And a lone decision against the step
   fitting all the others is left out of the bracket once its level, probed again, agrees
   (step_outliers; two are held, as before). The slicer's schematic now has the drawing's
   sizes, and both configurations simulate the drawing.

The drawn slicer's clock wiring made the lane's CKd-to-CKdb spacing worse
   With the slicer extracted in both configurations (16 um of gate on clk as before, plus
   8.9 fF of drawn clk wiring a slicer), the lane at tt puts CKdb's rise 537.1 ps after CKd's
   on average, worst error 39.7 ps (28.2 with the slicer on its schematic): dly_line's outb
   driver (B2, p 1.8 um) charges the odd slicer's clk slower, CKd's (p 6 um) hardly. Not
   mended: bench deskew loads outb with gate widths alone (n 3.3 / p 6.7 and 5 fF), and there
   codes 56-63 already put CKdb early (484 ps at ss_hot), so a stronger B2 alone would make
   dly_spacing worse; the bench's outb load must first follow the drawn slicer.

The characterisation stopped at ss_hot once rx_ls was extracted
   Two errors of clean-clone CI (commit f187f0b): the tap search found the sampling instant
   outside its first span (the front end at 3.1 GHz puts it before -120 ps; span now -250 to
   100 ps), and the clock deck found no answer for code 63: the input it took, 250 ps after the
   code switch, had gone through the line at code 42 in its low half, and its CKd pulse was lost.
   Fix: each code's input is the first ck1g_rx rise whose fall before it comes 100 ps or more after
   the switch, and code 63's slot and the final slot are 4 ns (the final one then always holds a
   ck250 rise). The model rows held at every corner (scratch runs at the three corners).

txdrv's gate-oxide probes lost rx_ls's input device
   The bench read Mcg's Vgs and Vds as device quantities (@m.xls.xmcg...), which the extracted
   netlist renumbers: the run errored at every corner. Fix: the voltages from rx_ls's nets
   (v(xls.vb), the pad and vo), which the extraction keeps.

Offset bench
------------

The schematic's mismatch of an m = N instance is one unit's, sqrt(N) too large
   The kit draws a device's mismatch as AGAUSS / sqrt(w l mult), and m = N leaves mult = 1: an
   instance written with m = 20 (rx_ls's Mcg) gets one unit's draw, shared by all twenty. On the
   schematic the offset before trim came out 14.3 mV sigma over 30 seeds (rx_ls 14.2 mV of it).
   The extracted netlists hold every unit apart with its own draw: 6.2 mV with rx_term and rx_ls
   extracted. Fix: the offset row is taken with rx_term and rx_ls extracted.

A systematic -5.4 mV before trim from the replica's termination (found, not changed)
   rx_ls's replica termination (6 units, 119 ohm = 4 x (69 || 52 ohm)) was sized for 52 ohm of
   DC load at the pad; since the line became the 2 um trace (review D8) the quiet line's DC path
   is ~101 ohm (56.6 ohm of line and the driver's idle 44.3 ohm), so vr no longer sits where vo
   sits at the quiet level: -5.4 mV pad-referred at tt, within the trim's range. Not changed yet.

ngspice's vector(2) is [0 1], not zeros
   The first runs showed the odd slicer "beyond range", 979 mV before trim. ``vector(N)`` counts
   from 0, and ``let v[s] = ...`` needs a literal index. Fix: ``0 * vector(2)`` and ``[$&s]``.

The first offset deck cost 43 CPU-s a sample
   Eight decisions a step, two warm-up decisions a probe, 10 ps steps and a first clock edge at
   0.5 ns. Fix: each probe from the operating point with no warm-up (0 and 4 warm-up decisions
   gave residuals within 0.015 mV on seeds 9 and 27), three decisions a step, 15 ps steps (20 ps
   moved the residual 0.074 mV from 15 ps), the first edge at 0.165 ns: 13 CPU-s on the
   schematic, 18 with rx_term and rx_ls extracted.

Scratch reruns of a signoff deck drew another mismatch
   Plain ``ngspice`` on a run's deck lacks signoff's ``.spiceinit`` (``ngbehavior=hsa`` among
   others), with which the kit's draws differ (seed 9's quiet level 14.8 against 3.9 mV). Fix:
   rerun with ``SPICE_USERINIT_DIR=<run>/spice``.

Nets named ``le`` or ``lo`` are operators
   ngspice's expression parser reads them as comparisons; the level nets are ``lev_e`` and
   ``lev_o``.

Measurements
------------

Eye width cut at the end of the UI
   0.9413 UI where the answer is 0.95: the right end was interpolated towards phase 0 of the next
   bit. Fix: interpolate towards phase 1 of the same bits.

Eye alignment 20 ps off
   The phase refinement searched +-0.5 UI around the first maximum and could land on the edge of a
   flat correlation plateau. Fix: search +-1 UI.

An RC eye placed across the UI boundary
   The correlation peaks near the end of an RC eye; the width read 0.77 UI instead of ~1.0. Fix: a
   second step moves t0 so that the open eye's centre sits at 0.5 UI.

A dead line gave a latency
   Raw error counts compared across different overlaps favour latencies that compare few bits.
   Fix: score each latency class on its member with the most bits; a best result with more than a
   quarter of its bits wrong fails.

The model's bathtub cut its jitter at 4 sigma
   lane_pkg::bathtub_ui weighed the jitter over -4..4 sigma, where the tail is 3e-5: the jitter
   alone could never bring a phase to 1e-12 (found from the datasheet's own bathtub, clean-clone
   CI of e4a0fb5: 0.859 UI at tt with the cut, 0.844 with the tail to 8 sigma). Fix: -8..8 sigma
   in half-sigma steps; a known answer in the model's self-test (a triangle eye, 1 uV noise,
   1 point of jitter: 49/64 UI; 55/64 with the old cut) fails the old code.
