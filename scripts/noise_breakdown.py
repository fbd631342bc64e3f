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
KIT_RESISTOR_PARTS = {"rbody", "rhead"}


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
            device = name[len("onoise_r."):]
            # a kit resistor is a subcircuit with a body and heads; a wire of the mesh is a plain R
            parent, _, part = device.rpartition(".")
            device = parent if part in KIT_RESISTOR_PARTS else device
            devices[device] = devices.get(device, 0.0) + value ** 2

    if total is None:
        raise BreakdownError(f"{path}: no onoise_spectrum")
    if not devices:
        raise BreakdownError(f"{path}: no device noise")
    summed = math.sqrt(sum(devices.values()))
    if abs(summed - total) > SUM_TOLERANCE * total:
        raise BreakdownError(f"{path}: the devices sum to {summed:.4g} V/sqrt(Hz), the total is {total:.4g}")
    return devices, total


def describe(path, subckt, prefix):
    """Names for the devices of an extracted subcircuit, whose instances Magic numbers: a MOS becomes
    'nfet d=NET g=NET s=NET', a poly resistor 'res NET NET' and a wire of the mesh 'wire NET', each after its
    path. Nets lose the suffix that Magic adds to the nodes of a mesh (g2__label2xt195 is g2)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BreakdownError(f"{path}: {error.strerror.lower()}") from None
    start = next((k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(subckt)}\s", line, re.I)), None)
    if start is None:
        raise BreakdownError(f"{path}: no subcircuit {subckt}")
    names = {}
    for line in lines[start + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        nets = [word.split("__")[0] for word in words[1:]]
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), "")
        name = f"{prefix}{words[0].lower()}"
        if re.search(r"__[np]fet_", model):
            kind = "pfet" if "pfet" in model else "nfet"
            names[name] = f"{kind} d={nets[0]} g={nets[1]} s={nets[2]}"
        elif "res_" in model:
            names[name] = f"res {nets[0]} {nets[1]}"
        elif words[0][0] in "Rr" and len(words) >= 4:
            names[name] = f"wire {nets[0]}"
    if not names:
        raise BreakdownError(f"{path}: no devices in {subckt}")
    return names


def group(devices, rules, names=None):
    """Noise power by group; rules are (label, pattern) pairs, the first match wins. With names, a
    pattern is searched in the path followed by the device's name."""
    groups = {}
    names = names or {}
    for device, power in devices.items():
        # a kit resistor of the extraction is a subcircuit within a subcircuit (x2.x0.rbody)
        owner = device
        while owner and owner not in names:
            owner = owner.rpartition(".")[0]
        text = f"{device} {names[owner]}" if owner else device
        label = next((label for label, pattern in rules if re.search(pattern, text)), "other")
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
    parser.add_argument("--nf-db", type=float, help="noise figure of the run, to give each group's part of F - 1")
    parser.add_argument("--netlist", type=Path, help="extracted netlist whose devices get names (see describe)")
    parser.add_argument("--subckt", default="kisbal_core", help="subcircuit of --netlist (default kisbal_core)")
    parser.add_argument("--prefix", default="xbench.xdut.xcore.", help="path of that subcircuit in the noise run")
    args = parser.parse_args(argv)

    try:
        rules = [parse_rule(text) for text in args.group]
        devices, total = read_densities(args.densities)
        names = describe(args.netlist, args.subckt, args.prefix) if args.netlist else {}
    except BreakdownError as error:
        print(f"noise_breakdown.py: {error}", file=sys.stderr)
        return 1

    groups = group(devices, rules, names)
    power = sum(groups.values())
    print(f"output noise {total * 1e9:.4g} nV/sqrt(Hz) at the differential output")
    ranked = sorted(groups.items(), key=lambda item: -item[1])
    for label, value in ranked:
        print(f"{label} = {100 * value / power:.1f}")
    if args.nf_db is not None:
        excess = 10 ** (args.nf_db / 10) - 1
        print(f"F - 1 = {excess:.4f} at {args.nf_db:g} dB, by group:")
        for label, value in ranked:
            print(f"{label} = {excess * value / power:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
