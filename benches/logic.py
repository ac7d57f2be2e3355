#!/usr/bin/env python3
"""Runs the sequencer's Icarus testbench against the model's code vectors and prints its figures."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/sequencer.sv", "benches/logic/sequencer_tb.sv"]
TOP = "sequencer_tb"
SUMMARY = re.compile(r"summary: checks = (\d+) failures = (\d+) reset_unknowns = (\d+)")
TIMEOUT_S = 300


class BenchError(Exception):
    pass


def read_summary(log):
    """The figures of the one summary line that a whole run of the testbench prints."""
    lines = [line.strip() for line in log.splitlines() if line.strip().startswith("summary:")]
    if not lines:
        raise BenchError("the simulation ended without its summary line")
    if len(lines) > 1:
        raise BenchError(f"the simulation printed {len(lines)} summary lines")
    found = SUMMARY.fullmatch(lines[0])
    if not found:
        raise BenchError(f"unreadable summary line: {lines[0]!r}")
    checks, failures, unknowns = (int(value) for value in found.groups())
    if checks == 0:
        raise BenchError("the testbench made no checks")
    return {"failures": failures, "reset_unknowns": unknowns}


def call(command, cwd, log_path):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} ran past {TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    log_path.write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {done.returncode}, see {log_path}")
    return log


def simulate(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)

    vectors = folder / "code_vectors.mem"
    call([sys.executable, "-m", "model.codes", "--vectors", str(vectors)], ROOT, folder / "codes.log")

    program = folder / f"{TOP}.vvp"
    call(["iverilog", "-g2012", "-s", TOP, "-o", str(program), *SOURCES], ROOT, folder / "iverilog.log")

    log = call(["vvp", "-n", program.name, f"+vectors={vectors.name}"], folder, folder / "vvp.log")
    return read_summary(log)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    try:
        figures = simulate(folder)
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    if figures["failures"] or figures["reset_unknowns"]:
        print(f"logic bench: see {folder / 'vvp.log'} for the failed checks", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
