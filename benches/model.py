#------------------------------------------------------------------------------
# model.py    Model parameters from block runs, then linearity and SNDR
#------------------------------------------------------------------------------
import math
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np
from scipy import optimize

sys.path.insert(0, str(Path(__file__).resolve().parent))
import comparator_bench  # noqa: E402
import kickback  # noqa: E402
import linearity  # noqa: E402
import model_run  # noqa: E402
import ngspice  # noqa: E402
import noise  # noqa: E402
import offset_search  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BITS = 8
AC_FREQUENCY = 1e6
SWITCH_CURRENT = 10e-6

# Trim law points and their search. The law fits the points to about 0.2 mV, so
# they are found to 60 uV, by secant steps on the latch's early differential
# voltage, confirmed by a decision to each side (bisection where that fails).
LAW_CODES = (-64, -32, 0, 31, 63)
LAW_RESOLUTION = 60e-6
LIMIT = 0.3
STEP_GUESS = 0.95e-3
FIRST_WIDTH = 10e-3
SECOND_WIDTH = 8e-3
LINE_WIDTH = 0.5e-3
END_WIDTH = 1e-3
NOMINAL_A = 0.25 / 127

# Short noise and kickback runs: the noise transient's clock edge comes 10 ns in
# and the run ends 80 ns later; the kickback run ends just after its second edge
NOISE_EDGE = 10e-9
NOISE_WINDOW = 80e-9
NOISE_POINTS = 20
NOISE_STEP = 0.1e-9
KICK_PERIODS = 1.2
KICK_STEP = 1e-9

# Records
RAMP_HITS = 64
RAMP_OVERRANGE = 2
SINE_CONVERSIONS = 1024
SINE_CYCLES = 509
MODEL_SEED = 1


class ModelBenchError(RuntimeError):
    pass


#------------------------------------------------------------------------------
# Front end: capacitances, switch resistance, leakage
#------------------------------------------------------------------------------
def front_end_deck(conditions, path):
    """CDAC with the open top switch and the comparator on vtop, each bottom plate
    through its own 0 V source, for one .ac; the sampling array and the top switch
    closed and fed equal and opposite currents, for a .dc over vin."""
    plates = [f"bp{bit}" for bit in range(BITS)] + ["bpd"]
    sources = "\n".join(f"v{plate} {plate} 0 dc {{vcm}}" for plate in plates)
    path.write_text(f"""* ricsar model bench, capacitances and switch resistance
.include {conditions['header']}
.include {conditions['netlist']}

vsupply vdd 0 {{vdd}}
vlow low 0 0
vhigh high 0 {{vdd}}

* CDAC as the converter holds it during a conversion
vvtop vtop 0 dc {{vcm}} ac 1
{sources}
xdac vtop {' '.join(plates)} 0 cdac
xsample vin_open low {' '.join(f'{plate}' for plate in plates)} vdd 0 sampling_switch
rvin_open vin_open 0 1g
xtop vtop vcm low vdd 0 top_switch
vvcm vcm 0 {{vcm}}
xcmp vcm vtop low low low low low low low low low cmp vdd 0 comparator

* sampling array and top switch closed, two copies each
vin_src vin 0 {{vcm}}
xup   vin high up   up   up   up   up   up   up   up   up   vdd 0 sampling_switch
xdown vin high down down down down down down down down down vdd 0 sampling_switch
iup   0 up   {SWITCH_CURRENT}
idown down 0 {SWITCH_CURRENT}
vtop_cm top_cm 0 {{vcm}}
xtop_up   top_up   top_cm high vdd 0 top_switch
xtop_down top_down top_cm high vdd 0 top_switch
itop_up   0 top_up   {SWITCH_CURRENT}
itop_down top_down 0 {SWITCH_CURRENT}
.end
""")
    return plates


def front_end(conditions, session, folder):
    plates = front_end_deck(conditions, folder / "model_front_end.sp")
    session.load(folder / "model_front_end.sp")
    values = {}

    # leakage onto the floating top plate at vcm, from an operating point
    session.run("op")
    leakage = session.vector("vvtop#branch")[0]

    session.run(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
    omega = 2 * math.pi * AC_FREQUENCY
    capacitance = {}
    for plate in plates:
        current = session.command(f"print imag(v{plate}#branch)")
        capacitance[plate] = _printed(current, f"imag(v{plate}#branch)") / omega
    total = -_printed(session.command("print imag(vvtop#branch)"), "imag(vvtop#branch)") / omega
    for bit in range(BITS):
        values[f"c{bit}"] = capacitance[f"bp{bit}"]
    values["cd"] = capacitance["bpd"]
    ctot = sum(capacitance.values())
    values["cp"] = total - ctot
    if min(capacitance.values()) <= 0 or values["cp"] <= 0:
        raise ModelBenchError(f"capacitances are not positive: {capacitance}, cp {values['cp']:g}")
    # current that the circuit drives into vtop raises it
    values["leak"] = leakage / total

    span = conditions["vrefh"] - conditions["vrefl"]
    session.run(f"dc vin_src {conditions['vrefl']:.6f} {conditions['vrefh'] + span / 200:.6f} {span / 10:.6f}")
    sweep = session.vector("v(vin)")
    up, down = session.vector("v(up)"), session.vector("v(down)")
    if len(sweep) != model_run.RON_POINTS:
        raise ModelBenchError(f"the .dc gave {len(sweep)} points, not {model_run.RON_POINTS}")
    for point, (high, low) in enumerate(zip(up, down)):
        values[f"ron_{point:02d}"] = (high - low) / (2 * SWITCH_CURRENT)
    top = [(high - low) / (2 * SWITCH_CURRENT) for high, low in
           zip(session.vector("v(top_up)"), session.vector("v(top_down)"))]
    values["rtop"] = float(np.mean(top))
    if min(values[f"ron_{point:02d}"] for point in range(model_run.RON_POINTS)) <= 0 or values["rtop"] <= 0:
        raise ModelBenchError("a switch resistance is not positive")
    return values


def _printed(lines, name):
    """Value of 'name = number' from ngspice's print."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", re.I)
    for line in lines:
        match = pattern.match(line)
        if match:
            return float(match.group(1))
    raise ModelBenchError(f"ngspice printed no {name}")


#------------------------------------------------------------------------------
# Trim law
#------------------------------------------------------------------------------
def law(codes, vos0, idgm, trim_a):
    codes = np.asarray(codes, dtype=float)
    return vos0 - 2 * idgm * (np.arctanh((2 * codes + 1) * trim_a) - np.arctanh(trim_a))


def fit_law(codes, offsets):
    """Vos(0), Id/gm and a of the artanh law through the searched offsets. The step at
    the middle fixes the product Id/gm a, and the rise of the step toward the end codes
    fixes a."""
    codes, offsets = np.asarray(codes, dtype=float), np.asarray(offsets, dtype=float)
    if codes.size < 3 or codes.size != offsets.size or not np.all(np.isfinite(offsets)):
        raise ModelBenchError("the trim law needs three or more finite offsets")
    slope = np.polyfit(codes, offsets, 1)[0]
    if slope >= 0:
        raise ModelBenchError(f"the offset rises with the code ({slope * 1e3:.3f} mV a code)")
    guess_a = NOMINAL_A
    guess = (float(np.interp(0, codes, offsets)), -slope / (4 * guess_a), guess_a)
    limit_a = 0.999 / (2 * max(abs(codes)) + 1)

    def residual(parameters):
        return (law(codes, *parameters) - offsets) * 1e3

    fitted = optimize.least_squares(residual, guess, bounds=([-LIMIT, 1e-4, 1e-6], [LIMIT, 10.0, limit_a]),
                                    x_scale=(1e-3, 0.1, 1e-3))
    if not fitted.success:
        raise ModelBenchError(f"the trim law fit failed: {fitted.message}")
    return tuple(float(value) for value in fitted.x), float(np.max(np.abs(fitted.fun))) * 1e-3


def line_of_law(codes, offsets, trim_a):
    """Vos(0) and Id/gm of the law with a given a, by linear least squares."""
    shape = -2 * (np.arctanh((2 * np.asarray(codes, dtype=float) + 1) * trim_a) - np.arctanh(trim_a))
    matrix = np.column_stack([np.ones_like(shape), shape])
    (vos0, idgm), *_ = np.linalg.lstsq(matrix, np.asarray(offsets, dtype=float), rcond=None)
    return float(vos0), float(idgm)


def trim_law(conditions, session):
    """One-cycle offsets at the five law codes, on the floating-inn fixture. Code 31 is
    found from the nominal step, code -32 from the line through codes 0 and 31 (the
    law is odd about code -1/2), and the end codes from the law through those three
    with the nominal a, since three points so close to the middle hardly fix a."""
    bench = comparator_bench.ComparatorBench(conditions, session=session, deck_name="model_comparator.sp")
    secant = offset_search.SecantSearch(bench.probe, LAW_RESOLUTION, LIMIT)
    offsets = {}

    def search(code, guess, width):
        offsets[code] = secant.find(code, None, guess, width)

    search(0, 0.0, FIRST_WIDTH)
    search(31, offsets[0] - 31 * STEP_GUESS, SECOND_WIDTH)
    search(-32, offsets[0] - 32 * (offsets[31] - offsets[0]) / 31, LINE_WIDTH)
    vos0, idgm = line_of_law([-32, 0, 31], [offsets[-32], offsets[0], offsets[31]], NOMINAL_A)
    for code in (63, -64):
        search(code, float(law([code], vos0, idgm, NOMINAL_A)[0]), END_WIDTH)
    return {code: offsets[code] for code in sorted(offsets)}, bench.runs, bench.late_runs


def best_code(values):
    codes = np.arange(offset_search.CODE_LOW, offset_search.CODE_HIGH + 1)
    return int(codes[np.argmin(np.abs(law(codes, values["vos0"], values["idgm"], values["trim_a"])))])


#------------------------------------------------------------------------------
# All parameters at this corner and sample
#------------------------------------------------------------------------------
def parameters(conditions, log=print):
    folder = conditions["dir"]
    session = ngspice.Session(folder / "model_ngspice.log")
    values = {name: conditions[name] for name in ("vrefh", "vrefl", "vcm")}
    values["rsrc"] = conditions["rsrc_in"]
    values["temp_k"] = conditions["temp"] + 273.15
    started = time.process_time()
    values.update(front_end(conditions, session, folder))

    offsets, runs, late = trim_law(conditions, session)
    mismatch_cpu = time.process_time() - started
    codes = sorted(offsets)
    (values["vos0"], values["idgm"], values["trim_a"]), misfit = fit_law(codes, [offsets[code] for code in codes])
    log("trim law: one-cycle offsets on the floating-inn fixture, " f"{runs} decisions ({late} read late)")
    for code in codes:
        log(f"  code {code:+3d}  {offsets[code] * 1e3:+9.4f} mV  law {law([code], values['vos0'], values['idgm'], values['trim_a'])[0] * 1e3:+9.4f} mV")
    log(f"  largest misfit {misfit * 1e3:.4f} mV")
    log(f"mismatch_cpu_s = {mismatch_cpu:.1f}")

    _, _, _, values["noise_rms"] = noise.input_noise(conditions, session, folder, NOISE_EDGE, NOISE_WINDOW,
                                                     NOISE_POINTS, NOISE_STEP)
    above, below = kickback.both_residuals(conditions, session, folder, KICK_PERIODS, KICK_STEP)
    # vtop above vcm gives a decision of 0
    values["kick_low"], values["kick_high"] = above, below
    return values, misfit


SOURCES = [
    "C_k, Cp: one .ac at 1 MHz of the CDAC with the open top switch and the comparator on vtop",
    "Ron(vin), Rtop: .dc of the closed sampling array over vrefl to vrefh and of the closed top switch at vcm",
    "leak: operating point of the open switches' current into vtop at vcm, over Ctot + Cp",
    "vos0, idgm, trim_a: artanh law fitted to one-cycle offset searches at codes -64, -32, 0, 31 and 63",
    "noise_rms: the noise bench's .noise at mid-integration (an estimate), from a shorter transient "
    "(edge 10 ns in, 80 ns long, 0.1 ns largest step) and 20 points a decade",
    "kick_high, kick_low: the kickback bench's residual for each decision, runs ended 1.2 periods after the "
    "first edge with a 1 ns largest step",
    "vrefh, vrefl, vcm, rsrc, temp_k: the corner's bench conditions",
]


def print_parameters(values):
    print("model parameters, from block runs at this corner and sample:")
    for line in SOURCES:
        print(f"  {line}")
    for line in model_run.describe(values):
        print(line)


#------------------------------------------------------------------------------
# Records
#------------------------------------------------------------------------------
def ramp_inputs(vrefl, vrefh):
    lsb = (vrefh - vrefl) / (1 << BITS)
    count = ((1 << BITS) + 2 * RAMP_OVERRANGE) * RAMP_HITS
    return [vrefl - RAMP_OVERRANGE * lsb + (index + 0.5) * lsb / RAMP_HITS for index in range(count)]


def main():
    conditions = ngspice.bench_conditions()
    folder = conditions["dir"]
    values, _ = parameters(conditions)
    print_parameters(values)
    model_run.write_parameters(values, folder / "model.par")
    model = model_run.Model(folder / "icarus")

    # Records at the code that the fitted law says cancels the offset best, as a
    # trimmed part is used
    code = best_code(values)
    codes = model.convert(values, ramp_inputs(values["vrefl"], values["vrefh"]), trim=code, seed=MODEL_SEED)
    ramp = linearity.ramp_linearity(codes)
    lsb = (values["vrefh"] - values["vrefl"]) / (1 << BITS)
    amplitude = (values["vrefh"] - values["vrefl"]) / 2 - lsb
    sine = model.sine(values, amplitude, values["vcm"], SINE_CYCLES, SINE_CONVERSIONS, trim=code, seed=MODEL_SEED)
    result = linearity.sndr(sine, SINE_CYCLES)

    print(f"trim code {code}, offset left by the law {law([code], values['vos0'], values['idgm'], values['trim_a'])[0] * 1e3:+.4f} mV")
    print(f"ramp: {len(codes)} conversions, {ramp['hits_per_code']:.2f} hits a code")
    worst_dnl, worst_inl = int(np.argmax(np.abs(ramp["dnl"]))) + 1, int(np.argmax(np.abs(ramp["inl"]))) + 1
    print(f"  worst DNL at code {worst_dnl}, worst INL at transition {worst_inl}")
    print(f"sine: {SINE_CONVERSIONS} conversions, {SINE_CYCLES} cycles, amplitude {amplitude * 1e3:.3f} mV, "
          f"quantisation limit {linearity.quantisation_limit(amplitude, values['vrefh'] - values['vrefl']):.2f} dB")
    with open(folder / "model_linearity.csv", "w") as table:
        table.write("code,dnl_lsb,inl_lsb_at_lower_transition\n")
        table.writelines(f"{code},{dnl:.5f},{inl:.5f}\n"
                         for code, dnl, inl in zip(range(1, 255), ramp["dnl"], ramp["inl"][:-1]))
    (folder / "model_sine_codes.txt").write_text("\n".join(map(str, sine)) + "\n")
    print(f"dnl_max_lsb = {ramp['dnl_max']:.4f}")
    print(f"missing_codes = {ramp['missing']}")
    print(f"inl_max_lsb = {ramp['inl_max']:.4f}")
    print(f"sndr_db = {result:.3f}")
    children, own = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, offset_search.SearchError, ModelBenchError, model_run.ModelError,
            linearity.LinearityError, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
