# ----------------------------------------------------------------------
# shift.py  Race shifts under the aggressor and their flip rate
# ----------------------------------------------------------------------
"""The shift of a race is the change of its arbiter-input difference
between the quiet and the aggressed run of the same die, challenge and
aggressor phase.  A response flips when the shift carries the difference
across the die's arbiter threshold theta, so for differences spread with
rms sigma the expected share of flips is

    rate = 100 phi(theta / sigma) E|shift| / sigma    (percent)

to first order.  Both runs' numerical errors add to |shift| on average,
so the rate from a measured shift is an upper estimate.
"""

import math

import numpy as np

from .records import RecordError


def normal_density(x):
    return math.exp(-0.5 * x * x) / math.sqrt(2.0 * math.pi)


def _complete_deltas(selection, what):
    deltas = {}
    for key, race in selection.items():
        if not race.complete:
            raise RecordError(f"{what} race {key} lacks an arbiter input edge")
        deltas[key] = race.delta_ps
    if not deltas:
        raise RecordError(f"no {what} races")
    return deltas


def shifts(quiet, aggressed):
    """Shift of every race, aggressed less quiet, in ps, keyed as the races."""
    if set(quiet) != set(aggressed):
        raise RecordError("the quiet and aggressed runs hold different races")
    before = _complete_deltas(quiet, "quiet")
    after = _complete_deltas(aggressed, "aggressed")
    return {key: after[key] - before[key] for key in sorted(before)}


def threshold_ps(deltas, bits):
    """The die's arbiter threshold nearest zero that its own decisions allow.

    A race decided for the top path ('1') was led by more than the
    threshold and one decided for the bottom ('0') by less, so theta lies
    between the largest lead read '0' and the smallest read '1'.  Of that
    bracket the point nearest zero gives the largest density, which keeps
    the rate an upper estimate.  Decisions that no single threshold
    explains give zero, for the same reason, and a response that is not
    complementary ('x') decides nothing.
    """
    if len(deltas) != len(bits) or not deltas:
        raise RecordError("leads and decisions differ in number")
    if set(bits) - set("01x"):
        raise RecordError(f"decisions must be 0, 1 or x, got {sorted(set(bits) - set('01x'))}")
    low = max((d for d, b in zip(deltas, bits) if b == "0"), default=-math.inf)
    high = min((d for d, b in zip(deltas, bits) if b == "1"), default=math.inf)
    if low > high:
        return 0.0
    return float(min(max(0.0, low), high))


def expected_flip_percent(deltas, bits, shift_values):
    """Expected added flips in percent, with the sigma and theta it used."""
    deltas = np.asarray(deltas, dtype=float)
    shift_values = np.asarray(shift_values, dtype=float)
    if deltas.size < 2 or shift_values.size != deltas.size:
        raise RecordError("the rate needs two races or more, each with its shift")
    if not (np.all(np.isfinite(deltas)) and np.all(np.isfinite(shift_values))):
        raise RecordError("a lead or shift is not finite")
    sigma = float(np.sqrt(np.mean(deltas ** 2)))
    if sigma <= 0:
        raise RecordError("every race is a dead heat")
    theta = threshold_ps(list(deltas), bits)
    mean_shift = float(np.mean(np.abs(shift_values)))
    rate = 100.0 * normal_density(theta / sigma) * mean_shift / sigma
    return {"rate": rate, "sigma": sigma, "theta": theta, "mean_shift": mean_shift}


# ----------------------------------------------------------------------
# Split of the linear part
# ----------------------------------------------------------------------

SPLIT_RUNS = ("quiet", "plus", "minus")


def split(runs, half_runs):
    """Linear and even parts of the shift, with the numerical error of each.

    runs and half_runs map 'quiet', 'plus' and 'minus' to {key: delta_ps}
    at the chosen setting and at twice its pacer and half its tolerance.
    The change of a delta between the two settings stands for that run's
    numerical error.  Returns one dict a race.
    """
    for name in SPLIT_RUNS:
        if name not in runs or name not in half_runs:
            raise RecordError(f"the split needs the {name} run at both settings")
    keys = set(runs["quiet"])
    for table in (runs, half_runs):
        for name in SPLIT_RUNS:
            if set(table[name]) != keys:
                raise RecordError(f"the {name} runs hold different races")
    if not keys:
        raise RecordError("the split holds no race")

    rows = []
    for key in sorted(keys):
        value = {name: runs[name][key] for name in SPLIT_RUNS}
        error = {name: abs(runs[name][key] - half_runs[name][key]) for name in SPLIT_RUNS}
        plus = value["plus"] - value["quiet"]
        minus = value["minus"] - value["quiet"]
        linear = (plus - minus) / 2
        linear_error = (error["plus"] + error["minus"]) / 2
        rows.append({
            "key": key,
            "quiet_ps": value["quiet"],
            "plus_shift_ps": plus,
            "minus_shift_ps": minus,
            "linear_ps": linear,
            "linear_error_ps": linear_error,
            "even_ps": (plus + minus) / 2,
            "even_error_ps": error["quiet"] + linear_error,
            "resolved": abs(linear) > linear_error,
        })
    return rows
