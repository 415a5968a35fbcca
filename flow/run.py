"""armet_dec through the kit's stock OpenROAD flow (ORFS, sky130hd), routed and timed at slow and fast."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import reset_test

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
SPICE = ROOT / "spice" / "armet_dec.sp"
CORES = 2


class FlowError(RuntimeError):
    pass


def last_count(log: Path, pattern: str) -> int:
    if not log.is_file():
        raise FlowError(f"{log} is missing")
    found = re.findall(pattern, log.read_text())
    if not found:
        raise FlowError(f"{log}: no line matches {pattern!r}")
    return int(found[-1])


def drc_items(lyrdb: Path) -> int:
    if not lyrdb.is_file():
        raise FlowError(f"{lyrdb} is missing: KLayout DRC did not run")
    text = lyrdb.read_text()
    if "<report-database>" not in text or "</report-database>" not in text:
        raise FlowError(f"{lyrdb} is not a whole KLayout report")
    return text.count("<item>")


def figure(text: str, name: str) -> float:
    found = re.findall(rf"^{name} (-?[0-9.]+)$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"the timing run printed {name} {len(found)} times")
    return float(found[0])


def spice_view(cells_verilog: Path, work: Path) -> Path:
    if not cells_verilog.is_file():
        raise FlowError(f"{cells_verilog} is missing")
    spice = work / "armet_dec.sp"
    cmd = [sys.executable, str(FLOW / "netlist_spice.py"), str(cells_verilog), str(spice)]
    if subprocess.run(cmd).returncode != 0:
        raise FlowError("the SPICE view could not be written")
    return spice


def work_home() -> Path:
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = (base / "flow").resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")).resolve()
    if work == flow_home or flow_home in work.parents:
        raise FlowError(f"the run must stay outside FLOW_HOME ({flow_home})")
    return work


def make(work: Path, *targets: str, log: Path, **env: str) -> None:
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS flow")
    cmd = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
           f"NUM_CORES={CORES}", *[f"{k}={v}" for k, v in env.items()], *targets]
    with log.open("w") as f:
        rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT).returncode
    if rc != 0:
        raise FlowError(f"{' '.join(targets)} failed (exit {rc}); see {log}")


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--update", action="store_true",
                        help="write this run's SPICE view to spice/armet_dec.sp")
    args = parser.parse_args()
    work = work_home()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    base = work / "results" / "sky130hd" / "armet_dec" / "base"
    reports = work / "reports" / "sky130hd" / "armet_dec" / "base"
    logs = work / "logs" / "sky130hd" / "armet_dec" / "base"
    start = time.monotonic()

    # routed layout and KLayout DRC
    make(work, "finish", log=work / "flow.log")
    make(work, "drc", log=work / "drc.log")

    # own timing run
    make(work, "run", log=work / "sta.log", RUN_SCRIPT=str(FLOW / "sta.tcl"),
         ARMET_SDC=str(FLOW / "armet_dec.sdc"))
    text = (work / "sta.log").read_text()
    if "armet_sta_done" not in text:
        raise FlowError(f"the timing run stopped early; see {work / 'sta.log'}")
    setup = figure(text, "armet_setup_slack")
    hold = figure(text, "armet_hold_slack")
    electrical = int(figure(text, "armet_electrical"))

    drc = last_count(logs / "5_2_route.log", r"Number of violations = (\d+)")
    antenna = last_count(logs / "5_2_route.log", r"Found (\d+) net violations")
    klayout = drc_items(reports / "6_drc.lyrdb")
    if not (base / "6_final.odb").is_file():
        raise FlowError("6_final.odb is missing")

    # reset test on the routed netlist, and the SPICE view for the power-down current
    try:
        routed_unknown = reset_test.unknown_outputs("routed", base / "6_final.v", work)
    except reset_test.ResetError as e:
        raise FlowError(str(e)) from e
    spice = spice_view(reports / "armet_dec_cells.v", work)
    if args.update:
        shutil.copyfile(spice, SPICE)

    print(f"router DRC {drc}, antenna nets {antenna}, KLayout DRC {klayout}")
    print(f"flow time {time.monotonic() - start:.0f} s in {work}")
    print(f"route_violations = {drc + antenna + klayout}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"electrical_violations = {electrical}")
    print(f"routed_unknown_outputs = {routed_unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as e:
        print(f"dec_flow: {e}", file=sys.stderr)
        sys.exit(1)
