"""The model's parameters at one corner, from block runs at that corner."""
import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from armet import blocks

# flip-around stages: half units a side (Cs, Cf), the stage's OTA and its own loop bench
STAGES = {1: ("mdac1", "ota1"), 2: ("mdac2", "ota2"), 3: ("mdac3", "ota3"), 4: ("mdac3", "ota3")}
SETTLE_S = 18e-9      # linear settling left of a 25 ns amplify phase (non-overlap, decision, slewing out)


def gain_other(measured_gain: float, ideal_gain: float, a_db: float, beta: float, gbw_hz: float) -> float:
    """Gain error of the residue run that finite gain and linear settling leave unexplained."""
    a = 10 ** (a_db / 20)
    static = 1 - 1 / (a * beta)
    settle = 1 - math.exp(-2 * math.pi * gbw_hz * beta * SETTLE_S)
    return measured_gain / (ideal_gain * static * settle) - 1


def from_blocks(work: Path, comparator_seeds: int = 16) -> tuple[dict, dict]:
    """Run every block at signoff's corner; return (params, figures to print)."""
    header, netlist = blocks.signoff_env()
    printed = {}

    # two threads take the runs longest first as each comes free: .noise takes 3 to 11 min (the extracted
    # core at tt the longest), S1's residue and the 17 comparator runs about 2.5 min each, S2's and S3's
    # residues about 1.2 min, one cycle of clkgen_phases 40 s, the comparator's aperture 30 s, the
    # sampler's ramps and the OTA loops seconds
    with ThreadPoolExecutor(max_workers=2) as pool:
        noise_run = pool.submit(blocks.input_noise, header, netlist, work)
        res_runs = {1: pool.submit(blocks.residue_run, 1, header, netlist, work)}
        cmp_run = pool.submit(blocks.comparator_offsets, header, netlist, work, range(1, comparator_seeds + 1))
        res_runs.update({s: pool.submit(blocks.residue_run, s, header, netlist, work) for s in (2, 3)})
        strobe_run = pool.submit(blocks.strobe_timing, header, netlist, work)
        aperture_run = pool.submit(blocks.comparator_aperture, header, netlist, work)
        track_run = pool.submit(blocks.sampler_tracking, header, netlist, work)
        ota_runs = {name: pool.submit(blocks.ota_loop, name, header, netlist, work)
                    for name in ("ota1", "ota2", "ota3")}
        noise = noise_run.result()
        strobe = strobe_run.result()
        residue = {s: r.result() for s, r in res_runs.items()}
        cmp = cmp_run.result()
        track = track_run.result()
        aperture = aperture_run.result()
        ota = {name: r.result() for name, r in ota_runs.items()}
    residue[4] = residue[3]

    params = {"fs_hz": 20e6, "vref_v": 0.8}
    for s, (mdac, ota_name) in STAGES.items():
        o = ota[ota_name]
        ideal = 4.0 if s == 1 else 2.0
        r = residue[s]
        p = f"s{s}_"
        params[p + "ota_gain_db"] = o["gain_db"]
        params[p + "gbw_hz"] = o["gbw_hz"]
        params[p + "beta"] = o["beta"]
        params[p + "settle_s"] = SETTLE_S
        params[p + "gain_other"] = gain_other(r["gain"], ideal, o["gain_db"], o["beta"], o["gbw_hz"])
        params[p + "dac_error"] = r["dac_error"]
        params[p + "offset_v"] = r["offset_v"]
        params[p + "cmp_offset_v"] = cmp["centre_mv"] * 1e-3
        params[p + "cmp_sigma_v"] = cmp["sigma_centre_mv"] * 1e-3
        params[p + "cap_sigma"] = blocks.mim_sigma(mdac, netlist, header)
        params[p + "cmp_delay_s"] = (strobe[f"s{s}"] + aperture["aperture_ps"]) * 1e-12
        if s < 4:
            printed[f"s{s}_gain_err"] = r["gain"] / ideal - 1
            printed[f"s{s}_dac_error"] = r["dac_error"]
            printed[f"s{s}_offset_mv"] = r["offset_v"] * 1e3
            printed[f"s{s}_misfit_mv"] = r["misfit_v"] * 1e3
    # the flash compares at taps up to +-0.6 V: its worst comparators use one input device a side
    params["flash_cmp_offset_v"] = cmp["outer_mv"] * 1e-3
    params["flash_cmp_sigma_v"] = cmp["sigma_outer_mv"] * 1e-3
    params["flash_cmp_delay_s"] = (strobe["flash"] + aperture["aperture_ps"]) * 1e-12
    params["s1_track_tau_s"] = track["tau_s"]
    params["noise_in_vrms"] = noise["vn_in_v"]
    params["wake_good_cycle"] = 11
    printed["cmp_sigma_mv"] = cmp["sigma_centre_mv"]
    printed["cmp_sigma_outer_mv"] = cmp["sigma_outer_mv"]
    printed["noise_in_uv"] = noise["vn_in_v"] * 1e6
    for name, ps in strobe.items():
        printed[f"{name}_strobe_after_off_ps"] = ps
    printed["cmp_aperture_ps"] = aperture["aperture_ps"]
    printed["cmp_decide_ps"] = aperture["decide_ps"]
    printed["track_tau_ps"] = track["tau_s"] * 1e12
    printed["s1_skew_ps"] = (track["tau_s"] + params["s1_cmp_delay_s"]) * 1e12
    return params, printed


def nominal(params: dict) -> dict:
    """The converter without mismatch or noise: the one a nominal transient simulates."""
    out = dict(params)
    for key in out:
        if key.endswith("_sigma_v") or key.endswith("_cap_sigma"):
            out[key] = 0.0
    out["noise_in_vrms"] = 0.0
    return out


def main() -> int:
    work = Path(os.environ.get("SIGNOFF_DIR", ".")) / "blocks"
    params, printed = from_blocks(work)
    for k, v in params.items():
        print(f"param {k} {v:.6g}")
    for k, v in printed.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
