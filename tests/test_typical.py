import io
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import typical
from typical import Outcome, Row, TableError

CASE = ROOT / "tests/cases/typical"
RUNS = CASE / "runs"
HEADER = "row,where,value,unit,netlist\n"

KNOWN = [
    ("gain", "vout=0.5", "met"),
    ("gain", "vout=1.5", "not met"),
    ("gain", "vout=2.5", "met"),
    ("swing", "", "met"),
    ("level", "", "met"),
    ("power", "", "met"),
    ("swing_stretch", "", "not met (stretch)"),
    ("error", "", "pending"),
    ("spread", "vout=0.5, sigma of 30 samples", "met"),
    ("spread", "vout=2.5, sigma of 30 samples", "not met"),
    ("model", "", "pending (no bench)"),
    ("alpha_offset", "vout=0.5", "met"),
    ("alpha_offset", "vout=2.5", "met"),
]


def config():
    return typical.read_config(CASE / "signoff/brimatch.toml", CASE)


def patterns():
    return typical.read_pending(CASE / "signoff/pending", "brimatch")


def outcomes(tmp_path, **codes):
    return {bench: Outcome(code, tmp_path / f"{bench}.log") for bench, code in codes.items()}


def copy_runs(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(RUNS, runs)
    return runs


def statuses(lines):
    return [(line.row.name, line.at, line.status) for line in lines]


def status_of(lines, name):
    return [line.status for line in lines if line.row.name == name]


def printed(lines, failed, ran, seconds=61):
    stream = io.StringIO()
    code = typical.report(lines, failed, ran, seconds, stream)
    return code, stream.getvalue()


def write_values(runs, bench, text):
    folder = runs / f"brimatch.sim.{bench}/spec"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "values.csv").write_text(text)


# CONFIGURATION

def test_benches_and_rows_in_order():
    read = config()
    assert read.name == "brimatch"
    assert read.benches == ["alpha", "beta", "gamma"]
    assert [row.name for row in read.rows][:2] == ["gain", "swing"]
    assert [row.locked for row in read.rows] == [True] * 8 + [False]
    assert read.rows[-1].bench == "alpha"


def test_a_new_bench_joins_by_itself(tmp_path):
    text = (CASE / "signoff/brimatch.toml").read_text()
    path = tmp_path / "signoff/brimatch.toml"
    path.parent.mkdir()
    path.write_text(text + '\n[[bench]]\nname = "model"\ncommand = "python3 -m model.bench"\ncell = "pump_core"\n')
    shutil.copy(CASE / "signoff/brimatch.limits.toml", tmp_path / "signoff")
    read = typical.read_config(path, tmp_path)
    assert read.benches == ["alpha", "beta", "gamma", "model"]

    lines, failed = typical.tabulate(read, "tt", outcomes(tmp_path, beta=1), RUNS, patterns())
    assert status_of(lines, "model") == ["not run"]


def test_missing_include_fails(tmp_path):
    path = tmp_path / "brimatch.toml"
    path.write_text('include = "signoff/nothing.toml"\n[[bench]]\nname = "alpha"\ndeck = "a.sp"\n')
    with pytest.raises(TableError, match="not found"):
        typical.read_config(path, tmp_path)


def test_pending_keeps_this_configuration_s_rows():
    assert patterns() == ["error", "mod*"]
    assert typical.is_pending(Row("model", "model.error_pp"), patterns())
    assert not typical.is_pending(Row("swing", "beta.swing_v"), patterns())


# VERDICTS

def test_known_table(tmp_path):
    ran = outcomes(tmp_path, alpha=1, beta=1, gamma=1)
    lines, failed = typical.tabulate(config(), "tt", ran, RUNS, patterns())
    assert statuses(lines) == KNOWN
    assert failed == {}
    assert [line.value for line in lines if line.row.name == "gain"] == [52.1, 39.5, 48.0]

    code, text = printed(lines, failed, ran)
    assert code == 0
    assert text.splitlines()[-2] == "8 met, 2 not met, 1 pending, 1 not met (stretch), 1 pending (no bench)"
    assert text.splitlines()[-1] == "Took 1 min 1 s"
    assert "39.5 dB" in text and "at least 40" in text and "1.49 to 1.51" in text and "at most 2.1 at tt" in text


def test_project_rows_only_for_benches_that_ran(tmp_path):
    lines, failed = typical.tabulate(config(), "tt", outcomes(tmp_path, beta=1), RUNS, patterns())
    assert status_of(lines, "alpha_offset") == []
    assert status_of(lines, "gain") == ["not run"]
    assert status_of(lines, "spread") == ["not run"]
    assert status_of(lines, "error") == ["pending"]
    assert failed == {}


@pytest.mark.parametrize("limits, value, status", [
    ({"min": 40}, 40.001, "met"),
    ({"min": 40}, 39.999, "not met"),
    ({"min": 40}, 40, "met"),
    ({"max": 1}, 0.999, "met"),
    ({"max": 1}, 1.001, "not met"),
    ({"min": 1.49, "max": 1.51}, 1.4899, "not met"),
    ({"min": 1.49, "max": 1.51}, 1.4901, "met"),
    ({"min": 1.49, "max": 1.51}, 1.5099, "met"),
    ({"min": 1.49, "max": 1.51}, 1.5101, "not met"),
])
def test_limit_edges(limits, value, status):
    assert typical.judge(Row("row", "bench.figure", **limits), value, "tt", False) == status


@pytest.mark.parametrize("order", [(0.999, 1.001), (1.001, 0.999)])
def test_verdicts_follow_values_not_their_order(tmp_path, order):
    runs = copy_runs(tmp_path)
    lines = [f"alpha_offset,tt vout={vout},{value},mV,configured\n" for vout, value in zip((0.5, 2.5), order)]
    values = (RUNS / "brimatch.sim.alpha/spec/values.csv").read_text().splitlines(keepends=True)[:4]
    write_values(runs, "alpha", "".join(values + lines))
    lines, failed = typical.tabulate(config(), "tt", outcomes(tmp_path, alpha=1), runs, patterns())
    found = {line.at: line.status for line in lines if line.row.name == "alpha_offset"}
    expected = {f"vout={vout}": "met" if value < 1 else "not met" for vout, value in zip((0.5, 2.5), order)}
    assert found == expected
    assert failed == {}


def test_row_for_another_corner_is_not_judged(tmp_path):
    runs = tmp_path / "runs"
    write_values(runs, "beta", HEADER + "".join(f"{row},slow_cold,{value},V,configured\n" for row, value in
                                                 [("swing", 1.2), ("level", 1.5), ("power", 2.5),
                                                  ("swing_stretch", 0.5), ("error", 4)]))
    lines, failed = typical.tabulate(config(), "slow_cold", outcomes(tmp_path, beta=1), runs, patterns())
    assert status_of(lines, "power") == ["tt only"]
    assert status_of(lines, "swing_stretch") == ["met (stretch)"]
    assert status_of(lines, "error") == ["met"]
    assert failed == {}


# FAILURES

def test_unbuilt_row_fails_unless_pending(tmp_path):
    ran = outcomes(tmp_path, alpha=1, beta=1, gamma=1)
    lines, failed = typical.tabulate(config(), "tt", ran, RUNS, [])
    assert status_of(lines, "model") == ["no bench"]
    assert status_of(lines, "error") == ["not met"]
    assert printed(lines, failed, ran)[0] == 1


def test_missing_values_fail(tmp_path):
    runs = copy_runs(tmp_path)
    (runs / "brimatch.sim.beta/spec/values.csv").unlink()
    ran = outcomes(tmp_path, alpha=1, beta=0, gamma=1)
    lines, failed = typical.tabulate(config(), "tt", ran, runs, patterns())
    assert list(failed) == ["beta"]
    assert "file not found" in failed["beta"]
    assert set(status_of(lines, "swing") + status_of(lines, "level")) == {"failed"}
    assert status_of(lines, "gain") == ["met", "not met", "met"]

    code, text = printed(lines, failed, ran)
    assert code == 1
    assert f"see {tmp_path / 'beta.log'}" in text
    assert text.splitlines()[-1].startswith("Took")


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("row;where;value\n", "header"),
    (HEADER + "swing,tt,1.2,V\n", "fields"),
    (HEADER + "swing,tt,high,V,configured\n", "not a number"),
    (HEADER + "swing,tt,nan,V,configured\n", "not finite"),
    (HEADER + "swing,fast_hot,1.2,V,configured\n", "not tt"),
    (HEADER + ",tt,1.2,V,configured\n", "no row"),
])
def test_garbled_values_fail(tmp_path, text, reason):
    runs = copy_runs(tmp_path)
    write_values(runs, "beta", text)
    ran = outcomes(tmp_path, alpha=1, beta=0, gamma=1)
    lines, failed = typical.tabulate(config(), "tt", ran, runs, patterns())
    assert list(failed) == ["beta"]
    assert reason in failed["beta"]
    assert printed(lines, failed, ran)[0] == 1


def test_failed_run_shows_and_fails(tmp_path):
    runs = copy_runs(tmp_path)
    (runs / "brimatch.sim.alpha/spec/values.csv").unlink()
    ran = outcomes(tmp_path, alpha=2, beta=1, gamma=1)
    lines, failed = typical.tabulate(config(), "tt", ran, runs, patterns())
    assert status_of(lines, "gain") == ["failed"]
    assert status_of(lines, "alpha_offset") == ["failed"]
    assert status_of(lines, "level") == ["met"]

    code, text = printed(lines, failed, ran)
    assert code == 1
    assert f"alpha: signoff sim exited with 2; see {tmp_path / 'alpha.log'}" in text
    assert "level" in text


def test_exit_one_with_every_row_met_is_a_failure(tmp_path):
    runs = tmp_path / "runs"
    write_values(runs, "beta", HEADER + "".join(f"{row},tt,{value},V,configured\n" for row, value in
                                                 [("swing", 1.2), ("level", 1.5), ("power", 1.0),
                                                  ("swing_stretch", 1.5), ("error", 4)]))
    lines, failed = typical.tabulate(config(), "tt", outcomes(tmp_path, beta=1), runs, patterns())
    assert "every row was measured and met" in failed["beta"]

    lines, failed = typical.tabulate(config(), "tt", outcomes(tmp_path, beta=0), runs, patterns())
    assert failed == {}


def test_row_without_values_fails(tmp_path):
    runs = tmp_path / "runs"
    write_values(runs, "beta", HEADER + "swing,tt,1.2,V,configured\nlevel,tt,1.5,V,configured\n")
    lines, failed = typical.tabulate(config(), "tt", outcomes(tmp_path, beta=1), runs, patterns())
    assert failed["beta"] == "no value for power, swing_stretch, error"
    assert status_of(lines, "power") == ["failed"]
    assert status_of(lines, "swing") == ["met"]


# RUNS

def test_runs_keep_going_past_a_failure(tmp_path):
    scripts = {"alpha": "print('alpha ran')", "beta": "import sys; print('beta broke'); sys.exit(3)",
               "gamma": "print('gamma ran')"}
    ran = typical.run_benches(list(scripts), lambda bench: [sys.executable, "-c", scripts[bench]], tmp_path / "logs",
                              2, io.StringIO())
    assert {bench: outcome.code for bench, outcome in ran.items()} == {"alpha": 0, "beta": 3, "gamma": 0}
    assert ran["beta"].log.read_text() == "beta broke\n"
    assert ran["gamma"].log.read_text() == "gamma ran\n"


def test_unknown_bench_is_refused(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    code = typical.main(["--benches", "mismatch nokit",
                         "--runs", str(tmp_path / "runs"), "--logs", str(tmp_path / "logs")])
    assert code == 2
    assert "no bench nokit" in capsys.readouterr().err
    assert not (tmp_path / "logs").exists()


def test_unknown_bench_names_the_benches(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    typical.main(["--benches", "nosuchbench", "--runs", str(tmp_path / "runs"), "--logs", str(tmp_path / "logs")])
    message = capsys.readouterr().err
    assert "mismatch" in message and "pump" in message


def test_unknown_corner_is_refused_before_any_bench(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    runs = copy_runs(tmp_path)
    kept = sorted(runs.rglob("values.csv"))
    code = typical.main(["--corner", "nokit", "--runs", str(runs), "--logs", str(tmp_path / "logs")])
    assert code == 2
    message = capsys.readouterr().err
    assert "no corner nokit" in message and "tt, slow_cold, fast_hot" in message
    assert not (tmp_path / "logs").exists()
    assert sorted(runs.rglob("values.csv")) == kept


def test_corners_come_from_the_included_limits():
    assert typical.read_config(ROOT / "signoff/brimatch.toml", ROOT).corners == ["tt", "slow_cold", "fast_hot"]
