#!/usr/bin/env python3
"""Run the sequencer's reset testbench in Icarus and print the number of unknown outputs."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "kisbal_seq.sv", ROOT / "tb" / "kisbal_seq_reset_tb.sv"]
TOP = "kisbal_seq_reset_tb"
OUTPUTS = ("pd", "pd_b", "pre", "ready")
PHASES = ("stopped", "running")
TIME_LIMIT_S = 120

SAMPLE = re.compile(
    r"sample (?P<phase>\w+) (?P<time>\d+\.\d+)"
    + "".join(rf" {name}=(?P<{name}>[01xz])" for name in OUTPUTS)
)
TOTAL = re.compile(r"unknown_outputs = (?P<count>\d+)")


class ResetError(Exception):
    pass


def kit_models(pdk_root):
    folder = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in models:
        if not path.is_file():
            raise ResetError(f"kit model {path} not found")
    return models


def count_unknown(text):
    """Unknown outputs over every sample of a testbench log, checked against its own total."""
    unknown = set()
    phases = set()
    total = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        sample = SAMPLE.fullmatch(line.strip())
        last = TOTAL.fullmatch(line.strip())
        if sample:
            if total is not None:
                raise ResetError(f"line {number}: sample after the total")
            if sample["phase"] not in PHASES:
                raise ResetError(f"line {number}: unknown phase '{sample['phase']}'")
            phases.add(sample["phase"])
            unknown.update(name for name in OUTPUTS if sample[name] in "xz")
        elif last:
            if total is not None:
                raise ResetError(f"line {number}: second total")
            total = int(last["count"])
        else:
            raise ResetError(f"line {number}: cannot parse '{line.strip()}'")
    if total is None:
        raise ResetError("no unknown_outputs line")
    missing = [phase for phase in PHASES if phase not in phases]
    if missing:
        raise ResetError(f"no samples with the clock {' or '.join(missing)}")
    if total != len(unknown):
        raise ResetError(f"the testbench counts {total} unknown outputs, its samples show {len(unknown)}")
    return sorted(unknown, key=OUTPUTS.index)


def simulate(work, pdk_root):
    image = work / "reset.vvp"
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-s", TOP, "-o", str(image)]
    compile_command += [str(path) for path in kit_models(pdk_root) + SOURCES]
    steps = [("iverilog", compile_command), ("vvp", ["vvp", "-n", str(image)])]
    for name, command in steps:
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT_S)
        except FileNotFoundError:
            raise ResetError(f"{name} is not installed")
        except subprocess.TimeoutExpired:
            raise ResetError(f"{name} ran longer than {TIME_LIMIT_S} s")
        (work / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise ResetError(f"{name} exited with {result.returncode}, see {work / f'{name}.log'}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="folder for the image and logs (default: $SIGNOFF_DIR, else a new one)")
    parser.add_argument("--log", type=Path, help="read this testbench log instead of simulating")
    arguments = parser.parse_args(argv)

    try:
        if arguments.log:
            if not arguments.log.is_file():
                raise ResetError(f"log {arguments.log} not found")
            text = arguments.log.read_text()
        else:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise ResetError("PDK_ROOT is not set")
            work = arguments.work or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
            if work is None:
                work = Path(tempfile.mkdtemp(prefix="kisbal_reset_"))
            work.mkdir(parents=True, exist_ok=True)
            text = simulate(work, pdk_root)
        unknown = count_unknown(text)
    except ResetError as error:
        print(f"reset: error: {error}", file=sys.stderr)
        return 1

    if unknown:
        print(f"reset: unknown after reset: {' '.join(unknown)}", file=sys.stderr)
    print(f"unknown_outputs = {len(unknown)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
