#!/usr/bin/env python3
"""Noise bench (row noise, R4, L1): an estimate from .noise densities at operating points plus kT/C, the worse of
the channel at rest and under full-scale bursts.

At rest the max pair averages the gain stage's two sides; under a burst one side carries RECT and its own noise
reaches RECT - REP. ngspice has no periodic noise analysis, so the rectifier's density under a 400 mV burst is taken
by .noise at operating points through a carrier cycle: the gain stage steered by a noiseless DC current between its
gates (each gate's bias resistor turns it into the gate voltage that the burst puts there at that phase), RECT then
sourcing its real current into Ra, and the densities weighted by the time the carrier spends at each level
(etavel.noise.sine_dwell, weighted). The OTA's input noise in the gates integrates through R onto Cf like a density
at RECT - REP. Every figure is an estimate and says so."""
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from etavel import noise, spice  # noqa: E402

T_GATE = 71.4e-9
# the full-scale burst (peak of V(INP) - V(INN)) and the operating points through its carrier cycle: levels at the
# midpoints of six equal phase steps of a quarter cycle, on both sides of the gain stage
A_FS = 0.4
LEVELS = [math.sin((k + 0.5) * math.pi / 12) for k in range(6)]
STARTS = [300e-9 + k * 1e-6 + 750e-9 - T_GATE / 2 for k in range(6)]
SIGNS = [-1, 1, -1, 1, -1, 1]

# One ngspice process; the five circuits are disjoint parts of one deck. The noise row is a schematic estimate, as
# the specification states it: the drawn blocks (gate, Cf, trim arrays) come from their schematics here, and the
# bench's cell list in signoff/etavel.toml leaves them out, so signoff supplies only the other blocks.
DECK = """* noise estimate at {corner}
.include {header}
.include {netlist}
.include {root}/cells/etv_gate.spice
.include {root}/cells/etv_cf.spice
.include {root}/cells/etv_trim.spice
.param rs=5k f0=14e6 qt=4 ct={{qt/(rs*2*3.14159265*f0)}} lt={{1/((2*3.14159265*f0)**2*ct)}}
vdda VDDA 0 {{vdd}}
vhi hi 0 {{vdd}}
vlo lo 0 0
* ---- 1: bias, rectifier and the transducer's source network; RECT into the gate block, switch on ----
xb1 VDDA 0 ibr1 ibo1 ibb1 vocm1 vbc1 vtl1 vth1 etv_bias
* IBO1 unused (circuits 4 and 6 have their own bias blocks): into a noiseless resistor
rx1 ibo1 0 40k noisy=0
vcm1 cmi1 0 0.9 ac 1
* vdf1: a 0 V source in the P side's return, excited only to measure the burst's share at the pair's gates
vdf1 cmp1 cmi1 dc 0 ac 0
rsp cmp1 INP {{rs}}
rsn cmi1 INN {{rs}}
ltp INP cmp1 {{lt}}
ctp INP cmp1 {{ct}}
ltn INN cmi1 {{lt}}
ctn INN cmi1 {{ct}}
xr1 INP INN lo rect1 rep1 ibr1 VDDA 0 etv_rect
* steering: a noiseless current from one gate of the input pair to the other (0 at rest)
ist1 xr1.gb xr1.ga dc 0
xg1 rect1 rep1 hi hi sp1 sn1 VDDA 0 etv_gate
v1p sp1 0 0.4
v1n sn1 0 0.4
* ---- 2: the gate block alone from noiseless sources at the rest levels of 1 (set after the op) ----
v2r rect2 0 0.4
v2e rep2 0 0.4
xg2 rect2 rep2 hi hi sp2 sn2 VDDA 0 etv_gate
v2p sp2 0 0.4
v2n sn2 0 0.4
h2a i2a 0 v2p 1
h2b i2d i2a v2n -1
* ---- 3: Cf and the trim array's capacitance at a summing node, by .ac ----
vq3 q3 0 0.4 ac 1
xcf3 q3 sumn3 outp3 outn3 q3 lo VDDA 0 etv_cf
vsn3 sumn3 0 0.4
vop3 outp3 0 1.3
von3 outn3 0 1.3
vtp3 tp3 0 0.4 ac 1
xw3 lo lo lo lo lo hi lo vtl1 vth1 b3p4 b3p3 b3p2 b3p1 b3p0 b3n4 b3n3 b3n2 b3n1 b3n0 b3ph b3nh VDDA 0 etv_trimsw
xt3 tp3 tn3 b3p4 b3p3 b3p2 b3p1 b3p0 b3n4 b3n3 b3n2 b3n1 b3n0 b3ph b3nh 0 etv_trim
vtn3 tn3 0 0.4
* ---- 4: hold: OTA, Cf, trim arrays and buffer into 2 pF; summing nodes held at REP's level through noiseless
* 1 GOhm, the SC CMFB seeded at its settled state through noiseless 1 GOhm (both open above a few kHz); its own bias
* block, so that the OTA and the buffer each have a whole bias line as in the channel ----
xb4 VDDA 0 ibr4 ibo4 ibb4 vocm4 vbc4 vtl4 vth4 etv_bias
rx4 ibr4 0 40k noisy=0
v4r rep4 0 0.4
rdp4 sp4 rep4 1e9 noisy=0
rdn4 sn4 rep4 1e9 noisy=0
xc4 sp4 sn4 op4 on4 rep4 lo VDDA 0 etv_cf
xw4 lo lo lo lo lo hi lo vtl1 vth1 b4p4 b4p3 b4p2 b4p1 b4p0 b4n4 b4n3 b4n2 b4n1 b4n0 b4ph b4nh VDDA 0 etv_trimsw
xt4 sp4 sn4 b4p4 b4p3 b4p2 b4p1 b4p0 b4n4 b4n3 b4n2 b4n1 b4n0 b4ph b4nh 0 etv_trim
xo4 sp4 sn4 op4 on4 hi lo lo lo vocm4 vbc4 ibo4 VDDA 0 etv_ota
binit4 ci4 0 v={{v(vbc4) + 0.5*(v(op4) + v(on4)) - v(vocm4)}}
rinit4 ci4 xo4.vctl 1e9 noisy=0
xbf4 op4 on4 vop4 von4 ibb4 VDDA 0 etv_buf
cl4p vop4 0 2p
cl4n von4 0 2p
* ---- 5: the buffer's gain, by .ac around the outputs' common mode ----
e5 vocm5 0 vocm1 0 1
v5p op5 vocm5 0 ac 0.5
v5n on5 vocm5 0 ac -0.5
xbf5 op5 on5 vop5 von5 ibb1 VDDA 0 etv_buf
cl5p vop5 0 2p
cl5n von5 0 2p
* ---- 6: the OTA in a gate: Cf, the trim arrays and noiseless input resistors (R, set after 2) from REP's level;
* vin6 in series with the OTA's SUMP input refers the output noise to the OTA's input: the density e_n whose
* integral through R lands on Cf (the summing node follows e_n, so R carries e_n/R); its own bias block ----
xb6 VDDA 0 ibr6 ibo6 ibb6 vocm6 vbc6 vtl6 vth6 etv_bias
rx6r ibr6 0 40k noisy=0
rx6b ibb6 0 40k noisy=0
v6r rep6 0 0.4
r6p rep6 sp6 21k noisy=0
r6n rep6 sn6 21k noisy=0
vin6 sp6 sp6o dc 0 ac 1
xc6 sp6 sn6 op6 on6 rep6 lo VDDA 0 etv_cf
xw6 lo lo lo lo lo hi lo vtl1 vth1 b6p4 b6p3 b6p2 b6p1 b6p0 b6n4 b6n3 b6n2 b6n1 b6n0 b6ph b6nh VDDA 0 etv_trimsw
xt6 sp6 sn6 b6p4 b6p3 b6p2 b6p1 b6p0 b6n4 b6n3 b6n2 b6n1 b6n0 b6ph b6nh 0 etv_trim
xo6 sp6o sn6 op6 on6 hi lo lo lo vocm6 vbc6 ibo6 VDDA 0 etv_ota
binit6 ci6 0 v={{v(vbc6) + 0.5*(v(op6) + v(on6)) - v(vocm6)}}
rinit6 ci6 xo6.vctl 1e9 noisy=0
.end
"""


def spectrum(session, folder, output, name, source="vcm1", vector="onoise_spectrum"):
    """(freqs, densities) of .noise at one output, 1 kHz to 1 GHz, 20 points a decade (vector inoise_spectrum: referred
    to the source). A noise analysis leaves two plots, the spectrum and then the integral (the current plot), numbered
    on from earlier plots."""
    session.cmd(f"noise {output} {source} dec 20 1k 1g")
    current = re.search(r"Current\s+noise(\d+)", session.cmd("setplot"))
    if not current:
        raise spice.SpiceError(f"no noise plot after the noise analysis of {output}")
    path = folder / f"{name}.txt"
    session.cmd(f"setplot noise{int(current[1]) - 1}\nwrdata {path.name} {vector}\nsetplot const")
    rows = spice.table(path, 2)
    return [r[0] for r in rows], [r[1] for r in rows]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    deck = folder / "noise.sp"
    deck.write_text(DECK.format(corner=os.environ.get("SIGNOFF_CORNER"), header=os.environ["SIGNOFF_HEADER"],
                                netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT))
    session = spice.Session(deck, folder)
    try:
        # rest levels of RECT and REP; the other circuits' fixed sources are set to them
        rect, rep = spice.need(spice.values(session.cmd("op\nprint v(rect1) v(rep1)")), "v(rect1)", "v(rep1)")
        session.cmd("\n".join(f"alter {name} dc={rep:.6f}" for name in
                              ("v1p", "v1n", "v2e", "v2p", "v2n", "v4r", "vq3", "vsn3", "vtp3", "vtn3", "v6r")))
        # R: RECT to the virtual ground through switch, resistor and commutator (a 50 mV step at the op)
        currents = []
        for level in (rect + 0.05, rect):
            session.cmd(f"alter v2r dc={level:.6f}")
            currents.append(spice.need(spice.values(session.cmd("op\nprint i(v2p)")), "i(v2p)")[0])
        r_in = 0.05 / abs(currents[0] - currents[1])
        session.cmd(f"alter r6p {r_in:.1f}\nalter r6n {r_in:.1f}")
        # the burst's share at the input pair's gates at 14 MHz (coupling caps against the gates' capacitance), and the
        # gate voltage a steering current gives (the bias resistors), to put the gates where the burst does
        session.cmd("alter vcm1 ac=0\nalter vdf1 ac=1\nac lin 1 14meg 14meg")
        share = spice.need(spice.values(session.cmd("let gsh = mag(v(xr1.ga) - v(xr1.gb))/mag(v(inp) - v(inn))\n"
                                                    "print gsh")), "gsh")[0]
        # k_st from a small steering current (10 nA: 2 to 40 mV at the gates for bias resistors of 0.2 to 2 MOhm); at
        # 1 uA a 2 MOhm pair put volts at the gates, the switches' junctions clamped them and k_st read low
        session.cmd("alter vdf1 ac=0\nalter vcm1 ac=1\nalter ist1 dc=1e-8")
        k_st = spice.need(spice.values(session.cmd("op\nlet kst = (v(xr1.ga) - v(xr1.gb))/1e-8\nprint kst")), "kst")[0]
        if not 1e4 < k_st < 1e7 or not 0.5 < share <= 1:
            raise noise.NoiseError(f"steering not understood: {k_st:g} V/A at the gates, burst share {share:g}")
        session.cmd("alter ist1 dc=0")
        # Cf, the trim array at one node, and the buffer's gain, at 1 MHz
        session.cmd("ac lin 1 1meg 1meg")
        found = spice.values(session.cmd("let cfv = mag(i(vq3))/(2*pi*1e6)\nlet ctv = mag(i(vtp3))/(2*pi*1e6)\n"
                                         "let gbv = mag(v(vop5) - v(von5))\nprint cfv ctv gbv"))
        cf, ctrim, gain_buf = spice.need(found, "cfv", "ctv", "gbv")
        # densities: the rectifier under a burst, at the levels through its carrier cycle on both sides, then at rest
        peak = share * A_FS
        s_steered, steered_at = [], []
        for sign in (1, -1):
            for k, u in enumerate(LEVELS):
                session.cmd(f"alter ist1 dc={sign * peak * u / k_st:.6e}")
                dd, dg = spice.need(spice.values(session.cmd("op\nlet dd = v(rect1) - v(rep1)\n"
                                                             "let dg = v(xr1.ga) - v(xr1.gb)\nprint dd dg")), "dd", "dg")
                # the gates must sit where the burst puts them at this phase (the steering is linear only if nothing
                # clamps them): a check that fails rather than a figure from the wrong operating point
                noise.check_steering(dg, sign * peak * u, peak)
                steered_at.append(dd)
                f_b, s_b = spectrum(session, folder, "v(rect1,rep1)", f"rect_burst_{'p' if sign > 0 else 'n'}{k}")
                if s_steered and f_b != f_steered:
                    raise noise.NoiseError("the steered spectra do not share one frequency grid")
                f_steered = f_b
                s_steered.append(s_b)
        session.cmd("alter ist1 dc=0")
        f_rect, s_rect = spectrum(session, folder, "v(rect1,rep1)", "rect")
        f_og, s_og = spectrum(session, folder, "v(op6,on6)", "ota_gate", source="vin6", vector="inoise_spectrum")
        f_res, s_res = spectrum(session, folder, "v(i2d)", "gate")
        f_hold, s_hold = spectrum(session, folder, "v(vop4,von4)", "hold")
    finally:
        session.close()
    kt = noise.K_BOLTZMANN * (temp + 273.15)
    # ngspice has no periodic noise analysis and its devices are silent in transient, so each term of the plan's
    # noise budget is a density from .noise at a static operating point, weighted by the frame's six signed 71.4 ns
    # gates (noise.gated), or a kT/C term. Integrator terms reach V(VOP) - V(VON) through the buffer's gain.
    # Under bursts every gate holds a full-scale burst (a 400 mV background as well as a 400 mV echo): the worst case.
    weights = [w / 2 for w in noise.sine_dwell([peak * u for u in LEVELS], peak)] * 2
    s_burst = noise.weighted(s_steered, weights)
    common = {
        # the gate block with GATE high, from noiseless sources at RECT's and REP's rest levels: the differential
        # current noise into the two virtual grounds (input resistors, switches, commutator)
        "resistors_uv": gain_buf * noise.gated(f_res, [s * r_in for s in s_res], T_GATE, STARTS, SIGNS, r_in, cf),
        # the reset's kT/C on Cf (measured by .ac on etv_cf), both sides
        "ktc_uv": gain_buf * noise.ktc(temp, cf),
        # the trim arrays' bottom-plate switches sampled onto the switched capacitance (measured by .ac)
        "trim_uv": gain_buf * math.sqrt(4 * kt * ctrim) / cf,
        # the OTA's input noise in the gates: the summing node follows it, so R carries e_n/R onto Cf like a density at
        # RECT - REP (1 kHz to 100 MHz: above the OTA's bandwidth the virtual ground is gone). Its direct part at the
        # output is not held: the gate's end leaves only the charge
        "ota_gate_uv": gain_buf * noise.gated(*band(f_og, s_og, 1e3, 100e6), T_GATE, STARTS, SIGNS, r_in, cf),
        # OTA, Cf, trim arrays and buffer in hold into 2 pF: the output density from 150 kHz (once a frame) to 1 GHz
        "hold_uv": noise.integrated(*band(f_hold, s_hold, 150e3, 1e9)),
    }
    # the rectifier with its bias and the transducer's 5 kOhm network: RECT - REP, driving R in each gate
    rect_rest = gain_buf * noise.gated(f_rect, s_rect, T_GATE, STARTS, SIGNS, r_in, cf)
    rect_burst = gain_buf * noise.gated(f_steered, s_burst, T_GATE, STARTS, SIGNS, r_in, cf)
    rest = dict(common, rect_uv=rect_rest)
    burst = dict(common, rect_uv=rect_burst)
    vn_rest, vn_burst = noise.total(rest), noise.total(burst)
    for name, value in common.items():
        print(f"{name} = {value * 1e6:.2f}")
    print(f"rect_rest_uv = {rect_rest * 1e6:.2f}")
    print(f"rect_burst_uv = {rect_burst * 1e6:.2f}")
    # the rectifier's term of the worse case (the datasheet's bar chart)
    print(f"rect_uv = {(rect_burst if vn_burst >= vn_rest else rect_rest) * 1e6:.2f}")
    i14 = min(range(len(f_rect)), key=lambda i: abs(f_rect[i] - 14e6))
    print(f"rect_rest_14mhz_nv = {s_rect[i14] * 1e9:.2f}")
    print(f"rect_burst_14mhz_nv = {s_burst[i14] * 1e9:.2f}")
    print(f"rect_minus_rep_top_mv = {max(steered_at) * 1e3:.1f}")
    print(f"gate_share = {share:.4f}")
    print(f"r_in_kohm = {r_in / 1e3:.3f}")
    print(f"cf_pf = {cf * 1e12:.4f}")
    print(f"ctrim_ff = {ctrim * 1e15:.2f}")
    print(f"buffer_gain = {gain_buf:.4f}")
    # vn_uv: the root-sum-square of the terms at the output V(VOP) - V(VON), the worse of rest and bursts
    print(f"vn_rest_uv = {vn_rest * 1e6:.2f}")
    print(f"vn_burst_uv = {vn_burst * 1e6:.2f}")
    print(f"vn_uv = {max(vn_rest, vn_burst) * 1e6:.2f}")
    print("these noise figures are an estimate: .noise densities at operating points (at rest, and through a carrier "
          "cycle of full-scale bursts, weighted by the time spent), weighted by the frame's gates, plus kT/C")


def band(freqs, density, low, high):
    pairs = [(f, s) for f, s in zip(freqs, density) if low <= f <= high]
    if len(pairs) < 2:
        raise noise.NoiseError(f"no densities between {low:g} and {high:g} Hz")
    return [p[0] for p in pairs], [p[1] for p in pairs]


if __name__ == "__main__":
    main()
