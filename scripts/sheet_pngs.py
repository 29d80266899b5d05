#!/usr/bin/env python3
"""Draw each leaf sheet in xschem/ as a PNG in doc/: xschem writes an SVG of the sheet's whole
extent, and rsvg-convert (Debian's librsvg2-bin) renders it, and ImageMagick reduces it to a palette. ImageMagick's own renderer found no
font for the texts and stopped on sheets of many wires."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MARGIN = 60
SCALE = 0.6       # SVG pixels per sheet unit
TEXT_WIDTH = 0.55  # sheet units per character of a 0.2 text, per unit of its size
SIZE_LIMIT = 300_000


def extent(sheet):
    """Corners of everything drawn on the sheet: wires, symbols and texts."""
    xs, ys = [], []
    for line in sheet.read_text().splitlines():
        if line.startswith("N "):
            x1, y1, x2, y2 = (float(word) for word in line.split()[1:5])
            xs += [x1, x2]
            ys += [y1, y2]
        elif line.startswith("C "):
            x, y = (float(word) for word in re.match(r"C \{[^}]*\} (\S+) (\S+)", line).groups())
            xs += [x - 40, x + 120]
            ys += [y - 40, y + 40]
        elif line.startswith("T "):
            body, x, y, size = re.match(r"T \{(.*)\} (\S+) (\S+) \S+ \S+ (\S+)", line).groups()
            xs += [float(x), float(x) + len(body) * 100 * TEXT_WIDTH * float(size)]
            ys += [float(y), float(y) + 100 * float(size)]
    if not xs:
        sys.exit(f"{sheet}: nothing drawn")
    return min(xs) - MARGIN, min(ys) - MARGIN, max(xs) + MARGIN, max(ys) + MARGIN


def draw(sheet, home):
    x1, y1, x2, y2 = extent(sheet)
    width, height = round((x2 - x1) * SCALE), round((y2 - y1) * SCALE)
    with tempfile.TemporaryDirectory() as folder:
        svg = Path(folder) / f"{sheet.stem}.svg"
        script = Path(folder) / "print.tcl"
        script.write_text(f"xschem print svg {svg} {width} {height} {x1:g} {y1:g} {x2:g} {y2:g}\n"
                          "xschem exit closewindow force\n")
        subprocess.run(["xschem", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"), "--tcl",
                        "set dark_colorscheme 0; set undo_type memory", "--script", str(script), str(sheet)],
                       cwd=ROOT, env={"HOME": str(home), "PATH": "/usr/local/bin:/usr/bin:/bin",
                                      "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")},
                       check=True, capture_output=True, timeout=120)
        if not svg.is_file():
            sys.exit(f"xschem wrote no SVG of {sheet}")
        png = ROOT / "doc" / f"sheet_{sheet.stem}.png"
        subprocess.run(["rsvg-convert", "--background-color", "white", "-o", str(png), str(svg)],
                       check=True, timeout=120)
        # A sheet has a handful of colours: a 32-colour palette keeps the picture under a third of the size
        subprocess.run(["convert", str(png), "-colors", "32", str(png)], check=True, timeout=120)
    if png.stat().st_size > SIZE_LIMIT:
        sys.exit(f"{png} is {png.stat().st_size} bytes, over {SIZE_LIMIT}")
    print(f"wrote {png.relative_to(ROOT)} ({width} x {height})")


def main():
    if subprocess.run(["which", "rsvg-convert"], capture_output=True).returncode != 0:
        sys.exit("rsvg-convert is missing: apt-get install librsvg2-bin")
    home = ROOT / "build" / "xschem-home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    sheets = sys.argv[1:] or [str(path) for path in sorted((ROOT / "xschem").glob("*.sch"))]
    for sheet in sheets:
        draw(Path(sheet).resolve(), home)


if __name__ == "__main__":
    main()
