"""Verify margin thresholds against their formula"""

import argparse
import datetime
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

from tolfuse import characterise, model
from tolfuse.characterise import CharacteriseError

DECK = Path("benches/margin_threshold.sp")
SETTINGS = ("01", "10", "11")
SIDES = {"din1": "bl", "din0": "blb"}
RECORD = "margins.json"
CORNERS = ("ss", "tt", "ff")
LIMIT_PCT = 10.0


class MarginError(Exception):
    pass


def progress(text):
    print(f"margins: {text}", file=sys.stderr, flush=True)


def error_pct(measured, formula):
    """100 |measured - formula| / formula."""
    for value in (measured, formula):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise MarginError(f"a threshold must be a positive number, not {value!r}")
    return 100 * abs(measured - formula) / formula


def worst_error(measured, formula):
    """Larger error of the two sides, each side against its own formula; both tables keyed by din1 and din0."""
    if missing := [side for side in SIDES if side not in measured or side not in formula]:
        raise MarginError(f"no {' or '.join(missing)} side")
    return max(error_pct(measured[side], formula[side]) for side in SIDES)


def predictions(corner):
    """R_D, R_rd, the model's threshold and the formula of every setting on both sides, ohm."""
    found = {}
    for side, line in SIDES.items():
        found[f"r_default_{side}"] = corner.threshold("verify", line)
        found[f"r_read_{side}"] = corner.read_resistance(line)
        for msel in SETTINGS:
            found[f"model_{msel}_{side}"] = corner.threshold("verify", line, msel=msel)
            found[f"formula_{msel}_{side}"] = corner.margin_formula(msel, line)
    return found


def start_values(found):
    """First test value of each search, from the BL side's formula."""
    return {f"start_{msel}": f"{found[f'formula_{msel}_din1']:.6g}" for msel in SETTINGS}


def searched(log, where="log"):
    """The six thresholds that the margin deck printed, ohm."""
    characterise.check_log(log, where)
    return {f"{msel}_{side}": 1e3 * characterise.printed(log, f"r_{msel}_{side}_kohm", where)
            for msel in SETTINGS for side in SIDES}


def figures(found, measured):
    """The bench's figures: thresholds in kohm, errors in percent."""
    result = {}
    for msel in SETTINGS:
        transistors = {side: measured[f"{msel}_{side}"] for side in SIDES}
        formula = {side: found[f"formula_{msel}_{side}"] for side in SIDES}
        result[f"error_{msel}_pct"] = worst_error(transistors, formula)
        for side in SIDES:
            result[f"r_{msel}_{side}_kohm"] = transistors[side] / 1e3
            result[f"formula_{msel}_{side}_kohm"] = formula[side] / 1e3
            result[f"model_{msel}_{side}_kohm"] = found[f"model_{msel}_{side}"] / 1e3
    for side in SIDES:
        result[f"r_default_{side}_kohm"] = found[f"r_default_{side}"] / 1e3
        result[f"r_read_{side}_kohm"] = found[f"r_read_{side}"] / 1e3
    return result


def bench(args):
    """The margins bench: block simulations, the formula of each setting and the macro's six searches."""
    place = characterise.environment()
    folder = Path(place["folder"])
    simulator = characterise.Simulator(folder / "runs", place["header"], place["cells"])
    parameters = characterise.characterise(simulator, place["corner"], place["temp"])
    corner = model.Corner(parameters, place["corner"])
    found = predictions(corner)
    for msel in SETTINGS:
        progress(f"setting {msel}: formula {found[f'formula_{msel}_din1'] / 1e3:.3f} kohm, "
                 f"model {found[f'model_{msel}_din1'] / 1e3:.3f} kohm on the BL side")

    progress("six margin searches on the whole macro")
    run, log = simulator.run("macro", DECK, start_values(found))
    result = figures(found, searched(log, run / "run.log"))
    (folder / RECORD).write_text(json.dumps({"corner": place["corner"], "temp": place["temp"], "figures": result}, indent=1) + "\n")
    characterise.report(result)
    return 0


# generated page

def read_records(folder, corners):
    """{corner: figures} from the margins.json of every corner of a signoff sim run."""
    found = {}
    for path in sorted(Path(folder).rglob(RECORD)):
        try:
            record = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise MarginError(f"{path}: garbled ({error})") from None
        if not isinstance(record, dict) or not isinstance(record.get("figures"), dict):
            raise MarginError(f"{path}: no figures")
        name = record.get("corner")
        if name in found:
            raise MarginError(f"{path}: a second run of corner {name}")
        found[name] = record["figures"]
    if missing := [corner for corner in corners if corner not in found]:
        raise MarginError(f"{folder}: no margins run of {', '.join(missing)}")
    if extra := sorted(str(name) for name in set(found) - set(corners)):
        raise MarginError(f"{folder}: runs of corners not asked for: {', '.join(extra)}")
    for corner in corners:
        for name in expected_names():
            value = found[corner].get(name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise MarginError(f"{folder}: {corner} has no figure {name}")
    return found


def expected_names():
    names = [f"{kind}_{side}_kohm" for kind in ("r_default", "r_read") for side in SIDES]
    for msel in SETTINGS:
        names.append(f"error_{msel}_pct")
        names += [f"{kind}_{msel}_{side}_kohm" for kind in ("r", "formula", "model") for side in SIDES]
    return names


def row_labels(config):
    """{row: label} of the margin rows of a configuration; sign-off's table names a row by its about text."""
    path = Path(config)
    if not path.is_file():
        raise MarginError(f"{path}: no such configuration")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MarginError(f"{path}: garbled ({error})") from None
    labels = {row["name"]: row.get("about", row["name"]) for row in rows if isinstance(row, dict) and "name" in row}
    if missing := [f"margin_{msel}" for msel in SETTINGS if f"margin_{msel}" not in labels]:
        raise MarginError(f"{path}: no row {', '.join(missing)}")
    return {f"margin_{msel}": labels[f"margin_{msel}"] for msel in SETTINGS}


def row_status(table, labels):
    """Sign-off's line of every margin row in a spec/table.md: {row: (worst, unit, where, status)}."""
    lines = {}
    for line in table.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            lines[cells[0]] = (cells[2], cells[3], cells[4], cells[7])
    if missing := [name for name, label in labels.items() if label not in lines]:
        raise MarginError(f"sign-off's table has no row {', '.join(missing)}")
    return {name: lines[label] for name, label in labels.items()}


def pair(figures, kind, msel):
    return f"{figures[f'{kind}_{msel}_din1_kohm']:.2f} / {figures[f'{kind}_{msel}_din0_kohm']:.2f}"


def page(records, status, commit, date):
    corners = list(records)
    lines = [
        ".. Written by tolfuse/margins.py (make margins); do not edit.",
        "",
        f"Figures of ``make margins`` on {date} at commit {commit}, from the ``margins`` bench at "
        f"{', '.join(corners)} without mismatch samples. Each corner's model and formula come from its own block "
        "simulations, and the transistor figures from the six searches of ``benches/margin_threshold.sp`` on the "
        "whole macro with the extracted array. Each pair gives DIN 1 (BL side) / DIN 0 (BLB side) in kohm, and the "
        f"error is the worse side's distance from its own formula, at most {LIMIT_PCT:g} % in rows "
        + ", ".join(f"``margin_{msel}``" for msel in SETTINGS) + ". Each search closes on two decided reads 2 % "
        "apart and gives their geometric mean, so a transistor figure and its error are good to about 1 %.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - MSEL",
        "     - Corner",
        "     - Model",
        "     - Formula",
        "     - Transistors",
        "     - Error (%)",
    ]
    for msel in SETTINGS:
        for corner in corners:
            figures = records[corner]
            lines += [f"   * - {msel}", f"     - {corner}", f"     - {pair(figures, 'model', msel)}",
                      f"     - {pair(figures, 'formula', msel)}", f"     - {pair(figures, 'r', msel)}",
                      f"     - {figures[f'error_{msel}_pct']:.2f}"]
    lines += [
        "",
        "The formula takes R_D, the model's default threshold, and R_rd, the read NMOS at the bitline's held verify "
        "voltage with the link at R_D, both in kohm:",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - R_D",
        "     - R_rd",
    ]
    for corner in corners:
        figures = records[corner]
        lines += [f"   * - {corner}",
                  f"     - {figures['r_default_din1_kohm']:.2f} / {figures['r_default_din0_kohm']:.2f}",
                  f"     - {figures['r_read_din1_kohm']:.2f} / {figures['r_read_din0_kohm']:.2f}"]
    lines += ["", "Sign-off's verdict on the rows over this run's corners:", ""]
    for name in sorted(status):
        worst, unit, where, verdict = status[name]
        lines.append(f"- ``{name}``: {verdict}, worst {worst} {unit} at {where}")
    return "\n".join(lines) + "\n"


def commit():
    """Short commit of the work tree, marked when the tree holds changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{head} with uncommitted changes" if changed else head


def document(args):
    """Write the generated page from a signoff sim run of the margins bench."""
    corners = [corner for corner in args.corners.split(",") if corner]
    if unknown := [corner for corner in corners if corner not in model.CORNERS]:
        raise MarginError(f"unknown corner {', '.join(unknown)}; corners are: {', '.join(model.CORNERS)}")
    records = read_records(args.folder, corners)
    table = Path(args.folder) / "spec" / "table.md"
    if not table.is_file():
        raise MarginError(f"{table}: no such file")
    status = row_status(table.read_text(), row_labels(args.config))
    text = page({corner: records[corner] for corner in corners}, status, commit(), datetime.date.today().isoformat())
    Path(args.output).write_text(text)
    progress(f"wrote {args.output} for {', '.join(corners)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Verify margin thresholds against k (R_D + R_rd) - R_rd")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="the margins bench at the corner signoff sets")
    write = commands.add_parser("document", help="write the generated page from a signoff sim run")
    write.add_argument("folder", help="the --out folder of signoff sim")
    write.add_argument("--corners", default=",".join(CORNERS))
    write.add_argument("--config", default="signoff/tolfuse.toml", help="the configuration of that run")
    write.add_argument("--output", default="doc/margins.rst")
    args = parser.parse_args(argv)
    try:
        return {"bench": bench, "document": document}[args.command](args)
    except (MarginError, CharacteriseError, model.ModelError, OSError) as error:
        print(f"margins: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
