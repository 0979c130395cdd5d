import argparse
import sys

from measure.waveform import MeasureError
from trim.readings import CODES, choose_code, read_static_table


def static_figures(table, code):
    """The code's static mismatch beside the search's best code and its mismatch, all signed."""
    if not isinstance(code, int) or not 0 <= code < CODES:
        raise MeasureError(f"code {code!r} is outside 0 to {CODES - 1}")
    best = choose_code(table)
    return {"trim_static_pct": 100 * table[code], "search_best_code": best,
            "search_best_static_pct": 100 * table[best]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim.static",
                                     description="Static I/Q mismatch of a trim code in the code search's table.")
    parser.add_argument("params", help="model parameter file with the static table")
    parser.add_argument("code", type=int)
    arguments = parser.parse_args(argv)
    try:
        figures = static_figures(read_static_table(arguments.params), arguments.code)
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"trim_static_pct = {figures['trim_static_pct']:.4f}")
    print(f"search_best_code = {figures['search_best_code']}")
    print(f"search_best_static_pct = {figures['search_best_static_pct']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
