#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

MARK = re.compile(r"^cpu mark (\w+) ([-+0-9.eE]+)\s*$")
CPU = re.compile(r"^Total analysis time \(seconds\) = ([-+0-9.eE]+)\s*$")


class LogError(Exception):
    pass


def read_marks(lines):
    marks = []
    pending = None
    for number, line in enumerate(lines, 1):
        line = line.rstrip("\n")
        found = MARK.match(line)
        if found:
            if pending is not None:
                raise LogError(f"line {number}: mark {found.group(1)} before the CPU time of {pending[0]}")
            pending = (found.group(1), float(found.group(2)))
            continue
        if line.startswith("cpu mark"):
            raise LogError(f"line {number}: unreadable mark: {line}")
        found = CPU.match(line)
        if found and pending is not None:
            marks.append((pending[0], pending[1], float(found.group(1))))
            pending = None
    if pending is not None:
        raise LogError(f"mark {pending[0]} has no CPU time after it")
    return marks


def rates(marks):
    if len(marks) < 2:
        raise LogError(f"need two marks, found {len(marks)}")
    result = []
    for (_, start_us, start_s), (name, end_us, end_s) in zip(marks, marks[1:]):
        span = end_us - start_us
        if span <= 0:
            raise LogError(f"segment {name} does not move forward in time ({start_us} to {end_us} us)")
        if end_s < start_s:
            raise LogError(f"segment {name} has CPU time going back")
        result.append((name, (end_s - start_s) / span))
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("cpu_post: SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        sys.exit(f"cpu_post: no {log}")
    try:
        segments = rates(read_marks(log.read_text(errors="replace").split("\n")))
    except LogError as error:
        sys.exit(f"cpu_post: {log}: {error}")
    for name, rate in segments:
        print(f"cpu_{name}_s_per_us = {rate:.4g}")


if __name__ == "__main__":
    main()
