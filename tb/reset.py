#!/usr/bin/env python3
"""Run the sequencer's reset testbench in Icarus and print the number of unknown outputs."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import icarus  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "kisbal_seq.sv", ROOT / "tb" / "kisbal_seq_reset_tb.sv"]
TOP = "kisbal_seq_reset_tb"
OUTPUTS = ("pd", "pd_b", "pre", "ready")
PHASES = ("stopped", "running")

SAMPLE = re.compile(
    r"sample (?P<phase>\w+) (?P<time>\d+\.\d+)"
    + "".join(rf" {name}=(?P<{name}>[01xz])" for name in OUTPUTS)
)
TOTAL = re.compile(r"unknown_outputs = (?P<count>\d+)")


class ResetError(icarus.IcarusError):
    pass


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


def simulate(work):
    return icarus.simulate(work, TOP, SOURCES)


def main(argv=None):
    arguments = icarus.parser(__doc__).parse_args(argv)

    try:
        text = icarus.testbench_log(arguments, "kisbal_reset_", simulate)
        unknown = count_unknown(text)
    except icarus.IcarusError as error:
        print(f"reset: error: {error}", file=sys.stderr)
        return 1

    if unknown:
        print(f"reset: unknown after reset: {' '.join(unknown)}", file=sys.stderr)
    print(f"unknown_outputs = {len(unknown)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
