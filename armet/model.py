"""Driver of the real-number model (model/armet_model.sv in the Verilator harness build/model/armet_model).

The parameter file holds one `name value` line for every name in PARAM_NAMES ('#' comments, SI units).
run() feeds one record of differential input volts, one sample a clock cycle, and returns the codes of the
VALID samples with code i belonging to input sample i; long_record() gives SNDR and SFDR per seed.
S1's timing terms act on the input waveform, which only the driver holds: inputs() forms S1's sample
through the sampler's one-pole track and the input at S1's comparators' reading instant.
"""
import argparse
import math
import re
import subprocess
import sys
import tempfile
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from armet import spectrum

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "armet_model"
STAGES = 4
STAGE_TERMS = ("ota_gain_db", "gbw_hz", "beta", "settle_s", "gain_other", "offset_v", "cmp_offset_v",
               "cmp_sigma_v", "dac_error", "cap_sigma", "cmp_delay_s")
PARAM_NAMES = (("fs_hz", "vref_v")
               + tuple(f"s{i}_{t}" for i in range(1, STAGES + 1) for t in STAGE_TERMS)
               + ("flash_cmp_offset_v", "flash_cmp_sigma_v", "flash_cmp_delay_s", "s1_track_tau_s", "noise_in_vrms",
                  "wake_good_cycle"))
BITS = 8
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class ModelError(RuntimeError):
    """The model cannot be built or run, or its parameters or output are unusable."""


# ---------------------------------------------------------------- parameter file

def check_params(params: Mapping) -> dict:
    """Every name present, no other, each a finite number in the range the model accepts."""
    missing = [k for k in PARAM_NAMES if k not in params]
    if missing:
        raise ModelError(f"model parameters lack {', '.join(missing)}")
    unknown = [k for k in params if k not in PARAM_NAMES]
    if unknown:
        raise ModelError(f"unknown model parameters: {', '.join(unknown)}")
    out = {}
    for k in PARAM_NAMES:
        v = params[k]
        if isinstance(v, bool) or not isinstance(v, (int, float, np.floating, np.integer)):
            raise ModelError(f"model parameter {k} is not a number: {v!r}")
        v = float(v)
        if not math.isfinite(v):
            raise ModelError(f"model parameter {k} is not finite: {v!r}")
        out[k] = v

    # the same ranges as the model's own check
    if out["fs_hz"] <= 0 or out["vref_v"] <= 0:
        raise ModelError("fs_hz and vref_v must be positive")
    if out["noise_in_vrms"] < 0:
        raise ModelError("noise_in_vrms is negative")
    if out["wake_good_cycle"] < 0 or out["wake_good_cycle"] != math.floor(out["wake_good_cycle"]):
        raise ModelError("wake_good_cycle must be a whole number >= 0")
    for i in range(1, STAGES + 1):
        if out[f"s{i}_ota_gain_db"] <= 0 or out[f"s{i}_gbw_hz"] <= 0 or out[f"s{i}_settle_s"] < 0:
            raise ModelError(f"stage {i} needs ota_gain_db > 0, gbw_hz > 0, settle_s >= 0")
        if not 0 < out[f"s{i}_beta"] <= 1:
            raise ModelError(f"s{i}_beta must lie in (0, 1]")
        if not 0 <= out[f"s{i}_cap_sigma"] <= 0.1:
            raise ModelError(f"s{i}_cap_sigma must lie in [0, 0.1]")
    for k in [f"s{i}_cmp_sigma_v" for i in range(1, STAGES + 1)] + ["flash_cmp_sigma_v"]:
        if out[k] < 0:
            raise ModelError(f"{k} is negative")
    quarter = 1 / (4 * out["fs_hz"])
    for k in [f"s{i}_cmp_delay_s" for i in range(1, STAGES + 1)] + ["flash_cmp_delay_s", "s1_track_tau_s"]:
        if not 0 <= out[k] <= quarter:
            raise ModelError(f"{k} must lie within a quarter period")
    return out


def read_params(path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"model parameter file not found: {path}")
    params = {}
    for lineno, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ModelError(f"{path} line {lineno} is not 'name value': {line!r}")
        name, text = words
        if not NUMBER.fullmatch(text):
            raise ModelError(f"{path} line {lineno}: {text!r} is not a number")
        value = float(text)
        if name in params:
            raise ModelError(f"{path} line {lineno}: {name} given twice")
        params[name] = value
    try:
        return check_params(params)
    except ModelError as e:
        raise ModelError(f"{path}: {e}") from None


def values_of(params) -> dict:
    """The checked values of a parameter file or mapping."""
    return check_params(params) if isinstance(params, Mapping) else read_params(params)


def write_params(params: Mapping, path) -> Path:
    values = check_params(params)
    path = Path(path)
    path.write_text("".join(f"{k} {values[k]!r}\n" for k in PARAM_NAMES))
    return path


# ---------------------------------------------------------------- build and run

def build() -> Path:
    """Verilate the harness through the Makefile's model target; the binary's path."""
    done = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"make model failed ({done.returncode}):\n{done.stdout}{done.stderr}")
    if not BINARY.is_file():
        raise ModelError(f"make model left no {BINARY}")
    return BINARY


def sine_wave(n: int, m: int, fs_hz: float, dbfs: float = -0.5, phase: float = 0.3, vref: float = 0.8):
    """The coherent sine of M cycles in N samples at fs_hz as a function of time, differential volts."""
    if n < 1 or m < 0:
        raise ModelError(f"need N >= 1 and M >= 0, got N={n} M={m}")
    amplitude = vref * 10 ** (dbfs / 20)
    omega = 2 * np.pi * m / n * fs_hz
    return lambda t: amplitude * np.sin(omega * np.asarray(t, dtype=float) + phase)


def sine(n: int, m: int, dbfs: float = -0.5, phase: float = 0.3, vref: float = 0.8) -> np.ndarray:
    """A coherent sine of M cycles in N samples, differential volts; 0 dBFS is a peak of vref."""
    return sine_wave(n, m, 1.0, dbfs, phase, vref)(np.arange(n))


# Gauss-Laguerre nodes for the one-pole track: 24 nodes hold a 10 MHz sine with tau up to 1 ns to 1e-12.
LAGUERRE = np.polynomial.laguerre.laggauss(24)


def tracked(wave, t, tau: float) -> np.ndarray:
    """What a one-pole track of time constant tau holds at instants t: the integral of
    wave(t - s) exp(-s / tau) / tau over s >= 0."""
    t = np.asarray(t, dtype=float)
    if tau == 0:
        return np.asarray(wave(t), dtype=float)
    nodes, weights = LAGUERRE
    return sum(w * np.asarray(wave(t - tau * x), dtype=float) for x, w in zip(nodes, weights))


def inputs(params, wave, t) -> tuple[np.ndarray, np.ndarray]:
    """S1's two inputs at its sampling instants t (the top plates opening): the sample through the
    sampler's track, and the live input at the comparators' reading instant."""
    p = values_of(params)
    t = np.asarray(t, dtype=float)
    return tracked(wave, t, p["s1_track_tau_s"]), np.asarray(wave(t + p["s1_cmp_delay_s"]), dtype=float)


def sine_inputs(params, n: int, m: int, dbfs: float = -0.5, phase: float = 0.3) -> tuple[np.ndarray, np.ndarray]:
    """S1's two inputs for a coherent sine record sampled at the model's fs_hz."""
    p = values_of(params)
    wave = sine_wave(n, m, p["fs_hz"], dbfs, phase, p["vref_v"])
    return inputs(p, wave, np.arange(n) / p["fs_hz"])


def run(params, vin, seed: int = 1, work=None, vin_cmp=None) -> np.ndarray:
    """Codes of the record vin (S1's samples, volts, one a cycle), code i for sample i.

    vin_cmp is the input at S1's comparators' reading instant, one a cycle; without it they read vin, as
    for a record that holds still between the two instants. params is a parameter file or a mapping of
    every name; a file is handed to the model unread, so that the model's own check judges it.
    """
    if not BINARY.is_file():
        raise ModelError(f"the model is not built: {BINARY} is missing (make model)")
    x = np.asarray(vin, dtype=float)
    if x.ndim != 1 or len(x) == 0 or not np.all(np.isfinite(x)):
        raise ModelError("vin must be a non-empty one-dimensional record of finite volts")
    xc = x if vin_cmp is None else np.asarray(vin_cmp, dtype=float)
    if xc.shape != x.shape or not np.all(np.isfinite(xc)):
        raise ModelError("vin_cmp must be a record of finite volts as long as vin")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 0 <= seed < 2 ** 63:
        raise ModelError(f"seed must be an integer in [0, 2^63): {seed!r}")
    if work is None:
        with tempfile.TemporaryDirectory(prefix="armet_model_") as tmp:
            return _run(params, x, xc, int(seed), Path(tmp))
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    return _run(params, x, xc, int(seed), work)


def _run(params, x: np.ndarray, xc: np.ndarray, seed: int, work: Path) -> np.ndarray:
    if isinstance(params, Mapping):
        params_path = write_params(params, work / "model.params")
    else:
        params_path = Path(params).resolve()
    vin_path = work / "vin.txt"
    out_path = work / "codes.txt"
    np.savetxt(vin_path, np.column_stack([x, xc]), fmt="%.17g")
    out_path.unlink(missing_ok=True)
    done = subprocess.run([str(BINARY), f"+params={params_path}", f"+seed={seed}", f"+vin={vin_path}",
                           f"+out={out_path}"], cwd=work, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"the model failed ({done.returncode}):\n{done.stdout}{done.stderr}")
    if not out_path.is_file():
        raise ModelError(f"the model wrote no {out_path}")
    lines = out_path.read_text().split()
    if len(lines) != len(x):
        raise ModelError(f"the model wrote {len(lines)} codes for {len(x)} samples")
    try:
        codes = np.array([int(s) for s in lines])
    except ValueError as e:
        raise ModelError(f"the model wrote a code that is not an integer: {e}") from None
    if codes.min() < 0 or codes.max() > 2 ** BITS - 1:
        raise ModelError("the model wrote a code outside 0..255")
    return codes


# ---------------------------------------------------------------- long records

@dataclass
class SeedFigures:
    seed: int
    sndr_db: float
    sfdr_db: float


def long_record(params, seeds, n: int = 4096, m: int = 2039, work=None, dbfs: float = -0.5) -> list:
    """SNDR and SFDR of a coherent N-sample sine of M cycles, one converter a seed."""
    seeds = list(seeds)
    if not seeds:
        raise ModelError("no seeds")
    vin, vin_cmp = sine_inputs(params, n, m, dbfs=dbfs)
    out = []
    for s in seeds:
        codes = run(params, vin, seed=s, work=None if work is None else Path(work) / f"seed{s}", vin_cmp=vin_cmp)
        f = spectrum.measure(codes, n, m)
        out.append(SeedFigures(s, f.sndr_db, f.sfdr_db))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m armet.model",
                                 description="Long-record SNDR and SFDR of the model, one line a seed")
    ap.add_argument("params", help="model parameter file")
    ap.add_argument("--seeds", type=int, default=32, help="seeds 1..SEEDS (default 32)")
    ap.add_argument("-n", type=int, default=4096)
    ap.add_argument("-m", type=int, default=2039)
    args = ap.parse_args(argv)
    try:
        build()
        figs = long_record(args.params, range(1, args.seeds + 1), n=args.n, m=args.m)
    except (ModelError, spectrum.RecordError) as e:
        print(f"model: error: {e}", file=sys.stderr)
        return 2
    for f in figs:
        print(f"seed {f.seed:3d}  sndr_db {f.sndr_db:7.2f}  sfdr_db {f.sfdr_db:7.2f}")
    sndr = np.array([f.sndr_db for f in figs])
    sfdr = np.array([f.sfdr_db for f in figs])
    print(f"sndr_db min {sndr.min():.2f} mean {sndr.mean():.2f} max {sndr.max():.2f}")
    print(f"sfdr_db min {sfdr.min():.2f} mean {sfdr.mean():.2f} max {sfdr.max():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
