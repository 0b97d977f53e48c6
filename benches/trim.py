#------------------------------------------------------------------------------
# trim.py    Comparator offset at every trim code
#------------------------------------------------------------------------------
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import comparator_bench  # noqa: E402
import ngspice  # noqa: E402
import offset_search  # noqa: E402

RESOLUTION = 20e-6
LIMIT = 0.3
HISTORY = None
FIRST_WIDTH = 10e-3
STEP_GUESS = 1e-3
MIDDLE = 8
CELL = "comparator"
INSTANCE = "xcmp"
# The tail node has settled 1.5 ns after the clock edge; later in the integration
# the margin shrinks slowly, and goes once the pair leaves saturation near the end.
MARGIN_DELAY = 1.5e-9
MAX_STACK = 4
TRANSISTOR = re.compile(r"sky130_fd_pr__([np])fet_\w+")


class NetlistError(ValueError):
    pass


#------------------------------------------------------------------------------
# Tail device in the netlist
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


def subcircuits(text):
    """Ports and instances (name, nodes, subcircuit) of every .subckt, by name."""
    found, current = {}, None
    for statement in _statements(text):
        words = statement.split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"garbled .subckt line: {statement[:60]}")
            current = words[1]
            found[current] = {"ports": [word for word in words[2:] if "=" not in word], "instances": []}
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None and words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise NetlistError(f"garbled instance line: {statement[:60]}")
            found[current]["instances"].append((words[0], nodes[:-1], nodes[-1]))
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


def tail_device(text, cell=CELL):
    """The tail current source: the nfet that reaches vss at the foot of the series stack
    below the input pair's common source. Returns its instance path, its model and +1,
    or -1 where the netlist gives the device with drain and source swapped, as an
    extracted netlist may."""
    library = subcircuits(text)
    devices = transistors(library, cell)
    for port in ("inp", "inn", "vss"):
        if port not in library[cell]["ports"]:
            raise NetlistError(f"{cell} has no port {port}")
    nfets = [device for device in devices if TRANSISTOR.fullmatch(device[1]).group(1) == "n"]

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


def vector_names(path, model):
    """ngspice names of the device's vds and vdsat inside the bench's comparator."""
    device = ".".join((INSTANCE,) + tuple(path) + ("m" + model,))
    return f"@m.{device}[vds]", f"@m.{device}[vdsat]"


def worst_margin(margins):
    """The smaller of the tail margins at the end codes."""
    if not margins:
        raise ValueError("no tail margins")
    return min(margins.values())


#------------------------------------------------------------------------------
# Sweep and tail margins
#------------------------------------------------------------------------------
def sweep(bench):
    """Offset at each code from -64 up, each point a one-cycle transient from the
    operating point (the offset bench adds the forced previous decisions). Each search starts from the last code's
    offset less the last step, so most codes take four or five decisions."""
    offsets = {}
    step = STEP_GUESS
    for code in range(offset_search.CODE_LOW, offset_search.CODE_HIGH + 1):
        decide = lambda v, code=code: bench.decide(v, code, HISTORY)
        if not offsets:
            offsets[code] = offset_search.threshold(decide, 0.0, FIRST_WIDTH, RESOLUTION, LIMIT)
            continue
        last = offsets[code - 1]
        guess = last - step
        if abs(guess) >= LIMIT:
            raise offset_search.SearchError(f"offset at code {code - 1} is near the search limit")
        offsets[code] = offset_search.threshold(decide, guess, 2 * RESOLUTION, RESOLUTION, LIMIT)
        step = min(max(last - offsets[code], RESOLUTION), 10 * STEP_GUESS)
    return offsets


def tail_margins(bench, offsets, device):
    """vds - vdsat of the tail at the start of integration, at each end code on its own
    offset. The sign turns vds round where the netlist swaps drain and source."""
    path, model, sign = device
    vds_name, vdsat_name = vector_names(path, model)
    instant = bench.timing.forced_edge + MARGIN_DELAY
    margins = {}
    for code in (offset_search.CODE_LOW, offset_search.CODE_HIGH):
        times, _ = bench.simulate(offsets[code], code, None)
        vds = ngspice.value_at(times, bench.session.vector(vds_name), instant)
        vdsat = ngspice.value_at(times, bench.session.vector(vdsat_name), instant)
        margins[code] = sign * vds - vdsat
    return margins


def main():
    conditions = ngspice.bench_conditions()
    started = time.process_time()
    device = tail_device(conditions["netlist"].read_text())
    bench = comparator_bench.ComparatorBench(conditions)
    bench.session.command("save v(cmp) " + " ".join(vector_names(device[0], device[1])))
    offsets = sweep(bench)
    margins = tail_margins(bench, offsets, device)

    steps = [offsets[code] - offsets[code + 1] for code in range(offset_search.CODE_LOW, offset_search.CODE_HIGH)]
    zero = offsets[0]
    span = offsets[offset_search.CODE_HIGH] - zero
    reach = min(abs(offsets[offset_search.CODE_LOW] - zero), abs(span))
    middle = (offsets[-MIDDLE] - offsets[MIDDLE]) / (2 * MIDDLE)
    largest = max(range(len(steps)), key=lambda index: steps[index])

    print(f"runs = {bench.runs}")
    print(f"cpu_s = {time.process_time() - started:.1f}")
    print(f"vos_zero_mv = {zero * 1e3:.4f}")
    print(f"vos_low_mv = {offsets[offset_search.CODE_LOW] * 1e3:.4f}")
    print(f"vos_high_mv = {offsets[offset_search.CODE_HIGH] * 1e3:.4f}")
    print(f"span_mv = {span * 1e3:.4f}")
    print(f"reach_mv = {reach * 1e3:.4f}")
    print(f"step_mid_mv = {middle * 1e3:.4f}")
    print(f"step_max_mv = {steps[largest] * 1e3:.4f}")
    print(f"step_max_code = {offset_search.CODE_LOW + largest}")
    print(f"step_min_mv = {min(steps) * 1e3:.4f}")
    print(f"step_carry_zero_mv = {(offsets[-1] - offsets[0]) * 1e3:.4f}")
    print(f"step_carry_32_mv = {(offsets[31] - offsets[32]) * 1e3:.4f}")
    print(f"tail_margin_low_mv = {margins[offset_search.CODE_LOW] * 1e3:.2f}")
    print(f"tail_margin_high_mv = {margins[offset_search.CODE_HIGH] * 1e3:.2f}")
    print(f"tail_margin_mv = {worst_margin(margins) * 1e3:.2f}")
    print(f"tail device {'.'.join(device[0])} ({device[1]})", file=sys.stderr)
    with open(conditions["dir"] / "trim_offsets.csv", "w") as table:
        table.write("code,vos_mv\n")
        table.writelines(f"{code},{offsets[code] * 1e3:.4f}\n" for code in sorted(offsets))
    if span >= 0:
        raise ngspice.SimulationError(f"Vos(63) - Vos(0) is {span * 1e3:+.3f} mV: the trim works the wrong way round")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, offset_search.SearchError, ValueError) as failure:
        print(f"trim bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
