"""Stage-1 residue settling plot of an mdac1_step run: S1's differential output through the sampling and
amplify phases of one sample, and its error against the ideal residue.

usage: python3 -m armet.plot_residue RUN_DIR OUT.png [SAMPLE]
RUN_DIR is the run's folder, holding mdac1_step.dat and the deck's run.log. SAMPLE (default 2, the step
from -0.8 V to +0.8 V) is numbered as the deck prints its samples.
"""
import re
import sys
from pathlib import Path

import numpy as np

from armet import post_top

LSB_V = 0.8 / 128
GAIN = 4
FIRST_EDGE = 11     # the deck's sample n is sampled at P1E's fall 11 + n and read at P2E's fall 12 + n
SAMPLE_LINE = re.compile(r"sample (\d+): vin = (\S+) D = (\S+) residue = (\S+) ideal = (\S+) err_lsb = (\S+)")


class PlotError(RuntimeError):
    pass


def read_log(path: Path) -> dict:
    """The deck's printed samples, switch-off level and offset."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    text = path.read_text(errors="replace")
    samples = {int(m[1]): tuple(float(x) for x in m.groups()[1:]) for m in SAMPLE_LINE.finditer(text)}
    voff = re.search(r"switch is off below (\S+) V on P2E", text)
    offset = re.search(r"^offset_mv = (\S+)", text, re.M)
    if not samples or voff is None or offset is None:
        raise PlotError(f"{path}: the deck's sample lines, switch-off level or offset_mv are missing")
    return {"samples": samples, "voff": float(voff[1]), "offset_mv": float(offset[1])}


def nth_fall(t: np.ndarray, v: np.ndarray, level: float, n: int, after: float = -1.0) -> float:
    falls = post_top.crossings(t, v, level, False)
    falls = falls[falls > after]
    if len(falls) < n:
        raise PlotError(f"fall {n} through {level:.3f} V not found")
    return float(falls[n - 1])


def settling(run: Path, sample: int) -> dict:
    log = read_log(run / "run.log")
    if sample not in log["samples"]:
        raise PlotError(f"sample {sample} is not in the deck's output")
    vin, d, residue, ideal, printed_err = log["samples"][sample]
    rec = post_top.read_wrdata(run / "mdac1_step.dat")
    t = rec["time"]
    vod = rec["v(s1p)"] - rec["v(s1n)"]

    # the deck's instants: sampling at P1E's fall, read when S2's top-plate switch opens on P2E
    t_sample = nth_fall(t, rec["v(p1e)"], 0.9, FIRST_EDGE + sample)
    t_edge = nth_fall(t, rec["v(p2e)"], 0.9, FIRST_EDGE + sample + 1)
    t_read = nth_fall(t, rec["v(p2e)"], log["voff"], 1, after=t_edge - 2e-9)
    read = float(np.interp(t_read, t, vod))
    if abs(read - residue) > 1e-3:
        raise PlotError(f"residue at the read instant {read:.4f} V, the deck printed {residue:.4f} V")

    offset_v = GAIN * log["offset_mv"] * 1e-3
    error = (vod - ideal - offset_v) / GAIN / LSB_V
    previous = log["samples"].get(sample - 1, (None,))[0]
    return {"t": t, "vod": vod, "p1e": rec["v(p1e)"], "vin": vin, "previous": previous, "ideal": ideal,
            "error": error, "printed_err": printed_err, "t_sample": t_sample, "t_read": t_read}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    run, out = Path(argv[0]), Path(argv[1])
    sample = int(argv[2]) if len(argv) == 3 else 2
    try:
        s = settling(run, sample)
    except (PlotError, post_top.PostError) as e:
        print(f"plot_residue: {e}", file=sys.stderr)
        return 1

    # the end of the previous amplify phase, the sampling phase, then amplify up to just past the read
    t0 = s["t_sample"] - 30e-9
    t1 = s["t_read"] + 1e-9
    sel = (s["t"] >= t0) & (s["t"] <= t1)
    t_ns = (s["t"][sel] - s["t_sample"]) * 1e9
    read_ns = (s["t_read"] - s["t_sample"]) * 1e9

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    p1 = s["p1e"][sel] > 0.9
    for ax in (top, bottom):
        ax.fill_between(t_ns, 0, 1, where=p1, transform=ax.get_xaxis_transform(), color="0.9", lw=0)
        ax.axvline(read_ns, color="C3", lw=1)
        ax.grid(alpha=0.3)
    top.plot(t_ns, s["vod"][sel], color="C0", label="S1 output VOUTP - VOUTN")
    top.axhline(s["ideal"], color="k", ls=":", lw=1, label=f"ideal residue {s['ideal']:+.3f} V")
    top.set_ylabel("V")
    top.legend(loc="lower right", fontsize=8)
    after = "" if s["previous"] is None else f" after {s['previous']:+.3f} V"
    top.set_title(f"{run.parent.name} {run.name}: sample {sample}, input {s['vin']:+.3f} V{after}; "
                  "grey: sampling (P1E high)", fontsize=9)
    amp = t_ns > 2
    bottom.plot(t_ns[amp], s["error"][sel][amp], color="C0")
    for limit in (-0.5, 0.5):
        bottom.axhline(limit, color="C3", ls="--", lw=1)
    bottom.set_ylim(-1, 1)
    bottom.set_ylabel("error (LSB at input)")
    bottom.set_xlabel(f"time from the sampling instant (ns); red line: residue read, "
                      f"error {s['printed_err']:+.3f} LSB")
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=70)
    print(f"settling plot written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
