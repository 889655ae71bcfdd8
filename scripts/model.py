#!/usr/bin/env python3
"""Block runs, the fit of the Verilog-A model, and the model against the transistors."""

import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import accuracy  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "cotbias.va"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
NOMINAL_TEMP = 27.0
NOMINAL_VDDA = 1.8
TEMPS = [-40, -30, -20, -10, 0, 10, 20, 27, 35, 45, 55, 65, 75, 85]
SUPPLIES = [1.62, 1.8, 1.98]
PAIR_CURRENTS = [0.6e-6, 1.0e-6, 1.6e-6]
REFERENCE_EMITTER = 7e-6
TRIM_CODES = [0, 1, 2, 4, 8, 15]
OUT_LOW, OUT_HIGH = accuracy.OUT_LOW, accuracy.OUT_HIGH
OUT_REFERENCE = (OUT_LOW + OUT_HIGH) / 2
MARK = re.compile(r"^point (\S+)$")
VALUE = re.compile(r"^\s*([a-z]\([\w.#]+\))\s*=\s*(\S+)\s*$")

# probes of the block runs, in the order they are printed
PROBES = ([f"v(e1s_{level})" for level in range(len(PAIR_CURRENTS))]
          + [f"v(e2_{level})" for level in range(len(PAIR_CURRENTS))]
          + ["v(r1top)", "v(r1bot)", "v(r2top)", "i(vmr1)", "i(vmr2)",
             "i(vme1)", "i(vmsum)", "i(vmsump)", "v(e1h)", "v(inp1)", "v(inp2)", "v(vgp)", "v(vgc)"]
          + [f"i(vmt{code})" for code in TRIM_CODES]
          + [f"i(vo{output})" for output in range(4)])


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


def gate_loop(drain):
    """An ideal amplifier that holds a mirror unit's drain at E1H, its output bounded to the rails."""
    return f"v(VDDA) / 2 * (1 + tanh(1000 * (v({drain}) - v(E1H))))"


def block_deck(header, netlist, vdda, vddd, points):
    """Every block on its own, held at its operating point by ideal sources."""
    lines = ["* model block runs", f".include {header}", f".include {netlist}",
             f"vdda VDDA 0 {vdda}", "vsth VDDA ISTH 0.3"]

    # pnp pair at three currents, q1 at seven times q2
    for level, current in enumerate(PAIR_CURRENTS):
        lines += [f"xpnp{level} E1_{level} E1S_{level} E2_{level} 0 pnp_pair",
                  f"iq1_{level} 0 E1_{level} {7 * current}", f"iq2_{level} 0 E2_{level} {current}"]

    # r1 across the pair's delta-vbe, r2 from vbe1
    lines += ["eh1 E1H 0 E1S_1 0 1", "eh2 E2H 0 E2_1 0 1",
              "xres R1TOP R1S R1BOT R2TOP R2S 0 res_r1r2",
              "vmr1 E1H R1TOP 0", "vr1b R1BOT E2H 0", "vmr2 E1H R2TOP 0"]

    # core mirror with ideal loops in place of a1 and a2, and a second copy with vgc off
    # The first feeds the bias block its ip + ic copy, and vbn gets the two ip copies of the macro.
    # The loops are bounded to the rails, because an unbounded one can settle with its gate far
    # outside them and the sink's node running away.
    lines += ["xcore VDDA VGP VGC VCP E1M R1M R2M ISUMM VBNH ISTH ISTH ICP core_mirror",
              "vme1 E1M E1H 0",
              "fip R1M 0 vmr1 1", f"bgp VGP 0 V = {gate_loop('R1M')}",
              "fic R2M 0 vmr2 1", f"bgc VGC 0 V = {gate_loop('R2M')}",
              "vmsum ISUMM ISUMH 0", "esum ISUMH 0 IS8 0 1",
              "xcorep VDDA VGPP VDDA VCP E1H R1P E1H ISUMP VBNH ISTH ISTH ISTH core_mirror",
              "fipp R1P 0 vmr1 1", f"bgpp VGPP 0 V = {gate_loop('R1P')}",
              "vmsump ISUMP ISUMH 0", "ebn VBNH 0 VBN 0 1",
              "fbias 0 VBN vmr1 2", "xbias VDDA 0 VBN VBP VCP VCN ICP VBT bias"]

    # a1 and a2 each in a unity loop around its output's operating point
    lines += ["xa1 VDDA 0 INP1 E1H A1OUT VBT VBP VCP VCN ota_ptat", "ea1 INP1 E1H A1OUT VGP -1",
              "xa2 VDDA 0 INP2 E1H A2OUT VBN VBP VCP VCN ota_ctat", "ea2 INP2 E1H A2OUT VGC -1"]

    # trim dac at code 0, each bit alone and code 15, each fed with the core's isum at the output diode's voltage
    for code in TRIM_CODES:
        bits = " ".join(f"{vddd if code >> bit & 1 else 0}" for bit in range(4))
        nodes = " ".join(f"TB{code}_{bit}" for bit in range(4))
        lines += [f"xsum{code} IS{code} IT{code} {nodes} 0 0 sum_trim", f"fs{code} 0 IS{code} vmsum 1",
                  f"vmt{code} VGOH IT{code} 0"]
        lines += [f"vtb{code}_{bit} TB{code}_{bit} 0 {level}" for bit, level in enumerate(bits.split())]
    lines += ["egoh VGOH 0 VCO 0 1"]

    # output mirror fed with the code 8 current
    lines += ["xout VDDA 0 VGO VCO 0 ISTO OUT0 OUT1 OUT2 OUT3 out_mirror", "fot VCO 0 vmt8 1", "vsto ISTO 0 1.2",
              f"vo0 OUT0 0 {OUT_LOW}", f"vo1 OUT1 0 {OUT_HIGH}", f"vo2 OUT2 0 {OUT_LOW}", f"vo3 OUT3 0 {OUT_HIGH}"]

    lines += [".nodeset v(VGP)=0.9 v(VGC)=0.9 v(VGPP)=0.9 v(VGO)=0.9 v(A1OUT)=0.9 v(A2OUT)=0.9 v(VBN)=0.6",
              ".control", "set num_threads=1"]
    for name, temp, supply in points:
        lines += [f"alter vdda dc={supply}", f"set temp={temp}", "op", f"echo point {name}",
                  *(f"print {probe}" for probe in PROBES)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_points(text, names, probes):
    """{point: {probe: value}} from a log, every probe of every point present and finite."""
    found, current = {}, None
    for line in text.split("\n"):
        if match := MARK.match(line.strip()):
            current = match[1]
            found[current] = {}
        elif (match := VALUE.match(line)) and current is not None:
            try:
                value = float(match[2])
            except ValueError:
                raise MeasureError(f"point {current}: {match[1]} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"point {current}: {match[1]} is not finite")
            found[current][match[1].lower()] = value
    result = {}
    for name in names:
        values = found.get(name, {})
        missing = [probe for probe in probes if probe not in values]
        if missing:
            raise MeasureError(f"point {name} lacks {', '.join(missing[:3])}")
        result[name] = values
    return result


def run_ngspice(folder, stem, text):
    path = folder / f"{stem}.sp"
    path.write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError("ngspice is not installed") from None
    log = run.stdout + run.stderr
    (folder / f"{stem}.log").write_text(log)
    if run.returncode or re.search(r"(?m)^\s*(Error|Fatal)\b|simulation\(s\) aborted|Timestep too small", log):
        raise MeasureError(f"ngspice failed in {stem}; see {folder / (stem + '.log')}")
    return log


def block_values(point, vdda=NOMINAL_VDDA):
    """Quantities of one block run, each as the model names it."""
    for gate in ("v(vgp)", "v(vgc)"):
        if not 0.05 < point[gate] < vdda - 0.05:
            raise MeasureError(f"{gate} of the block runs sits at a rail ({point[gate]:.3g} V)")
    currents = [abs(point[f"i(vo{output})"]) for output in range(4)]
    trims = {code: abs(point[f"i(vmt{code})"]) for code in TRIM_CODES}
    isum = abs(point["i(vmsum)"])
    ip, ic = abs(point["i(vmr1)"]), abs(point["i(vmr2)"])
    if min(ip, ic, isum, *trims.values()) <= 0:
        raise MeasureError("a block run carries no current")
    values = {
        "r1": (point["v(r1top)"] - point["v(r1bot)"]) / ip,
        "r2": point["v(r2top)"] / ic,
        "ip": ip,
        "ic": ic,
        "mirror_ratio": abs(point["i(vme1)"]) / (7 * ip),
        "ptat_copy": abs(point["i(vmsump)"]) / ip,
        "ctat_copy": (isum - abs(point["i(vmsump)"])) / ic,
        "isum": isum,
        "trim": {code: trims[code] / isum for code in TRIM_CODES},
        "offset_ptat": point["v(inp1)"] - point["v(e1h)"],
        "offset_ctat": point["v(inp2)"] - point["v(e1h)"],
        "out_low": (currents[0] + currents[2]) / 2 / trims[8],
        "out_high": (currents[1] + currents[3]) / 2 / trims[8],
    }
    # each output copies half of ITRIM, which enters two input copies of the output unit
    for name, design in (("mirror_ratio", 1), ("ptat_copy", 1), ("ctat_copy", 1), ("out_low", 0.5), ("out_high", 0.5)):
        if not 0.5 < values[name] / design < 1.5:
            raise MeasureError(f"{name} of the block runs is {values[name]:.3g} against {design}, no working mirror")
    for name in ("offset_ptat", "offset_ctat"):
        if abs(values[name]) > 0.05:
            raise MeasureError(f"{name} of the block runs is {values[name]:.3g} V, no working amplifier")
    return values


def fit_vbe(temps, currents, voltages, reference_current=REFERENCE_EMITTER):
    """The saturation-current law with a series resistance, linear in its six unknowns.

    VBE = VG0 (1 - T/T0) + VBE0 T/T0 - eta VT ln(T/T0) + n VT ln(IE/I0) + IE rs (1 + rs_tc dT)
    """
    if not (len(temps) == len(currents) == len(voltages)) or len(temps) < 6:
        raise MeasureError("the VBE fit needs six or more points")
    nominal = NOMINAL_TEMP + KELVIN
    rows = []
    for temp, current in zip(temps, currents):
        if current <= 0:
            raise MeasureError("an emitter current of zero or below")
        ratio = (temp + KELVIN) / nominal
        vt = thermal_voltage(temp)
        rows.append([1 - ratio, ratio, -vt * math.log(ratio), vt * math.log(current / reference_current),
                     current, current * (temp - NOMINAL_TEMP)])
    matrix = numpy.array(rows)
    if numpy.linalg.matrix_rank(matrix) < 6:
        raise MeasureError("the VBE fit needs three or more temperatures and two or more currents")
    solution, *_ = numpy.linalg.lstsq(matrix, numpy.array(voltages, dtype=float), rcond=None)
    vg0, vbe0, eta, emission, resistance, slope = (float(value) for value in solution)
    if resistance == 0:
        raise MeasureError("the VBE fit found no series resistance")
    return {"vg0": vg0, "vbe0": vbe0, "eta": eta, "emission": emission,
            "emitter_resistance": resistance, "emitter_resistance_tc": slope / resistance}


def emitter_resistance(params, temp):
    return params["emitter_resistance"] * (1 + params["emitter_resistance_tc"] * (temp - NOMINAL_TEMP))


def vbe_law(params, temp, current, reference_current=REFERENCE_EMITTER):
    ratio = (temp + KELVIN) / (NOMINAL_TEMP + KELVIN)
    vt = thermal_voltage(temp)
    return (params["vg0"] * (1 - ratio) + params["vbe0"] * ratio - params["eta"] * vt * math.log(ratio)
            + params["emission"] * vt * math.log(current / reference_current)
            + current * emitter_resistance(params, temp))


def ptat_current(params, temp, ratio, offset, r1):
    """IP from IP R1 = VBE1(7 ratio IP) - VBE2(IP) + offset, solved for IP."""
    series = (7 * ratio - 1) * emitter_resistance(params, temp)
    return (params["emission"] * thermal_voltage(temp) * math.log(7 * ratio) + offset) / (r1 - series)


def fit_polynomial(temps, values, name):
    """value = value0 (1 + tc1 dT + tc2 dT^2) from 27 C; returns value0, tc1 and tc2."""
    if len(temps) != len(values) or len(set(temps)) < 3:
        raise MeasureError(f"{name}: a quadratic needs three or more temperatures")
    values = measure._finite(values, name)
    delta = numpy.array(temps, dtype=float) - NOMINAL_TEMP
    tc2, tc1, value0 = numpy.polyfit(delta, numpy.array(values), 2)
    if value0 == 0:
        raise MeasureError(f"{name} is zero at 27 C")
    return float(value0), float(tc1 / value0), float(tc2 / value0)


def fit_line(temps, values, name):
    """value = value0 + slope dT from 27 C."""
    if len(temps) != len(values) or len(set(temps)) < 2:
        raise MeasureError(f"{name}: a line needs two or more temperatures")
    values = measure._finite(values, name)
    slope, value0 = numpy.polyfit(numpy.array(temps, dtype=float) - NOMINAL_TEMP, numpy.array(values), 1)
    return float(value0), float(slope)


def fit_dac(ratios):
    """ITRIM/ISUM = (base + sum of the set bits' weights)/units from {code: ratio}.

    The weights are scaled to add up to 15, so units is the diode's size in the same measure.
    Returns base, units and the four weights.
    """
    codes = sorted(ratios)
    matrix = numpy.array([[1.0] + [float(code >> bit & 1) for bit in range(4)] for code in codes])
    if len(codes) < 5 or numpy.linalg.matrix_rank(matrix) < 5:
        raise MeasureError("the trim fit needs code 0 and every bit set alone")
    solution, *_ = numpy.linalg.lstsq(matrix, numpy.array([ratios[code] for code in codes]), rcond=None)
    if min(solution[1:]) <= 0:
        raise MeasureError("a trim bit does not raise the current")
    units = 15 / float(sum(solution[1:]))
    return float(solution[0] * units), units, [float(weight * units) for weight in solution[1:]]


def dac_code(weights, code):
    return sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)


def fit(temp_points, supply_points, vdda):
    """Model parameters from the block runs over temperature (at vdda) and over supply (at 27 C)."""
    temps = sorted(temp_points)
    blocks = {temp: block_values(temp_points[temp], vdda) for temp in temps}
    params = {}

    # vbe law over both devices and three currents
    sample_temps, sample_currents, sample_voltages = [], [], []
    for temp in temps:
        point = temp_points[temp]
        for level, current in enumerate(PAIR_CURRENTS):
            for emitter, probe in ((7 * current, f"v(e1s_{level})"), (current, f"v(e2_{level})")):
                sample_temps.append(temp)
                sample_currents.append(emitter)
                sample_voltages.append(point[probe])
    params.update(fit_vbe(sample_temps, sample_currents, sample_voltages))
    params["ie0"] = REFERENCE_EMITTER

    # resistors
    for name in ("r1", "r2"):
        value0, tc1, tc2 = fit_polynomial(temps, [blocks[t][name] for t in temps], name)
        params.update({f"{name}_0": value0, f"{name}_tc1": tc1, f"{name}_tc2": tc2})

    # mirror ratios and offsets, each a line in temperature
    for name in ("mirror_ratio", "ptat_copy", "ctat_copy", "offset_ptat", "offset_ctat"):
        value0, slope = fit_line(temps, [blocks[t][name] for t in temps], name)
        params[name] = value0
        params[f"{name}_tc"] = slope

    # trim dac, with its bit weights averaged over temperature
    bases, units, weights = zip(*(fit_dac(blocks[t]["trim"]) for t in temps))
    params["dac_base"], params["dac_base_tc"] = fit_line(temps, list(bases), "dac_base")
    params["dac_units"], params["dac_units_tc"] = fit_line(temps, list(units), "dac_units")
    for bit in range(4):
        params[f"dac_bit{bit}"] = float(numpy.mean([weight[bit] for weight in weights]))

    # output mirror ratio and its output-voltage term
    middles = [(blocks[t]["out_low"] + blocks[t]["out_high"]) / 2 for t in temps]
    slopes = [(blocks[t]["out_high"] - blocks[t]["out_low"]) / (OUT_HIGH - OUT_LOW) / middle
              for t, middle in zip(temps, middles)]
    params["out_ratio"], params["out_ratio_tc"] = fit_line(temps, middles, "out_ratio")
    params["out_slope"], params["out_slope_tc"] = fit_line(temps, slopes, "out_slope")
    params["out_reference"] = OUT_REFERENCE

    # supply term from the chain of block runs at 27 C
    supplies = sorted(supply_points)
    chain = [chain_current(block_values(supply_points[supply], supply), params) for supply in supplies]
    slope, intercept = numpy.polyfit(numpy.array(supplies) - NOMINAL_VDDA, numpy.array(chain), 1)
    params["supply_slope"] = float(slope / intercept)
    params["out_ratio"] /= 1 + params["supply_slope"] * (vdda - NOMINAL_VDDA)
    params["out_ratio_tc"] /= 1 + params["supply_slope"] * (vdda - NOMINAL_VDDA)
    return params


def chain_current(block, params):
    """Output current at 27 C, code 8 and the middle output voltage, from the quantities of one block run.

    At 27 C every temperature term of the model drops out, so the block's values stand in for them.
    """
    base, units, weights = fit_dac(block["trim"])
    measured = {name: block[name] for name in ("mirror_ratio", "ptat_copy", "ctat_copy", "offset_ptat", "offset_ctat")}
    measured.update({f"dac_bit{bit}": weight for bit, weight in enumerate(weights)})
    measured.update(r1_0=block["r1"], r2_0=block["r2"], dac_base=base, dac_units=units,
                    out_ratio=(block["out_low"] + block["out_high"]) / 2, supply_slope=0)
    return model_current({**params, **measured}, NOMINAL_TEMP, NOMINAL_VDDA, 8, params["out_reference"])


def model_current(params, temp, vdda, code, vout):
    """The equations of model/cotbias.va, for the supply fit, tests and checks without a simulator."""
    delta = temp - NOMINAL_TEMP

    def line(name):
        return params[name] + params[f"{name}_tc"] * delta

    r1 = params["r1_0"] * (1 + params["r1_tc1"] * delta + params["r1_tc2"] * delta ** 2)
    r2 = params["r2_0"] * (1 + params["r2_tc1"] * delta + params["r2_tc2"] * delta ** 2)
    ip = ptat_current(params, temp, line("mirror_ratio"), line("offset_ptat"), r1)
    vbe1 = vbe_law(params, temp, 7 * line("mirror_ratio") * ip, params["ie0"])
    ic = (vbe1 + line("offset_ctat")) / r2
    isum = line("ptat_copy") * ip + line("ctat_copy") * ic
    weighted = dac_code([params[f"dac_bit{bit}"] for bit in range(4)], code)
    itrim = (line("dac_base") + weighted) / line("dac_units") * isum
    return (itrim * line("out_ratio") * (1 + params["supply_slope"] * (vdda - NOMINAL_VDDA))
            * (1 + line("out_slope") * (vout - params["out_reference"])))


def compile_model(folder):
    """The model compiled into folder; a missing or failing openvaf stops the bench."""
    target = pathlib.Path(folder).resolve() / "cotbias.osdi"
    try:
        run = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError("openvaf is not installed") from None
    (folder / "openvaf.log").write_text(run.stdout + run.stderr)
    if run.returncode or not target.exists():
        raise MeasureError(f"openvaf failed; see {folder / 'openvaf.log'}")
    return target


def model_deck(osdi, params, vddd, points):
    """The model in the accuracy deck's harness, with the same sources and printed currents."""
    card = " ".join(f"{name}={value:.10g}" for name, value in sorted(params.items()))
    lines = ["* cotbias model", f".model cotbias_fit cotbias {card}",
             "vdda VDDA 0 1.8", *(f"vtr{bit} TRIM{bit} 0 0" for bit in range(4)),
             f"vo0 OUT0 0 {OUT_LOW}", f"vo1 OUT1 0 {OUT_HIGH}", f"vo2 OUT2 0 {OUT_LOW}", f"vo3 OUT3 0 {OUT_HIGH}",
             "ndut VDDA 0 TRIM0 TRIM1 TRIM2 TRIM3 OUT0 OUT1 OUT2 OUT3 cotbias_fit",
             ".control", f"pre_osdi {osdi}", "set num_threads=1"]
    lines += accuracy.point_lines(vddd, points) + [".endc", ".end", ""]
    return "\n".join(lines)


def run_model(folder, stem, osdi, params, vddd, points):
    log = run_ngspice(folder, stem, model_deck(osdi, params, vddd, points))
    return accuracy.parse(log, [name for name, *_ in points])


def check_equations(params, currents, points, vddd, tolerance=1e-4):
    """The compiled model must give what model_current computes, or one of the two is wrong."""
    for name, code, temp, vdda in points:
        for output, vout in enumerate((OUT_LOW, OUT_HIGH, OUT_LOW, OUT_HIGH)):
            expected = model_current(params, temp, vdda, code, vout)
            if abs(currents[name][output] / expected - 1) > tolerance:
                raise MeasureError(f"the compiled model gives {currents[name][output]:.6g} A at {name}, "
                                   f"its equations {expected:.6g} A")


def worst_error_pct(model, transistors):
    """Largest |model - transistors| / transistors over points and outputs, in percent."""
    if not transistors or sorted(model) != sorted(transistors):
        raise MeasureError("the model and the transistors were not run at the same points")
    errors = []
    for name in transistors:
        if len(model[name]) != len(transistors[name]):
            raise MeasureError(f"point {name}: output counts differ")
        for mine, theirs in zip(model[name], transistors[name]):
            if not (math.isfinite(mine) and math.isfinite(theirs)) or theirs <= 0:
                raise MeasureError(f"point {name}: a current that is not a positive number")
            errors.append((mine - theirs) / theirs * 100)
    return abs(measure.worst(errors))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdda = float(os.environ.get("SIGNOFF_VDD", str(NOMINAL_VDDA)))
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.8"))
    try:
        # block runs and the fit
        block_points = [(f"temp{index}", temp, vdda) for index, temp in enumerate(TEMPS)]
        block_points += [(f"supply{index}", NOMINAL_TEMP, supply) for index, supply in enumerate(SUPPLIES)]
        log = run_ngspice(folder, "blocks", block_deck(header, netlist, vdda, vddd, block_points))
        values = parse_points(log, [name for name, *_ in block_points], PROBES)
        params = fit({temp: values[f"temp{index}"] for index, temp in enumerate(TEMPS)},
                     {supply: values[f"supply{index}"] for index, supply in enumerate(SUPPLIES)}, vdda)
        params["trim_threshold"] = vddd / 2
        (folder / "model_params.json").write_text(json.dumps(params, indent=1, sort_keys=True) + "\n")
        osdi = compile_model(folder)

        # model against the transistors at the reference code
        points = [(f"temp{index}", accuracy.REFERENCE_CODE, temp, vdda) for index, temp in enumerate(TEMPS)]
        transistors = accuracy.simulate(folder, "transistors", header, netlist, vddd, points)

        # model: the same points, the trim search at 27 C and 1.8 V, and every code over temperature
        search = [(f"code{code}", code, NOMINAL_TEMP, NOMINAL_VDDA) for code in range(16)]
        drift = [(f"drift{code}_{index}", code, temp, NOMINAL_VDDA)
                 for code in range(16) for index, temp in enumerate(TEMPS)]
        model = run_model(folder, "model", osdi, params, vddd, points + search + drift)
        check_equations(params, model, points + search, vddd)

        error = worst_error_pct({name: model[name] for name, *_ in points}, transistors)
        code = measure.best_code({code: sum(model[f"code{code}"]) / 4 for code in range(16)})
        drift_ppm = measure.worst_drift_ppm(TEMPS, [[model[f"drift{code}_{index}"][output]
                                                     for index in range(len(TEMPS))] for output in range(4)])
    except MeasureError as failure:
        raise SystemExit(f"model: {failure}")

    nominal = TEMPS.index(NOMINAL_TEMP)
    print(f"err_pct = {error:.6g}")
    print(f"drift_ppm = {drift_ppm:.6g}")
    print(f"trim_code = {code}")
    print(f"iout_27c_ua = {sum(model[f'temp{nominal}']) / 4 * 1e6:.6g}")
    print(f"r2_over_r1 = {params['r2_0'] / params['r1_0']:.6g}")
    print(f"vg0_v = {params['vg0']:.6g}")
    print(f"offset_ptat_mv = {params['offset_ptat'] * 1e3:.6g}")
    print(f"offset_ctat_mv = {params['offset_ctat'] * 1e3:.6g}")


if __name__ == "__main__":
    main()
