# Tobra

Tobra is a ground-referenced signalling (GRS) die-to-die lane IP for SKY130 1.8 V: eight
single-ended data bits and a forwarded half-rate 1 GHz clock, 2 Gb/s per bit, each bit delivering a
16-bit word at 125 MHz, over a 12 mm, 50 ohm package line (4 dB at 1 GHz, 200 fF of pad and ESD at
each end) with no equaliser. The transmitter launches +-125 mV about ground from two flying MIM
capacitors in ping-pong, charged from a 0.25 V rail and switched top- or bottom-plate onto the line
through a series termination; the receiver terminates to ground, shifts the level up with a
common-gate stage against a replica, and slices on both edges of a per-bit deskewed copy of the
forwarded clock.

This is the first light of the lane: every block of one data bit and of the clock lane as first-cut
transistors, carrying PRBS7 through pads and channel. The logic (gearboxes, PRBS checkers, training
sequencer, registers), the real-number model and the drawn front end are not built yet; see
`signoff/pending`.

## Block diagram

```
 TX, one bit                                               RX, one bit
 word[15:0] -> tx_gear 16:8 (RTL, not built yet)
 d0 d2 d4 d6 -> ser4 (4:1) -> ev --+                        +-> slicer_e (CKd rise) -> deser4 -+
                                   +-> grs_predrv -> grs_driver -> pad_esd -> chan_12mm ->      |
 d1 d3 d5 d7 -> ser4 (4:1) -> od --+   (2:1 mux)   (2 MIM caps,   pad_esd -> rx_term, rx_ls ---+
 ck1g -> div2 -> ck500 -> div2 -> ck250           ping-pong, Rs)      (CG + replica) vo, vr    |
                                                                    +-> slicer_o (CKd fall) -> deser4 -+
                                                                    deser_ld: one load per 4 CKd  -> 8 bits
 Clock lane: 1010.. through the same grs_predrv, grs_driver, pad_esd, chan_12mm, rx_term, rx_ls
   -> clk_amp (AC-coupled, self-biased) -> spine -> dly_line (6-bit MOS-cap loads) -> CKd, CKdb
                                        -> clk_div (/2 /4 /8) -> ck500, ck250 (RX word side), ck125
```

Block ports and timing: `doc/interfaces.rst`. Plan and budgets: the specification and architecture
the project was given (cited, not copied). Review findings and their cover: `doc/design_review.rst`.
Design failures met, with cause and fix: `doc/failures.rst`.

## Results

Figures are from transistor (schematic) simulations with the kit's models and estimated wire loads:
no block is drawn yet. Every figure in the table comes from one `bash .ci/run` (its `signoff run
signoff/tobra.toml`) in a clean clone of commit e4cd053 on 2026-12-19: "lane" from the bench `lane`
(`tobra/lane.py`), the others from the block benches named. No figure here comes from a model: the model is not
built yet. ngspice's devices are silent in transient, so a bit count proves no error rate.

| row (limit) | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| PRBS7 bit errors, transistor lane (0) | **0 of 152** | 39 or more of 152 (unmet) | **0 of 152** | lane, schematic |
| eye height at the RX pad (>= 80 mV) | 143.7 mV | 138.3 mV | 137.6 mV | lane, schematic |
| eye width at the RX pad (>= 0.55 UI) | 0.977 UI | 0.964 UI | 0.984 UI | lane, schematic |
| data-bit energy, TX + RX, vgrs at 1.8 V (<= 20 pJ/bit at tt) | 9.00 pJ/bit | 7.82 pJ/bit | 10.57 pJ/bit | lane, schematic |
| clock-lane power (reported) | 16.3 mW | 14.2 mW | 20.1 mW | lane, schematic |
| TX launch at the TX pad, mid-UI | 143.7 mV | 126.3 mV | 156.2 mV | lane, schematic |
| CKd duty cycle at the slicers (project row, 50 +-3%) | 42.6% (unmet) | 34.2% (unmet) | 44.7% (unmet) | lane, schematic |
| RX pad return loss to 2 GHz (>= 14 dB) | 22.2 dB | 17.7 dB | 19.3 dB | bench rxrl, schematic |
| RX pad return loss to 3 GHz (stretch, >= 14 dB) | 18.9 dB | 15.7 dB | 17.8 dB | bench rxrl, schematic |
| deskew range, code 0 to 63 (>= 500 ps) | 1049 ps | 1220 ps | 909 ps | bench deskew, schematic |
| deskew step, largest (<= 30 ps) | 18.2 ps | 21.9 ps | 16.5 ps | bench deskew, schematic |
| largest gate-oxide voltage, pre-driver and driver (project row, <= 1.95 V) | 1.94 V | 1.85 V | 2.03 V (unmet) | bench txdrv, schematic |
| clk_amp duty error at +-24 mV pad offset (project row, <= 3%) | 1.06% | 2.38% | 0.39% | bench clkamp, schematic |
| slicer trim range, pad-referred (project row, >= 40 mV) | 53.9 mV | 62.6 mV | 46.4 mV | bench slicer, schematic |
| slicer trim step, pad-referred (project row, <= 2.5 mV) | 2.47 mV | 5.25 mV (unmet) | 1.89 mV | bench slicer, schematic |
| slicer decision, 1.5 mV at the pad (project row, <= 200 ps) | 475 ps (unmet) | 658 ps (unmet) | 349 ps (unmet) | bench slicer, schematic |
| deser4 + deser_ld pairing, reset in either half of CKd; words moved by drift (project rows, 0) | 0, 0; 0 | 0, 0; 0 | 0, 0; 0 | bench deser, schematic |
| channel loss at 1 GHz, ladder alone (4.0 +-0.2 dB) | 4.00 dB | 4.00 dB | 4.00 dB | bench chan, schematic |

Codes from the bench's own search: trim 29/29 and delay code 33 at tt, 29/30 and 32 at ss_hot,
28/28 and 24 at ff_cold. At ss_hot CKd is high for only 342 ps, so the even slicer is reset before
it decides (its bits are lost; the odd slicer's are right). The cause is not traced yet: clk_amp
alone, with a symmetric input, gives 49.6-52.4%, so the asymmetry arises before it, in the clock
lane's driver or front end (a suspect, not shown: the send-0 switch, gated from the lowered rail,
turns on more slowly than the send-1 switch). A duty-cycle corrector would remove it whatever its
source; see `signoff/pending`. At tt: the eye at the
RX pad is `doc/img/eye_rx_pad_tt.png` (from the same CI run), the channel's loss `doc/img/channel_loss.png` (`tobra.channel`,
ngspice .ac of the ladder). `make budget` prints the link budget (`tobra/budget.py`) beside the
driver bench's droop and mid-UI launch. Model rows, the logic, the flow, return loss of the driver,
the offset over mismatch and the drawn front end are not built yet; each stands in
`signoff/pending` with its reason, and so does every row above marked unmet.

CI (`.ci/run`) prints the wall time of each part. On 8 cores, in that clean clone: 1399 s (23.3
minutes) in all, of which `signoff run` 1357 s, the 116 tests 8 s and the Python packages 39 s; its
verdict was SIGNOFF OPEN. The lane bench takes about 17 minutes of one core at one corner (run
alone: trim search ~1.5, delay table ~2.5, phase scan ~4, lane run ~8), and the three corners run
side by side. A 2-core run has not been timed yet.

## Using it

Two commands do all set-up on a fresh machine of this kind (ngspice, `signoff` and the SKY130 kit
under `$PDK_ROOT` come with it; Python packages go into `build/venv`):

    make lane      # the transistor lane at the typical corner (CORNER=ss_hot or ff_cold for others)
    make check     # the tests and the whole sign-off; this is what .ci/run calls

`make sim BENCH=txdrv CORNER=ff_cold` runs one block bench at one corner.

`signoff` is a tool the project needs: it is the project's sign-off, installed on the machine, and
the project writes no check of its own for what it judges. `make check` runs `signoff run
signoff/tobra.toml` whole. Only a last line of **SIGNOFF PASS** is signed off; **SIGNOFF OPEN** means
that everything that failed stands in `signoff/pending`, the one list of what is not met yet.

## Where the codes come from

The lane bench (`tobra/lane.py`) finds its own codes for now: a trim search on each slicer with the
line quiet (both ends first, then a binary search on the majority of 16 decisions a step) and a
delay code from a short phase scan that puts CKd on the centre of the data eye at the slicer input.
The specification asks for codes that the logic found on the model; the logic and the model are not
built yet, and that row stands in `signoff/pending` as `lane_codes_from_logic`.

## Layout of the tree

| path | what |
|---|---|
| `spice/tx`, `spice/rx`, `spice/clk`, `spice/pkg` | one block a file, transistor subcircuits of kit devices (the channel: ideal R, L, C, it is the package) |
| `benches/` | block benches, plain ngspice decks run by `signoff sim` / `signoff run` |
| `tobra/` | Python: the lane bench, the link budget, the channel, eye and bit-compare measurements |
| `tests/` | pytest tests of the measurements, the channel and the budget; `tests/cases/` inputs the project wrote |
| `signoff/` | `tobra.toml` (cells, benches, the project's own rows), `tobra.limits.toml` (the locked limits, an equal copy), `pending` |
| `doc/` | interfaces, design review, failures, plots |
