#!/usr/bin/env python3
"""Figures of a Cotbias testbench from the data its deck wrote in the run folder."""

import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

OUTPUTS = ["i(vm0)", "i(vm1)", "i(vm2)", "i(vm3)"]
VOLTAGES = ["v(out0)", "v(out1)", "v(out2)", "v(out3)"]
LINES = {name: f"v(xdut.xanalog.{name})" for name in ("vgp", "vgc", "vgo", "vbn", "vbp", "vcp", "vcn")}
MARK_LEVEL = 0.5
FINAL_WINDOW = 5e-6
RIPPLE_WINDOW = 4e-6
LINE_BAND = 2e-3
SUPPLY_BAND = 0.02
DIP_GUARD = 1e-6


def emit(name, value):
    text = "nan" if value is None or not math.isfinite(value) else f"{value:.6g}"
    print(f"{name} = {text}")


def finals(data, stop):
    times = data["time"]
    return [measure.average(times, data[name], stop - FINAL_WINDOW, stop) for name in OUTPUTS]


def ready_figures(data, start, vddd):
    """READY delay from start, output error at READY against the final currents, and line settling."""
    times = data["time"]
    stop = times[-1]
    final = finals(data, stop)
    emit("iout_err_pct", abs(measure.worst([measure.error_pct(current) for current in final])))
    for index, name in enumerate(VOLTAGES):
        emit(f"out{index}_v", measure.average(times, data[name], stop - FINAL_WINDOW, stop))
    for short, name in LINES.items():
        end = measure.average(times, data[name], stop - FINAL_WINDOW, stop)
        emit(f"{short}_settle_us", (measure.settle_time(times, data[name], end, LINE_BAND, start) - start) * 1e6)
    try:
        ready = measure.crossing(times, data["v(ready)"], vddd / 2, True, start)
    except MeasureError:
        emit("ready_us", None)
        emit("settle_err_pct", None)
        return
    emit("ready_us", (ready - start) * 1e6)
    errors = [(measure.value_at(times, data[name], ready) / end - 1) * 100 for name, end in zip(OUTPUTS, final)]
    emit("settle_err_pct", abs(measure.worst(errors)))


def ready_falls(data, start, vddd):
    """Falling edges of READY after its first rise from start, while EN is high; nan if READY never rises."""
    try:
        count = measure.falls_after_rise(data["time"], data["v(ready)"], vddd / 2, start, data["v(en)"], vddd / 2)
    except MeasureError:
        count = None
    emit("ready_falls", count)


def wakeup(folder, vddd, vdd):
    data = measure.read_wrdata(folder / "wakeup.txt", ["v(en)", "v(ready)", *OUTPUTS, *VOLTAGES, *LINES.values()])
    start = measure.crossing(data["time"], data["v(en)"], vddd / 2, True)
    ready_figures(data, start, vddd)
    ready_falls(data, start, vddd)


def rampup(folder, vddd, vdd):
    data = measure.read_wrdata(folder / "rampup.txt", ["v(mark)", "v(ready)", *OUTPUTS, *VOLTAGES, *LINES.values()])
    start = measure.crossing(data["time"], data["v(mark)"], MARK_LEVEL, True)
    ready_figures(data, start, vddd)


def ripple(folder, vddd, vdd):
    data = measure.read_wrdata(folder / "ripple.txt", ["v(en)", "v(ready)", *OUTPUTS])
    times = data["time"]
    ready_falls(data, measure.crossing(times, data["v(en)"], vddd / 2, True), vddd)
    stop = times[-1]
    start = stop - RIPPLE_WINDOW
    if measure.value_at(times, data["v(ready)"], start) < vddd / 2:
        emit("ripple_pct", None)
        return
    ripples = [measure.peak_to_peak_pct(times, data[name], start, stop) for name in OUTPUTS]
    for index, value in enumerate(ripples):
        emit(f"ripple{index}_pct", value)
    emit("ripple_pct", max(ripples))


def startup(folder, vddd, vdd):
    data = measure.read_wrdata(folder / "startup.txt", OUTPUTS)
    times = data["time"]
    stop = times[-1]
    currents = [abs(measure.average(times, data[name], stop - 20e-6, stop)) for name in OUTPUTS]
    emit("iout_min_ua", min(currents) * 1e6)


def powerdown(folder, vddd, vdd):
    data = measure.read_wrdata(folder / "powerdown.txt", ["i(vddas)", "i(vddas2)", "i(vp0)"])
    times = data["time"]
    stop = times[-1]
    emit("idd_na", -measure.average(times, data["i(vddas)"], stop - FINAL_WINDOW, stop) * 1e9)
    emit("idd_vddd_off_na", -measure.average(times, data["i(vddas2)"], stop - FINAL_WINDOW, stop) * 1e9)
    emit("iout_vddd_off_na", abs(measure.average(times, data["i(vp0)"], stop - FINAL_WINDOW, stop)) * 1e9)


def supply(folder, vddd, vdd):
    data = measure.read_wrdata(folder / "supply.txt", ["i(vddas)", "v(ready)"])
    times = data["time"]
    stop = times[-1]
    if measure.value_at(times, data["v(ready)"], stop) < vddd / 2:
        emit("idd_ua", None)
        return
    emit("idd_ua", -measure.average(times, data["i(vddas)"], stop - FINAL_WINDOW, stop) * 1e6)


def stability(folder, vddd, vdd):
    for loop in ("ptat", "ctat"):
        data = measure.read_wrdata(folder / f"stability_{loop}.txt", ["tv_re", "tv_im", "ti_re", "ti_im"])
        gains = [measure.middlebrook(complex(a, b), complex(c, d))
                 for a, b, c, d in zip(data["tv_re"], data["tv_im"], data["ti_re"], data["ti_im"])]
        margin, crossover = measure.phase_margin(data["frequency"], gains)
        emit(f"pm_{loop}_deg", margin)
        emit(f"fc_{loop}_khz", crossover / 1e3)
        emit(f"dc_{loop}_db", 20 * math.log10(abs(gains[0])))


def slowramp(folder, vddd, vdd):
    data = measure.read_wrdata(folder / "slowramp.txt", ["v(vdda)", "v(ready)"])
    times = data["time"]
    try:
        ready = measure.crossing(times, data["v(ready)"], vddd / 2, True)
    except MeasureError:
        emit("ready_vdda_v", None)
        return
    emit("ready_vdda_v", measure.value_at(times, data["v(vdda)"], ready))


def low_time(times, values, level, start):
    """Time after start that values spend below level, by linear interpolation between points."""
    total = 0.0
    for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]):
        if t1 <= start:
            continue
        if t0 < start:
            v0 = v0 + (v1 - v0) * (start - t0) / (t1 - t0)
            t0 = start
        if v0 < level and v1 < level:
            total += t1 - t0
        elif (v0 < level) != (v1 < level):
            share = (level - v0) / (v1 - v0)
            total += share * (t1 - t0) if v0 < level else (1 - share) * (t1 - t0)
    return total


def vdda_dip(folder, vddd, vdd):
    flags = ["v(xdut.avdd_ok)", "v(xdut.core_ok)"]
    data = measure.read_wrdata(folder / "vdda_dip.txt", ["v(vdda)", "v(ready)", *OUTPUTS, *flags])
    times = data["time"]
    stop = times[-1]
    leave = measure.crossing(times, data["v(vdda)"], vdd - SUPPLY_BAND, False)
    back = measure.crossing(times, data["v(vdda)"], vdd - SUPPLY_BAND, True, leave)
    before = [measure.average(times, data[name], leave - DIP_GUARD - FINAL_WINDOW, leave - DIP_GUARD) for name in OUTPUTS]
    if measure.value_at(times, data["v(ready)"], leave) < vddd / 2:
        raise MeasureError("READY is low before the supply dips")

    def error_of(currents):
        return abs(measure.worst([(current / end - 1) * 100 for current, end in zip(currents, before)]))

    def error_at(time):
        return error_of([measure.value_at(times, data[name], time) for name in OUTPUTS])

    emit("vdda_min_v", min(value for time, value in zip(times, data["v(vdda)"]) if time >= leave))
    emit("ready_low_us", low_time(times, data["v(ready)"], vddd / 2, leave) * 1e6)
    for short, name in zip(("avdd_ok", "core_ok"), flags):
        emit(f"{short}_low_us", low_time(times, data[name], vddd / 2, leave) * 1e6)

    # worst output error while READY claims the outputs
    claimed = [index for index, time in enumerate(times) if time >= leave and data["v(ready)"][index] >= vddd / 2]
    errors = [error_of([data[name][index] for name in OUTPUTS]) for index in claimed]
    emit("ready_err_pct", max(errors) if errors else None)

    fall = rise = None
    try:
        fall = measure.crossing(times, data["v(ready)"], vddd / 2, False, leave)
        rise = measure.crossing(times, data["v(ready)"], vddd / 2, True, fall)
    except MeasureError:
        pass

    # with READY never low, the error is read when the supply is back
    emit("ready_fall_us", None if fall is None else (fall - leave) * 1e6)
    emit("ready_back_us", None if rise is None else (rise - back) * 1e6)
    if fall is None:
        emit("return_err_pct", error_at(back))
    else:
        emit("return_err_pct", None if rise is None else error_at(rise))
    emit("end_err_pct", error_at(stop))


BENCHES = {name: function for name, function in globals().items() if name in
           ("wakeup", "rampup", "ripple", "startup", "powerdown", "supply", "stability", "slowramp",
            "vdda_dip")}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: post.py {'|'.join(BENCHES)}")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.8"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        BENCHES[argv[1]](folder, vddd, vdd)
    except MeasureError as error:
        raise SystemExit(f"post.py {argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
