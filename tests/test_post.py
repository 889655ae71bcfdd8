import math
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

SCRIPTS = pathlib.Path(__file__).resolve().parent.parent / "scripts"
CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(SCRIPTS))
import accuracy  # noqa: E402
from measure import MeasureError  # noqa: E402


LINE_NAMES = ["vgp", "vgc", "vgo", "vbn", "vbp", "vcp", "vcn"]
# time constant of each gate and bias line, in us, unequal so that a swapped column shows
LINE_TAUS = [1.0, 0.5, 2.0, 0.25, 1.5, 0.75, 1.25]


def write_bench(path, first="v(en)", step=2e-6, final=(1.01e-6, 0.98e-6, 1.0e-6, 1.0e-6), glitches=()):
    names = [first, "v(ready)", "i(vm0)", "i(vm1)", "i(vm2)", "i(vm3)",
             "v(out0)", "v(out1)", "v(out2)", "v(out3)", *(f"v(xdut.xanalog.{name})" for name in LINE_NAMES)]
    high = 1.8 if first == "v(en)" else 1.0
    rows = []
    for index in range(501):
        t = index * 1e-7
        start = high if t >= step else 0.0
        ready = 1.8 if t >= 17.5e-6 and not any(low <= t < back for low, back in glitches) else 0.0
        # currents settle exponentially from 10 us with a 1 us time constant
        share = 1 - math.exp(-(t - 10e-6) / 1e-6) if t > 10e-6 else 0.0
        currents = [value * share for value in final]
        lines = [1.0 + 0.5 * math.exp(-(t - 6e-6) / (tau * 1e-6)) if t > 6e-6 else 1.5 for tau in LINE_TAUS]
        rows.append([t, start, ready, *currents, 0.3, 1.1, 0.3, 1.1, *lines])
    text = " time " + " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.10e}" for v in row) for row in rows) + "\n"
    path.write_text(text)


def write_wakeup(folder, **options):
    write_bench(folder / "wakeup.txt", **options)


def run_post(folder, bench):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDDD="1.8", SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, str(SCRIPTS / "post.py"), bench], env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_wakeup_known_answer(tmp_path):
    write_wakeup(tmp_path)
    code, figures = run_post(tmp_path, "wakeup")
    assert code == 0
    assert figures["ready_us"] == pytest.approx(15.5, abs=0.01)
    assert figures["iout_err_pct"] == pytest.approx(2.0, rel=1e-3)
    # READY crosses mid-rail at 17.45 us, 7.45 time constants into the settling
    assert figures["settle_err_pct"] == pytest.approx(100 * math.exp(-7.45), rel=0.01)
    assert figures["out1_v"] == pytest.approx(1.1)
    assert figures["ready_falls"] == 0


def test_wakeup_line_settle_times(tmp_path):
    write_wakeup(tmp_path)
    _, figures = run_post(tmp_path, "wakeup")
    for name, tau in zip(LINE_NAMES, LINE_TAUS):
        # last 0.1 us sample more than 2 mV from the final level, from EN at 1.95 us
        outside = math.floor((6 + tau * math.log(0.5 / 2e-3)) * 10) / 10
        assert figures[f"{name}_settle_us"] == pytest.approx(outside - 1.95, abs=1e-6), name


def test_wakeup_counts_ready_falls(tmp_path):
    write_wakeup(tmp_path, glitches=[(20e-6, 20.5e-6), (30e-6, 31e-6)])
    code, figures = run_post(tmp_path, "wakeup")
    assert code == 0
    assert figures["ready_falls"] == 2


def test_wakeup_ready_never_rises(tmp_path):
    write_wakeup(tmp_path, glitches=[(0, 1)])
    code, figures = run_post(tmp_path, "wakeup")
    assert code == 0
    assert math.isnan(figures["ready_us"])
    assert math.isnan(figures["ready_falls"])


def test_rampup_timed_from_the_mark(tmp_path):
    write_bench(tmp_path / "rampup.txt", first="v(mark)", step=6.5e-6)
    code, figures = run_post(tmp_path, "rampup")
    assert code == 0
    # the mark passes 0.5 V at 6.45 us and READY mid-rail at 17.45 us
    assert figures["ready_us"] == pytest.approx(11.0, abs=1e-6)
    assert figures["settle_err_pct"] == pytest.approx(100 * math.exp(-7.45), rel=0.01)
    assert figures["vgp_settle_us"] == pytest.approx(11.5 - 6.45, abs=1e-6)


def test_rampup_without_mark_fails(tmp_path):
    write_bench(tmp_path / "rampup.txt", first="v(vdda)", step=6.5e-6)
    code, _ = run_post(tmp_path, "rampup")
    assert code != 0


def test_rampup_mark_never_steps_fails(tmp_path):
    write_bench(tmp_path / "rampup.txt", first="v(mark)", step=1.0)
    code, _ = run_post(tmp_path, "rampup")
    assert code != 0


@pytest.mark.parametrize("case, falls, ripple", [("ripple_falls_known.txt", 2, 0.3 / 1.0015),
                                                 ("ripple_falls_none.txt", 0, 0.3 / 1.0015)])
def test_ripple_ready_falls(tmp_path, case, falls, ripple):
    shutil.copy(CASES / case, tmp_path / "ripple.txt")
    code, figures = run_post(tmp_path, "ripple")
    assert code == 0
    assert figures["ready_falls"] == falls
    assert figures["ripple_pct"] == pytest.approx(ripple, rel=1e-5)


@pytest.mark.parametrize("case", ["ripple_falls_no_enable.txt", "ripple_falls_garbled.txt"])
def test_ripple_bad_input_fails(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "ripple.txt")
    code, _ = run_post(tmp_path, "ripple")
    assert code != 0


def test_wakeup_worst_in_either_order(tmp_path):
    write_wakeup(tmp_path, final=(0.98e-6, 1.01e-6, 1.0e-6, 1.0e-6))
    _, figures = run_post(tmp_path, "wakeup")
    assert figures["iout_err_pct"] == pytest.approx(2.0, rel=1e-3)


def test_wakeup_missing_file_fails(tmp_path):
    code, _ = run_post(tmp_path, "wakeup")
    assert code != 0


def test_wakeup_garbled_file_fails(tmp_path):
    write_wakeup(tmp_path)
    path = tmp_path / "wakeup.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40][: len(lines[40]) // 2]
    path.write_text("\n".join(lines) + "\n")
    code, _ = run_post(tmp_path, "wakeup")
    assert code != 0


LOG = """noise
point code7
i(vo0) = -9.90e-07
i(vo1) = -9.80e-07
i(vo2) = -1.00e-06
i(vo3) = -9.95e-07
point code8
i(vo0) = -1.02e-06
i(vo1) = -1.03e-06
i(vo2) = -1.01e-06
i(vo3) = -1.04e-06
"""


def test_accuracy_parse_known_log():
    result = accuracy.parse(LOG, ["code7", "code8"])
    assert result["code8"] == pytest.approx([1.02e-6, 1.03e-6, 1.01e-6, 1.04e-6])
    assert accuracy.spread(result) == pytest.approx(4.0)


def test_accuracy_parse_missing_point_fails():
    with pytest.raises(MeasureError):
        accuracy.parse(LOG, ["code7", "code9"])


def test_accuracy_parse_garbled_value_fails():
    with pytest.raises(MeasureError):
        accuracy.parse(LOG.replace("-1.03e-06", "-1.0x3e"), ["code8"])


def test_accuracy_spread_worst_in_either_order():
    assert accuracy.spread({"a": [0.97e-6], "b": [1.02e-6]}) == pytest.approx(3.0)
    assert accuracy.spread({"a": [1.02e-6], "b": [0.97e-6]}) == pytest.approx(3.0)


def write_dip(folder, ready_falls=True, ready_before=True):
    names = ["v(vdda)", "v(ready)", "i(vm0)", "i(vm1)", "i(vm2)", "i(vm3)", "v(xdut.avdd_ok)", "v(xdut.core_ok)"]
    rows = []
    for step in range(801):
        us = step / 10
        t = us * 1e-6
        if us < 30:
            vdda = 1.8
        elif us < 32:
            vdda = 1.8 - 0.75 * (us - 30) / 2
        elif us < 42:
            vdda = 1.05
        elif us < 44:
            vdda = 1.05 + 0.75 * (us - 42) / 2
        else:
            vdda = 1.8
        # outputs fall with the supply to a fifth and recover from 44 us with a 1 us time constant
        if us < 30:
            share = 1.0
        elif us < 32:
            share = 1 - 0.8 * (us - 30) / 2
        elif us < 44:
            share = 0.2
        else:
            share = 1 - 0.8 * math.exp(-(us - 44))
        ready = 1.8 if (us >= 17.5 or not ready_before) and not (ready_falls and 33 <= us < 48) else 0.0
        core_ok = 0.0 if ready_falls and 32.5 <= us < 46 else 1.8
        rows.append([t, vdda, ready, *(share * 1e-6 for _ in range(4)), 1.8, core_ok])
    text = " time " + " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.10e}" for v in row) for row in rows) + "\n"
    (folder / "vdda_dip.txt").write_text(text)


def test_vdda_dip_known_answer(tmp_path):
    write_dip(tmp_path)
    code, figures = run_post(tmp_path, "vdda_dip")
    assert code == 0
    leave, back = 30 + 0.02 / 0.375, 44 - 0.02 / 0.375
    assert figures["vdda_min_v"] == pytest.approx(1.05)
    assert figures["ready_low_us"] == pytest.approx(15.0, abs=1e-3)
    assert figures["avdd_ok_low_us"] == pytest.approx(0.0)
    assert figures["core_ok_low_us"] == pytest.approx(13.5, abs=1e-3)
    assert figures["ready_fall_us"] == pytest.approx(32.95 - leave, abs=1e-3)
    assert figures["ready_back_us"] == pytest.approx(47.95 - back, abs=1e-3)
    # READY is still high at 32.9 us, when the outputs are already down to a fifth
    assert figures["ready_err_pct"] == pytest.approx(80.0, rel=1e-3)
    assert figures["return_err_pct"] == pytest.approx(80 * math.exp(-3.95), rel=0.01)
    assert figures["end_err_pct"] == pytest.approx(0.0, abs=1e-6)


def test_vdda_dip_ready_stays_high(tmp_path):
    write_dip(tmp_path, ready_falls=False)
    code, figures = run_post(tmp_path, "vdda_dip")
    assert code == 0
    assert figures["ready_low_us"] == pytest.approx(0.0)
    assert math.isnan(figures["ready_fall_us"])
    assert math.isnan(figures["ready_back_us"])
    assert figures["ready_err_pct"] == pytest.approx(80.0, rel=1e-3)
    # error at the moment the supply is back within 20 mV
    assert figures["return_err_pct"] == pytest.approx(80.0, rel=1e-3)


def test_vdda_dip_ready_low_before_fails(tmp_path):
    write_dip(tmp_path)
    path = tmp_path / "vdda_dip.txt"
    lines = path.read_text().splitlines()
    header, rows = lines[0], [line.split() for line in lines[1:]]
    for row in rows:
        row[2] = "0"
    path.write_text(header + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    code, _ = run_post(tmp_path, "vdda_dip")
    assert code != 0


def test_vdda_dip_missing_column_fails(tmp_path):
    write_dip(tmp_path)
    path = tmp_path / "vdda_dip.txt"
    path.write_text(path.read_text().replace("v(xdut.core_ok)", "v(xdut.other)"))
    code, _ = run_post(tmp_path, "vdda_dip")
    assert code != 0
