import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench  # noqa: E402


def test_header_temperature_replaced():
    header = ".include models.spice\n.option seed=1\n.temp 27\n.param vdd=1.8\n"
    assert ".temp 37\n" in model_bench.with_temperature(header, 37)
    assert ".temp 27" not in model_bench.with_temperature(header, 37)


def test_header_without_one_temperature_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.with_temperature(".include models.spice\n", 37)
    with pytest.raises(model_bench.BenchError):
        model_bench.with_temperature(".temp 27\n.temp 27\n", 37)


def test_deck_includes_header_and_netlist_after_the_title():
    text = model_bench.deck("benches/model/trip.sp", Path("/run/header.spice"), Path("/run/cells.spice"))
    lines = text.split("\n")
    assert lines[0] == "sylis_core trip point at code 4"
    assert lines[1:3] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert "$ROOT" not in text


def test_search_range_is_three_thresholds():
    # 4 mV at 300 K, so 12 mV at 26.85 C and 16 mV at 126.85 C
    assert model_bench.search_range(26.85) == pytest.approx((0.0, 12e-3))
    assert model_bench.search_range(126.85) == pytest.approx((0.0, 16e-3))


def test_ngspice_error_lines():
    assert model_bench.NGSPICE_ERROR.search("Error: no such vector v(xdut.cmp_b)")
    assert model_bench.NGSPICE_ERROR.search("doAnalyses: TRAN:  Timestep too small; time = 1e-07")
    assert model_bench.NGSPICE_ERROR.search("meas tran phase_fall_s when v(phase)=0.9 fall=3 failed!")
    assert not model_bench.NGSPICE_ERROR.search("offset_mv = 0.012")


def test_each_macro_has_its_block_benches():
    for name, macro in model_bench.MACROS.items():
        for bench in ("dac", "chain", "trip"):
            assert (model_bench.ROOT / macro["benches"] / f"{bench}.sp").is_file(), (name, bench)
        assert (model_bench.ROOT / macro["noise"]).is_file()
        assert (model_bench.ROOT / "spice" / f"{macro['preamp']}.spice").is_file()
        assert (model_bench.ROOT / "signoff" / macro["limits"]).is_file()


def test_ground_macro_decks_hold_its_core():
    text = model_bench.deck(f"{model_bench.MACROS['sylis_gnd']['benches']}/trip.sp",
                            Path("/run/header.spice"), Path("/run/cells.spice"))
    assert "sylis_gcore.spice" in text and "gstrap.inc" in text
    assert "sylis_core.spice" not in text
