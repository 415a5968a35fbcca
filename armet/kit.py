"""SKY130 kit access for ARMET's own sweeps: the model header of a corner and an ngspice runner.

The header includes the same continuous-model files as the kit's combined library (a .lib call costs
about 12 s; the direct includes load in about 1 s). Corners are those of signoff/armet.limits.toml.
"""
import os
import subprocess
from pathlib import Path

KIT = "sky130A"

# name: (process, vdd, temp, res/cap) -- the locked corners
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical"),
    "ss_cold": ("ss", 1.71, -40, "high"),
    "ff_hot": ("ff", 1.89, 85, "low"),
}


class KitError(RuntimeError):
    pass


def pdk_root() -> Path:
    """The kit's install folder, which the Makefile exports as PDK_ROOT."""
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    return Path(root)


def combined_dir() -> Path:
    d = pdk_root() / KIT / "libs.tech" / "combined"
    if not (d / "continuous" / "models_fet.spice").is_file():
        raise KitError(f"kit models not found under {d}")
    return d


def header(corner: str) -> str:
    """SPICE lines that load the kit's models at one of the locked corners."""
    if corner not in CORNERS:
        raise KitError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    proc, vdd, temp, rc = CORNERS[corner]
    d = combined_dir()
    nom = {"typical": "nom", "high": "high", "low": "low"}[rc]
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {d}/continuous/parameters_fet_{proc}.spice",
        f".include {d}/continuous/parameters_res_{nom}.spice",
        f".include {d}/continuous/parameters_cap_{nom}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {d}/continuous/models_{part}.spice")
    lines += [
        f".include {d}/corners/{proc}.spice",
        f".include {d}/corners/{proc}/specialized_cells.spice",
        f".include {d}/rescap/res_{rc}__cap_{rc}.spice",
        f".include {d}/rescap/res_{rc}__cap_{rc}__lin.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(deck: str, workdir: Path, name: str = "run", timeout: int = 900) -> str:
    """Run one batch deck in workdir; return its log. Any ngspice error is fatal."""
    workdir.mkdir(parents=True, exist_ok=True)
    sp = workdir / f"{name}.sp"
    sp.write_text(deck)
    try:
        r = subprocess.run(["ngspice", "-b", sp.name], cwd=workdir, capture_output=True, text=True,
                           timeout=timeout)
    except FileNotFoundError as e:
        raise KitError("ngspice is not installed") from e
    except subprocess.TimeoutExpired as e:
        raise KitError(f"ngspice timed out after {timeout} s on {sp}") from e
    log = r.stdout + r.stderr
    (workdir / f"{name}.log").write_text(log)
    if r.returncode != 0 or "Error" in log and "Error on line" in log:
        raise KitError(f"ngspice failed on {sp} (exit {r.returncode}); see {name}.log")
    return log
