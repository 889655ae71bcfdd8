#!/usr/bin/env python3
"""Generate gm/ID tables for the SKY130 core devices in ngspice."""

import argparse
import concurrent.futures
import csv
import os
import pathlib
import re
import subprocess
import tempfile

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.5, 1, 2, 4, 8, 16]),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1, 2, 4, 8, 16]),
    "pfet_01v8": ("p", [0.15, 0.5, 1, 2, 4, 8, 16]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1, 2, 4, 8, 16]),
}
# each process at the temperature where the kit moves it furthest, and the skewed ones also at 27 C,
# which the device comments cite
SWEEPS = [("tt", 27), ("ss", -40), ("ff", 85), ("sf", 27), ("fs", 27),
          ("sf", -40), ("fs", 85), ("sf", 85), ("fs", -40)]
WIDTH = 5.0
VDS = 0.6
GMID_POINTS = [4, 6, 8, 10, 12, 15, 18, 22]
QUANTITIES = ["id", "gm", "gds", "vdsat", "cgg"]


def deck(corner, temp):
    lines = [f"* gm/ID sweep {corner}",
             f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
             f".temp {temp}",
             "vgn gn 0 0", f"vdn dn 0 {VDS}",
             "vgp gp 0 0", f"vdp dp 0 {-VDS}"]
    saves = []
    for device, (kind, lengths) in DEVICES.items():
        for index, length in enumerate(lengths):
            name = f"x{device}_{index}"
            gate, drain = ("gn", "dn") if kind == "n" else ("gp", "dp")
            area, perim = WIDTH * 0.29, 2 * (WIDTH + 0.29)
            lines.append(f"{name} {drain} {gate} 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} "
                         f"ad={area:.4g} as={area:.4g} pd={perim:.4g} ps={perim:.4g}")
            saves += [f"@m.{name}.msky130_fd_pr__{device}[{q}]" for q in QUANTITIES]
    lines += [".option savecurrents=0",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves),
              "dc vgn 0 1.8 0.01 vgp 0 0 1",
              "wrdata n.txt " + " ".join(s for s in saves if "nfet" in s),
              "dc vgp 0 -1.8 -0.01 vgn 0 0 1",
              "wrdata p.txt " + " ".join(s for s in saves if "pfet" in s),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(corner, temp, out):
    with tempfile.TemporaryDirectory() as work:
        pathlib.Path(work, "gmid.sp").write_text(deck(corner, temp))
        run = subprocess.run(["ngspice", "-b", "gmid.sp"], cwd=work, capture_output=True, text=True)
        if run.returncode or "rror" in run.stdout + run.stderr and not pathlib.Path(work, "p.txt").exists():
            raise SystemExit(f"ngspice failed at {corner}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        rows = []
        for kind, sweep_file in (("n", "n.txt"), ("p", "p.txt")):
            text = pathlib.Path(work, sweep_file).read_text().split("\n")
            header, data = text[0].split(), [list(map(float, line.split())) for line in text[1:] if line.strip()]
            for device, (device_kind, lengths) in DEVICES.items():
                if device_kind != kind:
                    continue
                for index, length in enumerate(lengths):
                    columns = {q: header.index(f"@m.x{device}_{index}.msky130_fd_pr__{device}[{q}]") for q in QUANTITIES}
                    for values in data:
                        vgs = abs(values[0])
                        point = {q: abs(values[columns[q]]) for q in QUANTITIES}
                        rows.append([device, corner, temp, length, vgs] + [point[q] for q in QUANTITIES])
    path = out / f"sweep_{corner}_{label(temp)}.csv"
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["device", "corner", "temp", "l_um", "vgs"] + QUANTITIES)
        writer.writerows(rows)
    return path, rows


def label(temp):
    return f"m{-temp}" if temp < 0 else str(temp)


def interpolate(points, target):
    """Value of each column where gm/ID falls through target, on the falling side of the curve."""
    for low, high in zip(points, points[1:]):
        if (low[0] - target) * (high[0] - target) <= 0 and low[0] != high[0]:
            share = (target - low[0]) / (high[0] - low[0])
            return [a + share * (b - a) for a, b in zip(low, high)]
    return None


def table(rows):
    lines = []
    groups = {}
    for device, corner, temp, length, vgs, current, gm, gds, vdsat, cgg in rows:
        if current > 1e-13 and vgs > 0.05:
            groups.setdefault((device, corner, temp, length), []).append((gm / current, vgs, current / WIDTH * 1e6, vdsat, gm / max(gds, 1e-30), gm / (2 * 3.14159 * max(cgg, 1e-30)) / 1e6))
    for (device, corner, temp, length), points in sorted(groups.items()):
        points.sort(key=lambda point: point[1])
        peak = max(range(len(points)), key=lambda i: points[i][0])
        falling = points[peak:]
        for target in GMID_POINTS:
            found = interpolate(falling, target)
            if found:
                gmid, vgs, idw, vdsat, gain, ft = found
                lines.append([device, corner, temp, length, target, f"{vgs:.3f}", f"{idw:.4g}", f"{vdsat:.3f}", f"{gain:.1f}", f"{ft:.3g}"])
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--jobs", type=int, default=5, help="ngspice runs at once")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda item: sweep(*item, out), SWEEPS))
    lines = [line for _, rows in results for line in table(rows)]
    with open(out / "gmid_table.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["device", "corner", "temp_c", "l_um", "gm_id", "vgs", "id_w_ua_um", "vdsat", "gm_gds", "ft_mhz"])
        writer.writerows(lines)
    with open(out / "gmid_table.txt", "w") as stream:
        stream.write(f"gm/ID table, W = {WIDTH} um, |VDS| = {VDS} V, VSB = 0; ID/W in uA/um, fT in MHz\n")
        stream.write("temperature in C; tt at 27, ss at -40, ff at 85, sf and fs at -40, 27 and 85\n")
        stream.write(f"{'device':15} {'corner':6} {'temp':>4} {'L':>5} {'gm/ID':>5} {'VGS':>6} {'ID/W':>9} {'VDSsat':>7} {'gm/gds':>7} {'fT':>8}\n")
        for line in lines:
            stream.write(f"{line[0]:15} {line[1]:6} {line[2]:4} {line[3]:5} {line[4]:5} {line[5]:>6} {line[6]:>9} {line[7]:>7} {line[8]:>7} {line[9]:>8}\n")
    print(f"wrote {out / 'gmid_table.txt'} ({len(lines)} rows)")


if __name__ == "__main__":
    main()
