"""CI's plumbing: the Makefile's split of the configurations over the cores, and .ci/run's time report."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MAKE = shutil.which("make")

# a stand-in for the sign-off command: logs its arguments with its start and end, and fails for the
# configurations named in FAIL_CONFIG
FAKE_SIGNOFF = """#!/usr/bin/env bash
echo "start $*" >> "$SIGNOFF_LOG"
sleep 0.3
echo "end $*" >> "$SIGNOFF_LOG"
for c in $FAIL_CONFIG; do [ "$c" = "${@: -1}" ] && exit 1; done
exit 0
"""


def split(tmp_path: Path, nproc: int, fail: str = "") -> tuple[int, list]:
    assert MAKE is not None, "make is not on PATH"
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    fake = bin_dir / "signoff"
    fake.write_text(FAKE_SIGNOFF)
    fake.chmod(0o755)
    log = tmp_path / "signoff.log"
    log.unlink(missing_ok=True)
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", SIGNOFF_LOG=str(log), FAIL_CONFIG=fail)
    # 'build' is taken as made: only the split is under test
    proc = subprocess.run([MAKE, "-s", "-o", "build", "signoff", f"NPROC={nproc}"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)
    return proc.returncode, log.read_text().splitlines() if log.exists() else []


def configs() -> list:
    return sorted(str(p.relative_to(ROOT)) for p in (ROOT / "signoff").glob("*.toml")
                  if not p.name.endswith(".limits.toml"))


def side_order() -> list:
    """The drawn cells' configurations in the Makefile's order: those in ORDER first, in its order."""
    order = re.search(r"^ORDER := (.*)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()
    others = [c for c in configs() if c != "signoff/armet.toml"]
    return [c for c in order if c in others] + [c for c in others if c not in order]


def test_eight_cores_run_armet_beside_one_queue_of_the_others(tmp_path):
    rc, log = split(tmp_path, 8)
    assert rc == 0
    starts = [l.split()[1:] for l in log if l.startswith("start")]
    runs = {r[-1]: r[:3] for r in starts}
    assert sorted(runs) == configs()
    assert runs["signoff/armet.toml"] == ["run", "-j", "6"]
    others = [r[-1] for r in starts if r[-1] != "signoff/armet.toml"]
    assert others == side_order()
    assert all(runs[c] == ["run", "-j", "2"] for c in others)
    # the queue starts beside armet.toml, and its configurations run one at a time
    first_other = next(i for i, l in enumerate(log) if l.startswith("start") and "armet.toml" not in l)
    assert log.index("end run -j 6 signoff/armet.toml") > first_other
    queue = [l for l in log if "armet.toml" not in l]
    assert all(queue[2 * k].startswith("start") and queue[2 * k + 1].startswith("end")
               for k in range(len(others)))


def test_two_cores_run_one_queue_armet_first(tmp_path):
    rc, log = split(tmp_path, 2)
    assert rc == 0
    expected = [[edge, "run", "-j", "2", c] for c in ["signoff/armet.toml"] + side_order() for edge in ("start", "end")]
    assert [l.split() for l in log] == expected


def test_the_queue_takes_listed_configurations_first(tmp_path):
    order = re.search(r"^ORDER := (.*)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()
    listed = ["signoff/armet.toml", "signoff/bias.toml"] + list(reversed(order))
    proc = subprocess.run([MAKE, "-n", "-o", "build", "signoff", "NPROC=2", f"CONFIGS={' '.join(listed)}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stderr
    queues = [q.split() for q in re.findall(r"for c in ([^;]*); do", proc.stdout)]
    assert queues[0] == ["signoff/armet.toml"] + order + ["signoff/bias.toml"]
    assert queues[1] == order + ["signoff/bias.toml"]


@pytest.mark.parametrize("nproc", [2, 8])
@pytest.mark.parametrize("fail", ["signoff/armet.toml", "signoff/ota1.toml"])
def test_a_failed_configuration_fails_the_target_and_the_rest_still_run(tmp_path, nproc, fail):
    rc, log = split(tmp_path, nproc, fail)
    assert rc != 0
    assert sorted(l.split()[-1] for l in log if l.startswith("end")) == configs()


# ---- .ci/run's time report

def time_report(tmp_path: Path, body: str) -> subprocess.CompletedProcess:
    text = (ROOT / ".ci" / "run").read_text()
    start = text.index("start_s=$SECONDS")
    end = text.index("trap report_time EXIT") + len("trap report_time EXIT")
    script = tmp_path / "ci.sh"
    script.write_text("set -euo pipefail\n" + text[start:end] + "\n" + body + "\n")
    return subprocess.run(["bash", str(script)], capture_output=True, text=True, timeout=60)


BURN = "python3 -c 'import time\nt = time.process_time()\nwhile time.process_time() - t < 3: pass'"
REPORT = re.compile(r"^ci: wall ([0-9.]+) min, processor ([0-9.]+) min \(user ([0-9.]+), system ([0-9.]+)\)$",
                    re.M)


@pytest.mark.parametrize("tail, rc", [("true", 0), ("false", 1)])
def test_ci_prints_its_processor_time_also_when_it_fails(tmp_path, tail, rc):
    proc = time_report(tmp_path, f"( {BURN} ) &\nwait\n{tail}")
    assert proc.returncode == rc
    m = REPORT.search(proc.stdout)
    assert m, proc.stdout + proc.stderr
    wall, cpu, user, system = (float(g) for g in m.groups())
    # about 3 s of a child's processor time, in minutes
    assert 2.9 / 60 <= cpu <= 4 / 60 and user <= cpu and system <= cpu
    assert cpu == pytest.approx(user + system, abs=0.011)
