"""The transistor lane bench: one data bit and the clock lane, PRBS7 through pads and channel,
on the codes that the logic found on the model.

Run by ``signoff`` as the command bench ``lane`` at each corner (``signoff sim signoff/tobra.toml
lane --corner tt`` while designing). It includes ``$SIGNOFF_HEADER`` (the corner's models and
parameters) and ``$SIGNOFF_NETLIST`` (the leaf cells) in every deck it writes, works in
``$SIGNOFF_DIR`` and prints its figures as ``name = number``. The lane's wiring is the hand-written
top level spice/lane/lane.spice; this bench writes only sources, codes and control.

Steps:

1. The model at the corner: short block benches give the model's parameters
   (tobra.characterise), the RTL trains the link on the model (the harness build/model/tb_link,
   tobra.model_bench), and bit 0's trim codes and delay code are taken from the logic's outputs.
   The model's eye at the RX pad is taken at those codes.
2. The transistor lane at those codes, started as the product starts it: the clock lane runs from
   the start with clk_amp's fast-settle on for a lead (SETTLE), the data lane's driver idle (the
   line quiet, where the pad's quiet level is read), the RX reset released and align high during
   the lead, align low after it; then PRBS7. The eye at the RX pad (height, width, the width of an
   80 mV mask, its centre against the quiet level), the deserialiser's eight outputs sampled on the
   RX ck250 as the RTL gear does and compared with the bits sent (latency and word rotation found by
   search), CKd's duty and the CKd-to-CKdb spacing, the energy of one data bit and the clock lane's
   power.
3. Model against transistors: eye height and width at the RX pad (limit 20%), and the eye centre
   against the quiet level on both (review E5).

``--pattern`` sends other data in place of PRBS7, for the energy of the costliest data pattern
(outside CI: benches lane_prbs15, lane_clock and lane_sparse of benches/crossed/crossed.toml,
``make energy-pattern``): ``prbs15``, a fixed stretch of PRBS15 that puts its longest runs, 15
ones and 14 zeros, inside the window of the energy measurement (see PRBS15_START); ``clock``,
1010 repeated (a transition every bit); ``sparse``, a 1 and 15 zeros repeated (the zeros' share
near its most while the eye can still be aligned). Lead, codes, compare and eye are the PRBS7
run's; the bench also prints which bits the energy window holds (and for the stretch fails if they
are not the runs claimed). The model's eye case is PRBS7, so these runs print the model's eye
figures but no model-against-transistors error. The PRBS7 run's deck is the same text with or
without this option (tests/test_lane.py).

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
RST_TX_FALL_S = 3.0e-9    # rst_tx released at a ck1g fall; rst_sync passes it on three ck1g rises
                          # later (5.52 ns), so the dividers first toggle at 6.52 ns and ck250
                          # rises at ~6.9 + 4k ns, 2 ns from the data's changes (data_sources)
EDGE_S = 40e-12           # bench edges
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


def netlist_views(path) -> str:
    """How the bench's netlist holds its cells, for the decks' and figures' tags: "schematic",
    or "schematic; A, B extracted" for the cells that signoff's netlist marks "* NAME, extracted
    by ...". A missing netlist raises BenchError."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise BenchError(f"lane: the netlist {path} can't be read ({exc})") from exc
    ext = re.findall(r"^\* (\w+), extracted by ", text, flags=re.M)
    return "schematic; " + ", ".join(ext) + " extracted" if ext else "schematic"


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

def code_sources(prefix: str, code: int) -> str:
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

    The TX ck250 rises two div2 delays after the first ck1g rise that follows rst_sync's
    release (6.52 ns + ~0.4 ns at tt, then 4 ns apart; RST_TX_FALL_S); ser4 captures on that
    edge. Word k is held on d0..d7 from 0.9 + 4k ns to 4.9 + 4k ns, so it changes about 2 ns
    away from each capture edge at every corner (ser4's contract, doc/interfaces.rst).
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
* written by tobra/lane.py at corner {corner}; transistors ({views}) with estimated wire loads
.include {header}
.include {netlist}
"""

# The levels above the leaf cells: clk_div (three div2 and buffers) and the lane's top level.
LANE_INCLUDES = f"""\
.include {ROOT}/spice/clk/clk_div.spice
.include {ROOT}/spice/lane/lane.spice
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
# The transistor lane: sources and codes around spice/lane/lane.spice

T_LEAD_S = 20e-9          # SETTLE lead: clk_amp's fast-settle on, data driver idle (line quiet);
                          # the clkamp bench's settle_min (20 ns at every corner: from there on a
                          # longer SETTLE leaves the first period's duty within 0.25 points of 80 ns)
T_RST_RX_S = 10.25e-9     # RX reset released once clk_amp gives edges, inside the lead
T_ALIGN_S = T_LEAD_S + 2.25e-9   # align low after the lead: deser_ld holds its phase (C1)
T_EN_S = T_LEAD_S         # the data lane's driver leaves idle at the end of the lead
MASK_V = 0.080            # the pad eye's 80 mV mask (review D6)
N_WORDS = 18              # TX words sent after the lead (see transistor_lane)
T_CK_SETTLED_S = 30e-9    # after SETTLE falls, before CKd's duty and spacing are read: the
                          # clkamp bench's step when settle falls decays within 20-30 ns


# --------------------------------------------------------------------------------------------
# DATA PATTERNS: PRBS7 repeated (the signed-off run), or others for the costliest's energy

# The PRBS15 stretch: rtl/prbs_gen.sv's PRBS15 from its reset state (tobra.bits.prbs15, seed
# 0x7FFF), bits PRBS15_START on. Its run of 15 ones (bits 32752-32766 of the period) starts
# PRBS15_ONES_AT bits into the stretch, and the run of 14 zeros follows at once (the next period's
# first bits). Bit 0 of the stretch reaches the RX pad ~5 ns into the run, so the energy window
# (energy_window: 38.25 to 82.25 ns) holds bits ~66 to ~154 of the stretch: the runs, ~30 bits of
# 1010 and 1100 before them and the sparse ones after (10 followed by 13 zeros, 110 and 12 zeros,
# ...), ~30 bits clear of either end. The bench prints the bits the window holds and fails
# unless both runs are among them.
PRBS15_START = 32656
PRBS15_ONES_AT = 96
PRBS15_BITS = 8 * (N_WORDS + int(T_LEAD_S / TWORD_S) + 2)   # every word the deck sends


@dataclass(frozen=True)
class Pattern:
    """The data on the TX words, word k carrying bits 8k .. 8k+7: ``bits`` repeated (periodic:
    PRBS7's 127 bits, or a short pattern), or a stretch sent once (it must hold every bit the
    deck sends). runs: the longest runs of ones and zeros the energy window must hold."""
    name: str
    title: str                      # the deck's first line
    label: str                      # in notes and plot titles
    bits: np.ndarray
    periodic: bool = True
    runs: tuple[int, int] | None = None


PRBS7 = Pattern("prbs7", "lane: PRBS7 through the transistor lane", "PRBS7", tbits.prbs7(127))


def prbs15_stretch() -> np.ndarray:
    """The PRBS15 stretch (PRBS15_BITS bits from PRBS15_START)."""
    return tbits.prbs15(PRBS15_START + PRBS15_BITS)[PRBS15_START:]


PATTERN_NAMES = ("prbs7", "prbs15", "clock", "sparse")


def pattern(name: str) -> Pattern:
    """The pattern called name (PATTERN_NAMES). Another name raises BenchError."""
    if name == "prbs7":
        return PRBS7
    if name == "prbs15":
        return Pattern("prbs15", f"lane: a PRBS15 stretch (bits {PRBS15_START} to "
                       f"{PRBS15_START + PRBS15_BITS - 1}) through the transistor lane",
                       "PRBS15 stretch", prbs15_stretch(), periodic=False, runs=(15, 14))
    if name == "clock":
        return Pattern("clock", "lane: 1010 repeated (clock pattern) through the transistor lane",
                       "1010 clock pattern", np.array([1, 0], dtype=np.uint8))
    if name == "sparse":
        return Pattern("sparse", "lane: a 1 and 15 zeros repeated through the transistor lane",
                       "a 1 and 15 zeros", np.array([1] + [0] * 15, dtype=np.uint8))
    raise BenchError(f"lane: no data pattern {name!r} ({', '.join(PATTERN_NAMES)})")


def pattern_words(p: Pattern, n_words: int) -> list[list[int]]:
    """The TX words of pattern p (tx_words); a stretch shorter than n_words words raises
    BenchError (it would wrap)."""
    if not p.periodic and len(p.bits) < 8 * n_words:
        raise BenchError(f"pattern {p.name}: {len(p.bits)} bits, the deck sends {8 * n_words}")
    return tx_words(p.bits, n_words)


def energy_window(t_end: float) -> tuple[float, float]:
    """(t_a, t_b): the supplies' mean currents are taken from four words after align falls to
    whole words before the run's end, at least two words clear of it."""
    t_a = T_ALIGN_S + 4 * TWORD_S
    return t_a, t_a + int((t_end - t_a - 2 * TWORD_S) / TWORD_S) * TWORD_S


def window_bits(bits: np.ndarray, t0: float, t_a: float, t_b: float) -> dict:
    """The bits of a sequence (a stretch, or a periodic pattern laid out from eye_of's bit 0)
    whose UI at the RX pad, bit k at [t0 + k UI, t0 + (k+1) UI), lies inside [t_a, t_b]: first
    and last index, count, ones, transitions between them, longest runs of ones and zeros. A
    window outside the sequence raises BenchError."""
    first = int(np.ceil((t_a - t0) / UI_S - 1e-9))
    last = int(np.floor((t_b - t0) / UI_S + 1e-9)) - 1
    if first < 0 or last >= len(bits) or last - first < 1:
        raise BenchError(f"energy window: bits {first} to {last} are not inside the "
                         f"{len(bits)}-bit sequence")
    w = np.asarray(bits[first:last + 1], dtype=int)
    ones, zeros = tbits.longest_runs(w)
    return {"window_first_bit": first, "window_last_bit": last, "window_bits": len(w),
            "window_ones": int(w.sum()), "window_transitions": int(np.count_nonzero(np.diff(w))),
            "window_longest_ones": ones, "window_longest_zeros": zeros}


def lane_netlist(trim_e: int, trim_o: int, code: int, words) -> str:
    """The lane (spice/lane/lane.spice) with its bench sources: supplies, ck1g, the controls the
    RX logic drives (rst_rx, align, settle), the TX gear's words, and the codes."""
    return f"""\
{LANE_INCLUDES}
* --- supplies (bench): one a domain, so each one's energy is measured apart
{supplies(("vesd", "vdd_txd", "vdd_rxd", "vdd_clk"))}
{vgrs_rail("vgrs_d")}
{vgrs_rail("vgrs_c")}
* --- bench clock and the controls of the TX and RX logic
{clock_pair("ck1g", TCK_S, CK1G_RISE0_S)}
{release("rst_tx", RST_TX_FALL_S)}
{enable("en_tx", T_EN_S)}
{release("rst_rx", T_RST_RX_S)}
{release("align", T_ALIGN_S)}
{release("settle", T_LEAD_S)}
{code_sources("te", trim_e)}
{code_sources("to", trim_o)}
{code_sources("dc", code)}
{data_sources(words)}
Xlane d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb rst_tx en_tx rst_rx align settle
+ te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5 dc0 dc1 dc2 dc3 dc4 dc5
+ e0 o0 e1 o1 e2 o2 e3 o3 vdd_txd vdd_rxd vdd_clk vgrs_d vgrs_c vesd 0 lane
"""


def enable(net: str, t_rise_s: float) -> str:
    """A control held low from the start and raised at t_rise_s: 40 ps edge behind 1 kohm."""
    pts = f"0 0 {t_rise_s:.4e} 0 {t_rise_s + EDGE_S:.4e} {{vdd}}"
    return f"V{net} {net}_s 0 PWL({pts})\nR{net} {net}_s {net} 1k"


PROBES = {"pad_rxd": "v(xlane.pad_rxd)", "pad_txd": "v(xlane.pad_txd)",
          "vo_d": "v(xlane.vo_d)", "vr_d": "v(xlane.vr_d)", "ckd": "v(xlane.ckd)",
          "ckdb": "v(xlane.ckdb)", "ck250_rx": "v(xlane.ck250_rx)",
          "ck1g_rx": "v(xlane.ck1g_rx)", **{n: f"v({n})" for n in
                                             ("e0", "o0", "e1", "o1", "e2", "o2", "e3", "o3")}}


def lane_deck(c: Corner, trim_e: int, trim_o: int, code: int, n_words: int, t_end: float,
              out: str, pat: Pattern = PRBS7) -> str:
    words = pattern_words(pat, n_words)
    t_a, t_b = energy_window(t_end)
    meas = [f"tran 10p {t_end:.4e}", f"wrdata {out} " + " ".join(PROBES.values())]
    for src in ("vdd_txd", "vdd_rxd", "vdd_clk", "vgrs_d", "vgrs_c"):
        meas.append(f"meas tran i_{src} avg i(v{src}) from={t_a:.4e} to={t_b:.4e}")
        meas.append(f'echo "i_{src} = $&i_{src}"')
    return (PREAMBLE.format(title=pat.title, corner=c.name,
                            header=c.header, netlist=c.netlist, views=netlist_views(c.netlist))
            + lane_netlist(trim_e, trim_o, code, words) + CONTROL.format(body="\n".join(meas)))


def sent_bits(n_words: int, pat: Pattern = PRBS7) -> np.ndarray:
    return np.array(sum(pattern_words(pat, n_words), []), dtype=np.uint8)


def eye_of(t: np.ndarray, v: np.ndarray, t_first: float,
           pat: Pattern = PRBS7) -> tuple[float, dict]:
    """Eye of a waveform after t_first carrying pattern pat (PRBS7 unless given): (t0 of bit 0,
    tobra.eye.eye's figures).

    A periodic pattern of N bits (PRBS7: word k carries bits 8k .. 8k+7 mod 127) gives the start
    of bit 0 modulo N UI by tobra.eye.align, and the eye is judged on the bits wholly inside
    [t_first, end]. A stretch (sent once from bit 0) is aligned whole: tobra.eye.align takes it
    as periodic with its length and returns the latest start at or before t_first, which is the
    true one while the stretch is longer than the waveform from its bit 0 (the stretch must then
    cover every bit to the waveform's end, else ValueError)."""
    m = t >= t_first
    tt, vv = t[m], v[m]
    bits = pat.bits
    t0 = teye.align(tt, vv, bits, UI_S, tt[0], tt[-1])
    if not pat.periodic:
        if (tt[-1] - t0) / UI_S > len(bits):
            raise ValueError(f"the waveform runs {(tt[-1] - t0) / UI_S:.0f} UI from bit 0, past "
                             f"the {len(bits)}-bit stretch")
        return t0, teye.eye(tt, vv, bits, t0, UI_S, skip_bits=0, mask_v=MASK_V)
    reps = int(np.ceil((tt[-1] - t0) / UI_S / len(bits))) + 1
    return t0, teye.eye(tt, vv, np.tile(bits, reps), t0, UI_S, skip_bits=0, mask_v=MASK_V)


def pattern_at(pat: Pattern, k: np.ndarray) -> np.ndarray:
    """Bits k of pattern pat counted from the bit 0 that eye_of's t0 starts (modulo its period
    for a periodic pattern)."""
    return pat.bits[k % len(pat.bits)] if pat.periodic else pat.bits[k]


def launch_mv(t: np.ndarray, v: np.ndarray, t_first: float, pat: Pattern = PRBS7) -> float:
    """Launch amplitude at the TX pad: half the difference of the median 1 and median 0 at the
    eye's best phase (mid-UI for a GRS launch with droop)."""
    t0, e = eye_of(t, v, t_first, pat)
    m = t >= t_first
    k = np.arange(int(np.ceil((t_first - t0) / UI_S)), int((t[-1] - t0) / UI_S) - 1)
    ts = t0 + (k + e["best_phase_ui"]) * UI_S
    vs = wave.sample(t[m], v[m], ts)
    b = pattern_at(pat, k)
    return float((np.median(vs[b == 1]) - np.median(vs[b == 0])) / 2 * 1e3)


def transistor_lane(c: Corner, trim_e: int, trim_o: int, code: int,
                    pat: Pattern = PRBS7) -> dict:
    """Step 2: the transistor lane at these codes; returns its figures (see the module doc)."""
    # 18 words from the end of the lead: 16 of them (128 bits; 17 and 136 bits with 19 words at
    # every corner in the clean-clone CI of 3a3e4ef) reach the RTL gear's compare after the RX
    # latency and the gear's first words; prbs_bits asks for 127
    n_words = N_WORDS
    t_end = T_LEAD_S + n_words * TWORD_S
    run_ngspice(lane_deck(c, trim_e, trim_o, code, n_words + int(T_LEAD_S / TWORD_S) + 2, t_end,
                          "lane.txt", pat), c.workdir / "lane.sp")
    figs = figures((c.workdir / "lane.log").read_text())
    raw = wave.read_wrdata(c.workdir / "lane.txt")
    try:
        w = {k: raw[v] for k, v in PROBES.items()}
    except KeyError as exc:
        raise BenchError(f"lane run: {exc} not written") from exc
    t = raw["time"]
    out = {}

    # the quiet line (driver idle during the lead) and the eye once the data runs
    quiet = (t > T_LEAD_S - 10e-9) & (t < T_LEAD_S - 1e-9)
    out["pad_quiet_mv"] = float(np.mean(w["pad_rxd"][quiet]) * 1e3)
    t_first = T_EN_S + 6e-9
    try:
        t0, e_pad = eye_of(t, w["pad_rxd"], t_first, pat)
    except ValueError as exc:
        raise BenchError(f"RX pad eye: {exc}") from exc
    out["eye_height_mv"] = e_pad["eye_height_v"] * 1e3
    out["eye_width_ui"] = e_pad["eye_width_ui"]
    out["eye_mask_width_ui"] = e_pad["mask_width_ui"]
    out["eye_centre_mv"] = e_pad["threshold_v"] * 1e3 - out["pad_quiet_mv"]
    out["tx_launch_mv"] = launch_mv(t, w["pad_txd"], t_first, pat)
    _, e_sl = eye_of(t, w["vo_d"] - w["vr_d"], t_first, pat)
    out["slicer_eye_height_mv"] = e_sl["eye_height_v"] * 1e3
    out["_t0"], out["_t"], out["_pad"] = t0, t, w["pad_rxd"]

    # the RTL gear's view: eight outputs on each RX ck250 rising edge after align is low
    ck250 = wave.crossings(t, w["ck250_rx"], c.vdd / 2, rising=True)
    ck250 = ck250[ck250 > T_ALIGN_S + 2 * TWORD_S]
    order = ["e0", "o0", "e1", "o1", "e2", "o2", "e3", "o3"]
    words = [list(tbits.to_logic(np.array([wave.sample(t, w[n], [tc])[0] for n in order]), c.vdd))
             for tc in ck250]
    # the bits sent: data words from time 0, the driver idle until T_EN_S
    sent = sent_bits(n_words + int(T_LEAD_S / TWORD_S) + 2, pat)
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
    out.update(bit_errors=int(cmp["errors"]), bits_compared=int(cmp["compared"]),
               latency_bits=int(cmp["latency_bits"]), word_rotation=int(cmp["rotation"]))

    # CKd at the slicers: duty, and the spacing of CKd's rise to CKdb's rise (E4), once clk_amp
    # has left its fast-settle (T_CK_SETTLED_S after SETTLE falls); the drift of each from the
    # middle third of that window to the last third says how settled they are
    t_ck = T_LEAD_S + T_CK_SETTLED_S
    try:
        out["ckd_duty_pct"] = wave.clock_duty_pct(t, w["ckd"], c.vdd / 2, t_ck)
        sp = wave.edge_spacing_s(t, w["ckd"], w["ckdb"], c.vdd / 2, t_ck)
        thirds = np.array_split(sp, 3)
        t_mid = t_ck + (t[-1] - t_ck) / 3
        t_late = t_ck + 2 * (t[-1] - t_ck) / 3
        duty_drift = (wave.clock_duty_pct(t, w["ckd"], c.vdd / 2, t_late)
                      - wave.clock_duty_pct(t[t < t_late], w["ckd"][t < t_late], c.vdd / 2, t_mid))
    except ValueError as exc:
        raise BenchError(f"CKd: {exc}") from exc
    out["ckd_spacing_ps"] = float(np.mean(sp) * 1e12)
    out["ckd_spacing_err_max_ps"] = float(np.max(np.abs(sp - UI_S)) * 1e12)
    out["ckd_spacing_drift_ps"] = float((np.mean(thirds[2]) - np.mean(thirds[1])) * 1e12)
    out["ckd_duty_drift_pct"] = float(duty_drift)

    # energy of one data bit (TX + RX; vgrs current counted at 1.8 V) and the clock lane's power
    for k in ("i_vdd_txd", "i_vdd_rxd", "i_vdd_clk", "i_vgrs_d", "i_vgrs_c"):
        if k not in figs:
            raise BenchError(f"lane run: {k} was not measured")
    p_data = -(figs["i_vdd_txd"] + figs["i_vdd_rxd"]) * c.vdd - figs["i_vgrs_d"] * 1.8
    p_clk = -figs["i_vdd_clk"] * c.vdd - figs["i_vgrs_c"] * 1.8
    out["data_pj_per_bit"] = float(p_data / 2e9 * 1e12)
    out["clock_lane_mw"] = float(p_clk * 1e3)

    # another pattern than PRBS7: the bits the energy window holds at the RX pad (the TX draws
    # for a bit a few hundred ps before it reaches the pad, the RX after: the stretch's runs sit
    # ~30 bits clear of the ends)
    if pat is not PRBS7:
        # a periodic pattern laid out from t0's bit 0 (at most one period before t_first)
        seq = pattern_at(pat, np.arange(len(sent) + len(pat.bits))) if pat.periodic else pat.bits
        win = window_bits(seq, t0, *energy_window(t_end))
        if pat.runs and (win["window_longest_ones"] < pat.runs[0]
                         or win["window_longest_zeros"] < pat.runs[1]):
            raise BenchError(f"energy window: bits {win['window_first_bit']} to "
                             f"{win['window_last_bit']} of the {pat.label} hold runs of "
                             f"{win['window_longest_ones']} ones and {win['window_longest_zeros']} "
                             f"zeros, not the runs of {pat.runs[0]} and {pat.runs[1]} claimed")
        out.update(win)
    return out


def model_err_pct(model: float, transistor: float) -> float | None:
    """The model's error against the transistor lane, |model - transistor| / transistor in %,
    or None where the transistor eye is shut (height or width <= 0): there is no reference, and
    the row that reads the figure then has no value (a failure, never a pass)."""
    if not transistor > 0:
        return None
    return abs(model - transistor) / transistor * 100


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--codes", help="TRIM_E,TRIM_O,DELAY: run the transistor lane at these codes "
                    "and skip the model (a design aid; signoff runs the bench without it)")
    ap.add_argument("--pattern", choices=PATTERN_NAMES, default="prbs7",
                    help="the data: PRBS7 repeated (the signed-off run), or another pattern for "
                    "the energy of the costliest (benches lane_PATTERN, outside CI)")
    args = ap.parse_args(argv)
    pat = pattern(args.pattern)
    c = Corner.from_env()
    note(f"transistor lane at {c.name}: vdd {c.vdd} V, vgrs {c.vgrs} V ({netlist_views(c.netlist)}, "
         "estimated wire loads)")

    model = None
    if args.codes:
        trim_e, trim_o, code = (int(x) for x in args.codes.split(","))
        note("codes: given on the command line (design aid), not from the logic")
    else:
        from tobra import model_bench
        model = model_bench.lane_codes(c)
        trim_e, trim_o, code = model["trim_e"], model["trim_o"], model["dly"]
        note("codes: bit 0's trim and delay codes from the logic's RTL trained on the model at "
             f"{c.name} (train time {model['train_time_us']:.2f} us, model)")
    say("trim_even_code", trim_e)
    say("trim_odd_code", trim_o)
    say("delay_code", code)

    if pat.name == "prbs15":
        note(f"data: {pat.title[len('lane: '):]}, from prbs_gen's reset state; its run of 15 "
             f"ones starts at bit {PRBS15_ONES_AT}")
        say("pattern_first_bit", PRBS15_START)
    elif pat is not PRBS7:
        note(f"data: {pat.title[len('lane: '):-len(' through the transistor lane')]}")
    tr = transistor_lane(c, trim_e, trim_o, code, pat)
    for k, v in tr.items():
        if not k.startswith("_"):
            say(k, v)
    if model is not None:
        h_m, w_m = model["eye_height_mv"], model["eye_width_ui"]
        say("model_eye_height_mv", h_m)
        say("model_eye_width_ui", w_m)
        say("model_eye_centre_mv", model["eye_centre_mv"])
        if pat is PRBS7:
            for name, m, t in (("model_height_err_pct", h_m, tr["eye_height_mv"]),
                               ("model_width_err_pct", w_m, tr["eye_width_ui"])):
                err = model_err_pct(m, t)
                if err is None:
                    note(f"{name}: not printed, the transistor eye is shut ({t:.4g}): no "
                         "reference")
                else:
                    say(name, err)
        else:
            note("the model's eye figures are its PRBS7 eye case: no model-against-transistors "
                 f"error is printed for the {pat.label}")
    try:
        from tobra import plots
        tag = "" if pat is PRBS7 else f"{pat.name}_"
        plots.eye_png(tr["_t"], tr["_pad"], tr["_t0"], UI_S,
                      str(c.workdir / f"eye_rx_pad_{tag}{c.name}.png"),
                      f"RX pad eye, {pat.label}, transistor lane ({netlist_views(c.netlist)}) at "
                      f"{c.name}")
    except Exception as exc:  # the plot is for the datasheet; the figures above stand without it
        note(f"eye plot not written: {exc}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as exc:
        print(f"lane: {exc}", file=sys.stderr)
        sys.exit(1)
