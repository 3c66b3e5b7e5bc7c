# ----------------------------------------------------------------------
# sequence.py  Figures of the logic driving the whole circuit
# ----------------------------------------------------------------------
"""Run as `python3 -m guessrace.sequence` after benches/sequence.sp, with
SIGNOFF_DIR naming the run folder.  The deck writes one line a rising
clock edge:

    edge INDEX TIME_NS RST_N LAUNCH RESP RESP_B VDDA WORD_LOW WORD_HIGH CHAL_LOW CHAL_HIGH

RST_N, RESP, RESP_B and VDDA are read at the edge, LAUNCH (at the gr_top
pin), the register and the challenge pins half a period after it.
WORD_LOW and WORD_HIGH hold register bits 0 to 7 and 8 to 15 as base-3
digits (0, 1 for unknown, 2 for one), CHAL_LOW and CHAL_HIGH the
challenge pins c0 to c7 and c8 to c15 as binary numbers.
"""

import dataclasses
import os
import pathlib
import sys

from . import measure
from .records import RecordError, number

RECORD_FILE = "sequence.txt"
FIELDS = 12
SYNC_CLOCKS = 2
HOLD_CLOCKS = 200
RESPONSES = 16
HALF_BITS = 8
INTEGER_TOLERANCE = 0.05

DIGIT_BIT = {0: "0", 1: "x", 2: "1"}


@dataclasses.dataclass(frozen=True)
class Edge:
    index: int
    time_ns: float
    reset_n: float
    launch: float
    resp: float
    resp_b: float
    vdda: float
    word: str
    challenge: int | None

    def level(self, value):
        if value >= measure.VALID_HIGH * self.vdda:
            return "1"
        if value <= measure.VALID_LOW * self.vdda:
            return "0"
        return "x"

    @property
    def launch_level(self):
        return self.level(self.launch)

    @property
    def known(self):
        return self.launch_level != "x" and "x" not in self.word


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def _whole(value, limit, line_number):
    """Nearest integer of a read-back word, None when it sits between two."""
    nearest = round(value)
    if nearest < 0 or nearest >= limit:
        raise RecordError(f"line {line_number}: word {value} outside 0 to {limit - 1}")
    if abs(value - nearest) > INTEGER_TOLERANCE:
        return None
    return nearest


def register_bits(low, high, line_number=0):
    """Register bits 0 to 15 as a string, bit 0 first, from the two base-3 words."""
    bits = ""
    for value in (low, high):
        word = _whole(value, 3 ** HALF_BITS, line_number)
        if word is None:
            bits += "x" * HALF_BITS
            continue
        for _ in range(HALF_BITS):
            bits += DIGIT_BIT[word % 3]
            word //= 3
    return bits


def challenge_value(low, high, line_number=0):
    low = _whole(low, 2 ** HALF_BITS, line_number)
    high = _whole(high, 2 ** HALF_BITS, line_number)
    if low is None or high is None:
        return None
    return low | high << HALF_BITS


def read(path):
    """Clock edges of one run, in order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record file")
    edges = []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] != "edge" or len(words) != FIELDS:
            raise RecordError(f"line {line_number}: expected {FIELDS} fields of an edge, got '{line}'")
        numbers = [number(text, line_number) for text in words[1:]]
        index = numbers[0]
        if index != len(edges) + 1:
            raise RecordError(f"line {line_number}: edge {words[1]} out of order, expected {len(edges) + 1}")
        if edges and numbers[1] <= edges[-1].time_ns:
            raise RecordError(f"line {line_number}: edge time does not increase")
        if numbers[6] <= 0:
            raise RecordError(f"line {line_number}: supply not positive")
        edges.append(Edge(
            index=int(index), time_ns=numbers[1], reset_n=numbers[2], launch=numbers[3],
            resp=numbers[4], resp_b=numbers[5], vdda=numbers[6],
            word=register_bits(numbers[7], numbers[8], line_number),
            challenge=challenge_value(numbers[9], numbers[10], line_number)))
    if not edges:
        raise RecordError(f"{path}: no edge records")
    return edges


# ----------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------

def word_value(bits):
    """Integer of a register string, bit 0 first; -1 while any bit is unknown."""
    if "x" in bits:
        return -1
    return sum(1 << position for position, bit in enumerate(bits) if bit == "1")


def judge(edges, hold=HOLD_CLOCKS, responses=RESPONSES, sync=SYNC_CLOCKS):
    """Errors and figures of one run.

    Edges are counted from the first one that reads the reset released.
    The logic's hold starts only after its reset synchroniser, `sync`
    edges later, so LAUNCH must stay low through the reset and the first
    `sync + hold` edges, and may then be high for one clock at a time.  A
    capture is an edge at which LAUNCH falls: the register must then
    shift, taking in the response read at that edge, and at every other
    edge it must hold.  An unknown LAUNCH, register bit, challenge or
    response is an error, a capture count other than `responses` gives
    the difference, and a challenge repeated among the launches is an
    error.  hold_clocks counts the edges from the synchroniser's release
    to the first launch.
    """
    levels = [edge.level(edge.reset_n) for edge in edges]
    if "1" not in levels:
        raise RecordError("the reset is never released")
    release = levels.index("1")
    if release == 0:
        raise RecordError("no clock edge within the reset")
    if any(level != "1" for level in levels[release:]):
        raise RecordError("the reset is asserted again after its release")

    counts = dict.fromkeys(
        ["reset_launches", "hold_launches", "long_launches", "unknown_reads",
         "bad_captures", "spurious_shifts"], 0)
    for edge in edges[:release]:
        if not edge.known:
            counts["unknown_reads"] += 1
        elif edge.launch_level != "0":
            counts["reset_launches"] += 1

    previous = edges[release - 1]
    captures = launches = 0
    first_rise = None
    bits, challenges = [], []
    for clock, edge in enumerate(edges[release:], 1):
        before, after = previous.launch_level, edge.launch_level
        if not edge.known:
            counts["unknown_reads"] += 1
        if after == "x" or before == "x" or "x" in edge.word:
            previous = edge
            continue
        held = "x" not in previous.word
        if clock <= sync + hold and after == "1":
            counts["hold_launches"] += 1
        if before == "0" and after == "1":
            launches += 1
            first_rise = first_rise or clock
            if edge.challenge is None:
                counts["unknown_reads"] += 1
            else:
                challenges.append(edge.challenge)
        if before == "1" and after == "1":
            counts["long_launches"] += 1
        if before == "1" and after == "0":
            captures += 1
            bit = measure.response_bit(edge.resp, edge.resp_b, edge.vdda)
            bits.append(bit)
            if bit == "x" or held and edge.word != bit + previous.word[:-1]:
                counts["bad_captures"] += 1
        elif held and edge.word != previous.word:
            counts["spurious_shifts"] += 1
        previous = edge

    missing = abs(captures - responses)
    repeated = len(challenges) - len(set(challenges))
    figures = {"errors": sum(counts.values()) + missing + repeated}
    figures.update(counts)
    figures.update({
        "captures": captures,
        "launches": launches,
        "repeated_challenges": repeated,
        "hold_clocks": ((first_rise - 1) if first_rise else len(edges) - release) - sync,
        "response_word": word_value(edges[-1].word),
        "ones": bits.count("1"),
    })
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m guessrace.sequence", file=sys.stderr)
        return 2
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if folder is None:
            raise RecordError("SIGNOFF_DIR is not set")
        figures = judge(read(pathlib.Path(folder) / RECORD_FILE))
    except (RecordError, ValueError) as error:
        print(f"sequence post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
