#!/usr/bin/env python3
"""Trim search at 27 C for one part, then the output error over temperature, supply and output voltage."""

import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
REFERENCE_CODE = 8
TRIM_TEMP = 27
TRIM_VDDA = 1.8
TEMPS = [-40, -10, 27, 55, 85]
SUPPLIES = [1.62, 1.98]
OUT_LOW, OUT_HIGH = 0.3, 1.1
RESULT = re.compile(r"^\s*i\((vo[0-3])\)\s*=\s*(\S+)\s*$")
MARK = re.compile(r"^point (\S+)$")


def analog_level():
    """The cotbias_analog subcircuit without the includes of its blocks, which the run's netlist supplies."""
    text = (ROOT / "spice" / "cotbias_analog.spice").read_text()
    return "\n".join(line for line in text.split("\n") if not line.lower().startswith(".include"))


def deck(header, netlist, vddd, points):
    lines = ["* accuracy", f".include {header}", f".include {netlist}", analog_level(),
             f"vdda VDDA 0 {TRIM_VDDA}", f"vddd VDDD 0 {vddd}",
             *(f"v{name} {name} 0 {vddd}" for name in ("BIAS_EN", "STARTUP_EN", "CLAMP_N")),
             *(f"vtr{bit} TRIM{bit} 0 0" for bit in range(4)),
             f"vo0 OUT0 0 {OUT_LOW}", f"vo1 OUT1 0 {OUT_HIGH}", f"vo2 OUT2 0 {OUT_LOW}", f"vo3 OUT3 0 {OUT_HIGH}",
             "cak AVDD_OK 0 5f", "cck CORE_OK 0 5f", "rirf IREF 0 1g",
             "xdut VDDA VDDD 0 BIAS_EN STARTUP_EN CLAMP_N AVDD_OK CORE_OK TRIM0 TRIM1 TRIM2 TRIM3 OUT0 OUT1 OUT2 OUT3 0 0 IREF CMP cotbias_analog",
             ".nodeset v(xdut.VGP)=1 v(xdut.VGC)=1 v(xdut.VGO)=1 v(xdut.E1F)=0.7 v(xdut.R1F)=0.7 v(xdut.R2F)=0.7",
             ".control", "set num_threads=1"]
    lines += point_lines(vddd, points) + [".endc", ".end", ""]
    return "\n".join(lines)


def point_lines(vddd, points):
    """Control lines that set the trim code, VDDA and temperature of each point and print the four outputs."""
    lines = []
    for name, code, temp, vdda in points:
        lines += [f"alter vtr{bit} dc={vddd if code >> bit & 1 else 0}" for bit in range(4)]
        lines += [f"alter vdda dc={vdda}", f"set temp={temp}", "op", f"echo point {name}", "print i(vo0) i(vo1) i(vo2) i(vo3)"]
    return lines


def parse(text, names):
    """{point name: [four output currents]} from the run's log, in the order the points were asked."""
    found, current = {}, None
    for line in text.split("\n"):
        if match := MARK.match(line.strip()):
            current = match[1]
            found[current] = {}
        elif (match := RESULT.match(line)) and current is not None:
            try:
                found[current][match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"point {current}: {match[1]} is not a number") from None
    result = {}
    for name in names:
        values = found.get(name, {})
        if sorted(values) != ["vo0", "vo1", "vo2", "vo3"]:
            raise MeasureError(f"point {name} gave {len(values)} of 4 output currents")
        result[name] = [abs(values[key]) for key in ("vo0", "vo1", "vo2", "vo3")]
    return result


def simulate(folder, stem, header, netlist, vddd, points):
    path = folder / f"{stem}.sp"
    path.write_text(deck(header, netlist, vddd, points))
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{stem}.log").write_text(log)
    if run.returncode or re.search(r"(?m)^\s*(Error|Fatal)\b|simulation\(s\) aborted|Timestep too small", log):
        raise MeasureError(f"ngspice failed in {stem}; see {folder / (stem + '.log')}")
    return parse(log, [name for name, *_ in points])


def spread(currents):
    return abs(measure.worst([measure.error_pct(current) for values in currents.values() for current in values]))


def main(argv):
    if argv[1:] not in ([], ["--span"]):
        raise SystemExit(f"usage: {argv[0]} [--span]")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.8"))
    try:
        search = simulate(folder, "search", header, netlist, vddd,
                          [(f"code{code}", code, TRIM_TEMP, TRIM_VDDA) for code in range(16)])
        means = {code: sum(search[f"code{code}"]) / 4 for code in range(16)}
        code = measure.best_code(means)
        span_low, span_high = measure.span_margins(means)
        if argv[1:] == ["--span"]:
            print(f"trim_code = {code}")
            print(f"span_low_pct = {span_low:.6g}")
            print(f"span_high_pct = {span_high:.6g}")
            return
        conditions = [(temp, vdda) for temp in TEMPS for vdda in SUPPLIES]
        points = [(f"{label}_{index}", chosen, temp, vdda) for label, chosen in (("trim", code), ("ref", REFERENCE_CODE))
                  for index, (temp, vdda) in enumerate(conditions)]
        points += [(f"drift_{index}", code, temp, TRIM_VDDA) for index, temp in enumerate(TEMPS)]
        sweep = simulate(folder, "sweep", header, netlist, vddd, points)
        output_spread = measure.spread_pct(search[f"code{code}"])
        deviations = measure.deviation_pct(search[f"code{code}"])
        drift = measure.worst_drift_ppm(TEMPS, [[sweep[f"drift_{index}"][output] for index in range(len(TEMPS))]
                                                for output in range(4)])
    except MeasureError as error:
        raise SystemExit(f"accuracy: {error}")
    print(f"trim_code = {code}")
    print(f"iout_code8_ua = {means[REFERENCE_CODE] * 1e6:.6g}")
    print(f"span_low_pct = {span_low:.6g}")
    print(f"span_high_pct = {span_high:.6g}")
    print(f"err_pct = {spread({k: v for k, v in sweep.items() if k.startswith(('trim', 'drift'))}):.6g}")
    print(f"untrimmed_pct = {spread({k: v for k, v in sweep.items() if k.startswith('ref')}):.6g}")
    print(f"output_spread_pct = {output_spread:.6g}")
    print(f"drift_ppm = {drift:.6g}")
    for output, deviation in enumerate(deviations):
        print(f"dev{output}_pct = {deviation:.6g}")
    print(f"dev_pct = {abs(measure.worst(deviations)):.6g}")


if __name__ == "__main__":
    main(sys.argv)
