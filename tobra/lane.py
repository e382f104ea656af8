"""The transistor lane bench: one data bit and the clock lane, PRBS7 through pads and channel.

Run by ``signoff`` as the command bench ``lane`` at each corner (``signoff sim signoff/tobra.toml
lane --corner tt`` while designing). It includes ``$SIGNOFF_HEADER`` (the corner's models and
parameters) and ``$SIGNOFF_NETLIST`` (the leaf cells) in every deck it writes, works in
``$SIGNOFF_DIR`` and prints its figures as ``name = number``.

Steps, each an ngspice run on transistors at the corner:

1. Offset trim search, with the line quiet (TX idle, en = 0): both slicers take 16 decisions at
   trim code 0 and at code 63; both ends equal is an offset beyond range and fails the bench; then a
   binary search of six steps, 16 decisions a step (the plan's OFFSET phase, done here by the bench
   until the logic and model land).
2. Delay-line table: delay of dly_line at codes 0, 21, 42 and 63 with its lane loads.
3. Phase scan: a short lane run at code 32; the zero crossings of the data at the slicer input
   (vo - vr) are found against the rising edges of CKd (tobra.eye.crossing_phase), and the code
   that moves CKd half a UI from them, onto the eye's centre, is taken from the table.
4. The lane run: PRBS7 from reset, the eye at the RX pad, the deserialiser's eight outputs sampled
   on the RX ck250 as the RTL gear would, compared with the bits sent (latency and word rotation
   found by search), and the energy of one data bit and the clock lane's power.

No figure is printed from a step that failed: any ngspice error, failed measurement or missing
waveform ends the bench with a non-zero exit.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tobra import bits as tbits
from tobra import eye as teye
from tobra import wave

UI_S = 500e-12            # one bit at 2 Gb/s
TCK_S = 1e-9              # ck1g period
TWORD_S = 4e-9            # ck250 period: 8 bits of one data bit's TX word
CK1G_RISE0_S = 0.5e-9     # first rising edge of the bench ck1g
RST_TX_FALL_S = 2.0e-9    # TX divider reset released between ck1g edges
EDGE_S = 40e-12           # bench edges
DECISIONS = 16            # slicer decisions per trim step
ROOT = Path(__file__).resolve().parent.parent


class BenchError(RuntimeError):
    """A step of the bench could not measure: the bench exits non-zero."""


@dataclass
class Corner:
    name: str
    vdd: float
    vgrs: float
    header: str
    netlist: str
    workdir: Path

    @classmethod
    def from_env(cls) -> "Corner":
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VGRS"]
        missing = [k for k in need if not os.environ.get(k)]
        if missing:
            raise BenchError(f"lane: environment lacks {', '.join(missing)} (run it through signoff)")
        return cls(os.environ.get("SIGNOFF_CORNER", "?"), float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_VGRS"]), os.environ["SIGNOFF_HEADER"],
                   os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]))


def say(name: str, value) -> None:
    """One figure a line, as signoff reads it."""
    if isinstance(value, float):
        print(f"{name} = {value:.6g}", flush=True)
    else:
        print(f"{name} = {value}", flush=True)


def note(text: str) -> None:
    print(f"# {text}", flush=True)


# --------------------------------------------------------------------------------------------
# Deck pieces

def code_sources(prefix: str, code: int, vdd_net: str = "vddb") -> str:
    """Static code bits prefix0..prefix5 (LSB first) as bench levels through 1 kohm."""
    lines = []
    for b in range(6):
        level = "{vdd}" if (code >> b) & 1 else "0"
        lines.append(f"V{prefix}{b} {prefix}{b}_s 0 {level}")
        lines.append(f"R{prefix}{b} {prefix}{b}_s {prefix}{b} 1k")
    return "\n".join(lines)


def clock_pair(name: str, period_s: float, first_rise_s: float) -> str:
    """A bench clock pair name/nameb: PULSE sources with 40 ps edges behind 20 ohm."""
    hi = period_s / 2 - EDGE_S
    return "\n".join([
        f"V{name}_s {name}_s 0 PULSE(0 {{vdd}} {first_rise_s:.4e} {EDGE_S:.1e} {EDGE_S:.1e} {hi:.4e} {period_s:.4e})",
        f"R{name}_s {name}_s {name} 20",
        f"V{name}b_s {name}b_s 0 PULSE({{vdd}} 0 {first_rise_s:.4e} {EDGE_S:.1e} {EDGE_S:.1e} {hi:.4e} {period_s:.4e})",
        f"R{name}b_s {name}b_s {name}b 20",
    ])


def release(net: str, t_fall_s: float) -> str:
    """A control held high from the start and released at t_fall_s (reset, align): 40 ps edge
    behind 1 kohm."""
    pts = f"0 {{vdd}} {t_fall_s:.4e} {{vdd}} {t_fall_s + EDGE_S:.4e} 0"
    return f"V{net} {net}_s 0 PWL({pts})\nR{net} {net}_s {net} 1k"


def tx_words(prbs: np.ndarray, n_words: int) -> list[list[int]]:
    """TX word k carries bits 8k .. 8k+7 on d0 .. d7 (d0 sent first)."""
    return [[int(prbs[(8 * k + i) % len(prbs)]) for i in range(8)] for k in range(n_words)]


def data_sources(words: list[list[int]]) -> str:
    """d0..d7 from PWL sources through 500 ohm, 40 ps edges: the RTL gear's outputs.

    The TX ck250 rises one ck1g period after the TX reset is released plus two div2 delays
    (2.5 ns + ~0.4 ns at tt, 4 ns apart); ser4 captures on that edge. Word k is held on d0..d7
    from 0.9 + 4k ns to 4.9 + 4k ns, so it changes about 2 ns away from each capture edge at
    every corner (ser4's contract, doc/interfaces.rst).
    """
    out = []
    for i in range(8):
        pts = []
        prev = None
        for k, w in enumerate(words):
            t = 0.9e-9 + k * TWORD_S
            lvl = w[i]
            if prev is None:
                pts.append((0.0, lvl))
            elif lvl != prev:
                pts.append((t, prev))
                pts.append((t + EDGE_S, lvl))
            prev = lvl
        txt = " ".join(f"{t:.4e} {'{vdd}' if v else '0'}" for t, v in pts)
        out.append(f"Vd{i} d{i}_s 0 PWL({txt})\nRd{i} d{i}_s d{i} 500")
    return "\n".join(out)


def gates(sfx: str) -> str:
    """The ten switch-gate nets between one lane's grs_predrv and grs_driver."""
    return " ".join(f"{g}_{sfx}" for g in GATES.split())


def line_path(sfx: str, ev: str, od: str, en: str, vdd_tx: str, vdd_rx: str) -> str:
    """One lane from its pre-driver to its level shifter: grs_predrv, grs_driver, the pads,
    chan_12mm, rx_term and rx_ls (outputs vo_SFX, vr_SFX). ESD clamps sit on the bench supply
    vddb, out of the lane's energy."""
    g = gates(sfx)
    return f"""\
Xpre_{sfx} {ev} {od} ck1g ck1gb {en} {g} {vdd_tx} 0 grs_predrv
Xdrv_{sfx} {g} vgrs_{sfx} pad_tx{sfx} 0 grs_driver
Cw_txw_{sfx} pad_tx{sfx} 0 10f $ driver to pad, ~50 um of met3 at 0.2 fF/um
Xpad_tx{sfx} pad_tx{sfx} vddb 0 pad_esd
Xch_{sfx} pad_tx{sfx} pad_rx{sfx} 0 chan_12mm
Xpad_rx{sfx} pad_rx{sfx} vddb 0 pad_esd
Cw_rxw_{sfx} pad_rx{sfx} 0 10f $ pad to front end, ~50 um of met3 at 0.2 fF/um
Xterm_{sfx} pad_rx{sfx} 0 rx_term
Xls_{sfx} pad_rx{sfx} vo_{sfx} vr_{sfx} {vdd_rx} 0 rx_ls"""


SLICERS = """\
Xsl_e vo_d vr_d ckd te0 te1 te2 te3 te4 te5 qe qeb vdd_rxd 0 slicer
Xsl_o vo_d vr_d ckdb to0 to1 to2 to3 to4 to5 qo qob vdd_rxd 0 slicer"""


def supplies(nets) -> str:
    """Bench supplies, one a domain so that each one's energy is measured apart: a source behind
    0.2 ohm with 1 nF of board decoupling (a supply wired straight to the kit's ESD diodes stops
    ngspice's transient at 125 C: doc/failures.rst)."""
    out = []
    for n in nets:
        out += [f"V{n} {n}_s 0 {{vdd}}", f"R{n} {n}_s {n} 0.2", f"C{n} {n} 0 1n"]
    return "\n".join(out)


def vgrs_rail(net: str) -> str:
    """The 0.25 V GRS charge rail from the bench: 0.5 ohm source resistance, 1 nF decoupling."""
    return f"V{net} {net}_s 0 {{vgrs}}\nR{net} {net}_s {net} 0.5\nC{net} {net} 0 1n"


PREAMBLE = """\
* {title}
* written by tobra/lane.py at corner {corner}; transistors (schematic) with estimated wire loads
.include {header}
.include {netlist}
"""

CONTROL = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* KLU and Gear: the faster of the settings that ran the lane through (doc/failures.rst)
option klu method=gear
{body}
.endc
.end
"""


NGSPICE_ERROR = re.compile(r"\berror\b|singular matrix|timestep too small|no simulations run",
                           re.I)


def is_error(line: str) -> bool:
    """An ngspice output line that voids the run. Warnings (a failed gmin step that a later
    step recovers, say) are not: ngspice goes on, and an unrecovered one ends in an error."""
    s = line.strip()
    return (bool(NGSPICE_ERROR.search(s)) and not s.lower().startswith("warning")
            and "no error" not in s.lower())


def run_ngspice(deck_text: str, path: Path) -> str:
    """Write and run a deck; return the log. Any error ends the bench."""
    path.write_text(deck_text)
    log = path.with_suffix(".log")
    proc = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, capture_output=True,
                          text=True, timeout=3600)
    text = proc.stdout + proc.stderr
    log.write_text(text)
    bad = [ln for ln in text.splitlines() if is_error(ln)]
    if proc.returncode != 0 or bad:
        tail = "\n".join((bad or text.splitlines())[-8:])
        raise BenchError(f"ngspice failed on {path.name} (exit {proc.returncode}):\n{tail}")
    return text


class Session:
    """One ngspice process in pipe mode: the deck is read and expanded once, then commands
    (alter, tran, wrdata) run one after another. A search that needs the result of one run to
    choose the next uses it, since SKY130 subcircuit expansion costs more than a short run."""

    def __init__(self, deck_text: str, path: Path):
        path.write_text(deck_text)
        self.path = path
        self.log = path.with_suffix(".log").open("w")
        self.n = 0
        self.proc = subprocess.Popen(["ngspice", "-p", str(path)], cwd=path.parent, text=True,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, bufsize=1)
        self.cmd("echo loaded")

    def cmd(self, text: str) -> str:
        """Send commands; return what ngspice printed for them. Any error ends the bench."""
        self.n += 1
        mark = f"@@done{self.n}"
        self.proc.stdin.write(text.rstrip("\n") + f"\necho {mark}\n")
        self.proc.stdin.flush()
        out = []
        for line in self.proc.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            out.append(line)
        else:
            raise BenchError(f"ngspice on {self.path.name} ended early (exit {self.proc.wait()})")
        text_out = "".join(out)
        bad = [ln for ln in out if is_error(ln)]
        if bad:
            raise BenchError(f"ngspice on {self.path.name}: {bad[-1].strip()}")
        return text_out

    def close(self) -> None:
        if self.proc.poll() is None:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
            self.proc.wait(timeout=60)
        self.log.close()


def alter_code(prefix: str, code: int, vdd: float) -> str:
    """alter lines setting the code sources prefix0..prefix5 (see code_sources)."""
    return "\n".join(f"alter v{prefix}{b} dc={vdd if (code >> b) & 1 else 0}" for b in range(6))


def figures(log: str) -> dict[str, float]:
    """The `name = number` lines a deck echoed."""
    found = {}
    for ln in log.splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", ln)
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


# --------------------------------------------------------------------------------------------
# The lane netlist (shared by the phase scan and the lane run)

def lane_netlist(trim_e: int, trim_o: int, code: int, words, t_rst_rx: float, t_align: float) -> str:
    """Data bit and clock lane on transistors; bench sources only at the lane's edges."""
    return f"""\
.include {ROOT}/spice/clk/clk_div.spice
* --- supplies (bench): one a domain, so each one's energy is measured apart
{supplies(("vddb", "vdd_txd", "vdd_rxd", "vdd_clk"))}
{vgrs_rail("vgrs_d")}
{vgrs_rail("vgrs_c")}
* --- bench clocks and controls
{clock_pair("ck1g", TCK_S, CK1G_RISE0_S)}
{release("rst_tx", RST_TX_FALL_S)}
Ven_tx en_tx_s 0 {{vdd}}
Ren_tx en_tx_s en_tx 1k
{release("rst_rx", t_rst_rx)}
{release("align", t_align)}
{code_sources("te", trim_e)}
{code_sources("to", trim_o)}
{code_sources("dc", code)}
{data_sources(words)}
* --- data bit: TX. Each data bit has its own TX divider pair next to its ser4 trees: ser4
* needs ck500 and ck250 one div2 delay after ck1g, which a shared spine would not keep
Xtxdiv1 ck1g ck1gb rst_tx ck500 ck500b vdd_txd 0 div2
Xtxdiv2 ck500 ck500b rst_tx ck250 ck250b vdd_txd 0 div2
Xser_e d0 d2 d4 d6 ck250 ck500 ck1g ev vdd_txd 0 ser4
Xser_o d1 d3 d5 d7 ck250 ck500 ck1gb od vdd_txd 0 ser4
{line_path("d", "ev", "od", "en_tx", "vdd_txd", "vdd_rxd")}
{SLICERS}
Xdes_e qe ckd ld e0 e1 e2 e3 vdd_rxd 0 deser4
Xdes_o qo ckd ld o0 o1 o2 o3 vdd_rxd 0 deser4
Xld ckd ck250_rx rst_rx align ld vdd_rxd 0 deser_ld
Xdly ck1g_rx dc0 dc1 dc2 dc3 dc4 dc5 ckd ckdb vdd_rxd 0 dly_line
{RTL_LOADS}
* --- clock lane: same predriver, driver, pads, channel and front end; ev = 1, od = 0
{line_path("c", "vdd_clk", "0", "en_tx", "vdd_clk", "vdd_clk")}
Xamp vo_c vr_c ck1g_rx ck1g_rxb vdd_clk 0 clk_amp
Cw_spine ck1g_rx 0 80f $ clock spine to 8 bits, ~400 um of met2 at 0.2 fF/um
{SPINE_LOADS}
Xcdiv ck1g_rx ck1g_rxb rst_rx ck500_rx ck250_rx ck125_rx vdd_clk 0 clk_div
"""


# Filled in from the blocks' port lists (grs_predrv/grs_driver share their gate nets).
GATES = "gtv_a gbg_a gtl_a gtg_a gbl_a gtv_b gbg_b gtl_b gtg_b gbl_b"
RTL_LOADS = "\n".join(
    f"Cw_rtl_{n} {n} 0 4f $ to the rx_gear flop, ~10 um of met1 and its D pin" for n in
    ["e0", "o0", "e1", "o1", "e2", "o2", "e3", "o3"])
SPINE_LOADS = """\
* the other seven bits' delay-line inputs: seven copies of dly_line's input inverter (0.5/1.0 um),
* on the bench supply, their outputs on ~50 um of met1 each (10 fF, estimate)
XSPn spl ck1g_rx 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=7
XSPp spl ck1g_rx vddb vddb sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
Cw_spl spl 0 70f $ seven inverter outputs, ~50 um of met1 each at 0.2 fF/um"""


# --------------------------------------------------------------------------------------------
# Step 1: offset trim search with the line quiet

def trim_deck(c: Corner) -> str:
    """Data-bit front end with the TX idle (en = 0: line to ground through Rs, the data-mode DC
    load) and both slicers clocked by a bench 1 GHz clock pair; trim codes set by alter."""
    return f"""\
{PREAMBLE.format(title="lane step 1: slicer offset trim, line quiet", corner=c.name,
                 header=c.header, netlist=c.netlist)}
{supplies(("vddb", "vdd_txd", "vdd_rxd"))}
{vgrs_rail("vgrs_d")}
{clock_pair("ck1g", TCK_S, CK1G_RISE0_S)}
{clock_pair("ckd", TCK_S, CK1G_RISE0_S)}
{code_sources("te", 0)}
{code_sources("to", 0)}
{line_path("d", "0", "0", "0", "vdd_txd", "vdd_rxd")}
{SLICERS}
Cw_qe qe 0 6f $ deser4 input and ~20 um of met1
Cw_qo qo 0 6f $ deser4 input and ~20 um of met1
""" + CONTROL.format(body="")


def count_ones(c: Corner, ng: Session, code_e: int, code_o: int, tag: str) -> tuple[int, int]:
    """Ones among DECISIONS decisions of each slicer at these codes (first four dropped)."""
    t_end = CK1G_RISE0_S + (DECISIONS + 4) * TCK_S
    out = c.workdir / f"trim_{tag}.txt"
    ng.cmd(f"{alter_code('te', code_e, c.vdd)}\n{alter_code('to', code_o, c.vdd)}\n"
           f"tran 10p {t_end:.4e}\nwrdata {out} v(qe) v(qo)")
    w = wave.read_wrdata(out)
    t = w["time"]
    # even slicer decides at ckd rising (0.5 + n ns), odd at ckd falling (1.0 + n ns);
    # read each 450 ps after its decision, inside the SR latch's hold.
    n = np.arange(4, 4 + DECISIONS)
    te = CK1G_RISE0_S + n * TCK_S + 0.45e-9
    to = te + TCK_S / 2
    qe = tbits.to_logic(wave.sample(t, w["v(qe)"], te), c.vdd)
    qo = tbits.to_logic(wave.sample(t, w["v(qo)"], to), c.vdd)
    if (qe < 0).any() or (qo < 0).any():
        raise BenchError(f"trim step {tag}: a slicer output was between the logic levels")
    return int(qe.sum()), int(qo.sum())


def trim_search(c: Corner) -> tuple[int, int]:
    """Both ends first (R2), then a six-step binary search on the majority of decisions."""
    ng = Session(trim_deck(c), c.workdir / "trim.sp")
    try:
        lo_e, lo_o = count_ones(c, ng, 0, 0, "code0")
        hi_e, hi_o = count_ones(c, ng, 63, 63, "code63")
        note(f"trim ends: even ones {lo_e}/{hi_e}, odd ones {lo_o}/{hi_o} of {DECISIONS} at codes 0/63")
        state = {}
        for name, n0, n63 in (("even", lo_e, hi_e), ("odd", lo_o, hi_o)):
            if n0 == n63:
                raise BenchError(f"trim: {name} slicer gives {n0} ones at both ends: offset beyond "
                                 "range (OFFSET_TIMEOUT)")
            if not ({n0, n63} & {0, DECISIONS}):
                raise BenchError(f"trim: {name} slicer saturates at neither end: line not quiet "
                                 "(LINE_ERROR)")
            # [code giving many ones, code giving few]
            state[name] = [0, 63] if n0 > n63 else [63, 0]
        for step in range(6):
            mids = {k: (v[0] + v[1]) // 2 for k, v in state.items()}
            ne, no = count_ones(c, ng, mids["even"], mids["odd"], f"s{step}")
            for name, ones in (("even", ne), ("odd", no)):
                state[name][0 if ones * 2 > DECISIONS else 1] = mids[name]
            note(f"trim step {step}: even code {mids['even']} ones {ne}, "
                 f"odd code {mids['odd']} ones {no}")
    finally:
        ng.close()
    # the bracketing codes now differ by one: the threshold lies between them; take the code of
    # few ones (the lower threshold side is arbitrary to one step)
    return state["even"][1], state["odd"][1]


# --------------------------------------------------------------------------------------------
# Step 2: delay-line table with the lane's loads

TABLE_CODES = (0, 21, 42, 63)
TABLE_PERIOD_S = 4e-9


def table_deck(c: Corner) -> str:
    """One delay line with the lane's loads (two slicers, two deser4, deser_ld) driven by a bench
    clock; one short transient a code, the code changed by alter; the delay of the third input
    edge, once the line has settled."""
    parts = [PREAMBLE.format(title="lane step 2: delay line code table", corner=c.name,
                             header=c.header, netlist=c.netlist),
             supplies(("vddb", "vdd_rxd")),
             # a 4 ns clock: longer than the longest delay (~2.3 ns at ss_hot), so each output
             # edge is known by its input edge; 1 GHz can't tell 2.3 ns from 1.3 ns
             clock_pair("ckin", TABLE_PERIOD_S, 1e-9),
             "Vvo vo 0 1.3", "Vvr vr 0 1.3", "Vlo lo 0 0",
             code_sources("k", 0),
             "Xdly ckin k0 k1 k2 k3 k4 k5 ckd ckdb vdd_rxd 0 dly_line",
             "Xsle vo vr ckd lo lo lo lo lo lo qe qeb vdd_rxd 0 slicer",
             "Xslo vo vr ckdb lo lo lo lo lo lo qo qob vdd_rxd 0 slicer",
             "Xdse lo ckd lo n0 n1 n2 n3 vdd_rxd 0 deser4",
             "Xdso lo ckd lo m0 m1 m2 m3 vdd_rxd 0 deser4",
             "Xld ckd lo lo lo ld vdd_rxd 0 deser_ld"]
    half = f"{c.vdd / 2:.4f}"
    meas = []
    for code in TABLE_CODES:
        meas.append(alter_code("k", code, c.vdd))
        t_trig = 1e-9 + 2 * TABLE_PERIOD_S
        meas.append(f"tran 5p {t_trig + TABLE_PERIOD_S:.4e}")
        meas.append(f"meas tran d{code} trig v(ckin) val={half} rise=3 "
                    f"targ v(ckd) val={half} rise=1 td={t_trig:.4e}")
        meas.append(f'echo "dly_{code} = $&d{code}"')
    return "\n".join(parts) + "\n" + CONTROL.format(body="\n".join(meas))


def delay_table(c: Corner) -> np.ndarray:
    """Delay in seconds at TABLE_CODES; monotonic or the bench fails."""
    figs = figures(run_ngspice(table_deck(c), c.workdir / "table.sp"))
    try:
        d = np.array([figs[f"dly_{k}"] for k in TABLE_CODES])
    except KeyError as exc:
        raise BenchError(f"delay table: {exc} not printed") from exc
    if not np.all(np.diff(d) > 0):
        raise BenchError(f"delay table not monotonic: {d * 1e12} ps")
    return d


def code_for_shift(table: np.ndarray, code_now: int, shift_s: float) -> int:
    """The code whose delay is delay(code_now) + shift_s, by linear interpolation of the table."""
    codes = np.array(TABLE_CODES, dtype=float)
    want = np.interp(code_now, codes, table) + shift_s
    return int(np.clip(np.rint(np.interp(want, table, codes)), 0, 63))


# --------------------------------------------------------------------------------------------
# Steps 3 and 4: the lane itself

T_RST_RX = 10.25e-9       # RX reset released once clk_amp gives edges
T_ALIGN = 22.25e-9        # deser_ld phase taken from ck250 until here, then held


def lane_deck(c: Corner, trim_e: int, trim_o: int, code: int, n_words: int, t_end: float,
              title: str, out: str, energy: bool = True) -> str:
    prbs = tbits.prbs7(127)
    words = tx_words(prbs, n_words)
    net = lane_netlist(trim_e, trim_o, code, words, T_RST_RX, T_ALIGN)
    vecs = ("v(pad_rxd) v(pad_txd) v(vo_d) v(vr_d) v(ckd) v(ckdb) v(ck250_rx) v(ck1g_rx) "
            "v(e0) v(o0) v(e1) v(o1) v(e2) v(o2) v(e3) v(o3)")
    t_a = T_ALIGN + 4 * TWORD_S
    t_b = t_a + int((t_end - t_a - 2 * TWORD_S) / TWORD_S) * TWORD_S
    meas = [f"tran 10p {t_end:.4e}", f"wrdata {out} {vecs}"]
    for src in ("vdd_txd", "vdd_rxd", "vdd_clk", "vgrs_d", "vgrs_c") if energy else ():
        meas.append(f"meas tran i_{src} avg i(v{src}) from={t_a:.4e} to={t_b:.4e}")
        meas.append(f'echo "i_{src} = $&i_{src}"')
    return (PREAMBLE.format(title=title, corner=c.name, header=c.header, netlist=c.netlist)
            + net + CONTROL.format(body="\n".join(meas)))


def sent_bits(n_words: int) -> np.ndarray:
    return np.array(sum(tx_words(tbits.prbs7(127), n_words), []), dtype=np.uint8)


def eye_of(t: np.ndarray, v: np.ndarray, t_first: float) -> tuple[float, dict]:
    """Eye of a PRBS7 waveform after t_first: (t0 of bit 0, tobra.eye.eye's figures).

    The TX stream is PRBS7 repeated (word k carries bits 8k .. 8k+7 mod 127), so the start of
    bit 0 is found modulo 127 UI by tobra.eye.align and the eye is judged on the bits wholly
    inside [t_first, end]."""
    m = t >= t_first
    tt, vv = t[m], v[m]
    prbs = tbits.prbs7(127)
    t0 = teye.align(tt, vv, prbs, UI_S, t_first, tt[-1])
    reps = int(np.ceil((tt[-1] - t0) / UI_S / 127)) + 1
    return t0, teye.eye(tt, vv, np.tile(prbs, reps), t0, UI_S, skip_bits=0)


def slicer_phase_error(w: dict, t_first: float, vdd: float) -> tuple[float, dict]:
    """Delay to add to CKd (s, wrapped to +-UI/2) that puts its rising edges on the centre of the
    data eye at the slicer input (vo - vr): the data's crossings of zero are found against the
    CKd edges (tobra.eye.crossing_phase) and the centre lies half a UI from them. Also returns
    the eye of vo - vr."""
    t = w["time"]
    vd = w["v(vo_d)"] - w["v(vr_d)"]
    _, e = eye_of(t, vd, t_first)
    edges = wave.crossings(t, w["v(ckd)"], vdd / 2, rising=True)
    edges = edges[edges > t_first]
    try:
        cross = teye.crossing_phase(t, vd, edges, UI_S)
    except ValueError as exc:
        raise BenchError(f"CKd phase against the data: {exc}") from exc
    return teye.centre_shift(cross, UI_S), e


def launch_mv(t: np.ndarray, v: np.ndarray, t_first: float) -> float:
    """Launch amplitude at the TX pad: half the difference of the median 1 and median 0 at the
    eye's best phase (mid-UI for a GRS launch with droop)."""
    t0, e = eye_of(t, v, t_first)
    m = t >= t_first
    k = np.arange(int(np.ceil((t_first - t0) / UI_S)), int((t[-1] - t0) / UI_S) - 1)
    ts = t0 + (k + e["best_phase_ui"]) * UI_S
    vs = wave.sample(t[m], v[m], ts)
    b = tbits.prbs7(127)[k % 127]
    return float((np.median(vs[b == 1]) - np.median(vs[b == 0])) / 2 * 1e3)


def main() -> int:
    c = Corner.from_env()
    note(f"transistor lane at {c.name}: vdd {c.vdd} V, vgrs {c.vgrs} V (schematic, estimated wire loads)")

    trim_e, trim_o = trim_search(c)
    say("trim_even_code", trim_e)
    say("trim_odd_code", trim_o)

    table = delay_table(c)
    note("delay table " + ", ".join(f"code {k}: {d * 1e12:.1f} ps" for k, d in zip(TABLE_CODES, table)))
    say("dly_range_ps", float((table[-1] - table[0]) * 1e12))

    code0 = 32
    n_scan = 12
    t_scan = n_scan * TWORD_S + 2e-9
    run_ngspice(lane_deck(c, trim_e, trim_o, code0, n_scan + 2, t_scan, "lane step 3: phase scan",
                          "scan.txt", energy=False), c.workdir / "scan.sp")
    w = wave.read_wrdata(c.workdir / "scan.txt")
    err, _ = slicer_phase_error(w, 14e-9, c.vdd)
    code = code_for_shift(table, code0, err)
    note(f"phase scan at code {code0}: the eye centre lies {err * 1e12:.1f} ps after CKd's rising "
         f"edge; code {code} chosen")
    note("codes: trim and delay from this bench's own search (the logic and model are not built yet)")
    say("delay_code", code)

    n_words = 26
    t_end = n_words * TWORD_S
    run_ngspice(lane_deck(c, trim_e, trim_o, code, n_words + 2, t_end, "lane step 4: PRBS7 lane run",
                          "lane.txt"), c.workdir / "lane.sp")
    log = (c.workdir / "lane.log").read_text()
    figs = figures(log)
    w = wave.read_wrdata(c.workdir / "lane.txt")
    t = w["time"]
    sent = sent_bits(n_words + 2)

    # eye at the RX pad
    t_first = 14e-9
    t0, e_pad = eye_of(t, w["v(pad_rxd)"], t_first)
    err, e_sl = slicer_phase_error(w, t_first, c.vdd)
    tx_launch = launch_mv(t, w["v(pad_txd)"], t_first)

    # the RTL gear's view: eight outputs on each RX ck250 rising edge after the phase is held
    ck250 = wave.crossings(t, w["v(ck250_rx)"], c.vdd / 2, rising=True)
    ck250 = ck250[ck250 > T_ALIGN + 2 * TWORD_S]
    order = ["v(e0)", "v(o0)", "v(e1)", "v(o1)", "v(e2)", "v(o2)", "v(e3)", "v(o3)"]
    words = [list(tbits.to_logic(np.array([wave.sample(t, w[n], [tc])[0] for n in order]), c.vdd))
             for tc in ck250]
    try:
        cmp = tbits.compare_words(sent, words, min_bits=127)
    except ValueError as exc:
        if "no latency explains" not in str(exc):
            raise BenchError(f"bit compare: {exc}") from exc
        # over a quarter of the bits wrong at every latency: the least count over all latencies
        # is a lower bound on the errors at the true one (which can't be found from this data)
        cmp = tbits.compare_words(sent, words, min_bits=127, max_error_fraction=None)
        note(f"bit compare: no latency explains the data; bit_errors is the least over all "
             f"latencies, a lower bound ({exc})")

    # energy of one data bit (TX + RX; vgrs current counted at 1.8 V) and the clock lane's power
    for k in ("i_vdd_txd", "i_vdd_rxd", "i_vdd_clk", "i_vgrs_d", "i_vgrs_c"):
        if k not in figs:
            raise BenchError(f"lane run: {k} was not measured")
    p_data = -(figs["i_vdd_txd"] + figs["i_vdd_rxd"]) * c.vdd - figs["i_vgrs_d"] * 1.8
    p_clk = -figs["i_vdd_clk"] * c.vdd - figs["i_vgrs_c"] * 1.8
    ckd = w["v(ckd)"]
    rise = wave.crossings(t, ckd, c.vdd / 2, rising=True)
    fall = wave.crossings(t, ckd, c.vdd / 2, rising=False)
    rise = rise[rise > t_first]
    fall = fall[fall > rise[0]]
    n = min(len(rise) - 1, len(fall))
    duty = float(np.mean((fall[:n] - rise[:n]) / np.diff(rise[: n + 1])) * 100)

    say("bit_errors", int(cmp["errors"]))
    say("bits_compared", int(cmp["compared"]))
    say("latency_bits", int(cmp["latency_bits"]))
    say("word_rotation", int(cmp["rotation"]))
    say("eye_height_mv", float(e_pad["eye_height_v"] * 1e3))
    say("eye_width_ui", float(e_pad["eye_width_ui"]))
    say("tx_launch_mv", tx_launch)
    say("slicer_eye_height_mv", float(e_sl["eye_height_v"] * 1e3))
    say("slicer_phase_err_ps", float(abs(err) * 1e12))
    say("ckd_duty_pct", duty)
    say("data_pj_per_bit", float(p_data / 2e9 * 1e12))
    say("clock_lane_mw", float(p_clk * 1e3))
    try:
        from tobra import plots
        plots.eye_png(t, w["v(pad_rxd)"], t0, UI_S, str(c.workdir / f"eye_rx_pad_{c.name}.png"),
                      f"RX pad eye, PRBS7, transistor lane (schematic) at {c.name}")
    except Exception as exc:  # the plot is for the datasheet; the figures above stand without it
        note(f"eye plot not written: {exc}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as exc:
        print(f"lane: {exc}", file=sys.stderr)
        sys.exit(1)
