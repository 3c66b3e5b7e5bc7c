# ----------------------------------------------------------------------
# post.py  Figures of the race benches from their records
# ----------------------------------------------------------------------
"""Run as `python3 -m guessrace.post BENCH` after a deck, in the project's
root, with SIGNOFF_DIR naming the run folder.  Prints 'name = value'
lines and exits non-zero when the records are missing or garbled."""

import math
import os
import pathlib
import re
import sys

import numpy as np

from . import measure, records

RECORD_FILE = "races.txt"
REFERENCE_VDD = 1.8
REFERENCE_TEMP = 27.0
HD_DIES = 6
HD_CHALLENGES = 16

# The aggressed captures fall at 32 phases of the aggressor, so VDDA must
# span most of its swing across them, and stay still when quiet.
AGGRESSED_SPAN_SHARE = 0.8
QUIET_SPAN_LIMIT_MV = 5.0

# Far outside 0 to 100 %, so that no mean over samples can bring a
# sample with an invalid response back within the row.
INVALID_HD_PERCENT = -100.0


def bits_of(races):
    return "".join(measure.response_bit(race.resp, race.resp_b, race.vdda) for race in races)


def ordered(selection):
    return [selection[key] for key in sorted(selection)]


def largest_change(first, second):
    """Largest |delta| change between two sets of the same races, in ps."""
    if set(first) != set(second):
        raise records.RecordError("the two conditions hold different races")
    changes = []
    for key in first:
        a, b = first[key], second[key]
        if not (a.complete and b.complete):
            return math.inf
        changes.append(abs(a.delta_ps - b.delta_ps))
    return max(changes)


def launch_departure_mv(selection):
    """Largest departure of VREG at a launch from its idle level at the first, in mV."""
    races = ordered(selection)
    idle = races[0].vth
    return max(abs(race.vth - idle) for race in races) * 2e3


def vdda_span_mv(selection):
    levels = [race.vdda for race in selection.values()]
    return (max(levels) - min(levels)) * 1e3


def aggressor_level(path):
    """Aggressor swing in V that the reliability deck read back into its header."""
    for line in pathlib.Path(path).read_text().splitlines():
        match = re.match(r"#\s*race window .*aggressor (\S+) V\s*$", line)
        if match:
            return records.number(match.group(1), 0)
    raise records.RecordError(f"{path} holds no aggressor level")


def mean_abs_delta(selection):
    leads = [abs(race.delta_ps) for race in selection.values() if race.complete]
    if not leads:
        raise records.RecordError("no complete race to average")
    return float(np.mean(leads))


# ----------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------

def function(races, chosen):
    main = records.select(races, "main")
    if len(main) != 16:
        raise records.RecordError(f"function needs 16 races, found {len(main)}")
    result = measure.function_errors(ordered(main))
    figures = dict(result)
    figures["mean_abs_delta_ps"] = mean_abs_delta(main)
    for index, name in ((2, "chosen_top_lead_ps"), (3, "chosen_bottom_lead_ps")):
        race = main.get((0, index))
        figures[name] = race.delta_ps if race and race.complete else 0.0
    return figures


def reliability(races, chosen, vdd, temp, aggressor=0.0):
    quiet = records.select(races, "quiet")
    aggressed = records.select(races, "aggressed")
    half = records.select(races, "half")
    nominal = records.select(races, "nominal")
    if not quiet or not aggressed or not half:
        raise records.RecordError("reliability needs quiet, aggressed and half-step races")
    if not nominal:
        if abs(vdd - REFERENCE_VDD) > 1e-9 or abs(temp - REFERENCE_TEMP) > 1e-9:
            raise records.RecordError("no nominal races away from 1.8 V and 27 C")
        nominal = quiet
    if set(quiet) != set(aggressed) or set(quiet) != set(nominal):
        raise records.RecordError("conditions hold different races")
    aggressed_span = vdda_span_mv(aggressed)
    if aggressed_span < AGGRESSED_SPAN_SHARE * aggressor * 1e3:
        raise records.RecordError(f"VDDA spans {aggressed_span:.3g} mV over the aggressed "
                                  f"captures, under {AGGRESSED_SPAN_SHARE:g} of the "
                                  f"{aggressor * 1e3:.3g} mV aggressor")
    if vdda_span_mv(quiet) > QUIET_SPAN_LIMIT_MV:
        raise records.RecordError(f"VDDA spans {vdda_span_mv(quiet):.3g} mV over the quiet captures")
    quiet_bits = bits_of(ordered(quiet))
    return {
        "vdda_swing_mv": aggressed_span,
        "flip_percent": measure.flip_percent(bits_of(ordered(nominal)), quiet_bits),
        "added_flip_percent": measure.flip_percent(quiet_bits, bits_of(ordered(aggressed))),
        "delta_shift_ps": largest_change(quiet, aggressed),
        "tol_delta_ps": largest_change(half, {key: aggressed[key] for key in half}),
        "mean_abs_delta_ps": mean_abs_delta(quiet),
        "vreg_launch_mv": launch_departure_mv(quiet),
        "responses": len(quiet),
    }


def hd(races, chosen, dies=HD_DIES, challenges=HD_CHALLENGES):
    """Distance figures of exactly `challenges` quiet races from each of `dies` dies.

    A response that is not complementary, or whose race lacks an arbiter
    input edge, is invalid, and any invalid response sets hd_percent to
    INVALID_HD_PERCENT.
    """
    others = sorted({race.condition for race in races} - {"quiet"})
    if others:
        raise records.RecordError(f"hd holds races of condition {', '.join(others)}")
    quiet = records.select(races, "quiet")
    expected = {(die, index) for die in range(dies) for index in range(challenges)}
    missing = sorted(expected - set(quiet))
    extra = sorted(set(quiet) - expected)
    if missing or extra:
        raise records.RecordError(
            f"hd needs races 0 to {challenges - 1} from dies 0 to {dies - 1}: "
            f"{len(missing)} missing {missing[:3]}, {len(extra)} extra {extra[:3]}")

    matrix = []
    invalid = 0
    for die in range(dies):
        row = [quiet[(die, index)] for index in range(challenges)]
        bits = bits_of(row)
        invalid += sum(1 for bit, race in zip(bits, row) if bit == "x" or not race.complete)
        matrix.append(bits)

    leads = [abs(race.delta_ps) for race in quiet.values() if race.complete]
    return {
        "hd_percent": measure.mean_pairwise_hd(matrix) if invalid == 0 else INVALID_HD_PERCENT,
        "invalid": invalid,
        "uniformity_percent": measure.uniformity_percent(matrix),
        "mean_abs_delta_ps": float(np.mean(leads)) if leads else 0.0,
    }


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise records.RecordError(f"{name} is not set")
    return value


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("function", "reliability", "hd"):
        print("usage: python3 -m guessrace.post function|reliability|hd", file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        races, chosen = records.read(folder / RECORD_FILE)
        if bench == "function":
            figures = function(races, chosen)
        elif bench == "reliability":
            figures = reliability(races, chosen, float(environment("SIGNOFF_VDD")),
                                  float(environment("SIGNOFF_TEMP")),
                                  aggressor_level(folder / RECORD_FILE))
        else:
            figures = hd(races, chosen)
    except (records.RecordError, ValueError) as error:
        print(f"{bench} post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
