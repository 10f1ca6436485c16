from decimal import Decimal
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


def shifted_widths(template, deltaw):
    """Template width plus the shift for each NMOS finger, minus it for each
    PMOS finger. `deltaw` is in nm. Kept apart from the grid code, so that a
    fault in how the layout applies the shift shows up in LVS."""
    shift = Decimal(deltaw) / 1000
    widths = {}
    for device in template.devices:
        width = Decimal(str(template.params[device.width_var]))
        if "nmos" in device.model:
            widths[device.name] = width + shift
        elif "pmos" in device.model:
            widths[device.name] = width - shift
        else:
            raise ValueError(f"{template.source}: {device.name} is neither nmos nor pmos")
        if widths[device.name] <= 0:
            raise ValueError(f"{template.source}: {device.name} width {widths[device.name]} um at deltaW {shift} um")
    return widths


def directions(template):
    drains = {device.drain for device in template.devices} | {device.source for device in template.devices}
    result = {}
    for port in template.ports:
        if port in SUPPLIES:
            result[port] = "B"
        elif port in drains:
            result[port] = "O"
        else:
            result[port] = "I"
    return result


def text(template, deltaw):
    widths = shifted_widths(template, deltaw)
    pins = directions(template)
    lines = [
        f"* {template.name}: written by span.cdl from its template netlist at deltaW {Decimal(deltaw) / 1000:+.3f} um",
        f".SUBCKT {template.name} {' '.join(template.ports)}",
        "*.PININFO " + " ".join(f"{port}:{pins[port]}" for port in template.ports),
    ]
    for device in template.devices:
        length = Decimal(str(device.length)).normalize()
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
                     f"{device.model} w={widths[device.name].normalize()}u l={length}u")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def write(template, deltaw, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text(template, deltaw))
