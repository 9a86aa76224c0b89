# Draws doc/schematic_CELL.png for each cell from its xschem source (needs xschem, rsvg-convert and ImageMagick).
import re
import subprocess
import sys
import tempfile
from pathlib import Path

CELLS = ["preamp", "reset_amp", "s2d", "integrator", "bias"]
SCALE = 0.8        # pixels a schematic unit, so that every sheet's texts come out the same size
WIDTHS = (1400, 2800)
COLOURS = 64       # palette size, which keeps each picture near 100 kB
MARGIN = 40        # schematic units around the drawing

# zoom_full in batch mode leaves the texts out of the picture, so the area to print is taken
# from the source itself


def drawing_box(source):
    text = source.read_text()
    xs, ys = [], []
    for match in re.finditer(r"^N (\S+) (\S+) (\S+) (\S+)", text, re.M):
        x1, y1, x2, y2 = map(float, match.groups())
        xs += [x1, x2]
        ys += [y1, y2]
    for match in re.finditer(r"^C \{[^}]*\} (\S+) (\S+)", text, re.M):
        x, y = float(match.group(1)), float(match.group(2))
        xs += [x - 60, x + 60]
        ys += [y - 60, y + 60]
    for match in re.finditer(r"^T \{(.*?)\} (\S+) (\S+) \S+ (\S+) (\S+)", text, re.M | re.S):
        lines = match.group(1).split("\n")
        x, y, flip, size = float(match.group(2)), float(match.group(3)), match.group(4), float(match.group(5))
        reach = max(len(line) for line in lines) * 50 * size
        xs += [x - reach, x] if flip == "1" else [x, x + reach]
        ys += [y, y + len(lines) * 60 * size]
    return min(xs) - MARGIN, min(ys) - MARGIN, max(xs) + MARGIN, max(ys) + MARGIN


def draw(cell, out_folder, scratch):
    source = Path("xschem") / f"{cell}.sch"
    x1, y1, x2, y2 = drawing_box(source)
    width = round(min(max(SCALE * (x2 - x1), WIDTHS[0]), WIDTHS[1]))
    height = round(width * (y2 - y1) / (x2 - x1))
    svg = scratch / f"{cell}.svg"
    script = scratch / f"{cell}.tcl"
    script.write_text(f"xschem print svg {svg} {width} {height} {x1} {y1} {x2} {y2}\n")
    subprocess.run(["xschem", "-x", "-q", "--rcfile", "xschem/xschemrc", "--tcl", "set dark_colorscheme 0",
                    "--script", str(script), str(source)], check=True, capture_output=True)
    if not svg.exists():
        raise SystemExit(f"xschem wrote no picture of {cell}")

    full = scratch / f"{cell}.png"
    subprocess.run(["rsvg-convert", "-b", "white", "-w", str(width), str(svg), "-o", str(full)], check=True)
    png = out_folder / f"schematic_{cell}.png"
    subprocess.run(["convert", str(full), "-strip", "-colors", str(COLOURS), f"PNG8:{png}"], check=True)
    print(f"{png}: {png.stat().st_size // 1024} kB")


def main(argv):
    cells = argv[1:] or CELLS
    out_folder = Path("doc")
    with tempfile.TemporaryDirectory() as folder:
        for cell in cells:
            draw(cell, out_folder, Path(folder))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
