import math
import os
import pathlib
import subprocess
import sys

import pytest

SCRIPTS = pathlib.Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import accuracy  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_wakeup(folder, final=(1.01e-6, 0.98e-6, 1.0e-6, 1.0e-6)):
    names = ["v(en)", "v(ready)", "i(vm0)", "i(vm1)", "i(vm2)", "i(vm3)",
             "v(out0)", "v(out1)", "v(out2)", "v(out3)",
             "v(xdut.xanalog.vgp)", "v(xdut.xanalog.vgc)", "v(xdut.xanalog.vgo)"]
    rows = []
    for step in range(501):
        t = step * 1e-7
        en = 1.8 if t >= 2e-6 else 0.0
        ready = 1.8 if t >= 17.5e-6 else 0.0
        # currents settle exponentially from 10 us with a 1 us time constant
        share = 1 - math.exp(-(t - 10e-6) / 1e-6) if t > 10e-6 else 0.0
        currents = [value * share for value in final]
        line = 1.0 + (0.5 * math.exp(-(t - 6e-6) / 1e-6) if t > 6e-6 else 0.5)
        rows.append([t, en, ready, *currents, 0.3, 1.1, 0.3, 1.1, line, line, line])
    text = " time " + " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.10e}" for v in row) for row in rows) + "\n"
    (folder / "wakeup.txt").write_text(text)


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
