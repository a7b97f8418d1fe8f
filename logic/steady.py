#!/usr/bin/env python3
"""Writes the .ic lines that start the start-up logic in its running state, from its kit-cell netlist.

Every register holds its running value, and the kit cells are solved at switch level to find the
level of each of their storage nodes, once with q high (locked=0) and once with q low (locked=1).
"""

import argparse
import re
import sys

# running state: synchronisers high, count at its last value, ready, the en synchroniser and the gate
RUNNING = {"sync": 0b11, "count": 0b11, "ready": 1, "en_sampled": 1, "en_synced": 1, "gate": 1}
INPUTS = {"en": 1, "rst_n": 1}
CLOCK = "q"
SUPPLIES = {"VDD": 1, "VSS": 0}
OUTPUT_PINS = {"Q", "Q_N", "X", "Y", "L_HI", "L_LO"}
# inactive levels of the control pins, and the clock levels that load a register from D
CONTROLS = {"RESET_B": 1, "SET_B": 1}
LOADS = {"CLK": (0, 1), "GATE": (1,), "GATE_N": (0,)}
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*?)\n(.*?)^\.ends", re.M | re.S | re.I)
DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_([np])mos\b", re.M | re.I)


class StateError(Exception):
    pass


class Cell:
    def __init__(self, name, pins, body):
        self.name, self.pins = name, pins
        self.devices = [(kind.lower(), drain, gate, source) for drain, gate, source, kind in DEVICE.findall(body)]
        nodes = {node for _, drain, _, source in self.devices for node in (drain, source)}
        self.inner = sorted(nodes - set(pins))
        self.gates = {gate for _, _, gate, _ in self.devices}
        self.sequential = any(pin in LOADS for pin in pins)

    def inputs(self):
        return [pin for pin in self.pins if pin not in OUTPUT_PINS and pin not in SUPPLIES]

    def reach(self, node, values, fixed, definite):
        """Levels of the driven nodes that node reaches through transistors that are on, or may be on."""
        seen, levels, todo = {node}, set(), [node]
        while todo:
            here = todo.pop()
            for kind, drain, gate, source in self.devices:
                if here not in (drain, source):
                    continue
                # a device with its gate on its own channel, as in a tie cell, is taken as on
                on = (kind == "n") if gate in (drain, source) else values.get(gate)
                if on is None and definite or on is not None and on != (kind == "n"):
                    continue
                other = source if here == drain else drain
                if other in fixed:
                    levels.add(fixed[other])
                elif other not in seen:
                    seen.add(other)
                    todo.append(other)
        return levels

    def settle(self, values, pins):
        """Solves the free nodes for the driven pins, a free node that nothing drives keeping its level."""
        fixed = dict(SUPPLIES, **pins)
        values = dict(values, **fixed)
        for _ in range(4 * len(values) + 8):
            changed = False
            for node in self.inner + [pin for pin in self.pins if pin not in fixed]:
                sure = self.reach(node, values, fixed, True)
                maybe = self.reach(node, values, fixed, False)
                if not maybe:
                    level = values.get(node)
                elif len(maybe) == 1 and (sure == maybe or values.get(node) in maybe):
                    level = next(iter(maybe))
                else:
                    level = None
                if level != values.get(node):
                    values[node] = level
                    changed = True
            if not changed:
                return values
        raise StateError(f"{self.name} does not settle")

    def output(self, pins):
        values = self.settle({}, pins)
        outputs = [pin for pin in self.pins if pin in OUTPUT_PINS]
        return {pin: values.get(pin) for pin in outputs}

    def loaded(self, level, pins):
        """Nodes after the register took level from D, then met its pins at the start."""
        controls = {}
        for pin in self.inputs():
            if pin in CONTROLS:
                controls[pin] = CONTROLS[pin]
            elif pin == "D":
                controls[pin] = level
            elif pin not in LOADS:
                raise StateError(f"{self.name} has pin {pin}, which this script does not drive")
        if pins.get("D") != level:
            raise StateError(f"D of a {self.name} is {pins.get('D')} at the start, not its state {level}")
        values = {}
        for clock in (pin for pin in self.pins if pin in LOADS):
            for step in LOADS[clock]:
                values = self.settle(values, dict(controls, **{clock: step}))
        return self.settle(values, pins)

    def storage(self, pins):
        """Nodes that drive a gate and that the pins alone leave unknown."""
        values = self.settle({}, pins)
        return {node for node in self.inner if node in self.gates and values.get(node) is None}


def library(path):
    with open(path) as handle:
        text = handle.read()
    return {name: Cell(name, pins.split(), body) for name, pins, body in SUBCKT.findall(text)}


def instances(path, cells):
    """(instance, cell, {pin: net}) of each line of the logic's subcircuit."""
    with open(path) as handle:
        text = handle.read()
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        name, nets, cell = fields[0], fields[1:-1], fields[-1]
        if cell not in cells or not cells[cell].devices:
            raise StateError(f"{name} is a {cell}, which the kit netlist lacks or draws without transistors")
        if len(nets) != len(cells[cell].pins):
            raise StateError(f"{name} has {len(nets)} nets for the {len(cells[cell].pins)} pins of {cell}")
        found.append((name, cell, dict(zip(cells[cell].pins, nets))))
    if not found:
        raise StateError(f"{path} has no instances")
    return found


def register_level(net, running):
    bit = re.fullmatch(r"(\w+)_(\d+)", net)
    name, index = (bit.group(1), int(bit.group(2))) if bit and bit.group(1) in running else (net, 0)
    if name not in running:
        raise StateError(f"register {net} has no running state")
    return running[name] >> index & 1


def solve(placed, cells, q, running):
    """Net levels of the logic with every register at its running value and q at the given level."""
    nets = dict(INPUTS, **{CLOCK: q})
    for name, cell, pins in placed:
        if cells[cell].sequential:
            nets[pins["Q"]] = register_level(pins["Q"], running)
    for _ in range(len(placed) + 1):
        changed = False
        for name, cell, pins in placed:
            if cells[cell].sequential:
                continue
            known = {pin: nets.get(pins[pin]) for pin in cells[cell].inputs()}
            if None in known.values():
                continue
            for pin, level in cells[cell].output(known).items():
                if level is not None and nets.get(pins[pin]) != level:
                    nets[pins[pin]] = level
                    changed = True
        if not changed:
            return nets
    raise StateError("the logic does not settle")


def lines(placed, cells, prefix, running=RUNNING):
    nets = {locked: solve(placed, cells, 1 - locked, running) for locked in (0, 1)}
    expression = {(1, 1): "{vdd}", (0, 0): "0", (1, 0): "{vdd*(1 - locked)}", (0, 1): "{vdd*locked}"}
    written = []
    for name, cell, pins in placed:
        if not cells[cell].sequential:
            continue
        level = register_level(pins["Q"], running)
        starts, nodes = {}, set()
        for locked in (0, 1):
            known = {pin: nets[locked].get(pins[pin]) for pin in cells[cell].inputs()}
            if None in known.values():
                raise StateError(f"an input of {name} has no level at the start")
            starts[locked] = cells[cell].loaded(level, known)
            nodes |= cells[cell].storage(known)
        if not nodes:
            raise StateError(f"{name} has no storage node")
        settings = []
        for node in sorted(nodes):
            pair = (starts[0].get(node), starts[1].get(node))
            if None in pair:
                raise StateError(f"node {node} of {name} has no level at the start")
            settings.append(f"v({prefix}.{name}.{node})={expression[pair]}".lower())
        written.append(".ic " + " ".join(settings))
    return written


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="the logic's subcircuit of kit cells")
    parser.add_argument("library", help="the kit's standard-cell SPICE file")
    parser.add_argument("output")
    parser.add_argument("--prefix", default="xdut.xready", help="instance path of the logic in the benches")
    options = parser.parse_args()
    try:
        cells = library(options.library)
        text = "\n".join(lines(instances(options.netlist, cells), cells, options.prefix))
    except (StateError, OSError) as error:
        sys.stderr.write(f"steady state not written: {error}\n")
        return 1
    with open(options.output, "w") as handle:
        handle.write(f"* generated by logic/steady.py from {options.netlist}: start-up logic running, q high\n")
        handle.write("* with locked=0 and low with locked=1\n")
        handle.write(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
