import math
import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import model  # noqa: E402
import model_sweep  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SOURCE = pathlib.Path(__file__).resolve().parent.parent / "model" / "cotbias.va"

TRUE = {
    "vg0": 1.16, "vbe0": 0.72, "eta": 3.6, "emission": 1.02, "ie0": model.REFERENCE_EMITTER,
    "emitter_resistance": 64.0, "emitter_resistance_tc": 0.005,
    "r1_0": 50e3, "r1_tc1": 5.1e-4, "r1_tc2": 1.2e-6, "r2_0": 700e3, "r2_tc1": 4.9e-4, "r2_tc2": 1.1e-6,
    "mirror_ratio": 0.994, "mirror_ratio_tc": 2e-5, "ptat_copy": 1.018, "ptat_copy_tc": -7e-5,
    "ctat_copy": 0.97, "ctat_copy_tc": -1e-4, "offset_ptat": 0.6e-3, "offset_ptat_tc": -2e-7,
    "offset_ctat": -6.6e-3, "offset_ctat_tc": -1.6e-5, "dac_base": 30.2, "dac_base_tc": 0.0,
    "dac_units": 39.5, "dac_units_tc": 0.0, "dac_bit0": 1.01, "dac_bit1": 2.0, "dac_bit2": 4.03, "dac_bit3": 7.96, "out_ratio": 0.504, "out_ratio_tc": -1.6e-5,
    "out_slope": -0.016, "out_slope_tc": 3e-5, "out_reference": model.OUT_REFERENCE, "supply_slope": 0.013,
}


def line(params, name, temp):
    return params[name] + params[f"{name}_tc"] * (temp - model.NOMINAL_TEMP)


def resistance(params, name, temp):
    delta = temp - model.NOMINAL_TEMP
    return params[f"{name}_0"] * (1 + params[f"{name}_tc1"] * delta + params[f"{name}_tc2"] * delta ** 2)


def probes(params, temp, vdda):
    """What the block runs would print for a circuit that follows the model exactly."""
    point = {}
    for level, current in enumerate(model.PAIR_CURRENTS):
        point[f"v(e1s_{level})"] = model.vbe_law(params, temp, 7 * current)
        point[f"v(e2_{level})"] = model.vbe_law(params, temp, current)
    vbe1, vbe2 = point["v(e1s_1)"], point["v(e2_1)"]
    ip = (vbe1 - vbe2) / resistance(params, "r1", temp)
    ic = vbe1 / resistance(params, "r2", temp)
    isum = line(params, "ptat_copy", temp) * ip + line(params, "ctat_copy", temp) * ic
    point.update({"v(r1top)": vbe1, "v(r1bot)": vbe2, "v(r2top)": vbe1, "i(vmr1)": ip, "i(vmr2)": -ic,
                  "i(vme1)": 7 * line(params, "mirror_ratio", temp) * ip, "i(vmsum)": isum,
                  "i(vmsump)": line(params, "ptat_copy", temp) * ip, "v(e1h)": vbe1,
                  "v(inp1)": vbe1 + line(params, "offset_ptat", temp),
                  "v(inp2)": vbe1 + line(params, "offset_ctat", temp), "v(vgp)": 0.98, "v(vgc)": 0.98})
    weights = [params[f"dac_bit{bit}"] for bit in range(4)]
    for code in model.TRIM_CODES:
        point[f"i(vmt{code})"] = (params["dac_base"] + model.dac_code(weights, code)) / params["dac_units"] * isum
    ratio = line(params, "out_ratio", temp) * (1 + params["supply_slope"] * (vdda - model.NOMINAL_VDDA))
    slope = line(params, "out_slope", temp)
    for output, vout in enumerate((model.OUT_LOW, model.OUT_HIGH, model.OUT_LOW, model.OUT_HIGH)):
        point[f"i(vo{output})"] = point["i(vmt8)"] * ratio * (1 + slope * (vout - model.OUT_REFERENCE))
    return point


def fitted(params=TRUE):
    temps = {temp: probes(params, temp, model.NOMINAL_VDDA) for temp in model.TEMPS}
    supplies = {supply: probes(params, model.NOMINAL_TEMP, supply) for supply in model.SUPPLIES}
    return model.fit(temps, supplies, model.NOMINAL_VDDA)


def test_fit_returns_the_parameters_of_a_known_circuit():
    result = fitted()
    for name, value in TRUE.items():
        assert result[name] == pytest.approx(value, rel=2e-3, abs=1e-9), name


def test_fit_follows_a_doubled_resistor_and_a_reversed_offset():
    changed = dict(TRUE, r2_0=2 * TRUE["r2_0"], offset_ptat=-TRUE["offset_ptat"])
    result = fitted(changed)
    assert result["r2_0"] == pytest.approx(1.4e6, rel=1e-6)
    assert result["offset_ptat"] == pytest.approx(-0.6e-3, rel=1e-3)


def test_model_current_by_hand_at_27c():
    params = dict(TRUE, emitter_resistance=0.0, mirror_ratio=1.0, ptat_copy=1.0, ctat_copy=1.0, offset_ptat=0.0, offset_ctat=0.0,
                  dac_base=30.0, dac_units=76.0, dac_bit3=8.0, out_ratio=1.0, out_slope=0.0, supply_slope=0.0)
    vt = model.BOLTZMANN * 300.15 / model.CHARGE
    ip = 1.02 * vt * math.log(7) / 50e3
    vbe1 = 0.72 + 1.02 * vt * math.log(7 * ip / 7e-6)
    expected = (ip + vbe1 / 700e3) * 38 / 76
    assert model.model_current(params, 27, 1.8, 8, 0.7) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(1.03e-6, rel=0.02)


def test_model_current_supply_and_output_terms_have_their_signs():
    middle = model.model_current(TRUE, 27, 1.8, 8, 0.7)
    assert model.model_current(TRUE, 27, 1.98, 8, 0.7) == pytest.approx(middle * (1 + 0.013 * 0.18), rel=1e-9)
    assert model.model_current(TRUE, 27, 1.8, 8, 1.1) == pytest.approx(middle * (1 - 0.016 * 0.4), rel=1e-9)
    assert model.model_current(TRUE, 27, 1.8, 9, 0.7) > middle


def test_vbe_fit_known_answer():
    temps, currents, voltages = [], [], []
    for temp in (-40, 0, 27, 85):
        for current in (1e-6, 7e-6, 11e-6):
            temps.append(temp)
            currents.append(current)
            voltages.append(model.vbe_law(TRUE, temp, current))
    result = model.fit_vbe(temps, currents, voltages)
    for name in ("vg0", "vbe0", "eta", "emission", "emitter_resistance", "emitter_resistance_tc"):
        assert result[name] == pytest.approx(TRUE[name], rel=1e-5)


def test_vbe_fit_needs_two_currents():
    temps = [-40, 0, 27, 85]
    with pytest.raises(MeasureError):
        model.fit_vbe(temps, [7e-6] * 4, [model.vbe_law(TRUE, temp, 7e-6) for temp in temps])


def test_resistor_fit_known_answer():
    temps = [-40, 0, 27, 55, 85]
    values = [resistance(TRUE, "r1", temp) for temp in temps]
    assert model.fit_polynomial(temps, values, "r1") == pytest.approx((50e3, 5.1e-4, 1.2e-6), rel=1e-6)


def test_dac_fit_known_answer():
    weights = [1.1, 2.0, 3.9, 8.0]
    ratios = {code: (30 + model.dac_code(weights, code)) / 77 for code in model.TRIM_CODES}
    base, units, fitted_weights = model.fit_dac(ratios)
    assert (base, units) == pytest.approx((30, 77))
    assert fitted_weights == pytest.approx(weights)


def test_dac_fit_rejects_a_falling_bit_and_missing_codes():
    ratios = {code: (30 + code) / 77 for code in model.TRIM_CODES}
    with pytest.raises(MeasureError):
        model.fit_dac({**ratios, 8: 29 / 77, 15: 36 / 77})
    with pytest.raises(MeasureError):
        model.fit_dac({code: ratios[code] for code in (0, 8, 15)})


def test_worst_error_in_either_order():
    transistors = {"a": [1e-6, 1e-6], "b": [1e-6, 1e-6]}
    model_high = {"a": [1.004e-6, 1e-6], "b": [1e-6, 0.99e-6]}
    model_low = {"a": [1e-6, 0.99e-6], "b": [1.004e-6, 1e-6]}
    assert model.worst_error_pct(model_high, transistors) == pytest.approx(1.0)
    assert model.worst_error_pct(model_low, transistors) == pytest.approx(1.0)


def test_worst_error_needs_the_same_points():
    with pytest.raises(MeasureError):
        model.worst_error_pct({"a": [1e-6]}, {"b": [1e-6]})
    with pytest.raises(MeasureError):
        model.worst_error_pct({"a": [1e-6]}, {"a": [0.0]})


def test_compiled_model_must_match_its_equations():
    points = [("a", 8, 27, 1.8)]
    right = [model.model_current(TRUE, 27, 1.8, 8, vout)
             for vout in (model.OUT_LOW, model.OUT_HIGH, model.OUT_LOW, model.OUT_HIGH)]
    model.check_equations(TRUE, {"a": right}, points, 1.8)
    with pytest.raises(MeasureError):
        model.check_equations(TRUE, {"a": [2 * value for value in right]}, points, 1.8)


def test_block_values_reject_a_dead_mirror_and_a_railed_gate():
    point = probes(TRUE, 27, 1.8)
    model.block_values(point)
    with pytest.raises(MeasureError):
        model.block_values({**point, "i(vme1)": 0.05 * point["i(vme1)"]})
    with pytest.raises(MeasureError):
        model.block_values({**point, "v(vgc)": -6e8})


def test_block_values_hold_each_output_to_half_of_itrim():
    point = probes(TRUE, 27, 1.8)
    assert model.block_values(point)["out_low"] == pytest.approx(0.504, rel=0.02)
    # an output that copied the whole of ITRIM, twice its design ratio
    doubled = {**point, **{f"i(vo{output})": 2 * point[f"i(vo{output})"] for output in range(4)}}
    with pytest.raises(MeasureError):
        model.block_values(doubled)


def test_parse_points_known_log():
    text = (CASES / "model_points_known.log").read_text()
    points = model.parse_points(text, ["cold", "hot"], ["v(e1h)", "i(vmr1)"])
    assert points["cold"]["v(e1h)"] == pytest.approx(0.8438642)
    assert points["hot"]["i(vmr1)"] == pytest.approx(-1.191e-6)


@pytest.mark.parametrize("name", ["model_points_garbled.log", "model_points_truncated.log", "model_points_empty.log"])
def test_parse_points_rejects_bad_logs(name):
    with pytest.raises(MeasureError):
        model.parse_points((CASES / name).read_text(), ["cold", "hot"], ["v(e1h)", "i(vmr1)"])


def test_every_fitted_parameter_is_a_model_parameter():
    declared = set(re.findall(r"parameter real (\w+)", SOURCE.read_text()))
    assert set(fitted()) <= declared


def known_grid(slope=1e-4):
    grid = {}
    for code in range(16):
        for temp in model.TEMPS:
            for supply in model.SUPPLIES:
                current = (30 + code) / 77 * 1e-6 * (1 + slope * (temp - 27)) * (1 + 0.01 * (supply - 1.8))
                grid[code, temp, supply] = [current * 1.002, current, current, current * 0.997]
    return grid


def test_trim_transfer_known_answer():
    rows = model_sweep.transfer(known_grid())
    assert rows[8]["iout_ua"] == pytest.approx(38 / 77 * (1.002 + 1 + 1 + 0.997) / 4)
    assert rows[0]["step_pct"] == ""
    assert rows[1]["step_pct"] == pytest.approx(100 / 30)
    mean = sum(1 + 1e-4 * (temp - 27) for temp in model.TEMPS) / len(model.TEMPS)
    assert rows[5]["drift_ppm"] == pytest.approx(1e-4 * 125 / (mean * 125) * 1e6, rel=1e-6)
    assert rows[15]["max_ua"] == pytest.approx(45 / 77 * (1 + 1e-4 * 58) * (1 + 0.01 * 0.18) * 1.002)
    assert rows[15]["min_ua"] == pytest.approx(45 / 77 * (1 - 1e-4 * 67) * (1 - 0.01 * 0.18) * 0.997)


def test_trim_transfer_drift_of_a_falling_curve():
    rising, falling = model_sweep.transfer(known_grid(1e-4)), model_sweep.transfer(known_grid(-1e-4))
    assert falling[3]["drift_ppm"] == pytest.approx(rising[3]["drift_ppm"], rel=0.02)
