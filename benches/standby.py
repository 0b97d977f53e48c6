#------------------------------------------------------------------------------
# standby.py    Standby current and wake-up conversions
#------------------------------------------------------------------------------
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import converter  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402

# The first two conversions after power-down straddle the middle transition
WAKE_INPUTS = [0.899, 0.901]

# Rising clock edges before the clock stops, the stop and the edges after the
# restart at which pd is still high
CLOCKED_EDGES = 9
STOPPED = 2.2e-6
ASLEEP_EDGES = 2

# Windows: the clocked standby over the last five cycles before the stop, from
# an edge on, and the stopped standby over the 100 ns before 2 us
CLOCKED_CYCLES = 5
STANDBY_AT = 2e-6
STANDBY_WINDOW = 100e-9


#------------------------------------------------------------------------------
# Stimulus
#------------------------------------------------------------------------------
def clock_points(edges, period, ramp, vdd):
    """PWL points of a clock with 50 % duty that has a rising edge at each instant
    given and is low elsewhere."""
    points = [(0.0, 0.0)]
    for edge in edges:
        if edge - ramp / 2 <= points[-1][0]:
            raise ValueError(f"clock edge at {edge:g} s comes too soon")
        fall = edge + period / 2
        points += [(edge - ramp / 2, 0.0), (edge + ramp / 2, vdd), (fall - ramp / 2, vdd), (fall + ramp / 2, 0.0)]
    return points


def schedule(conditions):
    """Instants of the run. Reset and pd are asserted from the start; the clock runs
    for CLOCKED_EDGES edges, stops low for STOPPED, and restarts. pd falls before the
    restart's ASLEEP_EDGES + 1st edge, the wake edge, with start already high, so c0
    begins one edge later and the first conversion samples two edges after the wake."""
    period = 1 / conditions["fclk"]
    first_rise = period / 2
    reset_release = first_rise + 0.75 * period
    edges = [first_rise + index * period for index in range(CLOCKED_EDGES)]
    stop = edges[-1] + period / 2
    restart = stop + STOPPED + period / 2
    wake = restart + ASLEEP_EDGES * period
    end = wake + (2 + len(WAKE_INPUTS) * converter.CYCLES + 1) * period
    edges += list(np.arange(restart, end, period))
    return {"period": period, "reset_release": reset_release, "edges": edges, "stop": stop,
            "restart": restart, "wake": wake, "end": end}


def input_points(times):
    """vin moves to the second input during the first conversion, after its sampling
    instant, which is two periods after the wake edge."""
    change = times["wake"] + 4 * times["period"]
    return [(0.0, WAKE_INPUTS[0]), (change, WAKE_INPUTS[0]), (change + 2e-9, WAKE_INPUTS[1])]


def pwl(points):
    return " ".join(f"{time:.6e} {volts:.6f}" for time, volts in points)


def write_deck(conditions, code, path, data):
    top = path.parent / "ricsar_split.spice"
    top.write_text(converter.split_top(converter.TOP.read_text()))
    times = schedule(conditions)
    period, vdd = times["period"], conditions["vdd"]
    ramp = conditions["tedge"] / 0.8
    pd_fall = times["wake"] - period / 2
    currents = [*converter.supply_currents(), *converter.reference_currents()]
    saved = " ".join(["v(clk)", "v(xdut.trk)", "v(xdut.sleep)", "v(done)", *(f"v(code{bit})" for bit in range(8)),
                      *currents])
    path.write_text(f"""* ricsar standby and wake-up, trim code {code}
.include {conditions['header']}
.include {conditions['netlist']}
.include {top}

* supplies and references
{converter.source_lines()}

* input
vin_src vin_s 0 pwl({pwl(input_points(times))})
rin vin_s vin {{rsrc_in}}

* clock stopped low between its two runs; pd falls half a cycle before the wake edge
vclk clk_s 0 pwl({pwl(clock_points(times['edges'], period, ramp, vdd))})
rclk clk_s clk {{rsrc_pin}}
vrst rst_s 0 pwl(0 0 {times['reset_release']:.6e} 0 {times['reset_release'] + ramp:.6e} {{vdd}})
rrst rst_s rst_n {{rsrc_pin}}
vpd pd_s 0 pwl(0 {{vdd}} {pd_fall:.6e} {{vdd}} {pd_fall + ramp:.6e} 0)
rpd pd_s pd {{rsrc_pin}}
vstart start_s 0 pwl(0 0 {pd_fall:.6e} 0 {pd_fall + ramp:.6e} {{vdd}})
rstart start_s start {{rsrc_pin}}
{converter.trim_lines(code)}

* converter and the load of its outputs
{converter.converter_lines()}

{converter.run_lines(times['end'], data, saved)}""")
    return times


#------------------------------------------------------------------------------
# Reading the run
#------------------------------------------------------------------------------
def supply_current(data, start, stop):
    """Mean of the current drawn from vdd and the references over a window, each
    source's current taken as a magnitude, so a source that absorbs adds too."""
    names = [*converter.supply_currents(), *converter.reference_currents()]
    missing = [name for name in names if name not in data]
    if missing:
        raise ngspice.SimulationError(f"the run holds no {', '.join(missing)}")
    return measure.window_mean(data["time"], sum(np.abs(data[name]) for name in names), start, stop)


def wake_codes(data, vdd, period, wake):
    """Codes of the conversions after the wake edge; none may sample before it."""
    found = converter.conversions(data, vdd, period, len(WAKE_INPUTS))
    for sample, _ in found:
        if sample < wake:
            raise ngspice.SimulationError(f"a conversion sampled at {sample:.4g} s, before the wake edge")
    return [code for _, code in found]


def code_errors(codes, vrefl, vrefh):
    """Number of wake-up codes that are not the ideal code of their input."""
    if len(codes) != len(WAKE_INPUTS):
        raise measure.MeasurementError(f"{len(codes)} codes, not {len(WAKE_INPUTS)}")
    return sum(code not in measure.ideal_codes(volts, vrefl, vrefh) for volts, code in zip(WAKE_INPUTS, codes))


def main():
    conditions = ngspice.bench_conditions()
    folder = conditions["dir"]
    code = converter.trim_code(conditions)
    deck, data_path, log = folder / "standby.sp", folder / "standby.txt", folder / "standby.log"
    times = write_deck(conditions, code, deck, data_path)

    with log.open("w") as output:
        status = subprocess.run(["ngspice", "-b", str(deck)], stdout=output, stderr=subprocess.STDOUT, cwd=folder).returncode
    text = log.read_text()
    errors = [line for line in text.splitlines() if ngspice.ERROR.search(line)]
    if status != 0 or errors:
        raise ngspice.SimulationError(f"standby run failed ({errors[0] if errors else status}); see {log}")
    data = converter.read_data(data_path)

    period = times["period"]
    clocked_end = times["edges"][CLOCKED_EDGES - 1]
    clocked = supply_current(data, clocked_end - CLOCKED_CYCLES * period, clocked_end)
    standby_end = times["stop"] + STANDBY_AT
    stopped = supply_current(data, standby_end - STANDBY_WINDOW, standby_end)
    codes = wake_codes(data, conditions["vdd"], period, times["wake"])
    errors = code_errors(codes, conditions["vrefl"], conditions["vrefh"])

    print(f"corner {conditions['corner']}, trim code {code}")
    for volts, result in zip(WAKE_INPUTS, codes):
        print(f"  wake-up conversion of {volts:.3f} V: code {result}")
    for name in [*converter.supply_currents(), *converter.reference_currents()]:
        window = (data["time"] > standby_end - STANDBY_WINDOW) & (data["time"] < standby_end)
        print(f"  stopped-clock current of {name}: {np.mean(np.abs(data[name][window])) * 1e9:.3f} nA")
    print(f"trim_code = {code}")
    print(f"clocked_na = {clocked * 1e9:.3f}")
    print(f"stopped_na = {stopped * 1e9:.3f}")
    print(f"wake_first_code = {codes[0]}")
    print(f"wake_second_code = {codes[1]}")
    print(f"wake_code_errors = {errors}")
    children, own = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError, converter.SplitError, ValueError) as failure:
        print(f"standby bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
