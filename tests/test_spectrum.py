import math

import numpy as np
import pytest

from humsig import spectrum

FS = 1e6
F_IN = 300.0
OSR = 500
CLOCKS = 100_000


def tone(amplitude, f_hz=F_IN, clocks=CLOCKS, phase=0.3):
    return amplitude * np.sin(2 * np.pi * f_hz / FS * np.arange(clocks) + phase)


def test_psd_scale():
    # a sine at full scale peaks at 1 in bin 30, and hann puts a quarter in each neighbour
    power = spectrum.psd(tone(0.5), full_scale=0.5)
    assert power.shape == (CLOCKS // 2 + 1,)
    assert power[30] == pytest.approx(1, rel=1e-12)
    assert power[29] == pytest.approx(0.25, rel=1e-12)
    assert power[31] == pytest.approx(0.25, rel=1e-12)


def test_bare_sine():
    result = spectrum.sndr(tone(0.70710678), F_IN, FS, OSR)
    print(result)
    assert result.sndr_psd_db > 200
    assert result.sndr_fit_db > 200
    assert result.amplitude == pytest.approx(0.70710678, abs=1e-9)
    assert result.signal_dbfs == pytest.approx(20 * math.log10(0.7071), abs=0.01)


def test_white_noise():
    # sigma^2 = 1.25e-6 V2 gives 2.5e-9 V2 in band at OSR 500, and 0.25 V2 over that is 80 dB
    sigma = math.sqrt(1.25e-6)
    expected_noise = sigma ** 2 / OSR
    expected_db = 10 * math.log10(0.25 / expected_noise)

    # one record scatters by about 14 %, so average 32 of them
    rng = np.random.default_rng(1729)
    runs = tone(math.sqrt(0.5)) + rng.normal(0, sigma, (32, CLOCKS))
    results = spectrum.sndr(runs, F_IN, FS, OSR)
    noise = np.mean([result.inband_noise_v2 for result in results])
    psd_db = np.mean([result.sndr_psd_db for result in results])
    fit_db = np.mean([result.sndr_fit_db for result in results])
    print(f"noise {noise:.4e} V2 (expected {expected_noise:.4e}), psd {psd_db:.3f} dB, fit {fit_db:.3f} dB, "
          f"expected {expected_db:.3f} dB")

    assert noise == pytest.approx(expected_noise, rel=0.10)
    assert psd_db == pytest.approx(fit_db, abs=0.5)
    assert psd_db == pytest.approx(expected_db, abs=0.5)
    assert fit_db == pytest.approx(expected_db, abs=0.5)


def test_third_harmonic():
    # 900 Hz at 1e-5 of the tone is -100 dBc, and as the only error in band it sets the SNDR
    record = tone(0.5) + tone(0.5e-5, 3 * F_IN, phase=1.1)
    result = spectrum.sndr(record, F_IN, FS, OSR)
    print(result)
    assert result.hd3_dbc == pytest.approx(-100, abs=0.1)
    assert result.sndr_psd_db == pytest.approx(100, abs=0.1)
    assert result.sndr_fit_db == pytest.approx(100, abs=0.1)


@pytest.mark.parametrize("record, f_in, osr, message", [
    (tone(0.5, clocks=2 ** 17), F_IN, OSR, r"39\.3216 periods"),
    (tone(0.5, clocks=100_001), F_IN, OSR, r"30\.0003 periods"),
    (np.where(np.arange(CLOCKS) == 500, np.nan, tone(0.5)), F_IN, OSR, "NaN or inf at clock 500"),
    (np.where(np.arange(CLOCKS) == 7, np.inf, tone(0.5)), F_IN, OSR, "NaN or inf at clock 7"),
    (tone(0.5).reshape(1, 1, CLOCKS), F_IN, OSR, "3 dimensions"),
    (np.array([]), F_IN, OSR, "empty"),
    (tone(0.5, 1000.0), 1000.0, OSR, "outside the band"),
    (tone(0.5, 1200.0), 1200.0, OSR, "outside the band"),
    (tone(0.5), 0.0, OSR, "input frequency must be a positive number"),
    (tone(0.5), -300.0, OSR, "input frequency must be a positive number"),
    (tone(0.5), F_IN, 0, "osr must be a positive number"),
    (tone(0.5), F_IN, 0.5, "osr must be at least 1"),
    (tone(0.5, 600.0) + tone(0.05), F_IN, OSR, "largest bin is 60"),
    (np.zeros(CLOCKS), F_IN, OSR, "no tone"),
    (tone(0.5, 250e3, clocks=100), 250e3, 1, "third harmonic folds onto the tone"),
])
def test_refusals(record, f_in, osr, message):
    with pytest.raises(spectrum.SpectrumError, match=message):
        spectrum.sndr(record, f_in, FS, osr)


def test_clock_frequency_refused():
    with pytest.raises(spectrum.SpectrumError, match="clock frequency must be a positive number"):
        spectrum.sndr(tone(0.5), F_IN, -FS, OSR)


def test_full_scale_refused():
    with pytest.raises(spectrum.SpectrumError, match="full scale must be a positive number"):
        spectrum.psd(tone(0.5), full_scale=0)


def test_tone_picker_both_orders():
    large_second = tone(0.5, 600.0) + tone(0.05)
    assert spectrum.sndr(large_second, 600.0, FS, OSR).signal_dbfs == pytest.approx(20 * math.log10(0.5), abs=0.01)
    large_first = tone(0.05, 600.0) + tone(0.5)
    assert spectrum.sndr(large_first, F_IN, FS, OSR).signal_dbfs == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_batch_matches_single():
    rng = np.random.default_rng(4)
    first = tone(0.5) + rng.normal(0, 1e-3, CLOCKS)
    second = tone(0.3, phase=2.0) + tone(3e-5, 3 * F_IN) + rng.normal(0, 3e-4, CLOCKS)
    batch = spectrum.sndr(np.vstack([first, second]), F_IN, FS, OSR)
    assert len(batch) == 2
    for together, record in zip(batch, (first, second)):
        alone = spectrum.sndr(record, F_IN, FS, OSR)
        for name in ("sndr_psd_db", "sndr_fit_db", "signal_dbfs", "hd3_dbc", "amplitude", "inband_noise_v2", "dc"):
            assert getattr(together, name) == pytest.approx(getattr(alone, name), rel=1e-9), name


def test_batch_names_the_run():
    runs = np.vstack([tone(0.5), tone(0.5, 600.0) + tone(0.05)])
    with pytest.raises(spectrum.SpectrumError, match="run 1: largest bin"):
        spectrum.sndr(runs, F_IN, FS, OSR)


@pytest.mark.parametrize("f_in", [
    F_IN,
    F_IN + 2e-8,  # 30 + 2e-9 periods
    F_IN * (1 + 0.9e-9),
    F_IN * (1 - 0.9e-9),
])
def test_periods_inside_tolerance(f_in):
    assert spectrum.check_record(tone(0.5), f_in, FS) == 30


@pytest.mark.parametrize("f_in, periods", [
    (F_IN * (1 + 1.1e-9), r"30\.000000033 periods"),
    (F_IN * (1 - 1.1e-9), r"29\.999999967 periods"),
])
def test_periods_outside_tolerance(f_in, periods):
    with pytest.raises(spectrum.SpectrumError, match=periods):
        spectrum.check_record(tone(0.5), f_in, FS)


def test_inband_bins_either_side_of_the_limit():
    # 4000 clocks at OSR 500 leave 4000 / 1000 = 4 in-band bins, and 3000 leave 3
    result = spectrum.sndr(tone(0.5, 500.0, clocks=4000), 500.0, FS, OSR)
    assert result.sndr_psd_db > 200
    with pytest.raises(spectrum.SpectrumError, match="3 in-band bins"):
        spectrum.sndr(tone(0.5, 2 * FS / 3000, clocks=3000), 2 * FS / 3000, FS, OSR)


def test_tone_bin_limits():
    # one period puts the image's skirt in the DC bin, and bin 49 of 100 puts it in bin 50
    with pytest.raises(spectrum.SpectrumError, match="1 period of the input"):
        spectrum.sndr(tone(0.5, 250.0, clocks=4000), 250.0, FS, OSR)
    with pytest.raises(spectrum.SpectrumError, match="tone bin 49 is too close"):
        spectrum.sndr(tone(0.5, 490e3, clocks=100), 490e3, FS, 1)
    spectrum.sndr(tone(0.5, 480e3, clocks=100), 480e3, FS, 1)


def test_dc_counts_as_noise():
    # as in the reference, dc and its hann neighbour are in-band noise: a dc of d reads (5/3) d^2,
    # so 12.2 uV under a 0.25 V2 tone alone reads 90 dB
    dc = 12.2e-6
    result = spectrum.sndr(tone(math.sqrt(0.5)) + dc, F_IN, FS, OSR)
    print(result)
    expected = 10 * math.log10(0.25 / (5 / 3 * dc ** 2))
    assert result.dc == pytest.approx(dc, rel=1e-6)
    assert result.sndr_psd_db == pytest.approx(expected, abs=0.05)
    assert result.sndr_fit_db == pytest.approx(expected, abs=0.05)
    assert expected == pytest.approx(90.0, abs=0.1)
