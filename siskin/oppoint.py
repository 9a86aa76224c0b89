"""Saturation margins of the channel's transistors, from ngspice `show` snapshots.

The oppoint deck prints `snapshot NAME` before each `show m : vds vdsat`. The margin of a
device is vds - vdsat (ngspice gives both with the device type's sign folded in). For every
signal-path device the smallest margin over the snapshots is kept, and each cell's smallest is
printed as margin_mv_CELL. Switches, dummies, MOS capacitors and logic drivers are left out by
name, because they work in triode or carry no signal.

    python3 -m siskin.oppoint [RUN_FOLDER]
    python3 -m siskin.oppoint --table OUT.md CORNER=RUN_FOLDER ...
"""

import datetime
import re
import sys
from pathlib import Path

from .runlog import MeasurementError, number, read_text, run_folder

# ngspice cuts device names in `show` at this many characters
NAME_WIDTH = 21
TOP = "xa"
CELLS = {"xpre": "preamp", "xrst": "reset_amp", "xs2d": "s2d", "xint": "integrator", "xbias": "bias"}

# The reset amplifier is powered only while RST is high
ACTIVE = {"reset_amp": {"rst_rise", "clear"}}

# Not on the signal path, by instance name within each cell; MB4A of the integrator is the
# upper half of a stacked reference and works in triode
EXCLUDED = {
    "preamp": r"xmd\d*|xmsc|xmsr|xmdr|xmtr|xmbyn?|xmi[pn]\d|xmcd",
    "reset_amp": r"xmd\d*|xms\w*|xmi[pn]\d*|xmen\w*|xmoff\w*|xmk[abc]",
    "s2d": r"xmd\d*",
    "integrator": r"xmb4a|xmd\d+[pn]|xms[ab][pn]|xmp[ab]\d|xmc[pn]|xmco[pn]|xmdum\w*",
    "bias": r"xmoff\w*|xminv\w*|xmsu\d",
}


def snapshots(text):
    """{snapshot: {device name: (vds, vdsat)}} in the order printed."""
    found = {}
    current = None
    names = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "snapshot" and len(words) == 2:
            current = found.setdefault(words[1], {})
            names = []
        elif current is None:
            continue
        elif words[0] == "device":
            names = words[1:]
        elif words[0] in ("vds", "vdsat"):
            if len(words) - 1 != len(names):
                raise MeasurementError(f"{words[0]} row has {len(words) - 1} values for {len(names)} devices")
            for name, word in zip(names, words[1:]):
                pair = current.setdefault(name, [None, None])
                pair[0 if words[0] == "vds" else 1] = number(word, f"{words[0]} of {name}")
    if not found:
        raise MeasurementError("no snapshot in the run")
    for snapshot, devices in found.items():
        if not devices:
            raise MeasurementError(f"snapshot {snapshot} shows no device")
        for name, pair in devices.items():
            if None in pair:
                raise MeasurementError(f"{name} lacks vds or vdsat at {snapshot}")
    return found


def place(name):
    """(cell, device) of a device name under the top instance, or None for anything else."""
    parts = name.lower().split(".")
    if len(parts) < 4 or parts[0] != "m" or parts[1] != TOP or parts[2] not in CELLS:
        return None
    if len(parts) == 4 and len(name) >= NAME_WIDTH:
        raise MeasurementError(f"device name {name!r} may be cut short; use shorter instance names")
    return CELLS[parts[2]], parts[3]


def margins(found):
    """{cell: {device: (margin in V, snapshot)}}, the smallest over the snapshots."""
    worst = {}
    for snapshot, devices in found.items():
        seen = set()
        for name, (vds, vdsat) in devices.items():
            where = place(name)
            if where is None:
                continue
            cell, device = where
            if cell in ACTIVE and snapshot not in ACTIVE[cell]:
                continue
            if (cell, device) in seen:
                raise MeasurementError(f"two devices show as {name!r} at {snapshot}")
            seen.add((cell, device))
            if re.fullmatch(EXCLUDED[cell], device):
                continue
            margin = vds - vdsat
            best = worst.setdefault(cell, {}).get(device)
            if best is None or margin < best[0]:
                worst[cell][device] = (margin, snapshot)
    missing = [cell for cell in CELLS.values() if cell not in worst]
    if missing:
        raise MeasurementError(f"no signal-path device found in {', '.join(missing)}")
    return worst


def smallest(worst):
    """{cell: (margin in V, device, snapshot)}."""
    result = {}
    for cell, devices in worst.items():
        device, (margin, snapshot) = min(devices.items(), key=lambda item: item[1][0])
        result[cell] = (margin, device, snapshot)
    return result


def table(corners):
    """Markdown table of every device's margin at each corner, from {corner: worst}."""
    names = list(corners)
    lines = ["| Cell | Device | " + " | ".join(f"{corner} (mV) | at" for corner in names) + " |",
             "|---|---|" + "---|---|" * len(names)]
    cells = sorted({cell for worst in corners.values() for cell in worst})
    for cell in cells:
        devices = sorted({device for worst in corners.values() for device in worst.get(cell, {})})
        for device in devices:
            row = [cell, device.upper()]
            for corner in names:
                margin, snapshot = corners[corner].get(cell, {}).get(device, (None, "-"))
                row += ["-" if margin is None else f"{1000 * margin:.0f}", snapshot]
            lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines) + "\n"


def document(corners):
    """The operating-point note: a summary per cell and the whole table."""
    names = ", ".join(corners)
    lines = [
        "# Operating points",
        "",
        f"Written by `make oppoint` (siskin/oppoint.py) on {datetime.date.today().isoformat()} from the oppoint bench on the",
        f"schematic netlists at {names}. Each figure is the smallest vds - vdsat of a signal-path transistor over",
        "nine snapshots of a 50 ke- frame: just after RST rises, in the clear, just after RST falls, at the end",
        "of the reset-level window, after the transfer, just after the signal window opens, at its end, and at",
        "the start and end of the following HOLD. The reset amplifier is judged only while RST is high.",
        "Switches, dummies, MOS capacitors and logic drivers are left out. The target is at least 100 mV.",
        "",
        "| Cell | " + " | ".join(f"{corner}, smallest (mV) | device and snapshot" for corner in corners) + " |",
        "|---|" + "---|---|" * len(corners),
    ]
    summaries = {corner: smallest(worst) for corner, worst in corners.items()}
    for cell in sorted({cell for summary in summaries.values() for cell in summary}):
        row = [cell]
        for corner in corners:
            margin, device, snapshot = summaries[corner][cell]
            row += [f"{1000 * margin:.0f}", f"{device.upper()}, {snapshot}"]
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines) + "\n\n## Every device\n\n" + table(corners)


def main(argv):
    try:
        if argv[1:2] == ["--table"]:
            if len(argv) < 4:
                raise MeasurementError("usage: --table OUT.md CORNER=RUN_FOLDER ...")
            corners = {}
            for argument in argv[3:]:
                corner, _, folder = argument.partition("=")
                if not folder:
                    raise MeasurementError(f"expected CORNER=RUN_FOLDER, got {argument!r}")
                corners[corner] = margins(snapshots(read_text(Path(folder) / "run.log")))
            Path(argv[2]).write_text(document(corners))
            return 0
        if len(argv) > 2:
            raise MeasurementError("usage: python3 -m siskin.oppoint [RUN_FOLDER]")
        worst = margins(snapshots(read_text(run_folder(argv[1] if len(argv) == 2 else None) / "run.log")))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for cell, (margin, device, snapshot) in sorted(smallest(worst).items()):
        print(f"margin_mv_{cell} = {1000 * margin:.1f}")
        print(f"# {cell}: {device.upper()} at {snapshot}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
