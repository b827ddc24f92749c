import json
import os
import re
import shutil
import signal
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from figard import cells
from figard.corners import cell_kind, parse
from figard.sta import CHECKS, SLACK_LINE, StaError, design_lines, run_sta

SYNTH_FOLDER = Path(__file__).resolve().parent.parent / "synth"
DESIGN = SYNTH_FOLDER / "counter.v"
TECHMAP = SYNTH_FOLDER / "cells_map.v"
TOP = "counter"
CLOCK = "clk"
SCRIPT_FILE = "map.ys"
LOG_FILE = "yosys.log"
STAT_FILE = "stat.json"
NETLIST_FILE = "mapped.v"
TIMEOUT_S = 300  # a run takes well under a second
YOSYS_TMPDIR = "/tmp"
GATED_HEADING = "GATED CLOCK PATHS"  # printed ahead of the report on the registers behind a clock gate

# timing of the mapped counter, ps and fF
PERIOD_PS = 1000
IO_DELAY_PS = 20
TRANSITION_PS = 20
OUTPUT_LOAD_FF = 2

# a pin line of report_checks, e.g. "  26.000   26.000 ^ _55_/GCLK (ICGx2_ASAP7_75t_R)"
PIN_LINE = re.compile(r"^\s*(?:\S+\s+)?\S+\s+[\^v]\s+(\S+)/([^/\s]+)\s+\((\S+)\)\s*$")

# ABC's default script less scorr. The flops stay outside ABC, so every network it is given is combinational, and
# scorr prints a warning for each one.
ABC_SCRIPT = "+strash;&get,-n;&fraig,-x;&put;dc2;dretime;strash;&get,-n;&dch,-f;&nf;&put"


@dataclass(frozen=True)
class Kind:
    define: str | None  # Verilog define of its block in the counter
    cells: tuple  # short names the mapped counter must contain
    sequential: bool = False  # its block adds a register or latch on clk, mapped by dfflibmap with its libraries
    clock_gate: bool = False  # its cell is placed by clockgate -liberty on the clock of an enable register
    needs: tuple = ()  # other kinds whose cells its block maps to


KINDS = {
    "logic": Kind(None, ("INVx1", "NAND2xp33")),
    "posedge_flop": Kind("POSEDGE_FLOP", ("DFFHQNx1",), sequential=True),
    "negedge_flop": Kind("NEGEDGE_FLOP", ("DFFLQNx2",), sequential=True),
    "latch": Kind("LATCH", ("DHLx1",), sequential=True),
    "clock_gate": Kind("CLOCK_GATE", ("ICGx2",), clock_gate=True, needs=("posedge_flop",)),
}


class MappingError(RuntimeError):
    """A mapping run that failed, warned or left a report that cannot be read."""


@dataclass
class Result:
    corner: str
    counts: dict = field(default_factory=dict)  # cell type -> instances in the mapped counter
    failure: str | None = None

    @property
    def passed(self):
        return self.failure is None

    def line(self):
        counts = ", ".join(f"{name} {count}" for name, count in sorted(self.counts.items())) or "no cells"
        verdict = "PASS" if self.passed else f"FAIL {self.failure}"
        return f"{self.corner}  {counts}  {verdict}"


# KINDS AND LIBRARIES

def corner_kinds(short_names):
    """Kinds of the given cells in the order of KINDS, with the logic kind always among them."""
    if not short_names:
        raise MappingError("no cells given")
    present = {"logic"} | {cell_kind(name) for name in short_names}
    unknown = sorted(present - set(KINDS))
    if unknown:
        raise MappingError(f"kind {', '.join(unknown)} has no block in the counter")
    for kind in present:
        absent = [name for name in KINDS[kind].cells if name not in short_names]
        if absent:
            raise MappingError(f"the {kind} kind needs {' and '.join(absent)}, which the cells do not include")

    # The register behind ICGx2 maps to DFFHQNx1, so a corner with clock_gate needs posedge_flop as well.
    for kind in present:
        missing = [need for need in KINDS[kind].needs if need not in present]
        if missing:
            raise MappingError(f"the {kind} kind needs the {' and '.join(missing)} kind, which the cells lack")
    return [kind for kind in KINDS if kind in present]


def libraries(short_names, folder):
    """Library path of each cell in folder, by short name."""
    folder = Path(folder)
    paths = {name: folder / f"{cells.load(name).cell}.lib" for name in short_names}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise MappingError(f"missing {'library' if len(missing) == 1 else 'libraries'} {', '.join(missing)}")
    return paths


# YOSYS

def _yosys_path(path):
    text = str(Path(path).resolve())
    if any(character.isspace() or character in '"#;' for character in text):
        raise MappingError(f"path {text} holds a character that the Yosys script cannot quote")
    return text


def script(library_paths, sequential_paths, defines, gate_paths=()):
    """Yosys script that maps the counter and leaves its stat report and netlist in the run folder."""
    lines = [f"read_liberty -lib {_yosys_path(path)}" for path in library_paths]

    # The counter places its latch as a $dlatch cell, which read_verilog accepts only with -icells.
    lines.append(" ".join(["read_verilog -icells", *(f"-D{define}" for define in defines), _yosys_path(DESIGN)]))
    lines.append(f"synth -top {TOP} -noabc")

    # clockgate runs before dfflibmap, which would otherwise turn the register enable into a multiplexer in
    # front of a flop without enable.
    if gate_paths:
        lines.append(" ".join(["clockgate", *(f"-liberty {_yosys_path(path)}" for path in gate_paths)]))
    if sequential_paths:
        lines.append(" ".join(["dfflibmap", *(f"-liberty {_yosys_path(path)}" for path in sequential_paths)]))

    # ABC refuses a Liberty library of fewer than three cell classes, so the logic goes to NAND and NOT gates and
    # the techmap turns those into NAND2xp33 and INVx1.
    lines += [
        f"abc -g NAND -script {ABC_SCRIPT}",
        f"techmap -map {_yosys_path(TECHMAP)}",
        "opt_clean",
        "check -assert",
        f"tee -q -o {STAT_FILE} stat -json",
        f"write_verilog -noattr {NETLIST_FILE}",
    ]
    return "\n".join(lines) + "\n"


def run_yosys(text, folder):
    """Run a Yosys script from a file in folder, and return its log."""
    program = shutil.which("yosys")
    if program is None:
        raise MappingError("Yosys (yosys) is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (STAT_FILE, NETLIST_FILE, LOG_FILE):
        (folder / name).unlink(missing_ok=True)
    (folder / SCRIPT_FILE).write_text(text)

    # ABC can hang when TMPDIR is long, so Yosys gets a short one. A hung ABC is a child of Yosys, so the time-out
    # ends the whole process group.
    environment = dict(os.environ, TMPDIR=YOSYS_TMPDIR)
    with subprocess.Popen([program, "-s", SCRIPT_FILE], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          start_new_session=True) as process:
        try:
            output, _ = process.communicate(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            process.communicate()
            raise MappingError(f"Yosys did not finish {folder / SCRIPT_FILE} within {TIMEOUT_S} s") from None
    (folder / LOG_FILE).write_text(output)

    lines = output.splitlines()
    if process.returncode != 0:
        reason = next((line for line in lines if "ERROR" in line), lines[-1] if lines else "no output")
        raise MappingError(f"Yosys exited with {process.returncode} on {folder / SCRIPT_FILE}: {reason.strip()}")
    for line in lines:
        if "Warning" in line or "ERROR" in line:
            raise MappingError(f"Yosys reported on {folder / SCRIPT_FILE}: {line.strip()}")
    return output


def read_stat(path):
    """Cell counts by type from a Yosys stat -json report."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MappingError(f"no stat report {path}") from None
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise MappingError(f"stat report {path} is not JSON: {error}") from None

    design = report.get("design") if isinstance(report, dict) else None
    counts = design.get("num_cells_by_type") if isinstance(design, dict) else None
    if not isinstance(counts, dict):
        raise MappingError(f"stat report {path} has no cell counts of the design")
    for name, count in counts.items():
        if type(count) is not int or count < 0:
            raise MappingError(f"stat report {path} gives {name} the count {count!r}")
    total = design.get("num_cells")
    if type(total) is not int or total != sum(counts.values()):
        raise MappingError(f"stat report {path} gives {total!r} cells in all but {sum(counts.values())} by type")
    return dict(counts)


def map_counter(library_paths, sequential_paths, defines, folder, gate_paths=()):
    """Cell counts by type of the counter mapped by Yosys in folder."""
    run_yosys(script(library_paths, sequential_paths, defines, gate_paths), folder)
    return read_stat(Path(folder) / STAT_FILE)


def judge(counts, short_names):
    """What is wrong with a mapped counter's cell counts, for a corner with these cells; empty for a pass."""
    kinds = corner_kinds(short_names)
    own = {cells.load(name).cell for name in short_names}
    used = [name for name, count in counts.items() if count > 0]

    problems = []
    internal = sorted(name for name in used if name.startswith("$"))
    if internal:
        problems.append(f"internal cells left: {', '.join(internal)}")
    foreign = sorted(name for name in used if not name.startswith("$") and name not in own)
    if foreign:
        problems.append(f"cells from outside the corner's libraries: {', '.join(foreign)}")
    for kind in kinds:
        absent = [cells.load(name).cell for name in KINDS[kind].cells]
        absent = [name for name in absent if name not in used]
        if absent:
            problems.append(f"no {', '.join(absent)} of the {kind} kind")
    return problems


# OPENSTA

def sta_commands(library_paths, netlist, registered, gate=None):
    """OpenSTA Tcl that times the mapped counter with every input and output constrained.

    With gate, the lib cell of a clock gate, the clock is propagated and a second report holds the worst setup and
    hold path to the registers that the gate clocks.
    """
    if gate is not None and not registered:
        raise MappingError(f"{gate} gates the clock of a register, so the counter needs its clock port")
    lines = design_lines(library_paths, netlist, TOP)

    # Without a register the clock is virtual and only times the IO paths.
    if registered:
        lines += [
            f"create_clock -name {CLOCK} -period {PERIOD_PS} [get_ports {CLOCK}]",
            f"set_clock_transition {TRANSITION_PS} [get_clocks {CLOCK}]",
            f"set inputs [delete_from_list [all_inputs] [get_ports {CLOCK}]]",
        ]
    else:
        lines += [f"create_clock -name {CLOCK} -period {PERIOD_PS}", "set inputs [all_inputs]"]

    # An ideal clock reaches every register at zero, through the gate or not, so the gated clock is timed only
    # when the clock is propagated.
    if gate is not None:
        lines.append(f"set_propagated_clock [get_clocks {CLOCK}]")
    lines += [
        f"set_input_delay {IO_DELAY_PS} -clock {CLOCK} $inputs",
        f"set_input_transition {TRANSITION_PS} $inputs",
        f"set_output_delay {IO_DELAY_PS} -clock {CLOCK} [all_outputs]",
        f"set_load {OUTPUT_LOAD_FF} [all_outputs]",
        "check_setup -verbose",
        "report_checks -path_delay min_max -format full -digits 3",
    ]

    # registers on the gated clock
    if gate is not None:
        lines += [
            f'set gates [get_cells -filter "ref_name == {gate}"]',
            "if { [llength $gates] == 0 } {",
            f'  error "no {gate} in the netlist"',
            "}",
            'set gated_clocks [get_nets -of_objects [get_pins -of_objects $gates -filter "direction == output"]]',
            'set gated [get_cells -of_objects [get_pins -of_objects $gated_clocks -filter "direction == input"]]',
            "if { [llength $gated] == 0 } {",
            f'  error "{gate} clocks no register"',
            "}",
            f'puts "{GATED_HEADING}"',
            "report_checks -path_delay min_max -format full_clock_expanded -fields {input_pins} -digits 3 "
            "-to $gated",
        ]
    return "\n".join(lines) + "\n"


def check_gated_paths(text, gate):
    """Raise unless text holds one setup and one hold path, each captured on a clock through CLK and GCLK of gate."""
    paths = [path.splitlines() for path in text.split("Startpoint:")[1:]]
    types = [[line.split()[2] for line in lines if line.startswith("Path Type:") and len(line.split()) > 2]
             for lines in paths]
    slacks = [line for line in text.splitlines() if SLACK_LINE.match(line)]
    if "No paths found" in text or sorted(types) != [["max"], ["min"]] or len(slacks) != 2:
        raise MappingError(f"OpenSTA did not report one setup and one hold path to the registers behind {gate}")

    for lines, (path_type,) in zip(paths, types):
        check = CHECKS[path_type]
        endpoint = [line.split()[1] for line in lines if line.startswith("Endpoint:") and len(line.split()) > 1]
        arrival = [index for index, line in enumerate(lines) if line.strip().endswith("data arrival time")]
        if len(endpoint) != 1 or not arrival:
            raise MappingError(f"the {check} path to the registers behind {gate} has no single endpoint or no arrival")

        # capture clock, from the clock port to the register
        pins = []
        for line in lines[arrival[0] + 1:]:
            if line.strip().endswith("data required time"):
                break
            match = PIN_LINE.match(line)
            if match:
                pins.append(match.groups())
        through = any(clock[1:] == ("CLK", gate) and gated == (clock[0], "GCLK", gate) and register[0] == endpoint[0]
                      for clock, gated, register in zip(pins, pins[1:], pins[2:]))
        if not through:
            raise MappingError(f"the {check} path to {endpoint[0]} is not clocked through CLK to GCLK of {gate}")


def time_counter(library_paths, netlist, registered, folder, gate=None):
    """Time the mapped counter in OpenSTA, which must warn of nothing and report a setup and a hold path.

    With gate, the registers behind it must also be reported on a clock timed through the gate.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MappingError(f"no mapped netlist {netlist}")
    output = run_sta(sta_commands(library_paths, netlist, registered, gate), folder)

    if gate is not None:
        parts = output.split(f"\n{GATED_HEADING}\n")
        if len(parts) != 2:
            raise MappingError(f"OpenSTA did not report the paths to the registers behind {gate} in {folder}")
        output, gated = parts
        try:
            check_gated_paths(gated, gate)
        except MappingError as error:
            raise MappingError(f"{error} in {folder}") from None
    lines = output.splitlines()
    types = sorted(line.split()[2] for line in lines if line.startswith("Path Type:") and len(line.split()) > 2)
    slacks = [line for line in lines if SLACK_LINE.match(line)]
    if "No paths found" in output or types != ["max", "min"] or len(slacks) != 2:
        raise MappingError(f"OpenSTA did not report one setup and one hold path with a slack in {folder}")
    return output


# ONE CORNER

def check_corner(corner_name, short_names, build_folder):
    """Map the counter with the corner's libraries in build_folder/lib/CORNER and time the result."""
    parse(corner_name)
    build_folder = Path(build_folder)
    folder = build_folder / "map" / corner_name
    result = Result(corner_name)
    try:
        kinds = corner_kinds(short_names)
        paths = libraries(short_names, build_folder / "lib" / corner_name)
        sequential = [paths[name] for name in short_names if KINDS[cell_kind(name)].sequential]
        gates = [name for name in short_names if KINDS[cell_kind(name)].clock_gate]
        defines = [KINDS[kind].define for kind in kinds if KINDS[kind].define]
        result.counts = map_counter(paths.values(), sequential, defines, folder, [paths[name] for name in gates])
        problems = judge(result.counts, short_names)
        if problems:
            raise MappingError("; ".join(problems))
        gate = cells.load(gates[0]).cell if gates else None
        time_counter(paths.values(), folder / NETLIST_FILE, bool(sequential), folder / "sta", gate)
    except (MappingError, StaError, ValueError, OSError) as error:
        result.failure = " ".join(str(error).split())
    return result
