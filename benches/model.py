import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ardelt import conversion, model, spectrum, spice  # noqa: E402
from characterise import characterise  # noqa: E402

AMPLITUDE = 0.4
BIN = 129
RECORD = 4096
SEED = 1
# DC sweep for the transfer curve, noise left out so that it shows the systematic error. The
# small shift keeps inputs off the exact fractions where x2 can land on zero at a decision.
SWEEP = np.round(np.linspace(-0.45, 0.45, 91), 6) + 1.234e-4
TRANSFER_RANGE = 0.4


def main():
    environment = spice.signoff_environment()
    folder = Path(environment["SIGNOFF_DIR"])
    parameters = characterise(environment, folder)
    for name in model.PARAMETERS:
        print(f"{name} = {parameters[name]:.6g}")

    vvp = model.compile_model(folder)

    # SPECTRUM
    codes = model.sine(vvp, parameters, AMPLITUDE, BIN, RECORD, seed=SEED)
    power = spectrum.power_spectrum(codes)
    np.savetxt(folder / "spectrum.csv", np.column_stack([np.arange(len(power)), power]),
               delimiter=",", header="bin,power_codes2", comments="")
    print(f"sndr_db = {spectrum.sndr(codes, BIN):.4g}")

    # TRANSFER
    quiet = dict(parameters, noise_cycle=0.0, noise_frame=0.0)
    codes = np.array(model.corrected_steps(vvp, quiet, list(SWEEP), calibration_input=0.0))
    error = conversion.code_volts(codes, parameters["vref"]) - SWEEP
    np.savetxt(folder / "transfer.csv", np.column_stack([SWEEP, codes, error]),
               delimiter=",", header="input_v,code,error_v", comments="")
    inside = np.abs(SWEEP) <= TRANSFER_RANGE
    print(f"transfer_error_mv = {1e3 * np.max(np.abs(error[inside])):.4g}")
    print(f"seed = {SEED}")


if __name__ == "__main__":
    main()
