#!/usr/bin/env python3
"""Write blackbox modules for the kit cells that a gate netlist uses, ports in the kit's SPICE order."""

import argparse
import pathlib
import re
import sys

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("netlist", type=pathlib.Path)
parser.add_argument("--cells", type=pathlib.Path, required=True, help="the kit's SPICE cell library")
parser.add_argument("--out", type=pathlib.Path, required=True)
args = parser.parse_args()

# .subckt lines, continuations joined
text = re.sub(r"\n\+", " ", args.cells.read_text())
kit = {}
for line in text.splitlines():
    if line.lower().startswith(".subckt "):
        name, *ports = line.split()[1:]
        kit[name] = ports

used = sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", args.netlist.read_text())))
missing = [name for name in used if name not in kit]
if missing:
    sys.exit(f"{args.netlist}: {', '.join(missing)} not in the kit")

stubs = [f"(* blackbox *)\nmodule {name}({', '.join(kit[name])});\n  inout {', '.join(kit[name])};\nendmodule\n"
         for name in used]
args.out.write_text("\n".join(stubs))
