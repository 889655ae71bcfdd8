#!/usr/bin/env python3
"""Every trim code over temperature and supply on the fitted model, recorded as CSV."""

import argparse
import csv
import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

CODES = range(16)


def sweep(folder, params, vddd):
    osdi = model.compile_model(folder)
    points = [(f"c{code}_t{index}_s{supply_index}", code, temp, supply)
              for code in CODES for index, temp in enumerate(model.TEMPS)
              for supply_index, supply in enumerate(model.SUPPLIES)]
    currents = model.run_model(folder, "sweep", osdi, params, vddd, points)
    return {(code, temp, supply): currents[name] for name, code, temp, supply in points}


def transfer(grid):
    """One row a code: current at 27 C and 1.8 V, step to the code below, drift and range."""
    nominal = model.SUPPLIES.index(model.NOMINAL_VDDA)
    rows, previous = [], None
    for code in CODES:
        current = sum(grid[code, model.NOMINAL_TEMP, model.NOMINAL_VDDA]) / 4
        outputs = [[grid[code, temp, model.SUPPLIES[nominal]][output] for temp in model.TEMPS] for output in range(4)]
        every = [value for (row_code, _, _), values in grid.items() if row_code == code for value in values]
        rows.append({
            "code": code,
            "iout_ua": current * 1e6,
            "step_pct": "" if previous is None else (current / previous - 1) * 100,
            "drift_ppm": measure.worst_drift_ppm(model.TEMPS, outputs),
            "min_ua": min(every) * 1e6,
            "max_ua": max(every) * 1e6,
        })
        previous = current
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", required=True, help="model_params.json of a model bench run")
    parser.add_argument("--out", required=True)
    parser.add_argument("--vddd", type=float, default=1.8)
    args = parser.parse_args()
    folder = pathlib.Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        params = json.loads(pathlib.Path(args.params).read_text())
        grid = sweep(folder, params, args.vddd)
        rows = transfer(grid)
    except (OSError, ValueError, MeasureError) as failure:
        raise SystemExit(f"model_sweep: {failure}")

    with open(folder / "grid.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "temp_c", "vdda_v", "out0_ua", "out1_ua", "out2_ua", "out3_ua"])
        for (code, temp, supply), values in sorted(grid.items()):
            writer.writerow([code, temp, supply, *(f"{value * 1e6:.6g}" for value in values)])
    with open(folder / "trim.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: value if isinstance(value, (int, str)) else f"{value:.6g}"
                             for key, value in row.items()})
    print(f"wrote {folder / 'trim.csv'} and {folder / 'grid.csv'}")


if __name__ == "__main__":
    main()
