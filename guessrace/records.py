# ----------------------------------------------------------------------
# records.py  Reader for the race records that decks write
# ----------------------------------------------------------------------
"""Race records, one line a response, as the benches echo them.

    race CONDITION INSTANCE INDEX T_TOP T_BOTTOM DELTA VTH VDDA RESP RESP_B SETTLE SETTLE_B

T_TOP and T_BOTTOM are the arbiter input crossings in ns after the
launch edge, and a crossing that the deck did not find is written as -1.
DELTA is T_BOTTOM - T_TOP in fs, written apart because ngspice echoes
six digits only.  RESP and RESP_B are the pin voltages
at capture (LAUNCH falling), SETTLE and SETTLE_B the same pins 3 ns after
the later arbiter input.  Lines starting with '#' are comments, and a
line 'challenge CONDITION INDEX VALUE' records a challenge that the deck
chose itself, with bit k of VALUE driving stage k.
"""

import dataclasses
import math
import pathlib

FIELDS = 13
DELTA_CHECK_PS = 0.05


class RecordError(ValueError):
    """The records are missing, empty or garbled."""


@dataclasses.dataclass(frozen=True)
class Race:
    condition: str
    instance: int
    index: int
    t_top: float
    t_bottom: float
    delta: float
    vth: float
    vdda: float
    resp: float
    resp_b: float
    settle: float
    settle_b: float

    @property
    def complete(self):
        """Both arbiter inputs crossed their threshold."""
        return self.t_top >= 0 and self.t_bottom >= 0

    @property
    def delta_ps(self):
        """Lead of the top path at the arbiter inputs, positive when top is first."""
        if not self.complete:
            return math.nan
        return self.delta / 1000.0


def number(text, line_number):
    """A finite number read from a record line."""
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"line {line_number}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"line {line_number}: '{text}' is not finite")
    return value


def _integer(text, line_number):
    value = number(text, line_number)
    if value != int(value) or value < 0:
        raise RecordError(f"line {line_number}: '{text}' is not a count")
    return int(value)


def read(path):
    """Races and chosen challenges of one run, in file order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record file")
    races, chosen = [], {}
    seen = set()
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "challenge":
            if len(words) != 4:
                raise RecordError(f"line {line_number}: bad challenge line '{line}'")
            value = _integer(words[3], line_number)
            if value > 0xFFFF:
                raise RecordError(f"line {line_number}: challenge {value} has more than 16 bits")
            key = (words[1], _integer(words[2], line_number))
            if key in chosen:
                raise RecordError(f"line {line_number}: challenge {key} written twice")
            chosen[key] = value
            continue
        if words[0] != "race" or len(words) != FIELDS:
            raise RecordError(f"line {line_number}: expected {FIELDS} fields of a race, got '{line}'")
        numbers = [number(text, line_number) for text in words[4:]]
        race = Race(words[1], _integer(words[2], line_number), _integer(words[3], line_number), *numbers)
        key = (race.condition, race.instance, race.index)
        if key in seen:
            raise RecordError(f"line {line_number}: race {key} written twice")
        seen.add(key)
        if race.vdda <= 0 or race.vth <= 0:
            raise RecordError(f"line {line_number}: supply or threshold not positive")
        if race.complete and abs(race.delta / 1000.0 - (race.t_bottom - race.t_top) * 1e3) > DELTA_CHECK_PS:
            raise RecordError(f"line {line_number}: delta disagrees with the crossing times")
        races.append(race)
    if not races:
        raise RecordError(f"{path}: no race records")
    return races, chosen


def select(races, condition):
    """Races of one condition, keyed by (instance, index)."""
    return {(race.instance, race.index): race for race in races if race.condition == condition}
