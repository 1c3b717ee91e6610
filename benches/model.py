#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# model: the real-number model of ERDON against the transistors (a command bench, one run a
# corner): block simulations set the model's parameters, rtl/erdon_model.sv runs on them, and
# the cal deck and a one-read deck give the transistors' code and access in the same run
# ----------------------------------------------------------------------------------------------
import importlib.util
import math
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from gen_bench import column_dut  # noqa: E402  (the column bench's device, cut to one read)

T = 50.0                 # ns, 20 MHz
KIT_HD = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
FLIP_SEEDS = 16          # dies of the flip-point statistics (fixed seeds 1..16)
SIM = ["option method=gear", "option reltol=1e-3"]
CTL_SIM = ["option klu", "option bypass=1"]   # the control's block only (deck ctl)
CPU = {}                 # CPU seconds of the ngspice runs, by deck


def child_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def fail(msg):
    sys.exit(f"error: model: {msg}")


def run(name, lines, work, title=None, header=None, may_fail=()):
    """One ngspice run of a deck on the sign-off tool's header and cell netlist.  Any error
    line fails it, but for a failed measure named in may_fail (a search that ends on the
    first edge not found, as the cal bench's may_fail in signoff/erdon.toml)."""
    deck = os.path.join(work, name + ".sp")
    log = os.path.join(work, name + ".log")
    head = [f"* model bench, {title or name}",
            f".include {header or os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}"]
    with open(deck, "w") as f:
        f.write("\n".join(head + lines) + "\n")
    t0 = child_cpu()
    with open(log, "w") as out:
        r = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=out,
                           stderr=subprocess.STDOUT)
    CPU[name] = child_cpu() - t0
    text = open(log).read()
    errors = [ln for ln in re.findall(r"^(?:Error|error).*$", text, re.M)
              if not re.match(r"Error: measure\s+(" + "|".join(may_fail) + r")\s", ln)
              or not may_fail]
    if r.returncode != 0 or errors:
        fail(f"ngspice {name} failed (exit {r.returncode}); see {log}")
    return text


def figure(text, name, log):
    m = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if not m:
        fail(f"no {name} in {log}")
    try:
        v = float(m[-1])
    except ValueError:
        fail(f"{name} = {m[-1]} is not a number in {log}")
    if math.isnan(v):
        fail(f"{name} is nan in {log}")
    return v


def kit_cells(names, netlist):
    """The kit's standard cells a deck needs that the sign-off's netlist does not hold."""
    have = set(re.findall(r"^\.subckt\s+(\S+)", open(netlist).read(), re.M | re.I))
    text = open(KIT_HD).read()
    out = []
    for n in names:
        if n in have:
            continue
        m = re.search(rf"^\.subckt {n} .*?^\.ends", text, re.M | re.S)
        if not m:
            fail(f"no {n} in {KIT_HD}")
        out += m.group(0).splitlines()
    return out


def echo(names):
    return [f'echo "{n} = $&{n}"' for n in names]


# ---------------------------------------------------------------- the control's edges
CTL_PORTS = ("CLK EN WE A0 A1 A2 A3 " + " ".join(f"D{i}" for i in range(16)) +
             " REQP REQT0 REQT1 FC0 FC1 FC2 DONE AR0 AR1 AR2 AR3 " +
             " ".join(f"DR{i}" for i in range(16)) +
             " PCHB WEN FOOT BOOST WLEN SAE RPCHB RWEN RD RWL FOOTR BOOSTR RC0 RC1 RC2 TAPSEL"
             " DIVEN MC0 MC1 MC2 FCLK VDD 0")
ARRAY_LOADS = [
    "* the sixteen columns' gates on the control's lines, devices with m (a load, no mismatch)",
    "XLPC1 VDD PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 "
    "ps=4.58 mult=32 m=32",
    "XLPC2 VDD PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 "
    "ps=1.42 mult=16 m=16",
    "XLSA1 VDD SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 "
    "ps=2.26 mult=64 m=64",
    "XLSA2 0 SAE 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 "
    "mult=16 m=16",
    "XLSA3 0 SAE 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 "
    "mult=32 m=32",
    "XLWE1 0 WEN 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 "
    "mult=32 m=32",
    "XLWE2 VDD WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 "
    "ps=1.42 mult=32 m=32",
    "* the control's trunks across the sixteen column slots (cells/trunkload.spice)"]
ARRAY_LOADS += [f"XTRUNK{k} SAE WEN PCHB 0 trunkload" for k in range(16)]
ARRAY_LOADS += [
    "* the critical row's 32 access gates (bitlines high) and its wire",
    "XLWL VDD WL15 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.45 ad=0.174 as=0.174 pd=1.78 ps=1.78 "
    "mult=32 m=32",
    "CLWL WL15 0 6.4f",
    "XBANK NBL FOOT BOOST MC0 MC1 MC2 VDD 0 nbl_bank",
    "CNBL NBL 0 500f"]


def clk_src(n_edges, t0=20.0):
    pts = ["0 0"]
    for k in range(n_edges):
        e = t0 + k * T
        pts.append(f"{e:.3f}n 0 {e + 0.1:.3f}n {{vdd}} {e + T / 2:.3f}n {{vdd}} "
                   f"{e + T / 2 + 0.1:.3f}n 0")
    return "VCLK CLK_SRC 0 PWL(" + " ".join(pts) + ")"


def step(name, node, t, up=True):
    a, b = ("0", "{vdd}") if up else ("{vdd}", "0")
    return f"V{name} {node} 0 PWL(0 {a} {t:.3f}n {a} {t + 0.1:.3f}n {b})"


def control_edges(work):
    """Control, decoder, replica column and the array's loads, no FSM (DONE and the requests
    are sources): a read of row 15 at the CLK edge of 70 ns, then DONE falls and a replica
    trial from TAP (code 0) runs at the edge of 120 ns.  Returns each edge's 50 % time after
    its CLK edge and the wordlines' 20 % and 80 % times (ns)."""
    L = [f".include {ROOT}/cells/replica_column.spice", "VDD VDD 0 {vdd}", "VDDX VDDX 0 {vdd}",
         clk_src(3), "XBCLK CLK_SRC 0 0 VDDX VDDX CLK sky130_fd_sc_hd__clkbuf_16",
         "* the FSM's flops and the sixteen Q flops on CLK and FCLK", "CCLK CLK 0 30f",
         "CFCLK FCLK 0 20f",
         "* locked from the start: a read of row 15 at the 70 ns edge",
         step("EN", "EN", 50.0) + " 96n {vdd} 96.1n 0", "VWE WE 0 0"]
    L += [f"VA{i} A{i} 0 {{vdd}}" for i in range(4)] + ["VD D0 0 0"]
    L += ["* DONE falls at CLK falling (a recalibration); trial 0 of code 0 at the 120 ns edge",
          step("DONE", "DONE", 96.0, up=False), "VREQP REQP 0 0",
          step("REQT0", "REQT0", 96.0), "VREQT1 REQT1 0 0", "VFC0 FC0 0 0", "VFC1 FC1 0 0",
          "VFC2 FC2 0 0"]
    data = " " + " ".join(f"D{i}" for i in range(16))
    L.append("XCTL " + CTL_PORTS.replace(data, " D0" * 16) + " control")
    L.append("XDEC AR0 AR1 AR2 AR3 WLEN " + " ".join(f"WL{i}" for i in range(16))
             + " VDD 0 row_decoder")
    L.append("XREP RWL RWEN RD TAPSEL FOOTR BOOSTR RC0 RC1 RC2 ALL0 ALL1 RPCHB DIVEN VDD 0 "
             "replica_column")
    L += ARRAY_LOADS
    L += kit_cells(["sky130_fd_sc_hd__clkbuf_16"], os.environ["SIGNOFF_NETLIST"])
    L.append(".ic " + " ".join(f"v(xrep.q{i})=0 v(xrep.qb{i})={{vdd}}" for i in range(8)))
    names = []
    M = []
    for tag, lo, hi in (("c1", 115, 130), ("c3", 65, 80)):
        M.append(f"meas tran {tag} when v(clk)=$&vh rise=1 from={lo}n to={hi}n")
    # the replica's edges after the CLK edge of 120 ns, the read's after 70 ns
    for node, sig, ref, lo, hi in (
            ("rpchb", "rpchb", "c1", 115, 160), ("rwen", "rwen", "c1", 115, 160),
            ("footr", "footr", "c1", 115, 160), ("boostr", "boostr", "c1", 115, 160),
            ("rwl", "rwl", "c1", 115, 160), ("pchb", "pchb", "c3", 65, 100),
            ("wl", "wl15", "c3", 65, 100), ("sae", "sae", "c3", 65, 100)):
        first, second = ("fall", "rise") if node == "footr" else ("rise", "fall")
        for k, d in ((1, first), (2, second)):
            n = f"{node}_{k}"
            M.append(f"meas tran {n}a when v({sig})=$&vh {d}=1 from={lo}n to={hi}n")
            M.append(f"let {n} = ({n}a - {ref}) * 1e9")
            names.append(n)
    for node, sig, ref, lo, hi in (("rwl", "rwl", "c1", 115, 160),
                                   ("wl", "wl15", "c3", 65, 100),
                                   ("sae", "sae", "c3", 65, 100)):
        for d in ("rise", "fall"):
            for p, lv in (("20", "vl"), ("80", "vu")):
                n = f"{node}_{d}{p}"
                M.append(f"meas tran {n}a when v({sig})=$&{lv} {d}=1 from={lo}n to={hi}n")
                M.append(f"let {n} = ({n}a - {ref}) * 1e9")
                names.append(n)
    # KLU and bypass, as in the column bench: on Sparse 1.3 the factor took a fifth of this
    # deck's time.  The edges moved by 9 ps at most (tt); a 0.02 ns step ceiling moves them 60 ps
    L += [".csparam vddc = {vdd}", ".control", "set num_threads=1"] + SIM + CTL_SIM + [
        "save v(clk) v(rpchb) v(rwen) v(footr) v(boostr) v(rwl) v(pchb) v(wl15) v(sae)",
        "tran 0.05n 160n", "let vh = vddc / 2", "let vl = 0.2 * vddc", "let vu = 0.8 * vddc"]
    L += M + echo(names) + [".endc", ".end"]
    text = run("ctl", L, work, "the control's edges")
    log = os.path.join(work, "ctl.log")
    return {n: figure(text, n, log) for n in names}


# ---------------------------------------------------------------- the replica's levels per code
def window_pwl(name, node, e, slots, first, second, active_low=False, shape=None):
    """A control line as the control drives it in each slot: 50 % edges at e[first] and
    e[second] after the slot's start, 0.1 ns ramps, or the measured 20-80 % ramps (shape)."""
    lo, hi = ("{vdd}", "0") if active_low else ("0", "{vdd}")
    pts = [f"0 {lo}"]
    for s in slots:
        if shape:
            r20, r80, f80, f20 = (s + e[k] for k in shape)
            dr, df = (r80 - r20) / 0.6 / 2, (f20 - f80) / 0.6 / 2
            a, b = (r20 + r80) / 2, (f20 + f80) / 2
            pts.append(f"{a - dr:.4f}n {lo} {a + dr:.4f}n {hi} "
                       f"{b - df:.4f}n {hi} {b + df:.4f}n {lo}")
        else:
            a, b = s + e[first], s + e[second]
            pts.append(f"{a - 0.05:.4f}n {lo} {a + 0.05:.4f}n {hi} {b - 0.05:.4f}n {hi} "
                       f"{b + 0.05:.4f}n {lo}")
    return f"V{name} {node} 0 PWL(" + " ".join(pts) + ")"


def levels_pwl(name, node, events):
    pts, last = ["0 " + events[0][1]], events[0][1]
    for t, v in events[1:]:
        if v != last:
            pts.append(f"{t:.4f}n {last} {t + 0.1:.4f}n {v}")
            last = v
    return f"V{name} {node} 0 PWL(" + " ".join(pts) + ")"


def replica_levels(work, e):
    """The replica column on the control's measured edges, every code: a preset to 1 from VSS
    at code 7, trial 0 from TAP at code c, a preset to 0, trial 1 from TAP at code c (each
    trial starts from the cells it must flip).  TAPSEL rises half a cycle before each trial, as
    the FSM's request does.  Per trial: TAP, the low bitline at the wordline's rise (pre), its
    mean level while the wordline is high (lvl, the level the cells are written from), its
    highest level there (top: the plan's V_low, which comes after the flip, from the flipping
    cells' own charge; model notes, failure 7) and the detector after it (the block's own
    outcome, printed beside the model's)."""
    w = e["rpchb_2"] + 3.0
    t, slots, kinds = 5.0, [], []
    ev_d, ev_t, ev_c = [(0, "{vdd}")], [(0, "0")], [[(0, "{vdd}")] for _ in range(3)]
    for c in range(8):
        for kind in ("p1", "t0", "p0", "t1"):
            if kind[0] == "t":
                ev_t.append((t, "{vdd}"))
                for i in range(3):
                    ev_c[i].append((t, "{vdd}" if (c >> i) & 1 else "0"))
                t += T / 2
            else:
                ev_t.append((t - 0.5, "0"))
                for i in range(3):
                    ev_c[i].append((t - 0.5, "{vdd}"))
            ev_d.append((t - 1.0, "{vdd}" if kind in ("p1", "t1") else "0"))
            slots.append(t)
            kinds.append((kind, c))
            t += w
    t_end = t + 1.0
    L = [f".include {ROOT}/cells/replica_column.spice", "VDD VDD 0 {vdd}", "VDV DIVEN 0 {vdd}",
         window_pwl("PC", "RPCHB", e, slots, "rpchb_1", "rpchb_2"),
         window_pwl("WE", "RWEN", e, slots, "rwen_1", "rwen_2"),
         window_pwl("FT", "FOOTR", e, slots, "footr_1", "footr_2", active_low=True),
         window_pwl("BS", "BOOSTR", e, slots, "boostr_1", "boostr_2"),
         window_pwl("WL", "RWL", e, slots, None, None,
                    shape=("rwl_rise20", "rwl_rise80", "rwl_fall80", "rwl_fall20")),
         levels_pwl("RD", "RD", ev_d), levels_pwl("TS", "TAPSEL", ev_t)]
    L += [levels_pwl(f"C{i}", f"C{i}", ev_c[i]) for i in range(3)]
    L.append("X1 RWL RWEN RD TAPSEL FOOTR BOOSTR C0 C1 C2 ALL0 ALL1 RPCHB DIVEN VDD 0 "
             "replica_column")
    L.append(".ic " + " ".join(f"v(x1.q{i})=0 v(x1.qb{i})={{vdd}}" for i in range(8)))
    L += [".csparam vddc = {vdd}", ".control", "set num_threads=1"] + SIM + [
        "save v(all0) v(all1) v(x1.rbl) v(x1.rblb) v(x1.tap) v(x1.nblr)",
        f"tran 0.05n {t_end:.3f}n", "let vh = vddc / 2"]
    names = []
    for s, (kind, c) in zip(slots, kinds):
        a = s + (e["rwl_rise20"] + e["rwl_rise80"]) / 2
        b = s + (e["rwl_fall20"] + e["rwl_fall80"]) / 2
        bl, det = ("x1.rbl", "all0") if kind in ("t0", "p0") else ("x1.rblb", "all1")
        tag = f"{kind}_{c}"
        L += [f"meas tran tap_{tag} find v(x1.tap) at={s:.4f}n",
              f"meas tran pre_{tag} find v({bl}) at={a:.4f}n",
              f"meas tran lvl_{tag} avg v({bl}) from={a:.4f}n to={b:.4f}n",
              f"meas tran top_{tag} max v({bl}) from={a:.4f}n to={b:.4f}n",
              f"meas tran d_{tag} find v({det}) at={s + w - 0.5:.4f}n",
              f"let ok_{tag} = d_{tag} gt vh"]
        names += [f"tap_{tag}", f"pre_{tag}", f"lvl_{tag}", f"top_{tag}", f"ok_{tag}"]
    L += echo(names) + [".endc", ".end"]
    text = run("replica", L, work, "the replica's levels per code")
    log = os.path.join(work, "replica.log")
    return {n: figure(text, n, log) for n in names}


# ---------------------------------------------------------------- the bank's units and depth
def bank(work):
    """The MIM units and C_F of the main bank and the replica's half bank (each charged by a
    1 V ramp: C = I / (dV/dt)), and the main bank's depth per code on the array's rail load
    (the cal deck's 500 fF): FOOT off, BOOST, the rail's level 2 ns later, for c = 0..7."""
    caps = {"cu": (7.5, 1), "cf": (28.28, 2), "cu_r": (5.3, 1), "cf_r": (28.28, 1)}
    L = ["VDD VDD 0 {vdd}", "VRAMP RAMP 0 PWL(0 0 1n 0 2n 1)"]
    for n, (side, mult) in caps.items():
        for k in range(mult):
            L.append(f"XC{n}{k} RAMP K{n} sky130_fd_pr__cap_mim_m3_1 w={side} l={side}")
        L.append(f"VI{n} K{n} 0 0")
    slot = 10.0
    L += ["XBANK NBL FOOT BOOST C0 C1 C2 VDD 0 nbl_bank", "CNBL NBL 0 500f"]
    foot, boost = ["0 {vdd}"], ["0 0"]
    code = [["0 0"] for _ in range(3)]
    for c in range(8):
        s = 5.0 + c * slot
        foot.append(f"{s:.2f}n {{vdd}} {s + 0.1:.2f}n 0 {s + 6:.2f}n 0 {s + 6.1:.2f}n {{vdd}}")
        boost.append(f"{s + 1:.2f}n 0 {s + 1.1:.2f}n {{vdd}} {s + 5:.2f}n {{vdd}} "
                     f"{s + 5.1:.2f}n 0")
        for i in range(3):
            v = "{vdd}" if (c >> i) & 1 else "0"
            code[i].append(f"{s - 1:.2f}n {code[i][-1].split()[-1]} {s - 0.9:.2f}n {v}")
    L += ["VFOOT FOOT 0 PWL(" + " ".join(foot) + ")",
          "VBOOST BOOST 0 PWL(" + " ".join(boost) + ")"]
    L += [f"VC{i} C{i} 0 PWL(" + " ".join(code[i]) + ")" for i in range(3)]
    names = [f"cap_{n}" for n in caps] + [f"dv_{c}" for c in range(8)]
    L += [".control", "set num_threads=1"] + SIM + ["tran 0.02n 90n"]
    for n in caps:
        L += [f"meas tran i_{n} avg i(vi{n}) from=1.2n to=1.8n",
              f"let cap_{n} = abs(i_{n}) * 1e-9 * 1e15"]
    for c in range(8):
        s = 5.0 + c * slot
        L += [f"meas tran n_{c} find v(nbl) at={s + 3:.2f}n", f"let dv_{c} = -n_{c}"]
    L += echo(names) + [".endc", ".end"]
    text = run("bank", L, work, "the bank's capacitors and depth per code")
    log = os.path.join(work, "bank.log")
    return {n: figure(text, n, log) for n in names}


# ---------------------------------------------------------------- flip points
def flip_nominal(work):
    """The replica cell's flip point, both directions: the flip bench's deck (benches/flip.sp)
    on this corner's nominal die; the replica cell's devices are the bitcell's (make test)."""
    deck = open(os.path.join(ROOT, "benches", "flip.sp")).read().split("\n", 1)[1]
    text = run("flip", [deck], work, "the replica cell's flip point")
    log = os.path.join(work, "flip.log")
    f = {n: figure(text, n, log) for n in ("vflip0_mv", "vflip1_mv", "noflip0", "noflip1")}
    if f["noflip0"] or f["noflip1"]:
        fail(f"the nominal cell does not flip down to -VDD/2; see {log}")
    return {"vf0": f["vflip0_mv"] / 1e3, "vf1": f["vflip1_mv"] / 1e3}


def mismatch_header(work, seed):
    """The corner's header with mismatch on and this seed, written as header_seedN.spice in
    work; the path."""
    base = open(os.environ["SIGNOFF_HEADER"]).read()
    if not re.search(r"^\.param MC_MM_SWITCH=0\s*$", base, re.M) or \
            not re.search(r"^\.option seed=\d+\s*$", base, re.M):
        fail("the corner's header has no mismatch switch or seed line to set")
    text = re.sub(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", base, flags=re.M)
    text = re.sub(r"^\.option seed=\d+\s*$", f".option seed={seed}", text, flags=re.M)
    path = os.path.join(work, f"header_seed{seed}.spice")
    open(path, "w").write(text)
    return path


def flip_statistics(work, n=FLIP_SEEDS):
    """The array's flip points over n dies, both directions: the flip bench's deck on n
    headers that differ from this corner's only in mismatch (on) and seed (1..n), since a
    corner run is the nominal die.  (Many cells in one run do not draw independently in the
    kit's models: eight cells gave four distinct flip points; model notes.)  Returns the mean
    and sigma of each direction (V)."""
    deck = open(os.path.join(ROOT, "benches", "flip.sp")).read().split("\n", 1)[1]
    vals = {0: [], 1: []}
    for seed in range(1, n + 1):
        h = mismatch_header(work, seed)
        out = run(f"flip_seed{seed}", [deck], work, f"flip point, die {seed}", header=h)
        log = os.path.join(work, f"flip_seed{seed}.log")
        for d in (0, 1):
            if figure(out, f"noflip{d}", log):
                fail(f"die {seed} does not flip down to -VDD/2; see {log}")
            vals[d].append(figure(out, f"vflip{d}_mv", log) / 1e3)
    r = {}
    for d in (0, 1):
        mu = sum(vals[d]) / n
        r[f"flip_mu{d}"] = mu
        r[f"flip_sd{d}"] = math.sqrt(sum((v - mu) ** 2 for v in vals[d]) / (n - 1))
    return r


# ---------------------------------------------------------------- the read path's delays
def col_node(inst, node):
    """An inner node of column 15 in this netlist: the drawn column's extracted names
    (xcol_xc15_q) or the schematic's hierarchy (xcol.xc15.q)."""
    text = open(os.environ["SIGNOFF_NETLIST"]).read()
    flat = re.search(r"\bxcol_xc15_q\b", text) is not None
    return f"xcol_{inst}_{node}" if flat else f"xcol.{inst}.{node}"


def column_read(work, e):
    """Column 15 (the drawn column_core with its bank) on the control's measured read edges,
    Q loaded as in the column bench (a kit flop and 20 fF): reads of row 14 (holds 0) and
    row 15 (holds 1) in turn, the last one with SAE at half its delay after the wordline.
    Returns the bitline slew, the latch's delay and the output delays (ns, V/ns)."""
    w = e["pchb_2"] + 5.0
    slots = [5.0 + k * w for k in range(4)]
    rows = [14, 15, 14, 15]
    t_end = slots[-1] + w
    trk = e["sae_1"] - e["wl_1"]
    se = dict(e)
    early = {k: e[k] - trk / 2 for k in ("sae_rise20", "sae_rise80", "sae_1")}

    def wl_pwl(row):
        ss = [s for s, r in zip(slots, rows) if r == row]
        return window_pwl(f"WL{row}", f"WL{row}", e, ss, None, None,
                          shape=("wl_rise20", "wl_rise80", "wl_fall80", "wl_fall20"))
    sae_pts = ["0 0"]
    for k, s in enumerate(slots):
        ek = dict(se, **early) if k == 3 else se
        r20, r80 = s + ek["sae_rise20"], s + ek["sae_rise80"]
        dr = (r80 - r20) / 0.6 / 2
        a, b = (r20 + r80) / 2, s + e["sae_2"]
        sae_pts.append(f"{a - dr:.4f}n 0 {a + dr:.4f}n {{vdd}} {b - 0.1:.4f}n {{vdd}} "
                       f"{b + 0.1:.4f}n 0")
    wls = " ".join(f"WL{i}" if i in (14, 15) else "0" for i in range(16))
    L = ["VDD VDD 0 {vdd}", "VDDX VDDX 0 {vdd}",
         window_pwl("PC", "PCHB", e, slots, "pchb_1", "pchb_2"), wl_pwl(14), wl_pwl(15),
         "VSAE SAE 0 PWL(" + " ".join(sae_pts) + ")",
         f"XCC {wls} BL BLB 0 0 PCHB SAE NBL Q VDD 0 VDD 0 0 0 0 column_core",
         "XQF CLKQ Q 0 0 VDDX VDDX QF sky130_fd_sc_hd__dfxtp_1", "VCQ CLKQ 0 0", "CQ Q 0 20f",
         f".ic v(xcc.{col_node('xc15', 'q')})={{vdd}} v(xcc.{col_node('xc15', 'qb')})=0 "
         f"v(xcc.{col_node('xc14', 'q')})=0 v(xcc.{col_node('xc14', 'qb')})={{vdd}}"]
    sa, sab = col_node("xsa", "sa"), col_node("xsa", "sab")
    L += [".csparam vddc = {vdd}", ".control", "set num_threads=1"] + SIM + [
        f"save v(bl) v(blb) v(sae) v(q) v(xcc.{sa}) v(xcc.{sab}) v(wl14) v(wl15)",
        f"tran 0.02n {t_end:.3f}n", "let vh = vddc / 2"]
    names = []
    for k, s in enumerate(slots[1:], 1):
        ek = dict(se, **early) if k == 3 else se
        d = "rise" if rows[k] == 15 else "fall"
        # row 15 holds 1: BLB falls and sab is the latch node that resolves low
        node = sab if rows[k] == 15 else sa
        L += [f"meas tran tw{k} when v(wl{rows[k]})=$&vh rise=1 from={s:.3f}n",
              f"meas tran ts{k} when v(sae)=$&vh rise=1 from={s:.3f}n",
              f"meas tran sp{k} find v(bl) at=ts{k}",
              f"meas tran sq{k} find v(blb) at=ts{k}",
              f"let split{k} = abs(sp{k} - sq{k})",
              f"let slew{k} = split{k} / ((ts{k} - tw{k}) * 1e9)",
              f"meas tran tl{k} when v(xcc.{node})=$&vh fall=1 from={s:.3f}n",
              f"meas tran tq{k} when v(q)=$&vh {d}=1 from={s:.3f}n",
              f"let sense{k} = (tl{k} - ts{k}) * 1e9", f"let out{k} = (tq{k} - tl{k}) * 1e9"]
        names += [f"split{k}", f"slew{k}", f"sense{k}", f"out{k}"]
    L += echo(names) + [".endc", ".end"]
    L += kit_cells(["sky130_fd_sc_hd__dfxtp_1"], os.environ["SIGNOFF_NETLIST"])
    text = run("column", L, work, "column 15's read")
    log = os.path.join(work, "column.log")
    return {n: figure(text, n, log) for n in names}


# ---------------------------------------------------------------- the transistors' figures
def access_reference(work):
    """The transistors' read access, timed as the column bench times it (CLK at the macro's
    pin after its clock buffer to Q15 at VDD/2, Q15 loaded by a kit flop and 20 fF, the same
    transient settings) on the column bench's device with calibration done: DONE is a source
    and the FSM and the replica column are left out (none of their lines moves in a read
    after lock).  Reads of row 14 (column 15 holds 0), row 15 (holds 1) and row 14 again at
    the CLK edges of 70, 120 and 170 ns; the access is the slower of the two toggles of Q15."""
    dut, _ = column_dut()
    sub = []
    for line in dut:
        if line.startswith("XCAL "):
            sub += ["VRQP REQP VSS 0", "VRQ0 REQT0 VSS 0", "VRQ1 REQT1 VSS 0"]
        elif not line.startswith("XREP "):
            sub.append(line)
    opts = __import__("gen_bench").SIM_OPTIONS
    tmax = __import__("gen_bench").TMAX
    L = [f".include {ROOT}/cells/column.spice", "VDD VDD 0 {vdd}", "VDDX VDDX 0 {vdd}"] + sub
    L += [clk_src(4), "XBCLK CLK_SRC 0 0 VDDX VDDX CLK sky130_fd_sc_hd__clkbuf_16",
          "VDONE CAL_DONE 0 {vdd}", "VFLAG CAL_FLAG 0 0", "VRST RST_N 0 {vdd}",
          "VCODE0 CODE0 0 {vdd}", "VCODE1 CODE1 0 0", "VCODE2 CODE2 0 0", "VWE WE 0 0",
          "VEN EN 0 PWL(0 0 50n 0 50.1n {vdd})",
          "VA0 A0 0 PWL(0 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0)",
          "VA1 A1 0 {vdd}", "VA2 A2 0 {vdd}", "VA3 A3 0 {vdd}"]
    L += [f"VD{i} D{i} 0 0" for i in range(16)]
    L += ["XQF15 CLK Q15 0 0 VDDX VDDX QF15 sky130_fd_sc_hd__dfxtp_1", "CQ15 Q15 0 20f",
          "* the other fifteen Q flops as their pins' load: clock ~1.8 fF each, D ~1.7 fF",
          "CQCLK CLK 0 27f"] + [f"CQ{b} Q{b} 0 21.7f" for b in range(15)]
    L += kit_cells(["sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__dfxtp_1"],
                   os.environ["SIGNOFF_NETLIST"])
    ic = [f"v(xdut.xcol15.{col_node('xc15', 'q')})={{vdd}}",
          f"v(xdut.xcol15.{col_node('xc15', 'qb')})=0",
          f"v(xdut.xcol15.{col_node('xc14', 'q')})=0",
          f"v(xdut.xcol15.{col_node('xc14', 'qb')})={{vdd}}"]
    ic += [f"v(xdut.xcol{k}.xc15.q)={{vdd}} v(xdut.xcol{k}.xc15.qb)=0" for k in range(15)]
    for i in range(0, len(ic), 4):
        L.append(".ic " + " ".join(ic[i:i + 4]))
    names = ["acc_rise_ns", "acc_fall_ns", "ref_access_ns"]
    L += [".csparam vddc = {vdd}", ".control", "set num_threads=1",
          "save v(clk) v(q15)"] + opts + [f"tran {tmax} 215n", "rusage totiter traniter",
                                           "let vh = vddc / 2"]
    for k, (lo, exp) in enumerate(((68, 0), (118, 1), (168, 0)), 1):
        L += [f"meas tran c{k} when v(clk)=$&vh rise=1 from={lo}n to={lo + 10}n",
              f"meas tran s{k} find v(q15) at={lo + 47}n",
              f"if (s{k} gt vh) ne {exp}",
              f'  echo "error: read {k} of column 15 gave {1 - exp}"',
              "  quit 1", "end"]
    L += ["meas tran a2 when v(q15)=$&vh rise=1 from=118n to=165n",
          "meas tran a3 when v(q15)=$&vh fall=1 from=168n to=215n",
          "let acc_rise_ns = (a2 - c2) * 1e9", "let acc_fall_ns = (a3 - c3) * 1e9",
          "let ref_access_ns = max(acc_rise_ns, acc_fall_ns)"]
    L += echo(names) + [".endc", ".end"]
    text = run("access", L, work, "the transistors' read access")
    log = os.path.join(work, "access.log")
    return {n: figure(text, n, log) for n in names}


def cal_reference(work):
    """The transistors' locked code: the cal deck (benches/cal.sp) on this run's header and
    netlist, run to lock only (its write after lock serves the cal bench).  The deck must run
    at trtol 1: at ngspice's 7 its 1 ns step ceiling decided fs_hot's replica trial at code 3
    as a pass, which 0.1, 0.05 and 0.02 ns ceilings, and 1 ns with trtol 1, all fail (model
    notes)."""
    body = open(os.path.join(ROOT, "benches", "cal.sp")).read().split("\n", 1)[1]
    body = body.replace("$ROOT", ROOT)
    if not re.search(r"^option trtol=1$", body, flags=re.M):
        fail("benches/cal.sp does not run at option trtol=1")
    # the search alone: the deck's transient ends at lock, before its write of the critical row
    body, n = re.subn(r"^let search_only = 0$", "let search_only = 1", body, flags=re.M)
    if n != 1:
        fail("benches/cal.sp has no search_only line to set")
    text = run("cal", [body], work, "the cal deck, the transistors' calibration",
               may_fail=("tf", "tr", "tx", "td"))
    log = os.path.join(work, "cal.log")
    r = {n: figure(text, n, log) for n in ("code", "flag", "cycles")}
    for n in ("decision_pass_ps", "decision_fail_mv"):
        if re.search(rf"^{n}\s*=", text, re.M):
            r[n] = figure(text, n, log)
    return r


# ---------------------------------------------------------------- the model's parameters
def lsq_slope(xs, ys):
    return sum(x * y for x, y in zip(xs, ys)) / sum(x * x for x in xs)


def bank_fit_mv(bank_f, rep):
    """The largest departure (mV) of either bank's depth per code from the model's straight
    line dV(c) = VDD c Cu / (C_F + 7 Cu + C_par), the line fitted through the origin: a unit
    drawn at the wrong size breaks the binary weighting that the equation assumes."""
    worst = 0.0
    codes = list(range(1, 8))
    pre = {c: (rep[f"pre_t0_{c}"] + rep[f"pre_t1_{c}"]) / 2 for c in range(8)}
    for dv in ([bank_f[f"dv_{c}"] - bank_f["dv_0"] for c in codes],
               [pre[0] - pre[c] for c in codes]):
        a = lsq_slope(codes, dv)
        worst = max(worst, max(abs(v - a * c) for c, v in zip(codes, dv)))
    return worst * 1e3


def parameters(vdd, bank_f, rep, e, flip, stats, col):
    p = {}
    codes = list(range(1, 8))
    a = lsq_slope(codes, [bank_f[f"dv_{c}"] - bank_f["dv_0"] for c in codes])
    p["CU"], p["CF"] = bank_f["cap_cu"], bank_f["cap_cf"]
    p["CPAR"] = vdd * p["CU"] / a - p["CF"] - 7 * p["CU"]
    pre = {c: (rep[f"pre_t0_{c}"] + rep[f"pre_t1_{c}"]) / 2 for c in range(8)}
    a_r = lsq_slope(codes, [pre[0] - pre[c] for c in codes])
    p["CU_R"], p["CF_R"] = bank_f["cap_cu_r"], bank_f["cap_cf_r"]
    p["CPAR_R"] = vdd * p["CU_R"] / a_r - p["CF_R"] - 7 * p["CU_R"]
    tap = sum(rep[f"tap_t{d}_{c}"] for d in (0, 1) for c in range(8)) / 16
    p["K_TAP"] = tap / vdd
    p["TAP_INJ"] = pre[0] - tap
    for d in (0, 1):
        for c in range(8):
            start = tap + p["TAP_INJ"] - a_r * c
            p[f"RISE{d}_{c}"] = rep[f"lvl_t{d}_{c}"] - start
    p["LVL_PRESET"] = max(rep[f"lvl_p1_{c}"] for c in range(8))
    p["VF0_R"], p["VF1_R"] = flip["vf0"], flip["vf1"]
    p["FLIP_MU"], p["FLIP_SD"] = stats["flip_mu0"], stats["flip_sd0"]
    p["T_WL"] = e["wl_1"]
    p["T_TRK"] = e["sae_1"] - e["wl_1"]
    p["SLEW"] = col["slew1"]
    p["T_SENSE"] = (col["sense1"] + col["sense2"]) / 2
    p["SPLIT_REF"] = col["split1"]
    p["TAU"] = (col["sense3"] - col["sense1"]) / math.log(col["split1"] / col["split3"])
    p["T_OUT_R"], p["T_OUT_F"] = col["out1"], col["out2"]
    p["T_REP"] = e["rwl_2"] + 0.5
    return p


def run_model(work, vdd, p):
    """rtl/erdon_model.sv with the real rtl/erdon_cal.sv under tb/erdon_model_tb.sv (Icarus)."""
    with open(os.path.join(work, "erdon_model_params.svh"), "w") as f:
        corner = os.environ.get("SIGNOFF_CORNER")
        f.write(f"// parameters of rtl/erdon_model.sv at corner {corner}"
                " (written by benches/model.py)\n")
        f.write(f"localparam real VDD_V = {vdd!r};\n")
        f.write("`define ERDON_MODEL_PARAMS " +
                ", ".join(f".{k}({v!r})" for k, v in p.items()) + "\n")
    vvp = os.path.join(work, "erdon_model.vvp")
    log = os.path.join(work, "model_sim.log")
    with open(log, "w") as out:
        r = subprocess.run(["iverilog", "-g2012", "-I", work, "-o", vvp,
                            os.path.join(ROOT, "rtl", "erdon_model.sv"),
                            os.path.join(ROOT, "rtl", "erdon_cal.sv"),
                            os.path.join(ROOT, "tb", "erdon_model_tb.sv")],
                           stdout=out, stderr=subprocess.STDOUT)
        if r.returncode != 0:
            fail(f"iverilog failed; see {log}")
        r = subprocess.run(["vvp", "-n", vvp], cwd=work, stdout=out, stderr=subprocess.STDOUT)
    text = open(log).read()
    if r.returncode != 0 or re.search(r"^error", text, re.M):
        fail(f"the model's run failed (exit {r.returncode}); see {log}")
    names = ["model_code", "model_flag", "model_cycles", "model_access_ns", "model_split_mv",
             "model_margin_pass_mv", "model_margin_fail_mv", "model_blm_mean_mv",
             "model_blm_mu_sigma"]
    return {n: figure(text, n, log) for n in names if re.search(rf"^{n}\s*=", text, re.M)}


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        fail("run me through the sign-off tool (signoff sim ... model)")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        fail("no SIGNOFF_VDD")
    # block simulations: the model's parameters
    bank_f = bank(work)
    e = control_edges(work)
    rep = replica_levels(work, e)
    flip = flip_nominal(work)
    stats = flip_statistics(work)
    col = column_read(work, e)
    p = parameters(vdd, bank_f, rep, e, flip, stats, col)
    m = run_model(work, vdd, p)
    # the transistors
    ref = cal_reference(work)
    acc = access_reference(work)
    print(f"ref_code = {ref['code']:.0f}")
    print(f"ref_flag = {ref['flag']:.0f}")
    print(f"ref_cycles = {ref['cycles']:.0f}")
    for n in ("decision_pass_ps", "decision_fail_mv"):
        if n in ref:
            print(f"ref_{n} = {ref[n]:.1f}")
    print(f"ref_access_ns = {acc['ref_access_ns']:.4f}")
    for k, v in m.items():
        print(f"{k} = {v:.4g}")
    first = min([c for c in range(8) if rep[f"ok_t0_{c}"] and rep[f"ok_t1_{c}"]] + [8])
    print(f"block_first_pass = {first}")
    print(f"bank_fit_mv = {bank_fit_mv(bank_f, rep):.2f}")
    print(f"code_error = {abs(m['model_code'] - ref['code']):.0f}")
    err = abs(m["model_access_ns"] - acc["ref_access_ns"]) / acc["ref_access_ns"] * 100
    print(f"access_error_pct = {err:.2f}")
    blocks = sum(v for k, v in CPU.items() if k not in ("cal", "access"))
    print(f"cpu_blocks_s = {blocks:.1f}")
    print(f"cpu_ctl_s = {CPU['ctl']:.1f}")
    print(f"cpu_replica_s = {CPU['replica']:.1f}")
    print(f"cpu_flips_s = {sum(v for k, v in CPU.items() if k.startswith('flip')):.1f}")
    print(f"cpu_cal_s = {CPU['cal']:.1f}")
    print(f"cpu_access_s = {CPU['access']:.1f}")
    with open(os.path.join(work, "model_parameters.txt"), "w") as f:
        f.write("\n".join(f"{k} = {v!r}" for k, v in p.items()) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
