#!/usr/bin/env python3
# ==============================================================================================
# blm.py: one die's bit-line margin, on the control's own windows (a command bench of the
# sign-off: one run per corner and sample)
# ==============================================================================================
# Every deck shares the sign-off's header (models, corner, this sample's seed) and its cell
# netlist.  The windows come from the control's transistors (review R2):
#   timing  the sequence deck (below) on the corner's nominal die, once for every sample of a
#           corner: the control, the row decoder, the replica column and row 15 of the sixteen
#           columns, at 20 MHz: a preset, trial 0 and trial 1 of the replica, CAL_DONE, then a
#           write of 0 and a write of 1 into row 15.  The control's lines to the replica and to
#           the array are written out whole (timing_KEY/waves.txt beside the samples' folders).
#   replica the die's replica column on those lines, one transient a code c: preset (all 8
#           cells to 1 at code 7 from VSS), trial 0 (write 0 from TAP at c), trial 1 (write 1).
#           The first c whose three steps pass locks c + 1; none, or only c = 7, locks 7 with
#           the flag (the FSM's rule, rtl/erdon_cal.sv).  All codes run in one ngspice run,
#           the code lines altered between transients, so the same cells.  The search starts
#           at the corner's nominal die's code (found once a corner under the timing run's
#           lock) and steps to the boundary: the passing code and the failing one below it
#           are both simulated on every die (search).  A code expected to fail runs to trial
#           0's edge first.
#   row     the die's row 15 of all sixteen columns written 0 and then 1 (all 16 bits flip;
#           the other fifteen as one copy with m = 15) on
#           the array's lines at the locked code, the two writes back to back (the first
#           cycle's idle rest is left out; 8 ns of precharge stay): V_low(d) is the highest
#           level of column 15's low bitline while the wordline is high after BOOST (plan).
#   flip    one array cell's flip point, both directions (benches/flip.sp).
# The extractor (python3 -m blm) reads the flip sweeps and V_low and prints the figures.
# On the corner's nominal die (the header's MC_MM_SWITCH=0, a run without samples) two more
# decks print the rail at code 7 (row deck, rail_*7_*) and the replica's V_low at the locked
# code against the array's (vlow_rep*, vlow_gap*).  cpu.txt in the die's folder gives each
# ngspice run's CPU time.
# Drift (review F5): with cal_vdd and cal_temp set (the row's `at`), the replica decks and their
# timing run at that supply and temperature, and the row at the corner's own.
# Die control (die_control = 1, outside CI): the sequence deck is run again on the die itself at
# the locked code, so its own control drives its own array, and V_low is printed from both.
import fcntl
import hashlib
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
# the column bench's stand-in for the unselected cells
from gen_bench import held_cells  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
# the control's port list, as the model and sense benches instantiate it
from model import CTL_PORTS  # noqa: E402

T = 50.0            # ns, 20 MHz
T0 = 20.0           # ns, first CLK rising edge
FSM_LAG = 2.0       # ns after CLK falling: the FSM's outputs follow FCLK, after RUN has ended
# CLK rising edges: 0 settles, 1 preset, 2 trial 0, 3 trial 1, 4 CODE_MAIN loads, 5 write 0,
# 6 write 1
K_PRESET, K_WRITE0 = 1, 5
REP_LINES = ("rpchb", "rwen", "rd", "rwl", "footr", "boostr", "rc0", "tapsel", "diven")
ROW_LINES = ("pchb", "wen", "foot", "boost", "wl15", "dr15")
REP_SHIFT = T0 + K_PRESET * T - 5.0       # the replica deck: 5 ns before the preset's edge
TOL = 0.002         # V: the recorded lines are thinned to within this of the simulated points
CPU = []            # (deck, user s, system s) of each ngspice run of this process


def fail(msg):
    sys.exit(f"error: blm: {msg}")


def edge(k, lag=0.0):
    return T0 + k * T + lag


T_DECIDE = edge(K_PRESET + 2, T / 2 + FSM_LAG)       # the FSM's edge after trial 1
T_END = edge(K_WRITE0 + 1) + 40.0
SAMPLE = [edge(k, T / 2) - 0.5 for k in range(K_PRESET, K_PRESET + 3)]   # before each FSM edge


def level(name, changes):
    """A logic source: changes = [(time ns, 0 or 1), ...] from 0 at t = 0."""
    pts, v = ["0 0"], 0
    for t, b in changes:
        if b != v:
            pts.append(f"{t:.3f}n {{{v}*vdd}} {t + 0.1:.3f}n {{{b}*vdd}}")
            v = b
    return f"V{name} {name} 0 PWL(" + " ".join(pts) + ")"


FLIP_SEED = 500009      # added to the sample's seed for the flip deck (header, flip=True)


def header(folder, cal=None, nominal=False, flip=False):
    """The sign-off's header, or a copy with mismatch off (the nominal die) and/or at the
    calibration's supply and temperature, or (flip) with the seed moved by FLIP_SEED; the copy
    is written in the bench's folder.  The flip deck's cell is its first device, as the replica
    deck's cell 0 is, so on the sample's own seed the array cell drew replica cell 0's mismatch
    and the code followed the cell it was judged on (control notes, failure 23)."""
    path = os.environ["SIGNOFF_HEADER"]
    if not cal and not nominal and not flip:
        return path
    text = open(path).read()
    if flip:
        text, n = re.subn(r"^\.option seed=(\d+)\s*$",
                          lambda m: f".option seed={int(m.group(1)) + FLIP_SEED}", text, flags=re.M)
        if n != 1:
            fail(f"{path} has {n} seed lines, not one")
    if cal:
        text, n1 = re.subn(r"^\.temp\s+\S+\s*$", f".temp {cal[1]}", text, flags=re.M)
        text, n2 = re.subn(r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={cal[0]}", text,
                           flags=re.M)
        if n1 != 1 or n2 != 1:
            fail(f"{path} has {n1} .temp and {n2} vdd lines, not one each")
    if nominal:
        text, n = re.subn(r"^\.param MC_MM_SWITCH=\d\s*$", ".param MC_MM_SWITCH=0", text,
                          flags=re.M)
        if n != 1:
            fail(f"{path} has {n} mismatch switches, not one")
    tag = (("_nominal" if nominal else "") + (f"_cal{cal[0]}v{cal[1]}c" if cal else "")
           + ("_flip" if flip else ""))
    out = os.path.join(folder, f"header{tag}.spice")
    with open(out, "w") as f:
        f.write(f"* the sign-off's header{tag.replace('_', ' ')} (written by benches/blm.py)\n"
                + text)
    return out


def run(name, lines, work, head=None):
    deck = os.path.join(work, name + ".sp")
    log = os.path.join(work, name + ".log")
    top = [f"* blm bench, {name}", f".include {head or os.environ['SIGNOFF_HEADER']}",
           f".include {os.environ['SIGNOFF_NETLIST']}"]
    with open(deck, "w") as f:
        f.write("\n".join(top + lines) + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        r = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=out,
                           stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU.append((name, after.ru_utime - before.ru_utime, after.ru_stime - before.ru_stime))
    text = open(log).read()
    if r.returncode != 0 or re.search(r"^(Error|error)", text, re.M):
        fail(f"ngspice {name} failed (exit {r.returncode}); see {log}")
    return text


def figure(text, name, log):
    m = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if not m:
        fail(f"no {name} in {log}")
    try:
        return float(m[-1])
    except ValueError:
        fail(f"{name} = {m[-1]} is not a number in {log}")


# ---------------------------------------------------------------- the array's critical row
def kit_devices(cell):
    """Ports and kit device lines of one of our cells (cells/CELL.spice)."""
    path = os.path.join(ROOT, "cells", f"{cell}.spice")
    m = re.search(rf"^\.subckt {cell} (.*?)$(.*?)^\.ends", open(path).read(), re.M | re.S)
    if not m:
        fail(f"no subckt {cell} in {path}")
    lines = [ln.split() for ln in m.group(2).splitlines() if ln.startswith("X")]
    if not lines or any(not ln[5].startswith("sky130_fd_pr__") for ln in lines):
        fail(f"{path}: only kit devices can be merged")
    return m.group(1).split(), lines


def others(n, d, wen, pchb, nbl, wl15):
    """The other n columns' row-15 paths as one copy whose kit devices carry m = n: the cell,
    precharge, write driver, held cells (held_cells) and wire of one column, each device n in
    parallel, with the mismatch of their mean (one draw, scaled by the kit's mult).  They load
    the rail and the control's lines as n columns do; column 15 alone is a die's own cell.  Their
    data is an ideal copy of d, so that d's register drives one write driver, as each register
    does in the macro (driving all sixteen, it moved d 4.8 ns after its clock at sf_cold; control
    notes, failure 22)."""
    nets = {"BL": "BLO", "BLB": "BLBO", "WL": wl15, "D": "DO", "WEN": wen, "PCHB": pchb,
            "NBL": nbl, "VDD": "VDD", "VSS": "0"}
    L = [f"EDO DO 0 {d} 0 1"]
    for inst, cell in (("c", "bitcell"), ("p", "precharge"), ("w", "write_driver")):
        ports, lines = kit_devices(cell)
        for ln in lines:
            nodes = [nets.get(x, x) if x in ports else f"o{inst}_{x}" for x in ln[1:5]]
            L.append(f"XO{inst}{ln[0]} {' '.join(nodes)} {' '.join(ln[5:])} mult={n} m={n}")
    L += held_cells("BLO", "BLBO", "0", "XOH", n)
    # one column's wire (cells/wireload.spice) n times, on the nets it loads in row 15
    path = os.path.join(ROOT, "cells", "wireload.spice")
    caps = dict(re.findall(r"^C(BL|BLB|NBL|WL15)\s+\S+\s+VSS\s+([\d.]+)f\s*$",
                           open(path).read(), re.M))
    if len(caps) != 4:
        fail(f"{path}: no CBL, CBLB, CNBL and CWL15 of the form 'Cx NODE VSS <n>f'")
    for name, node in (("BL", "BLO"), ("BLB", "BLBO"), ("NBL", nbl), ("WL", wl15)):
        c = float(caps["WL15" if name == "WL" else name]) * n
        L.append(f"CO{name} {node} 0 {c:g}f")
    return L


def array(d, wen, pchb, nbl, wl15, codes):
    """Row 15 of the sixteen columns: column 15 drawn whole with the bank, the other fifteen as
    one copy with m = 15 (others); the same instances in the same order in every deck."""
    wl = " ".join(["0"] * 15 + [wl15])
    L = others(15, d, wen, pchb, nbl, wl15)
    L.append(f"XCOL15 {wl} BL15 BLB15 {d} {wen} {pchb} SAE {nbl} Q15 VDD 0 FOOT BOOST {codes} "
             "column_core")
    L.append(f"XWIRE15 BL15 BLB15 {nbl} {wl} 0 wireload")
    # the control's trunks across the sixteen column slots (cells/trunkload.spice)
    L += [f"XTRUNK{k} SAE {wen} {pchb} 0 trunkload" for k in range(16)]
    ic = ["v(oc_q)={vdd} v(oc_qb)=0"]
    for r in range(16):               # column 15: row 15 holds 1, the rest a checkerboard
        v = 1 if r == 15 else (r + 15) % 2
        ic.append(f"v(xcol15.xcol.xc{r}.q)={{{v}*vdd}} v(xcol15.xcol.xc{r}.qb)={{{1 - v}*vdd}}")
    for i in range(0, len(ic), 4):
        L.append(".ic " + " ".join(ic[i:i + 4]))
    return L


# the stored bits: the other columns' copy (counts 15) and column 15's cell
QS = [("v(oc_q)", 15), ("v(xcol15.xcol.xc15.q)", 1)]


def row_measures(w0, w1, tmid, tend):
    """V_low of both writes on the array's own wordline and BOOST, and the row's flips."""
    L = []
    for d, w in ((0, w0), (1, w1)):
        for n in ("wr", "wf", "br"):
            L.append(f"let {n}{d} = -1")
        L += [f"meas tran wr{d} when v(wl15)=$&vh rise=1 from={w:.3f}n",
              f"meas tran wf{d} when v(wl15)=$&vh fall=1 from={w:.3f}n",
              f"meas tran br{d} when v(boost)=$&vh rise=1 from={w:.3f}n",
              f"if wr{d} lt 0 or wf{d} lt wr{d} or br{d} lt 0",
              f"  echo \"error: write {d}: no wordline or BOOST edge\"", "  quit 1", "end",
              f"let ws{d} = max(wr{d}, br{d}) + 0.1e-9",
              f"let wl{d}_ns = (wf{d} - wr{d}) * 1e9"]
    L += ["meas tran vlow0 max v(bl15) from=$&ws0 to=$&wf0",
          "meas tran vlow1 max v(blb15) from=$&ws1 to=$&wf1",
          "let flips0 = 0", "let flips1 = 0"]
    for i, (q, k) in enumerate(QS):
        L += [f"meas tran qa{i} find {q} at={tmid:.3f}n",
              f"meas tran qb{i} find {q} at={tend:.3f}n",
              f"let flips0 = flips0 + {k} * (qa{i} lt vh)",
              f"let flips1 = flips1 + {k} * (qb{i} gt vh)"]
    L += ["echo \"vlow0 = $&vlow0\"", "echo \"vlow1 = $&vlow1\"",
          "echo \"wl0_ns = $&wl0_ns\"", "echo \"wl1_ns = $&wl1_ns\"",
          "echo \"row_flips0 = $&flips0\"", "echo \"row_flips1 = $&flips1\""]
    return L


def check_flips(text, log):
    for d in (0, 1):
        n = figure(text, f"row_flips{d}", log)
        if n != 16:
            fail(f"the row write of direction {d} flipped {n:.0f} of 16 bits; see {log}")


# ---------------------------------------------------------------- the sequence on transistors
def sequence(c, lock, work, name, head):
    return run(name, sequence_deck(c, lock, name), work, head)


def sequence_deck(c, lock, name):
    """The control drives the replica (code c's preset and trials, the FSM's outputs as
    sources) and then, with CAL_DONE and code `lock`, two writes of row 15."""
    wl = " ".join(f"WL{r}" for r in range(16))
    fe = [edge(k, T / 2 + FSM_LAG) for k in range(K_PRESET - 1, K_PRESET + 3)]
    kw = [edge(K_WRITE0 - 1, -20.0), edge(K_WRITE0 + 1, -20.0)]     # 20 ns before the edges
    L = [f".include {ROOT}/cells/replica_column.spice", f".include {ROOT}/cells/column.spice",
         f".include {ROOT}/cells/column_core.spice", "VDD VDD 0 {vdd}"]
    L += array("DR15", "WEN", "PCHB", "NBL", "WL15", "MC0 MC1 MC2")
    # the control's ports as the model bench writes them; row 15's address, one data line
    ports = CTL_PORTS.replace(" A0 A1 A2 A3 ", " A A A A ", 1)
    ports = ports.replace(" " + " ".join(f"D{i}" for i in range(16)) + " ", " D" * 16 + " ", 1)
    L += [f"VCLK CLK 0 PULSE(0 {{vdd}} {T0}n 0.1n 0.1n {T / 2 - 0.1}n {T}n)", "VA A 0 {vdd}",
          f"XCTL {ports} control",
          "XREP RWL RWEN RD TAPSEL FOOTR BOOSTR RC0 RC1 RC2 ALL0 ALL1 RPCHB DIVEN VDD 0 "
          "replica_column",
          f"XDEC AR0 AR1 AR2 AR3 WLEN {wl} VDD 0 row_decoder",
          ".ic " + " ".join(f"v(xrep.q{i})=0 v(xrep.qb{i})={{vdd}}" for i in range(8))]
    # the FSM: a preset, trial 0, trial 1, then CAL_DONE with the locked code
    L += [level("REQP", [(fe[0], 1), (fe[1], 0)]), level("REQT0", [(fe[1], 1), (fe[2], 0)]),
          level("REQT1", [(fe[2], 1), (fe[3], 0)]), level("DONE", [(fe[3], 1)])]
    L += [level(f"FC{i}", [(0, (c >> i) & 1), (fe[3], (lock >> i) & 1)]) for i in range(3)]
    L += [level("EN", [(kw[0], 1), (kw[1] + T, 0)]), level("WE", [(kw[0], 1), (kw[1] + T, 0)]),
          level("D", [(kw[1], 1)])]
    lines = " ".join(f"v({n})" for n in REP_LINES + ROW_LINES)
    L += [".csparam vddc = {vdd}", ".control", "set num_threads=1", "option method=gear",
          "option klu",
          f"save v(all0) v(all1) v(bl15) v(blb15) v(nbl) {lines} " + " ".join(q for q, _ in QS),
          f"tran 0.1n {T_END:.3f}n", "let vh = vddc / 2"]
    L += replica_measures(SAMPLE)
    L += row_measures(edge(K_WRITE0), edge(K_WRITE0 + 1), edge(K_WRITE0 + 1) - 1.0, T_END - 0.5)
    return L + ["set wr_singlescale", "set wr_vecnames", f"wrdata {name}_waves.txt {lines}",
                ".endc", ".end"]


def replica_measures(at):
    """The FSM's rule at its sampling edges (the preset's, trial 0's and trial 1's, as many as
    given): ones = ALL1 & !ALL0, zeros = ALL0 & !ALL1."""
    L = []
    for tag, t in zip(("a", "b", "c"), at):
        L += [f"meas tran {tag}1 find v(all1) at={t:.3f}n",
              f"meas tran {tag}0 find v(all0) at={t:.3f}n"]
    rules = [("preset", "(a1 gt vh) and (a0 lt vh)"), ("trial0", "(b0 gt vh) and (b1 lt vh)"),
             ("trial1", "(c1 gt vh) and (c0 lt vh)")][:len(at)]
    return (L + [f"let {n} = {r}" for n, r in rules]
            + [f"echo \"{n} = $&{n}\"" for n, _ in rules])


# ---------------------------------------------------------------- the control's lines, recorded
def thin(ts, vs):
    """The fewest points whose straight lines stay within TOL of every simulated point (a
    swinging door: the slopes from the last kept point that keep every point since in band)."""
    out, a, lo, hi = [(ts[0], vs[0])], 0, -1e30, 1e30
    for k in range(1, len(ts)):
        dt = ts[k] - ts[a]
        s = (vs[k] - vs[a]) / dt
        if s < lo or s > hi:
            a = k - 1
            out.append((ts[a], vs[a]))
            lo, hi, dt = -1e30, 1e30, ts[k] - ts[a]
        lo = max(lo, (vs[k] - TOL - vs[a]) / dt)
        hi = min(hi, (vs[k] + TOL - vs[a]) / dt)
    out.append((ts[-1], vs[-1]))
    return out


def timing(work, cal=None):
    """The control's recorded lines at this corner (or at the calibration's conditions): run
    once on the nominal die for every sample of the corner, in the bench's folder (emptied by
    the sign-off at each run), under a lock; keyed by the header less its seed and title, the
    cell netlist and the deck, so a changed design never reuses an old record."""
    base = re.sub(r"^(\*.*|\.option seed=.*|\.param MC_MM_SWITCH=.*)$", "",
                  open(os.environ["SIGNOFF_HEADER"]).read(), flags=re.M)
    deck = sequence_deck(0, 1, "timing")
    key = hashlib.sha1("\n".join([base, str(cal), open(os.environ["SIGNOFF_NETLIST"]).read()]
                                 + deck).encode()).hexdigest()[:12]
    folder = os.path.join(os.path.dirname(os.path.abspath(work)), f"timing_{key}")
    os.makedirs(folder, exist_ok=True)
    waves = os.path.join(folder, "waves.txt")
    with open(os.path.join(folder, "lock"), "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        if os.path.exists(os.path.join(folder, "failed")):
            fail(f"the control's timing run failed; see {folder}")
        if not os.path.exists(waves):
            try:
                run("timing", deck, folder, header(folder, cal, nominal=True))
                os.replace(os.path.join(folder, "timing_waves.txt"), waves)
            except SystemExit:
                open(os.path.join(folder, "failed"), "w").close()
                raise
    out = read_lines(waves)
    out["folder"] = folder
    return out


def read_lines(waves):
    """The recorded lines, thinned (thin), and the row deck's two segments."""
    rows = [ln.split() for ln in open(waves) if ln.strip()]
    names = [n.lower() for n in rows[0]]
    data = [[float(x) for x in r] for r in rows[1:]]
    data = [r for i, r in enumerate(data) if i == 0 or r[0] > data[i - 1][0]]
    ts = [r[0] * 1e9 for r in data]
    out = {}
    for name in REP_LINES + ROW_LINES:
        if f"v({name})" not in names:
            fail(f"no v({name}) in {waves}")
        col = names.index(f"v({name})")
        out[name] = thin(ts, [r[col] for r in data])
    # the row deck: each write from 5 ns before its CLK edge to 3 ns after the array's lines
    # last moved, back to back (the idle rest of the first cycle, precharge on, is left out)
    ends = []
    for k in (K_WRITE0, K_WRITE0 + 1):
        lo, hi = edge(k), edge(k + 1) - 5.0
        moved = [p[0] for n in ROW_LINES for p in out[n][1:-1] if lo < p[0] < hi]
        if not moved:
            fail(f"the array's lines never move in the write at {lo:.0f} ns; see {waves}")
        ends.append(max(moved) + 3.0)
    s0 = edge(K_WRITE0) - 5.0
    s1 = edge(K_WRITE0 + 1) - 5.0 - (ends[0] - s0)
    out["row_segs"] = [(edge(K_WRITE0) - 5.0, ends[0], s0),
                       (edge(K_WRITE0 + 1) - 5.0, ends[1], s1)]
    return out


def nominal_passed(waves, cal):
    """The lowest passing code of the corner's nominal die on these lines, by the FSM's own
    search from code 0: found once a corner, in the timing run's folder and under its lock,
    as the first code of every die's search."""
    folder = waves["folder"]
    path = os.path.join(folder, "nominal_passed")
    with open(os.path.join(folder, "lock"), "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        if not os.path.exists(path):
            # from code 0, the search is the FSM's own: up to the first code that passes
            passed = replica(0, waves, folder, header(folder, cal, nominal=True),
                             "replica_nominal")[0]
            with open(path, "w") as f:
                f.write(f"{'none' if passed is None else passed}\n")
        text = open(path).read().strip()
    return None if text == "none" else int(text)


def replay_points(wave, segs):
    """A recorded line's points as played: segs = [(from, to, shift), ...] of the timing run's
    time, each played at its time less shift; the first value holds from 0.  Returns
    [(time ns, value)] as written (times to 0.1 ps, values to 0.1 mV)."""
    first = min(wave, key=lambda p: abs(p[0] - segs[0][0]))[1]
    pts, last = [("0", f"{first:.4f}")], 0.0
    for t_from, t_to, shift in segs:
        for t, v in wave:
            if t_from <= t <= t_to and t - shift > last + 1e-4:
                pts.append((f"{t - shift:.4f}", f"{v:.4f}"))
                last = t - shift
    return pts


def replay(node, wave, segs):
    """A recorded line as a PWL source (replay_points)."""
    body = [f"{t} {v}" if t == "0" else f"{t}n {v}" for t, v in replay_points(wave, segs)]
    return f"VW{node} {node} 0 PWL(" + " ".join(body) + ")"


def replica_circuit(waves):
    """The replica on the recorded lines with its code lines in the preset's shape, and a
    function giving the .control lines that set code c before a transient: RC_i = preset |
    c_i, so the preset's shape where c_i is 0 and VDD where it is 1."""
    seg = [(REP_SHIFT, T_DECIDE, REP_SHIFT)]
    L = [f".include {ROOT}/cells/replica_column.spice", "VDD VDD 0 {vdd}"]
    for n in REP_LINES:
        if n != "rc0":
            L.append(replay(n.upper(), waves[n], seg))
    L += [replay(f"RC{i}", waves["rc0"], seg) for i in range(3)]
    L.append("X1 RWL RWEN RD TAPSEL FOOTR BOOSTR RC0 RC1 RC2 ALL0 ALL1 RPCHB DIVEN VDD 0 "
             "replica_column")
    L.append(".ic " + " ".join(f"v(x1.q{i})=0 v(x1.qb{i})={{vdd}}" for i in range(8)))
    L += [".csparam vddc = {vdd}", ".control", "set num_threads=1", "option method=gear",
          "option klu", "option bypass=1"]
    # the same points in seconds, for alter (which takes no unit suffix)
    shape = " ".join(f"{t} {v}" if t == "0" else f"{float(t) * 1e-9:.7g} {v}"
                     for t, v in replay_points(waves["rc0"], seg))
    flat = f"0 $&vddc {(T_DECIDE - REP_SHIFT) * 1e-9:.7g} $&vddc"

    def code(c):
        return [f"alter @vwrc{i}[pwl] = [ {flat if (c >> i) & 1 else shape} ]"
                for i in range(3)]
    return L, code


def replica_tran(c, stop, at, steps):
    """One transient of the replica at code c to `stop` (ns), the FSM's rule at the edges
    `at`; `ok` is left set to 1 where every one of `steps` passed."""
    # a 0.25 ns ceiling on the step, as the column and macro decks' calibration has
    L = [f"tran 0.1n {stop:.3f}n 0 0.25n", "let vh = vddc / 2"]
    L += replica_measures([t - REP_SHIFT for t in at])
    return L + [f"echo \"code {c} to {stop:.1f} ns: " + ", ".join(f"{n} $&{n}" for n in steps)
                + "\"", f"let ok = {' and '.join(steps)}", "set ok = \"$&ok\"", "destroy all"]


def replica(first, waves, work, head, name):
    """The die's code search (search, from code `first`) in one ngspice run: the codes differ
    only in the replica's code lines, altered between transients, so the die keeps its
    mismatch and the netlist is read once.  A code expected to fail is first run to trial 0's
    sampling edge alone (a failing code fails at trial 0 here; only where the preset and trial
    0 pass does its whole transient follow).  Returns (code or None, codes tried)."""
    L, code = replica_circuit(waves)
    full = ("preset", "trial0", "trial1")

    def test(c, expect):
        T = code(c) + [f"echo \"tried = {c}\""]
        if expect:
            return T + replica_tran(c, T_DECIDE - REP_SHIFT, SAMPLE, full)
        return (T + replica_tran(c, SAMPLE[1] - REP_SHIFT + 0.5, SAMPLE[:2], full[:2])
                + ["if $ok eq 1"] + replica_tran(c, T_DECIDE - REP_SHIFT, SAMPLE, full)
                + ["end"])

    def emit(node):
        if node[0] == "done":
            return [f"echo \"passed = {'none' if node[1] is None else node[1]}\""]
        _, c, expect, on_pass, on_fail = node
        return test(c, expect) + ["if $ok eq 1"] + emit(on_pass) + ["else"] + emit(on_fail) \
            + ["end"]

    text = run(name, L + ["save v(all0) v(all1)"] + emit(search_tree(first)) + [".endc", ".end"],
               work, head)
    tried = [int(c) for c in re.findall(r"^tried = (\d)\s*$", text, re.M)]
    passed = re.findall(r"^passed = (\d|none)\s*$", text, re.M)
    if len(passed) != 1 or not tried:
        fail(f"the replica's search ended without a code; see {os.path.join(work, name)}.log")
    return (None if passed[0] == "none" else int(passed[0])), tried


def search(first, test):
    """The lowest code whose replica passes, as the FSM's search from code 0 finds it, where
    pass(c) is monotonic in c (more assist, a lower bitline: a code passes if any lower code
    does).  The search starts at `first` (the corner's nominal die's code) and steps down
    after a pass, up after a fail, until a passing code stands beside a failing one below it
    (or is code 0), so the boundary is simulated on every die.  test(c, expect) runs code c;
    expect is the outcome the last step predicts.  Returns (code or None, codes tried)."""
    lo, hi, c, expect, tried = -1, 8, first, True, []
    while True:
        tried.append(c)
        if test(c, expect):
            hi = c
        else:
            lo = c
        if hi == lo + 1 or hi == 0:
            return (hi if hi < 8 else None), tried
        c, expect = (c - 1, False) if hi == c else (c + 1, True)


def search_tree(first):
    """search's decisions from `first` as a tree, for a deck that cannot call back: a node is
    ("test", c, expect, node if c passes, node if it fails) or ("done", code or None)."""
    class Ask(Exception):
        pass

    def grow(outcomes):
        asked = []

        def test(c, expect):
            asked.append((c, expect))
            if len(asked) > len(outcomes):
                raise Ask
            return outcomes[len(asked) - 1]
        try:
            return ("done", search(first, test)[0])
        except Ask:
            c, expect = asked[-1]
            return ("test", c, expect, grow(outcomes + [True]), grow(outcomes + [False]))
    return grow([])


def head_measures(code, w0, w1):
    """The head of each write (review D2): NBL where FOOT falls through VDD/2 (the rail the
    boost starts from), and the lead of the last of the code's plates to fall through VDD/2
    over the wordline's rise through VDD/2."""
    plates = [f"xcol15.xbank.p{k}" for k in range(3) if (code >> k) & 1]
    L = []
    for d, w in ((0, w0), (1, w1)):
        L += [f"let ft{d} = -1", f"let hw{d} = -1",
              f"meas tran ft{d} when v(foot)=$&vh fall=1 from={w:.3f}n",
              f"meas tran hw{d} when v(wl15)=$&vh rise=1 from={w:.3f}n", f"let pl{d} = 0"]
        for k, p in enumerate(plates):
            L += [f"let pf{d}{k} = -1", f"meas tran pf{d}{k} when v({p})=$&vh fall=1 from={w:.3f}n",
                  f"if pf{d}{k} lt 0", f"  echo \"error: write {d}: plate {p} did not fall\"",
                  "  quit 1", "end", f"let pl{d} = max(pl{d}, pf{d}{k})"]
        L += [f"if ft{d} lt 0 or hw{d} lt 0",
              f"  echo \"error: write {d}: no FOOT fall or wordline rise\"", "  quit 1", "end",
              f"meas tran nf{d} find v(nbl) at=$&ft{d}",
              f"let lead{d} = (hw{d} - pl{d}) * 1e9",
              f"echo \"rail_foot{d} = $&nf{d}\"", f"echo \"plate_lead{d}_ns = $&lead{d}\""]
    return L


def row(code, waves, work, name="row_write", rail=False, head=False):
    """Row 15 written 0 and then 1 at `code`; rail: NBL, the wordline, BOOST and the bank's
    plate written out whole ({name}_rail.txt), for the rail's figures (rail_figures); head:
    the head's figures (head_measures)."""
    segs = waves["row_segs"]
    t_end = segs[1][1] - segs[1][2]
    L = [f".include {ROOT}/cells/column.spice", f".include {ROOT}/cells/column_core.spice",
         "VDD VDD 0 {vdd}", "VSAE SAE 0 0"]
    for n in ROW_LINES:
        L.append(replay(n.upper(), waves[n], segs))
    L += [f"VC{i} C{i} 0 {{{(code >> i) & 1}*vdd}}" for i in range(3)]
    L += array("DR15", "WEN", "PCHB", "NBL", "WL15", "C0 C1 C2")
    w0, w1 = edge(K_WRITE0) - segs[0][2], edge(K_WRITE0 + 1) - segs[1][2]
    L += [".csparam vddc = {vdd}", ".control", "set num_threads=1", "option method=gear",
          "option klu", "option bypass=1",
          "save v(bl15) v(blb15) v(nbl) v(wl15) v(boost) " + " ".join(q for q, _ in QS)
          + (f" v({PLATE})" if rail else "")
          + (" v(foot) " + " ".join(f"v(xcol15.xbank.p{k})" for k in range(3)) if head else ""),
          f"tran 0.1n {t_end:.3f}n", "let vh = vddc / 2"]
    L += row_measures(w0, w1, w1 - 5.5, t_end - 0.5)
    if head:
        L += head_measures(code, w0, w1)
    if rail:
        L += ["echo \"vdd_rail = $&vddc\"", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}_rail.txt v(nbl) v(wl15) v(boost) v({PLATE})"]
    text = run(name, L + [".endc", ".end"], work)
    check_flips(text, os.path.join(work, f"{name}.log"))
    return text


# ---------------------------------------------------------------- the nominal die's own figures
PLATE = "xcol15.xbank.p2"       # the bank's code-2 plate: four of its seven units


def nominal_die():
    """True where the sign-off's header switches mismatch off (the corner's nominal die, a run
    without samples), False where it switches it on (a sample)."""
    path = os.environ["SIGNOFF_HEADER"]
    m = re.findall(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", open(path).read(), re.M)
    if len(m) != 1 or m[0] not in ("0", "1"):
        fail(f"{path} does not tell a sample from the nominal die: MC_MM_SWITCH {m}, "
             "not one 0 or 1")
    return m[0] == "0"


def crossing(ts, vs, level, rising, t_from):
    """The first time after t_from that vs passes level in the given direction (linear between
    points), or None."""
    for k in range(1, len(ts)):
        if ts[k] <= t_from:
            continue
        a, b = vs[k - 1] - level, vs[k] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            return ts[k - 1] + (ts[k] - ts[k - 1]) * a / (a - b)
    return None


def rail_figures(ts, nbl, wl, boost, plate, vh, t_from):
    """One write's rail at code 7 (review D1, restated), from t_from: the plate falls through
    vh after BOOST rises (t_p); the depth is NBL's highest level in the nanosecond before t_p
    (just before the plates fall) less its lowest from t_p until the wordline falls through vh
    (t_wf); the rise is NBL's highest level from that lowest point until t_wf, less that
    lowest.  Returns (depth, rise) in volts."""
    t_b = crossing(ts, boost, vh, True, t_from)
    t_p = None if t_b is None else crossing(ts, plate, vh, False, t_b)
    t_wf = None if t_p is None else crossing(ts, wl, vh, False, t_p)
    if t_wf is None:
        fail(f"no BOOST rise, plate fall and wordline fall after {t_from * 1e9:.1f} ns")
    pre = max(v for t, v in zip(ts, nbl) if t_p - 1e-9 <= t <= t_p)
    k_lo = min((k for k, t in enumerate(ts) if t_p <= t <= t_wf), key=lambda k: nbl[k])
    hi = max(v for t, v in zip(ts[k_lo:], nbl[k_lo:]) if t <= t_wf)
    return pre - nbl[k_lo], hi - nbl[k_lo]


def rail7(waves, work):
    """The array's rail at code 7, both writes (all 16 bits flip in each)."""
    text = row(7, waves, work, "row_code7", rail=True)
    vh = figure(text, "vdd_rail", os.path.join(work, "row_code7.log")) / 2
    path = os.path.join(work, "row_code7_rail.txt")
    rows = [ln.split() for ln in open(path) if ln.strip()]
    names = [n.lower() for n in rows[0]]
    cols = [names.index(n) for n in ("time", "v(nbl)", "v(wl15)", "v(boost)", f"v({PLATE})")]
    data = list(zip(*[[float(r[c]) for c in cols] for r in rows[1:]]))
    segs = waves["row_segs"]
    out = []
    for d in (0, 1):
        t_from = (edge(K_WRITE0 + d) - segs[d][2] - 2.0) * 1e-9
        depth, rise = rail_figures(*data, vh, t_from)
        out.append((1e3 * depth, 1e3 * rise, 100 * rise / depth))
        print(f"rail_depth7_w{d}_mv = {out[-1][0]:.3f}")
        print(f"rail_rise7_w{d}_mv = {out[-1][1]:.3f}")
        print(f"rail_rise7_w{d}_pct = {out[-1][2]:.2f}")
    worst = max(out, key=lambda f: f[2])
    print(f"rail_depth7_mv = {worst[0]:.3f}")
    print(f"rail_rise7_mv = {worst[1]:.3f}")
    print(f"rail_rise7_pct = {worst[2]:.2f}")


def vlow_gap(code, waves, work, head, row_text):
    """The replica's V_low at the locked code against the array's (vlow0, vlow1 of the row
    deck), on the nominal die: in trial d the replica's V_low is the highest level of its low
    bitline while RWL is high after BOOSTR rises (the array's definition), taken from its
    start, the bitline's level where FOOTR falls through VDD/2.  A positive gap: the array's
    low bitline sits higher (less assist) than the replica certified."""
    L, setcode = replica_circuit(waves)
    L += setcode(code) + ["save v(all0) v(all1) v(rwl) v(boostr) v(footr) v(x1.rbl) v(x1.rblb)",
                          f"tran 0.1n {T_DECIDE - REP_SHIFT:.3f}n 0 0.25n", "let vh = vddc / 2"]
    L += replica_measures([t - REP_SHIFT for t in SAMPLE])
    for d, bl in ((0, "rbl"), (1, "rblb")):
        t0 = edge(K_PRESET + 1 + d) - REP_SHIFT
        L += [f"meas tran rr{d} when v(rwl)=$&vh rise=1 from={t0:.3f}n",
              f"meas tran rf{d} when v(rwl)=$&vh fall=1 from={t0:.3f}n",
              f"meas tran rb{d} when v(boostr)=$&vh rise=1 from={t0:.3f}n",
              f"meas tran ff{d} when v(footr)=$&vh fall=1 from={t0:.3f}n",
              f"let rs{d} = max(rr{d}, rb{d}) + 0.1e-9",
              f"meas tran rv{d} max v(x1.{bl}) from=$&rs{d} to=$&rf{d}",
              f"meas tran st{d} find v(x1.{bl}) at=$&ff{d}",
              f"let rep{d} = rv{d} - st{d}", f"echo \"rep{d} = $&rep{d}\""]
    name = f"replica_c{code}_gap"
    text = run(name, L + [".endc", ".end"], work, head)
    log = os.path.join(work, f"{name}.log")
    gaps = []
    for d in (0, 1):
        rep = 1e3 * figure(text, f"rep{d}", log)
        gaps.append(1e3 * figure(row_text, f"vlow{d}", "the row deck's log") - rep)
        print(f"vlow_rep{d}_mv = {rep:.3f}")
        print(f"vlow_gap{d}_mv = {gaps[-1]:.3f}")
    print(f"vlow_gap_mv = {max(gaps, key=abs):.3f}")


def write_cpu(work):
    """Each ngspice run's CPU time (user plus system, s) in cpu.txt of the die's folder, and
    the die's whole, this process and the extractor included; the corner's own runs (the
    timing run and the nominal die's search), where this die ran them, stand on their own
    lines and outside the die's whole."""
    own = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    total = sum(r.ru_utime + r.ru_stime for r in own)
    with open(os.path.join(work, "cpu.txt"), "w") as f:
        for name, user, system in CPU:
            f.write(f"{name} {user + system:.3f}\n")
        corner = sum(u + s for n, u, s in CPU if n in ("timing", "replica_nominal"))
        f.write(f"die {total - corner:.3f}\n")


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        fail("run me through the sign-off tool (signoff sim ... blm)")
    cal = None
    if "SIGNOFF_CAL_VDD" in os.environ or "SIGNOFF_CAL_TEMP" in os.environ:
        try:
            cal = (float(os.environ["SIGNOFF_CAL_VDD"]), float(os.environ["SIGNOFF_CAL_TEMP"]))
        except (KeyError, ValueError):
            fail("drift needs both cal_vdd and cal_temp, as numbers")
    nominal = nominal_die()
    rep_waves = timing(work, cal)
    row_waves = timing(work) if cal else rep_waves
    rep_head = header(work, cal) if cal else None
    first = nominal_passed(rep_waves, cal)
    passed, tried = replica(7 if first is None else first, rep_waves, work, rep_head,
                            "replica")
    code = 7 if passed is None or passed == 7 else passed + 1
    flag = 1 if passed is None or passed == 7 else 0
    texts = [row(code, row_waves, work, head=nominal)]
    flip = open(os.path.join(ROOT, "benches", "flip.sp")).read().split("\n", 1)[1]
    texts.append(run("flip", [flip], work, None if nominal else header(work, flip=True)))
    with open(os.path.join(work, "run.log"), "a") as f:
        f.write("\n".join(texts) + f"\ncodes tried: {' '.join(str(c) for c in tried)} "
                f"(the nominal die's first passing code: {first})\n")
    # one thread for numpy's BLAS, which otherwise spins up a thread a core at its import
    r = subprocess.run([sys.executable, "-m", "blm", work], cwd=ROOT, capture_output=True,
                       text=True, env=dict(os.environ, OPENBLAS_NUM_THREADS="1"))
    sys.stdout.write(r.stdout)
    sys.stderr.write(r.stderr)
    print(f"code = {code}")
    print(f"flag = {flag}")
    log = os.path.join(work, "row_write.log")
    for d in (0, 1):
        print(f"wl{d}_ns = {figure(texts[0], f'wl{d}_ns', log):.4g}")
    if nominal:
        # the head of the write: the worse write's rail at FOOT's fall, the shorter lead
        rf = [1e3 * figure(texts[0], f"rail_foot{d}", log) for d in (0, 1)]
        print(f"rail_foot_mv = {max(rf, key=abs):.3f}")
        print(f"plate_lead_ns = {min(figure(texts[0], f'plate_lead{d}_ns', log) for d in (0, 1)):.4g}")
        rail7(row_waves, work)
        vlow_gap(code, rep_waves, work, rep_head, texts[0])
    if r.returncode == 0 and os.environ.get("SIGNOFF_DIE_CONTROL", "0") not in ("0", "0.0"):
        # the die's own control on its own array, at the code the replay locked
        text = sequence(7 if passed is None else passed, code, work, "die_control", None)
        dlog = os.path.join(work, "die_control.log")
        check_flips(text, dlog)
        blms = []
        for d in (0, 1):
            v = figure(text, f"vlow{d}", dlog)
            vf = figure(r.stdout, f"vflip{d}_mv", "the extractor's output")
            print(f"vlow{d}_die_mv = {1e3 * v:.3f}")
            print(f"dvlow{d}_mv = {1e3 * (v - figure(texts[0], f'vlow{d}', log)):.3f}")
            blms.append(vf - 1e3 * v)
            print(f"blm{d if d else ''}_die_mv = {blms[-1]:.3f}")
        print(f"blm_die_min_mv = {min(blms):.3f}")
    write_cpu(work)
    return r.returncode


if __name__ == "__main__":
    sys.exit(main())
