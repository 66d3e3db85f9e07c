# SPICE reader for the layout script

import re
from dataclasses import dataclass, field

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
CAP_MODELS = {"cap_cmim": "cmim"}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str                      # nmos, pmos or cmim
    nets: list                     # d g s b, or top bottom
    params: dict = field(default_factory=dict)

    def um(self, key):
        return value(self.params[key], self.name) * 1e6


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)


def value(text, where=""):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: cannot read the value '{text}'")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def logical_lines(path):
    try:
        raw = open(path).read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    lines = []
    for number, line in enumerate(raw, 1):
        line = re.split(r"\s[;$]", " " + line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation without a line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def read(paths):
    """Subcircuits of every file, by lower-case name."""
    subckts = {}
    for path in paths:
        current = None
        for number, line in logical_lines(path):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if current or len(words) < 2:
                    raise NetlistError(f"{path}:{number}: bad .subckt line")
                current = Subckt(words[1].lower(), [w.lower() for w in words[2:] if "=" not in w])
            elif head == ".ends":
                if not current:
                    raise NetlistError(f"{path}:{number}: .ends without .subckt")
                subckts[current.name] = current
                current = None
            elif head.startswith("."):
                if head not in (".param", ".include", ".lib", ".end", ".option", ".options"):
                    raise NetlistError(f"{path}:{number}: unexpected {words[0]}")
                if head in (".include", ".lib"):
                    raise NetlistError(f"{path}:{number}: a block file must not include others")
            elif current:
                current.lines.append((f"{path}:{number}", line))
            else:
                raise NetlistError(f"{path}:{number}: element outside a subcircuit")
        if current:
            raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    return subckts


def flatten(subckts, top):
    """Devices of the top cell with hierarchical net names, and the wire loads that were left out."""
    if top not in subckts:
        raise NetlistError(f"no subcircuit {top}")
    devices, skipped = [], []

    def walk(name, mapping, prefix, depth):
        if depth > 10:
            raise NetlistError(f"{name}: subcircuits nest too deep")
        cell = subckts[name]

        def net(node):
            node = node.lower()
            if node in ("0", "gnd"):
                raise NetlistError(f"{cell.name}: node {node} must be a port")
            return mapping.get(node, prefix + node)

        for where, line in cell.lines:
            words = line.split()
            element = words[0].lower()
            params = {}
            nodes = []
            for word in words[1:]:
                if "=" in word:
                    key, _, text = word.partition("=")
                    params[key.lower()] = text
                else:
                    nodes.append(word)
            if element.startswith("x"):
                if not nodes:
                    raise NetlistError(f"{where}: instance without a cell")
                model = nodes.pop().lower()
                if model in subckts:
                    child = subckts[model]
                    if len(nodes) != len(child.ports):
                        raise NetlistError(f"{where}: {model} has {len(child.ports)} ports, {len(nodes)} given")
                    if "m" in params:
                        raise NetlistError(f"{where}: m= on a subcircuit")
                    walk(model, dict(zip(child.ports, map(net, nodes))), prefix + element + ".", depth + 1)
                elif model in MOS_MODELS:
                    if len(nodes) != 4:
                        raise NetlistError(f"{where}: a MOS needs four nodes")
                    devices.append(Device(prefix + element, MOS_MODELS[model], [net(n) for n in nodes], params))
                elif model in CAP_MODELS:
                    if len(nodes) != 2:
                        raise NetlistError(f"{where}: a capacitor needs two nodes")
                    devices.append(Device(prefix + element, CAP_MODELS[model], [net(n) for n in nodes], params))
                else:
                    raise NetlistError(f"{where}: unknown cell or model {model}")
            elif element.startswith("c") and len(nodes) == 3:
                skipped.append(prefix + element)
            else:
                raise NetlistError(f"{where}: cannot draw element {words[0]}")

    walk(top, {p: p for p in subckts[top].ports}, "", 0)
    return devices, skipped
