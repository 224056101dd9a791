import fnmatch
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    wires: list = field(default_factory=list)


@dataclass
class Device:
    path: str
    nodes: list
    model: str
    params: dict

    @property
    def kind(self):
        return "p" if "pfet" in self.model else "n"


KIT_PREFIX = "sky130_fd_pr__"
MOS_TERMINALS = ("d", "g", "s", "b")


def _logical_lines(text, source):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        # a $ comment ends its own physical line, so it is cut before continuations are joined
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def parse_netlist(text, source="<text>"):
    subckts = {}
    current = None
    for number, line in _logical_lines(text, source):
        # spice is case-insensitive, and the kit mixes VDD and vdd on one net
        tokens = line.lower().split()
        head = tokens[0].lower()
        if head == ".subckt":
            if len(tokens) < 2:
                raise NetlistError(f"{source}:{number}: .subckt without a name")
            if current is not None:
                raise NetlistError(f"{source}:{number}: .subckt {tokens[1]} inside {current.name}")
            ports = [t for t in tokens[2:] if "=" not in t]
            current = Subckt(tokens[1], ports)
            if tokens[1] in subckts:
                raise NetlistError(f"{source}:{number}: subcircuit {tokens[1]} defined twice")
            subckts[tokens[1]] = current
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{source}:{number}: .ends without .subckt")
            current = None
        elif head.startswith("."):
            continue
        elif head[0] == "x":
            if current is None:
                raise NetlistError(f"{source}:{number}: instance {tokens[0]} outside a subcircuit")
            positional = [t for t in tokens[1:] if "=" not in t]
            params = {}
            for token in tokens[1:]:
                if "=" in token:
                    key, value = token.split("=", 1)
                    params[key] = value
            if len(positional) < 2:
                raise NetlistError(f"{source}:{number}: instance {tokens[0]} has no cell name")
            current.instances.append(Instance(tokens[0], positional[:-1], positional[-1], params))
        elif head[0] in "rc" and len(tokens) == 4:
            # wire resistors and capacitors of the array model in a written macro model
            if current is None:
                raise NetlistError(f"{source}:{number}: element {tokens[0]} outside a subcircuit")
            current.wires.append((tokens[0], tokens[1:3], tokens[3]))
        else:
            raise NetlistError(f"{source}:{number}: unsupported element '{tokens[0]}'")
    if current is not None:
        raise NetlistError(f"{source}: subcircuit {current.name} has no .ends")
    if not subckts:
        raise NetlistError(f"{source}: no subcircuit found")
    return Netlist(subckts, source)


def read_netlist(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path}: not a text file ({error.reason} at byte {error.start})") from error
    return parse_netlist(text, str(path))


class Netlist:
    def __init__(self, subckts, source):
        self.subckts = subckts
        self.source = source

    def flatten(self, top, prefix=None):
        """Devices of `top`, each named by its dotted instance path."""
        top = top.lower()
        if top not in self.subckts:
            raise NetlistError(f"{self.source}: no subcircuit {top}")
        devices = []
        ports = self.subckts[top].ports
        self._flatten(top, {p: p for p in ports}, prefix or "", devices, [top])
        return devices

    def _flatten(self, name, mapping, prefix, devices, stack):
        subckt = self.subckts[name]
        if subckt.wires:
            raise NetlistError(f"{self.source}: {name} holds wire elements, which flattening does not carry")
        for instance in subckt.instances:
            nodes = [mapping.get(n) or f"{prefix}{n}" for n in instance.nodes]
            path = f"{prefix}{instance.name}"
            if instance.cell in self.subckts:
                child = self.subckts[instance.cell]
                if len(child.ports) != len(nodes):
                    raise NetlistError(
                        f"{self.source}: {path} has {len(nodes)} nodes, {instance.cell} has {len(child.ports)} ports")
                if instance.cell in stack:
                    raise NetlistError(f"{self.source}: {instance.cell} instantiates itself")
                self._flatten(instance.cell, dict(zip(child.ports, nodes)), path + ".", devices,
                              stack + [instance.cell])
            elif instance.cell.startswith(KIT_PREFIX):
                if len(nodes) != 4:
                    raise NetlistError(f"{self.source}: {path} is a {instance.cell} with {len(nodes)} nodes")
                devices.append(Device(path, nodes, instance.cell, dict(instance.params)))
            else:
                raise NetlistError(f"{self.source}: {path} uses {instance.cell}, which is neither defined nor a kit device")


@lru_cache(maxsize=64)
def _any_of(patterns):
    return re.compile("|".join(f"(?:{fnmatch.translate(pattern)})" for pattern in patterns))


def matches(path, patterns):
    return bool(patterns) and _any_of(tuple(patterns)).match(path) is not None


_UNSAFE = re.compile(r"[^A-Za-z0-9_./]")


def spice_name(net):
    """A node name that ngspice reads and saves without quoting; bus bits become name_index."""
    net = re.sub(r"\[(\d+)\]$", r"_\1", net)
    return _UNSAFE.sub(lambda m: f"_{ord(m.group()):02x}", net)


@dataclass
class Reduction:
    """A deck's reduction: devices kept in full, and the levels of the nets that stubs are tied to. `fold`,
    when given, merges kept devices on the wire sections before the stubs are formed (the column slices)."""
    keep: list
    levels: list = field(default_factory=list)
    ties: list = field(default_factory=list)
    supplies: dict = field(default_factory=lambda: {"vccd1": "vdd", "vssd1": "0"})
    fold: object = None


def reduce(devices, reduction, live_nets=()):
    """Kept devices and merged stubs, both with nodes renamed to deck names. `live_nets` are simulated
    nets besides those of the kept devices, such as the nodes of a line's wire sections."""
    tie_rules = [(re.compile(pattern), level) for pattern, level in reduction.ties]
    supplies = dict(reduction.supplies)
    for net in {n for d in devices for n in d.nodes}:
        for pattern, level in tie_rules:
            if pattern.fullmatch(net):
                supplies[net] = level
                break
    kept = [d for d in devices if matches(d.path, reduction.keep)]
    if not kept:
        raise NetlistError(f"no device matches the kept paths {reduction.keep}")
    kept_paths = {d.path for d in kept}
    live = ({n for d in kept for n in d.nodes} | set(live_nets)) - set(supplies)
    level_rules = [(re.compile(pattern), level) for pattern, level in reduction.levels]

    def rename(net):
        return supplies.get(net, spice_name(net))

    def rule(net):
        for pattern, level in level_rules:
            if pattern.fullmatch(net):
                return level
        return None

    def tie(device, terminal, net):
        if net in supplies:
            return supplies[net]
        level = rule(net)
        if level is not None:
            return level
        if terminal == "g":
            return "0" if device.kind == "n" else "vdd"
        bulk = device.nodes[3]
        if bulk in supplies:
            return supplies[bulk]
        return "0" if device.kind == "n" else "vdd"

    full = [Device(d.path, [rename(n) for n in d.nodes], d.model, d.params) for d in kept]
    merged = {}
    conducting = []
    for device in devices:
        if device.path in kept_paths:
            continue
        if not any(n in live for n in device.nodes[:3]):
            continue
        drain, gate, source = device.nodes[:3]
        if gate in live and (drain in live) != (source in live):
            loose = source if drain in live else drain
            if loose not in supplies and rule(loose) is None:
                conducting.append(f"{device.path} ({loose})")
        nodes = [rename(n) if n in live else tie(device, t, n) for t, n in zip(MOS_TERMINALS, device.nodes)]
        params = {k: v for k, v in device.params.items() if k != "m"}
        key = (device.model, tuple(nodes), tuple(sorted(params.items())))
        count = float(device.params.get("m", 1))
        if key in merged:
            merged[key][1] += count
        else:
            merged[key] = [device.path, count]
    if conducting:
        shown = ", ".join(conducting[:5])
        raise NetlistError(f"{len(conducting)} stubs can conduct from a kept net into a node with no stated level: {shown}")
    stubs = []
    for (model, nodes, params), (path, count) in merged.items():
        values = dict(params)
        values["m"] = f"{count:g}"
        stubs.append(Device(path, list(nodes), model, values))
    return full, stubs


def device_lines(devices, prefix="X"):
    lines = []
    for index, device in enumerate(devices):
        params = " ".join(f"{k}={v}" for k, v in device.params.items())
        lines.append(f"{prefix}{index} {' '.join(device.nodes)} {device.model} {params}".rstrip()
                     + f" $ {device.path}")
    return lines
