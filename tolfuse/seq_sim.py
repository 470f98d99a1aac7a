"""Sequencer and power-up reader benches in Icarus"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = ("verilog/primitives.v", "verilog/sky130_fd_sc_hd.v")
CELL_DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#1")

BENCH_SOURCES = ("benches/seq_bench.sv", "benches/strobe_order.sv", "views/tolfuse.sv", "rtl/tolfuse_seq.sv")
RESET_BENCH = "benches/seq_reset.sv"
SEQUENCER = "rtl/tolfuse_seq.sv"

BOOT_BENCH_SOURCES = ("benches/boot_bench.sv", "benches/strobe_order.sv", "views/tolfuse.sv", "rtl/tolfuse_boot.sv")
BOOT_RESET_BENCH = "benches/boot_reset.sv"
READER = "rtl/tolfuse_boot.sv"


class SimError(Exception):
    pass


def final_figure(text, name):
    """The integer N of the simulator's last line, which must read exactly 'name = N'.

    The name may appear on no other line, so a bench that ends early, prints its figure
    twice or prints it garbled fails.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SimError("the simulator printed nothing")
    figure_lines = [line for line in lines if re.match(rf"{re.escape(name)}\b", line)]
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[-1])
    if match is None:
        raise SimError(f"the last line is {lines[-1]!r}, not '{name} = N', so the bench did not finish")
    if len(figure_lines) != 1:
        raise SimError(f"{len(figure_lines)} lines name {name}, one expected")
    return int(match[1])


def run_tool(command, folder, log_name):
    """Run one tool in folder, keep its output in log_name there, echo it, and return it."""
    print(f"seq_sim: {' '.join(str(word) for word in command)}", file=sys.stderr)
    try:
        result = subprocess.run([str(word) for word in command], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimError(f"{command[0]} is not installed") from None
    output = result.stdout + result.stderr
    (Path(folder) / log_name).write_text(output)
    for line in output.splitlines():
        print(f"{Path(str(command[0])).name}: {line}", file=sys.stderr)
    if result.returncode != 0:
        raise SimError(f"{command[0]} exited with {result.returncode} (log {Path(folder) / log_name})")
    return output


def simulate(sources, folder, name, figure, top, defines=()):
    """Compile sources with Icarus under the top module, run them, and return the figure of the last line."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", image.resolve()]
    command += [f"-D{define}" for define in defines]
    command += [Path(source).resolve() for source in sources]
    run_tool(command, folder, f"{name}.compile.log")
    return final_figure(run_tool(["vvp", "-n", image.resolve()], folder, f"{name}.log"), figure)


def cell_library():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimError("PDK_ROOT is not set")
    library = Path(pdk) / CELL_LIBRARY
    for part in (LIBERTY,) + CELL_MODELS:
        if not (library / part).is_file():
            raise SimError(f"{library / part}: no such file")
    return library


def synthesise(source, folder, library, top="tolfuse_seq"):
    """Map one module onto sky130_fd_sc_hd with Yosys and return the gate netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = (folder / f"{top}_gates.v").resolve()
    liberty = library / LIBERTY

    # Keep the low-power isolation cells out, because their models need power pins.
    script = "; ".join([
        f"read_verilog -sv {Path(source).resolve()}",
        f"synth -top {top} -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty} -dont_use *lpflow*",
        "opt_clean -purge",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "opt_clean -purge",
        f"write_verilog -noattr -noexpr {netlist}",
        f"stat -liberty {liberty}",
    ])
    run_tool(["yosys", "-q", "-l", f"{top}_yosys.log", "-p", script], folder, f"{top}_yosys.out")
    text = netlist.read_text() if netlist.is_file() else ""
    cells = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s", text, flags=re.MULTILINE)
    if not cells:
        raise SimError(f"{netlist}: no sky130_fd_sc_hd cells")
    if re.search(r"^\s*\\?\$", text, flags=re.MULTILINE):
        raise SimError(f"{netlist}: unmapped Yosys cells left")
    flops = sum(1 for cell in cells if re.match(r"sky130_fd_sc_hd__df", cell))
    print(f"seq_sim: {len(cells)} cells, {flops} flip-flops in {netlist}", file=sys.stderr)
    return netlist


def run_bench(folder, sources, name, what):
    print(f"seq_sim: {what} bench on the RTL", file=sys.stderr)
    failures = simulate([ROOT / source for source in sources], folder, name, "failures", name)
    print(f"failures = {failures}")


def run_reset(folder, bench_source, design, top, name, what):
    """Reset test on the RTL and on its gate netlist; prints the sum of their unknown outputs."""
    print(f"seq_sim: {what} reset test on the RTL", file=sys.stderr)
    rtl = simulate([ROOT / bench_source, ROOT / design], folder, f"{name}_rtl", "unknown_outputs", name)
    print(f"seq_sim: RTL: {rtl} unknown outputs", file=sys.stderr)

    print(f"seq_sim: {what} reset test on the gate netlist", file=sys.stderr)
    library = cell_library()
    netlist = synthesise(ROOT / design, folder, library, top)
    sources = [ROOT / bench_source, netlist] + [library / model for model in CELL_MODELS]
    gates = simulate(sources, folder, f"{name}_gates", "unknown_outputs", name, CELL_DEFINES)
    print(f"seq_sim: gates: {gates} unknown outputs", file=sys.stderr)
    print(f"unknown_outputs = {rtl + gates}")


def bench(folder):
    run_bench(folder, BENCH_SOURCES, "seq_bench", "sequencer")


def reset(folder):
    run_reset(folder, RESET_BENCH, SEQUENCER, "tolfuse_seq", "seq_reset", "sequencer")


def boot_bench(folder):
    run_bench(folder, BOOT_BENCH_SOURCES, "boot_bench", "power-up reader")


def boot_reset(folder):
    run_reset(folder, BOOT_RESET_BENCH, READER, "tolfuse_boot", "boot_reset", "power-up reader")


TESTS = {"bench": bench, "reset": reset, "boot-bench": boot_bench, "boot-reset": boot_reset}


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run the sequencer's and the power-up reader's Icarus benches and print their figures.")
    parser.add_argument("test", choices=list(TESTS))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/sim/seq"))
    args = parser.parse_args(argv)
    try:
        TESTS[args.test](args.folder)
    except SimError as error:
        print(f"seq_sim: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
