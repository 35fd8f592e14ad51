import numpy as np

from . import spectrum


def psd(path, traces, fs_hz, osr, title):
    """PSD of each (label, bitstream) on one log-frequency plot, written as PNG."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(8, 4.5), dpi=120)
    for label, bits in traces:
        power = spectrum.psd(bits)
        frequency = np.arange(len(power)) * fs_hz / len(bits)
        with np.errstate(divide="ignore"):
            axes.semilogx(frequency[1:], 10 * np.log10(power[1:]), linewidth=0.8, label=label)
    axes.axvline(fs_hz / (2 * osr), color="gray", linestyle=":", linewidth=0.8)
    axes.set_xlim(fs_hz / len(traces[0][1]), fs_hz / 2)
    axes.set_ylim(-200, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS/NBW")
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
