"""PRBS7 of the generated benches (Python standard library).

prbs7(n) is the bit sequence that benches/ser4.sp, benches/deser_r1.sp and benches/txdrv.sp were
written with: polynomial x^7 + x^6 + 1, Fibonacci register s seeded all ones, and each step emits
the register's oldest bit s[6] before it shifts in s[6] xor s[5]. So the sequence starts with the
seven seed ones, and prbs7(n)[7:] equals tobra.bits.prbs7(n - 7), which emits the new bit.
"""
from __future__ import annotations


def prbs7(n: int, seed: int = 0x7F) -> list[int]:
    """The first n bits (0/1 ints), oldest register bit first; period 127."""
    s = seed
    out = []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        out.append((s >> 6) & 1)
        s = ((s << 1) | b) & 0x7F
    return out
