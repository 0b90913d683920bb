"""Wall time of each ngspice run under a signoff run folder, from the times that ngspice prints."""

import re
import statistics
import sys
from pathlib import Path

ELAPSED = re.compile(r"(?m)^Total elapsed time \(seconds\) = ([\d.]+)\s*$")
# a deck run from a control block prints no elapsed time, so it ends with
# `rusage time`, whose analysis time stands in for it
ANALYSIS = re.compile(r"(?m)^Total analysis time \(seconds\) = ([\d.]+)\s*$")


def elapsed(log_text):
    times = [float(value) for value in ELAPSED.findall(log_text) or ANALYSIS.findall(log_text)]
    if not times:
        raise ValueError("ngspice printed no elapsed time and no analysis time")
    return times[-1]


def summary(folder):
    logs = sorted(Path(folder).glob("*/run.log"))
    if not logs:
        raise FileNotFoundError(f"no run.log under {folder}")
    times = []
    for log in logs:
        try:
            times.append(elapsed(log.read_text(errors="replace")))
        except ValueError as error:
            raise ValueError(f"{log}: {error}") from None
    return len(times), statistics.mean(times), max(times), sum(times)


if __name__ == "__main__":
    try:
        count, mean, longest, total = summary(sys.argv[1])
    except (OSError, ValueError, IndexError) as error:
        print(f"run times: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"{sys.argv[1]}: {count} runs, {mean:.2f} s a run on average, {longest:.2f} s the longest, {total:.0f} s in all")
