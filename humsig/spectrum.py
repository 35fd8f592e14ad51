import math
from dataclasses import dataclass

import numpy as np

PERIOD_TOLERANCE = 1e-9
SIGNAL_THRESHOLD = 4.1
MIN_INBAND_BINS = 4


class SpectrumError(ValueError):
    pass


@dataclass(frozen=True)
class Sndr:
    sndr_psd_db: float
    sndr_fit_db: float
    signal_dbfs: float
    hd3_dbc: float
    amplitude: float
    inband_noise_v2: float
    dc: float


def _record(v):
    try:
        record = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"record is not numeric: {error}") from None
    if record.ndim not in (1, 2):
        raise SpectrumError(f"record has {record.ndim} dimensions, expected 1 (clocks) or 2 (runs by clocks)")
    if record.size == 0:
        raise SpectrumError("record is empty")
    if record.shape[-1] < 2:
        raise SpectrumError(f"record of {record.shape[-1]} clock is too short for a spectrum")
    bad = ~np.isfinite(record)
    if bad.any():
        first = np.argwhere(bad)[0]
        where = f"clock {first[-1]}" + (f" of run {first[0]}" if record.ndim == 2 else "")
        raise SpectrumError(f"record holds NaN or inf at {where}")
    return record


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SpectrumError(f"{name} must be a positive number, got {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise SpectrumError(f"{name} must be a positive number, got {value!r}")
    return number


def _periods(clocks, f_in, fs):
    if f_in >= fs / 2:
        raise SpectrumError(f"input at {f_in:.12g} Hz is not below half the clock ({fs:.12g} Hz)")
    periods = clocks * f_in / fs
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > PERIOD_TOLERANCE * periods:
        raise SpectrumError(
            f"record of {clocks} clocks holds {periods:.12g} periods of {f_in:.12g} Hz at {fs:.12g} Hz, "
            "not a whole number"
        )
    return whole


def _hann(clocks):
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(clocks) / clocks)


def _sine_scaled(spectra, window, full_scale):
    return np.abs(spectra) ** 2 / (window.sum() * full_scale / 2) ** 2


def _db(numerator, denominator):
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(np.float64(numerator) / denominator))


def check_record(v, f_in_hz, fs_hz):
    """Number of input periods in the record, which must be whole."""
    record = _record(v)
    f_in = _positive("input frequency", f_in_hz)
    fs = _positive("clock frequency", fs_hz)
    return _periods(record.shape[-1], f_in, fs)


def psd(v, full_scale=1.0):
    """One-sided Hann PSD in which a sine of amplitude full_scale peaks at 1 (0 dBFS)."""
    record = _record(v)
    scale = _positive("full scale", full_scale)
    window = _hann(record.shape[-1])
    return _sine_scaled(np.fft.rfft(record * window, axis=-1), window, scale)


def sndr(v, f_in_hz, fs_hz, osr, full_scale=1.0):
    """In-band SNDR of a record, or a list of them for a batch of runs (one a row)."""
    record = _record(v)
    f_in = _positive("input frequency", f_in_hz)
    fs = _positive("clock frequency", fs_hz)
    osr = _positive("osr", osr)
    scale = _positive("full scale", full_scale)
    if osr < 1:
        raise SpectrumError(f"osr must be at least 1, got {osr:g}")

    # band and record limits
    edge = fs / (2 * osr)
    if f_in >= edge:
        raise SpectrumError(f"input at {f_in:.12g} Hz is outside the band, which ends at {edge:.12g} Hz")
    clocks = record.shape[-1]
    tone = _periods(clocks, f_in, fs)
    inband = math.floor(clocks / (2 * osr))
    if inband < MIN_INBAND_BINS:
        raise SpectrumError(
            f"record of {clocks} clocks has {inband} in-band bins at osr {osr:g}, "
            f"at least {MIN_INBAND_BINS} are needed"
        )

    # the hann skirt of the tone's negative-frequency image must stay off the signal bins
    if tone < 2:
        raise SpectrumError(
            f"record holds {tone} period of the input, at least 2 are needed to keep its image out of the DC bin"
        )
    if 2 * tone + 2 >= clocks:
        raise SpectrumError(f"tone bin {tone} is too close to half the clock for a record of {clocks} clocks")

    runs = np.atleast_2d(record)
    window = _hann(clocks)
    phase = 2 * np.pi * f_in / fs * np.arange(clocks)
    basis = np.stack([np.ones(clocks), np.cos(phase), np.sin(phase)], axis=1)

    # the fitted cosine and sine ride along as two extra rows, so the
    # residual spectra below come from the same transform by linearity
    spectra = np.fft.rfft(np.vstack([runs, basis[:, 1:].T]) * window, axis=-1)
    spectra, cosine, sine = spectra[:-2], spectra[-2], spectra[-1]
    power = _sine_scaled(spectra, window, scale)

    # hann-weighted sine fit
    root = np.sqrt(window)
    coefficients = np.linalg.lstsq(basis * root[:, None], (runs * root).T, rcond=None)[0]
    # the fitted dc stays in the residual and counts as noise, as the dc bin does in the psd
    dc, a, b = coefficients
    amplitude = np.hypot(a, b)
    residual = spectra[:, :inband] - np.outer(a, cosine[:inband]) - np.outer(b, sine[:inband])
    noise_fit = 2 * np.sum(np.abs(residual) ** 2, axis=1) / (clocks * np.sum(window ** 2))

    # third harmonic bin, folded
    harmonic = (3 * tone) % clocks
    if harmonic > clocks // 2:
        harmonic = clocks - harmonic

    results = []
    for index, row in enumerate(power):
        label = f"run {index}: " if record.ndim == 2 else ""

        # the tone must lead the band; out of band the shaped noise of a small input can pass it
        peak = 1 + int(np.argmax(row[1:inband]))
        if row[peak] == 0:
            raise SpectrumError(f"{label}record holds no tone, every in-band bin above DC is zero")
        if peak != tone:
            raise SpectrumError(
                f"{label}largest bin is {peak} ({peak * fs / clocks:.12g} Hz), "
                f"not the input tone's bin {tone} ({f_in:.12g} Hz)"
            )
        signal_bins = [k for k in (tone - 1, tone, tone + 1)
                       if 0 <= k < row.size and row[k] > row[tone] / SIGNAL_THRESHOLD]
        if harmonic in signal_bins:
            raise SpectrumError(f"{label}third harmonic folds onto the tone's bins at osr {osr:g}")

        # sum the other in-band bins rather than taking the in-band total less
        # the signal, which cancels to nothing on a clean tone
        noise_bins = np.ones(inband, dtype=bool)
        noise_bins[[k for k in signal_bins if k < inband]] = False
        signal_psd = row[signal_bins].sum()
        noise_psd = row[:inband][noise_bins].sum()

        results.append(Sndr(
            sndr_psd_db=_db(signal_psd, noise_psd),
            sndr_fit_db=_db(amplitude[index] ** 2 / 2, noise_fit[index]),
            signal_dbfs=_db(row[tone], 1),
            hd3_dbc=_db(row[harmonic], row[tone]),
            amplitude=float(amplitude[index]),
            inband_noise_v2=float(noise_fit[index]),
            dc=float(dc[index]),
        ))
    return results if record.ndim == 2 else results[0]
