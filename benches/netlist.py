import re
from dataclasses import dataclass
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: list

    def line(self, tag, nodes):
        return " ".join([f"{self.name}_{tag}"] + nodes + [self.model] + self.parameters)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_subckt(path, cell):
    """Ports and kit devices of one subcircuit; instances of other cells are refused."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    ports, devices, inside = None, [], False
    for line in logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports, inside = [word.upper() for word in words[2:]], True
        elif inside and keyword == ".ends":
            return ports, devices
        elif inside and keyword[0] == "x":
            tokens = re.findall(r"(?:[^\s']|'[^']*')+", line)
            kit = [index for index, token in enumerate(tokens) if token.lower().startswith(KIT_PREFIX)]
            if not kit:
                raise NetlistError(f"{cell}: {tokens[0]} is not a device of the kit")
            devices.append(Device(tokens[0], tokens[1:kit[0]], tokens[kit[0]], tokens[kit[0] + 1:]))
    if inside:
        raise NetlistError(f"{cell}: no .ends in {path}")
    raise NetlistError(f"{cell} is not in {path}")


def _upper(node):
    return node.upper()


def unit(device):
    """Model and sizes of one kit device, so that two units compare equal when they are the same.

    A multiplier other than 1 is refused, because it would make one instance count as several units.
    """
    sizes = {}
    for parameter in device.parameters:
        key, _, value = parameter.partition("=")
        key, value = key.lower(), value.strip("'\"").lower()
        if key in ("m", "mult"):
            try:
                if float(value) != 1:
                    raise ValueError
            except ValueError:
                raise NetlistError(f"{device.name} has {parameter}, so it is not one unit") from None
            continue
        sizes[key] = value
    return device.model.lower(), tuple(sorted(sizes.items()))


def unit_count(devices, name):
    """Number of units in a group whose devices are all one kit unit."""
    if not devices:
        raise NetlistError(f"{name} has no devices")
    kinds = {unit(device) for device in devices}
    if len(kinds) != 1:
        raise NetlistError(f"{name} mixes {len(kinds)} kinds of device: {sorted(kinds)}")
    return len(devices)


def on_nodes(devices, nodes):
    """Devices with a terminal on any of the nodes."""
    nodes = {node.upper() for node in nodes}
    return [device for device in devices if nodes & {_upper(node) for node in device.nodes}]


def mirror_groups(devices, gate, supply):
    """Transistors whose gate is on gate, grouped by the node that their channel drives."""
    groups = {}
    for device in devices:
        if "fet" not in device.model.lower() or len(device.nodes) != 4:
            continue
        drain, control, source, _ = map(_upper, device.nodes)
        if control != gate.upper():
            continue
        channel = {drain, source} - {supply.upper()}
        if len(channel) != 1:
            raise NetlistError(f"{device.name} has no single channel node apart from {supply}")
        groups.setdefault(channel.pop(), []).append(device)
    return groups


def emitter_groups(devices):
    """pnp devices grouped by their emitter, leaving out dummies whose emitter is on their base."""
    groups = {}
    for device in devices:
        if "pnp" not in device.model.lower():
            continue
        collector, base, emitter = map(_upper, device.nodes[:3])
        if emitter != base:
            groups.setdefault(emitter, []).append(device)
    return groups


def resistor_strings(devices, ports, starts):
    """Series strings of resistors from each start node to the next port or named net.

    A string runs through nodes that join exactly two resistors and nothing else, so an inner
    node of a string must not be a port or carry another device.
    """
    ports = {port.upper() for port in ports}
    resistors = [device for device in devices if "res" in device.model.lower()]
    others = [device for device in devices if "res" not in device.model.lower()]
    touching = {}
    for device in resistors:
        a, b = map(_upper, device.nodes[:2])
        if a == b:
            continue
        touching.setdefault(a, []).append(device)
        touching.setdefault(b, []).append(device)
    elsewhere = {_upper(node) for device in others for node in device.nodes}

    strings = {}
    for start in starts:
        start = start.upper()
        for first in touching.get(start, []):
            chain, node, device = [], start, first
            while True:
                chain.append(device)
                a, b = map(_upper, device.nodes[:2])
                node = b if a == node else a
                onward = [other for other in touching[node] if other is not device]
                if node in ports or node in elsewhere or len(onward) != 1:
                    break
                device = onward[0]
            strings[(start, node)] = chain
    return strings


def is_mos(device):
    return "fet" in device.model.lower() and len(device.nodes) == 4


def channel(device):
    """Drain, source and body of a transistor, every terminal but its gate."""
    drain, _, source, body = map(_upper, device.nodes)
    return {drain, source, body}


def is_dummy(device, supplies):
    """A device whose every terminal is on a supply, so that it carries no current of the circuit."""
    return {_upper(node) for node in device.nodes} <= {supply.upper() for supply in supplies}


def gate_only(device, nodes):
    """A transistor that touches the nodes by its gate alone."""
    nodes = {node.upper() for node in nodes}
    return is_mos(device) and not nodes & channel(device)
