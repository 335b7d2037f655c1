#!/usr/bin/env python3
import math
import re

import noise_post

NAMES = ("dac_step", "dac_step_slope", "temp_ref", "offset", "input_noise",
         "compare_delay", "decision_delay", "biasok_delay")
FULL_CODE = 7
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class ParameterError(Exception):
    pass


def read_figures(text, names):
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ParameterError(f"unreadable figure: {line.strip()}")
            if not math.isfinite(value):
                raise ParameterError(f"figure is not finite: {line.strip()}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ParameterError(f"{', '.join(missing)} missing from the run log")
    return found


def dac_step(tap_v, code=FULL_CODE):
    """tap_v is SENSE_P minus the threshold tap at the code."""
    step = tap_v / code
    if not step > 0:
        raise ParameterError(f"threshold tap is not below SENSE_P: {tap_v} V")
    return step


def step_slope(step_a, temp_a, step_b, temp_b):
    if temp_a == temp_b:
        raise ParameterError("the two DAC runs are at the same temperature")
    return (step_b - step_a) / (temp_b - temp_a)


def biasok_delay(pd_fall, biasok_rise):
    delay = biasok_rise - pd_fall
    if not delay > 0:
        raise ParameterError(f"BIASOK rose at {biasok_rise} s, before PD fell at {pd_fall} s")
    return delay


def compare_window(phase_fall, compare_on, lclk_rise, latch_clock):
    """Compare switches closed after PHASE falls, and latch clock after LCLK rises."""
    compare_delay = compare_on - phase_fall
    decision_delay = latch_clock - lclk_rise
    if not 0 < compare_delay < lclk_rise - phase_fall:
        raise ParameterError(f"compare switches close {compare_delay} s after PHASE falls, "
                             f"outside the {lclk_rise - phase_fall} s before LCLK rises")
    if not 0 < decision_delay < compare_delay:
        raise ParameterError(f"latch clock {decision_delay} s after LCLK")
    return compare_delay, decision_delay


def offset(offset_mv):
    return offset_mv * 1e-3


def input_noise(sampled_uv, density_nv, capacitance, temp_c):
    ktc = noise_post.ktc_uv(capacitance, temp_c)
    compare = noise_post.compare_uv(density_nv)
    return noise_post.total_uv(sampled_uv, ktc, compare) * 1e-6


def format_parameters(parameters, note=""):
    missing = [name for name in NAMES if name not in parameters]
    extra = [name for name in parameters if name not in NAMES]
    if missing or extra:
        raise ParameterError(f"parameters missing {missing} or unknown {extra}")
    lines = [f"# {note}"] if note else []
    for name in NAMES:
        value = float(parameters[name])
        if not math.isfinite(value):
            raise ParameterError(f"{name} is not finite")
        lines.append(f"{name} {value:.9e}")
    return "\n".join(lines) + "\n"


def parse_parameters(text):
    parameters = {}
    for number, line in enumerate(text.split("\n"), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 2 or words[0] not in NAMES or words[0] in parameters:
            raise ParameterError(f"line {number} is not a known 'name value': {line}")
        try:
            parameters[words[0]] = float(words[1])
        except ValueError:
            raise ParameterError(f"line {number} has no number: {line}")
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ParameterError(f"parameters missing: {', '.join(missing)}")
    return parameters
