import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from siskin import model
from siskin.runlog import MeasurementError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

# Known case: g_pre 3.2 uV/e-, g_s2d -1, integrator 2.5 x + 0.1 x^2 + 0.2 x^3 - 0.4 mV,
# so x = 6.4 uV/e- times the packet
KNOWN_GAIN = 16e-6
KNOWN_BOW2 = 0.1 * 6.4e-6**2 * 50_000 / KNOWN_GAIN
KNOWN_BOW3 = 0.2 * 6.4e-6**3 * 50_000**2 / KNOWN_GAIN


def known_transfers():
    folder = CASES / "model_known"
    return (model.preamp_transfer((folder / "model_preamp.log").read_text()),
            model.s2d_transfer((folder / "model_s2d.log").read_text()),
            model.integrator_transfer((folder / "model_integrator.log").read_text()))


def test_fit_of_known_transfers():
    parameters = model.block_fit(CASES / "model_known")
    assert parameters["gain"] == pytest.approx(KNOWN_GAIN, rel=1e-6)
    assert parameters["bow2"] == pytest.approx(KNOWN_BOW2, rel=1e-4)
    assert parameters["bow3"] == pytest.approx(KNOWN_BOW3, rel=1e-4)
    assert parameters["offset"] == pytest.approx(-0.4e-3, abs=1e-9)
    assert parameters["pre_gain"] == pytest.approx(3.2e-6, rel=1e-6)
    assert parameters["g_s2d"] == pytest.approx(-1.0, rel=1e-6)


def test_integrator_takes_pre_minus_inv():
    # A follower in place of the S2D leaves the integrator nothing to integrate, and an S2D
    # at half gain gives three quarters of the chain's gain
    preamp, s2d, integrator = known_transfers()
    follower = [(pre, pre) for pre, _ in s2d]
    half = [(pre, 0.45 - 0.5 * (pre - 0.45)) for pre, _ in s2d]
    assert model.fit(preamp, follower, integrator)["gain"] == pytest.approx(0.0, abs=1e-12)
    assert model.fit(preamp, half, integrator)["gain"] == pytest.approx(0.75 * KNOWN_GAIN, rel=1e-6)


def test_inverted_preamp_inverts_the_gain():
    preamp, s2d, integrator = known_transfers()
    inverted = [(charge, 2 * preamp[0][1] - volts) for charge, volts in preamp]
    assert model.fit(inverted, s2d, integrator)["gain"] == pytest.approx(-KNOWN_GAIN, rel=1e-6)


def test_gain_error_sign_and_size():
    channel = [(0, 0.001), (25_000, 0.401), (50_000, 0.801)]
    assert model.gain_error([(0, 0.0), (50_000, 0.816)], channel) == pytest.approx(2.0, rel=1e-9)
    assert model.gain_error([(0, 0.0), (50_000, 0.784)], channel) == pytest.approx(-2.0, rel=1e-9)
    assert model.gain_error([(0, 0.0), (50_000, 1.6)], channel) == pytest.approx(100.0, rel=1e-9)


def test_model_in_icarus_gives_the_fitted_gain(tmp_path):
    parameters = model.block_fit(CASES / "model_known")
    points = model.model_outputs(parameters, tmp_path)
    assert [charge for charge, _ in points] == [0, 25_000, 50_000]
    held = dict(points)
    assert held[0] == pytest.approx(-0.4e-3, abs=1e-7)
    expected = KNOWN_GAIN * 50_000 * (1 + KNOWN_BOW2 + KNOWN_BOW3)
    assert held[50_000] - held[0] == pytest.approx(expected, rel=1e-5)


def test_garbled_value_fails():
    with pytest.raises(MeasurementError, match="int_out_3"):
        model.block_fit(CASES / "model_garbled")


def test_failed_measure_fails():
    with pytest.raises(MeasurementError, match="pre_50000"):
        model.block_fit(CASES / "model_failed")


def test_missing_block_run_fails(tmp_path):
    shutil.copy(CASES / "model_known" / "model_preamp.log", tmp_path)
    shutil.copy(CASES / "model_known" / "model_integrator.log", tmp_path)
    with pytest.raises(MeasurementError, match="model_s2d.log"):
        model.block_fit(tmp_path)


def test_repeated_value_fails(tmp_path):
    for name in ("model_preamp.log", "model_s2d.log", "model_integrator.log"):
        shutil.copy(CASES / "model_known" / name, tmp_path)
    with open(tmp_path / "model_integrator.log", "a") as log:
        log.write("int_out_2           =  4.4e-01\n")
    with pytest.raises(MeasurementError, match="int_out_2 was printed 2 times"):
        model.block_fit(tmp_path)


def test_command_exits_non_zero_on_a_missing_run(tmp_path):
    done = subprocess.run([sys.executable, "-m", "siskin.model", "fit", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""


def test_integrator_levels_reach_just_beyond_full_scale():
    # PRE - INV at 50 ke- is 2 * 0.16 V in the known case
    preamp, s2d, _ = known_transfers()
    assert model.integrator_step(preamp, s2d) == pytest.approx(1.05 * 0.32 / 10, rel=1e-6)


def test_deck_parameter_is_changed_in_place(tmp_path, monkeypatch):
    monkeypatch.setattr(model.subprocess, "run", lambda *arguments, **options: model.subprocess.CompletedProcess(arguments, 0))
    model.simulate("benches/model_integrator.sp", tmp_path, "header.spice", "cells.spice", parameters=[("dstep", 0.0336)])
    deck = (tmp_path / "model_integrator.sp").read_text()
    assert ".param tclk=25n tframe=400n dstep=0.0336\n" in deck
    assert "0.044" not in deck


def test_ngspice_error_in_a_log_fails(tmp_path):
    (tmp_path / "run.log").write_text("Netlist line no. 3:\nUndefined parameter [dstep]\n\nCircuit: model fit\n")
    with pytest.raises(MeasurementError, match="Undefined parameter"):
        model.spice_text(tmp_path / "run.log")
