#!/usr/bin/env python3
"""Chosen benches at every corner of the whole range, one signoff sim run a folder, with the worst of each figure."""

import argparse
import concurrent.futures
import math
import pathlib
import re
import subprocess
import sys
import tomllib

CONFIG = pathlib.Path("signoff/parts/range.toml")
CORNER_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(low|nom|high)_(m40|85)_(162|198)$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+):")
PAIR = re.compile(r"^([\w.]+)=(\S+)$")


class RangeError(Exception):
    pass


def load(config):
    """Corners and spec rows of a configuration, with those of every file it includes."""
    if not config.exists():
        raise RangeError(f"{config} is missing")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RangeError(f"{config}: {error}") from None
    corners, rows = [], []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = load(pathlib.Path(include))
        corners += more_corners
        rows += more_rows
    return corners + [corner["name"] for corner in data.get("corner", [])], rows + data.get("spec", [])


def range_corners(config):
    """The corners named PROCESS_PASSIVE_TEMP_SUPPLY, leaving out the locked corners that the file also includes."""
    corners, _ = load(config)
    chosen = [corner for corner in corners if CORNER_NAME.match(corner)]
    if not chosen:
        raise RangeError(f"{config} holds no corner named PROCESS_PASSIVE_TEMP_SUPPLY")
    return chosen


def directions(config):
    """{bench.figure: "max" or "min"} from the spec rows; a figure with both bounds is left out."""
    _, rows = load(config)
    found = {}
    for row in rows:
        bounds = [bound for bound in ("max", "min") if bound in row]
        if len(bounds) == 1:
            found.setdefault(row["figure"], set()).add(bounds[0])
    return {figure: bounds.pop() for figure, bounds in found.items() if len(bounds) == 1}


def read_run(text, corner, bench, status):
    """Figures, signoff's row verdicts and the state of one run from what signoff sim printed."""
    figures, rows, problems = {}, {}, []
    lines = [line.strip() for line in text.split("\n") if line.strip()]
    prefix = f"{bench} {corner}:"
    figure_lines = [line for line in lines if line.startswith(prefix)]
    if len(figure_lines) > 1:
        problems.append(f"{len(figure_lines)} figure lines")
    printed = figure_lines[0][len(prefix):].strip() if figure_lines else ""
    for line in figure_lines[:1]:
        for pair in filter(None, (part.strip() for part in line[len(prefix):].split(","))):
            match = PAIR.match(pair)
            if not match:
                problems.append(f"unread figure text: {pair[:80]}")
                continue
            try:
                value = float(match[2])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                problems.append(f"{match[1]} = {match[2]}")
            figures[f"{bench}.{match[1]}"] = value
    for line in lines:
        if match := ROW_LINE.match(line):
            rows[match[1]] = match[2]

    if not figures:
        problems.append("no figures")
    unmet = {name: verdict for name, verdict in rows.items() if not verdict.startswith(("met", "measured"))}
    if problems or (status and not unmet) or any(not verdict.startswith("missed") for verdict in unmet.values()):
        state = "failed"
    elif unmet:
        state = "missed"
    else:
        state = "ok"
    return {"corner": corner, "bench": bench, "status": status, "state": state, "figures": figures, "printed": printed,
            "rows": rows,
            "problems": problems, "last": lines[-1][:200] if lines else "no output"}


def exit_text(status):
    return "signoff sim left no exit status" if status is None else f"signoff sim exited {status}"


def result_line(run, log):
    line = f"{run['corner']} {run['bench']}: {run['printed'] or 'no figures'}"
    if run["status"] != 0 or run["state"] != "ok":
        unmet = [f"{name} {verdict}" for name, verdict in run["rows"].items() if not verdict.startswith(("met", "measured"))]
        details = run["problems"] + unmet or [run["last"]]
        line += f"; {exit_text(run['status'])}, {run['state']}: {'; '.join(details)}; see {log}"
    return line


def worst_lines(runs, bounds):
    """Least and greatest of each figure over the corners, and the worst where a spec row gives its direction."""
    values = {}
    for run in runs:
        for name, value in run["figures"].items():
            values.setdefault(name, []).append((value, run["corner"]))
    lines = []
    width = max((len(name) for name in values), default=10) + 2
    for name in sorted(values):
        numbers = [(value, corner) for value, corner in values[name] if math.isfinite(value)]
        bad = [corner for value, corner in values[name] if not math.isfinite(value)]
        if not numbers:
            lines.append(f"{name:<{width}}no number at {len(bad)} corners")
            continue
        least, greatest = min(numbers), max(numbers)
        if bounds.get(name) == "max":
            text = f"worst {greatest[0]:.5g} at {greatest[1]} (least {least[0]:.5g} at {least[1]})"
        elif bounds.get(name) == "min":
            text = f"worst {least[0]:.5g} at {least[1]} (greatest {greatest[0]:.5g} at {greatest[1]})"
        else:
            text = f"least {least[0]:.5g} at {least[1]}, greatest {greatest[0]:.5g} at {greatest[1]}"
        text += f", {len(numbers)} corners"
        if bad:
            text += f", no number at {', '.join(bad)}"
        lines.append(f"{name:<{width}}{text}")
    return lines


def summary_lines(runs, bounds):
    counts = {state: sum(1 for run in runs if run["state"] == state) for state in ("ok", "missed", "failed")}
    corners = sorted({run["corner"] for run in runs})
    benches = sorted({run["bench"] for run in runs})
    lines = [f"{len(benches)} benches ({' '.join(benches)}) at {len(corners)} corners: {len(runs)} runs, "
             f"{counts['ok']} met every row, {counts['missed']} missed a row, {counts['failed']} failed", ""]
    lines += worst_lines(runs, bounds)
    missed = {}
    for run in runs:
        for name, verdict in run["rows"].items():
            if verdict.startswith("missed"):
                missed.setdefault(name, []).append(run["corner"])
    if missed:
        lines.append("")
        lines += [f"row {name} missed at {len(where)} corners: {' '.join(where)}" for name, where in sorted(missed.items())]
    failed = [run for run in runs if run["state"] == "failed"]
    if failed:
        lines.append("")
        lines += [f"failed: {run['corner']} {run['bench']}, {exit_text(run['status'])}" for run in failed]
    return lines


def simulate(config, corner, bench, out):
    folder = out / f"{corner}.{bench}"
    log = out / f"{corner}.{bench}.txt"
    with log.open("w") as handle:
        status = subprocess.run(["signoff", "sim", str(config), bench, "--corner", corner, "-j", "1", "--out", str(folder)],
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    (out / f"{corner}.{bench}.status").write_text(f"{status}\n")
    return status


def read_status(path):
    if not path.exists():
        return None
    try:
        return int(path.read_text().strip())
    except ValueError:
        return None


def collect(out, corners, benches):
    runs = []
    for corner in corners:
        for bench in benches:
            log = out / f"{corner}.{bench}.txt"
            status = read_status(out / f"{corner}.{bench}.status")
            text = log.read_text(errors="replace") if log.exists() else ""
            run = read_run(text, corner, bench, status)
            if status is None:
                run["state"] = "failed"
                run["problems"].insert(0, "the run never finished")
            runs.append((run, log))
    return runs


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=pathlib.Path, default=CONFIG)
    parser.add_argument("--benches", default="ripple stability")
    parser.add_argument("--corners", default="", help="a subset of the range's corners; all of them when empty")
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/range"))
    parser.add_argument("--summarize", action="store_true", help="read the runs already in --out and run nothing")
    args = parser.parse_args(arguments)

    try:
        every = range_corners(args.config)
        bounds = directions(args.config)
    except RangeError as error:
        raise SystemExit(f"range: {error}")
    corners = args.corners.split() or every
    unknown = [corner for corner in corners if corner not in every]
    benches = args.benches.split()
    if unknown or not benches or args.jobs < 1:
        raise SystemExit(f"range: unknown corners {' '.join(unknown)}" if unknown else "range: no benches or no jobs")

    if not args.summarize:
        args.out.mkdir(parents=True, exist_ok=True)
        for corner in corners:
            for bench in benches:
                for stale in (f"{corner}.{bench}.txt", f"{corner}.{bench}.status"):
                    (args.out / stale).unlink(missing_ok=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(simulate, args.config, corner, bench, args.out) for corner in corners for bench in benches]
            for future in concurrent.futures.as_completed(futures):
                future.result()

    runs = collect(args.out, corners, benches)
    results = [result_line(run, log) for run, log in runs]
    summary = summary_lines([run for run, _ in runs], bounds)
    (args.out / "results.txt").write_text("\n".join(results) + "\n")
    (args.out / "summary.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(results + [""] + summary))
    failed = sum(1 for run, _ in runs if run["state"] == "failed")
    if failed:
        print(f"range: {failed} of {len(runs)} runs failed, see {args.out / 'results.txt'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
