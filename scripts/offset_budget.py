#!/usr/bin/env python3
"""Split a macro's residual offset into the share of each block's mismatch.

The offset bench is run by signoff with its samples; each sample's deck is then rerun with the
kit's mismatch switched off everywhere except in one block. The kit's device subcircuits read
mismatch_factor from the scope they are instanced in, so a .param inside one block's subcircuit
turns its mismatch on alone, and every random draw keeps its place in the sequence.
"""
import argparse
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

GROUPS = {
    "sylis": {
        "preamp": ["sylis_preamp"],
        "stage2": ["sylis_stage2"],
        "latch": ["sylis_latch"],
        "dac": ["sylis_dac"],
        "bias and phase": ["sylis_bias", "sylis_phase"],
    },
    "sylis_gnd": {
        "preamp": ["sylis_gpreamp"],
        "stage2": ["sylis_gstage2"],
        "latch": ["sylis_latch"],
        "dac": ["sylis_gdac"],
        "bias and phase": ["sylis_bias", "sylis_phase"],
    },
}

OFFSET = re.compile(r"^offset_mv = (\S+)$", re.M)


def read_offset(log):
    found = OFFSET.findall(log)
    if len(found) != 1:
        raise ValueError("no single offset_mv line")
    return float(found[0])


def only_mismatch_in(deck, cells, blocks):
    """The deck with the global mismatch off and the cells with it on inside the named blocks."""
    deck, count = re.subn(r"^\.param mismatch_factor=1$", ".param mismatch_factor=0", deck, flags=re.M)
    if count == 0:
        raise ValueError("the deck has no .param mismatch_factor=1 line")
    lines = cells.split("\n")
    out = []
    found = set()
    index = 0
    while index < len(lines):
        line = lines[index]
        out.append(line)
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in blocks:
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                out.append(lines[index])
            out.append(".param mismatch_factor=1")
            found.add(words[1])
        index += 1
    missing = set(blocks) - found
    if missing:
        raise ValueError("no subcircuit " + ", ".join(sorted(missing)) + " in the cells")
    return deck, "\n".join(out)


def rerun(sample, folder, blocks, spiceinit):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(sample, "run.sp")) as handle:
        deck = handle.read()
    with open(os.path.join(sample, "cells.spice")) as handle:
        cells = handle.read()
    deck, cells = only_mismatch_in(deck, cells, blocks)
    deck = deck.replace(sample, folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(cells)
    shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=1800)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise RuntimeError(folder + ": ngspice exited with " + str(result.returncode))
    return read_offset(log)


def spread(values):
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values) if len(values) > 1 else 0.0
    return mean, sigma


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config", choices=sorted(GROUPS))
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--groups", help="comma-separated subset of the groups")
    parser.add_argument("--out", default="build/budget")
    parser.add_argument("--toml", help="another configuration of the same macro, such as a scratch copy")
    args = parser.parse_args()
    if args.samples < 2:
        sys.exit("at least two samples are needed for a sigma")
    groups = GROUPS[args.config]
    if args.groups:
        names = args.groups.split(",")
        unknown = [name for name in names if name not in groups]
        if unknown:
            sys.exit("unknown group: " + ", ".join(unknown))
        groups = {name: groups[name] for name in names}

    base = os.path.abspath(os.path.join(args.out, args.config + "." + args.corner))
    if os.path.exists(base):
        shutil.rmtree(base)
    command = ["signoff", "sim", args.toml or "signoff/" + args.config + ".toml", "offset", "--corner", args.corner]
    nominal = subprocess.run(command + ["--samples", "0", "--out", base + "/nominal"],
                             capture_output=True, text=True)
    sampled = subprocess.run(command + ["--samples", str(args.samples), "--out", base + "/all"],
                             capture_output=True, text=True)
    # a row outside its limit also ends signoff sim with an error, so every run's own log is read
    runs = os.path.join(base, "all/spec/offset")
    samples = [os.path.join(runs, args.corner + "_sample_" + str(k)) for k in range(1, args.samples + 1)]
    try:
        with open(os.path.join(base, "nominal/spec/offset", args.corner, "run.log")) as handle:
            systematic = read_offset(handle.read())
        whole = []
        for sample in samples:
            with open(os.path.join(sample, "run.log")) as handle:
                whole.append(read_offset(handle.read()))
    except (OSError, ValueError) as error:
        sys.exit(f"an offset run gave no figure ({error}):\n" + nominal.stdout + nominal.stderr
                 + sampled.stdout + sampled.stderr)
    spiceinit = os.path.join(base, "all/spice/.spiceinit")

    shares = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for name, blocks in groups.items():
            folder = os.path.join(base, name.replace(" ", "_"))
            futures = [pool.submit(rerun, sample, os.path.join(folder, os.path.basename(sample)), blocks, spiceinit)
                       for sample in samples]
            shares[name] = futures
        shares = {name: [future.result() for future in futures] for name, futures in shares.items()}

    print(f"offset budget of {args.config} at {args.corner}, {args.samples} samples, mV")
    print(f"systematic (no mismatch): {systematic:.4f}")
    mean, sigma = spread(whole)
    print(f"whole chain: mean {mean:.4f} sigma {sigma:.4f} bounds {mean - 3 * sigma:.4f} {mean + 3 * sigma:.4f}")
    total = 0.0
    for name, values in shares.items():
        part_mean, part_sigma = spread(values)
        total += part_sigma ** 2
        print(f"{name} alone: mean {part_mean:.4f} sigma {part_sigma:.4f} shift {part_mean - systematic:+.4f}")
    print(f"root sum of squares of the shares: {math.sqrt(total):.4f}")
    residual = [whole[k] - systematic - sum(values[k] - systematic for values in shares.values())
                for k in range(len(samples))]
    print(f"whole less the sum of the shares, per sample: largest {max(residual, key=abs):+.4f}")


if __name__ == "__main__":
    main()
