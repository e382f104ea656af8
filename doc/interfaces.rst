Block interfaces and timing
===========================

The contract between the lane's blocks: ports, levels and the timing each block gives and
expects. The lane bench (``tobra/lane.py``) wires the blocks as written here. Sizes and the
reasons for them are in each block's file.

Conventions
-----------

* Supplies: ``vdd`` (1.8 V, 1.71 V at ss_hot, 1.89 V at ff_cold), ``vss`` = 0 V, and the GRS
  charge rail ``vgrs`` (0.25 V +-5% with the supply), a bench supply whose current is counted at
  1.8 V. Benches take ``{vdd}`` and ``{vgrs}`` from the corner.
* Logic nets swing 0 to vdd. Codes are buses ``name0`` (LSB) .. ``name5`` (MSB), static levels.
* Ports are written inputs, controls, outputs, supplies.
* Kit devices only (``sky130_fd_pr__nfet_01v8``, ``pfet_01v8``, ``nfet_01v8_lvt``,
  ``pfet_01v8_lvt``, ``res_high_po``, ``cap_mim_m3_1``, ESD diodes), each with junction areas
  (``ad as pd ps``). Estimated wire loads are plain capacitors ``Cw...`` with their estimate.
* Resets are active high and asynchronous.

Transmitter (one data bit)
--------------------------

=============  =========================================================  ======================
block          ports                                                      file
=============  =========================================================  ======================
div2           ``ck ckb rst q qb vdd vss``                                spice/tx/div2.spice
ser4           ``d0 d1 d2 d3 ck250 ck500 ck1g q vdd vss``                 spice/tx/ser4.spice
grs_predrv     ``ev od ck1g ck1gb en <switch gates> vdd vss``             spice/tx/grs_predrv.spice
grs_driver     ``<switch gates> vgrs pad vss``                            spice/tx/grs_driver.spice
=============  =========================================================  ======================

* ``ck1g``/``ck1gb``: the 1 GHz half-rate TX clock pair. ``ck500 = div2(ck1g)``,
  ``ck250 = div2(ck500)``; each data bit has its own divider pair beside its ser4 trees, since
  ser4 needs ck500 and ck250 one div2 delay (~0.2 ns) after ck1g and a spine shared by nine lanes
  (80 fF) made it 0.42 ns and swapped the even and odd bits (doc/failures.rst).
* ``ser4`` captures ``d0..d3`` on the rising edge of ``ck250`` and sends them in the order
  d0, d1, d2, d3, one a ck1g period. The word must change about 2 ns away from that edge: tx_gear
  (not built yet) is to launch it on the falling edge of ck250. The even tree takes d0 d2 d4 d6 with ``ck1g`` on its ck1g
  port; the odd tree takes d1 d3 d5 d7 with ``ck1gb`` there.
* ``ev`` changes only while ck1g is low and is settled >= 150 ps before ck1g rises; ``od``
  likewise against ck1gb. The driver sends ev while ck1g is high and od while ck1g is low, so
  the line carries d0 d1 d2 ... d7 in that order, one 500 ps UI each.
* ``en`` = 0 idles the driver: the line is held at ground through Rs.
* The clock lane uses the same predriver and driver with ``ev`` tied to vdd and ``od`` to vss: the
  line carries 1010..., a 1 GHz clock whose edges fall where data edges fall.

Package
-------

=============  =========================================================  ======================
pad_esd        ``pad vdd vss``                                            spice/pkg/pad_esd.spice
chan_12mm      ``in out gnd``                                             spice/pkg/chan_12mm.spice
=============  =========================================================  ======================

Receiver (one data bit)
-----------------------

=============  =========================================================  ======================
rx_term        ``pad vss``                                                spice/rx/rx_term.spice
rx_ls          ``pad vo vr vdd vss``                                      spice/rx/rx_ls.spice
slicer         ``vo vr clk t0 t1 t2 t3 t4 t5 q qb vdd vss``               spice/rx/slicer.spice
deser4         ``q ck ld d0 d1 d2 d3 vdd vss``                            spice/rx/deser4.spice
deser_ld       ``ck ck250 rst align ld vdd vss``                          spice/rx/deser_ld.spice
=============  =========================================================  ======================

* ``rx_ls``: ``vo - vr`` is the pad voltage times the level shifter's gain (about 4); both
  outputs sit near 1.1 to 1.5 V.
* ``slicer``: evaluates when ``clk`` rises; ``q`` = 1 when ``vo > vr`` (pad positive); ``q`` and
  ``qb`` are held by the SR latch until the next decision. Trim ``t5..t0`` is offset binary:
  code 0 and code 63 move the threshold to opposite ends of the trim range, monotonically.
  The even slicer's clk is ``CKd``, the odd slicer's is ``CKdb``.
* ``deser4``: both shift on the rising edge of ``CKd``. When ``ld`` is high at a rising edge the
  outputs load four consecutive bits, ``d0`` the oldest and ``d3`` the newest.
* ``deser_ld``: ``ld`` is high for one CKd period in four. While ``align`` is high, a CKd flop
  samples ``ck250`` and sets the phase so that the deserialiser outputs change 1.0 to 3.2 ns after
  each ck250 rising edge; while ``align`` is low the divide-by-4 runs free and keeps its phase, so
  a later drift of CKd across a ck250 edge can't move the word.
* The RTL 8:16 gear samples the eight outputs (e0 o0 e1 o1 e2 o2 e3 o3, oldest first) on the
  rising edge of the RX ``ck250``.

Clock lane receiver
-------------------

=============  =========================================================  ======================
clk_amp        ``vo vr clk clkb vdd vss``                                 spice/clk/clk_amp.spice
clk_div        ``ck ckb rst ck500 ck250 ck125 vdd vss`` (level of div2)   spice/clk/clk_div.spice
dly_line       ``in c0 c1 c2 c3 c4 c5 out outb vdd vss``                  spice/clk/dly_line.spice
=============  =========================================================  ======================

* ``clk_amp`` takes the clock lane's ``rx_ls`` outputs and gives a CMOS 1 GHz clock pair.
* ``dly_line``: ``out`` (CKd) and ``outb`` (CKdb) follow ``in`` after a delay that grows by one
  step per code, code 0 the shortest.
