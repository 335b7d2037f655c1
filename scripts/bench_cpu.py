#!/usr/bin/env python3
import re
import sys
from pathlib import Path

CPU = re.compile(r"^Total analysis time \(seconds\) = ([-+0-9.eE]+)\s*$")


class RunError(Exception):
    pass


def run_seconds(log_text, where):
    values = [float(match.group(1)) for match in map(CPU.match, log_text.split("\n")) if match]
    if not values:
        raise RunError(f"{where}: no analysis time in the log")
    # rusage reports the total so far, so the last line is the whole run
    return max(values)


def deck_seconds(run):
    log = run / "run.log"
    if not log.is_file():
        raise RunError(f"{run}: no run.log")
    return run_seconds(log.read_text(errors="replace"), log)


def command_seconds(run):
    """A command bench's ngspice runs, or None where it runs no ngspice (Icarus, OpenROAD)."""
    logs = [path for path in sorted(run.glob("*.log")) if path.name != "command.log"]
    timed = [path for path in logs if "Total analysis time" in path.read_text(errors="replace")]
    if not timed:
        return None
    return sum(run_seconds(path.read_text(errors="replace"), path) for path in timed)


def collect(spec_folder):
    folder = Path(spec_folder)
    if not folder.is_dir():
        raise RunError(f"{folder} is not a folder")
    table = []
    for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise RunError(f"{bench}: no runs")
        seconds = [command_seconds(run) if (run / "command.log.cmd").is_file() else deck_seconds(run)
                   for run in runs]
        if None in seconds:
            if any(value is not None for value in seconds):
                raise RunError(f"{bench}: some runs have ngspice logs and some have none")
            table.append((bench.name, len(runs), None, None))
        else:
            table.append((bench.name, len(runs), sum(seconds), max(seconds)))
    if not table:
        raise RunError(f"{folder}: no benches")
    return table


def render(table):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Bench", "     - Runs", "     - CPU s, all runs", "     - CPU s, longest run"]
    for name, runs, total, longest in table:
        if total is None:
            lines += [f"   * - {name}", f"     - {runs}", "     - no ngspice run", "     -"]
        else:
            lines += [f"   * - {name}", f"     - {runs}", f"     - {total:.1f}", f"     - {longest:.1f}"]
    total = sum(row[2] for row in table if row[2] is not None)
    lines += ["   * - all", f"     - {sum(row[1] for row in table)}", f"     - {total:.0f}", "     -"]
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bench_cpu.py SPEC_FOLDER")
    try:
        print(render(collect(sys.argv[1])), end="")
    except RunError as error:
        sys.exit(f"bench_cpu: {error}")


if __name__ == "__main__":
    main()
