#------------------------------------------------------------------------------
# datasheet_plots.py    Datasheet plots from the sign-off bench outputs
#------------------------------------------------------------------------------
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (5.0, 3.2)
DPI = 110


class PlotError(RuntimeError):
    pass


def read_table(path, columns):
    if not path.exists():
        raise PlotError(f"{path} does not exist")
    with path.open() as stream:
        rows = list(csv.DictReader(stream))
    if not rows or any(column not in rows[0] for column in columns):
        raise PlotError(f"{path} has no columns {', '.join(columns)}")
    try:
        return {column: np.array([float(row[column]) for row in rows]) for column in columns}
    except (TypeError, ValueError) as error:
        raise PlotError(f"{path} holds a value that is not a number: {error}") from None


def figure(path, run, source):
    """Every plot carries its source and run below the axes."""
    plt.gcf().text(0.01, 0.01, f"{source}, {run}", fontsize=6, color="0.35")
    plt.tight_layout(rect=(0, 0.04, 1, 1))
    plt.savefig(path, dpi=DPI)
    plt.close()


def printed(log, name):
    match = re.search(rf"^{re.escape(name)} = (\S+)$", log.read_text(), re.M) if log.exists() else None
    if not match:
        raise PlotError(f"{log} prints no {name}")
    return float(match.group(1))


#------------------------------------------------------------------------------
# Plots
#------------------------------------------------------------------------------
def trim_curve(spec, output, run):
    plt.figure(figsize=SIZE)
    for corner in CORNERS:
        table = read_table(spec / "trim" / corner / "trim_offsets.csv", ("code", "vos_mv"))
        plt.plot(table["code"], table["vos_mv"], label=corner, linewidth=1.2)
    plt.xlabel("trim code")
    plt.ylabel("offset Vos (mV)")
    plt.xlim(-64, 63)
    plt.grid(alpha=0.3)
    plt.legend(fontsize=8)
    figure(output, run, "trim bench, extracted comparator, one-cycle offsets from the operating point")


def worst_sample(spec):
    """Model run folder of the largest DNL over every corner and sample."""
    runs = [folder for folder in sorted((spec / "model").glob("*_sample_*")) if folder.is_dir()]
    if not runs:
        raise PlotError(f"{spec / 'model'} holds no sample runs")
    return max(runs, key=lambda folder: printed(folder / "command.log", "dnl_max_lsb"))


def linearity(spec, output, run):
    folder = worst_sample(spec)
    table = read_table(folder / "model_linearity.csv", ("code", "dnl_lsb", "inl_lsb_at_lower_transition"))
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    upper.step(table["code"], table["dnl_lsb"], where="mid", linewidth=0.8)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(table["code"], table["inl_lsb_at_lower_transition"], linewidth=0.8)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axis in (upper, lower):
        axis.axhline(0, color="0.5", linewidth=0.5)
        axis.grid(alpha=0.3)
        axis.set_xlim(0, 255)
    upper.set_title(f"worst sample: {folder.name.replace('_sample_', ' sample ')}", fontsize=9)
    figure(output, run, "model, parameters from block runs on the extracted comparator, CDAC and top switch")


def spectrum(spec, output, run, cycles=509):
    path = spec / "model" / "tt" / "model_sine_codes.txt"
    if not path.exists():
        raise PlotError(f"{path} does not exist")
    try:
        codes = np.array([int(word) for word in path.read_text().split()], dtype=float)
    except ValueError:
        raise PlotError(f"{path} holds a code that is not an integer") from None
    if codes.size < 2 * cycles:
        raise PlotError(f"{path} holds {codes.size} codes, too few for {cycles} cycles")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    full_scale = (256 / 2) ** 2 * codes.size ** 2 / 4
    level = 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
    frequency = np.arange(power.size) / codes.size * 500
    sndr = printed(path.parent / "command.log", "sndr_db")
    plt.figure(figsize=SIZE)
    plt.plot(frequency[1:], level[1:], linewidth=0.6)
    plt.xlabel("frequency (kHz), fs = 500 kS/s")
    plt.ylabel("dBFS")
    plt.ylim(-120, 5)
    plt.grid(alpha=0.3)
    plt.title(f"{codes.size} samples, {cycles} cycles, SNDR {sndr:.1f} dB", fontsize=9)
    figure(output, run, "model at tt, parameters from block runs on the extracted comparator, CDAC and top switch")


def standby(spec, output, run):
    path = spec / "standby" / "tt" / "standby.txt"
    if not path.exists():
        raise PlotError(f"{path} does not exist")
    with path.open() as stream:
        names = stream.readline().split()
        try:
            table = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise PlotError(f"{path} holds a value that is not a number: {error}") from None
    supplies = [index for index, name in enumerate(names) if name.lower().startswith(("i(vsupply", "i(vvref", "i(vvcm"))]
    if table.shape[1] != len(names) or "time" not in [name.lower() for name in names] or len(supplies) != 9:
        raise PlotError(f"{path} lacks the time or the nine supply and reference currents")
    times = table[:, [name.lower() for name in names].index("time")] * 1e6
    current = np.abs(table[:, supplies]).sum(axis=1) * 1e9
    plt.figure(figsize=SIZE)
    plt.semilogy(times, np.maximum(current, 1e-1), linewidth=0.6)
    plt.xlabel("time (us)")
    plt.ylabel("supply and reference current (nA)")
    plt.grid(alpha=0.3, which="both")
    plt.title("pd high from reset, clock stopped, then wake-up and two conversions", fontsize=9)
    figure(output, run, "standby bench at tt, extracted comparator, CDAC and top switch")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=Path, help="signoff's spec folder, such as build/signoff/ricsar/spec")
    parser.add_argument("--run", required=True, help="the run that made the outputs, printed on each plot")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    options = parser.parse_args()
    trim_curve(options.spec, options.out / "trim_curve.png", options.run)
    linearity(options.spec, options.out / "model_linearity.png", options.run)
    spectrum(options.spec, options.out / "model_spectrum.png", options.run)
    standby(options.spec, options.out / "standby_current.png", options.run)


if __name__ == "__main__":
    try:
        main()
    except PlotError as failure:
        print(f"datasheet plots failed: {failure}", file=sys.stderr)
        sys.exit(1)
