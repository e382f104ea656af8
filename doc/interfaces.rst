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
rst_sync       ``ck1g ck1gb rst rst_d vdd vss`` (one for the link)        spice/tx/rst_sync.spice
ser4           ``d0 d1 d2 d3 ck250 ck500 ck1g q vdd vss``                 spice/tx/ser4.spice
grs_predrv     ``ev od ck1g ck1gb en <switch gates> vdd vss``             spice/tx/grs_predrv.spice
grs_driver     ``<switch gates> vgrs pad vss``                            spice/tx/grs_driver.spice
=============  =========================================================  ======================

* ``ck1g``/``ck1gb``: the 1 GHz half-rate TX clock pair. ``ck500 = div2(ck1g)``,
  ``ck250 = div2(ck500)``; each data bit has its own divider pair beside its ser4 trees, since
  ser4 needs ck500 and ck250 one div2 delay (~0.2 ns) after ck1g and a spine shared by nine lanes
  (80 fF) made it 0.42 ns and swapped the even and odd bits (doc/failures.rst).
* ``rst_tx`` goes only to ``rst_sync``: ``rst_d`` rises with ``rst_tx`` and falls 2-3 ck1g periods
  after ``rst_tx`` falls, launched on a ck1g rise so that it reaches every div2 0.24-0.40 ns
  after one rise; every divider pair leaves reset on that edge and first toggles on the next ck1g
  rise. ck250 first rises 3.4-4.6 ns after ``rst_tx`` falls (bench txrst).
* The logic's TX clocks: ``tx_ck250_i`` is bit 0's ck250 after a two-inverter buffer and
  ``tx_ck125_i`` a div2 of it reset by ``rst_d``; both are held low while ``rst_d`` is high, so the
  TX logic sees no edge in reset and ``tx_rst_ni`` may be released any time before ``rst_d``
  falls. The first word that ser4 captures is what tx_gear holds on d during reset; after that
  each word launched on a ck250 fall is captured on the next rise.
* ``ser4`` captures ``d0..d3`` on the rising edge of ``ck250`` and sends them in the order
  d0, d1, d2, d3, one a ck1g period. The word must change about 2 ns away from that edge: tx_gear
  launches it on the falling edge of ck250. The even tree takes d0 d2 d4 d6 with ``ck1g`` on its ck1g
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
clk_amp        ``vo vr settle clk clkb vdd vss``                          spice/clk/clk_amp.spice
clk_div        ``ck ckb rst ck500 ck250 ck125 vdd vss`` (level of div2)   spice/clk/clk_div.spice
dly_line       ``in c0 c1 c2 c3 c4 c5 out outb vdd vss``                  spice/clk/dly_line.spice
=============  =========================================================  ======================

* ``clk_amp`` takes the clock lane's ``rx_ls`` outputs and gives a CMOS 1 GHz clock pair.
  ``settle`` (the logic's ``settle_o``, active high) closes its fast-settle path across the
  feedback resistor; bench clkamp shows 20 ns of SETTLE enough at every corner
  (``settle_min_ns``), once the clock lane's vo has reached its running level.
* ``dly_line``: ``out`` (CKd) and ``outb`` (CKdb) follow ``in`` after a delay that grows by one
  step per code, code 0 the shortest.

Logic (``rtl/``, SystemVerilog)
-------------------------------

``tobra_logic`` is one chiplet's lane logic: the TX side of its outgoing link and the RX side of
its incoming link. Benches close a link with two instances, chiplet A's TX side and chiplet B's RX
side, each started by its own register write (their start skew is up to S, review C4).
``NB`` = 8 bits. Packed arrays are ``[NB-1:0][W-1:0]``; bit ``b`` of the link is index ``b``.

::

  module tobra_logic #(parameter int NB = 8) (
    // TX side: this chiplet's transmitter (TX clock domain)
    input  logic                  tx_ck250_i,   // TX ck250: ser4 captures d on its rise
    input  logic                  tx_ck125_i,   // TX word clock, ck250 / 2
    input  logic                  tx_rst_ni,
    input  logic [NB-1:0][15:0]   tx_word_i,    // user data, sent in the DATA phase
    output logic [NB-1:0][7:0]    tx_d_o,       // to the two ser4 trees: d0 sent first; changes
                                                // on the ck250 fall (tx_gear)
    output logic                  tx_en_o,      // driver enable: 0 = idle, line quiet
    // RX side: this chiplet's receiver (RX clock domain, from the forwarded clock)
    input  logic                  rx_ck250_i,
    input  logic                  rx_ck125_i,
    input  logic                  rx_rst_ni,
    input  logic [NB-1:0][7:0]    rx_q_i,       // e0 o0 e1 o1 e2 o2 e3 o3 (index 0 = e0, the oldest);
                                                // changes 1.0-3.2 ns after a ck250 rise, taken on the next (E1)
    output logic [NB-1:0][5:0]    trim_e_o,     // even slicer trim code (slicer on CKd rise)
    output logic [NB-1:0][5:0]    trim_o_o,     // odd slicer trim code (slicer on CKdb rise)
    output logic [NB-1:0][5:0]    dly_o,        // dly_line code
    output logic                  settle_o,     // clk_amp fast-settle
    output logic                  align_o,      // deser_ld takes its phase while high
    output logic [NB-1:0][15:0]   rx_word_o,    // received words, oldest bit at index 0
    output logic                  rx_trained_o, // RX domain: train_seq's
    output logic [3:0]            rx_state_o,   // RX domain: train_seq's state
    // register bus (TX ck125 domain: it answers with no forwarded clock)
    input  logic [7:0]            reg_addr_i,
    input  logic [31:0]           reg_wdata_i,
    input  logic                  reg_we_i,
    output logic [31:0]           reg_rdata_o
  );

Clock domains (F4). The register block, this side's start of the schedule (tx_sched) and the
watchdog on the forwarded clock (``clock_watch``) run on the local ``tx_ck125_i``; train_seq,
the checkers and rx_gear on the forwarded ``rx_ck125_i`` / ``rx_ck250_i``. Between them:

* TX to RX: train_start with the schedule, in one handshake (``sync_bundle``): the receiver
  starts 3-4 of its words after the register write, with the lengths, DESKEW's move and the trim
  step written before it; CTRL's override, prbs15 and clear-counts with the override codes, in a
  handshake repeated continuously (a few words of lag); the watchdog's NO_CLOCK, two flops
  (``sync_bit``).
* RX to TX: train_seq's state, codes, window flags, training time and the sixteen error counts,
  in a handshake repeated continuously (STATUS and the counts lag the receiver by about six
  words); the presence toggle (bit 1 of a word count on ``rx_ck125_i``), two flops.

Only the handshakes' request and acknowledge toggles and the single bits cross through flop
pairs; the handshake data is held steady from before it is taken until after (a multicycle,
false path for the flow). The schedule and the move are taken by the receiver at train_start, so
they are written before it.

Training states (``rx_state_o`` and STATUS[3:0]): 0 IDLE, 1 SETTLE, 2 OFFSET, 3 DESKEW, 4 ALIGN,
5 SLIP, 6 MARKER, 7 TRAINED; errors 8 OFFSET_TIMEOUT, 9 LINE_ERROR, 10 DESKEW_TIMEOUT,
11 SLIP_TIMEOUT, 12 MARKER_TIMEOUT, 13 NO_CLOCK. STATUS reads NO_CLOCK while the watchdog holds
it: no forwarded clock at the end of SETTLE (fewer than 4 presence changes since the start, or
none in the last 8 TX words, judged max(SETTLE, guard, 16) words after the start), or 8 TX words
without a change later. It holds until the next train_start; the receiver, if its clock comes
back, ends in NO_CLOCK too (from any phase after SETTLE, and from TRAINED). From a train_start
until the receiver's state taken after it has come across, STATUS reads SETTLE.

Register map (``reg_addr_i``, one 32-bit register an address; rdata answers the address of the
previous clock):

=======  ==================================================================================
addr     contents
=======  ==================================================================================
0x00     CTRL: [0] train_start (write 1), [1] prbs15 (data-phase generators and checkers),
         [2] TX data phase sends PRBS, [3] codes from the override registers, [4] clear the
         error counts (write 1)
0x01     STATUS (read): [3:0] state, [4] trained, [5] error, [15:8] the bit's window cut by
         code 0 or 63, [23:16] the bit's word delay, [31:24] the bit's window found at half the
         move (DESKEW's second sweep)
0x02     SETTLE length (words; 125)
0x03     TX IDLE length (280)
0x04     TX PRBS7 length (2008: two sweeps and the window search between them, with guards)
0x05     TX training-word length (208)
0x06     guard at both ends of each RX phase (68: S = 64 words of start skew, 4 of pipeline)
0x07     MARKER wait after the TX marker (8)
0x08     DESKEW's threshold move, pad mV ([4:0], 24; values above 25 act as 25)
0x09     the trim's step, pad uV a code ([11:0], 1906: the slicer's (thr(0) - thr(63)) / 63
         at tt); the move in codes is floor(move / step), the second sweep's half of it
0x10+b   bit b's codes: read, those in use; write, the override values. [5:0] trim_e,
         [13:8] trim_o, [21:16] dly, [27:24] slip, [28] wdelay
0x20+s   checker s's error count (s = 2b even slicer, 2b + 1 odd), saturating
0x30     words from train_start to TRAINED or to the error (for NO_CLOCK, the watchdog's TX
         words)
=======  ==================================================================================

Bit order on the line: word bit 0 is sent first. ``tx_d_o[b][0]`` is the first of the eight bits
of a ck250 period, so ser4_even takes d0 d2 d4 d6 and ser4_odd d1 d3 d5 d7. In the RX, the even
slicer decides the bits that left the TX on ck1g high (d0 d2 ...) only once the delay code has put
CKd there; which slicer takes which TX bit is settled by training (deskew and slip), not by wiring.

Real-number model (``model/``, SystemVerilog, Verilator)
---------------------------------------------------------

``lane_model`` stands for everything analog of one link between the two chiplets' logic: TX
clocks and dividers, ser4, grs_predrv and grs_driver, pads, chan_12mm, rx_term and rx_ls, the 16
slicers with their trim, the clock lane (clk_amp, clk_div, spine, dly_line),
deser4 and deser_ld. Its digital ports are the mirror of ``tobra_logic``'s::

  module lane_model #(parameter int NB = 8) (
    output logic                  tx_ck250_o, tx_ck125_o,   // chiplet A's TX clocks
    input  logic [NB-1:0][7:0]    tx_d_i,
    input  logic                  tx_en_i,
    output logic                  rx_ck250_o, rx_ck125_o,   // chiplet B's RX clocks (forwarded)
    input  logic                  rx_rst_i,                 // deser_ld and clk_div reset, active high
    input  logic [NB-1:0][5:0]    trim_e_i, trim_o_i, dly_i,
    input  logic                  settle_i, align_i,
    output logic [NB-1:0][7:0]    rx_q_o,
    input  logic                  judge_i                   // 1: count mask violations as trained
  );

Time is ``timescale 1ps/1fs``; an edge carries a real offset below 1 ps beside its integer time.
Per-bit skews, slicer offsets and the run's options come as plusargs (``+skew_ps=...``,
``+params=FILE``); the mask counters are read by the bench through the model's public counters.

Model parameters (one file a corner, written by ``tobra.characterise`` at the corner from short
transistor runs; ``model/params_typ.txt`` holds the stated typical values the logic bench uses).
Plain text, ``name value`` a line, SI units, ``#`` comments; indexed names ``name_K``:

==================  ===========================================================================
name                meaning
==================  ===========================================================================
drv_v1_v            line-side source level of a 1, just after its step (V)
drv_v0_v            magnitude of the source level of a 0 (the source steps to -drv_v0_v) (V)
drv_tau_s           droop time constant of the source (s)
drv_rout_ohm        driver output resistance (Rs and switches) behind the source (ohm)
drv_delay_s         TX ck1g 50% crossing to the source's step (s)
ch_td_s             channel delay taken out of the fit (s)
ch_d                direct term of the fit
ch_n                number of poles (complex poles appear with their conjugates)
ch_p_re_K           pole K, real part (rad/s); ch_p_im_K its imaginary part
ch_r_re_K           residue K, real part; ch_r_im_K its imaginary part
pad_dc_v            RX pad level added in data mode (rx_ls bias into the termination) (V)
pad_quiet_v         RX pad level with the TX idle, where the trim is taken (V)
fe_gain             rx_ls gain, (vo - vr) / v(pad)
fe_pole_hz          rx_ls pole (Hz)
sl_ncodes           number of trim codes tabled; sl_code_K, sl_thr_K: code and pad-referred
                    threshold at that code (V), monotonic; the model interpolates between them
sl_noise_v          front-end noise at the slicer input, pad-referred (V), from .noise; the
                    slicer's own noise not included
sl_meta_v           metastability window, pad-referred (V)
sl_tap_s            CKd edge to the instant the slicer samples, in pad time (s); the model reads
                    the front end's net 1/(2 pi fe_pole_hz) later
ck_path_s           TX ck1g rising to CKd rising at code 0 through the clock lane (s)
ck_amp_s            TX ck1g rising to clk_amp's clk rising (s)
ck_div_s            clk_amp's clk rising to the RX ck250 rising (s)
ck_ncodes           ck_code_K, ck_dly_K: delay added by dly_line at that code against code 0 (s)
ck_spacing_s        CKd rise to CKdb rise (s)
ck_jitter_s         jitter sigma the margin estimate assumes (s)
==================  ===========================================================================
