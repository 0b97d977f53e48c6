#------------------------------------------------------------------------------
# netlist.py    Inner net names in schematic or extracted netlists
#------------------------------------------------------------------------------
"""The comparator reaches a bench either as its hierarchical schematic, where the
discharge node is xsa.dp inside the comparator, or as the flat extracted netlist,
where the same net is xsa_dp."""


class NetlistError(ValueError):
    pass


def subcircuits(text):
    """Body lines of every subcircuit, continuation lines joined and comments dropped,
    by lower-case name."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, name, body = {}, None, []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None or len(words) < 2:
                raise NetlistError(f"unexpected .subckt line: {line.strip()[:60]}")
            name, body = words[1].lower(), [line]
        elif keyword == ".ends":
            if name is None:
                raise NetlistError(".ends without .subckt")
            found[name] = body
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return found


def _nets(body):
    words = set()
    for line in body:
        words.update(word.lower() for word in line.split() if "=" not in word)
    return words


def _instance(body, name):
    for line in body[1:]:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower() == name:
            return words[-1].lower()
    return None


def inner_net(text, cell, path):
    """Name of net path[-1], inside the instances path[:-1] of 'cell', as ngspice
    names it below an instance of 'cell': dotted where the netlist keeps the
    hierarchy, joined with underscores where it is flat."""
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    names = [part.lower() for part in path]
    body = cells[cell.lower()]
    for part in names[:-1]:
        child = _instance(body, part)
        if child is None or child not in cells:
            break
        body = cells[child]
    else:
        if names[-1] in _nets(body):
            return ".".join(names)
        raise NetlistError(f"net {'.'.join(names)} is not in {cell}")
    flat = "_".join(names)
    if flat in _nets(cells[cell.lower()]):
        return flat
    raise NetlistError(f"net {'.'.join(names)} is not in {cell}, hierarchical or flat")
