"""top_tt as a command: the whole converter on transistors at signoff's corner, then the model given the
same corner's block runs, on the same 100 input samples."""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from armet import blocks, model, model_params, post_top, sinefit, spectrum

ROOT = Path(__file__).resolve().parent.parent


def transistor_run(work: Path) -> None:
    header, netlist = blocks.signoff_env()
    text = blocks.compose(ROOT / "benches" / "top_tt.sp", header, netlist)
    (work / "top_tt.sp").write_text(text)
    with open(work / "top_tt.log", "w") as log:
        proc = subprocess.run(["ngspice", "-b", "top_tt.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT,
                              timeout=150 * 60)
    if proc.returncode != 0:
        raise blocks.BlockError(f"top_tt: ngspice exited {proc.returncode} (log {work / 'top_tt.log'})")


def sampled_inputs(rec: dict, vdd: float, n: int, delay_s: float = 0.0) -> np.ndarray:
    """The differential input at S1's sampling instants (P1E falling, moved by delay_s) of the recorded
    periods."""
    t = rec["time"]
    tr, _, period = post_top.words(rec, vdd)
    p1e_fall = post_top.crossings(t, rec["v(xtb.xdut.p1e)"], vdd / 2, False)
    vid = rec["v(vinp)"] - rec["v(vinn)"]
    out = np.empty(n)
    for j in range(n):
        k = post_top.WARMUP + j
        inside = p1e_fall[(p1e_fall > tr[k]) & (p1e_fall < tr[k] + period)]
        if len(inside) != 1:
            raise post_top.PostError(f"period {k}: {len(inside)} falling edges of P1E")
        out[j] = np.interp(inside[0] + delay_s, t, vid)
    return out


def aligned(params: dict, rec: dict, vdd: float, codes: np.ndarray, work: Path) -> tuple[float, np.ndarray]:
    """The sampling delay against P1E's fall at which the model's codes come closest to the transistors'.

    The model has no aperture delay; one constant delay moves every sample of the record alike and leaves
    the SNDR as it is, so it is found here, once, on a 50 ps grid over +-2 ns."""
    best = None
    for delay in np.arange(-2.0, 2.0001, 0.05) * 1e-9:
        vin = sampled_inputs(rec, vdd, len(codes), delay)
        mcodes = model.run(params, vin, seed=1, work=work)
        rms = float(np.sqrt(np.mean((mcodes - codes) ** 2.0)))
        if best is None or rms < best[0] - 1e-12:
            best = (rms, delay, vin)
    return best[1], best[2]


def main() -> int:
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    n, m = post_top.RECORDS["top_tt"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        spice = pool.submit(transistor_run, work)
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
    delay, vin = aligned(nominal, rec, vdd, codes, work / "model")
    mcodes = model.run(nominal, vin, seed=1, work=work / "model")
    mf = spectrum.measure(mcodes, n, m)
    diff = mcodes.astype(float) - codes
    print(f"model_sndr_db = {mf.sndr_db:.6g}")
    print(f"model_gap_db = {abs(mf.sndr_db - sndr):.6g}")
    print(f"model_code_rms_lsb = {np.sqrt(np.mean(diff ** 2)):.6g}")
    print(f"model_codes_differ = {int(np.count_nonzero(diff))}")
    print(f"aperture_delay_ns = {delay * 1e9:.6g}")

    # the record's own resolution: the model's SNDR as the input moves over +-0.5 LSB
    sweep = sinefit.offset_sweep_sndr(nominal, vin, m, work=work / "sweep")
    print(f"note: model SNDR over a +-0.5 LSB input offset: {sweep.low:.2f} to {sweep.high:.2f} dB")

    # the transistors' own error: codes against the ideal quantiser of the fitted sine
    ideal = sinefit.code_errors(codes, m / n)
    print(f"ideal_codes_differ = {ideal.count}")
    print(f"ideal_rms_lsb = {ideal.rms_lsb:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, post_top.PostError, spectrum.RecordError, model.ModelError,
            sinefit.SineFitError) as e:
        print(f"top_tt: {e}", file=sys.stderr)
        sys.exit(1)
