#!/usr/bin/env python3
"""Post script of the startup bench: when the channel's output common mode settles after power-up (finding K5)."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from etavel import hold, spice  # noqa: E402

TPH, T0, T1, TOL = 285.71e-9, 1.01e-6, 30e-6, 1e-3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    # means over each PH1/PH2 period from the first clock edge; settled: every later mean within 1 mV of the final
    # value (the mean of the last 2 us); t_cm_us counts from the ramp's start
    rows = spice.table(folder / "warmup.txt", 2)
    means = hold.block_means([(r[0], r[1]) for r in rows], T0, T1, TPH)
    t, final = hold.settled_after(means, TOL, int(2e-6 / TPH))
    print(f"t_cm_us = {t * 1e6:.3f}")
    print(f"cm_final_v = {final:.4f}")


if __name__ == "__main__":
    main()
