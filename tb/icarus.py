"""Icarus runs of the sequencer's testbenches with the kit's cell models."""

import argparse
import os
import subprocess
import tempfile
from pathlib import Path

TIME_LIMIT_S = 300


class IcarusError(Exception):
    pass


def kit_models(pdk_root):
    folder = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in models:
        if not path.is_file():
            raise IcarusError(f"kit model {path} not found")
    return models


def run(name, command, work, time_limit=TIME_LIMIT_S):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=time_limit)
    except FileNotFoundError:
        raise IcarusError(f"{name} is not installed") from None
    except subprocess.TimeoutExpired:
        raise IcarusError(f"{name} ran longer than {time_limit} s") from None
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise IcarusError(f"{name} exited with {result.returncode}, see {work / f'{name}.log'}")
    return result


def simulate(work, top, sources, defines=(), time_limit=TIME_LIMIT_S):
    """Testbench output of top, compiled with the kit's models; vvp keeps its exit code after
    some runtime errors and reports them on stderr, so anything there fails."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise IcarusError("PDK_ROOT is not set")
    image = work / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", *defines, "-s", top, "-o", str(image)]
    command += [str(path) for path in kit_models(pdk_root) + list(sources)]
    run("iverilog", command, work, time_limit)
    result = run("vvp", ["vvp", "-n", str(image)], work, time_limit)
    if result.stderr.strip():
        raise IcarusError(f"vvp wrote to stderr, see {work / 'vvp.log'}")
    return result.stdout


def parser(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--work", type=Path, help="folder for the image and logs (default: $SIGNOFF_DIR, else a new one)")
    parser.add_argument("--log", type=Path, help="read this testbench log instead of simulating")
    return parser


def testbench_log(arguments, prefix, simulate_in):
    """The log given by --log, or the output of simulate_in(work) in the work folder."""
    if arguments.log:
        if not arguments.log.is_file():
            raise IcarusError(f"log {arguments.log} not found")
        return arguments.log.read_text()
    work = arguments.work or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if work is None:
        work = Path(tempfile.mkdtemp(prefix=prefix))
    work.mkdir(parents=True, exist_ok=True)
    return simulate_in(work)
