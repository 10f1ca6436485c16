"""Characterisation of the cells from SPAN's own ngspice runs.

Each cell is simulated on the netlist that `signoff extract` wrote
(build/extracted/CELL.spice), with the kit's device models, at the corners
of the architecture's Characterisation section. Every input is driven by
the library's rising or falling edge (span.edges), stretched so that its
20% to 80% time is the index slew. One job is one ngspice
process in a run folder of its own: the two timing arcs of a cell at a
corner (output rising, output falling) each sweep the whole 8 by 8 table
inside one process, and two more jobs measure the input capacitance and the
leakage. A job that fails stops the run with the cell, corner and job named;
no figure is ever taken as zero.
"""

import json
import math
import os
import re
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import benches, edges

# the kit's index leaves a clock buffer's working range between two points on
# both axes, so the slews are dense up to 160 ps and the loads run in octaves
# of the drive's standard load; the kit's largest slew and load of each drive
# close the index, so max_transition and max_capacitance stay inside it
SLEWS_NS = (0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1.0, 2.5074)
LOAD_FACTORS = (0.25, 0.5, 1, 2, 4, 8)
LEAST_LOAD_PF = 0.001
KIT_LARGEST_LOAD_PF = 0.3

# slews are measured from 20% to 80% of the swing, delays at 50%
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
# the input holds still this long before its edge starts
START = 10e-12
# an output must end within this share of the swing from its rail
SETTLED = 0.01
# the input edge of the capacitance job, an index slew
CAPACITANCE_SLEW_NS = 0.0966
KINDS = ("rise", "fall", "capacitance", "leakage")


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    model: str
    vdd: float
    temp: float


CORNERS = {name: Corner(name, model, vdd, temp) for name, (model, vdd, temp) in benches.CORNERS.items()}


def standard_load(drive):
    return benches.STANDARD_LOAD[drive] * 1e-3


def loads(drive):
    """The load index of a cell of this drive strength, in pF."""
    return ((LEAST_LOAD_PF,) + tuple(round(standard_load(drive) * factor, 6) for factor in LOAD_FACTORS)
            + (round(KIT_LARGEST_LOAD_PF * drive, 6),))


def ramp_seconds(slew_ns):
    """Length of a straight full-swing ramp whose 20% to 80% time is the slew."""
    return slew_ns * 1e-9 / (SLEW_HIGH - SLEW_LOW)


def settle_seconds(drive, load_pf):
    """Time after the input edge that the output is given to reach its rail:
    about five time constants of an output resistance of 40 kOhm / drive,
    well above the slow corner's, plus a nanosecond for the inner stage."""
    return 1e-9 + 40e3 / drive * load_pf * 1e-12


def step_seconds(ramp):
    return min(10e-12, max(1e-12, ramp / 40))


@dataclass(frozen=True)
class Job:
    cell: benches.Cell
    corner: Corner
    kind: str
    netlist: Path
    runs: Path
    # slews and loads of an arc job in place of the cell's own index
    points: tuple = None
    # the rising and falling input edges; default the committed shapes
    shapes: tuple = None

    @property
    def edges(self):
        rise, fall = self.shapes or (None, None)
        if rise is None:
            found = edges.load()
            rise, fall = found["rise"], found["fall"]
        return {"rise": rise, "fall": fall}

    @property
    def axes(self):
        return self.points or (SLEWS_NS, loads(self.cell.drive))

    @property
    def label(self):
        return f"{self.cell.name} {self.corner.name} {self.kind}"

    @property
    def folder(self):
        return self.runs / self.cell.name / self.corner.name / self.kind


def fmt(value):
    return f"{value:.6g}"


def header(job):
    corner = job.corner
    return [f"* {job.label}: written by span.characterise, one run of the characterisation",
            f".lib cornerMOSlv.lib {corner.model}",
            f".temp {fmt(corner.temp)}",
            f".include {job.netlist.resolve()}",
            f"vsupply vdd 0 {fmt(corner.vdd)}"]


def dut(cell):
    return cell.instance("dut", "a", "y")


def input_rises(cell, output_edge):
    """Whether the input rises on this output edge."""
    return (output_edge == "rise") != cell.inverting


def pwl(points):
    return " ".join(f"{time:.6g} {fmt(volts)}" for time, volts in points)


def edge_points(shape, slew_ns, start, low, high):
    """The input's points: held at `low` from 0, then the edge stretched to
    the slew, starting at `start`."""
    return [(0.0, low)] + shape.points(slew_ns * 1e-9, start, low, high)


def arc_deck(job):
    """One ngspice run over the whole table of one output edge: the input
    edge and the load are altered between transients, and each point's
    measurements follow an echoed 'span point I J' line."""
    cell, vdd, edge = job.cell, job.corner.vdd, job.kind
    rising_in = input_rises(cell, edge)
    low, high = (0.0, vdd) if rising_in else (vdd, 0.0)
    in_edge = "rise" if rising_in else "fall"
    shape = job.edges[in_edge]
    slew_from, slew_to = (SLEW_LOW, SLEW_HIGH) if edge == "rise" else (SLEW_HIGH, SLEW_LOW)
    lines = header(job) + [f"vin a 0 pwl(0 {fmt(low)} {START:g} {fmt(low)} {START + 1e-12:g} {fmt(high)})",
                           dut(cell), f"cload y 0 {LEAST_LOAD_PF}p", "", ".control"]
    slews, load_index = job.axes
    for i, slew in enumerate(slews):
        ramp = ramp_seconds(slew)
        length = shape.length * slew * 1e-9
        for j, load in enumerate(load_index):
            stop = START + length + settle_seconds(cell.drive, load)
            # measured a picosecond before the last time point, which may fall short of stop
            end = stop - 1e-12
            lines += [f"echo span point {i} {j}",
                      f"alter cload {load:g}p",
                      f"alter @vin[pwl] = [ {pwl(edge_points(shape, slew, START, low, high))} ]",
                      f"tran 1p {stop:.6g} 0 {step_seconds(ramp):.6g}",
                      f"meas tran delay trig v(a) val={fmt(vdd / 2)} {in_edge}=1 targ v(y) val={fmt(vdd / 2)} {edge}=1",
                      f"meas tran slew trig v(y) val={fmt(vdd * slew_from)} {edge}=1 "
                      f"targ v(y) val={fmt(vdd * slew_to)} {edge}=1",
                      f"meas tran charge integ i(vsupply) from=0 to={end:.6g}",
                      f"meas tran current find i(vsupply) at={end:.6g}",
                      f"meas tran before find v(y) at={START / 2:g}",
                      f"meas tran after find v(y) at={end:.6g}",
                      f"echo span window {end:.6g}"]
    return "\n".join(lines + ["echo span end", ".endc", ".end"]) + "\n"


def capacitance_deck(job):
    """The input rises and falls with the library's edges at a slew near
    the kit's, with the output loaded by the drive's standard load; the
    charge that the input source gives on each edge, over the swing, is the
    pin capacitance of that edge."""
    cell, vdd = job.cell, job.corner.vdd
    ramp = ramp_seconds(CAPACITANCE_SLEW_NS)
    rise, fall_shape = job.edges["rise"], job.edges["fall"]
    load = standard_load(cell.drive)
    settle = settle_seconds(cell.drive, load)
    fall = START + rise.length * CAPACITANCE_SLEW_NS * 1e-9 + settle
    stop = fall + fall_shape.length * CAPACITANCE_SLEW_NS * 1e-9 + settle
    end = stop - 1e-12
    points = (edge_points(rise, CAPACITANCE_SLEW_NS, START, 0.0, vdd)
              + fall_shape.points(CAPACITANCE_SLEW_NS * 1e-9, fall, vdd, 0.0))
    lines = header(job) + [
        f"vin a 0 pwl({pwl(points)})",
        dut(cell), f"cload y 0 {load:g}p",
        f".tran 1p {stop:.6g} 0 {step_seconds(ramp):.6g}",
        f".meas tran charge_rise integ i(vin) from=0 to={fall:.6g}",
        f".meas tran charge_fall integ i(vin) from={fall:.6g} to={end:.6g}",
        f".meas tran top find v(a) at={fall:.6g}",
        f".meas tran bottom find v(a) at={end:.6g}",
        ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(job):
    """Static power with the input held low, then high: the supply's and,
    with the input high, the input source's."""
    vdd = job.corner.vdd
    lines = header(job) + ["vin a 0 dc 0", dut(job.cell), "", ".control",
                           "op", f"let leakage_low = -i(vsupply)*{fmt(vdd)}", "print leakage_low",
                           f"alter vin dc = {fmt(vdd)}",
                           # the input's source gives the gate leakage
                           "op", f"let leakage_high = -(i(vsupply)+i(vin))*{fmt(vdd)}", "print leakage_high",
                           ".endc", ".end"]
    return "\n".join(lines) + "\n"


DECKS = {"rise": arc_deck, "fall": arc_deck, "capacitance": capacitance_deck, "leakage": leakage_deck}


# reading the logs

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


def figures_of(lines, where):
    """The figures printed as 'name = value' in some lines of a log; a value
    that is no number raises."""
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise CharacteriseError(f"{where}: unreadable figure in '{line.strip()}'")
            found[match.group(1).lower()] = value
    return found


def need(found, name, where):
    if name not in found:
        raise CharacteriseError(f"{where}: {name} was not measured")
    return found[name]


def check_errors(log, where):
    for line in log.splitlines():
        if re.match(r"^\s*error\b", line, re.I) or "failed!" in line:
            raise CharacteriseError(f"{where}: ngspice: {line.strip()}")


def read_arc(job, log):
    """The arc's tables from its log: delay and slew in ns, the energy of the
    edge in pJ (supply energy less leakage, less the load's CV^2 where the
    output rises), and the raw supply energy beside it."""
    check_errors(log, job.label)
    vdd, edge = job.corner.vdd, job.kind
    blocks = re.split(r"^\s*span point (\d+) (\d+)\s*$", log, flags=re.M)
    if "span end" not in blocks[-1]:
        raise CharacteriseError(f"{job.label}: the run ended before the last table point")
    slews, load_index = job.axes
    tables = {name: [[None] * len(load_index) for _ in slews] for name in ("delay", "slew", "energy", "supply")}
    for at in range(1, len(blocks), 3):
        i, j, text = int(blocks[at]), int(blocks[at + 1]), blocks[at + 2]
        if i >= len(slews) or j >= len(load_index):
            raise CharacteriseError(f"{job.label}: point {i} {j} lies outside the table")
        where = f"{job.label} at slew {slews[i]} ns, load {load_index[j]} pF"
        window = re.search(r"^\s*span window (\S+)\s*$", text, re.M)
        if window is None:
            raise CharacteriseError(f"{where}: no window line")
        found = figures_of(text.splitlines(), where)
        before, after = need(found, "before", where), need(found, "after", where)
        start_rail, end_rail = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        if abs(before - start_rail) > SETTLED * vdd or abs(after - end_rail) > SETTLED * vdd:
            raise CharacteriseError(f"{where}: the output went from {before:.4g} V to {after:.4g} V, "
                                    f"which is no {edge} from {start_rail:g} V to {end_rail:g} V")
        load = load_index[j] * 1e-12
        supply = -(need(found, "charge", where) - need(found, "current", where) * float(window.group(1))) * vdd
        stored = load * vdd * vdd if edge == "rise" else 0.0
        tables["delay"][i][j] = need(found, "delay", where) * 1e9
        tables["slew"][i][j] = need(found, "slew", where) * 1e9
        tables["energy"][i][j] = (supply - stored) * 1e12
        tables["supply"][i][j] = supply * 1e12
    for name, table in tables.items():
        for i, row in enumerate(table):
            for j, value in enumerate(row):
                if value is None:
                    raise CharacteriseError(f"{job.label}: no {name} at slew {slews[i]} ns, "
                                            f"load {load_index[j]} pF")
    return tables


def read_capacitance(job, log):
    """Rise and fall capacitance of the input in pF."""
    check_errors(log, job.label)
    found = figures_of(log.splitlines(), job.label)
    vdd = job.corner.vdd
    top, bottom = need(found, "top", job.label), need(found, "bottom", job.label)
    if abs(top - vdd) > SETTLED * vdd or abs(bottom) > SETTLED * vdd:
        raise CharacteriseError(f"{job.label}: the input did not swing from 0 V to {vdd:g} V and back")
    rise = -need(found, "charge_rise", job.label) / vdd * 1e12
    fall = need(found, "charge_fall", job.label) / vdd * 1e12
    for name, value in (("rise", rise), ("fall", fall)):
        if value <= 0:
            raise CharacteriseError(f"{job.label}: the {name} capacitance is {value:.4g} pF, not positive")
    return {"rise": rise, "fall": fall}


def read_leakage(job, log):
    """Leakage power in pW with the input low and high."""
    check_errors(log, job.label)
    found = figures_of(log.splitlines(), job.label)
    result = {"low": need(found, "leakage_low", job.label) * 1e12,
              "high": need(found, "leakage_high", job.label) * 1e12}
    for state, value in result.items():
        if value <= 0:
            raise CharacteriseError(f"{job.label}: the leakage with the input {state} is {value:.4g} pW, not positive")
    return result


READERS = {"rise": read_arc, "fall": read_arc, "capacitance": read_capacitance, "leakage": read_leakage}


# running

def spiceinit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharacteriseError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise CharacteriseError(f"{kit}: no such file")
    return kit.read_text() + "\nset num_threads=1\n"


def run(job, timeout=900):
    """Run one job's deck in its own folder and read its figures. Returns
    the figures, the seconds it took and ngspice's peak memory in MiB."""
    if not job.netlist.is_file():
        raise CharacteriseError(f"{job.label}: no netlist {job.netlist}; run signoff extract first")
    folder = job.folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(DECKS[job.kind](job))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    started = time.monotonic()
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=environment)
        # wait4 gives this process's own peak memory
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - started > timeout:
                process.kill()
                os.wait4(process.pid, 0)
                raise CharacteriseError(f"{job.label}: ngspice ran past {timeout} s")
            time.sleep(0.02)
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = time.monotonic() - started
    memory = usage.ru_maxrss / 1024
    text = (folder / "run.log").read_text(errors="replace")
    if process.returncode != 0:
        raise CharacteriseError(f"{job.label}: ngspice exited {process.returncode}, see {folder / 'run.log'}")
    figures = READERS[job.kind](job, text)
    (folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    return figures, seconds, memory


def _work(job):
    try:
        return job, run(job), None
    except CharacteriseError as error:
        return job, None, str(error)


def committed_shapes(path=edges.SHAPES):
    found = edges.load(path)
    return found["rise"], found["fall"]


def jobs_of(cells, corners, netlists, runs, shapes=None):
    shapes = shapes or committed_shapes()
    return [Job(cell, corner, kind, Path(netlists) / f"{cell.name}.spice", Path(runs), shapes=shapes)
            for cell in cells for corner in corners for kind in KINDS]


def run_jobs(jobs, workers, report=print):
    """Jobs through a pool of `workers` processes. Returns {job: (figures,
    seconds, peak MiB)}; any failed job raises, naming all that failed."""
    for job in jobs:
        if not job.netlist.is_file():
            raise CharacteriseError(f"{job.label}: no netlist {job.netlist}; run signoff extract first")
    results, failures = {}, []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for job, outcome, error in pool.map(_work, jobs):
            if error is not None:
                failures.append(error)
                continue
            results[job] = outcome
            report(f"{job.label}: {outcome[1]:.1f} s")
    if failures:
        raise CharacteriseError("\n".join(failures))
    return results


def characterise(cells, corners, netlists, runs, workers, report=print, shapes=None):
    """Every job of the cells at the corners. Returns {(cell, corner):
    {kind: figures}}."""
    results, costs = {}, {}
    jobs = jobs_of(cells, corners, netlists, runs, shapes)
    for job, (figures, seconds, memory) in run_jobs(jobs, workers, report).items():
        key = job.cell.name, job.corner.name
        results.setdefault(key, {})[job.kind] = figures
        seconds_sum, memory_max = costs.get(key, (0.0, 0.0))
        costs[key] = (seconds_sum + seconds, max(memory_max, memory))
    for (cell, corner), (seconds, memory) in costs.items():
        report(f"{cell} {corner}: {seconds:.1f} s of ngspice, peak memory {memory:.0f} MiB")
    return results
