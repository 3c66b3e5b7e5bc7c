# ----------------------------------------------------------------------
# model_bench.py  Block simulations that feed the additive-delay model
# ----------------------------------------------------------------------
"""Run as `python3 -m guessrace.model_bench` from signoff, in the
project's root.  The decks include $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
so the core and the arbiter are the drawn, extracted cells."""

import json
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

from . import bench

ROOT = bench.ROOT
BENCHES = ROOT / "benches"

CORE_DECKS = 8
ARBITER_DECKS = 1
ARBITERS_PER_DECK = 4
DECKS = CORE_DECKS + ARBITER_DECKS + 1
STAGES = 16
LAUNCH_AFTER_S = 0.9e-9
PAIR_WINDOW_S = 0.5e-9
RACES = ("zero", "one", "mixed")

NETLIST_NOTE = "netlist: extracted core and arbiter, schematic regulator and level shifters"
MODEL_NOTE = "figures from the model fed by these block simulations; jitter and noise flips are estimates from .noise"


# ----------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with one scale and names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise bench.BenchError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise bench.BenchError(f"{path}: too short for a waveform")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name).lower() for name in lines[0].split()]
    # With one scale the time vector can be written twice, as the scale
    # and as a saved vector.
    if names[:2] == ["time", "time"]:
        names[1] = "time_saved"
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise bench.BenchError(f"{path}: header '{lines[0][:60]}' is not a wrdata header")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if any(len(row) != len(names) for row in rows):
        raise bench.BenchError(f"{path}: rows do not match the {len(names)} columns of the header")
    try:
        values = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise bench.BenchError(f"{path}: a row is not numeric") from None
    if not np.all(np.isfinite(values)) or np.any(np.diff(values[:, 0]) <= 0):
        raise bench.BenchError(f"{path}: values not finite or time not increasing")
    return {name: values[:, column] for column, name in enumerate(names)}


def crossing(time, wave, after, rising):
    """First crossing of zero after a time, in the given direction, interpolated."""
    start = np.searchsorted(time, after)
    sign = 1.0 if rising else -1.0
    below = sign * wave[start:-1] < 0
    above = sign * wave[start + 1:] >= 0
    hits = np.nonzero(below & above)[0]
    if hits.size == 0:
        return None
    index = start + hits[0]
    t0, t1, w0, w1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t0 + (t1 - t0) * (-w0) / (w1 - w0)


def node_differences(columns, copy="core"):
    """Bottom minus top crossing at VREG/2, in ps, at t0..t16 of a copy.

    Every stage inverts, so t0 and b0 rise and each later pair flips."""
    time = columns["time"]
    vreg = columns.get("vreg")
    if vreg is None:
        raise bench.BenchError(f"copy {copy}: VREG was not written")
    differences = []
    for node in range(STAGES + 1):
        rising = node % 2 == 0
        try:
            top = columns[f"x{copy}.t{node}"]
            bottom = columns[f"x{copy}.b{node}"]
        except KeyError as missing:
            raise bench.BenchError(f"copy {copy}: node {missing} was not written") from None
        edge_top = crossing(time, top - vreg / 2, LAUNCH_AFTER_S, rising)
        edge_bottom = crossing(time, bottom - vreg / 2, LAUNCH_AFTER_S, rising)
        if edge_top is None or edge_bottom is None:
            raise bench.BenchError(f"copy {copy}: no {'rising' if rising else 'falling'} edge at node {node}")
        if abs(edge_bottom - edge_top) > PAIR_WINDOW_S:
            raise bench.BenchError(f"copy {copy}: edges at node {node} are "
                                   f"{(edge_bottom - edge_top) * 1e9:.2f} ns apart")
        differences.append((edge_bottom - edge_top) * 1e12)
    return differences


def copy_record(races, challenge):
    """One copy's entry of the parameter file from its three races."""
    zero, one, mixed = (node_differences(races[name]) for name in RACES)
    return {
        "zero_launch_ps": zero[0], "zero_ps": zero[1:],
        "one_launch_ps": one[0], "one_ps": one[1:],
        "mixed_challenge": challenge, "mixed_launch_ps": mixed[0], "mixed_ps": mixed[-1],
    }


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def compose(name, header, netlist, seed):
    text = (BENCHES / name).read_text()
    text = bench.compose(text, header, seed)
    lines = text.splitlines()
    position = next(index for index, line in enumerate(lines) if line.startswith(".include"))
    lines.insert(position + 1, f".include {netlist}")
    return "\n".join(lines) + "\n"


def core_deck(folder, header, netlist, seed):
    output = bench.run_deck(folder, "model_core", compose("model_core.sp", header, netlist, seed),
                            seed=seed)
    challenge = int(bench.figures_from_log(output, ["mixed_challenge"])["mixed_challenge"])
    races = {name: read_wrdata(folder / f"{name}.txt") for name in RACES}
    return copy_record(races, challenge)


def arbiter_deck(folder, header, netlist, seed):
    output = bench.run_deck(folder, "model_arbiter", compose("model_arbiter.sp", header, netlist, seed),
                            seed=seed)
    names = [f"offset{copy}_ps" for copy in range(1, ARBITERS_PER_DECK + 1)]
    offsets = bench.figures_from_log(output, names)
    return [offsets[name] for name in names]


def noise_deck(folder, header, netlist, seed):
    output = bench.run_deck(folder, "model_noise", compose("model_noise.sp", header, netlist, seed),
                            seed=seed)
    return bench.figures_from_log(output, ["noise_uv", "slew_v_ns", "jitter_fs"])


# ----------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------

def run_model(parameters, deltas, seed):
    """Figures that the model prints for one parameter file."""
    result = subprocess.run([sys.executable, "-m", "model", str(parameters), "--deltas", str(deltas),
                             "--seed", str(seed)],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise bench.BenchError(f"model: {result.stderr.strip() or 'exited with status ' + str(result.returncode)}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise bench.BenchError(f"model: {match.group(1)} = {match.group(2)} is not finite")
            figures[match.group(1)] = value
    if "sigma_ps" not in figures:
        raise bench.BenchError("model: printed no sigma_ps")
    return figures


def model_bench(folder, header, netlist, sample_seed, corner):
    seeds = [bench.deck_seed(sample_seed, deck, DECKS) for deck in range(DECKS)]
    copies, offsets = [], []
    for deck in range(CORE_DECKS):
        copies.append(core_deck(folder / f"core{deck}", header, netlist, seeds[deck]))
    for deck in range(ARBITER_DECKS):
        offsets += arbiter_deck(folder / f"arbiter{deck}", header, netlist, seeds[CORE_DECKS + deck])
    noise = noise_deck(folder / "noise", header, netlist, seeds[-1])

    # Decks of one structure run with the same seed draw the same dies.
    firsts = [copy["zero_ps"][-1] for copy in copies]
    if len(set(round(value, 4) for value in firsts)) != len(firsts):
        raise bench.BenchError(f"two core copies gave the same all-zero difference; seeds {seeds}")

    parameters = {
        "corner": corner,
        "netlist": "extracted core",
        "copies": copies,
        "arbiter_offsets_ps": offsets,
        "stage_jitter_fs": noise["jitter_fs"],
    }
    parameter_file = folder / "model_parameters.json"
    parameter_file.write_text(json.dumps(parameters, indent=1) + "\n")
    figures = {"first_delta_ps": firsts[0]}
    figures.update(run_model(parameter_file, folder / "model_deltas.txt", sample_seed))
    figures["stage_noise_est_uv"] = noise["noise_uv"]
    figures["stage_slew_v_ns"] = noise["slew_v_ns"]
    note = (f"{NETLIST_NOTE}, {len(copies)} core copies and {len(offsets)} arbiters in {DECKS} decks, "
            f"seeds {', '.join(map(str, seeds))}; {MODEL_NOTE}")
    return note, figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m guessrace.model_bench", file=sys.stderr)
        return 2
    try:
        folder, header, sample_seed = bench.run_inputs()
        netlist = pathlib.Path(bench.environment("SIGNOFF_NETLIST")).resolve()
        if not netlist.is_file():
            raise bench.BenchError(f"{netlist}: no such netlist")
        corner = bench.environment("SIGNOFF_CORNER")
        note, figures = model_bench(folder, header, netlist, sample_seed, corner)
    except (bench.BenchError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    bench.report("model", note, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
