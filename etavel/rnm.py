"""Running the real-number model (model/etv_chan.sv) in Icarus Verilog and reading what it printed.

frames() compiles the model with its frame bench (model/etv_frame_tb.sv), the parameters given as -P overrides,
runs vvp, and returns the held output of each channel. A failed compile or run, an unknown (x) or missing value
raises: a check that can't run fails.
"""
import math
import subprocess
from pathlib import Path

from etavel import spice

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "etv_chan.sv", ROOT / "model" / "etv_frame_tb.sv"]
TOP = "etv_frame_tb"


class ModelError(RuntimeError):
    """Icarus failed, or the model printed no finite held output for a channel."""


def _run(command, folder, minutes):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except FileNotFoundError:
        raise ModelError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{command[0]} ran over {minutes} minutes") from None
    text = done.stdout + done.stderr
    if done.returncode != 0:
        raise ModelError(f"{' '.join(command[:2])} failed (exit {done.returncode}): {text.strip()[-300:]}")
    return text


def overrides(params):
    """-P options for the frame bench's parameters (name: number; an int stays an int)."""
    out = []
    for name, value in params.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"parameter {name} = {value!r} is not a finite number")
        out.append(f"-P{TOP}.{name}={value:d}" if isinstance(value, int) else f"-P{TOP}.{name}={value:.9g}")
    return out


def frames(params, folder, minutes=20):
    """[(amplitude, held output)] of the frame bench's channels with these parameters (NA, ALO, AHI, the model's
    own); the log goes to folder/model.log."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model.vvp"
    text = _run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), *overrides(params), *map(str, SOURCES)], folder,
                minutes)
    text += _run(["vvp", "-n", str(image)], folder, minutes)
    (folder / "model.log").write_text(text)
    found = spice.values(text)
    count = found.get("frames")
    if count is None or count != int(count) or count < 1:
        raise ModelError("the model printed no frame count")
    out = []
    for k in range(int(count)):
        try:
            out.append(tuple(spice.need(found, f"amp_{k}", f"held_{k}")))
        except spice.SpiceError as err:
            raise ModelError(f"channel {k}: {err}") from None
    return out


def transfer(folder, count=100, low=0.04, high=0.4, params=None):
    """The model's transfer at the frame bench's default parameters (the model bench's figures at tt) or those given:
    count frames with echoes from low to high, no background, gate at 750 ns, code 16. Returns fit.nonlinearity's
    result against the burst peaks at the rectifier's input (as the linearity bench fits)."""
    from etavel import fit
    folder = Path(folder)
    rows = frames({"NA": count, "ALO": low, "AHI": high, **(params or {})}, folder)
    text = (folder / "model.log").read_text()
    found = spice.values(text)
    ain = [spice.need(found, f"ain_{k}")[0] for k in range(len(rows))]
    return fit.nonlinearity(ain, [held for _, held in rows])


if __name__ == "__main__":
    import sys
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "model_transfer"
    result = transfer(out)
    print(f"points = 100 (40 to 400 mV, evenly spaced), model at its tt figures")
    print(f"gain = {result['gain']:.5f}")
    print(f"intercept_mv = {1000 * result['intercept']:.3f}")
    print(f"nl_pct = {result['nl_pct']:.4f}")
    print(f"worst_mv = {1000 * result['worst']:.1f}")
    print(f"fs_mv = {1000 * result['fs']:.3f}")
