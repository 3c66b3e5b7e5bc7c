# ----------------------------------------------------------------------
# parameters.py  Reader of the model's parameter file
# ----------------------------------------------------------------------
import dataclasses
import json
import math
import pathlib

import numpy as np

STAGES          = 16
CHALLENGE_LIMIT = 1 << STAGES
MIN_COPIES      = 2
MIN_OFFSETS     = 2

TOP_KEYS = ("corner", "netlist", "copies", "arbiter_offsets_ps", "stage_jitter_fs")
COPY_KEYS = ("zero_launch_ps", "zero_ps", "one_launch_ps", "one_ps",
             "mixed_challenge", "mixed_launch_ps", "mixed_ps")


class ModelError(ValueError):
    """The parameter file is absent or garbled, or a figure is not finite."""


@dataclasses.dataclass(frozen=True)
class Copy:
    zero_launch_ps: float
    zero_ps: np.ndarray
    one_launch_ps: float
    one_ps: np.ndarray
    mixed_challenge: int
    mixed_launch_ps: float
    mixed_ps: float


@dataclasses.dataclass(frozen=True)
class Parameters:
    corner: str
    netlist: str
    copies: tuple
    arbiter_offsets_ps: np.ndarray
    stage_jitter_fs: float


# ----------------------------------------------------------------------
# Field checks
# ----------------------------------------------------------------------

def _number(value, where):
    # bool is an int in Python, and JSON true must never read as 1 ps
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{where} must be a number, got {type(value).__name__}")
    if not math.isfinite(value):
        raise ModelError(f"{where} is not finite ({value})")
    return float(value)


def _numbers(value, where, length=None, least=None):
    if not isinstance(value, list):
        raise ModelError(f"{where} must be a list, got {type(value).__name__}")
    if length is not None and len(value) != length:
        raise ModelError(f"{where} must hold {length} numbers, got {len(value)}")
    if least is not None and len(value) < least:
        raise ModelError(f"{where} must hold at least {least} numbers, got {len(value)}")
    return np.array([_number(item, f"{where}[{index}]") for index, item in enumerate(value)])


def _text(value, where):
    if not isinstance(value, str) or not value.strip():
        raise ModelError(f"{where} must be a non-empty string")
    return value


def _keys(mapping, expected, where):
    if not isinstance(mapping, dict):
        raise ModelError(f"{where} must be an object, got {type(mapping).__name__}")
    missing = [key for key in expected if key not in mapping]
    unknown = sorted(set(mapping) - set(expected))
    if missing:
        raise ModelError(f"{where} lacks {', '.join(missing)}")
    if unknown:
        raise ModelError(f"{where} has unknown keys {', '.join(unknown)}")


def _challenge(value, where):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ModelError(f"{where} must be an integer, got {type(value).__name__}")
    if not 0 <= value < CHALLENGE_LIMIT:
        raise ModelError(f"{where} must be 0 to {CHALLENGE_LIMIT - 1}, got {value}")
    return value


def _copy(mapping, where):
    _keys(mapping, COPY_KEYS, where)
    return Copy(
        zero_launch_ps=_number(mapping["zero_launch_ps"], f"{where}.zero_launch_ps"),
        zero_ps=_numbers(mapping["zero_ps"], f"{where}.zero_ps", length=STAGES),
        one_launch_ps=_number(mapping["one_launch_ps"], f"{where}.one_launch_ps"),
        one_ps=_numbers(mapping["one_ps"], f"{where}.one_ps", length=STAGES),
        mixed_challenge=_challenge(mapping["mixed_challenge"], f"{where}.mixed_challenge"),
        mixed_launch_ps=_number(mapping["mixed_launch_ps"], f"{where}.mixed_launch_ps"),
        mixed_ps=_number(mapping["mixed_ps"], f"{where}.mixed_ps"),
    )


# ----------------------------------------------------------------------
# Whole file
# ----------------------------------------------------------------------

def check(mapping):
    """Parameters from the mapping that the JSON file holds, or ModelError."""
    _keys(mapping, TOP_KEYS, "parameters")
    copies = mapping["copies"]
    if not isinstance(copies, list):
        raise ModelError(f"copies must be a list, got {type(copies).__name__}")
    if len(copies) < MIN_COPIES:
        raise ModelError(f"copies must hold at least {MIN_COPIES} copies, got {len(copies)}")
    jitter = _number(mapping["stage_jitter_fs"], "stage_jitter_fs")
    if jitter <= 0:
        raise ModelError(f"stage_jitter_fs must be positive, got {jitter}")
    return Parameters(
        corner=_text(mapping["corner"], "corner"),
        netlist=_text(mapping["netlist"], "netlist"),
        copies=tuple(_copy(copy, f"copies[{index}]") for index, copy in enumerate(copies)),
        arbiter_offsets_ps=_numbers(mapping["arbiter_offsets_ps"], "arbiter_offsets_ps",
                                    least=MIN_OFFSETS),
        stage_jitter_fs=jitter,
    )


def load(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror or error}") from error
    except UnicodeDecodeError as error:
        raise ModelError(f"{path} is not text: {error}") from error
    try:
        mapping = json.loads(text)
    except ValueError as error:
        raise ModelError(f"{path} is not JSON: {error}") from error
    return check(mapping)
