"""Summary lines of the Icarus runs, and the logic bench's handling of failed runs."""

import importlib.util
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", BENCHES / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


# summary lines

def test_known_log():
    counts = logic.read_counts((CASES / "logic_bench.log").read_text(), ["checks", "failures"])
    assert counts == {"checks": 856, "failures": 2}


def test_zero_is_a_count():
    assert logic.read_counts("unknown_outputs = 0\n", ["unknown_outputs"]) == {"unknown_outputs": 0}


def test_other_names_are_ignored():
    text = "rtl_failures = 7\nfailures = 1\n"
    assert logic.read_counts(text, ["failures"]) == {"failures": 1}


def test_missing_line_fails():
    with pytest.raises(logic.LogicError, match="no line for failures"):
        logic.read_counts("checks = 856\n", ["checks", "failures"])


def test_empty_log_fails():
    with pytest.raises(logic.LogicError):
        logic.read_counts("", ["unknown_outputs"])


@pytest.mark.parametrize("line", ["failures = 3x", "failures = -1", "failures =", "failures = 2.5", "failures = x"])
def test_garbled_count_fails(line):
    with pytest.raises(logic.LogicError, match="not a count"):
        logic.read_counts(f"checks = 856\n{line}\n", ["checks", "failures"])


def test_count_given_twice_fails():
    with pytest.raises(logic.LogicError, match="twice"):
        logic.read_counts("failures = 0\nfailures = 0\n", ["failures"])


# Icarus runs

def test_simulation_output(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    source = tmp_path / "ok.sv"
    source.write_text('module ok; initial begin $display("failures = %0d", 2 * 3); $finish; end endmodule\n')
    assert logic.read_counts(logic.simulate("ok", [source]), ["failures"]) == {"failures": 6}


def test_compile_error_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin $display(\"failures = 0\") end endmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.simulate("broken", [source])


def test_fatal_simulation_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    source = tmp_path / "fatal.sv"
    source.write_text('module fatal; initial begin $display("failures = 0"); $fatal(1, "stop"); end endmodule\n')
    with pytest.raises(logic.LogicError, match="vvp failed"):
        logic.simulate("fatal", [source])


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(logic.LogicError, match="missing"):
        logic.simulate("none", [tmp_path / "none.sv"])


# the bench as a whole

def fake_runs(monkeypatch, tmp_path, logs):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "simulate", lambda name, sources, defines=(): logs[name])


def test_failures_add_up(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, tmp_path, {
        "bench_rtl": "checks = 856\nfailures = 1\n",
        "bench_netlist": "checks = 856\nfailures = 4\n",
        "reset_netlist": "checks = 18\nunknown_outputs = 12\n",
    })
    assert logic.main() == 0
    out = capsys.readouterr().out
    assert "failures = 5\n" in out
    assert "unknown_outputs = 12\n" in out


def test_unequal_check_counts_fail(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, {
        "bench_rtl": "checks = 856\nfailures = 0\n",
        "bench_netlist": "checks = 428\nfailures = 0\n",
        "reset_netlist": "checks = 18\nunknown_outputs = 0\n",
    })
    with pytest.raises(logic.LogicError, match="856 checks on the RTL and 428"):
        logic.main()


def test_reset_test_without_checks_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, {
        "bench_rtl": "checks = 856\nfailures = 0\n",
        "bench_netlist": "checks = 856\nfailures = 0\n",
        "reset_netlist": "checks = 0\nunknown_outputs = 0\n",
    })
    with pytest.raises(logic.LogicError, match="no check"):
        logic.main()


def test_entry_exits_1_on_a_missing_summary(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, {
        "bench_rtl": "checks = 856\n",
        "bench_netlist": "checks = 856\nfailures = 0\n",
        "reset_netlist": "checks = 18\nunknown_outputs = 0\n",
    })
    with pytest.raises(SystemExit) as stop:
        logic.command.entry(logic.main, "logic")
    assert stop.value.code == 1
