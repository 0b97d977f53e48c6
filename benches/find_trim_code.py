#------------------------------------------------------------------------------
# find_trim_code.py    Best-cancelling trim code for the converter bench
#------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import comparator_bench  # noqa: E402
import ngspice  # noqa: E402
import offset  # noqa: E402
import offset_search  # noqa: E402


def main():
    conditions = ngspice.bench_conditions()
    bench = comparator_bench.ComparatorBench(conditions, log_name="trim_search.ngspice.log",
                                             deck_name="trim_search.sp")
    code, left, _ = offset.search_code(bench)
    print(f"corner {conditions['corner']}: offset {left * 1e3:+.4f} mV after {bench.runs} decisions at code")
    print(code)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, offset_search.SearchError, ValueError) as failure:
        print(f"trim code search failed: {failure}", file=sys.stderr)
        sys.exit(1)
