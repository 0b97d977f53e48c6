#------------------------------------------------------------------------------
# netlist.py    Nets and devices in schematic or extracted netlists
#------------------------------------------------------------------------------
"""The comparator reaches a bench either as its hierarchical schematic, where the
discharge node is xsa.dp inside the comparator, or as the flat extracted netlist,
where the same net is xsa_dp and the devices are renumbered."""
import re

TRANSISTOR = re.compile(r"sky130_fd_pr__([np])fet_\w+")
MAX_STACK = 4
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?[a-z]*")
SCALE = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12}


class NetlistError(ValueError):
    pass


#------------------------------------------------------------------------------
# Reading
#------------------------------------------------------------------------------
def _statements(text):
    """Lines of a SPICE netlist in lower case, continuations joined, comments cut."""
    statements = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise NetlistError("the netlist starts with a continuation line")
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


def spice_number(text):
    """Value of a SPICE number such as 1.5f, 2e-15 or 3meg."""
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise NetlistError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def subcircuits(text):
    """Ports, instances (name, nodes, subcircuit), capacitors (node, node, farads) and
    all nets of every .subckt, by name."""
    found, current = {}, None
    for statement in _statements(text):
        words = statement.split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"garbled .subckt line: {statement[:60]}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = {"ports": ports, "instances": [], "capacitors": [], "nets": set(ports)}
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None and not words[0].startswith("."):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise NetlistError(f"garbled element line: {statement[:60]}")
            if words[0].startswith("x"):
                found[current]["instances"].append((words[0], nodes[:-1], nodes[-1]))
                found[current]["nets"].update(nodes[:-1])
            elif words[0].startswith("c"):
                # only 'cname node node value' is read, so that no capacitance is lost
                if len(words) != 4:
                    raise NetlistError(f"capacitor line is not 'name node node value': {statement[:60]}")
                found[current]["capacitors"].append((nodes[0], nodes[1], spice_number(nodes[2])))
                found[current]["nets"].update(nodes[:2])
            else:
                found[current]["nets"].update(nodes)
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return found


def transistors(library, cell, path=(), nets=None):
    """Kit transistors under a cell, flattened, as (path, model, drain, gate, source).
    An internal net of instance x1 is named x1_net, as the extracted netlist names it."""
    if cell not in library:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    if nets is None:
        nets = {port: port for port in library[cell]["ports"]}
    prefix = "".join(f"{name}_" for name in path)
    found = []
    for name, nodes, model in library[cell]["instances"]:
        mapped = [nets.get(node, prefix + node) for node in nodes]
        if TRANSISTOR.fullmatch(model):
            if len(mapped) != 4:
                raise NetlistError(f"transistor {'.'.join(path + (name,))} has {len(mapped)} terminals, not 4")
            found.append((path + (name,), model, mapped[0], mapped[1], mapped[2]))
        elif model in library:
            ports = library[model]["ports"]
            if len(ports) != len(mapped):
                raise NetlistError(f"instance {name} has {len(mapped)} nodes, {model} has {len(ports)} ports")
            found += transistors(library, model, path + (name,), dict(zip(ports, mapped)))
    return found


#------------------------------------------------------------------------------
# Inner nets
#------------------------------------------------------------------------------
def _resolve(library, cell, path):
    """The subcircuit that holds the net and the net's name there, and the name
    ngspice gives it below an instance of 'cell'."""
    cell, names = cell.lower(), [part.lower() for part in path]
    if cell not in library:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    current = cell
    for part in names[:-1]:
        child = [model for name, _, model in library[current]["instances"] if name == part]
        if not child or child[0] not in library:
            break
        current = child[0]
    else:
        if names[-1] in library[current]["nets"]:
            return current, names[-1], ".".join(names)
        raise NetlistError(f"net {'.'.join(names)} is not in {cell}")
    flat = "_".join(names)
    if flat in library[cell]["nets"]:
        return cell, flat, flat
    raise NetlistError(f"net {'.'.join(names)} is not in {cell}, hierarchical or flat")


def inner_net(text, cell, path):
    """Name of net path[-1], inside the instances path[:-1] of 'cell', as ngspice
    names it below an instance of 'cell': dotted where the netlist keeps the
    hierarchy, joined with underscores where it is flat."""
    return _resolve(subcircuits(text), cell, path)[2]


def wiring(text, cell, path):
    """Capacitance of the capacitor elements on a net, in farads: an extraction's
    wiring to every other net. A schematic's net has none."""
    library = subcircuits(text)
    holder, net, _ = _resolve(library, cell, path)
    return sum(farads for first, second, farads in library[holder]["capacitors"] if net in (first, second))


#------------------------------------------------------------------------------
# Tail device
#------------------------------------------------------------------------------
def _one_of_each(devices):
    """One device of each parallel group: a layout may draw one schematic device as
    several with the same gate and the same two channel nets."""
    seen, kept = set(), []
    for device in devices:
        key = (device[1], device[3], frozenset((device[2], device[4])))
        if key not in seen:
            seen.add(key)
            kept.append(device)
    return kept


def tail_device(text, cell="comparator"):
    """The tail current source: the nfet that reaches vss at the foot of the series stack
    below the input pair's common source. Returns its instance path, its model and +1,
    or -1 where the netlist gives the device with drain and source swapped, as an
    extracted netlist may."""
    library = subcircuits(text)
    devices = transistors(library, cell)
    for port in ("inp", "inn", "vss"):
        if port not in library[cell]["ports"]:
            raise NetlistError(f"{cell} has no port {port}")
    nfets = _one_of_each([device for device in devices if TRANSISTOR.fullmatch(device[1]).group(1) == "n"])

    pair = []
    for gate in ("inp", "inn"):
        matches = [device for device in nfets if device[3] == gate]
        if len(matches) != 1:
            raise NetlistError(f"{len(matches)} nfets have their gate on {gate}, not one")
        pair += matches
    shared = {pair[0][2], pair[0][4]} & {pair[1][2], pair[1][4]}
    if len(shared) != 1:
        raise NetlistError("the input pair shares no single source net")

    net, used = shared.pop(), {device[0] for device in pair}
    for _ in range(MAX_STACK):
        below = [device for device in nfets if device[0] not in used and net in (device[2], device[4])]
        if len(below) != 1:
            raise NetlistError(f"{len(below)} nfets hang from net {net}, not one: no tail stack")
        path, model, drain, _, source = below[0]
        other = source if drain == net else drain
        if other == "vss":
            return path, model, 1 if drain == net else -1
        net = other
        used.add(path)
    raise NetlistError(f"the tail stack does not reach vss within {MAX_STACK} devices")
