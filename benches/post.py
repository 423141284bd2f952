#!/usr/bin/env python3
"""SNM and DRV figures from the curves that a bench deck wrote into its run folder."""

import os
import sys

# conserve.measure is imported from src and keeps to the standard library, because the
# benches run this with the machine's python3 and not the project's venv.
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
