import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ardelt import conversion, spice  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
CONVERSION_RATE = 1 / (129 * 7.8125e-6)
DIGITAL = ["xadc.bias_ok_digital", "xadc.cal_digital", "xadc.rst_digital", "ready", "xadc.gcal_digital", "gain_ok"]


# READERS

def read_table(path, columns):
    """A numeric table with a header line, or with none for ngspice's wrdata; every row complete."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if lines and not lines[0].lstrip()[0] in "+-.0123456789":
        lines = lines[1:]
    rows = [line.replace(",", " ").split() for line in lines]
    if not rows or any(len(row) != columns for row in rows):
        raise ValueError(f"{path} is not a table of {columns} columns")
    table = np.array(rows, dtype=float)
    if not np.isfinite(table).all():
        raise ValueError(f"{path} holds a value that is not a number")
    return table


def loop_gain(path):
    """Frequency, magnitude in dB and phase in degrees from the ota1 bench's wrdata file."""
    table = read_table(path, 4)
    if not np.allclose(table[:, 0], table[:, 2]):
        raise ValueError(f"{path}: magnitude and phase are on different frequencies")
    return table[:, 0], 20 * np.log10(table[:, 1]), table[:, 3]


def crossover(frequency, magnitude_db, phase):
    """Unity-gain frequency and phase margin at the first downward crossing of 0 dB."""
    below = np.flatnonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))
    if len(below) == 0:
        raise ValueError("the loop gain never falls through 0 dB")
    i = below[0]
    t = magnitude_db[i] / (magnitude_db[i] - magnitude_db[i + 1])
    unity = np.exp(np.log(frequency[i]) + t * np.log(frequency[i + 1] / frequency[i]))
    crossing = phase[i] + t * (phase[i + 1] - phase[i])
    # margin in (-180, 180], as the ota1 bench reports it
    return unity, 180 + crossing - 360 * np.floor((crossing + 360) / 360)


def power_up(log_text):
    """Digital levels of the power-up sequence from the adc log, and each READY as (time, code, GAIN_OK)."""
    changes = spice.parse_eprint(log_text, DIGITAL + [f"code_{bit}" for bit in range(conversion.CODE_BITS)])
    ready = spice.rising_edges(changes["ready"])
    if len(ready) == 0:
        raise ValueError("READY never rose in the run")
    conversions = []
    for time in ready:
        levels = [spice.level_at(changes[f"code_{bit}"], time + 1e-6) for bit in range(conversion.CODE_BITS)]
        conversions.append((time, conversion.code_from_bits(levels), spice.level_at(changes["gain_ok"], time + 1e-6)))
    return changes, conversions


def first_gain_corrected(conversions):
    """The first conversion that READY marked with GAIN_OK high, or None."""
    return next((entry for entry in conversions if entry[2]), None)


# PLOTS

def figure(size=(6.0, 3.4)):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(figsize=size)
    return plt, fig, axes


def plot_transfer(runs, out):
    plt, fig, axes = figure()
    for corner in CORNERS:
        table = read_table(runs / "model" / corner / "transfer.csv", 3)
        axes.plot(table[:, 0], 1e3 * table[:, 2], marker=".", label=corner)
    axes.axvspan(-0.4, 0.4, color="0.93", zorder=0)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("calibrated code less input (mV)")
    axes.set_title("Transfer error, model with each corner's block parameters")
    axes.grid(alpha=0.3)
    axes.legend()
    fig.tight_layout()
    fig.savefig(out / "transfer_error.png", dpi=110)
    plt.close(fig)


def plot_spectrum(runs, out, corner):
    table = read_table(runs / "model" / corner / "spectrum.csv", 2)
    plt, fig, axes = figure()
    power = table[:, 1]
    signal = power[129]
    record = 2 * (len(table) - 1)
    frequency = table[1:, 0] * CONVERSION_RATE / record
    axes.plot(frequency, 10 * np.log10(power[1:] / signal + 1e-30), linewidth=0.7)
    axes.set_xscale("log")
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (Hz), 992 conversions a second")
    axes.set_ylabel("power against the signal (dBc)")
    axes.set_title(f"0.4 V sine at bin 129 of 4096 conversions, model at {corner}")
    axes.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "spectrum.png", dpi=110)
    plt.close(fig)


def supply_ramp(deck_text):
    """Duration of the deck's supply ramp, from its PWL source."""
    match = re.search(r"^Vsupply\s+vdd\s+0\s+pwl\(0\s+0\s+([0-9.eE+-]+)\s", deck_text, re.MULTILINE)
    if not match:
        raise ValueError("the deck has no supply ramp")
    return float(match.group(1))


def supply_voltage(header_text):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", header_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError("the header sets no vdd")
    return float(match.group(1))


def plot_power_up(runs, out, run):
    folder = runs / "adc" / run
    changes, conversions = power_up((folder / "adc.log").read_text(errors="replace"))
    ramp = supply_ramp((folder / "adc.sp").read_text())
    vdd = supply_voltage((folder / "header.spice").read_text())
    corrected = first_gain_corrected(conversions)
    marked = [(conversions[0], "first code")]
    if corrected:
        marked.append((corrected, "first gain-corrected code"))
    end = (corrected or conversions[-1])[0] + 0.3e-3
    plt, fig, axes = figure((6.0, 4.4))
    axes.plot([0, 1e3 * ramp, 1e3 * end], [0, vdd, vdd], color="black")
    traces = [(1.5, "xadc.bias_ok_digital", "BIAS_OK"), (3.0, "xadc.cal_digital", "CAL"),
              (4.5, "xadc.rst_digital", "RST"), (6.0, "ready", "READY"), (7.5, "xadc.gcal_digital", "GCAL"),
              (9.0, "gain_ok", "GAIN_OK")]
    for offset, node, _ in traces:
        times, levels = changes[node]
        times = np.append(times, end)
        levels = np.append(levels, levels[-1])
        axes.step(1e3 * times, offset + 1.2 * levels, where="post")
    for (time, code, _), words in marked:
        axes.axvline(1e3 * time, color="0.5", linestyle="--")
        axes.annotate(f"{words} {code}\nat {1e3 * time:.3f} ms", (1e3 * time - 0.03, 10.6), ha="right", fontsize=7)
    axes.set_xlim(0, 1e3 * end)
    axes.set_ylim(-0.2, 11.8)
    axes.set_yticks([0.6] + [offset + 0.6 for offset, _, _ in traces],
                    [f"VDD ({vdd:g} V)"] + [label for _, _, label in traces], fontsize=7)
    axes.set_xlabel("time from the start of the supply ramp (ms)")
    target = "first gain-corrected code" if corrected else "last code, GAIN_OK low"
    axes.set_title(f"Power-up to the {target}, transistors ({run.replace('_', ' ')})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "power_up.png", dpi=110)
    plt.close(fig)


def plot_loop_gain(runs, out):
    plt, fig, axes = figure((6.0, 4.0))
    phase_axes = axes.twinx()
    for folder, label in [("tt_temp_-40", "tt, -40 °C"), ("tt_temp_27", "tt, 27 °C"), ("ff_temp_85", "ff, 85 °C")]:
        frequency, magnitude, phase = loop_gain(runs / "ota1" / folder / "loop_gain_ph2.txt")
        unity, margin = crossover(frequency, magnitude, phase)
        line, = axes.semilogx(frequency, magnitude, label=f"{label}: {unity / 1e6:.2f} MHz, {margin:.1f}°")
        phase_axes.semilogx(frequency, phase, color=line.get_color(), linestyle=":")
    axes.axhline(0, color="0.6", linewidth=0.6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("loop gain (dB), solid")
    phase_axes.set_ylabel("phase (degrees), dotted")
    axes.set_title("OTA1 differential loop gain in PH2, extracted first integrator")
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "ota1_loop_gain.png", dpi=110)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "ardelt" / "spec")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--spectrum-corner", default="ff")
    parser.add_argument("--power-up-run", default="tt_sample_1")
    arguments = parser.parse_args()
    plot_transfer(arguments.runs, arguments.out)
    plot_spectrum(arguments.runs, arguments.out, arguments.spectrum_corner)
    plot_power_up(arguments.runs, arguments.out, arguments.power_up_run)
    plot_loop_gain(arguments.runs, arguments.out)


if __name__ == "__main__":
    main()
