# ----------------------------------------------------------------------
# bench.py  Command benches on the committed schematics
# ----------------------------------------------------------------------
"""Run as `python3 -m guessrace.bench hd|path_mismatch` from signoff, in
the project's root.  The decks in benches/ include the committed
schematics, so these figures stay schematic once a cell is drawn.
Prints 'name = value' lines and exits non-zero when a simulation fails
or a record is missing."""

import math
import os
import pathlib
import re
import subprocess
import sys

from . import post, records

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

DIES = post.HD_DIES
DIES_PER_DECK = 3
DECKS = DIES // DIES_PER_DECK
SAME_DIE_FS = 1.0
NGSPICE = ("ngspice", "-b")

MAY_FAIL = {
    "hd": frozenset({"top_rel", "bottom_rel", "lead_s"}),
    "path_mismatch": frozenset(),
}
PATH_FIGURES = ("delta_ps", "launch_ps", "race_ns")
NETLIST_NOTE = "netlist: schematic, cells/*.spice with estimated wire loads"

MEASURE_FAILED = re.compile(r"^\s*(?:Error: measure\s+(\S+)|meas\s+\S+\s+(\S+)\s.*failed!)", re.IGNORECASE)
TROUBLE = re.compile(r"\berror\b|aborted|timestep too small|singular matrix|checkvalid|fatal|"
                     r"unknown subckt|could not find|can't find|cannot open", re.IGNORECASE)
SEED_SET = re.compile(r"random number generator is set to (\d+)")


class BenchError(RuntimeError):
    """A simulation failed or wrote no usable result."""


# ----------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------

def deck_seed(sample_seed, deck, decks=DECKS):
    """Seed of one deck of a sample, unique over samples and decks."""
    if sample_seed < 1 or not 0 <= deck < decks:
        raise BenchError(f"no seed for deck {deck} of {decks} in sample {sample_seed}")
    return (sample_seed - 1) * decks + deck + 1


def compose(text, header, seed=None, root=ROOT, pdk_root=None):
    """Deck text with the corner's header, and a seed of its own, after the title."""
    pdk_root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "")
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip()[0] in "*.":
        raise BenchError("a deck must start with its title line")
    # ngspice keeps the first seed option and ignores later ones with a
    # warning, so the deck's own seed goes ahead of the header's.
    head = [lines[0]]
    if seed is not None:
        head.append(f".option seed={seed} seedinfo")
    head.append(f".include {header}")

    body = []
    for line in lines[1:]:
        if line.lower().startswith((".include", ".lib")):
            if "$PDK_ROOT" in line and not pdk_root:
                raise BenchError("PDK_ROOT is not set")
            line = line.replace("$PDK_ROOT", str(pdk_root)).replace("$ROOT", str(root))
            if "$" in line:
                raise BenchError(f"unresolved path in '{line}'")
        body.append(line)
    return "\n".join(head + body) + "\n"


# ----------------------------------------------------------------------
# Runs and their logs
# ----------------------------------------------------------------------

def check_log(text, may_fail=frozenset()):
    """Problems in an ngspice log; failed measures are allowed only by name."""
    problems = []
    for line in text.splitlines():
        failed = MEASURE_FAILED.match(line)
        if failed:
            name = failed.group(1) or failed.group(2)
            if name not in may_fail:
                problems.append(f"measure {name} failed")
            continue
        if TROUBLE.search(line):
            problems.append(line.strip())
    return problems


def check_seed(text, seed):
    """Problems unless the log shows exactly this seed taken."""
    seeds = {int(value) for value in SEED_SET.findall(text)}
    if seeds != {seed}:
        found = ", ".join(str(value) for value in sorted(seeds)) or "none"
        return [f"expected seed {seed}, the log shows {found}"]
    return []


def run_deck(folder, name, text, may_fail=frozenset(), seed=None):
    """Run one deck in its own folder and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as out:
        result = subprocess.run([*NGSPICE, deck.name], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT, check=False)
    output = log.read_text(errors="replace")
    problems = check_log(output, may_fail)
    if result.returncode != 0:
        problems.insert(0, f"ngspice exited with status {result.returncode}")
    if seed is not None:
        problems += check_seed(output, seed)
    if problems:
        shown = "; ".join(problems[:4])
        more = f" and {len(problems) - 4} more" if len(problems) > 4 else ""
        raise BenchError(f"{deck}: {shown}{more}")
    return output


def figures_from_log(text, names):
    """Named figures that a deck echoed, each exactly once and finite."""
    figures = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"{name} printed {len(values)} times, expected once")
        try:
            value = float(values[0])
        except ValueError:
            raise BenchError(f"{name} = '{values[0]}' is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} = {values[0]} is not finite")
        figures[name] = value
    return figures


# ----------------------------------------------------------------------
# Records of several decks
# ----------------------------------------------------------------------

def renumber(text, offset, dies):
    """Race lines of one deck with its dies moved up by offset."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "race":
            die = int(float(words[2]))
            if not 0 <= die < dies:
                raise BenchError(f"die {die} out of range in '{line}'")
            words[2] = str(die + offset)
            line = " ".join(words)
        lines.append(line)
    return lines


def repeated_dies(races, tolerance_fs=SAME_DIE_FS):
    """Pairs of dies whose races all gave the same delta."""
    by_die = {}
    for race in races:
        by_die.setdefault(race.instance, {})[race.index] = race
    pairs = []
    dies = sorted(by_die)
    for position, first in enumerate(dies):
        for second in dies[position + 1:]:
            shared = [index for index in by_die[first]
                      if index in by_die[second]
                      and by_die[first][index].complete and by_die[second][index].complete]
            if shared and all(abs(by_die[first][index].delta - by_die[second][index].delta) < tolerance_fs
                              for index in shared):
                pairs.append((first, second))
    return pairs


def first_lead(races, die):
    """Lead of the first complete race of a die, in ps, or None."""
    for race in sorted(races, key=lambda race: race.index):
        if race.instance == die and race.complete:
            return race.delta_ps
    return None


# ----------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------

def hd(folder, header, sample_seed):
    template = (BENCHES / "hd.sp").read_text()
    merged = ["# hd races, dies numbered across decks"]
    seeds = []
    for deck in range(DECKS):
        seed = deck_seed(sample_seed, deck)
        seeds.append(seed)
        place = folder / f"deck{deck}"
        run_deck(place, "hd", compose(template, header, seed), MAY_FAIL["hd"], seed)
        records.read(place / post.RECORD_FILE)
        merged += renumber((place / post.RECORD_FILE).read_text(), deck * DIES_PER_DECK, DIES_PER_DECK)
    (folder / post.RECORD_FILE).write_text("\n".join(merged) + "\n")

    races, chosen = records.read(folder / post.RECORD_FILE)
    figures = post.hd(races, chosen)
    repeated = repeated_dies(races)
    if repeated:
        raise BenchError(f"dies {repeated[0][0]} and {repeated[0][1]} drew the same mismatch; "
                         f"decks ran with seeds {seeds}")
    for deck in range(DECKS):
        lead = first_lead(races, deck * DIES_PER_DECK)
        if lead is not None:
            figures[f"deck{deck}_first_lead_ps"] = lead
    note = f"{NETLIST_NOTE}, {DIES} dies in {DECKS} decks, seeds {', '.join(map(str, seeds))}"
    return note, figures


def path_mismatch(folder, header, sample_seed):
    text = compose((BENCHES / "path_mismatch.sp").read_text(), header)
    output = run_deck(folder / "deck", "path_mismatch", text, MAY_FAIL["path_mismatch"])
    return f"{NETLIST_NOTE}, header seed {sample_seed}", figures_from_log(output, PATH_FIGURES)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def run_inputs():
    """Run folder, corner header and sample seed that signoff sets."""
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header = pathlib.Path(environment("SIGNOFF_HEADER")).resolve()
    if not header.is_file():
        raise BenchError(f"{header}: no such header")
    try:
        sample_seed = int(environment("SIGNOFF_SEED"))
    except ValueError:
        raise BenchError("SIGNOFF_SEED is not a whole number") from None
    return folder, header, sample_seed


def report(name, note, figures):
    print(f"{name}: {note}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    benches = {"hd": hd, "path_mismatch": path_mismatch}
    if len(argv) != 1 or argv[0] not in benches:
        print("usage: python3 -m guessrace.bench hd|path_mismatch", file=sys.stderr)
        return 2
    name = argv[0]
    try:
        note, figures = benches[name](*run_inputs())
    except (BenchError, records.RecordError, ValueError, OSError) as error:
        print(f"{name} bench: {error}", file=sys.stderr)
        return 1
    report(name, note, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
