#!/usr/bin/env python3
"""Run the sequencer's self-checking testbench with the model in Icarus and print its failure count."""

import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import icarus  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "kisbal_seq.sv", ROOT / "rtl" / "kisbal_model.sv", ROOT / "tb" / "kisbal_logic.sv"]
TOP = "kisbal_logic"
FIT = ROOT / "model" / "kisbal_fit_tt.txt"

FAILURE = re.compile(r"fail (?P<text>[^=]+)")
INFO = re.compile(r"info [^=]+")
TOTAL = re.compile(r"failures = (?P<count>\d+)")


class LogicError(icarus.IcarusError):
    pass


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


def simulate(work):
    if not FIT.is_file():
        raise LogicError(f"fit {FIT} not found")
    started = time.monotonic()
    text = icarus.simulate(work, TOP, SOURCES, [f'-DKISBAL_FIT="{FIT}"'])
    print(f"logic: simulated in {time.monotonic() - started:.1f} s", file=sys.stderr)
    return text


def main(argv=None):
    arguments = icarus.parser(__doc__).parse_args(argv)

    try:
        text = icarus.testbench_log(arguments, "kisbal_logic_", simulate)
        failures, notes = read_log(text)
    except icarus.IcarusError as error:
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
