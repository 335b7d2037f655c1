import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import cpu_post  # noqa: E402


def log(*pairs):
    lines = []
    for name, sim_us, cpu_s in pairs:
        lines.append(f"cpu mark {name} {sim_us}")
        lines.append("some ngspice output")
        lines.append(f"Total analysis time (seconds) = {cpu_s}")
    return lines


def test_known_rates():
    marks = cpu_post.read_marks(log(("start", 2.0, 10.0), ("wake", 4.0, 14.0), ("compare", 5.0, 34.0)))
    assert cpu_post.rates(marks) == [("wake", pytest.approx(2.0)), ("compare", pytest.approx(20.0))]


def test_rates_keep_segment_order():
    # a slow segment first and a fast one after, then the reverse
    fast_last = cpu_post.rates(cpu_post.read_marks(log(("a", 0, 0), ("b", 1, 8), ("c", 3, 10))))
    fast_first = cpu_post.rates(cpu_post.read_marks(log(("a", 0, 0), ("b", 2, 2), ("c", 3, 10))))
    assert [rate for _, rate in fast_last] == [pytest.approx(8.0), pytest.approx(1.0)]
    assert [rate for _, rate in fast_first] == [pytest.approx(1.0), pytest.approx(8.0)]


def test_one_mark_fails():
    with pytest.raises(cpu_post.LogError):
        cpu_post.rates(cpu_post.read_marks(log(("start", 0, 1))))


def test_mark_without_cpu_time_fails():
    with pytest.raises(cpu_post.LogError):
        cpu_post.read_marks(["cpu mark start 0", "Total analysis time (seconds) = 1", "cpu mark end 2"])


def test_garbled_mark_fails():
    with pytest.raises(cpu_post.LogError):
        cpu_post.read_marks(["cpu mark start two"])


def test_time_going_back_fails():
    with pytest.raises(cpu_post.LogError):
        cpu_post.rates(cpu_post.read_marks(log(("a", 3, 0), ("b", 1, 5))))


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        cpu_post.main()
