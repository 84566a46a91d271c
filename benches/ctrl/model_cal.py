#!/usr/bin/env python3
"""Controller calibration around the Verilog-A model."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
DECK = os.path.join(HERE, "model_cal.sp")
DECK_NAME = "model_cal.sp"
LOG_NAME = "model_cal.log"
SECONDS_NAME = "seconds"
SUMMARY_NAME = "summary"

CODES = 32
OS_MID = 32
MAX_STEPS = 1
PARAM = re.compile(r"^\.param\s+([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FIGURE = re.compile(r"^(done_us|code|os) = (.*)$")
BALANCE_PARAMS = ("g1", "rcg", "acs", "code_ref", "dac_fixed", "gm_law", "fcg", "fcs", "ftone", "imbalance_db")

# Short run: every imbalance of the list, offsets inside the trim range and off its steps
SHORT_CASES = [
    (-1.5, -9.3e-3), (-1.5, 4.1e-3),
    (-0.5, -2.6e-3), (-0.5, 11.3e-3),
    (0.0, -6.9e-3), (0.0, 0.3e-3),
    (0.7, -12.1e-3), (0.7, 7.7e-3),
    (1.5, -4.6e-3), (1.5, 2.2e-3),
]

# Sweep: -3 to +3 dB by 0.25 dB; offsets from -14.225 mV by 0.7 mV, so none sits on an
# exact multiple of the 0.45 mV trim step, where the comparator ties.
SWEEP_IMBALANCES = [round(-3.0 + 0.25*k, 2) for k in range(25)]
SWEEP_OFFSETS = [round((-14.225 + 0.7*k)*1e-3, 6) for k in range(41)]


class RunError(Exception):
    pass


def deck_params(text):
    """Every single `.param name=value` line of a deck, as numbers."""
    params = {}
    for line in text.splitlines():
        match = PARAM.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            params[name] = float(value)
        except ValueError:
            raise RunError(f".param {name}={value} is not a plain number")
    return params


def path_ratio(params, code):
    """CS over CG amplitude at the tone for one code, by the model's own equations."""
    f = params["ftone"]
    cs = (params["acs"]
          * ((params["dac_fixed"] + code)/(params["dac_fixed"] + params["code_ref"]))**params["gm_law"]
          * 10**(params["imbalance_db"]/20)/math.hypot(1.0, f/params["fcs"]))
    cg = params["rcg"]*params["g1"]/math.hypot(1.0, f/params["fcg"])
    return cs/cg


def balance(params):
    """The code of equal path amplitudes (unbounded, real) and the DAC code nearest to it in dB."""
    missing = [name for name in BALANCE_PARAMS if name not in params]
    if missing:
        raise RunError("deck lacks .param " + ", ".join(missing))
    if params["gm_law"] <= 0:
        raise RunError("gm_law must be positive")
    at_ref = path_ratio(params, params["code_ref"])
    exact = (params["dac_fixed"] + params["code_ref"])*at_ref**(-1.0/params["gm_law"]) - params["dac_fixed"]
    code = min(range(CODES), key=lambda c: abs(math.log(path_ratio(params, c))))
    return exact, code


def case_deck(text, root, imbalance_db, det_offset):
    """The deck with the project's root and one case's imbalance and offset."""
    lines = []
    seen = set()
    for line in text.splitlines():
        match = PARAM.match(line.strip())
        if match and match.group(1) == "imbalance_db":
            line = f".param imbalance_db={imbalance_db:.6g}"
            seen.add("imbalance_db")
        elif match and match.group(1) == "det_offset":
            line = f".param det_offset={det_offset:.6g}"
            seen.add("det_offset")
        lines.append(line.replace("$ROOT", root))
    if seen != {"imbalance_db", "det_offset"}:
        raise RunError("deck lacks .param imbalance_db or .param det_offset")
    return "\n".join(lines) + "\n"


def log_figures(text):
    """done_us, code and os from an ngspice log; each once, numeric and in range."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise RunError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise RunError(f"{name} = {value.strip() or '(nothing)'}")
    for name in ("done_us", "code", "os"):
        if name not in found:
            raise RunError(f"no {name} line")
    for name, top in (("code", CODES), ("os", 2*OS_MID)):
        value = found[name]
        if not math.isfinite(value) or value != int(value) or not 0 <= value < top:
            raise RunError(f"{name} = {value} is no code")
        found[name] = int(value)
    if not math.isfinite(found["done_us"]) or found["done_us"] <= 0:
        raise RunError(f"done_us = {found['done_us']}")
    return found


def in_trim_range(det_offset, os_lsb):
    """Whether offset zeroing can leave the comparator between 0 and one trim step above its threshold."""
    return -OS_MID*os_lsb < det_offset <= OS_MID*os_lsb


def case_name(imbalance_db, det_offset):
    return f"imbalance_{imbalance_db:+.2f}_offset_{det_offset*1e3:+.2f}"


def evaluate(folder):
    """One case folder judged: its deck's parameters, balance, figures and verdict."""
    result = {"case": os.path.basename(folder), "error": None, "seconds": None}
    try:
        with open(os.path.join(folder, DECK_NAME)) as handle:
            params = deck_params(handle.read())
        for name in ("det_offset", "os_lsb", "os_release"):
            if name not in params:
                raise RunError(f"deck lacks .param {name}")
        result["imbalance_db"] = params.get("imbalance_db")
        result["det_offset"] = params["det_offset"]
        result["os_lsb"] = params["os_lsb"]
        result["os_release"] = params["os_release"]
        result["in_trim"] = in_trim_range(params["det_offset"], params["os_lsb"])
        result["balance_exact"], result["balance_code"] = balance(params)
        try:
            with open(os.path.join(folder, SECONDS_NAME)) as handle:
                result["seconds"] = float(handle.read())
        except (OSError, ValueError):
            pass
        log_path = os.path.join(folder, LOG_NAME)
        if not os.path.exists(log_path):
            raise RunError("no log: ngspice did not run")
        with open(log_path, errors="replace") as handle:
            result.update(log_figures(handle.read()))
    except (OSError, RunError) as error:
        result["error"] = str(error)
        result["miss"] = True
        return result
    result["residual"] = result["det_offset"] - result["os_lsb"]*(result["os"] - OS_MID + result["os_release"])
    result["steps"] = result["code"] - result["balance_code"]
    result["miss"] = abs(result["steps"]) > MAX_STEPS
    return result


def worst(results):
    """The case farthest from its balance code; a run without a code counts as farthest."""
    def distance(result):
        return math.inf if result["error"] else abs(result["steps"])
    return max(results, key=distance) if results else None


def prepare(root, out, cases):
    """Write each case's folder and deck; return the folders in order."""
    with open(DECK) as handle:
        text = handle.read()
    folders = []
    for imbalance_db, det_offset in cases:
        folder = os.path.join(out, case_name(imbalance_db, det_offset))
        os.makedirs(folder, exist_ok=True)
        for stale in (LOG_NAME, SECONDS_NAME):
            if os.path.exists(os.path.join(folder, stale)):
                os.remove(os.path.join(folder, stale))
        with open(os.path.join(folder, DECK_NAME), "w") as handle:
            handle.write(case_deck(text, root, imbalance_db, det_offset))
        folders.append(folder)
    return folders


def simulate(folder):
    """Run ngspice on one case folder and keep its wall time."""
    start = time.monotonic()
    with open(os.path.join(folder, LOG_NAME), "w") as log:
        try:
            subprocess.run(["ngspice", "-b", DECK_NAME], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL, check=False)
        except OSError as error:
            log.write(f"ngspice did not start: {error}\n")
    with open(os.path.join(folder, SECONDS_NAME), "w") as handle:
        handle.write(f"{time.monotonic() - start:.2f}\n")
    return folder


def describe(result):
    if result["error"]:
        return f"{result['case']}: FAILED ({result['error']})"
    verdict = "MISS" if result["miss"] else "ok"
    return (f"{result['case']}: code {result['code']}, balance {result['balance_code']} "
            f"({result['balance_exact']:.2f}), os {result['os']}, done {result['done_us']:.3f} us: {verdict}")


def run(root, out, cases, jobs):
    """Simulate every case, up to jobs at once, reporting each as it ends."""
    folders = prepare(root, out, cases)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = [pool.submit(simulate, folder) for folder in folders]
        for count, future in enumerate(concurrent.futures.as_completed(pending), start=1):
            folder = future.result()
            results[folder] = evaluate(folder)
            print(f"model_cal {count}/{len(folders)} {describe(results[folder])}", file=sys.stderr, flush=True)
    return [results[folder] for folder in folders]


def main(argv=None):
    parser = argparse.ArgumentParser(description="cal_ctrl in d_cosim around the Verilog-A model")
    parser.add_argument("mode", choices=["short", "sweep"])
    parser.add_argument("--root", default=os.path.dirname(os.path.dirname(HERE)))
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    if args.mode == "short":
        cases = SHORT_CASES
    else:
        cases = [(imbalance, offset) for imbalance in SWEEP_IMBALANCES for offset in SWEEP_OFFSETS]
    root = os.path.abspath(args.root)
    for needed in ("build/cosim/cal_ctrl_cosim.so", "build/model/hydrant_lna.osdi"):
        if not os.path.exists(os.path.join(root, needed)):
            print(f"model_cal: {needed} is missing (make all)", file=sys.stderr)
    print(f"model_cal: {len(cases)} cases, {args.jobs} at once, in {args.out}", file=sys.stderr, flush=True)

    start = time.monotonic()
    try:
        results = run(root, os.path.abspath(args.out), cases, max(1, args.jobs))
    except (OSError, RunError) as error:
        print(f"model_cal: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - start
    with open(os.path.join(args.out, SUMMARY_NAME), "w") as handle:
        handle.write(f"jobs = {max(1, args.jobs)}\nseconds = {seconds:.1f}\n")

    misses = [result for result in results if result["miss"]]
    failed = [result for result in results if result["error"]]
    far = worst(results)
    print(f"model_cal: {len(results)} runs in {seconds:.1f} s, {len(misses)} more than {MAX_STEPS} step from "
          f"the model's balance code, {len(failed)} without a code", file=sys.stderr)
    for result in misses:
        print(f"model_cal miss: {describe(result)}", file=sys.stderr)
    print(f"model_cal_misses = {len(misses)}")
    if far and not far["error"]:
        print(f"model_cal_worst_steps = {abs(far['steps'])}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
