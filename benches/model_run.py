#------------------------------------------------------------------------------
# model_run.py    Icarus runs of the ricsar real-number model
#------------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "sar_ctrl.sv", ROOT / "rtl" / "ricsar_model.sv", ROOT / "benches" / "model_harness.sv"]
# The controller instantiates the kit's clock gates, whose functional models come from the kit
KIT_MODELS = ["primitives.v", "sky130_fd_sc_hd.v"]
RON_POINTS = 11

# Name, unit and meaning of every parameter, in the order the file is written
PARAMETERS = [
    ("vrefh",     "V",   "upper reference"),
    ("vrefl",     "V",   "lower reference"),
    ("vcm",       "V",   "common mode, top plate during tracking"),
    ("rsrc",      "Ohm", "vin source resistance"),
    ("rtop",      "Ohm", "top switch on-resistance at vcm"),
    ("cp",        "F",   "top-plate parasitic capacitance"),
    ("temp_k",    "K",   "temperature for kT/C"),
    ("vos0",      "V",   "comparator offset at trim code 0"),
    ("idgm",      "V",   "input pair Id/gm of the trim law"),
    ("trim_a",    "",    "trim law x(code) = (2 code + 1) a"),
    ("noise_rms", "V",   "comparator input-referred noise"),
    ("kick_high", "V",   "vtop residual after a decision of 1"),
    ("kick_low",  "V",   "vtop residual after a decision of 0"),
    ("leak",      "V/s", "vtop drift of the open switches"),
] + [(f"c{bit}", "F", f"bit {bit} capacitance") for bit in range(8)] + [
    ("cd", "F", "dummy unit capacitance"),
] + [(f"ron_{point:02d}", "Ohm", f"sampling array on-resistance at point {point} of {RON_POINTS - 1}")
     for point in range(RON_POINTS)]


class ModelError(RuntimeError):
    pass


def check_parameters(values):
    """Every parameter present, finite and nothing else."""
    names = [name for name, _, _ in PARAMETERS]
    missing = [name for name in names if name not in values]
    unknown = [name for name in values if name not in names]
    if missing or unknown:
        raise ModelError(f"model parameters: missing {missing}, unknown {unknown}")
    for name in names:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"model parameter {name} is not a finite number: {value!r}")


def write_parameters(values, path):
    check_parameters(values)
    lines = ["# ricsar model parameters, written by the model bench"]
    lines += [f"{name:<10} {values[name]:.9e}" for name, _, _ in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def describe(values):
    """Lines 'name value unit  meaning' for a bench log."""
    return [f"  {name:<10} {values[name]:>14.6g} {unit:<4} {meaning}" for name, unit, meaning in PARAMETERS]


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    paths = [folder / name for name in KIT_MODELS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ModelError(f"the kit's cell models are missing: {', '.join(missing)}")
    return paths


class Model:
    """The model compiled once in a folder of its own, then run for any parameters."""

    def __init__(self, folder):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise ModelError(f"{tool} is not installed")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.binary = self.folder / "model.vvp"
        command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(self.binary),
                   *map(str, kit_models()), *map(str, SOURCES)]
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            raise ModelError(f"iverilog failed: {done.stderr.strip()}")
        self.runs = 0

    def _run(self, values, options, count, seed, trim):
        if isinstance(trim, bool) or not isinstance(trim, int) or not -64 <= trim <= 63:
            raise ModelError(f"trim code {trim!r} is not an integer from -64 to 63")
        self.runs += 1
        tag = f"run{self.runs}"
        parameters = self.folder / f"{tag}.par"
        codes = self.folder / f"{tag}.codes"
        write_parameters(values, parameters)
        command = ["vvp", "-N", str(self.binary), f"+model_parameters={parameters}", f"+model_seed={int(seed)}",
                   f"+trim={trim}", f"+codes_file={codes}", *options]
        done = subprocess.run(command, capture_output=True, text=True)
        text = done.stdout + done.stderr
        if done.returncode != 0 or "FATAL" in text.upper() or "ERROR" in text.upper():
            raise ModelError(f"model run failed: {text.strip()[-400:]}")
        found = codes.read_text().split() if codes.exists() else []
        if len(found) != count:
            raise ModelError(f"model gave {len(found)} codes, not {count}")
        result = [int(word) for word in found]
        if any(not 0 <= code <= 255 for code in result):
            raise ModelError("model gave a code outside 0 to 255")
        parameters.unlink()
        codes.unlink()
        return result

    def convert(self, values, inputs, trim=0, seed=1):
        """One conversion for each DC input, in order."""
        inputs = [float(volts) for volts in inputs]
        if not inputs or not all(math.isfinite(volts) for volts in inputs):
            raise ModelError("inputs must be a non-empty list of finite voltages")
        path = self.folder / f"inputs{self.runs + 1}.txt"
        path.write_text("\n".join(f"{volts:.9f}" for volts in inputs) + "\n")
        codes = self._run(values, [f"+vin_file={path}"], len(inputs), seed, trim)
        path.unlink()
        return codes

    def sine(self, values, amplitude, offset, cycles, conversions, trim=0, seed=1):
        """Conversions of a sine of the given cycles in the record, sampled from its start."""
        options = [f"+sine_amplitude={amplitude:.9f}", f"+sine_offset={offset:.9f}", f"+sine_cycles={cycles}",
                   f"+conversions={conversions}"]
        return self._run(values, options, conversions, seed, trim)


def ideal_parameters(vrefh=1.4, vrefl=0.4, vcm=0.9, unit=9.245e-15, cp=0.0):
    """A converter with exact binary weights, no offset, noise, kick or leakage."""
    values = {"vrefh": vrefh, "vrefl": vrefl, "vcm": vcm, "rsrc": 1000.0, "rtop": 100.0, "cp": cp,
              "temp_k": 0.0, "vos0": 0.0, "idgm": 0.05, "trim_a": 0.002, "noise_rms": 0.0,
              "kick_high": 0.0, "kick_low": 0.0, "leak": 0.0, "cd": unit}
    values.update({f"c{bit}": unit * (1 << bit) for bit in range(8)})
    values.update({f"ron_{point:02d}": 100.0 for point in range(RON_POINTS)})
    return values
