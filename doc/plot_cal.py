"""Datasheet calibration transient."""

import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from hydrant import tone, wave  # noqa: E402

NAMES = (["time", "v(en)", "v(done)", "v(xdut.xa.holdp)", "v(xdut.xa.holdn)", "v(xdut.cmp_clk)"]
         + [f"v(code{k})" for k in range(5)] + [f"v(xdut.os{k})" for k in range(6)])
ZERO_STROBES, TRIM_STROBES = 6, 5


def supply(folder):
    """The corner's vdd from the deck that signoff wrote into the run folder."""
    path = os.path.join(folder, "run.sp")
    try:
        text = open(path).read()
    except OSError as err:
        raise ValueError(f"{path}: cannot read ({err.strerror})") from err
    match = re.search(r"^\.param vdd=(\S+)$", text, re.M)
    if not match:
        raise ValueError(f"{path}: no .param vdd line")
    return float(match.group(1))


def rises(t, v, level, after):
    """Every rising crossing of level after `after`."""
    edges = []
    while (edge := tone.crossing(t, v, level, rising=True, after=after)) is not None:
        edges.append(edge)
        after = edge + 1e-9
    return edges


def word(w, name, vdd, times, width):
    """The width-bit word of waveforms name.format(k) at each of `times`."""
    return sum((np.interp(times, w["time"], w[name.format(k)]) > vdd / 2).astype(int) << k for k in range(width))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Codes, held difference and done against time from en.")
    parser.add_argument("folder", help="a cal bench run folder (cal.txt and run.sp)")
    parser.add_argument("out", help="the PNG to write")
    parser.add_argument("run", help="the run that made the folder, printed under the plots")
    args = parser.parse_args(argv)

    # Read the run and find en, the strobes and done
    try:
        vdd = supply(args.folder)
        w = wave.read(os.path.join(args.folder, "cal.txt"), names=NAMES, complex=False)
    except (OSError, ValueError) as err:
        print(f"plot_cal: {err}", file=sys.stderr)
        return 1
    t = w["time"]
    en = rises(t, w["v(en)"], vdd / 2, 0.0)
    done = tone.crossing(t, w["v(done)"], vdd / 2, rising=True, after=en[-1]) if en else None
    if done is None:
        print("plot_cal: en or done never rises", file=sys.stderr)
        return 1
    t_en = en[-1]
    strobes = [edge for edge in rises(t, w["v(xdut.cmp_clk)"], vdd / 2, t_en) if edge < done]
    if len(strobes) != ZERO_STROBES + TRIM_STROBES:
        print(f"plot_cal: {len(strobes)} strobes between en and done, not {ZERO_STROBES + TRIM_STROBES}",
              file=sys.stderr)
        return 1
    diff = (w["v(xdut.xa.holdp)"] - w["v(xdut.xa.holdn)"]) * 1e3
    held = np.interp(strobes, t, diff)
    period = (strobes[1] - strobes[0]) / 2
    us = (t - t_en) * 1e6
    at = (np.array(strobes) - t_en) * 1e6

    # Sample the codes a tenth of a period after each output edge
    # The bits of a code change some 100 ps apart, and the words in between are no code.
    step = period / 10
    grid = strobes[0] + step / 2 + step * np.arange(int((t[0] - strobes[0]) / step), int((t[-1] - strobes[0]) / step))
    grid = grid[grid >= t_en - 50e-9]
    code, offset = word(w, "v(code{})", vdd, grid, 5), word(w, "v(xdut.os{})", vdd, grid, 6)
    grid_us = (grid - t_en) * 1e6
    print(f"plot_cal: en at {t_en * 1e9:.1f} ns, done {(done - t_en) * 1e6:.3f} us later, "
          f"code {code[-1]}, offset trim {offset[-1]}")

    fig, (ax_c, ax_d, ax_l) = plt.subplots(3, 1, figsize=(8, 5.6), sharex=True,
                                           gridspec_kw={"height_ratios": [2, 2, 1]})

    # Shade the phases
    zeroing = ((strobes[0] - period - t_en) * 1e6, (strobes[ZERO_STROBES - 1] + period - t_en) * 1e6)
    search = (zeroing[1], (done - t_en) * 1e6)
    for ax in (ax_c, ax_d, ax_l):
        ax.axvspan(*zeroing, color="tab:orange", alpha=0.12, lw=0)
        ax.axvspan(*search, color="tab:blue", alpha=0.08, lw=0)
        ax.grid(alpha=0.3)
        ax.tick_params(labelsize=7)
    ax_c.text(sum(zeroing) / 2, 66, "offset zeroing", ha="center", fontsize=7)
    ax_c.text(sum(search) / 2, 66, "trim search", ha="center", fontsize=7)
    ax_c.text(zeroing[0] / 2, 66, "start", ha="center", fontsize=7)
    ax_c.text((search[1] + us[-1]) / 2, 66, "done", ha="center", fontsize=7)

    # Draw the codes
    keep = us >= -0.05
    ax_c.step(grid_us, offset, where="post", color="tab:orange", ls="--", label="offset-trim code (os5:0)")
    ax_c.step(grid_us, code, where="post", color="tab:blue", label="trim code (code4:0)")
    ax_c.set_ylim(-1, 70)
    ax_c.set_yticks([0, 16, 31, 48, 63])
    ax_c.set_ylabel("code", fontsize=8)
    ax_c.legend(fontsize=7, loc="lower right")

    # Draw the held difference and its value at each strobe
    ax_d.plot(us[keep], diff[keep], color="0.6", lw=0.5, label="v(holdp) - v(holdn)")
    ax_d.plot(at[:ZERO_STROBES], held[:ZERO_STROBES], "o", color="tab:orange", ms=4, label="zeroing strobes")
    ax_d.plot(at[ZERO_STROBES:], held[ZERO_STROBES:], "s", color="tab:blue", ms=4, label="trim strobes")
    span = 1.5 * max(abs(held).max(), 1.0)
    ax_d.set_ylim(-span, span)
    ax_d.axhline(0, color="k", lw=0.6)
    ax_d.set_ylabel("held difference (mV)", fontsize=8)
    ax_d.legend(fontsize=7, loc="lower right")

    # Draw en and done
    ax_l.plot(us[keep], w["v(en)"][keep], label="en")
    ax_l.plot(us[keep], w["v(done)"][keep], label="done")
    ax_l.set_ylabel("V", fontsize=8)
    ax_l.set_xlabel("time from en (us)", fontsize=8)
    ax_l.legend(fontsize=7, loc="center left")

    fig.text(0.5, 0.01, args.run, ha="center", fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))

    # Save the picture
    fig.savefig(args.out, dpi=80)
    print(f"plot_cal: wrote {args.out} ({os.path.getsize(args.out) // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
