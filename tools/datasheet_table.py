#!/usr/bin/env python3
"""Generates the electrical table of doc/datasheet.rst from a sign-off run and the datasheet runs.

Usage: tools/datasheet_table.py [--signoff build/signoff] [--datasheet build/datasheet]
                                [--mismatch build/mismatch/run]
The tables are printed as reStructuredText for doc/datasheet.rst.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
COLUMNS = ("schematic", "extracted", "model")


class DataError(Exception):
    pass


# ENTRIES
# Each source is (bench, figure, scale, corners) read from the bench's log at each of its corners
# (all three unless the sign-off runs the bench at fewer), ("ratio", a, b) for the quotient of two
# sources, or ("sigma", row) for a statistic that signoff wrote. The columns are schematic,
# extracted core and model, and None leaves a cell empty.
def figure(bench, name, scale=1.0, corners=CORNERS):
    return ("figure", bench, name, scale, tuple(corners))


def sigma(row):
    return ("sigma", row)


def ratio(numerator, denominator):
    return ("ratio", numerator, denominator)


IOUT_HI_MODEL = figure("model", "iout_hi_model_ua")
IOUT_LO_MODEL = figure("model", "iout_lo_model_ua")

SECTIONS = [
    ("Normal operation (EN = 1)", [
        ("Output current, high range", "RANGE = 0, each output", "uA",
         figure("dc", "iout_hi_ua"), figure("dc", "iout_hi_ua"), IOUT_HI_MODEL),
        ("Output current, low range", "RANGE = 1, each output", "uA",
         figure("dc", "iout_lo_ua"), figure("dc", "iout_lo_ua"), IOUT_LO_MODEL),
        ("Range ratio", "high range / low range", "",
         figure("dc", "ratio"), figure("dc", "ratio"), ratio(IOUT_HI_MODEL, IOUT_LO_MODEL)),
        ("Supply current", "high range, outputs included", "uA",
         figure("dc", "idd_hi_ua"), figure("dc", "idd_hi_ua"), None),
        ("Line regulation, high range", "VDD 1.08 V to 1.32 V, DC", "%",
         figure("line", "line_hi_pct"), figure("line", "line_hi_pct"), None),
        ("Line regulation, low range", "VDD 1.08 V to 1.32 V, DC", "%",
         figure("line", "line_lo_pct"), figure("line", "line_lo_pct"), None),
        ("Compliance, high range", "V(IOUT) 0.3 V to 1.0 V", "%",
         figure("compliance", "dev_pct"), figure("compliance", "dev_pct", corners=("ss_cold",)), None),
        ("Compliance, low range", "V(IOUT) 0.3 V to 1.0 V", "%",
         figure("sweep", "compliance_lo_pct"), None, None),
        ("Mean shift under supply ripple, high range", "50 mV, 100 MHz square wave", "%",
         figure("ripple", "shift_hi_pct"), figure("ripple", "shift_hi_pct"), None),
        ("Mean shift under supply ripple, low range", "50 mV, 100 MHz square wave", "%",
         figure("ripple", "shift_lo_pct"), figure("ripple", "shift_lo_pct"), None),
        ("Supply rejection, high range", "1 kHz", "dB",
         figure("psrr", "psrr_hi_1k_db"), None, None),
        ("Supply rejection, high range", "1 MHz", "dB",
         figure("psrr", "psrr_hi_1m_db"), None, None),
        ("Supply rejection, low range", "1 kHz", "dB",
         figure("psrr", "psrr_lo_1k_db"), None, None),
        ("Supply rejection, low range", "1 MHz", "dB",
         figure("psrr", "psrr_lo_1m_db"), None, None),
        ("Output noise density, high range", "1 kHz, .noise estimate", "pA/rtHz",
         figure("noise", "noise_hi_1k_pa"), None, None),
        ("Output noise density, high range", "1 MHz, .noise estimate", "pA/rtHz",
         figure("noise", "noise_hi_1m_pa"), None, None),
        ("Output noise density, low range", "1 kHz, .noise estimate", "pA/rtHz",
         figure("noise", "noise_lo_1k_pa"), None, None),
        ("Output noise density, low range", "1 MHz, .noise estimate", "pA/rtHz",
         figure("noise", "noise_lo_1m_pa"), None, None),
        ("Amplifier DC gain, high range", "in the loop", "dB",
         figure("loop", "gain_ea_hi_db"), figure("loop", "gain_ea_hi_db"), None),
        ("Amplifier DC gain, low range", "in the loop", "dB",
         figure("loop", "gain_ea_lo_db"), figure("loop", "gain_ea_lo_db"), None),
        ("Amplifier input error, high range", "magnitude", "mV",
         figure("dc", "verr_hi_mv"), figure("dc", "verr_hi_mv"), None),
        ("Amplifier input error, low range", "magnitude", "mV",
         figure("dc", "verr_lo_mv"), figure("dc", "verr_lo_mv"), None),
        ("Phase margin, amplifier loop, high range", "", "deg",
         figure("loop", "pm_ea_hi_deg"), figure("loop", "pm_ea_hi_deg"), None),
        ("Phase margin, amplifier loop, low range", "", "deg",
         figure("loop", "pm_ea_lo_deg"), figure("loop", "pm_ea_lo_deg"), None),
        ("Phase margin, VC buffer, high range", "", "deg",
         figure("loop", "pm_fvf_hi_deg"), figure("loop", "pm_fvf_hi_deg"), None),
        ("Phase margin, VC buffer, low range", "", "deg",
         figure("loop", "pm_fvf_lo_deg"), figure("loop", "pm_fvf_lo_deg"), None),
    ]),
    ("Disabled (EN = 0)", [
        ("Output leakage, high range", "largest of the four outputs", "nA",
         figure("off", "off_iout_hi_na"), None, None),
        ("Output leakage, low range", "largest of the four outputs", "nA",
         figure("off", "off_iout_lo_na"), None, None),
        ("Supply current", "RANGE = 0", "nA",
         figure("off", "off_idd_hi_na"), None, None),
    ]),
    ("Power-up", [
        ("Settling from EN, high range", "to within 1%", "us",
         figure("startup", "settle_hi_us"), figure("startup", "settle_hi_us"),
         figure("model", "settle_en_model_us")),
        ("Settling from EN, low range", "to within 1%", "us",
         figure("startup", "settle_lo_us"), figure("startup", "settle_lo_us"), None),
        ("Bias start from EN", "", "us",
         figure("startup", "bias_en_us"), figure("startup", "bias_en_us"), None),
        ("Settling after the supply ramp", "0 V to VDD in 10 us, EN tied to VDD", "us",
         figure("startup", "ramp_settle_us"), figure("startup", "ramp_settle_us"), None),
        ("READY from EN", "50 MHz clock", "us",
         figure("dc", "ready_hi_us"), figure("dc", "ready_hi_us"), None),
        ("READY after settling, high range", "margin to the 1% settling", "us",
         figure("dc", "ready_margin_hi_us"), figure("dc", "ready_margin_hi_us"), None),
        ("READY after settling, low range", "margin to the 1% settling", "us",
         figure("dc", "ready_margin_lo_us"), figure("dc", "ready_margin_lo_us"), None),
    ]),
    ("Range change (EN = 1)", [
        ("Settling, high to low range", "RANGE rises, to within 1%", "us",
         figure("rangestep", "settle_down_us"), figure("rangestep", "settle_down_us"),
         figure("model", "settle_range_model_us")),
        ("Settling, low to high range", "RANGE falls, to within 1%", "us",
         figure("rangestep", "settle_up_us"), figure("rangestep", "settle_up_us"),
         figure("model", "settle_range_model_us")),
    ]),
    ("Matching", [
        ("Output-to-output sigma", "(IOUT1 - IOUT2) / mean, high range", "%",
         None, sigma("out_match"), None),
        ("Range-ratio sigma", "ratio error from 35/6", "%",
         None, sigma("ratio_sigma"), None),
    ]),
]


# READING
def read_figures(path):
    """Every 'name = number' line of a bench log, the last one winning."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def bench_log(spec, bench, corner):
    folder = Path(spec) / bench / corner
    return folder / ("command.log" if (folder / "command.log").is_file() else "run.log")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DataError(f"{where}: {text} is not finite")
    return value


class Runs:
    """Figures of one source column, read on demand and kept."""

    def __init__(self, folder, per_corner=False, sigma_values=None):
        self.folder = Path(folder)
        self.per_corner = per_corner
        self.sigma_values = Path(sigma_values) if sigma_values else self.folder / "values.csv"
        self.logs = {}

    def spec(self, corner):
        return self.folder / corner / "spec" if self.per_corner else self.folder

    def figure(self, bench, name, corner):
        log = bench_log(self.spec(corner), bench, corner)
        if log not in self.logs:
            self.logs[log] = read_figures(log)
        if name not in self.logs[log]:
            raise DataError(f"{log}: no figure {name}")
        return number(self.logs[log][name], f"{log}, {name}")

    def sigma(self, row):
        path = self.sigma_values
        if not path.is_file():
            raise DataError(f"{path}: no such file")
        with path.open(newline="") as handle:
            for record in csv.DictReader(handle):
                if record.get("row") == row:
                    return number(record.get("value", ""), f"{path}, {row}")
        raise DataError(f"{path}: no row {row}")


def values(runs, source):
    """{corner: value} of one source in one column."""
    kind = source[0]
    if kind == "figure":
        _, bench, name, scale, corners = source
        return {corner: runs.figure(bench, name, corner) * scale for corner in corners}
    if kind == "ratio":
        top, bottom = values(runs, source[1]), values(runs, source[2])
        if any(value == 0 for value in bottom.values()):
            raise DataError(f"ratio with a zero denominator: {source[2]}")
        if set(top) != set(bottom):
            raise DataError(f"ratio of sources at different corners: {source[1]}, {source[2]}")
        return {corner: top[corner] / bottom[corner] for corner in top}
    if kind == "sigma":
        return {"tt": runs.sigma(source[1])}
    raise DataError(f"unknown source {source!r}")


# FORMATTING
def text(value):
    return f"{value:.4g}"


def spread(corner_values):
    """'min / typ / max' over the corners, typ at tt, or one corner's value alone, named unless tt."""
    if len(corner_values) == 1:
        (corner, value), = corner_values.items()
        return text(value) if corner == "tt" else f"{text(value)} ({corner})"
    if set(corner_values) != set(CORNERS):
        raise DataError(f"figures at {', '.join(sorted(corner_values))}: need one corner or all three")
    ordered = sorted(corner_values.values())
    return f"{text(ordered[0])} / {text(corner_values['tt'])} / {text(ordered[-1])}"


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    head = "+" + "+".join("=" * (width + 2) for width in widths) + "+"

    def line(cells):
        return "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)) + " |"

    out = [rule, line(header), head]
    for row in rows:
        out += [line(row), rule]
    return "\n".join(out)


def tables(columns):
    """One table per section; columns maps a column name to its Runs, or None for none."""
    out = []
    for title, entries in SECTIONS:
        rows = []
        for parameter, condition, unit, *sources in entries:
            cells = []
            for name, source in zip(COLUMNS, sources):
                cells.append(spread(values(columns[name], source)) if source else "")
            bench = next(source for source in sources if source)
            rows.append([parameter, condition, bench[1] if bench[0] == "figure" else "match", *cells, unit])
        out.append(f"{title}\n{'~' * len(title)}\n\n"
                   + rst_table(["Parameter", "Conditions", "Bench", "Schematic", "Extracted core", "Model",
                                "Unit"], rows))
    return "\n\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the datasheet's electrical tables.")
    parser.add_argument("--signoff", default=ROOT / "build" / "signoff", type=Path,
                        help="signoff run's output folder, with goalder/spec inside")
    parser.add_argument("--datasheet", default=ROOT / "build" / "datasheet", type=Path,
                        help="make datasheet's output folder, with one folder per corner")
    parser.add_argument("--mismatch", default=ROOT / "build" / "mismatch" / "run", type=Path,
                        help="make mismatch's output folder")
    args = parser.parse_args(argv)

    # The sigmas come from the 300 samples of make mismatch, whose core is extracted as in CI.
    columns = {
        "schematic": Runs(args.datasheet, per_corner=True),
        "extracted": Runs(args.signoff / "goalder" / "spec", sigma_values=args.mismatch / "spec" / "values.csv"),
        "model": Runs(args.signoff / "goalder" / "spec"),
    }
    try:
        print(tables(columns), end="")
    except DataError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
