import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "seq"
CONVERTER = ROOT / "scripts" / "seq2spice.py"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd")
CELLS = KIT / "spice" / "sky130_fd_sc_hd.spice"
PORTS = "CLK EN AVDD_OK CORE_OK BIAS_EN STARTUP_EN CLAMP_N READY"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


def run(command, **options):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, **options)


def convert(netlist, out, *extra):
    return run([sys.executable, str(CONVERTER), str(netlist), "--out", str(out), "--cells", str(CELLS), *extra])


def bench(name, sources, defines=()):
    image = BUILD / f"seq_tb_{name}.vvp"
    compiled = run(["iverilog", "-g2012", *defines, "-o", str(image), *map(str, sources)])
    assert compiled.returncode == 0, compiled.stderr
    result = run(["vvp", "-n", str(image)], timeout=600)
    lines = result.stdout.strip().splitlines()
    assert lines, result.stderr
    summary = SUMMARY.match(lines[-1])
    assert summary, result.stdout
    assert int(summary[1]) > 0 and int(summary[2]) == 0, result.stdout


@pytest.fixture(scope="module")
def netlist():
    built = run(["make", "-f", "mk/seq.mk", "seq"], timeout=600)
    assert built.returncode == 0, built.stdout + built.stderr
    return BUILD / "seq.v"


def test_rtl_bench():
    BUILD.mkdir(parents=True, exist_ok=True)
    bench("rtl", [ROOT / "tests" / "seq_tb.sv", ROOT / "rtl" / "seq.sv"])


def test_gate_bench(netlist):
    models = [KIT / "verilog" / "primitives.v", KIT / "verilog" / "sky130_fd_sc_hd.v"]
    bench("gate", [*models, netlist, ROOT / "tests" / "seq_tb.sv"], ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])


def test_spice_netlist(netlist):
    lines = (BUILD / "seq.spice").read_text().splitlines()
    assert lines[0].startswith("*")
    assert lines[1] == f".subckt seq {PORTS} VDDD VSS"
    assert lines[-1] == ".ends"
    assert not any(line.lower().startswith((".include", ".lib")) for line in lines)
    assert sum(line.startswith("X") for line in lines) == len(re.findall(r"^\s*sky130_fd_sc_hd__\w+ ", netlist.read_text(), re.M))


def test_known_answer(tmp_path):
    out = tmp_path / "known.spice"
    result = convert(CASES / "seq_known.v", out)
    assert result.returncode == 0, result.stderr
    expected = (CASES / "seq_known.spice").read_text().splitlines()
    # the title names the source path, which differs
    assert out.read_text().splitlines()[1:] == expected[1:]


def test_port_order_is_enforced(tmp_path):
    result = convert(CASES / "seq_known.v", tmp_path / "known.spice", "--ports", "A B CK RN Q S")
    assert result.returncode != 0
    assert "differ" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("seq_garbled.v", "cannot read"),
    ("seq_truncated.v", "line 4: unexpected ';'"),
    ("seq_unknown_cell.v", "not in the kit"),
    ("seq_bad_pin.v", "has no pin Z"),
    ("seq_missing_pin.v", "pin B of _0_"),
    ("seq_constant.v", "tie cell"),
])
def test_bad_netlist_fails(tmp_path, case, message):
    out = tmp_path / "bad.spice"
    result = convert(CASES / case, out)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()
