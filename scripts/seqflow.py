#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "seq"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# the false paths from the asynchronous inputs leave these D pins untimed
FIRST_STAGES = ("enable_meta", "core_meta", "cal_meta", "search.cmp_meta")

ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
UNCONSTRAINED = re.compile(r"^Warning: There (?:is|are) (\d+) unconstrained endpoints?\.$")
DERATE = 0.05


class ReportError(Exception):
    pass


# timing report

def slack_table(title, lines):
    if len(lines) < 3 or lines[0].split() != ["Group", "Slack"] or set(lines[1].strip()) != {"-"}:
        raise ReportError(f"'{title}' has no slack table")
    slacks = []
    for line in lines[2:]:
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            slacks.append(float(fields[1]))
        except ValueError:
            raise ReportError(f"'{title}' has an unreadable row: {line.strip()}") from None
    return min(slacks)


def check_unconstrained(lines):
    if not lines:
        return
    header = UNCONSTRAINED.match(lines[0].strip())
    if not header or int(header[1]) != len(lines) - 1:
        raise ReportError("unreadable list of unconstrained endpoints")
    for line in lines[1:]:
        endpoint = line.strip()
        if not re.match(rf"({'|'.join(map(re.escape, FIRST_STAGES))})\W", endpoint):
            raise ReportError(f"unconstrained endpoint {endpoint}")


def parse_timing(text):
    sections = {}
    current = None
    for line in text.splitlines():
        if line.startswith("== "):
            current = line[3:].strip()
            if current in sections:
                raise ReportError(f"section '{current}' appears twice")
            sections[current] = []
        elif line.strip():
            if current is None:
                raise ReportError(f"text before the first section: {line.strip()}")
            sections[current].append(line)

    expected = {"unconstrained"} | {f"{corner} {check}" for corner in CORNERS for check in CHECKS}
    if set(sections) != expected:
        missing = sorted(expected - set(sections))
        extra = sorted(set(sections) - expected)
        raise ReportError(f"timing sections missing {missing}, unexpected {extra}")

    check_unconstrained(sections["unconstrained"])
    worst = {}
    for check in CHECKS:
        worst[check] = min(slack_table(f"{corner} {check}", sections[f"{corner} {check}"]) for corner in CORNERS)
    return worst["setup"], worst["hold"]


def check_derate(sdc):
    for edge, factor in (("early", 1 - DERATE), ("late", 1 + DERATE)):
        pattern = rf"^set_timing_derate -{edge} ([\d.]+)$"
        found = [float(value) for value in re.findall(pattern, sdc, re.MULTILINE)]
        if len(found) != 1 or abs(found[0] - factor) > 1e-6:
            raise ReportError(f"the final constraints lack the {edge} derate of {factor:g}")


# routing and layout reports

def parse_route_log(text):
    router = []
    antenna = []
    for number, line in enumerate(text.splitlines()):
        if match := ROUTER_COUNT.match(line.strip()):
            router.append((number, int(match[1])))
        elif match := ANTENNA_COUNT.match(line.strip()):
            antenna.append((number, int(match[1])))
    if not router:
        raise ReportError("the router log gives no violation count")
    if not antenna or antenna[-1][0] < router[-1][0]:
        raise ReportError("the router log has no antenna check after the last routing pass")
    return router[-1][1], antenna[-1][1]


def parse_router_drc(text):
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise ReportError(f"unreadable router DRC line: {line.strip()}")
    return count


def parse_klayout_drc(text):
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"unreadable KLayout DRC database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError("KLayout DRC database without items")
    return len(items.findall("item"))


def figures(results, reports, logs):
    def read(path):
        if not path.is_file():
            raise ReportError(f"missing {path.name}")
        return path.read_text()

    check_derate(read(results / "6_final.sdc"))
    setup, hold = parse_timing(read(reports / "seqflow_sta.rpt"))
    router, antenna = parse_route_log(read(logs / "5_2_route.log"))
    if parse_router_drc(read(reports / "5_route_drc.rpt")) != router:
        raise ReportError("router DRC report and log disagree")
    klayout = parse_klayout_drc(read(reports / "6_drc.lyrdb"))
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": router + antenna + klayout}


# flow

def run_flow(work, threads):
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # the platform's DRC deck asks for four threads, so a copy with one is run instead
    platform_deck = flow_home / "platforms" / "sky130hd" / "drc" / "sky130hd.lydrc"
    if not platform_deck.is_file():
        raise ReportError(f"no DRC deck at {platform_deck}")
    deck = platform_deck.read_text()
    deck, count = re.subn(r"\bthreads\(\d+\)", "threads(1)", deck)
    if count != 1:
        raise ReportError("the DRC deck's thread setting was not found")
    (work / "drc.lydrc").write_text(deck)

    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={threads}", f"KLAYOUT_DRC_FILE={work / 'drc.lydrc'}"]
    environment = dict(os.environ, SEQ_HOME=str(ROOT))
    steps = (["finish"], ["drc"], ["run", f"RUN_SCRIPT={DESIGN / 'sta.tcl'}", "RUN_LOG_NAME_STEM=seqflow_sta"])
    with open(work / "flow.log", "w") as log:
        for step in steps:
            done = subprocess.run(make + step, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
            if done.returncode:
                raise ReportError(f"flow step '{step[0]}' failed, see {work / 'flow.log'}")


def main():
    parser = argparse.ArgumentParser(description="rtl/seq.sv through the stock flow, sky130hd")
    parser.add_argument("--work", type=pathlib.Path, default=pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/seqflow")))
    parser.add_argument("--threads", type=int, default=2)
    parser.add_argument("--reports-only", action="store_true", help="parse the reports of an earlier run")
    arguments = parser.parse_args()
    work = arguments.work.resolve()
    base = pathlib.Path("sky130hd", "seq", "base")

    start = time.monotonic()
    try:
        if not arguments.reports_only:
            run_flow(work, arguments.threads)
        measured = figures(work / "results" / base, work / "reports" / base, work / "logs" / base)
    except ReportError as error:
        print(f"seqflow: {error}", file=sys.stderr)
        return 1

    if not arguments.reports_only:
        children = os.times()
        cpu = children.children_user + children.children_system
        print(f"seqflow: {time.monotonic() - start:.0f} s, {cpu:.0f} s CPU", file=sys.stderr)
    for name, value in measured.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
