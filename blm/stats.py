"""python3 -m blm.stats DIR_OR_FILES...: statistics of the BLM figures over mismatch samples.

Each sample is one folder (one calibrated die): the sign-off tool leaves, per sample, a folder
with the deck's run.log and the extractor's post.log. A folder given is searched recursively
for sample folders (those holding *.log files); files given are grouped by the folder they are
in, one sample a folder. Within a sample the last `name = number` of each figure counts; two
logs of one sample that disagree on a figure are an error.

For blm_mv (direction 0), blm1_mv (direction 1) and blm_min_mv (the worse of the two) it
prints, as `name = number` (figure stem, e.g. `blm`, then the statistic):

    STEM_count      samples
    STEM_mean_mv    mean
    STEM_sigma_mv   sample standard deviation (n - 1)
    STEM_mu_sigma   mean / sigma, with its sign
    STEM_ppcc       normal probability plot correlation coefficient (Filliben 1975): the
                    correlation of the sorted sample with the normal quantiles of the
                    order-statistic medians; 1 for a perfect Gaussian, lower for skew, tails
                    or several modes. Gaussian samples lie above it in 95 % of sets at
                    0.987 for n = 100 (Filliben's table), 0.993 for n = 200 and 0.996 for
                    n = 400 (10,000 simulated sets each with this code).

blm_mv is required in every sample; blm1_mv and blm_min_mv must be in every sample or in none.
Fewer than 3 samples, a figure that is not a finite number, or a zero sigma is an error (exit 1).
Only blm_mv's mu/sigma is the locked row; see blm.extract for why the minimum's is not a
stand-in for it.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

FIGURES = ("blm_mv", "blm1_mv", "blm_min_mv")
REQUIRED = "blm_mv"
MIN_SAMPLES = 3


class StatsError(Exception):
    """Samples that cannot give trustworthy statistics."""


# Inverse of the standard normal CDF: P. J. Acklam's rational approximations (relative error
# below 1.2e-9), a central one for p_low <= p <= 1 - p_low and a tail one in sqrt(-2 ln p),
# then one Halley step on Phi(x) - p, which brings it to double precision.
_A = (-3.969683028665376e+01, 2.209460984245205e+02, -2.759285104469687e+02,
      1.383577518672690e+02, -3.066479806614716e+01, 2.506628277459239e+00)
_B = (-5.447609879822406e+01, 1.615858368580409e+02, -1.556989798598866e+02,
      6.680131188771972e+01, -1.328068155288572e+01)
_C = (-7.784894002430293e-03, -3.223964580411365e-01, -2.400758277161838e+00,
      -2.549732539343734e+00, 4.374664141464968e+00, 2.938163982698783e+00)
_D = (7.784695709041462e-03, 3.224671290700398e-01, 2.445134137142996e+00,
      3.754408661907416e+00)
_P_LOW = 0.02425


def _poly(coefficients, x):
    """Horner: coefficients from the highest power down."""
    total = np.zeros_like(x)
    for c in coefficients:
        total = total * x + c
    return total


def _tail(p):
    """Quantile for small p (the lower tail), p > 0."""
    q = np.sqrt(-2.0 * np.log(p))
    return _poly(_C, q) / (_poly(_D, q) * q + 1.0)


def inverse_normal(p):
    """x with Phi(x) = p, elementwise, for 0 < p < 1."""
    p = np.asarray(p, dtype=float)
    if np.any((p <= 0) | (p >= 1)) or np.any(np.isnan(p)):
        raise ValueError("inverse_normal needs 0 < p < 1")
    x = np.empty_like(p)
    low, high = p < _P_LOW, p > 1 - _P_LOW
    middle = ~(low | high)
    q = p[middle] - 0.5
    r = q * q
    x[middle] = _poly(_A, r) * q / (_poly(_B, r) * r + 1.0)
    x[low] = _tail(p[low])
    x[high] = -_tail(1.0 - p[high])
    # Halley: e = Phi(x) - p, u = e / phi(x); x -= u / (1 + x u / 2). Above the median e is
    # taken as (1 - p) - Q(x), which keeps its precision where p is near 1.
    upper = 0.5 * np.array([math.erfc(abs(v) / math.sqrt(2.0)) for v in x.ravel()]).reshape(x.shape)
    e = np.where(x > 0, (1.0 - p) - upper, upper - p)
    u = e * math.sqrt(2.0 * math.pi) * np.exp(0.5 * x * x)
    return x - u / (1.0 + 0.5 * x * u)


def filliben_medians(n):
    """Filliben's estimates of the uniform order-statistic medians, i = 1..n."""
    m = (np.arange(1, n + 1) - 0.3175) / (n + 0.365)
    m[-1] = 0.5 ** (1.0 / n)
    m[0] = 1.0 - m[-1]
    return m


def ppcc(values):
    """Normal probability plot correlation coefficient of a sample."""
    x = np.sort(np.asarray(values, dtype=float))
    quantiles = inverse_normal(filliben_medians(x.size))
    return float(np.corrcoef(x, quantiles)[0, 1])


def summarize(values):
    """{count, mean, sigma, mu_sigma, ppcc} of one figure's samples."""
    x = np.asarray(values, dtype=float)
    if x.size < MIN_SAMPLES:
        raise StatsError(f"{x.size} samples; at least {MIN_SAMPLES} are needed")
    if not np.all(np.isfinite(x)):
        raise StatsError("a value is not finite")
    mean = float(np.mean(x))
    sigma = float(np.std(x, ddof=1))
    if not sigma > 0:
        raise StatsError(f"sigma is zero over {x.size} samples (all {mean:g}); mu/sigma undefined")
    return {"count": int(x.size), "mean": mean, "sigma": sigma,
            "mu_sigma": mean / sigma, "ppcc": ppcc(x)}


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LINE = re.compile(rf"(?mi)^\s*({'|'.join(FIGURES)})\s*=\s*(\S*)")


def read_figures(path):
    """{figure: last value} in one log; any occurrence that is not a finite number is an error."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise StatsError(f"{path}: unreadable ({error})") from None
    found = {}
    for name, value in _LINE.findall(text):
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise StatsError(f"{path}: '{name.lower()} = {value}' is not a number")
        found[name.lower()] = float(value)
    return found


def find_samples(arguments):
    """{sample folder: [log files]} from folders (searched recursively) and files."""
    samples = {}
    for argument in arguments:
        path = Path(argument)
        if path.is_file():
            samples.setdefault(path.resolve().parent, []).append(path)
        elif path.is_dir():
            for log in sorted(path.rglob("*.log")):
                if log.is_file():
                    samples.setdefault(log.resolve().parent, []).append(log)
        else:
            raise StatsError(f"{path}: no such file or folder")
    if not samples:
        raise StatsError(f"no log files in {' '.join(map(str, arguments))}")
    return samples


def collect(arguments):
    """{figure: [values, one a sample]}, checked as the module docstring says."""
    samples = find_samples(arguments)
    table = {}
    for folder, logs in sorted(samples.items()):
        merged, origin = {}, {}
        for log in sorted(set(logs)):
            for name, value in read_figures(log).items():
                if name in merged and merged[name] != value:
                    raise StatsError(f"{folder}: {name} is {merged[name]:g} in {origin[name].name} "
                                     f"but {value:g} in {log.name}")
                merged[name], origin[name] = value, log
        table[folder] = merged
    missing = [folder for folder, figures in table.items() if REQUIRED not in figures]
    if missing:
        raise StatsError(f"{len(missing)} of {len(table)} sample folders have no {REQUIRED}, "
                         f"e.g. {missing[0]}; a sample without its value is never dropped")
    values = {}
    for name in FIGURES:
        having = [folder for folder, figures in table.items() if name in figures]
        if having and len(having) != len(table):
            lacking = next(folder for folder in table if folder not in having)
            raise StatsError(f"{name} is in {len(having)} of {len(table)} samples, not in {lacking}")
        if having:
            values[name] = [table[folder][name] for folder in sorted(table)]
    return values


def report(values):
    """The `name = number` lines for every figure found."""
    lines = []
    for name in FIGURES:
        if name not in values:
            continue
        stem = name.removesuffix("_mv")
        try:
            s = summarize(values[name])
        except StatsError as error:
            raise StatsError(f"{name}: {error}") from None
        lines += [f"{stem}_count = {s['count']}",
                  f"{stem}_mean_mv = {s['mean']:.4f}",
                  f"{stem}_sigma_mv = {s['sigma']:.4f}",
                  f"{stem}_mu_sigma = {s['mu_sigma']:.4f}",
                  f"{stem}_ppcc = {s['ppcc']:.6f}"]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] in ("-h", "--help"):
        print("usage: python3 -m blm.stats DIR_OR_FILES...", file=sys.stderr)
        return 2
    try:
        text = report(collect(argv))
    except StatsError as error:
        print(f"error: blm.stats: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
