# ----------------------------------------------------------------------
# test_measure.py  Known answers for the measurement code
# ----------------------------------------------------------------------
import math
import pathlib

import pytest

from guessrace import measure, post, records

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------
# Response bits
# ----------------------------------------------------------------------

def test_bit_follows_the_winner():
    assert measure.response_bit(1.62, 0.0, 1.62) == "1"
    assert measure.response_bit(0.0, 1.62, 1.62) == "0"


def test_bit_is_unknown_unless_complementary():
    assert measure.response_bit(0.0, 0.0, 1.8) == "x"
    assert measure.response_bit(1.8, 1.8, 1.8) == "x"
    assert measure.response_bit(0.9, 0.0, 1.8) == "x"


def test_bit_thresholds_scale_with_supply():
    assert measure.response_bit(1.40, 0.0, 1.62) == "1"
    assert measure.response_bit(1.40, 0.0, 1.98) == "x"


@pytest.mark.parametrize("resp, resp_b, bit", [
    (1.45, 0.00, "1"), (1.43, 0.00, "x"), (0.00, 1.45, "0"), (0.00, 1.43, "x"),
    (1.80, 0.35, "1"), (1.80, 0.37, "x"), (0.35, 1.80, "0"), (0.37, 1.80, "x"),
])
def test_bit_on_both_sides_of_each_threshold(resp, resp_b, bit):
    assert measure.response_bit(resp, resp_b, 1.8) == bit


# ----------------------------------------------------------------------
# Distances
# ----------------------------------------------------------------------

def test_hamming_known_values():
    assert measure.hamming_percent("0101", "0110") == 50.0
    assert measure.hamming_percent("0000", "1111") == 100.0
    assert measure.hamming_percent("0110", "0110") == 0.0


def test_unknown_bit_counts_as_a_difference():
    assert measure.hamming_percent("01x", "01x") == pytest.approx(100.0 / 3)


def test_pairwise_mean_of_unequal_pairs():
    assert measure.mean_pairwise_hd(["0000", "0001", "0111"]) == pytest.approx(50.0)
    assert measure.mean_pairwise_hd(["00000000", "00000001", "00000011"]) == pytest.approx(50.0 / 3)


def test_uniformity():
    assert measure.uniformity_percent(["1100", "1000"]) == 37.5


def test_distance_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.hamming_percent("0101", "011")
    with pytest.raises(ValueError):
        measure.hamming_percent("01a1", "0110")
    with pytest.raises(ValueError):
        measure.mean_pairwise_hd(["0101"])
    with pytest.raises(ValueError):
        measure.hamming_percent("", "")


# ----------------------------------------------------------------------
# Function errors
# ----------------------------------------------------------------------

def test_function_errors_on_mixed_races():
    races, chosen = records.read(CASES / "function_mixed.txt")
    result = measure.function_errors(races)
    assert result["errors"] == 3
    assert result["near_ties"] == 1
    assert result["clear_top"] == 7
    assert result["clear_bottom"] == 6
    assert chosen == {("main", 2): 64500}


def test_function_errors_see_a_swapped_sign():
    races, _ = records.read(CASES / "function_mixed.txt")
    swapped = [records.Race(race.condition, race.instance, race.index, race.t_bottom, race.t_top,
                            -race.delta, race.vth, race.vdda, race.resp, race.resp_b,
                            race.settle, race.settle_b) for race in races]
    assert measure.function_errors(swapped)["errors"] == 14


def test_function_judges_settled_levels_and_clear_leads():
    races, _ = records.read(CASES / "function_thresholds.txt")
    result = measure.function_errors(races)
    assert result == {"errors": 7, "near_ties": 2, "clear_top": 5, "clear_bottom": 4,
                      "missing_orders": 0}


def test_function_judges_at_the_settle_time_not_at_capture():
    races, _ = records.read(CASES / "function_thresholds.txt")
    early = [race for race in races if race.index in (0, 1, 2)]
    late = [race for race in races if race.index in (0, 1, 3)]
    assert measure.function_errors(early)["errors"] == 1
    assert measure.function_errors(late)["errors"] == 0


def test_function_near_tie_bound():
    races, _ = records.read(CASES / "function_thresholds.txt")
    ties = [race for race in races if race.index in (0, 1, 12, 14)]
    assert measure.function_errors(ties)["errors"] == 0
    assert measure.function_errors(ties)["near_ties"] == 2
    assert measure.function_errors(ties, clear_ps=10.0)["errors"] == 2
    boundary = [race for race in races if race.index in (0, 1, 15)]
    assert measure.function_errors(boundary)["errors"] == 1


def test_function_errors_need_races():
    with pytest.raises(ValueError):
        measure.function_errors([])


def test_function_needs_both_orders():
    races, _ = records.read(CASES / "function_one_order.txt")
    result = measure.function_errors(races)
    assert result["missing_orders"] == 1
    assert result["errors"] == 1


def test_incomplete_races_are_errors():
    races, _ = records.read(CASES / "function_incomplete.txt")
    assert measure.function_errors(races) == {"errors": 2, "near_ties": 1, "clear_top": 7,
                                              "clear_bottom": 6, "missing_orders": 0}


@pytest.mark.parametrize("missing", [0, 1])
def test_either_missing_edge_is_an_error(missing):
    races, _ = records.read(CASES / "function_incomplete.txt")
    subset = [race for race in races if race.index in (missing, 2, 3)]
    assert not subset[0].complete
    assert measure.function_errors(subset)["errors"] == 1


def test_post_prints_function_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "races.txt").write_text((CASES / "function_thresholds.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["function"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "errors = 7",
        "near_ties = 2",
        "clear_top = 5",
        "clear_bottom = 4",
        "missing_orders = 0",
        "mean_abs_delta_ps = 28.375",
        "chosen_top_lead_ps = 45",
        "chosen_bottom_lead_ps = -35",
    ]


def test_post_counts_incomplete_races(tmp_path, monkeypatch, capsys):
    (tmp_path / "races.txt").write_text((CASES / "function_incomplete.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["function"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["errors = 2", "near_ties = 1"]
    assert "mean_abs_delta_ps = 42.8571" in lines


def test_post_function_needs_sixteen_races(tmp_path, monkeypatch, capsys):
    (tmp_path / "races.txt").write_text((CASES / "function_one_order.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["function"]) == 1
    assert "needs 16 races, found 4" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Reliability and uniqueness from records
# ----------------------------------------------------------------------

def test_flips_compare_the_right_pairs():
    races, _ = records.read(CASES / "reliability_pairs.txt")
    figures = post.reliability(races, {}, 1.62, 0.0, responses=8)
    assert figures["flip_percent"] == 12.5
    assert figures["added_flip_percent"] == 25.0
    assert figures["delta_shift_ps"] == pytest.approx(0.5)
    assert figures["tol_delta_ps"] == pytest.approx(0.007)
    assert figures["mean_abs_delta_ps"] == pytest.approx(16.9875)
    assert figures["responses"] == 8


def test_added_flips_count_both_directions():
    races, _ = records.read(CASES / "reliability_both_ways.txt")
    figures = post.reliability(races, {}, 1.62, 0.0, responses=8)
    assert figures["flip_percent"] == 25.0
    assert figures["added_flip_percent"] == 25.0
    assert figures["delta_shift_ps"] == pytest.approx(0.8)
    assert figures["tol_delta_ps"] == pytest.approx(0.012)
    assert figures["mean_abs_delta_ps"] == pytest.approx(16.3875)


def test_reference_corner_uses_quiet_as_nominal():
    races, _ = records.read(CASES / "reliability_reference.txt")
    figures = post.reliability(races, {}, 1.8, 27.0, responses=2)
    assert figures["flip_percent"] == 0.0
    assert figures["added_flip_percent"] == 50.0
    assert figures["tol_delta_ps"] == pytest.approx(0.001)


def test_nominal_missing_away_from_reference():
    races, _ = records.read(CASES / "reliability_reference.txt")
    with pytest.raises(records.RecordError):
        post.reliability(races, {}, 1.62, 0.0, responses=8)


# The full case holds 32 races a condition. Capture and settle levels
# differ in nominal race 2, aggressed race 8 and quiet race 17, where the
# settle levels would give flips of 12.5 and 15.625 %.
FULL_RELIABILITY = {
    "vdda_swing_mv": 50.0,
    "flip_percent": 6.25,
    "added_flip_percent": 9.375,
    "expected_flip_percent": 100 * 0.0937500 / 17.1168434 / math.sqrt(2 * math.pi),
    "mean_abs_shift_ps": 0.09375,
    "raced_sigma_ps": 17.1168434,
    "threshold_ps": 0.0,
    "delta_shift_ps": 0.9,
    "tol_delta_ps": 0.009,
    "mean_abs_delta_ps": 14.2953125,
    "vreg_launch_mv": 0.8,
    "responses": 32,
}


def test_reliability_of_full_length_records():
    races, _ = records.read(CASES / "reliability_full.txt")
    figures = post.reliability(races, {}, 1.62, 0.0, aggressor=0.05)
    assert figures == pytest.approx(FULL_RELIABILITY)


def test_reliability_reads_the_bits_at_capture():
    races, _ = records.read(CASES / "reliability_full.txt")
    differing = {(race.condition, race.index) for race in races
                 if measure.response_bit(race.resp, race.resp_b, race.vdda)
                 != measure.response_bit(race.settle, race.settle_b, race.vdda)}
    assert differing == {("nominal", 2), ("aggressed", 8), ("quiet", 17)}
    figures = post.reliability(races, {}, 1.62, 0.0, aggressor=0.05)
    assert figures["flip_percent"] == 6.25
    assert figures["added_flip_percent"] == 9.375


def test_post_prints_full_reliability_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "races.txt").write_text((CASES / "reliability_full.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_TEMP", "0")
    assert post.main(["reliability"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "vdda_swing_mv = 50",
        "flip_percent = 6.25",
        "added_flip_percent = 9.375",
        "expected_flip_percent = 0.218503",
        "mean_abs_shift_ps = 0.09375",
        "raced_sigma_ps = 17.1168",
        "threshold_ps = 0",
        "delta_shift_ps = 0.9",
        "tol_delta_ps = 0.009",
        "mean_abs_delta_ps = 14.2953",
        "vreg_launch_mv = 0.8",
        "responses = 32",
    ]


def test_largest_change_in_either_order():
    def race(index, delta_fs):
        return records.Race("quiet", 0, index, 1.0, 1.0 + delta_fs * 1e-6, delta_fs,
                            0.7, 1.8, 1.8, 0.0, 1.8, 0.0)
    first = {(0, 0): race(0, 1000), (0, 1): race(1, 2000)}
    early = {(0, 0): race(0, 1300), (0, 1): race(1, 2100)}
    late = {(0, 0): race(0, 1100), (0, 1): race(1, 2300)}
    assert post.largest_change(first, early) == pytest.approx(0.3)
    assert post.largest_change(first, late) == pytest.approx(0.3)


def test_vreg_departure_against_the_first_launch():
    def race(index, vth):
        return records.Race("quiet", 0, index, 1.0, 1.0, 0.0, vth, 1.8, 1.8, 0.0, 1.8, 0.0)
    selection = {(0, 2): race(2, 0.7004), (0, 0): race(0, 0.7000), (0, 1): race(1, 0.6995)}
    assert post.launch_departure_mv(selection) == pytest.approx(1.0)
    above = {(0, 0): race(0, 0.7000), (0, 1): race(1, 0.6998), (0, 2): race(2, 0.7006)}
    assert post.launch_departure_mv(above) == pytest.approx(1.2)
    races, _ = records.read(CASES / "reliability_pairs.txt")
    assert post.reliability(races, {}, 1.62, 0.0, responses=8)["vreg_launch_mv"] == 0.0


def test_hd_from_records():
    races, _ = records.read(CASES / "hd_three.txt")
    figures = post.hd(races, {}, dies=3, challenges=4)
    assert figures["hd_percent"] == pytest.approx(200.0 / 3)
    assert figures["uniformity_percent"] == pytest.approx(500.0 / 12)
    assert figures["invalid"] == 0


def test_hd_of_six_dies():
    races, _ = records.read(CASES / "hd_six.txt")
    figures = post.hd(races, {})
    assert figures["hd_percent"] == pytest.approx(35.0 / 15 * 12.5)
    assert figures["uniformity_percent"] == pytest.approx(43.75)
    assert figures["mean_abs_delta_ps"] == pytest.approx(17.5)
    assert figures["invalid"] == 0


@pytest.mark.parametrize("name, invalid", [("hd_half_invalid.txt", 48), ("hd_one_invalid.txt", 1),
                                           ("hd_one_incomplete.txt", 1)])
def test_hd_fails_on_any_invalid_response(name, invalid):
    races, _ = records.read(CASES / name)
    figures = post.hd(races, {})
    assert figures["hd_percent"] == post.INVALID_HD_PERCENT
    assert figures["invalid"] == invalid


def test_hd_failing_value_stays_outside_the_row():
    assert post.INVALID_HD_PERCENT < 0
    assert (post.INVALID_HD_PERCENT + 100.0) / 2 < 42


@pytest.mark.parametrize("name", ["hd_missing_race.txt", "hd_extra_race.txt", "hd_extra_die.txt",
                                  "hd_three.txt", "reliability_reference.txt"])
def test_hd_needs_sixteen_races_from_six_dies(name):
    races, chosen = records.read(CASES / name)
    with pytest.raises(records.RecordError):
        post.hd(races, chosen)


# ----------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", ["garbled_field.txt", "garbled_count.txt", "garbled_delta.txt",
                                  "garbled_delta_over.txt", "garbled_delta_under.txt",
                                  "hd_truncated.txt", "empty.txt", "no_such_file.txt"])
def test_bad_records_fail(name):
    with pytest.raises(records.RecordError):
        records.read(CASES / name)


@pytest.mark.parametrize("name", ["garbled_twice.txt", "garbled_challenge_twice.txt"])
def test_record_written_twice_fails(name):
    with pytest.raises(records.RecordError, match="written twice"):
        records.read(CASES / name)


@pytest.mark.parametrize("name", ["garbled_vdda_zero.txt", "garbled_vdda_negative.txt",
                                  "garbled_vth_zero.txt", "garbled_vth_negative.txt"])
def test_supply_or_threshold_not_positive_fails(name):
    with pytest.raises(records.RecordError, match="not positive"):
        records.read(CASES / name)


def test_same_index_in_other_conditions_and_dies_is_read():
    races, _ = records.read(CASES / "reliability_pairs.txt")
    assert len([race for race in races if race.index == 0]) == 4
    races, _ = records.read(CASES / "hd_six.txt")
    assert len([race for race in races if race.index == 0]) == 6


def test_delta_within_the_check_is_read():
    races, _ = records.read(CASES / "delta_within.txt")
    assert [race.delta_ps for race in races] == [pytest.approx(30.02), pytest.approx(-29.98)]


def test_post_fails_without_records(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["hd"]) == 1
    assert "no such record file" in capsys.readouterr().err


def test_post_prints_hd_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "races.txt").write_text((CASES / "hd_six.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["hd"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["hd_percent = 29.1667", "invalid = 0"]


def test_post_prints_a_failing_hd_beside_the_invalid_count(tmp_path, monkeypatch, capsys):
    (tmp_path / "races.txt").write_text((CASES / "hd_half_invalid.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["hd"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["hd_percent = -100", "invalid = 48"]


@pytest.mark.parametrize("name", ["hd_missing_race.txt", "hd_extra_race.txt", "hd_truncated.txt",
                                  "hd_three.txt"])
def test_post_hd_exits_non_zero_on_a_missing_or_extra_race(tmp_path, monkeypatch, capsys, name):
    (tmp_path / "races.txt").write_text((CASES / name).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["hd"]) == 1
    assert capsys.readouterr().out == ""


def aggressor_races(aggressed_levels, quiet_levels):
    def race(condition, index, vdda):
        return records.Race(condition, 0, index, 1.0, 1.001, 1000, 0.7, vdda,
                            vdda, 0.0, vdda, 0.0)
    races = []
    for condition, levels in (("quiet", quiet_levels), ("aggressed", aggressed_levels),
                              ("half", aggressed_levels[:2])):
        races += [race(condition, index, level) for index, level in enumerate(levels)]
    return races


def test_aggressor_swing_seen_at_vdda():
    races = aggressor_races([1.775, 1.8, 1.825, 1.79], [1.8, 1.8, 1.8001, 1.8])
    figures = post.reliability(races, {}, 1.8, 27.0, aggressor=0.05, responses=4)
    assert figures["vdda_swing_mv"] == pytest.approx(50.0)
    assert figures["added_flip_percent"] == 0.0


def test_flat_aggressed_vdda_fails():
    races = aggressor_races([1.8, 1.8, 1.8001, 1.8], [1.8, 1.8, 1.8, 1.8])
    with pytest.raises(records.RecordError, match="aggressed"):
        post.reliability(races, {}, 1.8, 27.0, aggressor=0.05, responses=4)
    assert post.reliability(races, {}, 1.8, 27.0, aggressor=0.0, responses=4)["vdda_swing_mv"] == pytest.approx(0.1)


def test_half_swing_fails():
    races = aggressor_races([1.7875, 1.8, 1.8125, 1.8], [1.8, 1.8, 1.8, 1.8])
    with pytest.raises(records.RecordError, match="aggressed"):
        post.reliability(races, {}, 1.8, 27.0, aggressor=0.05, responses=4)


def test_moving_quiet_vdda_fails():
    races = aggressor_races([1.775, 1.8, 1.825, 1.79], [1.79, 1.8, 1.81, 1.8])
    with pytest.raises(records.RecordError, match="quiet"):
        post.reliability(races, {}, 1.8, 27.0, aggressor=0.05, responses=4)


def test_aggressor_level_from_the_header(tmp_path):
    path = tmp_path / "races.txt"
    path.write_text("# reliability races\n"
                    "# race window 4.04373E-09 s, pacer 9.34962 GHz, aggressor 0.05 V\n")
    assert post.aggressor_level(path) == pytest.approx(0.05)
    with pytest.raises(records.RecordError):
        post.aggressor_level(CASES / "reliability_pairs.txt")


def test_reliability_post_fails_without_aggressor_level(tmp_path, monkeypatch, capsys):
    (tmp_path / "races.txt").write_text((CASES / "reliability_pairs.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_TEMP", "0")
    assert post.main(["reliability"]) == 1
    assert "no race window line" in capsys.readouterr().err
