#!/usr/bin/env python3
"""Copy of an extracted netlist with the parallel fingers of each MOS written as one instance (m = mult = N)."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_01v8$")
FINGER_KEYS = ("ad", "as", "pd", "ps", "w", "l")


class NetlistError(Exception):
    pass


def finger(fields):
    """(model, drain, gate, source, body, parameters) of one Magic MOS line."""
    if len(fields) != 6 + len(FINGER_KEYS) or not MOS_MODEL.match(fields[5]) or not fields[0].lower().startswith("x"):
        raise NetlistError(f"'{' '.join(fields)}' is not four nets, a model and {', '.join(FINGER_KEYS)}")
    name, drain, gate, source, body, model = fields[:6]
    parameters = {}
    for text in fields[6:]:
        key, equals, value = text.partition("=")
        key = key.lower()
        if not equals or not value or key not in FINGER_KEYS or key in parameters:
            raise NetlistError(f"{name}: '{text}' is not one of {', '.join(FINGER_KEYS)} with a value")
        parameters[key] = value
    return model, drain, gate, source, body, parameters


def swapped(drain, source, parameters):
    """The same finger with drain and source exchanged, with their junction areas and perimeters."""
    exchanged = dict(parameters)
    exchanged["ad"], exchanged["as"] = parameters["as"], parameters["ad"]
    exchanged["pd"], exchanged["ps"] = parameters["ps"], parameters["pd"]
    return source, drain, exchanged


def merge_fingers(text):
    """The netlist text with identical parallel MOS fingers merged, and the counts before and after."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"\s*\.subckt\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} subcircuits, where one extracted cell was expected")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines))
                if re.match(r"\s*\.ends\b", lines[index], re.IGNORECASE)), None)
    if end is None:
        raise NetlistError("the subcircuit has no .ends")

    body = lines[start + 1:end]
    if any(line.lstrip().startswith("+") for line in body):
        raise NetlistError("continuation lines, which this copy does not follow")

    groups = {}
    result = []
    fingers = 0
    for line in body:
        fields = line.split()
        if not any(MOS_MODEL.match(field) for field in fields[1:]):
            result.append(line)
            continue
        model, drain, gate, source, body_net, parameters = finger(fields)
        fingers += 1

        # both orientations of a finger are one device, written with its source on the body where one is
        if drain == body_net != source:
            drain, source, parameters = swapped(drain, source, parameters)
        ordered = (drain, source, parameters) if drain <= source else swapped(drain, source, parameters)
        key = (model, gate, body_net, ordered[0], ordered[1]) + tuple(ordered[2][name] for name in FINGER_KEYS)
        if key in groups:
            groups[key]["count"] += 1
            continue
        groups[key] = {"position": len(result), "count": 1, "name": fields[0], "model": model, "gate": gate,
                       "body": body_net, "drain": drain, "source": source, "parameters": parameters}
        result.append(None)

    for group in groups.values():
        sizes = " ".join(f"{name}={group['parameters'][name]}" for name in FINGER_KEYS)
        copies = f" m={group['count']} mult={group['count']}" if group["count"] > 1 else ""
        result[group["position"]] = (f"{group['name']} {group['drain']} {group['gate']} {group['source']} "
                                     f"{group['body']} {group['model']} {sizes}{copies}")

    merged = "\n".join(lines[:start + 1] + result + lines[end:]) + "\n"
    return merged, fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="merge_fingers.py", description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        if not args.netlist.is_file():
            raise NetlistError(f"{args.netlist}: file not found")
        text, fingers, instances = merge_fingers(args.netlist.read_text())
        if fingers == 0:
            raise NetlistError(f"{args.netlist}: no MOS finger")
    except NetlistError as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"{fingers} MOS fingers written as {instances} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
