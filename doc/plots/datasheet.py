# generates doc/plots/gain.png, noise.png, code_change.png and overload.png from the
# runs of `make datasheet` (build/datasheet, extracted) and `make overload` (build/overload)
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

here = os.path.dirname(os.path.abspath(__file__))
build = os.path.normpath(os.path.join(here, "..", "..", "build"))
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")


def table(path):
    if not os.path.isfile(path):
        sys.exit("datasheet.py: missing " + path)
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or len(data) < 2:
        sys.exit("datasheet.py: unreadable " + path)
    return {name: data[:, i] for i, name in enumerate(names)}


def run(bench, corner, name, folder="datasheet"):
    return table(os.path.join(build, folder, "spec", bench, corner, name))


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(here, name), dpi=100)
    plt.close(figure)


# gain against frequency, every code, tt solid and the other corners dotted
figure, axes = plt.subplots(figsize=(6, 3.6))
for corner in CORNERS:
    ac = run("ac", corner, "ac.txt")
    for code in range(4):
        axes.semilogx(ac["frequency"], ac["gain%d" % code],
                      color="C%d" % code, linestyle="-" if corner == "tt" else ":",
                      linewidth=1.2 if corner == "tt" else 0.8,
                      label="code %d" % code if corner == "tt" else None)
axes.set_xlim(1e3, 1e9)
axes.set_ylim(-30, 25)
axes.set_xlabel("frequency (Hz)")
axes.set_ylabel("gain (dB)")
axes.grid(True, which="both", linewidth=0.3)
axes.legend(loc="lower center", fontsize=8, ncol=4)
save(figure, "gain.png")

# input-referred noise density at 18 dB
figure, axes = plt.subplots(figsize=(6, 3.2))
for corner in CORNERS:
    noise = run("noise", corner, "noise.txt")
    axes.loglog(noise["frequency"], noise["inoise_spectrum"] * 1e9, label=corner, linewidth=1)
axes.set_xlabel("frequency (Hz)")
axes.set_ylabel("input noise (nV/rtHz)")
axes.grid(True, which="both", linewidth=0.3)
axes.legend(fontsize=8)
save(figure, "noise.png")

# code changes with the hold, tt
function = run("function", "tt", "function.txt")
time = function["time"] * 1e6
figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True,
                                     gridspec_kw={"height_ratios": [3, 1]})
top.plot(time, (function["v(outp)"] - function["v(outn)"]) * 1e3, linewidth=0.6)
top.set_ylabel("output (mV)")
top.grid(True, linewidth=0.3)
code = (function["v(en1)"] + function["v(en2)"] + function["v(en4)"]) / function["v(fast)"].max()
bottom.plot(time, np.round(code), label="code", linewidth=1)
bottom.plot(time, function["v(fast)"] / function["v(fast)"].max(), label="fast", linewidth=1)
bottom.set_xlabel("time (us)")
bottom.set_yticks([0, 1, 2, 3])
bottom.legend(fontsize=8, loc="upper left")
bottom.grid(True, linewidth=0.3)
save(figure, "code_change.png")

# 4x overload at code 3, fast_hot, schematic
overload = run("overload", "fast_hot", "overload.txt", folder="overload")
time = overload["time"] * 1e6
output = (overload["v(outp)"] - overload["v(outn)"]) * 1e3
before = output[np.searchsorted(time, 4.9)]
figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
top.plot(time, output, linewidth=0.6)
top.set_ylabel("output (mV)")
top.grid(True, linewidth=0.3)
after = time > 15
bottom.plot(time[after], output[after] - before, linewidth=1)
bottom.set_xlabel("time (us)")
bottom.set_ylabel("error (mV)")
bottom.set_xlim(time[0], time[-1])
bottom.set_ylim(-40, 40)
bottom.grid(True, linewidth=0.3)
save(figure, "overload.png")
