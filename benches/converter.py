#------------------------------------------------------------------------------
# converter.py    Ten DC conversions of the whole converter
#------------------------------------------------------------------------------
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model  # noqa: E402
import model_run  # noqa: E402
import ngspice  # noqa: E402
import offset_search  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
INPUTS = [0.45, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15, 1.25, 1.35]
CYCLES = 10
REFERENCES = ("vrefh", "vrefl", "vcm")
TOP = ROOT / "cells" / "ricsar.spice"

# Instance name prefix and the block it belongs to; each block's vdd pin gets a
# supply source of its own in the deck. The CDAC has no supply pin.
BLOCKS = [("xctrl", "controller"), ("xsample", "sampling"), ("xtop", "top_switch"),
          ("xdrv", "drivers"), ("xcmp", "comparator")]

# Largest time step. The clock, reset and input sources put breakpoints at every edge.
# At this step the trapezoidal rule rings on the logic nodes and once lost a count of
# the controller, so the deck integrates with Gear. Gear at ngspice's default
# truncation-error tolerance (trtol 7) let the controller's flip-flops race through at
# ff_hot, and at trtol 3 a SAR bit of the clock-gated controller flipped without a
# clock at ss_cold; trtol 1 with the KLU solver converts correctly at every corner
# (design notes 8, 11, 13 and 43).
MAX_STEP = 2e-9
TRTOL = 1


#------------------------------------------------------------------------------
# Trim code
#------------------------------------------------------------------------------
def trim_code(conditions):
    """The code that best cancels the comparator's offset at this corner, found on the
    comparator alone with the offset bench's search, in a process of its own."""
    script = ROOT / "benches" / "find_trim_code.py"
    done = subprocess.run([sys.executable, str(script)], capture_output=True, text=True, cwd=ROOT)
    (conditions["dir"] / "trim_search.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ngspice.SimulationError(f"trim search failed; see {conditions['dir'] / 'trim_search.log'}")
    words = done.stdout.split()
    if len(words) < 1 or not words[-1].lstrip("-").isdigit():
        raise ngspice.SimulationError("trim search printed no code")
    code = int(words[-1])
    if not -64 <= code <= 63:
        raise ngspice.SimulationError(f"trim code {code} is out of range")
    return code


def trim_bits(code):
    return [(code >> bit) & 1 for bit in range(7)]


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------
class SplitError(RuntimeError):
    pass


def split_top(text):
    """The top subcircuit as ricsar_split, with each block's vdd pin on a supply port
    of its own, named vdd_BLOCK and added after the other ports. Everything else is
    kept, the top's own vdd port among them."""
    joined = re.sub(r"\n\+", " ", text)
    lines = joined.splitlines()
    header = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt ricsar ")]
    if len(header) != 1:
        raise SplitError("the top netlist holds no single '.subckt ricsar'")
    supplies = [f"vdd_{block}" for _, block in BLOCKS]
    words = lines[header[0]].split()
    lines[header[0]] = " ".join([words[0], "ricsar_split", *words[2:], *supplies])
    found = {block: 0 for _, block in BLOCKS}
    for index, line in enumerate(lines):
        name = line.split()[0].lower() if line.split() else ""
        for prefix, block in BLOCKS:
            if name.startswith(prefix):
                words = line.split()
                if words.count("vdd") != 1:
                    raise SplitError(f"{words[0]} has {words.count('vdd')} vdd pins, not one")
                lines[index] = " ".join(f"vdd_{block}" if word == "vdd" else word for word in words)
                found[block] += 1
    missing = [block for block, count in found.items() if count == 0]
    if missing:
        raise SplitError(f"no instance of {', '.join(missing)} in the top netlist")
    body = "\n".join(lines).replace(".ends ricsar", ".ends ricsar_split")
    if ".ends ricsar_split" not in body:
        raise SplitError("the top netlist has no '.ends ricsar'")
    return body + "\n"


def supply_sources():
    """A source at vdd for each block's supply port, and one for the top's own vdd."""
    lines = ["vsupply vdd 0 {vdd}"]
    lines += [f"vsupply_{block} vdd_{block} 0 {{vdd}}" for _, block in BLOCKS]
    return "\n".join(lines)


def supply_currents():
    return ["i(vsupply)"] + [f"i(vsupply_{block})" for _, block in BLOCKS]


def reference_currents():
    return [f"i(v{name}_src)" for name in REFERENCES]


#------------------------------------------------------------------------------
# Deck parts shared with the standby bench
#------------------------------------------------------------------------------
def source_lines():
    """The supplies, and each reference from its source resistance."""
    references = "\n".join(f"v{name}_src {name}_s 0 {{{name}}}\nr{name} {name}_s {name} {{rsrc_ref}}"
                           for name in REFERENCES)
    return f"{supply_sources()}\n{references}"


def trim_lines(code):
    return "\n".join(f"vtrim{bit} trim{bit}_s 0 {'{vdd}' if value else 0}\nrtrim{bit} trim{bit}_s trim{bit} {{rsrc_pin}}"
                     for bit, value in enumerate(trim_bits(code)))


def converter_lines():
    """The converter with a supply port for each block, and the load of its outputs."""
    supplies = " ".join(f"vdd_{block}" for _, block in BLOCKS)
    loads = "\n".join(f"cload{bit} code{bit} 0 5f" for bit in range(8))
    return f"""xdut vin vrefh vrefl vcm clk rst_n start pd trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ code0 code1 code2 code3 code4 code5 code6 code7 done vdd 0 {supplies} ricsar_split
{loads}
cloaddone done 0 5f"""


def run_lines(stop, data, saved):
    """The transient and the table of the saved vectors that it writes."""
    return f""".save {saved}
.options method=gear trtol={TRTOL} klu
.tran 0.5n {stop:.6e} 0 {MAX_STEP:g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata {data} {saved}
.endc
.end
"""


def schedule(conditions):
    """Instants of the run. Reset leaves the converter asleep, so the first rising edge
    after it wakes the converter and the second, which sees start, begins the first
    conversion's c0."""
    period = 1 / conditions["fclk"]
    first_rise = period / 2
    reset_release = first_rise + 0.75 * period
    first_c0 = first_rise + 2 * period
    return period, first_rise, reset_release, first_c0


def input_steps(period, first_c0, inputs=INPUTS):
    """vin moves to each value half a conversion before that conversion tracks, so it is
    settled long before the sampling instant."""
    points = [(0.0, inputs[0])]
    for index, volts in enumerate(inputs[1:], start=1):
        change = first_c0 + index * CYCLES * period - CYCLES * period / 2
        points += [(change, inputs[index - 1]), (change + 2e-9, volts)]
    return points


def write_deck(conditions, code, path, data, inputs=INPUTS):
    top = path.parent / "ricsar_split.spice"
    top.write_text(split_top(TOP.read_text()))
    period, first_rise, reset_release, first_c0 = schedule(conditions)
    stop = first_c0 + (len(inputs) * CYCLES + 1) * period
    ramp = conditions["tedge"] / 0.8
    pwl = " ".join(f"{time:.6e} {volts:.6f}" for time, volts in input_steps(period, first_c0, inputs))
    saved = " ".join(["v(xdut.trk)", "v(done)", *(f"v(code{bit})" for bit in range(8)), *supply_currents(),
                      *reference_currents(), "v(vin)", "v(xdut.vtop)"])
    path.write_text(f"""* ricsar converter, ten DC conversions, trim code {code}
.include {conditions['header']}
.include {conditions['netlist']}
.include {top}

* supplies and references
{source_lines()}

* input
vin_src vin_s 0 pwl({pwl})
rin vin_s vin {{rsrc_in}}

* clock, reset, start and trim pins
vclk clk_s 0 pulse(0 {{vdd}} {first_rise - ramp / 2:.6e} {ramp:.6e} {ramp:.6e} {period / 2 - ramp:.6e} {period:.6e})
rclk clk_s clk {{rsrc_pin}}
vrst rst_s 0 pwl(0 0 {reset_release:.6e} 0 {reset_release + ramp:.6e} {{vdd}})
rrst rst_s rst_n {{rsrc_pin}}
vstart start_s 0 {{vdd}}
rstart start_s start {{rsrc_pin}}
vpd pd_s 0 0
rpd pd_s pd {{rsrc_pin}}
{trim_lines(code)}

* converter and the load of its outputs
{converter_lines()}

{run_lines(stop, data, saved)}""")
    return period, first_c0, stop


#------------------------------------------------------------------------------
# Reading the run
#------------------------------------------------------------------------------
def read_data(path):
    if not path.exists():
        raise ngspice.SimulationError(f"ngspice wrote no {path.name}")
    with path.open() as stream:
        names = stream.readline().split()
        table = np.loadtxt(stream, ndmin=2)
    if table.shape[1] != len(names) or table.shape[0] < 100:
        raise ngspice.SimulationError(f"{path.name} is garbled: {table.shape} against {len(names)} names")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def conversions(data, vdd, period, count=len(INPUTS)):
    """(sampling instant, code) of each conversion, from trk's falling edges and done's
    rising edges taken in order. With start held high the next conversion samples before
    the run ends; a sampling instant after the last done is that one, and is dropped."""
    times = data["time"]
    samples = measure.crossings(times, data["v(xdut.trk)"], vdd / 2, rising=False)
    dones = measure.crossings(times, data["v(done)"], vdd / 2, rising=True)
    if len(dones) > 0:
        samples = [sample for sample in samples if sample < dones[-1]]
    if len(samples) != count or len(dones) != count:
        raise ngspice.SimulationError(f"{len(samples)} sampling instants and {len(dones)} done pulses, not {count}")
    found = []
    for sample, done in zip(samples, dones):
        if not 8 * period < done - sample < 9 * period:
            raise ngspice.SimulationError(f"done at {done:.4g} s does not follow the sampling instant at {sample:.4g} s")
        bits = [measure.value_at(times, data[f"v(code{bit})"], done + period / 2) for bit in range(8)]
        if any(0.2 * vdd < level < 0.8 * vdd for level in bits):
            raise ngspice.SimulationError(f"a code bit sits between the rails at {done + period / 2:.4g} s")
        found.append((sample, sum(1 << bit for bit, level in enumerate(bits) if level > vdd / 2)))
    return found


def check_inputs(data, period, found):
    """Each conversion must track its own DC value, settled. The instants lie inside the
    tracking cycle and short of the sampling edge, where the top switch's charge kicks
    vin by about a millivolt through the closed sampling gates."""
    times = data["time"]
    for (sample, _), volts in zip(found, INPUTS):
        for instant in (sample - period / 2, sample - period / 10):
            seen = measure.value_at(times, data["v(vin)"], instant)
            if abs(seen - volts) > 1e-3:
                raise ngspice.SimulationError(f"vin is {seen:.4f} V at {instant:.4g} s, not {volts} V")


def block_powers(data, conditions, window):
    """Power that vdd delivers to each block, and to the top's own vdd pin (rest)."""
    missing = [name for name in supply_currents() if name not in data]
    if missing:
        raise ngspice.SimulationError(f"the run holds no {', '.join(missing)}")
    level = np.full_like(data["time"], conditions["vdd"])
    powers = {block: measure.delivered_power(data["time"], level, data[f"i(vsupply_{block})"], *window)
              for _, block in BLOCKS}
    powers["rest"] = measure.delivered_power(data["time"], level, data["i(vsupply)"], *window)
    return powers


def main():
    conditions = ngspice.bench_conditions()
    folder = conditions["dir"]
    code = trim_code(conditions)
    deck, data_path, log = folder / "converter.sp", folder / "converter.txt", folder / "converter.log"
    period, first_c0, stop = write_deck(conditions, code, deck, data_path)

    # The model's block runs go on while the transistors convert
    with log.open("w") as output:
        converting = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=output, stderr=subprocess.STDOUT, cwd=folder)
        try:
            model_log = []
            values, _ = model.parameters(conditions, log=model_log.append)
            model_codes = model_run.Model(folder / "icarus").convert(values, INPUTS, trim=code, seed=model.MODEL_SEED)
        except BaseException:
            # The bench fails either way, so the transistor run is not waited for
            converting.kill()
            raise
        finally:
            status = converting.wait()
    text = log.read_text()
    errors = [line for line in text.splitlines() if ngspice.ERROR.search(line)]
    if status != 0 or errors:
        raise ngspice.SimulationError(f"converter run failed ({errors[0] if errors else status}); see {log}")
    data = read_data(data_path)

    found = conversions(data, conditions["vdd"], period)
    check_inputs(data, period, found)
    worst, worst_vin, worst_code = measure.worst_code_error([(vin, code_) for vin, (_, code_) in zip(INPUTS, found)],
                                                           conditions["vrefl"], conditions["vrefh"])
    start = found[0][0] - period
    window = (start, start + len(INPUTS) * CYCLES * period)
    blocks = block_powers(data, conditions, window)
    supply = sum(blocks.values())
    references = {name: measure.delivered_power(data["time"], np.full_like(data["time"], conditions[name]),
                                                data[f"i(v{name}_src)"], *window) for name in REFERENCES}

    print(f"corner {conditions['corner']}, trim code {code}")
    for vin, (sample, result), modelled in zip(INPUTS, found, model_codes):
        ideal = "/".join(map(str, measure.ideal_codes(vin, conditions["vrefl"], conditions["vrefh"])))
        print(f"  vin {vin:.3f} V  sampled {sample * 1e6:8.3f} us  code {result:3d}  model {modelled:3d}  ideal {ideal}")
    for line in model_log:
        print(line)
    model.print_parameters(values)
    print(f"trim_code = {code}")
    print(f"max_code_error = {worst}")
    print(f"model_code_diff = {max(abs(result - modelled) for (_, result), modelled in zip(found, model_codes))}")
    print(f"worst_vin_mv = {worst_vin * 1000:.1f}")
    for block, watts in blocks.items():
        print(f"power_{block}_uw = {watts * 1e6:.3f}")
    print(f"power_vdd_uw = {supply * 1e6:.3f}")
    for name, watts in references.items():
        print(f"power_{name}_uw = {watts * 1e6:.3f}")
    print(f"power_uw = {(supply + sum(references.values())) * 1e6:.3f}")
    children, own = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    print(f"model_cpu_s = {own.ru_utime + own.ru_stime:.1f}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError, model.ModelBenchError, model_run.ModelError,
            offset_search.SearchError, SplitError, ValueError) as failure:
        print(f"converter bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
