import os
from pathlib import Path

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


def psd_panels(path, panels, fs_hz, osr):
    """One PSD panel a (title, bitstream), two panels a row, written as PNG."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    rows = (len(panels) + 1) // 2
    figure, axes = pyplot.subplots(rows, 2, figsize=(10, 3.4 * rows), dpi=110, squeeze=False)
    for axis, (title, bits) in zip(axes.flat, panels):
        power = spectrum.psd(bits)
        frequency = np.arange(len(power)) * fs_hz / len(bits)
        with np.errstate(divide="ignore"):
            axis.semilogx(frequency[1:], 10 * np.log10(power[1:]), linewidth=0.6)
        axis.axvline(fs_hz / (2 * osr), color="gray", linestyle=":", linewidth=0.8)
        axis.set_xlim(fs_hz / len(bits), fs_hz / 2)
        axis.set_ylim(-200, 10)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylabel("dBFS/NBW")
        axis.set_title(title, fontsize=9)
        axis.grid(True, which="both", linewidth=0.3)
    for axis in list(axes.flat)[len(panels):]:
        axis.set_visible(False)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def read_bits(path):
    text = Path(path).read_text().strip()
    if not text or set(text) - {"+", "-"}:
        raise ValueError(f"{path} is not a record of + and - decisions")
    return np.array([1.0 if bit == "+" else -1.0 for bit in text])


def gain_curves(path, curves, title):
    """Step gain against the step's mid output, one trace a (label, steps) from humsig.benches.ota_gain."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(8, 4.5), dpi=120)
    for label, steps in curves:
        inverting = [step for step in steps if step.inverting]
        axes.plot([step.midpoint_v for step in inverting], [step.gain_db for step in inverting], marker=".",
                  linewidth=0.8, label=label)
    for edge in (-0.71, 0.71):
        axes.axvline(edge, color="gray", linestyle=":", linewidth=0.8)
    axes.axhline(60, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("differential output at the step's middle (V)")
    axes.set_ylabel("gain (dB)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower center")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def layout_picture(gds, cell, path, width=1600, height=1000):
    """A PNG of one cell with every layer shown, drawn by KLayout without a window."""
    from klayout import lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"), "libs.tech", "klayout",
                   "tech", "sky130A.lyp")
    if colours.is_file():
        view.load_layer_props(str(colours))
    view.max_hier()
    view.select_cell(view.active_cellview().layout().cell(cell).cell_index(), 0)
    view.zoom_fit()
    view.save_image(str(path), width, height)


def main(argv=None):
    import argparse
    import sys

    from .benches import BenchError, ota_gain
    from .benches.wrdata import read_columns

    parser = argparse.ArgumentParser(prog="python -m humsig.plot")
    commands = parser.add_subparsers(dest="command", required=True)
    gain = commands.add_parser("gain", help="gain against output from ota_gain runs, one curve a run folder")
    gain.add_argument("folders", nargs="+", help="run folders that hold ota_gain.txt, labelled by their names")
    gain.add_argument("--title", default="int1_ota, quasi-static staircase at 1.6 V")
    gain.add_argument("--out", required=True)
    sndr = commands.add_parser("sndr", help="PSD of the sndr bench's loop, one panel a run folder")
    sndr.add_argument("folders", nargs="+", help="sndr run folders that hold bits.txt and command.log")
    sndr.add_argument("--design", default="designs/reference.toml")
    sndr.add_argument("--out", required=True)
    picture = commands.add_parser("layout", help="picture of a cell")
    picture.add_argument("gds")
    picture.add_argument("cell")
    picture.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    if args.command == "layout":
        layout_picture(args.gds, args.cell, args.out)
        return 0
    if args.command == "sndr":
        from . import design

        reference = design.load(args.design)
        panels = []
        try:
            for folder in map(Path, args.folders):
                bits = read_bits(folder / "bits.txt")
                figures = spectrum.sndr(bits, reference.input_hz, reference.fs_hz, reference.osr)
                panels.append((f"{folder.name}: SNDR {figures.sndr_psd_db:.1f} dB (PSD), {figures.sndr_fit_db:.1f} dB "
                               f"(fit), DC {figures.dc:+.2e}", bits))
        except (OSError, ValueError, spectrum.SpectrumError) as error:
            print(f"plot: {error}", file=sys.stderr)
            return 1
        psd_panels(args.out, panels, reference.fs_hz, reference.osr)
        print(f"psd plot {args.out}")
        return 0
    curves = []
    try:
        for folder in map(Path, args.folders):
            columns = read_columns(folder / ota_gain.DATA, ("level", "vout", "vin"))
            curves.append((folder.name, ota_gain.step_gains(columns["level"], columns["vout"], columns["vin"])))
    except BenchError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    gain_curves(args.out, curves, args.title)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
