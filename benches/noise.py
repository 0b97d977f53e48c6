#------------------------------------------------------------------------------
# noise.py    Comparator input-referred noise estimate from .noise
#------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import netlist  # noqa: E402
import ngspice  # noqa: E402

INPUT_STEP = 1e-3
# inn floats on 2.4 pF in the transient, as on the top plate. The small-signal
# deck ties it to its source, since 2.4 pF shorts it at every frequency that
# counts and a gigaohm would add its own noise.
FLOATING = 1e9
TIED = 1.0
HELD = ("dp", "dn", "outp", "outn")


def common(conditions, hold):
    return f"""* supply, inputs and trim pins
vsupply vdd 0 {{vdd}}
vvcm_src vcm_s 0 {{vcm}}
rvcm vcm_s inp_s {{rsrc_ref}}
vinp inp inp_s dc 0 ac 1
vinn inn_s 0 {{vcm - {INPUT_STEP}}}
rinn inn_s inn {hold:g}
cinn inn 0 2.4p
{chr(10).join(f'vtrim{bit} trim{bit}_s 0 0{chr(10)}rtrim{bit} trim{bit}_s trim{bit} {{rsrc_pin}}' for bit in range(7))}
xcmp inp inn clk 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 cmp vdd 0 comparator
xload clk cmp 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
"""


def probes(conditions):
    """Instance paths of the held nets below xcmp, in whichever netlist the bench is given."""
    text = conditions["netlist"].read_text()
    return {node: "xcmp." + netlist.inner_net(text, "comparator", ["xsa", node]) for node in HELD}


def transient_deck(conditions, path, probe, edge=None, window=None):
    """One decision with inp 1 mV above inn, to find the integration time and the
    discharge nodes' voltages half-way through it. The clock edge comes half a period
    in and the run ends half a period later, unless 'edge' and 'window' are given."""
    period = 1 / conditions["fclk"]
    ramp = conditions["tedge"] / 0.8
    edge = period / 2 if edge is None else edge
    window = period / 2 if window is None else window
    path.write_text(f"""* ricsar comparator, one decision for the noise bias point
.include {conditions['header']}
.include {conditions['netlist']}
{common(conditions, FLOATING)}
vclk clk_s 0 pulse(0 {{vdd}} {edge - ramp / 2:.6e} {ramp:.6e} {ramp:.6e} {period / 2 - ramp:.6e} {period:.6e})
rclk clk_s clk {{rsrc_pin}}
.save v(clk) {' '.join(f'v({probe[node]})' for node in HELD)}
.end
""")
    return edge, edge + window


def noise_deck(conditions, path, probe, levels):
    """The clock held high and the discharge nodes and outputs held by sources at their
    mid-integration voltages. The differential current into the holding sources is the
    output, so the input pair and tail are what is referred to the input."""
    holds = "\n".join(f"vhold_{node} {probe[node]} 0 {levels[node]:.9f}" for node in HELD)
    path.write_text(f"""* ricsar comparator noise at mid-integration
.include {conditions['header']}
.include {conditions['netlist']}
{common(conditions, TIED)}
vclk clk_s 0 {{vdd}}
rclk clk_s clk {{rsrc_pin}}
{holds}
bsense sense 0 v = 1e4 * (i(vhold_dp) - i(vhold_dn))
rsense sense 0 1meg
.options sparse
.end
""")


def spectrum_plot(session):
    """Name of the newest noise density plot. ngspice numbers plots through the session,
    so a session that ran other noise analyses first has it under another number."""
    for line in session.command("setplot"):
        if "Noise Spectral Density Curves" in line:
            return line.replace("Current", "").split()[0]
    raise ngspice.SimulationError("ngspice made no noise density plot")


def input_noise(conditions, session, folder, edge=None, window=None, points_per_decade=40, max_step=0.05e-9):
    """Integration time, held levels, upper frequency and input-referred rms."""
    probe = probes(conditions)

    # integration time from the transient
    edge, stop = transient_deck(conditions, folder / "noise_transient.sp", probe, edge, window)
    session.load(folder / "noise_transient.sp")
    session.run(f"tran 0.02n {stop:.6e} 0 {max_step:.3e}")
    times = session.vector("time")
    clock = measure.crossings(times, session.vector("v(clk)"), conditions["vdd"] / 2, rising=True)
    outp, outn = session.vector(f"v({probe['outp']})"), session.vector(f"v({probe['outn']})")
    difference = [abs(high - low) for high, low in zip(outp, outn)]
    decided = measure.crossings(times, difference, conditions["vdd"] / 2, rising=True)
    if not clock or not decided:
        raise ngspice.SimulationError("the comparator did not decide for an input of +1 mV")
    integration = decided[0] - clock[0]
    if integration <= 0:
        raise ngspice.SimulationError("the decision came before the clock edge")
    middle = clock[0] + integration / 2
    levels = {node: measure.value_at(times, session.vector(f"v({probe[node]})"), middle) for node in HELD}

    # .noise at that bias
    noise_deck(conditions, folder / "noise_small_signal.sp", probe, levels)
    session.load(folder / "noise_small_signal.sp")
    session.run(f"noise v(sense) vinp dec {points_per_decade} 1k 100G")
    session.command(f"setplot {spectrum_plot(session)}")
    frequencies = session.vector("frequency")
    density = session.vector("inoise_spectrum")
    upper = 1 / (2 * integration)
    return integration, levels, upper, measure.integrated_noise(frequencies, density, upper)


def main():
    conditions = ngspice.bench_conditions()
    folder = conditions["dir"]
    session = ngspice.Session(folder / "ngspice.log")
    integration, levels, upper, rms = input_noise(conditions, session, folder)

    print(f"integration_ns = {integration * 1e9:.3f}")
    print(f"bandwidth_mhz = {upper / 1e6:.2f}")
    for node in HELD:
        print(f"{node}_v = {levels[node]:.4f}")
    print(f"input_uvrms = {rms * 1e6:.2f}")

if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError, netlist.NetlistError) as failure:
        print(f"noise bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
