#!/usr/bin/env python3
"""Lint of the hand-written netlists: SPICE names are case-blind, so a net written `wlen` inside
a subcircuit whose port is `WLEN` is that port.  Twice such a slip shorted an inner node to a
port (nbl_bank's c2 to C2, row_decoder's wlen to WLEN; design notes).  This check fails on any
net inside a subcircuit that equals one of its ports except in case."""
import glob
import sys


def main():
    bad = 0
    for path in sorted(glob.glob("cells/*.spice")):
        sub, ports = None, {}
        lines = open(path).read().splitlines()
        merged = []
        for ln in lines:
            if ln.startswith("+") and merged:
                merged[-1] += " " + ln[1:]
            else:
                merged.append(ln)
        for ln in merged:
            f = ln.split()
            if not f or f[0].startswith("*"):
                continue
            if f[0].lower() == ".subckt":
                sub = f[1]
                ports = {p.lower(): p for p in f[2:] if "=" not in p}
                continue
            if f[0].lower() == ".ends":
                sub = None
                continue
            if sub is None or not f[0][0].isalpha() or f[0][0] in ".":
                continue
            nets = [x for x in f[1:] if "=" not in x]
            if f[0][0] in "Xx":
                nets = nets[:-1]          # the last word is the subcircuit's name
            for net in nets:
                p = ports.get(net.lower())
                if p is not None and p != net:
                    print(f"error: {path}: {sub}: net '{net}' is port '{p}' (SPICE is case-blind)",
                          file=sys.stderr)
                    bad += 1
    if not bad:
        print("check_nets: no net shadows a port in another case")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
