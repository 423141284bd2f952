#!/usr/bin/env python3
"""Figures from the curves that a za8t bench deck wrote into its run folder.

    python3 benches/post.py snm     after benches/hold.sp or benches/read.sp
    python3 benches/post.py drv     after benches/drv.sp

Runs in the project root with SIGNOFF_DIR set to the run folder (signoff and
src/conserve/sim.py both set it), with the machine's python3 and the standard
library only. Prints `name = number` lines: snm_mv once per lobe (the stored 0
first, then the stored 1), drv_v once per stored state (0 first, then 1). A
missing or garbled data file ends with one error line and exit status 1; no
figure is printed then.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "src"))

from conserve.measure import MeasureError, drv, snm  # noqa: E402


def main(argv: list) -> int:
    if len(argv) != 2 or argv[1] not in ("snm", "drv"):
        raise MeasureError("usage: post.py snm|drv")
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder or not os.path.isdir(folder):
        raise MeasureError(f"SIGNOFF_DIR {folder!r} is not a run folder")
    if argv[1] == "snm":
        one, zero = snm.lobes(*snm.read_butterfly(folder))
        print(f"lobe of the stored 0 (Q low): {zero * 1e3:.3f} mV; lobe of the stored 1 (Q high): {one * 1e3:.3f} mV")
        print(f"snm_mv = {zero * 1e3:.3f}")
        print(f"snm_mv = {one * 1e3:.3f}")
    else:
        for line in drv.report(folder):
            print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as error:
        print(f"post.py: error: {error}", file=sys.stderr)
        sys.exit(1)
