"""SNDR and SFDR of the model against input frequency and amplitude, from a model bench's parameter file,
or against input frequency at several corners.

    python3 -m armet.plot_model PARAMS.txt OUT.png [--seeds 8]
    python3 -m armet.plot_model frequency OUT.png CORNER=PARAMS.txt ... [--seeds 32] [--untimed]
"""
import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

from armet import model, spectrum

N = 4096
FS_MHZ = 20.0
CYCLES = [41, 203, 509, 1021, 1531, 2039]           # prime, so coherent with N: 0.2 to 9.96 MHz
AMPLITUDES_DBFS = [-40, -30, -20, -12, -6, -3, -1, -0.5]
# odd, so coherent with N: 1.0, 2.0, ... 9.0 and 9.956 MHz
FREQUENCY_CYCLES = [205, 409, 615, 819, 1025, 1229, 1433, 1639, 1843, 2039]


def sweep(params: dict, seeds, work: Path) -> dict:
    out = {"f_mhz": [], "f_sndr": [], "f_sfdr": [], "a_dbfs": [], "a_sndr": [], "a_sfdr": []}
    for m in CYCLES:
        figs = model.long_record(params, seeds, n=N, m=m, work=work / f"m{m}")
        out["f_mhz"].append(m / N * FS_MHZ)
        out["f_sndr"].append([f.sndr_db for f in figs])
        out["f_sfdr"].append([f.sfdr_db for f in figs])
    for a in AMPLITUDES_DBFS:
        figs = model.long_record(params, seeds, n=N, m=CYCLES[-1], work=work / f"a{a}", dbfs=a)
        out["a_dbfs"].append(a)
        out["a_sndr"].append([f.sndr_db for f in figs])
        out["a_sfdr"].append([f.sfdr_db for f in figs])
    return out


def plot(data: dict, title: str, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, 2, figsize=(8.4, 3.3), dpi=100)
    for ax, x, key, label in ((axes[0], data["f_mhz"], "f", "input frequency (MHz)"),
                              (axes[1], data["a_dbfs"], "a", "input amplitude (dBFS)")):
        for fig_key, colour, name in (("sndr", "tab:blue", "SNDR"), ("sfdr", "tab:red", "SFDR")):
            v = np.array(data[f"{key}_{fig_key}"])
            ax.plot(x, v.mean(axis=1), "-o", color=colour, ms=3, label=f"{name}, mean")
            ax.plot(x, v.min(axis=1), "--", color=colour, lw=1, label=f"{name}, worst seed")
        ax.set_xlabel(label)
        ax.set_ylabel("dB")
        ax.grid(True, alpha=0.3)
    axes[0].axhline(43, color="k", lw=0.8, ls=":")
    axes[1].axhline(43, color="k", lw=0.8, ls=":")
    axes[0].legend(fontsize=7, loc="lower left")
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def untimed(params: dict) -> dict:
    """The same converter with its comparators reading at the sampling instant and an ideal sampler."""
    zero = [f"s{i}_cmp_delay_s" for i in range(1, model.STAGES + 1)] + ["flash_cmp_delay_s", "s1_track_tau_s"]
    return {**params, **{name: 0.0 for name in zero}}


def frequency_sweep(corners: dict, seeds, work: Path, cycles=FREQUENCY_CYCLES) -> dict:
    """Worst and mean SNDR and SFDR over the seeds at each input frequency, for each corner's parameters."""
    out = {"f_mhz": [m / N * FS_MHZ for m in cycles], "corners": {}}
    for name, params in corners.items():
        rows = {"sndr": [], "sfdr": []}
        for m in cycles:
            figs = model.long_record(params, seeds, n=N, m=m, work=work / name / f"m{m}")
            rows["sndr"].append([f.sndr_db for f in figs])
            rows["sfdr"].append([f.sfdr_db for f in figs])
        out["corners"][name] = {k: np.array(v) for k, v in rows.items()}
    return out


def plot_frequency(data: dict, title: str, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, 2, figsize=(8.4, 3.3), dpi=100)
    colours = ["tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange"]
    for ax, key, name, limit in ((axes[0], "sndr", "SNDR", 43), (axes[1], "sfdr", "SFDR", 50)):
        for colour, (corner, rows) in zip(colours, data["corners"].items()):
            ax.plot(data["f_mhz"], rows[key].mean(axis=1), "-o", color=colour, ms=3, label=f"{corner}, mean")
            ax.plot(data["f_mhz"], rows[key].min(axis=1), "--", color=colour, lw=1, label=f"{corner}, worst seed")
        ax.axhline(limit, color="k", lw=0.8, ls=":")
        ax.set_xlabel("input frequency (MHz)")
        ax.set_ylabel(f"{name} (dB)")
        ax.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7, loc="lower left")
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def frequency_main(argv) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m armet.plot_model frequency")
    ap.add_argument("out")
    ap.add_argument("corners", nargs="+", metavar="CORNER=PARAMS")
    ap.add_argument("--seeds", type=int, default=32)
    ap.add_argument("--title", default="")
    ap.add_argument("--untimed", action="store_true", help="also each corner without its timing terms")
    args = ap.parse_args(argv)
    try:
        corners = {}
        for item in args.corners:
            name, sep, path = item.partition("=")
            if not sep or not name or not path:
                raise model.ModelError(f"'{item}' is not CORNER=PARAMS")
            corners[name] = model.read_params(path)
        if args.untimed:
            corners.update({f"{name} untimed": untimed(params) for name, params in list(corners.items())})
        with tempfile.TemporaryDirectory(prefix="armet_sweep_") as tmp:
            data = frequency_sweep(corners, range(1, args.seeds + 1), Path(tmp))
    except (model.ModelError, spectrum.RecordError) as e:
        print(f"plot_model: {e}", file=sys.stderr)
        return 1
    for corner, rows in data["corners"].items():
        for f, s, d in zip(data["f_mhz"], rows["sndr"], rows["sfdr"]):
            print(f"{corner} fin {f:6.3f} MHz: SNDR worst {s.min():.2f} mean {s.mean():.2f} dB, "
                  f"SFDR worst {d.min():.2f} mean {d.mean():.2f} dB")
    plot_frequency(data, args.title or f"ARMET model against input frequency, -0.5 dBFS, {args.seeds} seeds",
                   Path(args.out))
    return 0


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "frequency":
        return frequency_main(argv[1:])
    ap = argparse.ArgumentParser(prog="python3 -m armet.plot_model")
    ap.add_argument("params")
    ap.add_argument("out")
    ap.add_argument("--seeds", type=int, default=8)
    ap.add_argument("--title", default="")
    args = ap.parse_args(argv)
    try:
        params = model.read_params(args.params)
        with tempfile.TemporaryDirectory(prefix="armet_sweep_") as tmp:
            data = sweep(params, range(1, args.seeds + 1), Path(tmp))
    except (model.ModelError, spectrum.RecordError) as e:
        print(f"plot_model: {e}", file=sys.stderr)
        return 1
    for f, s, d in zip(data["f_mhz"], data["f_sndr"], data["f_sfdr"]):
        print(f"fin {f:6.3f} MHz: SNDR worst {min(s):.2f} mean {np.mean(s):.2f} dB, "
              f"SFDR worst {min(d):.2f} dB")
    for a, s, d in zip(data["a_dbfs"], data["a_sndr"], data["a_sfdr"]):
        print(f"amplitude {a:6.1f} dBFS: SNDR worst {min(s):.2f} mean {np.mean(s):.2f} dB, "
              f"SFDR worst {min(d):.2f} dB")
    plot(data, args.title or f"ARMET model, {Path(args.params).name}, {args.seeds} seeds", Path(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
