"""Array netlist with bench links"""

import argparse
import re
import sys
from pathlib import Path

ROWS, COLUMNS = 4, 8
LINK_DEVICE = "sky130_fd_pr__res_generic_po"
SIDES = {"xlinka": "a", "xlinkb": "b"}
DEFAULTS = {"ri": "150", "rb": "50k", "ib": "5m", "tb": "1u"}
INSTANCE = re.compile(r"xr(\d+)c(\d+)$", re.I)
PROGRAM_DEVICE = "sky130_fd_pr__nfet_g5v0d10v5"
SUPPLY = "vss"


class NetlistError(Exception):
    pass


def link_name(row, column, side):
    return f"r{row}c{column}{side}"


def cards(text, path):
    """Yield (line number, words) of each card, with continuations joined and comments dropped."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s\$\s|;", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            joined[-1][1].extend(line[1:].split())
            continue
        joined.append((number, line.split()))
    return joined


def subcircuits(text, path):
    """{name: (ports, [(line number, words)])} of every .subckt in the text."""
    found, inside = {}, None
    for number, words in cards(text, path):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise NetlistError(f"{path}:{number}: .subckt inside .subckt {inside}")
            if len(words) < 3:
                raise NetlistError(f"{path}:{number}: .subckt needs a name and ports")
            inside = words[1].lower()
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            found[inside] = (ports, [])
        elif keyword == ".ends":
            if not inside:
                raise NetlistError(f"{path}:{number}: .ends without .subckt")
            inside = None
        elif keyword.startswith("."):
            continue
        elif inside is None:
            raise NetlistError(f"{path}:{number}: element {words[0]} outside any .subckt")
        else:
            found[inside][1].append((number, words))
    if inside:
        raise NetlistError(f"{path}: .subckt {inside} has no .ends")
    return found


def split_element(words, path, number):
    """(name, nodes, model or None, parameters) of one element card."""
    name = words[0]
    positional = [word for word in words[1:] if "=" not in word]
    parameters = [word for word in words[1:] if "=" in word]
    letter = name[0].lower()
    if letter == "x":
        if len(positional) < 2:
            raise NetlistError(f"{path}:{number}: instance {name} has no nodes")
        return name, positional[:-1], positional[-1], parameters
    if letter == "m":
        if len(positional) != 5:
            raise NetlistError(f"{path}:{number}: MOS {name} needs four nodes and a model")
        return name, positional[:4], positional[4], parameters
    if letter == "d":
        if len(positional) != 3:
            raise NetlistError(f"{path}:{number}: diode {name} needs two nodes and a model")
        return name, positional[:2], positional[2], parameters
    if letter in "rc":
        if len(positional) < 3:
            raise NetlistError(f"{path}:{number}: {name} needs two nodes and a value")
        return name, positional[:2], None, positional[2:] + parameters
    raise NetlistError(f"{path}:{number}: element {name} is of a kind this script does not place")


def flatten(array_text, cell_text, array_path="array", cell_path="cell"):
    """The tolfuse_array netlist, every cell flattened and every link replaced by the bench model."""
    arrays, cells = subcircuits(array_text, array_path), subcircuits(cell_text, cell_path)
    if "tolfuse_array" not in arrays:
        raise NetlistError(f"{array_path}: no .subckt tolfuse_array")
    if "tolfuse_cell" not in cells:
        raise NetlistError(f"{cell_path}: no .subckt tolfuse_cell")
    array_ports, instances = arrays["tolfuse_array"]
    cell_ports, devices = cells["tolfuse_cell"]

    # check the cell's links
    sides = {}
    for number, words in devices:
        name, nodes, model, _ = split_element(words, cell_path, number)
        if model and model.lower() == LINK_DEVICE:
            side = SIDES.get(name.lower())
            if side is None or nodes[0].upper() != "SL":
                raise NetlistError(f"{cell_path}:{number}: cannot place link {name}: links are XLINKA and XLINKB, from SL")
            sides[side] = name
    if sorted(sides) != ["a", "b"]:
        raise NetlistError(f"{cell_path}: tolfuse_cell must hold exactly the links XLINKA and XLINKB")

    # expand each placed cell
    lines, placed = [], set()
    for number, words in instances:
        name, nodes, model, _ = split_element(words, array_path, number)
        if name[0].lower() != "x" or model.lower() != "tolfuse_cell":
            raise NetlistError(f"{array_path}:{number}: {name} is not a tolfuse_cell instance")
        match = INSTANCE.match(name)
        if not match or int(match[1]) >= ROWS or int(match[2]) >= COLUMNS:
            raise NetlistError(f"{array_path}:{number}: cannot place {name}: cells are named XrRcC within {ROWS} x {COLUMNS}")
        row, column = int(match[1]), int(match[2])
        if (row, column) in placed:
            raise NetlistError(f"{array_path}:{number}: cell r{row}c{column} placed twice")
        if len(nodes) != len(cell_ports):
            raise NetlistError(f"{array_path}:{number}: {name} has {len(nodes)} nodes, tolfuse_cell has {len(cell_ports)} ports")
        placed.add((row, column))
        mapping = {port.lower(): node for port, node in zip(cell_ports, nodes)}
        prefix = f"r{row}c{column}"
        lines.append(f"* cell {prefix}")
        for device_number, device in devices:
            device_name, device_nodes, device_model, parameters = split_element(device, cell_path, device_number)
            mapped = [mapping.get(node.lower(), node if node == "0" else f"{prefix}_{node}") for node in device_nodes]
            if device_model and device_model.lower() == LINK_DEVICE:
                link = link_name(row, column, SIDES[device_name.lower()])
                values = " ".join(f"{key}={{{key}_{link}}}" for key in DEFAULTS)
                lines.append(f"xlink_{link} {' '.join(mapped)} link {values}")
            else:
                tail = [device_model] if device_model else []
                lines.append(" ".join([f"{device_name}_{prefix}", *mapped, *tail, *parameters]))
    missing = [f"r{row}c{column}" for row in range(ROWS) for column in range(COLUMNS) if (row, column) not in placed]
    if missing:
        raise NetlistError(f"{array_path}: no cell at {', '.join(missing[:4])}")
    return array_ports, lines


def place_extracted(text, path="extracted", rows=ROWS, columns=COLUMNS):
    """The ports and cards of an extracted tolfuse_array, every link replaced by the bench model.

    Magic names the inner nets after their position, so a link is placed by what it
    connects: its row by the SL it hangs on, its column and side by the gate (PDc or
    PDBc) of the program NMOS on its other end, checked against the read NMOS that
    ties that end to BLc or BLBc under RWLr. Strips with both ends on VSS are the
    dummy ring and are left out.
    """
    found = subcircuits(text, path)
    if "tolfuse_array" not in found:
        raise NetlistError(f"{path}: no .subckt tolfuse_array")
    ports, elements = found["tolfuse_array"]
    upper = {port.lower(): port for port in ports}
    expected = {f"{line}{row}" for line in ("sl", "rwl") for row in range(rows)} | {SUPPLY}
    expected |= {f"{line}{column}" for line in ("pd", "pdb", "bl", "blb") for column in range(columns)}
    if missing := sorted(expected - set(upper)):
        raise NetlistError(f"{path}: tolfuse_array has no port {', '.join(missing[:4])}")

    # find each link end by its program and read devices
    ends, reads, links, kept = {}, {}, [], []
    for number, words in elements:
        name, nodes, model, parameters = split_element(words, path, number)
        kind = (model or "").lower()
        lowered = [node.lower() for node in nodes]
        if kind == LINK_DEVICE:
            if len(nodes) != 2:
                raise NetlistError(f"{path}:{number}: link {name} needs two nodes")
            links.append((number, name, nodes))
            continue
        kept.append((number, words))
        if kind != PROGRAM_DEVICE:
            continue
        drain, gate, source = lowered[:3]
        match = re.fullmatch(r"(pdb?)(\d+)", gate)
        if match:
            side = "a" if match[1] == "pd" else "b"
            for end in {drain, source} - {SUPPLY}:
                place = (int(match[2]), side)
                if ends.setdefault(end, place) != place:
                    raise NetlistError(f"{path}:{number}: net {nodes[0 if end == drain else 2]} is driven by the program devices of two links")
            continue
        match = re.fullmatch(r"rwl(\d+)", gate)
        if match:
            for end, line in ((drain, source), (source, drain)):
                reads.setdefault(end, set()).add((int(match[1]), line))

    # place every link
    placed, cards = {}, []
    for number, name, nodes in links:
        lowered = [node.lower() for node in nodes]
        if lowered == [SUPPLY, SUPPLY]:
            continue
        rows_found = [(index, int(match[1])) for index, node in enumerate(lowered) if (match := re.fullmatch(r"sl(\d+)", node))]
        if len(rows_found) != 1 or rows_found[0][1] >= rows:
            raise NetlistError(f"{path}:{number}: cannot place link {name} between {nodes[0]} and {nodes[1]}: no single SL row at one end")
        index, row = rows_found[0]
        end = lowered[1 - index]
        if end not in ends:
            raise NetlistError(f"{path}:{number}: cannot place link {name}: its end {nodes[1 - index]} reaches no program NMOS gated by PD or PDB")
        column, side = ends[end]
        if column >= columns:
            raise NetlistError(f"{path}:{number}: cannot place link {name}: column {column} lies outside {columns} columns")
        line = f"{'bl' if side == 'a' else 'blb'}{column}"
        if (row, line) not in reads.get(end, set()):
            raise NetlistError(f"{path}:{number}: cannot place link {name} at r{row}c{column}{side}: no read NMOS under RWL{row} joins its end to {line.upper()}")
        link = link_name(row, column, side)
        if link in placed:
            raise NetlistError(f"{path}:{number}: link {name} lands on r{row}c{column}{side}, which link {placed[link]} holds already")
        placed[link] = name
        values = " ".join(f"{key}={{{key}_{link}}}" for key in DEFAULTS)
        cards.append(f"xlink_{link} {upper[f'sl{row}']} {nodes[1 - index]} link {values}")
    missing = [link_name(row, column, side) for row in range(rows) for column in range(columns) for side in "ab"
               if link_name(row, column, side) not in placed]
    if missing:
        raise NetlistError(f"{path}: {len(placed)} links placed, {rows * columns * 2} expected; none at {', '.join(missing[:4])}")

    # keep every other card as extracted, parallel fingers as one device
    lines = merge_fingers(kept, path)
    return ports, sorted(cards) + lines


FINGER_SIZES = ("w", "l")
FINGER_AREAS = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def merge_fingers(kept, path="extracted"):
    """Cards with the fingers of each drawn transistor joined into one device with m.

    The extraction gives every finger of a multi-finger transistor as a device of its
    own. Fingers of one model, width and length that share gate, bulk and the pair of
    drain and source nets are one transistor: they are written as the first finger's
    card with mult and m set to their count, and ad, as, pd and ps averaged over the
    fingers, each finger turned to the first one's drain and source. The kit's mismatch
    term divides by sqrt(l w mult), so a sample keeps the spread of the drawn fingers.
    Every other card is kept as it is.
    """
    groups, order = {}, []
    for number, words in kept:
        name, nodes, model, parameters = split_element(words, path, number)
        if name[0].lower() != "x" or (model or "").lower() != PROGRAM_DEVICE or len(nodes) != 4:
            order.append(" ".join(words))
            continue
        values = {}
        for word in parameters:
            key, _, value = word.partition("=")
            values[key.lower()] = value
        if "m" in values or "mult" in values:
            raise NetlistError(f"{path}:{number}: {name} has a multiplier already; the extraction gives fingers one by one")
        drain, gate, source, bulk = (node.lower() for node in nodes)
        key = (model.lower(), gate, bulk, frozenset((drain, source)), *(values.get(size) for size in FINGER_SIZES))
        if key not in groups:
            groups[key] = (" ".join(words), nodes, model, values, [])
            order.append(key)
        first_drain = groups[key][1][0].lower()
        turned = {FINGER_AREAS[area] if drain != first_drain else area: value
                  for area, value in values.items() if area in FINGER_AREAS}
        groups[key][4].append(turned)
    lines = []
    for entry in order:
        if isinstance(entry, str):
            lines.append(entry)
            continue
        card, nodes, model, values, fingers = groups[entry]
        name, count = card.split()[0], len(fingers)
        if count == 1:
            lines.append(card)
            continue
        merged = dict(values)
        for area in FINGER_AREAS:
            if area in values:
                try:
                    total = sum(float(finger[area]) for finger in fingers)
                except (KeyError, ValueError):
                    raise NetlistError(f"{path}: fingers of {name} give {area} that cannot be summed") from None
                merged[area] = f"{total / count:.6g}"
        merged["mult"] = merged["m"] = str(count)
        lines.append(" ".join([name, *nodes, model, *(f"{key}={value}" for key, value in merged.items())]))
    return lines


def write(ports, lines, source, link_path, output):
    """Write the array with its link model and all-intact defaults; the file appears only when whole."""
    link_text = Path(link_path).read_text()
    if ".subckt link " not in link_text:
        raise NetlistError(f"{link_path}: no .subckt link")
    defaults = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            for side in "ab":
                link = link_name(row, column, side)
                defaults.append(".param " + " ".join(f"{key}_{link}={value}" for key, value in DEFAULTS.items()))

    # Magic names some nets with a '#', which ngspice's node listings drop
    lines = [line.replace("#", "_h") for line in lines]
    text = "\n".join([
        f"* tolfuse array with bench links, generated by tolfuse/netlist.py from {source}; do not edit",
        "", "* link model", *[line for line in link_text.splitlines() if line.strip() and not line.startswith("* tolfuse")],
        "", "* link defaults, all intact; benches override them with later .param lines", *defaults,
        "", ".subckt tolfuse_array " + " ".join(ports), *lines, ".ends tolfuse_array", ""])
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    spare = output.with_suffix(".partial")
    spare.write_text(text)
    spare.replace(output)
    return len(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the tolfuse array netlist with bench link models.")
    parser.add_argument("--extracted", default="build/extracted/tolfuse_array.spice",
                        help="flat extraction of the drawn array (the default source)")
    parser.add_argument("--schematic", action="store_true", help="flatten the array and cell schematics instead")
    parser.add_argument("--array", default="cells/tolfuse_array.spice")
    parser.add_argument("--cell", default="cells/tolfuse_cell.spice")
    parser.add_argument("--link", default="benches/models/link.spice")
    parser.add_argument("--output", default="build/netlist/tolfuse_array.spice")
    args = parser.parse_args(argv)
    try:
        if args.schematic:
            print(f"netlist: reading the schematics {args.array} and {args.cell}")
            source = f"the schematics {args.array} and {args.cell}"
            ports, lines = flatten(Path(args.array).read_text(), Path(args.cell).read_text(), args.array, args.cell)
        else:
            print(f"netlist: reading the extracted array {args.extracted}")
            source = f"the extracted array {args.extracted}"
            ports, lines = place_extracted(Path(args.extracted).read_text(), args.extracted)
        count = write(ports, lines, source, args.link, args.output)
    except (NetlistError, OSError) as error:
        print(f"netlist: error: {error}", file=sys.stderr)
        return 1
    print(f"netlist: wrote {args.output} from {source} ({count} lines in the array)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
