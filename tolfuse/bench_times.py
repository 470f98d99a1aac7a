"""Bench run times of a sign-off run"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ELAPSED = re.compile(r"(?m)^Total elapsed time \(seconds\) = +([0-9.eE+-]+)")


class TimesError(Exception):
    pass


def seconds(log):
    """The run time that ngspice reports at the end of one run's log."""
    log = Path(log)
    found = ELAPSED.findall(log.read_text(errors="replace"))
    if not found:
        raise TimesError(f"{log}: no 'Total elapsed time' line, so the run did not finish")
    return float(found[-1])


def collect(folder):
    """{bench: {run folder below the bench: seconds}} of every run.log under folder."""
    folder = Path(folder)
    logs = sorted(folder.rglob("run.log"))
    if not logs:
        raise TimesError(f"{folder}: no run.log below it")
    times = defaultdict(dict)
    for log in logs:
        parts = log.relative_to(folder).parts
        if "spec" not in parts[:-1]:
            continue
        where = parts[parts.index("spec") + 1:-1]
        if len(where) < 2:
            raise TimesError(f"{log}: not in a BENCH/CORNER folder")
        prefix = "/".join(parts[:parts.index("spec")])
        times[where[0]]["/".join(filter(None, [prefix, *where[1:]]))] = seconds(log)
    return dict(times)


def table(times):
    lines = ["| Bench | Runs | CPU-minutes | Longest run, minutes |", "|---|---|---|---|"]
    total = 0.0
    for bench in sorted(times, key=lambda name: -sum(times[name].values())):
        runs = times[bench]
        minutes = sum(runs.values()) / 60
        total += minutes
        lines.append(f"| {bench} | {len(runs)} | {minutes:.1f} | {max(runs.values()) / 60:.2f} |")
    lines.append(f"| all | {sum(len(runs) for runs in times.values())} | {total:.1f} | |")
    return "\n".join(lines), total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sum the ngspice run times of a sign-off run, bench by bench.")
    parser.add_argument("folder", nargs="?", default="build/signoff/tolfuse")
    args = parser.parse_args(argv)
    try:
        text, total = table(collect(args.folder))
    except (TimesError, OSError) as error:
        print(f"bench_times: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
