#!/usr/bin/env python3
"""Mean, sigma and mu/sigma of the figures in signoff's per-sample run logs.

usage: sample_stats.py RUN_DIR_GLOB [NAME ...]
  e.g. sample_stats.py 'build/signoff/erdon.sim.flip/spec/flip/sf_cold_sample_*' vflip0_mv vflip1_mv

Each run folder's run.log is read for lines "name = number" (the bench's
figures).  A folder whose log lacks a requested figure counts as failed and
is listed: it is never dropped silently.  Sigma is the sample standard
deviation (n - 1).
"""
import glob, math, re, sys

LINE = re.compile(r'^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$')


def figures(path):
    out = {}
    with open(path, errors='replace') as f:
        for line in f:
            m = LINE.match(line)
            if m:
                try:
                    out[m.group(1)] = float(m.group(2))
                except ValueError:
                    pass
    return out


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip())
        return 2
    dirs = sorted(glob.glob(argv[1]), key=lambda p: [int(t) if t.isdigit() else t for t in re.split(r'(\d+)', p)])
    if not dirs:
        print(f'no run folders match {argv[1]}')
        return 1
    logs = {d: figures(f'{d}/run.log') for d in dirs}
    names = argv[2:] or sorted({k for v in logs.values() for k in v})
    status = 0
    print(f'{len(dirs)} runs matching {argv[1]}')
    print(f'{"figure":<14} {"n":>4} {"mean":>10} {"sigma":>9} {"mu/sigma":>9} {"min":>10} {"max":>10}')
    for name in names:
        vals = [logs[d][name] for d in dirs if name in logs[d]]
        missing = [d for d in dirs if name not in logs[d]]
        n = len(vals)
        if n < 2:
            print(f'{name:<14} {n:>4}  (too few values)')
            status = 1
            continue
        mean = sum(vals) / n
        sigma = math.sqrt(sum((v - mean) ** 2 for v in vals) / (n - 1))
        ratio = mean / sigma if sigma > 0 else float('inf')
        print(f'{name:<14} {n:>4} {mean:>10.2f} {sigma:>9.2f} {ratio:>9.2f} {min(vals):>10.2f} {max(vals):>10.2f}')
        if missing:
            status = 1
            print(f'  {len(missing)} runs without {name}: ' + ' '.join(missing[:10]) + (' ...' if len(missing) > 10 else ''))
    return status


if __name__ == '__main__':
    sys.exit(main(sys.argv))
