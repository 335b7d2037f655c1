import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import noise_post  # noqa: E402


def test_ktc_of_one_picofarad_at_300_kelvin():
    # sqrt(2 kT / C) = 91.0 uV
    assert noise_post.ktc_uv(1e-12, 300 - 273.15) == pytest.approx(91.0, rel=0.005)


def test_ktc_falls_with_capacitance():
    assert noise_post.ktc_uv(4e-12, 27) == pytest.approx(noise_post.ktc_uv(1e-12, 27) / 2)


def test_compare_noise_bandwidth():
    # 10 nV/rtHz over 1/(8 x 4 ns) = 31.25 MHz is 55.9 uV
    assert noise_post.compare_uv(10.0) == pytest.approx(55.9, rel=0.005)


def test_total_takes_the_larger_sampled_term_in_either_order():
    assert noise_post.total_uv(100.0, 60.0, 0.0) == pytest.approx(100.0)
    assert noise_post.total_uv(60.0, 100.0, 0.0) == pytest.approx(100.0)
    assert noise_post.total_uv(30.0, 40.0, 30.0) == pytest.approx(50.0)


def test_input_capacitance_from_the_netlist():
    text = "xcinp gp platep sky130_fd_pr__cap_mim_m3_1 w=20 l=25\n"
    assert noise_post.input_capacitance(text, "nom") == pytest.approx(1.0e-12)
    assert noise_post.input_capacitance(text, "high") == pytest.approx(1.115e-12)


def test_missing_capacitor_fails():
    with pytest.raises(noise_post.NoiseError):
        noise_post.input_capacitance("xcinn gn platen sky130_fd_pr__cap_mim_m3_1 w=20 l=25\n", "nom")


def test_figures_read_and_missing_or_garbled_fail():
    assert noise_post.read_figures(["sampled_uv = 80", "density_nv = 9.5"]) == (80.0, 9.5)
    with pytest.raises(noise_post.NoiseError):
        noise_post.read_figures(["sampled_uv = 80"])
    with pytest.raises(noise_post.NoiseError):
        noise_post.read_figures(["sampled_uv = eighty", "density_nv = 9.5"])
    with pytest.raises(noise_post.NoiseError):
        noise_post.read_figures(["sampled_uv = -1", "density_nv = 9.5"])


def test_each_macro_reads_its_own_preamplifier():
    root = Path(__file__).resolve().parent.parent
    for preamp, limits in noise_post.MACROS.values():
        netlist = (root / "spice" / f"{preamp}.spice").read_text()
        # 27.4 um square MIM at 2 fF/um^2 is 1.5 pF at the nominal corner
        assert noise_post.input_capacitance(netlist, "nom") == pytest.approx(1.5e-12, rel=0.01)
        assert noise_post.cap_corner("ss_cold", root / "signoff" / limits) == "high"
