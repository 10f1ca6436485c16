import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import benches

BENCHES = ("balance", "chain", "slew")
WRITERS = {"balance": benches.balance, "chain": benches.chain, "slew": benches.slew}
LOCKED = {"balance": "{}_mismatch_ps", "chain": "{}_dcd_pct", "slew": "{}_slew_mismatch_ps"}

# the whole decks' maximum step, which keeps the per-cell figures within TOLERANCE of theirs
STEP = "5p"

# a split figure must equal the whole deck's within these, by unit of its name
TOLERANCE = {"ps": 0.05, "pct": 0.01}
COMPARED_PAIRS = ("spx_inv_1", "spx_clkbuf_4")

# ngspice goes on after most errors and still exits 0, so its output is searched
TROUBLE = re.compile(r"\berror\b|\bfailed\b|\babort|timestep too small|singular matrix|"
                     r"no such|not found|can't find|unknown", re.I)
FIGURE = re.compile(r"^\s*(\w+)\s*=(.*)$")
NGSPICE_SUMMARY = {"stack"}
# a delay or an integral is printed with the times it was taken at
TRAILER = re.compile(r"^(\s+(targ|trig|from|to|at)=\s*[-+]?\d[\d.]*(e[-+]?\d+)?)*\s*$", re.I)


class SplitError(RuntimeError):
    pass


# decks

def pairs(bench, cells="cells"):
    """(spx cell, kit neighbour) of every built cell that the bench holds, in NEIGHBOURS order."""
    if bench not in BENCHES:
        raise SplitError(f"no bench {bench!r}; the benches are {', '.join(BENCHES)}")
    built = benches.built(cells)
    if bench == "slew":
        return [(name, benches.CLOCK_BUFFERS[name]) for name in built if benches.is_clock_buffer(name)]
    return [(name, benches.NEIGHBOURS[name]) for name in built]


def deck(bench, names, cells="cells"):
    """The bench of NAMES in one transient, as python -m span.benches writes it."""
    cells_of_deck = [benches.spx_cell(name, cells) if name.startswith("spx_") else benches.kit_cell(name)
                     for name in names]
    return WRITERS[bench](cells_of_deck, step=STEP)


def measures(text):
    """Names of every measurement of a deck, in lower case, as ngspice prints them."""
    names = [name.lower() for name in re.findall(r"^\.meas\s+tran\s+(\w+)", text, re.M | re.I)]
    if not names:
        raise SplitError("the deck has no measurement")
    return names


def supplied(text, header, netlist):
    """The deck with the corner's header and the cells' netlists included after its title line."""
    lines = text.splitlines()
    return "\n".join(lines[:1] + [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
                     + lines[1:]) + "\n"


def subcircuits(netlist):
    """Lines of each subcircuit of a netlist, by lower-case name."""
    found = {}
    for match in re.finditer(r"^\s*\.subckt\s+(\S+)(.*?)^\s*\.ends", Path(netlist).read_text(), re.M | re.I | re.S):
        found[match.group(1).lower()] = match.group(2).count("\n")
    return found


# one ngspice run

def spiceinit(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SplitError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    return kit.read_text() + "\nset num_threads=1\nset norefvalue\n"


def parse(text, expected):
    """The figures of one run's output, which must hold every expected name
    once with a finite value and no trouble line."""
    found = {}
    for line in text.splitlines():
        if TROUBLE.search(line):
            raise SplitError(f"ngspice reported trouble: {line.strip().replace('=', ' ')}")
        match = FIGURE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        # ngspice's own summary lines (Stack = 0 bytes.) are no measurement
        if name not in expected:
            continue
        if name in found:
            raise SplitError(f"{name} was printed twice")
        found[name] = value_of(name, match.group(2))
    missing = [name for name in expected if name not in found]
    if missing:
        raise SplitError(f"{len(missing)} of {len(expected)} measurements were not printed, "
                         f"the first {missing[0]}")
    return found


def value_of(name, text):
    """The finite number printed for NAME, and nothing after it but the times it was taken at."""
    parts = text.split(None, 1)
    value = parts[0] if parts else ""
    if len(parts) > 1 and not TRAILER.match(" " + parts[1]):
        raise SplitError(f"{name} was printed with {parts[1].strip()!r} after its value")
    try:
        number = float(value)
    except ValueError:
        raise SplitError(f"{name} was printed as {value!r}, not a number") from None
    if not math.isfinite(number):
        raise SplitError(f"{name} was printed as {value!r}, not a finite number")
    return number


def simulate(text, folder, init):
    """Run one deck in its own folder and return its figures."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=environment, timeout=900)
    except FileNotFoundError:
        raise SplitError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SplitError(f"ngspice did not end within 900 s in {folder}") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SplitError(f"ngspice exited with {result.returncode} in {folder}")
    try:
        return parse(result.stdout + "\n" + result.stderr, measures(text))
    except SplitError as error:
        raise SplitError(f"{folder}: {error}") from None


def run_all(jobs, workers, init):
    """Run every (label, deck, folder) of JOBS on WORKERS one-thread ngspice
    processes; returns the figures by label, or raises with every failure."""
    def one(job):
        label, text, folder = job
        try:
            return label, simulate(text, folder, init), None
        except SplitError as error:
            return label, None, str(error)

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        results = list(pool.map(one, jobs))
    failures = [f"{label}: {error}" for label, _, error in results if error]
    if failures:
        raise SplitError("\n".join(failures))
    return {label: figures for label, figures, _ in results}


# the bench as a signoff command

def required(bench, names):
    """The locked figure of every cell, and for balance and slew each settle margin."""
    wanted = [LOCKED[bench].format(name).lower() for name in names]
    if bench != "chain":
        for name in names:
            wanted += [figure.lower() for figure in benches.settle_names(name)
                       if bench == "slew" or "_ramp" not in figure]
    return wanted


def collect(bench, order, per_deck):
    """Every figure of every deck, each name once, from the first deck that
    holds it; fails on any locked figure or settle margin that is missing."""
    figures = {}
    for label, names in order:
        found = per_deck[label]
        absent = [figure for figure in required(bench, names) if figure not in found]
        if absent:
            raise SplitError(f"{label}: {absent[0]} was not measured, so a node is unsettled or a figure is lost")
        for name, value in found.items():
            figures.setdefault(name, value)
    return figures


def bench_command(bench, header, netlist, folder, cells="cells", workers=None):
    """Run the per-cell decks of one bench at one corner and return its figures."""
    chosen = pairs(bench, cells)
    if not chosen:
        raise SplitError(f"no built cell belongs to the {bench} bench")
    held = subcircuits(netlist)
    lost = [name for pair in chosen for name in pair if name.lower() not in held]
    if lost:
        raise SplitError(f"{netlist} holds no subcircuit {', '.join(lost)}; list it in the bench's cell")
    init = spiceinit()
    jobs, order = [], []
    for spx, kit in chosen:
        text = supplied(deck(bench, [spx, kit], cells), header, netlist)
        jobs.append((spx, text, Path(folder) / spx))
        order.append((spx, [spx, kit]))
    # the largest pairs start first, so that no long deck is left to run alone at the end
    jobs.sort(key=lambda job: -sum(held[name.lower()] for name in dict(order)[job[0]]))
    per_deck = run_all(jobs, workers or len(os.sched_getaffinity(0)), init)
    return collect(bench, order, per_deck)


def printed(figures):
    return "".join(f"{name} = {value:.6e}\n" for name, value in figures.items())


def signoff_main(bench, cells, workers):
    environment = {key: os.environ.get(f"SIGNOFF_{key}") for key in ("HEADER", "NETLIST", "DIR")}
    unset = [f"SIGNOFF_{key}" for key, value in environment.items() if not value]
    if unset:
        raise SplitError(f"{', '.join(unset)} not set; signoff runs this command for a [[bench]]")
    folder = Path(environment["DIR"])
    log = folder / "run.log"
    log.unlink(missing_ok=True)
    figures = bench_command(bench, environment["HEADER"], environment["NETLIST"], folder, cells, workers)
    # run.log is where python -m span.benches --table and span.drift read a bench's figures
    text = printed(figures)
    log.write_text(text)
    sys.stdout.write(text)


# whole deck against per-cell decks

def unit(name):
    """The unit that a figure is compared in, and its factor from the printed value."""
    if name.endswith("_pct"):
        return "pct", 1.0
    if name.endswith(("_duty_in", "_duty_out")):
        return "pct", 100.0
    if "_settled" in name:
        return None, 1.0
    if name.endswith("_ps"):
        return "ps", 1.0
    if name.endswith(("_lh", "_hl")):
        return "ps", 1e12
    return None, 1.0


def differences(whole, split):
    """(name, unit, whole, split, difference) of every figure of SPLIT that
    is compared, largest magnitude first; a figure of SPLIT that the whole
    deck lacks, or the reverse, raises."""
    lost = sorted(set(whole) ^ set(split))
    if lost:
        raise SplitError(f"{len(lost)} figures are not in both runs, the first {lost[0]}")
    rows = []
    for name in split:
        kind, factor = unit(name)
        if kind:
            rows.append((name, kind, whole[name] * factor, split[name] * factor,
                         (split[name] - whole[name]) * factor))
    return sorted(rows, key=lambda row: -abs(row[4]))


def beyond(rows):
    return [row for row in rows if abs(row[4]) > TOLERANCE[row[1]]]


def worst_by_unit(rows):
    worst = {}
    for row in rows:
        if row[1] not in worst or abs(row[4]) > abs(worst[row[1]][4]):
            worst[row[1]] = row
    return worst


def compare_decks(netlists, out, cells="cells", chosen=COMPARED_PAIRS, workers=None):
    """Simulate each bench of the CHOSEN cells and their kit neighbours as one
    whole deck and as per-cell decks, at both corners, and return the
    compared rows by (bench, corner)."""
    init = spiceinit()
    netlist_folder = Path(netlists)
    out = Path(out)
    jobs, plans = [], []
    for corner in benches.CORNERS:
        model, vdd, temp = benches.CORNERS[corner]
        header = out / corner / "header.spice"
        header.parent.mkdir(parents=True, exist_ok=True)
        header.write_text(f"* {corner}\n.lib cornerMOSlv.lib {model}\n.temp {temp}\n.param vdd={vdd}\n")
        for bench in BENCHES:
            selected = [pair for pair in pairs(bench, cells) if pair[0] in chosen]
            if not selected:
                continue
            names = [name for pair in selected for name in pair]
            paths = [netlist_folder / f"{name}.spice" for name in names]
            missing = [str(path) for path in paths if not path.is_file()]
            if missing:
                raise SplitError(f"no extracted netlist {', '.join(missing)}")
            netlist = out / corner / bench / "cells.spice"
            netlist.parent.mkdir(parents=True, exist_ok=True)
            netlist.write_text("".join(path.read_text() + "\n" for path in paths))
            whole = f"{bench}/{corner}/whole"
            jobs.append((whole, supplied(deck(bench, names, cells), header, netlist), out / whole))
            labels = []
            for spx, kit in selected:
                label = f"{bench}/{corner}/{spx}"
                jobs.append((label, supplied(deck(bench, [spx, kit], cells), header, netlist), out / label))
                labels.append(label)
            plans.append((bench, corner, whole, labels))
    # a whole deck of one pair is its per-cell deck, and runs once
    first, unique = {}, []
    for label, text, folder in jobs:
        if text not in first:
            first[text] = label
            unique.append((label, text, folder))
    ran = run_all(unique, workers or len(os.sched_getaffinity(0)), init)
    figures = {label: ran[first[text]] for label, text, _ in jobs}
    results = {}
    for bench, corner, whole, labels in plans:
        split = {}
        for label in labels:
            split.update(figures[label])
        results[bench, corner] = differences(figures[whole], split)
    return results


def report(results):
    """Print the largest difference of each bench and corner and every one
    past its tolerance; returns the count of those."""
    failures = 0
    for (bench, corner), rows in results.items():
        if not rows:
            raise SplitError(f"{bench} at {corner}: no figure was compared")
        for kind, row in sorted(worst_by_unit(rows).items()):
            print(f"{bench} {corner}: largest {kind} difference {row[4]:+.4f} in {row[0]} "
                  f"(whole {row[2]:.4f}, per cell {row[3]:.4f}), tolerance {TOLERANCE[kind]:g}")
        for row in beyond(rows):
            failures += 1
            print(f"{bench} {corner}: {row[0]} per cell {row[3]:.4f} differs from the whole deck's "
                  f"{row[2]:.4f} by {row[4]:+.4f}, past {TOLERANCE[row[1]]:g}")
    return failures


def run_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() not in NGSPICE_SUMMARY:
            figures[match.group(1).lower()] = value_of(match.group(1).lower(), match.group(2))
    return figures


def compare_runs(whole_folders, split_folders):
    """Compared rows by (bench, corner) between the logs of two sets of
    signoff folders, BENCH=FOLDER each."""
    results = {}
    for bench in BENCHES:
        if bench not in whole_folders or bench not in split_folders:
            raise SplitError(f"no folder of the {bench} bench")
        for corner in benches.CORNERS:
            paths = [Path(runs[bench]) / "spec" / bench / corner / "run.log" for runs in (whole_folders, split_folders)]
            try:
                whole, split = (run_figures(path.read_text()) for path in paths)
            except OSError as error:
                raise SplitError(f"{error.filename}: {error.strerror}") from None
            results[bench, corner] = differences(whole, split)
    return results


def cell_table(results, names):
    """The largest difference of each cell over the benches' delay and
    mismatch figures (ps) and its distortion (points), at each corner."""
    header = ["cell"] + [f"{short} {kind}" for short in ("typ", "slow") for kind in ("delay (ps)", "duty (points)")]
    rows = []
    for name in names:
        row = [name]
        for corner in benches.CORNERS:
            for kind in ("ps", "pct"):
                found = [abs(item[4]) for (bench, where), items in results.items() if where == corner
                         for item in items if item[1] == kind and owner(item[0], names) == name]
                row.append(f"{max(found):.4f}" if found else "")
        rows.append(row)
    return benches.list_table(header, rows)


def owner(figure, names):
    """The cell whose name the figure starts with, the longest such name."""
    found = [name for name in names if figure.startswith(name.lower() + "_")]
    return max(found, key=len) if found else None


def folders(entries):
    found = {}
    for entry in entries or []:
        bench, _, folder = entry.partition("=")
        if not folder:
            raise SplitError(f"{entry!r} is not BENCH=FOLDER")
        found[bench] = folder
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m span.split",
                                     description="run a bench as one deck per cell and its kit neighbour")
    parser.add_argument("bench", nargs="?", choices=BENCHES, help="run under signoff, as the bench's command")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--jobs", type=int, help="ngspice processes at once (default: the cores of the affinity mask)")
    parser.add_argument("--compare", metavar="OUT",
                        help="simulate the whole and per-cell decks of spx_inv_1 and spx_clkbuf_4 into OUT and compare")
    parser.add_argument("--netlists", default="build/extracted", help="extracted netlists for --compare")
    parser.add_argument("--whole", nargs="+", metavar="BENCH=FOLDER", help="signoff folders of the whole decks")
    parser.add_argument("--split", nargs="+", metavar="BENCH=FOLDER", help="signoff folders of the per-cell decks")
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench:
            signoff_main(arguments.bench, arguments.cells, arguments.jobs)
            return 0
        if arguments.compare:
            return 1 if report(compare_decks(arguments.netlists, arguments.compare, arguments.cells,
                                             workers=arguments.jobs)) else 0
        if arguments.whole or arguments.split:
            results = compare_runs(folders(arguments.whole), folders(arguments.split))
            failures = report(results)
            names = [name for spx in benches.built(arguments.cells) for name in (spx, benches.NEIGHBOURS[spx])]
            print(cell_table(results, names), end="")
            return 1 if failures else 0
        parser.error("give a bench, --compare, or --whole and --split")
    except (SplitError, benches.BenchError, OSError) as error:
        message = str(error).replace("\n", "\nspan.split: ")
        print(f"span.split: {message}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
