#!/usr/bin/env python3
"""Write cells/erdon_cal.spice from the Yosys gate netlist of erdon_cal.

Reads build/logic/erdon_cal.v (from scripts/synth_cal.tcl) and the kit's
sky130_fd_sc_hd.spice for each cell's pin order, and writes one .subckt of kit-cell
instances. The kit's transistor netlists are not copied: a deck includes the kit file.
The output is deterministic: instances are named after the net they drive and sorted.

usage: gen_cal_spice.py [--netlist V] [--kit SPICE] [--out SPICE]
"""
import argparse
import os
import re
import sys
from collections import Counter

PORTS = ["clk", "rst_n", "all0", "all1", "code0", "code1", "code2", "done", "flag",
         "req_preset", "req_trial0", "req_trial1", "VDD", "VSS"]
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
OUTPUT_PINS = {"X", "Y", "Q"}
CONST = {"1'b1": "VDD", "1'h1": "VDD", "1'b0": "VSS", "1'h0": "VSS"}


def fail(msg):
    sys.exit(f"gen_cal_spice: {msg}")


def kit_pin_order(kit_path, cells):
    """Pin order of each wanted cell, from the kit's .subckt lines."""
    order = {}
    with open(kit_path) as f:
        for line in f:
            if line.lower().startswith(".subckt"):
                words = line.split()
                if words[1] in cells:
                    order[words[1]] = words[2:]
    missing = sorted(set(cells) - set(order))
    if missing:
        fail(f"not in {kit_path}: {', '.join(missing)}")
    return order


def node(expr):
    """SPICE node of a Verilog net expression."""
    expr = expr.strip()
    if expr in CONST:
        return CONST[expr]
    if expr.startswith("\\"):
        expr = expr[1:].strip()
    m = re.fullmatch(r"([A-Za-z_][\w$]*)\s*\[(\d+)\]", expr)
    if m:
        name = f"{m.group(1)}{m.group(2)}" if m.group(1) == "code" else f"{m.group(1)}_{m.group(2)}"
    elif re.fullmatch(r"_(\d+)_", expr):
        name = "n" + expr.strip("_")
    elif re.fullmatch(r"[A-Za-z_][\w$]*", expr):
        name = expr
    else:
        fail(f"net expression not understood: {expr!r}")
    return re.sub(r"[^\w]", "_", name)


def read_netlist(path):
    text = open(path).read()
    mods = re.findall(r"\bmodule\s+(\S+)\s*\(", text)
    if mods != ["erdon_cal"]:
        fail(f"{path}: expected the one module erdon_cal, found {mods}")
    if re.search(r"^\s*assign\b", text, re.M):
        fail(f"{path}: assign statements left (run the synthesis script, which buffers them)")
    body = text.split(");", 1)[1]
    insts = []
    for cell, name, pins in re.findall(
            r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", body, re.M | re.S):
        conn = {p: node(n) for p, n in re.findall(r"\.(\w+)\s*\(([^()]*)\)", pins)}
        insts.append((cell, name, conn))
    other = re.findall(r"^\s*(\\?\S+)\s+\\?\S+\s*\(\s*$", body, re.M)
    other = [c for c in other if not c.startswith("sky130_fd_sc_hd__")]
    if other:
        fail(f"{path}: cells that are not the kit's: {sorted(set(other))}")
    if not insts:
        fail(f"{path}: no cells")
    return insts


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", default=os.path.join(root, "build/logic/erdon_cal.v"))
    ap.add_argument("--kit", default=os.path.join(
        pdk, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    ap.add_argument("--out", default=os.path.join(root, "cells/erdon_cal.spice"))
    args = ap.parse_args()

    insts = read_netlist(args.netlist)
    order = kit_pin_order(args.kit, {c for c, _, _ in insts})

    lines = []
    drivers = Counter()
    loads = Counter()
    for cell, yname, conn in insts:
        outs = [p for p in conn if p in OUTPUT_PINS]
        if len(outs) != 1:
            fail(f"{yname} ({cell}): expected one output pin, found {outs}")
        out = conn[outs[0]]
        drivers[out] += 1
        nodes = []
        for pin in order[cell]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in conn:
                nodes.append(conn[pin])
                if pin not in OUTPUT_PINS:
                    loads[conn[pin]] += 1
            else:
                fail(f"{yname} ({cell}): pin {pin} unconnected")
        extra = set(conn) - set(order[cell])
        if extra:
            fail(f"{yname} ({cell}): pins not in the kit's cell: {sorted(extra)}")
        lines.append((f"X{out}", nodes, cell))

    bad = [n for n, k in drivers.items() if k > 1 or n in ("VDD", "VSS") or
           n in ("clk", "rst_n", "all0", "all1")]
    if bad:
        fail(f"nets driven twice or inputs driven: {sorted(bad)}")
    for p in PORTS[4:12]:
        if drivers[p] != 1:
            fail(f"output {p} has no driver")
    for p in PORTS[:4]:
        if loads[p] == 0:
            fail(f"input {p} drives nothing")
    internal = set(drivers) | set(loads)
    undriven = sorted(n for n in internal if n not in drivers and n not in PORTS)
    if undriven:
        fail(f"undriven nets: {undriven}")

    lines.sort(key=lambda t: t[0])
    count = Counter(c for _, _, c in lines)
    fanout = max(loads[n] for n in loads if n not in ("VDD", "VSS"))
    fan_net = sorted(n for n in loads if loads[n] == fanout and n not in ("VDD", "VSS"))

    out = []
    out.append("* erdon_cal: calibration FSM of the negative-bitline write assist, on sky130_fd_sc_hd.")
    out.append("* Generated by scripts/gen_cal_spice.py from rtl/erdon_cal.sv through Yosys")
    out.append("* (scripts/synth_cal.tcl). Do not edit: change the RTL and run `make cal-netlist`.")
    out.append("*")
    out.append("* The kit's cell netlists are not copied here: a deck includes")
    out.append("* $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice first.")
    out.append("* Every cell is powered from VDD (VPWR, VPB) and VSS (VGND, VNB); constants tie to them.")
    out.append(f"* {len(lines)} cells: " + ", ".join(
        f"{k} {c.replace('sky130_fd_sc_hd__', '')}" for c, k in sorted(count.items())) + ".")
    out.append(f"* Sizes: drive 1 cells throughout; the largest load is {fanout} inputs "
               f"({', '.join(fan_net)}),")
    out.append("* and a 50 ns cycle leaves a half cycle for the control to act on each request.")
    out.append("* Instances are named X<net they drive>.")
    out.append("")
    out.append(".subckt erdon_cal " + " ".join(PORTS))
    for name, nodes, cell in lines:
        out.append(f"{name} {' '.join(nodes)} {cell}")
    out.append(".ends erdon_cal")
    text = "\n".join(out) + "\n"
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    with open(args.out, "w") as f:
        f.write(text)
    print(f"gen_cal_spice: {args.out}: {len(lines)} cells")


if __name__ == "__main__":
    main()
