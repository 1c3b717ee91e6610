#!/usr/bin/env python3
"""The replica cell must be the bitcell: same devices, sizes and wiring.

replica_column.spice carries `rep_cell`, the bitcell with its storage nodes brought
out to the detectors (a subcircuit's inner nodes cannot be wired from outside).  This
check compares every device line of `rep_cell` with `bitcell`, after renaming the
ports BL BLB WL Q QB VDD VSS to the bitcell's nets BL BLB WL q qb VDD VSS.
"""
import re
import sys


def devices(path, name, rename):
    text = open(path).read()
    m = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        sys.exit(f"error: no subckt {name} in {path}")
    out = {}
    for line in m.group(2).splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        f = line.split()
        nets = [rename.get(x.lower(), x.lower()) for x in f[1:5]]
        out[f[0].upper()] = (tuple(nets), f[5].lower(), tuple(sorted(x.lower() for x in f[6:])))
    return out


def main():
    cell = devices("cells/bitcell.spice", "bitcell", {})
    rep = devices("cells/replica_column.spice", "rep_cell", {"q": "q", "qb": "qb"})
    if cell != rep:
        for k in sorted(set(cell) | set(rep)):
            if cell.get(k) != rep.get(k):
                print(f"error: {k}: bitcell {cell.get(k)} != rep_cell {rep.get(k)}", file=sys.stderr)
        return 1
    print(f"rep_cell equals bitcell ({len(cell)} devices)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
