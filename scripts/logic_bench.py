#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = "rtl/sylis_seq.sv"
MODEL = "model/sylis_model.sv"
PARAMETERS = "tests/cases/logic_params.txt"

RESET_BENCH = {
    "label": "reset",
    "top": "sylis_seq_reset_tb",
    "sources": ["benches/logic/sylis_seq_reset_tb.sv", SEQUENCER],
    "plusargs": [],
}
MODEL_BENCH = {
    "label": "logic",
    "top": "sylis_logic_tb",
    "sources": ["benches/logic/sylis_logic_tb.sv", "benches/logic/sylis_seq_checker.sv", MODEL, SEQUENCER],
    "plusargs": [f"+sylis_params={PARAMETERS}"],
}

COUNTS = ("checks", "failures", "unknown_outputs")
PAIR = re.compile(r"(\w+)=(\S+)")
SHOWN = 40


class BenchError(Exception):
    pass


def read_result(text):
    """The counts of the one RESULT line a bench prints as it finishes."""
    results = [line for line in text.splitlines() if line.startswith("RESULT")]
    if not results:
        raise BenchError("no RESULT line, so the bench did not finish")
    if len(results) > 1:
        raise BenchError(f"{len(results)} RESULT lines")
    fields = results[0].split()[1:]
    counts = {}
    for field in fields:
        found = PAIR.fullmatch(field)
        if not found:
            raise BenchError(f"unreadable field {field!r} in {results[0]!r}")
        name, value = found.groups()
        if name in counts:
            raise BenchError(f"{name} given twice in {results[0]!r}")
        if not value.isdigit():
            raise BenchError(f"{name} is not a count: {value!r}")
        counts[name] = int(value)
    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise BenchError(f"{', '.join(missing)} missing from {results[0]!r}")
    if counts["checks"] == 0:
        raise BenchError("the bench made no checks")
    if counts["failures"] + counts["unknown_outputs"] > counts["checks"]:
        raise BenchError(f"more failures than checks in {results[0]!r}")
    return counts


def simulator_errors(text):
    return [line for line in text.splitlines() if line.startswith(("ERROR", "FATAL"))]


def simulate(bench, folder):
    image = folder / f"{bench['label']}.vvp"
    log = folder / f"{bench['label']}.log"
    compile_command = ["iverilog", "-g2012", "-Wall", "-s", bench["top"], "-o", str(image), *bench["sources"]]
    run_command = ["vvp", "-n", str(image), *bench["plusargs"]]

    compiled = subprocess.run(compile_command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(" ".join(compile_command) + "\n" + compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{bench['label']} bench failed to compile:\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run(run_command, cwd=ROOT, capture_output=True, text=True)
    with log.open("a") as stream:
        stream.write(" ".join(run_command) + "\n" + ran.stdout + ran.stderr)
    output = ran.stdout + ran.stderr
    errors = simulator_errors(output)
    if ran.returncode != 0 or errors:
        detail = "\n".join(errors) or output[-2000:]
        raise BenchError(f"{bench['label']} bench simulation failed (exit {ran.returncode}):\n{detail}")
    return output


def report(label, output, counts):
    problems = [line for line in output.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in problems[:SHOWN]:
        print(f"{label}: {line}")
    if len(problems) > SHOWN:
        print(f"{label}: {len(problems) - SHOWN} more in {label}.log")
    print(f"{label} bench: {counts['checks']} checks, {counts['failures']} failed, "
          f"{counts['unknown_outputs']} unknown outputs")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    totals = {}
    try:
        for bench in (RESET_BENCH, MODEL_BENCH):
            output = simulate(bench, folder)
            counts = read_result(output)
            report(bench["label"], output, counts)
            totals[bench["label"]] = counts
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    failures = sum(counts["failures"] for counts in totals.values())
    unknown = sum(counts["unknown_outputs"] for counts in totals.values())
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
