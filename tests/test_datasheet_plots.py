import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet_plots  # noqa: E402

VALUES = """row,where,value,unit,netlist
trip_code4,tt sample 1,0.98,x,configured
trip_code4,ss_cold sample 2,1.12,x,configured
latency,ff_hot,85.2,ns,configured
"""


def test_values_of_one_row_with_their_samples():
    assert datasheet_plots.read_values(VALUES, "trip_code4") == [("tt", 1, 0.98), ("ss_cold", 2, 1.12)]
    assert datasheet_plots.read_values(VALUES, "latency") == [("ff_hot", None, 85.2)]


def test_values_unknown_place_or_missing_row_fail():
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_values(VALUES.replace("tt sample 1", "nowhere sample 1"), "trip_code4")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_values(VALUES, "wake")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_values("a,b\n1,2\n", "wake")


def test_latency_keeps_phase_and_latency_apart():
    text = "step 30 ns after a decision: latency 84.5 ns\nother\nstep 46 ns after a decision: latency 62.1 ns\n"
    assert datasheet_plots.read_latency(text) == [(30.0, 84.5), (46.0, 62.1)]
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_latency("step 30 ns after a decision: FLAG never rose\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_latency("step x ns after a decision: latency 84.5 ns\n")


def test_codes_need_all_eight():
    text = "".join(f"code {code} trip {code * 1.01:.3f} mV\n" for code in range(8))
    codes = datasheet_plots.read_codes(text)
    assert codes[4] == pytest.approx(4.04) and codes[0] == 0
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_codes(text.replace("code 7 trip 7.070 mV\n", ""))


def test_current_one_line():
    assert datasheet_plots.read_current("sense line current 2 uA\nidd_ua = 107.9\n") == pytest.approx(107.9)
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_current("idd_ua = 1\nidd_ua = 2\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_current("")


def test_code_log_needs_exactly_one_run(tmp_path):
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_code_log(tmp_path, "tt")
    run = tmp_path / "codes" / "tt" / "spec" / "codes" / "tt_window_1.0"
    run.mkdir(parents=True)
    (run / "run.log").write_text("code 4 trip 4.01 mV\n")
    assert "code 4" in datasheet_plots.read_code_log(tmp_path, "tt")
    (run.parent / "tt_window_1.1").mkdir()
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_code_log(tmp_path, "tt")
