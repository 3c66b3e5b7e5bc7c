# ----------------------------------------------------------------------
# test_measure.py  Known answers for the measurement code
# ----------------------------------------------------------------------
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


def test_function_needs_both_orders():
    races, _ = records.read(CASES / "function_one_order.txt")
    result = measure.function_errors(races)
    assert result["missing_orders"] == 1
    assert result["errors"] == 1


# ----------------------------------------------------------------------
# Reliability and uniqueness from records
# ----------------------------------------------------------------------

def test_added_flips_count_both_directions():
    races, _ = records.read(CASES / "reliability_both_ways.txt")
    figures = post.reliability(races, {}, 1.62, 0.0)
    assert figures["flip_percent"] == 25.0
    assert figures["added_flip_percent"] == 25.0
    assert figures["delta_shift_ps"] == pytest.approx(0.8)
    assert figures["tol_delta_ps"] == pytest.approx(0.012)
    assert figures["mean_abs_delta_ps"] == pytest.approx(16.3875)


def test_reference_corner_uses_quiet_as_nominal():
    races, _ = records.read(CASES / "reliability_reference.txt")
    figures = post.reliability(races, {}, 1.8, 27.0)
    assert figures["flip_percent"] == 0.0
    assert figures["added_flip_percent"] == 50.0
    assert figures["tol_delta_ps"] == pytest.approx(0.001)


def test_nominal_missing_away_from_reference():
    races, _ = records.read(CASES / "reliability_reference.txt")
    with pytest.raises(records.RecordError):
        post.reliability(races, {}, 1.62, 0.0)


def test_largest_change_in_either_order():
    def race(index, delta_fs):
        return records.Race("quiet", 0, index, 1.0, 1.0 + delta_fs * 1e-6, delta_fs,
                            0.7, 1.8, 1.8, 0.0, 1.8, 0.0)
    first = {(0, 0): race(0, 1000), (0, 1): race(1, 2000)}
    early = {(0, 0): race(0, 1300), (0, 1): race(1, 2100)}
    late = {(0, 0): race(0, 1100), (0, 1): race(1, 2300)}
    assert post.largest_change(first, early) == pytest.approx(0.3)
    assert post.largest_change(first, late) == pytest.approx(0.3)


def test_hd_from_records():
    races, _ = records.read(CASES / "hd_three.txt")
    figures = post.hd(races, {})
    assert figures["hd_percent"] == pytest.approx(200.0 / 3)
    assert figures["uniformity_percent"] == pytest.approx(500.0 / 12)
    assert figures["invalid"] == 0


# ----------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", ["garbled_field.txt", "garbled_count.txt", "garbled_delta.txt",
                                  "empty.txt", "no_such_file.txt"])
def test_bad_records_fail(name):
    with pytest.raises(records.RecordError):
        records.read(CASES / name)


def test_post_fails_without_records(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["hd"]) == 1
    assert "no such record file" in capsys.readouterr().err


def test_post_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "races.txt").write_text((CASES / "hd_three.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["hd"]) == 0
    assert "hd_percent = 66.6667" in capsys.readouterr().out
