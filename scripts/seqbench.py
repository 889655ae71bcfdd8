#!/usr/bin/env python3
"""Run the sequencer testbenches in Icarus on the RTL and the gate netlist, and print their figures."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")

VIEWS = {
    "rtl": (["-DFUNCTIONAL"],
            [KIT / "primitives.v", KIT / "sky130_fd_sc_hd.v", ROOT / "rtl" / "seq.sv", ROOT / "rtl" / "trim_search.sv"]),
    "gate": (["-DFUNCTIONAL", "-DUNIT_DELAY=#1"],
             [KIT / "primitives.v", KIT / "sky130_fd_sc_hd.v", ROOT / "build" / "seq" / "seq.v"]),
}
BENCHES = {
    "wake-up": ([ROOT / "tests" / "seq_tb.sv", ROOT / "tests" / "seq_flags.sv"],
                re.compile(r"^(\d+) scenarios, (\d+) checks, (\d+) failed$")),
    "reset": ([ROOT / "tests" / "seq_reset_tb.sv"],
              re.compile(r"^(\d+) outputs after (\d+) looks, (\d+) unknown$")),
}


class BenchError(Exception):
    pass


def simulate(view, bench, folder):
    defines, design = VIEWS[view]
    sources, summary = BENCHES[bench]
    image = folder / f"{view}_{bench}.vvp"
    log = folder / f"{view}_{bench}.log"
    compiled = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(image), *map(str, design + sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{view} {bench}: iverilog failed\n{compiled.stderr}")
    # each bench ends itself, the wake-up bench on a watchdog counted in clock periods
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    lines = result.stdout.strip().splitlines()
    match = summary.match(lines[-1]) if lines else None
    if result.returncode != 0 or not match:
        raise BenchError(f"{view} {bench}: no summary in {log}")
    return [int(field) for field in match.groups()], lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seq" / "bench")))
    args = parser.parse_args()
    args.dir.mkdir(parents=True, exist_ok=True)

    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            sys.exit(f"{tool} not found")

    failures = 0
    unknown = 0
    try:
        for view in VIEWS:
            (scenarios, checks, failed), lines = simulate(view, "wake-up", args.dir)
            if scenarios == 0 or checks == 0:
                raise BenchError(f"{view} wake-up: nothing was checked")
            for line in lines:
                if line.startswith("FAIL"):
                    print(line)
            print(f"{view}: {checks} checks, {failed} failed")
            failures += failed

            (outputs, looks, missing), lines = simulate(view, "reset", args.dir)
            if outputs == 0 or looks == 0:
                raise BenchError(f"{view} reset: nothing was looked at")
            for line in lines:
                if line.startswith("copy"):
                    print(line)
            print(f"{view} reset: {missing} of {outputs} outputs unknown")
            unknown += missing
    except BenchError as error:
        sys.exit(str(error))

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
