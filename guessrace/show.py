# ----------------------------------------------------------------------
# show.py  Function bench responses, one line a race
# ----------------------------------------------------------------------
import pathlib
import re
import sys

from . import measure, records, stimulus
from .post import RECORD_FILE

CONDITION = "main"
INSTANCE = 0

LEGEND = f"""\
Responses of the function bench, {len(stimulus.challenges('function'))} challenges a die.
Bit k of CHALLENGE drives stage k. RESP is read 3 ns after the later
arbiter input, and is 1 when the top path won and 0 when the bottom path
won. LEAD is how far the top path's edge led the bottom one at the
arbiter inputs, negative when the bottom path led. A race led by less
than {measure.CLEAR_RACE_PS:g} ps is a near tie and is not judged."""

COLUMNS = "{race:>4}  {challenge:<9}  {resp:<7}  {lead:>10}  {judgement}"

SAMPLE_FOLDER = re.compile(r"(?P<corner>\w+?)_sample_(?P<sample>\d+)$")


def challenge_value(index, chosen):
    """Challenge of a race, as applied, with bit k driving stage k."""
    text = stimulus.challenges("function")[index]
    if set(text) <= set("01"):
        return int(text[::-1], 2)
    value = chosen.get((CONDITION, index))
    if value is None:
        raise records.RecordError(f"no challenge record for race {index}, which the deck chooses")
    return value


def response(race):
    bit = measure.response_bit(race.settle, race.settle_b, race.vdda)
    return "invalid" if bit == "x" else bit


def lead(race):
    if not race.complete:
        return "no edge"
    return f"{race.delta_ps:+.2f} ps"


def judgement(race):
    """Verdict on one race, taken from measure.function_errors."""
    # A lone race always lacks one clear order, so those errors are
    # taken off to leave the race's own.
    result = measure.function_errors([race])
    if result["near_ties"]:
        return "near tie, not judged"
    if result["errors"] == result["missing_orders"]:
        return "correct"
    if not race.complete:
        return "ERROR, an arbiter input edge is missing"
    if response(race) == "invalid":
        return "ERROR, RESP and RESP_B not complementary"
    return "ERROR, against the arrival order"


def races_of(path):
    """The function bench's races of one run, in challenge order."""
    races, chosen = records.read(path)
    selection = records.select(races, CONDITION)
    count = len(stimulus.challenges("function"))
    expected = {(INSTANCE, index) for index in range(count)}
    faults = []
    missing = sorted(index for _, index in expected - set(selection))
    if missing:
        faults.append(f"races {missing} missing")
    extra = sorted(set(selection) - expected)
    if extra:
        faults.append(f"races {extra} (instance, index) not in the function bench")
    others = sorted({race.condition for race in races} - {CONDITION})
    if others:
        faults.append(f"races of condition {', '.join(others)}")
    if faults:
        raise records.RecordError("; ".join(faults))
    return [selection[(INSTANCE, index)] for index in range(count)], chosen


def title(folder, position):
    """Header of a run, naming the die by its mismatch sample where the folder tells it."""
    match = SAMPLE_FOLDER.match(folder.name)
    if match:
        return f"== Die {match['sample']} (mismatch sample {match['sample']} at {match['corner']}) in {folder}"
    return f"== Die {position} in {folder}"


def summary(result):
    text = f"Errors: {result['errors']}"
    notes = []
    if result["near_ties"]:
        notes.append(f"{result['near_ties']} near tie{'s' if result['near_ties'] != 1 else ''} not judged")
    for order, count in (("top", result["clear_top"]), ("bottom", result["clear_bottom"])):
        if count == 0:
            notes.append(f"one because no clear race was won by the {order} path")
    if notes:
        text += f" ({', '.join(notes)})"
    return text


def table(folder, position):
    """Lines that show one run folder."""
    folder = pathlib.Path(folder)
    races, chosen = races_of(folder / RECORD_FILE)
    lines = [title(folder, position), "",
             COLUMNS.format(race="RACE", challenge="CHALLENGE", resp="RESP", lead="LEAD",
                            judgement="JUDGEMENT")]
    for race in races:
        lines.append(COLUMNS.format(race=race.index,
                                    challenge=f"0x{challenge_value(race.index, chosen):04X}",
                                    resp=response(race), lead=lead(race),
                                    judgement=judgement(race)))
    lines += ["", summary(measure.function_errors(races))]
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m guessrace.show FOLDER...", file=sys.stderr)
        return 2
    print(LEGEND)
    failed = 0
    for position, folder in enumerate(argv, 1):
        try:
            lines = table(folder, position)
        except (records.RecordError, ValueError) as error:
            path = pathlib.Path(folder) / RECORD_FILE
            message = str(error)
            if not message.startswith(str(path)):
                message = f"{path}: {message}"
            print(f"show: {message}", file=sys.stderr)
            failed += 1
            continue
        print()
        print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
