#------------------------------------------------------------------------------
# kickback.py    Top-plate residual of one comparator evaluation
#------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
START_CODE = 0x80
SHIFT_BIT = 3
EDGE_MARGIN = 2e-9


def write_deck(conditions, path, periods_after=2.5, cdac_schematic=False):
    """The CDAC is sampled at vcm with code 0x80 and bit 3 at 'before', then bit 3 moves to
    'after', which puts vtop about 29 mV above or below vcm. The DAC then stays still while
    the comparator evaluates, three times unless 'periods_after' cuts the run short."""
    period = 1 / conditions["fclk"]
    ramp = conditions["tedge"] / 0.8
    release = 0.75 * period
    shift = 1.5 * period
    first_edge = 2 * period
    stop = first_edge + periods_after * period
    bits = []
    for bit in range(8):
        if bit == SHIFT_BIT:
            level = (f"pwl(0 {{vdd*before}} {shift:.6e} {{vdd*before}} {shift + ramp:.6e} {{vdd*after}})")
        else:
            level = "{vdd}" if (START_CODE >> bit) & 1 else "0"
        bits.append(f"vdac{bit} dac{bit}_s 0 {level}\nrdac{bit} dac{bit}_s dac{bit} {{rsrc_pin}}")
    sizes = {7: "wn=1 wp=2.4", 6: "wn=0.5 wp=1.6"}
    # The specification judges the drawn comparator on the CDAC's schematic,
    # which is then left out of the cells that signoff supplies
    cdac = f".include {ROOT / 'cells' / 'cdac.spice'}" if cdac_schematic else ""
    drivers = "\n".join(f"xdrv{bit} dac{bit} drv_en vrefh vrefl bp{bit} vdd 0 bp_driver {sizes.get(bit, 'wn=0.42 wp=0.84')}"
                        for bit in range(8))
    path.write_text(f"""* ricsar kickback on the CDAC top plate
.include {conditions['header']}
.include {conditions['netlist']}
{cdac}
.param before=0
.param after=1

vsupply vdd 0 {{vdd}}
vvrefh_src vrefh_s 0 {{vrefh}}
rvrefh vrefh_s vrefh {{rsrc_ref}}
vvrefl_src vrefl_s 0 {{vrefl}}
rvrefl vrefl_s vrefl {{rsrc_ref}}
vvcm_src vcm_s 0 {{vcm}}
rvcm vcm_s vcm {{rsrc_ref}}

* controls as the controller gives them
vtrk trk_s 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + ramp:.6e} 0)
rtrk trk_s trk {{rsrc_pin}}
vdrv drv_s 0 {{vdd}}
rdrv drv_s drv_en {{rsrc_pin}}
{chr(10).join(bits)}
vclk clk_s 0 pulse(0 {{vdd}} {first_edge - ramp / 2:.6e} {ramp:.6e} {ramp:.6e} {period / 2 - ramp:.6e} {period:.6e})
rclk clk_s clk {{rsrc_pin}}
{chr(10).join(f'vtrim{bit} trim{bit}_s 0 0{chr(10)}rtrim{bit} trim{bit}_s trim{bit} {{rsrc_pin}}' for bit in range(7))}

* CDAC, drivers, top switch and comparator
xdac vtop bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bpd 0 cdac
{drivers}
xdrvd 0 drv_en vrefh vrefl bpd vdd 0 bp_driver wn=0.42 wp=0.84
xtop vtop vcm trk vdd 0 top_switch
xcmp vcm vtop clk 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 cmp vdd 0 comparator
xload clk cmp 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

.save v(vtop) v(vcm) v(cmp)
.options method=gear trtol=1 klu
.end
""")
    return path, first_edge, period, stop


def residual(session, first_edge, period, stop, before, after, max_step=0.5e-9):
    session.command(f"alterparam before={before}")
    session.command(f"alterparam after={after}")
    session.command("reset")
    session.run(f"tran 0.1n {stop:.6e} 0 {max_step:.3e}")
    times = session.vector("time")
    difference = [top - common for top, common in zip(session.vector("v(vtop)"), session.vector("v(vcm)"))]
    decision = measure.value_at(times, session.vector("v(cmp)"), first_edge + period / 2)
    edges = [first_edge + index * period for index in range(2)]
    return measure.kickback_residual(times, difference, edges, EDGE_MARGIN), decision


def both_residuals(conditions, session, folder, periods_after=2.5, max_step=0.5e-9, cdac_schematic=False):
    """Residuals with vtop above and below vcm, after checking both decisions."""
    deck, first_edge, period, stop = write_deck(conditions, folder / "kickback.sp", periods_after, cdac_schematic)
    session.load(deck)
    vdd = conditions["vdd"]

    # vtop above vcm gives cmp low, below gives cmp high
    above, low = residual(session, first_edge, period, stop, 0, 1, max_step)
    below, high = residual(session, first_edge, period, stop, 1, 0, max_step)
    if not (low < 0.2 * vdd and high > 0.8 * vdd):
        raise ngspice.SimulationError(f"decisions were not of both polarities (cmp {low:.3f} V and {high:.3f} V)")
    return above, below


def main():
    parser = argparse.ArgumentParser(description="Top-plate residual of one comparator evaluation.")
    parser.add_argument("--cdac-schematic", action="store_true",
                        help="simulate cells/cdac.spice rather than the CDAC that signoff supplies")
    options = parser.parse_args()
    conditions = ngspice.bench_conditions()
    session = ngspice.Session(conditions["dir"] / "ngspice.log")
    above, below = both_residuals(conditions, session, conditions["dir"], cdac_schematic=options.cdac_schematic)
    print(f"residual_above_mv = {above * 1e3:.4f}")
    print(f"residual_below_mv = {below * 1e3:.4f}")
    print(f"residual_mv = {abs(measure.worst_magnitude([above, below])) * 1e3:.4f}")

if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError) as failure:
        print(f"kickback bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
