"""Long-run records."""

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
import tomllib

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")

# Columns of each record, in the order printed
COLUMNS = {
    "phases": ["code", "os_code", "imbalance_db", "signed_db", "imbalance_before_db", "cal_time_us", "code_margin"],
    "mismatch": ["code", "os_code", "imbalance_db", "signed_db", "imbalance_before_db", "worse_than_untrimmed_db",
                 "cal_time_us", "code_margin", "os_margin"],
    "reenable": ["code", "os_code", "imbalance_db", "signed_db", "cal_time_us", "code_margin"],
    "crossings": ["s11_max_db", "cx_max_ff", "gain_min_db", "nf_db", "nf_0p4_db", "code", "os_code", "imbalance_db",
                  "code_margin", "cal_time_us"],
    "curves": ["code_at_done", "gain_min_db", "gain_2g45_db", "nf_db", "nf_0p4_db", "s11_max_db", "s11_worst_code",
               "cx_max_ff"],
}

# Curves: the sign-off corners, and each figure's worst over them with its limit
CURVES_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CURVES_WORST = [
    ("Least gain over 0.4-2.45 GHz", "rf", "gain_min_db", min, "at least", 12.0),
    ("Greatest NF at 2.45 GHz", "rf", "nf_db", max, "at most", 5.0),
    ("Greatest NF at 0.4 GHz (stretch)", "rf", "nf_0p4_db", max, "at most", 5.0),
    ("Greatest S11 over the band and codes 0, 16, 31", "s11", "s11_max_db", max, "at most", -8.0),
]

# RC check of the RF path at the crossings: the corners that make crossings runs, the figures
# recorded, and the configuration whose rows they are judged against
CROSSINGS = ("x_ss_cold", "x_ff_hot_lv", "x_ss_lowrc", "x_ff_highrc")
RC_BENCH = "rfcheck"
RC_COLUMNS = ["balance_code", "gain_min_db", "nf_db", "nf_0p4_db", "s11_max_db", "wiring_share", "gain_loss_db",
              "nf_wiring_db", "power_mw"]
RC_LIMITS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "signoff", "lna_core_rc.toml")

# One trim code step at the outputs, dB, by corner (.ac at 400 MHz on the extracted core, codes
# around the balance code: 0.066-0.075 at tt, 0.072-0.084 at ss_cold, 0.044-0.057 at ss_hot;
# signoff sim rfcheck at 3ba566d): the most that a calibrated part may lose against the
# untrimmed one
CODE_STEP_DB = {"tt": 0.07, "ss_cold": 0.075, "ss_hot": 0.05}
IMBALANCE_LIMIT_DB = 1.0
OS_MARGIN_GOAL = 3


def figures_of(folder, logs=("run.log", "post.log")):
    """Every `name = number` line that the deck and its post script printed in one run folder."""
    values = {}
    for log in logs:
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            continue
        for line in open(path, errors="replace"):
            match = FIGURE.match(line.strip())
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return values


def failure_of(folder):
    """The last line of the post script's log, or why the run left nothing."""
    path = os.path.join(folder, "post.log")
    if not os.path.exists(path):
        return "no post.log: the simulation did not finish"
    lines = [line.strip() for line in open(path, errors="replace") if line.strip()]
    return lines[-1] if lines else "empty post.log"


def command_failure(folder):
    """Why a command bench's run printed no figures: the last line of its log."""
    path = os.path.join(folder, "command.log")
    if not os.path.exists(path):
        return "no command.log: the run did not start"
    lines = [line.strip() for line in open(path, errors="replace") if line.strip()]
    if not lines:
        return "empty command.log"
    # A progress line last means that the command was stopped from outside.
    stopped = re.search(r": running (\S+)$", lines[-1])
    if stopped:
        return f"stopped during {stopped.group(1)}, with no error printed"
    return lines[-1]


def rc_runs(spec):
    """(crossing, values or None, failure) for each crossing, then any other run of the RC check."""
    folder = os.path.join(spec, RC_BENCH) if spec else ""
    found = sorted(os.listdir(folder)) if os.path.isdir(folder) else []
    cases = list(CROSSINGS) + [case for case in found if case not in CROSSINGS and os.path.isdir(os.path.join(folder, case))]
    for case in cases:
        path = os.path.join(folder, case)
        if case not in found:
            yield case, None, "no run folder: the RC simulation did not run"
            continue
        values = figures_of(path, logs=("command.log",))
        yield case, values or None, None if values else command_failure(path)


def rc_limits(path=RC_LIMITS):
    """(row, figure, sense, bound) for every judged row on the rfcheck bench."""
    with open(path, "rb") as source:
        rows = tomllib.load(source).get("spec", [])
    limits = []
    for row in rows:
        bench, _, figure = row.get("figure", "").partition(".")
        if bench != RC_BENCH or row.get("stretch"):
            continue
        limits += [(row["name"], figure, "at least", row["min"])] if "min" in row else []
        limits += [(row["name"], figure, "at most", row["max"])] if "max" in row else []
    return limits


def rc_section(spec):
    """The RC check's table at the crossings, its failures and its worst figures against the rows."""
    runs = list(rc_runs(spec))
    for case, values, _ in runs:
        print(f"record: {RC_BENCH} {case}: {'figures' if values else 'no figures'}", file=sys.stderr)
    lines = ["", "## RC check of the RF path", "",
             "The RC check (`benches/long/long_rc.toml`, bench rfcheck) at the same crossings: signoff extracts "
             "lna_core with its wiring resistance (parasitics \"rc\"), which holds each finger's gate resistance "
             "(rfcheck checks it against the drawn estimate), and the other cells are schematics. balance_code is the code that balances the two paths at 400 MHz "
             "in .ac over all 32 codes on this RC extraction, not the code that the calibration finds (the cal runs "
             "above), and the other figures are taken at that code. gain_loss_db and nf_wiring_db are against the "
             "C-only merged netlist at the same code, and wiring_share is the wire resistors' share of F - 1 at "
             "2.45 GHz. A failed run or a figure that a run did not print is named in its cell.", "",
             "| Crossing | Run | " + " | ".join(RC_COLUMNS) + " |",
             "|---|---|" + "---|" * len(RC_COLUMNS)]
    for case, values, failure in runs:
        if values is None:
            lines.append(f"| {case} | failed: {failure} | " + " | ".join(["failed"] * len(RC_COLUMNS)) + " |")
            continue
        missing = [c for c in RC_COLUMNS if c not in values]
        status = f"figures missing: {', '.join(missing)}" if missing else "figures"
        cells = [f"{values[c]:.4g}" if c in values else "missing" for c in RC_COLUMNS]
        lines.append(f"| {case} | {status} | " + " | ".join(cells) + " |")

    # Judge the worst crossing against each row of the RC check
    good = {case: values for case, values, _ in runs if values is not None}
    failed = [case for case, values, _ in runs if values is None]
    lines += ["", f"RC check: {len(runs)} runs; with figures: {len(good)}"
              + (f"; failed: {', '.join(failed)}." if failed else "."),
              "", "Worst over the crossings against the rows of `signoff/lna_core_rc.toml`:", ""]
    try:
        limits = rc_limits()
    except (OSError, tomllib.TOMLDecodeError) as err:
        return lines + [f"- {RC_LIMITS}: cannot read its rows ({err})"]
    for row, figure, sense, bound in limits:
        found = {case: values[figure] for case, values in good.items() if figure in values}
        lacking = [case for case, _, _ in runs if case not in found]
        if not found:
            lines.append(f"- {row} ({figure} {sense} {bound:g}): no figure at any crossing.")
            continue
        worst = (min if sense == "at least" else max)(found, key=found.get)
        held = found[worst] >= bound if sense == "at least" else found[worst] <= bound
        lines.append(f"- {row} ({figure} {sense} {bound:g}): worst {found[worst]:.4g} at {worst}, "
                     f"{'met' if held else 'NOT MET'}" + (f"; no figure at {', '.join(lacking)}." if lacking else "."))
    return lines


def derive(values):
    """Add the signed imbalance and the loss against the untrimmed part where the run has them."""
    if values.get("amp_outp_mv", 0) > 0 and values.get("amp_outn_mv", 0) > 0:
        values["signed_db"] = 20 * math.log10(values["amp_outp_mv"] / values["amp_outn_mv"])
    if "imbalance_db" in values and "imbalance_before_db" in values:
        values["worse_than_untrimmed_db"] = values["imbalance_db"] - values["imbalance_before_db"]
    return values


def run_folders(spec):
    """(bench, case, folder) for every run folder under a signoff sim output's spec/ folder."""
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        cases = sorted(os.listdir(path), key=lambda name: [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", name)])
        for case in cases:
            if os.path.isdir(os.path.join(path, case)):
                yield bench, case, os.path.join(path, case)


def summary(name, rows):
    """Closing lines of a record: the spread that the record is for."""
    good = [values for _, _, values, _ in rows if values is not None]
    lines = [f"Runs: {len(rows)}; with figures: {len(good)}."]
    if name == "phases" and good:
        for corner in sorted({case.split("_tone_phase")[0] for _, case, values, _ in rows if values is not None}):
            codes = [int(v["code"]) for _, case, v, _ in rows
                     if v is not None and "code" in v and case.startswith(corner + "_tone_phase")]
            if not codes:
                continue
            lines.append(f"{corner}: codes found {', '.join(map(str, codes))}; spread {max(codes) - min(codes)} "
                         f"(at most 1 step allowed): {'met' if max(codes) - min(codes) <= 1 else 'NOT MET'}.")
    if name == "mismatch" and good:
        for corner in sorted({case.split('_sample')[0] for _, case, values, _ in rows if values is not None}):
            group = [v for _, case, v, _ in rows if v is not None and case.startswith(corner + "_sample")]
            signed = [v["signed_db"] for v in group if "signed_db" in v]
            if not signed:
                continue
            worse = [v["worse_than_untrimmed_db"] for v in group if "worse_than_untrimmed_db" in v]
            margins = [v["code_margin"] for v in group if "code_margin" in v]
            os_margins = [v["os_margin"] for v in group if "os_margin" in v]
            mean = sum(signed) / len(signed)
            worst = max(abs(s) for s in signed)
            step = CODE_STEP_DB.get(corner)
            lines.append(f"{corner}: {len(signed)} samples; mean signed imbalance {mean:+.3f} dB "
                         f"(within 0.1 dB of zero: {'met' if abs(mean) <= 0.1 else 'NOT MET'}); "
                         f"outp below outn in {sum(s < 0 for s in signed)}; worst |imbalance| "
                         f"{worst:.3f} dB (at most {IMBALANCE_LIMIT_DB:g}: "
                         f"{'met' if worst <= IMBALANCE_LIMIT_DB else 'NOT MET'}); most lost against the "
                         f"untrimmed part {max(worse):+.3f} dB, worse by more than one code step in "
                         + (f"{sum(w > step for w in worse)} (one code step {step} dB: "
                            f"{'met' if max(worse) <= step else 'NOT MET'})" if step is not None
                            else "(no code step known at this corner)")
                         + f"; least code margin {min(margins):g} (at least 3: "
                         f"{'met' if min(margins) >= 3 else 'NOT MET'})"
                         + (f"; least offset-trim margin {min(os_margins):g} (goal {OS_MARGIN_GOAL}: "
                            f"{'met' if min(os_margins) >= OS_MARGIN_GOAL else 'NOT MET'})." if os_margins else "."))
    if name == "reenable" and good:
        for values in good:
            time = values.get("cal_time_us", float("nan"))
            lines.append(f"Second calibration: done {time:.3f} us after the second rise of en "
                         f"(at most 2.5: {'met' if time <= 2.5 else 'NOT MET'}), code {values.get('code', float('nan')):g}.")
    if name == "curves":
        lines += curves_summary(rows)
    return lines


def curves_summary(rows):
    """The worst of each curves figure over the corners, and the corners that left no figure."""
    lines = []
    for label, bench, figure, pick, sense, limit in CURVES_WORST:
        found = {case: values[figure] for run_bench, case, values, _ in rows
                 if run_bench == bench and values is not None and figure in values}
        missing = [corner for corner in CURVES_CORNERS if corner not in found]
        if not found:
            lines.append(f"{label}: no figure at any corner.")
            continue
        worst = pick(found, key=found.get)
        held = found[worst] >= limit if sense == "at least" else found[worst] <= limit
        lines.append(f"{label}: {found[worst]:.2f} dB at {worst} ({sense} {limit:g}: {'met' if held else 'NOT MET'})"
                     + (f"; no figure at {', '.join(missing)}." if missing else "."))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record the figures of a long run as a Markdown table.")
    parser.add_argument("name", choices=sorted(COLUMNS))
    parser.add_argument("command", help="the make command that made the run")
    parser.add_argument("--commit", help="the commit the runs started from (default: HEAD now)")
    parser.add_argument("--note", default="", help="a sentence on how the runs went, printed under the table")
    parser.add_argument("--rc", help="crossings: the spec/ folder of the RC check's signoff sim output")
    parser.add_argument("spec", nargs="+", help="the spec/ folders of the signoff sim outputs")
    args = parser.parse_args(argv)
    if args.rc and args.name != "crossings":
        parser.error("--rc belongs to the crossings record")

    # Read every run folder
    rows = []
    for spec in args.spec:
        if not os.path.isdir(spec):
            print(f"record: {spec} is not a folder", file=sys.stderr)
            return 1
    for bench, case, folder in (run for spec in args.spec for run in run_folders(spec)):
        values = figures_of(folder)
        # A deck's own lines (the rf bench's code) stand in no table when its post script failed.
        if not figures_of(folder, logs=("post.log",)):
            values = {}
        if not values:
            rows.append((bench, case, None, failure_of(folder)))
        else:
            rows.append((bench, case, derive(values), None))
        print(f"record: {bench} {case}: {'figures' if values else 'no figures'}", file=sys.stderr)
    if not rows:
        print(f"record: no run folders under {args.spec}", file=sys.stderr)
        return 1

    # Choose the columns
    columns = COLUMNS[args.name]

    # Write the table
    commit = args.commit
    if not commit:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True).stdout.strip()
        commit = f"{head or 'unknown'}{' with uncommitted changes' if dirty else ''}"
    out = [f"# Long run: {args.name}", "",
           f"Generated by `benches/long/record.py` from `{args.command}`, started at commit {commit}, recorded "
           f"{datetime.date.today().isoformat()}. The core is the merged C-only extraction (make layout); the "
           "other cells are schematics.",
           "Failed runs stay in the table with the reason.", "",
           "| Bench | Run | " + " | ".join(columns) + " |",
           "|---|---|" + "---|" * len(columns)]
    for bench, case, values, failure in rows:
        if values is None:
            out.append(f"| {bench} | {case} | failed: {failure} |" + " |" * (len(columns) - 1))
            continue
        cells = [f"{values[c]:.4g}" if c in values else "" for c in columns]
        out.append(f"| {bench} | {case} | " + " | ".join(cells) + " |")
    out += [""] + summary(args.name, rows) + ([args.note] if args.note else [])
    if args.rc:
        out += rc_section(args.rc)
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
