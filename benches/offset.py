#------------------------------------------------------------------------------
# offset.py    Comparator offset before and after trim
#------------------------------------------------------------------------------
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import comparator_bench  # noqa: E402
import ngspice  # noqa: E402
import offset_search  # noqa: E402

RESOLUTION = 20e-6
LIMIT = 0.3
WIDTH = 1e-3
UNTRIMMED_WIDTH = 5e-3
REFERENCE_TEMPERATURE = 27.0
DRIFT_TEMPERATURES = (-40.0, 85.0)


def search_code(bench):
    """The code that best cancels the offset at the bench's temperature, with the
    worse-history offset it leaves."""
    return offset_search.best_code(bench.decide, WIDTH, RESOLUTION, LIMIT)


def offset_at(bench, code, width=WIDTH):
    return offset_search.offset_at_code(bench.decide, code, 0.0, width, RESOLUTION, LIMIT)


def main():
    conditions = ngspice.bench_conditions()
    started = time.process_time()
    bench = comparator_bench.ComparatorBench(conditions)

    # untrimmed, both histories
    before, histories = offset_at(bench, 0, UNTRIMMED_WIDTH)

    # best code at the corner
    code, after = search_code(bench)

    # drift with the 27 C code held
    if conditions["temp"] == REFERENCE_TEMPERATURE:
        reference = code
    else:
        bench.set_temperature(REFERENCE_TEMPERATURE)
        reference, _ = search_code(bench)
    drift = []
    for temperature in DRIFT_TEMPERATURES:
        bench.set_temperature(temperature)
        drift.append(offset_at(bench, reference)[0])

    print(f"runs = {bench.runs}")
    print(f"cpu_s = {time.process_time() - started:.1f}")
    print(f"before_mv = {abs(before) * 1e3:.4f}")
    print(f"history_mv = {(histories[1] - histories[0]) * 1e3:.4f}")
    print(f"code = {code}")
    print(f"after_mv = {abs(after) * 1e3:.4f}")
    print(f"code_27c = {reference}")
    print(f"drift_cold_mv = {drift[0] * 1e3:.4f}")
    print(f"drift_hot_mv = {drift[1] * 1e3:.4f}")
    print(f"drift_mv = {abs(offset_search.worst(drift)) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, offset_search.SearchError, ValueError) as failure:
        print(f"offset bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
