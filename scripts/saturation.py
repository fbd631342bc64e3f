#!/usr/bin/env python3
"""Saturation margin of the core's signal path from the operating point of every MOS."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

# drain, gate and source nets of each device on the signal path
SIGNAL_PATH = {
    "m1": ("d1", "vg1", "rf_in"),
    "m1c": ("dp", "vcas", "d1"),
    "m2": ("cx", "g2", "vss"),
    "m3": ("cx", "g3", "vss"),
    "mc": ("dn", "vcas", "cx"),
    "mfp": ("fdp", "dp", "outp"),
    "mfn": ("fdn", "dn", "outn"),
    "mtp": ("outp", "vbf", "vss"),
    "mtn": ("outn", "vbf", "vss"),
}

# the drain switches and the clamps work in triode
TRIODE_GATES = ("pd",)

KIT_MOS = re.compile(r"sky130_fd_pr__([np])fet_\w+")
INCLUDE = re.compile(r"\.inc(?:lude)?\s+(\S+)", re.IGNORECASE)
NET_PIECE = re.compile(r"__.*$")


class SaturationError(Exception):
    pass


# netlist

def logical_lines(path):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for line in path.read_text().splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SaturationError(f"{path}: continuation line before any statement")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def deck_lines(deck, folder):
    """Lines of the deck and of the netlists it includes from the run folder."""
    if not deck.is_file():
        raise SaturationError(f"{deck}: file not found")
    folder = folder.resolve()
    lines, queue, seen = [], [deck.resolve()], set()
    while queue:
        path = queue.pop(0)
        if path in seen:
            continue
        seen.add(path)
        for line in logical_lines(path):
            lines.append(line)
            included = INCLUDE.fullmatch(line)
            if not included:
                continue
            target = (path.parent / included.group(1).strip("'\"")).resolve()
            # the kit's model files lie outside the run folder and hold no cell of the design
            if folder in target.parents:
                if not target.is_file():
                    raise SaturationError(f"{path}: included netlist {target} not found")
                queue.append(target)
    return lines


def net_name(node):
    # with wire resistance a net's pieces are NET__ and a suffix
    return NET_PIECE.sub("", node.lower())


def cell_transistors(lines, cell):
    """Name, type and the drain, gate, source nets of every MOS in one cell."""
    defined = [line.split()[1].lower() for line in lines
               if line.lower().startswith(".subckt") and len(line.split()) > 1]
    count = defined.count(cell.lower())
    if count != 1:
        raise SaturationError(f"the netlist defines {count} cells named {cell}, one expected")

    body, inside = [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
        elif inside and keyword == ".ends":
            break
        elif inside:
            body.append(words)

    transistors = []
    for words in body:
        name = words[0].lower()
        if name.startswith("m"):
            raise SaturationError(f"{cell}: {words[0]} is a bare MOS, the kit's devices are subcircuits")
        if name.startswith("."):
            raise SaturationError(f"{cell}: '{words[0]}' inside the cell is not read")
        if not name.startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if not positional:
            raise SaturationError(f"{cell}: {words[0]} names no cell")
        device, nodes = positional[-1].lower(), positional[:-1]
        if device in defined:
            raise SaturationError(f"{cell}: {words[0]} instantiates {device}, a cell of the design, whose devices are not read")
        kind = KIT_MOS.fullmatch(device)
        if not kind:
            continue
        if len(nodes) != 4:
            raise SaturationError(f"{cell}: {words[0]} has {len(nodes)} nodes, a MOS has 4")
        drain, gate, source = (net_name(node) for node in nodes[:3])
        transistors.append((name, kind.group(1) + "mos", drain, gate, source))

    if not transistors:
        raise SaturationError(f"{cell}: no MOS in the cell")
    return transistors


def classify(transistors):
    """Fingers of each signal-path device, and the counts of dummies and triode devices."""
    fingers = {device: [] for device in SIGNAL_PATH}
    dummies = triode = 0
    for name, kind, drain, gate, source in transistors:
        if gate in (drain, source):
            dummies += 1
            continue
        if gate in TRIODE_GATES:
            triode += 1
            continue
        found = [(device, drain == nets[0]) for device, nets in SIGNAL_PATH.items()
                 if gate == nets[1] and {drain, source} == {nets[0], nets[2]}]
        if not found:
            raise SaturationError(f"{name} ({drain} {gate} {source}) is neither on the signal path, "
                                  "a dummy, a drain switch nor a clamp")
        device, forward = found[0]
        if kind != "nmos":
            raise SaturationError(f"{name} of {device} is a {kind}, the margin is taken for nmos only")
        fingers[device].append((name, forward))

    missing = [device for device, found in fingers.items() if not found]
    if missing:
        raise SaturationError("no finger of " + ", ".join(missing) + " on its nets")
    return fingers, dummies, triode


# operating point

def read_dump(path):
    """Parameters of each device of an altshow dump, by lower-case name."""
    if not path.is_file():
        raise SaturationError(f"{path}: file not found")
    devices, current = {}, None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        header = re.fullmatch(r"(\S+):", line.rstrip())
        model = re.fullmatch(r"\s+model\s+=\s+\S+", line)
        value = re.fullmatch(r"\s+(\w+)\s+(\S+)\s*", line)
        if header:
            current = header.group(1).lower()
            if current in devices:
                raise SaturationError(f"{path}: line {number}: {current} is given twice")
            devices[current] = {}
        elif current is None or not (model or value):
            raise SaturationError(f"{path}: line {number} is not a device, model or parameter line")
        elif value:
            try:
                number_value = float(value.group(2))
            except ValueError:
                number_value = math.nan
            if not math.isfinite(number_value):
                raise SaturationError(f"{path}: line {number}: '{value.group(2)}' is not a finite number")
            devices[current][value.group(1).lower()] = number_value

    if not devices:
        raise SaturationError(f"{path}: no device")
    for name, values in devices.items():
        missing = [key for key in ("vds", "vdsat") if key not in values]
        if missing:
            raise SaturationError(f"{path}: {name} lacks {' and '.join(missing)}")
    return devices


def finger_values(devices, instance, fingers):
    """vds and vdsat of each finger, looked up under the cell's instance path."""
    prefix = f"m.{instance.lower()}."
    children = {}
    for name in devices:
        if name.startswith(prefix):
            children.setdefault(name[len(prefix):].split(".")[0], []).append(name)

    values = {}
    for device, names in fingers.items():
        for finger, forward in names:
            found = children.get(finger, [])
            if len(found) != 1:
                raise SaturationError(f"{len(found)} operating points of {instance}.{finger} ({device}), one expected")
            point = devices[found[0]]
            vds = point["vds"] if forward else -point["vds"]
            values.setdefault(device, []).append((finger, vds, point["vdsat"]))
    return values


def margins(values):
    """Least vds - vdsat of each device, as (margin, finger, vds, vdsat)."""
    worst = {}
    for device, points in values.items():
        finger, vds, vdsat = min(points, key=lambda point: point[1] - point[2])
        worst[device] = (vds - vdsat, finger, vds, vdsat)
    return worst


# command

def build_parser():
    parser = argparse.ArgumentParser(prog="saturation.py", description=__doc__.splitlines()[0])
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--dump", default="mos_op.txt", help="operating point dump in the run folder")
    parser.add_argument("--deck", default="run.sp", help="deck in the run folder")
    parser.add_argument("--cell", default="kisbal_core", help="cell that holds the signal path")
    parser.add_argument("--instance", default="xbench.xdut.xcore", help="instance path of that cell in the deck")
    return parser


def measure(folder, args):
    transistors = cell_transistors(deck_lines(folder / args.deck, folder), args.cell)
    fingers, dummies, triode = classify(transistors)
    worst = margins(finger_values(read_dump(folder / args.dump), args.instance, fingers))

    figures = {"sat_margin_v": min(margin for margin, *_ in worst.values())}
    figures.update({f"sat_margin_{device}_v": worst[device][0] for device in SIGNAL_PATH})
    device = min(worst, key=lambda name: worst[name][0])
    margin, finger, vds, vdsat = worst[device]
    total = sum(len(names) for names in fingers.values())
    notes = [f"least margin in {device}, finger {finger}: vds {vds:.4g} V, vdsat {vdsat:.4g} V",
             f"{total} instances of {len(SIGNAL_PATH)} devices read, {dummies} dummies and "
             f"{triode} switches and clamps left out"]
    return figures, notes


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SaturationError("no run folder (give --dir or set SIGNOFF_DIR)")
        figures, notes = measure(Path(folder), args)
    except SaturationError as error:
        print(f"saturation.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
