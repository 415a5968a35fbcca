"""Block runs behind the real-number model: each figure the model takes is simulated at the corner that
signoff names ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), from the project's own decks."""
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
SAMPLE = re.compile(r"^sample (\d+): vin = (\S+) D = (\S+) residue = (\S+)")
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.I)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BlockError(RuntimeError):
    """A block run failed or printed no usable figure."""


def signoff_env() -> tuple[Path, Path]:
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as e:
        raise BlockError(f"{e.args[0]} is not set: block runs need signoff's header and netlist") from e
    for p in (header, netlist):
        if not p.is_file():
            raise BlockError(f"no file {p}")
    return header, netlist


def netlist_cells(netlist: Path) -> set:
    cells = set()
    for line in netlist.read_text().splitlines():
        m = re.match(r"^\.subckt\s+(\S+)", line, re.I)
        if m:
            cells.add(m.group(1).lower())
    return cells


def compose(deck: Path, header: Path, netlist: Path, subst: dict | None = None) -> str:
    """The deck with the corner's header and cells in place of its own kit and cell lines."""
    cells = netlist_cells(netlist)
    lines = deck.read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        low = line.strip().lower()
        if low.startswith(".lib") or re.match(r"^\.param\s+vdd\s*=", low):
            continue
        m = INCLUDE.match(line.strip())
        # a path that starts with an environment variable ($PDK_ROOT) is left to ngspice, which expands it
        if m and not m.group(1).startswith("$"):
            path = (deck.parent / m.group(1)).resolve()
            if path.parent == ROOT / "spice" and path.stem.lower() in cells:
                continue
            line = f".include {path}"
        for key, value in (subst or {}).items():
            line = line.replace(key, value)
        out.append(line)
    missing = [key for key in (subst or {}) if key not in deck.read_text()]
    if missing:
        raise BlockError(f"{deck.name}: no text {missing[0]!r} to replace")
    return "\n".join(out) + "\n"


def run_deck(text: str, work: Path, name: str, timeout_s: int = 3600) -> tuple[dict, list]:
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"{name}.sp"
    deck.write_text(text)
    log = work / f"{name}.log"
    with open(log, "w") as f:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=f, stderr=subprocess.STDOUT,
                              timeout=timeout_s)
    lines = log.read_text(errors="replace").splitlines()
    if proc.returncode != 0:
        raise BlockError(f"{name}: ngspice exited {proc.returncode} (log {log})")
    for line in lines:
        # ngspice's own errors, and the decks' own "error:" lines; a title may hold the word itself
        if re.match(r"^\s*error\b", line, re.I) or re.search(r"\berror\s*:", line, re.I):
            raise BlockError(f"{name}: {line.strip()} (log {log})")
    figures = {}
    for line in lines:
        m = FIGURE.match(line)
        if m:
            figures[m.group(1)] = float(m.group(2))
    return figures, lines


def need(figures: dict, name: str, deck: str) -> float:
    if name not in figures or not math.isfinite(figures[name]):
        raise BlockError(f"{deck}: no figure {name}")
    return figures[name]


# ---------------------------------------------------------------- OTA loops

def ota_loop(stage_ota: str, header: Path, netlist: Path, work: Path) -> dict:
    deck = ROOT / "benches" / f"{stage_ota}_loop.sp"
    figures, _ = run_deck(compose(deck, header, netlist), work, f"{stage_ota}_loop", 900)
    if need(figures, "forced_op_bad", deck.name) != 0:
        raise BlockError(f"{deck.name}: forced operating point out of range")
    return {
        "gain_db": need(figures, "gain_db", deck.name),
        "gbw_hz": need(figures, "gbw_mhz", deck.name) * 1e6,
        "beta": need(figures, "beta", deck.name),
        "pm_deg": need(figures, "pm_deg", deck.name),
    }


# ---------------------------------------------------------------- residue runs

def fit_residue(samples: list, step_v: float) -> tuple[float, float, float, float]:
    """Least-squares fit of residue = G vin - G_dac step_v D + offset over the decided samples.

    D is the sum of the comparators' +-1 decisions. Returns (G, G_dac / G - 1, offset, worst misfit); G_dac
    differs from G where the reference that the DAC switches reach droops or takes charge."""
    if len(samples) < 4:
        raise BlockError(f"residue fit needs at least 4 samples, got {len(samples)}")
    vin = np.array([s[0] for s in samples])
    d = np.array([s[1] for s in samples])
    res = np.array([s[2] for s in samples])
    if np.ptp(vin) < 0.2 or np.ptp(d) < 2:
        raise BlockError("residue samples span too little of the range for a gain fit")
    a = np.vstack([vin, -step_v * d, np.ones_like(vin)]).T
    coef, *_ = np.linalg.lstsq(a, res, rcond=None)
    g, g_dac, off = (float(c) for c in coef)
    if not all(np.isfinite([g, g_dac, off])) or g == 0:
        raise BlockError("residue fit is not finite")
    misfit = float(np.max(np.abs(a @ coef - res)))
    return g, g_dac / g - 1, off, misfit


def residue_samples(lines: list) -> list:
    out = []
    for line in lines:
        m = SAMPLE.match(line.strip())
        if m:
            out.append((float(m.group(2)), float(m.group(3)), float(m.group(4))))
    return out


def residue_run(stage: int, header: Path, netlist: Path, work: Path) -> dict:
    deck = ROOT / "benches" / f"mdac{stage}_step.sp"
    if not deck.is_file():
        raise BlockError(f"stage {stage} has no residue bench ({deck.name})")
    figures, lines = run_deck(compose(deck, header, netlist), work, f"res_s{stage}", 3600)
    samples = residue_samples(lines)
    g, dac_error, off, misfit = fit_residue(samples, 0.1 if stage == 1 else 0.2)
    return {"gain": g, "dac_error": dac_error, "offset_v": off, "misfit_v": misfit, "samples": len(samples),
            "kick_mv": figures.get("kick_mv", float("nan"))}


# ---------------------------------------------------------------- comparator offset

def mismatch_header(header: Path, seed: int, work: Path) -> Path:
    text = header.read_text()
    if ".param MC_MM_SWITCH=0" not in text or not re.search(r"^\.option seed=\d+", text, re.M):
        raise BlockError(f"{header}: no mismatch switch or seed line to set")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    text = re.sub(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)
    path = work / f"header_mm{seed}.spice"
    path.write_text(text)
    return path


def comparator_offsets(header: Path, netlist: Path, work: Path, seeds: range) -> dict:
    """Nominal offset, and the spread over fixed-seed mismatch samples of the kit's own draws (mV)."""
    deck = ROOT / "benches" / "cmp_offset.sp"
    nominal, _ = run_deck(compose(deck, header, netlist), work, "cmp_nominal", 900)
    centre, outer = [], []
    for seed in seeds:
        f, _ = run_deck(compose(deck, mismatch_header(header, seed, work), netlist), work,
                        f"cmp_seed{seed}", 900)
        centre.append(need(f, "offset_mv", deck.name))
        outer.append(need(f, "offset_outer_mv", deck.name))
    return {
        "centre_mv": need(nominal, "offset_mv", deck.name),
        "outer_mv": need(nominal, "offset_outer_mv", deck.name),
        "sigma_centre_mv": float(np.std(centre, ddof=1)),
        "sigma_outer_mv": float(np.std(outer, ddof=1)),
        "samples": len(centre),
    }


# ---------------------------------------------------------------- timing of the sub-ADCs

def info_values(lines: list, prefix: str, deck: str) -> list:
    """The numbers of the one line that starts with prefix (ngspice quotes an echo that expands a vector)."""
    texts = [line.strip().strip('"') for line in lines]
    found = [text[len(prefix):] for text in texts if text.startswith(prefix)]
    if len(found) != 1:
        raise BlockError(f"{deck}: {len(found)} lines '{prefix}', expected one")
    try:
        values = [float(x) for x in found[0].split()]
    except ValueError:
        raise BlockError(f"{deck}: line '{prefix}' holds a word that is not a number") from None
    if not values or not all(math.isfinite(v) for v in values):
        raise BlockError(f"{deck}: line '{prefix}' holds no numbers or one that is not finite")
    return values


def strobe_delays(lines: list, deck: str = "clkgen_phases.sp") -> dict:
    """Each sub-ADC's strobe after its top-plate switch is off, the latest of the deck's cycles, ps.

    The deck prints the strobes of S1-S4 after their own switches and every strobe before its phase ends;
    the flash has no top-plate switch of its own, so its strobe is taken after S3's, which the same early
    phase P1E opens: (STB3 - off) + (P1 - STB3) - (P1 - STBF)."""
    after = info_values(lines, "info: after off, ps (S1 S2 S3 S4 per cycle)", deck)
    before = info_values(lines, "info: before px, ps (S1 S2 S3 S4 flash per cycle)", deck)
    cycles = len(after) // 4
    if len(after) != 4 * cycles or len(before) != 5 * cycles:
        raise BlockError(f"{deck}: {len(after)} strobes after off and {len(before)} before the phase ends, "
                         "expected 4 and 5 a cycle")
    out = {f"s{i + 1}": max(after[4 * k + i] for k in range(cycles)) for i in range(4)}
    out["flash"] = max(after[4 * k + 2] + before[5 * k + 2] - before[5 * k + 4] for k in range(cycles))
    return out


# one cycle, the reset switches' gate ramp 80 ns earlier, no power-down: under a minute
STROBE_RUN = {"let whole = 1": "let whole = 0",
              "pwl(0 {vdd} 100n {vdd} 300n 0)": "pwl(0 {vdd} 20n {vdd} 220n 0)"}


def strobe_timing(header: Path, netlist: Path, work: Path) -> dict:
    deck = ROOT / "benches" / "clkgen_phases.sp"
    figures, lines = run_deck(compose(deck, header, netlist, STROBE_RUN), work, "clkgen_phases", 900)
    if need(figures, "strobe_after_off_ps", deck.name) <= 0 or need(figures, "strobe_before_px_ps", deck.name) < 0:
        raise BlockError(f"{deck.name}: a strobe lands outside its window")
    return strobe_delays(lines, deck.name)


def comparator_aperture(header: Path, netlist: Path, work: Path) -> dict:
    """When the comparator reads a moving input after its strobe, and when it has decided, ps."""
    deck = ROOT / "benches" / "cmp_aperture.sp"
    figures, _ = run_deck(compose(deck, header, netlist), work, "cmp_aperture", 900)
    return {"aperture_ps": need(figures, "aperture_ps", deck.name),
            "decide_ps": need(figures, "decide_ps", deck.name)}


def sampler_tracking(header: Path, netlist: Path, work: Path) -> dict:
    """S1's input sampling network: its tracking delay (the time constant of a one-pole track, seconds),
    the mean of the deck's five levels, from the ramps alone (about 10 s; the sine record is left out)."""
    deck = ROOT / "benches" / "sampler_hd3.sp"
    figures, _ = run_deck(compose(deck, header, netlist, {"let whole = 1": "let whole = 0"}), work,
                          "sampler_hd3", 900)
    taus = [need(figures, f"tau_p_{level}", deck.name) for level in ("05", "07", "09", "11", "13")]
    if min(taus) <= 0:
        raise BlockError(f"{deck.name}: a tracking delay is not positive: {taus}")
    return {"tau_s": float(np.mean(taus)) * 1e-9, "spread_s": (max(taus) - min(taus)) * 1e-9}


# ---------------------------------------------------------------- noise

def input_noise(header: Path, netlist: Path, work: Path) -> dict:
    deck = ROOT / "benches" / "noise.sp"
    figures, _ = run_deck(compose(deck, header, netlist), work, "noise", 1800)
    if figures.get("forced_op_bad", 0) != 0:
        raise BlockError("noise.sp: forced operating point out of range")
    return {"vn_in_v": need(figures, "vn_in_uv", deck.name) * 1e-6}


# ---------------------------------------------------------------- MIM matching

def mim_sigma(stage_cell: str, netlist: Path, corner_params: Path) -> float:
    """One half unit's relative sigma from the kit's matching coefficient and the drawn size."""
    text = (ROOT / "spice" / f"{stage_cell}.sp").read_text()
    m = re.search(r"cap_mim_m3_1\s+w=([0-9.]+)\s+l=([0-9.]+)", text)
    if not m:
        raise BlockError(f"spice/{stage_cell}.sp: no cap_mim_m3_1 half unit")
    w, l = float(m.group(1)), float(m.group(2))
    coeff = kit_param("sw_mm_cmim", corner_params)
    dw = kit_param("sw_cap_mim_dw", corner_params) * 1e6
    return coeff / math.sqrt((w + dw) * (l + dw))


def kit_param(name: str, header: Path) -> float:
    """A numeric .param of the kit, looked up in the files that the corner's header includes."""
    for line in header.read_text().splitlines():
        m = re.match(r"^\.include\s+(\S+)", line)
        if not m:
            continue
        path = Path(m.group(1))
        if not path.is_file():
            continue
        for kline in path.read_text(errors="replace").splitlines():
            km = re.search(rf"\b{name}\s*=\s*\{{?\s*({NUMBER})(?:\s*\+\s*corner_factor\s*\*\s*({NUMBER}))?", kline)
            if km:
                # the corner's shift counts in full: corner_factor is 1 in every corner header
                return float(km.group(1)) + float(km.group(2) or 0.0)
    raise BlockError(f"kit parameter {name} not found through {header}")
