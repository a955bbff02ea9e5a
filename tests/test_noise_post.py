import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import noise_post
from model.measure import MeasureError

CASES = ROOT / "tests/cases"

# Element, then its sources in print order, in A/rtHz
SMALL = [
    ("n.xdut.xopen.xcore.xmn1.nsg13_hv_nmos", [("flicker", 0.0), ("flicker", 4e-12), ("idid", 3e-12),
                                                ("igig", 0.0)]),
    ("n.xdut.xopen.xcore.xmn10.nsg13_hv_nmos", [("flicker", 0.0), ("flicker", 0.3e-12), ("idid", 0.4e-12)]),
    ("n.xdut.xopen.xcore.xmp1.nsg13_hv_pmos", [("flicker", 1e-12), ("flicker", 0.0), ("idid", 2.4e-12)]),
    ("n.xdut.xopen.xota.xrs.nr1", [("body 1/f noise", 0.0), ("body thermal noise", 1.2e-12),
                                   ("end 1 resistance thermal noise", 0.9e-12)]),
    ("r.xdut.xopen.xota.xcs.r1", [("1overf", 0.0), ("thermal", 4e-15)]),
    ("rup", [("1overf", 0.0), ("thermal", 2e-15)]),
]
SMALL_DEVICES_PA = {
    "xdut.xopen.xcore.xmn1": 5.0,
    "xdut.xopen.xcore.xmn10": 0.5,
    "xdut.xopen.xcore.xmp1": 2.6,
    "xdut.xopen.xota.xrs": 1.5,
    "xdut.xopen.xota.xcs": 0.004,
    "rup": 0.002,
}
SMALL_TOTAL_PA = math.sqrt(sum(value ** 2 for value in SMALL_DEVICES_PA.values()))


def rss(values):
    return math.sqrt(sum(value ** 2 for value in values))


def noise_lines(elements, output=None):
    """The lines of a "print all" of noise1 for these elements, as ngspice writes them."""
    lines = ["frequency = 1.000000e+06", "inoise_spectrum = 7.335174e-02"]
    everything = []
    for element, sources in elements:
        values = [value for _, value in sources]
        everything += values
        lines.append(f"onoise_{element} = {rss(values):.6e}")
        lines += [f"onoise_{element}_{name} = {value:.6e}" for name, value in sources]
    total = rss(everything) if output is None else output
    lines.append(f"onoise_spectrum = {total:.6e}")
    return lines


def scaled(elements, element, source, factor):
    """elements with one source of one element multiplied by factor."""
    return [(name, [(part, value * factor if (name, part) == (element, source) else value)
                    for part, value in sources])
            for name, sources in elements]


def write_case(folder, lines):
    path = folder / noise_post.DATA_FILE
    path.write_text("\n".join(lines) + "\n")
    return path


def analyse_lines(folder, lines):
    return noise_post.analyse(noise_post.read_vectors(write_case(folder, lines)))


def run_post(*arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches/noise_post.py"), *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def figures(result):
    return {name.strip(): float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


def table(result):
    return [line.split() for line in result.stdout.splitlines() if line.startswith("  ")]


# SIMULATED CASE

def test_typical_corner_case(tmp_path):
    shutil.copy(CASES / "noise_sources_tt.txt", tmp_path / noise_post.DATA_FILE)
    result = run_post(folder=tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert list(values) == ["out_pa", "sources_rss_pa", "largest_device_pa"]
    assert values["out_pa"] == pytest.approx(7.335, abs=0.005)

    # Both flicker lines of each transistor are needed to reach the output noise.
    assert values["sources_rss_pa"] == pytest.approx(values["out_pa"], rel=1e-3)

    rows = table(result)
    assert rows[0] == ["xdut.xopen.xcore.xmpr1", "1.315", "pA/rtHz"]
    assert values["largest_device_pa"] == pytest.approx(1.3155, abs=1e-4)
    contributions = [float(row[1]) for row in rows]
    assert contributions == sorted(contributions, reverse=True)
    assert min(contributions) > 0.01
    assert len(rows) == 47
    assert not any(" = " in line for line in result.stdout.splitlines()[3:])


def test_typical_case_devices():
    output, total, devices = noise_post.analyse(noise_post.read_vectors(CASES / "noise_sources_tt.txt"))
    assert len(devices) == 135
    assert devices["xdut.xopen.xcore.xmn1"] * 1e12 == pytest.approx(1.248, abs=1e-3)
    assert devices["xdut.xopen.xbias.xrf"] * 1e12 == pytest.approx(0.1767, abs=1e-4)
    assert devices["rup"] == pytest.approx(5.608942e-21)


# KNOWN SOURCES

def test_sources_group_by_device(tmp_path):
    output, total, devices = analyse_lines(tmp_path, noise_lines(SMALL))
    assert {name: value * 1e12 for name, value in devices.items()} == pytest.approx(SMALL_DEVICES_PA, rel=1e-5)
    assert total * 1e12 == pytest.approx(SMALL_TOTAL_PA, rel=1e-5)
    assert output * 1e12 == pytest.approx(SMALL_TOTAL_PA, rel=1e-5)


def test_table_leaves_out_small_devices(tmp_path):
    write_case(tmp_path, noise_lines(SMALL))
    result = run_post(folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result) == pytest.approx(
        {"out_pa": SMALL_TOTAL_PA, "sources_rss_pa": SMALL_TOTAL_PA, "largest_device_pa": 5.0}, rel=1e-5)
    assert table(result) == [
        ["xdut.xopen.xcore.xmn1", "5.000", "pA/rtHz"],
        ["xdut.xopen.xcore.xmp1", "2.600", "pA/rtHz"],
        ["xdut.xopen.xota.xrs", "1.500", "pA/rtHz"],
        ["xdut.xopen.xcore.xmn10", "0.500", "pA/rtHz"],
    ]


def test_source_of_twice_the_size_moves_the_total(tmp_path):
    doubled = scaled(SMALL, "n.xdut.xopen.xcore.xmn1.nsg13_hv_nmos", "idid", 2)
    output, total, devices = analyse_lines(tmp_path, noise_lines(doubled))
    assert devices["xdut.xopen.xcore.xmn1"] * 1e12 == pytest.approx(math.sqrt(6 ** 2 + 4 ** 2), rel=1e-5)
    assert total * 1e12 == pytest.approx(math.sqrt(SMALL_TOTAL_PA ** 2 - 3 ** 2 + 6 ** 2), rel=1e-5)
    assert output == pytest.approx(total, rel=1e-5)


def test_sources_that_miss_the_output_fail(tmp_path):
    doubled = scaled(SMALL, "n.xdut.xopen.xcore.xmn1.nsg13_hv_nmos", "idid", 2)
    lines = noise_lines(doubled, output=SMALL_TOTAL_PA * 1e-12)
    with pytest.raises(MeasureError, match="add up to"):
        analyse_lines(tmp_path, lines)


def test_source_that_misses_its_element_total_fails(tmp_path):
    lines = noise_lines(SMALL)
    index = lines.index("onoise_n.xdut.xopen.xcore.xmn1.nsg13_hv_nmos_idid = 3.000000e-12")
    lines[index] = "onoise_n.xdut.xopen.xcore.xmn1.nsg13_hv_nmos_idid = 6.000000e-12"
    with pytest.raises(MeasureError, match="its 4 sources give"):
        analyse_lines(tmp_path, lines)


def test_reprinted_source_fails(tmp_path):
    lines = noise_lines(SMALL)
    lines.insert(4, lines[4])
    assert lines[4].startswith("onoise_n.xdut.xopen.xcore.xmn1.nsg13_hv_nmos_flicker = 4")
    with pytest.raises(MeasureError, match="sources give"):
        analyse_lines(tmp_path, lines)


def test_reprinted_element_fails(tmp_path):
    lines = noise_lines(SMALL)
    lines.insert(2, lines[2])
    with pytest.raises(MeasureError, match="printed twice"):
        analyse_lines(tmp_path, lines)


@pytest.mark.parametrize("first, second", [(3e-12, 2e-12), (2e-12, 3e-12)])
def test_largest_device_in_either_order(tmp_path, first, second):
    elements = [("n.xdut.xa.xm1.nsg13_hv_nmos", [("idid", first)]),
                ("n.xdut.xa.xm2.nsg13_hv_nmos", [("idid", second)])]
    write_case(tmp_path, noise_lines(elements))
    result = run_post(folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result)["largest_device_pa"] == pytest.approx(3.0, rel=1e-5)
    assert table(result)[0] == ["xdut.xa.xm1" if first > second else "xdut.xa.xm2", "3.000", "pA/rtHz"]
    assert table(result)[1][1] == "2.000"


# BAD FILES

def replace_line(lines, start, new):
    index = next(number for number, line in enumerate(lines) if line.startswith(start))
    return lines[:index] + [new] + lines[index + 1:]


@pytest.mark.parametrize("edit, message", [
    (lambda lines: replace_line(lines, "onoise_rup_thermal", "onoise_rup_thermal = -2.000000e-15"),
     "not negative"),
    (lambda lines: replace_line(lines, "onoise_rup_thermal", "onoise_rup_thermal = nan"), "not negative"),
    (lambda lines: replace_line(lines, "onoise_spectrum", "onoise_spectrum = -nan"), "not negative"),
    (lambda lines: replace_line(lines, "onoise_spectrum", ""), "no onoise_spectrum"),
    (lambda lines: replace_line(lines, "onoise_spectrum", "onoise_spectrum = 0.000000e+00"), "zero"),
    (lambda lines: replace_line(lines, "onoise_rup_thermal", "onoise_rup_thermal 2.000000e-15"),
     "not 'name = value'"),
    (lambda lines: replace_line(lines, "onoise_rup_thermal", "onoise_rup_thermal = 2.0e-15 V"),
     "not 'name = value'"),
    (lambda lines: replace_line(lines, "onoise_rup_thermal", "onoise_rup_thermal = 2.O0e-15"), "not a number"),
    (lambda lines: replace_line(lines, "frequency", "frequency = 1.000000e+05"), "taken at 1e+06 Hz"),
    (lambda lines: replace_line(lines, "frequency", ""), "no frequency"),
    (lambda lines: [], "empty"),
    (lambda lines: ["", "  "], "empty"),
])
def test_bad_file_fails(tmp_path, edit, message):
    write_case(tmp_path, edit(noise_lines(SMALL)))
    result = run_post(folder=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr, result.stderr


def test_missing_file_fails(tmp_path):
    result = run_post(folder=tmp_path)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert "out_pa" not in result.stdout


def test_folder_as_argument(tmp_path):
    write_case(tmp_path, noise_lines(SMALL))
    result = run_post(str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result)["out_pa"] == pytest.approx(SMALL_TOTAL_PA, rel=1e-5)


def test_no_folder_fails():
    result = run_post()
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
