"""Spectrum plot of a coherent code record (the main job's picture).

usage: python3 -m armet.plot_spectrum CODES.txt OUT.png [N M]
CODES.txt holds one code a line, as armet/post_top.py writes it (default record: N = 100, M = 49).
"""
import sys
from pathlib import Path

import numpy as np

from armet import spectrum


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 4):
        print(__doc__, file=sys.stderr)
        return 2
    src, out = Path(argv[0]), Path(argv[1])
    n, m = (int(argv[2]), int(argv[3])) if len(argv) == 4 else (100, 49)
    if not src.is_file():
        print(f"plot_spectrum: {src} is missing", file=sys.stderr)
        return 1
    codes = np.loadtxt(src, ndmin=1)
    try:
        f = spectrum.measure(codes, n, m)
    except spectrum.RecordError as e:
        print(f"plot_spectrum: {e}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    p = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    p[0] = 0
    db = 10 * np.log10(np.maximum(p, 1e-30) / p[m])
    fig, ax = plt.subplots(figsize=(7, 3.5))
    ax.stem(np.arange(len(db)) / n * 20, db, basefmt=" ")
    ax.set_ylim(-90, 5)
    ax.set_xlabel("frequency (MHz, fs = 20 MS/s)")
    ax.set_ylabel("dB below the carrier")
    ax.set_title(f"{src.parent.name}: SNDR {f.sndr_db:.1f} dB, SFDR {f.sfdr_db:.1f} dB ({n} samples)")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=70)
    print(f"sndr_db = {f.sndr_db:.2f}")
    print(f"spectrum written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
