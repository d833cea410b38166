"""Flat device list of a SPICE hierarchy."""
import re
from dataclasses import dataclass
from pathlib import Path

from . import MeasurementError

MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


@dataclass(frozen=True)
class Device:
    path: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width_um: float

    @property
    def current_vector(self):
        return f"@n.{self.path}.n{self.model}[ids]"


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasurementError(f"cannot read the number '{text}'")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments removed, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasurementError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(paths):
    """Map each subcircuit name to its ports and body lines."""
    subcircuits = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise MeasurementError(f"cannot read netlist {path}: {error}") from error
        current = None
        for line in logical_lines(text):
            tokens = line.split()
            if tokens[0] == ".subckt":
                if current is not None:
                    raise MeasurementError(f"{path}: nested .subckt {tokens[1]}")
                ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
                current = (tokens[1], ports, [])
            elif tokens[0] == ".ends":
                if current is None:
                    raise MeasurementError(f"{path}: .ends without .subckt")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif current is not None:
                current[2].append(tokens)
        if current is not None:
            raise MeasurementError(f"{path}: .subckt {current[0]} is not closed")
    return subcircuits


def split_instance(tokens):
    """Nodes, model name and parameters of an X line."""
    plain = [token for token in tokens[1:] if "=" not in token]
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            params[key] = value
    if len(plain) < 2:
        raise MeasurementError(f"instance {tokens[0]} has no nodes")
    return plain[:-1], plain[-1], params


def flatten(subcircuits, top, path, nodes):
    """Every MOS device below instance path of subcircuit top, whose ports connect to nodes."""
    if top not in subcircuits:
        raise MeasurementError(f"subcircuit {top} is not defined")
    ports, body = subcircuits[top]
    if len(ports) != len(nodes):
        raise MeasurementError(f"{path}: {top} has {len(ports)} ports, the instance gives {len(nodes)}")
    mapping = dict(zip(ports, nodes))

    def net(name):
        if name in ("0", "gnd"):
            return "0"
        return mapping.get(name, f"{path}.{name}")

    devices = []
    for tokens in body:
        if not tokens[0].startswith("x"):
            continue
        local, model, params = split_instance(tokens)
        child = f"{path}.{tokens[0]}"
        if model in MOS_MODELS:
            if len(local) != 4:
                raise MeasurementError(f"{child}: a MOS needs four nodes")
            width = spice_number(params.get("w", "0")) * 1e6
            multiplier = spice_number(params.get("m", "1"))
            drain, gate, source, bulk = (net(name) for name in local)
            devices.append(Device(child, MOS_MODELS[model], model, drain, gate, source, bulk,
                                  width * multiplier))
        elif model in subcircuits:
            devices.extend(flatten(subcircuits, model, child, [net(name) for name in local]))
    return devices


def device_list(paths, top, instance, nodes):
    return flatten(read_subcircuits(paths), top.lower(), instance.lower(), [node.lower() for node in nodes])
