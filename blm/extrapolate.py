"""python3 -m blm.extrapolate BLM_RUN_DIR: write yield extrapolated from the BLM statistics.

BLM_RUN_DIR is a sign-off run's blm folder (RUN/spec/blm), one folder a sample named
WHERE_sample_N. For each WHERE and each write direction (blm_mv, blm1_mv) it prints the
statistics of blm.stats and, where the normal-probability plot correlation (ppcc) is at least
the 95 % point of Gaussian samples of that size, the extrapolated failing probability of one
bit's write, P = Phi(-mu/sigma), and the macro's over its 256 bits, 256 P (the union bound,
equal to 1 - (1 - P)^256 at these P), both as log10.
Where the ppcc is lower, the sample is not shown Gaussian, and it prints that no extrapolation
is made for that direction rather than a number. Exit 1 on any sample that blm.stats refuses.
"""

import math
import re
import sys
from pathlib import Path

from blm.stats import StatsError, collect, summarize

BITS = 256
# 95 % points of the ppcc of Gaussian samples (blm.stats: Filliben's table and its own sets)
PPCC_95 = ((100, 0.987), (200, 0.993), (400, 0.996))


def ppcc_floor(n):
    """The 95 % point for n samples; counts between the table's are taken at the lower n."""
    floor = None
    for count, value in PPCC_95:
        if n >= count:
            floor = value
    return floor


def log10_phi_low(z):
    """log10 of Phi(-z) for z > 0, from erfc while it is finite, then its asymptote."""
    p = 0.5 * math.erfc(z / math.sqrt(2.0))
    if p > 0.0:
        return math.log10(p)
    return (-z * z / 2.0 - math.log(z * math.sqrt(2.0 * math.pi))) / math.log(10.0)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m blm.extrapolate RUN/spec/blm", file=sys.stderr)
        return 2
    root = Path(argv[0])
    groups = {}
    for folder in sorted(p for p in root.iterdir() if p.is_dir()) if root.is_dir() else []:
        m = re.fullmatch(r"(.+)_sample_\d+", folder.name)
        if m:
            groups.setdefault(m.group(1), []).append(folder)
    if not groups:
        print(f"error: blm.extrapolate: no WHERE_sample_N folders in {root}", file=sys.stderr)
        return 1
    for where, folders in sorted(groups.items()):
        try:
            values = collect([str(f) for f in folders])
        except StatsError as error:
            print(f"error: blm.extrapolate: {where}: {error}", file=sys.stderr)
            return 1
        for name in ("blm_mv", "blm1_mv"):
            if name not in values:
                continue
            s = summarize(values[name])
            floor = ppcc_floor(s["count"])
            stem = f"{where}: {name.removesuffix('_mv')}"
            print(f"{stem}_count = {s['count']}")
            print(f"{stem}_mu_sigma = {s['mu_sigma']:.3f}")
            print(f"{stem}_ppcc = {s['ppcc']:.5f}")
            if floor is None or s["ppcc"] < floor or s["mu_sigma"] <= 0:
                why = (f"fewer than {PPCC_95[0][0]} samples" if floor is None else
                       f"ppcc below {floor}" if s["ppcc"] < floor else "mean not above zero")
                print(f"{stem}: no extrapolation ({why})")
                continue
            lp = log10_phi_low(s["mu_sigma"])
            print(f"{stem}_log10_bit_fail = {lp:.2f}")
            print(f"{stem}_log10_macro_fail = {lp + math.log10(BITS):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
