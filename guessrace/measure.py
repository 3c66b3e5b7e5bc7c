# ----------------------------------------------------------------------
# measure.py  Response bits, Hamming distance, flips, errors
# ----------------------------------------------------------------------
import itertools

import numpy as np

VALID_HIGH = 0.8
VALID_LOW = 0.2
CLEAR_RACE_PS = 20.0


def response_bit(resp, resp_b, vdda):
    """'1' when the top path won, '0' when the bottom won, 'x' if not complementary."""
    high, low = VALID_HIGH * vdda, VALID_LOW * vdda
    if resp >= high and resp_b <= low:
        return "1"
    if resp_b >= high and resp <= low:
        return "0"
    return "x"


def _check_bits(bits):
    bits = list(bits)
    if not bits:
        raise ValueError("no response bits")
    if set(bits) - set("01x"):
        raise ValueError(f"response bits must be 0, 1 or x, got {sorted(set(bits) - set('01x'))}")
    return bits


def differ(first, second):
    """Positions that differ, an 'x' differing from everything, itself too."""
    first, second = _check_bits(first), _check_bits(second)
    if len(first) != len(second):
        raise ValueError(f"response sets of unequal length ({len(first)} and {len(second)})")
    return [a != b or a == "x" for a, b in zip(first, second)]


def hamming_percent(first, second):
    """Share of differing responses, in percent."""
    flags = differ(first, second)
    return 100.0 * sum(flags) / len(flags)


def flip_percent(reference, other):
    """Responses of one instance that changed against its reference, in percent."""
    return hamming_percent(reference, other)


def mean_pairwise_hd(instances):
    """Mean inter-instance Hamming distance over every pair, in percent."""
    instances = [_check_bits(bits) for bits in instances]
    if len(instances) < 2:
        raise ValueError("Hamming distance needs two instances or more")
    distances = [hamming_percent(a, b) for a, b in itertools.combinations(instances, 2)]
    return float(np.mean(distances))


def uniformity_percent(instances):
    """Share of ones over every instance and challenge, in percent; an 'x' is no one."""
    bits = [bit for instance in instances for bit in _check_bits(instance)]
    return 100.0 * bits.count("1") / len(bits)


def function_errors(races, clear_ps=CLEAR_RACE_PS):
    """Errors of the whole-circuit function bench.

    An error is a race with a missing arbiter input edge, responses not
    complementary 3 ns after the later input, or a clear race (lead of
    clear_ps or more) decided against the arrival order.  A sample whose
    clear races do not include both orders gets one error for each order
    missing, so that a circuit stuck at one answer can not pass.
    """
    if not races:
        raise ValueError("no races to judge")
    errors = near_ties = 0
    clear = {"1": 0, "0": 0}
    for race in races:
        if not race.complete:
            errors += 1
            continue
        bit = response_bit(race.settle, race.settle_b, race.vdda)
        if bit == "x":
            errors += 1
            continue
        lead = race.delta_ps
        if abs(lead) < clear_ps:
            near_ties += 1
            continue
        expected = "1" if lead > 0 else "0"
        clear[expected] += 1
        if bit != expected:
            errors += 1
    missing_orders = sum(1 for count in clear.values() if count == 0)
    return {
        "errors": errors + missing_orders,
        "near_ties": near_ties,
        "clear_top": clear["1"],
        "clear_bottom": clear["0"],
        "missing_orders": missing_orders,
    }
