import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import bench_cpu  # noqa: E402


def write_run(folder, bench, run, *seconds):
    path = folder / bench / run
    path.mkdir(parents=True)
    text = "".join(f"Total analysis time (seconds) = {value}\nother line\n" for value in seconds)
    (path / "run.log").write_text(text)


def test_last_total_is_the_run(tmp_path):
    write_run(tmp_path, "trip", "tt", 10, 130)
    write_run(tmp_path, "trip", "ss_cold", 20, 60)
    write_run(tmp_path, "codes", "tt", 70)
    table = bench_cpu.collect(tmp_path)
    assert table == [("codes", 1, pytest.approx(70.0), pytest.approx(70.0)),
                     ("trip", 2, pytest.approx(190.0), pytest.approx(130.0))]


def test_longest_run_in_either_order(tmp_path):
    write_run(tmp_path, "a", "r1", 5)
    write_run(tmp_path, "a", "r2", 9)
    write_run(tmp_path, "b", "r1", 9)
    write_run(tmp_path, "b", "r2", 5)
    assert [row[3] for row in bench_cpu.collect(tmp_path)] == [9.0, 9.0]


def test_run_without_time_fails(tmp_path):
    write_run(tmp_path, "trip", "tt", 10)
    (tmp_path / "trip" / "ff_hot").mkdir()
    (tmp_path / "trip" / "ff_hot" / "run.log").write_text("no time here\n")
    with pytest.raises(bench_cpu.RunError):
        bench_cpu.collect(tmp_path)


def test_missing_log_or_folder_fails(tmp_path):
    (tmp_path / "trip" / "tt").mkdir(parents=True)
    with pytest.raises(bench_cpu.RunError):
        bench_cpu.collect(tmp_path)
    with pytest.raises(bench_cpu.RunError):
        bench_cpu.collect(tmp_path / "absent")


def test_garbled_time_is_not_read(tmp_path):
    write_run(tmp_path, "trip", "tt")
    (tmp_path / "trip" / "tt" / "run.log").write_text("Total analysis time (seconds) = lots\n")
    with pytest.raises(bench_cpu.RunError):
        bench_cpu.collect(tmp_path)


def test_command_bench_sums_its_ngspice_logs(tmp_path):
    run = tmp_path / "model" / "tt"
    run.mkdir(parents=True)
    (run / "command.log.cmd").write_text("python3 scripts/model_bench.py\n")
    (run / "command.log").write_text("trip_error_mv = 0.01\n")
    (run / "chain.log").write_text("Total analysis time (seconds) = 40\n")
    (run / "trip.log").write_text("Total analysis time (seconds) = 2\nTotal analysis time (seconds) = 25\n")
    (run / "iverilog.log").write_text("")
    assert bench_cpu.collect(tmp_path) == [("model", 1, pytest.approx(65.0), pytest.approx(65.0))]


def test_command_bench_without_ngspice_has_no_time(tmp_path):
    run = tmp_path / "flow" / "tt"
    run.mkdir(parents=True)
    (run / "command.log.cmd").write_text("flow/run.sh\n")
    (run / "command.log").write_text("violations = 0\n")
    table = bench_cpu.collect(tmp_path)
    assert table == [("flow", 1, None, None)]
    assert "no ngspice run" in bench_cpu.render(table)


def test_command_bench_with_garbled_time_fails(tmp_path):
    run = tmp_path / "model" / "tt"
    run.mkdir(parents=True)
    (run / "command.log.cmd").write_text("python3 scripts/model_bench.py\n")
    (run / "chain.log").write_text("Total analysis time (seconds) = lots\n")
    with pytest.raises(bench_cpu.RunError):
        bench_cpu.collect(tmp_path)
