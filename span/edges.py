"""The library's input edges: the rising and falling output edges of the
extracted spx_clkbuf_4 on its standard load at the typical corner, each
normalised to time from its 50% point in units of its 20% to 80% time
against the share of the swing. Characterisation stretches them to each
index slew, and the Liberty declares them as driver waveforms."""

import argparse
import math
import os
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

SOURCE_CELL = "spx_clkbuf_4"
SOURCE_CORNER = "typ_1p20V_25C"
SHAPES = Path("lib/spx_edges.toml")

# the normalised voltage index of the driver waveforms; the last point is
# placed where the edge reaches 99.9%, because the tail only nears the rail
SHARES = (0.0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95,
          0.98, 0.99, 0.995, 1.0)
LAST_SHARE = 0.999
EDGES = ("rise", "fall")

# the shape of a file must be normalised to this, in units of its slew
NORMALISED = 1e-4
# a regenerated shape must match the committed one to this
AGREEMENT = 2e-3

PROBE_RAMP = 80e-12 / 0.6
PROBE_PERIOD = 4e-9
PROBE_START = 0.2e-9
PROBE_STEP = 0.2e-12
DIGITS = 5


class EdgeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Shape:
    edge: str
    # time from the 50% point in 20% to 80% times, one for each share
    times: tuple
    shares: tuple = SHARES

    def at(self, share):
        """The normalised time at which the edge reaches a share of the swing."""
        for index in range(1, len(self.shares)):
            low, high = self.shares[index - 1], self.shares[index]
            if low <= share <= high:
                part = (share - low) / (high - low)
                return self.times[index - 1] + part * (self.times[index] - self.times[index - 1])
        raise EdgeError(f"share {share} lies outside the {self.edge} shape")

    @property
    def length(self):
        """From the first point to the last, in slews."""
        return self.times[-1] - self.times[0]

    def points(self, slew, start, low, high):
        """(seconds, volts) of the edge stretched to a 20% to 80% time of
        `slew` seconds, starting at `start` at the level `low`."""
        return [(start + (time - self.times[0]) * slew, low + share * (high - low))
                for time, share in zip(self.times, self.shares)]

    def crossing(self, slew, start, share):
        """The time of a share's crossing of the stretched edge."""
        return start + (self.at(share) - self.times[0]) * slew


def check_shape(shape, where):
    """A shape must rise through SHARES from 0 to 1 with its times strictly
    increasing, its 50% point at 0 and 0.8 - 0.2 at exactly one slew."""
    if shape.edge not in EDGES:
        raise EdgeError(f"{where}: no edge named {shape.edge!r}; rise or fall")
    if tuple(shape.shares) != SHARES:
        raise EdgeError(f"{where}: the {shape.edge} shares are not the index {', '.join(map(str, SHARES))}")
    if len(shape.times) != len(SHARES):
        raise EdgeError(f"{where}: {len(shape.times)} times of the {shape.edge} edge for {len(SHARES)} shares")
    for time in shape.times:
        if not isinstance(time, (int, float)) or isinstance(time, bool) or not math.isfinite(time):
            raise EdgeError(f"{where}: the {shape.edge} time {time!r} is not a finite number")
    for index in range(1, len(shape.times)):
        if shape.times[index] <= shape.times[index - 1]:
            raise EdgeError(f"{where}: the {shape.edge} edge is not monotonic: it reaches "
                            f"{shape.shares[index]} at {shape.times[index]} and {shape.shares[index - 1]} "
                            f"at {shape.times[index - 1]}")
    middle = shape.at(0.5)
    if abs(middle) > NORMALISED:
        raise EdgeError(f"{where}: the {shape.edge} edge reaches 50% at {middle}, not at 0")
    width = shape.at(0.8) - shape.at(0.2)
    if abs(width - 1) > NORMALISED:
        raise EdgeError(f"{where}: the {shape.edge} edge takes {width} from 20% to 80%, not 1")
    return shape


def load(path=SHAPES):
    """{edge: Shape} of a shapes file; anything missing, garbled or not
    normalised raises."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise EdgeError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise EdgeError(f"{path}: {error}") from None
    shares = data.get("shares")
    if not isinstance(shares, list):
        raise EdgeError(f"{path}: no list of shares")
    shapes = {}
    for edge in EDGES:
        times = data.get(edge, {}).get("times") if isinstance(data.get(edge), dict) else None
        if not isinstance(times, list):
            raise EdgeError(f"{path}: no [{edge}] times")
        extra = sorted(set(data[edge]) - {"times"})
        if extra:
            raise EdgeError(f"{path}: unknown keys in [{edge}]: {', '.join(extra)}")
        shapes[edge] = check_shape(Shape(edge, tuple(times), tuple(shares)), str(path))
    unknown = sorted(set(data) - {"shares", "source", "corner", "load_ff", "input", *EDGES})
    if unknown:
        raise EdgeError(f"{path}: unknown keys {', '.join(unknown)}")
    return shapes


# measuring the shapes

def crossings(times, volts, level):
    """Every time at which the samples pass `level`, with the direction."""
    found = []
    for index in range(1, len(times)):
        first, second = volts[index - 1] - level, volts[index] - level
        if first < 0 <= second or first >= 0 > second:
            part = first / (first - second)
            found.append((times[index - 1] + part * (times[index] - times[index - 1]), second > first))
    return found


def shape_of(times, volts, low, high, edge):
    """The normalised shape of one edge in a window of samples that holds
    that edge alone. Below 50% each share is taken at its last crossing
    before the 50% point and above it at the first after, so the kick that
    the input couples onto the output before the edge is left out."""
    share = [(volt - low) / (high - low) for volt in volts]
    middle = [time for time, rising in crossings(times, share, 0.5) if rising]
    if len(middle) != 1:
        raise EdgeError(f"the {edge} edge passes 50% {len(middle)} times in its window")
    middle = middle[0]
    found = []
    for level in SHARES:
        level = min(level, LAST_SHARE)
        before = [time for time, rising in crossings(times, share, level) if rising and time <= middle]
        after = [time for time, rising in crossings(times, share, level) if rising and time >= middle]
        if level == 0.0:
            # where it last leaves the rail it started from
            if not before:
                raise EdgeError(f"the {edge} edge never leaves its rail before 50%")
            found.append(before[-1])
        elif level < 0.5:
            if not before:
                raise EdgeError(f"the {edge} edge does not reach {level} before 50%")
            found.append(before[-1])
        elif level == 0.5:
            found.append(middle)
        else:
            if not after:
                raise EdgeError(f"the {edge} edge does not reach {level} after 50%")
            found.append(after[0])
    slew = found[SHARES.index(0.8)] - found[SHARES.index(0.2)]
    if slew <= 0:
        raise EdgeError(f"the {edge} edge has no positive 20% to 80% time")
    normalised = tuple((time - middle) / slew for time in found)
    return check_shape(Shape(edge, normalised), f"the {edge} edge"), slew


def probe_deck(netlist, model, temp, vdd, load_ff):
    """spx_clkbuf_4 driven by a copy of itself that carries its standard
    load, into the standard load, one period of an 80 ps clock."""
    stop = PROBE_START + 2 * PROBE_PERIOD
    return "\n".join([
        f"* driver edges: {SOURCE_CELL} on {load_ff:g} fF, written by span.edges",
        f".lib cornerMOSlv.lib {model}",
        f".temp {temp:g}",
        f".include {Path(netlist).resolve()}",
        f"vsupply vdd 0 {vdd:g}",
        f"vin a 0 pulse(0 {vdd:g} {PROBE_START:g} {PROBE_RAMP:.6g} {PROBE_RAMP:.6g} "
        f"{PROBE_PERIOD / 2 - PROBE_RAMP:.6g} {PROBE_PERIOD:g})",
        f"xdrive a b vdd 0 {SOURCE_CELL}",
        f"cdrive b 0 {load_ff:g}f",
        f"xdut b y vdd 0 {SOURCE_CELL}",
        f"cload y 0 {load_ff:g}f",
        ".control",
        f"tran {PROBE_STEP:g} {stop:g} 0 {PROBE_STEP:g}",
        "wrdata edges.txt v(y)",
        ".endc",
        ".end"]) + "\n"


def windows():
    """The window of the second period's rising and falling output edges."""
    start = PROBE_START + PROBE_PERIOD
    return {"rise": (start, start + PROBE_PERIOD / 2), "fall": (start + PROBE_PERIOD / 2, start + PROBE_PERIOD)}


def read_samples(path):
    times, volts = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            time, volt = float(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            raise EdgeError(f"{path}:{number}: unreadable sample {line.strip()!r}") from None
        times.append(time)
        volts.append(volt)
    if len(times) < 100:
        raise EdgeError(f"{path}: {len(times)} samples, the run stopped early")
    return times, volts


def measure(netlist, folder):
    """{edge: (Shape, slew in seconds)} of the source cell, from one ngspice run."""
    from . import benches, characterise
    corner = characterise.CORNERS[SOURCE_CORNER]
    load_ff = benches.STANDARD_LOAD[benches.drive_of(SOURCE_CELL)]
    if not Path(netlist).is_file():
        raise EdgeError(f"no netlist {netlist}; run signoff extract first")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(characterise.spiceinit())
    (folder / "deck.sp").write_text(probe_deck(netlist, corner.model, corner.temp, corner.vdd, load_ff))
    (folder / "edges.txt").unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=600, env=dict(os.environ, PDK="ihp-sg13g2"))
    except FileNotFoundError:
        raise EdgeError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise EdgeError("ngspice ran past 600 s") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    characterise.check_errors(result.stdout + result.stderr, "driver edges")
    if result.returncode != 0 or not (folder / "edges.txt").is_file():
        raise EdgeError(f"ngspice failed on the driver edges, see {folder / 'run.log'}")
    times, volts = read_samples(folder / "edges.txt")
    return shapes_of(times, volts, corner.vdd), load_ff


def shapes_of(times, volts, vdd):
    """{edge: (Shape, slew)} of the output samples of the probe's run."""
    found = {}
    for edge, (begin, end) in windows().items():
        inside = [index for index, time in enumerate(times) if begin <= time <= end]
        low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        found[edge] = shape_of([times[index] for index in inside], [volts[index] for index in inside],
                               low, high, edge)
    return found


def text_of(found, load_ff):
    lines = [f"# written by span edges (make edges) from the extracted {SOURCE_CELL} at {SOURCE_CORNER},",
             f"# driven by a copy of itself, on its standard load of {load_ff:g} fF. Generated file: edit",
             "# span/edges.py, not this file. Times are from the 50% point in units of the 20% to 80%",
             "# time of the edge, one for each share of the swing; the last share is placed at 99.9%.",
             f'source = "{SOURCE_CELL}"', f'corner = "{SOURCE_CORNER}"', f"load_ff = {load_ff:g}",
             f"shares = [{', '.join(f'{share:g}' for share in SHARES)}]"]
    for edge in EDGES:
        shape, slew = found[edge]
        lines += ["", f"[{edge}]", f"# the source edge's 20% to 80% time was {slew * 1e12:.2f} ps",
                  f"times = [{', '.join(f'{time:.{DIGITS}f}' for time in shape.times)}]"]
    return "\n".join(lines) + "\n"


def compare(committed, measured, where):
    """Differences, in slews, past AGREEMENT between two sets of shapes."""
    problems = []
    for edge in EDGES:
        for share, first, second in zip(SHARES, committed[edge].times, measured[edge].times):
            if abs(first - second) > AGREEMENT:
                problems.append(f"{where}: the {edge} edge reaches {share} at {second:.5f} in this build "
                                f"and at {first:.5f} in the committed shapes")
    return problems


# tests/cases/edge_source.sp measures the source cell's edges apart from this
# module, through signoff sim, at these shares
SECOND_BENCH = "edge_source"
SECOND_SHARES = {"05": 0.05, "20": 0.2, "80": 0.8, "95": 0.95, "98": 0.98}
SECOND_TOLERANCE = 0.01


def against_second(shapes, folder):
    """Differences past SECOND_TOLERANCE, in slews, between the shapes and
    the second deck's normalised crossing times."""
    from . import benches
    log = Path(folder) / "spec" / SECOND_BENCH / SOURCE_CORNER / "run.log"
    if not log.is_file():
        raise EdgeError(f"{log}: no such file; run signoff sim signoff/spx.toml {SECOND_BENCH}")
    try:
        figures = benches.logged(log)
        problems = []
        for edge in EDGES:
            for label, share in SECOND_SHARES.items():
                measured = benches.number(figures, f"{edge}_{label}_slews")
                if abs(measured - shapes[edge].at(share)) > SECOND_TOLERANCE:
                    problems.append(f"the {edge} edge reaches {share} at {measured:+.4f} slews in {SECOND_BENCH} "
                                    f"and at {shapes[edge].at(share):+.4f} in the shapes")
    except benches.BenchError as error:
        raise EdgeError(str(error)) from None
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="span edges")
    parser.add_argument("--netlist", default=f"build/extracted/{SOURCE_CELL}.spice")
    parser.add_argument("--runs", default="build/edges")
    parser.add_argument("--out", default=str(SHAPES), help="write the shapes here")
    parser.add_argument("--check", metavar="SHAPES", help="compare with these shapes and write nothing")
    parser.add_argument("--second", metavar="FOLDER",
                        help=f"compare the committed shapes with signoff sim's run of {SECOND_BENCH} and write nothing")
    arguments = parser.parse_args(argv)
    try:
        if arguments.second:
            problems = against_second(load(SHAPES), arguments.second)
            for problem in problems:
                print(f"span edges: {problem}", file=sys.stderr)
            if problems:
                return 1
            print(f"span edges: {SHAPES} agrees with {SECOND_BENCH} within {SECOND_TOLERANCE} slews "
                  f"at {len(SECOND_SHARES)} shares of each edge")
            return 0
        found, load_ff = measure(arguments.netlist, arguments.runs)
        text = text_of(found, load_ff)
        (Path(arguments.runs) / "spx_edges.toml").write_text(text)
        measured = load(Path(arguments.runs) / "spx_edges.toml")
        if arguments.check:
            problems = compare(load(arguments.check), measured, arguments.check)
            for problem in problems:
                print(f"span edges: {problem}", file=sys.stderr)
            if problems:
                return 1
            print(f"span edges: {arguments.check} holds the edges of this build within {AGREEMENT} slews")
            return 0
        Path(arguments.out).write_text(text)
        for edge in EDGES:
            shape, slew = found[edge]
            print(f"{edge}: {slew * 1e12:.2f} ps from 20% to 80%, 98% at {shape.at(0.98):+.3f} slews")
        print(f"wrote {arguments.out}")
    except EdgeError as error:
        print(f"span edges: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
