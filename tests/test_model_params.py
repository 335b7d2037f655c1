import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_params  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_dac_step_from_the_code_7_tap():
    assert model_params.dac_step(7.0e-3) == pytest.approx(1.0e-3)
    assert model_params.dac_step(4.0e-3, 4) == pytest.approx(1.0e-3)


def test_dac_step_above_sense_p_fails():
    with pytest.raises(model_params.ParameterError):
        model_params.dac_step(-7.0e-3)


def test_step_slope_sign_and_either_order():
    assert model_params.step_slope(1.0e-3, 27, 1.033e-3, 37) == pytest.approx(3.3e-6)
    assert model_params.step_slope(1.033e-3, 37, 1.0e-3, 27) == pytest.approx(3.3e-6)
    assert model_params.step_slope(1.0e-3, 125, 0.967e-3, 115) == pytest.approx(3.3e-6)
    with pytest.raises(model_params.ParameterError):
        model_params.step_slope(1.0e-3, 27, 1.1e-3, 27)


def test_compare_window():
    compare, decision = model_params.compare_window(150.1e-9, 159.5e-9, 175.1e-9, 175.4e-9)
    assert compare == pytest.approx(9.4e-9)
    assert decision == pytest.approx(0.3e-9)


def test_compare_window_with_swapped_edges_fails():
    with pytest.raises(model_params.ParameterError):
        model_params.compare_window(159.5e-9, 150.1e-9, 175.1e-9, 175.4e-9)
    with pytest.raises(model_params.ParameterError):
        model_params.compare_window(150.1e-9, 159.5e-9, 175.4e-9, 175.1e-9)
    with pytest.raises(model_params.ParameterError):
        model_params.compare_window(150.1e-9, 176.0e-9, 175.1e-9, 175.4e-9)


def test_biasok_delay():
    assert model_params.biasok_delay(100.25e-9, 850.25e-9) == pytest.approx(0.75e-6)
    with pytest.raises(model_params.ParameterError):
        model_params.biasok_delay(850.25e-9, 100.25e-9)


def test_offset_in_volts():
    assert model_params.offset(-0.12) == pytest.approx(-1.2e-4)


def test_input_noise_combines_the_noise_terms():
    # kT/C of 1.5 pF at 27 C is 74.3 uV and is larger than the sampled 60 uV; 10 nV/rtHz over
    # 31.25 MHz is 55.9 uV
    assert model_params.input_noise(60.0, 10.0, 1.5e-12, 27) == pytest.approx(93.0e-6, rel=0.005)


def test_figures_read_and_missing_or_garbled_fail():
    text = "pad_v = 1.8\nnoise line\nvth_v = 1.793\n"
    assert model_params.read_figures(text, ("pad_v", "vth_v")) == {"pad_v": 1.8, "vth_v": 1.793}
    with pytest.raises(model_params.ParameterError):
        model_params.read_figures("pad_v = 1.8\n", ("pad_v", "vth_v"))
    with pytest.raises(model_params.ParameterError):
        model_params.read_figures("pad_v = 1.8\nvth_v = 1.7x\n", ("pad_v", "vth_v"))
    with pytest.raises(model_params.ParameterError):
        model_params.read_figures("pad_v = 1.8\nvth_v = nan\n", ("pad_v", "vth_v"))


def test_parameter_file_round_trip():
    parameters = model_params.parse_parameters((CASES / "model_params.txt").read_text())
    assert parameters["dac_step"] == pytest.approx(1.0e-3)
    text = model_params.format_parameters(parameters, "round trip")
    assert model_params.parse_parameters(text) == pytest.approx(parameters)


def test_parameter_file_missing_or_garbled_fails():
    text = (CASES / "model_params.txt").read_text()
    with pytest.raises(model_params.ParameterError):
        model_params.parse_parameters(text.replace("offset 1.0e-4\n", ""))
    with pytest.raises(model_params.ParameterError):
        model_params.parse_parameters(text.replace("offset 1.0e-4", "offset 1.0e-4 V"))
    with pytest.raises(model_params.ParameterError):
        model_params.parse_parameters(text + "offset 2e-4\n")
    with pytest.raises(model_params.ParameterError):
        model_params.format_parameters({"dac_step": 1e-3})
