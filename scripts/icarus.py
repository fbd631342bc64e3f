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


def run(name, command, work, time_limit=TIME_LIMIT_S, log=None):
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=time_limit)
    except FileNotFoundError:
        raise IcarusError(f"{name} is not installed") from None
    except subprocess.TimeoutExpired:
        raise IcarusError(f"{name} ran longer than {time_limit} s") from None
    log = work / f"{log or name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise IcarusError(f"{name} exited with {result.returncode}, see {log}")
    return result


def compile_image(work, top, sources, defines=(), time_limit=TIME_LIMIT_S):
    """vvp image of top with the kit's cell models."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise IcarusError("PDK_ROOT is not set")
    work = Path(work).resolve()
    image = work / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", *defines, "-s", top, "-o", str(image)]
    command += [str(path) for path in kit_models(pdk_root) + list(sources)]
    run("iverilog", command, work, time_limit)
    return image


def run_image(image, work, plusargs=(), log="vvp", time_limit=TIME_LIMIT_S):
    """Output of a vvp run; vvp keeps its exit code after some runtime errors and reports them
    on stderr, so anything there fails."""
    work = Path(work).resolve()
    result = run("vvp", ["vvp", "-n", str(Path(image).resolve()), *plusargs], work, time_limit, log)
    if result.stderr.strip():
        raise IcarusError(f"vvp wrote to stderr: {result.stderr.strip().splitlines()[0]}, see {work / f'{log}.log'}")
    return result.stdout


def simulate(work, top, sources, defines=(), time_limit=TIME_LIMIT_S):
    return run_image(compile_image(work, top, sources, defines, time_limit), work, time_limit=time_limit)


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
