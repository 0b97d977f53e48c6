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
REFINE_WIDTH = 0.1e-3
UNTRIMMED_WIDTH = 5e-3
REFERENCE_TEMPERATURE = 27.0
DRIFT_TEMPERATURES = (-40.0, 85.0)


def search_code(bench, search=None):
    """The code that best cancels the offset at the bench's temperature, with the
    worse-history offset it leaves and the offset after each forced history. The code
    and a first estimate come from one-cycle decisions; the offsets of the two candidate
    codes are then measured after a forced previous decision of each polarity."""
    search = search or offset_search.SecantSearch(bench.probe, RESOLUTION, LIMIT)
    return offset_search.best_code(bench.decide, WIDTH, RESOLUTION, LIMIT, refine_width=REFINE_WIDTH,
                                   find=search.find)


def reference_code(bench, search):
    """The 27 C code from one-cycle decisions alone, for the drift figure."""
    code, _, _ = offset_search.best_code(bench.decide, WIDTH, RESOLUTION, LIMIT, histories=(None,),
                                         find=search.find)
    return code


def one_cycle_offset(search, code, width):
    return search.find(code, None, 0.0, width)


def main():
    """Offset before trim (code 0) and the drift with the 27 C code held are one-cycle
    figures; the offset after trim is the worse of the two forced histories."""
    conditions = ngspice.bench_conditions()
    started = time.process_time()
    bench = comparator_bench.ComparatorBench(conditions)
    search = offset_search.SecantSearch(bench.probe, RESOLUTION, LIMIT)

    before = one_cycle_offset(search, 0, UNTRIMMED_WIDTH)
    code, after, histories = search_code(bench, search)

    if conditions["temp"] == REFERENCE_TEMPERATURE:
        reference = code
    else:
        bench.set_temperature(REFERENCE_TEMPERATURE)
        search.forget()
        reference = reference_code(bench, search)
    drift = []
    for temperature in DRIFT_TEMPERATURES:
        bench.set_temperature(temperature)
        search.forget()
        drift.append(one_cycle_offset(search, reference, UNTRIMMED_WIDTH))

    print(f"runs = {bench.runs}")
    print(f"late_runs = {bench.late_runs}")
    print(f"searches = {search.searches}")
    print(f"fallbacks = {search.fallbacks}")
    print(f"cpu_s = {time.process_time() - started:.1f}")
    print(f"before_mv = {abs(before) * 1e3:.4f}")
    print(f"code = {code}")
    print(f"after_low_mv = {histories[0] * 1e3:.4f}")
    print(f"after_high_mv = {histories[1] * 1e3:.4f}")
    print(f"history_mv = {(histories[1] - histories[0]) * 1e3:.4f}")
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
