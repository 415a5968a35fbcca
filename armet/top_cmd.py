"""top_tt and top_wake as commands. top_tt: the whole converter on transistors at signoff's corner, then
the model given the same corner's block runs, on the same 100 input samples. top_wake: the wake-up deck,
with the routed logic's power-down current (benches/dec_pd.sp) added to the analog macro's."""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from armet import blocks, model, model_params, post_top, sinefit, spectrum

ROOT = Path(__file__).resolve().parent.parent


def progress_env(work: Path) -> dict:
    """signoff's ngspice init less its `set norefvalue`, which has no numerical effect, so that ngspice writes
    its simulated time into the log for make top (armet/progress.py)."""
    env = dict(os.environ)
    folder = env.get("SPICE_USERINIT_DIR")
    if not folder or not (Path(folder) / ".spiceinit").is_file():
        return env
    lines = (Path(folder) / ".spiceinit").read_text().splitlines()
    own = work / "spiceinit"
    own.mkdir(parents=True, exist_ok=True)
    (own / ".spiceinit").write_text("".join(line + "\n" for line in lines
                                            if line.split() != ["set", "norefvalue"]))
    env["SPICE_USERINIT_DIR"] = str(own)
    return env


def transistor_run(bench: str, work: Path) -> None:
    header, netlist = blocks.signoff_env()
    text = blocks.compose(ROOT / "benches" / f"{bench}.sp", header, netlist)
    (work / f"{bench}.sp").write_text(text)
    with open(work / f"{bench}.log", "w") as log:
        proc = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT,
                              env=progress_env(work), timeout=150 * 60)
    if proc.returncode != 0:
        raise blocks.BlockError(f"{bench}: ngspice exited {proc.returncode} (log {work / f'{bench}.log'})")


def sampled_inputs(params: dict, rec: dict, vdd: float, n: int, delay_s: float = 0.0):
    """S1's two inputs for the model at the recorded periods' sampling instants (P1E falling, moved by
    delay_s): the recorded pin voltage through the model's tracking, and at its comparators' instant."""
    t = rec["time"]
    tr, _, period = post_top.words(rec, vdd)
    p1e_fall = post_top.crossings(t, rec["v(xtb.xdut.p1e)"], vdd / 2, False)
    vid = rec["v(vinp)"] - rec["v(vinn)"]
    instants = np.empty(n)
    for j in range(n):
        k = post_top.WARMUP + j
        inside = p1e_fall[(p1e_fall > tr[k]) & (p1e_fall < tr[k] + period)]
        if len(inside) != 1:
            raise post_top.PostError(f"period {k}: {len(inside)} falling edges of P1E")
        instants[j] = inside[0] + delay_s
    return model.inputs(params, lambda x: np.interp(x, t, vid), instants)


def aligned(params: dict, rec: dict, vdd: float, codes: np.ndarray, work: Path):
    """The model's sampling instant against P1E's fall at which its codes come closest to the transistors'.

    The model holds the sampler's tracking delay and its comparators' delays after the sample; what is
    left is where the top plates open against P1E's crossing of VDD/2, one constant for the whole record,
    which moves every sample alike and leaves the SNDR as it is. It is found here, once, on a 50 ps grid over
    +-2 ns. Returns the delay and S1's two inputs at it."""
    best = None
    for delay in np.arange(-2.0, 2.0001, 0.05) * 1e-9:
        vin, vin_cmp = sampled_inputs(params, rec, vdd, len(codes), delay)
        mcodes = model.run(params, vin, seed=1, work=work, vin_cmp=vin_cmp)
        rms = float(np.sqrt(np.mean((mcodes - codes) ** 2.0)))
        if best is None or rms < best[0] - 1e-12:
            best = (rms, delay, vin, vin_cmp)
    return best[1], best[2], best[3]


def logic_pd_current(work: Path) -> float:
    header, netlist = blocks.signoff_env()
    figures, _ = blocks.run_deck(blocks.compose(ROOT / "benches" / "dec_pd.sp", header, netlist),
                                 work / "dec_pd", "dec_pd", 3600)
    return blocks.need(figures, "i_pd_dec_ua", "dec_pd.sp")


def wake(work: Path, vdd: float) -> int:
    with ThreadPoolExecutor(max_workers=2) as pool:
        spice = pool.submit(transistor_run, "top_wake", work)
        logic = pool.submit(logic_pd_current, work)
        spice.result()
        i_logic = logic.result()
    figs, note = post_top.wake_figures(post_top.read_wrdata(work / "top.dat"), vdd, work)
    for name, v in figs:
        if name == "i_pd_ua":
            print(f"i_pd_analog_ua = {v:.6g}")
            print(f"i_pd_dec_ua = {i_logic:.6g}")
            v += i_logic
        print(f"{name} = {v:.6g}")
    print(note + "; i_pd_ua is the analog macro's VDD current plus the routed logic's (benches/dec_pd.sp)")
    return 0


def main(bench: str) -> int:
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    if bench == "top_wake":
        return wake(work, vdd)
    n, m = post_top.RECORDS["top_tt"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        spice = pool.submit(transistor_run, "top_tt", work)
        blockrun = pool.submit(model_params.from_blocks, work / "blocks")
        spice.result()
        params, _ = blockrun.result()

    rec = post_top.read_wrdata(work / "top.dat")
    figs, note = post_top.sine_figures("top_tt", rec, vdd, work)
    for name, v in figs:
        print(f"{name} = {v:.6g}")
    print(note)
    codes = np.loadtxt(work / "codes.txt", dtype=int)
    sndr = dict(figs)["sndr_db"]

    # the converter that was simulated: nominal devices, and no noise since the transient has none
    nominal = model_params.nominal(params)
    delay, vin, vin_cmp = aligned(nominal, rec, vdd, codes, work / "model")
    mcodes = model.run(nominal, vin, seed=1, work=work / "model", vin_cmp=vin_cmp)
    mf = spectrum.measure(mcodes, n, m)
    diff = mcodes.astype(float) - codes
    print(f"model_sndr_db = {mf.sndr_db:.6g}")
    print(f"model_gap_db = {abs(mf.sndr_db - sndr):.6g}")
    print(f"model_code_rms_lsb = {np.sqrt(np.mean(diff ** 2)):.6g}")
    print(f"model_codes_differ = {int(np.count_nonzero(diff))}")
    print(f"sample_instant_ns = {delay * 1e9:.6g}")
    print(f"aperture_delay_ns = {(delay - nominal['s1_track_tau_s']) * 1e9:.6g}")
    print("note: sample_instant_ns is where the model's top plates open against P1E's fall; aperture_delay_ns "
          "is the instant of the input that its sample holds, after the sampler's tracking delay")

    # the record's own resolution: the model's SNDR as the input moves over +-0.5 LSB
    sweep = sinefit.offset_sweep_sndr(nominal, vin, m, work=work / "sweep", vin_cmp=vin_cmp)
    print(f"note: model SNDR over a +-0.5 LSB input offset: {sweep.low:.2f} to {sweep.high:.2f} dB")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("top_tt", "top_wake"):
        print("usage: python3 -m armet.top_cmd top_tt|top_wake", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1]))
    except (blocks.BlockError, post_top.PostError, spectrum.RecordError, model.ModelError,
            sinefit.SineFitError) as e:
        print(f"top_tt: {e}", file=sys.stderr)
        sys.exit(1)
