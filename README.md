# Tobra

Tobra is a ground-referenced signalling (GRS) die-to-die lane IP for SKY130 1.8 V: eight
single-ended data bits and a forwarded half-rate 1 GHz clock, 2 Gb/s per bit, each bit delivering a
16-bit word at 125 MHz, over a 12 mm, 50 ohm package line (4 dB at 1 GHz, 200 fF of pad and ESD at
each end) with no equaliser. The transmitter launches +-125 mV about ground from two flying MIM
capacitors in ping-pong, charged from a 0.25 V rail and switched top- or bottom-plate onto the line
through a series termination; the receiver terminates to ground, shifts the level up with a
common-gate stage against a replica, and slices on both edges of a per-bit deskewed copy of the
forwarded clock.

The lane trains itself. The logic (`rtl/`: gearboxes, PRBS generators and sixteen checkers, the
training sequencer, registers) trains the link on an event-driven real-number model of the analog
(`model/`), whose parameters come from short transistor runs of the lane's own blocks at the
corner; the transistor lane then carries PRBS7 through pads and channel on the trim and delay codes
that the logic found, at every corner. The receiver front end is drawn: the termination, the
level shifter with its replica and the slicer with its trim (`layout/`, Magic Tcl on the kit's
device generators) pass DRC and LVS, and every bench simulates all three extracted (the slicer
twice in each bit). The residual offset over 30 mismatch seeds is taken after the logic's trim
search, on the extracted front end. The logic goes through the stock OpenROAD flow (`make flow`,
outside CI) but has not closed: after global routing it misses setup by 2.1 ns at the slow corner,
and one run costs over two CPU-hours; see `signoff/pending` and `doc/flow.rst`. What a system designer integrates from is the datasheet, `doc/datasheet.rst`
(pins, conditions, the link budget against simulation, return loss, eyes, the model's bathtub,
energy, registers and training; `make datasheet RUN=... LABEL=...` redraws its plots and tables
from a signoff run folder).

## Block diagram

```
 TX, one bit                                               RX, one bit
 word[15:0] -> tx_gear 16:8 (RTL)
 d0 d2 d4 d6 -> ser4 (4:1) -> ev --+                        +-> slicer_e (CKd rise) -> deser4 -+
                                   +-> grs_predrv -> grs_driver -> pad_esd -> chan_12mm ->      |
 d1 d3 d5 d7 -> ser4 (4:1) -> od --+   (2:1 mux)   (2 MIM caps,   pad_esd -> rx_term, rx_ls ---+
 ck1g -> div2 -> ck500 -> div2 -> ck250           ping-pong, Rs)      (CG + replica) vo, vr    |
 rst_tx -> rst_sync (3 flops on ck1g) -> every bit's div2 pair; bit 0's ck250 clocks tx_gear
                                                                    +-> slicer_o (CKdb rise) -> deser4 -+
                  slicer: static preamp with the 6-bit trim, StrongARM, SR latch
                                                                    deser_ld: one load per 4 CKd  -> 8 bits
                                                     -> rx_gear 8:16 (RTL, slip, word delay) -> word
 Clock lane: 1010.. through the same grs_predrv, grs_driver, pad_esd, chan_12mm, rx_term, rx_ls
   -> clk_amp (AC-coupled, self-biased, fast-settle on SETTLE) -> spine -> dly_line (6-bit MOS-cap
      loads) -> CKd, CKdb;  -> clk_div (/2 /4 /8) -> ck500, ck250 (RX word side), ck125
 RTL (tobra_logic): prbs_gen, tx_sched, tx_gear | rx_gear, prbs_chk x16, train_seq, regs
   training: SETTLE -> OFFSET (both trim ends, then binary) -> DESKEW (all bits, both slicers,
             thresholds moved +-24 mV at the pad; a second sweep at half the move)
             -> ALIGN -> SLIP -> MARKER -> TRAINED; each phase with its time-out
   registers, TX start and the clock watchdog on the local TX ck125; no forwarded clock -> NO_CLOCK
```

Block ports and timing: `doc/interfaces.rst`. Plan and budgets: the specification and architecture
the project was given (cited, not copied). Review findings and their cover: `doc/design_review.rst`.
Design failures met, with cause and fix: `doc/failures.rst`.

## Results

Every figure below comes from the clean-clone CI run of commit fce047a recorded below
(2026-12-21, 6 cores; `signoff run` of `signoff/tobra.toml` and of `signoff/rx_fe.toml`): "lane" from the
bench `lane` (`tobra/lane.py`), "model" from the bench `model` (`tobra/model_bench.py`: the RTL on
the real-number model, its parameters characterised from the transistors at that corner), "logic"
from the bench `logic`, the others from the block benches named. The front end (rx_term, rx_ls and
both slicers) is simulated from its drawn layouts, extracted (capacitance only), in every bench;
every other block is on its schematic with the kit's models and estimated wire loads, so signoff
tags such figures "schematic" and the table says "schematic, front end extracted" where the front
end is in the bench. ngspice's devices are silent in transient, so a bit count proves no error
rate; the model's margin is an estimate with the noise and jitter it states.

| row (limit) | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| PRBS7 bit errors on the logic's codes (0) | **0 of 128** | **0 of 128** | **0 of 128** | lane, schematic, front end extracted |
| eye height at the RX pad (>= 80 mV) | 137.3 mV | 132.4 mV | 129.9 mV | lane, schematic, front end extracted |
| eye width at the RX pad (>= 0.55 UI) | 0.979 UI | 0.963 UI | 0.988 UI | lane, schematic, front end extracted |
| width of an 80 mV mask at the RX pad (project figure, D6) | 0.889 UI | 0.844 UI | 0.883 UI | lane, schematic, front end extracted |
| eye centre against the quiet line (D5) | +1.9 mV | +2.5 mV | +1.6 mV | lane, schematic, front end extracted |
| the same, model (E5) | +0.6 mV | +0.9 mV | +0.4 mV | lane, model |
| model against transistors, eye height (<= 20%) | 4.7% | 5.2% | 7.4% | lane, model and transistors |
| model against transistors, eye width (<= 20%) | 2.1% | 3.9% | 1.2% | lane, model and transistors |
| data-bit energy, TX + RX, vgrs at 1.8 V (<= 20 pJ/bit at tt) | **12.7 pJ/bit** | 10.5 pJ/bit | 15.8 pJ/bit | lane, schematic, front end extracted |
| the same, costliest pattern found (a 1 and 15 zeros repeated; reported) | 14.1 pJ/bit | 11.8 pJ/bit | 16.9 pJ/bit | lane with that pattern, outside CI (commit dd20db2), schematic, front end extracted |
| clock-lane power (reported) | 23.0 mW | 18.3 mW | 29.9 mW | lane, schematic, front end extracted |
| CKd duty at the slicers (project row, 50 +-3%) | 50.1% | 50.4% | 49.6% | lane, schematic, front end extracted |
| CKd rise to CKdb rise, worst (project row, 500 +-15 ps, E4) | 17.3 ps off (unmet) | 20.7 ps off (unmet) | 7.0 ps off | lane, schematic, front end extracted |
| trim codes even / odd, delay code (bit 0, from the logic) | 29 / 29, 37 | 29 / 29, 37 | 28 / 28, 28 | lane, model |
| reset to trained (<= 40 us) | 20.07 us | 20.07 us | 20.07 us | model |
| mask violations after deskew (0; mask +-20 mV, +-0.15 UI) | 0 | 0 | 0 | model |
| mask violations at injected skews before deskew (>= 1) | 1518 | 1729 | 1478 | model |
| offset beyond trim range ends in OFFSET_TIMEOUT (>= 1) | 1 | 1 | 1 | model |
| timing margin at 1e-12 (stretch, >= 0.2 UI) | 0.859 UI | 0.828 UI | 0.875 UI | model (0.15 / 0.18 / 0.12 mV front-end noise at the slicer input, 2 ps jitter to 8 sigma) |
| stress channel (4.0 dB at 1 GHz, loss rising): eye height / width, trained (reported, F2) | 145.6 mV / 0.990 UI, yes | 141.1 mV / 0.989 UI, yes | 139.3 mV / 0.990 UI, yes | model |
| the lane's channel in the same eye case (reported) | 143.8 mV / 1.000 UI | 139.3 mV / 1.000 UI | 139.5 mV / 1.000 UI | model |
| RX pad return loss to 2 GHz (>= 14 dB) | 21.5 dB | 17.8 dB | 18.6 dB | bench rxrl, schematic, front end extracted |
| RX pad return loss to 3 GHz (stretch, >= 14 dB) | 18.3 dB | 15.8 dB | 16.8 dB | bench rxrl, schematic, front end extracted |
| driver return loss to 1 GHz, running, high / low (>= 10 dB) | 20.9 / 20.2 dB | 12.1 / 11.5 dB | 18.9 / 18.1 dB | bench txrl, schematic |
| deskew range, code 0 to 63 (>= 500 ps) | 1040 ps | 1206 ps | 903 ps | bench deskew, schematic |
| deskew step, largest (<= 30 ps) | 18.8 ps | 24.7 ps | 16.0 ps | bench deskew, schematic |
| CKd rise to CKdb rise over 64 codes, worst (project row, 500 +-15 ps) | 10.5 ps off | 13.3 ps off | 4.2 ps off | bench deskew, schematic |
| largest thin-oxide voltage, TX and RX pad paths (project row, <= 1.95 V) | 1.857 V | 1.764 V | 1.946 V | bench txdrv, schematic, front end extracted |
| pad clamps, thick oxide (project row, <= 5.0 V) | 1.95 V | 1.85 V | 2.06 V | bench txdrv, schematic, front end extracted |
| TX launch mid-UI / droop, driver into the line (D7) | 149.9 / 5.7 mV | 125.0 / 4.6 mV | 165.7 / 9.9 mV | bench txdrv, schematic |
| TX reset release at 8 phases of ck1g: words out of place (project row, 0); release to the nearest ck1g rise (project row, >= 150 ps) (F3) | 0; 306 ps | 0; 399 ps | 0; 235 ps | bench txrst, schematic |
| clk_amp: shortest safe SETTLE; duty error at +-24 mV (project row, <= 3%) | 20 ns; 0.07% | 20 ns; 0.93% | 20 ns; 0.42% | bench clkamp, schematic |
| slicer decision, 1.5 mV at the pad (project row, <= 200 ps) | 233.1 ps (unmet) | 307.6 ps (unmet) | 177.3 ps | bench slicer, extracted |
| slicer trim range / largest step, pad-referred (project rows, >= 40 / <= 2.5 mV) | 52.5 / 2.06 mV | 46.1 / 1.77 mV | 51.1 / 2.15 mV | bench slicer, extracted |
| deser4 + deser_ld pairing, reset in either half of CKd; words moved by drift (project rows, 0) | 0, 0; 0 | 0, 0; 0 | 0, 0; 0 | bench deser, schematic |
| logic bench: failures (0), cases (>= 6), unknown bits after reset (0) | 0, 26, 0 (c3's mask count a listed miss) | | | logic (RTL around the model, typical parameters; reset test in Icarus) |
| residual offset at the pad after the trim search, worse slicer, 30 seeds (<= 15 mV) | 2.01 mV | | | bench offset, extracted front end |
| offset before trim at code 32, sigma over 30 seeds, even / odd slicer (budget 6 / 8 mV) | 6.8 / 6.6 mV | | | bench offset, as above |
| rx_term, rx_ls, slicer: DRC (Magic, KLayout), LVS; area | clean, match; 398 / 3333 / 3932 um2 | | | signoff/rx_fe.toml (SIGNOFF PASS) |
| the front end's input return loss to 2 GHz, no pad (project row of rx_fe, >= 14 dB) | 34.4 dB | 20.5 dB | 21.0 dB | bench ferl, extracted |

The logic's twenty-six cases: training; an offset beyond the trim range on each side
(OFFSET_TIMEOUT); data on the line during OFFSET (LINE_ERROR); eight skews across one UI; slip; a
marker a word apart (C2); MARKER, SLIP and DESKEW time-outs; even and odd windows that disagree
(C3); start skew at +S and -S (C4, S = 512 ns); the RX reset released with CKd high and low (R1);
eight RX divider phases; PRBS7 and PRBS15 with an injected error counted; the register block; an
85 mV eye that trains with no mask violation, a 30 mV eye that trains on DESKEW's second sweep, a
14 mV eye and a DESKEW move of 0 that end in DESKEW_TIMEOUT (F1); no forwarded clock (NO_CLOCK, the
registers read and written) and a forwarded clock that stops during DESKEW (NO_CLOCK, never
TRAINED) (F4). Every case checks the model's own cross-checks before `$finish`, and a `%Fatal` or
`%Error` line in a run fails it (G1). Case c3's mask count is a listed miss (`signoff/pending`
`logic_c3_mask`). The model runs about 5e-5 CPU s a simulated bit against about 1 CPU s a bit for
the transistor lane (2e4 times faster); its characterisation takes 140.7 / 126.2 / 164.2 CPU s at
tt / ss_hot / ff_cold (clean-clone CI of fce047a on 6 cores; 295 / 229 / 241 at 2eac7a2), once a
corner: one of the lane and model benches simulates it and the other reads it (over the plan's 60
and the review's 90: `signoff/pending` `model_char_cpu`, six attempts). The model
bench also trains on a stress channel (`spice/pkg/chan_stress.spice`: 4.0 dB at 1 GHz like the
lane's, but 2.46 dB at DC and 5.06 dB at 2 GHz), reported with no bound (review F2). At tt the RX pad
eye is `doc/img/eye_rx_pad_tt.png`, the channel's loss `doc/img/channel_loss.png` (the stress
channel's beside it, `doc/img/channel_stress_loss.png`) and its fit `doc/img/channel_fit_tt.png`.

The drawn front end (`layout/`, plot `doc/img/rx_fe_layout.png`, drawn by `make layout-png` from
the GDS that these scripts write): rx_term (eight res_high_po segments, 398 um2), rx_ls (a 7 x 6
array of unit devices with the replica's five units at its centre and inner diagonals, common
centroid with the input's twenty; one array of unit resistors with RL among the replica's loads;
the two MIM caps; 3333 um2) and the slicer (3932 um2: the StrongARM core in columns, each nfet
under its pfet, three rings about the cluster; the preamp beside it, the trim ladders on the far
side) pass DRC in Magic's full rules and the kit's KLayout deck and match their schematics (LVS,
netgen); the planted layout fault (one via of rx_ls's vo track left out) fails LVS
(`signoff/rx_fe.toml`). The slicer's drawn wiring, extracted: xo 5.75, xr 5.74, so 5.71, sr 5.59,
q 4.42, qb 4.56 fF (aimed at 4), clk 8.94 fF; its clock load stays 16 um of gate. Its decision for
1.5 mV at the pad misses the project's 200 ps at tt and ss_hot extracted (`signoff/pending`
`slicer_decision`, ten attempts in `doc/failures.rst`); the drawn clk wiring moved the lane's
CKd-to-CKdb spacing error at tt from 28.2 to 39.9 ps. What the drawing of rx_ls moved, against the
schematic run of 8b4bc63: its -3 dB point falls from 12.2 (its schematic, bench rxls) to 3.8 GHz
at tt with the ~26 fF that its drawn vo carries and the wiring to the slicers that rx_fe.tcl draws
(3.1 / 4.7 GHz at ss_hot / ff_cold), still over the 2.5 GHz target; the model's margin at 1e-12
from 0.922 / 0.906 / 0.938 to 0.875 / 0.844 / 0.891 UI (model; the slower front end is the likely
cause, not separated by a run). The offset over 30 mismatch seeds is on the extracted front end:
the schematic writes units as one instance with m = N, which the kit draws as one unit's mismatch
(sqrt(N) too large: 14.3 mV sigma before trim on the schematic).

Open, each in `signoff/pending` with its reason and attempts: the lane's CKd-to-CKdb spacing at
tt and ss_hot (review E4, three attempts: dly_line's CKdb path resized and its cross-coupled pair
strengthened took it from 36.6 / 35.8 / 32.0 to 17.3 / 20.7 / 7.0 ps and met the block bench's
row; the corrector that compares the two rising edges is not built), the slicer's decision time
drawn, the characterisation's CPU (review F5, six attempts: 140.7 / 126.2 / 164.2 CPU s against
90), the deserialiser's change window during the deskew sweep (model), case c3's mask count in the
logic bench, the logic's flow (`make flow`, outside CI, four attempts: the schedule's sums and
compares retimed and the ports that face the chiplet's logic budgeted from the mean clock
arrival, setup still missed by 2.1 ns at the slow corner after global routing; `tx_d_o`'s 0.9 ns
to ser4 is met by no launch the logic can make at ss 1.60 V 100 C; a run costs over two
CPU-hours), the crossed-corner findings (`doc/crossed_corners.rst`: at ss, 1.71 V, -40 C the lane
runs with 0 of 128 bits wrong but CKd runs at 42.7%; rx_ls's gain and the slicer at some
crossings; the model bench at ff with res/cap high), the kit's pad diodes and the clock deck's
accuracy. The driver's send-0 path at ss, 1.71 V, -40 C and the gate
oxide at ff, 1.89 V, 125 C are mended (vddl a divider at 0.85 vdd, `doc/failures.rst`). Figures
before this work (first light): 39 or more of 152 bits wrong at ss_hot with CKd at 34.2% (cause
found: clk_amp's self-bias settling over ~300 ns after the clock starts, see `doc/failures.rst`),
slicer decision 475 / 658 / 349 ps, gate oxide 2.03 V at ff_cold.

CI (`.ci/run`) prints the wall time of each part and, at its end, the CPU time of the whole
(`times`). Two clean clones, HOME empty, CI=true, each with `signoff/rx_fe.toml` SIGNOFF PASS and
`signoff/tobra.toml` SIGNOFF OPEN with every failed item on the pending list, and the four planted
faults caught (the layout's in rx_fe; the logic's, the model's circuit fault and the lane's in
tobra):

| run | cores | wall | of which `signoff run` tobra / rx_fe | CPU (user + system) |
|---|---|---|---|---|
| clean clone of fce047a, `taskset -c 2-7` | 6 | 2358 s (39.3 min) | 2103 / 20 s | 140 min 48 s + 1 min 46 s = 142.6 CPU-minutes |
| clean clone of 70e9021, `taskset -c 0,1` | 2 | 4626 s (77.1 min) | 4357 / 23 s | 133 min 16 s + 1 min 31 s = 134.8 CPU-minutes |

The two runs overlapped: the 6-core run started when the 2-core run was 65 minutes in, and other
simulations used the other cores for most of the 2-core run. 70e9021 lacks fce047a's dly_line
CKdb path, the flow's attempt 4 (RTL and constraints) and a refactor of the PRBS generators;
its figures differ from the table's where dly_line's change reaches: the CKd rows, the deskew
rows, bit 0's codes, the mask count at injected skews and the energy (12.69 against 12.75 pJ/bit
at tt). The rest
of each run: the Python packages 56-59 s, the build of the model's and the logic's benches and the
GDS 146-156 s, the tests 31-32 s. The 2-core run is within CI's 120-minute limit and both within
the 150 CPU-minute budget, but over the 130 asked to leave room for the logic's flow
(`signoff/pending` `model_char_cpu`); the fourth fault (the lane at tt in a patched copy, ~13
CPU-minutes) came in since the run of 2eac7a2 (142.7 CPU-minutes on 8 cores), the
characterisation's attempt 6 paid for it. The logic's flow (over two CPU-hours a run) is not in
CI.
The eye plot at tt comes from the run of 8b4bc63; its flat trace near 21 mV is the quiet line
during the SETTLE lead, where the trim's level is read.

## Using it

Two commands do all set-up on a fresh machine of this kind (ngspice, Verilator, Icarus, `signoff` and the SKY130 kit
under `$PDK_ROOT` come with it; Python packages go into `build/venv`):

    make lane      # the transistor lane at the typical corner (CORNER=ss_hot or ff_cold for others)
    make check     # the tests and the whole sign-off; this is what .ci/run calls

Both build what they need first (`make build`: the model's Verilator harness `build/model/`, the
logic's Verilator bench and Icarus reset test `build/logic/`, the drawn blocks' GDS
`build/layout/`). `make sim BENCH=txdrv
CORNER=ff_cold` runs one bench at one corner; `make crossed` runs the block benches and the model bench at the
crossed corners and `make ckpath CORNER=...` the clock lane alone, both outside CI (results in
`doc/crossed_corners.rst`); `make budget LANE_LOG=...` prints the link budget beside the driver
bench and a lane run; `make params-typ` rewrites `model/params_typ.txt` (the logic bench's stated
typical parameters) from the model bench's characterisation at tt; `make layout-png` redraws
`doc/img/rx_fe_layout.png` from the GDS (KLayout's Python module, `$PYTHON_EXE`). The offset bench
runs its 30 seeds on every core unless told: `signoff sim signoff/tobra.toml offset --corner tt -j 2`.
`make flow` runs the logic through the stock ORFS flow (`flow/`: Yosys and OpenROAD from
`$FLOW_HOME`, sky130hd, two threads) into `build/flow/run` and prints its slack at the slow and
fast corners, the router's violations, and cells, area and power at tt (`doc/flow.rst`). Its bench
`flow` (`python -m tobra.flow_report --run DIR`, the same script) is not yet in
`signoff/tobra.toml`: the logic misses setup and a run took 7,393 CPU s before it was ended in
detailed routing (attempt 4), more than CI's budget can hold (`signoff/pending`).
`make energy-pattern PATTERN=sparse CORNER=tt` runs the lane with another data pattern (`prbs15`,
`clock`, `sparse`; benches in `benches/crossed/crossed.toml`, outside CI) for the datasheet's
costliest-pattern energy.

`make lane` ends with the rows it printed and a last line of `signoff sim`; make reports "Error 1"
when one of those rows is missed (today `lane_ckd_spacing` at tt): a missed row, whose reason and
attempts stand in `signoff/pending`, not a broken set-up.

`signoff` is a tool the project needs: it is the project's sign-off, installed on the machine, and
the project writes no check of its own for what it judges. `make check` runs `signoff run` whole
on each configuration in `signoff/` (`tobra.toml`, kind models; `rx_fe.toml`, kind analog). Only a last line of **SIGNOFF PASS** is signed off; **SIGNOFF OPEN** means
that everything that failed stands in `signoff/pending`, the one list of what is not met yet.

## Where the codes come from

The lane bench (`tobra/lane.py`) first runs the model bench's steps at its corner: short transistor
runs of the lane's own blocks (`tobra/characterise.py`: the driver into the line, the front end's
.ac, .noise and slicer thresholds over trim codes, the clock lane from the TX clock through clk_amp,
the spine and dly_line) give the model's parameters, the channel is a vector fit of the ladder with
its pads (`tobra/vfit.py`), and the RTL (`rtl/tobra_logic.sv`, two instances around
`model/lane_model.sv`) trains all eight bits. Bit 0's trim codes and delay code are then set on the
transistor lane, which starts as the product does: the clock lane running with clk_amp's
fast-settle on for a 20 ns SETTLE lead (the clkamp bench's settle_min at every corner) and the data driver idle, then 18 words of PRBS7. The bench prints where
its codes came from, and the model's eye at the RX pad beside the transistors'.

## Layout of the tree

| path | what |
|---|---|
| `spice/tx`, `spice/rx`, `spice/clk`, `spice/pkg` | one block a file, hand-written transistor subcircuits of kit devices (the channel: ideal R, L, C, it is the package) |
| `spice/lane/lane.spice` | the lane's top level: one data bit and the clock lane, as the product wires them |
| `rtl/` | the logic, SystemVerilog, one module a file; `rtl/tb/` its self-checking bench and reset test |
| `model/` | the event-driven real-number model (SystemVerilog, Verilator) and its harnesses; `params_typ.txt` the stated typical parameters (generated by `make params-typ`) |
| `benches/` | block benches, plain ngspice decks run by `signoff sim` / `signoff run`; `benches/data/` PWL stimuli written by `tools/gen/` |
| `tobra/` | Python: the lane, model and logic benches, the characterisation, the channel and its fit, the link budget, eye, clock and bit-compare measurements, the datasheet's plots and tables (`tobra/datasheet.py`) |
| `tests/` | pytest tests of the measurements, the fit, the model and the budget; `tests/cases/` inputs the project wrote; `tests/faults/` planted faults (deliberate test bugs) |
| `layout/` | one Magic Tcl script a drawn block (`rx_term`, `rx_ls`, `slicer`) and `rx_fe.tcl`, the front end's floorplan; `make layout` writes their GDS to `build/layout/` (never committed) |
| `signoff/` | `tobra.toml` (cells, their layout keys, benches, the project's own rows), `tobra.limits.toml` (the locked limits, an equal copy), `rx_fe.toml` (the drawn front end, kind analog: DRC, LVS, its row, the layout fault), `pending` |
| `tools/` | `gen/` the PWL bench data's generator; `render_gds.py` the layout plot (`make layout-png`) |
| `doc/` | the datasheet, interfaces, design review, failures, crossed corners, plots |
