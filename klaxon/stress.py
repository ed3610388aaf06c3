import argparse
import os
import sys
from collections import Counter
from pathlib import Path

import numpy as np

from klaxon import MeasurementError, figure_lines, run, signoff_file
from klaxon import netlist as spice
from klaxon.records import read_raw

CORE = "sh_core"
FLIP = "flip_switches"
BOOTSTRAP = "boot_switch"
BOOSTER = "gate_booster"
BOOSTED_PORT = "gate"
ROLES = ("input", "flip", "bootstrap", "booster", "line")
STEADY = 1e-6
PERIOD = 200e-9


def role(device, lines, inner=()):
    """input and flip: any transistor of the core or of the flip switches, drawn or flat; bootstrap and booster:
    the cells' own elsewhere, a booster drawn inside another cell found by its inner nets; line: on a booster's
    gate line."""
    cells = [cell for cell, _ in device.cells]
    if CORE in cells:
        return "input"
    if FLIP in cells:
        return "flip"
    if BOOTSTRAP in cells:
        return "bootstrap"
    if BOOSTER in cells or drawn_booster(device, inner):
        return "booster"
    if device.nodes["g"] in lines:
        return "line"
    return None


def inner_nets(netlist):
    """Nets of the booster cell that are not its ports."""
    cell = netlist.subcircuits.get(BOOSTER)
    if cell is None:
        return set()
    return {node for element in cell.instances for node in element.nodes} - set(cell.ports) - set(spice.GROUND)


def inner_of(node, inner):
    """The instance and inner net that an extracted net such as xreset_ctop stands for, or None."""
    name = node.rsplit(".", 1)[-1]
    found = [net for net in inner if name.startswith("x") and name.endswith(f"_{net}") and len(name) > len(net) + 2]
    if not found:
        return None
    net = max(found, key=len)
    return name[:-len(net) - 1], net


def drawn_booster(device, inner):
    """Whether a transistor touches an inner net of a booster drawn inside another cell and extracted flat."""
    return any(inner_of(device.nodes[terminal], inner) for terminal in "dgs")


def drawn_lines(devices, netlist, inner):
    """Gate lines of boosters extracted flat. Each device of the booster cell that touches its gate port is looked
    for among the flat devices by its model and the inner nets at its other terminals, and offers the net where
    the cell has the gate port. Devices alike but for their gate offer other nets too, so a booster's line is the
    net that every such device of the cell offers."""
    cell = netlist.subcircuits.get(BOOSTER)
    if cell is None:
        return set()
    offers, touching = {}, []
    for index, element in enumerate(cell.instances):
        names = dict(zip("dgs", element.nodes))
        if "fet" not in element.model or BOOSTED_PORT not in names.values():
            continue
        touching.append(index)
        anchored = [terminal for terminal, net in names.items() if net in inner]
        for device in devices:
            if device.model != element.model:
                continue
            for order in ("dgs", "sgd"):
                flat = {terminal: device.nodes[other] for terminal, other in zip("dgs", order)}
                found = [inner_of(flat[terminal], inner) for terminal in anchored]
                if not found or any(match is None or match[1] != names[terminal] for match, terminal in zip(found, anchored)):
                    continue
                instances = {match[0] for match in found}
                if len(instances) != 1:
                    continue
                offered = offers.setdefault(instances.pop(), {}).setdefault(index, set())
                offered.update(flat[terminal] for terminal, net in names.items() if net == BOOSTED_PORT)
    lines = set()
    for offered in offers.values():
        lines |= set.intersection(*(offered.get(index, set()) for index in touching))
    return lines


def stressed_devices(netlist):
    """The devices of every role, with parallel fingers (same gate and the same drain and source pair) counted once."""
    devices, ports, others, ground = spice.flatten(netlist)
    inner = inner_nets(netlist)
    for device in others:
        if any(cell in (CORE, FLIP, BOOTSTRAP, BOOSTER) for cell, _ in device.cells) or drawn_booster(device, inner):
            raise MeasurementError(f"{device.path} is a {device.model}, which the stress check does not cover")
    loose = [device for device in devices if not any(cell in (CORE, FLIP, BOOTSTRAP, BOOSTER) for cell, _ in device.cells)]
    lines = drawn_lines(loose, netlist, inner)
    for path, cell, mapping in ports:
        if cell == BOOSTER:
            if BOOSTED_PORT not in mapping:
                raise MeasurementError(f"the subcircuit {BOOSTER} has no port {BOOSTED_PORT}")
            lines.add(mapping[BOOSTED_PORT])
    chosen, roles, seen = [], {}, set()
    for device in devices:
        kind = role(device, lines, inner)
        if kind is None:
            continue
        key = (kind, device.model, device.nodes["g"], frozenset((device.nodes["d"], device.nodes["s"])))
        if key in seen:
            continue
        seen.add(key)
        chosen.append(device)
        roles[device.path] = kind
    return chosen, ground, roles


def check_counts(roles, expected):
    """Raise unless every role holds exactly its expected count of devices."""
    missing = [kind for kind in ROLES if kind not in expected]
    if missing:
        raise MeasurementError(f"no expected device count is given for {' '.join(missing)}, so a lost device would go unseen")
    found = Counter(roles.values())
    wrong = [f"{kind} holds {found[kind]}, not {expected[kind]}" for kind in ROLES if found[kind] != expected[kind]]
    if wrong:
        raise MeasurementError(f"the netlist has the wrong devices for the stress check: {'; '.join(wrong)}")
    return [f"role {kind:<10} {found[kind]:3d} devices" for kind in ROLES]


def required_nodes(devices, ground=()):
    """The nodes that a stress deck must save for these devices."""
    nodes = {device.nodes[terminal] for device in devices for terminal in "dgs"}
    return sorted(nodes - set(spice.GROUND) - set(ground))


def peaks(devices, record, ground=(), start=None):
    """Peak |Vgs|, |Vgd| and |Vds| of each device over the record, or from start on."""
    zero = set(spice.GROUND) | set(ground)
    missing = [node for node in required_nodes(devices, ground) if not record.has(node)]
    if missing:
        raise MeasurementError(f"{record.source} lacks the node{'s' * (len(missing) > 1)} {' '.join(missing[:8])}"
                               + (f" and {len(missing) - 8} more" if len(missing) > 8 else ""))
    window = np.ones_like(record.time, dtype=bool) if start is None else record.time >= start

    def voltage(node):
        return np.zeros(window.sum()) if node in zero else record.column(node)[window]

    table = []
    for device in devices:
        drain, gate, source = (voltage(device.nodes[terminal]) for terminal in "dgs")
        table.append((device, float(np.max(np.abs(gate - source))), float(np.max(np.abs(gate - drain))),
                      float(np.max(np.abs(drain - source)))))
    return table


def worst(table):
    return max(table, key=lambda row: max(row[1:]))


def supply(argument):
    if argument is not None:
        return argument
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise MeasurementError("VDD is unknown: give --vdd or set SIGNOFF_VDD")
    try:
        return float(value)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD is {value!r}, not a number") from None


def expectation(text):
    kind, _, count = text.partition("=")
    if kind not in ROLES or not count.isdigit():
        raise argparse.ArgumentTypeError(f"{text!r} is not ROLE=COUNT with ROLE one of {', '.join(ROLES)}")
    return kind, int(count)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m klaxon.stress")
    parser.add_argument("raw", nargs="?")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--deck", help="the deck as ngspice ran it (default run.sp beside the raw file)")
    parser.add_argument("--include", action="append", default=[], help="a netlist read before the deck")
    parser.add_argument("--expect", action="append", type=expectation, default=[], metavar="ROLE=COUNT",
                        help=f"devices expected in a role ({', '.join(ROLES)})")
    parser.add_argument("--list-nodes", action="store_true", help="print the nodes the deck must save, and stop")
    options = parser.parse_args(arguments)

    raw = None if options.list_nodes and options.deck else signoff_file(options.raw, "stress.raw")
    deck = Path(options.deck) if options.deck else raw.parent / "run.sp"
    netlist = spice.read(deck, options.include)
    devices, ground, roles = stressed_devices(netlist)
    if not devices:
        raise MeasurementError(f"{deck} holds no transistor of {', '.join((CORE, FLIP, BOOTSTRAP, BOOSTER))} to check")
    if options.list_nodes:
        return required_nodes(devices, ground)
    census = check_counts(roles, dict(options.expect))

    vdd = supply(options.vdd)
    record = read_raw(raw)
    if record.end < STEADY + PERIOD:
        raise MeasurementError(f"{raw} ends at {record.end * 1e9:.0f} ns, before a whole period after {STEADY * 1e9:.0f} ns")
    table = peaks(devices, record, ground)
    steady = {device.path: max(values) for device, *values in peaks(devices, record, ground, STEADY)}
    name_width = max(len(device.path) for device, *_ in table)
    lines = census + [f"{'device':<{name_width}}  {'role':<9}  {'model':<24}  {'vgs V':>7}  {'vgd V':>7}  {'vds V':>7}  "
                      f"{'after 1 us':>10}"]
    for device, vgs, vgd, vds in table:
        lines.append(f"{device.path:<{name_width}}  {roles[device.path]:<9}  {device.model:<24}  {vgs:7.4f}  {vgd:7.4f}  "
                     f"{vds:7.4f}  {steady[device.path]:10.4f}")
    device, *voltages = worst(table)
    which = ("vgs", "vgd", "vds")[int(np.argmax(voltages))]
    lines.append(f"worst {device.path} {which} {max(voltages):.4f} V against vdd {vdd:.4f} V")
    late = max(steady, key=steady.get)
    lines.append(f"worst after 1 us {late} {steady[late]:.4f} V")
    lines += figure_lines({"devices": len(table), "excess_mv": (max(voltages) - vdd) * 1e3,
                           "excess_steady_mv": (steady[late] - vdd) * 1e3})
    return lines


if __name__ == "__main__":
    sys.exit(run(main))
