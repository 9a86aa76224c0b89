"""The 101-step linearity sweep on the channel model, at each corner of the limits file.

The parameters come from the block runs and fit of the model bench at that corner (model.json
in the run folder of model_fit), and a corner without them is recorded as failed. The transfer
and INL curves go to doc/ and the figures with the run's date to doc/model_sweep.md.

    python3 -m siskin.sweep FIT_RUNS    (FIT_RUNS/CORNER/model.json)
"""

import datetime
import json
import sys
import tomllib
from pathlib import Path

from .linearity import endpoint_fit
from .model import FULL_SCALE, ROOT, model_outputs
from .runlog import MeasurementError

STEPS = 101
LIMITS = ROOT / "signoff/channel.limits.toml"
RECORD = ROOT / "doc/model_sweep.md"
TRANSFER_PLOT = ROOT / "doc/model_transfer.png"
INL_PLOT = ROOT / "doc/model_inl.png"


def limits():
    table = tomllib.loads(LIMITS.read_text())
    rows = {row["name"]: row for row in table["spec"]}
    return [corner["name"] for corner in table["corner"]], rows["gain"], rows["inl"]


def sweep(runs, corner, scratch):
    """(parameters, [(electrons, held volts)]) for one corner."""
    source = runs / corner / "model.json"
    try:
        parameters = json.loads(source.read_text())
    except OSError as error:
        raise MeasurementError(f"no parameters at {source}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{source} is garbled: {error}") from None
    if parameters.get("corner") != corner:
        raise MeasurementError(f"{source} was fitted at {parameters.get('corner')!r}, not {corner}")
    folder = scratch / corner
    folder.mkdir(parents=True, exist_ok=True)
    return parameters, model_outputs(parameters, folder, STEPS)


def deviation(points):
    """[(electrons, % of span)] from the endpoint line."""
    (first_charge, first), (last_charge, last) = points[0], points[-1]
    slope = (last - first) / (last_charge - first_charge)
    return [(charge, 100 * (volts - first - slope * (charge - first_charge)) / (last - first)) for charge, volts in points]


def plot(curves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    for path, label, values in ((TRANSFER_PLOT, "held OUTP - OUTN (V)", lambda points: points),
                                (INL_PLOT, "INL (% of span)", deviation)):
        figure, axes = plt.subplots(figsize=(5, 3.2), dpi=90)
        for corner, points in curves.items():
            charge, volts = zip(*values(points))
            axes.plot([c / 1000 for c in charge], volts, label=corner, linewidth=1.2)
        axes.set_xlabel("packet (ke-)")
        axes.set_ylabel(label)
        axes.set_xlim(0, FULL_SCALE / 1000)
        axes.grid(True, linewidth=0.4)
        axes.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(path)
        plt.close(figure)


def status(value, row):
    low, high = row.get("min", float("-inf")), row.get("max", float("inf"))
    return "met" if low <= value <= high else "missed"


def record(corners, results, failures, gain_row, inl_row, runs):
    lines = [
        "# Model linearity sweep",
        "",
        f"The channel model was swept over {STEPS} packets from 0 to 50 ke- at each corner on "
        f"{datetime.date.today().isoformat()} by `make sweep`. The parameters at each corner come from the model "
        f"bench's block runs and fit (bench model_fit, schematic cells with the extracted integrator), read from "
        f"{runs}/CORNER/model.json. The noise draw is off, so the curves show the fitted gain and bow alone. "
        "The gain is the endpoint slope and the INL the largest distance from the endpoint line, in percent of "
        "the endpoint span, as the linearity bench computes them on the transistors.",
        "",
        f"| Corner | Gain (uV/e-) | INL (% FS) | Held full scale (V) | Gain, {gain_row['min']:g} to {gain_row['max']:g} | INL, at most {inl_row['max']:g} |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        if corner in results:
            gain, inl, span = results[corner]
            lines.append(f"| {corner} | {gain * 1e6:.2f} | {inl:.3f} | {span:.3f} | {status(gain * 1e6, gain_row)} | {status(inl, inl_row)} |")
        else:
            lines.append(f"| {corner} | | | | failed | failed |")
    if failures:
        lines += ["", "Failed corners:", ""] + [f"- {corner}: {reason}" for corner, reason in failures.items()]
    lines += ["", "![Transfer](model_transfer.png)", "", "![INL](model_inl.png)", ""]
    RECORD.write_text("\n".join(lines))


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m siskin.sweep FIT_RUNS", file=sys.stderr)
        return 2
    runs = Path(argv[1])
    scratch = ROOT / "build/sweep"
    corners, gain_row, inl_row = limits()
    results, curves, failures = {}, {}, {}
    for corner in corners:
        try:
            parameters, points = sweep(runs, corner, scratch)
            gain, span, inl = endpoint_fit(points)
        except MeasurementError as error:
            failures[corner] = str(error)
            print(f"sweep: {corner}: {error}", file=sys.stderr)
            continue
        results[corner], curves[corner] = (gain, inl, span), points
        print(f"{corner}: gain {gain * 1e6:.3f} uV/e-, INL {inl:.4f} % FS, full scale {span:.4f} V")
    if curves:
        plot(curves)
    try:
        shown = runs.resolve().relative_to(ROOT)
    except ValueError:
        shown = runs
    record(corners, results, failures, gain_row, inl_row, shown)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
