"""The committed Liberty between its table points: OpenSTA's own
interpolation of tpLH - tpHL against ngspice on the extracted netlist at
the same input edge and lumped load. The edges are the driver waveforms
that the Liberty declares, which must be the committed shapes."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import benches, characterise, edges, liberty

# largest |error| of the interpolated tpLH - tpHL, in ps
CLOCK_BUFFER_LIMIT_PS = 0.5
LIMIT_PS = 1.0

# the points lie between neighbouring index entries where a clock tree works
SLEW_SPAN_NS = (0.01, 0.08)
LOAD_SPAN = (0.25, 4)

STA_TIMEOUT = 300

# two points of the check simulated again by tests/cases/libcheck_point.sp,
# a deck of its own that signoff sim runs: an inverter, so that a swapped edge
# shows, and a clock buffer
SECOND_BENCH = "libcheck_point"
SECOND_POINTS = {"spx_clkbuf_4": (0.028284, 0.031749), "spx_inv_1": (0.056569, 0.008132)}
SECOND_TOLERANCE_PS = 0.05


class LibcheckError(RuntimeError):
    pass


def limit_ps(cell_name):
    return CLOCK_BUFFER_LIMIT_PS if benches.is_clock_buffer(cell_name) else LIMIT_PS


def midpoints(index, low, high):
    """Geometric means of the neighbouring entries of an index that both lie
    within low and high, rounded to the 1e-6 that OpenSTA prints."""
    kept = [value for value in index if low - 1e-12 <= value <= high + 1e-12]
    return tuple(round(math.sqrt(first * second), 6) for first, second in zip(kept, kept[1:]))


def points(drive):
    """The slews (ns) and loads (pF) of a cell of this drive."""
    standard = characterise.standard_load(drive)
    return (midpoints(characterise.SLEWS_NS, *SLEW_SPAN_NS),
            midpoints(characterise.loads(drive), LOAD_SPAN[0] * standard, LOAD_SPAN[1] * standard))


@dataclass(frozen=True)
class Point:
    cell: str
    corner: str
    slew_ns: float
    load_pf: float
    timer_ps: float
    spice_ps: float

    @property
    def error_ps(self):
        return self.timer_ps - self.spice_ps

    @property
    def limit_ps(self):
        return limit_ps(self.cell)

    @property
    def passed(self):
        return abs(self.error_ps) <= self.limit_ps

    def describe(self):
        return (f"{self.cell} {self.corner} at {self.slew_ns * 1e3:.2f} ps into {self.load_pf * 1e3:.2f} fF: "
                f"timer {self.timer_ps:+.3f} ps, ngspice {self.spice_ps:+.3f} ps, error {self.error_ps:+.3f} ps "
                f"(limit {self.limit_ps:g} ps)")


def worst(found):
    """The point of largest |error|; the first of equal magnitudes."""
    if not found:
        raise LibcheckError("no point to judge")
    best = found[0]
    for point in found[1:]:
        if abs(point.error_ps) > abs(best.error_ps):
            best = point
    return best


# the timer

def inside(library, cell_name, slew, load):
    """Refuse a point outside a cell's delay tables: a timer would extrapolate there."""
    tables = liberty.timing_tables(library, cell_name)
    for kind in ("cell_rise", "cell_fall"):
        slews, loads, _ = tables[kind]
        if not (min(slews) <= slew <= max(slews) and min(loads) <= load <= max(loads)):
            raise LibcheckError(f"{cell_name}: {slew:g} ns into {load:g} pF lies outside its {kind} table "
                                f"({min(slews):g} to {max(slews):g} ns, {min(loads):g} to {max(loads):g} pF)")


def sta_script(lib_path, netlist, cells, grid):
    """One OpenSTA run over the cells' points; `grid` is {cell: (slews, loads)}."""
    lines = [f"read_liberty {Path(lib_path).resolve()}", f"read_verilog {Path(netlist).resolve()}",
             "link_design libcheck"]
    for cell in cells:
        slews, loads = grid[cell.name]
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                lines += [f"set_input_transition {slew:.6f} [get_ports a_{cell.name}]",
                          f"set_load {load:.6f} [get_ports y_{cell.name}]",
                          f'puts "span point {cell.name} {i} {j}"',
                          f"report_dcalc -from u_{cell.name}/A -to u_{cell.name}/{cell.output} -digits 6"]
    return "\n".join(lines + ['puts "span end"']) + "\n"


def top_netlist(cells):
    ports = ", ".join(f"a_{cell.name}, y_{cell.name}" for cell in cells)
    lines = [f"module libcheck ({ports});"]
    for cell in cells:
        lines += [f"  input a_{cell.name};", f"  output y_{cell.name};",
                  f"  {cell.name} u_{cell.name} (.A(a_{cell.name}), .{cell.output}(y_{cell.name}));"]
    return "\n".join(lines + ["endmodule"]) + "\n"


NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
IGNORED = [re.compile(pattern) for pattern in (
    r"^$", r"^\.+$", r"^Library: \S+$", r"^Arc sense: \w+$", r"^Arc type: combinational$",
    rf"^P = {NUMBER} V = {NUMBER} T = {NUMBER}$", r"^v\s+-+$", rf"^Table value = {NUMBER}$",
    rf"^Driver waveform slew = {NUMBER}$")]
POINT = re.compile(r"^span point (\S+) (\d+) (\d+)$")
CELL = re.compile(r"^Cell: (\S+)$")
ARC = re.compile(r"^A ([\^v]) -> (\w+) ([\^v])$")
FIRST_AXIS = re.compile(rf"^-+ (\w+) = {NUMBER}$")
SECOND_AXIS = re.compile(rf"^\|\s+(\w+) = {NUMBER}$")
BRACKET = re.compile(rf"^\|\s+{NUMBER}(?:\s+{NUMBER})?$")
ROW = re.compile(rf"^{NUMBER} \|\s+{NUMBER}(?:\s+{NUMBER})?$")
SCALE = re.compile(rf"^PVT scale factor = {NUMBER}$")
RESULT = re.compile(rf"^(Delay|Slew) = {NUMBER}$")


def read_report(text, grid):
    """{(cell, i, j): {"rise": ns, "fall": ns}} from the output of the
    script. Each delay must come from a table whose first axis is the
    input slew and second the load, at the point's own values and between
    entries of the table; any line that is not read fails."""
    found = {}
    point = arc = None
    axes, bracket, rows = [], [], []
    finished = False

    def fail(number, line, why):
        raise LibcheckError(f"OpenSTA report line {number}: {why}: '{line}'")

    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if finished:
            if line:
                fail(number, line, "text after the end")
            continue
        if line == "span end":
            finished = True
            continue
        if match := POINT.match(line):
            name, i, j = match.group(1), int(match.group(2)), int(match.group(3))
            if name not in grid or i >= len(grid[name][0]) or j >= len(grid[name][1]):
                fail(number, line, "a point that was not asked for")
            point, arc = (name, i, j), None
            found[point] = {}
            continue
        if point is None:
            fail(number, line, "no point before it")
        if match := CELL.match(line):
            if match.group(1) != point[0]:
                fail(number, line, f"not the cell {point[0]}")
        elif match := ARC.match(line):
            arc = "rise" if match.group(3) == "^" else "fall"
            axes, bracket, rows = [], [], []
        elif match := FIRST_AXIS.match(line):
            axes, bracket, rows = [(match.group(1), float(match.group(2)))], [], []
        elif match := SECOND_AXIS.match(line):
            axes.append((match.group(1), float(match.group(2))))
        elif match := ROW.match(line):
            rows.append(float(match.group(1)))
        elif match := BRACKET.match(line):
            bracket = [float(value) for value in match.groups() if value is not None]
        elif match := SCALE.match(line):
            if float(match.group(1)) != 1.0:
                fail(number, line, "the timer scales the table")
        elif match := RESULT.match(line):
            if match.group(1) == "Slew":
                continue
            if arc is None:
                fail(number, line, "a delay of no arc")
            slews, loads = grid[point[0]]
            wanted = (("input_net_transition", slews[point[1]], rows),
                      ("total_output_net_capacitance", loads[point[2]], bracket))
            if [name for name, _ in axes] != [name for name, _, _ in wanted]:
                fail(number, line, f"the table's axes are {[name for name, _ in axes]}, not input slew then load")
            for (name, value), (_, asked, entries) in zip(axes, wanted):
                if abs(value - asked) > 1e-6:
                    fail(number, line, f"{name} is {value:g}, not {asked:g}")
                if len(entries) != 2 or not min(entries) <= value <= max(entries):
                    fail(number, line, f"{name} {value:g} is not between two entries {entries} of the table")
            if arc in found[point]:
                fail(number, line, f"a second {arc} delay")
            found[point][arc] = float(match.group(2))
        elif not any(pattern.match(line) for pattern in IGNORED):
            fail(number, line, "not read")
    if not finished:
        raise LibcheckError("the OpenSTA report ends before its last point")
    for name, (slews, loads) in grid.items():
        for i in range(len(slews)):
            for j in range(len(loads)):
                arcs = found.get((name, i, j), {})
                for edge in ("rise", "fall"):
                    if edge not in arcs:
                        raise LibcheckError(f"OpenSTA gave no {edge} delay of {name} at {slews[i]:g} ns "
                                            f"into {loads[j]:g} pF")
    return found


def timer(lib_path, cells, grid, folder):
    """tpLH and tpHL of each cell at each point, in ns, by OpenSTA's
    interpolation of the Liberty file."""
    if not Path(lib_path).is_file():
        raise LibcheckError(f"{lib_path}: no such file")
    library = liberty.read(Path(lib_path))
    for cell in cells:
        slews, loads = grid[cell.name]
        for slew in slews:
            for load in loads:
                inside(library, cell.name, slew, load)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "libcheck.v").write_text(top_netlist(cells))
    (folder / "libcheck.tcl").write_text(sta_script(lib_path, folder / "libcheck.v", cells, grid))
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "libcheck.tcl"], cwd=folder,
                                capture_output=True, text=True, timeout=STA_TIMEOUT)
    except FileNotFoundError:
        raise LibcheckError("sta (OpenSTA) is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LibcheckError(f"OpenSTA ran past {STA_TIMEOUT} s on {lib_path}") from None
    (folder / "sta.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr.strip():
        raise LibcheckError(f"OpenSTA exited {result.returncode} on {lib_path}, see {folder / 'sta.log'}")
    return read_report(result.stdout, grid)


# ngspice

def declared_shapes(lib_folder, corners, shapes_path=edges.SHAPES):
    """The committed shapes, once each corner's Liberty is seen to declare
    exactly them as its driver waveforms."""
    shapes = edges.load(shapes_path)
    for corner in corners:
        path = Path(lib_folder) / f"{liberty.library_name(corner)}.lib"
        problems = liberty.waveform_problems(liberty.read(path), shapes)
        if problems:
            raise LibcheckError(f"{path} does not declare the edges of {shapes_path}:\n  " + "\n  ".join(problems))
    return shapes["rise"], shapes["fall"]


def spice(cells, corners, grid, netlists, runs, workers, report=print, shapes=None):
    """tpLH and tpHL of each cell at each point, in ns, from one ngspice run
    per cell, corner and output edge on the extracted netlist."""
    jobs = [characterise.Job(cell, characterise.CORNERS[corner], edge, Path(netlists) / f"{cell.name}.spice",
                             Path(runs), grid[cell.name], shapes)
            for cell in cells for corner in corners for edge in ("rise", "fall")]
    found = {}
    for job, (figures, _, _) in characterise.run_jobs(jobs, workers, report).items():
        for i, row in enumerate(figures["delay"]):
            for j, delay in enumerate(row):
                found.setdefault((job.cell.name, job.corner.name, i, j), {})[job.kind] = delay
    return found


def compare(cells, corners, grid, timed, simulated):
    """Points of every cell and corner; `timed` is {corner: read_report}."""
    result = []
    for cell in cells:
        slews, loads = grid[cell.name]
        for corner in corners:
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    timer_ns = timed[corner][cell.name, i, j]
                    spice_ns = simulated[cell.name, corner, i, j]
                    result.append(Point(cell.name, corner, slew, load,
                                        (timer_ns["rise"] - timer_ns["fall"]) * 1e3,
                                        (spice_ns["rise"] - spice_ns["fall"]) * 1e3))
    return result


def against_second(found, folder):
    """The ngspice figure of each point of SECOND_POINTS against the deck
    that signoff sim ran into `folder` (build/signoff/spx-all.sim.libcheck_point)."""
    for corner in characterise.CORNERS:
        log = Path(folder) / "spec" / SECOND_BENCH / corner / "run.log"
        if not log.is_file():
            raise LibcheckError(f"{log}: no such file; run signoff sim signoff/spx.toml {SECOND_BENCH}")
        figures = benches.logged(log)
        for cell, (slew, load) in SECOND_POINTS.items():
            matches = [point for point in found if (point.cell, point.corner) == (cell, corner)
                       and abs(point.slew_ns - slew) < 1e-9 and abs(point.load_pf - load) < 1e-9]
            if len(matches) != 1:
                raise LibcheckError(f"{cell} {corner}: the check has no point at {slew:g} ns into {load:g} pF")
            second = benches.number(figures, f"{cell}_point_mismatch_ps")
            if abs(matches[0].spice_ps - second) > SECOND_TOLERANCE_PS:
                raise LibcheckError(f"{cell} {corner} at {slew:g} ns into {load:g} pF: ngspice gives "
                                    f"{matches[0].spice_ps:+.3f} ps here and {second:+.3f} ps in {log}, more than "
                                    f"{SECOND_TOLERANCE_PS:g} ps apart")
            print(f"second simulation: {cell} {corner} at {slew * 1e3:.2f} ps into {load * 1e3:.2f} fF: "
                  f"{matches[0].spice_ps:+.3f} ps here, {second:+.3f} ps in {SECOND_BENCH}")


# spx_buf_2 behind spx_inv_1, whose input is the library's 80 ps edge:
# OpenSTA against the library-edge circuit of tests/cases/edge_shape.sp
PAIR_BENCH = "edge_shape"
PAIR_CORNER = "typ_1p20V_25C"
PAIR_NETLIST = Path(__file__).resolve().parent.parent / "tests" / "cases" / "edge_shape.v"
PAIR_SLEW_NS = 0.08
PAIR_LOADS_PF = {"lib_edge": 0.0012, "lib_out": 0.0005}
PAIR_END_PF = 0.0004


def pair_script(lib_path, netlist=PAIR_NETLIST):
    lines = [f"read_liberty {Path(lib_path).resolve()}", f"read_verilog {Path(netlist).resolve()}",
             "link_design edge_shape", f"set_input_transition {PAIR_SLEW_NS:g} [get_ports lib]"]
    lines += [f"set_load {load:g} [get_nets {net}]" for net, load in PAIR_LOADS_PF.items()]
    lines += [f"set_load {PAIR_END_PF:g} [get_ports lib_end]", 'puts "span pair"',
              "report_dcalc -from xlib/A -to xlib/X -digits 6", 'puts "span end"']
    return "\n".join(lines) + "\n"


def read_pair(text):
    """{edge: (delay ns, input slew ns)} of spx_buf_2's arcs in the report of
    pair_script; any line that is not read fails."""
    found, arc, slew = {}, None, None
    started = finished = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line == "span pair":
            started = True
            continue
        if line == "span end":
            finished = True
            continue
        if not started or finished:
            if line:
                raise LibcheckError(f"OpenSTA pair report line {number}: outside the report: '{line}'")
            continue
        if (match := CELL.match(line)) and match.group(1) != "spx_buf_2":
            raise LibcheckError(f"OpenSTA pair report line {number}: not spx_buf_2: '{line}'")
        if match := ARC.match(line):
            if match.group(1) != match.group(3):
                raise LibcheckError(f"OpenSTA pair report line {number}: not a buffer's arc: '{line}'")
            arc, slew = ("rise" if match.group(3) == "^" else "fall"), None
        elif (match := FIRST_AXIS.match(line)) and match.group(1) == "input_net_transition":
            slew = float(match.group(2))
        elif (match := RESULT.match(line)) and match.group(1) == "Delay":
            if arc is None or slew is None or arc in found:
                raise LibcheckError(f"OpenSTA pair report line {number}: a delay of no arc or a second one")
            found[arc] = (float(match.group(2)), slew)
        elif match := SCALE.match(line):
            if float(match.group(1)) != 1.0:
                raise LibcheckError(f"OpenSTA pair report line {number}: the timer scales the table")
        elif not (CELL.match(line) or FIRST_AXIS.match(line) or SECOND_AXIS.match(line) or ROW.match(line)
                  or BRACKET.match(line) or RESULT.match(line) or any(pattern.match(line) for pattern in IGNORED)):
            raise LibcheckError(f"OpenSTA pair report line {number}: not read: '{line}'")
    if not finished:
        raise LibcheckError("the OpenSTA pair report ends early")
    for edge in ("rise", "fall"):
        if edge not in found:
            raise LibcheckError(f"OpenSTA gave no {edge} delay of spx_buf_2 behind spx_inv_1")
    return found


def pair(lib_folder, folder, runs):
    """OpenSTA's and ngspice's tpLH - tpHL of spx_buf_2 behind spx_inv_1, in
    ps, and the slews of spx_inv_1's edge in ps from each."""
    lib_path = Path(lib_folder) / f"{liberty.library_name(PAIR_CORNER)}.lib"
    if not lib_path.is_file():
        raise LibcheckError(f"{lib_path}: no such file")
    log = Path(folder) / "spec" / PAIR_BENCH / PAIR_CORNER / "run.log"
    if not log.is_file():
        raise LibcheckError(f"{log}: no such file; run signoff sim signoff/spx.toml {PAIR_BENCH}")
    figures = benches.logged(log)
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    (runs / "pair.tcl").write_text(pair_script(lib_path))
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "pair.tcl"], cwd=runs,
                                capture_output=True, text=True, timeout=STA_TIMEOUT)
    except FileNotFoundError:
        raise LibcheckError("sta (OpenSTA) is not on PATH") from None
    (runs / "pair.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr.strip():
        raise LibcheckError(f"OpenSTA exited {result.returncode} on the pair, see {runs / 'pair.log'}")
    timed = read_pair(result.stdout)
    return {"timer_ps": (timed["rise"][0] - timed["fall"][0]) * 1e3,
            "ngspice_ps": benches.number(figures, "spx_buf_2_library_mismatch_ps"),
            "timer_slews_ps": (timed["rise"][1] * 1e3, timed["fall"][1] * 1e3),
            "ngspice_slews_ps": (benches.number(figures, "lib_rise_slew") * 1e12,
                                 benches.number(figures, "lib_fall_slew") * 1e12)}


def write_report(found, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["cell", "corner", "slew_ps", "load_ff", "timer_ps", "ngspice_ps", "error_ps", "limit_ps"])
        for point in found:
            writer.writerow([point.cell, point.corner, f"{point.slew_ns * 1e3:.3f}", f"{point.load_pf * 1e3:.3f}",
                             f"{point.timer_ps:.4f}", f"{point.spice_ps:.4f}", f"{point.error_ps:.4f}",
                             f"{point.limit_ps:g}"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m span.libcheck")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--source", default="cells", help="folder of the template netlists")
    parser.add_argument("--lib", default="lib", help="folder of the Liberty files, one a corner")
    parser.add_argument("--netlists", default="build/extracted", help="folder of the netlists of signoff extract")
    parser.add_argument("--runs", default="build/libcheck", help="folder of the run folders and the report")
    parser.add_argument("--slews", help="input slews in ns, comma-separated, in place of the midpoints")
    parser.add_argument("--edges", default=str(edges.SHAPES), help="the input edges that the Liberty declares")
    parser.add_argument("--second", help=f"signoff sim's folder of the {SECOND_BENCH} bench, to compare with")
    parser.add_argument("--pair", help=f"signoff sim's folder of the {PAIR_BENCH} bench, to compare with")
    parser.add_argument("-j", "--jobs", type=int, help="ngspice runs at once; default the machine's cores")
    arguments = parser.parse_args(argv)
    try:
        cells = [benches.spx_cell(name, arguments.source) for name in arguments.cells]
        grid = {}
        for cell in cells:
            slews, loads = points(cell.drive)
            if arguments.slews:
                slews = tuple(round(float(value), 6) for value in arguments.slews.split(","))
            grid[cell.name] = (slews, loads)
        corners = list(characterise.CORNERS)
        runs = Path(arguments.runs)
        shapes = declared_shapes(arguments.lib, corners, arguments.edges)
        timed = {corner: timer(Path(arguments.lib) / f"{liberty.library_name(corner)}.lib", cells, grid,
                               runs / "sta" / corner)
                 for corner in corners}
        simulated = spice(cells, corners, grid, arguments.netlists, runs / "ngspice",
                          arguments.jobs or os.cpu_count() or 1, report=lambda line: None, shapes=shapes)
        found = compare(cells, corners, grid, timed, simulated)
        if arguments.second:
            against_second(found, arguments.second)
        if arguments.pair:
            figures = pair(arguments.lib, arguments.pair, runs / "pair")
    except (OSError, ValueError, RuntimeError) as error:
        print(f"libcheck: {error}", file=sys.stderr)
        return 1
    write_report(found, runs / "report.csv")
    if arguments.pair:
        print(f"spx_buf_2 behind spx_inv_1 ({PAIR_CORNER}): timer {figures['timer_ps']:+.3f} ps, ngspice "
              f"{figures['ngspice_ps']:+.3f} ps, error {figures['timer_ps'] - figures['ngspice_ps']:+.3f} ps; "
              f"spx_inv_1's edge {figures['timer_slews_ps'][0]:.1f} and {figures['timer_slews_ps'][1]:.1f} ps "
              f"in the timer, {figures['ngspice_slews_ps'][0]:.1f} and {figures['ngspice_slews_ps'][1]:.1f} ps "
              "in ngspice (rise and fall)")
    failed = [point for point in found if not point.passed]
    for cell in cells:
        for corner in corners:
            print(f"worst: {worst([point for point in found if (point.cell, point.corner) == (cell.name, corner)]).describe()}")
    for point in failed:
        print(f"past the limit: {point.describe()}")
    print(f"libcheck: {len(found)} points, {len(failed)} past their limit; {runs / 'report.csv'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
