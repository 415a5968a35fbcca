"""The reset test (rtl/tb/armet_dec_reset_tb.sv) in Icarus on the RTL and on gate netlists of armet_dec."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "rtl" / "tb" / "armet_dec_reset_tb.sv"
RTL = ROOT / "rtl" / "armet_dec.sv"


class ResetError(RuntimeError):
    pass


def kit_models() -> list[str]:
    if not os.environ.get("PDK_ROOT"):
        raise ResetError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    verilog = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    files = [verilog / "primitives.v", verilog / "sky130_fd_sc_hd.v"]
    for f in files:
        if not f.is_file():
            raise ResetError(f"{f} is missing")
    return [str(f) for f in files]


def unknown_outputs(view: str, design: Path, out: Path) -> int:
    """Compiles and runs the reset test on one view; returns its count of unknown output bits."""
    if not design.is_file():
        raise ResetError(f"{design} is missing")
    # Flops switch 1 ns after their clock in the gate netlists, as the kit's models allow, so that
    # the clock tree's zero-delay buffers cannot race the data.
    delay = "#0" if view == "rtl" else "#1"
    binary = out / f"reset_{view}.vvp"
    compile_log = out / f"reset_{view}_iverilog.log"
    cmd = ["iverilog", "-g2012", "-DFUNCTIONAL", f"-DUNIT_DELAY={delay}", "-s", "armet_dec_reset_tb",
           "-o", str(binary), *kit_models(), str(design), str(BENCH)]
    with compile_log.open("w") as f:
        if subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT).returncode != 0:
            raise ResetError(f"{view}: iverilog failed; see {compile_log}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (out / f"reset_{view}.log").write_text(run.stdout + run.stderr)
    found = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or len(found) != 1:
        raise ResetError(f"{view}: the reset test did not finish; see {out / f'reset_{view}.log'}")
    for line in run.stdout.splitlines():
        if line.startswith(("unknown output", "reset test")):
            print(f"{view}: {line}")
    return int(found[0])


def synthesised(out: Path) -> Path:
    """armet_dec through the flow's synthesis step alone (ORFS, sky130hd)."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise ResetError("FLOW_HOME does not hold the ORFS flow")
    work = out / "synth"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "synth.log"
    cmd = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
           "NUM_CORES=1", "synth"]
    with log.open("w") as f:
        if subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT).returncode != 0:
            raise ResetError(f"synthesis failed; see {log}")
    netlist = work / "results" / "sky130hd" / "armet_dec" / "base" / "1_2_yosys.v"
    if not netlist.is_file():
        raise ResetError(f"synthesis wrote no {netlist}")
    return netlist


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path,
                        default=Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR")
                        else ROOT / "build" / "dec")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        total = unknown_outputs("rtl", RTL, args.out)
        total += unknown_outputs("gate", synthesised(args.out), args.out)
    except ResetError as e:
        print(f"dec_reset: {e}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
