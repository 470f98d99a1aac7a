"""Model characterisation from block simulations"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tolfuse import model, netlist

DECKS = Path("benches/model")
VERIFY_DECK = Path("benches/verify_threshold.sp")
TOP_LEVEL = Path("cells/tolfuse.spice")
ARRAY = "tolfuse_array"
BITLINE_NETS = {"bl": "BL4", "blb": "BLB4"}
REFERENCE_NET = "REF"
PARTNER = 200.0

# Latch mismatch draws: one ngspice run a sample, seeds fixed
SAMPLE_SEEDS = tuple(range(1001, 1041))

BOLTZMANN = 1.380649e-23
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
FAILURE = re.compile(r"^\s*error|simulation interrupted due to error|= *failed|timestep too small|not available|no such vector", re.I | re.M)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NOTE = ("Written by tolfuse/characterise.py (make characterise) from block simulations at every corner; do not edit. "
        "Currents in A, voltages in V, capacitances in F, times in s. The noise is an estimate from .noise.")


class CharacteriseError(Exception):
    pass


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def spice_number(text):
    """Value of a SPICE number such as 3.37e-15, 20f or 8.7k."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise CharacteriseError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such data file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise CharacteriseError(f"{path}: no data rows")
    header = [word.lower() for word in lines[0].split()]
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:]]
    except ValueError as error:
        raise CharacteriseError(f"{path}: unreadable number ({error})") from None
    if any(len(row) != len(header) for row in rows):
        raise CharacteriseError(f"{path}: a row does not have {len(header)} columns")
    rows = np.array(rows)
    if not np.all(np.isfinite(rows)):
        raise CharacteriseError(f"{path}: a value is not finite")
    table = {}
    for name in names:
        if name.lower() not in header:
            raise CharacteriseError(f"{path}: no column {name}")
        table[name] = rows[:, header.index(name.lower())]
    return table


def printed(log, name, where="log"):
    """Last value that ngspice printed as 'name = number'."""
    found = re.findall(rf"^\s*(?:const\.)?{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
    if not found:
        raise CharacteriseError(f"{where}: {name} was not printed")
    try:
        value = float(found[-1])
    except ValueError:
        raise CharacteriseError(f"{where}: {name} = {found[-1]}") from None
    if not math.isfinite(value):
        raise CharacteriseError(f"{where}: {name} = {value}")
    return value


def check_log(log, where):
    if match := FAILURE.search(log):
        line = log[log.rfind("\n", 0, match.start()) + 1:log.find("\n", match.end())]
        raise CharacteriseError(f"{where}: ngspice reports '{line.strip()}'")


def included(path, seen=None):
    """Text of a netlist with its .include files in place."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise CharacteriseError(f"{path}: includes itself")
    seen.add(path.resolve())
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if match:
            lines.append(included(path.parent / match.group(1), seen))
        else:
            lines.append(line)
    return "\n".join(lines)


def wire_capacitance(text, cell, net, where):
    """Sum of the capacitors of a subcircuit that touch a net, whatever the other end."""
    try:
        found = netlist.subcircuits(text, where)
    except netlist.NetlistError as error:
        raise CharacteriseError(str(error)) from None
    if cell.lower() not in found:
        raise CharacteriseError(f"{where}: no subcircuit {cell}")
    total, count = 0.0, 0
    for _, words in found[cell.lower()][1]:
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise CharacteriseError(f"{where}: capacitor {words[0]} has no value")
        if net.lower() in (words[1].lower(), words[2].lower()):
            total += spice_number(words[3])
            count += 1
    if count == 0:
        raise CharacteriseError(f"{where}: no capacitor on {net} in {cell}")
    return total


def mismatch_header(text, seed):
    """The corner header with the kit's mismatch switched on and another seed."""
    text, switched = re.subn(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?m)^(\.option.*\bseed=)\d+", rf"\g<1>{seed}", text)
    if switched != 1 or seeded != 1:
        raise CharacteriseError("the corner header has no single MC_MM_SWITCH=0 line and seed option")
    return text


class Simulator:
    """ngspice runs of the block decks at one corner, one folder a run."""

    def __init__(self, folder, header, cells):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.cells = Path(cells).resolve()
        for path in (self.header, self.cells):
            if not path.is_file():
                raise CharacteriseError(f"{path}: no such file")

    def run(self, name, deck, parameters=None, header=None):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        deck = Path(deck).resolve()
        if not deck.is_file():
            raise CharacteriseError(f"{deck}: no such deck")
        lines = [f"* tolfuse model run {name}", f'.include "{header or self.header}"', f'.include "{self.cells}"',
                 f'.include "{deck}"']
        lines += [f".param {key}={value}" for key, value in (parameters or {}).items()]
        (folder / "run.sp").write_text("\n".join(lines + [".end", ""]))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "run.log").write_text(log)
        if done.returncode != 0:
            raise CharacteriseError(f"{folder}: ngspice exited {done.returncode}")
        check_log(log, folder / "run.log")
        return folder, log


def load_block(simulator):
    progress("load current against drain voltage")
    folder, _ = simulator.run("load", DECKS / "load.sp")
    names = ["v-sweep", "i(vstrong_bl)", "i(vstrong_blb)", "i(vweak_bl)", "i(vweak_blb)"]
    table = read_table(folder / "load.dat", names)
    load = {"strong_bl": -table["i(vstrong_bl)"], "strong_blb": -table["i(vstrong_blb)"],
            "weak_bl": -table["i(vweak_bl)"], "weak_blb": -table["i(vweak_blb)"]}
    return table["v-sweep"], load


def sweep_grid(scale, outer, where):
    """Inner and outer grids of a nested DC sweep, whose rows run the inner sweep for each outer value."""
    inner = int(np.argmax(np.diff(scale) < 0)) + 1 if np.any(np.diff(scale) < 0) else len(scale)
    if inner < 2 or len(scale) % inner:
        raise CharacteriseError(f"{where}: {len(scale)} rows are not whole inner sweeps of {inner}")
    grid = scale[:inner]
    blocks = len(scale) // inner
    if not np.allclose(scale.reshape(blocks, inner), grid, atol=1e-9):
        raise CharacteriseError(f"{where}: the inner sweeps differ")
    return grid, outer[::inner], blocks


def bitline_block(simulator, netlist_text):
    progress("read NMOS of the extracted array and bitline capacitance")
    folder, log = simulator.run("bitline", DECKS / "bitline.sp")
    where = folder / "bitline_nmos.dat"
    table = read_table(where, ["v-sweep", "v(sl2)", "i(vbl)", "i(vblb)"])
    drain, source, blocks = sweep_grid(table["v-sweep"], table["v(sl2)"], where)
    nmos = {"drain": drain, "source": source,
            "bl": table["i(vbl)"].reshape(blocks, len(drain)), "blb": table["i(vblb)"].reshape(blocks, len(drain))}

    # Wire from the extraction, devices from the AC run with the switches open,
    # hold capacitor from the step when the input switch closes.
    capacitance = {}
    for side, net in BITLINE_NETS.items():
        wire = wire_capacitance(netlist_text, ARRAY, net, "array netlist")
        opened = printed(log, f"c_open_{side}", folder)
        closed = printed(log, f"c_closed_{side}", folder)
        if not wire < opened < closed:
            raise CharacteriseError(f"{folder}: {net} needs wire {wire:.4g} < open {opened:.4g} < closed {closed:.4g} F")
        capacitance[side] = {"wire": wire, "devices": opened - wire, "hold": closed - opened}
    return nmos, capacitance


def reference_block(simulator, voltage):
    progress("reference legs, their loads and REF capacitance")
    folder, log = simulator.run("reference", DECKS / "reference.sp")
    legs = read_table(folder / "reference_legs.dat", ["v-sweep", "i(vref_drive)"])
    loaded = read_table(folder / "reference_loaded.dat", ["v-sweep", "i(vref_drive)"])
    for table in (legs, loaded):
        if table["v-sweep"].shape != voltage.shape or not np.allclose(table["v-sweep"], voltage, atol=1e-9):
            raise CharacteriseError(f"{folder}: REF sweep differs from the load sweep")
    leg_current = -legs["i(vref_drive)"]
    reference = {"load": leg_current + loaded["i(vref_drive)"], "legs": leg_current}

    # REF wire is the top level's estimate; the reference and the eight INN inputs come from the AC run.
    wire = wire_capacitance(TOP_LEVEL.read_text(), "tolfuse", REFERENCE_NET, TOP_LEVEL)
    opened = -printed(log, "c_open", folder)
    closed = -printed(log, "c_closed", folder)
    if not 0 < opened < closed:
        raise CharacteriseError(f"{folder}: REF needs 0 < open {opened:.4g} < closed {closed:.4g} F")
    return reference, {"wire": wire, "devices": opened, "hold": closed - opened}


def timing_block(simulator):
    progress("read timer")
    folder, log = simulator.run("timing", DECKS / "timing.sp")
    values = {}
    for mode in model.MODES:
        values[f"t_dev_{mode}"] = printed(log, f"t_dev_{mode}", folder)
        values[f"t_gap_{mode}"] = printed(log, f"t_gap_{mode}", folder)
        if not 1e-9 < values[f"t_dev_{mode}"] < 100e-9 or not 0 < values[f"t_gap_{mode}"] < 20e-9:
            raise CharacteriseError(f"{folder}: {mode} development {values[f't_dev_{mode}']:.3g} s or gap out of range")
    return ({mode: values[f"t_dev_{mode}"] for mode in model.MODES},
            {mode: values[f"t_gap_{mode}"] for mode in model.MODES})


def latch_inputs(corner, mode):
    """Common level, source resistance and line capacitance of the held inputs at the mode's threshold."""
    if mode == "verify":
        r_link = corner.threshold("verify", offset=0.0)
        level = (corner.bitline(r_link, "verify", "bl") + corner.reference()) / 2
    else:
        r_link = PARTNER
        level = (corner.bitline(PARTNER, "normal", "bl") + corner.bitline(PARTNER, "normal", "blb")) / 2
    current = float(corner.cell_current(np.array([level]), r_link, "bl")[0])
    if current <= 0:
        raise CharacteriseError(f"{corner.name}: no cell current at {level:.3f} V")
    return level, level / current


def latch_block(simulator, name, corner, mode, t_dev, t_gap, line, header=None):
    level, resistance = latch_inputs(corner, mode)
    parameters = {"verify": int(mode == "verify"), "vcm": f"{level:.6g}", "t_dev": f"{t_dev[mode]:.6g}",
                  "t_gap": f"{t_gap[mode]:.6g}", "r_source": f"{resistance:.6g}", "c_line": f"{line:.6g}"}
    folder, log = simulator.run(name, DECKS / "latch.sp", parameters, header)
    return printed(log, "offset_v", folder)


def characterise(simulator, corner_name, temperature, samples=0, noise=False):
    """Model parameters of one corner from its block simulations."""
    netlist_text = included(simulator.cells)
    voltage, load = load_block(simulator)
    nmos, capacitance = bitline_block(simulator, netlist_text)
    reference, capacitance["ref"] = reference_block(simulator, voltage)
    t_dev, t_gap = timing_block(simulator)
    parameters = {"corner": corner_name, "temp": temperature, "voltage": voltage, "load": load, "read_nmos": nmos,
                  "reference": reference, "capacitance": capacitance, "t_dev": t_dev, "t_gap": t_gap,
                  "offset": {mode: 0.0 for mode in model.MODES}}

    # nominal latch offset at each mode's own input levels
    draft = model.Corner(parameters, corner_name)
    line = capacitance["bl"]["wire"] + capacitance["bl"]["devices"]
    progress("latch offset, nominal devices")
    parameters["offset"] = {mode: latch_block(simulator, f"latch_{mode}", draft, mode, t_dev, t_gap, line)
                            for mode in model.MODES}

    # latch mismatch, one run a seed
    if samples:
        progress(f"latch offset, {samples} mismatch samples")
        base = simulator.header.read_text()
        drawn = {mode: [] for mode in model.MODES}
        for seed in SAMPLE_SEEDS[:samples]:
            header = simulator.folder / f"header_seed{seed}.spice"
            header.write_text(mismatch_header(base, seed))
            for mode in model.MODES:
                drawn[mode].append(latch_block(simulator, f"latch_{mode}_seed{seed}", draft, mode, t_dev, t_gap, line, header))
        parameters["offset_samples"] = {"seeds": list(SAMPLE_SEEDS[:samples]), **drawn}
        parameters["offset_sigma"] = {mode: float(np.std(drawn[mode], ddof=1)) for mode in model.MODES}

    # held-input noise, an estimate
    if noise:
        corner = model.Corner({key: item for key, item in parameters.items() if key != "offset_sigma"}, corner_name)
        kelvin = temperature + 273.15
        held = capacitance["bl"]["hold"]
        parameters["noise"], parameters["noise_simulated"] = {}, {}
        for mode in model.MODES:
            progress(f"held-input noise, {mode} read")
            r_link = corner.threshold(mode)
            folder, log = simulator.run(f"noise_{mode}", DECKS / "noise.sp",
                                        {"verify": int(mode == "verify"), "r_link": f"{r_link:.6g}", "r_partner": PARTNER})
            simulated = printed(log, "noise_v", folder)

            # The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so .noise
            # reads the closed input switches low. Each switch's own noise is added back
            # as kT/C of its hold capacitor.
            parameters["noise_simulated"][mode] = simulated
            parameters["noise"][mode] = math.sqrt(simulated ** 2 + 2 * BOLTZMANN * kelvin / held)
    return parameters


def verify_search(simulator):
    """Verify threshold of row 2, column 4, DIN 1, rest of the row intact, bisected on the whole macro (ohm)."""
    progress("verify threshold on the whole macro")
    folder, log = simulator.run("macro", VERIFY_DECK, {"verify_cases": 1})
    return 1e3 * printed(log, "r_din1_intact_kohm", folder)


def plain(value):
    """JSON-ready copy with floats to six digits."""
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [plain(item) for item in value]
    if isinstance(value, (float, np.floating)):
        return float(f"{float(value):.6g}")
    if isinstance(value, np.integer):
        return int(value)
    return value


def dumps(value):
    """JSON text with every list of numbers on one line."""
    text = json.dumps(plain(value), indent=1)
    return re.sub(r"\[\s+([^\[\]{}]*?)\s+\]", lambda match: "[" + " ".join(match.group(1).split()) + "]", text) + "\n"


def environment():
    names = {"folder": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "cells": "SIGNOFF_NETLIST", "corner": "SIGNOFF_CORNER",
             "temp": "SIGNOFF_TEMP"}
    if missing := [variable for variable in names.values() if not os.environ.get(variable)]:
        raise CharacteriseError(f"run by signoff: {', '.join(missing)} not set")
    values = {key: os.environ[variable] for key, variable in names.items()}
    values["temp"] = float(values["temp"])
    return values


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def bench(args):
    """The model bench: block simulations, the model's verify threshold and the macro's, compared."""
    place = environment()
    simulator = Simulator(Path(place["folder"]) / "runs", place["header"], place["cells"])
    parameters = characterise(simulator, place["corner"], place["temp"])
    (Path(place["folder"]) / "model_corner.json").write_text(dumps(parameters))
    corner = model.Corner(parameters, place["corner"])
    r_model = corner.threshold("verify")
    r_transistors = verify_search(simulator)
    capacitance = parameters["capacitance"]
    v_bl = corner.bitline(r_model, "verify", "bl")
    report({
        "error_pct": 100 * abs(r_model - r_transistors) / r_transistors,
        "r_model_kohm": r_model / 1e3,
        "r_transistor_kohm": r_transistors / 1e3,
        "r_normal_model_kohm": corner.threshold("normal") / 1e3,
        "c_bl_ff": sum(capacitance["bl"].values()) * 1e15,
        "c_bl_wire_ff": capacitance["bl"]["wire"] * 1e15,
        "c_bl_hold_ff": capacitance["bl"]["hold"] * 1e15,
        "c_ref_ff": sum(capacitance["ref"].values()) * 1e15,
        "t_dev_ns": parameters["t_dev"]["verify"] * 1e9,
        "offset_mv": parameters["offset"]["verify"] * 1e3,
        "v_bl_mv": v_bl * 1e3,
        "i_weak_ua": float(np.interp(v_bl, corner.voltage, corner.load["weak_bl"])) * 1e6,
    })
    return 0


def corner_run(args):
    """One corner of make characterise: block simulations, latch mismatch and held-input noise."""
    place = environment()
    simulator = Simulator(Path(place["folder"]) / "runs", place["header"], place["cells"])
    parameters = characterise(simulator, place["corner"], place["temp"], samples=args.samples, noise=True)
    (Path(place["folder"]) / "model_corner.json").write_text(dumps(parameters))
    corner = model.Corner(parameters, place["corner"])
    report({
        "r_verify_kohm": corner.threshold("verify") / 1e3,
        "r_normal_kohm": corner.threshold("normal") / 1e3,
        "offset_sigma_verify_mv": parameters["offset_sigma"]["verify"] * 1e3,
        "offset_sigma_normal_mv": parameters["offset_sigma"]["normal"] * 1e3,
        "noise_verify_uv": parameters["noise"]["verify"] * 1e6,
        "noise_normal_uv": parameters["noise"]["normal"] * 1e6,
    })
    return 0


def collect(args):
    """Gather the corners of a characterise run into the parameter file."""
    found = {}
    for path in sorted(Path(args.folder).rglob("model_corner.json")):
        try:
            parameters = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise CharacteriseError(f"{path}: garbled ({error})") from None
        name = parameters.get("corner") if isinstance(parameters, dict) else None
        if name in found:
            raise CharacteriseError(f"{path}: a second run of corner {name}")
        model.Corner(parameters, f"{path}")
        if "offset_sigma" not in parameters:
            raise CharacteriseError(f"{path}: no mismatch samples; it is not a characterise run")
        found[name] = parameters
    if missing := [corner for corner in model.CORNERS if corner not in found]:
        raise CharacteriseError(f"{args.folder}: no characterise run of {', '.join(missing)}")
    if extra := sorted(set(found) - set(model.CORNERS)):
        raise CharacteriseError(f"{args.folder}: runs of unknown corners {', '.join(map(str, extra))}")
    output = {"note": NOTE, "corners": {corner: found[corner] for corner in model.CORNERS}}
    Path(args.output).write_text(dumps(output))
    model.load_parameters(args.output)
    progress(f"wrote {args.output} for {', '.join(model.CORNERS)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the read model's blocks")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="the model bench at the corner signoff sets")
    corner = commands.add_parser("corner", help="one corner of make characterise, with mismatch and noise")
    corner.add_argument("--samples", type=int, default=len(SAMPLE_SEEDS))
    gather = commands.add_parser("collect", help="write the parameter file from a characterise run")
    gather.add_argument("folder")
    gather.add_argument("--output", default=str(model.PARAMETER_FILE))
    args = parser.parse_args(argv)
    if args.command == "corner" and not 2 <= args.samples <= len(SAMPLE_SEEDS):
        parser.error(f"--samples must be 2 to {len(SAMPLE_SEEDS)}")
    try:
        return {"bench": bench, "corner": corner_run, "collect": collect}[args.command](args)
    except (CharacteriseError, model.ModelError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
