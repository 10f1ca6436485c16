import tomllib
from pathlib import Path

from .grid import nm


class ShiftError(ValueError):
    pass


def load(path="cells/deltaw.toml"):
    """Boundary shift of each cell, in nm."""
    path = Path(path)
    if not path.is_file():
        raise ShiftError(f"{path}: no such file")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ShiftError(f"{path}: {error}") from error
    shifts = table.get("deltaw")
    if not isinstance(shifts, dict):
        raise ShiftError(f"{path}: no [deltaw] table")
    result = {}
    for cell, value in shifts.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ShiftError(f"{path}: deltaW of {cell} is not a number")
        result[cell] = nm(value)
    return result


def of(cell, path="cells/deltaw.toml"):
    shifts = load(path)
    if cell not in shifts:
        raise ShiftError(f"{path}: no deltaW for {cell}")
    return shifts[cell]
