"""Model bench: fits the channel model from block runs and compares it with the channel.

Every simulation that it compares is made here, at the corner that signoff gives, because
benches share no results.

    python3 -m siskin.model              (the model bench, as a signoff command)
    python3 -m siskin.model blocks       (the block runs and the fit alone, as a signoff command)
    python3 -m siskin.model fit FOLDER   (refit from the block logs in FOLDER)
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .linearity import endpoint_fit, held_outputs
from .runlog import MeasurementError, number, printed, read_text

ROOT = Path(__file__).resolve().parent.parent
FULL_SCALE = 50_000
FRAME_PACKETS = (0, 25_000, 50_000)
PARAMETERS = "model.json"
MODEL_SOURCES = ("model/channel_model.sv", "rtl/sequencer.sv", "model/frames_tb.sv")

# Lines of an ngspice log that void the run
SPICE_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|^\s*error:|timestep too small|"
                         r"simulation\(s\) aborted|\bfailed!|no such vector|unable to open|^undefined parameter|"
                         r"no such command|is not a valid .* line|^too (few|many) parameters for subcircuit")


def single(text, name):
    """The one value printed as `name = value`."""
    words = printed(text, re.escape(name)).get(name.lower(), [])
    if len(words) != 1:
        raise MeasurementError(f"{name} was printed {len(words)} times")
    return number(words[0], name)


def series(text, prefix):
    """{N: value} from the lines `PREFIX_N = value`, each printed once."""
    found = {}
    for name, words in printed(text, rf"{prefix}_\d+").items():
        if len(words) != 1:
            raise MeasurementError(f"{name} was printed {len(words)} times")
        found[int(name.rsplit("_", 1)[1])] = number(words[0], name)
    return found


# Block transfers

def preamp_transfer(text):
    """[(electrons, PRE volts)] in rising charge."""
    points = sorted(series(text, "pre").items())
    if len(points) < 4 or points[0][0] != 0:
        raise MeasurementError(f"the preamp run needs pre_0 and three more packets, found {len(points)}")
    return points


def s2d_transfer(text):
    """[(PRE volts, INV volts)] in rising PRE."""
    pre, inv = series(text, "s2d_pre"), series(text, "s2d_inv")
    if sorted(pre) != sorted(inv):
        raise MeasurementError("the S2D run printed PRE and INV for different points")
    if len(pre) < 4:
        raise MeasurementError(f"the S2D run needs four points at least, found {len(pre)}")
    return sorted((pre[index], inv[index]) for index in pre)


def integrator_transfer(text):
    """[(PRE - INV step in volts, held volts)] in rising input."""
    step = single(text, "int_step")
    held = series(text, "int_out")
    if sorted(held) != list(range(len(held))) or len(held) < 4:
        raise MeasurementError(f"the integrator run needs int_out_0 and three more levels in order, found {sorted(held)}")
    return [(index * step, held[index]) for index in sorted(held)]


def cubic(points):
    """Least-squares cubic through [(x, y)], as a numpy polynomial."""
    x, y = np.array(points, dtype=float).T
    return np.polynomial.Polynomial.fit(x, y, 3).convert()


def chain(preamp, s2d, integrator, grid=101):
    """[(electrons, held volts)] of the three blocks in series.

    The integrator takes PRE - INV, so the packet's step at its input is the preamp's step
    times (1 - g_s2d), and the reset level common to both windows drops out.
    """
    pre = cubic(preamp)
    inv = cubic(s2d)
    held = cubic(integrator)
    charge = np.linspace(0, FULL_SCALE, grid)
    reset = preamp[0][1]
    signal = reset + pre(charge) - pre(0.0)
    difference = (signal - inv(signal)) - (reset - inv(reset))
    return list(zip(charge, held(difference)))


def integrator_step(preamp, s2d, levels=5, reach=1.05):
    """Step of the integrator run's input levels, so that the top one is just beyond full scale.

    A cubic fitted over levels that the channel never reaches bends to follow the output's
    compression there (1.48 V held at ff_cold), and that bend shows up as bow within the range.
    """
    pre, inv = cubic(preamp), cubic(s2d)
    reset, top = preamp[0][1], preamp[-1][1]
    full_scale = (top - inv(top)) - (reset - inv(reset))
    if full_scale <= 0:
        raise MeasurementError(f"PRE - INV does not grow with charge ({full_scale:.4g} V at full scale)")
    return reach * full_scale / (2 * levels)


def fit(preamp, s2d, integrator):
    """Model parameters from the three block transfers."""
    points = chain(preamp, s2d, integrator)
    offset, first, second, third = cubic(points).coef
    if first == 0:
        raise MeasurementError("the chained transfer does not move with charge")
    pre_gain = cubic(preamp).coef[1]
    (low, inv_low), (high, inv_high) = s2d[0], s2d[-1]
    return {
        "gain": first,
        "bow2": second * FULL_SCALE / first,
        "bow3": third * FULL_SCALE**2 / first,
        "offset": offset,
        "pre_gain": pre_gain,
        "g_s2d": (inv_high - inv_low) / (high - low),
        "g_int": (integrator[-1][1] - integrator[0][1]) / (integrator[-1][0] - integrator[0][0]),
    }


# Runs

def spice_text(log):
    text = read_text(log)
    if match := SPICE_ERROR.search(text):
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
        raise MeasurementError(f"{log.name}: {line.strip()}")
    return text


def simulate(deck, folder, header, netlist, pre_lines=(), parameters=()):
    """Run one of the bench decks with the corner's header and cells; its log's text.

    Parameters are changed where the deck defines them. A second .param line would not do,
    because ngspice evaluates the parameters built on the first one before it reads the second.
    """
    title, _, body = (ROOT / deck).read_text().partition("\n")
    for key, value in parameters:
        body, count = re.subn(rf"(?m)^(\.param\b.*\s{key}=)\S+", rf"\g<1>{value:.6g}", body)
        if count != 1:
            raise MeasurementError(f"{deck} defines {key} {count} times")
    name = Path(deck).stem
    run = folder / f"{name}.sp"
    run.write_text("\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *pre_lines, body]))
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(run)], cwd=folder, stdout=output, stderr=subprocess.STDOUT, check=False)
    text = spice_text(log)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode} on {run.name}; see {log}")
    return text


def model_outputs(parameters, folder, steps=len(FRAME_PACKETS)):
    """[(electrons, held volts)] of the model in Icarus, noise off."""
    binary = folder / "channel_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *(str(ROOT / name) for name in MODEL_SOURCES)], check=True)
    arguments = [f"+{name}={parameters[name]:.12g}" for name in ("gain", "bow2", "bow3", "offset", "pre_gain")]
    done = subprocess.run(["vvp", "-n", str(binary), f"+steps={steps}", "+noise_e=0", *arguments],
                          capture_output=True, text=True, check=False)
    (folder / "channel_model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasurementError(f"the model run failed: {(done.stdout + done.stderr).strip().splitlines()[-1:]}")
    points = held_outputs(done.stdout)
    if len(points) != steps:
        raise MeasurementError(f"the model printed {len(points)} held results for {steps} packets")
    return points


def gain_error(model_points, channel_points):
    """Model gain against the channel's, in percent of the channel's, signed."""
    model_gain = endpoint_fit(model_points)[0]
    channel_gain = endpoint_fit(channel_points)[0]
    return 100 * (model_gain - channel_gain) / channel_gain


def block_fit(folder):
    preamp = preamp_transfer(spice_text(folder / "model_preamp.log"))
    s2d = s2d_transfer(spice_text(folder / "model_s2d.log"))
    integrator = integrator_transfer(spice_text(folder / "model_integrator.log"))
    return fit(preamp, s2d, integrator)


def signoff_files():
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise MeasurementError(f"{missing.args[0]} is not set: run this as a signoff command bench") from None


def blocks():
    """Block runs and fit at signoff's corner; the parameters, also left in model.json."""
    folder, header, netlist = signoff_files()
    preamp = preamp_transfer(simulate("benches/model_preamp.sp", folder, header, netlist))
    s2d = s2d_transfer(simulate("benches/model_s2d.sp", folder, header, netlist))
    step = integrator_step(preamp, s2d)
    simulate("benches/model_integrator.sp", folder, header, netlist, parameters=[("dstep", step)])
    parameters = block_fit(folder)
    parameters["corner"] = os.environ.get("SIGNOFF_CORNER", "")
    (folder / PARAMETERS).write_text(json.dumps(parameters, indent=1) + "\n")
    return parameters


def fit_figures(parameters):
    return {"model_gain_uv_per_e": parameters["gain"] * 1e6, "bow2_pct": 100 * parameters["bow2"],
            "bow3_pct": 100 * parameters["bow3"], "offset_mv": 1e3 * parameters["offset"]}


def bench():
    parameters = blocks()
    folder, header, netlist = signoff_files()
    kit_cells = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

    # Model and transistors, 0, 25 and 50 ke-
    model = model_outputs(parameters, folder)
    text = simulate("benches/model_frame.sp", folder, header, netlist, [f'.include "{kit_cells}"'])
    direct = held_outputs(text, "direct")
    held = held_outputs(text)
    for points in (direct, held):
        if [charge for charge, _ in points] != list(FRAME_PACKETS):
            raise MeasurementError("the channel frame did not print every packet")

    # The row bounds the size of the error, and signoff fails a figure that is under a lone
    # max only by being negative
    error = gain_error(model, direct)
    return fit_figures(parameters) | {
        "model_frame_gain_uv_per_e": endpoint_fit(model)[0] * 1e6,
        "channel_gain_uv_per_e": endpoint_fit(direct)[0] * 1e6,
        "channel_held_gain_uv_per_e": endpoint_fit(held)[0] * 1e6,
        "gain_error_signed_pct": error,
        "gain_error_pct": abs(error),
        "held_gain_error_pct": abs(gain_error(model, held)),
    }


def main(argv):
    try:
        if argv[1:2] == ["fit"] and len(argv) == 3:
            result = block_fit(Path(argv[2]))
        elif argv[1:] == ["blocks"]:
            result = fit_figures(blocks())
        elif len(argv) == 1:
            result = bench()
        else:
            print("\n".join(__doc__.strip().splitlines()[-3:]), file=sys.stderr)
            return 2
    except (MeasurementError, subprocess.CalledProcessError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
