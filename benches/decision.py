#------------------------------------------------------------------------------
# decision.py    Comparator decision time for 0.1 mV overdrive
#------------------------------------------------------------------------------
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import comparator_bench  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402
import offset_search  # noqa: E402

OVERDRIVE = 0.1e-3
RESOLUTION = 5e-6
WIDTH = 1e-3
SECOND_WIDTH = 10 * RESOLUTION
LIMIT = 0.3
CODE = 0


def slower(times):
    """The longest of the decision times, in seconds."""
    if not times:
        raise measure.MeasurementError("no decision times")
    for value in times:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise measure.MeasurementError(f"decision time {value!r} is not a positive number")
    return max(times)


def main():
    """The threshold is searched after each forced history, since the previous decision
    can move it, and the input is then set 0.1 mV past it on the side that flips the
    output. The second history's search starts from the first one's threshold, within
    tens of microvolts of it."""
    conditions = ngspice.bench_conditions()
    started = time.process_time()
    bench = comparator_bench.ComparatorBench(conditions)
    search = offset_search.SecantSearch(bench.probe, RESOLUTION, LIMIT)

    found = {}
    guess, width = 0.0, WIDTH
    for previous in (0, 1):
        offset = search.find(CODE, previous, guess, width)
        guess, width = offset, SECOND_WIDTH
        overdrive = OVERDRIVE if previous == 0 else -OVERDRIVE
        found[previous] = (offset, bench.decision_time(offset + overdrive, CODE, previous))

    print(f"runs = {bench.runs}")
    print(f"late_runs = {bench.late_runs}")
    print(f"fallbacks = {search.fallbacks}")
    print(f"cpu_s = {time.process_time() - started:.1f}")
    print(f"offset_after_low_mv = {found[0][0] * 1e3:.4f}")
    print(f"offset_after_high_mv = {found[1][0] * 1e3:.4f}")
    print(f"rise_ns = {found[0][1] * 1e9:.3f}")
    print(f"fall_ns = {found[1][1] * 1e9:.3f}")
    print(f"time_ns = {slower([found[0][1], found[1][1]]) * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, offset_search.SearchError, measure.MeasurementError, ValueError) as failure:
        print(f"decision bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
