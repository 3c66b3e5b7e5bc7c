# ----------------------------------------------------------------------
# test_model_bench.py  Crossings and records of the model bench
# ----------------------------------------------------------------------
import json
import pathlib

import numpy as np
import pytest

from guessrace import bench, model_bench

CASES = pathlib.Path(__file__).parent / "cases"
EIGHT = json.loads((CASES / "model_eight_copies.json").read_text())
VREG = 1.4
EDGE_S = 40e-12


# ----------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------

def ramp(time, at, rising):
    """Linear edge of EDGE_S centred on a time, 0 to VREG or back."""
    share = np.clip((time - at) / EDGE_S + 0.5, 0.0, 1.0)
    return VREG * (share if rising else 1.0 - share)


def race_columns(top_times, bottom_times):
    """Columns as wrdata writes them, one pair of edges a node."""
    time = np.arange(0.0, 7e-9, 1e-12)
    columns = {"time": time, "vreg": np.full_like(time, VREG)}
    for node, (top, bottom) in enumerate(zip(top_times, bottom_times)):
        rising = node % 2 == 0
        columns[f"xcore.t{node}"] = ramp(time, top, rising)
        columns[f"xcore.b{node}"] = ramp(time, bottom, rising)
    return columns


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    header = " ".join(["time", "time"] + [f"v({name})" if name != "time" else name for name in names[1:]])
    lines = [header] + [" ".join(f"{value:.9e}" for value in [row[0]] + list(row)) for row in rows]
    path.write_text("\n".join(lines) + "\n")


TOP = [1.2e-9 + node * 160e-12 for node in range(17)]
LEAD_PS = [3.0 * node - 10.0 for node in range(17)]


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------

def test_crossing_rising_and_falling():
    time = np.linspace(0.0, 1e-9, 101)
    wave = (time - 0.3e-9) * 1e9
    assert model_bench.crossing(time, wave, 0.0, True) == pytest.approx(0.3e-9, abs=1e-15)
    assert model_bench.crossing(time, wave, 0.0, False) is None
    assert model_bench.crossing(time, -wave, 0.0, False) == pytest.approx(0.3e-9, abs=1e-15)


def test_crossing_ignores_edges_before_the_start():
    time = np.linspace(0.0, 2e-9, 201)
    wave = np.sin(2 * np.pi * time / 1e-9)
    assert model_bench.crossing(time, wave, 0.6e-9, True) == pytest.approx(1e-9, abs=1e-13)


def test_crossing_before_the_start_is_skipped():
    time = np.arange(0.0, 2e-9, 1e-12)
    # a pulse from 0.3 to 0.5 ns, then the edge that counts at 1.2 ns
    wave = (ramp(time, 0.3e-9, True) - ramp(time, 0.5e-9, True) + ramp(time, 1.2e-9, True)) - VREG / 2
    assert model_bench.crossing(time, wave, 0.0, True) == pytest.approx(0.3e-9, abs=1e-15)
    assert model_bench.crossing(time, wave, 0.0, False) == pytest.approx(0.5e-9, abs=1e-15)
    assert model_bench.crossing(time, wave, 0.9e-9, True) == pytest.approx(1.2e-9, abs=1e-15)
    assert model_bench.crossing(time, wave, 0.9e-9, False) is None


def pulse(time, start, stop):
    return ramp(time, start, True) - ramp(time, stop, True)


@pytest.mark.parametrize("node", ["xcore.t0", "xcore.b0", "xcore.t1", "xcore.b1"])
def test_node_differences_skip_a_glitch_before_launch(node):
    bottom = [top + lead * 1e-12 for top, lead in zip(TOP, LEAD_PS)]
    columns = race_columns(TOP, bottom)
    # a rising node pulses up and a falling one dips, both before the launch
    glitch = pulse(columns["time"], 0.3e-9, 0.5e-9)
    if node.endswith("0"):
        columns[node] = columns[node] + glitch
    else:
        columns[node] = columns[node] - glitch
    assert model_bench.node_differences(columns) == pytest.approx(LEAD_PS, abs=0.01)


def test_node_differences_sign_and_size():
    bottom = [top + lead * 1e-12 for top, lead in zip(TOP, LEAD_PS)]
    found = model_bench.node_differences(race_columns(TOP, bottom))
    assert found == pytest.approx(LEAD_PS, abs=0.01)


def test_node_differences_swapped_paths_flip_the_sign():
    bottom = [top + lead * 1e-12 for top, lead in zip(TOP, LEAD_PS)]
    found = model_bench.node_differences(race_columns(bottom, TOP))
    assert found == pytest.approx([-lead for lead in LEAD_PS], abs=0.01)


def test_node_differences_fail_on_a_wrong_polarity():
    bottom = [top + 5e-12 for top in TOP]
    columns = race_columns(TOP, bottom)
    columns["xcore.t3"] = ramp(columns["time"], TOP[3], True)
    with pytest.raises(bench.BenchError, match="node 3"):
        model_bench.node_differences(columns)


def test_node_differences_fail_on_edges_far_apart():
    bottom = [top + 5e-12 for top in TOP]
    bottom[16] = TOP[16] + 0.8e-9
    with pytest.raises(bench.BenchError, match="apart"):
        model_bench.node_differences(race_columns(TOP, bottom))


def test_node_differences_fail_on_a_missing_node():
    columns = race_columns(TOP, TOP)
    del columns["xcore.b9"]
    with pytest.raises(bench.BenchError, match="b9"):
        model_bench.node_differences(columns)


# ----------------------------------------------------------------------
# Waveform files and records
# ----------------------------------------------------------------------

def test_copy_record_from_three_files(tmp_path):
    races = {}
    for name, lead in (("zero", 2.0), ("one", -4.0), ("mixed", 7.5)):
        bottom = [top + lead * 1e-12 * (node + 1) for node, top in enumerate(TOP)]
        write_wrdata(tmp_path / f"{name}.txt", race_columns(TOP, bottom))
        races[name] = model_bench.read_wrdata(tmp_path / f"{name}.txt")
    record = model_bench.copy_record(races, 45797)
    assert record["zero_launch_ps"] == pytest.approx(2.0, abs=0.01)
    assert record["one_ps"][15] == pytest.approx(-4.0 * 17, abs=0.01)
    assert len(record["zero_ps"]) == 16 and len(record["one_ps"]) == 16
    assert record["mixed_ps"] == pytest.approx(7.5 * 17, abs=0.01)
    assert record["mixed_challenge"] == 45797


def test_read_wrdata_fails_on_a_garbled_row():
    with pytest.raises(bench.BenchError, match="not numeric"):
        model_bench.read_wrdata(CASES / "wrdata_garbled.txt")


def test_read_wrdata_fails_on_a_missing_file(tmp_path):
    with pytest.raises(bench.BenchError, match="no such"):
        model_bench.read_wrdata(tmp_path / "absent.txt")


def test_read_wrdata_fails_on_a_short_row(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-12 1\n2e-12 1 2\n")
    with pytest.raises(bench.BenchError, match="columns"):
        model_bench.read_wrdata(path)


# ----------------------------------------------------------------------
# Whole bench on deck stand-ins
# ----------------------------------------------------------------------

# Each stand-in draws its die from the seed that the deck was given, as
# ngspice does, so that decks run with one seed repeat a die.
def distinct(seed):
    return EIGHT["copies"][(seed - 1) % len(EIGHT["copies"])]


def one_die(seed):
    return EIGHT["copies"][0]


def near_twin(seed):
    if seed != 8:
        return distinct(seed)
    first = distinct(1)
    return dict(first, zero_ps=first["zero_ps"][:-1] + [first["zero_ps"][-1] - 0.0002])


def twin(seed):
    return distinct(1) if seed == 8 else distinct(seed)


@pytest.fixture
def stand_ins(monkeypatch):
    calls = []
    draw = {"core": distinct}

    def core(folder, header, netlist, seed):
        calls.append(("core", seed))
        return draw["core"](seed)

    def arbiter(folder, header, netlist, seed):
        calls.append(("arbiter", seed))
        return EIGHT["arbiter_offsets_ps"][:model_bench.ARBITERS_PER_DECK]

    def noise(folder, header, netlist, seed):
        calls.append(("noise", seed))
        return {"noise_uv": 120.0, "slew_v_ns": 3.5, "jitter_fs": EIGHT["stage_jitter_fs"]}

    def model(parameters, deltas, seed):
        calls.append(("model", seed))
        return {"sigma_ps": 61.9}

    monkeypatch.setattr(model_bench, "core_deck", core)
    monkeypatch.setattr(model_bench, "arbiter_deck", arbiter)
    monkeypatch.setattr(model_bench, "noise_deck", noise)
    monkeypatch.setattr(model_bench, "run_model", model)
    return calls, draw


def test_bench_gives_each_deck_its_own_seed(stand_ins, tmp_path):
    calls, _ = stand_ins
    note, figures = model_bench.model_bench(tmp_path, "header.spice", "core.spice", 1, "tt")
    assert calls == [("core", seed) for seed in range(1, 9)] + [("arbiter", 9), ("noise", 10), ("model", 1)]
    assert "seeds 1, 2, 3, 4, 5, 6, 7, 8, 9, 10;" in note
    assert figures == {"first_delta_ps": 118.3834, "sigma_ps": 61.9,
                       "stage_noise_est_uv": 120.0, "stage_slew_v_ns": 3.5}
    parameters = json.loads((tmp_path / "model_parameters.json").read_text())
    assert parameters["copies"] == EIGHT["copies"]
    assert parameters["arbiter_offsets_ps"] == EIGHT["arbiter_offsets_ps"][:4]
    assert parameters["stage_jitter_fs"] == EIGHT["stage_jitter_fs"]


def test_samples_never_share_a_seed(stand_ins, tmp_path):
    calls, _ = stand_ins
    for sample in (1, 2, 3):
        folder = tmp_path / str(sample)
        folder.mkdir()
        model_bench.model_bench(folder, "header.spice", "core.spice", sample, "tt")
    seeds = [seed for kind, seed in calls if kind != "model"]
    assert seeds == list(range(1, 31))
    assert [seed for kind, seed in calls if kind == "model"] == [1, 2, 3]


@pytest.mark.parametrize("draw", [one_die, twin])
def test_repeated_die_fails(stand_ins, tmp_path, draw):
    _, draws = stand_ins
    draws["core"] = draw
    with pytest.raises(bench.BenchError, match="same all-zero difference"):
        model_bench.model_bench(tmp_path, "header.spice", "core.spice", 1, "tt")


def test_near_twin_passes(stand_ins, tmp_path):
    _, draws = stand_ins
    draws["core"] = near_twin
    _, figures = model_bench.model_bench(tmp_path, "header.spice", "core.spice", 1, "tt")
    assert figures["first_delta_ps"] == 118.3834


def test_main_fails_on_a_repeated_die(stand_ins, tmp_path, monkeypatch, capsys):
    _, draws = stand_ins
    draws["core"] = twin
    header = tmp_path / "header.spice"
    netlist = tmp_path / "core.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    (tmp_path / "run").mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert model_bench.main([]) == 1
    captured = capsys.readouterr()
    assert "same all-zero difference" in captured.err
    assert " = " not in captured.out
