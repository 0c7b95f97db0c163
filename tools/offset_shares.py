#!/usr/bin/env python3
"""Mismatch shares of the high-range output current, one device group at a time."""

import argparse
import math
import re
import shlex
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_bench import BenchError, figures  # noqa: E402

KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")
FIGURES = ("abs_err_hi_pct", "loop_error_mv")
REST = ()

# DEVICE GROUPS
# Every kit device of the match deck falls in exactly one group. A group with no names takes
# the devices of its cell that no other group names. lane is the bench's own load.
GROUPS = (
    ("ea_pair", "gd_ea", ("MP1S", "MP2S", "MP1D", "MP2D")),
    ("ea_load", "gd_ea", ("MN1S", "MN2S", "MN1D", "MN2D")),
    ("ea_rest", "gd_ea", REST),
    ("pass_copies", "gd_pass", ("MP0", "MP1A", "MP1B", "MP2")),
    ("pass_cascodes", "gd_pass", REST),
    ("mirror", "gd_mirror", REST),
    ("fvf_pair", "gd_fvf", ("MPA", "MPB")),
    ("fvf_rest", "gd_fvf", REST),
    ("bias", "gd_bias", REST),
    ("rsw", "gd_rsw", REST),
    ("tnet", "gd_tnet", REST),
    ("lanes", "lane", REST),
)
ALL, NONE = "all", "none"



class SharesError(Exception):
    pass


# DECK AND CELLS
def devices(text, source):
    """(cell, instance, line number) of every kit device in a netlist's subcircuits."""
    found, cell = [], None
    for number, line in enumerate(text.splitlines()):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise SharesError(f"{source}: a .subckt line without a name")
            cell = words[1]
        elif keyword == ".ends":
            cell = None
        elif keyword.startswith("x") and any(word in KIT_DEVICES for word in words[1:]):
            if cell is None:
                raise SharesError(f"{source}: kit device {words[0]} outside a subcircuit")
            if any(word.lower().startswith("mm_ok=") for word in words):
                raise SharesError(f"{source}: {cell}.{words[0]} sets mm_ok already")
            found.append((cell, words[0][1:].upper(), number))
    return found


def assign(found, source):
    """Group name of every (cell, instance); a named instance that is missing or a device in no group fails."""
    present = {(cell, instance) for cell, instance, _ in found}
    owner = {}
    for group, cell, names in GROUPS:
        for name in names:
            if (cell, name) not in present:
                raise SharesError(f"{source}: no device {name} in {cell}")
            owner[(cell, name)] = group
    rest = {cell: group for group, cell, names in GROUPS if not names}
    for cell, instance, _ in found:
        if (cell, instance) in owner:
            continue
        if cell not in rest:
            raise SharesError(f"{source}: {cell}.{instance} belongs to no group")
        owner[(cell, instance)] = rest[cell]
    cells = {cell for cell, _, _ in found}
    for group, cell, _ in GROUPS:
        if cell not in cells:
            raise SharesError(f"{source}: no kit device in cell {cell} of group {group}")
    return owner


def switch_off(text, owner, group):
    """The netlist with mm_ok=0 on every kit device outside group (all keeps every one, none keeps none)."""
    lines = text.splitlines()
    for cell, instance, number in devices(text, "netlist"):
        keep = group == ALL or owner[(cell, instance)] == group
        if not keep:
            lines[number] = lines[number].rstrip() + " mm_ok=0"
    return "\n".join(lines) + "\n"


def measured(deck):
    """The deck with its seed line found, and with the loop's input error added to its figures.

    V(B) - V(VC) in high range is what the loop leaves across the amplifier's inputs, so with
    mismatch in the amplifier alone it is the amplifier's input-referred offset, in the sign
    that raises the current.
    """
    if len(re.findall(r"^\.option\s+seed=\d+", deck, re.M | re.I)) != 1:
        raise SharesError("match deck: no single '.option seed=N' line")
    if not re.search(r"^\.include\s+cells\.spice\s*$", deck, re.M):
        raise SharesError("match deck: it does not include cells.spice")
    window = re.search(r"^meas tran hall avg \S+ (from=\S+ to=\S+)\s*$", deck, re.M)
    if not window:
        raise SharesError("match deck: no high-range window (meas tran hall)")
    for pattern, what in ((r"^save ", "save line"), (r"^tran ", "tran line"),
                          (r"^echo abs_err_hi_pct = ", "abs_err_hi_pct figure")):
        if len(re.findall(pattern, deck, re.M)) != 1:
            raise SharesError(f"match deck: no single {what}")
    deck = re.sub(r"^(save .*)$", r"\1 v(xdut.xcore.sns) v(xdut.vc)", deck, flags=re.M)
    added = (f"let loop_error = v(xdut.xcore.sns) - v(xdut.vc)\n"
             f"meas tran loop_error_hi avg loop_error {window.group(1)}\n"
             f"let loop_error_mv = loop_error_hi * 1e3\n"
             f"echo loop_error_mv = $&loop_error_mv\n")
    return re.sub(r"^(echo abs_err_hi_pct = )", lambda match: added + match.group(1), deck, flags=re.M)


def seeded(deck, seed):
    return re.sub(r"^(\.option\s+seed=)\d+", lambda match: f"{match.group(1)}{seed}", deck, flags=re.M | re.I)


def read_run(run):
    """Deck, cells and .spiceinit of the first sample of a signoff match run, checked."""
    sample = Path(run) / "spec" / "match" / "tt_sample_1"
    paths = {"deck": sample / "run.sp", "cells": sample / "cells.spice", "spiceinit": Path(run) / "spice" / ".spiceinit"}
    texts = {}
    for name, path in paths.items():
        if not path.is_file():
            raise SharesError(f"no {path}; run signoff sim ... match --schematic --out {run} first")
        texts[name] = path.read_text()
    return texts


# SIMULATION
def simulate(folder, seed, ngspice):
    """One seed of one group's folder; the figures of its log."""
    deck = f"run_{seed}.sp"
    done = subprocess.run([*shlex.split(ngspice), "-b", deck], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"run_{seed}.log").write_text(log)
    if done.returncode != 0:
        raise SharesError(f"{folder / deck}: ngspice exited with {done.returncode}")
    try:
        values = figures(log, FIGURES, str(folder / deck))
    except BenchError as error:
        raise SharesError(str(error)) from None
    if abs(values["abs_err_hi_pct"]) > 50:
        raise SharesError(f"{folder / deck}: the current is {values['abs_err_hi_pct']:+.3g}% off 12 uA, no working loop")
    return values


def run_groups(texts, work, seeds, jobs, ngspice):
    """{group: [figures of each seed]} for every group, all devices and none."""
    owner = assign(devices(texts["cells"], "cells.spice") + devices(texts["deck"], "match deck"), "match run")
    deck = measured(texts["deck"])

    names = [group for group, _, _ in GROUPS] + [ALL, NONE]
    tasks = []
    for group in names:
        folder = Path(work) / group
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(texts["spiceinit"])
        (folder / "cells.spice").write_text(switch_off(texts["cells"], owner, group))
        group_deck = switch_off(deck, owner, group)
        for seed in seeds:
            (folder / f"run_{seed}.sp").write_text(seeded(group_deck, seed))
            tasks.append((group, folder, seed))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda task: simulate(task[1], task[2], ngspice), tasks))
    values = {group: [] for group in names}
    for (group, _, _), result in zip(tasks, results):
        values[group].append(result)
    return values


# STATISTICS
def summary(values):
    """Mean and sigma of each figure of each group, the root sum of squares of the shares, and the largest share."""
    table = {}
    for group, samples in values.items():
        if len(samples) < 2:
            raise SharesError(f"{group}: {len(samples)} samples, a sigma needs two or more")
        table[group] = {}
        for name in FIGURES:
            column = [sample[name] for sample in samples]
            table[group][name] = (statistics.fmean(column), statistics.stdev(column))
    shares = [group for group, _, _ in GROUPS]
    rss = math.sqrt(sum(table[group]["abs_err_hi_pct"][1] ** 2 for group in shares))
    largest = max(shares, key=lambda group: table[group]["abs_err_hi_pct"][1])
    return table, rss, largest


def report(table, rss, largest, seeds):
    whole = table[ALL]["abs_err_hi_pct"][1]
    lines = [f"Mismatch shares of abs_err_hi_pct over {len(seeds)} seeds ({seeds[0]} to {seeds[-1]}), tt",
             "",
             f"{'group':<15} {'mean %':>9} {'sigma %':>9} {'of all':>7} {'loop error sigma mV':>20}"]
    for group in [group for group, _, _ in GROUPS] + [ALL, NONE]:
        mean, sigma = table[group]["abs_err_hi_pct"]
        share = sigma ** 2 / whole ** 2 * 100 if whole > 0 else float("nan")
        error_sigma = table[group]["loop_error_mv"][1]
        lines.append(f"{group:<15} {mean:>9.4f} {sigma:>9.4f} {share:>6.1f}% {error_sigma:>20.4f}")
    lines += ["",
              f"abs_sigma_all_pct = {whole:.4g}",
              f"abs_sigma_rss_pct = {rss:.4g}",
              f"rss_over_all = {rss / whole:.4g}",
              f"largest_share = {largest}"]
    return "\n".join(lines)


def check_sum(table, rss, samples):
    """The whole against the root sum of squares of its shares, within three standard errors.

    A sigma from n samples has a relative standard error near 1 / sqrt(2 (n - 1)), and the ratio
    of two such estimates about sqrt(2) times that. A wider gap means a device without a group or
    shares that do not add.
    """
    whole = table[ALL]["abs_err_hi_pct"][1]
    band = math.exp(3 / math.sqrt(samples - 1))
    if whole <= 0 or not 1 / band <= rss / whole <= band:
        raise SharesError(f"the shares add up to {rss:.4g}% in RSS against {whole:.4g}% with every device mismatched")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="output folder of a signoff sim match run")
    parser.add_argument("--work", required=True, help="folder for the edited decks and their logs")
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    if args.seeds < 2 or args.jobs < 1:
        parser.error("--seeds needs 2 or more and --jobs 1 or more")

    try:
        seeds = list(range(1, args.seeds + 1))
        values = run_groups(read_run(args.run), args.work, seeds, args.jobs, args.ngspice)
        table, rss, largest = summary(values)
        text = report(table, rss, largest, seeds)
        print(text)
        Path(args.work, "shares.txt").write_text(text + "\n")
        check_sum(table, rss, len(seeds))
    except (SharesError, OSError) as error:
        print(f"offset shares failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
