import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/ardelt_seq.sv", "rtl/ardelt_decim.sv", "rtl/ardelt_logic.sv", "rtl/ardelt_model.sv",
           "benches/model_bench.sv"]
PARAMETERS = ("vref", "a1_input", "a1_reference", "leak1", "offset1", "limit1",
              "a2_input", "a2_reference", "leak2", "offset2", "limit2",
              "comparator_offset", "noise_cycle", "noise_frame")
IDEAL = {"vref": 0.5, "a1_input": 1 / 3, "a1_reference": 1 / 3, "leak1": 0.0, "offset1": 0.0,
         "limit1": 1e9, "a2_input": 0.3, "a2_reference": 0.2, "leak2": 0.0, "offset2": 0.0,
         "limit2": 1e9, "comparator_offset": 0.0, "noise_cycle": 0.0, "noise_frame": 0.0}
CODE_LINE = re.compile(r"^code (\d+) (-?\d+) ([01])$")


class ModelError(RuntimeError):
    pass


def compile_model(folder, root=ROOT):
    """Builds the model bench with the project's logic into folder/model.vvp."""
    target = Path(folder) / "model.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(target)] + [str(root / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return target


def plusargs(parameters, seed):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"model parameters missing: {', '.join(missing)}")
    values = [float(parameters[name]) for name in PARAMETERS]
    if not np.isfinite(values).all():
        raise ModelError("a model parameter is not a number")
    return [f"+{name}={value:.12g}" for name, value in zip(PARAMETERS, values)] + [f"+seed={int(seed)}"]


def parse_codes(text, expected):
    """The codes that the model bench printed and their GAIN_OK, in order; all of them or an error."""
    codes = []
    gain_ok = []
    for line in text.splitlines():
        if line.startswith("code"):
            match = CODE_LINE.match(line.strip())
            if not match or int(match.group(1)) != len(codes):
                raise ModelError(f"garbled code line: {line!r}")
            codes.append(int(match.group(2)))
            gain_ok.append(int(match.group(3)))
    if len(codes) != expected:
        raise ModelError(f"the model printed {len(codes)} codes, not {expected}")
    return codes, gain_ok


def run(vvp, parameters, seed, settings, expected, timeout=900):
    command = ["vvp", "-n", str(vvp)] + plusargs(parameters, seed) + settings
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout,
                                cwd=Path(vvp).parent)
    except subprocess.TimeoutExpired:
        raise ModelError(f"the model ran past {timeout} s")
    if result.returncode != 0:
        raise ModelError(f"vvp failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return parse_codes(result.stdout, expected)


def require_gain_ok(gain_ok):
    if not all(gain_ok):
        first = gain_ok.index(0)
        raise ModelError(f"conversion {first} after the gain frame has no GAIN_OK, so the model's gain was not accepted")


def _steps(vvp, parameters, inputs, calibration_input, gain_input, seed):
    settings = [f"+steps={len(inputs)}", f"+calibration_input={calibration_input:.12g}",
                f"+gain_input={gain_input:.12g}"]
    settings += [f"+input{index}={value:.12g}" for index, value in enumerate(inputs)]
    return run(vvp, parameters, seed, settings, len(inputs))


def steps(vvp, parameters, inputs, calibration_input=0.0, gain_input=0.0, seed=1):
    """Codes of the model for a list of DC inputs, one a conversion after the offset frame.

    Conversion 0 comes before the gain frame and is offset-corrected only; the rest follow it.
    """
    codes, _ = _steps(vvp, parameters, inputs, calibration_input, gain_input, seed)
    return codes


def corrected_steps(vvp, parameters, inputs, calibration_input=0.0, gain_input=0.0, seed=1):
    """Gain-corrected codes for a list of DC inputs, after a conversion at 0 V that is dropped."""
    codes, gain_ok = _steps(vvp, parameters, [0.0] + list(inputs), calibration_input, gain_input, seed)
    require_gain_ok(gain_ok[1:])
    return codes[1:]


def sine(vvp, parameters, amplitude, signal_bin, record, seed=1):
    """Gain-corrected codes of a sine that starts with the first conversion after the gain frame."""
    settings = ["+sine", f"+amplitude={amplitude:.12g}", f"+bin={signal_bin}", f"+record={record}"]
    codes, gain_ok = run(vvp, parameters, seed, settings, record)
    require_gain_ok(gain_ok)
    return codes
