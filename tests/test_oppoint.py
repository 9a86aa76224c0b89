import subprocess
import sys
from pathlib import Path

import pytest

from siskin import oppoint
from siskin.runlog import MeasurementError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def test_smallest_margin_over_snapshots():
    worst = oppoint.margins(oppoint.snapshots((CASES / "oppoint_two_snapshots.log").read_text()))
    # XMIP: 250 mV at the reset edge, 70 mV at the end of the signal window
    assert worst["integrator"]["xmip"][0] == pytest.approx(0.07, abs=1e-9)
    assert worst["integrator"]["xmip"][1] == "phis_end"
    assert oppoint.smallest(worst)["preamp"] == (pytest.approx(0.5, abs=1e-9), "xm1", "rst_rise")


def test_switches_and_logic_are_left_out():
    worst = oppoint.margins(oppoint.snapshots((CASES / "oppoint_two_snapshots.log").read_text()))
    assert "xmsap" not in worst["integrator"]
    assert all(not device.startswith("x3") for devices in worst.values() for device in devices)


def test_worst_in_either_order():
    text = (CASES / "oppoint_two_snapshots.log").read_text()
    first, second = text.split("snapshot phis_end")
    swapped = "snapshot phis_end" + second + first
    worst = oppoint.margins(oppoint.snapshots(swapped))
    assert worst["integrator"]["xmip"][0] == pytest.approx(0.07, abs=1e-9)


def test_row_of_the_wrong_length_fails():
    with pytest.raises(MeasurementError):
        oppoint.snapshots((CASES / "oppoint_short_row.log").read_text())


def test_reset_amplifier_judged_only_in_reset():
    worst = oppoint.margins(oppoint.snapshots((CASES / "oppoint_two_snapshots.log").read_text()))
    # 400 mV while RST is high; the 50 mV at the end of the signal window, with A2 off, does not count
    assert worst["reset_amp"]["xm1"] == (pytest.approx(0.4, abs=1e-9), "rst_rise")


def test_no_snapshot_fails():
    with pytest.raises(MeasurementError):
        oppoint.snapshots("vds 0.1\n")


def test_a_cut_name_that_repeats_fails():
    text = (
        "snapshot idle\n"
        "     device m.xa.xint.xmlongname1. m.xa.xint.xmlongname1.\n"
        "        vds 0.5 0.5\n"
        "      vdsat 0.1 0.1\n"
    )
    with pytest.raises(MeasurementError):
        oppoint.margins(oppoint.snapshots(text))


def test_command_prints_each_cell(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "oppoint_two_snapshots.log").read_text())
    done = subprocess.run([sys.executable, "-m", "siskin.oppoint", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "margin_mv_integrator = 70.0" in done.stdout.splitlines()
    assert "margin_mv_bias = 500.0" in done.stdout.splitlines()


def test_table_lists_both_corners(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "oppoint_two_snapshots.log").read_text())
    out = tmp_path / "table.md"
    done = subprocess.run([sys.executable, "-m", "siskin.oppoint", "--table", str(out), f"ss_cold={tmp_path}", f"ff_cold={tmp_path}"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "| integrator | XMIP | 70 | phis_end | 70 | phis_end |" in out.read_text()
