#!/usr/bin/env python3
"""Trim bench: the trim logic in d_cosim around the transistor channel, from power-up; kept code against a sweep.

The searches run in the test frame (TM high: the held output a quarter step low, etavel/trim.py); then the tester drops
TM at the kept code (the held output moves up by the quarter step, which the bench checks) and sweeps codes 0 to 31
with TM low, so that the best code is the normal mode's. The bench fails on d_cosim's warnings of a dropped event,
on a time reversal longer than REVERSAL, and where a trial code or SWAP on the pins at a CMPCLK is not the SAR's
next step on the decisions read on CMPOUT."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from etavel import cosim, spice, trim  # noqa: E402

TCLK = 17.857e-9        # the logic's 56 MHz clock (benches/trim_tester.sv)
DWELL = 8               # clocks the tester holds each swept code
RAMP = 1e-6             # supply ramp from zero (the startup bench's)
RELEASE = 1.5e-6        # the logic's reset is released once the supply is up
# the longest step back of the co-simulation's time that the bench accepts (etavel/cosim.py): a fifth of the 25 ns
# between the comparator's decision (within 10 ns of CMPCLK's rise) and the clock edge where the logic takes CMPOUT;
# the pulses on the pins are checked whole besides (cosim.pulse_train)
REVERSAL = 5e-9
GATES = 6               # gates of the test frame, each four clocks (71.4 ns), one every 11 clocks
DECISIONS = 10          # two searches of five decisions, each CMPCLK two clocks high
STOP = 28e-6            # the logic is done at 22.87 us (1.5 us of reset, 1192 clocks from TM); then 8 clocks of
#                        shift-out, 8 clocks with TM low at the kept code and the 4.57 us sweep end at 27.73 us
QUARTER_TOL = 0.1       # steps: the TM edge in the hold must move the held output by a quarter step within this
# the tester's outputs, in the order of its dout vector (most significant first)
PINS = ["RST", "TRIMEN", "GATE", "SGN", "PH1", "PH2", "TM", "SWAP", "CMPCLK", "T4", "T3", "T2", "T1", "T0"]
FLAGS = ["done", "tmoff", "sweep", "s5", "s4", "s3", "s2", "s1", "s0"]


def deck_text(vdd):
    """The channel from power-up (no seed on the CMFB, finding K5), its inputs at the transducer's common mode, and
    the logic with its tester in d_cosim driving every control pin through a kit buffer."""
    lines = [
        f"* trim bench at {os.environ.get('SIGNOFF_CORNER')} sample {os.environ.get('SIGNOFF_SEED') or 'nominal'}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/cells/etv_chan.spice",
        f".param vdd={vdd:g}",
        "* one supply ramp from zero for the channel and the kit buffers",
        f"vdd VDD 0 PWL(0 0 {RAMP:g} {vdd:g})",
        "* the transducer at rest: 0.9 V through 5 kOhm (test mode shorts INP to INN)",
        "vcmi cmi 0 0.9",
        "rsp cmi INP 5k",
        "rsn cmi INN 5k",
        "* the logic's reset (power-on) and the comparator's decision into the logic",
        f"vrstn rstn 0 PWL(0 0 {RELEASE:g} 0 {RELEASE + 1e-10:g} {vdd:g})",
        "aadc [rstn CMPOUT] [d_rstn d_cmpout] adc1",
        f".model adc1 adc_bridge(in_low={0.3 * vdd:g} in_high={0.7 * vdd:g} rise_delay=1p fall_delay=1p)",
        "* the logic and its tester (benches/trim_tester.sv around rtl/etv_trim_ctrl.sv), one vector in, one out",
        "adut [d_rstn d_cmpout] [" + " ".join(f"d_{p.lower()}" for p in PINS + FLAGS) + "] null tester",
        '.model tester d_cosim simulation="ivlng" sim_args=["trim.vvp"]',
        "adac [" + " ".join(f"d_{p.lower()}" for p in PINS + FLAGS) + "] [" +
        " ".join(f"{p.lower()}_i" for p in PINS) + " " + " ".join(f"{f}_a" for f in FLAGS) + "] dac1",
        f".model dac1 dac_bridge(out_low=0 out_high={vdd:g} t_rise=100p t_fall=100p)",
    ]
    lines += [f"r{f} {f}_a 0 100k" for f in FLAGS]
    lines += [f"xb{p.lower()} {p.lower()}_i 0 0 VDD VDD {p} sky130_fd_sc_hd__buf_2" for p in PINS]
    lines += [
        "xchan VDD 0 INP INN RST GATE SGN TRIMEN PH1 PH2 TM SWAP CMPCLK T4 T3 T2 T1 T0 VOP VON CMPOUT etv_chan",
        "* column bus and ADC sample capacitor on each output",
        "cvop VOP 0 2p",
        "cvon VON 0 2p",
        ".end", ""]
    return "\n".join(lines)


def control_text(vdd):
    """Measures: when the logic is done and the sweep starts, the code on the pins and through the shift-out, the
    held output at the kept code, and at each swept code (a 45 ns mean ending 18 ns before the next code)."""
    half = vdd / 2
    out = ["save v(vop) v(von) v(TRIMEN) v(GATE) v(SGN) v(PH1) v(PH2) v(CMPCLK) v(T4) v(T3) v(T2) v(T1) v(T0) "
           "v(TM) v(SWAP) v(CMPOUT) " + " ".join(f"v({f}_a)" for f in FLAGS),
           f"tran 0.2n {STOP:g} 0 2n",
           "let vdiff = v(vop) - v(von)",
           f"meas tran tdone when v(done_a)={half:g} rise=1",
           f"meas tran ttmoff when v(tmoff_a)={half:g} rise=1",
           f"meas tran tsweep when v(sweep_a)={half:g} rise=1"]
    # the pulses that the logic drives, as they reach the channel's pins (cosim.pulse_train checks them): six gates,
    # ten comparator clocks, each pin's whole high time from the logic's reset release on (during the supply ramp the
    # bridges and buffers are not yet driven); and the levels that must rest from 20 ns before the last
    # gate opens (K1: PH1 high, PH2 low; S2: SGN high; TRIMEN high) to the end of the sweep
    out += [f"meas tran g{e}{k} when v(GATE)={half:g} {e}={k}" for e in ("rise", "fall") for k in range(1, GATES + 1)]
    out += [f"meas tran c{e}{k} when v(CMPCLK)={half:g} {e}={k}" for e in ("rise", "fall")
            for k in range(1, DECISIONS + 1)]
    out += ["let trest = grise6 - 20n", f"let tlast = tsweep + {32 * DWELL * TCLK:.6g}",
            f"meas tran gate_int integ v(GATE) from={RELEASE:g} to=$&tlast",
            f"meas tran cmp_int integ v(CMPCLK) from={RELEASE:g} to=$&tlast",
            "meas tran ph1_min min v(PH1) from=$&trest to=$&tlast", "meas tran ph2_max max v(PH2) from=$&trest to=$&tlast",
            "meas tran sgn_min min v(SGN) from=$&trest to=$&tlast",
            "meas tran trimen_min min v(TRIMEN) from=$&trest to=$&tlast"]
    # at each comparator clock: the trial code and SWAP on the pins where CMPCLK rises, and CMPOUT just before it
    # falls, where the logic takes the decision
    for k in range(1, DECISIONS + 1):
        out += [f"meas tran tr{k}_{b} find v(T{b}) at=$&crise{k}" for b in range(5)]
        out += [f"meas tran swap{k} find v(SWAP) at=$&crise{k}", f"let tc{k} = cfall{k} - 2n",
                f"meas tran dec{k} find v(CMPOUT) at=$&tc{k}"]
    # the kept code in test mode (TM high), then with TM low at the same code: the quarter step; TM low to the end
    out += ["let tk = tdone + 4*17.857n", "let ta = tdone + 3*17.857n", "let tb = tdone + 7*17.857n",
            f"let tn0 = ttmoff + {(DWELL - 3.5) * TCLK:.6g}", f"let tn1 = ttmoff + {(DWELL - 1) * TCLK:.6g}",
            "let tm1 = ttmoff + 2n"]
    out += [f"meas tran pin{k} find v(T{k}) at=$&tk" for k in range(5)]
    out += ["meas tran held_kept avg vdiff from=$&ta to=$&tb",
            "meas tran held_kept_nm avg vdiff from=$&tn0 to=$&tn1",
            "meas tran tm_kept min v(TM) from=$&ta to=$&tb",
            "meas tran tm_sweep max v(TM) from=$&tm1 to=$&tlast",
            "let tq = tsweep - 1n"]
    out += [f"meas tran bit{k} find v(s{k}_a) at=$&tq" for k in range(6)]
    for k in range(32):
        start = (k * DWELL + DWELL - 3.5) * TCLK
        out += [f"let f{k} = tsweep + {start:.6g}", f"let e{k} = tsweep + {start + 2.5 * TCLK:.6g}",
                f"meas tran held{k} avg vdiff from=$&f{k} to=$&e{k}"]
        # the code on the pins inside the window, so that the sweep's timing is checked, not assumed
        out += [f"meas tran sw{k}_{b} find v(T{b}) at=$&e{k}" for b in range(5)]
    out.append(f"let tend = tsweep + {32 * DWELL * TCLK:.6g}")
    out.append("print tend")
    return out


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    built = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "trim.vvp"), str(ROOT / "rtl/etv_trim_ctrl.sv"),
                            str(ROOT / "benches/trim_tester.sv")], capture_output=True, text=True)
    if built.returncode != 0:
        raise SystemExit(f"iverilog failed on the trim logic and its tester:\n{built.stdout}{built.stderr}")
    deck = folder / "trim.sp"
    deck.write_text(deck_text(vdd).replace(".end\n", ".control\n" + "\n".join(control_text(vdd)) + "\n.endc\n.end\n"))
    text = spice.run(deck, folder, minutes=20, accounted=cosim.is_reversal)
    # a CMPOUT or pin event that d_cosim dropped fails the run; reversals are bounded; the lines where the analog time
    # lagged the logic's are counted with them
    cosim.no_dropped_events(text)
    found = spice.values(text)
    tdone, ttmoff, tsweep, tend, held_kept, held_kept_nm = spice.need(
        found, "tdone", "ttmoff", "tsweep", "tend", "held_kept", "held_kept_nm")
    back = cosim.longest(cosim.reversals(text), REVERSAL)
    # the logic's pulses reached the pins whole: six gates of 71.4 ns every 196.4 ns, ten comparator clocks of 35.7 ns,
    # and no more high time on either pin than those pulses; PH1/PH2, SGN and TRIMEN at rest in the hold
    cosim.pulse_train(spice.need(found, *(f"grise{k}" for k in range(1, GATES + 1))),
                      spice.need(found, *(f"gfall{k}" for k in range(1, GATES + 1))), 4 * TCLK, 1e-9, 11 * TCLK)
    cosim.pulse_train(spice.need(found, *(f"crise{k}" for k in range(1, DECISIONS + 1))),
                      spice.need(found, *(f"cfall{k}" for k in range(1, DECISIONS + 1))), 2 * TCLK, 1e-9)
    gate_int, cmp_int, ph1_min, ph2_max, sgn_min, trimen_min = spice.need(
        found, "gate_int", "cmp_int", "ph1_min", "ph2_max", "sgn_min", "trimen_min")
    for name, high, pulses in (("GATE", gate_int, GATES * 4 * TCLK), ("CMPCLK", cmp_int, DECISIONS * 2 * TCLK)):
        if abs(high / vdd - pulses) > 2e-9:
            raise spice.SpiceError(f"{name} was high {1e9 * high / vdd:.2f} ns in all, not {1e9 * pulses:.2f} ns")
    if min(ph1_min, sgn_min, trimen_min) < 0.9 * vdd or ph2_max > 0.1 * vdd:
        raise spice.SpiceError(f"the hold is not at rest: PH1 min {ph1_min:.3f} V, PH2 max {ph2_max:.3f} V, SGN min "
                               f"{sgn_min:.3f} V, TRIMEN min {trimen_min:.3f} V")
    if not tdone + 7 * TCLK < ttmoff < tsweep - (DWELL - 0.5) * TCLK or tend > STOP:
        raise spice.SpiceError(f"the sweep does not fit: done {tdone:.4g} s, TM low {ttmoff:.4g} s, sweep {tsweep:.4g} "
                               f"to {tend:.4g} s")
    tm_kept, tm_sweep = spice.need(found, "tm_kept", "tm_sweep")
    if tm_kept < 0.9 * vdd or tm_sweep > 0.1 * vdd:
        raise spice.SpiceError(f"TM is not high at the kept code ({tm_kept:.3f} V) or not low through the sweep "
                               f"({tm_sweep:.3f} V)")
    # each comparison on the pins: the trial code and SWAP where CMPCLK rises are the SAR's next step on the decisions
    # read so far (search A with SWAP low, B high), and the result is what those decisions give
    decisions = [trim.logic_level(v, vdd) for v in spice.need(found, *(f"dec{k}" for k in range(1, DECISIONS + 1)))]
    codes, swaps, result = trim.trials(decisions)
    for k in range(DECISIONS):
        code = trim.logic_code(spice.need(found, *(f"tr{k + 1}_{b}" for b in range(5))), vdd)
        swap = trim.logic_level(spice.need(found, f"swap{k + 1}")[0], vdd)
        if (code, swap) != (codes[k], swaps[k]):
            raise spice.SpiceError(f"comparison {k + 1}: code {code} and SWAP {swap} on the pins, not {codes[k]} and "
                                   f"{swaps[k]} (decisions {decisions})")
    pins = trim.logic_code(spice.need(found, *(f"pin{k}" for k in range(5))), vdd)
    bits = [trim.logic_level(v, vdd) for v in spice.need(found, *(f"bit{k}" for k in range(6)))]
    flag, shifted = bits[5], sum(b << k for k, b in enumerate(bits[:5]))
    if shifted != pins:
        raise spice.SpiceError(f"the shift-out gives code {shifted}, the code pins {pins}")
    if (pins, flag) != (result["kept"], int(result["flag"])):
        raise spice.SpiceError(f"kept {pins} flag {flag} on the pins; the decisions {decisions} give {result}")
    for k in range(32):
        on_pins = trim.logic_code(spice.need(found, *(f"sw{k}_{b}" for b in range(5))), vdd)
        if on_pins != k:
            raise spice.SpiceError(f"the sweep's window {k} holds code {on_pins} on the pins")
    if flag:
        raise spice.SpiceError(f"the search was flagged (a search ended at code 0 or 31; kept {pins})")
    held = spice.need(found, *(f"held{k}" for k in range(32)))
    best = trim.nearest(held)
    step = (held[31] - held[0]) / 31
    shift = (held_kept_nm - held_kept) / step
    if abs(shift - trim.QUARTER) > QUARTER_TOL:
        raise spice.SpiceError(f"TM's fall in the hold moved the held output by {shift:.3f} steps, not "
                               f"{trim.QUARTER} +/- {QUARTER_TOL}")
    # the sweep, for the datasheet's curve of the held output against the code (tools/plots.py)
    (folder / "sweep.txt").write_text("".join(f"{k} {1000 * v:.5f}\n" for k, v in enumerate(held)))
    print(f"kept = {pins}")
    print(f"flag = {flag}")
    print(f"best = {best}")
    print(f"code_a = {result['a']}")
    print(f"code_b = {result['b']}")
    print(f"code_err = {abs(pins - best)}")
    print(f"kept_minus_best = {pins - best}")
    print(f"vos_before_mv = {1000 * (held[15] + held[16]) / 2:.4f}")
    print(f"vos_after_tm_mv = {1000 * held_kept:.4f}")
    print(f"vos_after_mv = {1000 * held_kept_nm:.4f}")
    print(f"tm_shift_lsb = {shift:.4f}")
    print(f"vos_best_mv = {1000 * held[best]:.4f}")
    print(f"sweep_step_mv = {1000 * (held[31] - held[0]) / 31:.4f}")
    print(f"t_done_us = {1e6 * tdone:.3f}")
    print(f"reversals = {len(cosim.reversals(text))}")
    print(f"behind_vtime = {cosim.behind(text)}")
    print(f"reversal_max_ns = {1e9 * back:.3f}")


if __name__ == "__main__":
    main()
