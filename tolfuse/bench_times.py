"""Bench run times of a sign-off run"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path



class TimesError(Exception):
    pass


def since(log, start, what):
    """Seconds from the file start beside log being written to log's last line."""
    log = Path(log)
    begun = log.with_name(start)
    if not begun.is_file():
        raise TimesError(f"{log}: no {start} beside it")
    elapsed = log.stat().st_mtime - begun.stat().st_mtime
    if elapsed < 0:
        raise TimesError(f"{log}: older than its {what}")
    return elapsed


def seconds(log):
    """Wall time of one ngspice run: from its deck being written to the last line of its log.

    ngspice prints its own elapsed time only for decks without a control section, so
    the file times are used for every run alike. A run is one thread, so on a machine
    with no more runs than cores this is its CPU time.
    """
    return since(log, "run.sp", "deck")


def command_seconds(log):
    """Wall time of one command bench run: from its command line being written to the last line of its output."""
    return since(log, "command.log.cmd", "command")


def collect(folder):
    """{bench: {run folder below the bench: seconds}} of every run.log under folder."""
    folder = Path(folder)
    commands = sorted(folder.rglob("command.log"))
    command_folders = {log.parent for log in commands}
    # decks that a command bench runs inside its own folder count in its command's time
    decks = [log for log in sorted(folder.rglob("run.log")) if not any(parent in command_folders for parent in log.parents)]
    if not decks and not commands:
        raise TimesError(f"{folder}: no run.log or command.log below it")
    times = defaultdict(dict)
    for log, measure in [*((log, seconds) for log in decks), *((log, command_seconds) for log in commands)]:
        parts = log.relative_to(folder).parts
        if "spec" not in parts[:-1]:
            continue
        where = parts[parts.index("spec") + 1:-1]
        if len(where) < 2:
            raise TimesError(f"{log}: not in a BENCH/CORNER folder")
        prefix = "/".join(parts[:parts.index("spec")])
        times[where[0]]["/".join(filter(None, [prefix, *where[1:]]))] = measure(log)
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
    parser = argparse.ArgumentParser(description="Sum the run times of a sign-off run, bench by bench.")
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
