import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_deviation_known_answer_and_sign():
    # mean 1 uA: the outputs sit 2% high, 1% low, 3% low and 2% high
    currents = [1.02e-6, 0.99e-6, 0.97e-6, 1.02e-6]
    assert measure.deviation_pct(currents) == pytest.approx([2.0, -1.0, -3.0, 2.0])


def test_deviation_is_against_the_mean_not_the_nominal():
    currents = [2.2e-6, 1.8e-6]
    assert measure.deviation_pct(currents) == pytest.approx([10.0, -10.0])
    assert measure.deviation_pct(list(reversed(currents))) == pytest.approx([-10.0, 10.0])


def test_largest_deviation_in_either_order():
    low_last = measure.deviation_pct([1.01e-6, 1.0e-6, 1.02e-6, 0.97e-6])
    low_first = measure.deviation_pct([0.97e-6, 1.02e-6, 1.0e-6, 1.01e-6])
    assert abs(measure.worst(low_last)) == pytest.approx(3.0)
    assert abs(measure.worst(low_first)) == pytest.approx(3.0)


def test_deviation_rejects_bad_input():
    for currents in ([], [1e-6], [1e-6, math.nan], [1e-6, "1e-6"], [0.0, 0.0], [-1e-6, -1e-6]):
        with pytest.raises(MeasureError):
            measure.deviation_pct(currents)
