import subprocess
import sys
from pathlib import Path

import pytest

from siskin import linearity
from siskin.runlog import MeasurementError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def ramp(slope, bow=0.0, offset=0.9, steps=11, top=50_000, prefix="held"):
    """held_N lines for V = offset + slope*N + bow*N*(N - top)/top^2."""
    lines = []
    for step in range(steps):
        charge = top * step // (steps - 1)
        volts = offset + slope * charge + bow * charge * (charge - top) / top**2
        lines.append(f"{prefix}_{charge} = {volts:.9e}")
    return "\n".join(lines) + "\n"


def run(tmp_path, mode, text):
    (tmp_path / "run.log").write_text(text)
    return linearity.figures(mode, linearity.held_outputs(text))


def test_gain_of_a_straight_ramp(tmp_path):
    figures = run(tmp_path, "linearity", ramp(16e-6))
    assert figures["gain_uv_per_e"] == pytest.approx(16.0, rel=1e-6)
    assert figures["inl_pct"] == pytest.approx(0.0, abs=1e-6)


def test_factor_of_two_is_seen(tmp_path):
    assert run(tmp_path, "linearity", ramp(8e-6))["gain_uv_per_e"] == pytest.approx(8.0, rel=1e-6)
    assert run(tmp_path, "linearity", ramp(32e-6))["gain_uv_per_e"] == pytest.approx(32.0, rel=1e-6)


def test_inverted_output_gives_negative_gain(tmp_path):
    assert run(tmp_path, "linearity", ramp(-16e-6))["gain_uv_per_e"] == pytest.approx(-16.0, rel=1e-6)


def test_bow_of_known_size(tmp_path):
    # A parabola through both endpoints, 4 mV below the line at mid-scale on a 0.8 V span
    figures = run(tmp_path, "linearity", ramp(16e-6, bow=0.016))
    assert figures["gain_uv_per_e"] == pytest.approx(16.0, rel=1e-6)
    assert figures["inl_pct"] == pytest.approx(100 * 0.004 / 0.8, rel=1e-4)


@pytest.mark.parametrize("bow", [0.016, -0.016])
def test_bow_of_either_sign(tmp_path, bow):
    # Below the endpoint line at mid-scale for a positive bow, above it for a negative one
    figures = run(tmp_path, "linearity", ramp(16e-6, bow=bow))
    assert figures["gain_uv_per_e"] == pytest.approx(16.0, rel=1e-6)
    assert figures["inl_pct"] == pytest.approx(100 * 0.004 / 0.8, rel=1e-4)


@pytest.mark.parametrize("above, below", [(0.003, 0.001), (0.001, 0.003)])
def test_worst_point_on_either_side_of_the_line(above, below):
    points = [(charge, 0.9 + 16e-6 * charge) for charge in range(0, 50_001, 5000)]
    points[3] = (points[3][0], points[3][1] + above)
    points[8] = (points[8][0], points[8][1] - below)
    gain, span, inl = linearity.endpoint_fit(points)
    assert inl == pytest.approx(100 * max(above, below) / 0.8, rel=1e-6)


def test_worst_deviation_in_either_order():
    line = [(charge, 0.9 + 16e-6 * charge) for charge in range(0, 50_001, 5000)]
    for small, large in ((2, 7), (7, 2)):
        points = list(line)
        points[small] = (points[small][0], points[small][1] + 0.001)
        points[large] = (points[large][0], points[large][1] - 0.003)
        gain, span, inl = linearity.endpoint_fit(points)
        assert inl == pytest.approx(100 * 0.003 / 0.8, rel=1e-6)


def test_frame_full_scale(tmp_path):
    figures = run(tmp_path, "frame", "held_0 = 1.0e-03\nheld_50000 = 8.01e-01\n")
    assert figures["fs_v"] == pytest.approx(0.8, rel=1e-9)
    assert figures["gain_uv_per_e"] == pytest.approx(16.0, rel=1e-9)


def test_steps_in_any_print_order(tmp_path):
    text = "held_50000 = 8.01e-01\nheld_0 = 1.0e-03\n"
    assert run(tmp_path, "frame", text)["gain_uv_per_e"] == pytest.approx(16.0, rel=1e-9)


@pytest.mark.parametrize("case", ["linearity_garbled.log", "linearity_one_step.log", "linearity_repeated.log"])
def test_bad_input_fails(case):
    with pytest.raises(MeasurementError):
        linearity.held_outputs((CASES / case).read_text())


def test_frame_needs_both_ends():
    with pytest.raises(MeasurementError):
        linearity.figures("frame", [(0, 0.0), (25_000, 0.4)])


def test_flat_output_fails():
    with pytest.raises(MeasurementError):
        linearity.endpoint_fit([(0, 0.9), (50_000, 0.9)])


def test_command_fails_without_a_log(tmp_path):
    done = subprocess.run([sys.executable, "-m", "siskin.linearity", "linearity", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_command_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(ramp(16e-6, bow=0.016) + ramp(8e-6, prefix="direct"))
    done = subprocess.run([sys.executable, "-m", "siskin.linearity", "linearity", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "gain_uv_per_e = 16" in lines
    assert "inl_pct = 0.5" in lines
    assert "direct_gain_uv_per_e = 8" in lines
    direct_inl = float(done.stdout.split("direct_inl_pct =")[1].split()[0])
    assert direct_inl == pytest.approx(0.0, abs=1e-9)


def test_command_needs_the_direct_values(tmp_path):
    (tmp_path / "run.log").write_text(ramp(16e-6) + ramp(16e-6, steps=6, prefix="direct"))
    done = subprocess.run([sys.executable, "-m", "siskin.linearity", "linearity", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "direct_N" in done.stderr
