import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ardelt import noise, spice  # noqa: E402

PERIOD = 7.8125e-6
LOWEST = 0.1
MIM_DENSITY = 1.5e-15 / 1e-12      # F per m^2, the kit's cap_cmim

HELD_PHASE = """* INTEGRATING PHASE, HELD
Vph1 ph1 0 0
Vph1b ph1b 0 {{vdd}}
Vph2 ph2 0 {{vdd}}
Vph2b ph2b 0 0
Vrst rst 0 0
Vcal cal 0 0
Vd d 0 {{vdd}}
Vdb db 0 0
"""

DECK = """ardelt first integrator: output noise in the integrating phase
.include {header}
.include {netlist}

* SUPPLIES AND BIAS
VDD vdd 0 {{vdd}}
VREF vref 0 {{vref}}
Iib ib 0 200n

""" + HELD_PHASE + """
* INPUT
Vsrcp srcp 0 0.6 ac 1
Vsrcn srcn 0 0.6
Rsrcp srcp vinp 50k
Rsrcn srcn vinn 50k

* INTEGRATOR WITH ITS NEXT STAGE
Xdut vinp vinn vref outp outn outp outn ib cm cm ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b d db cal 0 0 rst vdd 0 ardelt_integ1
Xload outp outn vref vref vref vref vref ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b d db rst vdd 0 ardelt_sc2

* BENCH-ONLY DC PATHS
* Transconductors of 1 nS stand for 1 Gohm without its thermal noise.
Gsump outp xdut.xp outp xdut.xp 1n
Gsumn outn xdut.xn outn xdut.xn 1n
Gsensep outp cm outp cm 1n
Gsensen outn cm outn cm 1n

* RETAINED ERROR
* Output less summing node: the charge left on Ci when PH2 opens, as a voltage.
Beps eps 0 V = v(outp) - v(outn) - v(xdut.xp) + v(xdut.xn)

.noise v(eps) Vsrcp dec 20 {lowest} 1G 1

.control
run
setplot noise1
set filetype=ascii
write {spectrum}
.endc
.end
"""


def net_capacitance(netlist_text, first, second, subcircuits=("ardelt_integ1", "ardelt_sc1")):
    """Total cap_cmim between two nets of the first integrator, from the areas.

    Nets match on the last part of their names, so RPP in the schematic's ardelt_sc1 and
    xnetwork_rpp in the flat extracted ardelt_integ1 are the same net.
    """
    total = 0.0
    found = False
    for subcircuit in subcircuits:
        body = re.search(rf"^\.subckt\s+{subcircuit}\b(.*?)^\.ends", netlist_text,
                         re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not body:
            continue
        found = True
        for line in body.group(1).splitlines():
            fields = line.split()
            if len(fields) < 4 or fields[3].lower() != "cap_cmim":
                continue
            nets = {fields[1].lower().split("_")[-1], fields[2].lower().split("_")[-1]}
            if nets == {first.lower(), second.lower()}:
                sizes = dict(re.findall(r"(\w+)=([0-9.eE+-]+)u", line))
                total += float(sizes["w"]) * float(sizes["l"]) * 1e-12 * MIM_DENSITY
    if not found:
        raise spice.SimulationError("neither ardelt_integ1 nor ardelt_sc1 is in the netlist")
    if total == 0:
        raise spice.SimulationError(f"no cap_cmim between {first} and {second}")
    return total


def main():
    environment = spice.signoff_environment()
    folder = Path(environment["SIGNOFF_DIR"])
    spectrum = folder / "spectrum.raw"
    spice.write_spiceinit(folder)
    deck = folder / "noise.sp"
    deck.write_text(DECK.format(header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"],
                                root=ROOT, lowest=LOWEST, spectrum=spectrum))
    spice.run_ngspice(deck, folder, timeout=600)

    netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
    sampling = net_capacitance(netlist, "rpp", "lsp")          # Cs1, one side
    coefficient = sampling / net_capacitance(netlist, "xp", "fbp")
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    vectors = spice.parse_ascii_raw(spectrum.read_text())
    frequency = vectors["frequency"]
    # every device of the integrator: the extracted cell is flat, so the amplifier's own devices
    # can't be told from the switches by name, and the switches closed in PH2 add real noise
    density = noise.device_density(vectors, "xdut")
    weights = noise.conversion_weights()
    devices = noise.integrated_noise(frequency, density / coefficient ** 2, weights, PERIOD)
    sampled = noise.sampled_ktc(sampling, temperature, weights)

    print(f"devices_uv = {1e6 * np.sqrt(devices):.4g}")
    print(f"sampled_uv = {1e6 * np.sqrt(sampled):.4g}")
    print(f"input_uv = {1e6 * np.sqrt(devices + sampled):.4g}")


if __name__ == "__main__":
    main()
