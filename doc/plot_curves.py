"""Datasheet curves."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from hydrant import noise, rf, wave  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")


def main(spec="build/signoff/hydrant_lna/spec", out="doc/curves.png"):
    fig, (ax_g, ax_s, ax_n) = plt.subplots(1, 3, figsize=(12, 3.6))
    for corner in CORNERS:
        folder = os.path.join(spec, "rf", corner)
        ac = wave.read(os.path.join(folder, "rf_ac.txt"), names=["frequency", "v(rfin2)", "v(outp2)", "v(outn2)"],
                       complex=True)
        f = ac["frequency"].real
        ax_g.plot(f / 1e9, rf.gain_db(ac["v(outp2)"], ac["v(outn2)"], ac["v(rfin2)"]), label=corner)
        nz = wave.read(os.path.join(folder, "rf_noise.txt"), names=["frequency", "inoise_spectrum"], complex=False)
        nf = noise.nf_db_noiseless_source(nz["inoise_spectrum"])
        ax_n.plot(nz["frequency"] / 1e9, nf, label=corner)
    for code in (0, 16, 31):
        s = wave.read(os.path.join(spec, "s11", "tt", f"s11_c{code}"), names=["frequency", "v(rfin)"], complex=True)
        ax_s.plot(s["frequency"].real / 1e9, rf.db(rf.s11(s["v(rfin)"])), label=f"code {code}")
    ax_g.axhline(12, color="k", lw=0.8, ls="--")
    ax_s.axhline(-8, color="k", lw=0.8, ls="--")
    ax_n.axhline(5, color="k", lw=0.8, ls="--")
    for ax, title, unit in ((ax_g, "Gain after calibration", "dB"), (ax_s, "S11 at tt", "dB"),
                            (ax_n, "Noise figure after calibration", "dB")):
        ax.set_title(title, fontsize=10)
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel(unit)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    print(out)


if __name__ == "__main__":
    main(*sys.argv[1:])
