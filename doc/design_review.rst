Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working concrete
cases by reading and arithmetic (no simulation). The findings R1-R11 changed the plan; a second
reading of the revised plan gave cases C1-C5. This table keeps, for each, the failing case, its
severity, the fix (or the reason for none) and the test or run that covers it. "Not built yet"
means the covering part comes with later work and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Each 1:4 deserialiser had its own divider and an unsynchronised reset: released while CKd is
       high, the odd half starts early and every even/odd pair is swapped; the capture into ck250
       moved across the deskew sweep.
     - blocks PRBS, training, mask
     - Both deser4 shift on CKd rise and share one load from ``deser_ld``, a CKd flop sampling ck250;
       the word changes 1.0-3.2 ns after each ck250 edge.
     - bench ``deser`` (reset released in each half of CKd: ``pair_errors_rst_high``,
       ``pair_errors_rst_low``); the lane run; logic bench cases ``rst_ckd_high``,
       ``rst_ckd_low`` and ``div_phases``; the model's deserialiser counts words changing outside
       1.0-3.2 ns (0 once trained; during the sweep with align low they reach ~3.5 ns: pending
       row ``deser_window_sweep``).
   * - R2
     - The binary offset search never tests code 0, so an offset beyond range on that side ends at
       code 0 with no time-out; data on the line leaves wrong trims with no error.
     - blocks offset_timeout
     - Decisions at codes 0 and 63 first: both ends equal is OFFSET_TIMEOUT, neither saturated is
       LINE_ERROR; then the search.
     - ``train_seq``; logic bench cases ``offset_high``, ``offset_low`` (OFFSET_TIMEOUT) and
       ``line_error``; model bench ``out_of_range_timeouts`` at every corner.
   * - R3
     - Error-free windows repeat every UI: a range under 500 ps + w shows only cut windows and the
       centre of a cut window is up to 94 ps off.
     - costs margin
     - dly_line range >= 850 ps at ff_cold, step <= 28 ps at ss_hot; centre the widest whole window;
       a cut window only when none is whole, with a flag.
     - bench ``deskew`` at every corner (``range_ps``, ``step_max_ps``, non-monotonic steps);
       ``train_seq`` takes the widest whole window; logic bench case ``skews`` (8 skews across a
       UI, trained, no mask violation); model bench ``mask_violations_trained``.
   * - R4
     - Trim inside the slicer is divided by the front end's gain (3 to 5), so a fixed trim step
       leaves too little pad-referred range at high gain.
     - costs training yield
     - rx_ls gain set by a resistor ratio with a constant-gm bias; trim pad-referred range
       >= +-40 mV, step <= 2.5 mV.
     - benches ``rxls`` (gain) and ``slicer`` (pad-referred trim range and step, every corner);
       the model bench prints the trim's reach on the quiet line (``trim_reach_pos_mv``,
       ``trim_reach_neg_mv``). The offset bench over mismatch: not built yet (``residual_offset``).
   * - R5
     - The clock lane's front end is never trimmed: a 24 mV offset moves rise and fall 26 ps apart.
     - costs timing margin
     - clk_amp AC-coupled (kit MIM + res_high_po) into self-biased inverters.
     - bench ``clkamp`` with +-24 mV pad-referred offset (``duty_err_pct``); the lane prints the
       CKd duty cycle at the slicers (``ckd_duty_pct``).
   * - R6
     - With frozen switches the flying cap is in series with the output: the .ac return loss is
       meaningless below 159 MHz.
     - blocked tx return loss
     - Measure the running driver's high and low states by a small-signal perturbation in
       transient; print the frozen curve labelled as such.
     - bench ``txrl`` at every corner (``rl_high_db``, ``rl_low_db``, rows
       ``tx_return_loss_high`` / ``_low``); the frozen-switch .ac curve printed, labelled so.
   * - R7
     - One bit's deskew sweep at a time, with flush words, takes 78 us.
     - blocked train_time
     - One PRBS7 checker per slicer, all bits swept together: ~12.5 us.
     - model bench ``train_time_us`` at every corner (16.4 us, model).
   * - R8
     - Characterisation at every corner in both model and lane benches, faults and the flow: over
       the 30 minute aim.
     - CI time
     - Short characterisation, one decision a search step in the offset bench, faults at short
       rows.
     - ``.ci/run`` prints the wall time of each part and ``times`` at the end; README records
       the 8-core time (1887 s, clean clone of a37e80f) and its CPU, 140.4 CPU-minutes against
       the 150 budget: one decision a step for the offset search's later trials (10.7 CPU s a
       seed), the model fault aimed at its row at tt alone, and a 20 ns lead and 19 words in
       the lane (158.2 at a81e9ab before these). The characterisation takes 250-339 CPU s a
       corner, over the plan's 60 (pending row ``model_char_cpu``). A 2-core run has not been
       timed yet.
   * - R9
     - res_high_po spreads +20.6/-17.3% with heads +-12.5%: termination +18/-16%; at ss_hot the
       launch is ~95 mV mid-UI.
     - costs margin
     - Budget the spread; RX pad capacitance <= 330 fF; worst launch +-95 mV.
     - bench ``rxrl`` at every corner (2 and 3 GHz); the lane prints the TX launch
       (``tx_launch_mv``) at each corner it runs.
   * - R10
     - The droop was written as 17 mV for 30 pF; it is 42 mV (17%).
     - cosmetic
     - Numbers corrected; charge path <= 6 ohm at tt.
     - ``tobra/budget.py`` prints its droop and mid-UI launch beside bench ``txdrv``'s.
   * - R11
     - The bottom-plate drive switch has its source at -0.26 V and its gate at 1.89 V at ff_cold:
       2.15 V across thin oxide.
     - reliability
     - The bottom-plate switches' gates come from an on-chip rail about 0.25 V below vdd, made in
       ``grs_predrv``.
     - bench ``txdrv`` prints ``vgox_max_v``; the project's row ``gate_oxide`` holds it to 1.95 V
       at every corner.
   * - C1
     - deser_ld kept resampling ck250: a 10 ps drift of CKd across the ck250 edge after training
       moves ld by 1 ns and shifts every word by two bits, with a centred eye.
     - blocks data after drift
     - ``deser_ld`` takes its divide-by-4 phase from ck250 only while ``align`` is high (training),
       then runs free and holds it.
     - bench ``deser``: ``drift_word_moves`` with CKd moved across the ck250 edge after align;
       project row ``deser_drift``.
   * - C2
     - A training word that repeats every 16 bits lets two bits match at slips one word apart; the
       link reports TRAINED and delivers words mixed from two TX cycles.
     - silent data corruption
     - After the training words, one marker word on all eight bits; early bits wait one word so the
       markers line up; data compared across all eight bits at every divider phase.
     - ``tx_sched``, ``rx_gear`` and ``train_seq``; logic bench cases ``marker`` (bits a word
       apart get the word delay), ``marker_timeout`` and ``div_phases``.
   * - C3
     - Even and odd slicers can each pick a different widest window (a few ps of skew apart), which
       leaves no overlap to centre.
     - blocks training at some skews
     - A code passes only if both slicers are error-free at it; take the widest whole window of the
       combined result and its centre.
     - ``train_seq``; logic bench case ``c3`` (the odd slicer sampling 150 ps late moves the
       code by half of it) and the planted fault ``tests/faults/logic_c3_one_slicer.patch``.
   * - C4
     - The RX phases run ahead of the TX's: an RX started early reaches SLIP while the TX still
       sends PRBS7 and ends in SLIP_TIMEOUT on a good link.
     - blocks training
     - State the largest start skew between the two chiplets; start each RX phase at a fixed count
       with that skew as guard at both ends of its TX phase; train at both skew extremes.
     - ``train_seq`` (S = 64 words, 512 ns; guard S + 4 words); logic bench cases
       ``start_skew_plus`` and ``start_skew_minus``.
   * - C5
     - With only vdd in the pre-driver, the bottom-plate switch sees 2.14 V gate to source at
       ff_cold on every 0 sent; no row measured it.
     - reliability
     - As R11: a lowered on-chip gate rail for those switches, and a row on the largest
       gate-oxide voltage.
     - bench ``txdrv`` (``vgox_max_v``), project row ``gate_oxide`` at every corner.

Review of the first transistor lane (D1-D9)
--------------------------------------------

After the first lane landed its netlists, benches and waveforms were read with short runs of single
blocks. Figures below are schematic unless marked model; each names the bench that gave it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - CKd duty 42.6 / 34.2 / 44.7% in the lane; the even slicer's bits lost at ss_hot:
       clk_amp's self-bias settled with a ~180 ns time constant while the lane measured within
       ~100 ns.
     - blocks prbs_errors at ss_hot
     - clk_amp has a fast-settle switch across its feedback resistor, closed by the logic's
       SETTLE (``settle`` port); the lane starts its clock lane as the product does, with a 20 ns
       lead (the clkamp bench's settle_min) with settle high and the data driver idle.
     - lane ``ckd_duty_pct`` (row ``lane_ckd_duty``) at every corner; bench ``clkamp`` duty
       against time and ``settle_min_ns``; crossed corners.
   * - D2
     - The slicer decided 1.5 mV at the pad in 475 ps at tt (658 at ss_hot) against 200 ps.
     - blocks slicer_decision
     - The trim moved off the integrating nodes; tail and latch sized for speed; see
       doc/failures.rst for the attempts.
     - bench ``slicer`` (``tdec_ps``, ``trim_range_mv``, ``trim_step_max_mv``) at every corner,
       now on the drawn slicer, extracted. Reopened by the drawing: it decides in 233.1 /
       307.6 / 177.3 ps extracted at tt / ss_hot / ff_cold (clean-clone CI of e4a0fb5) with
       5.6-5.8 fF of drawn wiring on xo, xr, so and sr against the 0.8 fF estimated, its clock
       load held at 16 um of gate; open (pending ``slicer_decision``, ten attempts).
   * - D3
     - Gate oxide 2.03 V at ff_cold in grs_predrv; the pad clamp pfet outside the figure.
     - reliability
     - The figure covers every thin-oxide device of the TX and RX pad paths; thick-oxide
       (g5v0d10v5) pad clamps; the pre-driver's logic on a rail held ~0.1 V under vdd.
     - bench ``txdrv``: ``vgox_max_v`` (row ``gate_oxide``, 1.858 / 1.764 / 1.947 V) and
       ``vgox_thick_max_v`` (row ``gate_oxide_thick``) at every corner.
   * - D4
     - Generators wrote block netlists and a 926-line bench.
     - style
     - The committed netlists are the sources, repeated cells as subcircuits in each block's
       file; benches are plain decks; the lane's top level is spice/lane/lane.spice; tools/gen
       writes only bench data (PRBS stimuli), committed with it.
     - the tree; ``tests/test_generated.py`` checks the bench data against its generator.
   * - D5
     - The RX pad eye sits off the quiet line where the trim is taken.
     - costs margin
     - A line of its own in the link budget: the eye centre against the quiet level, an offset
       after trim.
     - lane ``eye_centre_mv`` and ``pad_quiet_mv``; ``make budget LANE_LOG=...``
       (``tobra/budget.py --lane-log``).
   * - D6
     - The eye width was taken at zero height only.
     - costs margin unseen
     - The lane also prints the width of an 80 mV mask at the pad.
     - lane ``eye_mask_width_ui`` at every corner (``tobra.eye.eye`` ``mask_v``, tested on a
       known-answer eye).
   * - D7
     - txdrv loaded the driver with 50 ohm.
     - figures at the wrong load
     - txdrv loads the driver with the wire, pad, chan_12mm, far pad, rx_term and rx_ls.
     - bench ``txdrv`` rows at every corner.
   * - D8
     - chan_12mm's tan(delta) 0.2 and R_dc 32.8 ohm stood for no trace.
     - realism of the channel
     - A stated 2 um copper fine-line trace treated as a slab, tan(delta) 0.01, width solved for
       4.00 dB at 1 GHz (1.82 um, R_dc 56.6 ohm).
     - bench ``chan`` and ``tests/test_channel.py`` (pulse against FFT kept).
   * - D9
     - The trim search used a bench CKd and the delay table an ideal clock.
     - costs margin
     - The model's clock path is characterised from the lane's own clock lane (grs_tx, chan,
       grs_rx, clk_amp, spine, dly_line); the codes come from the logic on the model.
     - ``tobra.characterise`` (clock deck) in the model and lane benches; lane
       ``trim_even_code``, ``trim_odd_code``, ``delay_code`` from the RTL.

Review of the revised plan (E1-E5)
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - "Stable 1.0-3.2 ns after each ck250 edge", built as written, captures inside the change
       window.
     - blocks prbs_errors
     - rx_gear captures on the ck250 rise after the 1.0-3.2 ns change window.
     - logic bench (every case runs through rx_gear); the lane's bit compare samples on the RX
       ck250 rise; the model counts words changing outside the window.
   * - E2
     - An 80 mV x 0.55 UI mask about the slicer's threshold can't pass at the worst corner.
     - blocks mask_trained
     - The model's mask is what the slicer needs, derived in model/slicer.sv: +-20 mV
       pad-referred and +-0.15 UI about the sampling instant.
     - model bench ``mask_violations_trained`` (0) and ``mask_violations_skewed`` at every
       corner.
   * - E3
     - A mask judged at the sampling instant can't see its right half and extrapolates its left
       half past an event.
     - blocks mask_skewed
     - Judged late, at the sampling instant plus half the mask, from the net's present and
       previous segments.
     - model self-test with early and late skews (-170 and +170 ps: violations at both, none at
       0); model bench ``mask_violations_skewed``.
   * - E4
     - An average of CKd against CKdb can't see the delay between their rising edges.
     - costs margin
     - CKd rise to CKdb rise held at 500 +-15 ps at every corner and code.
     - lane ``ckd_spacing_ps`` and ``ckd_spacing_err_max_ps``; bench ``deskew`` spacing over
       the codes; the model takes the spacing from the characterisation (``ck_spacing_s``).
   * - E5
     - One launch level in the model puts its eye centre on the trim point where the
       transistors' sits off it.
     - costs margin
     - Two launch levels and the pad's data-mode and quiet-line levels in the model.
     - lane ``eye_centre_mv`` beside ``model_eye_centre_mv``.

Changes to the plan made while building
---------------------------------------

These changed the architecture during first light; the review below (F1-F5, G1) read them:

* Each data bit has its own TX divider pair beside its ser4 trees (the plan shared the TX
  dividers over the link); a shared 80 fF spine swapped the even and odd bits.
* ``deser_ld`` has ``rst`` and ``align`` ports (case C1's fix).
* ``grs_predrv`` makes the lowered gate rail ``vddl`` for the bottom-plate-to-line switches alone:
  first a pfet_01v8_lvt diode drop with a bleed, since the crossed corners a res_high_po divider
  at 0.85 vdd (a lvt drop left 1.10-1.19 V at ss, 1.71 V, -40 C, and the bl switch sent no 0
  there); both with an 18 pF MIM decoupling cap.
* ``pad_esd`` clamps are gate-off thick-oxide (g5v0d10v5) MOS junctions instead of the kit's
  diode cells (pending row ``pad_esd_kit_diodes``).
* DESKEW judges each code in two halves with both slicers' thresholds moved first above, then
  below, their trimmed codes (a self-synchronising checker at the trimmed threshold passed every
  code on the typical model, doc/failures.rst). Built first with a move of 24 codes (~40 mV at
  the pad at tt) and 22 words a code; since F1 below, a move in pad mV (24 mV, 12 codes at the
  stated trim step), 14 words a code, and a second sweep at half the move: ~20 us to TRAINED
  where the plan had ~12.5 us plus 8 S.
* The stated start skew S is 64 words (512 ns), with S + 4 words of guard a phase.
* The slicer is a static preamplifier carrying the 6-bit trim on a pair of its own, in front of
  a trim-free StrongARM core (the plan: trim inside the StrongARM, off its integrating nodes).
* ``grs_predrv``'s logic runs from an internal rail held ~0.1 V under vdd (40 ohm series,
  0.82 kohm bleed), its last inverters on vdd and vddl: ~2.5 pJ/bit more at tt for the 1.95 V
  oxide limit at ff_cold.
* clk_amp's coupling capacitor is 0.25 pF (the plan: ~2 MHz, 1 us SETTLE); with the fast-settle
  path 20 ns of SETTLE is enough at every corner.
* The channel stands for a 2 um fine-line trace (R_dc 56.6 ohm, tan(delta) 0.01), which the 4 dB
  at 1 GHz of the specification needs over 12 mm.
* The model takes the sampling instant in pad time and reads its front-end net 1/(2 pi f_fe)
  later; its parameter table adds ``ck_amp_s`` and ``ck_div_s`` (doc/interfaces.rst).

Review of the changes made while building (F1-F5, G1)
------------------------------------------------------

One reviewer with no part in them read the changes above, the RTL, the README, the pending list
and the failure notes (F1-F5), and the logic bench's case logs of the last CI (G1); the review's
own runs found the characterisation's stop off the corners (the row "(run)"). Each row gives its
fix and what covers it. The logic's figures come from the logic bench (RTL around the model at the
typical parameters of ``model/params_typ.txt``: model figures) of commit a76a002, and for the
failing cases from the tree before it; eye heights are at the RX pad, judged as the model bench
judges the model's eye (typical eye 145.9 mV). The other rows name their benches.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - DESKEW judged each code with both slicers' thresholds moved 24 trim codes (``DefDskOfs``,
       +36.4 / -39.2 mV at the pad at tt, ~+-42 mV at ff_cold): an eye at the specification's
       80 mV leaves no code passing and training ends in DESKEW_TIMEOUT on a link that meets the
       eye rows. On the logic bench's model at tt with the launch scaled down: no window at an
       eye of 79 mV, windows of ~29 codes at 95 mV.
     - no training margin at the eye limit
     - The move is asked in pad mV (register 0x08, 24 mV, taken as at most 25) and turned into
       trim codes with the trim's step (register 0x09, 1906 uV a code: the slicer's two ends at
       tt in the model bench's characterisation, (82.6 + 37.5) mV / 63): floor(24 / 1.906) = 12
       codes, ~22 mV where OFFSET's codes fall at tt and ~24 mV at ff_cold (estimated from the
       slicer bench's trim range, 59.8 against 55.6 mV). A sweep that leaves a bit with no window
       sweeps once more, all bits, at half the codes (STATUS[31:24] flags the bits whose window
       comes from it). The move stays near its 25 mV ceiling because the crossing bands narrow
       with it: 1-2 codes wide on the typical model at 12 codes; at 10 codes case ``c3`` lost a
       band between two codes and trained a 2-code gap (SLIP_TIMEOUT). A run of passing codes
       longer than 42 codes (over one UI at every corner's delay step) is no window: it would
       join two windows across a missed band. To fit both sweeps each code is judged on 14 words
       (8 checked, 64 decisions a slicer) where it had 22: TX PRBS7 2008 words, reset to trained
       20.0 us at tt (logic bench case ``train``; 16.4 us before).
     - logic bench cases ``eye_limit`` (85 mV: trained on the first sweep, 0 mask violations
       and 0 words in error over 400 words), ``eye_retry`` (30 mV: trained on the second sweep,
       0 words in error; the mask is not asked of an eye under its 40 mV), ``eye_too_small``
       (14 mV: DESKEW_TIMEOUT after both sweeps, never TRAINED) and ``deskew_no_move`` (a move
       of 0 mV, every code passing: DESKEW_TIMEOUT); the bench measures each scaled eye on the
       model before it runs (within 1 mV of its target). Model bench at tt (schematic
       parameters, commit a76a002): trained in 20.065 us, 0 mask violations trained, 2361 at
       the injected skews.
   * - F4
     - The registers, train_seq's time-outs and this chiplet's TX start ran on the forwarded
       clock: with none (partner in reset, a clock lane that stops) nothing times out, the
       registers can't be read and this side's TX never starts.
     - no time-out, no diagnosis; bring-up hangs
     - The register block, the start of this side's schedule and a watchdog on the forwarded
       clock (``clock_watch``) run on the local TX ck125. The receiver's word count toggles a
       presence bit; the watchdog counts its changes: fewer than 4 since the start, or none in
       the last 8 words, at the end of SETTLE, or 8 words without one later, is NO_CLOCK (state
       13), held until the next start and passed to the receiver, which ends in NO_CLOCK from any
       phase after SETTLE once its clock runs again. Every crossing goes through two flops
       (``sync_bit``) or a toggle handshake whose data is held steady (``sync_bundle``): the
       start with the schedule, the run-time controls, the receiver's status and counts.
     - logic bench cases ``no_clock`` (no forwarded clock: STATUS reads NO_CLOCK 125 words
       after the start, the end of SETTLE; registers read and written; this side's TX leaves
       IDLE) and ``clock_stops`` (the clock stopped during DESKEW: STATUS NO_CLOCK 0.13 us later;
       2 us on, the clock back, the receiver ends in NO_CLOCK; never TRAINED); every other case
       trains with both buses on their TX clocks; ``verilator --lint-only -Wall`` and the Icarus
       reset test (0 unknown output bits).
   * - G1
     - lane_model's cross-checks (assertion counts against plain counts, the cover property's
       count of trained decisions) are ``$fatal`` calls in a final block, after ``$finish``, and
       Verilator then exits 0. The logic bench's binary was built without ``--coverage-user``, so
       "the cover property counted 0 trained decisions" was printed in 15 of 22 case logs and
       every case passed (reproduced on this tree before the fix: 15 of 20 case logs).
     - a check that can't fail
     - The logic bench is built with the model's flags (``--assert --coverage-user``, as
       ``MODEL_VL``); ``tb_logic`` makes the model's cross-checks as checks of every case before
       ``$finish`` (``model_assertion_counts``, ``model_cover_count``,
       ``model_kept_segments``), as ``tb_link`` already did; ``tobra/logic_bench.py`` and
       ``tobra/model_bench.py`` fail a run whose output holds a ``%Fatal`` or ``%Error`` line,
       whatever its verdict and exit status.
     - ``tests/test_logic_bench.py`` (``tests/cases/logic_case_fatal.log``, a passing case with
       the last CI's ``%Fatal`` line, fails; an ``%Error`` line likewise),
       ``tests/test_model_bench.py`` (a harness that prints ``%Fatal`` and exits 0 fails); the
       logic bench: no ``%Fatal`` in its 26 case logs, cover and plain counts equal.
   * - F2
     - The channel's loss is nearly flat (3.89 dB at DC, 4.00 at 1 GHz, 4.23 at 2 GHz): 4 dB in
       12 mm needs a resistive fine line, so the budget's ISI line (30-35 mV) is never exercised.
     - margin unproven on a steeper channel
     - The lane keeps ``chan_12mm``. The model bench also fits ``spice/pkg/chan_stress.spice``
       (the first ladder's split: 15 ohm of skin at 1 GHz, tan(delta) 0.2, R_dc the rest;
       2.46 / 4.00 / 5.06 dB at DC / 1 / 2 GHz), trains the RTL on it and reads its RX pad eye
       beside the lane channel's. Model bench (model, schematic parameters): trained at tt,
       ss_hot and ff_cold; eye 145.5 / 140.4 / 139.6 mV and 0.990 / 0.989 / 0.990 UI against
       143.9 / 139.1 / 140.0 mV and 1.000 UI on ``chan_12mm``. The steeper line adds 10-12 mV of
       ISI (arithmetic on the fitted pad responses), not ~30, and its 1.4 dB less loss at DC gives
       the main cursor 12-18 mV more.
     - model bench rows ``stress_eye_height``, ``stress_eye_width``, ``stress_trained`` and
       ``lane_channel_model_eye_height`` / ``_width`` (reported, no bound);
       ``tests/test_channel.py`` (the deck's loss at 1 GHz and its rise to 2 GHz),
       ``tests/test_model_bench.py`` (its parameters and figures; a missing figure fails)
   * - F3
     - Each TX divider pair left an asynchronous reset (div2 toggles on the first ck rise after
       release): a release within ~30 ps of a ck1g rise starts some pairs a period late. Bench
       ``txrst`` without ``rst_sync`` (a scratch run at tt): releases 760-784 ps after a ck1g rise
       left the far bit's ck250 0.98 ns after the near bit's; 2 of 32 words out of place at the
       770 ps step.
     - blocks training or data on some resets
     - ``rst_sync`` (``spice/tx/rst_sync.spice``): three flip-flops on the ck1g rise, reset at
       once and released 2-3 ck1g periods later, so the release reaches every divider
       0.24-0.40 ns after one rise. The logic's TX word clocks are bit 0's ck250 and a div2 of
       it, with no divider pair of their own.
     - bench ``txrst`` (two bits at either end of the reset line, tx_gear's words launched on
       bit 0's ck250 fall, eight release phases across one ck1g period): rows
       ``tx_reset_release`` (0 words out of place) and ``tx_reset_margin`` (release at least
       150 ps from any ck1g rise, which an unsynchronised release misses at every corner)
   * - F5
     - CI used 140.4 of its 150 CPU-minutes before the logic's flow, the drawn slicer's
       extracted runs and the last fault; the characterisation takes 245 / 192 / 235 CPU-s at
       tt / ss_hot / ff_cold (model bench, commit a320c11) against the plan's 60 (review's ask:
       90) and runs in both the model and the lane benches.
     - CI budget
     - Partly met. The characterisation runs once a corner: the model bench reads what the lane
       bench simulated on the same inputs (build/char/, keyed by a hash of every input). The
       clock deck runs in two parts (the clock lane, then data_rx on its played-back spine),
       tap passes at 10 ps, one threshold pass less, and deser4, deser_ld and rst_sync write
       their sizes as numbers (ngspice then keeps one model bin a device): 294.9 / 229.2 /
       241.0 CPU-s at tt / ss_hot / ff_cold (clean-clone CI of 2eac7a2), every model row kept;
       CI 142.7 CPU-minutes on 8 cores, 136.1 on 2. Since (e736291): dly_line's table on the
       bare line and the loaded code-0 delay and spacing from data_rx over the final slot's last
       few ns, the driver deck without its static slicers, both slicers' threshold levels
       pooled at one code: 158.9 / 128.8 / 166.0 CPU-s beside a run of a2f8f59 that printed
       249.9 / 193.0 / 282.4 (model bench, load average 7-8 on 8 cores), every model row kept.
       Not met: 90 CPU-s a corner and CI under 130 CPU-minutes (six attempts,
       ``signoff/pending`` ``model_char_cpu``). Bench ``txrst`` one word a
       release phase (132 / 117 / 153 CPU-s, still failing without ``rst_sync``).
     - ``.ci/run``'s ``times``; the model bench's ``char_cpu_*`` lines; tests of the shared
       characterisation (one simulation for two benches, other inputs simulate again, a failed
       run stores nothing, a garbled entry fails); ``signoff/pending`` ``model_char_cpu``
   * - (run)
     - The characterisation stopped at an operating point inside the specification's ranges that
       is none of the three corners ("tap: the sampling instant is outside the stepped span"):
       its searches were sized on the three corners.
     - blocks the model and lane benches off the corners
     - The threshold, tap and clock-table searches widen until they bracket their answer, at
       most 4 / 2 / 2 times (``THR_MAX_WIDEN``, ``TAP_MAX_WIDEN``, ``CK_MAX_WIDEN``), then fail.
     - ``tests/test_characterise.py`` (a widening found; a search that never brackets fails);
       the model bench at the five crossed corners (``doc/crossed_corners.rst``, fifth run)
