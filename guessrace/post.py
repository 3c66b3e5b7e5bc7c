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

from . import measure, records, shift, stimulus

RECORD_FILE = "races.txt"
SPLIT_FILE = "split.txt"
REFERENCE_VDD = 1.8
REFERENCE_TEMP = 27.0
HD_DIES = 6
HD_CHALLENGES = 16
RESPONSES = len(stimulus.challenges("reliability"))
HALF_RESPONSES = 2

# A race without both arbiter inputs reads as a change of a whole ns,
# finite and far above any row.
INCOMPLETE_CHANGE_PS = 1000.0

# The pacer window opens 0.2 ns before each launch.
WINDOW_LEAD_NS = 0.2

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
            return INCOMPLETE_CHANGE_PS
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


def race_header(path):
    """Pacer window in ns, pacer in GHz and aggressor swing in V of a reliability run."""
    pattern = r"#\s*race window (\S+) s, pacer (\S+) GHz, aggressor (\S+) V\s*$"
    for line in pathlib.Path(path).read_text().splitlines():
        match = re.match(pattern, line)
        if match:
            window, pacer, level = (records.number(text, 0) for text in match.groups())
            if window <= 0 or pacer <= 0:
                raise records.RecordError("the calibration response found no race, so "
                                          "the pacer window was never set")
            return {"window_ns": window * 1e9, "pacer_ghz": pacer, "aggressor": level}
    raise records.RecordError(f"{path} holds no race window line")


def aggressor_level(path):
    """Aggressor swing in V that the reliability deck read back into its header."""
    return race_header(path)["aggressor"]


def check_count(selection, name, count):
    expected = {(0, index) for index in range(count)}
    if set(selection) != expected:
        raise records.RecordError(f"{name} holds {len(selection)} races, not races 0 to {count - 1}")


def check_paced(selection, window_ns):
    """Every arbiter input crosses inside the pacer window of its launch."""
    for key, race in selection.items():
        later = max(race.t_top, race.t_bottom)
        if race.complete and later > window_ns - WINDOW_LEAD_NS:
            raise records.RecordError(f"race {key} reaches the arbiter {later:.3f} ns after "
                                      f"its launch, outside the {window_ns:.3f} ns pacer window")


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


def reliability(races, chosen, vdd, temp, aggressor=0.0, window_ns=math.inf,
                responses=RESPONSES):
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
    for name, selection in (("quiet", quiet), ("aggressed", aggressed), ("nominal", nominal)):
        check_count(selection, name, responses)
        check_paced(selection, window_ns)
    check_count(half, "half", min(HALF_RESPONSES, responses))
    check_paced(half, window_ns)
    aggressed_span = vdda_span_mv(aggressed)
    if aggressed_span < AGGRESSED_SPAN_SHARE * aggressor * 1e3:
        raise records.RecordError(f"VDDA spans {aggressed_span:.3g} mV over the aggressed "
                                  f"captures, under {AGGRESSED_SPAN_SHARE:g} of the "
                                  f"{aggressor * 1e3:.3g} mV aggressor")
    if vdda_span_mv(quiet) > QUIET_SPAN_LIMIT_MV:
        raise records.RecordError(f"VDDA spans {vdda_span_mv(quiet):.3g} mV over the quiet captures")
    quiet_bits = bits_of(ordered(quiet))
    moved = shift.shifts(quiet, aggressed)
    expected = shift.expected_flip_percent([quiet[key].delta_ps for key in moved],
                                           bits_of([quiet[key] for key in moved]),
                                           list(moved.values()))
    return {
        "vdda_swing_mv": aggressed_span,
        "flip_percent": measure.flip_percent(bits_of(ordered(nominal)), quiet_bits),
        "added_flip_percent": measure.flip_percent(quiet_bits, bits_of(ordered(aggressed))),
        "expected_flip_percent": expected["rate"],
        "mean_abs_shift_ps": expected["mean_shift"],
        "raced_sigma_ps": expected["sigma"],
        "threshold_ps": expected["theta"],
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


def split(races, window_ns=math.inf):
    """Rows of the shift split from the split_* conditions of one run."""
    others = sorted({race.condition for race in races if not race.condition.startswith("split_")})
    if others:
        raise records.RecordError(f"a split run holds races of condition {', '.join(others)}")
    runs, half_runs = {}, {}
    for name in shift.SPLIT_RUNS:
        for table, condition in ((runs, f"split_{name}"), (half_runs, f"split_half_{name}")):
            selection = records.select(races, condition)
            if not selection:
                raise records.RecordError(f"the split has no {condition} races")
            check_count(selection, condition, len(selection))
            check_paced(selection, window_ns)
            table[name] = shift._complete_deltas(selection, condition)
    return shift.split(runs, half_runs)


def write_split(path, rows):
    columns = ("quiet_ps", "plus_shift_ps", "minus_shift_ps", "linear_ps",
               "linear_error_ps", "even_ps", "even_error_ps")
    lines = ["# race " + " ".join(columns) + " resolved"]
    for row in rows:
        values = " ".join(f"{row[name]:.5f}" for name in columns)
        lines.append(f"{row['key'][1]:4d} {values} {'yes' if row['resolved'] else 'no'}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def split_figures(rows):
    figures = {
        "split_races": len(rows),
        "linear_mean_abs_ps": float(np.mean([abs(row["linear_ps"]) for row in rows])),
        "linear_error_max_ps": max(row["linear_error_ps"] for row in rows),
        "even_mean_abs_ps": float(np.mean([abs(row["even_ps"]) for row in rows])),
        "plus_shift_mean_abs_ps": float(np.mean([abs(row["plus_shift_ps"]) for row in rows])),
        "minus_shift_mean_abs_ps": float(np.mean([abs(row["minus_shift_ps"]) for row in rows])),
        "resolved_races": sum(row["resolved"] for row in rows),
    }
    for row in rows:
        index = row["key"][1]
        figures[f"race{index}_linear_ps"] = row["linear_ps"]
        figures[f"race{index}_linear_error_ps"] = row["linear_error_ps"]
    return figures


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise records.RecordError(f"{name} is not set")
    return value


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("function", "reliability", "hd", "split"):
        print("usage: python3 -m guessrace.post function|reliability|hd|split", file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        races, chosen = records.read(folder / RECORD_FILE)
        if bench == "function":
            figures = function(races, chosen)
        elif bench == "reliability":
            header = race_header(folder / RECORD_FILE)
            figures = reliability(races, chosen, float(environment("SIGNOFF_VDD")),
                                  float(environment("SIGNOFF_TEMP")),
                                  header["aggressor"], header["window_ns"])
        elif bench == "split":
            header = race_header(folder / RECORD_FILE)
            rows = split(races, header["window_ns"])
            write_split(folder / SPLIT_FILE, rows)
            figures = split_figures(rows)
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
