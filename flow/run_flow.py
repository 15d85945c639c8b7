# Sequencer through the OpenROAD flow
import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
FLOW_FOLDERS = ["logs", "objects", "reports", "results"]
REPORTS = Path("reports/sky130hd/sequencer/base")
LOG_TAIL = 40


def fail(message):
    print(f"run_flow: error: {message}", file=sys.stderr)
    sys.exit(1)


def flow_makefile():
    """Return the flow's Makefile from FLOW_HOME."""
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home:
        fail("FLOW_HOME is not set, point it at the flow folder of OpenROAD-flow-scripts")
    makefile = Path(flow_home) / "Makefile"
    if not makefile.is_file():
        fail(f"no Makefile in FLOW_HOME {flow_home}")
    return makefile.resolve()


def run_stage(makefile, work, stage, log):
    """Run one stage of the flow, appending its output to the log."""
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", stage]

    # Run the flow's make serially. Under a parallel make of the project the jobserver would reach it
    # through MAKEFLAGS, and its floorplan stage then asks for a file before the step that writes it.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS")}
    with log.open("a") as out:
        out.write(f"\n### {' '.join(command)}\n")
        out.flush()
        return subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT,
                              env=environment).returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the stock OpenROAD flow on the sequencer for sky130hd.")
    parser.add_argument("work", nargs="?", default=str(ROOT / "build" / "flow"),
                        help="folder for the flow's logs, objects, reports and results (default build/flow)")
    args = parser.parse_args(argv)

    makefile = flow_makefile()
    work = Path(args.work).resolve()

    # Keep the flow's output out of its installation and out of the sources
    if work.is_relative_to(makefile.parent):
        fail(f"work folder {work} lies inside the flow's installation")
    if work.is_relative_to(ROOT) and not work.is_relative_to(ROOT / "build"):
        fail(f"work folder {work} lies in the source tree outside build/")

    # Clear an earlier run, so that no stale report survives a failed stage
    work.mkdir(parents=True, exist_ok=True)
    for name in FLOW_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)
    log = work / "flow.log"
    log.write_text("")

    print(f"run_flow: sequencer on sky130hd in {work}", flush=True)
    start = time.monotonic()
    for stage in STAGES:
        stage_start = time.monotonic()
        print(f"run_flow: {stage} ...", flush=True)
        if run_stage(makefile, work, stage, log):
            tail = log.read_text(errors="replace").splitlines()[-LOG_TAIL:]
            print("\n".join(tail), file=sys.stderr)
            fail(f"stage {stage} failed, see {log}")
        print(f"run_flow: {stage} done in {time.monotonic() - stage_start:.0f} s", flush=True)

    print(f"run_flow: finished in {time.monotonic() - start:.0f} s, reports in {work / REPORTS}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
