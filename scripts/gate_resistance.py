#!/usr/bin/env python3
"""Copy of a netlist with a series gate resistor on named devices of one subcircuit."""

import argparse
import re
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


def parse_device(text):
    name, equals, value = text.partition("=")
    try:
        ohms = float(value)
    except ValueError:
        ohms = float("nan")
    if not equals or not name or not ohms > 0:
        raise NetlistError(f"'{text}' is not NAME=OHMS with a positive value")
    return name.lower(), ohms


def add_gate_resistors(text, subckt, devices):
    """The netlist text with each device's gate moved behind a resistor of its value."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(subckt)}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise NetlistError(f"no subcircuit '{subckt}'")
    end = next((index for index in range(start + 1, len(lines))
                if re.match(r"\s*\.ends\b", lines[index], re.IGNORECASE)), None)
    if end is None:
        raise NetlistError(f"subcircuit '{subckt}' has no .ends")

    body = lines[start + 1:end]
    if any(line.lstrip().startswith("+") for line in body):
        raise NetlistError(f"subcircuit '{subckt}' has continuation lines, which this copy does not follow")

    found = {}
    result = []
    for line in body:
        fields = line.split()
        name = fields[0].lower() if fields else ""
        if name in devices:
            if name in found:
                raise NetlistError(f"device '{name}' appears twice in '{subckt}'")
            if len(fields) < 6:
                raise NetlistError(f"device '{name}' has no drain, gate, source, body and model")
            gate = fields[2]
            inner = f"{gate}__rg_{name}"
            fields[2] = inner
            found[name] = gate
            result.append(" ".join(fields))
            result.append(f"rgate_{name} {gate} {inner} {devices[name]:g}")
        else:
            result.append(line)

    missing = [name for name in devices if name not in found]
    if missing:
        raise NetlistError(f"no device {', '.join(missing)} in '{subckt}'")
    return "\n".join(lines[:start + 1] + result + lines[end:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gate_resistance.py", description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--subckt", required=True)
    parser.add_argument("--device", action="append", required=True, metavar="NAME=OHMS")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        devices = dict(parse_device(text) for text in args.device)
        if not args.netlist.is_file():
            raise NetlistError(f"{args.netlist}: file not found")
        text = add_gate_resistors(args.netlist.read_text(), args.subckt, devices)
    except NetlistError as error:
        print(f"gate_resistance.py: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
