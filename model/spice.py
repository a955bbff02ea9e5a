import os
import subprocess
import time
from pathlib import Path

from model.measure import MeasureError, read_wrdata

# The kit's OSDI devices must be loaded before a deck is read, so every run
# folder gets its own .spiceinit and ngspice starts there.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {kit}/libs.tech/ngspice/osdi/mosvar.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {kit}/libs.tech/ngspice/osdi/r3_cmc.osdi
"""

ERROR_WORDS = ("error", "singular matrix", "timestep too small", "no convergence", "aborted")


def kit_folder():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no IHP SG13G2 kit")
    return folder


def prepare(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(kit=kit_folder()))
    return folder


def run(folder, name, deck, outputs, timeout_minutes=20):
    """Writes NAME.sp in folder, runs ngspice on it, and returns its wall time in seconds.

    A run fails on a non-zero exit, on an error line in its log, and on any listed output
    file that it did not write.
    """
    folder = prepare(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    start = time.perf_counter()
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout_minutes * 60)
    except FileNotFoundError:
        raise MeasureError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{path}: ngspice ran longer than {timeout_minutes} minutes") from None
    elapsed = time.perf_counter() - start

    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"{path}: ngspice exited with {result.returncode}, see {name}.log")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("circuit:") or "warning" in lowered:
            continue
        if any(word in lowered for word in ERROR_WORDS):
            raise MeasureError(f"{path}: {line.strip()}")
    for output in outputs:
        if not (folder / output).is_file():
            raise MeasureError(f"{path}: ngspice wrote no {output}, see {name}.log")
    return elapsed


def read_output(folder, name):
    """Vectors of a wrdata file, keyed by lower-case vector name."""
    table = read_wrdata(Path(folder) / name)
    return {key.lower(): value for key, value in table.items()}


def pwl_source(name, node, values):
    """A B source that takes values[k] when the sweep index is k."""
    pairs = ", ".join(f"{index}, {value:.9g}" for index, value in enumerate(values))
    return f"b{name} {node} 0 v = pwl(v(index), {pairs})"


def read_prints(path, names):
    """Values of the scalars that a deck printed to a file as 'name = value'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    values = {}
    for line in path.read_text().splitlines():
        name, separator, value = line.partition("=")
        if not separator:
            continue
        try:
            values[name.strip().lower()] = float(value.split()[0])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: not a number: {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return {name: values[name] for name in names}
