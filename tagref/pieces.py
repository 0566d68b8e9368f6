# Block pieces of the simulated netlist

import re
from dataclasses import dataclass

RESISTORS = ("rhigh", "rppd")
MOS = re.compile(r"sg13_(lv|hv)_([np])mos$")


class PieceError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    params: tuple

    def line(self, nodes=None, name=None):
        return " ".join([name or self.name, *(nodes or self.nodes), self.model, *self.params])

    @property
    def is_resistor(self):
        return self.model in RESISTORS

    def mos(self):
        match = MOS.match(self.model)
        return (match.group(1), match.group(2)) if match else None


def read_cell(text, cell):
    # Join continuation lines and drop comments
    lines = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise PieceError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # Find the cell
    start = next((index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line + " ", re.I)), None)
    if start is None:
        raise PieceError(f"no subcircuit {cell} in the netlist")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[index].strip(), re.I)), None)
    if end is None:
        raise PieceError(f"subcircuit {cell} has no .ends")
    ports = tuple(token for token in lines[start].split()[2:] if "=" not in token)

    # Keep the kit devices, which are all X instances; parasitic C and R lines carry no DC
    devices = []
    for line in lines[start + 1:end]:
        tokens = line.split()
        if tokens[0][0] not in "xX":
            continue
        plain = [token for token in tokens[1:] if "=" not in token]
        if len(plain) < 2:
            raise PieceError(f"device {tokens[0]} of {cell} has no nodes")
        params = tuple(token for token in tokens[1:] if "=" in token)
        devices.append(Device(tokens[0], tuple(plain[:-1]), plain[-1], params))
    if not devices:
        raise PieceError(f"subcircuit {cell} holds no device")
    return ports, devices


def is_dummy(device):
    # A device whose signal terminals all sit on one net does nothing in DC
    terminals = device.nodes[:2] if device.is_resistor else device.nodes[:3]
    return len(set(terminals)) == 1


def resistor_path(devices, start, end, stops=()):
    # Follow a series chain of strips from start to end, through nets that join exactly two strips
    resistors = [device for device in devices if device.is_resistor and not is_dummy(device)]
    users = {}
    for device in devices:
        if is_dummy(device):
            continue
        terminals = device.nodes[:2] if device.is_resistor else device.nodes
        for node in set(terminals):
            users.setdefault(node, []).append(device)
    stops = set(stops) | {start, end}

    # Walk every branch that leaves start
    found = []
    for first in (device for device in resistors if start in device.nodes[:2]):
        path, node, device = [], start, first
        while True:
            path.append(device)
            a, b = device.nodes[:2]
            node = b if a == node else a
            if node == end:
                found.append(path)
                break
            if node in stops:
                break
            others = [user for user in users.get(node, []) if user is not device]
            if len(others) != 1 or not others[0].is_resistor:
                break
            device = others[0]
    if not found:
        raise PieceError(f"no chain of strips from {start} to {end}")
    if len(found) > 1:
        raise PieceError(f"{len(found)} chains of strips from {start} to {end}")
    return found[0]


def find_mos(devices, kind, gate, terminals=None, excluded=()):
    # Match MOS devices by their gate and by the set of their drain and source nets
    found = []
    for device in devices:
        if device.mos() != kind or is_dummy(device) or device.nodes[1] != gate:
            continue
        channel = {device.nodes[0], device.nodes[2]}
        if terminals is not None and channel != set(terminals):
            continue
        if channel & set(excluded):
            continue
        found.append(device)
    return found


def series_piece(strips, first, last, prefix):
    # Join strips end to end, between the nets first and last, with their bulk on 0
    lines = []
    for index, device in enumerate(strips):
        a = first if index == 0 else f"{prefix}_{index}"
        b = last if index == len(strips) - 1 else f"{prefix}_{index + 1}"
        lines.append(device.line((a, b, "0"), name=f"X{prefix}_{index}"))
    return lines
