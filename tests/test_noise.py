import pytest

from measure.noise import dsb_noise_figure

FOUR_KT_100 = 4 * 1.380649e-23 * 290 * 100


def test_noiseless_mixer_is_zero_db():
    # only the source, folded from both sidebands
    assert dsb_noise_figure(2 * 3.0 ** 2 * FOUR_KT_100, 3.0) == pytest.approx(0.0, abs=1e-9)


def test_known_case():
    # 1e-16 V^2/Hz over 2 * 2.5^2 * 1.60155e-18 V^2/Hz is 4.995, so 6.985 dB
    assert dsb_noise_figure(1e-16, 2.5) == pytest.approx(6.985, abs=0.002)


def test_scaling():
    base = dsb_noise_figure(1e-16, 2.5)
    assert dsb_noise_figure(2e-16, 2.5) - base == pytest.approx(3.0103, abs=1e-3)
    assert dsb_noise_figure(1e-16, 5.0) - base == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("density, gain", [(0.0, 2.0), (1e-16, 0.0), (float("nan"), 2.0), (1e-16, -2.0)])
def test_bad_input(density, gain):
    with pytest.raises(ValueError):
        dsb_noise_figure(density, gain)
