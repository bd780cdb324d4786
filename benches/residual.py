#!/usr/bin/env python3
"""Residual bench: trim code found at 27 C and 1.8 V, then the residual and the trim step at the corner."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from etavel import spice, trim  # noqa: E402

TEST = "tcyc=200n td=100n tmv=1 ngate=6 ae1=0 ae2=0 ab1=0 ab2=0"
THOLD_TEST = 300e-9 + 5 * 200e-9 + 100e-9 + 35.7e-9 + 100e-9
# a code step in the hold every TSTEP; NOSTEP: the code pins stay put
NOSTEP = "tst4=1 tst3=1 tst2=1 tst1=1 tst0=1"
TSTEP = 250e-9
THOLD_NORMAL = 300e-9 + 5 * 1e-6 + 750e-9 + 35.7e-9 + 100e-9
# staircases of the comparator run: +/-4 mV first (2.2 sigma of the budget's 1.8 mV), and +/-10 mV where the
# comparator does not flip within it; each decision costs about 0.6 s of simulation, so the short one comes first
STAIRS = [{"start": -4e-3, "step": 0.5e-3, "count": 17, "period": 40e-9},
          {"start": -10e-3, "step": 0.5e-3, "count": 41, "period": 40e-9}]


def bits(code):
    return " ".join(f"t{k}v={code >> k & 1}" for k in range(5))


def alter(params):
    """One alterparam command for each NAME=VALUE (ngspice takes one at a time)."""
    return "\n".join(f"alterparam {pair}" for pair in params.split())


def frame(session, params, stop, thold, name):
    """Run one normal frame with these parameters (14 MHz bursts, 1 ns largest step); return (held differential,
    held common mode), each a 20 ns mean from thold."""
    session.cmd(alter(params) + "\nreset\nsave v(vop) v(von)")
    session.cmd(f"tran 0.2n {stop:.4g} 0 1n")
    text = session.cmd(f"let vdiff = v(vop) - v(von)\nmeas tran {name}_d avg vdiff from={thold:.5g} to={thold + 20e-9:.5g}\n"
                       f"meas tran {name}_c avg v(vop) from={thold:.5g} to={thold + 20e-9:.5g}\n"
                       f"meas tran {name}_n avg v(von) from={thold:.5g} to={thold + 20e-9:.5g}")
    found = spice.values(text)
    d, p, n = spice.need(found, f"{name}_d", f"{name}_c", f"{name}_n")
    return d, (p + n) / 2


def stepped(session, params, name, groups):
    """One test frame at code 0 whose code pins rise in its hold, group by group (a group is a list of bits), every
    TSTEP; returns (held differential at code 0 and after each group, held common mode at code 0). Each reading is
    a 20 ns mean ending 20 ns before the next step: VTL/VTH recover from the arrays' charge in about 25 ns."""
    times = {k: THOLD_TEST + 40e-9 + g * TSTEP for g, group in enumerate(groups) for k in group}
    rises = " ".join(f"tst{k}={t:.6g}" for k, t in times.items())
    stop = THOLD_TEST + 40e-9 + len(groups) * TSTEP
    session.cmd(alter(f"{params} {TEST} {bits(0)} {rises}") + "\nreset\nsave v(vop) v(von)")
    session.cmd(f"tran 0.2n {stop:.4g} 0 5n")
    starts = [THOLD_TEST] + [THOLD_TEST + 40e-9 + (g + 1) * TSTEP - 40e-9 for g in range(len(groups))]
    lines = ["let vdiff = v(vop) - v(von)"]
    lines += [f"meas tran {name}_{g} avg vdiff from={t:.6g} to={t + 20e-9:.6g}" for g, t in enumerate(starts)]
    lines.append(f"meas tran {name}_cm avg v(vop) from={THOLD_TEST:.6g} to={THOLD_TEST + 20e-9:.6g}")
    lines.append(f"meas tran {name}_cn avg v(von) from={THOLD_TEST:.6g} to={THOLD_TEST + 20e-9:.6g}")
    found = spice.values(session.cmd("\n".join(lines)))
    held = spice.need(found, *(f"{name}_{g}" for g in range(len(starts))))
    p, n = spice.need(found, f"{name}_cm", f"{name}_cn")
    return held, (p + n) / 2


def trip(session, swap, vcm, vdd):
    """The comparator's trip point in V(VOP) - V(VON), with SWAP = swap: the short staircase, then the long one if
    the comparator did not flip once within the short one."""
    for stair in STAIRS:
        try:
            return trim.trip_point(*staircase(session, swap, vcm, stair, vdd), rising=not swap)
        except trim.TrimError:
            if stair is STAIRS[-1]:
                raise


def staircase(session, swap, vcm, stair, vdd):
    """The comparator's decisions on one staircase; returns (levels, decisions)."""
    count, period = stair["count"], stair["period"]
    # the level changes at k.period; CMPCLK rises 10 ns later and is high for half a period; CMPOUT is read 1 ns
    # before the next rising edge, long after the decision (the comparator wants 10 ns at the slow corner)
    session.cmd(alter(f"rforce=1 cmpv=1 cmpdel=10n cmpw={period / 2:.4g} cmpper={period:.4g} vcmf={vcm:.6f} "
                      f"vdstart={stair['start']:.6g} vdstep={stair['step']:.6g} swapv={swap} {TEST} {NOSTEP}") + "\nreset\nsave v(cmpout)")
    session.cmd(f"tran 0.1n {count * period + 10e-9:.4g} 0 2n")
    name = f"cmp{swap}"
    reads = "\n".join(f"meas tran {name}_{k} find v(cmpout) at={(k + 1) * period + 9e-9:.5g}" for k in range(count))
    found = spice.values(session.cmd(reads))
    outs = spice.need(found, *(f"{name}_{k}" for k in range(count)))
    decisions = []
    for k, v in enumerate(outs):
        if 0.2 * vdd < v < 0.8 * vdd:
            raise spice.SpiceError(f"CMPOUT = {v:.3f} V at step {k} with SWAP = {swap}: neither 0 nor 1")
        decisions.append(int(v > vdd / 2))
    levels = [stair["start"] + k * stair["step"] for k in range(count)]
    return levels, decisions


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    deck = folder / "residual.sp"
    deck.write_text("\n".join([
        f"* residual at {os.environ.get('SIGNOFF_CORNER')} sample {os.environ.get('SIGNOFF_SEED') or 'nominal'}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/cells/etv_chan.spice",
        f".include {ROOT}/benches/inc/frame.inc",
        ".end", ""]))
    # one ngspice process (pipe mode) on the sample's netlist, so that the search computes between runs
    session = spice.Session(deck, folder)
    try:
        # 1. the code is found at 27 C and 1.8 V: one test frame stepped 0, 1, 3, 7, 15, 31 in its hold
        session.cmd("option temp=27\n" + alter("vdd=1.8"))
        held, vcm = stepped(session, "rforce=1e12 cmpv=0 swapv=0", "w", [[k] for k in range(5)])
        out0, weights = trim.weights(held)
        # 2. the comparator's trip points, forced at the held common mode
        vt0, vt1 = trip(session, 0, vcm, 1.8), trip(session, 1, vcm, 1.8)
        # 3. the search's own rule
        found = trim.searches(out0, weights, vt0, vt1)
        # 4. at the corner: the step there (0 to 31 at once in one test frame's hold), then the residual frame
        session.cmd(f"option temp={temp:g}\n" + alter(f"vdd={vdd:g}"))
        base = "rforce=1e12 cmpv=0 swapv=0"
        if abs(temp - 27) < 0.01 and abs(vdd - 1.8) < 1e-6:
            low, high = out0, held[-1]  # the corner is 27 C and 1.8 V itself
        else:
            low, high = stepped(session, base, "k", [list(range(5))])[0]
        vout = frame(session, f"{base} tcyc=1u td=750n tmv=0 ngate=6 ae1=0.3 ab1=0.3 ae2=0 ab2=0 {bits(found['kept'])} "
                     f"{NOSTEP}", THOLD_NORMAL + 40e-9, THOLD_NORMAL, "res")[0]
    finally:
        session.close()
    step27 = trim.step(weights)
    step = (high - low) / trim.TOP
    print(f"vos_mv = {1000 * trim.offset_before_trim(out0, weights):.4f}")
    print(f"vcmp_mv = {1000 * (vt0 - vt1) / 2:.4f}")
    print(f"code_a = {found['a']}")
    print(f"code_b = {found['b']}")
    print(f"code = {found['kept']}")
    print(f"best = {trim.best(out0, weights)}")
    print(f"flag = {int(found['flag'])}")
    for k, w in enumerate(weights):
        print(f"w{k}_mv = {1000 * w:.4f}")
    print(f"step27_mv = {1000 * step27:.4f}")
    print(f"step_mv = {1000 * step:.4f}")
    print(f"range_mv = {1000 * (high - low):.3f}")
    print(f"step_drift_pct = {100 * (step / step27 - 1):.3f}")
    print(f"residual_mv = {1000 * abs(vout):.4f}")


if __name__ == "__main__":
    main()
