import numpy as np
import pytest

from ardelt import spectrum

RECORD = 4096
BIN = 129


def sine(amplitude=1000.0, signal_bin=BIN, record=RECORD):
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(record) / record)


def test_sine_in_known_white_noise():
    noise = np.random.default_rng(5).normal(0, 1.0, RECORD)
    expected = 10 * np.log10(1000.0 ** 2 / 2 / np.var(noise))
    assert spectrum.sndr(sine() + noise, BIN) == pytest.approx(expected, abs=0.05)


def test_noise_twice_as_large_costs_six_db():
    noise = np.random.default_rng(6).normal(0, 1.0, RECORD)
    quiet = spectrum.sndr(sine() + noise, BIN)
    loud = spectrum.sndr(sine() + 2 * noise, BIN)
    assert quiet - loud == pytest.approx(6.02, abs=0.05)


def test_harmonic_counts_as_distortion():
    distorted = sine() + 10 * np.sin(2 * np.pi * 3 * BIN * np.arange(RECORD) / RECORD)
    assert spectrum.sndr(distorted, BIN) == pytest.approx(40.0, abs=0.01)


def test_wrong_bin_reads_far_below():
    noise = np.random.default_rng(7).normal(0, 1.0, RECORD)
    assert spectrum.sndr(sine() + noise, BIN + 1) < 0


def test_dc_offset_is_not_noise():
    noise = np.random.default_rng(8).normal(0, 1.0, RECORD)
    assert spectrum.sndr(sine() + noise + 500, BIN) == pytest.approx(spectrum.sndr(sine() + noise, BIN))


def test_power_spectrum_holds_the_sine_power():
    assert spectrum.power_spectrum(sine())[BIN] == pytest.approx(1000.0 ** 2 / 2)


@pytest.mark.parametrize("codes, signal_bin", [
    ([1.0, 2.0], 1),
    (np.full(64, np.nan), 3),
    (np.zeros((8, 8)), 3),
    (np.arange(64.0), 40),
    (np.arange(64.0), 0),
])
def test_bad_records_raise(codes, signal_bin):
    with pytest.raises(ValueError):
        spectrum.sndr(codes, signal_bin)


def test_noiseless_record_raises():
    with pytest.raises(ValueError):
        spectrum.sndr(np.zeros(64), 3)


def test_coherent_frequency_of_the_record():
    assert spectrum.coherent_frequency(BIN, RECORD, 129 * 7.8125e-6) == pytest.approx(31.25, rel=1e-9)
