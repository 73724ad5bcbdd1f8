import math

import numpy as np
import pytest

from model import noise, window

WHITE = 1e-16


def flat(density=WHITE):
    return np.array([1e3, 1e11]), np.array([density, density])


def test_white_noise_at_ratio_one_matches_the_closed_form():
    phase, ratio = 70e-9, 1.0
    frequency, density = flat()
    output = window.windowed_variance(frequency, density, phase / ratio, phase, 100e-9)
    expected = WHITE * (1 + math.exp(-1)) / (2 * phase * (1 - math.exp(-1)))
    assert window.white_closed_form(WHITE, ratio, phase) == pytest.approx(expected, rel=1e-12)
    assert output / (1 - math.exp(-1)) ** 2 == pytest.approx(expected, rel=2e-3)


def test_noise_grows_with_the_root_of_the_pixel_rate():
    ratio, frequency, density = 1.3, *flat()
    rms = []
    for rate in (2.5e6, 5e6, 10e6):
        phase = 0.35 / rate
        output = window.windowed_variance(frequency, density, phase / ratio, phase, 0.5 / rate)
        rms.append(math.sqrt(output) / (1 - math.exp(-ratio)))
    assert rms[1] / rms[0] == pytest.approx(math.sqrt(2), rel=2e-3)
    assert rms[2] / rms[1] == pytest.approx(math.sqrt(2), rel=2e-3)


def test_slow_noise_is_cancelled_by_the_double_sampling():
    frequency = np.array([1e3, 1e5, 1e5 * 1.0001, 1e11])
    slow = np.array([1e-10, 1e-10, 1e-30, 1e-30])
    assert window.windowed_variance(frequency, slow, 54e-9, 70e-9, 100e-9) < 1e-3 * 1e-10 * 1e5


@pytest.mark.parametrize("frequency, density", [
    ([1e3], [1e-16]),
    ([1e3, 1e2], [1e-16, 1e-16]),
    ([1e3, 1e6], [1e-16, -1e-16]),
    ([1e3, 1e6], [1e-16, float("nan")]),
    ([1e3, 1e6, 1e9], [1e-16, 1e-16]),
])
def test_a_garbled_spectrum_is_refused(frequency, density):
    with pytest.raises(ValueError):
        window.windowed_variance(frequency, density, 54e-9, 70e-9, 100e-9)


def test_a_missing_or_short_spectrum_file_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        noise.spectrum(tmp_path / "absent.txt")
    short = tmp_path / "short.txt"
    short.write_text("frequency onoise_spectrum\n1e3 1e-8\n1e4 1e-8\n")
    with pytest.raises(SystemExit):
        noise.spectrum(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency onoise_spectrum\n" + "".join(f"{10 ** (3 + k)} x\n" for k in range(12)))
    with pytest.raises(SystemExit):
        noise.spectrum(garbled)


def test_a_value_that_ngspice_did_not_print_is_refused():
    assert noise.value("cf_farad = 2.2e-12\n", "cf_farad") == pytest.approx(2.2e-12)
    with pytest.raises(SystemExit):
        noise.value("ccl_farad = 6e-12\n", "cf_farad")
    with pytest.raises(SystemExit):
        noise.value("cf_farad = nan\n", "cf_farad")
