#!/usr/bin/env python3
"""Post script of the linearity bench: fits the held output against the measured input peaks in run.log."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from etavel import fit, spice  # noqa: E402


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.exists():
        sys.exit(f"linearity_post: no {log}")
    found = spice.values(log.read_text(errors="replace"))
    # a missing or garbled frame's value fails the run (spice.need)
    amps = spice.need(found, *(f"amp_{k}" for k in range(8)))
    ain = spice.need(found, *(f"ain_{k}" for k in range(8)))
    vout = spice.need(found, *(f"vout_{k}" for k in range(8)))
    # fitted against ain_K, the measured burst peak at the rectifier input
    result = fit.nonlinearity(ain, vout)
    # nl_pct: largest error from the best-fit line, % of the output at the top amplitude
    print(f"nl_pct = {result['nl_pct']:.4f}")
    # gain: V of held output per V of burst amplitude; fs_mv: held output at the top amplitude
    print(f"gain = {result['gain']:.5f}")
    # the line's zero crossing, input-referred: the max pair's n.UT.ln 2 through the gain (finding K3)
    print(f"intercept_mv = {1000 * result['intercept']:.3f}")
    print(f"fs_mv = {1000 * result['fs']:.3f}")
    # ain_err_pct: largest gap between a set amplitude and the measured input peak
    print(f"ain_err_pct = {max(abs(m / a - 1) for a, m in zip(amps, ain)) * 100:.3f}")


if __name__ == "__main__":
    main()
