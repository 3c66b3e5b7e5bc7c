#!/usr/bin/env python3
# ----------------------------------------------------------------------
# results.py  Row figures of signoff runs, by corner
# ----------------------------------------------------------------------
"""Prints every row of each run folder's spec/values.csv, one line a
row, with the corner named beside each figure, as README.md's results
table quotes them."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from guessrace import runs  # noqa: E402

DEFAULT_RUNS = [ROOT / "build" / "signoff" / name for name in ("guess-race", "gr_core", "gr_arbiter")]


def lines(folder):
    values = runs.read_values(pathlib.Path(folder) / "spec" / "values.csv")
    rows = {}
    for value in values:
        rows.setdefault(value.row, []).append(value)
    for row, found in rows.items():
        figures = ", ".join(f"{value.value:.4g} {value.unit} {value.corner}"
                            + (f" ({value.detail})" if value.detail else "") for value in found)
        netlists = sorted({value.netlist for value in found})
        yield f"{row}: {figures} [{', '.join(netlists)}]"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="*", default=DEFAULT_RUNS)
    arguments = parser.parse_args(argv)
    try:
        for folder in arguments.folders:
            print(f"== {folder}")
            for line in lines(folder):
                print(line)
    except runs.RunError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
