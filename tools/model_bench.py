#!/usr/bin/env python3
"""Model bench: the model's parameters from block simulations, and its output currents against the transistors'."""

import math
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "model" / "goalder_model.sv"
MODEL_BENCH = ROOT / "benches" / "model_tb.sv"
VREF = 0.4
OUTPUTS = (1, 2, 3, 4)
MIDDLE_CODE = 64
NETWORK_CODES = (0, MIDDLE_CODE, 127)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PAIR = re.compile(r"^([A-Za-z_]\w*)\s+(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|unable to open|undefined parameter|failed!|too (few|many) parameters",
                   re.I | re.M)

# The parameter file's names, in the order the model's file lists them.
NETWORK = ("rt_hi_ohm", "rt_lo_ohm", "rout_hi_ohm", "rout_lo_ohm")
PARAMETERS = ("vref_v", *NETWORK, *(name.replace("_ohm", f"_{code}_ohm") for code in (0, 127) for name in NETWORK),
              "fvf_err_hi_v", "fvf_err_lo_v", "ea_gain", "ea_error_v", "ea_out_v", "g_hi_v", "g_lo_v",
              "copy_hi", "copy_lo", *(f"share_{r}_{k}" for r in ("hi", "lo") for k in OUTPUTS), "tau_en_s",
              "tau_range_s", "tau_trim_s")
CIRCUIT = (*(f"{r}_{k}" for r in ("hi", "lo", "trim") for k in OUTPUTS), "settle_en_s", "settle_down_s",
           "settle_up_s", "settle_trim_s")


class BenchError(Exception):
    pass


# PARSING
def number(text, name, source):
    """A finite float, or BenchError naming where the value came from."""
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{source}: {name} reads '{text}', not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{source}: {name} is {text}")
    return value


def named(text, pattern, names, source):
    """The named values of the lines that pattern matches; a missing name fails."""
    found = {}
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if match and match[1] in names:
            found[match[1]] = number(match[2], match[1], source)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no {', '.join(missing)} in the output")
    return found


def figures(log, names, source):
    """The named 'name = value' figures of an ngspice log; a simulator error or a missing name fails."""
    bad = ERROR.search(log)
    if bad:
        raise BenchError(f"{source}: simulator error: {bad.group(0).strip()}")
    return named(log, FIGURE, names, source)


def pairs(text, names, source):
    """The named 'name value' lines that the model's bench prints; VVP errors or a missing name fail."""
    if re.search(r"VVP ERROR|\berror\b|\bfatal\b", text, re.I):
        raise BenchError(f"{source}: {next(l for l in text.splitlines() if re.search(r'error|fatal', l, re.I))}")
    return named(text, PAIR, names, source)


# TRIM CODES OF THE RUN
def trim_codes(environment):
    """The row's code (signoff's SIGNOFF_TRIM_CODE, the middle code without one) and the far end it steps to."""
    text = environment.get("SIGNOFF_TRIM_CODE", str(MIDDLE_CODE))
    value = number(text, "SIGNOFF_TRIM_CODE", "environment")
    if value != int(value) or not 0 <= value <= 127:
        raise BenchError(f"environment: SIGNOFF_TRIM_CODE reads '{text}', not a code from 0 to 127")
    code = int(value)
    return code, 127 if code < MIDDLE_CODE else 0


# PARAMETERS FROM THE BLOCKS
def parameters(tnet, fvf, ea, mirror, passes, circuit, code, step_to):
    """The model's parameters from the block figures, and its time constants from the whole circuit.

    tnet holds the network's figures at each of NETWORK_CODES. The enable response goes from
    zero, so its 1% settling takes ln(100) time constants. The range response is fitted to the
    slower of the two range changes, which the model reaches on the step down, whose distance
    is (I_hi - I_lo) against a band of 1% of I_lo. The trim response is fitted to the step from
    the row's code to step_to in high range, whose distance is |I_code - I_step| against 1% of
    I_step.
    """
    p = {"vref_v": VREF}
    for name in NETWORK:
        p[name] = tnet[MIDDLE_CODE][name]
        for end in (0, 127):
            p[name.replace("_ohm", f"_{end}_ohm")] = tnet[end][name]
    p["fvf_err_hi_v"] = fvf["fvf_err_hi_v"]
    p["fvf_err_lo_v"] = fvf["fvf_err_lo_v"]
    p["ea_gain"] = ea["ea_gain"]
    p["ea_error_v"] = ea["ea_error_v"]
    p["ea_out_v"] = ea["ea_out_v"]
    for name in ("g_hi_v", "g_lo_v"):
        p[name] = passes[name]
    p["copy_hi"] = passes["copy_hi"]
    p["copy_lo"] = passes["copy_lo"]
    for r in ("hi", "lo"):
        for k in OUTPUTS:
            p[f"share_{r}_{k}"] = mirror[f"share_{r}_{k}"]
    for name, value in p.items():
        if name != "fvf_err_hi_v" and name != "fvf_err_lo_v" and name != "ea_error_v" and value <= 0:
            raise BenchError(f"parameter {name} is {value}, which no working block gives")
    for r in ("hi", "lo"):
        ends = [tnet[end][f"rt_{r}_ohm"] for end in NETWORK_CODES]
        if not ends[0] < ends[1] < ends[2]:
            raise BenchError(f"R_T,{r} at codes {NETWORK_CODES} is {ends} ohm, which does not rise with the code")

    i_hi = sum(circuit[f"hi_{k}"] for k in OUTPUTS) / 4
    i_lo = sum(circuit[f"lo_{k}"] for k in OUTPUTS) / 4
    if not 0 < i_lo < i_hi:
        raise BenchError(f"the whole circuit gives {i_hi:.4g} A high and {i_lo:.4g} A low")
    range_worst = max(circuit["settle_down_s"], circuit["settle_up_s"])
    p["tau_en_s"] = max(circuit["settle_en_s"], 0) / math.log(100)
    p["tau_range_s"] = max(range_worst, 0) / math.log((i_hi - i_lo) / (0.01 * i_lo))

    # The current falls as the code rises.
    i_step = sum(circuit[f"trim_{k}"] for k in OUTPUTS) / 4
    if i_step <= 0 or (i_step - i_hi) * (step_to - code) >= 0:
        raise BenchError(f"the whole circuit gives {i_hi:.4g} A at code {code} and {i_step:.4g} A at code {step_to}")
    distance = abs(i_hi - i_step) / (0.01 * i_step)
    if distance <= 1:
        raise BenchError(f"the trim step from code {code} to {step_to} moves the current by only {distance:.3g}%")
    p["tau_trim_s"] = max(circuit["settle_trim_s"], 0) / math.log(distance)
    for name in ("tau_en_s", "tau_range_s", "tau_trim_s"):
        if p[name] <= 0:
            raise BenchError(f"the whole circuit gives no settling time for {name}")
    return p


def write_parameters(p, path, corner):
    lines = [f"# Generated by tools/model_bench.py at the {corner} corner: goalder_model's parameters."]
    lines += [f"{name} {p[name]:.9e}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


# COMPARISON
def worst_error_pct(model, transistors, prefix):
    """Largest |model - transistors| / transistors over the four outputs, in percent, with its output."""
    worst, which = -1.0, None
    for k in OUTPUTS:
        name = f"{prefix}_{k}"
        reference = transistors[name]
        if reference <= 0:
            raise BenchError(f"transistors give {reference:.4g} A on {name}")
        error = abs(model[name] - reference) / reference * 100
        if error > worst:
            worst, which = error, k
    return worst, which


# SIMULATION
def deck_body(name, values):
    """A block deck from benches/model with the chained values as parameters.

    The values go last, because the last .param of a name wins: the header may carry the row's
    trim_code and benches/trim.inc the middle code.
    """
    text = (DECKS / f"{name}.cir").read_text()
    title, _, body = text.partition("\n")
    body = body.replace("$ROOT", str(ROOT)).rstrip()
    if not body.lower().endswith("\n.end"):
        raise BenchError(f"{name}.cir does not end with .end")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    params = "".join(f".param {key}={value:.12g}\n" for key, value in values.items())
    return f"{title}\n.include {header}\n.include {netlist}\n{body[:-len('.end')]}{params}.end\n"


def simulate(name, values, names, folder, run_name=None):
    """Run one deck in its own folder (run_name, or the deck's name) and return its named figures."""
    run = Path(folder) / (run_name or name)
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text(deck_body(name, values))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (run / "run.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{run_name or name}: ngspice exited with {done.returncode}; see {run / 'run.log'}")
    return figures(log, names, f"{run_name or name} deck")


def run_model(parameter_file, folder, code=MIDDLE_CODE, step_to=0):
    build = Path(folder) / "model"
    build.mkdir(parents=True, exist_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(build / "model.vvp"), str(MODEL), str(MODEL_BENCH)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog: {compiled.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(build / "model.vvp"), f"+goalder_params={parameter_file}",
                           f"+trim_code={code}", f"+trim_to={step_to}"], capture_output=True, text=True)
    text = done.stdout + done.stderr
    (build / "run.log").write_text(text)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode}; see {build / 'run.log'}")
    return pairs(text, CIRCUIT, "model run")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    code, step_to = trim_codes(os.environ)

    # The whole circuit runs beside the block chain.
    circuit, failure = {}, []

    def whole_circuit():
        try:
            circuit.update(simulate("circuit", {"vref": VREF, "trim_code": code, "trim_to": step_to}, CIRCUIT, folder))
        except BenchError as error:
            failure.append(error)

    thread = threading.Thread(target=whole_circuit)
    thread.start()

    # BLOCKS, EACH AT ITS NEIGHBOURS' LEVELS
    # The network runs at the codes that the model interpolates between, the rest at the middle code.
    tnet = {end: simulate("tnet", {"vref": VREF, "trim_code": end}, NETWORK, folder, f"tnet_{end}")
            for end in NETWORK_CODES}
    middle = tnet[MIDDLE_CODE]
    current = {"i_hi": VREF / middle["rt_hi_ohm"], "i_lo": VREF / middle["rt_lo_ohm"]}
    fvf = simulate("fvf", {"vref": VREF, "trim_code": MIDDLE_CODE, **current}, ["fvf_err_hi_v", "fvf_err_lo_v", "pcas_v"],
                   folder)
    thevenin = {"rth": middle["rout_hi_ohm"], "vth": VREF - current["i_hi"] * middle["rout_hi_ohm"]}
    ea = simulate("ea", {"vref": VREF, **thevenin}, ["ea_error_v", "ea_out_v", "ea_ipass_a", "ea_gain"], folder)
    if abs(ea["ea_ipass_a"] / current["i_hi"] - 1) > 0.1:
        raise BenchError(f"ea deck: the pass pair carries {ea['ea_ipass_a']:.4g} A, not the high range's current")
    mirror_names = [f"share_{r}_{k}" for r in ("hi", "lo") for k in OUTPUTS]
    mirror_names += ["icopy_hi_v", "icopy_lo_v", "ibias_hi_v", "ibias_lo_v"]
    mirror = simulate("mirror", current, mirror_names, folder)
    levels = {name: mirror[name] for name in ("icopy_hi_v", "icopy_lo_v", "ibias_hi_v", "ibias_lo_v")}
    passes = simulate("pass", {"vref": VREF, "pcas": fvf["pcas_v"], **current, **levels},
                      ["g_hi_v", "g_lo_v", "copy_hi", "copy_lo", "bias_hi", "bias_lo"], folder)

    thread.join()
    if failure:
        raise failure[0]

    p = parameters(tnet, fvf, ea, mirror, passes, circuit, code, step_to)
    parameter_file = folder / "goalder_model.params"
    write_parameters(p, parameter_file, corner)
    model = run_model(parameter_file, folder, code, step_to)

    # FIGURES
    err_hi, _ = worst_error_pct(model, circuit, "hi")
    err_lo, _ = worst_error_pct(model, circuit, "lo")
    err_step, _ = worst_error_pct(model, circuit, "trim")
    mean = lambda values, r: sum(values[f"{r}_{k}"] for k in OUTPUTS) / 4 * 1e6
    print(f"iout_hi_model_ua = {mean(model, 'hi'):.6g}")
    print(f"iout_hi_transistors_ua = {mean(circuit, 'hi'):.6g}")
    print(f"iout_lo_model_ua = {mean(model, 'lo'):.6g}")
    print(f"iout_lo_transistors_ua = {mean(circuit, 'lo'):.6g}")
    print(f"err_hi_pct = {err_hi:.6g}")
    print(f"err_lo_pct = {err_lo:.6g}")
    print(f"err_step_pct = {err_step:.6g}")
    print(f"settle_en_transistors_us = {circuit['settle_en_s'] * 1e6:.6g}")
    print(f"settle_en_model_us = {model['settle_en_s'] * 1e6:.6g}")
    print(f"settle_range_transistors_us = {max(circuit['settle_down_s'], circuit['settle_up_s']) * 1e6:.6g}")
    print(f"settle_range_model_us = {max(model['settle_down_s'], model['settle_up_s']) * 1e6:.6g}")
    print(f"settle_trim_transistors_us = {circuit['settle_trim_s'] * 1e6:.6g}")
    print(f"settle_trim_model_us = {model['settle_trim_s'] * 1e6:.6g}")


def run():
    """main() with every failure as a message and exit code 1."""
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run())
