#!/usr/bin/env python3
"""Post script of the loops bench: overshoot of each step response and its phase-margin estimate."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from etavel import spice, step  # noqa: E402

LOOPS = ("rect", "rep", "cm", "buf")


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.exists():
        sys.exit(f"loops_post: no {log}")
    found = spice.values(log.read_text(errors="replace"))
    margins = {}
    for loop in LOOPS:
        # a missing figure fails the run (spice.need)
        initial, final, high, low = spice.need(found, *(f"{loop}_{k}" for k in "ifhl"))
        over = step.overshoot_from(initial, final, high, low)
        margins[loop] = step.phase_margin(over)
        print(f"{loop}_os_pct = {over:.3f}")
        print(f"{loop}_pm_deg = {margins[loop]:.2f}")
    # the least of the four: an estimate from overshoot (second-order relation), not a loop-gain measurement
    print(f"pm_min_deg = {min(margins.values()):.2f}")


if __name__ == "__main__":
    main()
