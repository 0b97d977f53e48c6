#------------------------------------------------------------------------------
# power_split.py    Power of each block in the converter run
#------------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import converter  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "ricsar.spice"

# Three of the converter bench's inputs, low, middle and high in the range; the
# probes slow the run, and a run of all ten was stopped after 28 min of CPU
INPUTS = [0.45, 0.95, 1.35]

# Instance name prefix and the block it belongs to; the CDAC has no supply pin
BLOCKS = [("xctrl", "controller"), ("xsample", "sampling"), ("xtop", "top_switch"),
          ("xdrv", "drivers"), ("xcmp", "comparator")]


class SplitError(RuntimeError):
    pass


def split_top(text):
    """The top subcircuit with each block's vdd pin on a supply port of its own,
    named vdd_BLOCK and added after the other ports. Everything else is kept."""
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
    return body


def split_deck(text, top_path):
    """The converter deck with the split top, a 0 V probe from vdd to each block's
    supply port, and the probes' currents saved."""
    probes = [f"vpwr_{block} vdd vdd_{block} 0" for _, block in BLOCKS]
    currents = " ".join(f"i(vpwr_{block})" for _, block in BLOCKS)
    include = f".include {ROOT / 'cells' / 'ricsar.spice'}"
    instance = re.compile(r"(\+ code0 code1 code2 code3 code4 code5 code6 code7 done vdd 0) ricsar\n")
    if include not in text or not instance.search(text):
        raise SplitError("the converter deck has no ricsar instance to split")
    text = text.replace(include, f".include {top_path}")
    ports = " ".join(f"vdd_{block}" for _, block in BLOCKS)
    text = instance.sub(lambda match: f"{match.group(1)} {ports} ricsar_split\n" + "\n".join(probes) + "\n", text)
    text = re.sub(r"^(\.save .*)$", lambda match: f"{match.group(1)} {currents}", text, flags=re.M)
    text = re.sub(r"^(wrdata .*)$", lambda match: f"{match.group(1)} {currents}", text, flags=re.M)
    return text


def main():
    conditions = ngspice.bench_conditions()
    folder = conditions["dir"]
    code = converter.trim_code(conditions)
    top = folder / "ricsar_split.spice"
    top.write_text(split_top(TOP.read_text()))
    deck, data_path, log = folder / "power_split.sp", folder / "power_split.txt", folder / "power_split.log"
    period, first_c0, _ = converter.write_deck(conditions, code, deck, data_path, INPUTS)
    deck.write_text(split_deck(deck.read_text(), top))

    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    log.write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if ngspice.ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise ngspice.SimulationError(f"converter run failed ({errors[0] if errors else done.returncode}); see {log}")
    data = converter.read_data(data_path)
    found = converter.conversions(data, conditions["vdd"], period, len(INPUTS))

    times = data["time"]
    start = found[0][0] - period
    window = (start, start + len(INPUTS) * converter.CYCLES * period)
    supply = np.full_like(times, conditions["vdd"])
    total = measure.delivered_power(times, supply, data["i(vsupply)"], *window)

    # A probe's current flows from vdd into its block, so its sign is turned
    # round to count as power that the supply delivers
    print(f"corner {conditions['corner']}, trim code {code}, codes {' '.join(str(result) for _, result in found)}")
    blocks = {}
    for _, block in BLOCKS:
        blocks[block] = measure.delivered_power(times, supply, -data[f"i(vpwr_{block})"], *window)
        print(f"power_{block}_uw = {blocks[block] * 1e6:.3f}")
    for name in converter.REFERENCES:
        level = np.full_like(times, conditions[name])
        print(f"power_{name}_uw = {measure.delivered_power(times, level, data[f'i(v{name}_src)'], *window) * 1e6:.3f}")
    print(f"power_vdd_uw = {total * 1e6:.3f}")
    print(f"unassigned_vdd_uw = {(total - sum(blocks.values())) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError, SplitError) as failure:
        print(f"power split bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
