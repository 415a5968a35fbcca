"""Spectrum plot of a coherent code record (the main job's picture).

usage: python3 -m armet.plot_spectrum CODES.txt OUT.png [N M] [--bench NAME] [--corner NAME]
CODES.txt holds one output code (0..255) a line, as armet/post_top.py writes it (default record: N = 100,
M = 49). The title names the bench and corner, by default the run folder's (spec/BENCH/CORNER/codes.txt).
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from armet import spectrum

FS_MHZ = 20.0
CODES = 256
WIDTH_IN, HEIGHT_IN, DPI = 10.0, 5.0, 120       # 1200 x 600 px


class CodeError(ValueError):
    """The file does not hold output codes."""


def read_codes(path: Path) -> np.ndarray:
    if not path.is_file():
        raise CodeError(f"{path} is missing")
    codes = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        try:
            code = int(text)
        except ValueError:
            raise CodeError(f"{path} line {number}: {text[:40]!r} is not a code") from None
        if not 0 <= code < CODES:
            raise CodeError(f"{path} line {number}: code {code} is outside 0..{CODES - 1}")
        codes.append(code)
    return np.array(codes, dtype=float)


def bins(codes: np.ndarray, n: int, m: int) -> tuple[np.ndarray, np.ndarray]:
    """Frequency (MHz) and power against the carrier (dBc) of bins 1..N/2, counted as spectrum.measure
    counts them."""
    x = spectrum.as_record(codes, n)
    p = np.abs(np.fft.rfft(x - x.mean())) ** 2
    if n % 2 == 0:
        p[n // 2] /= 2.0
    k = np.arange(1, len(p))
    with np.errstate(divide="ignore"):
        dbc = 10 * np.log10(p[k] / p[m])
    return k * FS_MHZ / n, dbc


def plot(codes: np.ndarray, n: int, m: int, out: Path, title: str) -> spectrum.Figures:
    figures = spectrum.measure(codes, n, m)
    freq, dbc = bins(codes, n, m)
    noise_bins = len(dbc) - 1
    # the noise floor per bin: the record's noise and distortion spread over its other N/2 - 1 bins
    per_bin = -figures.sndr_db - 10 * np.log10(noise_bins) if np.isfinite(figures.sndr_db) else -100.0
    # bins 30 dB under that floor carry no information: they are drawn on the axis, open
    floor = min(-100.0, 10 * np.floor((per_bin - 30) / 10))
    low = ~(dbc > floor)
    dbc = np.where(low, floor, dbc)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), layout="constrained")
    ax.vlines(freq, floor, dbc, color="C0", linewidth=1.6)
    ax.plot(freq[~low], dbc[~low], "o", color="C0", markersize=4, label="bin")
    if low.any():
        ax.plot(freq[low], dbc[low], "o", color="C0", markersize=4, markerfacecolor="none",
                label=f"bin under {floor:.0f} dBc")
    ax.plot(freq[m - 1], 0, "o", color="C1", markersize=8, label=f"carrier, bin {m} ({freq[m - 1]:.2f} MHz)")
    if figures.spur_bin > 0:
        ax.plot(freq[figures.spur_bin - 1], -figures.sfdr_db, "s", color="C3", markersize=7,
                label=f"largest spur, bin {figures.spur_bin}: {-figures.sfdr_db:.1f} dBc")
    if np.isfinite(figures.sndr_db):
        ax.axhline(per_bin, color="C2", linestyle="--", linewidth=1.2,
                   label=f"mean noise and distortion per bin: {per_bin:.1f} dBc")
    # half a bin of room at each end, so that bin N/2 is not drawn on the frame
    ax.set_xlim(0, FS_MHZ / 2 + FS_MHZ / n / 2)
    ax.set_ylim(floor, 5)
    ax.set_xlabel(f"frequency (MHz), fs = {FS_MHZ:g} MS/s")
    ax.set_ylabel("dBc")
    ax.set_title(f"{title}: SNDR {figures.sndr_db:.2f} dB, SFDR {figures.sfdr_db:.2f} dB, ENOB {figures.enob:.2f} "
                 f"({n} samples, carrier in bin {m})")
    ax.grid(alpha=0.3)
    fig.legend(loc="outside lower center", ncols=3, frameon=False)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=DPI)
    plt.close(fig)
    return figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m armet.plot_spectrum",
                                     usage="%(prog)s CODES.txt OUT.png [N M] [--bench NAME] [--corner NAME]")
    parser.add_argument("codes", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("record", type=int, nargs="*")
    parser.add_argument("--bench")
    parser.add_argument("--corner")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    if len(args.record) not in (0, 2):
        parser.error("give both N and M, or neither")
    n, m = args.record if args.record else (100, 49)
    bench = args.bench or args.codes.resolve().parent.parent.name
    corner = args.corner or args.codes.resolve().parent.name
    try:
        figures = plot(read_codes(args.codes), n, m, args.out, f"{bench} at {corner}")
    except (CodeError, spectrum.RecordError) as e:
        print(f"plot_spectrum: {e}", file=sys.stderr)
        return 1
    print(f"sndr_db = {figures.sndr_db:.2f}")
    print(f"spectrum written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
