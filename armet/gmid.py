"""gm/ID tables of nfet_01v8 and pfet_01v8, swept in ngspice at the three locked corners.

For each device, corner, channel length L and source-body voltage VSB, VGS is swept from 0 to 1.8 V at
|VDS| = 0.9 V (mid-rail) on a W = 2 um, one-finger device; the operating-point values of the kit's
BSIM4 model give ID/W, gm/ID, intrinsic gain gm/gds, fT = gm / (2 pi cgg) and Vth. VSB = 0 is the body
at the rail; VSB = 0.3 V is the planned source voltage of a source-lifted device (the PMOS input pair
sits with its source near VDD - 0.3 V at ss_cold, its body at VDD).

A second sweep gives the on-resistance of minimum-length switches (W = 1 um) with their gates at the
rails, against the channel voltage: the mid-rail rule of the plan (a transmission gate between about
0.75 and 1.1 V is off at ss_cold).

Writes build/gmid/<dev>_<corner>.csv, build/gmid/switch_<corner>.csv and build/gmid/summary.txt;
`python3 -m armet.gmid --plot doc/gmid.png` also draws the main curves.
"""
import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from armet import kit

LENGTHS = (0.15, 0.3, 0.5, 1.0, 2.0)
VSBS = (0.0, 0.3)
W = 2.0
VDS = 0.9
STEP = 0.01
DEVICES = ("nfet", "pfet")
COLUMNS = ("L_um", "VSB_V", "VGS_V", "ID_per_W_uA_um", "gm_ID_per_V", "gm_gds", "fT_GHz", "Vth_V")


def _sweep_deck(dev: str, corner: str, out: str) -> str:
    """One deck: every (L, VSB) device in parallel branches, VGS swept by one source."""
    vdd = kit.CORNERS[corner][1]
    lines = [f"gm/ID sweep {dev} {corner}", kit.header(corner), "vg g 0 0"]
    saves = []
    for i, L in enumerate(LENGTHS):
        for j, vsb in enumerate(VSBS):
            n = f"{i}{j}"
            ad = W * 0.29
            pdp = 2 * (W + 0.29)
            geo = f"w={W} l={L} nf=1 ad={ad:.3f} as={ad:.3f} pd={pdp:.3f} ps={pdp:.3f}"
            if dev == "nfet":
                # source at ground, body at -VSB, drain at +VDS, gate at +VGS
                lines += [f"vb{n} b{n} 0 {-vsb}", f"vd{n} d{n} 0 {VDS}",
                          f"xm{n} d{n} g 0 b{n} sky130_fd_pr__nfet_01v8 {geo}"]
                inst = f"m.xm{n}.msky130_fd_pr__nfet_01v8"
            else:
                # source at vdd, body at vdd + VSB, drain at vdd - VDS, gate at vdd - VGS
                lines += [f"vs{n} s{n} 0 {vdd}", f"vb{n} b{n} 0 {vdd + vsb}",
                          f"vd{n} d{n} 0 {vdd - VDS}",
                          f"eg{n} gp{n} 0 s{n} g 1",
                          f"xm{n} d{n} gp{n} s{n} b{n} sky130_fd_pr__pfet_01v8 {geo}"]
                inst = f"m.xm{n}.msky130_fd_pr__pfet_01v8"
            for p in ("id", "gm", "gds", "cgg", "vth"):
                saves.append(f"@{inst}[{p}]")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves), f"dc vg 0 1.8 {STEP}", f"wrdata {out} " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _switch_deck(corner: str, out: str) -> str:
    """Minimum-length switches at rail gates: small-signal on-resistance against channel voltage."""
    vdd = kit.CORNERS[corner][1]
    geo = "w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    lines = [f"switch on-resistance {corner}", kit.header(corner), "vch ch 0 0",
             # 1 mV across each switch; the current gives Ron
             "vdn dn ch 0.001", f"xn dn vgn ch 0 sky130_fd_pr__nfet_01v8 {geo}", f"vgn vgn 0 {vdd}",
             "vdp dp ch 0.001", f"xp dp 0 ch vb sky130_fd_pr__pfet_01v8 {geo}", f"vbp vb 0 {vdd}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"dc vch 0 {vdd - 0.001:.3f} 0.01",
             "let rn = 0.001 / abs(i(vdn))", "let rp = 0.001 / abs(i(vdp))",
             f"wrdata {out} rn rp", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _read_wrdata(path: Path) -> tuple[list[str], np.ndarray]:
    text = path.read_text().split("\n")
    names = text[0].split()
    rows = [list(map(float, ln.split())) for ln in text[1:] if ln.strip()]
    if not rows:
        raise kit.KitError(f"{path}: no data rows")
    return names, np.array(rows)


def sweep(dev: str, corner: str, outdir: Path) -> list[dict]:
    raw = f"{dev}_{corner}.raw.txt"
    kit.run_ngspice(_sweep_deck(dev, corner, raw), outdir / "runs", f"{dev}_{corner}")
    names, data = _read_wrdata(outdir / "runs" / raw)
    vgs = data[:, 0]
    col = {n: k for k, n in enumerate(names)}
    rows = []
    prim = "sky130_fd_pr__nfet_01v8" if dev == "nfet" else "sky130_fd_pr__pfet_01v8"
    for i, L in enumerate(LENGTHS):
        for j, vsb in enumerate(VSBS):
            base = f"@m.xm{i}{j}.m{prim}"
            ident = np.abs(data[:, col[f"{base}[id]"]])
            gm = np.abs(data[:, col[f"{base}[gm]"]])
            gds = np.abs(data[:, col[f"{base}[gds]"]])
            cgg = np.abs(data[:, col[f"{base}[cgg]"]])
            vth = np.abs(data[:, col[f"{base}[vth]"]])
            for k in range(len(vgs)):
                if ident[k] < 1e-12:
                    continue
                rows.append({
                    "L_um": L, "VSB_V": vsb, "VGS_V": round(vgs[k], 4),
                    "ID_per_W_uA_um": ident[k] / W * 1e6,
                    "gm_ID_per_V": gm[k] / ident[k],
                    "gm_gds": gm[k] / gds[k] if gds[k] > 0 else math.inf,
                    "fT_GHz": gm[k] / (2 * math.pi * cgg[k]) / 1e9 if cgg[k] > 0 else 0.0,
                    "Vth_V": vth[k],
                })
    return rows


def switches(corner: str, outdir: Path) -> np.ndarray:
    raw = f"switch_{corner}.raw.txt"
    kit.run_ngspice(_switch_deck(corner, raw), outdir / "runs", f"switch_{corner}")
    names, data = _read_wrdata(outdir / "runs" / raw)
    return data  # columns: vch, rn, rp (ohm for W = 1 um)


def lookup(rows: list[dict], L: float, vsb: float, gm_id: float) -> dict:
    """The table row nearest a gm/ID target at one L and VSB (strong-to-moderate side)."""
    cand = [r for r in rows if r["L_um"] == L and r["VSB_V"] == vsb and r["gm_ID_per_V"] <= 30]
    if not cand:
        raise KeyError(f"no rows at L={L} VSB={vsb}")
    return min(cand, key=lambda r: abs(r["gm_ID_per_V"] - gm_id))


def write_csv(path: Path, rows: list[dict]) -> None:
    with path.open("w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=COLUMNS)
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.5g}" if isinstance(v, float) else v) for k, v in r.items()})


def summary(tables: dict, sw: dict) -> str:
    out = ["# gm/ID summary (written by armet/gmid.py; W = 2 um, |VDS| = 0.9 V)", ""]
    out.append("## Threshold (kit model Vth at |VGS| = 0.9 V)")
    for (dev, corner), rows in tables.items():
        for vsb in VSBS:
            parts = []
            for L in LENGTHS:
                r = [x for x in rows if x["L_um"] == L and x["VSB_V"] == vsb and abs(x["VGS_V"] - 0.9) < 1e-6]
                if r:
                    parts.append(f"L={L}: {r[0]['Vth_V']:.3f}")
            out.append(f"{dev} {corner} VSB={vsb}: " + ", ".join(parts))
    out += ["", "## Design points (ID/W uA/um, gm/gds, fT GHz) at gm/ID = 10 and 15"]
    for (dev, corner), rows in tables.items():
        for L in (0.15, 0.5, 1.0):
            for g in (10, 15):
                r = lookup(rows, L, 0.0, g)
                out.append(f"{dev} {corner} L={L} gm/ID={g}: ID/W={r['ID_per_W_uA_um']:.3g} "
                           f"gm/gds={r['gm_gds']:.3g} fT={r['fT_GHz']:.3g} VGS={r['VGS_V']:.2f}")
    out += ["", "## Switches, W = 1 um, L = 0.15, gates at the rails: Ron (ohm) against channel voltage"]
    for corner, data in sw.items():
        out.append(f"{corner}: " + ", ".join(
            f"{v:.1f} V: n {rn:.3g} p {rp:.3g} tg {1 / (1 / rn + 1 / rp):.3g}"
            for v, rn, rp in data[::15]))
        tg = 1 / (1 / data[:, 1] + 1 / data[:, 2])
        k = int(np.argmax(tg))
        out.append(f"{corner}: worst transmission gate {tg[k]:.3g} ohm*um at {data[k, 0]:.2f} V")
    return "\n".join(out) + "\n"


def plot(tables: dict, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 3, figsize=(13, 4))
    for (dev, corner), rows in tables.items():
        for L in (0.15, 0.5, 1.0):
            r = [x for x in rows if x["L_um"] == L and x["VSB_V"] == 0.0]
            # keep the branch above the gm/ID peak (below it, leakage folds the curve back)
            peak = max(range(len(r)), key=lambda k: r[k]["gm_ID_per_V"])
            r = [x for x in r[peak:] if x["gm_ID_per_V"] > 3]
            g = [x["gm_ID_per_V"] for x in r]
            style = "-" if dev == "nfet" else "--"
            lab = f"{dev} {corner} L={L}"
            ax[0].semilogy(g, [x["ID_per_W_uA_um"] for x in r], style, label=lab)
            ax[1].plot(g, [x["gm_gds"] for x in r], style, label=lab)
            ax[2].semilogy(g, [x["fT_GHz"] for x in r], style, label=lab)
    for a, t in zip(ax, ("ID/W (uA/um)", "gm/gds", "fT (GHz)")):
        a.set_xlabel("gm/ID (1/V)")
        a.set_title(t)
        a.grid(True, which="both", alpha=0.3)
    ax[0].legend(fontsize=5, ncol=2)
    fig.suptitle("nfet_01v8 (solid) and pfet_01v8 (dashed), |VDS| = 0.9 V, VSB = 0 (armet/gmid.py)")
    fig.tight_layout()
    fig.savefig(path, dpi=60)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default="build/gmid")
    ap.add_argument("--plot", default=None, help="write a PNG of the main curves")
    a = ap.parse_args(argv)
    outdir = Path(a.out)
    outdir.mkdir(parents=True, exist_ok=True)
    tables, sw = {}, {}
    for corner in kit.CORNERS:
        for dev in DEVICES:
            rows = sweep(dev, corner, outdir)
            write_csv(outdir / f"{dev}_{corner}.csv", rows)
            tables[(dev, corner)] = rows
        sw[corner] = switches(corner, outdir)
        np.savetxt(outdir / f"switch_{corner}.csv", sw[corner], delimiter=",", fmt="%.5g",
                   header="vch_V,ron_n_ohm_um,ron_p_ohm_um", comments="")
    text = summary(tables, sw)
    (outdir / "summary.txt").write_text(text)
    print(text)
    if a.plot:
        plot(tables, Path(a.plot))
    return 0


if __name__ == "__main__":
    sys.exit(main())
