#!/usr/bin/env python3
"""Model bench (rows model_gain, model_subtraction): the real-number model's parameters from block runs at the corner,
the model's frames in Icarus (two with echoes alone for the gain, two short ones with backgrounds for the subtraction),
and the transistors' same four frames (extracted core) at the same corner, in one ngspice process."""
import math
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from etavel import modelfit, rnm, spice  # noqa: E402

F0 = 14e6
ECHOES = (0.1, 0.4)                    # the two frames' echo amplitudes, V
CODE = 16                              # trim code of both frames (as the linearity bench)
# background subtraction (finding L16): two short frames of one background and one echo gate (ngate = 2), echo over
# background (V): equal bursts, where the held output is the channel's offset and the subtraction's residue, and a
# 300 mV echo over a 200 mV background
SUBFRAMES = ((0.3, 0.3), (0.3, 0.2))
SUB_NG = 2
SUB_EQ_MV = 0.5                        # the model within 0.5 mV of the transistors on the equal frame
SUB_PCT = 3.0                          # and within 3 % on the 300-over-200 frame
COPIES = range(1, 9)                   # the rectifier copies R1..R8 of benches/inc/model_rect.inc
CMP_CM = [round(0.2 + 0.1 * k, 1) for k in range(11)]  # input common modes of the comparator copies W of model_lim.inc


def deck(folder, name, lines):
    """Write a deck that includes the corner's header and netlist, then lines; return its path."""
    path = folder / f"{name}.sp"
    path.write_text("\n".join([f"* model bench: {name} at {os.environ.get('SIGNOFF_CORNER')}",
                                f".include {os.environ['SIGNOFF_HEADER']}",
                                f".include {os.environ['SIGNOFF_NETLIST']}", *lines, ".end", ""]))
    return path


def rect_runs(session):
    """Figures of benches/inc/model_rect.inc (the session's current circuit): the rectifier and the gate block."""
    fig = {}
    # ---- rectifier at rest: input admittance at 14 MHz, gain stage's bandwidth
    session.cmd("alter @vipa[acmag] = 0.5\nalter @vina[acmag] = 0.5")
    text = session.cmd("ac lin 1 14meg 14meg\nlet yin = -i(vipa)/v(inpa)\nlet yre = real(yin)\nlet yim = imag(yin)\n"
                       "echo \"yre = $&yre\"\necho \"yim = $&yim\"")
    yre, yim = spice.need(spice.values(text), "yre", "yim")
    fig["cin_ff"], fig["gin_us"] = yim / (2 * math.pi * F0) * 1e15, yre * 1e6
    text = session.cmd("ac dec 40 100k 3g\nlet gdb = db((v(xra.oa) - v(xra.ob))/(v(inpa) - v(inna)))\n"
                       "meas ac gmax max gdb\nlet g3 = gmax - 3\nmeas ac fhi when gdb=$&g3 fall=last")
    fig["rect_bw_mhz"] = spice.need(spice.values(text), "fhi")[0] / 1e6
    session.cmd("alter @vipa[acmag] = 0\nalter @vina[acmag] = 0")
    # ---- one transient: the rectifier copies at 14 MHz (seven periods from 0.3 us), the gate block's R
    saves = " ".join(f"v(inp{k}) v(inn{k}) v(rect{k}) v(rep{k})" for k in COPIES)
    session.cmd(f"save {saves} v(recta) v(repa) i(vgsp1) i(vgsn1) i(vgsp3) i(vgsn3)\ntran 0.1n 0.8u 0 0.1n")
    lines = ["meas tran vrep find v(repa) at=50n", "let rr = v(recta) - v(repa)", "meas tran rest find rr at=50n"]
    for k in COPIES:
        lines += [f"let dd{k} = v(rect{k}) - v(rep{k})", f"let vi{k} = v(inp{k}) - v(inn{k})",
                  f"meas tran m{k} avg dd{k} from=0.3u to=0.8u", f"meas tran p{k} max vi{k} from=0.3u to=0.8u",
                  f"meas tran n{k} min vi{k} from=0.3u to=0.8u"]
    for k in (1, 3):
        lines += [f"meas tran ig{k} find i(vgsp{k}) at=165n", f"meas tran qa{k} integ i(vgsp{k}) from=95n to=300n",
                  f"meas tran qb{k} integ i(vgsn{k}) from=95n to=300n"]
    found = spice.values(session.cmd("\n".join(lines)))
    means = spice.need(found, *(f"m{k}" for k in COPIES))
    peaks = [(p - n) / 2 for p, n in zip(spice.need(found, *(f"p{k}" for k in COPIES)),
                                         spice.need(found, *(f"n{k}" for k in COPIES)))]
    # the rest value of RECT - REP cancels between the echo and background gates of a frame: the fit leaves it out
    rest = spice.need(found, "rest")[0]
    rect = modelfit.fit_rect(peaks, [m - rest for m in means])
    fig["rect_rest_mv"] = rest * 1e3
    fig["rect_gain_14mhz"], fig["rect_csat_14mhz"] = rect["gain"], rect["csat"]
    fig["nut_mv"], fig["rect_fit_rms_mv"] = rect["nut"] * 1e3, rect["rms"] * 1e3
    ig1, qa1, qb1, ig3, qa3, qb3, fig["vrep"] = spice.need(found, "ig1", "qa1", "qb1", "ig3", "qa3", "qb3", "vrep")
    # the current into SUMP flows out of the ammeter's minus node: i(vgsp) is negative
    if not ig3 < ig1 < 0:
        raise spice.SpiceError(f"the gate block's currents into SUMP do not grow with RECT: {ig1:g}, {ig3:g} A")
    fig["r_kohm"] = 0.2 / (ig1 - ig3) / 1e3
    # the window that the signal's charge fills at the settled current (the resistor's own capacitance empties into
    # the summing node after the gate closes); edge charges that do not follow the signal drop out of the slopes
    fig["t_win_ns"] = ((qa3 - qb3) - (qa1 - qb1)) / (ig3 - ig1) * 1e9
    return fig


def int_runs(session, vdd):
    """Figures of benches/inc/model_int.inc (the session's current circuit): Cf, the OTA, the trim step, the buffer."""
    fig = {}
    # ---- Cf by its AC currents at 1 MHz
    session.cmd("alter @vcon1[acmag] = 1\nalter @vcop2[acmag] = 1")
    text = session.cmd("ac lin 1 1meg 1meg\nlet cfp = mag(i(vcsp1))/(2*pi*1e6)\nlet cfn = mag(i(vcsn2))/(2*pi*1e6)\n"
                       "echo \"cfp = $&cfp\"\necho \"cfn = $&cfn\"")
    cfp, cfn = spice.need(spice.values(text), "cfp", "cfn")
    session.cmd("alter @vcon1[acmag] = 0\nalter @vcop2[acmag] = 0")
    fig["cf_pf"] = (cfp + cfn) / 2 * 1e12
    # ---- the OTA's open-loop gain at 10 Hz, RST low, in hold (AC current into the summing nodes)
    session.cmd(f"alter vrsto dc = {-vdd:g}\nalter @iapo[acmag] = 0.5u\nalter @iano[acmag] = 0.5u")
    text = session.cmd("ac lin 1 10 10\nlet aol = mag(v(outpo) - v(outno))/mag(v(sumpo) - v(sumno))\n"
                       "echo \"aol = $&aol\"")
    fig["aota"] = spice.need(spice.values(text), "aol")[0]
    # at 1 MHz, where the two-stage OTA's gain falls as fu/f: its unity-gain frequency; and the summing nodes'
    # capacitance to ground a side, Cs, from the injected 1 uA: 1 uA = j.w.(Cs.vs + Cf.(vs + vo)) (Cf crosses over)
    text = session.cmd("ac lin 1 1meg 1meg\nlet vs = v(sumpo) - v(sumno)\nlet vo = v(outpo) - v(outno)\n"
                       "let vsr = real(vs)\nlet vsi = imag(vs)\nlet vor = real(vo)\nlet voi = imag(vo)\n"
                       "echo \"vsr = $&vsr\"\necho \"vsi = $&vsi\"\necho \"vor = $&vor\"\necho \"voi = $&voi\"")
    vsr, vsi, vor, voi = spice.need(spice.values(text), "vsr", "vsi", "vor", "voi")
    vs, vo = complex(vsr, vsi), complex(vor, voi)
    fig["fu_mhz"] = abs(vo / vs)  # |A| at 1 MHz times 1 MHz, in MHz
    fig["cs_pf"] = ((1e-6 / (2j * math.pi * 1e6) - fig["cf_pf"] * 1e-12 * (vs + vo)) / vs).real * 1e12
    session.cmd("alter vrsto dc = 0\nalter @iapo[acmag] = 0\nalter @iano[acmag] = 0")
    # ---- buffer: V(VOP) - V(VON) against V(OUTP) - V(OUTN) from -0.5 to 0.5 V, and VOP at the middle
    session.cmd("dc vbd -0.5 0.5 0.05\nlet bdiff = v(bvop) - v(bvon)\nlet bcm = v(bvop)\nlet bocm = v(vocmo)\n"
                "wrdata buf.txt bdiff bcm bocm")
    rows = spice.table(session.folder / "buf.txt", 6)
    if len(rows) != 21:
        raise spice.SpiceError(f"buffer sweep: {len(rows)} points, not 21")
    fig["abuf"], _ = modelfit.slope([r[0] for r in rows], [r[1] for r in rows])
    fig["vob"], fig["vocm"] = rows[10][3], rows[10][5]
    # ---- the trim step: code 0 to code 31 in the integrator's hold
    session.cmd("save v(vopo) v(vono)\ntran 0.1n 0.5u 0 0.5n")
    found = spice.values(session.cmd("let vdo = v(vopo) - v(vono)\nmeas tran s0 avg vdo from=270n to=290n\n"
                                     "meas tran s31 avg vdo from=470n to=490n"))
    s0, s31 = spice.need(found, "s0", "s31")
    fig["step_mv"] = (s31 - s0) / 31 * 1e3
    return fig


def lim_runs(session, vdd):
    """Figures of benches/inc/model_lim.inc (the session's current circuit): the OTA's output limits, the CMFB's share
    of the common-mode error a refresh, the comparator's window."""
    fig = {"vdd": vdd}
    # ---- the OTA's output limits: the outputs driven apart through the operating point's DC loop (vsat); the
    # highest V(OUTP) and the lowest V(OUTN) over the sweep
    text = session.cmd("dc vsat -1 1 0.1\nmeas dc voh max v(outpl)\nmeas dc vol min v(outnl)")
    fig["voh"], fig["vol"] = spice.need(spice.values(text), "voh", "vol")
    # ---- one transient: KCMFB (VOCM stepped by 20 mV at 300 ns; the outputs' common mode against the new VOCM before
    # the first PH2 refresh at 350 ns and before the second and the third, less its value before the step, where the
    # CMFB rests with its own small offset); the comparator's window (copies W, CMPOUT at 600 and 850 ns)
    outs = " ".join(f"v(cw{k})" for k in range(len(CMP_CM)))
    session.cmd(f"save v(outpl) v(outnl) v(vocmx) {outs}\ntran 0.1n 0.92u 0 1n")
    lines = ["let ecm = (v(outpl) + v(outnl))/2 - v(vocmx)"]
    lines += [f"meas tran e{k} find ecm at={t}n" for k, t in enumerate((290, 345, 630, 915))]
    lines += [f"meas tran c{k}a find v(cw{k}) at=600n\nmeas tran c{k}b find v(cw{k}) at=850n"
              for k in range(len(CMP_CM))]
    found = spice.values(session.cmd("\n".join(lines)))
    rest, *errors = spice.need(found, "e0", "e1", "e2", "e3")
    fig["kcmfb"] = modelfit.refresh_share([e - rest for e in errors])
    right = []
    for k in range(len(CMP_CM)):
        hi, lo = spice.need(found, f"c{k}a", f"c{k}b")
        right.append(hi > 0.8 * vdd and lo < 0.2 * vdd)
    fig["vcmlo"], fig["vcmhi"] = modelfit.window(CMP_CM, right)
    return fig


def params_of(fig):
    """The model's parameters (etv_frame_tb's names, SI units) from the block figures."""
    # the stage's figures at 14 MHz are its own behind the pole's magnitude there: the gain divided by it, the
    # compression's limit likewise
    gain = modelfit.below_pole(fig["rect_gain_14mhz"], F0, fig["rect_bw_mhz"] * 1e6)
    return {
        "GR": gain,
        "CSAT": fig["rect_csat_14mhz"] * fig["rect_gain_14mhz"] / gain,
        "NUT": fig["nut_mv"] * 1e-3,
        "FR": fig["rect_bw_mhz"] * 1e6,
        # the gate copies' GATE is high for 71.4 ns between its 50 % points, as in the frames
        "TWX": fig["t_win_ns"] - 71.4,
        "RCF": fig["r_kohm"] * fig["cf_pf"] * 1e-9,
        "AOTA": fig["aota"],
        "FU": fig["fu_mhz"] * 1e6,
        "CSF": fig["cs_pf"] / fig["cf_pf"],
        "ABUF": fig["abuf"],
        "VOB": fig["vob"],
        "STEP": fig["step_mv"] * 1e-3,
        # the nominal channel has no offset of its own: at code 0 the arrays give -15.5 steps
        "VOS": -15.5 * fig["step_mv"] * 1e-3,
        "VOCM": fig["vocm"],
        "CIN": fig["cin_ff"] * 1e-15,
        "GIN": fig["gin_us"] * 1e-6,
        # the OTA's output limits at the corner's supply, the CMFB's share a refresh, the comparator's window
        "VDD": fig["vdd"],
        "VOH": fig["voh"],
        "VOL": fig["vol"],
        "KCMFB": fig["kcmfb"],
        "VCMLO": fig["vcmlo"],
        "VCMHI": fig["vcmhi"],
    }


def transistor_frames(session, path):
    """The held output of the channel (extracted core) in two normal frames, echoes of ECHOES at 750 ns, and in the
    SUBFRAMES (SUB_NG gates, echo over background): the 20 ns mean from the frame's own hold start (node thold_n of
    frame.inc)."""
    session.cmd(f"source {path}")
    held = []
    runs = [(amp, 0.0, 6) for amp in ECHOES] + [(echo, back, SUB_NG) for echo, back in SUBFRAMES]
    for k, (amp, back, gates) in enumerate(runs):
        session.cmd(f"alterparam ae1 = {amp:g}\nalterparam ab1 = {back:g}\nalterparam ngate = {gates}\nreset\n"
                    "save v(vop) v(von) v(thold_n)")
        # the hold starts 100 ns after the last gate closes (6.19 us after six gates at 750 ns)
        session.cmd(f"tran 0.2n {0.3 + (gates - 1) + 0.886 + 0.214:.4g}u 0 1n")
        found = spice.values(session.cmd(f"meas tran th{k} find v(thold_n) at=1n"))
        thold = spice.need(found, f"th{k}")[0]
        text = session.cmd(f"let vdiff = v(vop) - v(von)\n"
                           f"meas tran h{k} avg vdiff from={thold:.6g} to={thold + 20e-9:.6g}")
        held.append(spice.need(spice.values(text), f"h{k}")[0])
    return held


# printed parameters: (name, key of params_of, scale to the printed unit)
PRINTED = [("gr", "GR", 1), ("csat", "CSAT", 1), ("nut_mv", "NUT", 1e3), ("fr_mhz", "FR", 1e-6), ("twx_ns", "TWX", 1),
           ("rcf_ns", "RCF", 1e9), ("aota", "AOTA", 1), ("fu_mhz", "FU", 1e-6), ("csf", "CSF", 1), ("abuf", "ABUF", 1),
           ("vob_v", "VOB", 1), ("step_mv", "STEP", 1e3), ("vos_mv", "VOS", 1e3), ("vocm_v", "VOCM", 1),
           ("cin_ff", "CIN", 1e15), ("gin_us", "GIN", 1e6), ("vdd_v", "VDD", 1), ("voh_v", "VOH", 1),
           ("vol_v", "VOL", 1), ("kcmfb", "KCMFB", 1), ("vcmlo_v", "VCMLO", 1), ("vcmhi_v", "VCMHI", 1)]


def cpu_of(pid):
    """CPU seconds (user + system) of a running process, from /proc."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    cpu0 = time.process_time() + sum(os.times()[2:4])
    rect = deck(folder, "rect", [f".include {ROOT}/benches/inc/model_rect.inc"])
    # one ngspice process: the block runs' two circuits, then the channel's
    session = spice.Session(rect, folder)
    try:
        fig = rect_runs(session)
        integ = deck(folder, "int", [f".param vrep={fig['vrep']:.6f}", f".include {ROOT}/benches/inc/model_int.inc"])
        session.cmd(f"source {integ}")
        fig.update(int_runs(session, vdd))
        lim = deck(folder, "lim", [f".param vrep={fig['vrep']:.6f}", f".include {ROOT}/benches/inc/model_lim.inc"])
        session.cmd(f"source {lim}")
        fig.update(lim_runs(session, vdd))
        params = params_of(fig)
        cpu_blocks = cpu_of(session.process.pid)
        # the model's two frames in Icarus
        icarus0 = sum(os.times()[2:4])
        model = rnm.frames({"NA": 2, "ALO": ECHOES[0], "AHI": ECHOES[1], "CODE": CODE, **params}, folder)
        # the subtraction frames, one channel each (a background amplitude a run)
        model_sub = [rnm.frames({"NA": 1, "ALO": echo, "AHI": echo, "AB": back, "NG": SUB_NG, "CODE": CODE, **params},
                                folder / f"sub{k}")[0][1] for k, (echo, back) in enumerate(SUBFRAMES)]
        cpu_model = sum(os.times()[2:4]) - icarus0
        # the transistors' two frames (frame.inc, extracted core), code 16 as in the linearity bench
        code = " ".join(f"t{k}v={CODE >> k & 1}" for k in range(5))
        frames = deck(folder, "frames", [f".include {ROOT}/cells/etv_chan.spice",
                                         f".include {ROOT}/benches/inc/frame.inc",
                                         f".param ae1={ECHOES[0]} ae2=0 ab1=0 ab2=0 td=750n {code}"])
        tran_all = transistor_frames(session, frames)
        tran, tran_sub = tran_all[:len(ECHOES)], tran_all[len(ECHOES):]
        cpu_frames = cpu_of(session.process.pid) - cpu_blocks
    finally:
        session.close()
    gm = modelfit.two_frames(model[0][0], model[0][1], model[1][0], model[1][1])
    gt = modelfit.two_frames(ECHOES[0], tran[0], ECHOES[1], tran[1])
    for name, value in fig.items():
        print(f"blk_{name} = {value:.6g}")
    for name, key, scale in PRINTED:
        print(f"param_{name} = {params[key] * scale:.6g}")
    print(f"held_model_100_mv = {1000 * model[0][1]:.4f}")
    print(f"held_model_400_mv = {1000 * model[1][1]:.4f}")
    print(f"held_tran_100_mv = {1000 * tran[0]:.4f}")
    print(f"held_tran_400_mv = {1000 * tran[1]:.4f}")
    print(f"gain_model = {gm['gain']:.5f}")
    print(f"gain_tran = {gt['gain']:.5f}")
    print(f"gain_err_pct = {modelfit.gain_err_pct(gm['gain'], gt['gain']):.4f}")
    print(f"intercept_model_mv = {1000 * gm['intercept']:.3f}")
    print(f"intercept_tran_mv = {1000 * gt['intercept']:.3f}")
    # background subtraction (row model_subtraction): the model against the transistors on the equal frame (mV) and
    # the 300-over-200 frame (%), each over its bound; the figure is the larger, at most 1 when both hold
    eq_mv = 1000 * abs(model_sub[0] - tran_sub[0])
    sub_pct = modelfit.gain_err_pct(model_sub[1], tran_sub[1])
    for k, (echo, back) in enumerate(SUBFRAMES):
        tag = f"{round(1000 * echo)}_{round(1000 * back)}"
        print(f"held_model_sub_{tag}_mv = {1000 * model_sub[k]:.4f}")
        print(f"held_tran_sub_{tag}_mv = {1000 * tran_sub[k]:.4f}")
    print(f"sub_equal_diff_mv = {eq_mv:.4f}")
    print(f"sub_err_pct = {sub_pct:.4f}")
    print(f"subtraction = {max(eq_mv / SUB_EQ_MV, sub_pct / SUB_PCT):.4f}")
    cpu = time.process_time() + sum(os.times()[2:4]) - cpu0
    # CPU seconds: the block runs and the channel's frames (ngspice), the model's frames (Icarus), the whole bench
    print(f"cpu_blocks_s = {cpu_blocks:.1f}")
    print(f"cpu_model_s = {cpu_model:.1f}")
    print(f"cpu_frames_s = {cpu_frames:.1f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
