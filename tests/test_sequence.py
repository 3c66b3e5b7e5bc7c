# ----------------------------------------------------------------------
# test_sequence.py  Known answers for the logic-in-circuit figures
# ----------------------------------------------------------------------
import dataclasses
import pathlib
import re

import pytest

from guessrace import sequence
from guessrace.records import RecordError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
RTL = pathlib.Path(__file__).resolve().parent.parent / "rtl"

# The short case has two edges in reset, a hold of three clocks and three
# responses (1, 0, 1) with challenges 0xACE1, 0x59C3 and 0xB387. It is
# judged without the synchroniser clocks, which it leaves out.
SHORT = dict(hold=3, responses=3, sync=0)


def short_edges():
    return sequence.read(CASES / "sequence_short.txt")


def changed(edges, index, **fields):
    edges = list(edges)
    edges[index - 1] = dataclasses.replace(edges[index - 1], **fields)
    return edges


# ----------------------------------------------------------------------
# Read-back words
# ----------------------------------------------------------------------

def test_register_digits_in_bit_order():
    assert sequence.register_bits(2, 0) == "1" + "0" * 15
    assert sequence.register_bits(6, 0) == "01" + "0" * 14
    assert sequence.register_bits(0, 2 * 3 ** 7) == "0" * 15 + "1"


def test_register_unknown_digit_and_fraction():
    assert sequence.register_bits(1, 0) == "x" + "0" * 15
    assert sequence.register_bits(2.5, 2) == "x" * 8 + "1" + "0" * 7


def test_register_word_values():
    assert sequence.word_value("1" + "0" * 14 + "1") == 0x8001
    assert sequence.word_value("01" + "0" * 14) == 2
    assert sequence.word_value("x" + "0" * 15) == -1


def test_challenge_halves():
    assert sequence.challenge_value(0xE1, 0xAC) == 0xACE1
    assert sequence.challenge_value(0xE1, 172.5) is None


# ----------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------

def test_short_sequence_passes():
    figures = sequence.judge(short_edges(), **SHORT)
    assert figures["errors"] == 0
    assert figures["captures"] == 3
    assert figures["launches"] == 3
    assert figures["hold_clocks"] == 3
    assert figures["response_word"] == 0b101
    assert figures["ones"] == 2


def test_full_hold_sees_every_launch_as_early():
    figures = sequence.judge(short_edges())
    assert figures["hold_launches"] == 3
    assert figures["captures"] == 3
    assert figures["errors"] == 3 + 13


def test_swapped_response_is_a_bad_capture():
    edges = changed(short_edges(), 9, resp=1.77, resp_b=0.0)
    figures = sequence.judge(edges, **SHORT)
    assert figures["bad_captures"] == 1
    assert figures["errors"] == 1


def test_undecided_response_is_a_bad_capture():
    edges = changed(short_edges(), 7, resp=0.0)
    assert sequence.judge(edges, **SHORT)["bad_captures"] == 1


def test_launch_within_the_hold():
    edges = changed(short_edges(), 4, launch=1.8)
    figures = sequence.judge(edges, **SHORT)
    assert figures["hold_launches"] == 1
    assert figures["hold_clocks"] == 1
    assert figures["launches"] == 4
    assert figures["captures"] == 4
    # the early capture found no response, and the next launch reused its challenge
    assert figures["bad_captures"] == 1
    assert figures["repeated_challenges"] == 1
    assert figures["errors"] == 1 + 1 + 1 + 1


def test_missing_launch_edge():
    edges = changed(short_edges(), 10, launch=0.0)
    figures = sequence.judge(edges, **SHORT)
    assert figures["captures"] == 2
    assert figures["spurious_shifts"] == 1
    assert figures["errors"] == 1 + 1


def test_launch_held_for_two_clocks():
    edges = changed(short_edges(), 7, launch=1.8, word="0" * 16)
    edges = changed(edges, 8, launch=0.0, resp=1.8, resp_b=0.0)
    figures = sequence.judge(edges, **SHORT)
    assert figures["long_launches"] == 1
    assert figures["captures"] == 2
    # the first response is taken, and the register then shifts a clock late
    assert figures["spurious_shifts"] == 1
    assert figures["errors"] == 1 + 1 + 1


def test_capture_on_the_launch_edge():
    edges = changed(short_edges(), 6, word="1" + "0" * 15)
    figures = sequence.judge(edges, **SHORT)
    assert figures["spurious_shifts"] == 1
    assert figures["bad_captures"] == 1
    assert figures["errors"] == 2


def test_unknown_register_bit():
    edges = changed(short_edges(), 8, word="x" + "0" * 15)
    figures = sequence.judge(edges, **SHORT)
    assert figures["unknown_reads"] == 1
    assert figures["captures"] == 3
    assert figures["errors"] == 1


def test_launch_within_the_reset():
    edges = changed(short_edges(), 2, launch=1.8)
    figures = sequence.judge(edges, **SHORT)
    assert figures["reset_launches"] == 1
    # its fall at the first clock is a fourth capture, with no response to take
    assert figures["captures"] == 4
    assert figures["bad_captures"] == 1
    assert figures["errors"] == 1 + 1 + 1


def test_repeated_challenge():
    edges = changed(short_edges(), 10, challenge=0xACE1)
    figures = sequence.judge(edges, **SHORT)
    assert figures["repeated_challenges"] == 1
    assert figures["errors"] == 1


# ----------------------------------------------------------------------
# Hold after reset
# ----------------------------------------------------------------------

# Whole runs of 236 edges as the bench writes them, with the logic's hold
# after its synchroniser one clock short, exact and one clock long. The
# short hold launches a seventeenth race at the last edge, which is never
# captured, so only the hold bound can see it. The long hold loses the
# last capture when the clock stops.
@pytest.mark.parametrize("hold, errors, hold_launches, launches, captures", [
    (199, 1, 1, 17, 16),
    (200, 0, 0, 16, 16),
    (201, 1, 0, 16, 15),
])
def test_hold_counted_after_the_synchroniser(hold, errors, hold_launches, launches, captures):
    figures = sequence.judge(sequence.read(CASES / f"sequence_hold_{hold}.txt"))
    assert figures["hold_clocks"] == hold
    assert figures["errors"] == errors
    assert figures["hold_launches"] == hold_launches
    assert figures["launches"] == launches
    assert figures["captures"] == captures


def test_whole_run_response_word():
    figures = sequence.judge(sequence.read(CASES / "sequence_hold_200.txt"))
    assert figures["response_word"] == 0xB2E5
    assert figures["ones"] == 9
    assert figures["repeated_challenges"] == 0


def test_hold_and_synchroniser_match_the_rtl():
    logic = (RTL / "gr_seq.sv").read_text()
    bench = (RTL / "tb" / "gr_seq_tb.sv").read_text()
    hold = re.findall(r"localparam\s+int\s+HOLD_CLOCKS\s*=\s*(\d+);", logic)
    sync = re.findall(r"localparam\s+int\s+SYNC_CLOCKS\s*=\s*(\d+);", bench)
    assert hold == [str(sequence.HOLD_CLOCKS)]
    assert sync == [str(sequence.SYNC_CLOCKS)]
    assert "logic [1:0] reset_sync;" in logic


def test_post_prints_a_whole_run(tmp_path, monkeypatch, capsys):
    (tmp_path / "sequence.txt").write_text((CASES / "sequence_hold_200.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sequence.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "errors = 0"
    assert "hold_clocks = 200" in lines


def test_post_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "sequence.txt").write_text((CASES / "sequence_short.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sequence.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "errors = 16"
    assert "captures = 3" in lines


# ----------------------------------------------------------------------
# Missing and garbled records
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", [
    "sequence_field.txt", "sequence_order.txt", "sequence_text.txt", "sequence_range.txt",
    "empty.txt", "no_such_file.txt",
])
def test_garbled_records_fail(name):
    with pytest.raises(RecordError):
        sequence.read(CASES / name)


def test_reset_never_released():
    with pytest.raises(RecordError):
        sequence.judge(sequence.read(CASES / "sequence_no_release.txt"))


def test_reset_asserted_again():
    edges = sequence.read(CASES / "sequence_reset_again.txt")
    with pytest.raises(RecordError, match="asserted again"):
        sequence.judge(edges, **SHORT)


def test_reset_between_levels_after_its_release():
    edges = changed(short_edges(), 9, reset_n=0.9)
    with pytest.raises(RecordError, match="asserted again"):
        sequence.judge(edges, **SHORT)


def test_post_fails_on_a_second_reset(tmp_path, monkeypatch, capsys):
    (tmp_path / "sequence.txt").write_text((CASES / "sequence_reset_again.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sequence.main([]) == 1
    captured = capsys.readouterr()
    assert "asserted again" in captured.err
    assert captured.out == ""


def test_post_fails_without_records(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sequence.main([]) == 1
    assert "no such record file" in capsys.readouterr().err
