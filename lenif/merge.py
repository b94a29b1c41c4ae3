import argparse
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
JUNCTION = ("ad", "as", "pd", "ps")

# the kit's mismatch term scales as 1 / sqrt(l w mult), and copies made with m share one draw
MULTIPLIERS = ("m", "mult")


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict

    @property
    def is_mos(self):
        return self.model in MOS_MODELS

    @property
    def copies(self):
        return int(self.params.get("m", 1))


@dataclass
class Netlist:
    subckt: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


def _number(text, line):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"not a number in: {line}") from None


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    netlist = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            if netlist is not None or len(words) < 3:
                raise NetlistError(f"unexpected subcircuit line: {line}")
            netlist = Netlist(words[1], words[2:])
        elif netlist is None:
            raise NetlistError(f"line before .subckt: {line}")
        elif key == ".ends":
            return netlist
        elif key.startswith("x"):
            netlist.devices.append(_device(words, line))
        elif key.startswith("c") and len(words) == 4:
            netlist.capacitors.append((words[1], words[2], _number(words[3], line)))
        else:
            raise NetlistError(f"unparsed line: {line}")
    raise NetlistError(f"{path} has no .ends")


def _device(words, line):
    positional = [word for word in words[1:] if "=" not in word]
    settings = [word for word in words[1:] if "=" in word]
    if len(positional) < 3:
        raise NetlistError(f"device with too few nodes: {line}")
    params = {}
    for setting in settings:
        key, _, value = setting.partition("=")
        params[key.lower()] = _number(value, line)
    device = Device(words[0], positional[:-1], positional[-1], params)
    if device.is_mos and (len(device.nodes) != 4 or not {"w", "l"} <= params.keys()):
        raise NetlistError(f"transistor without four nodes, w and l: {line}")
    return device


def _group_key(device):
    drain, gate, source, bulk = device.nodes
    others = tuple(sorted((k, v) for k, v in device.params.items() if k not in JUNCTION))
    return (device.model, gate, bulk, frozenset((drain, source)), others)


def merge(netlist):
    """One instance for each set of parallel fingers, with m and mult equal to their count."""
    groups = defaultdict(list)
    order = []
    for device in netlist.devices:
        if not device.is_mos:
            order.append([device])
            continue
        if any(k in device.params for k in MULTIPLIERS):
            raise NetlistError(f"{device.name} is multiplied already")
        key = _group_key(device)
        if key not in groups:
            order.append(groups[key])
        groups[key].append(device)

    merged = Netlist(netlist.subckt, netlist.ports, capacitors=netlist.capacitors)
    for group in order:
        first = group[0]
        if len(group) == 1:
            merged.devices.append(first)
            continue
        drain, gate, source, bulk = first.nodes
        totals = dict.fromkeys(JUNCTION, 0.0)
        for finger in group:
            flipped = finger.nodes[0] != drain
            totals["ad"] += finger.params["as" if flipped else "ad"]
            totals["pd"] += finger.params["ps" if flipped else "pd"]
            totals["as"] += finger.params["ad" if flipped else "as"]
            totals["ps"] += finger.params["pd" if flipped else "ps"]
        count = len(group)
        params = {k: v for k, v in first.params.items() if k not in JUNCTION}
        params.update({k: totals[k] / count for k in JUNCTION})
        params.update({k: count for k in MULTIPLIERS})
        merged.devices.append(Device(first.name, list(first.nodes), first.model, params))
    return merged


def _format(value):
    return f"{value:.10g}"


def write(netlist, path, source):
    lines = [f"* {netlist.subckt}, parallel fingers of {source} merged by lenif.merge"]
    lines.append(f".subckt {netlist.subckt} {' '.join(netlist.ports)}")
    for device in netlist.devices:
        settings = " ".join(f"{k}={_format(v)}" for k, v in device.params.items())
        lines.append(f"{device.name} {' '.join(device.nodes)} {device.model} {settings}")
    for index, (a, b, value) in enumerate(netlist.capacitors):
        lines.append(f"Cw{index} {a} {b} {_format(value)}")
    lines.append(f".ends {netlist.subckt}")
    Path(path).write_text("\n".join(lines) + "\n")


def net_capacitance(netlist):
    totals = defaultdict(float)
    for a, b, value in netlist.capacitors:
        totals[a] += value
        totals[b] += value
    return dict(totals)


def device_totals(netlist):
    """Total width of each device group, and junction area and perimeter on each of its nets."""
    totals = defaultdict(float)
    for device in netlist.devices:
        if not device.is_mos:
            totals[(device.model, tuple(device.nodes), "count")] += device.copies
            continue
        drain, gate, source, bulk = device.nodes
        group = (device.model, gate, bulk, frozenset((drain, source)), device.params["l"])
        copies = device.copies
        totals[group + ("w",)] += copies * device.params["w"]
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            totals[group + (net, "area")] += copies * device.params.get(area, 0.0)
            totals[group + (net, "perimeter")] += copies * device.params.get(perimeter, 0.0)
    return dict(totals)


def compare(original, merged, rtol=1e-6):
    """Differences between two netlists in net capacitance and device totals; empty when equal."""
    problems = []
    if (original.subckt, original.ports) != (merged.subckt, merged.ports):
        problems.append("subcircuit name or ports differ")
    for label, before, after in (("capacitance", net_capacitance(original), net_capacitance(merged)),
                                 ("device", device_totals(original), device_totals(merged))):
        for key in sorted(before.keys() | after.keys(), key=str):
            a, b = before.get(key, 0.0), after.get(key, 0.0)
            if abs(a - b) > rtol * max(abs(a), abs(b)):
                problems.append(f"{label} {key}: {a:.6g} against {b:.6g}")
    for device in merged.devices:
        if device.is_mos and device.params.get("mult", 1) != device.copies:
            problems.append(f"{device.name}: m={device.copies} but mult={device.params.get('mult', 1):g}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted leaf")
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args(argv)
    try:
        original = read(args.extracted)
        merged = merge(original)
        write(merged, args.merged, args.extracted)
        problems = compare(original, read(args.merged))
    except NetlistError as error:
        print(f"lenif.merge: {error}", file=sys.stderr)
        return 1
    if problems:
        Path(args.merged).unlink()
        print("\n".join(f"lenif.merge: {problem}" for problem in problems), file=sys.stderr)
        return 1
    before = sum(1 for d in original.devices if d.is_mos)
    after = sum(1 for d in merged.devices if d.is_mos)
    print(f"{args.merged}: {before} transistors as {after} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
