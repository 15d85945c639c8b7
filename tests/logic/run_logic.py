#!/usr/bin/env python3
"""Sequencer logic tests in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "sequencer.sv"
NETLIST = ROOT / "build" / "synth" / "sequencer.v"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# The array model at the typical corner's parameters, written by make model CORNER=tt
MODEL_SOURCES = [ROOT / "model" / "nagmira_array.sv", ROOT / "model" / "nagmira.sv"]
MODEL_PARAMS = ROOT / "build" / "model" / "tt"

# Figures each testbench must print
TESTS = {
    "reset": ("reset_tb.sv", ["unknown_outputs"]),
    "cases": ("sequencer_cases_tb.sv", [
        "timing_failures", "idle_failures", "standby_failures", "mode_write_failures",
        "wake_mode_failures", "first_edge_failures", "ready_edge_failures", "failures", "checks",
    ]),
    "model": ("model_tb.sv", ["failures", "checks"]),
}

# Tests that drive the array model
MODEL_TESTS = {"model"}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(-?[0-9.]+)\s*$")


def design_sources(netlist):
    """Return the RTL, or the synthesised netlist with the kit's cell models."""
    if not netlist:
        return [], [str(RTL)]
    if not NETLIST.is_file():
        sys.exit(f"run_logic: {NETLIST} is missing, run the synthesis first")
    defines = ["-DGATE_LEVEL", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.01"]
    return defines, [str(CELL_MODELS / "primitives.v"), str(CELL_MODELS / "sky130_fd_sc_hd.v"),
                     str(NETLIST)]


def model_sources():
    """Return the include option and the sources of the array model, or stop if it is not built."""
    params = MODEL_PARAMS / "nagmira_params.svh"
    if not params.is_file():
        sys.exit(f"run_logic: {params} is missing, run make model CORNER=tt first")
    missing = [str(path) for path in MODEL_SOURCES if not path.is_file()]
    if missing:
        sys.exit(f"run_logic: the model source {', '.join(missing)} is missing")
    return [f"-I{MODEL_PARAMS}"], [str(path) for path in MODEL_SOURCES]


def run_test(name, work, netlist):
    """Compile and run one testbench, print its figures and return them."""
    bench, expected = TESTS[name]
    defines, sources = design_sources(netlist)
    if name in MODEL_TESTS:
        includes, extra = model_sources()
        defines, sources = defines + includes, sources + extra
    image = work / (f"{name}_netlist.vvp" if netlist else f"{name}.vvp")
    compile_command = ["iverilog", "-g2012", *defines, "-o", str(image), *sources,
                       str(ROOT / "tests" / "logic" / bench)]
    print(f"run_logic: compiling {bench}" + (" against the netlist" if netlist else ""), flush=True)
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout + result.stderr, flush=True)
        sys.exit(f"run_logic: compile of {bench} failed")

    print(f"run_logic: running {bench}", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    image.with_suffix(".log").write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif (line.startswith("FAIL") or line.startswith("case") or "READY rose" in line
              or line.startswith("model_tb")):
            print(f"  {line.strip()}", flush=True)
    if result.returncode != 0:
        print(result.stderr, flush=True)
        sys.exit(f"run_logic: simulation of {bench} failed")

    # Refuse a run that printed no verdict
    missing = [key for key in expected if key not in figures]
    if missing:
        sys.exit(f"run_logic: {bench} printed no {', '.join(missing)}")
    if "checks" in figures and figures["checks"] <= 0:
        sys.exit(f"run_logic: {bench} made no checks")
    return {key: figures[key] for key in expected}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("test", choices=[*TESTS, "all"])
    parser.add_argument("--netlist", action="store_true",
                        help="simulate build/synth/sequencer.v with the kit's cell models")
    args = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)

    names = list(TESTS) if args.test == "all" else [args.test]
    for name in names:
        for key, value in run_test(name, work, args.netlist).items():
            print(f"{key} = {value:g}", flush=True)


if __name__ == "__main__":
    main()
