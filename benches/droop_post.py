#!/usr/bin/env python3
"""Post script of the droop bench: the held output over the whole 5 us hold, in 5 ns means (finding K1)."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from etavel import hold, spice  # noqa: E402

HOLD, WINDOW = 5e-6, 5e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.exists():
        sys.exit(f"droop_post: no {log}")
    (thold,) = spice.need(spice.values(log.read_text(errors="replace")), "thold_s")
    rows = spice.table(folder / "hold.txt", 4)
    vd = hold.block_means([(r[0], r[1]) for r in rows], thold, thold + HOLD, WINDOW)
    cm = hold.block_means([(r[2], r[3]) for r in rows], thold, thold + HOLD, WINDOW)
    # droop: largest change of a 5 ns mean from the first; kick: largest change from one 5 ns mean to the next;
    # cm_drift: the outputs' common mode's largest change; vhold: the held difference at the hold start
    print(f"droop_mv = {1000 * hold.droop(vd):.4f}")
    print(f"kick_mv = {1000 * hold.kick(vd):.4f}")
    print(f"cm_drift_mv = {1000 * hold.droop(cm):.4f}")
    print(f"vhold_mv = {1000 * vd[0][1]:.3f}")


if __name__ == "__main__":
    main()
