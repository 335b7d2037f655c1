#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import model_params
import noise_post

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ("model/trip_search.sv", "model/sylis_model.sv", "rtl/sylis_seq.sv")
TRIP_CODE = 4
SEARCH_STEPS = 11
SLOPE_SPAN_K = 10
TEMP_MAX_C = 125
RUN_SECONDS = 1200
NGSPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
                           r"Timestep too small|no such (command|vector)|is not a valid .* line|"
                           r"^Undefined parameter|Unable to open input file|failed!|"
                           r"^Too (few|many) parameters for subcircuit")


# each macro's block benches, preamplifier netlist and limits file
MACROS = {
    "sylis": {"benches": "benches/model", "noise": "benches/noise.sp", "preamp": "sylis_preamp",
              "limits": "sylis.limits.toml"},
    "sylis_gnd": {"benches": "benches/gnd/model", "noise": "benches/gnd/noise.sp", "preamp": "sylis_gpreamp",
                  "limits": "sylis_gnd.limits.toml"},
}


class BenchError(Exception):
    pass


def deck(template, header, netlist):
    text = (ROOT / template).read_text().replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}'


def with_temperature(header_text, temp_c):
    text, count = re.subn(r"(?m)^\.temp\s+\S+[ \t]*$", f".temp {temp_c:g}", header_text)
    if count != 1:
        raise BenchError("the corner header has no single .temp line")
    return text


def run(command, log, cwd):
    try:
        with open(log, "w") as out:
            done = subprocess.run([str(word) for word in command], cwd=cwd, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=RUN_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]}: {error}")
    text = Path(log).read_text(errors="replace")
    if done.returncode:
        raise BenchError(f"{command[0]} ended with exit code {done.returncode}; see {log}")
    return text


def ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    output = run(["ngspice", "-b", f"{name}.sp"], log, folder)
    errors = [line.strip() for line in output.split("\n") if NGSPICE_ERROR.search(line)]
    if errors:
        raise BenchError(f"ngspice {name}: {errors[0]}; see {log}")
    return output


def block_parameters(folder, header, netlist, corner, temp_c, macro):
    """Every model parameter from the block runs at this corner."""
    header_text = header.read_text()
    other_c = temp_c + SLOPE_SPAN_K if temp_c + SLOPE_SPAN_K <= TEMP_MAX_C else temp_c - SLOPE_SPAN_K
    shifted = folder / "header_shifted.spice"
    shifted.write_text(with_temperature(header_text, other_c))

    # threshold step at two temperatures, and bias start
    dac_names = ("pd_fall_s", "biasok_rise_s", "tap_v")
    dac = model_params.read_figures(ngspice(folder, "dac", deck(f"{macro['benches']}/dac.sp", header, netlist)), dac_names)
    dac_other = model_params.read_figures(
        ngspice(folder, "dac_shifted", deck(f"{macro['benches']}/dac.sp", shifted, netlist)), dac_names)
    step = model_params.dac_step(dac["tap_v"])
    step_other = model_params.dac_step(dac_other["tap_v"])

    # residual offset and phase timing of the comparator chain
    chain_names = ("offset_mv", "phase_fall_s", "compare_on_s", "lclk_rise_s", "latch_clock_s")
    chain = model_params.read_figures(ngspice(folder, "chain", deck(f"{macro['benches']}/chain.sp", header, netlist)),
                                      chain_names)
    compare_delay, decision_delay = model_params.compare_window(
        chain["phase_fall_s"], chain["compare_on_s"], chain["lclk_rise_s"], chain["latch_clock_s"])

    # input noise estimate, as the noise bench makes it
    noise_log = ngspice(folder, "noise", deck(macro["noise"], header, netlist))
    try:
        sampled, density = noise_post.read_figures(noise_log.split("\n"))
        capacitance = noise_post.input_capacitance(
            (ROOT / "spice" / f"{macro['preamp']}.spice").read_text(),
            noise_post.cap_corner(corner, ROOT / "signoff" / macro["limits"]))
    except noise_post.NoiseError as error:
        raise BenchError(f"noise: {error}")

    return {
        "dac_step": step,
        "dac_step_slope": model_params.step_slope(step, temp_c, step_other, other_c),
        "temp_ref": temp_c,
        "offset": model_params.offset(chain["offset_mv"]),
        "input_noise": model_params.input_noise(sampled, density, capacitance, temp_c),
        "compare_delay": compare_delay,
        "decision_delay": decision_delay,
        "biasok_delay": model_params.biasok_delay(dac["pd_fall_s"], dac["biasok_rise_s"]),
    }


def search_range(temp_c):
    # zero to three times 4 mV*T/300 K, as the transistor search
    return 0.0, 3 * 4e-3 * (temp_c + 273.15) / 300


def model_search(folder, parameters, temp_c, mode, code=TRIP_CODE):
    """The noise-free trip point (mode trip) or worst latency (mode latency) of the model."""
    program = folder / "trip_search.vvp"
    run(["iverilog", "-g2012", "-o", program, *(ROOT / source for source in MODEL_SOURCES)],
        folder / "iverilog.log", folder)
    low, high = search_range(temp_c)
    output = run(["vvp", "-n", program, f"+sylis_params={parameters}", "+sylis_noiseless", f"+mode={mode}",
                  f"+code={code}", f"+temp_c={temp_c}", f"+search_lo={low}", f"+search_hi={high}",
                  f"+steps={SEARCH_STEPS}"], folder / f"model_{mode}.log", folder)
    figure = {"trip": "trip_v", "latency": "latency_s"}[mode]
    return model_params.read_figures(output, (figure,))[figure]


def main():
    parser = argparse.ArgumentParser(description="model parameters from block runs, and the model's trip point")
    parser.add_argument("--macro", choices=sorted(MACROS), default="sylis")
    macro = MACROS[parser.parse_args().macro]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        sys.exit(f"model_bench: signoff's environment is incomplete: {error}")

    try:
        parameters = block_parameters(folder, header, netlist, corner, temp_c, macro)
        path = folder / "model_params.txt"
        path.write_text(model_params.format_parameters(parameters, f"block runs at {corner}"))
        model = model_search(folder, path, temp_c, "trip")
        latency = model_search(folder, path, temp_c, "latency")
        transistors = model_params.read_figures(
            ngspice(folder, "trip", deck(f"{macro['benches']}/trip.sp", header, netlist)), ("trip_mv",))["trip_mv"] * 1e-3
    except (BenchError, model_params.ParameterError, OSError) as error:
        sys.exit(f"model_bench: {error}")

    print(f"dac_step_mv = {parameters['dac_step'] * 1e3:.5f}")
    print(f"dac_step_slope_uv_per_k = {parameters['dac_step_slope'] * 1e6:.4f}")
    print(f"offset_mv = {parameters['offset'] * 1e3:.4f}")
    print(f"input_noise_uv = {parameters['input_noise'] * 1e6:.2f}")
    print(f"compare_delay_ns = {parameters['compare_delay'] * 1e9:.3f}")
    print(f"decision_delay_ns = {parameters['decision_delay'] * 1e9:.3f}")
    print(f"biasok_delay_us = {parameters['biasok_delay'] * 1e6:.3f}")
    print(f"model_latency_ns = {latency * 1e9:.1f}")
    print(f"model_trip_mv = {model * 1e3:.4f}")
    print(f"transistor_trip_mv = {transistors * 1e3:.4f}")
    print(f"trip_error_mv = {(model - transistors) * 1e3:.4f}")


if __name__ == "__main__":
    main()
