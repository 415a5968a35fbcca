"""The Makefile's kit check, and the kit's install path named by the Makefile alone."""
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MAKEFILE = (ROOT / "Makefile").read_text()
DEFAULT = re.search(r"^PDK_ROOT := \$\(or \$\(PDK_ROOT\),(\S+)\)$", MAKEFILE, re.M)
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v"


def make(pdk_root, *goals):
    env = dict(os.environ, PDK_ROOT=pdk_root)
    return subprocess.run(["make", "-n", "-B", *goals], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=60)


def test_the_default_is_given_once():
    assert DEFAULT, "no 'PDK_ROOT := $(or $(PDK_ROOT),...)' line in the Makefile"
    assert MAKEFILE.count(DEFAULT.group(1)) == 1


def test_a_folder_without_the_kit_is_refused_up_front(tmp_path):
    r = make(str(tmp_path), "rtl")
    assert r.returncode != 0
    message = [line for line in r.stderr.splitlines() if "PDK_ROOT" in line]
    assert len(message) == 1
    assert str(tmp_path) in message[0] and "holds no SKY130 kit" in message[0]
    assert "iverilog" not in r.stdout


def test_the_kit_under_pdk_root_is_used():
    kit = os.environ.get("PDK_ROOT", "")
    if not (Path(kit) / CELLS).is_file():
        pytest.fail("the tests need PDK_ROOT set to the kit's install folder")
    r = make(kit, "rtl")
    assert r.returncode == 0, r.stderr
    assert f"{kit}/{CELLS}" in r.stdout


def test_an_empty_pdk_root_takes_the_default():
    r = make("", "rtl")
    assert f"{DEFAULT.group(1)}/sky130A" in r.stdout + r.stderr


@pytest.mark.parametrize("goal", ["clean", "pending"])
def test_goals_without_the_kit_run_without_it(tmp_path, goal):
    assert make(str(tmp_path), goal).returncode == 0


def test_no_other_file_names_the_install_path():
    # the Makefile, CI's script and the benches' model lines (.lib, which signoff replaces) may
    files = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.split()
    found = []
    for name in files:
        path = ROOT / name
        if name in ("Makefile", ".ci/run") or not path.is_file():
            continue
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            if DEFAULT.group(1) in line:
                if path.suffix == ".sp" and line.strip().lower().startswith(".lib "):
                    continue
                found.append(f"{name}:{number}")
    assert not found
