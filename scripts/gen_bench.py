#!/usr/bin/env python3
"""Writes the pattern benches of ERDON (benches/macro.sp, benches/column.sp).

Both are plain ngspice decks; this script only unrolls their stimulus and their
checks, which are too long to write by hand.  Run `python3 scripts/gen_bench.py`
after changing it; the decks say that they are generated.

Pattern (second review, case 1: every address must be proved distinct):
  1. write the checkerboard P_r into every row r = 0..15 (P_r bit b = (r + b) % 2);
  2. ascending:  for r = 0..15 read r (expect P_r), write r with !P_r;
  3. descending: for r = 15..0 read r (expect !P_r), write r with P_r;
  4. read every row r = 0..15 (expect P_r).
A decoder that aliases two rows, or opens two at once, fails step 2 or 3.
Rows alternate the checkerboard phase, so every read toggles every Q: read access
is timed on every bit of every read, in both directions.
Calibration runs first, from RST_N release, on the transistors; the pattern
starts at a fixed cycle, and the deck checks that CAL_DONE was high a cycle before
(the control takes accesses from the cycle after lock).
"""
import argparse
import os
import re
import sys

T = 50e-9          # 20 MHz
T0 = 20e-9         # first CLK rising edge
TR = 0.1e-9        # input edge time
SETUP = 20e-9      # inputs change this long before the edge
# Cycle at which the pattern starts.  The control takes accesses from the cycle after CAL_DONE
# rises, so a pattern can start at the calibration's count (whole cycles from RST_N's release,
# in cycle 1) plus 3; each deck checks CAL_DONE a cycle before its start and fails loudly if it
# is low.  A further code costs the calibration 3 cycles (27 at most, design notes).
MACRO_START = 16   # tt locks in 6 cycles, tt at 1.0 V in 9 (code 2): 4 to spare at 1.0 V
READ_START = 12    # the read access and duty decks run at ss_cold alone, which locks in 6
                   # cycles (7 counted at 60 % duty, where CAL_DONE follows CLK's later fall)
COL_START = 20     # fs_hot at 1.14 V locks in 14 cycles, every other corner in 6 (CI-6): a
                   # code to spare at fs_hot, 11 cycles elsewhere
# Transient settings of the macro-sized decks: gear integration with KLU, reltol 1e-3 and a
# 0.25 ns ceiling on the step.  A 2 ns ceiling was checked on the first cut's calibration at tt
# (same code and cycles as trapezoidal integration with 0.1 ns; design notes), but the reworked
# read path has about a gate delay between PCHB, the wordline and SAE, and with 2 ns the column
# deck read 12 bits wrong at ss_cold, with 0.25 ns none (design notes of the control).
# Device bypass (a device whose terminal voltages moved less than the tolerances keeps its last
# evaluation) halves the transient's CPU: macro at tt 31 -> 15 min, column at ss_cold 16 -> 9 min.
# The macro's figures matched its run without bypass to the printed digits; the column's fell
# within the spread of two runs without it (design notes, failure 16).
# reltol is ngspice's default 1e-3: at 3e-3 the 0.25 ns steps crossed the sense latch's
# regeneration in one step and the ff_hot column read row 15 inverted in every column with a
# 190 mV split at the latch (design notes of the control, failure 10).
# Most steps sit at the ceiling (77 % of them in the column deck at ss_cold), and the figures
# follow it: a cut of the column deck at ss_cold read access 9.92, 9.70, 9.51 and 9.39 ns at
# 0.5, 0.25, 0.125 and 0.0625 ns, and 9.39 ns with trtol 1 (the truncation error held, the
# ceiling 0.25 or 1 ns, about 1.6 times the CPU).  The ceiling stays at 0.25 ns, where every
# figure of the sign-off was taken.
SIM_OPTIONS = ["option method=gear", "option klu", "option reltol=1e-3", "option bypass=1"]
TMAX = "0.25n"


def column_pattern():
    """The column bench's pattern: checkerboard into every row, read every row, the inverse
    into every row, read every row (each read checks column 15, and row 15 in every column)."""
    P = [[(r + b) % 2 for b in range(16)] for r in range(16)]
    inv = lambda v: [1 - x for x in v]
    ops = [(1, 1, r, P[r], None) for r in range(16)]
    ops += [(1, 0, r, [0] * 16, P[r]) for r in range(16)]
    ops += [(1, 1, r, inv(P[r]), None) for r in range(16)]
    ops += [(1, 0, r, [0] * 16, inv(P[r])) for r in range(16)]
    return ops


def pattern():
    """List of (en, we, row, data bits, expected bits or None)."""
    P = [[(r + b) % 2 for b in range(16)] for r in range(16)]
    inv = lambda v: [1 - x for x in v]
    ops = []
    for r in range(16):
        ops.append((1, 1, r, P[r], None))
    for r in range(16):
        ops.append((1, 0, r, [0] * 16, P[r]))
        ops.append((1, 1, r, inv(P[r]), None))
    for r in reversed(range(16)):
        ops.append((1, 0, r, [0] * 16, inv(P[r])))
        ops.append((1, 1, r, P[r], None))
    for r in range(16):
        ops.append((1, 0, r, [0] * 16, P[r]))
    return ops


def ns(t):
    """A time in ns with ps resolution, so no two PWL points coincide."""
    return f"{t * 1e9:.3f}n"


def pwl(name, node, events, t_end):
    """events: list of (time, level 0/1) in time order; first at t=0."""
    pts = []
    last = None
    for t, v in events:
        if last is None:
            pts.append(f"0 {{{v}*vdd}}")
        elif v != last:
            pts.append(f"{ns(t)} {{{last}*vdd}} {ns(t + TR)} {{{v}*vdd}}")
        last = v
    body = " ".join(pts)
    return f"V{name} {node} 0 PWL({body})"


def edge(k):
    return T0 + k * T


def stimulus(sched, ncyc, t_end, rst):
    """Sources for CLK, RST_N (events rst) and the inputs of the scheduled accesses, each input
    set SETUP before its CLK edge.  CLK's high phase is the deck's parameter duty (0.5 unless
    `at` sets it).  Each source drives its pin through a kit buffer (review R4): the pins see
    a standard cell's edges and drive strength, not an ideal source's."""
    ck = []
    for k in range(ncyc + 1):
        fall = f"{edge(k) * 1e9:.3f}e-9+{T * 1e9:g}e-9*duty"
        ck.append(f"{ns(edge(k))} 0 {ns(edge(k) + TR)} {{vdd}} {{{fall}}} {{vdd}} "
                  f"{{{fall}+{TR * 1e9:g}e-9}} 0")
    L = ["VCLK CLK_SRC 0 PWL(0 0 " + " ".join(ck) + ")", pwl("RST", "RST_N_SRC", rst, t_end)]

    def sig(fn):
        ev = [(0, 0)]
        for k in range(ncyc):
            op = sched.get(k)
            ev.append((edge(k) - SETUP, fn(op) if op else 0))
        return ev
    L.append(pwl("EN", "EN_SRC", sig(lambda o: o[0]), t_end))
    L.append(pwl("WE", "WE_SRC", sig(lambda o: o[1]), t_end))
    for i in range(4):
        L.append(pwl(f"A{i}", f"A{i}_SRC", sig(lambda o, i=i: (o[2] >> i) & 1), t_end))
    for b in range(16):
        L.append(pwl(f"D{b}", f"D{b}_SRC", sig(lambda o, b=b: o[3][b] if o[1] else 0), t_end))
    # pin drivers: buf_2, and for CLK a clock buffer as a clock tree's last stage would be: it
    # drives about fifty flops (the control's, the FSM's clock gate and the Q loads'); a clkbuf_4
    # gave a 1.4 ns edge at ss_cold that slowed every flop of the control by about 1.5 ns
    # The drivers and the Q flops are the bench's, not the macro's: they run from their own
    # supply VDDX, so power_uw (VDD's current) is the macro's alone.
    L.append("VDDX VDDX 0 {vdd}")
    L.append("XBCLK CLK_SRC 0 0 VDDX VDDX CLK sky130_fd_sc_hd__clkbuf_16")
    for p in ["RST_N", "EN", "WE"] + [f"A{i}" for i in range(4)] + [f"D{b}" for b in range(16)]:
        L.append(f"XB{p} {p}_SRC 0 0 VDDX VDDX {p} sky130_fd_sc_hd__buf_2")
    return L


def q_loads(outs=None):
    """Each Q drives a kit flip-flop's D, clocked by CLK, and 20 fF of wire (review R4).  outs:
    [(node, n)] for outputs that stand for n columns each: n flip-flops and n times the wire."""
    L = []
    for q, n in outs or [(f"Q{b}", 1) for b in range(16)]:
        for i in range(n):
            f = q[1:] if n == 1 else f"{q[1:]}_{i}"
            L.append(f"XQF{f} CLK {q} 0 0 VDDX VDDX QF{f} sky130_fd_sc_hd__dfxtp_1")
        L.append(f"CQ{q[1:]} {q} 0 {20 * n}f")
    return L


def wave_lines(windows, nodes):
    """wrdata of nodes [(name, vector)] over each window [(file, from, to)] into the run folder.
    wrdata writes whole vectors, so each window's slice is copied into a plot of its own."""
    L = ["* waveforms for the datasheet (make plots): " + " ".join(n for n, _ in nodes),
         "set wr_singlescale", "set wr_vecnames", "set wv_plot = $curplot"]
    for f, t0, t1 in windows:
        L.append(f"let wv_i = floor(mean(time lt {t0:.6g}) * length(time) + 0.5)")
        L.append(f"let wv_j = floor(mean(time le {t1:.6g}) * length(time) + 0.5) - 1")
        L.append("let wv_t = time[wv_i,wv_j]")
        L += [f"let wv_{n} = {v}[wv_i,wv_j]" for n, v in nodes]
        L.append("setplot new")
        L.append("let time_s = {$wv_plot}.wv_t")
        L += [f"let {n} = {{$wv_plot}}.wv_{n}" for n, _ in nodes]
        L.append("setscale time_s")
        L.append(f"wrdata {f} " + " ".join(n for n, _ in nodes))
        L.append("setplot $wv_plot")
    return L


def write_deck(path, title, header, dut_lines, q_nodes, probe_lines, extra_meas, k_start,
               extra_lines=(), write_meas=None, ops=None, power_span=(16, 80), rail_rows=(),
               tmax=TMAX, waves=(), q_out=None, write_init=(), options=SIM_OPTIONS):
    K_START = k_start
    ops = ops or pattern()
    ncyc = K_START + len(ops)
    t_end = edge(ncyc) + 5e-9
    t_rel = edge(1) + 35e-9
    sched = {K_START + i: op for i, op in enumerate(ops)}
    L = [f"* {title}", "* GENERATED by scripts/gen_bench.py; edit that script, not this file."]
    L += header
    L.append(".param duty=0.5")
    L.append("VDD VDD 0 {vdd}")
    L += stimulus(sched, ncyc, t_end, [(0, 0), (t_rel, 1)])
    L += dut_lines
    L += list(extra_lines)
    L += q_loads(q_out)
    L.append(".csparam vddc = {vdd}")
    L.append(".control")
    L.append("set num_threads=1")
    qsave = [q.lower() for q, _ in q_out] if q_out else [f"q{b}" for b in range(16)]
    L.append("save " + " ".join(["v(clk)", "v(rst_n)", "v(cal_done)", "v(cal_flag)",
                                  "v(code0)", "v(code1)", "v(code2)", "vdd#branch"]
                                 + [f"v({q})" for q in qsave] + probe_lines))
    L += options
    L.append(f"tran {tmax} {ns(t_end)}")
    L.append("let vh = vddc / 2")
    # calibration
    t_start = edge(K_START)
    L.append("let tdone = -1")
    L.append(f"meas tran tdone when v(cal_done)=$&vh rise=1 from={ns(t_rel)}")
    L.append(f"meas tran donest find v(cal_done) at={ns(t_start - T - 1e-9)}")
    L.append(f"meas tran cflag find v(cal_flag) at={ns(t_start - 1e-9)}")
    for i in range(3):
        L.append(f"meas tran cc{i} find v(code{i}) at={ns(t_start - 1e-9)}")
    L.append("if tdone lt 0")
    L.append("  echo \"error: calibration never locked\"")
    L.append("  let calcyc = -1")
    L.append("else")
    L.append(f"  let calcyc = ceil((tdone - {t_rel:.9e}) / {T:.4g})")
    L.append("end")
    L.append("let calcode = (cc0 gt vh) + 2 * (cc1 gt vh) + 4 * (cc2 gt vh)")
    # reads
    L.append("let errors = 0")
    L.append("let accmax = 0")
    L.append("let accmiss = 0")
    nread = 0
    # read access is timed only where Q must toggle: the bit's previous read was checked too
    # and expected the other value (the first read, and a read after an unchecked one, are not)
    last = [None] * 16
    for k in range(ncyc):
        op = sched.get(k)
        if not op or op[1] == 1:
            continue
        nread += 1
        te = edge(k)
        # CLK at the macro's pin, after its buffer
        L.append(f"meas tran c{k} when v(clk)=$&vh rise=1 from={ns(te - 2e-9)} to={ns(te + 10e-9)}")
        # an output that stands for n columns (a copy, column_dut) is read once and counts n bits
        qs = [q_nodes(op[2], b) if callable(q_nodes) else q_nodes[b] for b in range(16)]
        for b in range(16):
            q = qs[b]
            if q is None:
                last[b] = None
                continue
            e = op[4][b]
            if qs.index(q) < b:
                if op[4][qs.index(q)] != e:
                    sys.exit(f"error: read of row {op[2]}: {q} stands for bits of both values")
                last[b] = e
                continue
            n = qs.count(q)
            L.append(f"meas tran s{k}_{b} find v({q}) at={ns(te + 45e-9)}")
            L.append(f"let errors = errors + {f'{n} * ' if n > 1 else ''}((s{k}_{b} gt vh) ne {e})")
            toggles = last[b] is not None and last[b] != e
            last[b] = e
            if not toggles:
                continue
            L.append(f"let a{k}_{b} = -1")
            L.append(f"meas tran a{k}_{b} when v({q})=$&vh cross=1 from={ns(te)} to={ns(te + 45e-9)}")
            L.append(f"if a{k}_{b} lt 0")
            L.append("  let accmiss = accmiss + 1")
            L.append("else")
            L.append(f"  let accmax = max(accmax, a{k}_{b} - c{k})")
            L.append("end")
    L.append("if donest lt vh")
    L.append("  echo \"error: CAL_DONE low a cycle before the pattern, so its first access was ignored\"")
    L.append("  let errors = errors + 1000")
    L.append("end")
    # power over the alternating read/write part (steps 2 and 3)
    ta, tb = edge(K_START + power_span[0]), edge(K_START + power_span[1])
    L.append(f"meas tran iavg avg vdd#branch from={ns(ta)} to={ns(tb)}")
    L.append("let power_uw = -iavg * vddc * 1e6")
    # write_meas on the writes that flip every bit of a row whose 16 cells are all simulated
    # (rail_rows): the row's previous write wrote the complement
    if write_meas:
        L += list(write_init)
        held = {}
        for k in range(ncyc):
            op = sched.get(k)
            if not op or op[1] != 1:
                continue
            prev, held[op[2]] = held.get(op[2]), op[3]
            if op[2] in rail_rows and prev and all(a != b for a, b in zip(prev, op[3])):
                L += write_meas(k, edge(k))
    L += extra_meas
    L.append("echo \"errors = $&errors\"")
    L.append("echo \"cal_cycles = $&calcyc\"")
    L.append("echo \"cal_code = $&calcode\"")
    L.append("let calflag = cflag gt vh")
    L.append("echo \"cal_flag = $&calflag\"")
    L.append("echo \"power_uw = $&power_uw\"")
    L.append("if accmiss eq 0")
    L.append("  let access_ns = accmax * 1e9")
    L.append("  echo \"access_ns = $&access_ns\"")
    L.append("else")
    L.append("  echo \"error: $&accmiss read outputs never crossed VDD/2; no access time\"")
    L.append("end")
    L += list(waves)
    L.append(".endc")
    L.append(".end")
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")
    return nread


def held_cells(bl="BL", blb="BLB", vss="VSS", prefix="X", columns=1):
    """The 15 unselected cells of a cut-down column as the two access devices of each (the
    bitcell's own model and sizes, read from cells/bitcell.spice), gate at VSS, storage node held
    in a checkerboard (rows 1, 3, .. 13 hold 1: seven cells; rows 0, 2, .. 14 hold 0: eight):
    the bitlines keep their junctions and leakage.  Cells that hold the same level are one
    device with m: 4 instances instead of 30, since each kit device instance costs ngspice its
    own copy of the model bins (about 1 MB and, past a few hundred instances, more than linear
    set-up time; notes).  The m copies share one mismatch draw; the kit's mult scales it to that
    of their mean.  These cells are a load on the bitlines, not a judged cell.  columns > 1
    stands for that many such columns in parallel on one pair of nodes (bl, blb).
    Used by the column bench and by the blm bench's row write."""
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "bitcell.spice")
    m = re.search(r"^XPGL\s+\S+\s+\S+\s+\S+\s+\S+\s+(.*)$", open(path).read(), re.M)
    if not m:
        sys.exit(f"error: no XPGL access device in {path}")
    pg = m.group(1).strip()
    k7, k8 = 7 * columns, 8 * columns
    # left node high in the 7 odd rows, low in the 8 even ones; the right node the other way
    return [f"{prefix}UL1 {bl} {vss} VDD {vss} {pg} mult={k7} m={k7}",
            f"{prefix}UL0 {bl} {vss} {vss} {vss} {pg} mult={k8} m={k8}",
            f"{prefix}UR0 {blb} {vss} {vss} {vss} {pg} mult={k7} m={k7}",
            f"{prefix}UR1 {blb} {vss} VDD {vss} {pg} mult={k8} m={k8}"]


def colpath():
    """One column cut down to row 15's path: its cell, precharge, write driver and sense
    amplifier, the 15 unselected cells held (held_cells)."""
    L = [".subckt colpath WL BL BLB D WEN PCHB SAE Q VDD VSS NBL"] + held_cells()
    L += ["XC15 BL BLB WL VDD VSS bitcell", "XPC BL BLB PCHB VDD precharge",
          "XWD D WEN BL BLB NBL VDD VSS write_driver", "XSA BL BLB SAE Q VDD VSS sense_amp",
          ".ends colpath"]
    return L


def kit_devices(cell):
    """Ports and kit device lines (split in words) of one of our cells, cells/CELL.spice."""
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", f"{cell}.spice")
    m = re.search(rf"^\.subckt {cell} (.*?)$(.*?)^\.ends", open(path).read(), re.M | re.S)
    if not m:
        sys.exit(f"error: no subckt {cell} in {path}")
    lines = [ln.split() for ln in m.group(2).splitlines() if ln.startswith("X")]
    if not lines or any(not ln[5].startswith("sky130_fd_pr__") or
                        any(w.startswith(("m=", "mult=")) for w in ln[6:]) for ln in lines):
        sys.exit(f"error: {path}: only kit devices without m can be merged")
    return m.group(1).split(), lines


def colpath_copy(n):
    """colpath for n columns of one data polarity as one copy: every kit device of the row-15
    cell, precharge, write driver and sense amplifier carries m = n (and the kit's mult = n, the
    mismatch of their mean; no figure reads it), the held cells those of n columns.  Its
    bitlines move as each of its columns' do; it loads WL15, the control's lines and the rail
    as n columns.  m stands on kit devices only, never on a subcircuit of ours (ngspice refuses
    it there or drops it).  One write driver stays whole on D1, the data register's
    own output, so that register drives one driver's load; the other n - 1 take D, a copy of
    D1 (a register driving n drivers moved D 1.2 ns later at sf_cold)."""
    L = [f".subckt colpath{n} WL BL BLB D D1 WEN PCHB SAE Q VDD VSS NBL"] + held_cells(columns=n)
    for tag, cell in (("c", "bitcell"), ("p", "precharge"), ("w", "write_driver"),
                      ("s", "sense_amp")):
        k = n - 1 if cell == "write_driver" else n
        ports, lines = kit_devices(cell)
        for ln in lines:
            nodes = [x if x in ports else f"{tag}_{x}" for x in ln[1:5]]
            L.append(f"X{tag}{ln[0][1:]} {' '.join(nodes)} {' '.join(ln[5:])} mult={k} m={k}")
    L.append("XWD1 D1 WEN BL BLB NBL VDD VSS write_driver")
    L.append(f".ends colpath{n}")
    return L


# columns 0-14 of the column bench by the polarity of their data: the checkerboard gives every
# even column one value and every odd column the other, in every row and every write
COPIES = (("E", [b for b in range(15) if b % 2 == 0]), ("O", [b for b in range(15) if b % 2]))


def column_dut(copies=False):
    """The column bench's device: erdon with columns 0-14 cut down to row 15's write path; with
    copies, the columns of each data polarity are one copy (colpath_copy), outputs QE and QO."""
    wl = " ".join(f"WL{i}" for i in range(16))
    groups = COPIES if copies else [(str(k), [k]) for k in range(15)]
    L = []
    if copies:
        for _, cols in groups:
            L += colpath_copy(len(cols))
    else:
        L += colpath()
    ports = ("CLK EN WE A0 A1 A2 A3 " + " ".join(f"D{i}" for i in range(16)) + " "
             + " ".join(f"Q{c}" for c, _ in groups) + " Q15 RST_N CAL_DONE CAL_FLAG CODE0 CODE1 CODE2 VDD VSS")
    L.append(".subckt erdon_col " + ports)
    L.append("XCTL CLK EN WE A0 A1 A2 A3 " + " ".join(f"D{i}" for i in range(16)) +
             " REQP REQT0 REQT1 CODE0 CODE1 CODE2 CAL_DONE AR0 AR1 AR2 AR3 " +
             " ".join(f"DR{i}" for i in range(16)) +
             " PCHB WEN FOOT BOOST WLEN SAE RPCHB RWEN RD RWL FOOTR BOOSTR RC0 RC1 RC2 TAPSEL DIVEN"
             " MC0 MC1 MC2 FCLK VDD VSS control")
    L.append("XCAL FCLK RST_N ALL0 ALL1 CODE0 CODE1 CODE2 CAL_DONE CAL_FLAG REQP REQT0 REQT1 VDD VSS erdon_cal")
    L.append("XDEC AR0 AR1 AR2 AR3 WLEN " + wl + " VDD VSS row_decoder")
    # a copy's data comes from the register of its first column, through an ideal copy of that
    # register's output for all but one of its write drivers; the other registers of that
    # polarity drive nothing
    for c, cols in groups:
        if copies:
            L.append(f"EDC{c} DC{c} 0 DR{cols[0]} 0 1")
            L.append(f"XCOL{c} WL15 BL{c} BLB{c} DC{c} DR{cols[0]} WEN PCHB SAE Q{c} VDD VSS NBL "
                     f"colpath{len(cols)}")
        else:
            L.append(f"XCOL{c} WL15 BL{c} BLB{c} DR{c} WEN PCHB SAE Q{c} VDD VSS NBL colpath")
    L.append(f"XCOL15 {wl} BL15 BLB15 DR15 WEN PCHB SAE NBL Q15 VDD VSS FOOT BOOST MC0 MC1 MC2 column_core")
    # the drawn column 15 brings its own extracted wiring; the others get their wire load, each
    # column's on its own (or its copy's) bitlines
    for c, cols in groups:
        for k in cols:
            L.append(f"XWIRE{k} BL{c} BLB{c} NBL {wl} VSS wireload")
    # the control's trunks across all sixteen column slots, as in the macro
    L += [f"XTRUNK{k} SAE WEN PCHB VSS trunkload" for k in range(16)]
    L.append("XREP RWL RWEN RD TAPSEL FOOTR BOOSTR RC0 RC1 RC2 ALL0 ALL1 RPCHB DIVEN VDD VSS replica_column")
    L.append(".ends erdon_col")
    pins = ports.replace(" VSS", " 0")
    L.append("XDUT " + pins + " erdon_col")
    # checked outputs: column 15 on every row, every column on row 15 (a copy's for its columns)
    out = {b: f"q{c.lower()}" for c, cols in groups for b in cols}
    q = lambda row, b: "q15" if b == 15 else (out[b] if row == 15 else None)
    return L, q


def write_windows(starts):
    """The nbl decks' write of row 15 from ideal sources (1 ns half-unit), at each start."""
    def win(a, b, active_low=False):
        pts = [f"0 {{{1 if active_low else 0}*vdd}}"]
        for s0 in starts:
            lo, hi = (1, 0) if active_low else (0, 1)
            pts.append(f"{ns(s0 + a)} {{{lo}*vdd}} {ns(s0 + a + TR)} {{{hi}*vdd}} "
                       f"{ns(s0 + b)} {{{hi}*vdd}} {ns(s0 + b + TR)} {{{lo}*vdd}}")
        return "PWL(" + " ".join(pts) + ")"
    u = 1e-9
    return ["VPCHB PCHB 0 " + win(0, 15 * u),
            "VWEN WEN 0 " + win(1 * u, 14 * u),
            "VFOOT FOOT 0 " + win(4 * u, 13 * u, active_low=True),
            "VBOOST BOOST 0 " + win(5 * u, 12 * u),
            "VWL15 WL15 0 " + win(7 * u, 11 * u),
            "VWLOFF WLOFF 0 0", "VD D 0 0", "VSAE SAE 0 0"]


def nbl_deck(path):
    """benches/nbl.sp: the deepest assist and its disturb, on transistors."""
    wl = " ".join(f"WL{i}" for i in range(16))
    L = ["* nbl: the NBL rail at code 7 and the disturb it puts on unselected cells.",
         "* GENERATED by scripts/gen_bench.py; edit that script, not this file.",
         "* The 16 columns of the array (column 15 is column_core with the bank) on their wire",
         "* loads, the code forced to 7, the write sequence driven by ideal sources with a long",
         "* (1 ns) half-unit, so the rail stays boosted longer than the control ever holds it.",
         "* Three writes of 0 into row 15 of every column: the low bitline is BL each time, and",
         "* every unselected cell (rows 0-14) holds q = 1 on that bitline, the state the NBL",
         "* disturbs most (its access gate sees Vgs = -NBL).",
         "* Prints rail_min_mv (lowest NBL) and flips (unselected cells whose q fell).",
         ".include $ROOT/cells/column.spice",
         ".include $ROOT/cells/column_core.spice",
         "VDD VDD 0 {vdd}"]
    starts = [20e-9, 70e-9, 120e-9]
    L += write_windows(starts)
    L.append("VC C 0 {vdd}")
    wls = " ".join(["WLOFF"] * 15 + ["WL15"])
    for k in range(15):
        L.append(f"XCOL{k} {wls} BL{k} BLB{k} D WEN PCHB SAE NBL Q{k} VDD 0 column")
    L.append(f"XCOL15 {wls} BL15 BLB15 D WEN PCHB SAE NBL Q15 VDD 0 FOOT BOOST C C C column_core")
    for k in range(15):
        L.append(f"XWIRE{k} BL{k} BLB{k} NBL {wls} 0 wireload")
    ic = []
    for k in range(16):
        pre = f"xcol{k}.xcol" if k == 15 else f"xcol{k}"
        for r in range(16):
            ic.append(f"v({pre}.xc{r}.q)={{vdd}} v({pre}.xc{r}.qb)=0")
    for i in range(0, len(ic), 4):
        L.append(".ic " + " ".join(ic[i:i + 4]))
    L.append(".csparam vddc = {vdd}")
    L.append(".control")
    L.append("set num_threads=1")
    qs = []
    for k in range(16):
        pre = f"xcol{k}.xcol" if k == 15 else f"xcol{k}"
        for r in range(15):
            qs.append(f"v({pre}.xc{r}.q)")
    L.append("save v(nbl) v(wl15) v(xcol0.xc15.q) " + " ".join(qs))
    L.append("tran 0.05n 170n")
    L.append("let vh = vddc / 2")
    L.append("meas tran nblmin min v(nbl)")
    L.append("let flips = 0")
    for i, q in enumerate(qs):
        L.append(f"meas tran f{i} find {q} at=169n")
        L.append(f"let flips = flips + (f{i} lt vh)")
    L.append("meas tran q15 find v(xcol0.xc15.q) at=169n")
    L.append("if q15 gt vh")
    L.append("  echo \"error: row 15 was not written, so the rail was not exercised\"")
    L.append("  quit 1")
    L.append("end")
    L.append("let rail_min_mv = nblmin * 1000")
    L.append("echo \"rail_min_mv = $&rail_min_mv\"")
    L.append("echo \"flips = $&flips\"")
    L.append(".endc")
    L.append(".end")
    open(path, "w").write("\n".join(L) + "\n")


def nbl_codes_deck(path):
    """benches/nbl_codes.sp: the rail's lowest level at every code, for the datasheet."""
    L = ["* nbl_codes: the assisted rail's lowest level at each code 0 to 7 (datasheet plot).",
         "* GENERATED by scripts/gen_bench.py; edit that script, not this file.",
         "* The nbl bench's rail and windows (ideal sources, 1 ns half-unit, a write of 0",
         "* into row 15 of every column) with columns 0-14 cut down to row 15's path as in",
         "* the column bench: the unselected cells are their access devices with the storage",
         "* node held, which keeps the bitlines' junctions and leakage on the rail.  Column 15",
         "* is column_core with the bank and its 16 cells.  Eight writes, the code stepped 0",
         "* to 7 while idle.  Not a sign-off bench (make plots runs it at every corner).",
         "* Prints depth_c0_mv .. depth_c7_mv: the lowest NBL in each code's write.",
         ".include $ROOT/cells/column.spice",
         ".include $ROOT/cells/column_core.spice",
         "VDD VDD 0 {vdd}"]
    starts = [20e-9 + 50e-9 * c for c in range(8)]
    u = 1e-9
    L += write_windows(starts)
    # code bit i, stepped 10 ns before each write
    for i in range(3):
        ev = [(0, 0)] + [(s0 - 10e-9, (c >> i) & 1) for c, s0 in enumerate(starts)]
        L.append(pwl(f"C{i}", f"C{i}", ev, starts[-1] + 50e-9))
    L += colpath()
    wls = " ".join(["WLOFF"] * 15 + ["WL15"])
    for k in range(15):
        L.append(f"XCOL{k} WL15 BL{k} BLB{k} D WEN PCHB SAE Q{k} VDD 0 NBL colpath")
    L.append(f"XCOL15 {wls} BL15 BLB15 D WEN PCHB SAE NBL Q15 VDD 0 FOOT BOOST C0 C1 C2 "
             "column_core")
    for k in range(15):
        L.append(f"XWIRE{k} BL{k} BLB{k} NBL {wls} 0 wireload")
    ic = [f"v(xcol{k}.xc15.q)={{vdd}} v(xcol{k}.xc15.qb)=0" for k in range(15)]
    ic += [f"v(xcol15.xcol.xc{r}.q)={{vdd}} v(xcol15.xcol.xc{r}.qb)=0" for r in range(16)]
    for i in range(0, len(ic), 4):
        L.append(".ic " + " ".join(ic[i:i + 4]))
    t_end = starts[-1] + 50e-9
    L += [".csparam vddc = {vdd}", ".control", "set num_threads=1",
          "save v(nbl) v(xcol0.xc15.q)", f"tran 0.05n {ns(t_end)}", "let vh = vddc / 2"]
    for c, s0 in enumerate(starts):
        L.append(f"meas tran n{c} min v(nbl) from={ns(s0)} to={ns(s0 + 15 * u)}")
    L.append(f"meas tran q15 find v(xcol0.xc15.q) at={ns(t_end - 1e-9)}")
    L.append("if q15 gt vh")
    L.append("  echo \"error: row 15 was not written, so the rail was not exercised\"")
    L.append("  quit 1")
    L.append("end")
    for c in range(8):
        L.append(f"let depth_c{c}_mv = n{c} * 1000")
        L.append(f"echo \"depth_c{c}_mv = $&depth_c{c}_mv\"")
    L.append(".endc")
    L.append(".end")
    open(path, "w").write("\n".join(L) + "\n")


def leak_deck(path):
    """benches/leak.sp: the 16 x 16 cell array in standby."""
    L = ["* leak: standby leakage of the 16 x 16 cell array, from a transient (an operating point",
         "* can silently fail and leave latches metastable).",
         "* GENERATED by scripts/gen_bench.py; edit that script, not this file.",
         "* 256 bitcells in a checkerboard, wordlines low, bitlines precharged to VDD (their own",
         "* source VBL, so the leakage through the access gates is counted too).",
         "* Prints array_leak_ua: the mean of I(VDD) + I(VBL) over the last 50 ns of 200 ns.",
         "VDD VDD 0 {vdd}",
         "VBL BLS 0 {vdd}",
         "VWL WLS 0 0"]
    ic = []
    for r in range(16):
        for b in range(16):
            L.append(f"XC{r}_{b} BLS BLS WLS VDD 0 bitcell")
            v = (r + b) % 2
            ic.append(f"v(xc{r}_{b}.q)={{{v}*vdd}} v(xc{r}_{b}.qb)={{{1 - v}*vdd}}")
    for i in range(0, len(ic), 4):
        L.append(".ic " + " ".join(ic[i:i + 4]))
    L += [".control", "set num_threads=1", "save vdd#branch vbl#branch", "tran 1n 200n",
          "meas tran i1 avg vdd#branch from=150n to=200n",
          "meas tran i2 avg vbl#branch from=150n to=200n",
          "let array_leak_ua = -(i1 + i2) * 1e6",
          "echo \"array_leak_ua = $&array_leak_ua\"", ".endc", ".end"]
    open(path, "w").write("\n".join(L) + "\n")


# input registers' setup and hold (datasheet, section 4): the runs of inputs_deck, each
# (name, CLK period in s, the input's move after the CLK pin in ns at each cycle).  A and D
# and WE need no operation, so their cycles are short; EN's start a read in every other cycle,
# which must have cleared RUN before the next edge (about 17 ns at ss_cold)
# (the moves alternate in direction, so each direction is sampled at twice the step; a falling
# WE needs 2.0 ns of setup at sf_cold, a falling EN into RUN more than 4.6 ns at ss_cold and
# sf_cold: the kit's high-threshold PMOS; design notes of the control, failure 25)
IN_RUNS = [("ad", 10e-9, [round(-3.0 + 0.05 * i, 2) for i in range(111)]),
           ("we", 10e-9, [round(-4.0 + 0.05 * i, 2) for i in range(121)]),
           ("en", 25e-9, [round(-5.0 + 0.1 * i, 1) for i in range(71)])]


def inputs_deck(path):
    """benches/inputs.sp: the setup and hold of EN, WE, A0..A3 and D0..D15 at the CLK pin."""
    runs, t = {}, T0
    for name, per, deltas in IN_RUNS:
        t += 25e-9                         # the levels of the run settle before its first edge
        runs[name] = []
        for d in deltas:
            runs[name].append((t, per, d))
            t += per
    t_end = t + 10e-9
    L = ["* inputs: setup and hold of the macro's sampled inputs against the CLK pin's rise.",
         "* GENERATED by scripts/gen_bench.py; edit that script, not this file.",
         "* The control alone with the row decoder on its address lines, locked (DONE high, code 1,",
         "* no request), its pins driven as in the pattern benches (CLK through a clkbuf_16, the",
         "* rest through buf_2).  Three runs of cycles; in each cycle the input under test moves",
         "* once, a time delta after the CLK pin's rise (steps of 0.05 ns for A, D and WE, 0.1 ns for",
         "* EN, alternately rising and falling; delta measured at the pins), so",
         "* the register samples the value before the move (delta past the hold) or after it",
         "* (delta before the setup).  Runs: A0..A3 and D0..D15 with WE high and EN low; WE with",
         "* EN low (its register and the data clock's gate); EN with WE low (its register and the",
         "* two operation flops, RUN and RUN_RD).",
         "* Prints setup_X_ns (a register's latest move sampled as the new value, as a time before",
         "* the CLK pin: negative where a move after the pin still is) and hold_X_ns (its earliest",
         "* move after the pin sampled as the old value) for X = a, d, we, en, each the worst of",
         "* the registers the input enters and of both directions (D0 and D15 stand for the",
         "* sixteen alike data flops).",
         ".include $ROOT/cells/column.spice",
         "VDD VDD 0 {vdd}"]

    def moving(name):
        """The input under test: alternating, one move in each cycle of its run."""
        ev, v = [(0, 0)], 0
        for te, _, d in runs[name]:
            v = 1 - v
            ev.append((te + d * 1e-9, v))
        return ev

    def merge(*parts):
        return sorted(e for p in parts for e in p)
    start = {name: r[0][0] for name, r in runs.items()}
    ad = moving("ad")
    # D0 moves at mid-cycle in WE's run, so that each pulse of the data clock shows
    d0_we = [(te + per / 2, (i + 1) % 2) for i, (te, per, _) in enumerate(runs["we"])]
    sig = {"EN": moving("en"),
           "WE": merge([(0, 1), (start["we"] - 20e-9, 0)], moving("we")[1:],
                       [(start["en"] - 20e-9, 0)])}
    for i in range(4):
        sig[f"A{i}"] = ad
    for b in range(16):
        sig[f"D{b}"] = merge(ad, d0_we) if b == 0 else ad
    ck = " ".join(f"{ns(te)} 0 {ns(te + TR)} {{vdd}} {ns(te + per / 2)} {{vdd}} "
                  f"{ns(te + per / 2 + TR)} 0" for name, _, _ in IN_RUNS for te, per, _ in runs[name])
    L.append(f"VCLK CLK_SRC 0 PWL(0 0 {ck})")
    for p, ev in sig.items():
        L.append(pwl(p, f"{p}_SRC", ev, t_end))
    L.append("VDDX VDDX 0 {vdd}")
    L.append("XBCLK CLK_SRC 0 0 VDDX VDDX CLK sky130_fd_sc_hd__clkbuf_16")
    for p in sig:
        L.append(f"XB{p} {p}_SRC 0 0 VDDX VDDX {p} sky130_fd_sc_hd__buf_2")
    L += ["VDONE DONE 0 {vdd}", "VRQP REQP 0 0", "VRQ0 REQT0 0 0", "VRQ1 REQT1 0 0",
          "VFC0 FC0 0 {vdd}", "VFC1 FC1 0 0", "VFC2 FC2 0 0"]
    L.append("XCTL CLK EN WE A0 A1 A2 A3 " + " ".join(f"D{i}" for i in range(16)) +
             " REQP REQT0 REQT1 FC0 FC1 FC2 DONE AR0 AR1 AR2 AR3 " +
             " ".join(f"DR{i}" for i in range(16)) +
             " PCHB WEN FOOT BOOST WLEN SAE RPCHB RWEN RD RWL FOOTR BOOSTR RC0 RC1 RC2 TAPSEL DIVEN"
             " MC0 MC1 MC2 FCLK VDD 0 control")
    L.append("XDEC AR0 AR1 AR2 AR3 WLEN " + " ".join(f"WL{i}" for i in range(16)) + " VDD 0 row_decoder")
    # registers observed in each run: (node, kind); the sixteen data flops are alike on one
    # gated clock, so D0 and D15 stand for them; q: the flop's output 2 ns before the next
    # edge; pulse: a rise within the cycle (RUN and RUN_RD clear themselves; the data clock)
    obs = {"a": ([(f"v(ar{i})", "q") for i in range(4)], "ad", [f"a{i}" for i in range(4)]),
           "d": ([(f"v(dr{b})", "q") for b in (0, 15)], "ad", ["d0", "d15"]),
           "we": ([("v(xctl.we_r)", "q"), ("v(xctl.dclk)", "pulse")], "we", ["we"]),
           "en": ([("v(xctl.en_r)", "q"), ("v(xctl.run_rd)", "pulse"), ("v(xctl.run)", "pulse")],
                  "en", ["en"])}
    saves = ["v(clk)"] + [f"v({p})" for x in obs.values() for p in x[2]] + \
        [o for x in obs.values() for o, _ in x[0]]
    L += [".csparam vddc = {vdd}", ".control", "set num_threads=1", "save " + " ".join(saves)]
    L += SIM_OPTIONS
    L.append(f"tran 0.1n {ns(t_end)}")
    L.append("let vh = vddc / 2")
    L.append("let bad = 0")
    for x, (regs, run, pins) in obs.items():
        deltas = next(d for n, _, d in IN_RUNS if n == run)
        for r in range(len(regs)):
            for e in (0, 1):
                L += [f"let maxnew_{x}_{r}_{e} = -100", f"let minold_{x}_{r}_{e} = 100"]
        for i, (te, per, _) in enumerate(runs[run]):
            old = i % 2            # the input's value before its move in this cycle
            L.append(f"meas tran c_{x}{i} when v(clk)=$&vh rise=1 from={ns(te - 1e-9)} "
                     f"to={ns(te + 4e-9)}")
            # the pin's move: the run's earliest less 1 ns to its latest and the buffer's delay
            w0, w1 = te + (deltas[0] - 1) * 1e-9, te + (deltas[-1] + 1.5) * 1e-9
            for j, p in enumerate(pins):
                L += [f"let m_{x}{i}_{j} = -1",
                      f"meas tran m_{x}{i}_{j} when v({p})=$&vh cross=1 from={ns(w0)} "
                      f"to={ns(w1)}",
                      f"if m_{x}{i}_{j} lt 0", f"  echo \"error: {p} did not move at {ns(te)}\"",
                      "  let bad = bad + 1", "end",
                      f"let dl_{x}{i}_{j} = (m_{x}{i}_{j} - c_{x}{i}) * 1e9"]
            for r, (node, kind) in enumerate(regs):
                j = r if len(pins) > 1 else 0
                if kind == "q":
                    L += [f"meas tran o_{x}{i}_{r} find {node} at={ns(te + per - 2e-9)}",
                          f"let cap = o_{x}{i}_{r} gt vh"]
                else:
                    L += [f"let o_{x}{i}_{r} = -1",
                          f"meas tran o_{x}{i}_{r} when {node}=$&vh rise=1 from={ns(te)} "
                          f"to={ns(te + per - 1e-9)}",
                          f"let cap = o_{x}{i}_{r} gt 0"]
                # e = old: each direction of the move (0 rising, 1 falling) has its own window
                L += [f"if cap eq {old}",
                      f"  let minold_{x}_{r}_{old} = min(minold_{x}_{r}_{old}, dl_{x}{i}_{j})",
                      "else",
                      f"  let maxnew_{x}_{r}_{old} = max(maxnew_{x}_{r}_{old}, dl_{x}{i}_{j})",
                      "end"]
        # a register's setup in one direction is its latest move still sampled new, its hold
        # its earliest move sampled old; the input's figures are the worst of its registers
        # and both directions
        L += [f"let setup_{x}_ns = -100", f"let hold_{x}_ns = -100"]
        for r, (node, _) in enumerate(regs):
            for e, d in ((0, "rising"), (1, "falling")):
                v = f"{x}_{r}_{e}"
                L += [f"if maxnew_{v} lt -99 or minold_{v} gt 99",
                      f"  echo \"error: {node}, {d}: the sweep did not reach both sides of the "
                      "sampling edge\"",
                      "  let bad = bad + 1", "end",
                      f"if maxnew_{v} gt minold_{v}",
                      f"  echo \"note: {node}, {d}: a move sampled as new lies after one sampled "
                      "as old\"",
                      "end",
                      f"let setup_{x}_ns = max(setup_{x}_ns, -maxnew_{v})",
                      f"let hold_{x}_ns = max(hold_{x}_ns, minold_{v})"]
    L.append("if bad eq 0")
    for x in obs:
        L += [f"  echo \"setup_{x}_ns = $&setup_{x}_ns\"", f"  echo \"hold_{x}_ns = $&hold_{x}_ns\""]
    L += ["end", ".endc", ".end"]
    open(path, "w").write("\n".join(L) + "\n")


def reset_deck(path):
    """benches/reset.sp: RST_N at every point of a write, and during calibration (review F7)."""
    A = [[(r * 5 + b * 3) % 2 for b in range(16)] for r in range(4)]   # old data, rows 0-3
    B = [1 - x for x in A[2]]          # new data for row 2 (reset during BOOST)
    C = [1 - x for x in A[1]]          # new data for row 1 (reset before WL)
    D = [1 - x for x in A[3]]          # new data for row 3 (reset after WL)
    G = [1] * 16                       # garbage written to row 0 while calibrating: ignored
    # RST_N is released 35 ns after an edge, one cycle after it fell.  At tt the calibration
    # locks in 6 cycles and the control takes accesses from the cycle after lock: from the 8th
    # edge after the release.  Each access after a (re)calibration is given 2 cycles more, and
    # the deck checks CAL_DONE before it; the garbage write comes 4 cycles after its reset.
    take, spare = 8, 2
    k_old = 1 + take + spare                          # rows 0-3 written after calibration
    k_b = k_old + 4                                   # row 2, reset during BOOST
    k_c = k_b + 1 + take + spare                      # row 1, reset before the wordline
    k_d = k_c + 1 + take + spare                      # row 3, reset after the wordline
    k_m = k_d + 1 + 4                                 # reset in the recalibration's 4th cycle
    k_r = k_m + 1 + take + spare                      # reads of rows 0-3
    sched = {k_old: (1, 1, 0, A[0]), k_old + 1: (1, 1, 1, A[1]), k_old + 2: (1, 1, 2, A[2]),
             k_old + 3: (1, 1, 3, A[3]), k_b: (1, 1, 2, B), k_b + 4: (1, 1, 0, G),
             k_c: (1, 1, 1, C), k_d: (1, 1, 3, D)}
    # (cycle, ns after its edge) of each RST_N fall; release one cycle later, mid low phase.
    # At tt a write has BOOST 5.9-11.1 ns, its wordline 7.6-10.4 ns after the edge (design notes,
    # control): 6.5 ns is during BOOST before the wordline, 0.5 ns before any of it, 11.3 ns
    # after the wordline has fallen, while the plates rise.
    falls = [(k_b, 6.5e-9), (k_c, 0.5e-9), (k_d, 11.3e-9), (k_m, 20e-9)]
    reads = {k_r: 0, k_r + 1: 1, k_r + 2: 2, k_r + 3: 3}
    allowed = {0: (A[0], A[0]), 1: (A[1], C), 2: (A[2], B), 3: (A[3], D)}
    # CAL_DONE a cycle before each access: high where it must be taken, low for the garbage
    locked = [(k_old, 1), (k_b, 1), (k_b + 4, 0), (k_c, 1), (k_d, 1), (k_r, 1)]
    ncyc = k_r + 5
    for k, r in reads.items():
        sched[k] = (1, 0, r, [0] * 16)
    t_end = edge(ncyc) + 5e-9
    L = ["* reset: RST_N during a write and during calibration (review F7).",
         "* GENERATED by scripts/gen_bench.py; edit that script, not this file.",
         "* After calibration rows 0-3 are written.  Then RST_N falls during the BOOST of a write",
         "* of row 2, before the wordline of a write of row 1, after the wordline of a write of",
         "* row 3 (while its plates rise), and once in the middle of the recalibration that follows; while calibrating,",
         "* a write of all ones to row 0 is attempted and must be ignored.  Each reset must let",
         "* the cycle in flight finish with its starting code: every row reads back all-old or",
         "* all-new, never mixed, and row 0 is intact.  Prints reset_errors (rows that are",
         "* neither), recal (1 if calibration locked again after the last reset) and torn_bits.",
         ".include $ROOT/cells/column.spice",
         ".include $ROOT/cells/column_core.spice",
         ".include $ROOT/cells/replica_column.spice",
         ".include $ROOT/cells/erdon.spice",
         ".param duty=0.5",
         "VDD VDD 0 {vdd}"]
    rst = [(0, 0), (edge(1) + 35e-9, 1)]
    for k, dt in falls:
        rst += [(edge(k) + dt, 0), (edge(k + 1) + 35e-9, 1)]
    L += stimulus(sched, ncyc, t_end, rst)
    pins = ("CLK EN WE A0 A1 A2 A3 " + " ".join(f"D{i}" for i in range(16)) + " "
            + " ".join(f"Q{i}" for i in range(16)) + " RST_N CAL_DONE CAL_FLAG CODE0 CODE1 CODE2 VDD 0")
    L.append("XDUT " + pins + " erdon")
    L += q_loads()
    L.append(".csparam vddc = {vdd}")
    L.append(".control")
    L.append("set num_threads=1")
    L.append("save v(cal_done) " + " ".join(f"v(q{b})" for b in range(16)))
    L += SIM_OPTIONS
    L.append(f"tran {TMAX} {t_end:.5g}")
    L.append("let vh = vddc / 2")
    L.append("let reset_errors = 0")
    L.append("let torn_bits = 0")
    for k, v in locked:
        L.append(f"meas tran dn{k} find v(cal_done) at={edge(k - 1) - 1e-9:.6g}")
        L.append(f"if (dn{k} gt vh) ne {v}")
        L.append(f"  echo \"error: CAL_DONE {'low' if v else 'high'} a cycle before the access "
                 f"at cycle {k}, so the access was {'ignored' if v else 'taken'}\"")
        L.append("  let reset_errors = reset_errors + 1000")
        L.append("end")
    for k, r in sorted(reads.items()):
        old, new = allowed[r]
        L.append(f"let mo = 0")
        L.append(f"let mn = 0")
        for b in range(16):
            L.append(f"meas tran s{k}_{b} find v(q{b}) at={edge(k) + 45e-9:.6g}")
            L.append(f"let mo = mo + ((s{k}_{b} gt vh) eq {old[b]})")
            L.append(f"let mn = mn + ((s{k}_{b} gt vh) eq {new[b]})")
        L.append("if mo lt 16 and mn lt 16")
        L.append(f"  echo \"error: row {r} reads neither all-old nor all-new\"")
        L.append("  let reset_errors = reset_errors + 1")
        L.append("  let torn_bits = torn_bits + 16 - max(mo, mn)")
        L.append("end")
    L.append(f"let recal = dn{k_r} gt vh")
    L.append("echo \"reset_errors = $&reset_errors\"")
    L.append("echo \"torn_bits = $&torn_bits\"")
    L.append("echo \"recal = $&recal\"")
    L.append(".endc")
    L.append(".end")
    open(path, "w").write("\n".join(L) + "\n")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="benches")
    a = ap.parse_args()
    pins = ("CLK EN WE A0 A1 A2 A3 " + " ".join(f"D{i}" for i in range(16)) + " "
            + " ".join(f"Q{i}" for i in range(16)) + " RST_N CAL_DONE CAL_FLAG CODE0 CODE1 CODE2 VDD 0")
    header = [
        "* macro: the whole erdon macro on its schematic.  Calibration from RST_N release,",
        "* then the pattern of scripts/gen_bench.py through all 256 bits at 20 MHz.",
        "* Pins are driven through kit buffers and each Q loads a kit flip-flop and 20 fF; the",
        "* clock's high phase is the parameter duty.",
        "* Prints errors (mismatched bits over every read), access_ns (CLK rising at the pin to",
        "* the slowest Q crossing VDD/2, over every bit of every read), power_uw (average",
        "* supply power over the alternating read/write part), and the calibration's",
        "* cal_cycles, cal_code and cal_flag.  A measure that fails prints no figure.",
        ".include $ROOT/cells/column.spice",
        ".include $ROOT/cells/column_core.spice",
        ".include $ROOT/cells/replica_column.spice",
        ".include $ROOT/cells/erdon.spice",
    ]
    dut = ["XDUT " + pins + " erdon"]
    q = [f"q{b}" for b in range(16)]
    extra = ["meas tran nblmin min v(xdut.nbl)",
             "let nbl_min_mv = nblmin * 1000",
             "echo \"nbl_min_mv = $&nbl_min_mv\""]
    write_deck(os.path.join(a.out, "macro.sp"), "macro: ERDON pattern through all 256 bits",
               header, dut, q, ["v(xdut.nbl)"], extra, k_start=MACRO_START)
    # macro_read: the whole macro's read access, converged (review D4)
    read_header = [
        "* macro_read: the whole erdon macro on its schematic, column 15 drawn when the sign-off",
        "* names its layout.  Calibration from RST_N release, then rows 15 and 14 written with",
        "* the two phases of the checkerboard and read in turn, so every Q toggles in every read;",
        "* each read but the last follows a write, of its own row or of the other (the macro",
        "* bench's pattern reads after writes, the column bench's after reads).",
        "* Pins are driven as in the macro bench.  The truncation-error tolerance is 1 (ngspice's",
        "* default is 7): at 7 the access follows the 0.25 ns step ceiling, at 1 halving the",
        "* ceiling moves it by a few ps (design notes of the control).",
        "* Prints errors, access_ns and the calibration's figures as the macro bench does.",
    ] + [h for h in header if h.startswith(".include")]
    P = [[(r + b) % 2 for b in range(16)] for r in range(16)]
    rd = lambda r: (1, 0, r, [0] * 16, P[r])
    wr = lambda r: (1, 1, r, P[r], None)
    read_ops = [wr(15), wr(14), rd(15), wr(14), rd(14), wr(14), rd(15), wr(15), rd(14), wr(15),
                rd(15), rd(14)]
    write_deck(os.path.join(a.out, "macro_read.sp"), "macro_read: ERDON read access, rows 15 and 14",
               read_header, dut, q, [], [], k_start=READ_START, ops=read_ops,
               power_span=(0, len(read_ops)), options=SIM_OPTIONS + ["option trtol=1"])
    # column: the same pattern with the figures of the critical column and the rail
    col_header = [
        "* column: the pattern through the critical (far) column 15, which is column_core with the",
        "* NBL bank, and through the critical row 15, with every other column a live write path",
        "* of that row (review F2): precharge, write driver, sense amplifier and the row-15 cell,",
        "* its 15 other cells as their two access devices (the bitcell's sizes) with the storage",
        "* node held, which keeps the bitlines' junctions and leakage.  Control, FSM, decoder and",
        "* replica column as in the macro.  Only column 15 and row 15 are checked.  Pattern: the",
        "* checkerboard into every row, every row read, its inverse into every row, every row read",
        "* (the macro bench proves the addresses distinct).",
        "* Prints errors, access_ns, far_bl_drop_mv (VDD less the lowest level of column 15's",
        "* high bitline during the inverse writes, review F1: at most 100 mV), and in the writes",
        "* of row 15 that flip all 16 bits, from the bank's plate falling through VDD/2 to WL15",
        "* falling through VDD/2 (review F2): rail_depth_mv (NBL's highest level from BOOST's",
        "* rise to the plate's fall, less its lowest in that window), rail_rise_mv (its highest",
        "* level in the window after that lowest, less the lowest) and rail_rise_pct (100 rise /",
        "* depth, the largest over those writes).",
        "* Pins are driven through kit buffers and each Q loads a kit flip-flop and 20 fF (review",
        "* R4); the clock's high phase is the parameter duty (review R9 runs 0.4 and 0.6).",
        "* Writes wave_write.dat and wave_read.dat into the run folder: CLK, PCHB, WL15, "
        "BOOST,",
        "* SAE, Q15 and NBL over the first write and the first read of row 15 (make plots).",
    ] + [h for h in header if h.startswith(".include")]
    # the bank's plates, named as in the drawn column's extracted netlist (its schematic names
    # them xbank.pK); every sign-off run of this deck simulates the drawn column
    plate = "v(xdut.xcol15.xbank_p{})"

    def rail(k, te):
        """The rail from the plate's fall to the wordline's in a write that flips all 16 bits
        (review F2): the window opens as the plate of the locked code's lowest bit falls
        through VDD/2 after BOOST rises, and closes as WL15 falls through VDD/2.  The rail's
        level before the plate falls is its highest from BOOST's rise to the window's start;
        the depth is that level less the window's lowest, the rise the window's highest after
        its lowest less the lowest."""
        t1 = f"{te + 40e-9:.6g}"
        L = ["let tbr = -1", "let tpf = -1", "let twf = -1",
             f"meas tran tbr when v(xdut.boost)=$&vh rise=1 from={te:.6g} to={t1}"]
        for i in range(3):
            pad = "  " * i
            L += [f"{pad}if cc{i} gt vh",
                  f"{pad}  meas tran tpf when {plate.format(i)}=$&vh fall=1 from=$&tbr to={t1}"]
            L += [f"{pad}else"] if i < 2 else []
        L += ["  " * i + "end" for i in reversed(range(3))]
        L += ["if tbr gt 0 and tpf gt tbr",
              f"  meas tran twf when v(xdut.wl15)=$&vh fall=1 from=$&tpf to={t1}",
              "end",
              "if twf gt tpf and tpf gt 0",
              "  meas tran nb max v(xdut.nbl) from=$&tbr to=$&tpf",
              "  meas tran nlo min v(xdut.nbl) from=$&tpf to=$&twf",
              "  meas tran tlo min_at v(xdut.nbl) from=$&tpf to=$&twf",
              "  meas tran nhi max v(xdut.nbl) from=$&tlo to=$&twf",
              "  if nb gt nlo",
              "    let rat = (nhi - nlo) / (nb - nlo)",
              "    if nrail eq 0 or rat gt railrat",
              "      let railrat = rat",
              "      let raildep = nb - nlo",
              "      let railrise = nhi - nlo",
              "    end",
              "    let nrail = nrail + 1",
              "  else",
              f"    echo \"error: write at {te * 1e9:.0f} ns: the plate's fall did not lower the rail\"",
              "    let railmiss = railmiss + 1",
              "  end",
              "else",
              f"  echo \"error: write at {te * 1e9:.0f} ns: no BOOST, plate or WL15 edge\"",
              "  let railmiss = railmiss + 1",
              "end"]
        return L
    ta, tb = edge(COL_START + 32), edge(COL_START + 48)
    col_rail0 = ["let nrail = 0", "let railmiss = 0", "let railrat = 0",
                 "let raildep = 0", "let railrise = 0"]
    col_end = [f"meas tran hbmin min v(hbl15) from={ta:.6g} to={tb:.6g}",
               "let far_bl_drop_mv = (vddc - hbmin) * 1000",
               "echo \"far_bl_drop_mv = $&far_bl_drop_mv\"",
               "if calcode eq 0",
               "  echo \"error: code 0 boosts no plate; no rail figures\"",
               "else",
               "  if nrail gt 0 and railmiss eq 0",
               "    let rail_depth_mv = raildep * 1000",
               "    let rail_rise_mv = railrise * 1000",
               "    let rail_rise_pct = railrat * 100",
               "    echo \"rail_depth_mv = $&rail_depth_mv\"",
               "    echo \"rail_rise_mv = $&rail_rise_mv\"",
               "    echo \"rail_rise_pct = $&rail_rise_pct\"",
               "  else",
               "    echo \"error: $&nrail writes measured, $&railmiss missed; no rail figures\"",
               "  end",
               "end"]
    col_dut, col_q = column_dut(copies=True)
    col_qout = [(f"Q{c}", len(cols)) for c, cols in COPIES] + [("Q15", 1)]
    # one cycle each of the critical row's first write and first read, after calibration
    ops = column_pattern()
    kw = COL_START + next(i for i, o in enumerate(ops) if o[1] == 1 and o[2] == 15)
    kr = COL_START + next(i for i, o in enumerate(ops) if o[1] == 0 and o[2] == 15)
    wave_nodes = [("clk", "v(clk)"), ("pchb", "v(xdut.pchb)"), ("wl15", "v(xdut.wl15)"),
                  ("boost", "v(xdut.boost)"), ("sae", "v(xdut.sae)"), ("q15", "v(q15)"),
                  ("nbl", "v(xdut.nbl)")]
    waves = wave_lines([("wave_write.dat", edge(kw) - 5e-9, edge(kw) + 45e-9),
                        ("wave_read.dat", edge(kr) - 5e-9, edge(kr) + 45e-9)], wave_nodes)
    write_deck(os.path.join(a.out, "column.sp"), "column: ERDON pattern, critical column and row",
               col_header, col_dut, col_q, ["v(xdut.nbl)", "v(hbl15)", "v(xdut.pchb)",
                                            "v(xdut.wl15)", "v(xdut.boost)", "v(xdut.sae)"]
               + [plate.format(i) for i in range(3)], col_end,
               k_start=COL_START, ops=ops, rail_rows=(15,), power_span=(0, 64),
               extra_lines=["* the high bitline of column 15: the larger of BL15 and BLB15 (a probe, no load)",
                            "BHB hbl15 0 V = max(v(xdut.bl15), v(xdut.blb15))"],
               write_meas=rail, write_init=col_rail0, waves=waves, q_out=col_qout)
    # duty: the column's device through macro_read's short sequence (review G4)
    duty_header = [
        "* duty: the column bench's device (critical column 15 drawn, every other column a live",
        "* write path of row 15) through macro_read's sequence: calibration from RST_N release,",
        "* then rows 15 and 14 written with the two phases of the checkerboard and read in turn,",
        "* so every checked Q toggles in every read and each kind of cycle follows each other kind.",
        "* The clock's high phase is the parameter duty (review R9 runs 0.4 and 0.6).",
        "* Solver settings as the column bench.  Prints errors, access_ns, power_uw and the",
        "* calibration's figures as the column bench does.",
    ] + [h for h in header if h.startswith(".include")]
    write_deck(os.path.join(a.out, "duty.sp"), "duty: ERDON column at 40 and 60 % clock duty",
               duty_header, col_dut, col_q, [], [], k_start=READ_START, ops=read_ops,
               power_span=(0, len(read_ops)), q_out=col_qout)
    nbl_deck(os.path.join(a.out, "nbl.sp"))
    nbl_codes_deck(os.path.join(a.out, "nbl_codes.sp"))
    leak_deck(os.path.join(a.out, "leak.sp"))
    reset_deck(os.path.join(a.out, "reset.sp"))
    inputs_deck(os.path.join(a.out, "inputs.sp"))


if __name__ == "__main__":
    main()
