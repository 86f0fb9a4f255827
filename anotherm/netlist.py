import re
from dataclasses import dataclass

from .model import ModelError

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


@dataclass(frozen=True)
class Core:
    name: str
    output: str
    gate_p: str
    gate_n: str
    prefix: str

    @property
    def pair_source(self):
        return self.prefix + "ns"


# node names of spice/anotherm_core.sp as the extraction keeps them
CORES = (
    Core("ptat", output="iptat", gate_p="pgp", gate_n="ngp", prefix="xptat_"),
    Core("const", output="iconst", gate_p="pgc", gate_n="ngc", prefix="xconst_"),
)

PROBE_PORTS = tuple(
    port
    for core in CORES
    for port in (
        f"{core.output}_core",
        core.output,
        f"{core.name}_pair1_source",
        f"{core.name}_pair1_bulk",
        f"{core.name}_pair2_bulk",
    )
)


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: list

    def line(self):
        return " ".join([self.name, *self.nodes, self.model, *self.params])

    @property
    def is_mos(self):
        return self.model in MOS_MODELS

    @property
    def channel(self):
        return {self.nodes[0], self.nodes[2]}


def parse_device(line):
    fields = line.split()
    params = [index for index, field in enumerate(fields) if "=" in field]
    end = params[0] if params else len(fields)
    if end < 3:
        raise ModelError(f"netlist line '{line[:80]}' is not a device")
    return Device(fields[0], fields[1 : end - 1], fields[end - 1], fields[end:])


def probe_core(text, cell="anotherm_core"):
    """The flat extracted cell with its core outputs, pair bulks and pair sources brought out as ports.

    Each core's output net is cut between the core's output device and the ring: the
    devices of the core (a node under the core's prefix) keep it as OUTPUT_core, the ring
    and the wiring keep OUTPUT. The bulk of both pair devices and the source of the diode
    device are cut from vdd. Ports are added in the order of PROBE_PORTS.
    """
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise ModelError(f"netlist holds {len(starts)} definitions of {cell}, one is needed")
    start = starts[0]
    ends = [k for k in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[k], re.IGNORECASE)]
    if not ends:
        raise ModelError(f"{cell} has no .ends")
    end = ends[0]

    body = lines[start + 1 : end]
    if any(re.match(r"\.subckt\b", line, re.IGNORECASE) for line in body):
        raise ModelError(f"{cell} holds a nested .subckt, a flat extraction is needed")
    if any(line.startswith("+") for line in body):
        raise ModelError(f"{cell} has continuation lines, which the probe does not read")

    devices = {k: parse_device(line) for k, line in enumerate(body) if line[:1] in "Xx"}
    counts = {}

    def cut(port, picked, positions):
        moved = 0
        for device in picked:
            for position in positions(device):
                device.nodes[position] = port
                moved += 1
        if not moved:
            raise ModelError(f"{cell}: no device terminal found for the probe {port}")
        counts[port] = moved

    mos = [device for device in devices.values() if device.is_mos]
    for core in CORES:
        output_devices = [
            device
            for device in mos
            if core.output in device.channel and any(node.startswith(core.prefix) for node in device.nodes)
        ]
        cut(f"{core.output}_core", output_devices,
            lambda device: [k for k in (0, 2) if device.nodes[k] == core.output])
        ring_side = [device for device in devices.values() if core.output in device.nodes]
        if not ring_side:
            raise ModelError(f"{cell}: nothing is left on {core.output} once its core is cut off")

        pair1 = [device for device in mos if device.nodes[1] == core.gate_p and device.channel == {core.gate_p, "vdd"}]
        pair2 = [device for device in mos if device.nodes[1] == core.gate_p and device.channel == {core.gate_n, core.pair_source}]
        cut(f"{core.name}_pair1_source", pair1, lambda device: [k for k in (0, 2) if device.nodes[k] == "vdd"])
        cut(f"{core.name}_pair1_bulk", pair1, lambda device: [3] if device.nodes[3] == "vdd" else [])
        cut(f"{core.name}_pair2_bulk", pair2, lambda device: [3] if device.nodes[3] == "vdd" else [])

    for k, device in devices.items():
        body[k] = device.line()
    header = lines[start].rstrip() + " " + " ".join(PROBE_PORTS)
    return "\n".join(lines[:start] + [header] + body + lines[end:]) + "\n", counts


RAILS = ("vdd", "vss", "en", "0")
RING_NETS = ("iptat", "iconst", "ring_ptat", "ring_ref")
RING_PREFIX = "xring"


def rings_only(text, cell="anotherm_core"):
    """The probed cell with only the rings and their bias cells, for runs that feed the rings ideal currents.

    The cores stand still in such a run, so their devices are left out. A wiring capacitor
    from a ring net to a core net goes to vss, which holds the same charge for a net that
    does not move; one between core nets goes.
    """
    lines = text.splitlines()
    start = next((k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise ModelError(f"netlist holds no definition of {cell}")
    end = next(k for k in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[k], re.IGNORECASE))
    body = lines[start + 1 : end]

    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    devices = {k: parse_device(line) for k, line in enumerate(body) if line[:1] in "Xx"}
    for device in devices.values():
        nets = [net for net in device.nodes if net not in RAILS]
        for net in nets:
            find(net)
        for a, b in zip(nets, nets[1:]):
            parent[find(a)] = find(b)

    ring_roots = {find(net) for net in parent if net in RING_NETS or net.startswith(RING_PREFIX)}
    if not ring_roots:
        raise ModelError(f"{cell}: no ring net found")

    def ring_side(net):
        return net in RAILS or (net in parent and find(net) in ring_roots)

    kept, counts = [], {"devices": 0, "dropped": 0, "grounded": 0}
    for k, line in enumerate(body):
        if k in devices:
            if all(ring_side(net) for net in devices[k].nodes):
                kept.append(line)
                counts["devices"] += 1
            else:
                counts["dropped"] += 1
        elif line[:1] in "Cc":
            name, a, b, *rest = line.split()
            if ring_side(a) and ring_side(b):
                kept.append(line)
            elif ring_side(a) or ring_side(b):
                kept.append(" ".join([name, a if ring_side(a) else "vss", b if ring_side(b) else "vss", *rest]))
                counts["grounded"] += 1
        else:
            kept.append(line)
    joined = [net for core in CORES for net in (core.gate_p, core.gate_n, f"{core.output}_core") if ring_side(net)]
    if joined:
        raise ModelError(f"{cell}: the core nets {', '.join(joined)} are joined to the rings")
    return "\n".join(lines[: start + 1] + kept + lines[end:]) + "\n", counts
