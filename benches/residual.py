#!/usr/bin/env python3
"""Residual bench: trim code found at 27 C and 1.8 V, then the residual and the trim step at the corner.

Two frames in one ngspice process:
  W  a test frame at 27 C and 1.8 V whose code steps 0, 1, 3, 7, 15, 31 in its hold (the bit weights), and then runs
     both searches on the transistors: the code pins take each trial code of the trim logic's rule in the hold and
     the comparator decides on the channel's own held output through its buffers into their 2 pF (the real source
     impedance and kickback); the run pauses after each decision, and the next trial code follows from it;
  N  the normal frame at the kept code, 300 mV echoes over 300 mV backgrounds, at the corner; away from 27 C and
     1.8 V its hold then steps the code to 0 and to 31, for the step at the corner.
"""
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
# largest time steps: 5 ns in the test frame (inputs shorted, no burst; 10 ns saved nothing, the steps there are set
# by the clocks' edges), 1 ns in the normal frame for its 14 MHz bursts (2 ns saved 18 % and moved the held output by
# 0.05 mV)
TMAX_TEST = 5e-9
TMAX_NORMAL = 1e-9
# the searches in frame W's hold, one decision every PER from TCMP0: the trial code is set TSET before CMPCLK rises
# (the held output and VTL/VTH settle within about 30 ns of a code step), CMPCLK is high for 35.7 ns as the trim logic
# drives it, and CMPOUT is read TREAD after CMPCLK rises, where the run pauses for the next trial code
TSET = 100e-9
TCMPW = 35.7e-9
TREAD = 50e-9
PER = 170e-9
TEDGE = 100e-12
# frame W: the code steps from THOLD_TEST + 40 ns, the first trial code where they end
TCMP0 = THOLD_TEST + 40e-9 + 5 * TSTEP + TSET


def bits(code):
    return " ".join(f"t{k}v={code >> k & 1}" for k in range(5))


def alter(params):
    """One alterparam command for each NAME=VALUE (ngspice takes one at a time)."""
    return "\n".join(f"alterparam {pair}" for pair in params.split())


def code_pwl(changes, vdd):
    """alter commands that drive the code pins T0..T4 through the codes of changes, [(time, code)] with the first at
    time 0, each change a 100 ps edge (the pins' kit buffers give the channel its real edges)."""
    lines = []
    for k in range(5):
        points = [0.0, (changes[0][1] >> k & 1) * vdd]
        for t, code in changes[1:]:
            points += [t, points[-1], t + TEDGE, (code >> k & 1) * vdd]
        lines.append(f"alter @vt{k}[pwl] = [ {' '.join(f'{p:.6g}' for p in points)} ]")
    return "\n".join(lines)


def frame(session, params, code, thold, vdd, step_codes):
    """One normal frame at this code (14 MHz bursts); returns (held differential, held common mode) as 20 ns means
    from thold, and, with step_codes, the held differential after the code steps to 0 and then to 31 in the hold
    (each a 20 ns mean ending 20 ns before the next step)."""
    session.cmd(alter(f"{params} {bits(code)} {NOSTEP}") + "\nreset\nsave v(vop) v(von)")
    stop = thold + 40e-9
    if step_codes:
        t0, t1 = thold + 40e-9, thold + 40e-9 + TSTEP
        stop = t1 + TSTEP
        session.cmd(code_pwl([(0.0, code), (t0, 0), (t1, trim.TOP)], vdd))
    session.cmd(f"tran 0.2n {stop:.5g} 0 {TMAX_NORMAL:.3g}")
    lines = ["let vdiff = v(vop) - v(von)",
             f"meas tran res_d avg vdiff from={thold:.6g} to={thold + 20e-9:.6g}",
             f"meas tran res_p avg v(vop) from={thold:.6g} to={thold + 20e-9:.6g}",
             f"meas tran res_n avg v(von) from={thold:.6g} to={thold + 20e-9:.6g}"]
    if step_codes:
        lines += [f"meas tran res_lo avg vdiff from={t1 - 40e-9:.6g} to={t1 - 20e-9:.6g}",
                  f"meas tran res_hi avg vdiff from={stop - 40e-9:.6g} to={stop - 20e-9:.6g}"]
    found = spice.values(session.cmd("\n".join(lines)))
    d, p, n = spice.need(found, "res_d", "res_p", "res_n")
    steps = tuple(spice.need(found, "res_lo", "res_hi")) if step_codes else None
    return d, (p + n) / 2, steps


def frame_w(session):
    """Frame W at 27 C and 1.8 V: a test frame at code 0 whose code steps 0, 1, 3, 7, 15, 31 in its hold, every TSTEP
    from THOLD_TEST + 40 ns, then both searches (search). Returns (held differential at codes 0, 1, 3, 7, 15, 31, each
    a 20 ns mean ending 20 ns before the next step: VTL/VTH recover from the arrays' charge in about 25 ns; the ten
    decisions; the trial codes; the SWAP levels)."""
    steps = [0, 1, 3, 7, 15, 31]
    changes = [(0.0, 0)] + [(THOLD_TEST + 40e-9 + g * TSTEP, c) for g, c in enumerate(steps[1:])]
    session.cmd(alter(f"rforce=1e12 cmpv=1 cmpdel={TCMP0:.6g} cmpw={TCMPW - TEDGE:.4g} cmpper={PER:.4g} swapv=0 "
                      f"{TEST} {bits(0)} {NOSTEP}") + "\nreset\nsave v(vop) v(von) v(cmpout)")
    starts = [THOLD_TEST] + [THOLD_TEST + 40e-9 + (g + 1) * TSTEP - 40e-9 for g in range(len(steps) - 1)]
    stop = TCMP0 + 9 * PER + TREAD + 5e-9
    session.cmd("\n".join([code_pwl(changes, 1.8), "delete all", f"stop when time > {starts[-1] + 20e-9:.6g}",
                           f"tran 0.2n {stop:.6g} 0 {TMAX_TEST:.3g}"]))
    lines = ["let vdiff = v(vop) - v(von)"]
    lines += [f"meas tran w_{g} avg vdiff from={t:.6g} to={t + 20e-9:.6g}" for g, t in enumerate(starts)]
    held = spice.need(spice.values(session.cmd("\n".join(lines))), *(f"w_{g}" for g in range(len(starts))))
    decisions, codes, swaps = search(session, changes, 1.8)
    # the run's last few ns after the tenth decision
    session.cmd("delete all\nresume")
    return held, decisions, codes, swaps


def search(session, changes, vdd):
    """Frame W (paused after its code steps; changes: (time, code) of the code pins so far): both searches of the trim
    logic on the transistors, each trial code set on the pins in the hold and judged by the comparator. Returns the
    ten decisions (CMPOUT after each CMPCLK), and the trial codes and SWAP levels that were driven."""
    swaps = [(0.0, 0)]
    codes, levels, decisions = [], [], []

    def decide(code, swap):
        k = len(decisions)
        tk = TCMP0 + k * PER              # CMPCLK rises
        changes.append((tk - TSET, code))
        if swap != swaps[-1][1]:
            swaps.append((tk - TSET, swap))
        lines = [code_pwl(changes, vdd), swap_pwl(swaps, vdd), "delete all",
                 f"stop when time > {tk + TREAD:.6g}", "resume"]
        session.cmd("\n".join(lines))
        found = spice.values(session.cmd(f"meas tran dec_{k} find v(cmpout) at={tk + TREAD:.6g}\n"
                                         f"let tnow = time[length(time) - 1]\necho \"tnow_{k} = $&tnow\""))
        v, tnow = spice.need(found, f"dec_{k}", f"tnow_{k}")
        # the run must have paused before the next trial code's edge, or that code would land in its past
        if not tk + TREAD <= tnow < tk + PER - TSET:
            raise spice.SpiceError(f"the run paused at {tnow:.4g} s, outside {tk + TREAD:.4g}..{tk + PER - TSET:.4g} s")
        if 0.2 * vdd < v < 0.8 * vdd:
            raise spice.SpiceError(f"CMPOUT = {v:.3f} V at code {code} with SWAP = {swap}: neither 0 nor 1")
        codes.append(code)
        levels.append(swap)
        decisions.append(int(v > vdd / 2))
        return decisions[-1]

    # search A (SWAP low): CMPOUT = 1 says too high; search B (SWAP high): CMPOUT = 0 says too high
    trim.sar(lambda code: decide(code, 0) == 1)
    trim.sar(lambda code: decide(code, 1) == 0)
    return decisions, codes, levels


def swap_pwl(changes, vdd):
    """The alter command that drives SWAP through the levels of changes, [(time, level)] with the first at time 0."""
    points = [0.0, changes[0][1] * vdd]
    for t, level in changes[1:]:
        points += [t, points[-1], t + TEDGE, level * vdd]
    return f"alter @vswap[pwl] = [ {' '.join(f'{p:.6g}' for p in points)} ]"


def cpu_of(pid):
    """CPU seconds (user + system) of a running process, from /proc."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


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
        # 1. the code is found at 27 C and 1.8 V: frame W, its weights and both searches on the transistors
        session.cmd("option temp=27\n" + alter("vdd=1.8"))
        held, decisions, codes, swaps = frame_w(session)
        out0, weights = trim.weights(held)
        # 2. the trim logic's rule on those decisions; the trial codes that it gives must be the ones driven
        rule_codes, rule_swaps, found = trim.trials(decisions)
        if (rule_codes, rule_swaps) != (codes, swaps):
            raise trim.TrimError(f"trial codes {codes} / SWAP {swaps} driven, the rule gives {rule_codes} / "
                                 f"{rule_swaps}")
        # 3. at the corner: frame N at the kept code (and, away from 27 C and 1.8 V, the step in its hold)
        session.cmd(f"option temp={temp:g}\n" + alter(f"vdd={vdd:g}"))
        at27 = abs(temp - 27) < 0.01 and abs(vdd - 1.8) < 1e-6
        vout, _, steps = frame(session, "rforce=1e12 cmpv=0 swapv=0 tcyc=1u td=750n tmv=0 ngate=6 ae1=0.3 ab1=0.3 "
                               "ae2=0 ab2=0", found["kept"], THOLD_NORMAL, vdd, not at27)
        if at27:
            low, high = held[0], held[-1]  # the corner is 27 C and 1.8 V itself: frame W's codes 0 and 31
        else:
            low, high = steps
        cpu = cpu_of(session.process.pid)
    finally:
        session.close()
    # the test frame's held outputs carry the test mode's quarter step; the best code and the offset before trim are
    # the normal frame's
    out0_normal = trim.normal_frame(out0, weights)
    step27 = trim.step(weights)
    step = (high - low) / trim.TOP
    print(f"vos_mv = {1000 * trim.offset_before_trim(out0_normal, weights):.4f}")
    # the comparator's offset to within half a step: each search ends on the highest code below its trip point, so
    # the trip points lie about half a step above the end codes' held outputs (test frame)
    vt0 = trim.held(found["a"], out0, weights) + step27 / 2
    vt1 = trim.held(found["b"], out0, weights) + step27 / 2
    print(f"vcmp_mv = {1000 * (vt0 - vt1) / 2:.4f}")
    print("decisions: " + "".join(map(str, decisions)))
    print(f"code_a = {found['a']}")
    print(f"code_b = {found['b']}")
    print(f"code = {found['kept']}")
    print(f"best = {trim.best(out0_normal, weights)}")
    print(f"flag = {int(found['flag'])}")
    for k, w in enumerate(weights):
        print(f"w{k}_mv = {1000 * w:.4f}")
    print(f"step27_mv = {1000 * step27:.4f}")
    print(f"step_mv = {1000 * step:.4f}")
    print(f"range_mv = {1000 * (high - low):.3f}")
    print(f"step_drift_pct = {100 * (step / step27 - 1):.3f}")
    print(f"residual_mv = {1000 * abs(vout):.4f}")
    # CPU seconds of the bench's ngspice process (the frames and the comparator's scan)
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
