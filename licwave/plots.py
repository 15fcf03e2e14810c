# ============================================================================
# plots.py   datasheet curves from sign-off run folders
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import rf
from .post import CODES, four_port
from .spdata import read_complex, read_real


def load_plot(folder, out, title):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    fig.suptitle(title, fontsize=9)
    for name, label in (("zload1.txt", "input stage"), ("zload2.txt", "gain stage")):
        f, z = read_complex(folder / name, 1)
        top.plot(f / 1e9, np.abs(z[:, 0]), label=label)
        bottom.plot(f / 1e9, np.angle(z[:, 0], deg=True), label=label)
    top.set_ylabel("|Zdd| (ohm)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (GHz)")
    for axis in (top, bottom):
        axis.axvspan(8, 20, color="0.9")
        axis.grid(True, alpha=0.4)
    top.legend()
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def gain_plot(folder, out, title):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    fig.suptitle(title, fontsize=9)
    for code in CODES:
        f, s4 = four_port(folder, code)
        sdd, _ = rf.mixed_mode(s4)
        top.plot(f / 1e9, rf.db20(sdd[:, 1, 0]), label=f"code {code}")
        if code == max(CODES):
            bottom.plot(f / 1e9, rf.db20(sdd[:, 0, 0]), label="Sdd11, top code")
    f, noise = read_real(folder / "noise.txt", 1)
    bottom.plot(f / 1e9, rf.noise_figure_db(noise[:, 0], 100.0), label="noise figure (dB)")
    top.set_ylabel("Sdd21 (dB)")
    bottom.set_xlabel("frequency (GHz)")
    top.set_xlim(1, 30)
    for axis in (top, bottom):
        axis.axvspan(8, 20, color="0.9")
        axis.grid(True, alpha=0.4)
    top.legend(fontsize=7, ncol=4)
    bottom.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


PLOTS = {"load": load_plot, "gain": gain_plot}


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw a datasheet curve from a run folder")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("folder")
    parser.add_argument("out")
    parser.add_argument("--title", default="", help="the run and view that made the data")
    args = parser.parse_args(argv)
    PLOTS[args.plot](Path(args.folder), Path(args.out), args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
