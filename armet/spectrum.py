"""Coherent-sine spectrum figures of a code record: SNDR, SFDR, ENOB.

The record holds N codes of a sine of M cycles (M and N coprime), so the carrier falls in bin M and no
window is needed. Power is summed over bins 1..N/2 (DC excluded):
  SNDR = 10 log10(P(M) / sum of every other bin)
  SFDR = 10 log10(P(M) / largest other bin)
Codes are taken as they are; a missing, short, non-finite or non-numeric record is an error.
"""
import math
from dataclasses import dataclass

import numpy as np


class RecordError(ValueError):
    """The record cannot be measured."""


@dataclass
class Figures:
    sndr_db: float
    sfdr_db: float
    enob: float
    amplitude: float       # carrier amplitude in codes
    spur_bin: int          # where the largest spur lies
    hd3_dbc: float         # third harmonic (aliased), dB below the carrier


def as_record(codes, n: int) -> np.ndarray:
    if codes is None:
        raise RecordError("no record")
    try:
        x = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as e:
        raise RecordError(f"record is not numeric: {e}") from e
    if x.ndim != 1:
        raise RecordError(f"record must be one-dimensional, got shape {x.shape}")
    if len(x) != n:
        raise RecordError(f"record has {len(x)} samples, expected {n}")
    if not np.all(np.isfinite(x)):
        raise RecordError("record holds non-finite values")
    return x


def alias(k: int, n: int) -> int:
    k %= n
    return n - k if k > n // 2 else k


def measure(codes, n: int, m: int) -> Figures:
    if n < 8 or not (0 < m < n / 2):
        raise RecordError(f"need 0 < M < N/2 with N >= 8, got N={n} M={m}")
    if math.gcd(n, m) != 1:
        raise RecordError(f"M={m} and N={n} are not coprime: the record is not coherent")
    x = as_record(codes, n)
    spec = np.fft.rfft(x - x.mean())
    p = np.abs(spec) ** 2
    p[0] = 0.0
    if n % 2 == 0:
        p[n // 2] /= 2.0     # the Nyquist bin is counted once
    p_sig = p[m]
    if p_sig <= 0:
        raise RecordError("no carrier in bin M")
    rest = p.copy()
    rest[m] = 0.0
    p_nd = rest.sum()
    amplitude = 2.0 * math.sqrt(p_sig) / n
    if p_nd <= 0:
        # only an exactly periodic, undistorted record gets here
        return Figures(math.inf, math.inf, math.inf, amplitude, -1, math.inf)
    spur = int(np.argmax(rest))
    sndr = 10 * math.log10(p_sig / p_nd)
    sfdr = 10 * math.log10(p_sig / rest[spur])
    h3 = rest[alias(3 * m, n)]
    hd3 = 10 * math.log10(p_sig / h3) if h3 > 0 else math.inf
    return Figures(sndr, sfdr, (sndr - 1.76) / 6.02, amplitude, spur, hd3)


def ideal_codes(n: int, m: int, bits: int = 8, dbfs: float = -0.5, phase: float = 0.3) -> np.ndarray:
    """An ideal mid-rise quantised coherent sine: the known answer for the tests and the model."""
    full = 2 ** (bits - 1)
    a = full * 10 ** (dbfs / 20)
    t = np.arange(n)
    v = a * np.sin(2 * np.pi * m * t / n + phase)
    return np.clip(np.floor(v + full), 0, 2 ** bits - 1)
