import math
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import range as whole_range  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CONFIG = ROOT / "signoff" / "parts" / "range.toml"


def case(name):
    return (CASES / name).read_text()


def run(corner, bench, **figures):
    return {"corner": corner, "bench": bench, "status": 0, "state": "ok", "rows": {}, "problems": [],
            "figures": {f"{bench}.{name}": value for name, value in figures.items()}}


def test_read_run_known_figures():
    result = whole_range.read_run(case("range_stability_known.txt"), "ff_low_85_162", "stability", 0)
    assert result["state"] == "ok"
    assert result["figures"]["stability.pm_ptat_deg"] == pytest.approx(65.076)
    assert result["figures"]["stability.dc_ctat_db"] == pytest.approx(45.901)
    assert len(result["figures"]) == 6
    assert result["rows"] == {"pm_ptat": "met on the schematic", "pm_ctat": "met on the schematic"}


def test_read_run_missed_row_keeps_its_figures():
    result = whole_range.read_run(case("range_ripple_missed.txt"), "ff_low_85_162", "ripple", 1)
    assert result["state"] == "missed"
    assert result["figures"]["ripple.ripple_pct"] == pytest.approx(1.234)
    line = whole_range.result_line(result, "build/range/ff_low_85_162.ripple.txt")
    assert line.startswith("ff_low_85_162 ripple: ripple0_pct=0.17652, ripple1_pct=1.234")
    assert "signoff sim exited 1, missed: supply_ripple missed" in line


def test_read_run_failures():
    failed = whole_range.read_run(case("range_ripple_failed.txt"), "ss_high_m40_162", "ripple", 1)
    assert failed["state"] == "failed" and not failed["figures"]
    assert "exited 1, failed" in whole_range.result_line(failed, "log.txt")

    garbled = whole_range.read_run(case("range_stability_garbled.txt"), "sf_nom_85_198", "stability", 0)
    assert garbled["state"] == "failed"
    assert "pm_ptat_deg = 6x.076" in garbled["problems"] and "pm_ctat_deg = nan" in garbled["problems"]

    # a run that exits non-zero with every row met is a failure, as is one for another corner
    assert whole_range.read_run(case("range_stability_known.txt"), "ff_low_85_162", "stability", 2)["state"] == "failed"
    assert whole_range.read_run(case("range_stability_known.txt"), "tt_low_85_162", "stability", 0)["state"] == "failed"
    assert whole_range.read_run("", "tt_low_85_162", "stability", 0)["state"] == "failed"


@pytest.mark.parametrize("flip", [False, True])
def test_worst_follows_the_row_direction_in_either_order(flip):
    runs = [run("ss_high_m40_162", "stability", pm_ptat_deg=55.0, fc_ptat_khz=90.0),
            run("ff_low_85_162", "stability", pm_ptat_deg=65.0, fc_ptat_khz=140.0),
            run("ss_high_m40_162", "ripple", ripple_pct=0.2),
            run("ff_low_85_162", "ripple", ripple_pct=1.2)]
    if flip:
        runs.reverse()
    lines = "\n".join(whole_range.worst_lines(runs, {"stability.pm_ptat_deg": "min", "ripple.ripple_pct": "max"}))
    assert "worst 55 at ss_high_m40_162 (greatest 65 at ff_low_85_162)" in lines
    assert "worst 1.2 at ff_low_85_162 (least 0.2 at ss_high_m40_162)" in lines
    assert "least 90 at ss_high_m40_162, greatest 140 at ff_low_85_162" in lines


def test_worst_names_corners_without_a_number():
    runs = [run("tt_low_85_162", "ripple", ripple_pct=0.3), run("ff_low_85_162", "ripple", ripple_pct=math.nan)]
    lines = whole_range.worst_lines(runs, {"ripple.ripple_pct": "max"})
    assert lines == ["ripple.ripple_pct  worst 0.3 at tt_low_85_162 (least 0.3 at tt_low_85_162), 1 corners, "
                     "no number at ff_low_85_162"]


def test_corners_of_the_range():
    corners = whole_range.range_corners(CONFIG)
    assert len(corners) == 60 and len(set(corners)) == 60
    assert "fs_low_85_198" in corners and "sf_high_m40_162" in corners
    assert not {"tt", "ss_cold", "ff_hot"} & set(corners)
    assert whole_range.directions(CONFIG)["stability.pm_ptat_deg"] == "min"
    with pytest.raises(whole_range.RangeError):
        whole_range.range_corners(CASES / "range_absent.toml")


def test_summarize_records_every_failed_run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "range"
    out.mkdir()
    shutil.copy(CASES / "range_ripple_missed.txt", out / "ff_low_85_162.ripple.txt")
    (out / "ff_low_85_162.ripple.status").write_text("1\n")
    shutil.copy(CASES / "range_stability_known.txt", out / "ff_low_85_162.stability.txt")
    (out / "ff_low_85_162.stability.status").write_text("0\n")
    shutil.copy(CASES / "range_ripple_failed.txt", out / "ss_high_m40_162.ripple.txt")
    (out / "ss_high_m40_162.ripple.status").write_text("1\n")
    # the stability run at ss_high_m40_162 never finished, so it left no status

    code = whole_range.main(["--summarize", "--out", str(out), "--benches", "ripple stability",
                             "--corners", "ff_low_85_162 ss_high_m40_162"])
    assert code == 1
    results = (out / "results.txt").read_text().split("\n")
    assert len([line for line in results if line]) == 4
    assert results[2].startswith("ss_high_m40_162 ripple: the deck of bench ripple failed")
    assert "signoff sim exited 1, failed" in results[2]
    assert results[3].startswith("ss_high_m40_162 stability: no figures; signoff sim left no exit status, failed: "
                                "the run never finished")
    summary = (out / "summary.txt").read_text()
    assert "4 runs, 1 met every row, 1 missed a row, 2 failed" in summary
    assert "ripple.ripple_pct" in summary and "worst 1.234 at ff_low_85_162" in summary
    assert "row supply_ripple missed at 1 corners: ff_low_85_162" in summary


def test_unknown_corner_is_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit):
        whole_range.main(["--summarize", "--out", str(tmp_path), "--corners", "tt_nom_27_180"])
