"""Charge gain and integral nonlinearity from held outputs.

The deck prints one line `held_N = VOLTS` for each packet of N electrons, read from the
ADC's sampling capacitors after HOLD falls, and one line `direct_N = VOLTS` with the output
difference just before HOLD falls. The gain is the endpoint slope, and the nonlinearity is
the largest distance from the endpoint line, in percent of the endpoint span. The held values
give the figures that the rows judge; the direct ones are printed with a direct_ prefix, so
that the channel's own error can be told from the sampling network's.

    python3 -m siskin.linearity frame|linearity [RUN_FOLDER]
"""

import sys

from .runlog import MeasurementError, number, printed, read_text, run_folder

FULL_SCALE_ELECTRONS = 50_000


def held_outputs(text, prefix="held"):
    """[(electrons, volts)] in rising charge, from the `held_N` (or other prefix) lines."""
    points = {}
    for name, words in printed(text, rf"{prefix}_\d+").items():
        electrons = int(name.split("_")[1])
        if len(words) != 1:
            raise MeasurementError(f"{name} was printed {len(words)} times")
        points[electrons] = number(words[0], name)
    if len(points) < 2:
        raise MeasurementError(f"need at least two {prefix}_N lines, found {len(points)}")
    return sorted(points.items())


def endpoint_fit(points):
    """(gain in V/e-, span in V, INL in % of span) of the endpoint line."""
    (first_charge, first), (last_charge, last) = points[0], points[-1]
    span = last - first
    if span == 0:
        raise MeasurementError("the held output does not move with charge")
    gain = span / (last_charge - first_charge)
    worst = max(abs(volts - (first + gain * (charge - first_charge))) for charge, volts in points)
    return gain, span, 100 * worst / abs(span)


def figures(mode, points):
    gain, span, inl = endpoint_fit(points)
    result = {"gain_uv_per_e": gain * 1e6}
    if mode == "frame":
        charges = dict(points)
        if 0 not in charges or FULL_SCALE_ELECTRONS not in charges:
            raise MeasurementError("the frame bench needs held_0 and held_50000")
        result["fs_v"] = charges[FULL_SCALE_ELECTRONS] - charges[0]
    elif mode == "linearity":
        if len(points) < 3:
            raise MeasurementError("a nonlinearity needs at least three steps")
        result["inl_pct"] = inl
    else:
        raise MeasurementError(f"unknown mode {mode!r}")
    return result


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m siskin.linearity frame|linearity [RUN_FOLDER]", file=sys.stderr)
        return 2
    try:
        text = read_text(run_folder(argv[2] if len(argv) == 3 else None) / "run.log")
        held = held_outputs(text)
        direct = held_outputs(text, "direct")
        if [charge for charge, _ in direct] != [charge for charge, _ in held]:
            raise MeasurementError("the direct_N lines do not cover the same packets as held_N")
        result = figures(argv[1], held)
        result.update({f"direct_{name}": value for name, value in figures(argv[1], direct).items()})
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
