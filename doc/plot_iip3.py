"""IIP3 curves of the model."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(sweep_csv, out):
    with open(sweep_csv) as handle:
        rows = [r for r in csv.DictReader(handle) if r["kind"] in ("code", "level")]
    if not rows:
        raise SystemExit(f"{sweep_csv}: no sweep points")
    corners = list(dict.fromkeys(r["corner"] for r in rows))
    fig, (ax_code, ax_level) = plt.subplots(1, 2, figsize=(10, 3.6))

    # IIP3 against trim code
    for corner in corners:
        at = sorted((int(r["code"]), float(r["iip3_dbm"]), bool(r["note"])) for r in rows
                    if r["corner"] == corner and r["kind"] == "code")
        line, = ax_code.plot([a[0] for a in at], [a[1] for a in at], label=corner)
        ax_code.plot([a[0] for a in at if a[2]], [a[1] for a in at if a[2]], "o", color=line.get_color())
    ax_code.axhline(-10, color="k", lw=0.8, ls="--")
    ax_code.set(xlabel="trim code", ylabel="IIP3 (dBm)", title="IIP3 against code (dot: balance)")
    ax_code.legend(fontsize=8)

    # fundamental and IM3 against level
    for corner in corners:
        at = sorted((float(r["p_dbm"]), float(r["fund_dbv"]), float(r["im3_dbv"])) for r in rows
                    if r["corner"] == corner and r["kind"] == "level")
        line, = ax_level.plot([a[0] for a in at], [a[1] for a in at], label=f"{corner} fundamental")
        ax_level.plot([a[0] for a in at], [a[2] for a in at], "--", color=line.get_color())
    ax_level.set(xlabel="input per tone (dBm available)", ylabel="output (dBV)",
                 title="fundamental (solid) and IM3 (dashed)")
    ax_level.legend(fontsize=7)

    fig.tight_layout()
    fig.savefig(out, dpi=80)
    print(f"plot_iip3: wrote {out}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
