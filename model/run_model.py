#!/usr/bin/env python3
"""Model bench: block parameters at the corner, then the model's records in Icarus."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SOURCES = ["model/lipclk_model.sv", "rtl/lipclk_ctrl.sv", "tb/model_records_tb.sv"]

FIGURES = [
    "cold_lock_ns", "lock_vctrl_v", "phase_error_ps", "loop_gain",
    "record_cycles", "relock_worst_ns", "relock_mean_ns", "relock_best_ns",
    "relock_20us_ns", "relock_100us_ns", "relock_1ms_ns", "relock_3ms_ns", "relock_10ms_ns",
    "drift_10ms_mv", "gap_cases", "gap_relock_worst_ns", "gap_unrecovered", "wake_cases",
    "wake_relock_worst_ns", "wake_unrecovered", "recovery_early_rises", "early_rises",
]

# The long transistor runs of doc/long-runs.md, as the records bench replays them
CASES = {
    "long-gap4": ["+missing=4"],
    "long-gap50-relock": ["+missing=50"],
    "long-harmonic": ["+drop=0.3"],
    "long-wake-low": ["+hold=0.3"],
}
CASE_FIGURES = ["cold_lock_ns", "case_relocked", "case_relock_ns", "case_vctrl_least_v",
                "case_early_rises", "early_rises"]

OUTPUTS = ["model_cold_lock.csv", "model_record.csv", "model_sleep_curve.csv",
           "model_gap_record.csv", "model_wake_record.csv"]

NAME = re.compile(r"[a-z][a-z0-9_]*")


class ModelError(Exception):
    pass


def tcq_for(vdd):
    """Flop clock-to-Q in ns, picked by supply as the co-simulation wrapper does."""
    if vdd < 1.71:
        return 0.68
    if vdd > 1.89:
        return 0.21
    return 0.33


def parse_figures(text, required):
    """Figures from "name = number" lines; any other line without " = " is the simulator's own."""
    figures = {}
    for line in text.splitlines():
        if line.startswith(("FATAL", "ERROR")):
            raise ModelError(f"simulation failed: {line.strip()}")
        if " = " not in line:
            continue
        name, _, value = (part.strip() for part in line.partition(" = "))
        if not NAME.fullmatch(name):
            raise ModelError(f"garbled figure line: {line!r}")
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"garbled figure line: {line!r}") from None
        if not math.isfinite(number):
            raise ModelError(f"figure {name} is not a number: {value}")
        if name in figures:
            raise ModelError(f"figure {name} printed twice")
        figures[name] = number
    missing = [name for name in required if name not in figures]
    if missing:
        raise ModelError("missing figures: " + ", ".join(missing))
    return figures


def supply_of(params):
    """vdd_v of a parameter file; the model's own reader checks the rest."""
    with open(params) as source:
        for line in source:
            words = line.split()
            if words[:2] == ["s", "vdd_v"] and len(words) == 3:
                return float(words[2])
    raise ModelError(f"{params} has no vdd_v")


def run(command, log):
    """Standard output of a command that must succeed; both streams go to the log."""
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(log, "w") as output:
        output.write(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise ModelError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="parameter file to use instead of a new extraction")
    parser.add_argument("--case", choices=sorted(CASES),
                        help="replay one long transistor run instead of the records")
    args = parser.parse_args(argv)

    try:
        for name in ("SIGNOFF_DIR", "SIGNOFF_VDD"):
            if not os.environ.get(name):
                raise ModelError(f"{name} is not set")
        folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        os.makedirs(folder, exist_ok=True)

        # parameters at the corner; the extraction's own figures are passed on
        params = os.path.join(folder, "params.txt")
        extracted = {}
        if args.params:
            if os.path.abspath(args.params) != params:
                shutil.copyfile(args.params, params)
        else:
            if os.path.exists(params):
                os.remove(params)
            text = run([sys.executable, "model/extract.py", "--out", params],
                       os.path.join(folder, "extract.log"))
            extracted = parse_figures(text, [])
        if not os.path.isfile(params):
            raise ModelError(f"no parameter file {params}")
        if abs(supply_of(params) - vdd) > 1e-3:
            raise ModelError(f"{params} is for {supply_of(params)} V, the corner is at {vdd} V")

        # model, controller and records bench
        design = os.path.join(folder, "model_records.vvp")
        run(["iverilog", "-g2012", "-Wall", "-I", "tb", "-o", design] + SOURCES,
            os.path.join(folder, "iverilog.log"))
        outputs = ["model_cold_lock.csv"] if args.case else OUTPUTS
        for name in outputs:
            if os.path.exists(os.path.join(folder, name)):
                os.remove(os.path.join(folder, name))
        command = ["vvp", "-n", design, f"+params={params}", f"+tcq={tcq_for(vdd)}", f"+out={folder}"]
        if args.case:
            command += [f"+case={args.case}"] + CASES[args.case]
        log = os.path.join(folder, f"model_{args.case or 'records'}.log")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        text = run(command, log)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)

        figures = parse_figures(text, CASE_FIGURES if args.case else FIGURES)
        repeated = sorted(set(figures) & set(extracted))
        if repeated:
            raise ModelError("the extraction and the records bench both print " + ", ".join(repeated))
        figures.update(extracted)
        for name in outputs:
            path = os.path.join(folder, name)
            if not os.path.isfile(path) or os.path.getsize(path) == 0:
                raise ModelError(f"the records bench wrote no {name}")
    except (ValueError, OSError, ModelError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1

    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"run_model: {corner}, tcq {tcq_for(vdd)} ns, Icarus CPU {cpu:.1f} s", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
