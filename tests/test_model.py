import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "tests" / "cases" / "model_params.txt"
SOURCES = ["model/trip_search.sv", "model/sylis_model.sv", "rtl/sylis_seq.sv"]


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "trip_search.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), *(str(ROOT / source) for source in SOURCES)],
                   check=True)
    return path


def run(program, *arguments):
    return subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True)


def trip(program, code, temp_c, low, high, steps=14, parameters=PARAMETERS):
    done = run(program, f"+sylis_params={parameters}", "+sylis_noiseless", "+mode=trip", f"+code={code}",
               f"+temp_c={temp_c}", f"+search_lo={low}", f"+search_hi={high}", f"+steps={steps}")
    assert done.returncode == 0, done.stdout
    return float(re.search(r"^trip_v = (\S+)$", done.stdout, re.M).group(1))


def test_trip_is_code_times_step_plus_offset(program):
    # 4 x 1 mV + 0.1 mV, found from above within one search step
    assert trip(program, 4, 27, 0, 12e-3) == pytest.approx(4.1e-3, abs=1e-6)
    assert trip(program, 0, 27, -2e-3, 2e-3) == pytest.approx(0.1e-3, abs=1e-6)


def test_step_follows_the_die_temperature(program):
    # 4 x (1 mV + 3.3 uV/K x 98 K) + 0.1 mV
    assert trip(program, 4, 125, 0, 12e-3) == pytest.approx(5.394e-3, abs=2e-6)
    # 4 x (1 mV - 3.3 uV/K x 67 K) + 0.1 mV
    assert trip(program, 4, -40, 0, 12e-3) == pytest.approx(3.216e-3, abs=2e-6)


def test_latency_of_a_step_that_misses_the_window(program):
    # the compare window runs from 34 to 50.3 ns after a decision, and 4.1 of 5.1 mV needs 13.1 ns
    # of it, so the step at 38 ns waits for the decision at 100 ns and FLAG at 125 ns
    done = run(program, f"+sylis_params={PARAMETERS}", "+sylis_noiseless", "+mode=latency", "+code=4",
               "+temp_c=27", "+search_lo=0", "+search_hi=12e-3", "+steps=14")
    assert done.returncode == 0, done.stdout
    assert float(re.search(r"^latency_s = (\S+)$", done.stdout, re.M).group(1)) == pytest.approx(87e-9, abs=0.01e-9)


def test_flag_probability_one_sigma_either_side(program):
    done = run(program, f"+sylis_params={PARAMETERS}", "+mode=probability", "+code=4", "+temp_c=27",
               "+centre=4.1e-3", "+spread=1.3e-4", "+points=3", "+decisions=400")
    assert done.returncode == 0, done.stdout
    share = [int(flags) / int(count) for _, flags, count in
             re.findall(r"^probability (\S+) (\d+) (\d+)$", done.stdout, re.M)]
    assert share == pytest.approx([0.159, 0.5, 0.841], abs=0.07)


def test_missing_plusarg_file_or_key_and_garbled_lines_fail(program, tmp_path):
    assert run(program, "+mode=trip", "+search_lo=0", "+search_hi=12e-3").returncode != 0
    assert run(program, f"+sylis_params={tmp_path / 'none.txt'}", "+mode=trip", "+search_lo=0",
               "+search_hi=12e-3").returncode != 0
    text = PARAMETERS.read_text()
    for broken in (text.replace("offset 1.0e-4\n", ""), text.replace("offset 1.0e-4", "offset 1.0e-4 V"),
                   text.replace("offset 1.0e-4", "offset minus"), text.replace("offset", "offsets")):
        path = tmp_path / "broken.txt"
        path.write_text(broken)
        done = run(program, f"+sylis_params={path}", "+mode=trip", "+search_lo=0", "+search_hi=12e-3")
        assert done.returncode != 0 and "FATAL" in done.stdout + done.stderr
