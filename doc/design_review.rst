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
       ``pair_errors_rst_low``); the lane run. The model case and the 64-code sweep: not built yet.
   * - R2
     - The binary offset search never tests code 0, so an offset beyond range on that side ends at
       code 0 with no time-out; data on the line leaves wrong trims with no error.
     - blocks offset_timeout
     - Decisions at codes 0 and 63 first: both ends equal is OFFSET_TIMEOUT, neither saturated is
       LINE_ERROR; then the search.
     - The lane bench's trim search does the same with the line quiet and fails on either case.
       The logic (``train_seq``) and its model cases: not built yet.
   * - R3
     - Error-free windows repeat every UI: a range under 500 ps + w shows only cut windows and the
       centre of a cut window is up to 94 ps off.
     - costs margin
     - dly_line range >= 850 ps at ff_cold, step <= 28 ps at ss_hot; centre the widest whole window;
       a cut window only when none is whole, with a flag.
     - bench ``deskew`` at every corner (``range_ps``, ``step_max_ps``, non-monotonic steps).
       Window choice in the logic and the 8-skew model cases: not built yet.
   * - R4
     - Trim inside the slicer is divided by the front end's gain (3 to 5), so a fixed trim step
       leaves too little pad-referred range at high gain.
     - costs training yield
     - rx_ls gain set by a resistor ratio with a constant-gm bias; trim pad-referred range
       >= +-40 mV, step <= 2.5 mV.
     - benches ``rxls`` (gain) and ``slicer`` (pad-referred trim range and step). The offset bench
       over mismatch and the +-35 mV model case: not built yet.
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
     - bench ``txrl``: not built yet.
   * - R7
     - One bit's deskew sweep at a time, with flush words, takes 78 us.
     - blocked train_time
     - One PRBS7 checker per slicer, all bits swept together: ~12.5 us.
     - model ``train_time``: not built yet.
   * - R8
     - Characterisation at every corner in both model and lane benches, faults and the flow: over
       the 30 minute aim.
     - CI time
     - Short characterisation, one decision a search step in the offset bench, faults at short
       rows.
     - ``.ci/run`` prints the wall time of each part; README records the 8-core time. A 2-core
       run has not been timed yet.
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
     - Not built yet (``train_seq``, ``rx_gear``); pending row ``review_c2_marker_word``.
   * - C3
     - Even and odd slicers can each pick a different widest window (a few ps of skew apart), which
       leaves no overlap to centre.
     - blocks training at some skews
     - A code passes only if both slicers are error-free at it; take the widest whole window of the
       combined result and its centre.
     - Not built yet (``train_seq``); pending row ``review_c3_combined_window``.
   * - C4
     - The RX phases run ahead of the TX's: an RX started early reaches SLIP while the TX still
       sends PRBS7 and ends in SLIP_TIMEOUT on a good link.
     - blocks training
     - State the largest start skew between the two chiplets; start each RX phase at a fixed count
       with that skew as guard at both ends of its TX phase; train at both skew extremes.
     - Not built yet (``train_seq``, the logic bench); pending row ``review_c4_start_skew``.
   * - C5
     - With only vdd in the pre-driver, the bottom-plate switch sees 2.14 V gate to source at
       ff_cold on every 0 sent; no row measured it.
     - reliability
     - As R11: a lowered on-chip gate rail for those switches, and a row on the largest
       gate-oxide voltage.
     - bench ``txdrv`` (``vgox_max_v``), project row ``gate_oxide`` at every corner.

Changes to the plan made while building, not yet reviewed
---------------------------------------------------------

These changed the architecture during first light and have had no review of their own yet:

* Each data bit has its own TX divider pair beside its ser4 trees (the plan shared the TX
  dividers over the link); a shared 80 fF spine swapped the even and odd bits.
* ``deser_ld`` has ``rst`` and ``align`` ports (case C1's fix).
* ``grs_predrv`` makes the lowered gate rail ``vddl`` with a pfet_01v8_lvt diode drop, a bleed
  and an 18 pF MIM decoupling cap; only the bottom-plate-to-line switches use it.
* ``pad_esd`` clamps are gate-off MOS junctions instead of the kit's diode cells (pending row
  ``pad_esd_kit_diodes``).
