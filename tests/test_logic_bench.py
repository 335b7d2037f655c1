import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import logic_bench  # noqa: E402


def test_known_counts():
    output = "FAIL 3.0 ns model: ready is 0, expected 1\nRESULT checks=120 failures=3 unknown_outputs=7\n"
    assert logic_bench.read_result(output) == {"checks": 120, "failures": 3, "unknown_outputs": 7}


def test_field_order_does_not_matter():
    output = "RESULT unknown_outputs=2 checks=50 failures=9"
    assert logic_bench.read_result(output) == {"checks": 50, "failures": 9, "unknown_outputs": 2}


def test_unfinished_bench_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_result("FAIL 1.0 ns model: flag is 1, expected 0\n")


def test_two_results_fail():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_result("RESULT checks=4 failures=0 unknown_outputs=0\n" * 2)


@pytest.mark.parametrize("line", [
    "RESULT checks=4 failures=two unknown_outputs=0",
    "RESULT checks=4 failures=-1 unknown_outputs=0",
    "RESULT checks=4 failures 0 unknown_outputs=0",
    "RESULT checks=4 failures=0",
    "RESULT checks=4 checks=5 failures=0 unknown_outputs=0",
    "RESULT checks=0 failures=0 unknown_outputs=0",
    "RESULT checks=4 failures=3 unknown_outputs=2",
])
def test_garbled_result_fails(line):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_result(line)


def test_simulator_errors_found():
    output = "RESULT checks=4 failures=0 unknown_outputs=0\nERROR: tb.sv:3: bad\nFATAL: model.sv:9: no file\n"
    assert logic_bench.simulator_errors(output) == ["ERROR: tb.sv:3: bad", "FATAL: model.sv:9: no file"]


def canned(outputs):
    def simulate(bench, folder):
        return outputs[bench["label"]]
    return simulate


def test_counts_add_over_both_benches(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "simulate", canned({
        "reset": "RESULT checks=90 failures=1 unknown_outputs=5",
        "logic": "RESULT checks=40 failures=6 unknown_outputs=0",
    }))
    assert logic_bench.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 7" in lines
    assert "unknown_outputs = 5" in lines


def test_failed_bench_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "simulate", canned({
        "reset": "RESULT checks=90 failures=0 unknown_outputs=0",
        "logic": "FATAL: sylis_model: cannot open params.txt",
    }))
    assert logic_bench.main() == 1
    assert " = " not in capsys.readouterr().out


def test_missing_source_fails(tmp_path):
    bench = {"label": "missing", "top": "absent", "sources": [str(tmp_path / "absent.sv")], "plusargs": []}
    with pytest.raises(logic_bench.BenchError):
        logic_bench.simulate(bench, tmp_path)
