"""Bit-line margin of one sample (one calibrated die) from the blm bench's run folder.

Definitions (per write direction d; d = 0 writes 0: q, on the BL side, starts at 1 and BL is
pulled low; d = 1 writes 1: qb starts at 1 and BLB is pulled low):

    V_flip(d)  the bitline voltage at which the cell flips in a DC sweep of its low bitline from
               VDD down to the bound -VDD/2 (word line and the other bitline at VDD). The flip is
               the first point where the node that started high is below the node that started
               low; V_flip is the bitline voltage interpolated linearly where (high - low) crosses
               zero. A complete sweep with no flip gives V_flip = bound (design review F8: such
               samples are the low tail and are never dropped).
    V_low(d)   the assisted bitline low level, from the bench's transient.
    BLM(d)     V_flip(d) - V_low(d). Positive: the bitline goes below the flip point, the write
               succeeds with that much to spare.

Why `blm_mv` is one fixed direction (direction 0) and not the worse of the two. Each direction's
BLM is near Gaussian over mismatch, but the lower of two Gaussians is not: for two independent
directions of equal spread sigma, the minimum's mean sits only about 0.56 sigma below theirs while
its variance shrinks to about 0.68 sigma^2 (sigma about 0.83 sigma). Its mu/sigma therefore comes
out higher than either real write's, and the Gaussian extrapolation that mu/sigma stands for no
longer holds. So each direction is held to the limit on its own (`blm_mv` for direction 0, the one
the locked rows read; `blm1_mv` for direction 1), and the minimum, `blm_min_mv`, is printed beside
them for the worst single die.

Inputs in the run folder (written by the bench deck):

    flip0.dat, flip1.dat   `wrdata flipD.dat v(blsw) v(nh) v(nl)`: six columns in (scale, value)
                           pairs: sweep, bitline, sweep, node that starts high, sweep, node that
                           starts low; one row per sweep point, sweeping downward. An optional
                           first line of names (`set wr_vecnames`) is skipped; the four-column
                           form of `set wr_singlescale` (sweep, bitline, high, low) is read too.
    run.log                ngspice's output with lines `vlow0 = ...`, `vlow1 = ...` and
                           `bound = ...` in volts; the last occurrence of each counts.

Anything that would make a value doubtful is an error (BlmError), never a zero or a skipped
sample: a missing, empty or unparsable file, a sweep that is not strictly decreasing, a sweep that
stops short of the bound or runs past it by more than half a step (truncated, flip or no flip),
a cell that does not hold its starting state at the first point, or a missing V_low or bound.
"""

import math
import re
from pathlib import Path

import numpy as np

DIRECTIONS = (0, 1)

# A number as ngspice and the sign-off tool print it.
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BlmError(Exception):
    """A sample that cannot give a trustworthy BLM."""


def _number(text):
    """The float in text, or None when text is not a plain finite number."""
    if not re.fullmatch(NUMBER, text):
        return None
    value = float(text)
    return value if math.isfinite(value) else None


def read_sweep(path):
    """(sweep, bitline, high, low) arrays in volts from one `wrdata` file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BlmError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BlmError(f"{path}: unreadable ({error})") from None
    rows = []
    header = False
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        if not tokens:
            continue
        values = [_number(token) for token in tokens]
        if not rows and not header and all(value is None for value in values):
            header = True  # vector names (set wr_vecnames): skipped, once, before the data
            continue
        if any(value is None for value in values):
            raise BlmError(f"{path}, line {number}: not a row of numbers: {line.strip()[:80]!r}")
        if len(values) not in (4, 6):
            raise BlmError(f"{path}, line {number}: {len(values)} columns; "
                           "expected 6 (sweep/value pairs) or 4 (wr_singlescale)")
        if rows and len(values) != len(rows[0]):
            raise BlmError(f"{path}, line {number}: {len(values)} columns after {len(rows[0])}")
        rows.append(values)
    if len(rows) < 2:
        raise BlmError(f"{path}: {'empty' if not rows else 'a single point'}, not a sweep")
    table = np.array(rows)
    if table.shape[1] == 6:
        scales = table[:, [0, 2, 4]]
        spread = np.max(np.abs(scales - scales[:, :1]))
        if spread > 1e-9 * max(1.0, float(np.max(np.abs(scales)))):
            raise BlmError(f"{path}: the three scale columns differ (by {spread:.3g} V); "
                           "not one sweep")
        return table[:, 0], table[:, 1], table[:, 3], table[:, 5]
    return table[:, 0], table[:, 1], table[:, 2], table[:, 3]


def read_log_values(path, names):
    """{name: last value in volts} for each name printed as `name = number` in a log."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise BlmError(f"{path}: missing") from None
    except OSError as error:
        raise BlmError(f"{path}: unreadable ({error})") from None
    found = {}
    problems = []
    for name in names:
        hits = re.findall(rf"(?mi)^\s*{re.escape(name)}\s*=\s*(\S*)", text)
        if not hits:
            problems.append(f"{path}: no '{name} = ...' line")
            continue
        # ngspice may print a real as 'x,0.000000e+00'; anything else must be a plain number.
        last = re.sub(r",-?0\.0*e\+00$", "", hits[-1])
        value = _number(last)
        if value is None:
            problems.append(f"{path}: '{name} = {hits[-1]}' is not a number")
            continue
        found[name] = value
    if problems:
        raise BlmError("; ".join(problems))
    return found


def flip_point(sweep, bitline, high, low, bound, where="sweep"):
    """(V_flip in volts, True when the sweep was complete without a flip).

    The sweep must fall strictly and end at the bound within half a (median) step; the cell
    must hold its starting state at the first point.
    """
    sweep, bitline, high, low = (np.asarray(column, dtype=float) for column in (sweep, bitline, high, low))
    steps = np.diff(sweep)
    if np.any(steps >= 0):
        at = int(np.argmax(steps >= 0)) + 1
        raise BlmError(f"{where}: not a strictly falling sweep (point {at + 1}: "
                       f"{sweep[at - 1]:.6g} V then {sweep[at]:.6g} V)")
    step = float(np.median(-steps))
    half = 0.5 * step * (1 + 1e-6)
    if sweep[-1] > bound + half:
        raise BlmError(f"{where}: truncated, the sweep stops at {sweep[-1]:.6g} V "
                       f"short of the bound {bound:.6g} V")
    if sweep[-1] < bound - half:
        raise BlmError(f"{where}: the sweep ends at {sweep[-1]:.6g} V, past the bound "
                       f"{bound:.6g} V by more than half a step; bound and sweep disagree")
    margin = high - low
    if margin[0] <= 0:
        raise BlmError(f"{where}: the cell does not hold its starting state at the first point "
                       f"({sweep[0]:.6g} V: high node {high[0]:.6g} V, low node {low[0]:.6g} V)")
    below = np.nonzero(margin < 0)[0]
    if below.size == 0:
        return float(bound), True
    i = int(below[0])
    share = margin[i - 1] / (margin[i - 1] - margin[i])
    return float(bitline[i - 1] + share * (bitline[i] - bitline[i - 1])), False


def extract(run_dir):
    """The sample's figures, in mV (noflip as 0 or 1). Raises BlmError listing every fault."""
    run_dir = Path(run_dir)
    if not run_dir.is_dir():
        raise BlmError(f"{run_dir}: not a folder")
    problems = []
    try:
        log = read_log_values(run_dir / "run.log", ["bound"] + [f"vlow{d}" for d in DIRECTIONS])
    except BlmError as error:
        problems.append(str(error))
        log = None
    flips = {}
    for d in DIRECTIONS:
        path = run_dir / f"flip{d}.dat"
        try:
            columns = read_sweep(path)
            if log is not None:
                flips[d] = flip_point(*columns, log["bound"], where=str(path))
        except BlmError as error:
            problems.append(str(error))
    if problems:
        raise BlmError("\n".join(problems))
    result = {}
    for d in DIRECTIONS:
        vflip, noflip = flips[d]
        result[f"vflip{d}_mv"] = 1e3 * vflip
        result[f"vlow{d}_mv"] = 1e3 * log[f"vlow{d}"]
        result[f"noflip{d}"] = int(noflip)
        result[f"blm{d}"] = 1e3 * (vflip - log[f"vlow{d}"])
    return {
        "blm_mv": result["blm0"],
        "blm1_mv": result["blm1"],
        "blm_min_mv": min(result["blm0"], result["blm1"]),
        "vflip0_mv": result["vflip0_mv"],
        "vflip1_mv": result["vflip1_mv"],
        "vlow0_mv": result["vlow0_mv"],
        "vlow1_mv": result["vlow1_mv"],
        "noflip0": result["noflip0"],
        "noflip1": result["noflip1"],
    }


def format_figures(figures):
    """One `name = number` line for each figure."""
    return "\n".join(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}"
                     for name, value in figures.items())
