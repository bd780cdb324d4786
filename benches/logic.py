#!/usr/bin/env python3
"""Logic bench: the trim logic around the channel model in Icarus (benches/logic_tb.sv).

Writes the rows' cases, each with what the search rule of etavel/trim.py gives for it, compiles the trim logic, the
channel model and the bench with `iverilog -g2012`, runs it, echoes every check line and prints

    failures = N    failed checks of the self-checking bench (row logic_bench)
    reset_x = N     output bits of the trim logic unknown after a reset, counted per row and reset (row logic_reset)

`--search N` is the long record instead: N rows with offsets drawn from the plan's sigmas (channel 2.0 mV at the
output, comparator 1.8 mV, fixed seed), one test run each, with the test frame's frozen noise (one draw a row, in the
test frame only) and the comparator's noise (one draw a decision) from their estimates (FROZEN_MV, CMP_NOISE_MV,
their own seed); it prints the share of searches within one code of the best code, at it and either side of it, and
the spread and worst of the residual: the normal mode's held output at the kept code (model, TM dropped).

A bench that does not compile, run or print its count lines exits non-zero and prints no figure.
"""
import argparse
import os
import random
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from etavel import logic  # noqa: E402

STEP = 1.0e-3        # the trim step given to the model, V a code: the plan's 1 mV (the model's own default is the tt figure)
MARGIN = 0.1e-3      # a trip point nearer than this to a code's held output is not judged: the model's integrator
                     # leaks y.6.71.4 ns/(RCF.AOTA) over the frame, at most 0.06 mV at 36 mV
SEED = 20261219
SOURCES = ["rtl/etv_trim_ctrl.sv", "model/etv_chan.sv", "benches/logic_tb.sv"]

# (offset with the arrays balanced, comparator offset), mV: mid-range, both signs of the comparator's offset, the
# range's ends, beyond them (the flag must rise), a comparator offset large against the step
FIXED = [(0.0, 0.0), (7.3, 1.8), (-9.6, -1.8), (3.4, -3.6), (-4.45, 3.6), (0.7, 5.5), (15.2, 0.4), (-15.2, -0.4),
         (21.0, 0.9), (-21.0, -0.9), (17.3, -2.2), (-16.6, 2.7),
         # finding L17: search B alone at a rail (B at 0, then at 31; A inside the range), and a comparator stuck at
         # either decision (an offset of 40 mV, beyond any held output of the test frame: A at 31 and B at 0, or the
         # reverse; flagged either way)
         (12.0, 4.0), (-12.0, -4.0), (0.0, 40.0), (0.0, -40.0)]
BATCH = 20           # rows a run in the long record
N_SEEDED = 8         # and seeded rows over the range and beyond it: offset within +/-20 mV, comparator within +/-4 mV
# the long record's noise, rms at V(VOP) - V(VON): the test frame's frozen noise, the plan's 0.3 mV at 27 C at rest
# (the noise bench at tt, schematic, gives 0.22 mV for the terms sampled at the frame's end: input resistors 122 uV,
# rectifier at rest 181 uV, reset kT/C 38 uV, trim switches 15 uV; the rest covers the hold term's share below a
# megahertz); and the comparator's noise a decision, 0.26 mV: the hold term's wideband part (215 uV, the noise bench
# at tt, OTA and followers from 150 kHz to 1 GHz, taken whole) with the comparator's own 0.15 mV (hand estimate of
# the StrongARM: 4kT.gamma/(gm.Tint) with gm 2.5 mS a side and Tint 0.37 ns, the pair's drains charging 80 fF by
# 0.7 V at 0.15 mA), in root sum square
FROZEN_MV = 0.30
CMP_NOISE_MV = 0.26
NOISE_SEED = SEED + 1


def cases(search):
    """[(offset, comparator offset, expectation, frozen noise, [ten comparator noise draws])], V."""
    rng = random.Random(SEED)
    if search:
        rows = [(rng.gauss(0.0, 2.0), rng.gauss(0.0, 1.8)) for _ in range(search)]
        draw = random.Random(NOISE_SEED)
        noise = [(draw.gauss(0.0, FROZEN_MV) * 1e-3, [draw.gauss(0.0, CMP_NOISE_MV) * 1e-3 for _ in range(10)])
                 for _ in rows]
    else:
        rows = FIXED + [(rng.uniform(-20.0, 20.0), rng.uniform(-4.0, 4.0)) for _ in range(N_SEEDED)]
        noise = [(0.0, [0.0] * 10) for _ in rows]
    return [(os_mv * 1e-3, vcmp_mv * 1e-3, logic.expect(os_mv * 1e-3, vcmp_mv * 1e-3, STEP, MARGIN, frozen, cn),
             frozen, cn) for (os_mv, vcmp_mv), (frozen, cn) in zip(rows, noise)]


def table(name, kind, values):
    lines = [f"function automatic {kind} {name}(input int i);", "  case (i)"]
    lines += [f"    {k}: {name} = {v};" for k, v in enumerate(values)]
    lines += [f"    default: {name} = {values[0]};", "  endcase", "endfunction"]
    return "\n".join(lines)


def write_cases(folder, rows):
    text = [f"// {len(rows)} rows written by benches/logic.py (seed {SEED}); each row's expectation is etavel/trim.py's",
            f"localparam int NROW = {len(rows)};",
            table("os_of", "real", [f"{r[0]:.6e}" for r in rows]),
            table("vcmp_of", "real", [f"{r[1]:.6e}" for r in rows]),
            table("frozen_of", "real", [f"{r[3]:.6e}" for r in rows]),
            table("cn_of", "real", [f"{v:.6e}" for r in rows for v in r[4]])]
    for key in ("a", "b", "kept", "flag", "best_lo", "best_hi"):
        text.append(table(f"exp_{key}_of" if not key.startswith("best") else f"{key}_of", "int",
                          [str(r[2][key]) for r in rows]))
    (folder / "logic_cases.svh").write_text("\n".join(text) + "\n")


def run(folder, rows, full, row0=0, noisy=False):
    folder.mkdir(parents=True, exist_ok=True)
    write_cases(folder, rows)
    vvp = folder / "logic_tb.vvp"
    compile_cmd = ["iverilog", "-g2012", "-s", "logic_tb", f"-Plogic_tb.FULL={1 if full else 0}",
                   f"-Plogic_tb.ROW0={row0}", f"-Plogic_tb.NOISY={1 if noisy else 0}", "-I", str(folder), "-o", str(vvp)] + [str(ROOT / s) for s in SOURCES]
    done = subprocess.run(compile_cmd, capture_output=True, text=True)
    if done.returncode != 0:
        sys.stdout.write(done.stdout + done.stderr)
        raise SystemExit(f"logic: iverilog failed ({done.returncode})")
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    if done.returncode != 0:
        sys.stdout.write(done.stdout + done.stderr)
        raise SystemExit(f"logic: vvp failed ({done.returncode})")
    return done.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--search", type=int, default=0, help="the long record: this many rows, one test run each")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    args = parser.parse_args()
    rows = cases(args.search)
    if args.search:
        # Icarus slows down with many rows in one run: the record runs them BATCH at a time
        texts = [run(Path(args.out) / "search" / f"rows{k}", rows[k:k + BATCH], False, k, noisy=True)
                 for k in range(0, len(rows), BATCH)]
    else:
        texts = [run(Path(args.out) / "bench", rows, True)]
    text = "".join(texts)
    for line in text.splitlines():
        if line.startswith(("PASS", "FAIL", "INFO")):
            print(line)
    try:
        nrow, nfail, nx = (sum(c) for c in zip(*(logic.counts(t) for t in texts)))
        if nrow != len(rows):
            raise logic.LogicError(f"{nrow} rows ran, {len(rows)} written")
        if args.search:
            got = logic.summary(logic.results(text))
            if got["rows"] != nrow:
                raise logic.LogicError(f"{got['rows']} results for {nrow} rows")
    except logic.LogicError as error:
        raise SystemExit(f"logic: {error}")
    if not args.search:
        odd = sum(1 for r in rows if r[2]["a"] >= 0 and r[2]["b"] >= 0 and (r[2]["a"] + r[2]["b"]) % 2)
        flagged = sum(1 for r in rows if r[2]["flag"] == 1)
        print(f"# {nrow} rows: {flagged} beyond the range (flag expected), {odd} with A + B odd (the mean's rounding shows)")
        print(f"failures = {nfail}")
        print(f"reset_x = {nx}")
        return
    print(f"# model, {nrow} rows, seed {SEED}: offsets N(0, 2.0 mV) at the output, comparator N(0, 1.8 mV); noise "
          f"(seed {NOISE_SEED}): the test frame's frozen N(0, {FROZEN_MV} mV), the comparator's N(0, {CMP_NOISE_MV} mV) "
          "a decision; the test frame a quarter step low; residual: the normal mode's held output at the kept code")
    print(f"search_failed_checks = {nfail}")
    print(f"search_unknown_bits = {nx}")
    print(f"search_flagged = {got['flagged']}")
    print(f"search_within_one_code_pct = {got['within_pct']:.2f}")
    print(f"search_at_best_pct = {got['best_pct']:.2f}")
    print(f"search_below_best_pct = {got['below_pct']:.2f}")
    print(f"search_above_best_pct = {got['above_pct']:.2f}")
    print(f"residual_mean_mv = {got['residual_mean']:.4f}")
    print(f"residual_sigma_mv = {got['residual_sigma']:.4f}")
    print(f"residual_min_mv = {got['residual_min']:.4f}")
    print(f"residual_max_mv = {got['residual_max']:.4f}")
    print(f"residual_worst_mv = {got['residual_worst']:.4f}")


if __name__ == "__main__":
    main()
