import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import selftrim  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_transient(path, final=(1.012e-6, 1.008e-6, 1.010e-6, 1.010e-6), code=9, span_end=0.0,
                    search=(18e-6, 58e-6), drop=()):
    names = ["v(en)", "v(ready)", *selftrim.CURRENTS, "v(xdut.cmp_en)", *selftrim.BITS, "v(span_end)"]
    names = [name for name in names if name not in drop]
    rows = []
    for index in range(901):
        t = index * 1e-7
        values = {"v(en)": 1.8 if t >= 2e-6 else 0.0,
                  "v(ready)": 1.8 if t >= 62e-6 else 0.0,
                  "v(xdut.cmp_en)": 1.8 if search[0] <= t < search[1] else 0.0,
                  "v(span_end)": span_end if t >= 58e-6 else 0.0}
        for output, name in enumerate(selftrim.CURRENTS):
            values[name] = -final[output] if t >= 58e-6 else 0.0
        for bit, name in enumerate(selftrim.BITS):
            values[name] = 1.8 if t >= 58e-6 and code >> bit & 1 else 0.0
        rows.append([t, *(values[name] for name in names)])
    text = " time " + " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.10e}" for v in row) for row in rows) + "\n"
    path.write_text(text)


def dc_search(step=1 / 36, at_code=9, current=1.012e-6):
    """Output currents of every code about one code's current, each code a step apart."""
    return {code: [current * (1 + (code - at_code) * step)] * 4 for code in range(16)}


def test_transient_known_answer(tmp_path):
    write_transient(tmp_path / "selftrim.txt")
    found = selftrim.search_result(tmp_path, 1.8)
    assert found["code"] == 9
    assert found["span_end"] == 0
    assert found["currents"] == pytest.approx([1.012e-6, 1.008e-6, 1.010e-6, 1.010e-6], rel=1e-6)
    assert found["search_us"] == pytest.approx(40.0, abs=0.2)
    assert found["ready_us"] == pytest.approx(60.0, abs=0.2)


def test_transient_search_never_ends_fails(tmp_path):
    write_transient(tmp_path / "selftrim.txt", search=(18e-6, 1.0))
    with pytest.raises(MeasureError):
        selftrim.search_result(tmp_path, 1.8)


def test_transient_missing_column_fails(tmp_path):
    write_transient(tmp_path / "selftrim.txt", drop=("v(trimq2)",))
    with pytest.raises(MeasureError):
        selftrim.search_result(tmp_path, 1.8)


def test_transient_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        selftrim.search_result(tmp_path, 1.8)


def found(code=9, currents=(1.012e-6,) * 4, span_end=0):
    return {"code": code, "span_end": span_end, "currents": list(currents), "search_us": 40.0, "ready_us": 60.0}


def test_figures_known_answer():
    sweep = {"trim_0": [1.03e-6, 0.99e-6, 1.0e-6, 1.0e-6], "drift_0": [1.0e-6] * 4}
    result = selftrim.figures(found(), dc_search(), sweep)
    assert result["code"] == 9
    assert result["nearest_code"] == 9
    assert result["code_distance"] == 0
    assert result["trim_err_pct"] == pytest.approx(1.2, rel=1e-6)
    assert result["err_pct"] == pytest.approx(3.0, rel=1e-6)
    assert result["draw_match_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["span_end_right"] == 1


def test_figures_nearest_below_and_above():
    # 0.4 steps high at code 9: code 9 is nearest; 0.6 steps high: code 8 is
    assert selftrim.figures(found(), dc_search(current=1e-6 * (1 + 0.4 / 36)), {"p": [1e-6] * 4})["code_distance"] == 0
    assert selftrim.figures(found(), dc_search(current=1e-6 * (1 + 0.6 / 36)), {"p": [1e-6] * 4})["code_distance"] == 1
    low = selftrim.figures(found(), dc_search(current=1e-6 * (1 - 0.6 / 36)), {"p": [1e-6] * 4})
    assert low["nearest_code"] == 10


def test_figures_worst_in_either_order():
    for sweep in ({"a": [0.96e-6] * 4, "b": [1.03e-6] * 4}, {"a": [1.03e-6] * 4, "b": [0.96e-6] * 4}):
        assert selftrim.figures(found(), dc_search(), sweep)["err_pct"] == pytest.approx(4.0, rel=1e-6)
    for currents in ((1.024e-6, 1.012e-6, 1.012e-6, 1.012e-6), (1.012e-6, 1.012e-6, 1.012e-6, 1.024e-6)):
        result = selftrim.figures(found(currents=currents), dc_search(), {"p": [1e-6] * 4})
        assert result["draw_match_pct"] == pytest.approx(1.0 / 1.012 * 1.2, rel=1e-3)


def test_figures_span_end_flag():
    assert selftrim.figures(found(code=15, span_end=1), dc_search(), {"p": [1e-6] * 4})["span_end_right"] == 1
    assert selftrim.figures(found(code=15, span_end=0), dc_search(), {"p": [1e-6] * 4})["span_end_right"] == 0
    assert selftrim.figures(found(code=9, span_end=1), dc_search(), {"p": [1e-6] * 4})["span_end_right"] == 0


def test_figures_missing_code_fails():
    search = dc_search()
    del search[4]
    with pytest.raises(MeasureError):
        selftrim.figures(found(), search, {"p": [1e-6] * 4})


def test_figures_empty_sweep_fails():
    with pytest.raises(MeasureError):
        selftrim.figures(found(), dc_search(), {})


def test_transient_deck_takes_the_run_netlist():
    deck = selftrim.transient_deck("/run/header.spice", "/run/cells.spice")
    lines = deck.split("\n")
    assert ".include /run/header.spice" in lines
    assert ".include /run/cells.spice" in lines
    assert not any(line.startswith(".include ../") for line in lines)
    assert any(line.startswith(".subckt cotbias ") for line in lines)
    assert any(line.startswith(".subckt cotbias_analog ") for line in lines)
    assert lines.index(".include /run/header.spice") < lines.index(".temp 27")
