import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from siskin import noise
from siskin.runlog import MeasurementError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
Q = noise.ELECTRON
GAIN = 1e7


def sweep(points_per_decade=50, low=1e3, high=1e10):
    decades = math.log10(high / low)
    return np.geomspace(low, high, int(decades * points_per_decade) + 1)


def integrator(frequency, gain=GAIN):
    """|K/(j 2 pi f)| with K = 2 pi gain."""
    return gain / frequency


def integrated(frequency, noise_density, transfer=None):
    transfer = integrator(frequency) if transfer is None else transfer
    return noise.enc_parts(frequency, noise_density, transfer, np.zeros_like(frequency), 27.0)[0]


def write(folder, frequency, density, transfer, direct):
    rows = "\n".join(f" {f:.9e} {math.sqrt(s):.9e} {h:.9e} {d:.9e}" for f, s, h, d in zip(frequency, density, transfer, direct))
    (folder / noise.SPECTRUM).write_text(rows + "\n")


def test_white_noise_known_answer():
    # One-sided white density S gives a weighted variance of S*T, so the rms step is sqrt(S/T)
    frequency = sweep()
    density = (5e-9) ** 2
    expected = math.sqrt(density / noise.WINDOW) * noise.DETECTOR / Q
    assert integrated(frequency, np.full_like(frequency, math.sqrt(density))) == pytest.approx(expected, rel=0.01)


def test_flicker_noise_known_answer():
    # S = K/f: the variance is K/2 * sum of c p^2 ln p over the window's cosine terms
    window, late = noise.WINDOW, noise.WINDOW + noise.GAP
    terms = -4 * window**2 * math.log(window) - 4 * late**2 * math.log(late) \
        + 2 * noise.GAP**2 * math.log(noise.GAP) + 2 * (window + late) ** 2 * math.log(window + late)
    flicker = 1e-12
    frequency = sweep(low=1.0)
    expected = math.sqrt(flicker / 2 * terms) / window * noise.DETECTOR / Q
    assert integrated(frequency, np.sqrt(flicker / frequency)) == pytest.approx(expected, rel=0.01)


def test_sampled_part_known_answer():
    # White summing-node noise of density D over the sweep, sampled once, plus 2kT/C, against K*T per source volt
    frequency = sweep(high=1e9)
    direct = 30e-9
    parts = noise.enc_parts(frequency, np.zeros_like(frequency), integrator(frequency), np.full_like(frequency, direct), 85.0)
    variance = direct**2 * (frequency[-1] - frequency[0]) + 2 * 1.380649e-23 * 358.15 / 0.486e-12
    expected = math.sqrt(variance) / (2 * math.pi * GAIN * noise.WINDOW) * noise.DETECTOR / Q
    assert parts[0] == pytest.approx(0.0, abs=1e-9)
    assert parts[1] == pytest.approx(expected, rel=1e-3)


def test_clear_alone_follows_temperature():
    frequency = sweep(high=1e9)
    zero = np.zeros_like(frequency)
    cold = noise.enc_parts(frequency, zero, integrator(frequency), zero, -40.0)[1]
    hot = noise.enc_parts(frequency, zero, integrator(frequency), zero, 85.0)[1]
    assert hot / cold == pytest.approx(math.sqrt(358.15 / 233.15), rel=1e-6)


def test_factor_of_two_in_density_is_seen():
    frequency = sweep()
    one = integrated(frequency, np.full_like(frequency, 5e-9))
    two = integrated(frequency, np.full_like(frequency, 10e-9))
    assert two / one == pytest.approx(2.0, rel=1e-6)


def test_factor_of_two_in_gain_halves_the_sampled_part():
    frequency = sweep(high=1e9)
    direct = np.full_like(frequency, 30e-9)
    zero = np.zeros_like(frequency)
    one = noise.enc_parts(frequency, zero, integrator(frequency), direct, 27.0)[1]
    two = noise.enc_parts(frequency, zero, integrator(frequency, 2 * GAIN), direct, 27.0)[1]
    assert one / two == pytest.approx(2.0, rel=1e-6)


def test_bandwidth_of_the_path_cuts_the_noise():
    frequency = sweep()
    white = np.full_like(frequency, 5e-9)
    wide = integrated(frequency, white)
    narrow = integrated(frequency, white, integrator(frequency) / np.sqrt(1 + (frequency / 3e6) ** 2))
    assert narrow < 0.9 * wide


def test_weight_of_known_shape():
    assert noise.window_weight([0.0])[0] == 0.0
    # Nulls where a window holds whole cycles
    assert noise.window_weight([1 / noise.WINDOW])[0] == pytest.approx(0.0, abs=1e-30)
    assert noise.window_weight([1 / (noise.WINDOW + noise.GAP)])[0] == pytest.approx(0.0, abs=1e-30)


@pytest.mark.parametrize("cycles", [4, 3, 1.5])
def test_weight_at_known_values(cycles):
    # f = 1/(cycles T): both sines are known, and the value is far from zero, so no absolute tolerance
    window, late = noise.WINDOW, noise.WINDOW + noise.GAP
    frequency = 1 / (cycles * window)
    expected = (2 * math.sin(math.pi * frequency * window) * math.sin(math.pi * frequency * late) / (math.pi * frequency)) ** 2
    assert expected > 1e-15
    assert noise.window_weight([frequency])[0] == pytest.approx(expected, rel=1e-9, abs=0)


def test_weight_at_a_quarter_cycle():
    # T = Tgap = 100 ns at f = 1/(4T): sin(pi/4) sin(pi/2), so |W|^2 = 32 T^2 / pi^2
    assert noise.WINDOW == noise.GAP == 100e-9
    value = noise.window_weight([1 / (4 * noise.WINDOW)])[0]
    assert value == pytest.approx(32 * noise.WINDOW**2 / math.pi**2, rel=1e-9, abs=0)


def test_command_reads_the_run_folder(tmp_path):
    frequency = sweep(high=1e9)
    write(tmp_path, frequency, np.full_like(frequency, (5e-9) ** 2), integrator(frequency), np.zeros_like(frequency))
    done = subprocess.run([sys.executable, "-m", "siskin.noise", str(tmp_path)], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_TEMP": "27"})
    assert done.returncode == 0, done.stderr
    value = float(done.stdout.split("enc_integrated_e =")[1].split()[0])
    assert value == pytest.approx(math.sqrt(25e-18 / noise.WINDOW) * noise.DETECTOR / Q, rel=0.01)


def test_command_needs_the_temperature(tmp_path):
    frequency = sweep(high=1e9)
    write(tmp_path, frequency, np.full_like(frequency, (5e-9) ** 2), integrator(frequency), np.zeros_like(frequency))
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_TEMP"}
    done = subprocess.run([sys.executable, "-m", "siskin.noise", str(tmp_path)], cwd=ROOT, capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "SIGNOFF_TEMP" in done.stderr


def test_garbled_spectrum_fails():
    with pytest.raises(MeasurementError):
        noise.read_spectrum((CASES / "noise_garbled.txt").read_text())


def test_three_columns_fail():
    text = "\n".join(f"{f:.6e} 1e-9 {1e7 / f:.6e}" for f in sweep(high=1e7))
    with pytest.raises(MeasurementError):
        noise.read_spectrum(text)


def test_missing_spectrum_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "siskin.noise", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_sweep_without_the_reference_frequency_fails():
    frequency = sweep(low=2e6)
    with pytest.raises(MeasurementError):
        integrated(frequency, np.full_like(frequency, 5e-9))
