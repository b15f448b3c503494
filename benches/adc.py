import multiprocessing
import os
import queue
import shutil
import signal
import sys
import threading
import time
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ardelt import conversion, model, spice  # noqa: E402
from characterise import characterise  # noqa: E402

PERIOD = 7.8125e-6
RAMP = 100e-6
# eight clocks past the last READY at ss (first code 2.215 ms plus three frames of 1.0078 ms)
STOP = float(os.environ.get("ARDELT_STOP", 5.30e-3))
STEP = 10e-9


class Solver:
    """Time-step settings: one set through the supply ramp, another from SWITCH to the end."""

    def __init__(self, ramp, run, switch=120e-6, maxstep=1e-6, trtol=1):
        self.ramp = ramp
        self.run = run
        self.switch = switch
        self.maxstep = maxstep
        self.trtol = trtol


# Gear with tight charge control through the supply ramp, where looser settings stopped, then
# reltol 2e-3 and chgtol 1e-15, whose decisions and states matched a 40 ns run at 1e-3 and 1e-16.
SOLVER = Solver(ramp="method=gear reltol=1e-3 chgtol=1e-16",
                run="method=gear reltol=2e-3 chgtol=1e-15")
INPUTS = [0.0, 0.4, -0.4]
CALIBRATION_INPUT = 0.4
GAIN_INPUT = -0.4
TOLERANCE = 0.05
CODE_NAMES = ["code_zero", "code_plus", "code_minus"]
CODE_NODES = [f"code_{bit}" for bit in range(conversion.CODE_BITS)]
LOGIC_NODES = ["xadc.ckl_digital", "xadc.d_digital", "xadc.rst_digital", "xadc.cal_digital",
               "xadc.gcal_digital", "xadc.gsel_digital", "ready", "gain_ok", "xadc.bias_ok_digital"]

DECK = """ardelt whole converter: supply ramp, offset frame at +0.4 V, conversion at 0 V, gain frame at -0.4 V, conversions at +0.4 and -0.4 V
.include {header}
.include {netlist}
.include {root}/analog/ardelt.spice

* SUPPLY AND REFERENCE
Vsupply vdd 0 pwl(0 0 {ramp} {{vdd}})
* reference buffer of 1 kohm output resistance, rising with the supply
Vreference vref_source 0 pwl(0 0 {ramp} {{vref}})
Rreference vref_source vref 1k

* CLOCK THROUGH A KIT INVERTER
Vclock clock_source 0 pulse({{vdd}} 0 0 2n 2n {half} {period})
Rclock clock_source clock_drive 1k
Xclockdriver clk clock_drive vdd 0 sg13g2_inv_1

* INPUT SEQUENCE
* +0.4 V from the ramp to the end of the offset frame, so that a short that leaks VINP shows in every code.
* After it the frames are counted by reset clocks: 0 V in the first, +0.4 and -0.4 V in the third
* and fourth. GCAL marks the second, the gain frame, at -0.4 V, so that a leak of the input into
* it shows in every later code.
* Smooth steps keep the bench's switching continuous for the time-step control. Each count step
* lands a quarter into its reset clock, in PH2 and long before that clock's PH1 samples the input;
* at a tenth, the next step's tail left 36 uV on the input.
.func smooth(x) {{0.5*(1 + tanh(x/0.02))}}
Bcalibrated 0 calibrated I = smooth(v(xadc.cal) - 0.5)
Ccalibrated calibrated 0 1
Rcalibrated calibrated 0 1T
Bframes 0 frames I = {rate}*smooth(1e4*v(calibrated) - 0.5)*smooth(0.5 - v(xadc.cal))*smooth(v(xadc.rst) - 0.5)
Cframes frames 0 1
Rframes frames 0 1T
Bconversion conversion 0 V = {first} + ({second} - {first})*smooth(v(frames) - 2.25) + ({third} - {second})*smooth(v(frames) - 3.25)
Bdifference difference 0 V = {calibration} + smooth(1e4*v(calibrated) - 0.5)*smooth(0.5 - v(xadc.cal))*(v(conversion) - {calibration} + ({gain} - v(conversion))*smooth(v(xadc.gcal) - 0.5))
Bpositive positive_source 0 V = 0.6 + v(difference)/2
Bnegative negative_source 0 V = 0.6 - v(difference)/2
Rpositive positive_source vinp 50k
Rnegative negative_source vinn 50k

* CONVERTER
Xadc vinp vinn vref clk ready gain_ok {codes} vdd 0 ardelt

* READY MONITOR
Aready [ready] [ready_monitor] ready_bridge
.model ready_bridge dac_bridge(out_low=0 out_high=1)

* chgtol sized to the femtofarad nodes of the comparator and the switch logic, whose charge
* the default of 1e-14 C left out of the time-step control
.option {ramp_solver}
.tran {step} {stop} {start} {maxstep}

.control
* ngspice sets trtol to 1 in a deck with XSPICE devices unless xtrtol is set. At 7 the Newton
* iterations left the rails at most clock edges, and with 7 after the ramp three of six whole runs
* stopped with a time step too small.
set xtrtol={trtol}
save {saved}
stop when time > {switch}
run
delete all
option {run_solver}
resume
{state_print}
* a failed meas keeps these values, which the script takes for missing
* READY rises at the ends of the first, third and fourth frames after the offset frame, so the
* second and third READY bound the last conversion frame.
let ready2 = -1
let ready3 = -1
let frame_energy = -1
meas tran ready2 when v(ready_monitor)=0.5 rise=2
meas tran ready3 when v(ready_monitor)=0.5 rise=3
let supply_power = -v(vdd)*i(Vsupply)
meas tran frame_energy integ supply_power from=$&ready2 to=$&ready3
echo "ready2_s = $&ready2"
echo "ready3_s = $&ready3"
echo "frame_energy_j = $&frame_energy"
eprint {logic} {codes}
.endc
.end
"""


def write_deck(environment, folder, stop=STOP, solver=SOLVER, states=False, name="adc", start=0, raw=None):
    """The whole-converter deck; with states, it also writes x1 and x2 at every point to states.txt.

    With raw, it saves every node from start on and writes them to that binary raw file.
    """
    state_nodes = "v(xadc.o1p) v(xadc.o1n) v(xadc.o2p) v(xadc.o2n)" if states else ""
    saved = "all" if raw else f"v(vdd) i(Vsupply) v(ready_monitor) v(vinp) v(vinn) {state_nodes}"
    printed = []
    if states:
        printed.append("wrdata states.txt v(xadc.o1p)-v(xadc.o1n) v(xadc.o2p)-v(xadc.o2n)")
    if raw:
        printed += ["set filetype=binary", f"write {raw}"]
    state_print = "\n".join(printed)
    deck = DECK.format(
        header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"],
        root=ROOT, ramp=RAMP, half=PERIOD / 2 - 2e-9, period=PERIOD,
        rate=1 / PERIOD, calibration=CALIBRATION_INPUT, gain=GAIN_INPUT, first=INPUTS[0],
        second=INPUTS[1], third=INPUTS[2], codes=" ".join(CODE_NODES), logic=" ".join(LOGIC_NODES),
        step=STEP, stop=stop, maxstep=solver.maxstep, ramp_solver=solver.ramp,
        run_solver=solver.run, trtol=solver.trtol, switch=solver.switch, saved=saved, start=start,
        state_print=state_print)
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    return path


# FRAMES

def frame(changes, start):
    """The 128 decisions of the frame that starts at start, and the CKL edge that ends it."""
    edges = spice.rising_edges(changes["xadc.ckl_digital"])
    following = edges[edges > start + PERIOD / 4][:conversion.CYCLES + 1]
    if len(following) <= conversion.CYCLES:
        raise spice.SimulationError(f"the run ends inside the frame that starts at {start:g} s")
    bits = [spice.level_at(changes["xadc.d_digital"], edge - 1e-12) for edge in following[:-1]]
    return bits, following[-1]


def single_start(changes, node, name):
    starts = spice.rising_edges(changes[node])
    if len(starts) != 1:
        raise spice.SimulationError(f"the {name} started {len(starts)} times, not once")
    return starts[0]


def gain_error(code_plus, code_minus, vref):
    """Step from the -0.4 V to the +0.4 V code against the applied step, in percent."""
    return 100 * (conversion.code_volts(code_plus - code_minus, vref) / (INPUTS[1] - INPUTS[2]) - 1)


def power_window(figures, ready_times):
    """The ngspice window from the second to the third READY, if it is the last conversion frame."""
    start, end = figures.get("ready2_s", -1), figures.get("ready3_s", -1)
    if len(ready_times) != len(INPUTS) or figures.get("frame_energy_j", -1) <= 0:
        return None
    if abs(start - ready_times[1]) > PERIOD / 4 or abs(end - ready_times[2]) > PERIOD / 4:
        return None
    return start, end


def measure(log, vref):
    changes = spice.parse_eprint(log, LOGIC_NODES + CODE_NODES)
    figures = spice.parse_figures(log)

    # OFFSET AND GAIN FRAMES
    offset_start = single_start(changes, "xadc.cal_digital", "offset frame")
    gain_start = single_start(changes, "xadc.gcal_digital", "gain frame")
    if gain_start < offset_start:
        raise spice.SimulationError("the gain frame came before the offset frame")
    offset_bits, _ = frame(changes, offset_start)
    calibration_code = conversion.signed_code(offset_bits)
    gain_bits, gain_end = frame(changes, gain_start)
    difference = conversion.signed_code(gain_bits) - calibration_code
    word, _ = conversion.gain_word(difference)

    # CONVERSION FRAMES
    # Every reset clock after the offset frame starts a frame; the one under GCAL is the gain frame.
    starts = spice.rising_edges(changes["xadc.rst_digital"])
    starts = starts[(starts > offset_start + PERIOD / 4) & (np.abs(starts - gain_start) > PERIOD / 4)]
    if len(starts) < len(INPUTS):
        raise spice.SimulationError(f"the run holds {len(starts)} conversion frames, not {len(INPUTS)}")
    all_ready = spice.rising_edges(changes["ready"])

    # EXPECTED CODES
    # K applies from the first frame after the gain frame; a frame without READY counts as a mismatch.
    codes = {}
    gain_flags = {}
    ready_times = []
    ends = []
    mismatches = 0
    for index, start in enumerate(starts[:len(INPUTS)]):
        bits, end = frame(changes, start)
        ends.append(end)
        in_effect = word if start > gain_end - PERIOD / 4 else conversion.UNITY_GAIN
        expected = conversion.gain_corrected(conversion.signed_code(bits), calibration_code, in_effect)
        ready = all_ready[np.abs(all_ready - end) < PERIOD / 4]
        if len(ready) != 1:
            mismatches += 1
            continue
        levels = [spice.level_at(changes[node], ready[0] + PERIOD / 4) for node in CODE_NODES]
        codes[index] = conversion.code_from_bits(levels)
        gain_flags[index] = spice.level_at(changes["gain_ok"], ready[0] + PERIOD / 4)
        ready_times.append(ready[0])
        mismatches += int(codes[index] != expected)

    # a READY that ends no conversion frame, the offset or gain frame's for one, is a mismatch too
    stray = [ready for ready in all_ready[all_ready < ends[-1] + PERIOD / 4]
             if np.min(np.abs(np.array(ends) - ready)) >= PERIOD / 4]
    mismatches += len(stray)

    # FIGURES
    measured = {index: conversion.code_volts(code, vref) for index, code in codes.items()}
    applied = {index: INPUTS[index] for index in codes}
    results = {
        "conversions_ok": conversion.conversions_within(list(measured.values()), list(applied.values()),
                                                        TOLERANCE) if codes else 0,
        "decimator_mismatches": mismatches,
        "raw_offset_mv": 1e3 * conversion.code_volts(calibration_code, vref),
        "gain_difference": difference,
        "gain_word": word,
    }
    if len(all_ready):
        results["first_code_ms"] = 1e3 * all_ready[0]
    if 0 in codes:
        results["offset_mv"] = 1e3 * abs(measured[0])
    for index in codes:
        results[CODE_NAMES[index]] = codes[index]
        results[f"gain_ok_{index + 1}"] = gain_flags[index]
    if len(codes) == len(INPUTS):
        error = 1e3 * conversion.worst_error(list(measured.values()), list(applied.values()))
        results["transfer_error_mv"] = error
        results["gain_error_pct"] = gain_error(codes[1], codes[2], vref)
        # the same three codes, which the project's row holds to 2 mV
        results["transfer_error_calibrated_mv"] = error
    window = power_window(figures, ready_times)
    if window:
        results["power_uw"] = 1e6 * conversion.average_power(0, figures["frame_energy_j"], *window)
    return results


# MODEL REPLAY

def model_codes(environment, folder):
    """Calibrated codes of the model for this run's inputs, from blocks characterised at this corner.

    The transistor run is noiseless, so the replay leaves the model's noise out.
    """
    blocks = Path(folder) / "characterise"
    blocks.mkdir(exist_ok=True)
    parameters = characterise(environment, blocks)
    quiet = dict(parameters, noise_cycle=0.0, noise_frame=0.0)
    vvp = model.compile_model(blocks)
    return model.steps(vvp, quiet, INPUTS, calibration_input=CALIBRATION_INPUT, gain_input=GAIN_INPUT)


def _replay(environment, folder, results):
    # own process group, so that stopping the replay ends its ngspice runs too
    os.setpgrp()
    # the replay's figures are not the bench's, so nothing of it reaches standard output
    os.dup2(2, 1)
    sys.stdout = sys.stderr
    try:
        results.put(("codes", model_codes(environment, folder)))
    except BaseException:
        results.put(("error", traceback.format_exc()))


class Replay:
    """The model replay as a second process on its own folder, beside the transistor run.

    It needs only the corner and the netlist, so it starts with the transistor run and adds
    nothing to the wall time unless it outlasts it.
    """

    def __init__(self, environment, folder):
        context = multiprocessing.get_context("fork")
        self.results = context.Queue()
        self.process = context.Process(target=_replay, args=(environment, folder, self.results))
        self.process.start()

    def codes(self):
        """The replay's codes, waiting for it to end; a SimulationError when it failed or crashed."""
        while True:
            try:
                kind, value = self.results.get(timeout=5)
                break
            except queue.Empty:
                if not self.process.is_alive():
                    raise spice.SimulationError(
                        f"the model replay ended with {self.process.exitcode} and no answer")
        self.process.join()
        if kind != "codes":
            raise spice.SimulationError(f"the model replay failed:\n{value}")
        return value

    def stop(self):
        if self.process.is_alive():
            try:
                os.killpg(self.process.pid, signal.SIGTERM)
            except ProcessLookupError:
                pass
        self.process.join()


def model_error(model_codes, codes, vref):
    """Worst difference between the model's and the transistors' calibrated codes, in volts."""
    if len(model_codes) != len(codes) or not codes:
        raise spice.SimulationError("the model and the transistors converted different inputs")
    return max(abs(conversion.code_volts(a - b, vref)) for a, b in zip(model_codes, codes))


# PROGRESS

def report_progress(messages, corner, finished, interval=60):
    """Prints the simulated time that the logic wrapper last wrote to ngspice's standard error."""
    started = time.monotonic()
    while not finished.wait(interval):
        reached = "0"
        if messages.exists():
            lines = [line for line in messages.read_text(errors="replace").splitlines()
                     if line.startswith("ardelt: ")]
            if lines:
                reached = lines[-1].split()[1]
        minutes = (time.monotonic() - started) / 60
        print(f"adc {corner}: {reached} of {1e3 * STOP:.3f} ms simulated after {minutes:.0f} min",
              file=sys.stderr, flush=True)


def run_folder(environment):
    """The run's folder, with the logic's image and the kit's .spiceinit beside the deck."""
    folder = Path(environment["SIGNOFF_DIR"])
    vvp = ROOT / "build" / "ardelt_cosim.vvp"
    if not vvp.exists():
        raise spice.SimulationError(f"{vvp} is missing, run make first")
    shutil.copy(vvp, folder / vvp.name)
    spice.write_spiceinit(folder)
    return folder


def main():
    environment = spice.signoff_environment()
    folder = run_folder(environment)
    deck = write_deck(environment, folder)
    replay_folder = folder / "replay"
    replay_folder.mkdir(exist_ok=True)
    replay = Replay(environment, replay_folder)
    finished = threading.Event()
    reporter = threading.Thread(target=report_progress, daemon=True,
                                args=(folder / "adc.err", environment["SIGNOFF_CORNER"], finished))
    reporter.start()
    try:
        log = spice.run_ngspice(deck, folder, timeout=float(os.environ.get("ARDELT_TIMEOUT", 7080)))
        vref = float(os.environ.get("SIGNOFF_VREF", 0.5))
        results = measure(log, vref)
    except BaseException:
        replay.stop()
        raise
    finally:
        finished.set()
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)

    # A failed replay leaves model_error_mv unprinted, so only the model agreement row fails.
    transistors = [results[name] for name in CODE_NAMES if name in results]
    if len(transistors) != len(INPUTS):
        replay.stop()
        return
    try:
        codes = replay.codes()
        error = model_error(codes, transistors, vref)
    except spice.SimulationError as failure:
        print(f"adc: {failure}", file=sys.stderr, flush=True)
        print("model_replay_failed = 1", flush=True)
        return
    for name, code in zip(["model_code_zero", "model_code_plus", "model_code_minus"], codes):
        print(f"{name} = {code}")
    print(f"model_error_mv = {1e3 * error:.6g}")

if __name__ == "__main__":
    main()
