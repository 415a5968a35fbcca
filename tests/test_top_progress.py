"""make top's progress lines: the simulated time read from ngspice's log while the run goes on."""
import os
import sys
import time

from armet import progress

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
