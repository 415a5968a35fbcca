"""Wake-up plot of a top_wake run: DOUT and VALID after each rising edge against time from PD release.

usage: python3 -m armet.plot_wake RUN_DIR OUT.png [VDD]
RUN_DIR is the run's folder, holding the transient's top.dat and the codes.txt that armet/post_top.py
wrote from it (default VDD: 1.8 V, the typical corner's).
"""
import sys
from pathlib import Path

import numpy as np

from armet import post_top


def wake_trace(run: Path, vdd: float):
    """Times of the rising edges after release (ns), DOUT, VALID and the settled code."""
    rec = post_top.read_wrdata(run / "top.dat")
    codes = run / "codes.txt"
    if not codes.is_file():
        raise post_top.PostError(f"{codes} is missing: the post script did not finish")
    out = np.loadtxt(codes, dtype=int, ndmin=2)
    tr, lines, period = post_top.words(rec, vdd)
    if out.shape != (len(tr), 2):
        raise post_top.PostError(f"{codes} holds {out.shape[0]} periods, the record {len(tr)}")
    rel = post_top.crossings(rec["time"], rec["v(pds)"], vdd / 2, False)
    if len(rel) != 1:
        raise post_top.PostError(f"expected one PD release, found {len(rel)}")
    after = tr > rel[0]
    dout, valid = out[after, 0], out[after, 1]
    return (tr[after] - rel[0]) * 1e9, dout, valid, float(np.median(dout[-8:]))


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    run, out = Path(argv[0]), Path(argv[1])
    vdd = float(argv[2]) if len(argv) == 3 else 1.8
    try:
        t, dout, valid, settled = wake_trace(run, vdd)
    except post_top.PostError as e:
        print(f"plot_wake: {e}", file=sys.stderr)
        return 1
    first_valid = np.nonzero(valid)[0]
    if len(first_valid) == 0:
        print("plot_wake: VALID never rose within the record", file=sys.stderr)
        return 1
    t_valid = t[first_valid[0]]
    j = post_top.first_settled(dout, settled)
    if j < 0:
        print("plot_wake: DOUT does not settle within the record", file=sys.stderr)
        return 1
    t_settled = t[j]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4), sharex=True, height_ratios=[3, 1])
    top.step(t, dout, where="post", color="C0", label="DOUT")
    top.axhspan(settled - 1, settled + 1, color="C2", alpha=0.2, label=f"settled code {settled:.0f} +-1 LSB")
    top.axhline(post_top.WAKE_CODE, color="k", ls=":", lw=1, label=f"ideal {post_top.WAKE_CODE:.1f}")
    top.set_ylabel("code")
    top.legend(loc="lower right", fontsize=8)
    top.grid(alpha=0.3)
    top.set_title(f"{run.parent.name} {run.name}: +0.27 V DC input; DOUT within 1 LSB from {t_settled:.0f} ns, "
                  f"VALID from {t_valid:.0f} ns", fontsize=9)
    bottom.step(t, valid, where="post", color="C1")
    bottom.set_yticks([0, 1])
    bottom.set_ylabel("VALID")
    bottom.set_xlabel("time after PD release (ns); one step per rising edge of CLK")
    bottom.grid(alpha=0.3)
    for ax in (top, bottom):
        ax.axvline(t_settled, color="C2", lw=1)
        ax.axvline(t_valid, color="C3", lw=1)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=70)
    print(f"wake plot written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
