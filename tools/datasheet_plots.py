"""Write the datasheet's plots (doc/plot_*.png) from a signoff run's bench results; --captions prints their captions."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import converter_figures  # noqa: E402
import ramp_fit  # noqa: E402
import samples  # noqa: E402

LIMITS = ROOT / "signoff" / "kremono.limits.toml"
LSB = 0.8 / 256
RAMP_SAMPLES = 64
FFT_BIN = 3687
FFT_SAMPLES = 8192
CLOCK_MHZ = 20.0
TONE_MHZ = FFT_BIN * CLOCK_MHZ / FFT_SAMPLES
# 700 x 400 px
SIZE = (7.0, 4.0)
DPI = 100


class PlotError(Exception):
    pass


# inputs

def spec_row(name, *keys):
    try:
        rows = tomllib.loads(LIMITS.read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise PlotError(f"{LIMITS}: no spec rows ({error})") from None
    for row in rows:
        if row.get("name") == name:
            if not all(key in row for key in keys):
                raise PlotError(f"{LIMITS}: spec row {name} wants {', '.join(keys)}")
            return row
    raise PlotError(f"{LIMITS}: no spec row {name}")


def model_codes(path, rising=False):
    """Codes of a model_codes.txt ('input code' on each line); of a ramp, with its inputs checked to rise."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    inputs, codes = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            volts, code = float(words[0]), int(words[1])
            if not math.isfinite(volts):
                raise ValueError
        except ValueError:
            raise PlotError(f"{path}:{number}: wants 'input code', has {line!r}") from None
        inputs.append(volts)
        codes.append(code)
    if not codes:
        raise PlotError(f"{path}: no codes")
    if rising and any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise PlotError(f"{path}: the inputs are not a rising ramp")
    return codes


def runs_of(bench, corner):
    """Run folders of a bench at a corner: its mismatch samples, or the one run without mismatch."""
    if not bench.is_dir():
        raise PlotError(f"{bench} is missing")
    sampled = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    found = sorted((int(match[1]), folder) for folder in bench.iterdir() if (match := sampled.match(folder.name)))
    if found:
        return [folder for _, folder in found], True
    if (bench / corner).is_dir():
        return [bench / corner], False
    raise PlotError(f"{bench}: no run at {corner}")


def extracted_cells(folder):
    """The cells that a transistor bench simulated extracted, from its cells.spice."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path} is missing: cannot tell schematic from extracted cells")
    return re.findall(r"(?m)^\* (\S+), extracted by the project$", path.read_text())


# figures

def transistor_ramp(runs):
    folder = runs / "adc_ramp" / "tt"
    try:
        rows = samples.read(folder / "ramp_samples.txt", RAMP_SAMPLES)
        offset, slope = ramp_fit.fit(rows)
    except samples.BadSamples as error:
        raise PlotError(str(error)) from None
    extracted = extracted_cells(folder)
    views = (f"drawn leaves extracted ({', '.join(extracted)}), the other cells from their schematics"
             if extracted else "every cell from its schematic")
    errors = [code - offset - slope * volts for volts, code in rows]
    caption = (f"Whole converter on transistors at tt, {views}: the {RAMP_SAMPLES} codes of a stepped ramp against "
               f"the input, with the ideal transfer, and each code's distance from the best-fit line "
               f"(worst {max(map(abs, errors)):.3f} LSB). Run: {folder}.")
    return {"rows": rows, "errors": errors, "caption": caption}


def model_linearity(runs):
    bench = runs / "model_lin"
    dnl_row, inl_row = spec_row("model_dnl", "max", "corners"), spec_row("model_inl", "max")
    corners = {}
    for corner in dnl_row["corners"]:
        folders, sampled = runs_of(bench, corner)
        dnl_runs, inl_runs = [], []
        for folder in folders:
            codes = model_codes(folder / "model_codes.txt", rising=True)
            try:
                dnl, inl = converter_figures.code_linearity(codes)
            except converter_figures.FigureError as error:
                raise PlotError(f"{folder}: {error}") from None
            dnl_runs.append(dnl)
            inl_runs.append(inl)
        corners[corner] = {"dnl": dnl_runs, "inl": inl_runs, "sampled": sampled}
    counts = " and ".join(f"{len(data['dnl'])} seed{'s' * (len(data['dnl']) > 1)} at {corner}" if data["sampled"]
                          else f"the run without mismatch at {corner}" for corner, data in corners.items())
    worst_dnl = max(abs(value) for data in corners.values() for run in data["dnl"] for value in run)
    worst_inl = max(abs(value) for data in corners.values() for run in data["inl"] for value in run)
    caption = (f"Real-number model, noise off: least and greatest DNL and INL of every code over {counts} "
               f"(worst {worst_dnl:.3f} and {worst_inl:.3f} LSB), with the limits of {dnl_row['max']} and "
               f"{inl_row['max']} LSB. Run: {bench}.")
    return {"corners": corners, "dnl_limit": dnl_row["max"], "inl_limit": inl_row["max"], "caption": caption}


def model_spectrum(runs):
    bench = runs / "model_fft"
    folders = sorted(folder for folder in bench.iterdir() if folder.is_dir()) if bench.is_dir() else []
    if not folders:
        raise PlotError(f"{bench}: no runs")
    found = []
    for folder in folders:
        codes = model_codes(folder / "model_codes.txt")
        try:
            result = converter_figures.spectrum(codes, FFT_BIN)
        except converter_figures.FigureError as error:
            raise PlotError(f"{folder}: {error}") from None
        if len(codes) != FFT_SAMPLES:
            raise PlotError(f"{folder}: {len(codes)} codes, wants {FFT_SAMPLES}")
        found.append((result["sndr_db"], folder, codes, result))
    sndr, folder, codes, result = min(found, key=lambda entry: entry[0])
    where = f"the worst of {len(found)} corners by SNDR" if len(found) > 1 else "the only corner run"
    caption = (f"Real-number model at {folder.name}, {where}: spectrum of a {TONE_MHZ:.4f} MHz tone at -0.5 dBFS, "
               f"{FFT_SAMPLES} samples at {CLOCK_MHZ:.0f} MS/s, no window; SNDR {sndr:.1f} dB, "
               f"SFDR {result['sfdr_db']:.1f} dB. Run: {folder}.")
    return {"corner": folder.name, "codes": codes, "sndr": sndr, "sfdr": result["sfdr_db"], "caption": caption}


# plots

def save(figure, path, source):
    figure.savefig(path, dpi=DPI, metadata={"Software": None, "Description": f"tools/datasheet_plots.py, {source}"})


def plot_transistor_ramp(data, path, plt, numpy):
    volts = [1000 * volts for volts, _ in data["rows"]]
    codes = [code for _, code in data["rows"]]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(2, 1))
    span = [-400, 400]
    top.plot(span, [value / 1000 / LSB + 127.5 for value in span], color="0.6", lw=1, label="ideal")
    top.plot(volts, codes, "o", ms=3, color="C0", label="transistors, tt")
    top.set_ylabel("code")
    top.set_ylim(-4, 260)
    top.legend(loc="upper left", frameon=False)
    bottom.axhline(0, color="0.6", lw=1)
    bottom.plot(volts, data["errors"], "o-", ms=3, lw=0.8, color="C0")
    bottom.set_ylabel("from fit (LSB)")
    bottom.set_xlabel("differential input (mV)")
    for axis in (top, bottom):
        axis.grid(True, color="0.9")
    figure.tight_layout()
    save(figure, path, data["caption"])


def plot_model_linearity(data, path, plt, numpy):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for index, (corner, runs) in enumerate(data["corners"].items()):
        colour = f"C{index}"
        for axis, key in ((top, "dnl"), (bottom, "inl")):
            # DNL of codes 1 to 254, INL at edges 1 to 255
            values = numpy.array(runs[key])
            codes = numpy.arange(1, 1 + values.shape[1])
            least, greatest = values.min(axis=0), values.max(axis=0)
            axis.fill_between(codes, least, greatest, step="mid", color=colour, alpha=0.3, lw=0)
            axis.step(codes, least, where="mid", color=colour, lw=0.7)
            seeds = f"{len(values)} seed{'s' * (len(values) > 1)}" if runs["sampled"] else "no mismatch"
            axis.step(codes, greatest, where="mid", color=colour, lw=0.7, label=f"{corner}, {seeds}")
    for axis, limit, label in ((top, data["dnl_limit"], "DNL (LSB)"), (bottom, data["inl_limit"], "INL (LSB)")):
        for sign in (1, -1):
            axis.axhline(sign * limit, color="C3", lw=1, ls="--", label="limit" if sign > 0 and axis is top else None)
        axis.set_ylim(-1.25 * limit, 1.25 * limit)
        axis.set_ylabel(label)
        axis.grid(True, color="0.9")
    top.legend(loc="lower left", bbox_to_anchor=(0, 1), frameon=False, ncol=3, fontsize="small", borderaxespad=0)
    bottom.set_xlabel("code")
    bottom.set_xlim(0, 255)
    figure.tight_layout()
    save(figure, path, data["caption"])


def plot_model_spectrum(data, path, plt, numpy):
    codes = numpy.array(data["codes"], dtype=float)
    bins = numpy.fft.rfft(codes - codes.mean())[1:FFT_SAMPLES // 2]
    # full-scale tone: 128 codes of amplitude
    dbfs = 20 * numpy.log10(numpy.maximum(numpy.abs(bins), 1e-12) / (FFT_SAMPLES / 2 * 128))
    megahertz = numpy.arange(1, FFT_SAMPLES // 2) * CLOCK_MHZ / FFT_SAMPLES
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(megahertz, dbfs, lw=0.6, color="C0")
    axis.set_xlim(0, CLOCK_MHZ / 2)
    axis.set_ylim(-120, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"model at {data['corner']}, {TONE_MHZ:.2f} MHz: SNDR {data['sndr']:.1f} dB, "
                   f"SFDR {data['sfdr']:.1f} dB", fontsize="medium")
    axis.grid(True, color="0.9")
    figure.tight_layout()
    save(figure, path, data["caption"])


PLOTS = (
    ("plot_transistor_ramp.png", transistor_ramp, plot_transistor_ramp),
    ("plot_model_linearity.png", model_linearity, plot_model_linearity),
    ("plot_model_spectrum.png", model_spectrum, plot_model_spectrum),
)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, type=Path, help="spec folder of a signoff run")
    parser.add_argument("--out", type=Path, help="folder for the PNGs")
    parser.add_argument("--captions", action="store_true", help="print the captions, write no plots")
    args = parser.parse_args()
    if not args.captions and args.out is None:
        parser.error("--out is required unless --captions")
    if not args.runs.is_dir():
        sys.exit(f"datasheet_plots: {args.runs} is not a folder")
    try:
        found = [(name, figures(args.runs), plot) for name, figures, plot in PLOTS]
    except (PlotError, OSError) as error:
        sys.exit(f"datasheet_plots: {error}")
    if args.captions:
        for name, data, _ in found:
            print(f"{name}: {data['caption']}")
        return
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        import numpy
    except ImportError as error:
        sys.exit(f"datasheet_plots: {error.name} is missing from {sys.executable} (make pictures installs it)")
    args.out.mkdir(parents=True, exist_ok=True)
    for name, data, plot in found:
        plot(data, args.out / name, plt, numpy)
        plt.close("all")
        print(f"wrote {args.out / name}")


if __name__ == "__main__":
    main()
