"""Bits: the PRBS7 and PRBS15 patterns, logic levels, and the compare of received bits with sent
ones.

Latency convention throughout: received[k] carries sent[k + latency] (latency in bits).
"""
from __future__ import annotations

import math

import numpy as np

PRBS7_PERIOD = 127
PRBS15_PERIOD = 32767


def _fibonacci(n, seed, order: int) -> np.ndarray:
    """n bits of the Fibonacci register of x^order + x^(order-1) + 1 from a nonzero seed:
    b = s[order-1] xor s[order-2]; s = (s << 1 | b) masked to order bits; each step emits b."""
    n = int(n)
    seed = int(seed)
    mask = (1 << order) - 1
    if n < 0:
        raise ValueError("n must be >= 0")
    if not 0 < seed <= mask:
        raise ValueError(f"seed must be a nonzero {order}-bit value")
    out = np.empty(n, dtype=np.uint8)
    s = seed
    for k in range(n):
        b = ((s >> (order - 1)) ^ (s >> (order - 2))) & 1
        s = ((s << 1) | b) & mask
        out[k] = b
    return out


def prbs7(n, seed=0x7F) -> np.ndarray:
    """The first n bits of PRBS7, polynomial x^7 + x^6 + 1 (ITU-T O.150), period 127.

    Fibonacci register s (7 bits, nonzero): b = s[6] xor s[5]; s = (s << 1 | b) & 0x7F; each
    step emits b. One period holds 64 ones and 63 zeros (all 7-bit words but 0000000 appear).
    """
    return _fibonacci(n, seed, 7)


def prbs15(n, seed=0x7FFF) -> np.ndarray:
    """The first n bits of PRBS15, polynomial x^15 + x^14 + 1 (ITU-T O.150), period 32767.

    Fibonacci register s (15 bits, nonzero): b = s[14] xor s[13]; s = (s << 1 | b) & 0x7FFF;
    each step emits b: b[k] = b[k-15] xor b[k-14], as rtl/prbs_gen.sv sends it from its reset
    state 0x7FFF. One period holds 16384 ones and 16383 zeros; its longest runs are 15 ones
    (the state all ones, the last 15 bits of a period from seed 0x7FFF) and 14 zeros (the first
    14 bits).
    """
    return _fibonacci(n, seed, 15)


def longest_runs(bits) -> tuple[int, int]:
    """(longest run of ones, longest run of zeros) in a 1-D sequence of 0 and 1 (0 for a value
    that does not occur). Raises ValueError on other values."""
    b = _bits_array(bits, "bits", allow_unknown=False)
    best = {0: 0, 1: 0}
    run, prev = 0, None
    for x in b:
        run = run + 1 if x == prev else 1
        prev = x
        best[int(x)] = max(best[int(x)], run)
    return best[1], best[0]


def to_logic(v, vdd) -> np.ndarray:
    """Logic value of voltages: 1 if v > 0.6 vdd, 0 if v < 0.4 vdd, else -1 (unknown).

    NaN is unknown. Returns an int array of the shape of v.
    """
    vdd = float(vdd)
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError("vdd must be a positive number")
    v = np.asarray(v, dtype=float)
    out = np.full(v.shape, -1, dtype=int)
    out[v > 0.6 * vdd] = 1
    out[v < 0.4 * vdd] = 0
    return out


def _bits_array(x, name, allow_unknown) -> np.ndarray:
    a = np.asarray(x)
    if a.ndim != 1:
        raise ValueError(f"{name} must be 1-D")
    try:
        ai = a.astype(int)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} holds non-numeric values") from exc
    ok = (ai == a) & ((ai == 0) | (ai == 1) | ((ai == -1) & allow_unknown))
    if not np.all(ok):
        raise ValueError(f"{name} holds values other than {'-1, ' if allow_unknown else ''}0, 1")
    return ai


def self_period(sent, min_overlap) -> int | None:
    """Smallest shift p >= 1 under which sent agrees with itself over >= min_overlap bits.

    That is sent[i] == sent[i + p] for all i, with len(sent) - p >= min_overlap. Latencies that
    differ by p compare the received bits with the same sent bits wherever both overlap, so no
    compare of min_overlap bits can tell them apart. None if there is no such shift.
    """
    s = _bits_array(sent, "sent", allow_unknown=False)
    for p in range(1, len(s) - int(min_overlap) + 1):
        if np.array_equal(s[p:], s[:-p]):
            return p
    return None


def find_latency(sent, received, min_overlap, max_error_fraction=0.25) -> tuple[int, int, int]:
    """Latency (bits) at which received[k] = sent[k + latency]: (latency_bits, errors, compared).

    Every latency L (negative ones too) that overlaps at least min_overlap bits is tried:
    compared(L) = number of k with 0 <= k < len(received) and 0 <= k + L < len(sent);
    errors(L) = number of those k with received[k] != sent[k + L]; an unknown received bit
    (-1) is always an error.

    Periodic patterns. If sent repeats with period p (self_period: sent[i] = sent[i + p] over
    at least min_overlap bits, e.g. p = 127 for two periods of PRBS7), then latencies L and
    L + p compare with the same sent bits and differ only in which bits overlap: the latency is
    known only modulo p. The latencies are grouped in classes modulo p (each latency its own
    class when sent has no such period); a class is scored by its member with the most bits
    compared (a superset of the others' bits), ties to the smallest non-negative latency, else
    the one nearest zero. The class with fewest errors wins. An absolute latency of p or more
    can't be measured with a pattern of period p: the reported one is the class's
    representative, usually its member in [0, p).

    Raises ValueError if no latency overlaps min_overlap bits; if two classes tie for the
    fewest errors (ambiguous: e.g. received all unknown, or a sent stream too short to show its
    own period against a received stream that shows it); or if the best has errors on more than
    1/4 of the bits it compares (max_error_fraction), where a wrong alignment of a PRBS gives
    about 1/2 (a dead or inverted line: a latency found there would mean nothing, and a constant
    line favours the latencies that compare fewest bits). With max_error_fraction=None that last
    test is left out: the result is then the least error count over all latencies, a lower
    bound on the errors at the true latency, with a latency that means nothing.
    """
    s = _bits_array(sent, "sent", allow_unknown=False)
    r = _bits_array(received, "received", allow_unknown=True)
    min_overlap = int(min_overlap)
    if min_overlap < 1:
        raise ValueError("min_overlap must be >= 1")
    ns, nr = len(s), len(r)
    lats = np.arange(-(nr - min_overlap), ns - min_overlap + 1)
    if nr < min_overlap or ns < min_overlap:
        raise ValueError(f"no latency overlaps {min_overlap} bits (sent {ns}, received {nr})")

    errs, comps = [], []
    for lat in lats:
        k0, k1 = max(0, -lat), min(nr, ns - lat)
        rr = r[k0:k1]
        ss = s[k0 + lat:k1 + lat]
        comps.append(k1 - k0)
        errs.append(int(np.count_nonzero(rr != ss)))
    errs = np.array(errs)
    comps = np.array(comps)

    p = self_period(s, min_overlap)
    classes: dict[int, int] = {}  # class key -> index into lats of its representative
    for j, lat in enumerate(lats):
        key = int(lat) % p if p else int(lat)
        if key not in classes or _better_rep(lat, comps[j], lats[classes[key]],
                                             comps[classes[key]]):
            classes[key] = j
    reps = np.array(sorted(classes.values()))
    best = int(np.min(errs[reps]))
    winners = reps[errs[reps] == best]
    if len(winners) > 1:
        shown = ", ".join(str(int(lats[j])) for j in winners[:6])
        raise ValueError(f"ambiguous latency: {len(winners)} latencies ({shown}"
                         f"{', ...' if len(winners) > 6 else ''}) not equal modulo the pattern "
                         f"period ({p}) tie at {best} errors")
    j = int(winners[0])
    if max_error_fraction is not None and errs[j] > max_error_fraction * comps[j]:
        raise ValueError(f"no latency explains the data: the best, {int(lats[j])}, has "
                         f"{int(errs[j])} errors in {int(comps[j])} bits (> "
                         f"{max_error_fraction:g}; a wrong alignment of a PRBS gives about 1/2)")
    return int(lats[j]), int(errs[j]), int(comps[j])


def _better_rep(lat, comp, cur_lat, cur_comp) -> bool:
    """Class representative order: most bits compared, then smallest latency >= 0, then |L|."""
    if comp != cur_comp:
        return comp > cur_comp
    if (lat >= 0) != (cur_lat >= 0):
        return lat >= 0
    return abs(lat) < abs(cur_lat)


def compare_words(sent_bits, words, min_bits, max_error_fraction=0.25) -> dict:
    """Compare RX words with the bits sent; find the word latency and the bit rotation.

    ``words`` are the 8-bit words sampled at successive RX ck250 edges, each in time order
    (oldest bit first), as 0, 1 or -1 (unknown). They are concatenated into one stream,
    stream[8 m + i] = words[m][i], and find_latency(sent_bits, stream, min_bits) gives L:
    word 0 bit 0 carries sent bit L. word_latency = L // 8 (whole words), rotation = L % 8
    (bits, 0..7); e.g. L = 19: word m holds sent bits 8 (m + 2) + 3 .. 8 (m + 2) + 10.
    Returns dict(errors, compared, latency_bits, word_latency, rotation); max_error_fraction
    as in find_latency.
    """
    stream = []
    for m, w in enumerate(words):
        w = list(w)
        if len(w) != 8:
            raise ValueError(f"word {m} has {len(w)} bits, expected 8")
        stream.extend(w)
    if not stream:
        raise ValueError("no words to compare")
    lat, errors, compared = find_latency(sent_bits, np.array(stream), min_bits,
                                         max_error_fraction)
    return {"errors": errors, "compared": compared, "latency_bits": lat,
            "word_latency": lat // 8, "rotation": lat % 8}


def worst(values: dict[str, float], sense: str) -> tuple[str, float]:
    """The worst entry of ``values``: sense "min" (smallest is worst) or "max" (largest is).

    Ties go to the first in the dict's order. Raises ValueError on an empty dict, a NaN or
    non-numeric value, or an unknown sense.
    """
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', not {sense!r}")
    if not values:
        raise ValueError("no values")
    items = []
    for name, val in values.items():
        try:
            x = float(val)
        except (TypeError, ValueError) as exc:
            raise ValueError(f"{name}: value {val!r} is not a number") from exc
        if math.isnan(x):
            raise ValueError(f"{name}: value is NaN")
        items.append((name, x))
    pick = min if sense == "min" else max
    return pick(items, key=lambda nv: nv[1])
