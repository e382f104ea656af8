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

RESULTS_TABLE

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
