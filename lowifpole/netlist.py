# ----------------------------------------------------------------------------
# netlist.py : kit devices of a cell, found by their nets
# ----------------------------------------------------------------------------

import dataclasses
import os
import pathlib

from lowifpole import runner

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class NetlistError(ValueError):
    pass


@dataclasses.dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict

    def probe(self, top):
        """OSDI instance inside the kit's subcircuit, as ngspice names it."""
        return f"@n.{top}.{self.name}.n{self.model}[ids]".lower()


@dataclasses.dataclass
class Cell:
    name: str
    ports: list
    devices: list

    def mos(self, kind, gate, channel):
        """Transistors of one kind whose gate is on `gate` and whose channel
        joins the two nets of `channel`, drawn either way round."""
        found = []
        for device in self.devices:
            if MOS_MODELS.get(device.model) != kind:
                continue
            drain, device_gate, source = device.nets[:3]
            if device_gate == gate and sorted((drain, source)) == sorted(channel):
                found.append(device)
        return found


# ============================================================================
# Text of the cells
# ============================================================================

def source_files():
    """Netlist files of the leaf cells, as the benches include them."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return [pathlib.Path(path)]
    return [runner.cell_netlist(cell) for cell in runner.LEAF_CELLS]


def logical_lines(text):
    """Lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_cell(name, files=None):
    """Ports and kit devices of subcircuit `name`."""
    files = files or source_files()
    for path in files:
        path = pathlib.Path(path)
        if not path.is_file():
            raise NetlistError(f"netlist not found: {path}")
        lines = logical_lines(path.read_text())
        for index, line in enumerate(lines):
            words = line.lower().split()
            if words[:2] == [".subckt", name]:
                return _cell(name, words[2:], lines[index + 1:])
    raise NetlistError(f"no subcircuit {name} in {', '.join(map(str, files))}")


def _cell(name, header, body):
    ports = [word for word in header if "=" not in word]
    devices = []
    for line in body:
        words = line.lower().split()
        if words[0].startswith(".ends"):
            return Cell(name, ports, devices)
        if not words[0].startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if len(plain) < 2:
            raise NetlistError(f"{name}: garbled instance line: {line}")
        devices.append(Device(words[0], plain[-1], plain[:-1], params))
    raise NetlistError(f"{name}: subcircuit has no .ends")
