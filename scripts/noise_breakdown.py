#!/usr/bin/env python3
"""Share of each device in the output noise, from the per-device densities that ngspice prints."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402

# noise sources inside one device, summed into the device by ngspice
SOURCES = {"id", "rd", "rs", "rg", "1overf", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb"}
SUM_TOLERANCE = 0.01


class BreakdownError(Exception):
    pass


def read_densities(path):
    """Per-device output noise densities (V/sqrt(Hz)) and the total, from 'name = value' lines."""
    path = Path(path)
    devices, total = {}, None
    try:
        lines = list(figures.name_values(path))
    except figures.FigureError as error:
        raise BreakdownError(str(error)) from None
    for number, name, value in lines:
        if value < 0:
            raise BreakdownError(f"{path}: line {number} has a negative density")
        if name == "onoise_spectrum":
            total = value
        elif name.startswith("onoise.m."):
            parts = name.split(".")
            if parts[-1] in SOURCES:
                continue
            device = re.sub(r"\.msky130\w*$", "", ".".join(parts[2:]))
            devices[device] = devices.get(device, 0.0) + value ** 2
        elif name.startswith("onoise_r."):
            if re.search(r"_(thermal|1overf)$", name):
                continue
            device = name[len("onoise_r."):].rsplit(".", 1)[0]
            devices[device] = devices.get(device, 0.0) + value ** 2

    if total is None:
        raise BreakdownError(f"{path}: no onoise_spectrum")
    if not devices:
        raise BreakdownError(f"{path}: no device noise")
    summed = math.sqrt(sum(devices.values()))
    if abs(summed - total) > SUM_TOLERANCE * total:
        raise BreakdownError(f"{path}: the devices sum to {summed:.4g} V/sqrt(Hz), the total is {total:.4g}")
    return devices, total


def group(devices, rules):
    """Noise power by group; rules are (label, pattern) pairs, the first match wins."""
    groups = {}
    for device, power in devices.items():
        label = next((label for label, pattern in rules if re.search(pattern, device)), "other")
        groups[label] = groups.get(label, 0.0) + power
    return groups


def parse_rule(text):
    label, equals, pattern = text.partition("=")
    if not equals or not label or not pattern:
        raise BreakdownError(f"'{text}' is not LABEL=PATTERN")
    try:
        return label, re.compile(pattern)
    except re.error as error:
        raise BreakdownError(f"'{pattern}': {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="noise_breakdown.py", description=__doc__)
    parser.add_argument("densities", type=Path, help="output of 'print all' in the noise1 plot")
    parser.add_argument("--group", action="append", default=[], metavar="LABEL=PATTERN",
                        help="devices whose path matches PATTERN (searched) count as LABEL")
    args = parser.parse_args(argv)

    try:
        rules = [parse_rule(text) for text in args.group]
        devices, total = read_densities(args.densities)
    except BreakdownError as error:
        print(f"noise_breakdown.py: {error}", file=sys.stderr)
        return 1

    groups = group(devices, rules)
    power = sum(groups.values())
    print(f"output noise {total * 1e9:.4g} nV/sqrt(Hz) at the differential output")
    for label, value in sorted(groups.items(), key=lambda item: -item[1]):
        print(f"{label} = {100 * value / power:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
