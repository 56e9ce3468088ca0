"""errand-bridge: the datasheet's plots, from the runs of a sign-off run.

Reads the run folders that `signoff run signoff/rectifier.toml` (make test)
leaves under BUILD/signoff/rectifier/spec/ and writes small PNGs to doc/:
  transfer.png   lin at 50 kHz: the output mean against the carrier's peak,
                 and its deviation from the best-fit line, % of full scale,
                 at tt, ss_cold and ff_hot
  trim.png       main at tt: the trim codes (NCODE, CODE) and VOUT - VREF
                 through the null and offset phases
  crossover.png  xsweep (run by hand: signoff sim signoff/rectifier.toml
                 xsweep --corner tt,ss_cold,ff_hot --out XSWEEP): the 20 mV
                 mean against the 50 kHz mean, 100 kHz to 2 MHz
Usage: python scripts/datasheet_plots.py [BUILD [XSWEEP]]   (default: build)
Needs numpy and matplotlib (not used by CI).
"""
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
AMPS_MV = [2, 5, 10, 20, 50, 100, 150, 200]


def spec_dir(build):
    return os.path.join(build, "signoff", "rectifier", "spec")


def read_figures(path):
    figs = {}
    for line in open(path):
        m = re.match(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$", line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs


def transfer(build, out):
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6, 5.2), sharex=True)
    for corner in CORNERS:
        post = os.path.join(spec_dir(build), "lin", f"{corner}_fcar_50000.0", "post.log")
        figs = read_figures(post)
        means = np.array([figs[f"mean_{a}mv_v"] for a in AMPS_MV])
        x = np.array(AMPS_MV, float)
        a, b = np.polyfit(x, means, 1)
        full = a * 200 + b
        err = 100 * (means - (a * x + b)) / full
        ax1.plot(x, means, "o-", label=corner)
        ax2.plot(x, err, "o-", label=corner)
    ax1.set_ylabel("VOUT - VREF mean (V)")
    ax1.grid(True)
    ax1.legend()
    ax2.set_ylabel("deviation from line (% FS)")
    ax2.set_xlabel("carrier peak (mV), 50 kHz")
    ax2.axhline(1.0, color="r", lw=0.8)
    ax2.axhline(-1.0, color="r", lw=0.8)
    ax2.grid(True)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def trim(build, out):
    path = os.path.join(spec_dir(build), "main", "tt", "main.dat")
    with open(path) as f:
        names = f.readline().split()
    d = np.loadtxt(path, skiprows=1)
    col = {n: i for i, n in enumerate(names)}
    t = d[:, col["time"]] * 1e6
    vdd = d[:, col["supply"]]

    def code(prefix):
        c = np.zeros(len(t))
        for k in range(6):
            c += (d[:, col[f"{prefix}{k}"]] > vdd / 2) * (1 << k)
        return c
    sel = (t > 380) & (t < 1460)
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6, 5.2), sharex=True)
    ax1.step(t[sel], code("ncode")[sel], where="post", label="NCODE (null)")
    ax1.step(t[sel], code("code")[sel], where="post", label="CODE (offset)")
    ax1.set_ylabel("code")
    ax1.grid(True)
    ax1.legend()
    dv = 1e3 * (d[:, col["vout"]] - d[:, col["vref"]])
    ax2.plot(t[sel], dv[sel])
    ax2.set_ylabel("VOUT - VREF (mV)")
    ax2.set_xlabel("time (us); TRIM_EN rises at 410 us")
    ax2.grid(True)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


FREQS_K = [100, 200, 500, 1000, 2000]


def crossover(xsweep, out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        figs = read_figures(os.path.join(xsweep, "spec", "xsweep", corner, "run.log"))
        err = [figs[f"xerr_{f}k_pct"] for f in FREQS_K]
        ax.semilogx([f * 1e3 for f in FREQS_K], err, "o-", label=corner)
    ax.axhline(3.0, color="r", lw=0.8)
    ax.axhline(-3.0, color="r", lw=0.8)
    ax.set_xlabel("carrier frequency (Hz), 20 mV peak")
    ax.set_ylabel("mean against 50 kHz (%)")
    ax.grid(True, which="both")
    ax.legend()
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main(build, xsweep=None):
    transfer(build, "doc/transfer.png")
    trim(build, "doc/trim.png")
    print("doc/transfer.png doc/trim.png from", spec_dir(build))
    if xsweep:
        crossover(xsweep, "doc/crossover.png")
        print("doc/crossover.png from", xsweep)


if __name__ == "__main__":
    main(*(sys.argv[1:3] if len(sys.argv) > 1 else ["build"]))
