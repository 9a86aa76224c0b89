# Draws doc/frame_waveforms.png from an ngspice raw file of the frame bench with the controls saved.
# The bench saves only what it measures, so the raw file comes from a scratch copy of the run.sp and
# cells.spice of `signoff sim signoff/channel.toml frame --corner tt`, with every node plotted here
# added to its .save line and the run's spice/.spiceinit beside it, run as `ngspice -b -r frame.raw run.sp`.
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RAW = Path(sys.argv[1] if len(sys.argv) > 1 else "/tmp/frame/frame.raw")
PNG = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/frame_waveforms.png")
LABEL = sys.argv[3] if len(sys.argv) > 3 else "frame bench at tt (1.8 V, 27 C), schematic cells with the extracted integrator"

# Timing of the frame bench (benches/harness.inc and benches/frame.sp)
CLOCK = 25e-9
FRAME = 16 * CLOCK
FIRST = 100e-9 + (1 + 128) * CLOCK + FRAME
START = FIRST + FRAME            # the frame that carries 50 ke-
STOP = START + FRAME + 3.6 * CLOCK

CONTROLS = ["v(xch.rst)", "v(xch.clr)", "v(xch.phir)", "v(xfer)", "v(xch.phis)", "v(hold)"]


def read_raw(path):
    """Binary ngspice raw file of a real transient, as a dict of arrays."""
    data = path.read_bytes()
    marker = data.index(b"Binary:\n")
    header = data[:marker].decode("ascii").splitlines()
    count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
    first = header.index("Variables:") + 1
    names = [line.split()[1] for line in header[first:first + count]]
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    points = len(values) // count
    table = values[:points * count].reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


waves = read_raw(RAW)
time = waves["time"]
window = (time >= START) & (time <= STOP)
if window.sum() < 100:
    raise SystemExit(f"{RAW} does not reach the end of the frame")
t = (time[window] - START) * 1e9

figure, (logic, pre, out) = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True, dpi=90,
                                          gridspec_kw={"height_ratios": [1.3, 1, 1]})

for row, name in enumerate(CONTROLS):
    level = waves[name][window] / 1.8
    offset = (len(CONTROLS) - 1 - row) * 1.4
    logic.plot(t, offset + level, color="black", lw=0.9)
    logic.text(-4, offset + 0.3, name[2:-1].split(".")[-1].upper(), ha="right", fontsize=8)
logic.set_yticks([])
logic.set_title("One frame with 50 ke-, then the next frame's hold", fontsize=10)

pre.plot(t, waves["v(xch.xana.pre)"][window], label="PRE", color="tab:blue")
pre.plot(t, waves["v(xch.xana.inv)"][window], label="INV", color="tab:orange")
pre.set_ylabel("V")
pre.legend(loc="upper left", fontsize=8, frameon=False)

out.plot(t, waves["v(outp)"][window], label="OUTP", color="tab:red")
out.plot(t, waves["v(outn)"][window], label="OUTN", color="tab:green")
out.set_ylabel("V")
out.set_xlabel("time from the start of the frame (ns)")
out.legend(loc="upper left", fontsize=8, frameon=False)

pre.annotate("50 ke- in", xy=(8.2 * CLOCK * 1e9, 0.45), xytext=(120, 0.55), fontsize=8,
             arrowprops={"arrowstyle": "->", "lw": 0.6})
pre.text(FRAME * 1e9 + 3, 0.36, "next\nframe", fontsize=8)

for axis in (logic, pre, out):
    axis.axvline(FRAME * 1e9, color="grey", lw=0.6, ls="--")
    axis.set_xticks(np.arange(0, t[-1] + 1, 100))
    axis.set_xticks(np.arange(0, t[-1] + 1, 25), minor=True)
    axis.grid(True, which="both", axis="x", alpha=0.25)
out.set_xlim(0, t[-1])

figure.text(0.01, 0.005, LABEL, fontsize=6.5, color="grey")
figure.tight_layout(rect=(0, 0.02, 1, 1))
figure.savefig(PNG)
print(f"{PNG}: {PNG.stat().st_size // 1024} kB")
