import json
import shutil
from pathlib import Path

import pytest

from siskin import model, sweep
from siskin.runlog import MeasurementError

CASES = Path(__file__).parent / "cases"

# The known case of test_model: 16 uV/e- with bow of 0.1 and 0.2 at the integrator
KNOWN_GAIN = 16e-6
KNOWN_BOW2 = 0.1 * 6.4e-6**2 * 50_000 / KNOWN_GAIN
KNOWN_BOW3 = 0.2 * 6.4e-6**3 * 50_000**2 / KNOWN_GAIN


def fitted(folder, corner):
    parameters = model.block_fit(CASES / "model_known") | {"corner": corner}
    (folder / corner).mkdir(parents=True)
    (folder / corner / "model.json").write_text(json.dumps(parameters))


def test_sweep_of_known_fit(tmp_path):
    fitted(tmp_path / "runs", "tt")
    parameters, points = sweep.sweep(tmp_path / "runs", "tt", tmp_path / "scratch")
    assert len(points) == 101
    assert points[1][0] == 500
    held = dict(points)
    assert held[50_000] - held[0] == pytest.approx(KNOWN_GAIN * 50_000 * (1 + KNOWN_BOW2 + KNOWN_BOW3), rel=1e-5)


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no parameters"):
        sweep.sweep(tmp_path, "tt", tmp_path / "scratch")


def test_garbled_parameters_fail(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "model.json").write_text('{"gain": 1.6e-05, "bow2": ')
    with pytest.raises(MeasurementError, match="garbled"):
        sweep.sweep(tmp_path, "tt", tmp_path / "scratch")


def test_parameters_of_another_corner_fail(tmp_path):
    fitted(tmp_path, "ss_cold")
    shutil.move(tmp_path / "ss_cold", tmp_path / "tt")
    with pytest.raises(MeasurementError, match="not tt"):
        sweep.sweep(tmp_path, "tt", tmp_path / "scratch")
