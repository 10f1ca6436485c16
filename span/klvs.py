import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

MATCH = "INFO : Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"
TIMEOUT = 300.0
SCALE = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
KINDS = {"N": "net", "P": "pin", "D": "device", "X": "subcircuit"}


class KlvsError(Exception):
    pass


@dataclass
class Result:
    cell: str
    verdict: str
    seconds: float = 0.0
    reason: str = ""


@dataclass
class Device:
    name: str
    model: str
    terminals: dict
    w: float
    l: float


def kit_runner():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KlvsError("PDK_ROOT is not set")
    runner = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    if not runner.is_file():
        raise KlvsError(f"there is no {runner}")
    return runner


def kit_python():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise KlvsError("PYTHON_EXE, the Python with the klayout module, is not set")
    return python


def stem(gds):
    # the kit's runner names its outputs after the GDS name up to the first dot
    return Path(gds).name.split(".")[0]


# lvsdb reading

class Quoted(str):
    pass


@dataclass
class Node:
    key: str
    items: list = field(default_factory=list)

    def words(self):
        return [item for item in self.items if isinstance(item, str)]

    def children(self, key):
        return [item for item in self.items if isinstance(item, Node) and item.key == key]


def tokens(text):
    position = 0
    while position < len(text):
        char = text[position]
        if char.isspace():
            position += 1
        elif char in "()":
            yield char
            position += 1
        elif char in "'\"":
            end = position + 1
            while end < len(text) and text[end] != char:
                end += 2 if text[end] == "\\" else 1
            if end >= len(text):
                raise KlvsError("unterminated string")
            yield Quoted(re.sub(r"\\(.)", r"\1", text[position + 1:end]))
            position = end + 1
        else:
            end = position
            while end < len(text) and not text[end].isspace() and text[end] not in "()'\"":
                end += 1
            yield text[position:end]
            position = end


def parse(text):
    """The lvsdb body as nested nodes, each keyed by the word before its parenthesis."""
    stack = [Node("")]
    for token in tokens(text):
        items = stack[-1].items
        if token == "(":
            key = ""
            if items and isinstance(items[-1], str) and not isinstance(items[-1], Quoted):
                key = items.pop()
            node = Node(key)
            items.append(node)
            stack.append(node)
        elif token == ")":
            if len(stack) == 1:
                raise KlvsError("unbalanced ')'")
            stack.pop()
        else:
            items.append(token)
    if len(stack) != 1:
        raise KlvsError("unbalanced '('")
    return stack[0]


def cross_reference(report):
    """Circuit pairs of an lvsdb as (layout, schematic, status, problems)."""
    try:
        text = Path(report).read_text()
    except OSError as error:
        raise KlvsError(f"cannot read the report {report}: {error.strerror}")
    header, _, body = text.partition("\n")
    if header.strip() != "#%lvsdb-klayout":
        raise KlvsError(f"{report} is no KLayout LVS database")
    try:
        references = parse(body).children("Z")
    except KlvsError as error:
        raise KlvsError(f"{report}: {error}")
    if len(references) != 1:
        raise KlvsError(f"{report} has {len(references)} cross-reference sections, not one")

    pairs = []
    for circuit in references[0].children("X"):
        names = circuit.words()
        if len(names) < 3:
            raise KlvsError(f"{report}: circuit pair without a status")
        problems = []
        for log in circuit.children("L"):
            for message in log.children("M"):
                if message.words()[:1] == ["E"]:
                    texts = [text for body in message.children("B") for text in body.words()]
                    problems.append(texts[0] if texts else "error without a message")

        # nets, pins, devices and subcircuits whose status is not 1
        unmatched = {}
        for body in circuit.children("Z"):
            for entry in body.items:
                if isinstance(entry, Node) and entry.words()[-1:] != ["1"]:
                    kind = KINDS.get(entry.key, entry.key)
                    unmatched[kind] = unmatched.get(kind, 0) + 1
        problems += [f"{count} unmatched {kind}{'s' if count > 1 else ''}" for kind, count in unmatched.items()]
        pairs.append((names[0], names[1], names[2], problems))
    if not pairs:
        raise KlvsError(f"{report} pairs no circuit")
    return pairs


def verdict(run_folder, name):
    """Match or mismatch with a reason. A match needs the deck's log and its database to agree."""
    run_folder = Path(run_folder)
    log = run_folder / f"{name}.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise KlvsError(f"cannot read the log {log}: {error.strerror}")
    said_match = MATCH in text
    said_mismatch = MISMATCH in text
    if said_match == said_mismatch:
        raise KlvsError(f"{log} gives {'both verdicts' if said_match else 'no verdict'}")
    pairs = cross_reference(run_folder / f"{name}.lvsdb")
    problems = [problem for *_, found in pairs for problem in found]
    unmatched = [layout for layout, _, status, _ in pairs if status != "1"]
    if said_mismatch:
        reason = "; ".join([f"circuit {cell} does not match" for cell in unmatched] + problems[:3])
        return "mismatch", reason or "the log says mismatch"
    if unmatched or problems:
        raise KlvsError(f"{log} says match but {name}.lvsdb does not: {'; '.join(problems[:3])}")
    return "match", ""


# extracted netlist

def value(text):
    text = text.lower()
    try:
        if text[-1:] in SCALE:
            return float(text[:-1]) * SCALE[text[-1]]
        return float(text) * 1e6
    except ValueError:
        raise KlvsError(f"cannot read the value {text}")


def read_devices(netlist):
    """Transistors of a netlist that KLayout extracted, with W and L in um."""
    try:
        raw = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise KlvsError(f"cannot read the netlist {netlist}: {error.strerror}")
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    devices = []
    for line in lines:
        fields = line.split()
        keyword = fields[0].upper()
        if keyword in (".SUBCKT", ".ENDS"):
            continue
        if keyword[0] != "M" or len(fields) < 6:
            raise KlvsError(f"{netlist}: cannot read '{line}'")
        parameters = dict(item.upper().split("=", 1) for item in fields[6:] if "=" in item)
        if "W" not in parameters or "L" not in parameters:
            raise KlvsError(f"{netlist}: {fields[0]} has no W or L")
        terminals = dict(zip("DGSB", fields[1:5]))
        devices.append(Device(fields[0], fields[5], terminals, value(parameters["W"]), value(parameters["L"])))
    return devices


def extracted_devices(run_folder, name):
    return read_devices(Path(run_folder) / f"{name}_extracted.cir")


# runs

def run(cell, gds_folder, cdl_folder, run_root, timeout=TIMEOUT, python=None, runner=None):
    start = time.monotonic()
    gds = Path(gds_folder) / f"{cell}.gds"
    cdl = Path(cdl_folder) / f"{cell}.cdl"
    for path in (gds, cdl):
        if not path.is_file():
            return Result(cell, "error", 0.0, f"there is no {path}")
    try:
        python = python or kit_python()
        runner = runner or kit_runner()
    except KlvsError as error:
        return Result(cell, "error", 0.0, str(error))

    # a stale log or database of an earlier run would be read as this run's
    run_folder = Path(run_root) / cell
    shutil.rmtree(run_folder, ignore_errors=True)
    run_folder.mkdir(parents=True)

    command = [python, str(runner), "--run_mode=deep", f"--layout={gds.resolve()}",
               f"--netlist={cdl.resolve()}", f"--run_dir={run_folder.resolve()}"]
    with open(run_folder / "run_lvs.out", "w") as output:
        # the runner starts klayout through a shell, so the whole group is killed on a time-out
        try:
            process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, start_new_session=True)
        except OSError as error:
            return Result(cell, "error", 0.0, f"cannot start {python}: {error.strerror}")
        try:
            returncode = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            return Result(cell, "error", time.monotonic() - start, f"run_lvs.py timed out after {timeout:g} s")
    seconds = time.monotonic() - start
    if returncode != 0:
        lines = (run_folder / "run_lvs.out").read_text(errors="replace").splitlines()
        errors = [line.split("|")[-1].strip() for line in lines if "ERROR" in line]
        detail = f": {errors[0]}" if errors else ""
        return Result(cell, "error", seconds, f"run_lvs.py exited {returncode}{detail}")
    try:
        outcome, reason = verdict(run_folder, stem(gds))
    except KlvsError as error:
        return Result(cell, "error", seconds, str(error))
    return Result(cell, outcome, seconds, reason)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="span.klvs", description="run the kit's KLayout LVS on built cells")
    parser.add_argument("cells", nargs="*", help="default: every GDS in the GDS folder")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--cdl", default="build/cdl")
    parser.add_argument("--runs", default="build/klvs", help="one run folder per cell is made here")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds per cell")
    arguments = parser.parse_args(argv)

    cells = arguments.cells or sorted(path.stem for path in Path(arguments.gds).glob("*.gds"))
    if not cells:
        print(f"span.klvs: no GDS in {arguments.gds}", file=sys.stderr)
        return 1

    def one(cell):
        return run(cell, arguments.gds, arguments.cdl, arguments.runs, arguments.timeout)

    failed = 0
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        for result in pool.map(one, cells):
            line = f"{result.cell:<24} {result.verdict:<8} {result.seconds:6.1f} s"
            print(f"{line}  {result.reason}" if result.reason else line, flush=True)
            failed += result.verdict != "match"
    print(f"klayout lvs: {len(cells) - failed} of {len(cells)} cells match")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
