# ----------------------------------------------------------------------
# runs.py  Readers for the run folders that signoff leaves
# ----------------------------------------------------------------------
"""A run folder of `signoff run` or `signoff sim` holds spec/values.csv
and one folder a bench run, spec/BENCH/CORNER or spec/BENCH/CORNER_sample_N,
with the deck's files, its logs and whatever the deck wrote."""

import csv
import dataclasses
import math
import pathlib
import re

import numpy as np

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_LOGS = ("post.log", "command.log", "run.log")
RUN_FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)(?:_sample_(?P<sample>\d+))?$")
EXTRACTED_CELL = re.compile(r"^\* (\S+), extracted\b", re.MULTILINE)
CELL_HEADER = re.compile(r"^\* (\S+)\n\.subckt ", re.MULTILINE | re.IGNORECASE)
NETLIST_NOTE = re.compile(r"\bnetlist: (\w+)")


class RunError(ValueError):
    """A run folder lacks a file, or holds a garbled one."""


@dataclasses.dataclass(frozen=True)
class Value:
    row: str
    corner: str
    detail: str
    value: float
    unit: str
    netlist: str


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{where}: '{text}' is not finite")
    return value


def _file(path, hint=""):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file{hint}")
    return path


# ----------------------------------------------------------------------
# Row values
# ----------------------------------------------------------------------

def read_values(path):
    """Rows of spec/values.csv.  'where' reads 'tt', 'tt sample 3' or 'tt, sigma of 2 samples'."""
    path = _file(path, ", so signoff has not run there")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise RunError(f"{path}: first line is not {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise RunError(f"{path} line {number}: expected {len(VALUES_HEADER)} fields, got {len(fields)}")
        row, where, text, unit, netlist = fields
        words = where.replace(",", " ").split()
        if not row or not words:
            raise RunError(f"{path} line {number}: no row name or place")
        values.append(Value(row, words[0], " ".join(words[1:]), _number(text, f"{path} line {number}"),
                            unit, netlist))
    if not values:
        raise RunError(f"{path}: no rows")
    return values


def row_value(values, row, corner):
    """The one value of a row at a corner (a statistic, or the figure of a run without samples)."""
    found = [value for value in values if value.row == row and value.corner == corner]
    if len(found) != 1:
        raise RunError(f"row {row} at {corner}: {len(found)} values, expected one")
    return found[0]


# ----------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------

def bench_runs(spec, bench):
    """Run folders of one bench, keyed by (corner, sample), sample 0 for a run without samples."""
    folder = pathlib.Path(spec) / bench
    if not folder.is_dir():
        raise RunError(f"{folder}: no such folder, so bench {bench} has not run there")
    runs = {}
    for place in sorted(folder.iterdir()):
        match = RUN_FOLDER.match(place.name)
        if place.is_dir() and match:
            runs[(match["corner"], int(match["sample"] or 0))] = place
    if not runs:
        raise RunError(f"{folder}: no run folders")
    return runs


def figure(run, name):
    """A figure that the run printed exactly once, from its post, command or deck log."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    logs = [pathlib.Path(run) / log for log in FIGURE_LOGS if (pathlib.Path(run) / log).is_file()]
    if not logs:
        raise RunError(f"{run}: no log")
    found = [(log, text) for log in logs for text in pattern.findall(log.read_text(errors="replace"))]
    if len(found) != 1:
        raise RunError(f"{run}: {name} printed {len(found)} times, expected once")
    log, text = found[0]
    return _number(text, log)


def netlist(run):
    """Which netlists a run simulated, as its own files tell."""
    run = pathlib.Path(run)
    command = run / "command.log"
    if command.is_file():
        note = NETLIST_NOTE.search(command.read_text(errors="replace"))
        if not note:
            raise RunError(f"{command}: the command names no netlist")
        return note[1]
    text = _file(run / "cells.spice").read_text(errors="replace")
    extracted = EXTRACTED_CELL.findall(text)
    drawn = [cell for cell in CELL_HEADER.findall(text) if not cell.startswith("sky130_")]
    if not extracted:
        return "schematic"
    others = [cell for cell in drawn if cell not in extracted]
    words = f"extracted layout of {', '.join(extracted)}"
    return words + (f", schematic of {', '.join(others)}" if others else "")


# ----------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------

def read_table(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = _file(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise RunError(f"{path}: empty")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise RunError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise RunError(f"{path} line {number}: expected {len(header)} fields, got {len(fields)}")
        rows.append([_number(text, f"{path} line {number}") for text in fields])
    if len(rows) < 2:
        raise RunError(f"{path}: fewer than two points")
    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in names}


def read_deltas(path):
    """Model path differences in ps, one a line after a '#' header line."""
    path = _file(path, ", so the model bench has not written its path differences")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or not lines[0].startswith("#"):
        raise RunError(f"{path}: no '#' header line")
    deltas = [_number(line, f"{path} line {number}") for number, line in enumerate(lines[1:], 2)
              if not line.startswith("#")]
    if len(deltas) < 2:
        raise RunError(f"{path}: fewer than two path differences")
    return np.array(deltas)
