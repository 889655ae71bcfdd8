import math
import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import montecarlo  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def run_case(name, tmp_path, corners="tt,ss_cold", samples=4):
    case = CASES / name
    code = montecarlo.main(["--run", str(case / "run"), "--log", str(case / "sim.txt"), "--corners", corners,
                            "--samples", str(samples), "--out", str(tmp_path)])
    return code, (tmp_path / "summary.txt").read_text()


def copy_case(name, tmp_path):
    return pathlib.Path(shutil.copytree(CASES / name, tmp_path / name))


def statistics_rows(tmp_path):
    lines = (tmp_path / "summary.csv").read_text().split("\n")[1:]
    rows = {}
    for line in filter(None, lines):
        corner, figure, *values = line.split(",")
        rows[corner, figure] = [float(value) if value else None for value in values]
    return rows


def test_describe_known_answer_uses_sample_sigma():
    # sigma over n - 1 is 2.160, over n it would be 1.871
    figure = montecarlo.describe([1.0, 2.0, 3.0, 6.0])
    assert figure["mean"] == pytest.approx(3.0)
    assert figure["sigma"] == pytest.approx(math.sqrt(14 / 3))
    assert figure["bound"] == pytest.approx(3.0 + 3 * math.sqrt(14 / 3))
    assert figure["worst"] == 6.0


def test_describe_worst_keeps_sign_in_either_order():
    assert montecarlo.describe([0.3, -0.1, 0.1, -0.5])["worst"] == -0.5
    assert montecarlo.describe([-0.5, 0.1, -0.1, 0.3])["worst"] == -0.5
    assert montecarlo.describe([0.6, -0.5])["worst"] == 0.6
    assert montecarlo.describe([-0.5, 0.6])["worst"] == 0.6
    negative = montecarlo.describe([-1.0, -2.0, -3.0])
    assert negative["mean"] == pytest.approx(-2.0)
    assert negative["bound"] == pytest.approx(2.0 + 3.0)


def test_describe_of_one_value_has_no_sigma_and_of_none_fails():
    assert montecarlo.describe([2.5])["sigma"] is None
    with pytest.raises(MeasureError):
        montecarlo.describe([])


def test_known_run_statistics(tmp_path):
    code, summary = run_case("montecarlo_known", tmp_path, samples=4)
    assert code == 1  # ss_cold holds three of the four samples asked for
    assert "ss_cold run 4: no run folder" in summary

    code, summary = run_case("montecarlo_known", tmp_path / "exact", corners="tt", samples=4)
    assert code == 0
    rows = statistics_rows(tmp_path / "exact")
    assert rows["tt", "err_pct"] == pytest.approx([4, 3.0, math.sqrt(14 / 3), 6.0, 3.0 + 3 * math.sqrt(14 / 3)], rel=1e-5)
    assert rows["tt", "dev0_pct"][:4] == pytest.approx([4, 0.1, math.sqrt(0.14 / 3), 0.3], rel=1e-5)
    assert rows["tt", "dev2_pct"][:4] == pytest.approx([4, -0.05, math.sqrt(0.35 / 3), -0.5], rel=1e-5)
    assert rows["tt", "dev_pooled"][:2] == pytest.approx([16, 0.0], abs=1e-9)
    assert rows["tt", "untrimmed_pct"][1] == pytest.approx(4.0)
    assert rows["tt", "untrimmed_pct"][3] == pytest.approx(7.0)
    assert "trim codes 7: 2, 8: 1, 15: 1; at code 0 or 15: 1" in summary


def test_known_run_worst_sample_in_either_order(tmp_path):
    # the worst error is the last sample at tt and the first at ss_cold
    code, summary = run_case("montecarlo_known", tmp_path / "tt", corners="tt", samples=4)
    assert "worst err_pct 6 at tt sample 70004" in summary
    code, summary = run_case("montecarlo_known", tmp_path / "ss", corners="ss_cold", samples=3)
    assert code == 0
    assert "worst err_pct 3.5 at ss_cold sample 70001" in summary
    rows = statistics_rows(tmp_path / "ss")
    assert rows["ss_cold", "err_pct"][1:3] == pytest.approx([2.0, math.sqrt(1.75)], rel=1e-5)


def test_known_run_targets_are_reported_not_failed(tmp_path):
    code, summary = run_case("montecarlo_known", tmp_path / "tt", corners="tt", samples=4)
    assert code == 0
    assert "tt: worst err_pct 6 against 4: missed" in summary
    assert "tt: err_pct mean + 3 sigma 9.481 against 4: missed" in summary
    assert "tt: largest output sigma 0.3416 (dev2_pct" in summary and "against 0.27: missed" in summary
    assert "tt: samples at code 0 or 15: 1: missed" in summary
    code, summary = run_case("montecarlo_known", tmp_path / "ss", corners="ss_cold", samples=3)
    assert "ss_cold: worst err_pct 3.5 against 4: met" in summary
    assert "ss_cold: err_pct mean + 3 sigma 5.969 against 4: missed" in summary
    assert "ss_cold: samples at code 0 or 15: 0: met" in summary
    assert "against 0.27: met" in summary


def test_failed_samples_are_counted_not_dropped(tmp_path):
    code, summary = run_case("montecarlo_failed", tmp_path, corners="tt", samples=5)
    assert code == 1
    assert "tt: 1 samples, 4 failed" in summary
    assert "Failed samples: 4" in summary
    assert "tt sample 70002: no err_pct" in summary and "ngspice failed in search" in summary
    assert "tt sample 70003: err_pct: not a number: 2.4x6" in summary
    assert "tt sample 70004: no dev3_pct" in summary
    assert "tt run 5: no run folder" in summary
    assert "not judged" in summary
    samples = (tmp_path / "samples.csv").read_text()
    assert samples.count(",failed,") == 4 and samples.count(",ok,") == 1


def test_runs_that_signoff_voided_or_recorded_differently_fail(tmp_path):
    code, summary = run_case("montecarlo_voided", tmp_path, corners="tt,ss_cold", samples=2)
    assert code == 1
    assert "tt signoff 1: signoff sim reported 1 failed runs, 0 of them seen in the run folders" in summary
    assert "ss_cold sample 70002: err_pct 1.5 in the log, 2.5 in values.csv" in summary
    assert "ss_cold: 1 samples, 1 failed" in summary


def test_corner_that_signoff_never_printed_fails(tmp_path):
    code, summary = run_case("montecarlo_known", tmp_path, corners="tt,ff_hot", samples=4)
    assert code == 1
    assert "ff_hot signoff: signoff sim printed no line for this corner" in summary
    assert "ff_hot run 4: no run folder" in summary


@pytest.mark.parametrize("damage", ["no_values", "no_log", "garbled_values", "foreign_log", "too_many"])
def test_missing_or_garbled_inputs_fail(tmp_path, damage):
    case = copy_case("montecarlo_known", tmp_path)
    samples = 4
    if damage == "no_values":
        (case / "run" / "spec" / "values.csv").unlink()
    elif damage == "no_log":
        (case / "sim.txt").unlink()
    elif damage == "garbled_values":
        shutil.copy(CASES / "montecarlo_values_garbled.csv", case / "run" / "spec" / "values.csv")
    elif damage == "foreign_log":
        (case / "sim.txt").write_text("ripple tt: ripple_pct = 0.199903\n")
    else:
        samples = 3
    with pytest.raises(SystemExit):
        montecarlo.main(["--run", str(case / "run"), "--log", str(case / "sim.txt"), "--corners", "tt",
                         "--samples", str(samples), "--out", str(tmp_path / "out")])
    assert not (tmp_path / "out" / "summary.txt").exists()


def test_read_figures_rejects_bad_values(tmp_path):
    log = tmp_path / "command.log"
    good = (CASES / "montecarlo_known" / "run" / "spec" / "accuracy" / "tt_sample_70001" / "command.log").read_text()
    assert montecarlo.read_figures(CASES / "montecarlo_known" / "run" / "spec" / "accuracy" / "tt_sample_70001"
                                   / "command.log")["dev2_pct"] == pytest.approx(0.3)
    for bad in [good.replace("trim_code = 7", "trim_code = 7.5"), good.replace("trim_code = 7", "trim_code = 16"),
                good.replace("err_pct = 1", "err_pct = nan"), good + "err_pct = 1.5\n", ""]:
        log.write_text(bad)
        with pytest.raises(MeasureError):
            montecarlo.read_figures(log)
    with pytest.raises(MeasureError):
        montecarlo.read_figures(tmp_path / "absent.log")
