# ==============================================================================
# devices.py : find kit transistors by terminal nets
# ==============================================================================
"""Kit transistors of a cell found by type and terminal nets, with parallel instances as one device.

An extracted netlist renumbers its instances, so benches name a device by what it connects to.
"""

import dataclasses
import re

KIT_MOS = re.compile(r"^sky130_fd_pr__([np])fet_\w+$")


class DeviceError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    width: object         # um as a float, or the text of a parameter expression
    length: object


@dataclasses.dataclass(frozen=True)
class Device:
    """One device: every instance of one kind between the same nets, drain and source either way round."""
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    instances: tuple      # (Instance, sign): sign -1 where the instance has drain and source swapped
    width: float          # um, summed over the instances
    length: float

    @property
    def polarity(self):
        return KIT_MOS.match(self.kind).group(1)

    def vectors(self, path, quantity):
        """ngspice vector names of one quantity, one per instance, under the instance path (e.g. xamp)."""
        prefix = f"{path}." if path else ""
        return [f"@m.{prefix}{instance.name}.m{instance.kind}[{quantity}]" for instance, _ in self.instances]


# ------------------------------------------------------------------------------
# Netlist text
# ------------------------------------------------------------------------------
def _logical_lines(text):
    """Lines with continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DeviceError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def _number(text):
    """A float, or the text itself for a parameter expression such as {w}."""
    try:
        return float(text)
    except ValueError:
        return text


def _size(instance, value):
    if not isinstance(value, float):
        raise DeviceError(f"{instance.name}: {value!r} is not a number")
    return value


def read_cells(text):
    """{cell: [Instance]} of the kit transistors in every subcircuit of a netlist text."""
    cells, cell = {}, None
    for number, line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise DeviceError(f"line {number}: .subckt inside {cell}")
            if len(words) < 2:
                raise DeviceError(f"line {number}: .subckt without a name")
            cell = words[1].lower()
            cells[cell] = []
        elif keyword == ".ends":
            if cell is None:
                raise DeviceError(f"line {number}: .ends without .subckt")
            cell = None
        elif cell is not None and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if not nodes or not KIT_MOS.match(nodes[-1].lower()):
                continue
            kind, nets = nodes[-1].lower(), [net.lower() for net in nodes[:-1]]
            where = f"line {number} ({words[0]})"
            if len(nets) != 4:
                raise DeviceError(f"{where}: {len(nets)} terminals on a transistor")
            if "w" not in values or "l" not in values:
                raise DeviceError(f"{where}: no w or l")
            # A parameter expression is kept as text and refused only when its device is looked up.
            width, copies = _number(values["w"]), _number(values.get("m", values.get("mult", "1")))
            if isinstance(width, float) and isinstance(copies, float):
                width *= copies
            elif isinstance(width, float):
                width = f"{values['w']}*{copies}"
            cells[cell].append(Instance(words[0].lower(), kind, *nets, width, _number(values["l"])))
    if cell is not None:
        raise DeviceError(f".subckt {cell} has no .ends")
    return cells


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------
class Netlist:
    def __init__(self, text):
        self.cells = read_cells(text)

    @classmethod
    def from_file(cls, path):
        with open(path) as handle:
            return cls(handle.read())

    def find(self, cell, kind, drain, gate, source, body):
        """The one device of this kind on these nets, or DeviceError."""
        instances = self.cells.get(cell.lower())
        if instances is None:
            raise DeviceError(f"no subcircuit {cell}")
        kind, drain, gate, source, body = (name.lower() for name in (kind, drain, gate, source, body))
        matched = []
        for instance in instances:
            if instance.kind != kind or instance.gate != gate or instance.body != body:
                continue
            if (instance.drain, instance.source) == (drain, source):
                matched.append((instance, 1))
            elif (instance.drain, instance.source) == (source, drain):
                matched.append((instance, -1))
        if not matched:
            raise DeviceError(f"{cell}: no {kind} with drain {drain}, gate {gate}, source {source}, body {body}")
        lengths = {_size(instance, instance.length) for instance, _ in matched}
        if len(lengths) > 1:
            raise DeviceError(f"{cell}: {kind} on {drain}, {gate}, {source} has unequal lengths {sorted(lengths)}")
        return Device(kind, drain, gate, source, body, tuple(matched),
                      sum(_size(instance, instance.width) for instance, _ in matched), lengths.pop())


# ------------------------------------------------------------------------------
# Readings from an ngspice session
# ------------------------------------------------------------------------------
def current(session, path, device):
    """Drain current in amperes, summed over the instances, positive into the drain of an NMOS."""
    total = 0.0
    for (instance, sign), vector in zip(device.instances, device.vectors(path, "id")):
        total += sign * session.value(vector)
    return total


def saturation_margin(values):
    """vds less vdsat, from (vds, vdsat) pairs of one device's instances: the lowest, in volts.

    The magnitudes are compared, so an instance with drain and source swapped, or a PMOS, reads alike.
    """
    if not values:
        raise DeviceError("no instance values")
    return min(abs(vds) - abs(vdsat) for vds, vdsat in values)
