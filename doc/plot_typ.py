#!/usr/bin/env python3
# ============================================================================
# plot_typ.py          datasheet curves at typical from make typ
# ============================================================================
"""Writes doc/typ_sparam.png and doc/typ_nf.png from the runs of make typ."""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import MeasurementError, band, mixed_mode, touchstone  # noqa: E402

SPARAM = os.path.join(ROOT, "build/signoff/sicboost.sim.sparam/spec/sparam/tt/sparam.dat")
NOISE = os.path.join(ROOT, "build/signoff/sicboost.sim.noise/spec/noise/tt/noise.dat")
SOURCE = "extracted core, tt, make typ"


def main():
    try:
        sdd, scc = mixed_mode.split(touchstone.from_wrdata(SPARAM, 4))
    except MeasurementError as error:
        print(f"plot_typ: {error}; run make typ first", file=sys.stderr)
        return 1
    if not os.path.isfile(NOISE):
        print(f"plot_typ: {NOISE}: missing; run make typ first", file=sys.stderr)
        return 1
    noise = np.loadtxt(NOISE, ndmin=2)

    # S-parameters
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    ghz = sdd.f / 1e9
    axis.plot(ghz, band.db20(sdd.s[:, 1, 0]), label="Sdd21")
    axis.plot(ghz, band.db20(sdd.s[:, 0, 0]), label="Sdd11")
    axis.plot(ghz, band.db20(sdd.s[:, 1, 1]), label="Sdd22")
    axis.plot(ghz, band.db20(scc.s[:, 1, 0]), label="Scc21", linestyle=":")
    axis.axvspan(71, 76, color="0.9")
    axis.set_xlim(40, 110)
    axis.set_ylim(-30, 30)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title(f"Mixed-mode S-parameters ({SOURCE})", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "typ_sparam.png"))

    # noise figure
    figure, axis = plt.subplots(figsize=(6, 2.8), dpi=100)
    axis.plot(noise[:, 0] / 1e9, noise[:, 1])
    axis.axhline(7.5, color="r", linewidth=0.8, label="specification, 7.5 dB")
    axis.set_ylim(0, 8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.set_title(f"Noise figure from .noise ({SOURCE})", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "typ_nf.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
