"""Runs a command and, while it runs, prints the simulated time that ngspice last wrote to its log.

usage: python3 -m armet.progress [--every SECONDS] LOG -- COMMAND ...
"""
import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

# ngspice -b writes this a few times a second during a transient, even into a file; a value counts once the
# character after it has been written
REFERENCE = re.compile(rb"Reference value\s*:\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)(?=\s)", re.I)


class Log:
    """The last simulated time in a log that is still being written."""

    def __init__(self, path: Path):
        self.path = path
        self.since = time.time()
        self.offset = 0
        self.tail = b""
        self.reached = None

    def read(self) -> float | None:
        try:
            if self.path.stat().st_mtime < self.since:
                # the last run's log, until the new run replaces it
                return self.reached
            with open(self.path, "rb") as f:
                f.seek(0, 2)
                size = f.tell()
                if size < self.offset:
                    # a new run started the log again
                    self.offset, self.tail, self.reached = 0, b"", None
                f.seek(self.offset)
                chunk = f.read()
        except OSError:
            return self.reached
        self.offset += len(chunk)
        text = self.tail + chunk
        found = REFERENCE.findall(text)
        if found:
            self.reached = float(found[-1])
        # a value cut in two by the read is found whole next time
        self.tail = text[-64:]
        return self.reached


def line(label: str, reached: float | None, minutes: float) -> str:
    if reached is None:
        return f"{label}: no simulated time yet ({minutes:.0f} min)"
    return f"{label}: {reached * 1e6:.3f} us simulated ({minutes:.0f} min)"


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if "--" not in argv:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    split = argv.index("--")
    parser = argparse.ArgumentParser(prog="python3 -m armet.progress")
    parser.add_argument("--every", type=float, default=60.0)
    parser.add_argument("log", type=Path)
    args = parser.parse_args(argv[:split])
    command = argv[split + 1:]
    if not command:
        parser.error("no command after --")

    log = Log(args.log)
    label = args.log.stem
    start = time.monotonic()
    proc = subprocess.Popen(command)
    while True:
        try:
            return proc.wait(timeout=args.every)
        except subprocess.TimeoutExpired:
            print(line(label, log.read(), (time.monotonic() - start) / 60), flush=True)
        except KeyboardInterrupt:
            proc.terminate()
            proc.wait()
            return 130


if __name__ == "__main__":
    sys.exit(main())
