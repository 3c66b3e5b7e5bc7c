# ----------------------------------------------------------------------
# test_bench.py  Known answers for the schematic command benches
# ----------------------------------------------------------------------
import pathlib
import sys

import pytest

from guessrace import bench, records

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATICS = sorted(path.name for path in (ROOT / "cells").glob("gr_*.spice"))


# ----------------------------------------------------------------------
# Seeds and deck text
# ----------------------------------------------------------------------

def test_deck_seeds_known_values():
    assert [bench.deck_seed(1, deck) for deck in range(2)] == [1, 2]
    assert [bench.deck_seed(2, deck) for deck in range(2)] == [3, 4]
    assert bench.deck_seed(5, 2, decks=3) == 15


def test_deck_seeds_never_repeat():
    seeds = [bench.deck_seed(sample, deck) for sample in range(1, 65) for deck in range(bench.DECKS)]
    assert len(set(seeds)) == len(seeds)


def test_model_deck_seeds():
    assert [bench.deck_seed(1, deck, 10) for deck in range(10)] == list(range(1, 11))
    assert [bench.deck_seed(2, deck, 10) for deck in (0, 9)] == [11, 20]
    seeds = [bench.deck_seed(sample, deck, 10) for sample in range(1, 65) for deck in range(10)]
    assert seeds == list(range(1, 641))


@pytest.mark.parametrize("sample, deck", [(0, 0), (1, -1), (1, bench.DECKS)])
def test_deck_seed_refuses_bad_input(sample, deck):
    with pytest.raises(bench.BenchError):
        bench.deck_seed(sample, deck)


@pytest.mark.parametrize("sample, deck", [(-1, 0), (1, 10), (1, 11)])
def test_model_deck_seed_refuses_bad_input(sample, deck):
    with pytest.raises(bench.BenchError):
        bench.deck_seed(sample, deck, 10)


def test_seed_goes_ahead_of_the_header():
    text = bench.compose("title\n.include $ROOT/cells/gr_top.spice\nr1 a 0 1\n.end\n",
                         "/run/header.spice", seed=7, root="/project", pdk_root="/kit")
    assert text.splitlines() == [
        "title",
        ".option seed=7 seedinfo",
        ".include /run/header.spice",
        ".include /project/cells/gr_top.spice",
        "r1 a 0 1",
        ".end",
    ]


def test_no_seed_of_its_own():
    text = bench.compose("title\n.end\n", "/run/header.spice", root="/project", pdk_root="/kit")
    assert text.splitlines() == ["title", ".include /run/header.spice", ".end"]


@pytest.mark.parametrize("deck", ["* no title\n.end\n", "\n.end\n", "", ".include x\n"])
def test_deck_needs_a_title(deck):
    with pytest.raises(bench.BenchError):
        bench.compose(deck, "/run/header.spice", root="/project", pdk_root="/kit")


def test_unknown_path_variable_fails():
    with pytest.raises(bench.BenchError):
        bench.compose("title\n.include $NOKIT/cells.spice\n", "/h", root="/project", pdk_root="/kit")
    with pytest.raises(bench.BenchError):
        bench.compose("title\n.include $PDK_ROOT/x.spice\n", "/h", root="/project", pdk_root="")


@pytest.mark.parametrize("name", ["hd.sp", "path_mismatch.sp"])
def test_decks_include_every_committed_schematic(name):
    text = bench.compose((ROOT / "benches" / name).read_text(), "/run/header.spice", seed=3,
                         pdk_root="/kit")
    includes = [line.split(None, 1)[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes[0] == "/run/header.spice"
    for schematic in SCHEMATICS:
        assert str(ROOT / "cells" / schematic) in includes
    assert "/kit/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" in includes
    assert "SIGNOFF_NETLIST" not in text
    assert all(pathlib.Path(path).is_file() for path in includes if path.startswith(str(ROOT)))


# ----------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------

def test_clean_log_passes():
    text = (CASES / "ngspice_clean.txt").read_text()
    assert bench.check_log(text, bench.MAY_FAIL["hd"]) == []
    assert bench.check_seed(text, 4) == []


def test_listed_measure_failures_only():
    text = (CASES / "ngspice_clean.txt").read_text()
    problems = bench.check_log(text, frozenset())
    assert problems == ["measure top_rel failed", "measure top_rel failed"]


@pytest.mark.parametrize("line", [
    'Error: RHS "y + 1" invalid',
    "Warning from checkvalid: vector y is not available or has zero length.",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-21: trouble with node",
    "run simulation(s) aborted",
    "Error: measure  vd  find(AT) : out of interval",
    " meas tran rc find v(resp0) at=7e-08 failed!",
    "Error on line 12 : xdut0 vdda 0 ...",
    "Error: unknown subckt: xdut0 ... gr_top",
])
def test_log_trouble_fails(line):
    text = (CASES / "ngspice_clean.txt").read_text() + line + "\n"
    assert bench.check_log(text, bench.MAY_FAIL["hd"]) != []


def test_seed_must_be_the_one_asked_for():
    assert bench.check_seed("Seed value for random number generator is set to 4\n", 3) != []
    assert bench.check_seed("no seed line\n", 3) != []
    both = ("Seed value for random number generator is set to 3\n"
            "Seed value for random number generator is set to 1\n")
    assert bench.check_seed(both, 3) != []


def test_figures_from_log():
    text = "edge_t16 = 3.4e-09\ndelta_ps = -42.805\nlaunch_ps = 184.409\nrace_ns = 2.66392\n"
    assert bench.figures_from_log(text, bench.PATH_FIGURES) == {
        "delta_ps": -42.805, "launch_ps": 184.409, "race_ns": 2.66392}


@pytest.mark.parametrize("text", [
    "launch_ps = 184.409\nrace_ns = 2.66392\n",
    "delta_ps = 1\ndelta_ps = 2\nlaunch_ps = 184.409\nrace_ns = 2.66392\n",
    "delta_ps = nan\nlaunch_ps = 184.409\nrace_ns = 2.66392\n",
    "delta_ps = edge\nlaunch_ps = 184.409\nrace_ns = 2.66392\n",
])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(bench.BenchError):
        bench.figures_from_log(text, bench.PATH_FIGURES)


# ----------------------------------------------------------------------
# Records of several decks
# ----------------------------------------------------------------------

def test_renumber_moves_dies_up():
    text = "# hd races\nrace quiet 2 15 2.5 2.51 10000 0.7 1.8 1.8 0 1.8 0\n"
    assert bench.renumber(text, 3, 3) == [
        "# hd races", "race quiet 5 15 2.5 2.51 10000 0.7 1.8 1.8 0 1.8 0"]
    with pytest.raises(bench.BenchError):
        bench.renumber("race quiet 3 0 2.5 2.51 10000 0.7 1.8 1.8 0 1.8 0\n", 3, 3)


def _die(instance, deltas, complete=True):
    return [records.Race("quiet", instance, index, 2.5 if complete else -1, 2.5 + delta * 1e-6, delta,
                         0.7, 1.8, 1.8, 0.0, 1.8, 0.0) for index, delta in enumerate(deltas)]


def test_repeated_dies_are_found():
    first = _die(0, [1000, -2000, 3000])
    assert bench.repeated_dies(first + _die(4, [1000.4, -2000, 3000])) == [(0, 4)]
    assert bench.repeated_dies(_die(4, [1000, -2000, 3000]) + first) == [(0, 4)]
    assert bench.repeated_dies(first + _die(4, [1000, -2000, 3002])) == []
    assert bench.repeated_dies(first + _die(4, [1000, -2000, 2998])) == []
    assert bench.repeated_dies(_die(0, [0, 0], complete=False) + _die(1, [0, 0], complete=False)) == []


# ----------------------------------------------------------------------
# Whole runs on a stand-in simulator
# ----------------------------------------------------------------------

@pytest.fixture
def run(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.option seed=1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    monkeypatch.setenv("PDK_ROOT", "/kit")
    monkeypatch.setattr(bench, "NGSPICE", (sys.executable, str(CASES / "fake_ngspice.py")))

    def mode(name):
        monkeypatch.setenv("FAKE_NGSPICE_MODE", name)
    return mode


def test_hd_run_merges_its_decks(run, capsys, tmp_path):
    run("good")
    assert bench.main(["hd"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("hd: netlist: schematic")
    assert "seeds 1, 2" in out[0]
    assert out[1:3] == ["hd_percent = 29.1667", "invalid = 0"]
    assert "deck0_first_lead_ps = 10" in out
    assert "deck1_first_lead_ps = 10" in out
    merged, _ = records.read(tmp_path / "run" / "races.txt")
    assert sorted({race.instance for race in merged}) == list(range(6))


@pytest.mark.parametrize("mode, message", [
    ("same_seed", "drew the same mismatch"),
    ("drop_race", "missing"),
    ("error", "invalid"),
    ("exit", "exited with status 3"),
])
def test_hd_run_fails(run, capsys, mode, message):
    run(mode)
    assert bench.main(["hd"]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "hd_percent" not in captured.out


def test_path_mismatch_run(run, capsys):
    run("good")
    assert bench.main(["path_mismatch"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("path_mismatch: netlist: schematic")
    assert out[1:] == ["delta_ps = -42.805", "launch_ps = 184.409", "race_ns = 2.66392"]


@pytest.mark.parametrize("mode", ["error", "exit"])
def test_path_mismatch_run_fails(run, capsys, mode):
    run(mode)
    assert bench.main(["path_mismatch"]) == 1
    assert "delta_ps" not in capsys.readouterr().out


def test_run_needs_its_environment(run, monkeypatch, capsys):
    run("good")
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert bench.main(["path_mismatch"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_usage():
    assert bench.main([]) == 2
    assert bench.main(["nokit"]) == 2


# ----------------------------------------------------------------------
# ngspice's own seed rule
# ----------------------------------------------------------------------

def test_deck_seed_wins_over_the_header_seed(tmp_path):
    deck = ("seed order\n"
            ".param rv = agauss(1k, 100, 1)\n"
            "r1 a 0 {rv}\n"
            "i1 0 a 1m\n"
            ".control\nop\nprint v(a)\n.endc\n.end\n")

    def draw(name, header_seed, seed):
        folder = tmp_path / name
        folder.mkdir()
        header = folder / "header.spice"
        header.write_text(f"* header\n.option seed={header_seed}\n")
        output = bench.run_deck(folder, "seed", bench.compose(deck, header, seed), seed=seed)
        return bench.figures_from_log(output, ["v(a)"])["v(a)"]

    own = draw("own", 1, 7)
    assert own == draw("header", 7, None)
    assert own != draw("other", 1, None)
