Tobra datasheet
===============

Tobra is a ground-referenced signalling (GRS) die-to-die lane IP for SKY130 1.8 V: eight
single-ended data bits at 2 Gb/s and one forwarded half-rate 1 GHz clock a link, each bit carrying
a 16-bit word at 125 MHz, over a 12 mm, 50 ohm package line with no equaliser. This page is what a
system designer integrates from: pins, conditions, the link budget beside the simulations that
close it, return loss, eyes, the model's margin, energy, the registers and the training.

Where the figures come from
---------------------------

Every figure and plot on this page names its run and its tag:

* **transistors, schematic**: ngspice on the hand-written netlists with the kit's models,
  junction areas and estimated wire loads (``Cw...``);
* **transistors, extracted** (or "front end extracted"): the drawn receiver front end (rx_term,
  rx_ls and both slicers, ``layout/``) simulated from its extraction (capacitance only), the
  rest on its schematic;
* **model**: the event-driven real-number model (``model/``) with the logic's RTL, its parameters
  taken from transistor runs of the lane's own blocks at the same corner.

The tables between ``generated`` markers and the plots named ``doc/img/ds_*.png`` are written by
one command from a signoff run folder::

    make datasheet RUN=build/signoff/tobra LABEL="clean-clone CI of <commit>"

(``python -m tobra.datasheet``; ``TRACE_RUN=`` and ``TRACE_LABEL=`` name another run for the
training trace). The energy of data patterns other than PRBS7 (the ``energy-pattern`` table) comes
from lane runs outside CI, written by ``make datasheet-energy LABEL=...`` from ``build/energy/``
after ``make energy-pattern PATTERN=... CORNER=...``. The run this page shows is the clean-clone
CI of fce047a (``signoff run`` of ``signoff/tobra.toml`` and ``signoff/rx_fe.toml``), except the
energy-pattern table and the drawn front end's figures, whose runs are named beside them. Offsets are after
trim throughout. ngspice's devices are silent in transient: a transistor run's bit count proves no
error rate, and every error rate here is a model estimate with the noise and jitter it states.
Unmet rows are listed in ``signoff/pending`` and said so beside their figures.

Overview
--------

::

 TX, one bit                                               RX, one bit
 word[15:0] -> tx_gear 16:8 (RTL, ck250)
 d0 d2 d4 d6 -> ser4 (4:1) -> ev --+                        +-> slicer_e (CKd rise)  -> deser4 -+
                                   +-> grs_predrv -> grs_driver -> pad_esd -> chan_12mm ->       |
 d1 d3 d5 d7 -> ser4 (4:1) -> od --+   (2:1 mux)   (2 MIM caps,   pad_esd -> rx_term, rx_ls ----+
 ck1g -> div2 -> ck500 -> div2 -> ck250           ping-pong, Rs)      (CG + replica) vo, vr     |
 rst_tx -> rst_sync (3 flops on ck1g) -> every bit's div2 pair     +-> slicer_o (CKdb rise) -> deser4 -+
                                                    deser_ld: one load per 4 CKd -> 8 bits
                                                    -> rx_gear 8:16 (RTL, slip, word delay) -> word
 Clock lane: 1010.. through the same grs_predrv, grs_driver, pad_esd, chan_12mm, rx_term, rx_ls
   -> clk_amp (AC-coupled, self-biased, fast-settle during SETTLE) -> spine to 8 bits
   -> dly_line per bit (6-bit MOS-cap loads) -> CKd, CKdb;  clk_div (/2 /4 /8) -> RX ck250, ck125
 Logic (tobra_logic): prbs_gen, tx_sched, tx_gear | rx_gear, prbs_chk x16, train_seq, regs

The transmitter charges one of two 30 pF-class MIM flying capacitors from the 0.25 V rail while
the other is switched top- or bottom-plate onto the line through the series termination: a 1
steps the line positive and a 0 negative about ground, 250 mVpp into a matched line (about
+-150 mV at the TX pad into this package line: the budget table below). The
receiver terminates the pad to ground (50 ohm with the level shifter's input), shifts the level
up with a common-gate nfet_01v8_lvt stage against a zero-input replica (gain about 4) and slices
on both edges of its own deskewed copy of the forwarded clock, each slicer with a 6-bit offset
trim. The logic trains the link with no back channel: both chiplets follow one schedule from their
own ``train_start``.

Pins and supplies
-----------------

Per link (one direction), with the net names of the lane's top level
(``spice/lane/lane.spice``): eight data pads and one clock pad on each side.

==============  =========  ===================================================================
pin             side       function
==============  =========  ===================================================================
``pad_txd``     TX         a data bit's GRS output, one for each of the 8 bits, to the line
``pad_txc``     TX         the forwarded clock's GRS output: 1010... at 2 Gb/s, a 1 GHz clock
``pad_rxd``     RX         a data bit's input, one for each of the 8 bits, terminated to
                           ``vss`` on the die
``pad_rxc``     RX         the forwarded clock's input, terminated alike
``vdd``         both       1.8 V supply: TX and RX circuits, the clock lane, the logic
``vgrs``        TX         0.25 V GRS charge rail, supplied from outside the IP (a bench supply
                           in every simulation); its current is counted at 1.8 V in the energy
                           figures
``vss``         both       ground, the line's signal return: GRS swings about it
==============  =========  ===================================================================

The pads' thick-oxide gate-off ESD clamps (``pad_esd``) go to ``vdd`` and ``vss``; the benches
give their supply a net of its own (``vesd``) so that it is not counted as the lane's energy.

The logic's ports (``tobra_logic``, one chiplet: the TX side of its outgoing link and the RX side
of its incoming one) and the register bus are in ``doc/interfaces.rst``: user words
``tx_word_i[b][15:0]`` on the TX ck125 and ``rx_word_o[b][15:0]`` on the RX ck125,
``rx_trained_o``, ``rx_state_o``, and the bus ``reg_addr_i``, ``reg_wdata_i``, ``reg_we_i``,
``reg_rdata_o`` on the local TX ck125, which answers whether or not a forwarded clock runs. The
TX side takes ``ck1g``/``ck1gb`` (1 GHz) and ``rst_tx``; each bit divides its own ck500 and ck250,
and ``rst_tx`` reaches every divider through ``rst_sync`` so that all leave reset on one ck1g edge.

Operating conditions
--------------------

==========================  ============================  ====================================
condition                   range                         corners simulated
==========================  ============================  ====================================
``vdd``                     1.8 V +-5% (1.71 to 1.89 V)   tt 1.80 V, ss_hot 1.71 V, ff_cold 1.89 V
``vgrs``                    0.25 V +-5%, with the supply  0.25, 0.2375, 0.2625 V
temperature                 -40 to 125 C                  27, 125, -40 C
process                     SKY130 tt, ss, ff             ss_hot and ff_cold with res/cap high
                                                          and low respectively
bit rate                    2 Gb/s a bit, NRZ; 1 GHz      UI = 500 ps
                            forwarded clock
channel                     12 mm, 50 ohm microstrip,     the project's RLGC ladder
                            4.0 dB at 1 GHz, 200 fF of    (``spice/pkg/chan_12mm.spice``) and,
                            pad and ESD at each end       for the model only, a stress line of
                                                          the same 4.0 dB at 1 GHz with loss
                                                          rising with frequency
start skew of               up to S = 512 ns either way   logic bench at +S and -S
``train_start`` between
the chiplets
==========================  ============================  ====================================

Crossed corners (slow and cold, fast and hot at low supply, passives against transistors) run
outside CI; their results, with the failures still open there, are in
``doc/crossed_corners.rst``. No compliance with a standard is claimed: the channels are the
project's own models.

Link budget closed against simulation
-------------------------------------

Line by line: the budget (typical, and a worst case with every item at its own worst at once)
beside what the benches measured at each corner. The budget's eye is a peak-distortion estimate
of the ladder with the pads and the plan's driver; the lane's eye is the transistors' with PRBS7
(132 UI at each corner). The launch is larger on transistors than in the budget because the
line is about 83 ohm at low frequency (R_dc 32.8 ohm), not the 50 ohm the budget's launch assumes
(review D7). The channel is nearly flat in loss (3.89 dB at DC, 4.23 at 2 GHz; review F2), so ISI is
small; the plan's ISI line (30 / 35 mV) was set for a line whose loss rises with frequency, which
the model runs as its stress channel (section "Eyes at the RX pad").

.. generated: budget

Budget: ``tobra/budget.py`` (``make budget``), the plan's figures and the ladder's .ac; simulated: clean-clone CI of fce047a.

+---------------------------------------------------------------------------------------------+-----------------+-----------------+-------+--------+---------+-------------------------------------------------------------------------------+
| line                                                                                        | budget typ      | budget worst    | tt    | ss_hot | ff_cold | simulated by                                                                  |
+=============================================================================================+=================+=================+=======+========+=========+===============================================================================+
| launch at the TX pad, mid-UI (mV)                                                           | 114.6           | 97.2            | 149.9 | 125.0  | 165.7   | txdrv, transistors, schematic, front end extracted; into the lane's line (D7) |
+---------------------------------------------------------------------------------------------+-----------------+-----------------+-------+--------+---------+-------------------------------------------------------------------------------+
| the same in the lane (mV)                                                                   |                 |                 | 148.5 | 132.8  | 152.4   | lane, transistors, schematic, front end extracted                             |
+---------------------------------------------------------------------------------------------+-----------------+-----------------+-------+--------+---------+-------------------------------------------------------------------------------+
| droop at the TX pad from 50 to 450 ps into the UI (mV)                                      | 16.7 (cap 41.7) | 14.2 (cap 39.7) | 5.7   | 4.6    | 9.9     | txdrv, larger of the 1s and the 0s                                            |
+---------------------------------------------------------------------------------------------+-----------------+-----------------+-------+--------+---------+-------------------------------------------------------------------------------+
| main cursor at the RX pad (mV)                                                              | 75.0            | 57.9            | 72.8  | 69.6   | 70.8    | lane: (mean 1 - mean 0) / 2 at the best phase                                 |
+---------------------------------------------------------------------------------------------+-----------------+-----------------+-------+--------+---------+-------------------------------------------------------------------------------+
| ISI of the line and reflections (mV)                                                        | 1.0 (plan 30)   | 0.8 (plan 35)   | 4.2   | 3.4    | 5.8     | lane: main - eye height / 2                                                   |
+---------------------------------------------------------------------------------------------+-----------------+-----------------+-------+--------+---------+-------------------------------------------------------------------------------+
| eye height at the RX pad (mV; limit 80)                                                     | 147.9           | 114.1           | 137.3 | 132.4  | 129.9   | lane, transistors, schematic, front end extracted                             |
+---------------------------------------------------------------------------------------------+-----------------+-----------------+-------+--------+---------+-------------------------------------------------------------------------------+
| eye width at the RX pad (UI; limit 0.55)                                                    | 0.774           | 0.772           | 0.979 | 0.963  | 0.988   | lane                                                                          |
+---------------------------------------------------------------------------------------------+-----------------+-----------------+-------+--------+---------+-------------------------------------------------------------------------------+
| send-1 / send-0 asymmetry: eye centre against the quiet line (mV)                           | 10              | 15              | 1.9   | 2.5    | 1.6     | lane (D5)                                                                     |
+---------------------------------------------------------------------------------------------+-----------------+-----------------+-------+--------+---------+-------------------------------------------------------------------------------+
| residual offset at the pad after trim, worse slicer (mV; limit 15)                          | 2               | 4               | 2.01  |        |         | offset, 30 seeds at tt, transistors, extracted front end                      |
+---------------------------------------------------------------------------------------------+-----------------+-----------------+-------+--------+---------+-------------------------------------------------------------------------------+
| residual skew, half the largest deskew step (ps)                                            | 9               | 14              | 9.4   | 12.4   | 8.0     | deskew, transistors, schematic                                                |
+---------------------------------------------------------------------------------------------+-----------------+-----------------+-------+--------+---------+-------------------------------------------------------------------------------+
| deskew range, code 0 to 63 (ps; limit 500; skew to win back +-150 / +-250)                  | 1100            | >= 850          | 1040  | 1206   | 903     | deskew                                                                        |
+---------------------------------------------------------------------------------------------+-----------------+-----------------+-------+--------+---------+-------------------------------------------------------------------------------+
| CKd duty cycle at the slicers (%; 50 +-1.5 / +-3)                                           | 50 +-1.5        | 50 +-3          | 50.1  | 50.4   | 49.6    | lane                                                                          |
+---------------------------------------------------------------------------------------------+-----------------+-----------------+-------+--------+---------+-------------------------------------------------------------------------------+
| CKd rise to CKdb rise, worst off 500 ps (ps; project row 15)                                |                 | 15              | 17.3  | 20.7   | 7.0     | lane (unmet, signoff/pending)                                                 |
+---------------------------------------------------------------------------------------------+-----------------+-----------------+-------+--------+---------+-------------------------------------------------------------------------------+
| slicer decision for 1.5 mV at the pad (ps)                                                  | 150             | 200             | 233   | 308    | 177     | slicer, transistors, extracted (unmet at tt and ss_hot)                       |
+---------------------------------------------------------------------------------------------+-----------------+-----------------+-------+--------+---------+-------------------------------------------------------------------------------+
| front-end noise at the slicer input, pad-referred (mV; the slicer's own noise not included) |                 |                 | 0.147 | 0.184  | 0.118   | model parameter from .noise                                                   |
+---------------------------------------------------------------------------------------------+-----------------+-----------------+-------+--------+---------+-------------------------------------------------------------------------------+
| eye height less 2 x (offset + centre) (mV)                                                  | 123.9           | 76.1            | 129.5 | 123.4  | 122.7   | lane, with the tt residual offset                                             |
+---------------------------------------------------------------------------------------------+-----------------+-----------------+-------+--------+---------+-------------------------------------------------------------------------------+
| width of an 80 mV mask at the RX pad (UI)                                                   |                 |                 | 0.889 | 0.844  | 0.883   | lane (D6)                                                                     |
+---------------------------------------------------------------------------------------------+-----------------+-----------------+-------+--------+---------+-------------------------------------------------------------------------------+

.. end generated: budget

Not budgeted here: the even-to-odd sampling spacing (CKd rise to CKdb rise) misses its 15 ps at
every corner in the lane (``signoff/pending`` ``lane_ckd_spacing``), and the slicer's decision for
1.5 mV misses its 200 ps at tt and ss_hot (``slicer_decision``); the lane has 0 bit errors at
every corner on the logic's codes regardless.

Return loss
-----------

The driver's output is measured as it runs (review R6): ck1g at 1 GHz, data held at 1 ("high")
or at 0 ("low"), return loss from the response to a small pulse at the pad in transient. With its
switches frozen in an .ac run the flying capacitor sits in series with the output, which is
printed too and labelled so: it is not the running driver's figure.

.. image:: img/ds_tx_return_loss.png

.. image:: img/ds_rx_return_loss.png

.. generated: return-loss

Benches txrl (transistors, schematic) and rxrl (transistors, schematic, front end extracted), clean-clone CI of fce047a.

+----------------------------------------------------------------------------------------+-------------+-------------+-------------+
| figure                                                                                 | tt          | ss_hot      | ff_cold     |
+========================================================================================+=============+=============+=============+
| driver, running, high / low: worst to 1 GHz (dB; limit 10)                             | 20.9 / 20.2 | 12.1 / 11.5 | 18.9 / 18.1 |
+----------------------------------------------------------------------------------------+-------------+-------------+-------------+
| driver, running, high / low: abs(Z) at 10 MHz (ohm)                                    | 58.1 / 58.4 | 82.8 / 86.1 | 44.3 / 44.4 |
+----------------------------------------------------------------------------------------+-------------+-------------+-------------+
| driver, switches frozen (.ac), high / low: worst to 1 GHz (dB; not the running driver) | 0.17 / 0.18 | 0.27 / 0.27 | 0.11 / 0.11 |
+----------------------------------------------------------------------------------------+-------------+-------------+-------------+
| RX pad, worst to 2 GHz (dB; limit 14)                                                  | 21.5        | 17.8        | 18.6        |
+----------------------------------------------------------------------------------------+-------------+-------------+-------------+
| RX pad, worst to 3 GHz (dB; stretch 14)                                                | 18.3        | 15.8        | 16.8        |
+----------------------------------------------------------------------------------------+-------------+-------------+-------------+
| RX pad resistance at 10 MHz (ohm)                                                      | 50.1        | 59.9        | 41.8        |
+----------------------------------------------------------------------------------------+-------------+-------------+-------------+
| RX pad capacitance at 1 GHz (fF; budget 330)                                           | 273         | 280         | 278         |
+----------------------------------------------------------------------------------------+-------------+-------------+-------------+

.. end generated: return-loss

Eyes at the RX pad
------------------

Transistors, then model, at each corner, bit 0 at the codes the logic found on the
model; the red bar is the inner eye's height at its best phase, the dashed line its threshold.
The transistor eye is judged on the PRBS7 from 6 ns after the driver leaves idle to the run's
end (132 UI); the model's on four periods of its own PRBS7 (508 bits) less the first 8 UI.

.. image:: img/ds_eye_tt_transistors.png
.. image:: img/ds_eye_tt_model.png

.. image:: img/ds_eye_ss_hot_transistors.png
.. image:: img/ds_eye_ss_hot_model.png

.. image:: img/ds_eye_ff_cold_transistors.png
.. image:: img/ds_eye_ff_cold_model.png

.. generated: eyes

Bench lane, clean-clone CI of fce047a; the transistor rows schematic, front end extracted, the model rows the real-number model at the same codes; the stress-channel rows from bench model (its eye case at the codes trained on that channel).

+---------------------------------------------------------------------+------------------+------------------+------------------+
| figure                                                              | tt               | ss_hot           | ff_cold          |
+=====================================================================+==================+==================+==================+
| eye height, transistors (mV)                                        | 137.3            | 132.4            | 129.9            |
+---------------------------------------------------------------------+------------------+------------------+------------------+
| eye height, model (mV)                                              | 143.8            | 139.3            | 139.5            |
+---------------------------------------------------------------------+------------------+------------------+------------------+
| model against transistors, height (%; limit 20)                     | 4.7              | 5.2              | 7.4              |
+---------------------------------------------------------------------+------------------+------------------+------------------+
| eye width, transistors (UI)                                         | 0.979            | 0.963            | 0.988            |
+---------------------------------------------------------------------+------------------+------------------+------------------+
| eye width, model (UI)                                               | 1.000            | 1.000            | 1.000            |
+---------------------------------------------------------------------+------------------+------------------+------------------+
| model against transistors, width (%; limit 20)                      | 2.1              | 3.9              | 1.2              |
+---------------------------------------------------------------------+------------------+------------------+------------------+
| eye centre against the quiet line, transistors (mV)                 | +1.9             | +2.5             | +1.6             |
+---------------------------------------------------------------------+------------------+------------------+------------------+
| the same, model (mV)                                                | +0.6             | +0.9             | +0.4             |
+---------------------------------------------------------------------+------------------+------------------+------------------+
| stress channel, model: eye height (mV) / width (UI), trained (1)    | 145.7 / 0.990, 1 | 141.1 / 0.989, 1 | 139.4 / 0.990, 1 |
+---------------------------------------------------------------------+------------------+------------------+------------------+
| the lane's channel in the same model case: height (mV) / width (UI) | 143.8 / 1.000    | 139.3 / 1.000    | 139.5 / 1.000    |
+---------------------------------------------------------------------+------------------+------------------+------------------+
| PRBS7 bits compared / in error                                      | 128 / 0          | 128 / 0          | 128 / 0          |
+---------------------------------------------------------------------+------------------+------------------+------------------+
| codes: trim even / odd, delay (bit 0, from the logic on the model)  | 29 / 29, 37      | 29 / 29, 37      | 28 / 28, 28      |
+---------------------------------------------------------------------+------------------+------------------+------------------+

.. end generated: eyes

The stress channel (``spice/pkg/chan_stress.spice``: 4.0 dB at 1 GHz like the lane's, but
2.46 dB at DC and 5.06 dB at 2 GHz; review F2) runs on the model only.

Timing margin: the model's bathtub
----------------------------------

The estimated bit error rate of bit 0's even slicer against its sampling phase, from the model's
front-end output (the RX pad through the front end's pole, less the slicer's threshold at its
trim code), with Gaussian noise of the front end at the slicer input (.noise of vo - vr,
pad-referred; the slicer's own noise, its preamp's included, is not in the estimate) and Gaussian
clock jitter of 2 ps (an assumption of the estimate, not a measurement). The width at 1e-12 is the
stretch row (at least 0.2 UI). The plotted curve is computed by ``tobra/datasheet.py`` from the
model's record (506 of its 508 bits: the first 2 UI start the pole), with the jitter's Gaussian
tail taken to 8 sigma as the model's own estimate takes it (``lane_pkg::bathtub_ui``); the row
comes from the model's margin case, the plot from the lane bench's model eye record, so the two
can differ by a grid step (1/64 UI). Both are estimates from a deterministic model with stated
Gaussian tails, not measured error rates.

.. image:: img/ds_bathtub.png

.. generated: bathtub

Model, clean-clone CI of fce047a: the row from bench model (case margin); the plot from bench lane's model eye record at the same codes, through the front end's pole.

+---------------------------------------------------------------------------------------------+-------+--------+---------+
| figure                                                                                      | tt    | ss_hot | ff_cold |
+=============================================================================================+=======+========+=========+
| timing margin at 1e-12 (UI; stretch 0.2), the model's own row                               | 0.859 | 0.828  | 0.875   |
+---------------------------------------------------------------------------------------------+-------+--------+---------+
| width at 1e-12 of the plotted bathtub, Gaussian jitter to 8 sigma (UI)                      | 0.844 | 0.812  | 0.875   |
+---------------------------------------------------------------------------------------------+-------+--------+---------+
| front-end noise at the slicer input, pad-referred (mV; the slicer's own noise not included) | 0.147 | 0.184  | 0.118   |
+---------------------------------------------------------------------------------------------+-------+--------+---------+
| jitter sigma (ps)                                                                           | 2.0   | 2.0    | 2.0     |
+---------------------------------------------------------------------------------------------+-------+--------+---------+
| bits in the record                                                                          | 508   | 508    | 508     |
+---------------------------------------------------------------------------------------------+-------+--------+---------+

.. end generated: bathtub

Training
--------

No back channel: each chiplet starts one schedule on a write of CTRL.train_start; the TX side
sends IDLE (line quiet), PRBS7 on every bit, the training word, one MARKER word, then data. Each
RX phase starts at a fixed count of words and lies inside its TX phase with a guard at both ends,
so that the two chiplets' starts may differ by up to S either way (the start-skew guard); each
phase has a time-out state.

============  =================================  =============================================
RX phase      from, to (words of 8 ns)           what it does
============  =================================  =============================================
SETTLE        0 to SETTLE (125)                  clk_amp's fast-settle on, align high:
                                                 deser_ld takes its phase; the watchdog needs
                                                 the forwarded clock by its end (NO_CLOCK)
OFFSET        max(SETTLE, guard), done by        16 slicers at once: 32 decisions at code 0
              IDLE - guard                       and 63 (both ends equal: OFFSET_TIMEOUT;
                                                 neither saturated: LINE_ERROR), then a binary
                                                 search, 32 decisions a step
DESKEW        IDLE + guard, done by              all 8 bits on one delay code, a code 14 words
              IDLE + PRBS7 - guard               with both slicers' thresholds moved up then
                                                 down by the move (24 mV at the pad); the
                                                 centre of the widest whole window; none: a
                                                 second sweep at half the move; still none:
                                                 DESKEW_TIMEOUT
ALIGN         after DESKEW                       align pulsed once at the final codes
SLIP          IDLE + PRBS7 + guard, done by      each bit shifts across two raw words until
              IDLE + PRBS7 + TRAIN - guard       the training word (0x0F35) matches; 16 tries
                                                 (SLIP_TIMEOUT)
MARKER        near IDLE + PRBS7 + TRAIN, until   one marker (0xC3A5) on all bits; bits a word
              + guard + MARKER wait              early get a word delay (MARKER_TIMEOUT)
TRAINED       then                               data; the checkers count errors
============  =================================  =============================================

Reset values: SETTLE 125 words (1 us, the most bench clkamp may ask; it shows 20 ns enough at
every corner in the clean-clone CI of e4a0fb5), TX IDLE 280, TX PRBS7 2008 (two sweeps and the window search, with guards), TX
training word 208, guard 68 words (S = 64 words = 512 ns of start skew, and 4 words of
synchroniser and pipeline), MARKER wait 8. From train_start to TRAINED the schedule takes about
17.4 us + 5 S (the model's figure is in the table below), one S more when the receiver starts
first, under the 40 us limit; a larger S needs the lengths and the guard rewritten. The logic
bench trains at +S and -S.

The trace below is bit 0's trim codes (even and odd slicer) and delay code against time as
train_seq drives them, from the model harness's train case: the OFFSET search (codes 0, 63, then
the binary steps), the DESKEW sweep with both thresholds moved up and down about the trims (24 mV at 1906 uV a
code: 12 codes), and the final codes held from ALIGN on.

.. image:: img/ds_training_trace.png

.. generated: training

Trace: bench model at tt, case train (model with the logic's RTL), clean-clone CI of fce047a.

+---------+-------------------------------------------+
| state   | entered at (us from the RX reset release) |
+=========+===========================================+
| IDLE    | 0.02                                      |
+---------+-------------------------------------------+
| SETTLE  | 0.05                                      |
+---------+-------------------------------------------+
| OFFSET  | 1.05                                      |
+---------+-------------------------------------------+
| DESKEW  | 1.69                                      |
+---------+-------------------------------------------+
| ALIGN   | 10.56                                     |
+---------+-------------------------------------------+
| SLIP    | 18.90                                     |
+---------+-------------------------------------------+
| MARKER  | 19.16                                     |
+---------+-------------------------------------------+
| TRAINED | 20.06                                     |
+---------+-------------------------------------------+

Bench model, clean-clone CI of fce047a:

+--------------------------------------------------------+-------------+-------------+-------------+
| figure                                                 | tt          | ss_hot      | ff_cold     |
+========================================================+=============+=============+=============+
| reset to trained (us; limit 40)                        | 20.07       | 20.07       | 20.07       |
+--------------------------------------------------------+-------------+-------------+-------------+
| mask violations after deskew (0)                       | 0           | 0           | 0           |
+--------------------------------------------------------+-------------+-------------+-------------+
| mask violations at injected skews before deskew (>= 1) | 1518        | 1729        | 1478        |
+--------------------------------------------------------+-------------+-------------+-------------+
| offset beyond trim ends in OFFSET_TIMEOUT (1)          | 1           | 1           | 1           |
+--------------------------------------------------------+-------------+-------------+-------------+
| trim reach on the quiet line, + / - (mV, pad)          | 53.3 / 58.3 | 53.2 / 51.3 | 50.5 / 52.3 |
+--------------------------------------------------------+-------------+-------------+-------------+

.. end generated: training

Register map
------------

One 32-bit register an address on the local TX ck125; ``reg_rdata_o`` answers the address of the
previous clock. Write the schedule, the move and the step before train_start: the receiver takes
them with it.

=======  =====================================================================================
addr     contents (reset value)
=======  =====================================================================================
0x00     CTRL: [0] train_start (write 1), [1] prbs15 (the data phase's generators and
         checkers), [2] the TX data phase sends PRBS, [3] codes from the override registers,
         [4] clear the error counts (write 1)
0x01     STATUS (read): [3:0] state, [4] trained, [5] error, [15:8] the bit's window cut by code
         0 or 63, [23:16] the bit's word delay, [31:24] the bit's window found at half the move
0x02     SETTLE length, words (125)
0x03     TX IDLE length (280)
0x04     TX PRBS7 length (2008)
0x05     TX training-word length (208)
0x06     guard at both ends of each RX phase (68: S = 64 words, 4 of pipeline)
0x07     MARKER wait after the TX marker (8)
0x08     DESKEW's threshold move, pad mV ([4:0], 24; above 25 acts as 25)
0x09     the trim's step, pad uV a code ([11:0], 1906); the move in codes is floor(move / step)
0x10+b   bit b's codes: read, those in use; write, the override values. [5:0] trim_e, [13:8]
         trim_o, [21:16] dly, [27:24] slip, [28] wdelay
0x20+s   checker s's error count, saturating (s = 2b the even slicer, 2b + 1 the odd)
0x30     words from train_start to TRAINED or to the error
=======  =====================================================================================

States (STATUS[3:0] and ``rx_state_o``): 0 IDLE, 1 SETTLE, 2 OFFSET, 3 DESKEW, 4 ALIGN, 5 SLIP,
6 MARKER, 7 TRAINED; errors 8 OFFSET_TIMEOUT, 9 LINE_ERROR, 10 DESKEW_TIMEOUT, 11 SLIP_TIMEOUT,
12 MARKER_TIMEOUT, 13 NO_CLOCK. An error state holds until the next train_start and never reports
trained. Between train_start and the receiver's first state crossing back, STATUS reads SETTLE.

Energy and power
----------------

.. generated: energy

Bench lane, PRBS7, transistors, schematic, front end extracted, clean-clone CI of fce047a: mean supply currents over the PRBS7 stretch, E = P / 2 Gb/s (pJ/bit).

+-------------------------------------------------------------+-------+--------+---------+
| pJ/bit, PRBS7                                               | tt    | ss_hot | ff_cold |
+=============================================================+=======+========+=========+
| TX: dividers, ser4, pre-driver, switches (vdd)              | 7.97  | 6.77   | 9.42    |
+-------------------------------------------------------------+-------+--------+---------+
| TX: the 0.25 V charge rail, counted at 1.8 V                | 2.15  | 1.44   | 3.33    |
+-------------------------------------------------------------+-------+--------+---------+
| RX: front end, delay line, two slicers, deserialisers (vdd) | 2.62  | 2.27   | 3.04    |
+-------------------------------------------------------------+-------+--------+---------+
| data bit, TX + RX (limit 20 at tt)                          | 12.75 | 10.47  | 15.80   |
+-------------------------------------------------------------+-------+--------+---------+
| clock lane shared over 8 bits                               | 1.44  | 1.14   | 1.87    |
+-------------------------------------------------------------+-------+--------+---------+
| a bit of the link, data and its share of the clock lane     | 14.18 | 11.62  | 17.67   |
+-------------------------------------------------------------+-------+--------+---------+

+-------------------------------------------------+------+--------+---------+
| clock lane, PRBS7 run                           | tt   | ss_hot | ff_cold |
+=================================================+======+========+=========+
| clock lane power (mW; reported)                 | 23.0 | 18.3   | 29.9    |
+-------------------------------------------------+------+--------+---------+
| of which the 0.25 V rail, counted at 1.8 V (mW) | 5.2  | 3.2    | 8.8     |
+-------------------------------------------------+------+--------+---------+

Block benches (their own stimuli, not the lane's), for the split inside the domains:

+------------------------------------------------------------------------+---------------+-------------+---------------+
| block                                                                  | tt            | ss_hot      | ff_cold       |
+========================================================================+===============+=============+===============+
| slicer, one decision (fJ; bench slicer, transistors, extracted)        | 945           | 753         | 1196          |
+------------------------------------------------------------------------+---------------+-------------+---------------+
| dly_line at code 0 / 63 (uW; bench deskew, schematic)                  | 1019 / 1977   | 957 / 1780  | 1104 / 2169   |
+------------------------------------------------------------------------+---------------+-------------+---------------+
| clk_amp (uW; bench clkamp, schematic)                                  | 772           | 706         | 867           |
+------------------------------------------------------------------------+---------------+-------------+---------------+
| driver and pre-driver into the line, PRBS / 1010 (pJ/bit; bench txdrv) | 10.59 / 10.59 | 8.65 / 8.28 | 13.20 / 14.49 |
+------------------------------------------------------------------------+---------------+-------------+---------------+

.. end generated: energy

**The costliest data pattern.** A data bit's energy depends on its data. The table below runs the
transistor lane with other data in place of PRBS7, at the codes and over the energy window of the
PRBS7 run: a stretch of PRBS15 that holds its longest runs (15 ones, 14 zeros), 1010 repeated (a
transition every bit), and a 1 with 15 zeros repeated (the zeros' share near its most while the eye
can still be aligned).

.. generated: energy-pattern

Bench lane with each pattern in place of PRBS7 (``tobra/lane.py --pattern``; PRBS7 the CI bench, the others benches lane_PATTERN of ``benches/crossed/crossed.toml``, outside CI), transistors, schematic, front end extracted, runs of c16be37 (PRBS15 stretch), 0c998de (PRBS7), 89077f4 (1010) and dd20db2 (a 1 and 15 zeros) on branch wt-energy, whose decks and figures the lane bench of dd20db2 re-derives unchanged from their waveforms: the same lead, codes and energy window (38.25 to 82.25 ns). The PRBS15 stretch is prbs_gen's PRBS15 from its reset state, bits 32656 on, its runs of 15 ones and 14 zeros inside the window. In brackets: against PRBS7 at the same corner (pJ/bit, %).

+--------------------------------------------+-----------------------+-----------------------+----------------------+
| data bit, TX + RX (pJ/bit; limit 20 at tt) | tt                    | ss_hot                | ff_cold              |
+============================================+=======================+=======================+======================+
| PRBS7                                      | 12.68                 | 10.42                 | 15.73                |
+--------------------------------------------+-----------------------+-----------------------+----------------------+
| PRBS15 stretch                             | 12.87 (+0.19, +1.5%)  | 10.66 (+0.24, +2.3%)  | 15.74 (+0.01, +0.0%) |
+--------------------------------------------+-----------------------+-----------------------+----------------------+
| 1010 repeated                              | 12.97 (+0.29, +2.3%)  | 10.41 (-0.01, -0.1%)  | 16.64 (+0.90, +5.7%) |
+--------------------------------------------+-----------------------+-----------------------+----------------------+
| a 1, 15 zeros                              | 14.10 (+1.42, +11.2%) | 11.83 (+1.41, +13.6%) | 16.94 (+1.20, +7.7%) |
+--------------------------------------------+-----------------------+-----------------------+----------------------+

+----------------------------------------------------+--------------------+--------------------+---------------------+
| TX vdd / TX 0.25 V rail at 1.8 V / RX vdd (pJ/bit) | tt                 | ss_hot             | ff_cold             |
+====================================================+====================+====================+=====================+
| PRBS7                                              | 7.97 / 2.15 / 2.56 | 6.77 / 1.44 / 2.21 | 9.42 / 3.33 / 2.98  |
+----------------------------------------------------+--------------------+--------------------+---------------------+
| PRBS15 stretch                                     | 8.32 / 1.96 / 2.60 | 7.04 / 1.39 / 2.23 | 9.82 / 2.88 / 3.04  |
+----------------------------------------------------+--------------------+--------------------+---------------------+
| 1010 repeated                                      | 7.92 / 2.61 / 2.44 | 6.70 / 1.62 / 2.10 | 9.37 / 4.41 / 2.86  |
+----------------------------------------------------+--------------------+--------------------+---------------------+
| a 1, 15 zeros                                      | 9.42 / 1.90 / 2.79 | 8.00 / 1.48 / 2.35 | 11.04 / 2.59 / 3.30 |
+----------------------------------------------------+--------------------+--------------------+---------------------+

+---------------------------------+------+--------+---------+
| clock lane power (mW; reported) | tt   | ss_hot | ff_cold |
+=================================+======+========+=========+
| PRBS7                           | 23.0 | 18.3   | 29.9    |
+---------------------------------+------+--------+---------+
| PRBS15 stretch                  | 23.0 | 18.3   | 29.9    |
+---------------------------------+------+--------+---------+
| 1010 repeated                   | 23.0 | 18.3   | 29.9    |
+---------------------------------+------+--------+---------+
| a 1, 15 zeros                   | 23.0 | 18.3   | 29.8    |
+---------------------------------+------+--------+---------+

+---------------------------------------------------------------------+---------------------+---------------------+---------------------+
| energy window at the RX pad: bits, ones, transitions, runs of 1 / 0 | tt                  | ss_hot              | ff_cold             |
+=====================================================================+=====================+=====================+=====================+
| PRBS7                                                               | 87, 44, 43, 7 / 6   | 87, 44, 43, 7 / 6   | 87, 44, 43, 7 / 6   |
+---------------------------------------------------------------------+---------------------+---------------------+---------------------+
| PRBS15 stretch                                                      | 87, 33, 28, 15 / 14 | 87, 33, 28, 15 / 14 | 87, 33, 28, 15 / 14 |
+---------------------------------------------------------------------+---------------------+---------------------+---------------------+
| 1010 repeated                                                       | 87, 43, 86, 1 / 1   | 87, 43, 86, 1 / 1   | 87, 43, 86, 1 / 1   |
+---------------------------------------------------------------------+---------------------+---------------------+---------------------+
| a 1, 15 zeros                                                       | 87, 5, 10, 1 / 15   | 87, 5, 10, 1 / 15   | 87, 5, 10, 1 / 15   |
+---------------------------------------------------------------------+---------------------+---------------------+---------------------+

+---------------------------------------------------------------------+-----------------------+-----------------------+-----------------------+
| bits compared, in error; eye height (mV) / width (UI) at the RX pad | tt                    | ss_hot                | ff_cold               |
+=====================================================================+=======================+=======================+=======================+
| PRBS7                                                               | 128, 0; 137.3 / 0.979 | 128, 0; 132.4 / 0.963 | 128, 0; 129.9 / 0.988 |
+---------------------------------------------------------------------+-----------------------+-----------------------+-----------------------+
| PRBS15 stretch                                                      | 128, 0; 137.2 / 0.974 | 128, 0; 132.0 / 0.955 | 128, 0; 129.9 / 0.987 |
+---------------------------------------------------------------------+-----------------------+-----------------------+-----------------------+
| 1010 repeated                                                       | 128, 0; 138.1 / 0.989 | 128, 0; 134.3 / 0.979 | 128, 0; 132.0 / 0.994 |
+---------------------------------------------------------------------+-----------------------+-----------------------+-----------------------+
| a 1, 15 zeros                                                       | 128, 0; 139.9 / 0.980 | 128, 0; 134.7 / 0.966 | 128, 0; 131.7 / 0.993 |
+---------------------------------------------------------------------+-----------------------+-----------------------+-----------------------+

The PRBS15 stretch draws more than PRBS7 at every corner. The costliest pattern run: a 1, 15 zeros at tt (14.10 pJ/bit); a 1, 15 zeros at ss_hot (11.83 pJ/bit); a 1, 15 zeros at ff_cold (16.94 pJ/bit).

.. end generated: energy-pattern

The split by supply shows two costs that pull apart. Zeros cost vdd: with 82 zeros of the window's
87 bits in place of PRBS7's 43, the TX's vdd draws 1.44 / 1.24 / 1.62 pJ/bit more at tt / ss_hot /
ff_cold and the RX's 0.23 / 0.14 / 0.32 more; the drive of a 0 switches grs_driver's bg, tg and bl
(640 um of gate), that of a 1 only tl (110 um). Transitions cost the 0.25 V rail: 1010's 86 in
place of 43 add 0.46 / 0.18 / 1.08 pJ/bit there, with the TX's vdd 0.06-0.07 under PRBS7's. The
PRBS15 stretch has more zeros than PRBS7 (54) but fewer transitions (28), so it draws only 0.19 /
0.24 / 0.01 pJ/bit more. The costliest pattern run is the 1 with 15 zeros, at every corner:
**14.10 / 11.83 / 16.94 pJ/bit** (limit 20 at tt), its clock lane 23.0 / 18.3 / 29.8 mW, 0 bits
in error of 128 and an eye of 139.9 / 134.7 / 131.7 mV at the RX pad. A line held at 0 throughout
was not run (with no edge, the bench can't align its eye or compare its bits).

The drawn front end
-------------------

.. image:: img/rx_fe_layout.png

rx_term (398 um2), rx_ls (3333 um2) and the slicer (3932 um2, twice in each bit) are drawn by
Magic Tcl scripts on the kit's device generators (``layout/``), pass DRC (Magic's full rules and
the kit's KLayout deck) and LVS (netgen), and are simulated extracted in every bench above; the
front end's input return loss without the pad is 34.4 / 20.5 / 21.0 dB to 2 GHz at tt / ss_hot /
ff_cold (extracted, ``signoff/rx_fe.toml``, SIGNOFF PASS; clean-clone CI of e4a0fb5). The plot is
drawn by ``make layout-png`` from the GDS the scripts write.

The logic's implementation
--------------------------

The routed logic's figures (setup and hold slack at the slow and fast corners with a 5% derate,
router violations, area and power at tt) are **not measured yet**: the stock ORFS flow (``make
flow``, ``doc/flow.rst``) runs outside CI and has not closed. Its latest run (attempt 4, the logic
of f51cea4, build/flow/try4, ended in detailed routing) had 23,707 cells after synthesis (35,041
instances placed) and missed setup by 2.11 ns at the slow corner after global routing (hold -0.38
ns at the fast), with 19,521 violations after the detailed router's first iteration; it took
7,393 CPU s to where it was ended. ``tx_d_o``'s 0.9 ns from the ck250 fall to ser4 is not met by
any launch the logic can make at ss 1.60 V 100 C (``doc/flow.rst``): a finding for the TX
interface (``signoff/pending`` ``flow_setup_slack``, ``flow_hold_slack``,
``flow_route_violations`` and ``datasheet_flow``). The logic's self-checking bench (its listed miss: case c3's mask count,
``signoff/pending`` ``logic_c3_mask``):

.. generated: logic

Bench logic, clean-clone CI of fce047a (the RTL around the model with stated typical parameters; the reset test in Icarus): 0 failures in 26 cases, listed misses 1, unknown output bits after reset 0.

.. end generated: logic

What was run and what was not
-----------------------------

Run: the whole ``signoff run`` of both configurations in the clean-clone CI of fce047a (every
figure above, the training trace too), and the lane with four data patterns at tt, ss_hot and
ff_cold outside CI (the energy-pattern table, its runs named there).
Not run for this page: the logic's flow to its end (its attempt 4 is described above), any crossed corner beyond ``doc/crossed_corners.rst``,
and any long run that could show an error rate.
