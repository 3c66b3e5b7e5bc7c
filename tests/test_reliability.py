# ----------------------------------------------------------------------
# test_reliability.py  Race shifts, expected flips and the shift split
# ----------------------------------------------------------------------
import math

import pytest

from guessrace import post, records, shift

PHI_0 = 1.0 / math.sqrt(2.0 * math.pi)


def race(condition, index, delta_ps, vdda=1.8, bit=None, top=1.0):
    """A complete race whose lead is delta_ps and whose decision follows it."""
    bit = bit if bit is not None else ("1" if delta_ps > 0 else "0")
    high, low = (vdda, 0.0) if bit == "1" else (0.0, vdda)
    return records.Race(condition, 0, index, top, top + delta_ps * 1e-3, delta_ps * 1e3,
                        0.7, vdda, high, low, high, low)


def selection(condition, deltas, **keywords):
    return {(0, index): race(condition, index, delta, **keywords)
            for index, delta in enumerate(deltas)}


# ----------------------------------------------------------------------
# Threshold and expected rate
# ----------------------------------------------------------------------

def test_threshold_nearest_zero_inside_the_bracket():
    assert shift.threshold_ps([-3.0, 5.0, 40.0, -40.0], "0110") == 0.0
    assert shift.threshold_ps([2.0, 7.0, 40.0, -40.0], "0110") == 2.0
    assert shift.threshold_ps([-9.0, -4.0, 40.0, -40.0], "0110") == -4.0


def test_threshold_of_one_sided_and_inconsistent_dies():
    assert shift.threshold_ps([10.0, 30.0], "11") == 0.0
    assert shift.threshold_ps([-30.0, -10.0], "11") == -30.0
    assert shift.threshold_ps([5.0, -5.0], "01") == 0.0
    assert shift.threshold_ps([8.0, 3.0, -20.0], "0x0") == 8.0


def test_threshold_refuses_garbled_decisions():
    with pytest.raises(records.RecordError):
        shift.threshold_ps([1.0, 2.0], "1")
    with pytest.raises(records.RecordError):
        shift.threshold_ps([1.0, 2.0], "12")


def test_expected_rate_known_answer():
    deltas = [40.0, -40.0] * 8
    figures = shift.expected_flip_percent(deltas, "10" * 8, [0.2] * 16)
    assert figures["sigma"] == pytest.approx(40.0)
    assert figures["theta"] == 0.0
    assert figures["mean_shift"] == pytest.approx(0.2)
    assert figures["rate"] == pytest.approx(100 * PHI_0 * 0.2 / 40.0)


def test_expected_rate_takes_the_magnitude_of_each_shift():
    deltas = [40.0, -40.0] * 8
    figures = shift.expected_flip_percent(deltas, "10" * 8, [0.1, -0.3] * 8)
    assert figures["mean_shift"] == pytest.approx(0.2)
    assert figures["rate"] == pytest.approx(100 * PHI_0 * 0.2 / 40.0)


def test_expected_rate_with_an_offset_threshold():
    deltas = [60.0, 20.0, -40.0, 15.0] * 4
    bits = "1100" * 4
    figures = shift.expected_flip_percent(deltas, bits, [0.5] * 16)
    sigma = math.sqrt((60.0 ** 2 + 20.0 ** 2 + 40.0 ** 2 + 15.0 ** 2) / 4)
    assert figures["theta"] == 15.0
    assert figures["sigma"] == pytest.approx(sigma)
    expected = 100 * math.exp(-0.5 * (15.0 / sigma) ** 2) * PHI_0 * 0.5 / sigma
    assert figures["rate"] == pytest.approx(expected)


def test_expected_rate_refuses_short_or_broken_input():
    with pytest.raises(records.RecordError):
        shift.expected_flip_percent([40.0], "1", [0.1])
    with pytest.raises(records.RecordError):
        shift.expected_flip_percent([40.0, -40.0], "10", [0.1])
    with pytest.raises(records.RecordError):
        shift.expected_flip_percent([40.0, math.nan], "10", [0.1, 0.1])
    with pytest.raises(records.RecordError):
        shift.expected_flip_percent([0.0, 0.0], "10", [0.1, 0.1])


def test_shifts_are_aggressed_less_quiet():
    quiet = selection("quiet", [10.0, -20.0])
    aggressed = selection("aggressed", [10.25, -20.5])
    assert shift.shifts(quiet, aggressed) == {(0, 0): pytest.approx(0.25),
                                              (0, 1): pytest.approx(-0.5)}


def test_shifts_refuse_an_incomplete_or_missing_race():
    quiet = selection("quiet", [10.0, -20.0])
    aggressed = selection("aggressed", [10.25])
    with pytest.raises(records.RecordError):
        shift.shifts(quiet, aggressed)
    aggressed = selection("aggressed", [10.25, -20.5])
    aggressed[(0, 1)] = records.Race("aggressed", 0, 1, 1.0, -1.0, 0.0, 0.7, 1.8,
                                     0.0, 1.8, 0.0, 1.8)
    with pytest.raises(records.RecordError):
        shift.shifts(quiet, aggressed)


# ----------------------------------------------------------------------
# Reliability figures of a whole run
# ----------------------------------------------------------------------

def full_run(count=post.RESPONSES, half=post.HALF_RESPONSES, moved=0.1, top=1.0):
    deltas = [45.0, -35.0, 12.0, -8.0] * (count // 4)
    races = []
    for index, delta in enumerate(deltas):
        vdda = 1.775 if index % 2 else 1.825
        races.append(race("quiet", index, delta, top=top))
        races.append(race("aggressed", index, delta + moved, vdda=vdda, top=top))
    for index in range(half):
        races.append(race("half", index, deltas[index] + moved + 0.01, vdda=1.825, top=top))
    return races, deltas


def test_full_run_gives_the_expected_rate():
    races, deltas = full_run()
    figures = post.reliability(races, {}, 1.8, 27.0, aggressor=0.05, window_ns=4.0)
    sigma = math.sqrt(sum(d * d for d in deltas) / len(deltas))
    assert figures["responses"] == 32
    assert figures["threshold_ps"] == 0.0
    assert figures["raced_sigma_ps"] == pytest.approx(sigma)
    assert figures["mean_abs_shift_ps"] == pytest.approx(0.1)
    assert figures["expected_flip_percent"] == pytest.approx(100 * PHI_0 * 0.1 / sigma)
    assert figures["added_flip_percent"] == 0.0


def test_a_run_short_of_its_responses_fails():
    races, _ = full_run()
    short = [r for r in races if not (r.condition == "aggressed" and r.index == 31)]
    with pytest.raises(records.RecordError, match="aggressed holds 31 races"):
        post.reliability(short, {}, 1.8, 27.0, aggressor=0.05)
    races, _ = full_run(half=1)
    with pytest.raises(records.RecordError, match="half"):
        post.reliability(races, {}, 1.8, 27.0, aggressor=0.05)


def test_a_race_outside_the_pacer_window_fails():
    races, _ = full_run(top=3.7)
    assert post.reliability(races, {}, 1.8, 27.0, aggressor=0.05, window_ns=4.0)["responses"] == 32
    with pytest.raises(records.RecordError, match="outside"):
        post.reliability(races, {}, 1.8, 27.0, aggressor=0.05, window_ns=3.9)


def test_failed_calibration_header_fails(tmp_path):
    path = tmp_path / "races.txt"
    path.write_text("# reliability races\n"
                    "# race window -1 s, pacer -1 GHz, aggressor 0.05 V\n")
    with pytest.raises(records.RecordError, match="calibration"):
        post.race_header(path)
    path.write_text("# race window 4.04373E-09 s, pacer 9.34962 GHz, aggressor 0.05 V\n")
    header = post.race_header(path)
    assert header["window_ns"] == pytest.approx(4.04373)
    assert header["pacer_ghz"] == pytest.approx(9.34962)


# ----------------------------------------------------------------------
# Split of the linear part
# ----------------------------------------------------------------------

SPLIT = {"quiet": 10.0, "plus": 10.3, "minus": 9.8}
SPLIT_HALF = {"quiet": 10.01, "plus": 10.32, "minus": 9.76}


def split_races(values=SPLIT, half=SPLIT_HALF, count=2):
    races = []
    for name in shift.SPLIT_RUNS:
        for index in range(count):
            races.append(race(f"split_{name}", index, values[name] + index))
            races.append(race(f"split_half_{name}", index, half[name] + index))
    return races


def test_split_known_answer():
    rows = post.split(split_races())
    assert len(rows) == 2
    row = rows[0]
    assert row["plus_shift_ps"] == pytest.approx(0.3)
    assert row["minus_shift_ps"] == pytest.approx(-0.2)
    assert row["linear_ps"] == pytest.approx(0.25)
    assert row["even_ps"] == pytest.approx(0.05)
    assert row["linear_error_ps"] == pytest.approx(0.03)
    assert row["even_error_ps"] == pytest.approx(0.04)
    assert row["resolved"]


def test_split_swapped_signs_give_the_opposite_linear_part():
    values = {"quiet": 10.0, "plus": 9.8, "minus": 10.3}
    rows = post.split(split_races(values=values, half=values))
    assert rows[0]["linear_ps"] == pytest.approx(-0.25)
    assert rows[0]["linear_error_ps"] == 0.0


def test_split_unresolved_when_the_error_is_larger():
    half = {"quiet": 10.0, "plus": 10.9, "minus": 9.2}
    rows = post.split(split_races(half=half))
    assert rows[0]["linear_error_ps"] == pytest.approx(0.6)
    assert not rows[0]["resolved"]


def test_split_refuses_missing_runs_and_other_conditions():
    races = [r for r in split_races() if r.condition != "split_half_minus"]
    with pytest.raises(records.RecordError, match="split_half_minus"):
        post.split(races)
    with pytest.raises(records.RecordError, match="quiet"):
        post.split(split_races() + [race("quiet", 0, 1.0)])
    races = [r for r in split_races() if not (r.condition == "split_plus" and r.index == 1)]
    with pytest.raises(records.RecordError):
        post.split(races)


def test_split_figures_and_table(tmp_path):
    rows = post.split(split_races())
    figures = post.split_figures(rows)
    assert figures["split_races"] == 2
    assert figures["linear_mean_abs_ps"] == pytest.approx(0.25)
    assert figures["resolved_races"] == 2
    assert figures["race1_linear_ps"] == pytest.approx(0.25)
    post.write_split(tmp_path / "split.txt", rows)
    lines = (tmp_path / "split.txt").read_text().splitlines()
    assert lines[0].startswith("# race quiet_ps")
    assert len(lines) == 3 and lines[1].split()[-1] == "yes"


def test_an_incomplete_race_changes_by_a_finite_failing_figure():
    complete = selection("half", [10.0, -20.0])
    broken = dict(complete)
    broken[(0, 1)] = records.Race("aggressed", 0, 1, 1.0, -1.0, 0.0, 0.7, 1.8, 0.0, 1.8, 0.0, 1.8)
    change = post.largest_change(complete, broken)
    assert math.isfinite(change) and change >= 1000.0
    assert post.largest_change(broken, complete) == change
