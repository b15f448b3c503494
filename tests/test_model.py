import os
import subprocess
import time

import numpy as np
import pytest

from ardelt import conversion, loop, model


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def ideal_code(volts):
    bits, *_ = loop.modulate(volts / model.IDEAL["vref"])
    zero, *_ = loop.modulate(0.0)
    return conversion.signed_code(bits) - conversion.signed_code(zero)


def test_ideal_model_matches_the_ideal_loop(vvp):
    inputs = [0.1, -0.2371, 0.3999, -0.4123]
    codes = model.steps(vvp, model.IDEAL, inputs, calibration_input=0.4, gain_input=-0.4)
    assert codes == [ideal_code(value) for value in inputs]


def test_gain_frame_ignores_the_input(vvp):
    low = dict(model.IDEAL, a1_input=model.IDEAL["a1_input"] * 0.97)
    inputs = [0.2, 0.3, -0.3]
    assert model.steps(vvp, low, inputs, gain_input=0.4) == model.steps(vvp, low, inputs, gain_input=-0.4)


@pytest.mark.parametrize("gain", [0.96, 1.04])
def test_gain_frame_corrects_the_codes_after_it(vvp, gain):
    scaled = dict(model.IDEAL, a1_input=model.IDEAL["a1_input"] * gain)
    codes = model.steps(vvp, scaled, [0.3, 0.3, -0.3, 0.4])
    assert codes[0] == pytest.approx(gain * ideal_code(0.3), abs=3)
    for code, value in zip(codes[1:], [0.3, -0.3, 0.4]):
        assert code == pytest.approx(ideal_code(value), rel=2e-3)


def test_gain_outside_the_window_leaves_the_codes_offset_corrected(vvp):
    low = dict(model.IDEAL, a1_input=model.IDEAL["a1_input"] * 0.9)
    codes = model.steps(vvp, low, [0.3, 0.3])
    assert codes[1] == codes[0] == pytest.approx(0.9 * ideal_code(0.3), abs=3)
    with pytest.raises(model.ModelError, match="GAIN_OK"):
        model.corrected_steps(vvp, low, [0.3])


def test_corrected_steps_drop_the_conversion_before_the_gain_frame(vvp):
    high = dict(model.IDEAL, a1_input=model.IDEAL["a1_input"] * 1.04)
    inputs = [0.3, -0.1]
    codes = model.corrected_steps(vvp, high, inputs, calibration_input=0.4, gain_input=-0.4)
    assert codes == model.steps(vvp, high, [0.0] + inputs, calibration_input=0.4, gain_input=-0.4)[1:]
    assert codes[0] == pytest.approx(ideal_code(0.3), rel=2e-3)


def test_sine_starts_after_the_gain_frame_and_is_corrected(vvp):
    low = dict(model.IDEAL, a1_input=model.IDEAL["a1_input"] * 0.96)
    record, signal_bin = 64, 1
    codes = np.array(model.sine(vvp, low, 0.4, signal_bin, record))
    # a conversion's weights put its centre a third of the way into its frame
    phase = 2 * np.pi * signal_bin * (np.arange(record) + 1 / 3) / record
    sine_part = 2 * np.mean(codes * np.sin(phase))
    cosine_part = 2 * np.mean(codes * np.cos(phase))
    # the sine starts with the first conversion after the gain frame, so it has no cosine part
    assert sine_part == pytest.approx(0.4 / 0.5 * 4064, rel=2e-3)
    assert abs(cosine_part) < 0.01 * sine_part


def test_calibration_removes_an_offset(vvp):
    shifted = dict(model.IDEAL, offset1=5e-3, comparator_offset=-2e-3)
    codes = model.steps(vvp, shifted, [0.0, 0.2])
    assert abs(codes[0]) <= 1
    assert abs(codes[1] - ideal_code(0.2)) <= 2


def test_input_coefficient_sets_the_gain(vvp):
    low = dict(model.IDEAL, a1_input=model.IDEAL["a1_input"] * 0.9)
    code = model.steps(vvp, low, [0.3])[0]
    assert code == pytest.approx(0.9 * ideal_code(0.3), abs=3)


def test_leak_of_one_percent_costs_about_two_percent_of_gain(vvp):
    code = model.steps(vvp, dict(model.IDEAL, leak1=1e-2), [0.4])[0]
    assert 0.975 * ideal_code(0.4) < code < 0.988 * ideal_code(0.4)


def test_clipped_first_integrator_loses_large_inputs(vvp):
    code = model.steps(vvp, dict(model.IDEAL, limit1=0.25), [0.4])[0]
    assert code < 0.9 * ideal_code(0.4)


def test_noise_is_seeded(vvp):
    noisy = dict(model.IDEAL, noise_cycle=2e-3, noise_frame=1e-3)
    first = model.steps(vvp, noisy, [0.1] * 6, seed=3)
    again = model.steps(vvp, noisy, [0.1] * 6, seed=3)
    other = model.steps(vvp, noisy, [0.1] * 6, seed=4)
    assert first == again
    assert first != other
    assert np.std(first) > 0


def test_missing_parameter_raises(vvp):
    partial = {name: value for name, value in model.IDEAL.items() if name != "leak2"}
    with pytest.raises(model.ModelError):
        model.steps(vvp, partial, [0.1])


def test_parameter_that_is_not_a_number_raises(vvp):
    with pytest.raises(model.ModelError):
        model.steps(vvp, dict(model.IDEAL, a2_input=float("nan")), [0.1])


@pytest.mark.parametrize("text", [
    "code 0 12 0\ncode 2 13 1\n",
    "code 0 12 0\ncode 1 x 1\n",
    "code 0 12 0\ncode 1 13\n",
    "code 0 12 0\ncode 1 13 2\n",
    "code 0 12 0\n",
    "",
])
def test_garbled_or_short_output_raises(text):
    with pytest.raises(model.ModelError):
        model.parse_codes(text, 2)


def test_codes_in_order():
    assert model.parse_codes("start\ncode 0 -5 0\ncode 1 3249 1\n$finish\n", 2) == ([-5, 3249], [0, 1])


@pytest.mark.parametrize("gain_ok", [[0, 1, 1], [1, 1, 0], [1, 0, 1]])
def test_a_code_without_gain_ok_raises(gain_ok):
    with pytest.raises(model.ModelError, match="GAIN_OK"):
        model.require_gain_ok(gain_ok)


def test_codes_with_gain_ok_pass():
    model.require_gain_ok([1, 1, 1])


# REPLAY IN THE WHOLE-CONVERTER BENCH

def adc_bench():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "adc.py"
    spec = importlib.util.spec_from_file_location("adc_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_model_error_is_the_worst_code_difference_in_volts():
    adc = adc_bench()
    assert adc.model_error([0, 3220, -3220], [-1, 3218, -3222], 0.5) == pytest.approx(2 * 0.5 / 4064)
    assert adc.model_error([-1, 3218, -3222], [0, 3220, -3220], 0.5) == pytest.approx(2 * 0.5 / 4064)
    assert adc.model_error([0, 3208, -3222], [0, 3220, -3222], 0.5) == pytest.approx(12 * 0.5 / 4064)


@pytest.mark.parametrize("replay, codes", [([0, 1], [0, 1, 2]), ([], [])])
def test_model_error_needs_the_same_conversions(replay, codes):
    adc = adc_bench()
    with pytest.raises(adc.spice.SimulationError):
        adc.model_error(replay, codes, 0.5)


def test_replay_runs_beside_and_returns_its_codes(tmp_path):
    adc = adc_bench()
    adc.model_codes = lambda environment, folder: [-1, 3218, -3222]
    assert adc.Replay({}, tmp_path).codes() == [-1, 3218, -3222]


def test_replay_failure_is_a_simulation_error(tmp_path):
    adc = adc_bench()

    def fails(environment, folder):
        raise adc.spice.SimulationError("flip_bracket: decisions do not rise with the input")

    adc.model_codes = fails
    with pytest.raises(adc.spice.SimulationError, match="decisions do not rise"):
        adc.Replay({}, tmp_path).codes()


def test_replay_that_dies_is_a_simulation_error(tmp_path):
    adc = adc_bench()
    adc.model_codes = lambda environment, folder: os._exit(3)
    with pytest.raises(adc.spice.SimulationError, match="ended with 3"):
        adc.Replay({}, tmp_path).codes()


def test_stopped_replay_ends_its_children(tmp_path):
    adc = adc_bench()
    marker = tmp_path / "child.pid"

    def waits(environment, folder):
        child = subprocess.Popen(["sleep", "60"])
        marker.write_text(str(child.pid))
        child.wait()

    adc.model_codes = waits
    replay = adc.Replay({}, tmp_path)
    for _ in range(100):
        if marker.exists() and marker.read_text():
            break
        time.sleep(0.05)
    child = int(marker.read_text())
    replay.stop()
    for _ in range(100):
        try:
            os.kill(child, 0)
        except ProcessLookupError:
            break
        time.sleep(0.05)
    else:
        pytest.fail("the replay's child outlived stop()")


def test_run_folder_holds_the_logic_and_the_kit_settings(tmp_path):
    adc = adc_bench()
    assert adc.run_folder({"SIGNOFF_DIR": str(tmp_path)}) == tmp_path
    assert (tmp_path / "ardelt_cosim.vvp").stat().st_size > 0
    assert (tmp_path / ".spiceinit").exists()
