"""make top's progress lines: the simulated time read from ngspice's log while the run goes on."""
import os
import subprocess
import sys
import time
from pathlib import Path

from armet import progress, top_cmd

# stands in for the run: ngspice's batch progress into a log, in pieces, then an exit code
FAKE = """
import sys, time
with open(sys.argv[1], "w") as log:
    log.write("Circuit: fake\\n")
    for k in range(1, {steps} + 1):
        log.write(" Reference value :  %.5e\\r" % (k * 0.5e-6))
        log.flush()
        time.sleep({pause})
    log.write("\\ndone = 1\\n")
sys.exit({rc})
"""


def run(tmp_path, capsys, steps, pause, rc=0, every=0.2):
    log = tmp_path / "top_tt.log"
    command = [sys.executable, "-c", FAKE.format(steps=steps, pause=pause, rc=rc), str(log)]
    code = progress.main(["--every", str(every), str(log), "--"] + command)
    return code, capsys.readouterr().out.splitlines()


def test_progress_is_ngspice_s_simulated_time(tmp_path, capsys):
    code, lines = run(tmp_path, capsys, steps=12, pause=0.1)
    assert code == 0
    assert len(lines) >= 3
    reached = []
    for text in lines:
        assert text.startswith("top_tt: ")
        if "us simulated" in text:
            reached.append(float(text.split()[1]))
    # values that the log held, in order: multiples of 0.5 us up to 6 us
    assert reached and all(abs(r / 0.5 - round(r / 0.5)) < 1e-9 for r in reached)
    assert reached == sorted(reached) and 0 < reached[-1] <= 6.0


def test_exit_code_is_the_command_s(tmp_path, capsys):
    code, _ = run(tmp_path, capsys, steps=2, pause=0.0, rc=3)
    assert code == 3


def test_no_time_before_the_transient(tmp_path):
    assert progress.Log(tmp_path / "missing.log").read() is None
    assert progress.line("top_tt", None, 3) == "top_tt: no simulated time yet (3 min)"
    assert progress.line("top_tt", 2.5e-6, 12) == "top_tt: 2.500 us simulated (12 min)"


def test_value_split_across_reads(tmp_path):
    path = tmp_path / "top_tt.log"
    log = progress.Log(path)
    path.write_bytes(b" Reference value :  1.2500")
    assert log.read() is None
    with open(path, "ab") as f:
        f.write(b"0e-06\r Reference value :  1.7")
    assert log.read() == 1.25e-6
    with open(path, "ab") as f:
        f.write(b"5000e-06\r")
    assert log.read() == 1.75e-6


def test_last_run_s_log_is_not_reported(tmp_path):
    path = tmp_path / "top_tt.log"
    path.write_text(" Reference value :  5.00000e-06\r")
    old = time.time() - 3600
    os.utime(path, (old, old))
    log = progress.Log(path)
    assert log.read() is None
    path.write_text(" Reference value :  2.00000e-07\r")
    assert log.read() == 2e-7


def test_usage_without_a_command(capsys):
    assert progress.main(["top_tt.log"]) == 2
    assert "usage" in capsys.readouterr().err


# a short transient, and signoff's ngspice init as it sets the progress line off
DECK = """progress check
v1 a 0 sin(0 1 1meg)
r1 a b 1k
c1 b 0 1n
.tran 1n 200u
.control
run
.endc
.end
"""
INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


def test_transistor_run_keeps_signoff_s_init_but_the_progress_switch(tmp_path, monkeypatch):
    signoff = tmp_path / "signoff"
    signoff.mkdir()
    (signoff / ".spiceinit").write_text(INIT)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(signoff))
    env = top_cmd.progress_env(tmp_path / "work")
    own = Path(env["SPICE_USERINIT_DIR"])
    assert own != signoff
    assert (own / ".spiceinit").read_text() == INIT.replace("set norefvalue\n", "")
    assert (signoff / ".spiceinit").read_text() == INIT


def test_progress_env_without_signoff_s_init(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    assert "SPICE_USERINIT_DIR" not in top_cmd.progress_env(tmp_path)


def test_ngspice_writes_its_time_under_the_transistor_run_s_init(tmp_path, monkeypatch):
    signoff = tmp_path / "signoff"
    signoff.mkdir()
    (signoff / ".spiceinit").write_text(INIT)
    (tmp_path / "check.sp").write_text(DECK)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(signoff))

    def reached(env):
        log = tmp_path / "check.log"
        with open(log, "w") as out:
            subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, stdout=out, stderr=subprocess.STDOUT,
                           env=env, timeout=120, check=True)
        reader = progress.Log(log)
        reader.since = 0
        return reader.read()

    assert reached(dict(os.environ)) is None
    value = reached(top_cmd.progress_env(tmp_path / "work"))
    assert value is not None and 0 < value <= 200e-6
