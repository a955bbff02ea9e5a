#!/usr/bin/env python3
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from PIL import Image

HERE = Path(__file__).resolve().parent
COMPLAINTS = re.compile(r"error|not found|missing|can't|cannot|unmatched|shorted", re.IGNORECASE)
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
MARGIN = 30
COLOURS = 64
PIXELS_PER_UNIT = 1.0

# xschem knows the extent of a drawing with its texts only once it has drawn
# it, so the picture is cut to the bounding box of everything selected.
PLOT = """
xschem select_all
lassign [xschem get bbox_selected] x1 y1 x2 y2
xschem unselect_all
set x1 [expr {$x1 - $plot_margin}]
set y1 [expr {$y1 - $plot_margin}]
set x2 [expr {$x2 + $plot_margin}]
set y2 [expr {$y2 + $plot_margin}]
set width [expr {round(($x2 - $x1) * $plot_scale)}]
set height [expr {round(($y2 - $y1) * $plot_scale)}]
puts "PICTURE $width $height"
xschem print png $plot_file $width $height $x1 $y1 $x2 $y2
exit
"""


def plot(schematic, png):
    # PNG export needs an X display, which Xvfb stands in for.
    settings = (f"set undo_type memory; set dark_colorscheme 0; set plot_margin {MARGIN}; "
                f"set plot_scale {PIXELS_PER_UNIT}; set plot_file {{{png}}}")
    command = ["xvfb-run", "-a", "-s", "-screen 0 1280x1024x24",
               "xschem", "-q", "-r", "--pipe", "--rcfile", str(HERE / "xschemrc"),
               "--tcl", settings, "--command", PLOT, str(schematic)]
    png.unlink(missing_ok=True)
    result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    messages = (result.stdout + result.stderr).splitlines()
    complaints = [line for line in messages if COMPLAINTS.search(line)]
    if result.returncode != 0 or complaints:
        png.unlink(missing_ok=True)
        raise RuntimeError(f"xschem failed on {schematic} (exit {result.returncode}):\n" + "\n".join(complaints))
    size = [line.split()[1:] for line in messages if line.startswith("PICTURE ")]
    if not size or not png.is_file() or not png.read_bytes().startswith(PNG_SIGNATURE):
        raise RuntimeError(f"xschem wrote no picture of {schematic}")

    # A schematic has few colours, so a small palette keeps the file small.
    with Image.open(png) as picture:
        small = picture.convert("RGB").quantize(COLOURS)
    small.save(png, optimize=True)
    return size[0]


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of each xschem schematic.")
    parser.add_argument("schematics", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, required=True, help="folder for CELL.png")
    args = parser.parse_args()

    for tool in ("xvfb-run", "xschem"):
        if shutil.which(tool) is None:
            sys.exit(f"{tool} is not on PATH")
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    args.out.mkdir(parents=True, exist_ok=True)

    for schematic in args.schematics:
        if not schematic.is_file():
            sys.exit(f"no schematic at {schematic}")
        png = args.out / f"{schematic.stem}.png"
        try:
            width, height = plot(schematic.resolve(), png.resolve())
        except (RuntimeError, subprocess.TimeoutExpired) as exc:
            sys.exit(str(exc))
        print(f"wrote {png} ({width} x {height})")


if __name__ == "__main__":
    main()
