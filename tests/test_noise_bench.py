import importlib.util
from pathlib import Path

import pytest

from ardelt import spice

SPEC = importlib.util.spec_from_file_location(
    "noise_bench", Path(__file__).resolve().parent.parent / "benches" / "noise.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

SCHEMATIC = """.subckt ardelt_sc2 VIP VIN VREF XP XN FBP FBN
XCs1a RPP LSP cap_cmim w=5u l=5u
.ends ardelt_sc2
.subckt ardelt_sc1 VINP VINN VREF XP XN FBP FBN
XCs1a RPP LSP cap_cmim w=10u l=10u
XCs1b LSP RPP cap_cmim w=10u l=10u
XCi1a XP FBP cap_cmim w=10u l=20u
XCi2a XN FBN cap_cmim w=10u l=20u
.ends ardelt_sc1
"""

EXTRACTED = """.subckt ardelt_integ1 VINP VINN
X1 xnetwork_rpp xnetwork_lsp cap_cmim l=10u w=10u
X2 VSS VSS cap_cmim l=10u w=10u
X3 xp FBP cap_cmim l=30u w=10u
X4 xnetwork_rpn xnetwork_lsn cap_cmim l=10u w=10u
Cw1 xp VSS 1e-15
.ends
"""


def test_schematic_capacitors_both_orders():
    assert bench.net_capacitance(SCHEMATIC, "rpp", "lsp") == pytest.approx(300e-15)
    assert bench.net_capacitance(SCHEMATIC, "fbp", "xp") == pytest.approx(300e-15)


def test_extracted_capacitors():
    assert bench.net_capacitance(EXTRACTED, "rpp", "lsp") == pytest.approx(150e-15)
    assert bench.net_capacitance(EXTRACTED, "xp", "fbp") == pytest.approx(450e-15)


def test_missing_capacitor_fails():
    with pytest.raises(spice.SimulationError):
        bench.net_capacitance(EXTRACTED, "lrp", "rpp")


def test_missing_cell_fails():
    with pytest.raises(spice.SimulationError):
        bench.net_capacitance(".subckt other A\n.ends\n", "rpp", "lsp")
