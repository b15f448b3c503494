import numpy as np


def sndr(codes, signal_bin):
    """SNDR in dB of a coherent record: the power in signal_bin against every other bin but DC.

    Coherent sampling puts the whole sine in one bin, so no window is applied.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 8:
        raise ValueError("a record is a list of at least 8 codes")
    if not np.isfinite(codes).all():
        raise ValueError("a code is not a number")
    if not 0 < signal_bin < len(codes) // 2:
        raise ValueError(f"bin {signal_bin} is outside the record's band")
    power = power_spectrum(codes)
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise ValueError("the record has no noise or distortion to measure")
    return 10 * np.log10(signal / rest)


def power_spectrum(codes):
    """One-sided power of each bin, with the record's mean removed."""
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:-1] *= 2
    return power / len(codes) ** 2


def coherent_frequency(signal_bin, record, conversion_time):
    return signal_bin / (record * conversion_time)
