import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

TEMPS = [-40, -10, 27, 55, 85]


def test_spread_known_answer():
    currents = [1.01e-6, 0.98e-6, 0.99e-6, 1.02e-6]
    assert measure.spread_pct(currents) == pytest.approx(4.0)
    assert measure.spread_pct(list(reversed(currents))) == pytest.approx(4.0)


def test_spread_rejects_bad_input():
    for currents in ([], [1e-6], [1e-6, math.nan], [1e-6, "1e-6"], [0.0, 0.0]):
        with pytest.raises(MeasureError):
            measure.spread_pct(currents)


def test_box_drift_of_a_linear_current():
    # 1 uA mean with 100 ppm/C of slope gives 100 ppm/C by the box method
    currents = [1e-6 * (1 + 100e-6 * (temp - 23.4)) for temp in TEMPS]
    assert measure.box_drift_ppm(TEMPS, currents) == pytest.approx(100.0, rel=1e-6)
    falling = [2e-6 - current for current in currents]
    assert measure.box_drift_ppm(TEMPS, falling) == pytest.approx(100.0, rel=1e-3)


def test_box_drift_of_a_curved_current_uses_the_box():
    # a peak in the middle counts as much as the ends
    currents = [0.99e-6, 1.0e-6, 1.01e-6, 1.0e-6, 0.99e-6]
    assert measure.box_drift_ppm(TEMPS, currents) == pytest.approx(0.02 / (0.998 * 125) * 1e6, rel=1e-6)


def test_worst_drift_in_either_order():
    flat = [1e-6] * 5
    sloped = [1e-6 * (1 + 200e-6 * (temp - 23.4)) for temp in TEMPS]
    assert measure.worst_drift_ppm(TEMPS, [flat, sloped]) == pytest.approx(200.0, rel=1e-6)
    assert measure.worst_drift_ppm(TEMPS, [sloped, flat]) == pytest.approx(200.0, rel=1e-6)


@pytest.mark.parametrize("temperatures, currents", [
    (TEMPS, [1e-6] * 4),
    ([27] * 5, [1e-6] * 5),
    (TEMPS, [1e-6, 1e-6, math.inf, 1e-6, 1e-6]),
    (TEMPS, [1e-6, 1e-6, None, 1e-6, 1e-6]),
    ([], []),
])
def test_box_drift_rejects_bad_input(temperatures, currents):
    with pytest.raises(MeasureError):
        measure.box_drift_ppm(temperatures, currents)


def test_worst_drift_needs_outputs():
    with pytest.raises(MeasureError):
        measure.worst_drift_ppm(TEMPS, [])
