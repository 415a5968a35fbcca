"""Post script of the whole-converter benches: decisions at the clock edges, replayed into armet_dec."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from armet import kit, sinefit, spectrum

ROOT = Path(__file__).resolve().parent.parent
RECORDS = {"top_tt": (100, 49), "top_sine": (32, 15)}
PD_PERIODS = 4      # periods the sine decks hold PD high before releasing it
WARMUP = 16         # periods before the first recorded sample: 4 in PD, 12 after the release
LATENCY = 4         # DOUT after rising edge k carries the sample of period k - 4
LSB_V = 0.8 / 128   # 6.25 mV
WAKE_VDC = 0.27     # top_wake's input, differential volts
WAKE_CODE = 128 + WAKE_VDC / LSB_V
SETTLE_CYCLES = 20  # top_wake_pu: DOUT counts as settled when its mean over this many cycles holds
BITS = ["t1_0", "t1_1", "t1_2", "t1_3", "t1_4", "t1_5", "t2_0", "t2_1", "t3_0", "t3_1", "t4_0", "t4_1",
        "t5_0", "t5_1", "t5_2", "t5_3", "t5_4", "t5_5", "t5_6"]


class PostError(RuntimeError):
    pass


def read_wrdata(path: Path) -> dict:
    if not path.is_file():
        raise PostError(f"{path} is missing: the transient did not write its record")
    with path.open() as f:
        names = f.readline().split()
        try:
            data = np.loadtxt(f)
        except ValueError as e:
            raise PostError(f"{path}: unreadable data: {e}") from e
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 10:
        raise PostError(f"{path}: expected {len(names)} columns and many rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path}: non-finite values in the record")
    return {n.lower(): data[:, k] for k, n in enumerate(names)}


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    idx = idx[above[idx + 1] == rising]
    # linear interpolation inside the step
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def time_mean(y: np.ndarray, t: np.ndarray, sel: np.ndarray) -> float:
    """Mean of y over the selected stretch of the record, weighted by time."""
    return float(np.trapezoid(y[sel], t[sel]) / (t[sel][-1] - t[sel][0]))


def level_at(t: np.ndarray, v: np.ndarray, when: np.ndarray, threshold: float) -> np.ndarray:
    return (np.interp(when, t, v) > threshold).astype(int)


def words(rec: dict, vdd: float):
    t, clk = rec["time"], rec["v(clk)"]
    rise = crossings(t, clk, vdd / 2, True)
    fall = crossings(t, clk, vdd / 2, False)
    # rising edge k is at k / fs; the first one (at t = 0) is missing if the record starts high
    if len(rise) < 4 or len(fall) < 4:
        raise PostError("too few clock edges in the record")
    period = float(np.median(np.diff(rise)))
    if rise[0] > period / 2:
        rise = np.concatenate([[0.0], rise])
    # each rising edge pairs with the falling edge after it
    pairs = []
    for tr in rise:
        later = fall[fall > tr]
        if len(later) == 0 or later[0] - tr > period:
            break
        pairs.append((tr, later[0]))
    if len(pairs) < 8:
        raise PostError("too few whole clock periods in the record")
    tr = np.array([p[0] for p in pairs])
    tf = np.array([p[1] for p in pairs])
    b = {}
    for name in BITS:
        key = f"v({name})"
        if key not in rec:
            raise PostError(f"record has no {key}")
        when = tr if name[1] in "135" else tf
        b[name] = level_at(t, rec[key], when, vdd / 2)
    pd = level_at(t, rec["v(pds)"], tr, vdd / 2)
    widths = {1: 6, 2: 2, 3: 2, 4: 2, 5: 7}

    def word(stage: int, k: int) -> str:   # most significant bit first, as the replay reads it
        return "".join(str(b[f"t{stage}_{j}"][k]) for j in reversed(range(widths[stage])))

    lines = [" ".join(word(s, k) for s in widths) + f" {pd[k]}" for k in range(len(pairs))]
    return tr, lines, period


def replay(lines: list, work: Path) -> tuple[np.ndarray, np.ndarray]:
    """Run rtl/armet_dec.sv on the captured words; return DOUT and VALID after each rising edge."""
    pdk = kit.pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    src = [pdk / "primitives.v", pdk / "sky130_fd_sc_hd.v", ROOT / "rtl" / "armet_dec.sv",
           ROOT / "rtl" / "tb" / "armet_dec_replay.sv"]
    for s in src:
        if not s.is_file():
            raise PostError(f"replay source missing: {s}")
    (work / "words.txt").write_text("\n".join(lines) + "\n")
    vvp = work / "replay.vvp"
    cmd = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-o", str(vvp)] + [str(s) for s in src]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise PostError("iverilog failed: " + r.stderr[-2000:])
    r = subprocess.run(["vvp", "-n", str(vvp), f"+in={work / 'words.txt'}", f"+out={work / 'dout.txt'}"],
                       capture_output=True, text=True)
    if r.returncode != 0 or "FATAL" in r.stdout + r.stderr:
        raise PostError("replay failed: " + (r.stdout + r.stderr)[-2000:])
    out = np.loadtxt(work / "dout.txt", dtype=int, ndmin=2)
    if out.shape != (len(lines), 2):
        raise PostError(f"replay gave {out.shape[0]} lines for {len(lines)} periods")
    return out[:, 0], out[:, 1]


def mean_power(rec: dict, vdd: float, t0: float, t1: float) -> float:
    t = rec["time"]
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 10:
        raise PostError("power window holds too few points")
    p = (-vdd * rec["i(vdd)"] + rec["v(xtb.vrefp)"] * rec["i(v.xtb.xrefp.vmp)"]
         + rec["v(xtb.vrefn)"] * rec["i(v.xtb.xrefn.vmp)"])
    return time_mean(p, t, sel)


def sine_figures(bench: str, rec: dict, vdd: float, work: Path) -> list:
    n, m = RECORDS[bench]
    tr, lines, period = words(rec, vdd)
    dout, valid = replay(lines, work)
    first = WARMUP + LATENCY
    if len(dout) < first + n:
        raise PostError(f"record has {len(dout)} periods; {first + n} are needed")
    invalid = np.nonzero(valid[first:first + n] == 0)[0]
    if len(invalid):
        raise PostError(f"{len(invalid)} of the {n} recorded samples are not VALID, the first at period "
                        f"{WARMUP + invalid[0]}: the record starts inside the logic's wake count")
    codes = dout[first:first + n]
    f = spectrum.measure(codes, n, m)
    p = mean_power(rec, vdd, WARMUP * period, (WARMUP + n) * period)
    (work / "codes.txt").write_text("\n".join(str(c) for c in codes) + "\n")
    # the transistors' own error: codes against the ideal quantiser of the fitted sine (IEEE Std 1241)
    ideal = sinefit.code_errors(codes, m / n)
    return [("sndr_db", f.sndr_db), ("sfdr_db", f.sfdr_db), ("power_mw", p * 1e3),
            ("ideal_codes_differ", ideal.count), ("ideal_rms_lsb", ideal.rms_lsb)], \
        f"note: {bench}: ENOB {f.enob:.2f}, HD3 {f.hd3_dbc:.1f} dBc, carrier {f.amplitude:.1f} codes; " \
        f"{n} VALID samples from period {WARMUP}, {WARMUP - PD_PERIODS} periods after PD release"


def settled_code(dout: np.ndarray) -> float:
    """Mean of the last SETTLE_CYCLES codes, once it has moved by less than 0.5 LSB from the mean of the
    cycles before them and they span at most one code."""
    if len(dout) < 2 * SETTLE_CYCLES + LATENCY:
        raise PostError(f"too few periods after the release to judge settling ({len(dout)})")
    last, before = dout[-SETTLE_CYCLES:], dout[-2 * SETTLE_CYCLES:-SETTLE_CYCLES]
    if np.ptp(last) > 1 or abs(last.mean() - before.mean()) >= 0.5:
        raise PostError(f"DOUT does not settle within the record: mean {before.mean():.2f} then "
                        f"{last.mean():.2f} over the last {SETTLE_CYCLES}-cycle windows, span {np.ptp(last)}")
    return float(last.mean())


def first_settled(values: np.ndarray, settled: float) -> int:
    """Index of the first value within 1 LSB of settled that stays so; -1 if the last one is not."""
    bad = np.nonzero(np.abs(values - settled) > 1)[0]
    if len(bad) == 0:
        return 0
    return -1 if bad[-1] == len(values) - 1 else int(bad[-1] + 1)


def wake_figures(rec: dict, vdd: float, work: Path, power_up: bool = False) -> list:
    """From PD release, or with power_up from the system's reset release (rstn) after the supply ramp."""
    tr, lines, period = words(rec, vdd)
    t = rec["time"]
    if power_up:
        for name in ("v(vdd)", "v(rstn)"):
            if name not in rec:
                raise PostError(f"record has no {name}")
        up = crossings(t, rec["v(vdd)"], 0.99 * vdd, True)[:1]
        rel = crossings(t, rec["v(rstn)"], vdd / 2, True)
        if len(up) != 1 or len(rel) != 1 or rel[0] < up[0] or np.any(rec["v(pds)"] > vdd / 2):
            raise PostError("expected a supply ramp, then one reset release, with PD low throughout")
    else:
        rel = crossings(t, rec["v(pds)"], vdd / 2, False)
        if len(rel) != 1:
            raise PostError(f"expected one PD release, found {len(rel)}")
    t_rel = float(rel[0])
    if power_up:
        # the logic is held in reset until rstn rises; the analog macro is enabled (PD low) from the start
        # of the ramp
        lines = [ln[:-1] + ("1" if edge < t_rel else ln[-1]) for ln, edge in zip(lines, tr)]
    dout, valid = replay(lines, work)

    # idle current: the last 6 periods before release, after the latches have been set
    figs = []
    if not power_up:
        sel = (t > t_rel - 6 * period) & (t < t_rel - 2e-9)
        if sel.sum() < 10:
            raise PostError("no power-down window before the release")
        figs.append(("i_pd_ua", -time_mean(rec["i(vdd)"], t, sel) * 1e6))

    # rising edges after the release: edge j (from 1) carries the sample of cycle j - LATENCY
    after = np.nonzero(tr > t_rel)[0]
    if len(after) < 16:
        raise PostError("too few periods after the release")
    if power_up:
        settled = settled_code(dout[after])
    else:
        settled = float(np.median(dout[-8:]))
    ok = np.abs(dout - settled) <= 1
    j = first_settled(dout[after], settled)
    if j < 0 or j >= len(after) - 4:
        raise PostError("DOUT does not settle within the record")
    dout_ns = (tr[after[j]] - t_rel) * 1e9
    first_good_cycle = j + 1 - LATENCY

    vidx = np.nonzero(valid[after])[0]
    if len(vidx) == 0:
        raise PostError("VALID never rose within the record")
    valid_ns = (tr[after[vidx[0]]] - t_rel) * 1e9
    wake_ns = max(dout_ns, valid_ns)

    figs += [("wake_ns", wake_ns), ("valid_ns", valid_ns),
             ("first_good_cycle", float(first_good_cycle)),
             ("valid_bad", float(np.sum(valid.astype(bool) & ~ok))),
             ("code_err_lsb", abs(settled - WAKE_CODE))]
    if power_up:
        # the references' distance from their final difference when the logic starts
        vref = rec["v(xtb.vrefp)"] - rec["v(xtb.vrefn)"]
        figs.append(("vref_err_mv", abs(float(np.interp(t_rel, t, vref)) - float(vref[-1])) * 1e3))
    start = "the reset's release" if power_up else "release"
    note = (f"note: settled code {settled:.2f} (ideal {WAKE_CODE:.1f}); DOUT within 1 LSB {dout_ns:.1f} ns "
            f"after {start}, first VALID sample from cycle {vidx[0] + 1 - LATENCY}")
    (work / "codes.txt").write_text("\n".join(f"{a} {b}" for a, b in zip(dout, valid)) + "\n")
    return figs, note


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("top_tt", "top_sine", "top_wake", "top_wake_pu"):
        print("usage: python3 -m armet.post_top top_tt|top_sine|top_wake|top_wake_pu", file=sys.stderr)
        return 2
    bench = argv[0]
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("post_top: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    try:
        rec = read_wrdata(work / "top.dat")
        if bench in ("top_wake", "top_wake_pu"):
            figs, note = wake_figures(rec, vdd, work, power_up=bench == "top_wake_pu")
        else:
            figs, note = sine_figures(bench, rec, vdd, work)
    except (PostError, spectrum.RecordError, sinefit.SineFitError) as e:
        print(f"post_top: {bench}: {e}", file=sys.stderr)
        return 1
    for name, v in figs:
        print(f"{name} = {v:.6g}")
    print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
