# ----------------------------------------------------------------------
# test_runs.py  Known answers for the run-folder readers
# ----------------------------------------------------------------------
import pathlib
import shutil

import pytest

from guessrace import runs

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def run_folder(tmp_path, **files):
    """A run folder holding case files under the names that signoff gives them."""
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    for name, case in files.items():
        shutil.copy(CASES / case, folder / name.replace("_", "."))
    return folder


# ----------------------------------------------------------------------
# values.csv
# ----------------------------------------------------------------------

def test_values_by_row_and_corner():
    values = runs.read_values(CASES / "values_known.csv")
    assert len(values) == 6
    flips = runs.row_value(values, "flip_rate", "ss_cold")
    assert flips.value == 1.5625
    assert flips.detail == "mean of 2 samples"
    assert flips.unit == "%"
    assert runs.row_value(values, "flip_rate", "tt").value == 0.0
    assert runs.row_value(values, "sigma_tt", "tt").value == pytest.approx(71.982056)
    startup = runs.row_value(values, "ldo_startup", "tt")
    assert (startup.value, startup.detail, startup.netlist) == (0.8059, "", "schematic")


def test_sample_rows_keep_their_sample():
    values = runs.read_values(CASES / "values_known.csv")
    samples = [value for value in values if value.row == "logic_in_circuit"]
    assert [(value.detail, value.value) for value in samples] == [("sample 1", 0.0), ("sample 2", 2.0)]
    with pytest.raises(runs.RunError):
        runs.row_value(values, "logic_in_circuit", "tt")


def test_absent_row_or_corner():
    values = runs.read_values(CASES / "values_known.csv")
    with pytest.raises(runs.RunError):
        runs.row_value(values, "flip_rate", "ff_hot")
    with pytest.raises(runs.RunError):
        runs.row_value(values, "added_flip", "tt")


@pytest.mark.parametrize("name", [
    "values_garbled.csv", "values_short_line.csv", "values_header.csv", "empty.txt", "no_such_values.csv",
])
def test_garbled_values_fail(name):
    with pytest.raises(runs.RunError):
        runs.read_values(CASES / name)


# ----------------------------------------------------------------------
# Run folders and their figures
# ----------------------------------------------------------------------

def test_run_folders_by_corner_and_sample(tmp_path):
    for name in ("tt_sample_1", "tt_sample_12", "ss_cold_sample_1", "ff_hot"):
        (tmp_path / "reliability" / name).mkdir(parents=True)
    (tmp_path / "reliability" / "notes.txt").write_text("not a run\n")
    found = runs.bench_runs(tmp_path, "reliability")
    assert sorted(found) == [("ff_hot", 0), ("ss_cold", 1), ("tt", 1), ("tt", 12)]
    assert found[("ss_cold", 1)].name == "ss_cold_sample_1"


def test_missing_bench_folder(tmp_path):
    with pytest.raises(runs.RunError, match="has not run"):
        runs.bench_runs(tmp_path, "reliability")


def test_figures_of_a_post_log(tmp_path):
    folder = run_folder(tmp_path, post_log="runs_post.txt")
    assert runs.figure(folder, "flip_percent") == 3.125
    assert runs.figure(folder, "added_flip_percent") == 0.0
    assert runs.figure(folder, "responses") == 32


def test_figure_of_a_command_log(tmp_path):
    folder = run_folder(tmp_path, command_log="runs_command.txt")
    assert runs.figure(folder, "delta_ps") == -43.05


@pytest.mark.parametrize("case, name", [
    ("runs_twice.txt", "flip_percent"), ("runs_word.txt", "flip_percent"), ("runs_post.txt", "hd_percent"),
])
def test_bad_figures_fail(tmp_path, case, name):
    folder = run_folder(tmp_path, post_log=case)
    with pytest.raises(runs.RunError):
        runs.figure(folder, name)


def test_figure_without_logs(tmp_path):
    with pytest.raises(runs.RunError, match="no log"):
        runs.figure(run_folder(tmp_path), "flip_percent")


def test_netlist_of_a_deck_run(tmp_path):
    folder = run_folder(tmp_path, cells_spice="runs_cells.spice")
    assert runs.netlist(folder) == "extracted layout of gr_core, schematic of gr_ldo, gr_rspup"


def test_netlist_of_a_schematic_run(tmp_path):
    folder = run_folder(tmp_path, cells_spice="runs_cells_schematic.spice")
    assert runs.netlist(folder) == "schematic"


def test_netlist_of_a_command_run(tmp_path):
    folder = run_folder(tmp_path, command_log="runs_command.txt", cells_spice="runs_cells.spice")
    assert runs.netlist(folder) == "schematic"


def test_netlist_needs_cells(tmp_path):
    with pytest.raises(runs.RunError):
        runs.netlist(run_folder(tmp_path))


def test_netlist_of_a_command_that_names_none(tmp_path):
    with pytest.raises(runs.RunError):
        runs.netlist(run_folder(tmp_path, command_log="runs_post.txt"))


# ----------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------

def test_wrdata_columns():
    curve = runs.read_table(CASES / "wrdata_startup.txt", ["time", "v(vreg)"])
    assert list(curve) == ["time", "v(vreg)"]
    assert curve["time"][-1] == 1.5e-6
    assert list(curve["v(vreg)"]) == [0.0, 0.12, 0.73, 1.4]


@pytest.mark.parametrize("case, names", [
    ("wrdata_startup.txt", ["time", "v(vout)"]),
    ("wrdata_ragged.txt", ["time", "v(vreg)"]),
    ("empty.txt", ["time"]),
    ("no_such_table.txt", ["time"]),
])
def test_bad_tables_fail(case, names):
    with pytest.raises(runs.RunError):
        runs.read_table(CASES / case, names)


def test_model_deltas():
    deltas = runs.read_deltas(CASES / "model_deltas.txt")
    assert len(deltas) == 16
    assert (deltas[0], deltas[-1]) == (-120.0, 120.0)
    assert deltas.sum() == 0.0
    assert abs(deltas).sum() == 2 * 384.25


@pytest.mark.parametrize("case", ["model_deltas_no_header.txt", "empty.txt", "no_such_deltas.txt"])
def test_bad_model_deltas_fail(case):
    with pytest.raises(runs.RunError):
        runs.read_deltas(CASES / case)
