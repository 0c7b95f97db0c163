#!/usr/bin/env python3
"""Generates the datasheet's plots in doc/plots/ from the runs of `make datasheet`."""

import argparse
import csv
import io
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")
SWEEP_START = {"compliance_hi": 6e-6, "compliance_lo": 8e-6}  # s, end of the hold at 0.3 V
STYLE = {"tt": ("black", "-"), "ss_cold": ("tab:blue", "--"), "ff_hot": ("tab:red", ":")}
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
SIZE = (8.0, 5.0)  # inches at 100 dpi
TRIM_CODES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 126, 127)  # those of the trim sweep
TRIM_TARGET_UA = 12.0
DPI = 100


class DataError(Exception):
    pass


# READING
def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file; run `make datasheet` first")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise DataError(f"{path}: fewer than two data rows")
    header = lines[0]
    if len(set(header)) != len(header):
        raise DataError(f"{path}: repeated column name in the header (a complex vector?)")
    missing = [name for name in columns if name not in header]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)} (the header has {' '.join(header)})")

    data = {name: [] for name in header}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise DataError(f"{path}, line {number}: {len(words)} values for {len(header)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DataError(f"{path}, line {number}: not a number in {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}, line {number}: a value is not finite")
        for name, value in zip(header, values):
            data[name].append(value)

    scale = data[header[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise DataError(f"{path}: the scale {header[0]} does not rise monotonically")
    return {name: data[name] for name in [header[0], *columns]}


def read_figures(path, names):
    """Figures that a bench printed in its run.log as 'name = number'."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    printed = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            printed[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in printed:
            raise DataError(f"{path}: no figure {name}")
        try:
            figures[name] = float(printed[name])
        except ValueError:
            raise DataError(f"{path}: figure {name} is not a number: {printed[name]}") from None
        if not math.isfinite(figures[name]):
            raise DataError(f"{path}: figure {name} is not finite")
    return figures


def read_values(path):
    """{(row, where): value} from a values.csv that signoff wrote."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DataError(f"{path}: not a signoff values.csv (no row, where and value columns)")
        values = {}
        for number, record in enumerate(reader, start=2):
            try:
                values[(record["row"], record["where"])] = float(record["value"])
            except (TypeError, ValueError):
                raise DataError(f"{path}, line {number}: value {record['value']!r} is not a number") from None
    return values


def read_samples(folder, names=("dout_pct", "ratio_err_pct")):
    """Per-sample figures of a mismatch run, from each sample's run.log."""
    folder = Path(folder)
    runs = sorted(folder.glob("tt_sample_*"), key=lambda run: int(run.name.rsplit("_", 1)[1]))
    if not runs:
        raise DataError(f"{folder}: no tt_sample_* folders; run `make mismatch` first")
    samples = {name: [] for name in names}
    for run in runs:
        figures = read_figures(run / "run.log", names)
        for name in names:
            samples[name].append(figures[name])
    return samples


# MEASUREMENTS
def sigma(values):
    """Sample standard deviation."""
    if len(values) < 2:
        raise DataError("a standard deviation needs two values or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def crossing(scale, values, level):
    """First scale point where values fall through level, interpolated on a log scale."""
    for k in range(1, len(values)):
        if values[k - 1] >= level > values[k]:
            fraction = (values[k - 1] - level) / (values[k - 1] - values[k])
            low, high = math.log10(scale[k - 1]), math.log10(scale[k])
            return 10 ** (low + fraction * (high - low))
    raise DataError(f"the curve never falls through {level}")


def at(scale, values, point):
    """Value at one scale point, interpolated linearly on a log scale."""
    for k in range(1, len(scale)):
        if scale[k - 1] <= point <= scale[k]:
            low, high = math.log10(scale[k - 1]), math.log10(scale[k])
            fraction = (math.log10(point) - low) / (high - low) if high > low else 0.0
            return values[k - 1] + fraction * (values[k] - values[k - 1])
    raise DataError(f"{point:g} lies outside the curve ({scale[0]:g} to {scale[-1]:g})")


def at_linear(scale, values, point):
    """Value at one point of a rising scale, interpolated linearly."""
    for k in range(1, len(scale)):
        if scale[k - 1] <= point <= scale[k]:
            width = scale[k] - scale[k - 1]
            fraction = (point - scale[k - 1]) / width if width > 0 else 0.0
            return values[k - 1] + fraction * (values[k] - values[k - 1])
    raise DataError(f"{point:g} lies outside the curve ({scale[0]:g} to {scale[-1]:g})")


def phase_margin(frequency, gain_db, phase_deg):
    """Crossover frequency and phase margin of a loop gain in dB and degrees."""
    crossover = crossing(frequency, gain_db, 0.0)
    return crossover, 180.0 + at(frequency, phase_deg, crossover)


# RUN FOLDERS
def bench_file(runs, corner, bench, name):
    return Path(runs) / corner / "spec" / bench / corner / name


def curves(runs, bench, name, columns, corners=CORNERS):
    """{corner: columns} for tt and each other corner that has a run folder."""
    found = {}
    for corner in corners:
        if corner != "tt" and not (Path(runs) / corner).is_dir():
            continue
        found[corner] = read_wrdata(bench_file(runs, corner, bench, name), columns)
    return found


def trim_sweep(runs, corners=CORNERS):
    """{corner: high-range current in uA at each of TRIM_CODES} from the trim sweep at every corner."""
    names = [f"i_code_{code}_ua" for code in TRIM_CODES]
    found = {}
    for corner in corners:
        log = Path(runs) / "trim_sweep" / corner / "spec" / "trim" / f"{corner}_temp_27.0_trim_sweep_1.0" / "run.log"
        failed = read_figures(log, ["checks_failed"])["checks_failed"]
        if failed != 0:
            raise DataError(f"{log}: {failed:g} evaluations failed their checks")
        figures = read_figures(log, names)
        for name in names:
            if figures[name] <= 0:
                raise DataError(f"{log}: {name} = {figures[name]:g} is not a sink current")
        found[corner] = [figures[name] for name in names]
    return found


# PLOTS
def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DataError(f"{sys.executable} has no matplotlib; give `make datasheet` a PLOT_PYTHON that has it") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(plt, figure, out, name):
    from PIL import Image

    figure.tight_layout()
    path = Path(out) / name
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI)
    plt.close(figure)

    # A palette of 256 colours keeps the committed PNGs small.
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=256).save(path, optimize=True)
    return path


def after(columns, start, stop=math.inf):
    return [k for k, time in enumerate(columns["time"]) if start < time <= stop]


def relative(values, scale, point):
    """Deviation of values in % from their value at one scale point."""
    base = at_linear(scale, values, point)
    return [(value / base - 1) * 100 for value in values]


def plot_supply(plt, data, out):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for corner, columns in data["supply"].items():
        color, line = STYLE[corner]
        supply = columns["vdd_level"]
        for axis, name in zip(axes, ("iout_hi", "iout_lo")):
            axis.plot(supply, relative(columns[name], supply, 1.2), color=color, linestyle=line, marker=".",
                      label=f"{corner}: {at_linear(supply, columns[name], 1.2) * 1e6:.3f} uA at 1.2 V")
    for axis, title in zip(axes, ("high range", "low range")):
        axis.axvspan(1.08, 1.32, color="0.9", zorder=0)
        for limit in (-1, 1):
            axis.axhline(limit, color="0.5", linewidth=0.8)
        axis.set(title=f"IOUT1 against VDD, {title}", xlabel="VDD (V)", ylim=(-1.5, 1.5))
        axis.legend(fontsize=7, loc="lower right")
    axes[0].set(ylabel="change from the current at 1.2 V (%)")
    return save(plt, figure, out, "supply.png")


def plot_compliance(plt, data, out):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, key, pin, title in ((axes[0], "compliance_hi", "v(o1)", "high range"),
                                  (axes[1], "compliance_lo", "v(oc1)", "low range")):
        for corner, columns in data[key].items():
            color, line = STYLE[corner]
            keep = after(columns, SWEEP_START[key])
            voltage = [columns[pin][k] for k in keep]
            current = [-columns["i(vout)"][k] for k in keep]
            axis.plot(voltage, relative(current, voltage, 0.65), color=color, linestyle=line,
                      label=f"{corner}: {at_linear(voltage, current, 0.65) * 1e6:.3f} uA at 0.65 V")
        axis.axvspan(0.3, 1.0, color="0.9", zorder=0)
        for limit in (-2, 2):
            axis.axhline(limit, color="0.5", linewidth=0.8)
        axis.set(title=f"IOUT1 against its pin voltage, {title}", xlabel="V(IOUT1) (V)", ylim=(-3, 3))
        axis.legend(fontsize=7, loc="lower right")
    axes[0].set(ylabel="change from the current at 0.65 V (%)")
    return save(plt, figure, out, "compliance.png")


def plot_startup(plt, data, out):
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for corner, columns in data["startup"].items():
        color, line = STYLE[corner]
        keep = after(columns, -1.0, 3e-6)
        time = [(columns["time"][k] - 0.1e-6) * 1e6 for k in keep]
        for axis, name, row in zip(axes, ("i(v.xlh1.vsense)", "i(v.xll1.vsense)"), ("settle_hi", "settle_lo")):
            settle = data["values"][corner].get((row, corner))
            label = corner if settle is None else f"{corner}: 1% in {settle:.2f} us"
            axis.plot(time, [columns[name][k] * 1e6 for k in keep], color=color, linestyle=line, label=label)
    for axis, title in zip(axes, ("high range", "low range")):
        axis.axvline(2.0, color="0.5", linewidth=0.8)
        axis.set(title=f"IOUT1 after EN rises, {title}", xlabel="time from EN (us)", ylabel="IOUT1 (uA)")
        axis.legend()
    return save(plt, figure, out, "startup.png")


def plot_rangestep(plt, data, out):
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for corner, columns in data["rangestep"].items():
        color, line = STYLE[corner]
        for axis, edge in zip(axes, (4e-6, 8e-6)):
            keep = after(columns, edge - 0.5e-6, edge + 2.5e-6)
            axis.plot([(columns["time"][k] - edge) * 1e6 for k in keep],
                      [columns["i(v.xl1.vsense)"][k] * 1e6 for k in keep], color=color, linestyle=line, label=corner)
    axes[0].set(title="IOUT1 after RANGE rises (high to low)", xlabel="time from RANGE edge (us)", ylabel="IOUT1 (uA)")
    axes[1].set(title="IOUT1 after RANGE falls (low to high)", xlabel="time from RANGE edge (us)", ylabel="IOUT1 (uA)")
    for axis in axes:
        axis.legend()
    return save(plt, figure, out, "rangestep.png")


def plot_loop(plt, data, out):
    figure, axes = plt.subplots(2, 2, figsize=SIZE, sharex=True)
    for corner, columns in data["loop"].items():
        color, line = STYLE[corner]
        frequency = columns["frequency"]
        for column, (gain, phase) in enumerate((("db_eh", "ph_eh"), ("db_el", "ph_el"))):
            crossover, margin = data["margins"][corner][gain]
            label = f"{corner}: {crossover / 1e6:.2f} MHz, {margin:.1f} deg"
            axes[0][column].semilogx(frequency, columns[gain], color=color, linestyle=line, label=label)
            axes[1][column].semilogx(frequency, columns[phase], color=color, linestyle=line, label=corner)
    for column, title in enumerate(("high range", "low range")):
        axes[0][column].set(title=f"EA loop gain, {title}", ylabel="gain (dB)", ylim=(-60, 110))
        axes[0][column].axhline(0, color="0.5", linewidth=0.8)
        axes[0][column].legend(fontsize=7)
        axes[1][column].set(xlabel="frequency (Hz)", ylabel="phase (deg)")
        axes[1][column].axhline(-180, color="0.5", linewidth=0.8)
    return save(plt, figure, out, "loop.png")


def plot_psrr(plt, data, out):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for corner, columns in data["psrr"].items():
        color, line = STYLE[corner]
        for axis, name in zip(axes, ("rej_hi", "rej_lo")):
            axis.semilogx(columns["frequency"], columns[name], color=color, linestyle=line, label=corner)
    for axis, title in zip(axes, ("high range", "low range")):
        axis.set(title=f"Supply rejection of IOUT1, {title}", xlabel="frequency (Hz)")
        axis.legend()
    axes[0].set(ylabel="-20 log10(|dI/I| / |dVDD|) (dB re 1/V)")
    return save(plt, figure, out, "psrr.png")


def plot_noise(plt, data, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for key, name, range_name in (("noise_hi", "in_hi", "high"), ("noise_lo", "in_lo", "low")):
        for corner, columns in data[key].items():
            color, line = STYLE[corner]
            axis.loglog(columns["frequency"], [value * 1e12 for value in columns[name]], color=color,
                        linestyle=line, linewidth=1.6 if range_name == "high" else 0.8,
                        label=f"{range_name} range, {corner}")
    axis.set(title="IOUT1 current noise density into its lane (estimate from .noise)",
             xlabel="frequency (Hz)", ylabel="noise density (pA/sqrt(Hz))")
    axis.legend(fontsize=7)
    return save(plt, figure, out, "noise.png")


def plot_mismatch(plt, data, out):
    samples = data["samples"]
    count = len(samples["dout_pct"])
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for axis, name, title in ((axes[0], "dout_pct", "(IOUT1 - IOUT2) / mean at 12 uA"),
                              (axes[1], "ratio_err_pct", "range ratio error from 35/6")):
        values = samples[name]
        mean = sum(values) / len(values)
        axis.hist(values, bins=30, color="0.6", edgecolor="black", linewidth=0.5)
        axis.set(title=f"{title}\nmean {mean:.3f} %, sigma {sigma(values):.3f} %, {count} samples",
                 xlabel="%", ylabel="samples")
    return save(plt, figure, out, "mismatch.png")


def plot_layout(plt, data, out):
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for axis, (cell, path) in zip(axes, data["layout"].items()):
        axis.imshow(plt.imread(path))
        axis.set(title=cell)
        axis.axis("off")
    return save(plt, figure, out, "layout.png")


def plot_trim(plt, data, out):
    figure, axis = plt.subplots(figsize=SIZE)
    middle = TRIM_CODES.index(64)
    for corner, currents in data["trim"].items():
        color, line = STYLE[corner]
        axis.plot(TRIM_CODES, currents, color=color, linestyle=line, marker=".",
                  label=f"{corner}: {currents[0]:.2f}, {currents[middle]:.2f} and {currents[-1]:.2f} uA "
                        "at codes 0, 64 and 127")
    axis.axhline(TRIM_TARGET_UA, color="0.5", linewidth=0.8, label=f"{TRIM_TARGET_UA:.2f} uA")
    axis.axvline(64, color="0.8", linewidth=0.8)
    axis.set(title="Mean high-range output current against the trim code, 27 C and 1.2 V",
             xlabel="trim code (TRIM6 to TRIM0)", ylabel="output current (uA)", xlim=(-2, 129),
             xticks=[0, 16, 32, 48, 64, 80, 96, 112, 127])
    axis.legend(fontsize=7)
    return save(plt, figure, out, "trim_code.png")


PLOTS = (plot_supply, plot_compliance, plot_startup, plot_rangestep, plot_loop, plot_psrr, plot_noise,
         plot_mismatch, plot_layout, plot_trim)


# INPUTS
def load(runs, mismatch, layout):
    """Every input of the plots, read and checked before anything is drawn."""
    data = {
        "supply": curves(runs, "sweep", "supply.data", ["iout_hi", "iout_lo"]),
        "compliance_hi": curves(runs, "compliance", "compliance.data", ["v(o1)", "i(vout)"]),
        "compliance_lo": curves(runs, "sweep", "compliance_lo.data", ["v(oc1)", "i(vout)"]),
        "startup": curves(runs, "startup", "startup.data", ["i(v.xlh1.vsense)", "i(v.xll1.vsense)"]),
        "rangestep": curves(runs, "rangestep", "rangestep.data", ["i(v.xl1.vsense)"]),
        "loop": curves(runs, "loop", "loop.data", ["db_eh", "ph_eh", "db_el", "ph_el"]),
        "psrr": curves(runs, "psrr", "psrr.data", ["rej_hi", "rej_lo"]),
        "noise_hi": curves(runs, "noise", "noise_hi.data", ["in_hi"]),
        "noise_lo": curves(runs, "noise", "noise_lo.data", ["in_lo"]),
        "samples": read_samples(mismatch),
        "trim": trim_sweep(runs),
        "layout": {},
    }
    data["values"] = {corner: read_values(Path(runs) / corner / "spec" / "values.csv") for corner in data["loop"]}

    # The margins read off the written curves must be the bench's own, or the curves are not its.
    data["margins"] = {}
    for corner, columns in data["loop"].items():
        data["margins"][corner] = {}
        for gain, phase, row in (("db_eh", "ph_eh", "pm_ea_hi"), ("db_el", "ph_el", "pm_ea_lo")):
            crossover, margin = phase_margin(columns["frequency"], columns[gain], columns[phase])
            printed = data["values"][corner].get((row, corner))
            if printed is None:
                raise DataError(f"{Path(runs) / corner / 'spec' / 'values.csv'}: no row {row} at {corner}")
            if abs(margin - printed) > 1.0:
                raise DataError(f"loop.data at {corner}: margin {margin:.2f} deg, but the bench printed {printed:.2f}")
            data["margins"][corner][gain] = crossover, margin
    for cell in ("gd_tnet", "gd_ea"):
        path = Path(layout) / f"{cell}.png"
        if not path.is_file() or path.read_bytes()[:8] != b"\x89PNG\r\n\x1a\n":
            raise DataError(f"{path}: missing or not a PNG")
        data["layout"][cell] = path
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(description="Make the datasheet's plots.")
    parser.add_argument("--runs", default=ROOT / "build" / "datasheet", type=Path,
                        help="folder with one signoff sim output folder per corner")
    parser.add_argument("--mismatch", default=ROOT / "build" / "mismatch" / "run" / "spec" / "match", type=Path,
                        help="the match folder of a `make mismatch` run")
    parser.add_argument("--layout", default=ROOT / "layout", type=Path)
    parser.add_argument("--out", default=ROOT / "doc" / "plots", type=Path)
    parser.add_argument("--trim-only", action="store_true",
                        help="draw the trim plot alone, from the trim sweep's runs")
    args = parser.parse_args(argv)

    try:
        if args.trim_only:
            data, plots = {"trim": trim_sweep(args.runs)}, [plot_trim]
        else:
            data, plots = load(args.runs, args.mismatch, args.layout), PLOTS
        plt = pyplot()
        args.out.mkdir(parents=True, exist_ok=True)
        made = [plot(plt, data, args.out) for plot in plots]
    except DataError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    for path in made:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
