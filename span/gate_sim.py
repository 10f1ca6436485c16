"""Gate-level simulation of the routed counter block against its behavioural
model, with Icarus Verilog and the specify delays of the cell models."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

TOP = "counter_tb"
CYCLES = 300
# a zero-delay loop in a netlist never advances simulated time, so the
# testbench's own limit in cycles cannot end it; this one can
TIMEOUT = 300.0


class GateSimError(Exception):
    pass


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise GateSimError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]


def spx_models(folder):
    models = sorted(Path(folder).glob("spx_*.v"))
    if not models:
        raise GateSimError(f"{folder}: no spx Verilog models")
    return models


def tool(name):
    path = shutil.which(name)
    if not path:
        raise GateSimError(f"{name} is not on PATH")
    return path


def run(command, log, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise GateSimError(f"{what} did not finish in {TIMEOUT:.0f} s") from None
    log.write_text(result.stdout + result.stderr)
    return result


def simulate(netlist, testbench, model, models, work, cycles=CYCLES):
    # the testbench goes first so that its timescale also covers the netlist,
    # which has none of its own
    sources = [Path(testbench), Path(model), Path(netlist)] + spx_models(models) + kit_models()
    for source in sources:
        if not source.is_file():
            raise GateSimError(f"{source}: no such file")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{TOP}.vvp"
    image.unlink(missing_ok=True)

    # compile
    command = [tool("iverilog"), "-g2012", "-gspecify", "-s", TOP, f"-P{TOP}.CYCLES={cycles}",
               "-o", str(image)] + [str(source) for source in sources]
    result = run(command, work / "compile.log", "iverilog")
    if result.returncode != 0 or not image.is_file():
        errors = [line for line in result.stderr.splitlines() if "error" in line.lower()]
        detail = "\n".join(errors[:10] or result.stderr.splitlines()[-10:])
        raise GateSimError(f"iverilog failed on {netlist} (log in {work / 'compile.log'}):\n{detail}")

    # simulate
    result = run([tool("vvp"), "-n", str(image)], work / "simulation.log", "vvp")
    lines = result.stdout.splitlines()
    failures = [line for line in lines if line.startswith("FAIL")]
    passed = f"PASS {cycles} cycles" in lines
    if failures:
        raise GateSimError(failures[0])
    if result.returncode != 0:
        raise GateSimError(f"vvp exited with status {result.returncode} (log in {work / 'simulation.log'})")
    if not passed:
        raise GateSimError(f"the simulation ended without its PASS line (log in {work / 'simulation.log'})")
    return f"PASS {cycles} cycles"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m span.gate_sim", description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--testbench", default="block/counter/counter_tb.v")
    parser.add_argument("--model", default="block/counter/counter_model.v")
    parser.add_argument("--models", default="verilog", help="folder of the spx Verilog models")
    parser.add_argument("--work", default="build/block/gate_sim")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    arguments = parser.parse_args(argv)
    if arguments.cycles < 1:
        parser.error("--cycles must be at least 1")
    try:
        print(simulate(arguments.netlist, arguments.testbench, arguments.model, arguments.models,
                       arguments.work, arguments.cycles))
    except (GateSimError, OSError) as error:
        print(f"span.gate_sim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
