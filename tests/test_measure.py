import cmath
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def ramp(count=101, stop=1e-6):
    times = [stop * index / (count - 1) for index in range(count)]
    return times, list(times)


def test_read_wrdata_known_columns():
    data = measure.read_wrdata(CASES / "wrdata_known.txt", ["v(ready)", "i(vm0)"])
    assert data["time"] == [0.0, 1e-6, 2e-6]
    assert data["i(vm0)"][2] == pytest.approx(1.01e-6)


@pytest.mark.parametrize("name", ["wrdata_short_row.txt", "wrdata_text.txt", "wrdata_empty.txt", "wrdata_absent.txt"])
def test_read_wrdata_rejects_bad_files(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name)


def test_read_wrdata_missing_column():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_known.txt", ["i(vm7)"])


def test_crossing_direction_and_position():
    times, values = ramp()
    assert measure.crossing(times, values, 0.25e-6) == pytest.approx(0.25e-6)
    with pytest.raises(MeasureError):
        measure.crossing(times, values, 0.25e-6, rising=False)


def test_average_of_a_ramp_is_its_midpoint():
    times, values = ramp()
    assert measure.average(times, values, 0.2e-6, 0.6e-6) == pytest.approx(0.4e-6)
    with pytest.raises(MeasureError):
        measure.average(times, values, 0.5e-6, 2e-6)


def test_error_pct_sign_and_scale():
    assert measure.error_pct(1.05e-6) == pytest.approx(5.0)
    assert measure.error_pct(0.9e-6) == pytest.approx(-10.0)
    assert measure.error_pct(-2e-6) == pytest.approx(100.0)


def test_worst_keeps_sign_in_either_order():
    assert measure.worst([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst([2.0, -3.0, 1.0]) == -3.0
    assert measure.worst([4.0, -3.0]) == 4.0
    assert measure.worst([-3.0, 4.0]) == 4.0
    with pytest.raises(MeasureError):
        measure.worst([])


def test_settle_time_finds_last_excursion():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.5, 1.2, 1.001, 1.0]
    assert measure.settle_time(times, values, 1.0, 0.01) == 2.0


def test_peak_to_peak_of_a_known_sine():
    times = [index * 1e-8 for index in range(401)]
    values = [1e-6 * (1 + 0.002 * math.sin(2 * math.pi * 1e6 * t)) for t in times]
    assert measure.peak_to_peak_pct(times, values, 0.0, 4e-6) == pytest.approx(0.4, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.peak_to_peak_pct(times, [0.0] * len(times), 0.0, 4e-6)


def test_middlebrook_recovers_a_known_loop():
    # driver with transconductance x and output resistance ro into a load zl:
    # tv = ro x + ro/zl, ti = zl x + zl/ro, and the loop gain is x (ro || zl)
    x, ro, zl = 1e-5, 2e7, complex(3e5, -4e5)
    tv = ro * x + ro / zl
    ti = zl * x + zl / ro
    expected = x * ro * zl / (ro + zl)
    assert measure.middlebrook(tv, ti) == pytest.approx(expected)
    assert measure.middlebrook(ti, tv) == pytest.approx(expected)


def test_phase_margin_of_one_pole_loop():
    frequencies = [10 ** (1 + index / 50) for index in range(351)]
    gains = [1000 / (1 + 1j * f / 100) for f in frequencies]
    margin, crossover = measure.phase_margin(frequencies, gains)
    assert margin == pytest.approx(90.0, abs=0.5)
    assert crossover == pytest.approx(1e5, rel=0.01)


def test_phase_margin_of_two_pole_loop():
    # poles at 100 Hz and at the crossover give 45 degrees
    frequencies = [10 ** (1 + index / 100) for index in range(601)]
    pole = 1e5
    gains = [1000 * math.sqrt(2) / (1 + 1j * f / 100) / (1 + 1j * f / pole) for f in frequencies]
    margin, _ = measure.phase_margin(frequencies, gains)
    assert margin == pytest.approx(45.0, abs=1.0)


def test_phase_margin_rejects_positive_feedback_and_short_input():
    frequencies = [10.0, 1e6]
    with pytest.raises(MeasureError):
        measure.phase_margin(frequencies, [-100 + 0j, -0.1 + 0j])
    with pytest.raises(MeasureError):
        measure.phase_margin([10.0], [100 + 0j])
    with pytest.raises(MeasureError):
        measure.phase_margin(frequencies, [0.5 + 0j, 0.1 + 0j])


def test_best_code_nearest_either_side():
    assert measure.best_code({7: 0.98e-6, 8: 1.015e-6, 9: 1.04e-6}) == 8
    assert measure.best_code({7: 0.995e-6, 8: 1.015e-6}) == 7
    assert measure.best_code({8: 1.015e-6, 7: 0.995e-6}) == 7
    with pytest.raises(MeasureError):
        measure.best_code({})


def test_falls_after_rise_counts_only_with_enable_high():
    times = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9]
    ready = [0, 1, 1, 0, 1, 1, 0, 0, 1, 0]
    enable = [1, 1, 1, 1, 1, 1, 1, 1, 1, 0]
    assert measure.falls_after_rise(times, ready, 0.5, 0, enable, 0.5) == 2
    assert measure.falls_after_rise(times, ready, 0.5, 3.5, enable, 0.5) == 1


def test_falls_after_rise_without_rise_fails():
    with pytest.raises(MeasureError):
        measure.falls_after_rise([0, 1, 2], [0, 0, 0], 0.5, 0, [1, 1, 1], 0.5)


def test_span_margins_known_answer():
    low, high = measure.span_margins({code: 0.8e-6 + code * 0.03e-6 for code in range(16)})
    assert low == pytest.approx(20.0)
    assert high == pytest.approx(25.0)


def test_span_margins_beyond_an_end():
    low, high = measure.span_margins({0: 1.05e-6, 15: 1.5e-6})
    assert low == pytest.approx(-5.0)
    assert high == pytest.approx(50.0)
    low, high = measure.span_margins({15: 0.98e-6, 0: 0.6e-6})
    assert low == pytest.approx(40.0)
    assert high == pytest.approx(-2.0)


def test_span_margins_bad_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.span_margins({8: 1e-6})
    with pytest.raises(measure.MeasureError):
        measure.span_margins({0: 1.2e-6, 15: 0.9e-6})
