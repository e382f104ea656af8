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

A failed ``meas`` expression in a control block
   ``val={vdd/2}`` is not valid in a .control ``meas``; the delay table printed nothing. Fix: the
   bench writes the number. The bench reads only figures it printed and fails on a missing one.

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

Transmitter
-----------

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
