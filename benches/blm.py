#!/usr/bin/env python3
"""blm: one die's bit-line margin (a command bench: one run per corner and sample).

Three ngspice runs share the sign-off tool's header (models, corner, this sample's seed) and
its cell netlist, so they see one die's mismatch:
  A. the replica column calibrates: for code c = 0, 1, ..., the preset (all 8 replica cells to 1
     at code 7 from VSS), trial 0 (write 0 from TAP at code c) and trial 1 (write 1) run with the
     array's write windows; the first c whose three steps pass locks c + 1 (7 and a flag if none
     or only c = 7 passes): the FSM's rule (rtl/erdon_cal.sv), applied by this script.  The
     netlist is the same for every c, so every c sees the same replica cells.
  B. the array writes its critical row (row 15, all 16 columns, so all 16 bits flip) at the
     locked code, both directions: V_low(d) is the highest level of column 15's low bitline
     while the wordline is high after BOOST (plan, write assist).
  C. one array cell's flip point, both directions: benches/flip.sp, a DC sweep of its low
     bitline from VDD down to -VDD/2.
The BLM extractor (python3 -m blm) then reads C's sweeps and B's V_low and prints the figures.
The write windows are the control's (cells/control.spice) with a half-unit taken from the cal
bench's replica wordline window at the corner.  Any failed run or measure exits non-zero.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from gen_bench import held_cells  # noqa: E402  (the column bench's stand-in for unselected cells)
# control half-unit (ns) at each corner: a quarter of the replica wordline window that the cal
# bench measured (rep_wl_ns 2.81, 5.62, 4.09, 1.77, 2.31 ns; cal bench at each corner, 2026-12-24)
HALF_UNIT_NS = {"tt": 0.69, "ss_cold": 1.40, "sf_cold": 1.03, "fs_hot": 0.44, "ff_hot": 0.58}
T = 50.0  # ns, 20 MHz


def windows(u, starts, a, b, active_low=False):
    lo, hi = ("{vdd}", "0") if active_low else ("0", "{vdd}")
    pts = [f"0 {lo}"]
    for s in starts:
        pts.append(f"{s + a * u:.4f}n {lo} {s + a * u + 0.05:.4f}n {hi} "
                   f"{s + b * u:.4f}n {hi} {s + b * u + 0.05:.4f}n {lo}")
    return "PWL(" + " ".join(pts) + ")"


def timing(u, starts, prefix=""):
    """The control's write windows in half-units (cells/control.spice)."""
    return [f"V{prefix}PCHB {prefix}PCHB 0 " + windows(u, starts, 0, 15),
            f"V{prefix}WEN {prefix}WEN 0 " + windows(u, starts, 1, 14),
            f"V{prefix}FOOT {prefix}FOOT 0 " + windows(u, starts, 4, 13, active_low=True),
            f"V{prefix}BOOST {prefix}BOOST 0 " + windows(u, starts, 5, 12),
            f"V{prefix}WL {prefix}WL 0 " + windows(u, starts, 7, 11)]


def run(name, lines, workdir):
    deck = os.path.join(workdir, name + ".sp")
    log = os.path.join(workdir, name + ".log")
    head = [f"* blm bench, {name}", f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}"]
    with open(deck, "w") as f:
        f.write("\n".join(head + lines) + "\n")
    r = subprocess.run(["ngspice", "-b", deck], cwd=workdir, stdout=open(log, "w"),
                       stderr=subprocess.STDOUT)
    text = open(log).read()
    if r.returncode != 0 or re.search(r"^(Error|error)", text, re.M):
        sys.exit(f"error: blm: ngspice {name} failed (exit {r.returncode}); see {log}")
    return text


def figure(text, name, log):
    m = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if not m:
        sys.exit(f"error: blm: no {name} in {log}")
    return float(m[-1])


def replica(c, u, work):
    # preset, then TAPSEL rises and the rail settles on TAP for half a cycle (as the FSM's
    # request gives it), then trial 0 and trial 1 back to back
    p0 = 5.0
    ts = p0 + 16 * u + 2.0
    t0 = ts + T / 2
    t1 = t0 + 16 * u + 3.0
    t_end = t1 + 16 * u + 3.0
    starts = [p0, t0, t1]
    bits = [1 if (c >> i) & 1 else 0 for i in range(3)]
    code = [f"VC{i} C{i} 0 PWL(0 {{vdd}} {ts:.3f}n {{vdd}} {ts + 0.05:.3f}n {{{bits[i]}*vdd}})"
            for i in range(3)]
    L = [f".include {ROOT}/cells/replica_column.spice", "VDD VDD 0 {vdd}"]
    L += timing(u, starts, "R")
    L += [f"VRD RD 0 PWL(0 {{vdd}} {ts:.3f}n {{vdd}} {ts + 0.05:.3f}n 0 "
          f"{t1 - 1:.3f}n 0 {t1 - 0.95:.3f}n {{vdd}})",
          "* TAPSEL rises a half cycle before trial 0, as the FSM's request does",
          f"VTS TAPSEL 0 PWL(0 0 {ts:.3f}n 0 {ts + 0.05:.3f}n {{vdd}})",
          "VDV DIVEN 0 {vdd}"] + code
    L.append("X1 RWL RWEN RD TAPSEL RFOOT RBOOST C0 C1 C2 ALL0 ALL1 RPCHB DIVEN VDD 0 replica_column")
    L.append(".ic " + " ".join(f"v(x1.q{i})=0 v(x1.qb{i})={{vdd}}" for i in range(8)))
    L += [".csparam vddc = {vdd}", ".control", "set num_threads=1", "option method=gear",
          "save v(all0) v(all1)", f"tran 0.1n {t_end:.3f}n",
          "let vh = vddc / 2",
          f"meas tran p1 find v(all1) at={ts - 0.5:.3f}n",
          f"meas tran p0 find v(all0) at={t1 - 0.5:.3f}n",
          f"meas tran p2 find v(all1) at={t_end - 0.5:.3f}n",
          "let preset = p1 gt vh", "let trial0 = p0 gt vh", "let trial1 = p2 gt vh",
          "echo \"preset = $&preset\"", "echo \"trial0 = $&trial0\"", "echo \"trial1 = $&trial1\"",
          ".endc", ".end"]
    text = run(f"replica_c{c}", L, work)
    log = os.path.join(work, f"replica_c{c}.log")
    return all(figure(text, k, log) > 0.5 for k in ("preset", "trial0", "trial1"))


def row_write(code, u, work):
    wl = " ".join(["WLOFF"] * 15 + ["WL"])
    # write 0, then write 1, into row 15 of every column, back to back (a write takes 15 u)
    starts = [2.0, 2.0 + 16 * u + 3.0]
    t_end = starts[1] + 16 * u + 3.0
    bits = [1 if (code >> i) & 1 else 0 for i in range(3)]
    tmid = starts[1] - 1.5
    L = [f".include {ROOT}/cells/column.spice", f".include {ROOT}/cells/column_core.spice",
         "VDD VDD 0 {vdd}", "VWLOFF WLOFF 0 0", "VSAE SAE 0 0",
         f"VD D 0 PWL(0 0 {tmid:.3f}n 0 {tmid + 0.05:.3f}n {{vdd}})",
         "* the 15 other columns as live write paths: precharge, write driver and the row-15 cell;",
         "* their 15 unselected cells as the two access devices of each (the bitcell's own PG sizes)",
         "* with the storage node held, which keeps the bitline's junctions and leakage; the",
         "* unselected cells' own disturb is the nbl bench's.  No sense amplifier: idle in a write,",
         "* its isolation junctions are ~2 fF against ~40 fF of bitline.",
         ".subckt wcol WL BL BLB D WEN PCHB NBL VDD VSS"] + held_cells()
    L += ["XC15 BL BLB WL VDD VSS bitcell",
          "XPC BL BLB PCHB VDD precharge", "XWD D WEN BL BLB NBL VDD VSS write_driver", ".ends wcol"]
    L += timing(u, starts)
    L += [f"VC{i} C{i} 0 {{{bits[i]}*vdd}}" for i in range(3)]
    for k in range(15):
        L.append(f"XCOL{k} WL BL{k} BLB{k} D WEN PCHB NBL VDD 0 wcol")
    L.append(f"XCOL15 {wl} BL15 BLB15 D WEN PCHB SAE NBL Q15 VDD 0 FOOT BOOST C0 C1 C2 column_core")
    for k in range(16):
        L.append(f"XWIRE{k} BL{k} BLB{k} NBL {wl} 0 wireload")
    ic = [f"v(xcol{k}.xc15.q)={{vdd}} v(xcol{k}.xc15.qb)=0" for k in range(15)]
    for r in range(16):               # column 15: row 15 holds 1, the rest a checkerboard
        v = 1 if r == 15 else (r + 15) % 2
        ic.append(f"v(xcol15.xcol.xc{r}.q)={{{v}*vdd}} v(xcol15.xcol.xc{r}.qb)={{{1 - v}*vdd}}")
    for i in range(0, len(ic), 4):
        L.append(".ic " + " ".join(ic[i:i + 4]))
    qs = [f"v(xcol{k}.xc15.q)" for k in range(15)] + ["v(xcol15.xcol.xc15.q)"]
    w0, w1 = (starts[0] + 7 * u, starts[0] + 11 * u), (starts[1] + 7 * u, starts[1] + 11 * u)
    L += [".csparam vddc = {vdd}", ".control", "set num_threads=1", "option method=gear",
          "save v(bl15) v(blb15) v(nbl) " + " ".join(qs), f"tran 0.1n {t_end:.3f}n",
          "let vh = vddc / 2",
          f"meas tran vlow0 max v(bl15) from={w0[0] + 0.1:.4f}n to={w0[1]:.4f}n",
          f"meas tran vlow1 max v(blb15) from={w1[0] + 0.1:.4f}n to={w1[1]:.4f}n",
          "let flips0 = 0", "let flips1 = 0"]
    for i, q in enumerate(qs):
        L += [f"meas tran a{i} find {q} at={tmid:.3f}n", f"meas tran b{i} find {q} at={t_end - 0.5:.3f}n",
              f"let flips0 = flips0 + (a{i} lt vh)", f"let flips1 = flips1 + (b{i} gt vh)"]
    L += ["echo \"vlow0 = $&vlow0\"", "echo \"vlow1 = $&vlow1\"",
          "echo \"row_flips0 = $&flips0\"", "echo \"row_flips1 = $&flips1\"", ".endc", ".end"]
    text = run("row_write", L, work)
    log = os.path.join(work, "row_write.log")
    for d in (0, 1):
        if figure(text, f"row_flips{d}", log) != 16:
            sys.exit(f"error: blm: the row write of direction {d} flipped "
                     f"{figure(text, f'row_flips{d}', log):.0f} of 16 bits; see {log}")
    return text


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work or "SIGNOFF_HEADER" not in os.environ:
        sys.exit("error: blm: run me through the sign-off tool (signoff sim ... blm)")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in HALF_UNIT_NS:
        sys.exit(f"error: blm: no control half-unit known for corner '{corner}'")
    u = HALF_UNIT_NS[corner]
    passed = None
    for c in range(8):
        if replica(c, u, work):
            passed = c
            break
    code = 7 if passed is None or passed == 7 else passed + 1
    flag = 1 if passed is None or passed == 7 else 0
    texts = [row_write(code, u, work)]
    flip = open(os.path.join(ROOT, "benches", "flip.sp")).read().split("\n", 1)[1]
    texts.append(run("flip", [flip], work))
    with open(os.path.join(work, "run.log"), "a") as f:
        f.write("\n".join(texts))
    r = subprocess.run([sys.executable, "-m", "blm", work], cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(r.stdout)
    sys.stderr.write(r.stderr)
    print(f"code = {code}")
    print(f"flag = {flag}")
    return r.returncode


if __name__ == "__main__":
    sys.exit(main())
