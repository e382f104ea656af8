"""Tests of tobra.bits: PRBS7, logic levels, latency search, word compare, worst()."""
from __future__ import annotations

import numpy as np
import pytest

from tobra.bits import (compare_words, find_latency, longest_runs, prbs7, prbs15, self_period,
                        to_logic, worst)


# ------------------------------------------------------------------------------------------
# prbs7

def test_prbs7_period_and_weight():
    p = prbs7(3 * 127)
    assert p.dtype == np.uint8
    assert np.array_equal(p[:127], p[127:254]) and np.array_equal(p[:127], p[254:])
    # no shorter period: every shift 1..126 differs somewhere in one period
    for d in range(1, 127):
        assert not np.array_equal(p[d:d + 127], p[:127]), d
    assert int(p[:127].sum()) == 64  # 64 ones, 63 zeros


def test_prbs7_polynomial_and_start():
    p = prbs7(300).astype(int)
    # x^7 + x^6 + 1: b[k] = b[k-7] xor b[k-6]
    k = np.arange(7, 300)
    assert np.array_equal(p[k], p[k - 7] ^ p[k - 6])
    # from seed 0x7F (all ones): s6 = s5 = 1 for six steps, then 1000000 gives a 1
    assert p[:8].tolist() == [0, 0, 0, 0, 0, 0, 1, 0]
    # longest runs: 7 ones (state 1111111) and 6 zeros
    s = "".join(map(str, prbs7(127 + 7)))
    assert "1111111" in s and "11111111" not in s
    assert "000000" in s and "0000000" not in s


def test_prbs7_bad_args():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)
    with pytest.raises(ValueError):
        prbs7(10, seed=0x80)
    with pytest.raises(ValueError):
        prbs7(-1)
    assert prbs7(0).size == 0


# ------------------------------------------------------------------------------------------
# prbs15, longest_runs

def test_prbs15_period_weight_and_polynomial():
    p = prbs15(32767 + 400).astype(int)
    assert np.array_equal(p[:400], p[32767:])
    assert int(p[:32767].sum()) == 16384  # 16384 ones, 16383 zeros
    # x^15 + x^14 + 1: b[k] = b[k-15] xor b[k-14] (rtl/prbs_gen.sv)
    k = np.arange(15, len(p))
    assert np.array_equal(p[k], p[k - 15] ^ p[k - 14])
    # no period of 127 (a PRBS7 would have one) nor any short one
    for d in (1, 2, 7, 127, 255):
        assert not np.array_equal(p[d:d + 400], p[:400]), d


def test_prbs15_runs_from_the_reset_state():
    p = prbs15(32767)
    # from the state all ones: 14 zeros, then 1 (state 100...0 shifts in a 1 after 14 steps)
    assert p[:16].tolist() == [0] * 14 + [1, 0]
    # the period's last 15 bits are the run of 15 ones (the state all ones), the only one
    assert p[-16:].tolist() == [0] + [1] * 15
    assert longest_runs(p) == (15, 14)
    assert longest_runs(prbs7(127 + 7)) == (7, 6)
    with pytest.raises(ValueError):
        prbs15(10, seed=0)
    with pytest.raises(ValueError):
        prbs15(10, seed=0x8000)


def test_longest_runs_known_answers():
    assert longest_runs([1, 1, 0, 1, 1, 1, 0, 0]) == (3, 2)
    assert longest_runs([0, 0, 0]) == (0, 3)
    assert longest_runs([]) == (0, 0)
    with pytest.raises(ValueError):
        longest_runs([0, 2, 1])


# ------------------------------------------------------------------------------------------
# to_logic

def test_to_logic_thresholds():
    # vdd 1.8 V: 0 below 0.72 V, 1 above 1.08 V, unknown between (0.1 mV either side of
    # each limit; exactly at a limit is left to rounding of 0.4 * vdd)
    v = [0.0, 0.7199, 0.7201, 0.9, 1.0799, 1.0801, 1.8, float("nan")]
    assert to_logic(v, 1.8).tolist() == [0, 0, -1, -1, -1, 1, 1, -1]
    # scales with vdd: 1.0 V is 1 at vdd 1.6 (limit 0.96) but unknown at 1.71 (limit 1.026)
    assert to_logic([1.0], 1.6).tolist() == [1]
    assert to_logic([1.0], 1.71).tolist() == [-1]
    with pytest.raises(ValueError):
        to_logic([0.0], 0.0)


# ------------------------------------------------------------------------------------------
# find_latency

def test_find_latency_known_with_planted_errors():
    sent = prbs7(400)
    rx = sent[19:19 + 254].astype(int)
    rx[[5, 50, 100]] ^= 1  # three flipped bits
    rx[200] = -1           # one unknown bit: an error too
    assert find_latency(sent, rx, 127) == (19, 4, 254)


def test_find_latency_negative():
    # the receiver caught 5 bits before the pattern began: received[5] = sent[0], L = -5
    sent = prbs7(100)  # shorter than a period: no periodic ambiguity
    rx = np.concatenate(([1, 0, 1, 1, 0], sent[:80]))
    assert find_latency(sent, rx, 60) == (-5, 0, 80)


def test_find_latency_periodic_is_modulo_the_period():
    # sent holds four periods; received starts 146 = 127 + 19 bits in: latency is known only
    # modulo 127 and is reported as 19, comparing all 254 received bits
    sent = prbs7(4 * 127)
    rx = sent[146:146 + 254].astype(int)
    assert self_period(sent, 127) == 127
    assert find_latency(sent, rx, 127) == (19, 0, 254)
    # an error burst in the first 108 bits: the member L = -108 of the class would skip it
    # (0 errors on 146 bits), but the class is scored on its member comparing the most bits
    rx[:20] ^= 1
    assert find_latency(sent, rx, 127) == (19, 20, 254)
    # 63 errors in 254 bits is still accepted (4 * 63 <= 254); 64 is not
    rx[20:63] ^= 1
    assert find_latency(sent, rx, 127) == (19, 63, 254)
    rx[63] ^= 1
    with pytest.raises(ValueError, match="explains"):
        find_latency(sent, rx, 127)


def test_find_latency_raises():
    sent = prbs7(254)
    with pytest.raises(ValueError, match="overlap"):
        find_latency(sent, sent[:100], 127)             # received shorter than min_overlap
    with pytest.raises(ValueError, match="ambiguous"):
        find_latency(sent, -np.ones(200, int), 127)     # all unknown: every latency ties
    with pytest.raises(ValueError, match="explains"):
        find_latency(sent, np.zeros(200, int), 127)     # dead line: ~1/2 errors everywhere
    with pytest.raises(ValueError):
        find_latency(sent, 1 - sent[19:219], 127)        # inverted line (a tie, as it happens)
    with pytest.raises(ValueError, match="ambiguous"):
        # one period sent, two received: 19 (108 bits) and -108 (127 bits) both match; sent is
        # too short to show its own period, so they are not known to be the same alignment
        find_latency(prbs7(127), np.tile(prbs7(127), 3)[19:19 + 254], 100)
    with pytest.raises(ValueError):
        find_latency(sent, [0, 1, 2] * 60, 127)         # not a bit
    with pytest.raises(ValueError):
        find_latency(sent, sent, 0)                      # min_overlap < 1


# ------------------------------------------------------------------------------------------
# compare_words

def _words(stream):
    return [list(stream[8 * m:8 * m + 8]) for m in range(len(stream) // 8)]


def test_compare_words_latency_rotation_errors():
    # PRBS7 shifted by 19 bits: word m holds sent bits 8m + 19 ..: 2 whole words and 3 bits
    sent = prbs7(600)
    stream = sent[19:19 + 8 * 40].astype(int)
    stream[[0, 33, 77, 150, 319]] ^= 1  # five planted errors, one in the first and last word
    stream[64] = -1                     # and an unknown bit
    r = compare_words(sent, _words(stream), 254)
    assert r == {"errors": 6, "compared": 320, "latency_bits": 19, "word_latency": 2,
                 "rotation": 3}


def test_compare_words_no_rotation():
    sent = prbs7(600)
    r = compare_words(sent, _words(sent[24:24 + 8 * 32]), 254)
    assert (r["word_latency"], r["rotation"], r["errors"], r["compared"]) == (3, 0, 0, 256)


def test_compare_words_bad_words_raise():
    sent = prbs7(600)
    words = _words(sent[:256])
    words[3] = words[3][:7]
    with pytest.raises(ValueError):
        compare_words(sent, words, 127)
    with pytest.raises(ValueError):
        compare_words(sent, [], 127)


# ------------------------------------------------------------------------------------------
# worst

def test_worst_both_senses_both_orders():
    a = {"tt": 0.15, "ss_hot": 0.11, "ff_cold": 0.17}
    b = dict(reversed(list(a.items())))
    for d in (a, b):
        assert worst(d, "min") == ("ss_hot", 0.11)
        assert worst(d, "max") == ("ff_cold", 0.17)
    # negative values: the smallest is the most negative
    assert worst({"x": -1.0, "y": -3.0}, "min") == ("y", -3.0)
    assert worst({"y": -3.0, "x": -1.0}, "max") == ("x", -1.0)


def test_worst_raises():
    with pytest.raises(ValueError):
        worst({}, "min")
    with pytest.raises(ValueError):
        worst({"a": 1.0, "b": float("nan")}, "min")
    with pytest.raises(ValueError):
        worst({"a": 1.0}, "mean")
    with pytest.raises(ValueError):
        worst({"a": "high"}, "max")


def test_find_latency_lower_bound_when_not_strict():
    # 40 of 120 bits flipped (1/3): the strict call refuses; without the test the least error
    # count over all latencies is the planted 40 at the true latency 11 (a wrong latency of a
    # PRBS7 gives about half the bits wrong, so it can't do better)
    sent = np.tile(prbs7(127), 2)
    rx = sent[11:131].copy()
    flip = np.arange(0, 120, 3)
    rx[flip] ^= 1
    with pytest.raises(ValueError, match="no latency explains"):
        find_latency(sent, rx, 100)
    lat, err, comp = find_latency(sent, rx, 100, max_error_fraction=None)
    assert (lat, err, comp) == (11, 40, 120)
