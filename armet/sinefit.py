"""Four-parameter sine fit of a code record (IEEE Std 1241) and the codes' distance from an ideal quantiser.

The fit is y[n] = a cos(w n) + b sin(w n) + c, started from the three-parameter fit at the given frequency
and refined in w by linearising it until the step in w is below 1e-12 of w. Codes are taken as those of a
mid-rise quantiser (code k for an input of k..k+1 LSB above the bottom of the range), so a sine fitted
through them lies half an LSB below its input, and the ideal quantiser of the fitted sine is
floor(y + 0.5).
"""
import math
from dataclasses import dataclass

import numpy as np

from armet import model, spectrum


class SineFitError(ValueError):
    """The record cannot be fitted."""


@dataclass
class SineFit:
    amplitude: float          # in the record's units (codes)
    phase: float              # rad, of y = amplitude cos(2 pi f n + phase) + offset
    offset: float
    cycles_per_sample: float
    rms_residual: float
    iterations: int

    def evaluate(self, n: int) -> np.ndarray:
        t = np.arange(n)
        return self.amplitude * np.cos(2 * np.pi * self.cycles_per_sample * t + self.phase) + self.offset


@dataclass
class CodeErrors:
    fit: SineFit
    ideal: np.ndarray         # ideal quantiser of the fitted sine
    count: int                # codes that differ from it
    rms_lsb: float            # RMS of (code - ideal) over the whole record


def _record(values, least: int) -> np.ndarray:
    try:
        y = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as e:
        raise SineFitError(f"record is not numeric: {e}") from None
    if y.ndim != 1 or len(y) < least:
        raise SineFitError(f"need a one-dimensional record of at least {least} samples, got shape {y.shape}")
    if not np.all(np.isfinite(y)):
        raise SineFitError("record holds non-finite values")
    return y


def _three_parameter(y: np.ndarray, w: float):
    t = np.arange(len(y))
    d = np.column_stack([np.cos(w * t), np.sin(w * t), np.ones(len(y))])
    return np.linalg.lstsq(d, y, rcond=None)[0]


def fit(record, cycles_per_sample: float, max_iterations: int = 50) -> SineFit:
    y = _record(record, 8)
    if not 0 < cycles_per_sample < 0.5:
        raise SineFitError(f"the starting frequency must lie in (0, 0.5) cycles a sample, got {cycles_per_sample}")
    t = np.arange(len(y))
    w = 2 * np.pi * cycles_per_sample
    a, b, c = _three_parameter(y, w)

    # four-parameter refinement
    for k in range(1, max_iterations + 1):
        d = np.column_stack([np.cos(w * t), np.sin(w * t), np.ones(len(y)),
                             -a * t * np.sin(w * t) + b * t * np.cos(w * t)])
        a, b, c, dw = np.linalg.lstsq(d, y, rcond=None)[0]
        w += dw
        if not 0 < w < np.pi:
            raise SineFitError("the fitted frequency left (0, 0.5) cycles a sample")
        if abs(dw) <= 1e-12 * w:
            break
    else:
        raise SineFitError(f"the four-parameter fit did not converge in {max_iterations} iterations")

    a, b, c = _three_parameter(y, w)
    amplitude = math.hypot(a, b)
    if amplitude <= 1e-9 * max(float(np.abs(y).max()), 1.0):
        raise SineFitError("the record holds no sine")
    out = SineFit(amplitude, math.atan2(-b, a), c, w / (2 * np.pi), 0.0, k)
    out.rms_residual = float(np.sqrt(np.mean((y - out.evaluate(len(y))) ** 2)))
    return out


def ideal_codes(sine: SineFit, n: int, bits: int = 8) -> np.ndarray:
    return np.clip(np.floor(sine.evaluate(n) + 0.5), 0, 2 ** bits - 1).astype(int)


def code_errors(codes, cycles_per_sample: float, bits: int = 8) -> CodeErrors:
    y = _record(codes, 8)
    if np.any(y != np.round(y)) or y.min() < 0 or y.max() > 2 ** bits - 1:
        raise SineFitError(f"codes must be integers in 0..{2 ** bits - 1}")
    sine = fit(y, cycles_per_sample)
    ideal = ideal_codes(sine, len(y), bits)
    diff = y - ideal
    return CodeErrors(sine, ideal, int(np.count_nonzero(diff)), float(np.sqrt(np.mean(diff ** 2))))


@dataclass
class OffsetSweep:
    offsets_lsb: np.ndarray
    sndr_db: np.ndarray

    @property
    def low(self) -> float:
        return float(self.sndr_db.min())

    @property
    def high(self) -> float:
        return float(self.sndr_db.max())


def offset_sweep_sndr(params, vin, m: int, seed: int = 1, steps: int = 11, work=None,
                      vin_cmp=None) -> OffsetSweep:
    """The model's SNDR of the coherent record vin (M cycles) with the input moved over -0.5..+0.5 LSB.

    A short record's SNDR depends on where its samples fall against the code edges; the spread over one
    LSB of offset is the resolution to which that record can compare two converters. vin_cmp, S1's
    comparators' input (model.run), moves with it.
    """
    x = _record(vin, 8)
    xc = x if vin_cmp is None else _record(vin_cmp, 8)
    if len(xc) != len(x):
        raise SineFitError("vin_cmp must be as long as vin")
    if steps < 2:
        raise SineFitError("the sweep needs at least 2 steps")
    lsb = 2 * model.values_of(params)["vref_v"] / 2 ** model.BITS
    offsets = np.linspace(-0.5, 0.5, steps)
    sndr = []
    for k, off in enumerate(offsets):
        codes = model.run(params, x + off * lsb, seed=seed, work=None if work is None else f"{work}/offset{k}",
                          vin_cmp=xc + off * lsb)
        sndr.append(spectrum.measure(codes, len(x), m).sndr_db)
    return OffsetSweep(offsets, np.array(sndr))
