import sys
from itertools import groupby
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import adc  # noqa: E402
from ardelt import conversion, spice  # noqa: E402

PERIOD = adc.PERIOD
NODES = adc.LOGIC_NODES + adc.CODE_NODES
OFFSET_START = 24
VREF = 0.5

# A clean run: q_cal = 25, q_gain - q_cal = 2090, so K = round(2048 * 65536 / 2090) = 64219.
# The conversions have q - q_cal = 2 (before the gain frame), 3330 and -3322, so the codes are
# 2, round(3330 * 64219 / 65536) = 3263 and round(-3322 * 64219 / 65536) = -3255.
CLEAN = [("offset", 25, None, 0), ("conversion", 27, 2, 0), ("gain", 2115, None, 0),
         ("conversion", 3355, 3263, 1), ("conversion", -3297, -3255, 1)]


# SYNTHETIC RUNS

def decisions(q):
    """128 decisions whose signed code is q, taken greedily from the heaviest weight."""
    remaining = q + conversion.MIDSCALE
    bits = []
    for weight in range(conversion.CYCLES + 1, 1, -1):
        take = remaining >= weight and remaining - weight != 1
        bits.append(int(take))
        remaining -= weight * take
    assert remaining == 0 and conversion.signed_code(bits) == q
    return bits


def run_log(frames, stop=None, figures=""):
    """An eprint log of the logic's nodes for frames laid end to end from clock OFFSET_START.

    Each frame is (kind, q, code, gain_ok); a code of None raises no READY. The run ends four clocks
    after the last frame, or at clock stop. RST is high from the start, as reset holds it.
    """
    events = [(2, "xadc.bias_ok_digital", 1), (OFFSET_START + 1, "xadc.rst_digital", 0)]
    for number, (kind, q, code, gain_ok) in enumerate(frames):
        start = OFFSET_START + number * (conversion.CYCLES + 1)
        end = start + conversion.CYCLES + 1
        flag = {"offset": "xadc.cal_digital", "gain": "xadc.gcal_digital"}.get(kind)
        if flag:
            events += [(start, flag, 1), (end, flag, 0)]
        if kind == "gain":
            events += [(start + cycle, "xadc.gsel_digital", 1 - cycle % 2) for cycle in range(conversion.CYCLES)]
        # decision k is sampled at the edge that ends cycle k, and D moves half a clock before it
        events += [(start + cycle + 0.5, "xadc.d_digital", bit) for cycle, bit in enumerate(decisions(q))]
        events += [(end, "xadc.rst_digital", 1), (end + 1, "xadc.rst_digital", 0)]
        if code is not None:
            events += [(end, "ready", 1), (end + 1, "ready", 0), (end, "gain_ok", gain_ok)]
            events += [(end, node, (code >> bit) & 1) for bit, node in enumerate(adc.CODE_NODES)]
    last = stop if stop is not None else OFFSET_START + len(frames) * (conversion.CYCLES + 1) + 4
    events += [(edge, "xadc.ckl_digital", 1) for edge in range(1, last + 1)]
    events += [(edge + 0.5, "xadc.ckl_digital", 0) for edge in range(1, last)]

    state = dict.fromkeys(NODES, 0)
    state["xadc.rst_digital"] = 1
    rows = [f"{0.0:.9e}    " + "    ".join(f"{state[node]}s" for node in NODES)]
    events = sorted(event for event in events if event[0] <= last)
    for clock, changes in groupby(events, key=lambda event: event[0]):
        for _, node, level in changes:
            state[node] = level
        rows.append(f"{clock * PERIOD:.9e}    " + "    ".join(f"{state[node]}s" for node in NODES))
    return (figures + "\n**** Results Data ****\n\nTime or Step\n" + "\n".join(NODES) + "\n\n\n"
            + "\n".join(rows) + "\n\n\n**** Messages ****\n")


def ready_at(frame):
    """Time of the READY that ends frame number frame of run_log."""
    return (OFFSET_START + (frame + 1) * (conversion.CYCLES + 1)) * PERIOD


def power_figures(second, third, energy=3.8e-9):
    return f"ready2_s = {second:.9e}\nready3_s = {third:.9e}\nframe_energy_j = {energy:g}\n"


# CLEAN RUN

def test_clean_run_codes_and_word():
    results = adc.measure(run_log(CLEAN), VREF)
    assert results["decimator_mismatches"] == 0
    assert results["gain_difference"] == 2090
    assert results["gain_word"] == 64219
    assert (results["code_zero"], results["code_plus"], results["code_minus"]) == (2, 3263, -3255)
    assert (results["gain_ok_1"], results["gain_ok_2"], results["gain_ok_3"]) == (0, 1, 1)
    assert results["conversions_ok"] == 3


def test_clean_run_figures():
    results = adc.measure(run_log(CLEAN), VREF)
    # 25 * 0.5 / 4064 = 3.076 mV
    assert results["raw_offset_mv"] == pytest.approx(3.0758, abs=1e-4)
    # 2 * 0.5 / 4064 = 0.2461 mV
    assert results["offset_mv"] == pytest.approx(0.24606, abs=1e-5)
    # (3263 + 3255) * 0.5 / 4064 / 0.8 = 6518 / 6502.4
    assert results["gain_error_pct"] == pytest.approx(0.239911, abs=1e-5)
    # worst is +0.4 V: 3263 * 0.5 / 4064 = 0.401452 V
    assert results["transfer_error_mv"] == pytest.approx(1.45177, abs=1e-4)
    assert results["transfer_error_calibrated_mv"] == pytest.approx(1.45177, abs=1e-4)
    # READY of the first conversion, 24 + 2 * 129 clocks
    assert results["first_code_ms"] == pytest.approx(282 * 7.8125e-3)
    assert "power_uw" not in results


def test_power_over_the_last_conversion_frame():
    log = run_log(CLEAN, figures=power_figures(ready_at(3) + 5e-10, ready_at(4) + 5e-10))
    # 3.8 nJ over 129 clocks of 7.8125 us
    assert adc.measure(log, VREF)["power_uw"] == pytest.approx(3.7705, abs=1e-4)


@pytest.mark.parametrize("second, third", [(ready_at(1), ready_at(3)), (ready_at(3), ready_at(2))])
def test_power_window_off_the_last_conversion_is_left_out(second, third):
    log = run_log(CLEAN, figures=power_figures(second, third))
    assert "power_uw" not in adc.measure(log, VREF)


def test_power_with_a_failed_energy_measure_is_left_out():
    log = run_log(CLEAN, figures=power_figures(ready_at(3), ready_at(4), energy=-1))
    assert "power_uw" not in adc.measure(log, VREF)


def test_rejected_word_leaves_codes_offset_corrected():
    # q_gain - q_cal = 1900 is outside 2048 +- 128, so K stays 65536 and GAIN_OK low
    frames = [("offset", 25, None, 0), ("conversion", 27, 2, 0), ("gain", 1925, None, 0),
              ("conversion", 3355, 3330, 0), ("conversion", -3297, -3322, 0)]
    results = adc.measure(run_log(frames), VREF)
    assert results["decimator_mismatches"] == 0
    assert (results["gain_word"], results["gain_ok_2"]) == (65536, 0)
    # (3330 + 3322) / 6502.4 - 1
    assert results["gain_error_pct"] == pytest.approx(2.30069, abs=1e-4)


# MISMATCHES

def test_wrong_code_bit_is_a_mismatch():
    frames = list(CLEAN)
    frames[3] = ("conversion", 3355, 3263 ^ 1, 1)
    assert adc.measure(run_log(frames), VREF)["decimator_mismatches"] == 1


def test_word_never_applied_is_two_mismatches():
    frames = list(CLEAN)
    frames[3] = ("conversion", 3355, 3330, 1)
    frames[4] = ("conversion", -3297, -3322, 1)
    assert adc.measure(run_log(frames), VREF)["decimator_mismatches"] == 2


def test_word_applied_before_the_gain_frame_is_a_mismatch():
    # q - q_cal = 100 reads 100 before the gain frame and round(100 * 64219 / 65536) = 98 after it
    frames = list(CLEAN)
    frames[1] = ("conversion", 125, 100, 0)
    assert adc.measure(run_log(frames), VREF)["decimator_mismatches"] == 0
    frames[1] = ("conversion", 125, 98, 0)
    assert adc.measure(run_log(frames), VREF)["decimator_mismatches"] == 1


def test_ready_at_the_end_of_the_gain_frame_is_a_mismatch():
    frames = list(CLEAN)
    frames[2] = ("gain", 2115, 2090, 0)
    assert adc.measure(run_log(frames), VREF)["decimator_mismatches"] == 1


def test_conversion_without_ready_is_a_mismatch_and_no_code():
    frames = list(CLEAN)
    frames[4] = ("conversion", -3297, None, 1)
    results = adc.measure(run_log(frames), VREF)
    assert results["decimator_mismatches"] == 1
    assert results["conversions_ok"] == 2
    assert "code_minus" not in results and "transfer_error_mv" not in results
    assert "gain_error_pct" not in results and "transfer_error_calibrated_mv" not in results


# GAIN ERROR SIGN

def test_gain_error_sign():
    assert adc.gain_error(3263, -3255, VREF) == pytest.approx(0.239911, abs=1e-5)
    # (3240 + 3240) / 6502.4 - 1
    assert adc.gain_error(3240, -3240, VREF) == pytest.approx(-0.344488, abs=1e-5)


def test_swapped_codes_flip_the_gain_error():
    frames = list(CLEAN)
    frames[3], frames[4] = ("conversion", -3297, -3255, 1), ("conversion", 3355, 3263, 1)
    results = adc.measure(run_log(frames), VREF)
    assert results["decimator_mismatches"] == 0
    # (-3255 - 3263) / 6502.4 - 1
    assert results["gain_error_pct"] == pytest.approx(-200.239911, abs=1e-5)
    assert results["conversions_ok"] == 1


# RUNS THAT CAN'T BE MEASURED

def test_missing_gain_frame_fails():
    frames = [("offset", 25, None, 0), ("conversion", 27, 2, 0), ("conversion", 3355, 3330, 0),
              ("conversion", -3297, -3322, 0), ("conversion", 27, 2, 0)]
    with pytest.raises(spice.SimulationError, match="gain frame started 0 times"):
        adc.measure(run_log(frames), VREF)


def test_gain_frame_twice_fails():
    frames = CLEAN[:3] + [("conversion", 3355, 3263, 1), ("gain", 2115, None, 1)] + CLEAN[4:]
    with pytest.raises(spice.SimulationError, match="gain frame started 2 times"):
        adc.measure(run_log(frames), VREF)


def test_missing_offset_frame_fails():
    frames = [("conversion", 25, 25, 0)] + CLEAN[1:]
    with pytest.raises(spice.SimulationError, match="offset frame started 0 times"):
        adc.measure(run_log(frames), VREF)


def test_offset_frame_twice_fails():
    frames = CLEAN[:2] + [("offset", 25, None, 0)] + CLEAN[2:]
    with pytest.raises(spice.SimulationError, match="offset frame started 2 times"):
        adc.measure(run_log(frames), VREF)


@pytest.mark.parametrize("clock", [OFFSET_START + 2 * 129 + 60, OFFSET_START + 3 * 129 - 1])
def test_run_ending_inside_the_gain_frame_fails(clock):
    with pytest.raises(spice.SimulationError, match="ends inside"):
        adc.measure(run_log(CLEAN, stop=clock), VREF)


def test_run_ending_before_the_last_ready_fails():
    with pytest.raises(spice.SimulationError, match="ends inside"):
        adc.measure(run_log(CLEAN, stop=OFFSET_START + 5 * 129 - 1), VREF)


def test_run_without_the_third_conversion_fails():
    with pytest.raises(spice.SimulationError, match="2 conversion frames"):
        adc.measure(run_log(CLEAN[:4], stop=OFFSET_START + 4 * 129 - 3), VREF)


def test_unknown_gain_ok_fails():
    log = run_log(CLEAN)
    rows = log.splitlines()
    index = next(i for i, row in enumerate(rows) if row.startswith(f"{ready_at(3):.9e}"))
    fields = rows[index].split()
    fields[1 + NODES.index("gain_ok")] = "Us"
    rows[index] = "    ".join(fields)
    with pytest.raises(spice.SimulationError):
        adc.measure("\n".join(rows), VREF)
