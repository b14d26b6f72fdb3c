#!/usr/bin/env python3
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

OUT = ROOT / "build/plots"


def run(bench):
    folder = OUT / bench
    subprocess.run(["signoff", "sim", "signoff/palwell.toml", bench, "--corner", "typical", "-j", "1", "--out", str(folder)],
                   cwd=ROOT, check=True)
    return folder / "spec" / bench / "typical"


def main():
    gm_folder = run("gm_dc")
    table = measure.read_table(gm_folder / "gm_dc.dat")
    vdiff, current = measure.column(table, "v-sweep"), measure.column(table, "iout")
    gm = np.gradient(current, vdiff)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    axis.plot(vdiff * 1e3, gm * 1e9)
    axis.axhline(0.9 * gm.max() * 1e9, color="grey", linestyle=":")
    axis.set_xlabel("differential input (mV)")
    axis.set_ylabel("gm (nS)")
    axis.set_title("palwell_gm extracted, typical, mid code")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/gm_dc.png")

    trim_folder = run("trim")
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    for path in sorted(trim_folder.glob("code*.dat"), key=lambda one: int(one.stem[4:])):
        data = measure.read_table(path)
        frequency, gain = measure.column(data, "frequency"), measure.column(data, "gain")
        axis.semilogx(frequency, 20 * np.log10(gain / gain[0]), label=path.stem.replace("code", "code "))
    axis.axhline(-3.01, color="grey", linestyle=":")
    axis.axvline(5e3, color="grey", linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VOUT / VIN (dB)")
    axis.set_ylim(-40, 3)
    axis.set_title("whole filter, typical (palwell_gm extracted)")
    axis.legend(fontsize=7)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/response.png")


if __name__ == "__main__":
    main()
