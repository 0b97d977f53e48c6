#------------------------------------------------------------------------------
# comparator_bench.py    Comparator testbench circuit and decision query
#------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import netlist  # noqa: E402
import ngspice  # noqa: E402

FORCE = 0.2
INN_HOLD = 1e9
CDAC = 2.4e-12
FIRST_EDGE = 5e-9
READ_DELAY = 50e-9
# The controller registers cmp on the falling clock edge, 100 ns after the rising one
LATE_READ_DELAY = 95e-9
DAC_STEP = 1e-9
LOGIC_SHARE = 0.1
# The secant searches read the StrongARM's differential voltage once its outputs'
# common mode has fallen by this share of vdd, early in regeneration
READ_SHARE = 0.05


def code_bits(code):
    """Pin levels of a signed two's complement trim code."""
    if isinstance(code, bool) or not isinstance(code, int) or not -64 <= code <= 63:
        raise ValueError(f"trim code {code!r} is not an integer from -64 to 63")
    return [(code >> bit) & 1 for bit in range(7)]


class Unresolved(ngspice.SimulationError):
    pass


class Timing:
    """Instants of the runs. A run with a forced previous decision takes two cycles:
    the forced decision at the first rising edge and the measured one a period later.
    A run without one is a single cycle from the operating point, measured at the
    first edge."""

    def __init__(self, conditions):
        self.period = 1 / conditions["fclk"]
        self.ramp = conditions["tedge"] / 0.8
        self.forced_edge = FIRST_EDGE
        self.release = FIRST_EDGE + self.period / 2
        self.edge = FIRST_EDGE + self.period
        self.read = self.edge + READ_DELAY
        self.stop = self.read + 1e-9
        self.single_read = FIRST_EDGE + READ_DELAY
        self.single_stop = self.single_read + 1e-9
        self.late_read = self.edge + LATE_READ_DELAY
        self.single_late_read = FIRST_EDGE + LATE_READ_DELAY

    def dac_wave(self, previous):
        """The far plate of the 2.4 pF capacitor, as the DAC's bottom plates. It steps
        FORCE after the operating point, moving inn against the forced decision, and
        returns at that cycle's falling edge, when the controller moves the DAC;
        without a forced decision it stays at 0."""
        if previous is None:
            return "0 0"
        forced = -FORCE * (2 * previous - 1)
        points = [(0.0, 0.0), (DAC_STEP, 0.0), (DAC_STEP + self.ramp, forced),
                  (self.release - self.ramp / 2, forced), (self.release + self.ramp / 2, 0.0)]
        return " ".join(f"{time:.6e} {level:.6f}" for time, level in points)


# The forced decision comes from the DAC moving inn, never from inp. An
# operating point taken with inp moved away from vcm fixes the charge on inn
# with the tail in a state that the converter never has, which read as 0.21 to
# 0.25 mV of history (design note 27).
#
# The deck integrates with Gear at trtol 1. At ngspice's default of 7 one ff_hot
# sample's trimmed offset moved by 0.2 mV and the forced history by 0.44 mV
# (design note 14). KLU saves about a fifth of the CPU on the extracted netlist.
def write_deck(conditions, timing, path, saved):
    """inn is the 2.4 pF top plate. Its DC level comes through INN_HOLD, whose time
    constant is milliseconds, so the comparator's own kick and the residual of the
    forced decision stay on it as they do on the floating top plate."""
    vdd, vcm = conditions["vdd"], conditions["vcm"]
    trims = "\n".join(f"vtrim{bit} trim{bit}_s 0 dc 0\nrtrim{bit} trim{bit}_s trim{bit} {{rsrc_pin}}"
                      for bit in range(7))
    clock = (f"{timing.forced_edge - timing.ramp / 2:.6e} {timing.ramp:.6e} {timing.ramp:.6e} "
             f"{timing.period / 2 - timing.ramp:.6e} {timing.period:.6e}")
    path.write_text(f"""* ricsar comparator, one forced and one measured decision
.include {conditions['header']}
.include {conditions['netlist']}

vsupply vdd 0 {{vdd}}

* inputs
vinp_src inp_s 0 dc {vcm:.6f}
rinp inp_s inp {{rsrc_ref}}
vinn_src inn_s 0 dc {vcm:.6f}
rinn inn_s inn {INN_HOLD:g}
cinn inn dac {CDAC:g}
vdac dac 0 pwl({timing.dac_wave(0)})

* clocks as the controller gives them
vclk clk_s 0 pulse(0 {{vdd}} {clock})
rclk clk_s clk {{rsrc_pin}}
vclkn clkn_s 0 pulse({{vdd}} 0 {clock})
rclkn clkn_s clkn {{rsrc_pin}}

* trim pins
{trims}

xcmp inp inn clk 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 cmp vdd 0 comparator
xload clkn cmp 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

.save {' '.join(saved)}
.options method=gear trtol=1 klu
.end
""")


def early_differential(times, outp, outn, edge, vdd, share=READ_SHARE):
    """outp - outn at the first instant after the clock edge at which the outputs' common
    mode has fallen by 'share' of vdd from its level at the edge. Near the threshold the
    difference is still a small part of vdd there, and close to linear in the input."""
    if not len(times) == len(outp) == len(outn) or len(times) < 2:
        raise ngspice.SimulationError("the StrongARM outputs and the time vector differ in length")
    start = ngspice.value_at(times, outp, edge) + ngspice.value_at(times, outn, edge)
    level = start / 2 - share * vdd
    first = next((index for index, time in enumerate(times) if time > edge), None)
    if first is None:
        raise ngspice.SimulationError("the run ends at the clock edge")
    last_common, last_time = start / 2, edge
    for index in range(first, len(times)):
        common = (outp[index] + outn[index]) / 2
        if not math.isfinite(common):
            raise ngspice.SimulationError(f"the StrongARM outputs are not finite at {times[index]:g} s")
        if common <= level:
            instant = last_time + (last_common - level) / (last_common - common) * (times[index] - last_time)
            return ngspice.value_at(times, outp, instant) - ngspice.value_at(times, outn, instant)
        last_common, last_time = common, times[index]
    raise ngspice.SimulationError(f"the StrongARM outputs' common mode never fell by {share:.0%} of vdd "
                                  f"after the edge at {edge:g} s")


class ComparatorBench:
    """One ngspice session around the comparator. decide(v, code, previous) runs one
    forced and one measured cycle and answers whether cmp is high, that is whether
    v = v(inp) - v(inn) lies above the offset. Points differ only in the values of
    the bench's own sources, which are altered in place, so the netlist and its
    mismatch draw are parsed once. A session of the caller's can be given, and the
    deck then becomes its current circuit."""

    def __init__(self, conditions, log_name="ngspice.log", deck_name="comparator.sp", session=None):
        self.conditions = conditions
        self.vdd, self.vcm = conditions["vdd"], conditions["vcm"]
        self.timing = Timing(conditions)
        text = conditions["netlist"].read_text()
        self.outputs = ["xcmp." + netlist.inner_net(text, "comparator", ["xsa", node]) for node in ("outp", "outn")]
        self.saved = ["v(cmp)"] + [f"v({name})" for name in self.outputs]
        deck = conditions["dir"] / deck_name
        write_deck(conditions, self.timing, deck, self.saved)
        self.session = session or ngspice.Session(conditions["dir"] / log_name)
        self.session.load(deck)
        self.settings = {}
        self.runs = 0
        self.late_runs = 0

    def save(self, *vectors):
        """Keep these vectors as well in every later run."""
        self.saved += [vector for vector in vectors if vector not in self.saved]
        self.session.command("save " + " ".join(self.saved))

    def _alter(self, key, command):
        if self.settings.get(key) != command:
            self.session.command(command)
            self.settings[key] = command

    def set_temperature(self, celsius):
        """Every later run is at this temperature. The option takes effect at the next
        analysis; a 'reset' would parse the deck again and restore the corner's .temp,
        so none follows. An operating point applies it, and the circuit's temperature is
        read back to prove the change."""
        celsius = float(celsius)
        self.session.command(f"option temp={celsius!r}")
        self.session.command("destroy all")
        self.session.run("op")
        shown = [line for line in self.session.command("option") if line.strip().startswith("temp =")]
        if len(shown) != 1:
            raise ngspice.SimulationError("ngspice did not show the circuit's temperature")
        kelvin = float(shown[0].split("=")[1])
        if abs(kelvin - (celsius + 273.15)) > 1e-6:
            raise ngspice.SimulationError(f"the circuit is at {kelvin - 273.15:g} C, not {celsius:g} C")

    def _level(self, times, cmp, instant, what):
        level = ngspice.value_at(times, cmp, instant)
        if level > (1 - LOGIC_SHARE) * self.vdd:
            return True
        if level < LOGIC_SHARE * self.vdd:
            return False
        raise Unresolved(f"cmp is {level:.3f} V at the {what}, not a logic level")

    def _strongarm(self, times, instant, what):
        """Whether the StrongARM has decided high (outn low) at an instant of its
        evaluation. The SR latch holds the previous decision until the StrongARM
        resolves, so a slow decision leaves a stale but clean level on cmp. The low
        output only follows its discharge node down, so it counts once it is past the
        output inverters' threshold."""
        outp, outn = (ngspice.value_at(times, self.session.vector(f"v({name})"), instant) for name in self.outputs)
        if min(outp, outn) < self.vdd / 2 and max(outp, outn) > (1 - LOGIC_SHARE) * self.vdd:
            return outn < outp
        raise Unresolved(f"the StrongARM outputs are {outp:.3f} and {outn:.3f} V at the {what}")

    def _decision(self, times, cmp, instant, what):
        high = self._level(times, cmp, instant, what)
        if self._strongarm(times, instant, what) != high:
            raise Unresolved(f"cmp has not yet taken the StrongARM's decision at the {what}")
        return high

    def simulate(self, v, code, previous, late=False):
        """Time and cmp of one run, up to the usual read instant or the late one."""
        if previous not in (0, 1, None):
            raise ValueError(f"previous decision {previous!r} is not 0, 1 or None")
        self._alter("inn", f"alter vinn_src dc={self.vcm - float(v):.9f}")
        self._alter("dac", f"alter @vdac[pwl] = [ {self.timing.dac_wave(previous)} ]")
        for bit, level in enumerate(code_bits(code)):
            self._alter(f"trim{bit}", f"alter vtrim{bit} dc={self.vdd * level:.6f}")
        self.session.command("destroy all")
        if late:
            stop = (self.timing.single_late_read if previous is None else self.timing.late_read) + 1e-9
        else:
            stop = self.timing.single_stop if previous is None else self.timing.stop
        self.session.run(f"tran 0.1n {stop:.6e} 0 0.5n")
        self.runs += 1
        return self.session.vector("time"), self.session.vector("v(cmp)")

    def decide(self, v, code, previous):
        """Whether cmp is high. A run near the threshold, or at a trim code that slows
        the integration, can still be resolving at the usual read instant; it is run
        again up to the controller's own read at the falling edge, and only a decision
        unresolved there fails."""
        try:
            return self._read(v, code, previous, late=False)
        except Unresolved:
            self.late_runs += 1
            return self._read(v, code, previous, late=True)

    def _read(self, v, code, previous, late):
        times, cmp = self.simulate(v, code, previous, late)
        if previous is None:
            read = self.timing.single_late_read if late else self.timing.single_read
            return self._decision(times, cmp, read, "late read instant" if late else "read instant")
        forced = self._level(times, cmp, self.timing.edge - 1e-9, "end of the forced cycle")
        if forced != bool(previous):
            raise ngspice.SimulationError(f"the forced decision gave {int(forced)}, not {previous}")
        read = self.timing.late_read if late else self.timing.read
        return self._decision(times, cmp, read, "late read instant" if late else "read instant")

    def probe(self, v, code, previous):
        """The decision, as decide(), and v(outp) - v(outn) of the StrongARM early in
        regeneration, from the same run."""
        high = self.decide(v, code, previous)
        edge = self.timing.forced_edge if previous is None else self.timing.edge
        times = self.session.vector("time")
        outp, outn = (self.session.vector(f"v({name})") for name in self.outputs)
        return high, early_differential(times, outp, outn, edge, self.vdd)

    def decision_time(self, v, code, previous):
        """Time from the measured clock edge to cmp crossing half the supply. The forced
        decision must be the opposite one, or cmp never moves."""
        if previous is None:
            raise ValueError("a decision time needs a forced previous decision")
        high = self.decide(v, code, previous)
        if high == bool(previous):
            raise ValueError("the forced decision equals the measured one, so cmp does not move")
        times, cmp = self.session.vector("time"), self.session.vector("v(cmp)")
        return measure.first_crossing_after(times, cmp, self.vdd / 2, self.timing.edge, rising=high) - self.timing.edge
