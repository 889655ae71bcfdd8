import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "seq"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd")
CELLS = KIT / "spice" / "sky130_fd_sc_hd.spice"
PORTS = ("CLK EN AVDD_OK CORE_OK BIAS_EN STARTUP_EN CLAMP_N READY CAL CMP TRIM0 TRIM1 TRIM2 TRIM3 "
         "CODE0 CODE1 CODE2 CODE3 HALF CMP_EN TRIMQ0 TRIMQ1 TRIMQ2 TRIMQ3 SPAN_END")
TINY_PORTS = "CK A B RN Q S"
RAILS = {"VGND": "VSS", "VNB": "VSS", "VPB": "VDDD", "VPWR": "VDDD"}


def run(command, **options):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, **options)


def convert(netlist, out, top="tiny", ports=TINY_PORTS):
    stubs = out.with_suffix(".cells.v")
    made = run([sys.executable, "scripts/seq_cells.py", str(netlist), "--cells", str(CELLS), "--out", str(stubs)])
    if made.returncode != 0:
        return made
    return run(["yosys", "-q", "-c", "scripts/seq_spice.tcl", "--", str(netlist), str(stubs), str(out), top,
                *ports.split()], timeout=120)


def subcircuit(text):
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0].lower().startswith(".subckt ") and lines[-1].lower().startswith(".ends")
    return lines


def kit_ports():
    text = re.sub(r"\n\+", " ", CELLS.read_text())
    return {fields[1]: fields[2:] for fields in map(str.split, text.splitlines())
            if fields and fields[0].lower() == ".subckt"}


@pytest.fixture(scope="module")
def netlist():
    built = run(["make", "-f", "mk/seq.mk", "seq"], timeout=600)
    assert built.returncode == 0, built.stdout + built.stderr
    return BUILD / "seq.v"


@pytest.fixture(scope="module")
def bench(netlist):
    result = run([sys.executable, "scripts/seqbench.py", "--dir", str(BUILD / "bench")], timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_bench_passes(bench):
    assert re.search(r"^failures = 0$", bench, re.M), bench
    assert re.search(r"^unknown_outputs = 0$", bench, re.M), bench


def test_bench_checks_both_views(bench):
    for view in ("rtl", "gate"):
        checks = re.search(rf"^{view}: (\d+) checks, (\d+) failed$", bench, re.M)
        assert checks and int(checks[1]) > 100 and checks[2] == "0", bench


# a missing simulator, a failed compile and a run with no summary
@pytest.mark.parametrize("tools", [
    {},
    {"iverilog": "#!/bin/sh\nexit 1\n", "vvp": None},
    {"iverilog": None, "vvp": "#!/bin/sh\necho 'VCD info: dumpfile'\n"},
])
def test_broken_bench_gives_no_figure(netlist, tmp_path, tools):
    tools_dir = tmp_path / "bin"
    tools_dir.mkdir()
    for tool, script in tools.items():
        if script is None:
            (tools_dir / tool).symlink_to(shutil.which(tool))
        else:
            (tools_dir / tool).write_text(script)
            (tools_dir / tool).chmod(0o755)
    environment = dict(os.environ, PATH=str(tools_dir))
    result = run([sys.executable, "scripts/seqbench.py", "--dir", str(tmp_path / "bench")],
                 env=environment, timeout=60)
    assert result.returncode != 0
    assert "failures =" not in result.stdout and "unknown_outputs =" not in result.stdout


def test_spice_netlist(netlist):
    lines = subcircuit((BUILD / "seq.spice").read_text())
    assert lines[0].split()[1:] == ["seq", *PORTS.split(), "VDDD", "VSS"]
    assert not any(line.lower().startswith((".include", ".lib")) for line in lines)
    instances = [line for line in lines if line.startswith("X")]
    assert len(instances) == len(re.findall(r"^\s*sky130_fd_sc_hd__\w+ ", netlist.read_text(), re.M))


def test_kit_pin_order(netlist):
    kit = kit_ports()
    for line in subcircuit((BUILD / "seq.spice").read_text()):
        if line.startswith("X"):
            *nodes, cell = line.split()[1:]
            assert len(nodes) == len(kit[cell]), line
            for pin, node in zip(kit[cell], nodes):
                assert RAILS.get(pin, node) == node, line
                assert pin in RAILS or node not in ("VDDD", "VSS"), line


def test_known_answer(tmp_path):
    out = tmp_path / "known.spice"
    result = convert(CASES / "seq_known.v", out)
    assert result.returncode == 0, result.stderr
    assert subcircuit(out.read_text()) == subcircuit((CASES / "seq_known.spice").read_text())


def test_bus_ports_are_renamed(tmp_path):
    out = tmp_path / "bus.spice"
    result = convert(CASES / "seq_bus_known.v", out, ports="CK A0 A1 RN Q0 Q1")
    assert result.returncode == 0, result.stderr
    assert subcircuit(out.read_text()) == subcircuit((CASES / "seq_bus_known.spice").read_text())


@pytest.mark.parametrize("case, ports", [
    ("seq_bus_known", "CK A1 A0 RN Q0 Q1"),
    ("seq_known", "A B CK RN Q S"),
])
def test_port_order_is_enforced(tmp_path, case, ports):
    out = tmp_path / f"{case}.spice"
    result = convert(CASES / f"{case}.v", out, ports=ports)
    assert result.returncode != 0
    assert "differ" in result.stdout + result.stderr
    assert not out.exists()


@pytest.mark.parametrize("case, message", [
    ("seq_garbled.v", "selection is not empty"),
    ("seq_truncated.v", "syntax error"),
    ("seq_unknown_cell.v", "not in the kit"),
    ("seq_foreign_cell.v", "is not part of the design"),
    ("seq_bad_pin.v", "does not have a port named 'Z'"),
    ("seq_missing_pin.v", "unconnected pin"),
    ("seq_tie_cell.v", "selection is not empty"),
    ("seq_joined_ports.v", "jumper"),
])
def test_bad_netlist_fails(tmp_path, case, message):
    out = tmp_path / "bad.spice"
    result = convert(CASES / case, out, ports=re.search(r"module tiny\((.*)\);", (CASES / case).read_text())[1]
                     .replace(",", ""))
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not out.exists()
