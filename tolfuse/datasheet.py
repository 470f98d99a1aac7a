"""Datasheet tables and curves"""

import argparse
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

from tolfuse import margins, model

CORNERS = ["tt", "ss", "ff", "slown_cold", "slowp_cold"]
MARGIN_SETTINGS = ["00", "01", "10", "11"]
LIMITS = ["signoff/tolfuse.limits.toml", "signoff/tolfuse.toml"]

EXTRACTED = "extracted array, other blocks schematic"
SOURCE = {
    "model_agreement": "model against the extracted array",
    "margin_01": "extracted array against the formula from block simulations",
    "margin_10": "extracted array against the formula from block simulations",
    "margin_11": "extracted array against the formula from block simulations",
    "sequencer_bench": "RTL, Icarus",
    "sequencer_reset": "RTL and synthesised netlist, Icarus",
    "sequencer_routing": "routed sequencer, OpenROAD",
    "sequencer_setup_slow": "routed sequencer, OpenROAD",
    "sequencer_hold_slow": "routed sequencer, OpenROAD",
    "sequencer_setup_fast": "routed sequencer, OpenROAD",
    "sequencer_hold_fast": "routed sequencer, OpenROAD",
    "reader_bench": "RTL, Icarus",
    "reader_reset": "RTL and synthesised netlist, Icarus",
    "reader_routing": "routed reader, OpenROAD",
    "reader_setup_slow": "routed reader, OpenROAD",
    "reader_hold_slow": "routed reader, OpenROAD",
    "reader_setup_fast": "routed reader, OpenROAD",
    "reader_hold_fast": "routed reader, OpenROAD",
}


# rows that run once, with no analog corner
ONE_RUN = {
    "sequencer_bench": "one run",
    "sequencer_reset": "one run",
    "sequencer_routing": "one run",
    "sequencer_setup_slow": "ss, 100 C, 1.60 V Liberty",
    "sequencer_hold_slow": "ss, 100 C, 1.60 V Liberty",
    "sequencer_setup_fast": "ff, -40 C, 1.95 V Liberty",
    "sequencer_hold_fast": "ff, -40 C, 1.95 V Liberty",
    "reader_bench": "one run",
    "reader_reset": "one run",
    "reader_routing": "one run",
    "reader_setup_slow": "ss, 100 C, 1.60 V Liberty",
    "reader_hold_slow": "ss, 100 C, 1.60 V Liberty",
    "reader_setup_fast": "ff, -40 C, 1.95 V Liberty",
    "reader_hold_fast": "ff, -40 C, 1.95 V Liberty",
}


class DatasheetError(Exception):
    pass


def read_values(path):
    """{row: {where: [values]}} of a sign-off values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    values = defaultdict(lambda: defaultdict(list))
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a values.csv (columns row, where, value)")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: value {line['value']!r} is not a number") from None
            if not line["row"] or not line["where"]:
                raise DatasheetError(f"{path}:{number}: no row or no corner")
            values[line["row"]][line["where"]].append(value)
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def corner_of(where):
    """The corner of a 'where' entry such as 'tt', 'tt temp=125.0' or 'ss sample 3'."""
    return where.split()[0]


def qualifier(where, name):
    match = re.search(rf"\b{name}=(-?[0-9.]+)", where)
    if not match:
        raise DatasheetError(f"'{where}' gives no {name}")
    return float(match.group(1))


def spread(by_where):
    """Least, typical and greatest value of a row over every corner and sample."""
    every = [value for values in by_where.values() for value in values]
    typical = [value for where, values in by_where.items() if corner_of(where) == "tt" for value in values]
    return min(every), (min(typical), max(typical)) if typical else None, max(every)


def rows(root="."):
    found = []
    for name in LIMITS:
        path = Path(root) / name
        with path.open("rb") as handle:
            found += tomllib.load(handle).get("spec", [])
    return found


def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    return f"at most {number(high)}"


def characteristics(values, limits, run):
    lines = [
        ".. Written by tolfuse/datasheet.py (make datasheet); do not edit.",
        "",
        f"Figures of {run}. Minimum and maximum are taken over every corner and mismatch sample at which sign-off "
        "runs the row, and typical is the value at tt where the row runs there.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Parameter",
        "     - Limit",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - Corners",
        "     - Source",
    ]
    for row in limits:
        name = row["name"]
        if row.get("stretch"):
            continue
        unit = row.get("unit", "")
        if name not in values:
            cells = ["no figure in this run", "", "", ""]
        elif name in ONE_RUN:
            low, _, high = spread(values[name])
            cells = [number(low), "", number(high), ONE_RUN[name]]
        else:
            low, typical, high = spread(values[name])
            corners = sorted({corner_of(where) for where in values[name]}, key=lambda corner: CORNERS.index(corner) if corner in CORNERS else 99)
            typical_text = "" if typical is None else number(typical[0]) if typical[0] == typical[1] else f"{number(typical[0])} to {number(typical[1])}"
            cells = [number(low), typical_text, number(high), ", ".join(corners)]
        lines += [f"   * - {row.get('about', name)}", f"     - {limit_text(row)}", f"     - {cells[0]}", f"     - {cells[1]}",
                  f"     - {cells[2]}", f"     - {unit}", f"     - {cells[3]}", f"     - {SOURCE.get(name, EXTRACTED)}"]

    # stretch goal: the verify threshold's spread about its typical value
    if "verify_typical" in values and "threshold_verify" in values:
        typical = min(value for part in values["verify_typical"].values() for value in part)
        low, _, high = spread(values["threshold_verify"])
        deviation = 100 * max(high / typical - 1, 1 - low / typical)
        lines += ["   * - Verify threshold's largest deviation from its typical value (stretch goal)", "     - at most 25",
                  "     - ", "     - ", f"     - {deviation:.1f}", "     - %", "     - tt, ss, ff, slown_cold, slowp_cold",
                  f"     - {EXTRACTED}"]
    return "\n".join(lines) + "\n"


def by_corner(by_where):
    """{corner: (least, greatest)} of a row, in the order of CORNERS."""
    found = defaultdict(list)
    for where, values in by_where.items():
        found[corner_of(where)] += values
    return {corner: (min(found[corner]), max(found[corner])) for corner in CORNERS if corner in found}


def sweep(by_where, name):
    """[(x, least, greatest)] of a row swept over the qualifier name, sorted by x."""
    found = defaultdict(list)
    for where, values in by_where.items():
        found[qualifier(where, name)] += values
    return [(x, min(found[x]), max(found[x])) for x in sorted(found)]


def need(values, row):
    if row not in values:
        raise DatasheetError(f"no figures of row {row}")
    return values[row]


def model_margins(corner_models):
    """{setting: {corner: kohm}}: the model's verify threshold of every margin setting, BL side."""
    return {msel: {corner: corner_models[corner].threshold("verify", msel=msel) / 1e3 for corner in CORNERS}
            for msel in MARGIN_SETTINGS}


def transistor_margins(values, records=None):
    """{setting: {corner: (least, greatest)}} on transistors, both sides.

    Setting 00 is the sign-off run's threshold_verify, and the others come from the
    records of a make margins run, where given.
    """
    found = {"00": by_corner(need(values, "threshold_verify"))}
    for msel in MARGIN_SETTINGS[1:]:
        found[msel] = {}
        for corner in [corner for corner in CORNERS if corner in (records or {})]:
            sides = [records[corner][f"r_{msel}_{side}_kohm"] for side in ("din1", "din0")]
            found[msel][corner] = (min(sides), max(sides))
    return found


def margin_plot(model_thresholds, transistors, path):
    """Every margin setting's threshold over the corners: the model as a line, the transistors as bars."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for index, msel in enumerate(MARGIN_SETTINGS):
        color = f"C{index}"
        axis.plot(range(len(CORNERS)), [model_thresholds[msel][corner] for corner in CORNERS], "o--", color=color,
                  markersize=4, linewidth=1, label=f"MSEL {msel}, model")
        spans = transistors.get(msel, {})
        if spans:
            xs = [CORNERS.index(corner) + 0.08 for corner in spans]
            low = [span[0] for span in spans.values()]
            high = [span[1] for span in spans.values()]
            axis.vlines(xs, low, high, color=color, linewidth=3)
            axis.plot(xs + xs, low + high, "s", color=color, markersize=4, label=f"MSEL {msel}, transistors")
    axis.set_xticks(range(len(CORNERS)), CORNERS, fontsize=8, rotation=20)
    axis.set_xlim(-0.6, len(CORNERS) - 0.4)
    axis.set_ylim(0, 25)
    axis.grid(alpha=0.3)
    axis.set_ylabel("verify threshold (kohm)")
    axis.legend(fontsize=6, ncol=2, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return Path(path)


def plots(values, temperature, supply, folder):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    size = (6.4, 3.4)

    def bars(axis, rows, offset=0.0, label=None, color=None):
        spans = by_corner(rows)
        xs = [CORNERS.index(corner) + offset for corner in spans]
        low = [spans[corner][0] for corner in spans]
        high = [spans[corner][1] for corner in spans]
        axis.vlines(xs, low, high, color=color, linewidth=4, label=label)
        axis.plot(xs, low, "_", color=color, markersize=10)
        axis.plot(xs, high, "_", color=color, markersize=10)

    def corners_axis(axis):
        axis.set_xticks(range(len(CORNERS)), CORNERS, fontsize=8, rotation=20)
        axis.set_xlim(-0.6, len(CORNERS) - 0.4)
        axis.grid(alpha=0.3)

    written = []

    def save(figure, name):
        figure.tight_layout()
        written.append(folder / name)
        figure.savefig(written[-1], dpi=90)
        plt.close(figure)

    # verify threshold over the corners and over temperature
    figure, (left, right) = plt.subplots(1, 2, figsize=size, gridspec_kw={"width_ratios": [3, 2]})
    bars(left, need(values, "threshold_verify"), -0.12, "four cases", "C0")
    bars(left, need(values, "threshold_verify_mismatch"), 0.12, "10 mismatch samples", "C1")
    corners_axis(left)
    left.set_ylabel("verify threshold (kohm)")
    points = sweep(need(temperature, "threshold_verify"), "temp")
    right.fill_between([p[0] for p in points], [p[1] for p in points], [p[2] for p in points], alpha=0.4, color="C0")
    right.plot([p[0] for p in points], [(p[1] + p[2]) / 2 for p in points], "o-", color="C0")
    right.set_xlabel("temperature (C), tt process")
    right.grid(alpha=0.3)
    for axis in (left, right):
        axis.axhline(5, color="k", linestyle="--", linewidth=0.8)
        axis.axhline(15, color="k", linestyle="--", linewidth=0.8)
        axis.set_ylim(0, 16)
    left.legend(fontsize=7, loc="lower right")
    save(figure, "plot_verify_threshold.png")

    # normal threshold
    figure, axis = plt.subplots(figsize=size)
    bars(axis, need(values, "threshold_normal"), -0.12, "both sides", "C0")
    bars(axis, need(values, "threshold_normal_mismatch"), 0.12, "10 mismatch samples", "C1")
    corners_axis(axis)
    axis.axhline(2.0, color="k", linestyle="--", linewidth=0.8)
    axis.set_ylim(0, 2.2)
    axis.set_ylabel("normal-read threshold (kohm)")
    axis.legend(fontsize=7)
    save(figure, "plot_normal_threshold.png")

    # link current
    figure, axis = plt.subplots(figsize=size)
    bars(axis, need(values, "read_link_current"), -0.2, "read", "C0")
    bars(axis, need(values, "read_after_program_link_current"), 0.0, "read 2 ns after a program pulse", "C1")
    bars(axis, need(values, "power_up_link_current"), 0.2, "supplies rising and falling", "C2")
    corners_axis(axis)
    axis.axhline(250, color="k", linestyle="--", linewidth=0.8)
    axis.set_ylim(0, 275)
    axis.set_ylabel("peak intact-link current (uA)")
    axis.legend(fontsize=7)
    save(figure, "plot_link_current.png")

    # program current against the program supply
    figure, axis = plt.subplots(figsize=size)
    for row, link, style in (("program_current_min", "200 ohm", "-"), ("program_current_max", "120 ohm", "--")):
        by_where = need(supply, row)
        for index, corner in enumerate(CORNERS):
            points = sweep({where: part for where, part in by_where.items() if corner_of(where) == corner}, "vpgm")
            if points:
                axis.plot([p[0] for p in points], [p[2] for p in points], style, marker="o", color=f"C{index}", label=f"{link}, {corner}")
    axis.axhline(10, color="k", linestyle=":", linewidth=0.8)
    axis.axhline(25, color="k", linestyle=":", linewidth=0.8)
    axis.set_xlabel("program supply (V)")
    axis.set_ylabel("program current (mA)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, "plot_program_current.png")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet tables and curves from sign-off's values.csv")
    parser.add_argument("--values", type=Path, default=Path("build/signoff/tolfuse/spec/values.csv"))
    parser.add_argument("--temperature", type=Path, required=True, help="values.csv of verify_threshold at tt over temperature")
    parser.add_argument("--supply", type=Path, required=True, help="values.csv of program over the program supply")
    parser.add_argument("--run", required=True, help="the run that made --values, as the table names it")
    parser.add_argument("--margins", type=Path, help="--out folder of a make margins run, whose transistor figures join the margin curve")
    parser.add_argument("--output", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    try:
        values = read_values(args.values)
        text = characteristics(values, rows(), args.run)
        written = plots(values, read_values(args.temperature), read_values(args.supply), args.output)
        records = margins.read_records(args.margins, margins.CORNERS) if args.margins else None
        written.append(margin_plot(model_margins(model.load_parameters()), transistor_margins(values, records),
                                   args.output / "plot_margin_threshold.png"))
    except (DatasheetError, margins.MarginError, model.ModelError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (args.output / "characteristics.rst").write_text(text)
    for path in [args.output / "characteristics.rst", *written]:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
