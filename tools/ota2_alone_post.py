"""Differential and common-mode phase margins of ota2 alone, from the AC runs of its Tian bench."""

import os
import sys
from pathlib import Path

import loop_bench
import loopgain


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = loop_bench.margins(folder)
    except loopgain.LoopError as error:
        print(f"ota2_alone_post: error: {error}", file=sys.stderr)
        return 1
    status = 0
    for name, figure in (("differential", "pm_deg"), ("common mode", "cm_pm_deg")):
        if isinstance(found[name], str):
            print(f"ota2_alone_post: error: {found[name]}", file=sys.stderr)
            status = 1
            continue
        margin, unity = found[name]
        print(f"* {name} unity gain {unity / 1e6:.2f} MHz")
        print(f"{figure} = {margin:.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
