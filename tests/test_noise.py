import numpy as np
import pytest

from ardelt import noise

PERIOD = 7.8125e-6


def test_weights():
    weights = noise.conversion_weights()
    assert weights.sum() == pytest.approx(1)
    assert weights[0] > weights[-2] > weights[-1] == 0
    assert np.sum(weights ** 2) == pytest.approx(4 / (3 * 128), rel=0.02)


def test_white_noise_counts_with_sum_of_squares():
    weights = noise.conversion_weights()
    frequency = np.geomspace(1, 10e6, 300)
    density = np.full_like(frequency, 1e-14)
    variance = noise.integrated_noise(frequency, density, weights, PERIOD)
    assert variance == pytest.approx(1e-14 * 10e6 * np.sum(weights ** 2), rel=0.02)


def test_slow_noise_counts_with_sum():
    weights = noise.conversion_weights()
    frequency = np.geomspace(0.1, 10e6, 400)
    density = np.where(frequency < 2, 1e-10, 1e-30)
    variance = noise.integrated_noise(frequency, density, weights, PERIOD)
    assert variance == pytest.approx(1e-10 * 1.9 * np.sum(weights) ** 2, rel=0.05)


def test_response_is_one_at_zero_and_falls():
    weights = noise.conversion_weights()
    power = noise.response_power([1e-3, 500, 5e3], weights, PERIOD)
    assert power[0] == pytest.approx(1, rel=1e-6)
    assert power[0] > power[1] > power[2]


@pytest.mark.parametrize("frequency, density", [
    ([1, 2, 3], [1e-12, 1e-12]),
    ([3, 2, 1], [1e-12, 1e-12, 1e-12]),
    ([1, 2, 3], [1e-12, np.nan, 1e-12]),
    ([1, 2, 3], [1e-12, -1e-12, 1e-12]),
])
def test_bad_spectrum_fails(frequency, density):
    with pytest.raises(ValueError):
        noise.integrated_noise(frequency, density, noise.conversion_weights(), PERIOD)


def test_sampled_ktc():
    weights = noise.conversion_weights()
    variance = noise.sampled_ktc(250e-15, 300, weights)
    assert np.sqrt(variance) == pytest.approx(np.sqrt(8 * 1.380649e-23 * 300 / 250e-15) * 0.1021, rel=0.01)
    with pytest.raises(ValueError):
        noise.sampled_ktc(0, 300, weights)


def test_device_density_keeps_channel_noise_only():
    vectors = {
        "frequency": np.array([1.0, 10.0]),
        "onoise_n.xdut.xamplifier.xm1.nsg13_lv_pmos_flicker": np.array([3.0, 1.0]),
        "onoise_n.xdut.xamplifier.xm1.nsg13_lv_pmos_flicker#2": np.array([4.0, 0.0]),
        "onoise_n.xdut.xamplifier.xm1.nsg13_lv_pmos_igs": np.array([100.0, 100.0]),
        "onoise_n.xdut.xamplifier.xm1.nsg13_lv_pmos": np.array([100.0, 100.0]),
        "onoise_n.xdut.xnetwork.xm2.nsg13_lv_nmos_idid": np.array([100.0, 100.0]),
    }
    assert list(noise.device_density(vectors, "xamplifier")) == [25.0, 1.0]
    with pytest.raises(ValueError):
        noise.device_density(vectors, "xcomparator")
