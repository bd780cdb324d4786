#!/usr/bin/env python3
"""The datasheet's curves, drawn from a finished sign-off run's own folders (make plots).

Usage: python3 tools/plots.py [RUN]   (RUN: signoff's out folder of signoff/etavel.toml, default build/signoff/etavel)
Also scales the stock flow's picture of the routed trim logic (make flow) into doc/layout_etv_trim_ctrl.png.
Every curve comes from the benches' printed figures and tables in RUN/spec/BENCH/CORNER*/: the extracted core where
the bench simulates it, the schematic for the noise estimate. A missing folder, file or figure stops the script.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from etavel import spice  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
DOC = ROOT / "doc"
SIZE = (6.0, 3.6)


def log_of(folder):
    """The printed figures of one bench run (a deck's run.log and post.log, or a command's command.log)."""
    text = "".join(path.read_text() for name in ("run.log", "post.log", "command.log")
                   if (path := folder / name).exists())
    if not text:
        raise SystemExit(f"plots: no log in {folder}")
    return spice.values(text)


def folder(run, bench, where):
    path = run / "spec" / bench / where
    if not path.is_dir():
        raise SystemExit(f"plots: no run folder {path}; run the whole sign-off first (make signoff)")
    return path


def samples(run, bench, corner):
    found = sorted((run / "spec" / bench).glob(f"{corner}_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not found:
        raise SystemExit(f"plots: no samples of {bench} at {corner} in {run}")
    return found


def save(fig, name, source):
    fig.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    out = DOC / name
    fig.savefig(out, dpi=90)
    plt.close(fig)
    print(f"plots: {out.relative_to(ROOT)}")


def transfer(run):
    """Held output against the measured burst peak, 8 points at each corner, with the fitted line; and the error
    from that line as a share of full scale."""
    fig, (top, low) = plt.subplots(1, 2, figsize=(8.0, 3.4))
    for corner in CORNERS:
        found = log_of(folder(run, "linearity", corner))
        ain = [found[f"ain_{k}"] * 1e3 for k in range(8)]
        vout = [found[f"vout_{k}"] * 1e3 for k in range(8)]
        gain, icpt = spice.need(found, "gain", "intercept_mv")
        fs = max(vout)
        line = [gain * (a - icpt) for a in ain]
        top.plot(ain, vout, "o", color=COLOURS[corner], label=f"{corner}: slope {gain:.2f}, zero at {icpt:.0f} mV")
        top.plot([icpt, 400], [0, gain * (400 - icpt)], "-", lw=0.8, color=COLOURS[corner])
        low.plot(ain, [100 * (v - f) / fs for v, f in zip(vout, line)], "o-", color=COLOURS[corner], label=corner)
    top.set(xlabel="echo peak at the rectifier input (mV)", ylabel="held V(VOP) - V(VON) (mV)",
            title="Transfer, three echoes, no background")
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    low.set(xlabel="echo peak (mV)", ylabel="error from the best-fit line (% FS)", title="Nonlinearity")
    low.axhline(0, color="0.5", lw=0.5)
    low.legend(fontsize=7)
    low.grid(alpha=0.3)
    save(fig, "curve_transfer.png", "signoff run signoff/etavel.toml, bench linearity; extracted core")


def residual(run):
    """Offset before trim and residual after trim for each mismatch sample at each corner."""
    fig, ax = plt.subplots(figsize=SIZE)
    for k, corner in enumerate(CORNERS):
        before, after = [], []
        for path in samples(run, "residual", corner):
            vos, res = spice.need(log_of(path), "vos_mv", "residual_mv")
            before.append(vos)
            after.append(res)
        x = [k + 0.12 * (j - len(before) / 2) / len(before) for j in range(len(before))]
        ax.plot([v - 0.15 for v in x], before, "o", mfc="none", color=COLOURS[corner])
        ax.plot([v + 0.15 for v in x], after, "o", color=COLOURS[corner])
    ax.plot([], [], "o", mfc="none", color="0.3", label="offset before trim (at code 15.5)")
    ax.plot([], [], "o", color="0.3", label="|residual| after trim, 300 mV bursts")
    ax.axhline(3, color="tab:red", lw=0.6, ls="--", label="residual limit, 3 mV")
    ax.set_xticks(range(len(CORNERS)), CORNERS)
    ax.set(ylabel="held output (mV)", title="Offset before and residual after trim, 10 samples a corner")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    save(fig, "curve_residual.png", "signoff run signoff/etavel.toml, bench residual; extracted core")


def hold(run):
    """A full-scale frame and its 5 us hold at ff_hot: the held difference and, magnified, its change in the hold."""
    path = folder(run, "droop", "ff_hot")
    rows = spice.table(path / "hold.txt", 4)
    thold = spice.need(log_of(path), "thold_s")[0]
    t = [r[0] * 1e6 for r in rows]
    vd = [r[1] * 1e3 for r in rows]
    start = min(range(len(t)), key=lambda i: abs(t[i] - thold * 1e6))
    fig, (top, low) = plt.subplots(1, 2, figsize=(8.0, 3.4))
    top.plot(t, vd, lw=0.7)
    top.axvline(thold * 1e6, color="0.5", lw=0.6, ls="--")
    top.set(xlabel="time from the frame's start (us)", ylabel="V(VOP) - V(VON) (mV)",
            title="Full-scale frame, ff_hot")
    top.grid(alpha=0.3)
    low.plot(t[start:], [v - vd[start] for v in vd[start:]], lw=0.7)
    low.set(xlabel="time (us)", ylabel="change from the hold's start (mV)", title="The 5 us hold (PH1/PH2 at rest)")
    low.grid(alpha=0.3)
    save(fig, "curve_hold.png", "signoff run signoff/etavel.toml, bench droop, ff_hot; extracted core")


def sweep(run):
    """Held output of a test frame against the trim code, from the trim bench's sweep in the hold (tt samples)."""
    fig, ax = plt.subplots(figsize=SIZE)
    for path in samples(run, "trim", "tt"):
        rows = spice.table(path / "sweep.txt", 2)
        kept = int(spice.need(log_of(path), "kept")[0])
        codes, held = [int(r[0]) for r in rows], [r[1] for r in rows]
        line, = ax.plot(codes, held, ".-", lw=0.7, label=path.name.replace("tt_", ""))
        ax.plot([kept], [held[kept]], "s", color=line.get_color(), mfc="none", ms=8)
    ax.axhline(0, color="0.5", lw=0.5)
    ax.set(xlabel="trim code", ylabel="held V(VOP) - V(VON), test frame (mV)",
           title="Trim sweep after the search (square: the kept code), tt")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    save(fig, "curve_trim.png", "signoff run signoff/etavel.toml, bench trim, tt, 5 samples; extracted core")


NOISE_TERMS = [("resistors_uv", "input resistors"), ("rect_rest_uv", "rectifier at rest"),
               ("rect_burst_uv", "rectifier, bursts"), ("ota_gate_uv", "OTA in the gates"), ("ktc_uv", "reset kT/C"),
               ("trim_uv", "trim switches"), ("hold_uv", "OTA and buffer in hold")]


def noise(run):
    """The noise estimate's terms at each corner."""
    fig, ax = plt.subplots(figsize=SIZE)
    width = 0.25
    for k, corner in enumerate(CORNERS):
        found = log_of(folder(run, "noise", corner))
        values = spice.need(found, *(name for name, _ in NOISE_TERMS), "vn_rest_uv", "vn_burst_uv")
        ax.bar([i + (k - 1) * width for i in range(len(values))], values, width, color=COLOURS[corner], label=corner)
    ax.set_xticks(range(len(NOISE_TERMS) + 2), [label for _, label in NOISE_TERMS] + ["total, rest", "total, bursts"],
                  fontsize=6, rotation=20)
    ax.axhline(400, color="tab:red", lw=0.6, ls="--")
    ax.set(ylabel="output noise, rms (uV)", title="Noise estimate by term (.noise and kT/C)")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3, axis="y")
    save(fig, "curve_noise.png", "signoff run signoff/etavel.toml, bench noise; schematic estimate")


# The datasheet's table of electrical characteristics, written into doc/datasheet_table.rst from the run's own
# values.csv: for each row, its least, typical (tt) and greatest figure over the corners and samples it ran at.
# (row, characteristic, condition, source)
TABLE = [
    ("function", "Held output, 200 mV echo at 750 ns, 100 mV at 870 ns", "gate at 750 ns, no background",
     "extracted core"),
    ("nonlinearity", "Nonlinearity, share of full scale", "8 echoes 40 to 400 mV, best-fit line", "extracted core"),
    ("residual", "Residual after trim", "300 mV background and echo", "extracted core"),
    ("trim_step", "Trim step at V(VOP) - V(VON)", "codes 0 to 31", "extracted core"),
    ("settling", "Settling, 100 ns after the last gate", "full scale, gate at 750 and 870 ns", "extracted core"),
    ("droop", "Droop over the 5 us hold", "full scale", "extracted core"),
    ("hold_kick", "Largest change between neighbouring 5 ns means in the hold", "PH1/PH2 at rest",
     "extracted core"),
    ("hold_cm_drift", "Outputs' common-mode drift over the hold", "PH1/PH2 at rest", "extracted core"),
    ("noise", "Output noise, rms", "estimate: .noise and kT/C, worse of rest and full-scale bursts", "schematic"),
    ("power", "Power over a frame", "clocks running", "extracted core"),
    ("power_corners", "Power over a frame, every corner", "clocks running; the trim logic's clock not counted",
     "extracted core"),
    ("rect_rout_swing", "Change of RECT's output impedance over its swing", "RECT from REP to REP + 0.45 V",
     "schematic"),
    ("stability", "Phase margin, differential loop", "worse of hold and integrate", "extracted Cf"),
    ("cm_stability", "Phase margin, common-mode loop", "", "extracted Cf"),
    ("startup", "Bias start-up", "1 us supply ramp from zero", "schematic"),
    ("warmup", "Outputs' common mode within 1 mV after power-up", "PH1/PH2 running, no seed", "extracted core"),
    ("sum_cap_match", "abs(C(SUMP) - C(SUMN))", "drawn core", "extracted core"),
    ("trim_search", "Distance of the kept code from the best code of a sweep", "logic in d_cosim, from power-up", "extracted core"),
    ("trim_search_process", "The same at the ss and ff process", "27 C, 1.8 V, nominal", "extracted core"),
    ("model_gain", "Model's conversion gain against the transistors", "", "model and extracted core"),
    ("model_subtraction", "Model's background subtraction against the transistors (1 = at a bound)",
     "300 over 300 mV (0.5 mV), 300 over 200 mV (3 %)", "model and extracted core"),
]


def table(run):
    rows = {}
    path = run / "spec" / "values.csv"
    if not path.exists():
        raise SystemExit(f"plots: no {path}")
    for number, line in enumerate(path.read_text().splitlines()[1:], 2):
        fields = line.split(",")
        if len(fields) < 4:
            raise SystemExit(f"plots: {path}:{number}: garbled line")
        row, where, value, unit = fields[:4]
        try:
            rows.setdefault(row, []).append((where, float(value), unit))
        except ValueError:
            raise SystemExit(f"plots: {path}:{number}: {value!r} is not a number") from None
    out = [".. Generated by tools/plots.py (make plots) from a sign-off run's values.csv; do not edit.", "",
           ".. list-table::", "   :header-rows: 1", "",
           "   * - Characteristic", "     - Condition", "     - Where", "     - Least", "     - Typical (tt)",
           "     - Greatest", "     - Unit", "     - Source"]
    for row, what, condition, source in TABLE:
        if row not in rows:
            raise SystemExit(f"plots: the run has no row {row}")
        found = rows[row]
        values = [v for _, v, _ in found]
        typical = [v for where, v, _ in found if where.split()[0] == "tt"]
        typ = f"{typical[0]:.4g}" if len(typical) == 1 else (f"{min(typical):.4g} to {max(typical):.4g}"
                                                            if typical else "")
        corners = [c for c in CORNERS if any(where.split()[0] == c for where, _, _ in found)]
        counted = len(found) // len(corners) if corners else 0
        where = ", ".join(corners) + (f"; {counted} samples" + (" each" if len(corners) > 1 else "")
                                         if counted > 1 else "")
        out += [f"   * - {what}", f"     - {condition}", f"     - {where}", f"     - {min(values):.4g}", f"     - {typ}",
                f"     - {max(values):.4g}", f"     - {found[0][2]}", f"     - {source}"]
    (DOC / "datasheet_table.rst").write_text("\n".join(out) + "\n")
    print("plots: doc/datasheet_table.rst")


def flow_layout():
    """The routed trim logic: the stock flow's own picture of its final database (make flow), scaled down."""
    from PIL import Image

    picture = ROOT / "build/flow/reports/sky130hd/etv_trim_ctrl/base/final_all.webp.png"
    if not picture.exists():
        raise SystemExit(f"plots: no {picture.relative_to(ROOT)}; run make flow first")
    image = Image.open(picture).convert("RGB")
    image.thumbnail((560, 560))
    out = DOC / "layout_etv_trim_ctrl.png"
    image.quantize(colors=128).save(out, optimize=True)
    print(f"plots: {out.relative_to(ROOT)} (the flow's final_all picture, {image.size[0]} x {image.size[1]})")


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/etavel"
    if not re.search(r"\S", str(run)) or not (run / "spec").is_dir():
        raise SystemExit(f"plots: {run} holds no sign-off run; run make signoff first")
    for draw in (transfer, residual, hold, sweep, noise, table):
        draw(run)
    flow_layout()


if __name__ == "__main__":
    main()
