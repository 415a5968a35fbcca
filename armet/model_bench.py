"""The model bench: block runs at signoff's corner, then 32 fixed-seed converters on a long record."""
import os
import sys
from pathlib import Path

import numpy as np

from armet import blocks, budget, model, model_params, spectrum

SEEDS = range(1, 33)
N, M = 4096, 2039          # coherent sine near Nyquist: 9.956 MHz at 20 MS/s


def main() -> int:
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    params, printed = model_params.from_blocks(work / "blocks")
    model.write_params(params, work / f"params_{corner}.txt")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")

    figures = model.long_record(params, SEEDS, n=N, m=M, work=work / "seeds")
    sndr = np.array([f.sndr_db for f in figures])
    sfdr = np.array([f.sfdr_db for f in figures])
    for f in figures:
        print(f"info: seed {f.seed}: SNDR {f.sndr_db:.2f} dB, SFDR {f.sfdr_db:.2f} dB")
    print(f"sndr_db = {sndr.min():.6g}")
    print(f"sfdr_db = {sfdr.min():.6g}")
    print(f"sndr_mean_db = {sndr.mean():.6g}")
    print(f"sfdr_mean_db = {sfdr.mean():.6g}")
    print(f"sndr_sigma_db = {sndr.std(ddof=1):.6g}")
    print(f"sfdr_sigma_db = {sfdr.std(ddof=1):.6g}")

    # the budget's one-sigma figures, for the spread beside them
    b = budget.pick(budget.load_inputs())
    print(f"budget_sfdr_db = {b.sfdr_db:.6g}")
    print(f"budget_sndr_db = {b.sndr_db:.6g}")
    print(f"note: model, {len(figures)} fixed-seed converters, {N}-sample sine of {M} cycles at -0.5 dBFS, "
          f"parameters from this corner's block runs (noise from .noise, an estimate)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, model.ModelError, spectrum.RecordError) as e:
        print(f"model: {e}", file=sys.stderr)
        sys.exit(1)
