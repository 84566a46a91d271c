"""Datasheet curves."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from hydrant import noise, rf, wave  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
S11_CODES = (0, 16, 31)


def rf_curves(folder):
    """Frequency, gain and NF of one rf bench run folder."""
    ac = wave.read(os.path.join(folder, "rf_ac.txt"), names=["frequency", "v(rfin2)", "v(outp2)", "v(outn2)"],
                   complex=True)
    nz = wave.read(os.path.join(folder, "rf_noise.txt"), names=["frequency", "inoise_spectrum"], complex=False)
    gain = rf.gain_db(ac["v(outp2)"], ac["v(outn2)"], ac["v(rfin2)"])
    return ac["frequency"].real, gain, nz["frequency"], noise.nf_db_noiseless_source(nz["inoise_spectrum"])


def s11_curve(folder):
    """Frequency and the greatest S11 over codes 0, 16 and 31 of one s11 bench run folder."""
    curves = []
    for code in S11_CODES:
        s = wave.read(os.path.join(folder, f"s11_c{code}"), names=["frequency", "v(rfin)"], complex=True)
        curves.append(rf.db(rf.s11(s["v(rfin)"])))
    return s["frequency"].real, np.max(curves, axis=0)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain, NF and S11 against frequency at each sign-off corner.")
    parser.add_argument("spec", help="the spec/ folder of a signoff sim run of the rf and s11 benches")
    parser.add_argument("out", help="the PNG to write")
    parser.add_argument("run", help="the run that made the folder, printed under the plots")
    args = parser.parse_args(argv)

    fig, (ax_g, ax_n, ax_s) = plt.subplots(1, 3, figsize=(10, 3.3))
    missing = []

    # Draw each corner
    for corner in CORNERS:
        try:
            f, gain, f_noise, nf = rf_curves(os.path.join(args.spec, "rf", corner))
            ax_g.plot(f / 1e9, gain, label=corner)
            ax_n.plot(f_noise / 1e9, nf, label=corner)
            print(f"plot_curves: rf {corner}: gain {gain.min():.2f} dB least, NF {nf[-1]:.2f} dB at the top")
        except (OSError, ValueError) as err:
            missing.append(f"rf {corner}")
            print(f"plot_curves: rf {corner}: {err}", file=sys.stderr)
        try:
            f, s11 = s11_curve(os.path.join(args.spec, "s11", corner))
            ax_s.plot(f / 1e9, s11, label=corner)
            print(f"plot_curves: s11 {corner}: {s11.max():.2f} dB greatest")
        except (OSError, ValueError) as err:
            missing.append(f"s11 {corner}")
            print(f"plot_curves: s11 {corner}: {err}", file=sys.stderr)

    # Mark the limits and label
    ax_g.axhline(12, color="k", lw=0.8, ls="--")
    ax_n.axhline(5, color="k", lw=0.8, ls="--")
    ax_s.axhline(-8, color="k", lw=0.8, ls="--")
    for ax, title in ((ax_g, "Gain after calibration"), (ax_n, "Noise figure after calibration"),
                      (ax_s, "S11, greatest over codes 0, 16, 31")):
        ax.set_title(title, fontsize=9)
        ax.set_xlabel("frequency (GHz)", fontsize=8)
        ax.set_ylabel("dB", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
    note = args.run + (f"; no data: {', '.join(missing)}" if missing else "")
    fig.text(0.5, 0.01, note, ha="center", fontsize=7)
    fig.tight_layout(rect=(0, 0.04, 1, 1))

    # Save the picture
    fig.savefig(args.out, dpi=80)
    print(f"plot_curves: wrote {args.out} ({os.path.getsize(args.out) // 1024} kB)")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
