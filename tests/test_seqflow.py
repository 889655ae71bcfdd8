import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import seqflow  # noqa: E402
from seqflow import ReportError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_timing_known():
    assert seqflow.parse_timing(case("seqflow_sta_known.rpt")) == (797.5037, 0.1601)


def test_timing_swapped():
    assert seqflow.parse_timing(case("seqflow_sta_swapped.rpt")) == (797.5037, 0.1601)


def test_timing_garbled():
    with pytest.raises(ReportError, match="unreadable row"):
        seqflow.parse_timing(case("seqflow_sta_garbled.rpt"))


def test_timing_missing_corner():
    text = case("seqflow_sta_known.rpt").split("== fast hold")[0]
    with pytest.raises(ReportError, match="missing"):
        seqflow.parse_timing(text)


def test_timing_synchroniser_endpoints():
    text = case("seqflow_sta_known.rpt").replace(
        "There are 2 unconstrained endpoints.\n",
        "There are 4 unconstrained endpoints.\n  cal_meta$_DFF_PN0_/D\n  search.cmp_meta$_DFF_PN0_/D\n")
    assert seqflow.parse_timing(text) == (797.5037, 0.1601)


def test_timing_unexpected_unconstrained_endpoint():
    text = case("seqflow_sta_known.rpt").replace("core_meta$_DFF_PN0_/D", "count[0]$_DFFE_PN0P_/D")
    with pytest.raises(ReportError, match="count"):
        seqflow.parse_timing(text)


def test_timing_search_endpoint_outside_synchroniser():
    text = case("seqflow_sta_known.rpt").replace("core_meta$_DFF_PN0_/D", "search.tick[0]$_DFF_PN0_/D")
    with pytest.raises(ReportError, match="tick"):
        seqflow.parse_timing(text)


def test_route_log_known():
    assert seqflow.parse_route_log(case("seqflow_route_known.log")) == (0, 0)


def test_route_log_antenna_before_last_pass():
    with pytest.raises(ReportError, match="antenna"):
        seqflow.parse_route_log(case("seqflow_route_swapped.log"))


def test_router_drc_known():
    assert seqflow.parse_router_drc(case("seqflow_router_drc_known.rpt")) == 2


def test_klayout_drc_known():
    assert seqflow.parse_klayout_drc(case("seqflow_klayout_known.lyrdb")) == 2


def test_klayout_drc_truncated():
    text = case("seqflow_klayout_known.lyrdb")
    with pytest.raises(ReportError):
        seqflow.parse_klayout_drc(text[: len(text) // 2])


def test_derate_known():
    seqflow.check_derate(case("seqflow_final_known.sdc"))


def test_derate_missing():
    text = case("seqflow_final_known.sdc").replace("set_timing_derate -late 1.0500\n", "")
    with pytest.raises(ReportError, match="late"):
        seqflow.check_derate(text)


def run_folder(tmp_path, drc_report):
    results, reports, logs = (tmp_path / name for name in ("results", "reports", "logs"))
    for folder in (results, reports, logs):
        folder.mkdir()
    shutil.copy(CASES / "seqflow_final_known.sdc", results / "6_final.sdc")
    shutil.copy(CASES / "seqflow_sta_known.rpt", reports / "seqflow_sta.rpt")
    shutil.copy(CASES / "seqflow_klayout_known.lyrdb", reports / "6_drc.lyrdb")
    shutil.copy(CASES / "seqflow_route_known.log", logs / "5_2_route.log")
    (reports / "5_route_drc.rpt").write_text(drc_report)
    return results, reports, logs


def test_figures_known(tmp_path):
    figures = seqflow.figures(*run_folder(tmp_path, ""))
    assert figures == {"setup_slack_ns": 797.5037, "hold_slack_ns": 0.1601, "violations": 2}


def test_figures_router_disagrees(tmp_path):
    with pytest.raises(ReportError, match="disagree"):
        seqflow.figures(*run_folder(tmp_path, case("seqflow_router_drc_known.rpt")))


def test_figures_missing_report(tmp_path):
    results, reports, logs = run_folder(tmp_path, "")
    (reports / "6_drc.lyrdb").unlink()
    with pytest.raises(ReportError, match="missing"):
        seqflow.figures(results, reports, logs)


def test_script_prints_nothing_without_reports(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "seqflow.py"), "--reports-only", "--work", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
