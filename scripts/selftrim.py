#!/usr/bin/env python3
"""Self-trim of one part against 1 uA in IREF, then a dc trim search and the error over temperature,
supply and output voltage with the code that the macro found, on the same mismatch draw."""

import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import accuracy  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = accuracy.ROOT
DECK = ROOT / "benches" / "selftrim.sp"
CURRENTS = ["i(vo0)", "i(vo1)", "i(vo2)", "i(vo3)"]
BITS = [f"v(trimq{bit})" for bit in range(4)]
FINAL_WINDOW = 5e-6
CODES = range(16)


def top_level():
    """The cotbias subcircuit without its includes, which the run's netlist and analog level supply."""
    text = (ROOT / "spice" / "cotbias.spice").read_text()
    return "\n".join(line for line in text.split("\n") if not line.lower().startswith(".include"))


def transient_deck(header, netlist):
    """benches/selftrim.sp with the macro taken from the run's netlist and the bench's own includes made absolute."""
    lines = []
    for line in DECK.read_text().split("\n"):
        if line.lower().startswith(".include ../spice/cotbias.spice"):
            lines += [f".include {header}", f".include {netlist}", accuracy.analog_level(), top_level()]
        elif line.lower().startswith(".include "):
            lines.append(f".include {(DECK.parent / line.split()[1]).resolve()}")
        else:
            lines.append(line)
    return "\n".join(lines)


def run_transient(folder, header, netlist):
    path = folder / "selftrim.sp"
    path.write_text(transient_deck(header, netlist))
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "selftrim.log").write_text(log)
    if run.returncode or re.search(r"(?m)^\s*(Error|Fatal)\b|simulation\(s\) aborted|Timestep too small", log):
        raise MeasureError(f"ngspice failed in selftrim; see {folder / 'selftrim.log'}")


def search_result(folder, vddd):
    """Code and SPAN_END at the end, the four output currents, the search's duration and READY's delay from EN."""
    data = measure.read_wrdata(folder / "selftrim.txt", ["v(en)", "v(ready)", *CURRENTS, "v(xdut.cmp_en)", *BITS,
                                                          "v(span_end)"])
    times = data["time"]
    stop = times[-1]
    start = measure.crossing(times, data["v(en)"], vddd / 2, True)
    enabled = measure.crossing(times, data["v(xdut.cmp_en)"], vddd / 2, True, start)
    disabled = measure.crossing(times, data["v(xdut.cmp_en)"], vddd / 2, False, enabled)
    ready = measure.crossing(times, data["v(ready)"], vddd / 2, True, disabled)
    return {
        "code": sum(1 << bit for bit, name in enumerate(BITS) if data[name][-1] > vddd / 2),
        "span_end": 1 if data["v(span_end)"][-1] > vddd / 2 else 0,
        "currents": [abs(measure.average(times, data[name], stop - FINAL_WINDOW, stop)) for name in CURRENTS],
        "search_us": (disabled - enabled) * 1e6,
        "ready_us": (ready - start) * 1e6,
    }


def figures(found, search, sweep):
    """Figures of the self-trim from the transient's result, the dc currents of every code at 27 C and 1.8 V,
    and the dc sweep with the found code."""
    code = found["code"]
    if sorted(search) != list(CODES):
        raise MeasureError(f"the dc search holds {len(search)} of 16 codes")
    if not sweep:
        raise MeasureError("the dc sweep holds no point")
    nearest = measure.best_code({index: sum(currents) / 4 for index, currents in search.items()})
    own = search[code]
    mismatch = [abs(transient / dc - 1) * 100 for transient, dc in zip(found["currents"], own, strict=True)]
    at_ends = code in (0, 15)
    return {
        "code": code,
        "nearest_code": nearest,
        "code_distance": abs(code - nearest),
        "span_end": found["span_end"],
        "span_end_right": 1 if found["span_end"] == (1 if at_ends else 0) else 0,
        "trim_err_pct": abs(measure.worst([measure.error_pct(current) for current in own])),
        "err_pct": abs(measure.worst([measure.error_pct(current) for currents in sweep.values() for current in currents])),
        "draw_match_pct": max(mismatch),
        "search_us": found["search_us"],
        "ready_us": found["ready_us"],
    }


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.8"))
    try:
        run_transient(folder, header, netlist)
        found = search_result(folder, vddd)
        dc = accuracy.simulate(folder, "search", header, netlist, vddd,
                               [(f"code{code}", code, accuracy.TRIM_TEMP, accuracy.TRIM_VDDA) for code in CODES])
        search = {code: dc[f"code{code}"] for code in CODES}
        conditions = [(temp, vdda) for temp in accuracy.TEMPS for vdda in accuracy.SUPPLIES]
        points = [(f"trim_{index}", found["code"], temp, vdda) for index, (temp, vdda) in enumerate(conditions)]
        points += [(f"drift_{index}", found["code"], temp, accuracy.TRIM_VDDA)
                   for index, temp in enumerate(accuracy.TEMPS)]
        sweep = accuracy.simulate(folder, "sweep", header, netlist, vddd, points)
        result = figures(found, search, sweep)
    except MeasureError as error:
        raise SystemExit(f"selftrim: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
