#!/usr/bin/env python3
"""Prints chosen `name = value` figures from an ngspice run log (the last of each).

A figure missing from the log is an error: the run did not measure it."""
import re
import sys


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: figures.py RUN_LOG NAME...")
    text = open(argv[1]).read()
    missing = 0
    for name in argv[2:]:
        hits = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if hits:
            print(f"{name} = {hits[-1]}")
        else:
            print(f"error: {name} not in {argv[1]}", file=sys.stderr)
            missing += 1
    for line in text.splitlines():
        if line.startswith("error:"):
            print(line, file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
