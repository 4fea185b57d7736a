# ------------------------------------------------------------------------------
# netlist.py    subcircuits flattened to their lv devices
# ------------------------------------------------------------------------------
from collections import namedtuple

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUND = ("0", "gnd")


class NetlistError(ValueError):
    pass


class Device(namedtuple("Device", "name drain gate source kind cells")):
    @property
    def terminals(self):
        return (self.drain, self.gate, self.source)

    def vector(self, parameter):
        return f"@n.{self.name}.n{self.kind}[{parameter}]"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Subcircuits of a netlist as name -> (ports, instance lines)."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            cells[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None and keyword.startswith("x"):
            cells[current][1].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current} is not closed")
    return cells


def flatten(cells, top, path, nodes, parents=()):
    """Every lv MOS below cell top, with its instance path and the cells above it."""
    ports, body = cells[top]
    if len(ports) != len(nodes):
        raise NetlistError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {top}")
    local = dict(zip(ports, nodes))

    def node(name):
        if name.lower() in GROUND:
            return "0"
        return local.get(name, f"{path}.{name}" if path else name)

    devices = []
    for words in body:
        positional = [word for word in words[1:] if "=" not in word]
        if not positional:
            raise NetlistError(f"{path}: instance {words[0]} has no cell")
        cell, connections = positional[-1], positional[:-1]
        name = f"{path}.{words[0]}" if path else words[0]
        if cell.lower() in DEVICES:
            if len(connections) != 4:
                raise NetlistError(f"{name}: a MOS needs four nodes")
            drain, gate, source = (node(n).lower() for n in connections[:3])
            devices.append(Device(name.lower(), drain, gate, source, cell.lower(), parents + (top,)))
        elif cell in cells:
            devices += flatten(cells, cell, name, [node(n) for n in connections], parents + (top,))
    return devices
