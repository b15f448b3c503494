import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import plots  # noqa: E402
from ardelt import spice  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


def single_pole_loop(path, gain_db=80.0, pole=100.0, extra_phase=-60.0):
    frequency = np.geomspace(10, 1e8, 141)
    magnitude = 10 ** (gain_db / 20) / np.abs(1 + 1j * frequency / pole)
    phase = -np.degrees(np.arctan(frequency / pole)) + extra_phase
    rows = np.column_stack([frequency, magnitude, frequency, phase])
    np.savetxt(path, rows)
    return path


def test_crossover_of_a_single_pole_loop(tmp_path):
    frequency, magnitude, phase = plots.loop_gain(single_pole_loop(tmp_path / "loop.txt"))
    unity, margin = plots.crossover(frequency, magnitude, phase)
    assert unity == pytest.approx(1e6, rel=0.01)
    assert margin == pytest.approx(30.0, abs=0.2)


def test_crossover_margin_wraps_a_whole_turn(tmp_path):
    frequency, magnitude, phase = plots.loop_gain(single_pole_loop(tmp_path / "loop.txt", extra_phase=300.0))
    assert plots.crossover(frequency, magnitude, phase)[1] == pytest.approx(30.0, abs=0.2)


def test_loop_that_never_crosses_raises(tmp_path):
    frequency, magnitude, phase = plots.loop_gain(single_pole_loop(tmp_path / "loop.txt", gain_db=-10))
    with pytest.raises(ValueError):
        plots.crossover(frequency, magnitude, phase)


def test_read_table_with_header(tmp_path):
    table = plots.read_table(write(tmp_path / "t.csv", "input_v,code,error_v\n-0.4,-3250,1e-4\n0.4,3249,-2e-4\n"), 3)
    assert table.shape == (2, 3)
    assert table[1, 1] == 3249


@pytest.mark.parametrize("text", ["", "a,b,c\n", "1,2,3\n4,5\n", "1,2,x\n", "1,2,nan\n"])
def test_garbled_tables_raise(tmp_path, text):
    with pytest.raises(ValueError):
        plots.read_table(write(tmp_path / "t.csv", text), 3)


def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.read_table(tmp_path / "none.csv", 3)


def test_loop_gain_needs_one_frequency_axis(tmp_path):
    write(tmp_path / "loop.txt", "10 100 10 -90\n20 50 21 -91\n")
    with pytest.raises(ValueError):
        plots.loop_gain(tmp_path / "loop.txt")


def eprint_log(ready_rows):
    """An eprint table of the power-up nodes from rows of (time, READY, code, GAIN_OK)."""
    nodes = plots.DIGITAL + [f"code_{bit}" for bit in range(16)]
    header = "\n".join(nodes)
    rows = []
    for time, ready, code, gain_ok in ready_rows:
        bits = [(code >> bit) & 1 for bit in range(16)]
        rows.append(f"{time:.9e}    1s    0s    0s    {ready}s    0s    {gain_ok}s    "
                    + "    ".join(f"{bit}s" for bit in bits))
    return "Time or Step\n" + header + "\n\n\n" + "\n".join(rows) + "\n\n"


FIVE_FRAMES = [(0.0, 0, 0, 0), (2.2e-3, 1, 2, 0), (2.21e-3, 0, 2, 0), (4.2e-3, 1, 3263, 1),
               (4.21e-3, 0, 3263, 1), (5.2e-3, 1, 65536 - 3255, 1)]


def test_power_up_reads_each_code_and_gain_ok():
    changes, conversions = plots.power_up(eprint_log(FIVE_FRAMES))
    assert [time for time, _, _ in conversions] == pytest.approx([2.2e-3, 4.2e-3, 5.2e-3])
    assert [(code, gain_ok) for _, code, gain_ok in conversions] == [(2, 0), (3263, 1), (-3255, 1)]
    assert plots.first_gain_corrected(conversions)[:2] == pytest.approx((4.2e-3, 3263))


def test_power_up_reads_a_negative_code():
    assert plots.power_up(eprint_log([(0.0, 0, 0, 0), (2.2e-3, 1, 65536 - 3222, 0)]))[1][0][1] == -3222


def test_no_gain_corrected_code_without_gain_ok():
    rows = [(time, ready, code, 0) for time, ready, code, _ in FIVE_FRAMES]
    assert plots.first_gain_corrected(plots.power_up(eprint_log(rows))[1]) is None


def test_power_up_without_ready_raises():
    with pytest.raises(ValueError):
        plots.power_up(eprint_log([(0.0, 0, 0, 0), (1e-3, 0, 5, 0)]))


def test_log_without_gain_ok_raises():
    text = eprint_log(FIVE_FRAMES).replace("gain_ok\n", "")
    with pytest.raises(spice.SimulationError):
        plots.power_up(text)


def test_power_up_plot_is_drawn(tmp_path):
    folder = tmp_path / "adc" / "tt_sample_1"
    folder.mkdir(parents=True)
    write(folder / "adc.log", eprint_log(FIVE_FRAMES))
    write(folder / "adc.sp", "Vsupply vdd 0 pwl(0 0 0.0001 {vdd})\n")
    write(folder / "header.spice", ".param vdd=1.2\n")
    plots.plot_power_up(tmp_path, tmp_path, "tt_sample_1")
    assert (tmp_path / "power_up.png").stat().st_size > 10000


def test_supply_ramp_from_the_deck():
    assert plots.supply_ramp("* deck\nVsupply vdd 0 pwl(0 0 0.0001 {vdd})\n") == pytest.approx(1e-4)


def test_deck_without_ramp_raises():
    with pytest.raises(ValueError):
        plots.supply_ramp("Vsupply vdd 0 1.2\n")


def test_supply_voltage_from_the_header():
    assert plots.supply_voltage(".lib x\n.param vdd=1.08\n.param vref=0.5\n") == pytest.approx(1.08)


def test_header_without_vdd_raises():
    with pytest.raises(ValueError):
        plots.supply_voltage(".param vref=0.5\n")
