import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from model.measure import MeasureError, read_table

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


def arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("spec", type=Path, help="a run's spec folder, e.g. build/signoff/brimatch/spec")
    parser.add_argument("--run", required=True, help="the run's name for the figure, e.g. 'signoff run, 1a2b3c4'")
    parser.add_argument("--out", type=Path, required=True, help="PNG to write")
    return parser.parse_args()


def run_folder(spec, bench, corner, **at):
    """Folder of one run of a bench, as signoff names it: CORNER or CORNER_NAME_VALUE."""
    name = "_".join([corner] + [f"{key}_{value}" for key, value in at.items()])
    folder = Path(spec) / bench / name
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no run of {bench} at {corner} {at or ''}".rstrip())
    return folder


def table(spec, bench, corner, file_name, **at):
    return read_table(run_folder(spec, bench, corner, **at) / file_name)


def column(data, name, path):
    if name not in data:
        raise MeasureError(f"{path}: no column {name}; columns are {', '.join(data)}")
    return data[name]


def save(figure, path, run):
    figure.text(0.99, 0.005, run, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(draw, description):
    options = arguments(description)
    try:
        draw(options.spec, options.run, options.out)
    except MeasureError as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.out}")
    return 0
