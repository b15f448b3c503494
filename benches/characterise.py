import math
import os
import sys
import time
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import noise as noise_bench  # noqa: E402
from ardelt import noise, parameters, spice  # noqa: E402

PERIOD = 7.8125e-6
# x1 after the PH2 of a clock, held in the PH1 that follows and read before RST can clear it
SAMPLE = PERIOD + 1e-6
# inputs move in PH2 of the clock before, with the input switches open
INPUT_CHANGE = 6e-6
# D and DB move in PH1, with the DAC switches open
CONTROL_CHANGE = 2e-6
# RST rises in PH1 after the sample and falls in PH2, where it does nothing, since the reset
# switches close with RST and PH1
RESET_START = 2e-6
RESET_END = 6e-6
EDGE = 10e-9
SETTLE = 3
MAXSTEP = 20e-9
TIMEOUT = 600
# With MAXSTEP alone ngspice took 0.1 to 0.35 ns steps through the latch's regeneration, YP - YN
# changed sign from one step to the next, and decisions within 0.5 mV of the flip came out of
# order. A breakpoint every REGENERATION_STEP for REGENERATION after each STROBE edge holds the
# step there; 50 uV from the flip the latch took 4 ns to split at ss, and 100 ps steps moved the
# flip by one sweep step against 20 ps.
FIRST_STROBE = 7.837e-6
REGENERATION = 5e-9
REGENERATION_STEP = 50e-12

Case = namedtuple("Case", "input decision cycles")

# CASES
# Rails are a rising case, then a falling one.
FIRST_STEPS = [Case(0.4, 1, 2), Case(0.0, 1, 2), Case(0.0, 0, 2), Case(-0.4, 0, 2)]
FIRST_RAILS = [Case(0.8, 0, 5), Case(-0.8, 1, 5)]
SECOND_STEPS = [Case(0.3, 1, 2), Case(0.0, 1, 2), Case(0.0, 0, 2), Case(-0.3, 0, 2)]
SECOND_RAILS = [Case(0.8, 0, 5), Case(-0.8, 1, 5)]

COARSE = np.arange(-40e-3, 40.1e-3, 5e-3)
REFINED = 11
# An unresolved comparison keeps the previous D, so every sweep starts from D = 0 and rises.
PRESET = -0.1

# PHASES
# From the clock generator, driven as in the whole-converter bench. Pulse sources with their own
# edges and spacing gave a1_input/a1_reference 0.1 to 0.3 % under the whole converter's codes.
PHASES = """Vclock clock_source 0 pulse({{vdd}} 0 0 2n 2n {half} {period})
Rclock clock_source clock_drive 1k
Xclockdriver clk clock_drive vdd 0 sg13g2_inv_1
Xclocks clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe ckl vdd 0 ardelt_clkgen
""".format(period=PERIOD, half=PERIOD / 2 - 2e-9)

STEPS_DECK = """ardelt characterisation: one-cycle steps and rails of the {title}
.include {header}
.include {netlist}

* SUPPLIES AND BIAS
* the supply ramps, since the clock generator finds no operating point at full supply at ss
VDD vdd 0 pwl(0 0 0.5u {{vdd}})
VREF vref 0 {{vref}}
Iib ib 0 {bias}

* PHASES
{phases}
* CASES
* Each case is a reset clock and a few cycles with the input and D held.
Vrst rst 0 {reset}
Vd d 0 {decision}
Vdb db 0 {inverse}
Vdifference difference 0 {difference}
Bpositive positive_source 0 V = {common} + v(difference)/2
Bnegative negative_source 0 V = {common} - v(difference)/2
Rpositive positive_source {positive} {source}
Rnegative negative_source {negative} {source}

{circuit}
* BENCH-ONLY DC PATH
* 1 Gohm from each output to the sense node starts the switched-capacitor common-mode loop
* at its settled point; at the settled point no current flows in them.
Rsensep outp cm 1G
Rsensen outn cm 1G

* the whole-converter bench's settings through its supply ramp; at reltol 1e-4 the clock
* generator stopped the run with a time step too small at tt
.option method=gear reltol=1e-3 chgtol=1e-16
.tran 1n {stop} 0 {maxstep}

.control
save v(outp) v(outn)
run
let x = v(outp) - v(outn)
set filetype=ascii
write {raw} x
.endc
.end
"""

# MISMATCH DRAWS
# ngspice draws each device's mismatch in netlist order. In the whole converter the clock driver,
# the clock generator and the bias come before the first integrator, so here they stand before it
# too, unpowered where the deck has no use for them, and the first integrator and its load take
# the draws that they have in the adc bench. The second integrator and the comparator take other
# draws; their errors scale only the bounded residual of a conversion.
BIAS_DRAWS = "Xbiasdraws 0 0 0 0 0 ardelt_bias\n"
CLOCK_DRAWS = ("Xclockdriverdraws 0 0 0 0 sg13g2_inv_1\n"
               "Xclocksdraws 0 0 0 0 0 0 0 0 0 0 0 0 0 ardelt_clkgen\n")

FIRST_CIRCUIT = """* FIRST INTEGRATOR WITH ITS NEXT STAGE
Vcal cal 0 0
""" + BIAS_DRAWS + """Xdut vinp vinn vref outp outn outp outn ib cm cm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db d db cal 0 0 rst vdd 0 ardelt_integ1
Xload outp outn vref vref vref vref vref ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db d db rst vdd 0 ardelt_sc2
"""

SECOND_CIRCUIT = """* SECOND INTEGRATOR WITH THE COMPARATOR'S LOAD
* XP carries the VIP charge, so it is the inverting input
Xnetwork vip vin vref xp xn outp outn ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db d db rst vdd 0 ardelt_sc2
Xamplifier xn xp outp outn vref ib cm cm ph1 ph1b ph2 ph2b vdd 0 ardelt_ota2
Ccomparatorp outp 0 10f
Ccomparatorn outn 0 10f
"""

# The gain is the ratio of output to summing-node difference at 1 Hz, far below the amplifiers'
# first poles, with each loop closed at DC by 1 Gohm across Ci as in benches/ota1.sp.
GAIN_DECK = """ardelt characterisation: DC gain of each amplifier in its integrator
.include {header}
.include {netlist}

* SUPPLIES AND BIAS
VDD vdd 0 {{vdd}}
VREF vref 0 {{vref}}
Iib1 ib1 0 200n
Iib2 ib2 0 100n

""" + noise_bench.HELD_PHASE + """
* FIRST INTEGRATOR
""" + CLOCK_DRAWS + BIAS_DRAWS + """Vsourcep sourcep 0 0.6
Vsourcen sourcen 0 0.6
Rsourcep sourcep vinp 50k
Rsourcen sourcen vinn 50k
Xdut vinp vinn vref outp1 outn1 fbp1 fbn1 ib1 cm1 cm1 ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b d db cal 0 0 rst vdd 0 ardelt_integ1
Xload outp1 outn1 vref vref vref vref vref ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b d db rst vdd 0 ardelt_sc2
Vbreakp1 fbp1 outp1 dc 0 ac 0.5
Vbreakn1 fbn1 outn1 dc 0 ac -0.5
Rsump1 fbp1 xdut.xp 1G
Rsumn1 fbn1 xdut.xn 1G
Rsensep1 outp1 cm1 1G
Rsensen1 outn1 cm1 1G

* SECOND INTEGRATOR
Vsource2 source2 0 {{vref}}
Rsourcep2 source2 vip 5k
Rsourcen2 source2 vin 5k
Xnetwork vip vin vref xp2 xn2 fbp2 fbn2 ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b d db rst vdd 0 ardelt_sc2
Xamplifier xn2 xp2 outp2 outn2 vref ib2 cm2 cm2 ph1 ph1b ph2 ph2b vdd 0 ardelt_ota2
Ccomparatorp outp2 0 10f
Ccomparatorn outn2 0 10f
Vbreakp2 fbp2 outp2 dc 0 ac 0.5
Vbreakn2 fbn2 outn2 dc 0 ac -0.5
Rsump2 fbp2 xp2 1G
Rsumn2 fbn2 xn2 1G
Rsensep2 outp2 cm2 1G
Rsensen2 outn2 cm2 1G

.control
op
ac lin 1 1 1
let first = mag((v(outp1) - v(outn1))/(v(xdut.xn) - v(xdut.xp)))
let second = mag((v(outp2) - v(outn2))/(v(xn2) - v(xp2)))
let gain1 = db(first)
let gain2 = db(second)
echo "gain1_db = $&gain1"
echo "gain2_db = $&gain2"
.endc
.end
"""

COMPARATOR_DECK = """ardelt characterisation: strobed decisions of the comparator
.include {header}
.include {netlist}

* SUPPLIES
* ramped, as in benches/comp.sp, since at ss the operating point at full supply fails
VDD vdd 0 pwl(0 0 0.5u {{vdd}})
VREF vref 0 {{vref}}

* STROBE AND RESET
* STROBE follows PH1D from the second clock; RST holds D = 1 through the first.
Vstrobe strobe 0 pulse(0 {{vdd}} {first_strobe} 1n 1n 3.8555u {period})
Vrst rst 0 pwl(0 {{vdd}} {reset_end} {{vdd}} {reset_fall} 0)

* INPUT
* one level a clock, set in PH2 before its strobe, around VREF through the second amplifier's
* output resistance
Vdifference difference 0 {difference}
Bpositive positive_source 0 V = v(vref) + v(difference)/2
Bnegative negative_source 0 V = v(vref) - v(difference)/2
Rpositive positive_source inp 10k
Rnegative negative_source inn 10k

* STEP CONTROL
* corners of this source are breakpoints, so they bound the step through each regeneration
Vbreakpoints breakpoints 0 {breakpoints}
Rbreakpoints breakpoints 0 1k

* DEVICE UNDER TEST
Xdut inp inn strobe rst d db vdd 0 ardelt_comp

.option method=gear reltol=1e-4
.tran 1n {stop} 0 {maxstep}

.control
save v(d) v(vdd)
run
set filetype=ascii
write {raw} v(d) v(vdd)
.endc
.end
"""


# SCHEDULES

def pwl(levels, changes):
    """A PWL source that holds levels[0] from zero and moves to levels[i] at changes[i - 1]."""
    points = [f"0 {levels[0]}"]
    for time, before, after in zip(changes, levels, levels[1:]):
        points.append(f"{time:.10g} {before} {time + EDGE:.10g} {after}")
    return "pwl(" + " ".join(points) + ")"


def strobe_breakpoints(strobes):
    """A PWL source with a corner every REGENERATION_STEP through REGENERATION after each strobe edge."""
    count = int(round(REGENERATION / REGENERATION_STEP))
    lines = []
    for strobe in range(strobes):
        start = FIRST_STROBE + strobe * PERIOD
        corners = [f"{start + step * REGENERATION_STEP:.10g} {step % 2}" for step in range(count + 1)]
        lines += ["+ " + " ".join(corners[first:first + 10]) for first in range(0, len(corners), 10)]
    return "pwl(0 0\n" + "\n".join(lines) + ")"


def reset_clocks(cases, settle=SETTLE):
    """The reset clock of each case; the settling clocks before the first are held in reset."""
    starts = []
    clock = settle
    for case in cases:
        starts.append(clock)
        clock += 1 + case.cycles
    return starts, clock


def sample_times(case, start):
    return (start + np.arange(case.cycles + 1)) * PERIOD + SAMPLE


def step_sources(cases, starts):
    high = "{vdd}"
    difference = pwl([case.input for case in cases],
                     [(start - 1) * PERIOD + INPUT_CHANGE for start in starts[1:]])
    changes = [start * PERIOD + CONTROL_CHANGE for start in starts[1:]]
    decision = pwl([high if case.decision else 0 for case in cases], changes)
    inverse = pwl([0 if case.decision else high for case in cases], changes)

    levels = [high, 0]
    times = [starts[0] * PERIOD + RESET_END]
    for start in starts[1:]:
        levels += [high, 0]
        times += [start * PERIOD + RESET_START, start * PERIOD + RESET_END]
    reset = pwl(levels, times)
    return {"difference": difference, "decision": decision, "inverse": inverse, "reset": reset}


# RUNS

def named(folder, name, suffix):
    """Files of this bench carry its name, since the bench that calls it shares the folder."""
    return Path(folder) / f"characterise_{name}{suffix}"


def run_deck(name, text, folder):
    deck = named(folder, name, ".sp")
    deck.write_text(text)
    started = time.monotonic()
    log = spice.run_ngspice(deck, folder, timeout=TIMEOUT)
    print(f"{name}: {time.monotonic() - started:.1f} s", file=sys.stderr)
    return log


def read_raw(path):
    if not Path(path).exists():
        raise spice.SimulationError(f"{path} was not written")
    return spice.parse_ascii_raw(Path(path).read_text())


def sampled(vectors, name, times):
    points = vectors["time"]
    values = vectors[name]
    if times.max() > points[-1] or not np.isfinite(values).all():
        raise spice.SimulationError(f"{name} does not cover the samples or is not finite")
    return np.interp(times, points, values)


def extraction(function, *arguments):
    try:
        return function(*arguments)
    except ValueError as error:
        raise spice.SimulationError(f"{function.__name__}: {error}")


def integrator(name, title, circuit, bias, source, common, nodes, steps, rails, environment, folder):
    """Per-cycle coefficients, offset and rail of one integrator from a run of its cases."""
    cases = steps + rails
    starts, clocks = reset_clocks(cases)
    raw = named(folder, name, ".raw")
    text = STEPS_DECK.format(
        title=title, header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"],
        bias=bias, phases=PHASES, common=common, positive=nodes[0], negative=nodes[1], source=source,
        circuit=circuit, stop=(clocks + 1) * PERIOD, maxstep=MAXSTEP, raw=raw,
        **step_sources(cases, starts))
    run_deck(name, text, folder)
    vectors = read_raw(raw)
    runs = [sampled(vectors, "x", sample_times(case, start)) for case, start in zip(cases, starts)]

    measured = [extraction(parameters.cycle_step, run) for run in runs[:len(steps)]]
    for case, step in zip(steps, measured):
        print(f"{name}: u = {case.input:+.3f} V, d = {case.decision}, step = {1e3 * step:+.4f} mV",
              file=sys.stderr)
    solved = extraction(parameters.solve_cases, [case.input for case in steps],
                        [case.decision for case in steps], measured, vref(environment))
    rising, falling = runs[len(steps):]
    solved["limit"] = extraction(parameters.saturation_limit, rising, falling)
    return solved


def gains(environment, folder):
    text = GAIN_DECK.format(header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"])
    figures = spice.parse_figures(run_deck("gain", text, folder))
    return [finite(figures, name) for name in ("gain1_db", "gain2_db")]


def decisions(name, inputs, environment, folder):
    """D after each strobe, one input level a clock from the second clock on, after a preset to 0."""
    raw = named(folder, name, ".raw")
    inputs = [PRESET] + list(inputs)
    changes = [clock * PERIOD + INPUT_CHANGE for clock in range(1, len(inputs))]
    text = COMPARATOR_DECK.format(
        header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"], period=PERIOD,
        first_strobe=FIRST_STROBE, reset_end=RESET_END, reset_fall=RESET_END + EDGE,
        difference=pwl(list(inputs), changes), breakpoints=strobe_breakpoints(len(inputs)),
        stop=(len(inputs) + 1) * PERIOD, maxstep=MAXSTEP, raw=raw)
    run_deck(name, text, folder)
    vectors = read_raw(raw)
    # the latch holds through PH2, so D is read late in the strobe
    times = (1 + np.arange(len(inputs))) * PERIOD + 3.8e-6
    level = sampled(vectors, "v(d)", times) / sampled(vectors, "v(vdd)", times)
    if np.any((level > 0.1) & (level < 0.9)):
        raise spice.SimulationError(f"{name}: D is between the rails when it is read")
    if level[0] > 0.5:
        raise spice.SimulationError(f"{name}: the preset left D at 1")
    return (level[1:] > 0.5).astype(int)


def comparator_flip(environment, folder):
    """Input at which D flips and the width of any band of disordered decisions around it,
    from a coarse sweep and two finer ones across its bracket."""
    inputs = COARSE
    for sweep in range(3):
        found = decisions(f"comparator{sweep + 1}", inputs, environment, folder)
        below, above = extraction(parameters.flip_bracket, inputs, found)
        if sweep < 2:
            inputs = np.linspace(below, above, REFINED)
    flip, band = extraction(parameters.flip_band, inputs, found)
    print(f"comparator: flip = {1e3 * flip:+.4f} mV, band = {1e3 * band:.4f} mV", file=sys.stderr)
    return flip, band


def device_noise(environment, folder, coefficient):
    """Input-referred device noise of a conversion, from the deck and functions of benches/noise.py."""
    spectrum = named(folder, "spectrum", ".raw")
    text = noise_bench.DECK.format(header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"],
                                   root=ROOT, lowest=noise_bench.LOWEST, spectrum=spectrum)
    run_deck("noise", text, folder)
    vectors = read_raw(spectrum)
    try:
        density = noise.device_density(vectors, "xdut")
        variance = noise.integrated_noise(vectors["frequency"], density / coefficient ** 2,
                                          noise.conversion_weights(), noise_bench.PERIOD)
    except ValueError as error:
        raise spice.SimulationError(f"device noise: {error}")
    return math.sqrt(variance)


# SETTINGS

def setting(environment, name, default=None):
    value = environment.get(name, os.environ.get(name, default))
    if value is None:
        raise spice.SimulationError(f"{name} is not set")
    return float(value)


def vref(environment):
    return setting(environment, "SIGNOFF_VREF", 0.5)


def finite(figures, name):
    value = figures.get(name)
    if value is None or not math.isfinite(value):
        raise spice.SimulationError(f"{name} is missing or not finite")
    return value


def capacitors(netlist, subcircuits):
    def between(first, second):
        return noise_bench.net_capacitance(netlist, first, second, subcircuits)
    return {"sampling": between("rpp", "lsp"), "reference": between("rpp", "lrp"),
            "integrating": between("xp", "fbp")}


# CHARACTERISATION

def characterise(environment, folder):
    folder = Path(folder)
    spice.write_spiceinit(folder)
    netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
    first_capacitors = capacitors(netlist, ("ardelt_integ1", "ardelt_sc1"))
    second_capacitors = capacitors(netlist, ("ardelt_sc2",))
    temperature = setting(environment, "SIGNOFF_TEMP") + 273.15

    first = integrator("integrator1", "first integrator", FIRST_CIRCUIT, "200n", "50k", "0.6",
                       ("vinp", "vinn"), FIRST_STEPS, FIRST_RAILS, environment, folder)
    second = integrator("integrator2", "second integrator", SECOND_CIRCUIT, "100n", "5k", "v(vref)",
                        ("vip", "vin"), SECOND_STEPS, SECOND_RAILS, environment, folder)
    gain1, gain2 = gains(environment, folder)
    flip, band = comparator_flip(environment, folder)
    coefficient = first_capacitors["sampling"] / first_capacitors["integrating"]
    frame = device_noise(environment, folder, coefficient)

    def leak(gain, capacitance):
        recharged = capacitance["sampling"] + capacitance["reference"]
        return extraction(parameters.leak, gain, recharged, capacitance["integrating"])

    results = {
        "vref": vref(environment),
        "a1_input": first["a_input"],
        "a1_reference": first["a_reference"],
        "a2_input": second["a_input"],
        "a2_reference": second["a_reference"],
        "a1_input_capacitors": first_capacitors["sampling"] / first_capacitors["integrating"],
        "a1_reference_capacitors": first_capacitors["reference"] / first_capacitors["integrating"],
        "a2_input_capacitors": second_capacitors["sampling"] / second_capacitors["integrating"],
        "a2_reference_capacitors": second_capacitors["reference"] / second_capacitors["integrating"],
        "leak1": leak(gain1, first_capacitors),
        "leak2": leak(gain2, second_capacitors),
        "gain1_db": gain1,
        "gain2_db": gain2,
        "offset1": first["offset"],
        "offset2": second["offset"],
        "limit1": first["limit"],
        "limit2": second["limit"],
        # D = 1 once the input passes the flip, and the model decides on x2 + comparator_offset > 0
        "comparator_offset": -flip,
        "comparator_band": band,
        "noise_cycle": math.sqrt(8 * noise.BOLTZMANN * temperature / first_capacitors["sampling"]),
        "noise_frame": frame,
    }
    for name, value in results.items():
        if not math.isfinite(value):
            raise spice.SimulationError(f"{name} is not finite")
    return results


def main():
    environment = dict(os.environ, **spice.signoff_environment())
    results = characterise(environment, environment["SIGNOFF_DIR"])
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
