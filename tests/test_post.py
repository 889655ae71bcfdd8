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
