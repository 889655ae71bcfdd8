#!/usr/bin/env python3
"""Statistics of the accuracy bench's mismatch samples from a signoff sim run, checked against the design targets."""

import argparse
import csv
import dataclasses
import math
import pathlib
import re
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

BENCH = "accuracy"
ROW = "accuracy_trimmed"
DEVIATIONS = ["dev0_pct", "dev1_pct", "dev2_pct", "dev3_pct"]
FIGURES = ["err_pct", "untrimmed_pct", "trim_code", *DEVIATIONS]
END_CODES = (0, 15)
ERR_TARGET = 4.0
SIGMA_TARGET = 0.27
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
FOLDER = re.compile(r"^(.+)_sample_(\d+)$")
CORNER_LINE = re.compile(rf"^{BENCH} (\S+) mismatch: (?:(\d+) of (\d+) runs failed)?")


@dataclasses.dataclass
class Sample:
    corner: str
    name: str
    figures: dict = dataclasses.field(default_factory=dict)
    failure: str = ""


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what}: not a number: {text[:40]}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what}: {text} is not a finite number")
    return value


def read_figures(log):
    """The figures that one run of the bench printed into its command.log."""
    if not log.exists():
        raise MeasureError("no command.log")
    lines = [line for line in log.read_text(errors="replace").split("\n") if line.strip()]
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if not match or match[1] not in FIGURES:
            continue
        value = number(match[2], match[1])
        if figures.get(match[1], value) != value:
            raise MeasureError(f"{match[1]} printed twice with different values")
        figures[match[1]] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        last = lines[-1].strip()[:160] if lines else "empty log"
        raise MeasureError(f"no {', '.join(missing)} ({last})")
    code = figures["trim_code"]
    if code != int(code) or not 0 <= code <= 15:
        raise MeasureError(f"trim_code {code:g} is not a 4-bit code")
    figures["trim_code"] = int(code)
    return figures


def read_values(path):
    """{where: value} of the accuracy row in spec/values.csv, e.g. {"tt sample 70001": 2.46}."""
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path} has no row, where and value columns")
        rows = list(reader)
    values = {}
    for line, row in enumerate(rows, 2):
        if row["row"] == ROW:
            values[row["where"]] = number(row["value"] or "", f"{path}:{line}")
    return values


def read_sim_log(path):
    """{corner: failed runs, total runs} from the corner lines that signoff sim printed (None, None: no failures)."""
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    corners = {}
    for line in path.read_text(errors="replace").split("\n"):
        if match := CORNER_LINE.match(line):
            corners[match[1]] = (int(match[2]), int(match[3])) if match[2] else (None, None)
    if not corners:
        raise MeasureError(f"{path} holds no line of the {BENCH} bench")
    return corners


def sample_folders(bench_folder, corner):
    found = []
    if bench_folder.is_dir():
        for folder in bench_folder.iterdir():
            match = FOLDER.match(folder.name)
            if match and match[1] == corner:
                found.append((int(match[2]), folder))
    return [folder for _, folder in sorted(found)]


def unaccounted(corner, printed, found, samples):
    """Failures that signoff sim reported at a corner beyond those seen in the run folders.

    A run that signoff voids for its own reasons still has its figures in command.log, so the
    count that signoff printed is the one to trust.
    """
    if printed is None:
        return [Sample(corner, f"{corner} signoff", failure="signoff sim printed no line for this corner")]
    failed, total = printed
    if total is not None and total != samples:
        return [Sample(corner, f"{corner} signoff", failure=f"signoff sim ran {total} of {samples} samples")]
    seen = sum(1 for sample in found if sample.failure)
    return [Sample(corner, f"{corner} signoff {index + 1}",
                   failure=f"signoff sim reported {failed} failed runs, {seen} of them seen in the run folders")
            for index in range((failed or 0) - seen)]


def collect(run, log, corners, samples):
    """Every requested sample of every corner, each with its figures or the reason it failed."""
    values = read_values(run / "spec" / "values.csv")
    printed = read_sim_log(log)
    result = []
    for corner in corners:
        folders = sample_folders(run / "spec" / BENCH, corner)
        if len(folders) > samples:
            raise MeasureError(f"{len(folders)} run folders at {corner} for {samples} samples; {run} holds another run")
        found = []
        for folder in folders:
            sample = Sample(corner, folder.name.replace("_sample_", " sample "))
            try:
                sample.figures = read_figures(folder / "command.log")
            except MeasureError as error:
                sample.failure = str(error)
            found.append(sample)

        # signoff leaves the row out of values.csv when any run of it failed
        if any(where.startswith(f"{corner} sample ") for where in values):
            for sample in found:
                if sample.failure:
                    continue
                recorded = values.get(sample.name)
                if recorded is None:
                    sample.failure = "signoff recorded no value for this run"
                elif abs(recorded - sample.figures["err_pct"]) > 1e-5 * max(1.0, abs(recorded)):
                    sample.failure = f"err_pct {sample.figures['err_pct']:g} in the log, {recorded:g} in values.csv"

        for index in range(len(found), samples):
            found.append(Sample(corner, f"{corner} run {index + 1}", failure="no run folder"))

        result += found + unaccounted(corner, printed.get(corner), found, samples)
    return result


def describe(values):
    """Count, mean, sample sigma, worst (largest magnitude, with its sign) and |mean| + 3 sigma."""
    if not values:
        raise MeasureError("no values")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values) if len(values) > 1 else None
    return {"count": len(values), "mean": mean, "sigma": sigma, "worst": measure.worst(values),
            "bound": abs(mean) + 3 * sigma if sigma is not None else None}


def text(value, digits=4):
    return "n/a" if value is None else f"{value:.{digits}g}"


def verdict(value, limit):
    if value is None:
        return "not judged (fewer than two samples)"
    return "met" if value <= limit else "missed"


def summarize(samples, corners, requested):
    """Lines of the summary, rows of the statistics csv, and the failed samples."""
    lines = [f"Monte Carlo of the {BENCH} bench, {requested} samples a corner requested", ""]
    rows, targets = [], []
    for corner in corners:
        mine = [sample for sample in samples if sample.corner == corner]
        good = [sample for sample in mine if not sample.failure]
        lines.append(f"{corner}: {len(good)} samples, {len(mine) - len(good)} failed")
        if not good:
            lines.append("")
            targets.append(f"{corner}: no sample to judge: missed")
            continue

        lines.append(f"  {'figure':<14}{'count':>6}{'mean':>10}{'sigma':>10}{'worst':>10}{'|mean|+3sigma':>15}")
        series = {name: [sample.figures[name] for sample in good] for name in ["err_pct", *DEVIATIONS]}
        series["dev_pooled"] = [value for name in DEVIATIONS for value in series[name]]
        figures = {name: describe(values) for name, values in series.items()}
        for name, figure in figures.items():
            lines.append(f"  {name:<14}{figure['count']:>6}{text(figure['mean']):>10}{text(figure['sigma']):>10}"
                         f"{text(figure['worst']):>10}{text(figure['bound']):>15}")
            rows.append({"corner": corner, "figure": name, **figure})
        untrimmed = describe([sample.figures["untrimmed_pct"] for sample in good])
        rows.append({"corner": corner, "figure": "untrimmed_pct", **untrimmed})
        lines.append(f"  untrimmed_pct mean {text(untrimmed['mean'])}, worst {text(untrimmed['worst'])}")

        codes = {}
        for sample in good:
            codes[sample.figures["trim_code"]] = codes.get(sample.figures["trim_code"], 0) + 1
        ends = sum(codes.get(code, 0) for code in END_CODES)
        lines.append("  trim codes " + ", ".join(f"{code}: {count}" for code, count in sorted(codes.items()))
                     + f"; at code 0 or 15: {ends}")
        worst = max(good, key=lambda sample: sample.figures["err_pct"])
        lines.append(f"  worst err_pct {text(worst.figures['err_pct'])} at {worst.name}")
        lines.append("")

        error = figures["err_pct"]
        sigmas = [(figures[name]["sigma"], name) for name in DEVIATIONS]
        largest = max(sigmas, key=lambda pair: -1 if pair[0] is None else pair[0])
        targets += [
            f"{corner}: worst err_pct {text(error['worst'])} against {ERR_TARGET:g}: "
            f"{verdict(error['worst'], ERR_TARGET)}",
            f"{corner}: err_pct mean + 3 sigma {text(error['bound'])} against {ERR_TARGET:g}: "
            f"{verdict(error['bound'], ERR_TARGET)}",
            f"{corner}: largest output sigma {text(largest[0])} ({largest[1]}, pooled {text(figures['dev_pooled']['sigma'])})"
            f" against {SIGMA_TARGET:g}: {verdict(largest[0], SIGMA_TARGET)}",
            f"{corner}: samples at code 0 or 15: {ends}: {'met' if ends == 0 else 'missed'}"]

    lines += ["Targets", *targets, ""]
    failed = [sample for sample in samples if sample.failure]
    lines.append(f"Failed samples: {len(failed)}")
    lines += [f"{sample.name}: {sample.failure}" for sample in failed]
    return lines, rows, failed


def cell(value):
    if value is None:
        return ""
    return f"{value:.6g}" if isinstance(value, float) else value


def write_csv(path, names, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: cell(row.get(name)) for name in names})


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=pathlib.Path, default=pathlib.Path("build/montecarlo/run"),
                        help="folder given to signoff sim as --out")
    parser.add_argument("--log", type=pathlib.Path, default=pathlib.Path("build/montecarlo/sim.txt"),
                        help="what signoff sim printed")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/montecarlo"))
    args = parser.parse_args(arguments)
    corners = [corner for corner in args.corners.split(",") if corner]
    if not corners or args.samples < 1:
        raise SystemExit("montecarlo: no corners or no samples")

    try:
        samples = collect(args.run, args.log, corners, args.samples)
    except MeasureError as error:
        raise SystemExit(f"montecarlo: {error}")
    lines, rows, failed = summarize(samples, corners, args.samples)

    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "summary.txt").write_text("\n".join(lines) + "\n")
    write_csv(args.out / "summary.csv", ["corner", "figure", "count", "mean", "sigma", "worst", "bound"], rows)
    write_csv(args.out / "samples.csv", ["corner", "sample", "status", *FIGURES, "reason"],
              [{"corner": sample.corner, "sample": sample.name, "status": "failed" if sample.failure else "ok",
                **sample.figures, "reason": sample.failure} for sample in samples])
    print("\n".join(lines))
    if failed:
        print(f"montecarlo: {len(failed)} failed samples, see {args.out / 'summary.txt'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
