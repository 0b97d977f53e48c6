#------------------------------------------------------------------------------
# trim_sweep.py    Comparator offset at every trim code
#------------------------------------------------------------------------------
import math
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import comparator_bench  # noqa: E402
import netlist  # noqa: E402
import ngspice  # noqa: E402
import offset_search  # noqa: E402

RESOLUTION = 20e-6
LIMIT = 0.3
HISTORY = None
FIRST_WIDTH = 10e-3
STEP_GUESS = 1e-3
MIDDLE = 8
WINDOW_LOW = -18
WINDOW_HIGH = 18
INSTANCE = "xcmp"
# The tail node has settled 1.5 ns after the clock edge; later in the integration
# the margin shrinks slowly, and goes once the pair leaves saturation near the end.
MARGIN_DELAY = 1.5e-9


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
def sweep(search):
    """Offset at each code from -64 up, each a one-cycle search from the operating point
    (the offset bench adds the forced previous decisions). The second code starts from
    the first less STEP_GUESS; from then on the zero of the differential voltage is
    extrapolated from the last two codes, so that most searches only confirm the
    prediction with one decision to each side."""
    offsets, zeros = {}, {}
    for code in range(offset_search.CODE_LOW, offset_search.CODE_HIGH + 1):
        if not offsets:
            guess, width = 0.0, FIRST_WIDTH
        elif code - 2 not in offsets:
            guess, width = offsets[code - 1] - STEP_GUESS, STEP_GUESS
        elif zeros.get(code - 1) is not None and zeros.get(code - 2) is not None:
            guess, width = search.predict(2 * zeros[code - 1] - zeros[code - 2]), 2 * RESOLUTION
        else:
            guess, width = 2 * offsets[code - 1] - offsets[code - 2], 2 * RESOLUTION
        if abs(guess) >= LIMIT:
            raise offset_search.SearchError(f"offset at code {code - 1} is near the search limit")
        offsets[code] = search.find(code, HISTORY, guess, width)
        zeros[code] = search.last.zero
    return offsets


def step_window(offsets, low=WINDOW_LOW, high=WINDOW_HIGH):
    """Largest and smallest step between adjacent codes from 'low' to 'high'."""
    missing = [code for code in range(low, high + 1) if code not in offsets]
    if high <= low or missing:
        raise ValueError(f"no offsets at codes {missing} of the window {low} to {high}")
    steps = [offsets[code] - offsets[code + 1] for code in range(low, high)]
    if not all(math.isfinite(step) for step in steps):
        raise ValueError("a step in the window is not finite")
    return max(steps), min(steps)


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
    text = conditions["netlist"].read_text()
    device = netlist.tail_device(text)
    wiring = {node: netlist.wiring(text, "comparator", ["xsa", node]) for node in ("dp", "dn")}
    bench = comparator_bench.ComparatorBench(conditions)
    bench.save(*vector_names(device[0], device[1]))
    search = offset_search.SecantSearch(bench.probe, RESOLUTION, LIMIT)
    offsets = sweep(search)
    margins = tail_margins(bench, offsets, device)

    steps = [offsets[code] - offsets[code + 1] for code in range(offset_search.CODE_LOW, offset_search.CODE_HIGH)]
    zero = offsets[0]
    span = offsets[offset_search.CODE_HIGH] - zero
    reach = min(abs(offsets[offset_search.CODE_LOW] - zero), abs(span))
    middle = (offsets[-MIDDLE] - offsets[MIDDLE]) / (2 * MIDDLE)
    largest = max(range(len(steps)), key=lambda index: steps[index])
    window_max, window_min = step_window(offsets)

    print(f"runs = {bench.runs}")
    print(f"late_runs = {bench.late_runs}")
    print(f"fallbacks = {search.fallbacks}")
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
    print(f"step_window_max_mv = {window_max * 1e3:.4f}")
    print(f"step_window_min_mv = {window_min * 1e3:.4f}")
    print(f"step_carry_zero_mv = {(offsets[-1] - offsets[0]) * 1e3:.4f}")
    print(f"step_carry_32_mv = {(offsets[31] - offsets[32]) * 1e3:.4f}")
    print(f"tail_margin_low_mv = {margins[offset_search.CODE_LOW] * 1e3:.2f}")
    print(f"tail_margin_high_mv = {margins[offset_search.CODE_HIGH] * 1e3:.2f}")
    print(f"tail_margin_mv = {worst_margin(margins) * 1e3:.2f}")
    print(f"dp_wiring_ff = {wiring['dp'] * 1e15:.3f}")
    print(f"dn_wiring_ff = {wiring['dn'] * 1e15:.3f}")
    print(f"wiring_difference_ff = {(wiring['dp'] - wiring['dn']) * 1e15:.3f}")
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
