#!/usr/bin/env python3
"""Post script of the stability bench: crossings and phase margins of the four loop gains that the deck wrote."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from etavel import loopgain  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    margins = {}
    # the integrator's differential loop in hold and in integrate, the common-mode loop with PH1 and then PH2 high;
    # each table is Tian's complex loop gain over frequency, and a missing or garbled table fails the run
    for name in ("hold", "integrate", "cm_ph1", "cm_ph2"):
        f, pm = loopgain.crossing(*loopgain.read(folder / f"loop_{name}.txt"))
        margins[name] = pm
        print(f"{name}_crossing_mhz = {f / 1e6:.3f}")
        print(f"{name}_pm = {pm:.3f}")
    # the worse of hold and integrate (row stability), the worse common-mode case (row cm_stability)
    print(f"pm_deg = {min(margins['hold'], margins['integrate']):.3f}")
    print(f"cm_pm_deg = {min(margins['cm_ph1'], margins['cm_ph2']):.3f}")


if __name__ == "__main__":
    main()
