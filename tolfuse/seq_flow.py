"""Sequencer and power-up reader stock flow"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STA_SCRIPT = ROOT / "flow" / "sta.tcl"

# each design's top module, flow configuration, constraints and default work folder
DESIGNS = {
    "seq": ("tolfuse_seq", ROOT / "flow" / "config.mk", ROOT / "flow" / "constraint.sdc", "seq_flow"),
    "boot": ("tolfuse_boot", ROOT / "flow" / "boot_config.mk", ROOT / "flow" / "boot_constraint.sdc", "boot_flow"),
}
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CORES = 2

SECTIONS = ("setup", "hold", "annotation", "unloaded", "constraints", "end")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
DRC_TYPE = re.compile(r"^violation type: \S.*$")
DRC_SOURCES = re.compile(r"^\s+srcs:.*$")
DRC_BOX = re.compile(r"^\s+bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\) - \(\s*-?[\d.]+,\s*-?[\d.]+\) on Layer \S+\s*$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.$")
PARTIAL = re.compile(r"^Found (\d+) partially unannotated drivers\.$")


class FlowError(Exception):
    pass


def split_sections(text, name):
    """{section: its lines} of an STA report that marks each section with '== NAME'."""
    sections = {}
    current = None
    for line in text.splitlines():
        marker = re.match(r"^== (\w+)\s*$", line)
        if marker:
            current = marker.group(1)
            if current in sections:
                raise FlowError(f"{name}: section '{current}' appears twice")
            sections[current] = []
        elif current is None:
            if re.search(r"warning|error", line, re.IGNORECASE):
                raise FlowError(f"{name}: loading the design reported '{line.strip()}'")
        else:
            sections[current].append(line)
    missing = [section for section in SECTIONS if section not in sections]
    if missing:
        raise FlowError(f"{name}: no section {', '.join(missing)} (report cut short?)")
    return sections


def worst_slack(lines, name, check):
    """Smallest slack in ns among the paths of one check; every slack line must parse."""
    slacks = []
    for line in lines:
        if "No paths found" in line:
            raise FlowError(f"{name}: {check} has no timed path")
        if re.match(r"^\s*(Error|\[ERROR)", line):
            raise FlowError(f"{name}: {check}: '{line.strip()}'")
        if "slack" not in line:
            continue
        found = SLACK.match(line)
        if not found:
            raise FlowError(f"{name}: {check}: unreadable slack line '{line.strip()}'")
        value = float(found.group(1))
        if (found.group(2) == "MET") != (value >= 0) and value != 0:
            raise FlowError(f"{name}: {check}: slack {value} marked {found.group(2)}")
        slacks.append(value)
    if not slacks:
        raise FlowError(f"{name}: {check} has no slack line")
    return min(slacks)


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def check_annotation(annotation, unloaded, name):
    """Every driver without parasitics must be one that drives no load."""
    text = [line.strip() for line in annotation if line.strip()]
    counts = [UNANNOTATED.match(line) for line in text]
    partials = [PARTIAL.match(line) for line in text]
    if sum(1 for count in counts if count) != 1 or sum(1 for partial in partials if partial) != 1:
        raise FlowError(f"{name}: unreadable parasitic annotation report")
    listed = [line for line, count, partial in zip(text, counts, partials) if not count and not partial]
    expected = next(int(count.group(1)) for count in counts if count)
    if len(listed) != expected:
        raise FlowError(f"{name}: {expected} unannotated drivers reported, {len(listed)} listed")
    if int(next(partial.group(1) for partial in partials if partial)) != 0:
        raise FlowError(f"{name}: some drivers are partly without parasitics")
    # The annotation report escapes brackets in instance names and the pin list does not.
    free = {unescape(line.strip()) for line in unloaded if line.strip()}
    loaded = [pin for pin in listed if unescape(pin) not in free]
    if loaded:
        raise FlowError(f"{name}: no parasitics on loaded drivers {', '.join(loaded)}")


def parse_timing(text, name="timing report"):
    """Worst setup and hold slack in ns from sta.tcl's report; fails on any gap in the report."""
    sections = split_sections(text, name)
    check_annotation(sections["annotation"], sections["unloaded"], name)
    problems = [line.strip() for line in sections["constraints"] if line.strip()]
    if problems:
        raise FlowError(f"{name}: constraint check: {'; '.join(problems)}")
    return {
        "setup": worst_slack(sections["setup"], name, "setup"),
        "hold": worst_slack(sections["hold"], name, "hold"),
    }


def count_drc(text, name="DRC report"):
    """Violations in a detailed router's DRC report; an empty report holds none."""
    count = 0
    expect = "type"
    for line in text.splitlines():
        if not line.strip():
            continue
        if expect == "type" and DRC_TYPE.match(line):
            count += 1
            expect = "sources"
        elif expect == "sources" and DRC_SOURCES.match(line):
            expect = "box"
        elif expect in ("sources", "box") and DRC_BOX.match(line):
            expect = "type"
        else:
            raise FlowError(f"{name}: unreadable line '{line.strip()}'")
    if expect != "type":
        raise FlowError(f"{name}: last violation is cut short")
    return count


def parse_route_log(text, name="route log"):
    """Violations after the router's last iteration and nets that break the antenna rule at the end."""
    counts = ROUTE_COUNT.findall(text)
    antennas = ANTENNA_NETS.findall(text)
    if not counts:
        raise FlowError(f"{name}: no violation count from the detailed router")
    if not antennas:
        raise FlowError(f"{name}: no antenna check")
    return int(counts[-1]), int(antennas[-1])


def check_synthesis(text, name="synthesis check"):
    """Synthesis' own check must report no problem (such as a net with two drivers)."""
    found = re.search(r"Found and reported (\d+) problems\.", text)
    if not found:
        raise FlowError(f"{name}: no problem count")
    if int(found.group(1)) != 0:
        raise FlowError(f"{name}: {found.group(1)} problems")


def parse_make_print(text, variable):
    """Value of a variable from the flow's 'make print-NAME'."""
    for line in text.splitlines():
        if line.startswith(f"{variable}: "):
            return line[len(variable) + 2:].split()
        if line.strip() == f"{variable}:":
            return []
    raise FlowError(f"make print-{variable}: no value")


def need_file(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path


def need_tool(name):
    found = os.environ.get(f"{name.upper()}_EXE") or shutil.which(name)
    if not found:
        raise FlowError(f"{name}: not installed")
    return found


def flow_make(work, config, *targets, log=None):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    command = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={need_file(config)}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", *targets]
    if log is None:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True)
        if result.returncode != 0:
            raise FlowError(f"make {' '.join(targets)} failed: {result.stderr.strip()}")
        return result.stdout
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError("the stock flow failed; its last lines:\n" + "\n".join(tail))
    return None


def time_corner(work, results, corner, libraries, sdc):
    # Load one corner at a time, because two corners in one session can mix their clock latencies.
    if len(libraries) != 1:
        raise FlowError(f"corner {corner}: expected one Liberty file, got {len(libraries)}")
    environment = dict(os.environ, SEQ_LIB=str(need_file(libraries[0])),
                       SEQ_ODB=str(need_file(results / "6_final.odb")),
                       SEQ_SPEF=str(need_file(results / "6_final.spef")), SEQ_SDC=str(need_file(sdc)))
    command = [need_tool("openroad"), "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA_SCRIPT)]
    result = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True)
    report = work / f"sta_{corner}.rpt"
    report.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"timing at {corner} failed (exit {result.returncode}); see {report}")
    return parse_timing(report.read_text(), str(report))


def run(work, design="seq"):
    top, config, sdc, _ = DESIGNS[design]
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    base = Path(PLATFORM, top, "base")
    results = work / "results" / base
    reports = work / "reports" / base
    logs = work / "logs" / base
    need_tool("openroad")
    need_tool("yosys")

    # clear the last run, so that every run starts from the RTL
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # run the flow from RTL to the routed design
    started = time.monotonic()
    print(f"seq_flow: stock flow of {top} on {PLATFORM} in {work}", flush=True)
    flow_make(work, config, "finish", log=work / "flow.log")
    print(f"seq_flow: flow done in {time.monotonic() - started:.0f} s", flush=True)

    # check synthesis and routing
    check_synthesis(need_file(reports / "synth_check.txt").read_text(), "synth_check.txt")
    drc = count_drc(need_file(reports / "5_route_drc.rpt").read_text(), "5_route_drc.rpt")
    routed, antennas = parse_route_log(need_file(logs / "5_2_route.log").read_text(), "5_2_route.log")
    if routed != drc:
        raise FlowError(f"router reports {routed} violations, its DRC report lists {drc}")

    # read the size of the routed design
    metrics = json.loads(need_file(logs / "6_report.json").read_text())
    try:
        cells = int(metrics["finish__design__instance__count"])
        taps = int(metrics["finish__design__instance__count__class:tap_cell"])
        area = float(metrics["finish__design__core__area"])
    except (KeyError, TypeError, ValueError) as error:
        raise FlowError(f"6_report.json: no design size ({error})") from None
    print(f"seq_flow: {cells} cells ({taps} of them taps), core area {area:.0f} um2", flush=True)

    # time the routed design at each Liberty corner
    corners = parse_make_print(flow_make(work, config, "print-CORNERS"), "CORNERS")
    if tuple(corners) != CORNERS:
        raise FlowError(f"the flow's corners are {corners}, not {' '.join(CORNERS)}")
    slacks = {}
    for corner in CORNERS:
        variable = f"{corner.upper()}_LIB_FILES"
        libraries = parse_make_print(flow_make(work, config, f"print-{variable}"), variable)
        slacks[corner] = time_corner(work, results, corner, libraries, sdc)
        print(f"seq_flow: timed at {corner} ({Path(libraries[0]).name})", flush=True)

    figures = {"route_violations": drc + antennas}
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = slacks[corner]["setup"]
        figures[f"hold_slack_{corner}_ns"] = slacks[corner]["hold"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--design", choices=list(DESIGNS), default="seq",
                        help="seq for the sequencer (default), boot for the power-up reader")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder for the flow's results (default $SIGNOFF_DIR, else build/seq_flow or build/boot_flow)")
    arguments = parser.parse_args(argv)
    work = arguments.work or str(ROOT / "build" / DESIGNS[arguments.design][3])
    try:
        figures = run(work, arguments.design)
    except FlowError as error:
        print(f"seq_flow: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
