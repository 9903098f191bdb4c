# ------------------------------------------------------------------------------
# storage.py          Storage nodes of a cell by rule, from its netlist
# ------------------------------------------------------------------------------
import argparse
import itertools
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, logic, sample
from .netlist import NetlistError, cell_names, extract

TABLE = Path(__file__).parent / "storage.toml"
DEFAULT_SETS = ("sample", "drop")
COMMAND = "python -m atterm.storage"
DEVICE = re.compile(r"^NM(\d+)$", re.IGNORECASE)

# the netlist prefixes of the kit's sequential cells
SEQUENTIAL = ("DFF", "SDF", "DHL", "DLL", "ICG")


class StorageError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    number: int
    kind: str           # "n" or "p"
    drain: str          # node as written
    gate: str
    source: str


@dataclass
class Circuit:
    cell: str
    ports: list
    devices: list
    parent: dict = field(default_factory=dict)

    def net(self, node):
        """The net of a node; every node of one PM_ instance shares it."""
        node = node.lower()
        root = node
        while self.parent.get(root, root) != root:
            root = self.parent[root]
        while self.parent.get(node, node) != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def join(self, first, second):
        first, second = self.net(first), self.net(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)

    def port(self, name):
        found = [port for port in self.ports if port.upper() == name.upper()]
        if len(found) != 1:
            raise StorageError(f"{self.cell}: no port {name} among {' '.join(self.ports)}")
        return self.net(found[0])

    def label(self, net):
        """A readable name of a net: its port, else its lowest-numbered gate
        node, else its lowest-numbered channel node."""
        for port in self.ports:
            if self.net(port) == net:
                return port
        gates = [device for device in self.devices if self.net(device.gate) == net]
        if gates:
            return min(gates, key=lambda device: device.number).gate
        for device in sorted(self.devices, key=lambda device: device.number):
            for node in (device.drain, device.source):
                if self.net(node) == net:
                    return node
        return net


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------
def _statements(block):
    """Header words and element lines of a subcircuit block, each with its
    continuation lines joined."""
    joined = []
    for line in block[:-1]:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            joined[-1] += " " + text[1:]
        else:
            joined.append(text)
    words = [text.split() for text in joined]
    return words[0], words[1:]


def _blocks(text):
    blocks = []
    block = None
    for line in text.splitlines():
        if line[:8].lower() == ".subckt ":
            block = [line]
        elif block is not None:
            block.append(line)
            if line[:5].lower() == ".ends":
                blocks.append(block)
                block = None
    return blocks


def _wire(cell, block):
    """The ports of a PM_ subcircuit that its resistors join, after the first
    port, which is the ground of its wire capacitors."""
    header, statements = _statements(block)
    name, ports = header[1], header[2:]
    if len(ports) < 2:
        raise StorageError(f"{cell}: {name} has no wire ports")
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for words in statements:
        kind = words[0][0].lower()
        if kind not in "rc" or len(words) < 4:
            raise StorageError(f"{cell}: {name} holds '{' '.join(words)}', "
                               f"not a wire resistor or capacitor")
        if kind == "r":
            ends = [root(node.lower()) for node in words[1:3]]
            if ports[0].lower() in (node.lower() for node in words[1:3]):
                raise StorageError(f"{cell}: {name} has a resistor on its ground "
                                   f"port {ports[0]}")
            parent[max(ends)] = min(ends)
    roots = {root(port.lower()) for port in ports[1:]}
    if len(roots) != 1:
        raise StorageError(f"{cell}: {name} is not one net, its resistors leave "
                           f"{len(roots)} groups of ports")
    return name, len(ports)


def read_circuit(cell, path=None):
    """Devices and nets of a cell from its kit netlist, or from path."""
    try:
        netlist = extract(cell, path=path)
    except NetlistError as error:
        raise StorageError(str(error)) from None
    blocks = _blocks(netlist.text)
    wires = {}
    own = None
    for block in blocks:
        name = block[0].split()[1]
        if name == cell:
            own = block
        else:
            wires[name.lower()] = _wire(cell, block)
    circuit = Circuit(cell, netlist.ports, [])

    for words in _statements(own)[1]:
        head = words[0]
        device = DEVICE.match(head)
        if device:
            # the OSDI rewrite put an N before the kit's instance name
            name = head[1:]
            if len(words) < 6:
                raise StorageError(f"{cell}: device {name} lacks some of drain, gate, "
                                   f"source, bulk and model")
            model = words[5].lower()
            kind = "n" if model.startswith("nmos") else "p" if model.startswith("pmos") else None
            if kind is None:
                raise StorageError(f"{cell}: device {name} has model {words[5]}, "
                                   f"neither nmos nor pmos")
            circuit.devices.append(Device(name, int(device.group(1)), kind,
                                          words[1], words[2], words[3]))
        elif head.lower().startswith("x"):
            subckt = words[-1].lower()
            if subckt not in wires:
                raise StorageError(f"{cell}: instance {head} of {words[-1]}, "
                                   f"which is no PM_ subcircuit of the cell")
            _, count = wires[subckt]
            if len(words) - 2 != count:
                raise StorageError(f"{cell}: instance {head} has {len(words) - 2} nodes, "
                                   f"{words[-1]} has {count} ports")
            # the first node is the capacitor ground, the rest is one net
            for node in words[3:-1]:
                circuit.join(words[2], node)
        elif head[0].lower() != "c":
            raise StorageError(f"{cell}: element '{' '.join(words)}' is neither a "
                               f"device, a PM_ instance nor a capacitor")
    if not circuit.devices:
        raise StorageError(f"{cell}: no device in the netlist")
    numbers = [device.number for device in circuit.devices]
    if len(set(numbers)) != len(numbers):
        raise StorageError(f"{cell}: device numbers repeat")
    return circuit


# ------------------------------------------------------------------------------
# Arcs and loops
# ------------------------------------------------------------------------------
@dataclass
class Graph:
    circuit: Circuit
    rails: dict             # net -> level
    arcs: dict              # net -> set of nets it drives, each arc inverting
    passes: dict            # net -> set of nets joined by a pass device
    loops: list             # sets of nets


def rail_levels(circuit):
    return {circuit.port("VDD"): 1, circuit.port("VSS"): 0}


def graph(circuit):
    rails = rail_levels(circuit)
    net = circuit.net
    pins = {net(port) for port in circuit.ports} - set(rails)
    signals = (pins | {net(device.gate) for device in circuit.devices}) - set(rails)

    # pass devices
    passes = {}
    others = []
    for device in circuit.devices:
        ends = net(device.drain), net(device.source)
        if all(end in signals for end in ends):
            passes.setdefault(ends[0], set()).add(ends[1])
            passes.setdefault(ends[1], set()).add(ends[0])
        else:
            others.append(device)

    # channel-connected components of the others
    group = {}

    def root(key):
        while group.get(key, key) != key:
            key = group[key]
        return key

    for index, device in enumerate(others):
        for end in (net(device.drain), net(device.source)):
            if end in rails:
                continue
            first, second = root(("device", index)), root(("net", end))
            if first != second:
                group[second] = first
    components = {}
    for index, device in enumerate(others):
        components.setdefault(root(("device", index)), []).append(device)

    arcs = {}
    for devices in components.values():
        driven = {net(node) for device in devices for node in (device.drain, device.source)}
        driven &= signals
        for device in devices:
            gate = net(device.gate)
            if gate in rails:
                continue
            arcs.setdefault(gate, set()).update(driven)

    return Graph(circuit, rails, arcs, passes, strong_components(arcs))


def strong_components(arcs):
    """Strongly connected components of the arcs that hold a cycle, in a
    fixed order. A cell has tens of nets, so each net's reach is searched
    on its own."""
    nets = sorted(set(arcs) | set().union(*arcs.values()))
    reach = {}
    for start in nets:
        seen = set()
        work = [start]
        while work:
            for target in arcs.get(work.pop(), ()):
                if target not in seen:
                    seen.add(target)
                    work.append(target)
        reach[start] = seen
    found = []
    for start in nets:
        if start in reach[start] and not any(start in component for component in found):
            found.append({net for net in reach[start] if start in reach[net]})
    return found


def _neighbours(graph, net):
    return graph.arcs.get(net, set()) | graph.passes.get(net, set())


def _reach(graph, loop, blocked):
    """Nets that the loop reaches through arcs and pass devices without
    entering a blocked net."""
    seen = set(loop)
    work = list(loop)
    while work:
        for target in _neighbours(graph, work.pop()):
            if target not in seen and target not in blocked:
                seen.add(target)
                work.append(target)
    return seen


def output_loop(graph, pin):
    """The one storage loop that reaches the output, and the parity of the
    inverting arcs from each of its nets to the output."""
    circuit = graph.circuit
    out = circuit.port(pin)
    reaching = []
    for loop in graph.loops:
        others = set().union(*[other for other in graph.loops if other is not loop])
        region = _reach(graph, loop, others)
        if out in region:
            reaching.append((loop, region))
    if not reaching:
        raise StorageError(f"{circuit.cell}: no storage loop reaches {pin}")
    if len(reaching) > 1:
        named = "; ".join(" ".join(sorted(circuit.label(net) for net in loop))
                          for loop, _ in reaching)
        raise StorageError(f"{circuit.cell}: {len(reaching)} storage loops reach {pin} "
                           f"({named})")
    loop, region = reaching[0]

    # nets of the region that lead on to the output
    backward = {}
    for net in region:
        for target in _neighbours(graph, net):
            if target in region:
                backward.setdefault(target, set()).add(net)
    leading = {out}
    work = [out]
    while work:
        for net in backward.get(work.pop(), ()):
            if net not in leading:
                leading.add(net)
                work.append(net)

    # parity to the output over every arc and pass device among them
    parity = {out: 0}
    work = [out]
    while work:
        net = work.pop()
        for other in leading:
            steps = []
            if other in graph.arcs.get(net, ()):
                steps.append(1)
            if net in graph.arcs.get(other, ()):
                steps.append(1)
            if other in graph.passes.get(net, ()):
                steps.append(0)
            for step in steps:
                want = parity[net] ^ step
                if other not in parity:
                    parity[other] = want
                    work.append(other)
                elif parity[other] != want:
                    raise StorageError(f"{circuit.cell}: inverting arcs from "
                                       f"{circuit.label(other)} to {pin} have both "
                                       f"parities")
    return loop, {net: parity[net] for net in loop}


def loop_parity(graph, loop):
    """Parity of each loop net against the first, or None where the loop's
    own arcs give both."""
    first = min(loop)
    parity = {first: 0}
    work = [first]
    while work:
        net = work.pop()
        for other in loop:
            if other in graph.arcs.get(net, ()) or net in graph.arcs.get(other, ()):
                want = parity[net] ^ 1
                if other not in parity:
                    parity[other] = want
                    work.append(other)
                elif parity[other] != want:
                    return None
    return parity


# ------------------------------------------------------------------------------
# Senses
# ------------------------------------------------------------------------------
def polarity(cell, family, pin):
    """The state variable of the output's function, and 1 where the output
    falls as it rises."""
    text = family["functions"][pin]
    named = [name for name in logic.names(text) if name in family["variables"]]
    if len(named) != 1:
        raise StorageError(f"{cell}: function {pin} = \"{text}\" names "
                           f"{len(named)} state variables, the rule needs one")
    variable = named[0]
    others = [name for name in logic.names(text) if name != variable]
    rises = falls = False
    for combo in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, combo))
        low = logic.evaluate(text, dict(values, **{variable: 0}))
        high = logic.evaluate(text, dict(values, **{variable: 1}))
        rises |= high > low
        falls |= high < low
    if rises == falls:
        raise StorageError(f"{cell}: function {pin} = \"{text}\" is not unate in "
                           f"{variable}")
    return variable, int(falls)


def senses(graph, family):
    """Sense of every net of the output loops as {net: (variable, inverted)}."""
    circuit = graph.circuit
    found = {}
    loops = []
    for pin in sorted(family["functions"]):
        loop, parity = output_loop(graph, pin)
        variable, falls = polarity(circuit.cell, family, pin)
        loops.append(loop)
        for net, steps in parity.items():
            sense = (variable, bool(steps ^ falls))
            if found.setdefault(net, sense) != sense:
                raise StorageError(f"{circuit.cell}: outputs give "
                                   f"{circuit.label(net)} two senses")
    return found, loops


# ------------------------------------------------------------------------------
# Switch-level evaluation
# ------------------------------------------------------------------------------
def settle(graph, fixed, seed):
    """Net levels (0, 1 or None) once no device changes, and the nets that
    conduct to a fixed net. The seeded nets are held first, so that the
    clocks settle before the loops are let go; a loop released with unknown
    clocks would be lost to nets that might conduct."""
    circuit = graph.circuit
    net = circuit.net
    channels = [(net(device.gate), net(device.drain), net(device.source), device.kind)
                for device in circuit.devices]
    held, _ = _relax(circuit, channels, dict(seed, **fixed), {})
    return _relax(circuit, channels, fixed, held)


def _relax(circuit, channels, fixed, start):
    """Fixed nets keep their level and drive what conducts to them. A net that
    conducts to no fixed net keeps its previous level, and conduction to both
    levels, or possible conduction through a device whose gate is unknown,
    gives None."""
    everything = sorted({end for channel in channels for end in channel[1:3]} - set(fixed))
    levels = dict(start)
    levels.update(fixed)
    limit = 4 * len(channels) + 8
    for step in range(2 * limit):
        on = []
        maybe = []
        for gate, drain, source, kind in channels:
            level = levels.get(gate)
            if level is None:
                maybe.append((drain, source))
            elif level == (1 if kind == "n" else 0):
                on.append((drain, source))
        groups, sources = _groups(on, fixed)
        wide, possible = _groups(on + maybe, fixed)
        members = {}
        for member in everything:
            members.setdefault(groups.get(member, member), []).append(member)

        updated = dict(levels)
        driven = set(fixed)
        for key, nets in members.items():
            if key in sources:
                driven.update(nets)
                level = next(iter(sources[key])) if len(sources[key]) == 1 else None
            else:
                previous = {levels.get(member) for member in nets}
                level = previous.pop() if len(previous) == 1 else None
            for member in nets:
                reach = possible.get(wide.get(member, member), set())
                updated[member] = level if reach <= {level} else None
        if updated == levels:
            return levels, driven
        if step >= limit:
            # an oscillation is unknown from here on
            for member in updated:
                if updated[member] != levels.get(member):
                    updated[member] = None
        levels = updated
    raise StorageError(f"{circuit.cell}: switch-level evaluation does not settle")


def _groups(pairs, fixed):
    """Groups of the nets that the channels join, fixed nets left out, and
    the levels of the fixed nets that reach each group."""
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for first, second in pairs:
        if first in fixed or second in fixed:
            continue
        first, second = root(first), root(second)
        if first != second:
            parent[max(first, second)] = min(first, second)
    sources = {}
    for first, second in pairs:
        for inside, outside in ((first, second), (second, first)):
            if inside not in fixed and outside in fixed:
                sources.setdefault(root(inside), set()).add(fixed[outside])
    nodes = {node for pair in pairs for node in pair if node not in fixed}
    return {node: root(node) for node in nodes}, sources


def seeds(graph, loops):
    """Both levels of every loop that holds no output's bit, each loop by its
    own parity; a loop whose arcs give both parities is left unknown."""
    choices = []
    for loop in graph.loops:
        if any(loop is own for own in loops):
            continue
        parity = loop_parity(graph, loop)
        if parity is None:
            continue
        choices.append([{net: level ^ bit for net, level in parity.items()}
                        for bit in (0, 1)])
    for combo in itertools.product(*choices):
        seed = {}
        for part in combo:
            seed.update(part)
        yield seed


def holding(graph, found, loops):
    """Nets that sit at their variable's level in every static state. Each
    state is tried with both bits of every other loop, and only the tries
    that give the state's outputs count. A net that conducts to no fixed net
    misses its level, because a floating node leaks away from it."""
    circuit = graph.circuit
    kept = set(found)
    dropped = {}
    for state in cells.states(circuit.cell):
        fixed = dict(graph.rails)
        for pin, level in state.levels.items():
            fixed[circuit.port(pin)] = level
        want = {net: state.variables[variable] ^ inverted
                for net, (variable, inverted) in found.items()}
        outputs = {circuit.port(pin): level for pin, level in state.outputs.items()}
        good = []
        for seed in seeds(graph, loops):
            levels, driven = settle(graph, fixed, dict(seed, **want))
            if all(levels.get(net) == level and net in driven
                   for net, level in outputs.items()):
                good.append((levels, driven))
        if not good:
            raise StorageError(f"{circuit.cell} {state.name}: no switch-level "
                               f"evaluation gives the outputs {state.outputs}")
        for net, level in want.items():
            if any(levels.get(net) != level or net not in driven
                   for levels, driven in good):
                if net in kept:
                    kept.discard(net)
                    dropped[net] = state.name
    return kept, dropped


# ------------------------------------------------------------------------------
# The rule
# ------------------------------------------------------------------------------
@dataclass
class Result:
    cell: str
    nodes: dict             # gate node -> variable, with ! for the inverted sense
    candidates: dict        # gate node -> the same, before the state check
    dropped: dict           # gate node -> first state that it misses


def gate_node(circuit, net):
    devices = [device for device in circuit.devices if circuit.net(device.gate) == net]
    if not devices:
        raise StorageError(f"{circuit.cell}: storage net {circuit.label(net)} "
                           f"reaches no gate")
    return min(devices, key=lambda device: device.number).gate


def rule(cell, path=None):
    """Storage nodes of a cell by the rule, from its kit netlist or path."""
    try:
        _, family = cells.family_of(cell)
    except cells.StateError as error:
        raise StorageError(str(error)) from None
    circuit = read_circuit(cell, path)
    for pin in family["pins"]:
        circuit.port(pin)
    rails = rail_levels(circuit)
    named = {pin.upper() for pin in family["pins"]}
    extra = [port for port in circuit.ports
             if circuit.net(port) not in rails and port.upper() not in named]
    if extra:
        raise StorageError(f"{cell}: ports {' '.join(extra)} have no role in the family")
    found_graph = graph(circuit)
    found, loops = senses(found_graph, family)
    kept, dropped = holding(found_graph, found, loops)
    if not kept:
        raise StorageError(f"{cell}: no storage net holds its level in every state")

    def text(net):
        variable, inverted = found[net]
        return ("!" if inverted else "") + variable

    def ordered(nets):
        named = {gate_node(circuit, net): text(net) for net in nets}
        return dict(sorted(named.items(), key=lambda item: _number(item[0])))

    return Result(cell, ordered(kept), ordered(found),
                  {gate_node(circuit, net): state for net, state in dropped.items()})


def _number(node):
    digits = re.findall(r"\d+", node)
    return (int(digits[0]) if digits else -1, node)


# ------------------------------------------------------------------------------
# Graph survey over the kit
# ------------------------------------------------------------------------------
def structural_outputs(graph):
    """Ports that a channel-connected component drives and no gate sits on."""
    circuit = graph.circuit
    gates = {circuit.net(device.gate) for device in circuit.devices}
    driven = set().union(*graph.arcs.values())
    return [port for port in circuit.ports
            if circuit.net(port) in driven - gates]


def loop_problem(circuit):
    """Steps 1 to 6 with the outputs found by structure: None where one loop
    of consistent parity reaches every output, else the reason."""
    try:
        built = graph(circuit)
        outputs = structural_outputs(built)
        if not outputs:
            raise StorageError(f"{circuit.cell}: no output port")
        for pin in outputs:
            output_loop(built, pin)
    except StorageError as error:
        return str(error)
    return None


def survey(names, path=None):
    found = {}
    for cell in names:
        try:
            found[cell] = loop_problem(read_circuit(cell, path))
        except StorageError as error:
            found[cell] = str(error)
    return found


def kit_cells(prefixes=SEQUENTIAL):
    return [name for name in cell_names() if name.startswith(prefixes)]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
HEADER = """\
# ==============================================================================
# storage.toml        Generated storage nodes of every cell
# ==============================================================================
# Generated by `{command}` from the kit netlists.
# Change the rule in atterm/storage.py and run the command again, because an
# edit here is lost. Each node carries a state variable of the cell's family,
# with a leading ! for the inverted sense.
"""


def set_cells(names):
    listed = []
    for name in names:
        for corner_cells in sample.set_cells(name).values():
            listed += [cell for cell in corner_cells if cell not in listed]
    return listed


def table_text(results, command):
    lines = [HEADER.format(command=command)]
    for result in sorted(results, key=lambda result: result.cell):
        width = max(len(node) for node in result.nodes)
        lines.append(f"\n[{result.cell}]\n")
        lines += [f"{node:<{width}} = \"{sense}\"\n" for node, sense in result.nodes.items()]
    return "".join(lines)


def command_line(sets=DEFAULT_SETS):
    return " ".join([COMMAND, *sets])


def write_table(names, out=TABLE, command=None):
    command = command or command_line()
    results = [rule(cell) for cell in names]
    out = Path(out)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(table_text(results, command))
    partial.replace(out)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="storage nodes by rule")
    parser.add_argument("sets", nargs="*", default=list(DEFAULT_SETS),
                        help="cell lists under sets/ (default: sample drop)")
    parser.add_argument("--out", default=str(TABLE))
    parser.add_argument("--survey", action="store_true",
                        help="steps 1 to 6 on every sequential cell of the kit")
    args = parser.parse_args(argv)
    try:
        if args.survey:
            found = survey(kit_cells())
            for cell, problem in found.items():
                print(f"{cell} {'one consistent loop' if problem is None else problem}")
            print(f"{sum(problem is None for problem in found.values())} of "
                  f"{len(found)} cells with one consistent output loop")
            return
        for result in write_table(set_cells(args.sets), args.out, command_line(args.sets)):
            print(f"{result.cell} {' '.join(f'{n}={s}' for n, s in result.nodes.items())}")
    except (StorageError, sample.SampleError, cells.StateError) as error:
        print(f"atterm.storage: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
