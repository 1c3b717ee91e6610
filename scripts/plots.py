#!/usr/bin/env python3
"""plots.py: the datasheet's plots (doc/img/*.png) from the run folders of signoff runs.

usage: plots.py [--out DIR] [--only NAME,...] [--blm-where WHERE] RUN_FOLDER...
Each plot names the run folder that its figures came from.  A plot whose runs are missing
from every folder, or whose figures are missing or unparsed in a run, is an error (exit 1)."""
import argparse
import csv
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from blm.stats import collect, filliben_medians, inverse_normal, StatsError  # noqa: E402

PLOTS = ("blm_normal", "butterfly", "assist_depth", "read_access", "cycle_timing")
CORNERS = ("tt", "ss_cold", "sf_cold", "fs_hot", "ff_hot")
COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "sf_cold": "#9467bd", "fs_hot": "#d62728",
           "ff_hot": "#ff7f0e"}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)
RUN_AT = re.compile(r"^\* run at (\S+), ([-+0-9.eE]+) V, ([-+0-9.eE]+) C")
# a run folder's name: the corner, then each `at` parameter, then the sample
WHERE = re.compile(r"^(?P<corner>.+?)(?P<at>(?:_(?:vdd|temp|duty)_[-+0-9.eE]+)*)"
                   r"(?:_sample_(?P<sample>\d+))?$")
# small PNGs: 600 x 400 px
SIZE, DPI = (6.0, 4.0), 100


class PlotError(Exception):
    """A run or a figure that a plot needs is missing or unreadable."""


def figures(log):
    """{name: last value} of a run log's `name = number` lines (other lines are no figures)."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as e:
        raise PlotError(f"{log}: unreadable ({e})") from None
    out = {}
    for name, value in FIGURE.findall(text):
        try:
            out[name] = float(value)
        except ValueError:
            continue
    return out


def need(figs, names, log):
    missing = [n for n in names if n not in figs or not math.isfinite(figs[n])]
    if missing:
        raise PlotError(f"{log}: no {', '.join(missing)}")
    return [figs[n] for n in names]


def bench_runs(folders, bench):
    """[(run folder, bench folder)] of every RUN/spec/BENCH found; none is an error."""
    found = [(f, Path(f) / "spec" / bench) for f in folders]
    found = [(f, b) for f, b in found if b.is_dir()]
    if not found:
        raise PlotError(f"no {bench} runs (spec/{bench}/) in {' '.join(folders)}")
    return found


def one_run(folders, bench, where):
    """(run folder, the folder of one run) of BENCH at WHERE; exactly one must exist."""
    hits = [(f, b / where) for f, b in bench_runs(folders, bench) if (b / where).is_dir()]
    if len(hits) != 1:
        raise PlotError(f"{len(hits)} runs of {bench} at {where} in {' '.join(folders)}; "
                        "need one")
    return hits[0]


def split_where(name):
    m = WHERE.match(name)
    at = dict(re.findall(r"_(vdd|temp|duty)_([-+0-9.eE]+)", m.group("at")))
    return m.group("corner"), at, m.group("sample")


def supply(run_dir):
    """The run's supply from the first line of its deck (`* run at tt, 1.2 V, 27 C`)."""
    deck = Path(run_dir) / "run.sp"
    try:
        m = RUN_AT.match(deck.read_text(errors="replace").splitlines()[0])
    except (OSError, IndexError):
        m = None
    if not m:
        raise PlotError(f"{deck}: no `* run at PROCESS, V, C` line")
    return float(m.group(2))


def values_csv(run_folder):
    """{(row, where): value} of a run's spec/values.csv, or {} where it has none."""
    path = Path(run_folder) / "spec" / "values.csv"
    if not path.is_file():
        return {}
    with open(path, newline="") as f:
        return {(r["row"], r["where"]): float(r["value"]) for r in csv.DictReader(f)}


def limits():
    """The locked rows of signoff/erdon.limits.toml, by name."""
    with open(ROOT / "signoff" / "erdon.limits.toml", "rb") as f:
        return {r["name"]: r for r in tomllib.load(f)["spec"]}


def footer(fig, text):
    fig.text(0.01, 0.01, text, fontsize=6.5, color="0.35", ha="left", va="bottom")


def save(fig, out, name):
    path = Path(out) / f"{name}.png"
    fig.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(fig)
    kb = path.stat().st_size / 1024
    print(f"{path}: {kb:.0f} kB")
    if kb > 80:
        raise PlotError(f"{path} is {kb:.0f} kB, over the 80 kB of a committed plot")


# -------------------------------------------------------------- a. BLM normal-probability plot

def blm_normal(folders, out, where=None):
    groups = {}
    for run, bench in bench_runs(folders, "blm"):
        # timing_KEY: the blm bench's record of the control's lines at a corner, no sample
        for d in sorted(p for p in bench.iterdir()
                        if p.is_dir() and not p.name.startswith("timing_")):
            corner, at, sample = split_where(d.name)
            if sample is None:
                raise PlotError(f"{d}: a blm run folder without a sample number")
            key = (run, d.name[:d.name.rindex("_sample_")])
            groups.setdefault(key, []).append(d)
    stats = {}
    for (run, w), dirs in groups.items():
        try:
            v = collect([str(d) for d in dirs])
        except StatsError as e:
            raise PlotError(f"{run} {w}: {e}") from None
        if "blm1_mv" not in v:
            raise PlotError(f"{run} {w}: no blm1_mv (write 1) in the dies' logs")
        x0, x1 = np.array(v["blm_mv"]), np.array(v["blm1_mv"])
        ms = min(x.mean() / x.std(ddof=1) for x in (x0, x1))
        stats[(run, w)] = (x0, x1, ms)
    if where:
        keys = [k for k in stats if k[1] == where]
        if len(keys) != 1:
            raise PlotError(f"{len(keys)} blm groups at {where}; "
                            f"found {sorted(k[1] for k in stats)}")
        key = keys[0]
    else:
        # the worst corner: the lowest mu/sigma of either write direction
        key = min(stats, key=lambda k: stats[k][2])
    run, w = key
    x0, x1, _ = stats[key]
    # the mean against the run's own values.csv, where it has this corner's blm_mean row
    corner, at, _ = split_where(w)
    label = " ".join([corner] + [f"{k}={v}" for k, v in at.items()])
    for (row, where_csv), value in values_csv(run).items():
        if row in ("blm_mean", "blm_mean_fs") and where_csv.startswith(label + ",") \
                and f"of {x0.size} samples" in where_csv and abs(value - x0.mean()) > 1e-3:
            raise PlotError(f"{run}: values.csv gives {row} = {value:.4f} at {where_csv}, "
                            f"the dies' logs {x0.mean():.4f}")
    fig, ax = plt.subplots(figsize=SIZE)
    lo = []
    for x, name, colour, marker in ((x0, "write 0", "#1f77b4", "o"),
                                    (x1, "write 1", "#d62728", "s")):
        z = inverse_normal(filliben_medians(x.size))
        mu, s = x.mean(), x.std(ddof=1)
        ax.plot(np.sort(x), z, marker, ms=3.5, mfc="none", color=colour,
                label=f"{name}: mean {mu:.1f} mV, sigma {s:.1f} mV, mu/sigma {mu / s:.1f}, "
                      f"mean - 6 sigma {mu - 6 * s:.0f} mV")
        zz = np.array([-6.5, z.max() + 0.3])
        ax.plot(mu + s * zz, zz, "-", lw=0.8, color=colour, alpha=0.6)
        ax.plot([mu], [0], "D", ms=6, color=colour)
        ax.plot([mu - 6 * s], [-6], "v", ms=7, color=colour)
        lo.append(mu - 6 * s)
    ax.axvline(0, color="k", lw=0.8)
    ax.text(2, -3, "BLM = 0:\nthe write fails", fontsize=7)
    ax.axhline(-6, color="0.5", lw=0.6, ls=":")
    ax.set_xlim(min(0, min(lo)) - 20, max(x0.max(), x1.max()) + 20)
    ax.set_ylim(-6.8, 3.6)
    ax.set_xlabel("bit-line margin BLM (mV)")
    ax.set_ylabel("normal quantile (sigma)")
    ax.set_title(f"BLM of {x0.size} calibrated dies, both write directions, at {label}\n"
                 f"mean (diamond) and 6 sigma below it (triangle) on each fitted line",
                 fontsize=8.5)
    ax.legend(fontsize=6.5, loc="upper left")
    ax.grid(lw=0.3)
    fig.tight_layout(rect=(0, 0.035, 1, 1))
    footer(fig, f"run {run}: spec/blm/{w}_sample_*")
    save(fig, out, "blm_normal")


# ---------------------------------------------------------------- b. read butterfly at tt

def butterfly(folders, out):
    run, d = one_run(folders, "snm", "tt")
    figs = figures(d / "run.log")
    q0, q1, rsnm = need(figs, ["snm_q0_mv", "snm_q1_mv", "rsnm_mv"], d / "run.log")
    curves = {}
    for side in ("r", "l"):
        path = d / f"butterfly_{side}.dat"
        try:
            a = np.loadtxt(path, skiprows=1)
        except (OSError, ValueError) as e:
            raise PlotError(f"{path}: unreadable ({e})") from None
        if a.ndim != 2 or a.shape[1] != 3 or a.shape[0] < 100:
            raise PlotError(f"{path}: expected columns u, q, qb over the sweep")
        curves[side] = a
    vdd = supply(d)
    r, l = curves["r"], curves["l"]
    if r.shape != l.shape or not np.allclose(r[:, 0], l[:, 0]):
        raise PlotError(f"{d}: the two sweeps are not over the same u")
    # each lobe's largest square, as the deck finds it: the gap between the curves along the
    # slope +1 line through u is the square's diagonal, its ends the square's corners
    u = r[:, 0]
    gap = (u + math.sqrt(2) * r[:, 2]) - (math.sqrt(2) * l[:, 1] - u)
    fig, ax = plt.subplots(figsize=SIZE)
    for side, sel, sign in (("q0", u <= 0, 1), ("q1", u >= 0, -1)):
        i = np.flatnonzero(sel)[np.argmax(sign * gap[sel])]
        (x1, y1), (x2, y2) = r[i, 1:], l[i, 1:]
        printed = q0 if side == "q0" else q1
        if abs(abs(x1 - x2) * 1e3 - printed) > 2:
            raise PlotError(f"{d}: the curves' {side} square is {abs(x1 - x2) * 1e3:.1f} mV, "
                            f"the run printed {printed:.1f} mV")
        ax.add_patch(plt.Rectangle((min(x1, x2), min(y1, y2)), abs(x1 - x2), abs(y1 - y2),
                                   fill=False, lw=0.8, ls="--", color="0.3"))
    ax.plot(r[:, 1], r[:, 2], color="#1f77b4", label="right inverter: qb against q (q forced)")
    ax.plot(l[:, 1], l[:, 2], color="#d62728", label="left inverter: q against qb (qb forced)")
    ax.plot([0, vdd], [0, vdd], color="0.6", lw=0.6, ls=":")
    ax.set_xlim(0, vdd)
    ax.set_ylim(0, vdd)
    ax.set_aspect("equal")
    ax.set_xlabel("q (V)")
    ax.set_ylabel("qb (V)")
    ax.set_title(f"Read butterfly of one cell at tt, {vdd:g} V: read SNM {rsnm:.0f} mV\n"
                 f"(largest squares, dashed: {q0:.0f} and {q1:.0f} mV)", fontsize=8.5)
    ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    ax.grid(lw=0.3)
    fig.tight_layout(rect=(0, 0.035, 1, 1))
    footer(fig, f"run {run}: spec/snm/tt (WL = BL = BLB = VDD, nominal cell)")
    save(fig, out, "butterfly")


# ---------------------------------------------------------------- c. assist depth per code

def assist_depth(folders, out):
    found = {}
    for run, bench in bench_runs(folders, "nbl_codes"):
        for d in sorted(p for p in bench.iterdir() if p.is_dir()):
            corner, at, sample = split_where(d.name)
            if at or sample:
                continue
            if corner in found:
                raise PlotError(f"nbl_codes at {corner} in both {found[corner][0]} and {run}")
            names = [f"depth_c{c}_mv" for c in range(8)]
            found[corner] = (run, need(figures(d / "run.log"), names, d / "run.log"), supply(d))
    missing = [c for c in CORNERS if c not in found]
    if missing:
        raise PlotError(f"no nbl_codes run at {', '.join(missing)}")
    lim = limits()["nbl_rail"]["min"]
    fig, ax = plt.subplots(figsize=SIZE)
    for c in CORNERS:
        _, depth, vdd = found[c]
        ax.plot(range(8), depth, "o-", ms=3.5, lw=1, color=COLOURS[c],
                label=f"{c} ({vdd:g} V): code 7 {depth[7]:.0f} mV")
    ax.axhline(lim, color="k", lw=0.8, ls="--")
    ax.text(0.1, lim + 4, f"nbl_rail limit {lim:g} mV (ff_hot, code 7)", fontsize=7)
    ax.set_xlabel("assist code")
    ax.set_ylabel("lowest NBL level (mV)")
    ax.set_ylim(lim - 15, 15)
    ax.set_title("Assist depth per code: the NBL rail's lowest level in a 16-bit write",
                 fontsize=8.5)
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(lw=0.3)
    fig.tight_layout(rect=(0, 0.035, 1, 1))
    runs = sorted({v[0] for v in found.values()})
    footer(fig, f"run {' '.join(runs)}: spec/nbl_codes/CORNER")
    save(fig, out, "assist_depth")


# ---------------------------------------------------------------- d. read access against supply

def read_access(folders, out):
    points, left = [], []
    for run, bench in bench_runs(folders, "column"):
        csv_rows = values_csv(run)
        for d in sorted(p for p in bench.iterdir() if p.is_dir()):
            corner, at, sample = split_where(d.name)
            if "duty" in at or sample:
                left.append(d.name)
                continue
            (acc,) = need(figures(d / "run.log"), ["access_ns"], d / "run.log")
            # the run's values.csv, where it has this run's read_access row, must agree
            label = " ".join([corner] + [f"{k}={v}" for k, v in at.items()])
            row = csv_rows.get(("read_access", label))
            if row is not None and abs(row - acc) > 1e-3 * max(1, abs(acc)):
                raise PlotError(f"{run}: values.csv read_access {row} at {label}, "
                                f"run.log {acc}")
            points.append((run, corner, supply(d), acc))
    if not points:
        raise PlotError("no column run at the clock's own duty cycle")
    if left:
        print(f"read_access: left out {', '.join(left)} (duty or mismatch runs)")
    lim = limits()["read_access"]
    fig, ax = plt.subplots(figsize=SIZE)
    order = lambda c: CORNERS.index(c) if c in CORNERS else len(CORNERS)  # noqa: E731
    for c in sorted({p[1] for p in points}, key=order):
        pts = sorted((v, a) for _, k, v, a in points if k == c)
        ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", ms=5, lw=1,
                color=COLOURS.get(c, "0.3"), label=c)
        for v, a in pts:
            ax.annotate(f"{a:.2f}", (v, a), textcoords="offset points", xytext=(6, -3),
                        fontsize=7)
    ax.axhline(lim["max"], color="k", lw=0.8, ls="--")
    ax.text(1.0, lim["max"] + 0.15, f"read_access limit {lim['max']:g} ns "
            f"({', '.join(lim.get('corners', []))}, extracted)", fontsize=7)
    ax.set_xlim(0.98, 1.36)
    ax.set_ylim(0, max(lim["max"], max(p[3] for p in points)) * 1.15)
    ax.set_xlabel("supply VDD (V)")
    ax.set_ylabel("read access, CLK rise to Q (ns)")
    ax.set_title("Read access of the critical column and row (slowest bit of every read)",
                 fontsize=8.5)
    ax.legend(fontsize=7, loc="lower left")
    ax.grid(lw=0.3)
    fig.tight_layout(rect=(0, 0.035, 1, 1))
    runs = sorted({p[0] for p in points})
    footer(fig, f"run {' '.join(runs)}: spec/column/CORNER, access_ns")
    save(fig, out, "read_access")


# ---------------------------------------------------------------- e. one write and one read

LANES = [("clk", "CLK"), ("pchb", "PCHB"), ("wl15", "WL15"), ("boost", "BOOST"), ("sae", "SAE"),
         ("q15", "Q15"), ("nbl", "NBL")]


def cycle_timing(folders, out):
    run, d = one_run(folders, "column", "tt")
    vdd = supply(d)
    waves = {}
    for part in ("write", "read"):
        path = d / f"wave_{part}.dat"
        try:
            with open(path) as f:
                head = f.readline().split()
            a = np.loadtxt(path, skiprows=1)
        except (OSError, ValueError) as e:
            raise PlotError(f"{path}: unreadable ({e})") from None
        want = ["time_s"] + [n for n, _ in LANES]
        if head != want or a.ndim != 2 or a.shape[0] < 50:
            raise PlotError(f"{path}: columns {head}, expected {want}")
        w = dict(zip(want, a.T))
        # time from CLK rising through VDD/2 at the macro's pin
        up = np.nonzero((w["clk"][:-1] < vdd / 2) & (w["clk"][1:] >= vdd / 2))[0]
        if up.size == 0:
            raise PlotError(f"{path}: no CLK rise")
        i = up[0]
        t0 = np.interp(vdd / 2, w["clk"][i:i + 2], w["time_s"][i:i + 2])
        w["t"] = (w["time_s"] - t0) * 1e9
        waves[part] = w
    # NBL moves by tens of mV about 0 V: drawn over its own range, its 0 V dotted
    lo = min(waves[p]["nbl"].min() for p in waves)
    hi = max(waves[p]["nbl"].max() for p in waves)
    span = max(hi - lo, 0.01)
    fig, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for ax, part in zip(axes, ("write", "read")):
        w = waves[part]
        for k, (name, label) in enumerate(LANES):
            base = len(LANES) - 1 - k
            if name == "nbl":
                y = base + 0.8 * (w[name] - lo) / span
                ax.axhline(base + 0.8 * -lo / span, color="0.5", lw=0.5, ls=":")
            else:
                y = base + 0.8 * w[name] / vdd
            ax.plot(w["t"], y, lw=0.9, color="#1f77b4" if name != "nbl" else "#d62728")
            ax.axhline(base, color="0.85", lw=0.4)
        ax.set_xlim(w["t"][0], min(w["t"][-1], 40))
        ax.set_xlabel("time from CLK rise (ns)")
        ax.set_title(f"{part} of row 15", fontsize=8.5)
        ax.grid(axis="x", lw=0.3)
    axes[0].set_yticks([len(LANES) - 1 - k + 0.4 for k in range(len(LANES))])
    axes[0].set_yticklabels([f"NBL\n{lo * 1e3:.0f} to {hi * 1e3:+.0f} mV" if n == "nbl" else lab
                             for n, lab in LANES], fontsize=7)
    axes[0].set_ylim(-0.2, len(LANES))
    fig.suptitle(f"One write and one read of the critical row after calibration, tt, {vdd:g} V\n"
                 f"levels 0 to VDD; NBL over its own range, its 0 V dotted", fontsize=8.5)
    fig.tight_layout(rect=(0, 0.035, 1, 1))
    footer(fig, f"run {run}: spec/column/tt, wave_write.dat and wave_read.dat")
    save(fig, out, "cycle_timing")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("runs", nargs="+", help="run folders of signoff runs (their --out)")
    ap.add_argument("--out", default=str(ROOT / "doc" / "img"))
    ap.add_argument("--only", default=",".join(PLOTS), help="plots, with commas between them")
    ap.add_argument("--blm-where", help="the blm runs' corner folder (default: the worst)")
    a = ap.parse_args()
    chosen = [p for p in a.only.split(",") if p]
    unknown = [p for p in chosen if p not in PLOTS]
    if unknown:
        sys.exit(f"error: plots.py: no plot {', '.join(unknown)}; "
                 f"the plots are {', '.join(PLOTS)}")
    for r in a.runs:
        if not os.path.isdir(r):
            sys.exit(f"error: plots.py: no run folder {r}")
    os.makedirs(a.out, exist_ok=True)
    failed = 0
    for p in chosen:
        try:
            if p == "blm_normal":
                blm_normal(a.runs, a.out, a.blm_where)
            else:
                globals()[p](a.runs, a.out)
        except PlotError as e:
            print(f"error: plots.py: {p}: {e}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
