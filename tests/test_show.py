# ----------------------------------------------------------------------
# test_show.py  Response table of the function bench runs
# ----------------------------------------------------------------------
import pathlib

import pytest

from guessrace import measure, records, show

CASES = pathlib.Path(__file__).resolve().parent / "cases"

KNOWN_TABLE = """\
RACE  CHALLENGE  RESP           LEAD  JUDGEMENT
   0  0x0000     1         +30.00 ps  correct
   1  0xFFFF     0         -40.00 ps  correct
   2  0xEC55     1        +150.00 ps  correct
   3  0x6C55     0        -120.00 ps  correct
   4  0x4722     0          +5.00 ps  near tie, not judged
   5  0xC437     0         -12.50 ps  near tie, not judged
   6  0xE39D     invalid   +25.00 ps  ERROR, RESP and RESP_B not complementary
   7  0x8815     0           no edge  ERROR, an arbiter input edge is missing
   8  0xEF52     0         +30.00 ps  ERROR, against the arrival order
   9  0x3E16     1         +20.00 ps  correct
  10  0x5FA1     0         -20.00 ps  correct
  11  0x4140     1        +100.00 ps  correct
  12  0x0B32     0        -100.00 ps  correct
  13  0x60C1     1         +33.75 ps  correct
  14  0x2FEF     0         -30.00 ps  correct
  15  0xD096     1         +30.00 ps  correct

Errors: 3 (2 near ties not judged)"""


def run_folder(tmp_path, case, name="tt_sample_1"):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "races.txt").write_text((CASES / case).read_text())
    return folder


def rows(lines):
    """Table rows keyed by race number."""
    return {int(line.split()[0]): line for line in lines if line[:4].strip().isdigit()}


@pytest.fixture
def known(tmp_path):
    return show.table(run_folder(tmp_path, "show_function.txt"), 1)


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def test_known_table(tmp_path, known):
    assert known[0] == f"== Die 1 (mismatch sample 1 at tt) in {tmp_path / 'tt_sample_1'}"
    assert "\n".join(known[2:]) == KNOWN_TABLE


def test_error_count_matches_the_bench():
    races, _ = records.read(CASES / "show_function.txt")
    assert measure.function_errors(races)["errors"] == 3


def test_lead_of_either_sign(known):
    table = rows(known)
    assert "+30.00 ps  correct" in table[0]
    assert "-40.00 ps  correct" in table[1]


def test_near_tie_is_not_judged(known):
    table = rows(known)
    assert table[4].split()[2] == "0"
    assert table[4].endswith("+5.00 ps  near tie, not judged")
    assert table[5].endswith("-12.50 ps  near tie, not judged")


def test_invalid_response(known):
    table = rows(known)
    assert table[6].split()[2] == "invalid"
    assert "ERROR" in table[6]


def test_chosen_challenges_come_from_the_records(known):
    table = rows(known)
    assert table[2].split()[1] == "0xEC55"
    assert table[3].split()[1] == "0x6C55"


def test_one_sided_sample_names_the_missing_order():
    races, _ = records.read(CASES / "function_one_order.txt")
    assert show.summary(measure.function_errors(races)) == (
        "Errors: 1 (1 near tie not judged, one because no clear race was won by the bottom path)")


def test_other_folder_names_number_the_dies(tmp_path):
    folder = run_folder(tmp_path, "show_function.txt", name="run")
    assert show.table(folder, 3)[0] == f"== Die 3 in {folder}"


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def test_command_prints_every_folder(tmp_path, capsys):
    first = run_folder(tmp_path, "show_function.txt", name="tt_sample_1")
    second = run_folder(tmp_path, "show_function.txt", name="tt_sample_2")
    assert show.main([str(first), str(second)]) == 0
    out = capsys.readouterr().out
    assert out.startswith(show.LEGEND)
    assert out.count(KNOWN_TABLE) == 2
    assert "== Die 2 (mismatch sample 2 at tt)" in out


def test_missing_file_fails(tmp_path, capsys):
    assert show.main([str(tmp_path)]) == 1
    assert "no such record file" in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [
    ("garbled_field.txt", "'high' is not a number"),
    ("show_missing_race.txt", "races [15] missing"),
    ("show_no_challenge.txt", "no challenge record for race 3"),
    ("hd_three.txt", "condition quiet"),
])
def test_bad_records_fail(tmp_path, capsys, case, message):
    good = run_folder(tmp_path, "show_function.txt", name="tt_sample_1")
    bad = run_folder(tmp_path, case, name="tt_sample_2")
    assert show.main([str(good), str(bad)]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert str(bad / "races.txt") in captured.err
    assert "Die 2" not in captured.out


def test_no_folder_is_a_usage_error(capsys):
    assert show.main([]) == 2
    assert "usage" in capsys.readouterr().err
