# Draws doc/noise_weighting.png from a noise run folder (default: the tt run of `signoff sim signoff/channel.toml noise --corner tt`).
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from siskin.noise import (DETECTOR, ELECTRON, SPECTRUM, WINDOW, GAP, enc_parts, equivalent_density,
                          read_spectrum, window_weight)

FOLDER = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/channel.sim.noise/spec/noise/tt")
PNG = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/noise_weighting.png")
LABEL = sys.argv[3] if len(sys.argv) > 3 else "noise bench, tt (1.8 V, 27 C), schematic with extracted integrator"
CELSIUS = 27.0

frequency, noise, transfer, direct = read_spectrum((FOLDER / SPECTRUM).read_text())
density = equivalent_density(frequency, noise, transfer)
integrated, sampled = enc_parts(frequency, noise, transfer, direct, CELSIUS)

# Running total on a grid fine enough for the window's ripple
step = 1 / ((WINDOW + GAP) * 16)
fine = np.unique(np.concatenate([np.geomspace(frequency[0], step * 10, 2000), np.arange(step * 10, frequency[-1], step)]))
shaped = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(np.maximum(density, 1e-300))))
weight = window_weight(fine)
increments = 0.5 * (shaped[1:] * weight[1:] + shaped[:-1] * weight[:-1]) * np.diff(fine)
running = np.sqrt(np.concatenate([[0.0], np.cumsum(increments)])) / WINDOW * DETECTOR / ELECTRON

figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True, dpi=90)

upper.loglog(frequency, noise * 1e9, color="lightsteelblue", lw=0.8, label="at the source")
upper.loglog(frequency, np.sqrt(density) * 1e9, color="tab:blue", lw=1.2, label="as integrated")
upper.set_ylabel("source noise (nV/rtHz)", color="tab:blue")
upper.legend(loc="lower right", fontsize=7, frameon=False)
upper.grid(True, which="major", alpha=0.3)
weight_axis = upper.twinx()
weight_axis.semilogx(fine, weight / WINDOW ** 2, color="tab:orange", lw=0.8)
weight_axis.set_ylabel("|W(f)|^2 / T^2", color="tab:orange")
weight_axis.set_ylim(0, 4.4)
upper.set_title("Dual-slope weighting and the channel's noise", fontsize=10)

lower.semilogx(fine, running, color="tab:green", lw=1.2)
lower.axhline(integrated, color="grey", lw=0.6, ls="--")
lower.set_ylabel("ENC up to f (e- rms)")
lower.set_xlabel("frequency (Hz)")
lower.grid(True, which="major", alpha=0.3)
lower.text(0.02, 0.88, f"integrated {integrated:.1f} e-, sampled {sampled:.1f} e-, total {np.hypot(integrated, sampled):.1f} e- rms",
           transform=lower.transAxes, fontsize=8)
lower.set_xlim(frequency[0], frequency[-1])

figure.text(0.01, 0.005, LABEL, fontsize=6.5, color="grey", wrap=True)
figure.tight_layout(rect=(0, 0.04, 1, 1))
figure.savefig(PNG)
print(f"{PNG}: {PNG.stat().st_size // 1024} kB, integrated {integrated:.2f} e-, sampled {sampled:.2f} e-")
