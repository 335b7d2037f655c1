#!/usr/bin/env python3
import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

import model_params

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("model/trip_search.sv", "model/sylis_model.sv", "rtl/sylis_seq.sv")
SEARCH_STEPS = 16
PROBABILITY_CODE = 4
POINTS = 33
DECISIONS = 400
SPREAD_SIGMAS = 4


class SweepError(Exception):
    pass


def simulate(program, parameters, *arguments):
    done = subprocess.run(["vvp", "-n", str(program), f"+sylis_params={parameters}", *arguments],
                          capture_output=True, text=True)
    if done.returncode:
        raise SweepError(f"vvp {' '.join(arguments)} ended with exit code {done.returncode}: "
                         f"{(done.stdout + done.stderr).strip()[-300:]}")
    return done.stdout


def nominal_mv(code, temp_c):
    # 1 mV a code at 27 C, scaled by T/300 K
    return code * (temp_c + 273.15) / 300


def thresholds(output):
    rows = []
    for code, temp, value in re.findall(r"^threshold (\d+) (-?\d+) (\S+)$", output, re.M):
        code, temp = int(code), int(temp)
        trip_mv = None if value == "none" else float(value) * 1e3
        ratio = trip_mv / nominal_mv(code, temp) if trip_mv is not None and code else None
        rows.append((code, temp, trip_mv, ratio))
    if len(rows) != 8 * 34:
        raise SweepError(f"the code sweep gave {len(rows)} of {8 * 34} thresholds")
    return rows


def probability(output):
    rows = [(float(overdrive), int(flags), int(decisions))
            for overdrive, flags, decisions in re.findall(r"^probability (\S+) (\d+) (\d+)$", output, re.M)]
    if len(rows) != POINTS:
        raise SweepError(f"the probability sweep gave {len(rows)} of {POINTS} points")
    return rows


def crossing(rows, share):
    """Overdrive at which the flag share first reaches share, by linear interpolation."""
    for (x0, f0, n0), (x1, f1, n1) in zip(rows, rows[1:]):
        p0, p1 = f0 / n0, f1 / n1
        if p0 < share <= p1:
            return x0 + (x1 - x0) * (share - p0) / (p1 - p0)
    raise SweepError(f"the flag share never crosses {share}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", type=Path)
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args()
    out = arguments.out
    out.mkdir(parents=True, exist_ok=True)

    try:
        parameters = model_params.parse_parameters(arguments.parameters.read_text())
        program = out / "trip_search.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(program), *(str(ROOT / source) for source in SOURCES)],
                       check=True)

        # thresholds, noise-free, from the step and its temperature slope
        codes = thresholds(simulate(program, arguments.parameters, "+sylis_noiseless", "+mode=codes",
                                    f"+steps={SEARCH_STEPS}"))

        # flag probability about the noise-free code 4 trip point at the reference temperature
        temp_ref = parameters["temp_ref"]
        high = 3 * 4e-3 * (temp_ref + 273.15) / 300
        centre = model_params.read_figures(
            simulate(program, arguments.parameters, "+sylis_noiseless", "+mode=trip", f"+code={PROBABILITY_CODE}",
                     f"+temp_c={temp_ref}", "+search_lo=0", f"+search_hi={high}", f"+steps={SEARCH_STEPS}"),
            ("trip_v",))["trip_v"]
        spread = SPREAD_SIGMAS * parameters["input_noise"]
        curve = probability(simulate(program, arguments.parameters, "+mode=probability",
                                     f"+code={PROBABILITY_CODE}", f"+temp_c={temp_ref}", f"+centre={centre}",
                                     f"+spread={spread}", f"+points={POINTS}", f"+decisions={DECISIONS}"))
        middle = crossing(curve, 0.5)
        sigma = (crossing(curve, 0.8413) - crossing(curve, 0.1587)) / 2
    except (OSError, subprocess.CalledProcessError, SweepError, model_params.ParameterError) as error:
        sys.exit(f"model_sweep: {error}")

    with open(out / "thresholds.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "temp_c", "threshold_mv", "ratio_to_code_mv_t_300k"])
        for code, temp, trip_mv, ratio in codes:
            writer.writerow([code, temp, "miss" if trip_mv is None else f"{trip_mv:.5f}",
                             "" if ratio is None else f"{ratio:.5f}"])
    with open(out / "flag_probability.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["overdrive_uv", "flags", "decisions", "probability"])
        for overdrive, flags, decisions in curve:
            writer.writerow([f"{overdrive * 1e6:.2f}", flags, decisions, f"{flags / decisions:.4f}"])

    misses = [(code, temp) for code, temp, trip_mv, _ in codes if trip_mv is None]
    ratios = [ratio for *_, ratio in codes if ratio is not None]
    print(f"code_4_trip_mv = {centre * 1e3:.4f}")
    print(f"ratio_min = {min(ratios):.4f}")
    print(f"ratio_max = {max(ratios):.4f}")
    print(f"flag_half_overdrive_uv = {middle * 1e6:.2f}")
    print(f"flag_sigma_uv = {sigma * 1e6:.2f}")
    print(f"input_noise_uv = {parameters['input_noise'] * 1e6:.2f}")
    print(f"threshold_misses = {len(misses)}")
    if misses:
        sys.exit(f"model_sweep: no threshold found at (code, C) {misses}")


if __name__ == "__main__":
    main()
