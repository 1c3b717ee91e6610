"""python3 -m blm [RUN_DIR]: one sample's bit-line margin figures, `name = number` in mV.

RUN_DIR defaults to $SIGNOFF_DIR, so the bench's post can be plain `python3 -m blm`.
A sample that cannot give a trustworthy value prints `error: blm: ...` on stderr and exits 1.
"""

import os
import sys

from .extract import BlmError, extract, format_figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 or argv[:1] in (["-h"], ["--help"]):
        print("usage: python3 -m blm [RUN_DIR]   (default: $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    run_dir = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("error: blm: no RUN_DIR given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = extract(run_dir)
    except BlmError as error:
        for line in str(error).splitlines():
            print(f"error: blm: {line}", file=sys.stderr)
        return 1
    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
