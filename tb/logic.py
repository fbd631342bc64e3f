#!/usr/bin/env python3
"""Run the sequencer's self-checking testbench with the model in Icarus and print its failure count."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "kisbal_seq.sv", ROOT / "rtl" / "kisbal_model.sv", ROOT / "tb" / "kisbal_logic.sv"]
TOP = "kisbal_logic"
FIT = ROOT / "model" / "kisbal_fit_tt.txt"

FAILURE = re.compile(r"fail (?P<text>[^=]+)")
INFO = re.compile(r"info [^=]+")
TOTAL = re.compile(r"failures = (?P<count>\d+)")


class LogicError(Exception):
    pass


def kit_models(pdk_root):
    folder = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in models:
        if not path.is_file():
            raise LogicError(f"kit model {path} not found")
    return models


def read_log(text):
    """Failure and info lines of a testbench log, the failures checked against the total that it prints last."""
    failures = []
    notes = []
    total = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        last = TOTAL.fullmatch(line)
        if last:
            if total is not None:
                raise LogicError(f"line {number}: second failures line")
            total = int(last["count"])
        elif total is not None:
            raise LogicError(f"line {number}: '{line}' after the failures line")
        elif FAILURE.fullmatch(line):
            failures.append(FAILURE.fullmatch(line)["text"])
        elif INFO.fullmatch(line):
            notes.append(line[len("info "):])
        else:
            raise LogicError(f"line {number}: cannot parse '{line}'")
    if total is None:
        raise LogicError("no failures line")
    if total != len(failures):
        raise LogicError(f"the testbench counts {total} failures, its log lists {len(failures)}")
    return failures, notes


def run(name, command, work):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise LogicError(f"{name} is not installed")
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{name} exited with {result.returncode}, see {work / f'{name}.log'}")
    return result


def simulate(work, pdk_root):
    if not FIT.is_file():
        raise LogicError(f"fit {FIT} not found")
    image = work / "logic.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", f'-DKISBAL_FIT="{FIT}"',
               "-s", TOP, "-o", str(image)]
    command += [str(path) for path in kit_models(pdk_root) + SOURCES]
    run("iverilog", command, work)

    # vvp keeps its exit code after some runtime errors and reports them on stderr
    started = time.monotonic()
    result = run("vvp", ["vvp", "-n", str(image)], work)
    print(f"logic: simulated in {time.monotonic() - started:.1f} s", file=sys.stderr)
    if result.stderr.strip():
        raise LogicError(f"vvp wrote to stderr, see {work / 'vvp.log'}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="folder for the image and logs (default: $SIGNOFF_DIR, else a new one)")
    parser.add_argument("--log", type=Path, help="read this testbench log instead of simulating")
    arguments = parser.parse_args(argv)

    try:
        if arguments.log:
            if not arguments.log.is_file():
                raise LogicError(f"log {arguments.log} not found")
            text = arguments.log.read_text()
        else:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise LogicError("PDK_ROOT is not set")
            work = arguments.work or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
            if work is None:
                work = Path(tempfile.mkdtemp(prefix="kisbal_logic_"))
            work.mkdir(parents=True, exist_ok=True)
            text = simulate(work, pdk_root)
        failures, notes = read_log(text)
    except LogicError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"logic: {note}", file=sys.stderr)
    for failure in failures:
        print(f"logic: fail {failure}", file=sys.stderr)
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
