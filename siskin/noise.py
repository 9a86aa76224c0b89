"""Input-referred noise of the dual-slope channel, estimated from ngspice .noise runs.

ngspice has no periodic noise analysis, so the deck runs .noise with the channel frozen in
its integrating state. The held output is the charge integrated on Cint plus the voltage
between the summing nodes at the moment it is sampled, so the deck splits the output in two.
The integrated part (output less the summing-node difference) is written as noise referred
to the detector source, with the magnitude of its transfer from that source. The dual slope
weights it by

    |W(f)|^2 = (2 sin(pi f T) sin(pi f (T + Tgap)) / (pi f))^2

where T is one window and Tgap the time between them, and the transfer divided by that of an
ideal integrator adds the path's own bandwidth. The summing-node difference is not integrated:
the clear forces it and the output difference to zero, so only its value at the hold counts,
once. The clear switches also leave kT/C on each Cint when they open, which .noise cannot
see, so 2kT/Cint is added for the pair. Referred to the source through the integrator's gain
over one window, and multiplied by the detector capacitance, the sum gives electrons.

    python3 -m siskin.noise [RUN_FOLDER]

The corner's temperature comes from SIGNOFF_TEMP, in degrees Celsius.
"""

import os
import sys

import numpy as np

from .runlog import MeasurementError, number, read_text, run_folder

WINDOW = 100e-9        # s, each integration window (4 cycles of 25 ns)
GAP = 100e-9           # s, from the end of PHIR to the start of PHIS
DETECTOR = 1e-12       # F, the bench's detector capacitance that turns source volts into charge
ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23
CINT = 0.486e-12       # F, each integrating capacitor with the layout's fringe, nominal
REFERENCE = 1e6        # Hz, where the path is taken as an ideal integrator
SPECTRUM = "noise_spectrum.txt"


def window_weight(frequency, window=WINDOW, gap=GAP):
    """|W(f)|^2 in s^2."""
    f = np.asarray(frequency, dtype=float)
    x = np.pi * f
    with np.errstate(invalid="ignore", divide="ignore"):
        weight = (2 * np.sin(x * window) * np.sin(x * (window + gap)) / x) ** 2
    return np.where(f == 0, 0.0, weight)


def read_spectrum(text):
    """Columns frequency, integrated part's source noise (V/sqrt(Hz)), its |transfer| and the
    summing-node noise (V/sqrt(Hz)), as four arrays."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith(("#", "*")):
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"line {number} is not numeric: {line.strip()!r}") from None
        if len(values) != 4:
            raise MeasurementError(f"line {number} has {len(values)} columns, expected frequency, noise, transfer and summing-node noise")
        rows.append(values)
    if len(rows) < 10:
        raise MeasurementError(f"the spectrum has {len(rows)} points, too few to integrate")
    table = np.array(rows)
    frequency, noise, transfer, direct = table.T
    if not np.all(np.isfinite(table)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequencies must be positive and rising, and every value finite")
    if np.any(noise < 0) or np.any(direct < 0) or np.any(transfer <= 0):
        raise MeasurementError("the noise must not be negative, and the transfer must be positive")
    return frequency, noise, transfer, direct


def integrator_constant(frequency, transfer):
    """K in 1/s, where the path is K/(j 2 pi f) from the source to the integrated output."""
    if not frequency[0] <= REFERENCE <= frequency[-1]:
        raise MeasurementError(f"the sweep must include {REFERENCE:g} Hz")
    return 2 * np.pi * np.exp(np.interp(np.log(REFERENCE), np.log(frequency), np.log(transfer * frequency)))


def equivalent_density(frequency, noise, transfer):
    """Source noise in V^2/Hz, shaped by the path's departure from an ideal integrator."""
    shape = 2 * np.pi * transfer * frequency / integrator_constant(frequency, transfer)
    return noise ** 2 * shape ** 2


def weighted_variance(frequency, density, points_per_cycle=16):
    """Integral of density * |W|^2 over the sweep, on a grid fine enough for W's ripple."""
    low, high = frequency[0], frequency[-1]
    step = 1 / ((WINDOW + GAP) * points_per_cycle)
    fine = np.concatenate([np.geomspace(low, min(high, step * 10), 2000), np.arange(step * 10, high, step)])
    fine = np.unique(fine[(fine >= low) & (fine <= high)])
    shaped = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    return float(np.trapezoid(shaped * window_weight(fine), fine))


def sampled_variance(frequency, direct, transfer, celsius):
    """Source-referred variance in V^2 of the summing-node noise at the hold and the clear's kT/C."""
    held = float(np.trapezoid(direct ** 2, frequency))
    clear = 2 * BOLTZMANN * (celsius + 273.15) / CINT
    return (held + clear) / (integrator_constant(frequency, transfer) * WINDOW) ** 2


def enc_parts(frequency, noise, transfer, direct, celsius):
    """(integrated, sampled) noise in electrons rms."""
    integrated = np.sqrt(weighted_variance(frequency, equivalent_density(frequency, noise, transfer))) / WINDOW
    sampled = np.sqrt(sampled_variance(frequency, direct, transfer, celsius))
    return integrated * DETECTOR / ELECTRON, sampled * DETECTOR / ELECTRON


def corner_temperature():
    word = os.environ.get("SIGNOFF_TEMP")
    if word is None:
        raise MeasurementError("SIGNOFF_TEMP is not set, so the kT/C term has no temperature")
    return number(word, "SIGNOFF_TEMP")


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m siskin.noise [RUN_FOLDER]", file=sys.stderr)
        return 2
    try:
        folder = run_folder(argv[1] if len(argv) == 2 else None)
        integrated, sampled = enc_parts(*read_spectrum(read_text(folder / SPECTRUM)), corner_temperature())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"enc_e = {np.hypot(integrated, sampled):.6g}")
    print(f"enc_integrated_e = {integrated:.6g}")
    print(f"enc_sampled_e = {sampled:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
