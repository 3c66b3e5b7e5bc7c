# ----------------------------------------------------------------------
# test_ci.py  Open-items print of the CI script
# ----------------------------------------------------------------------
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def pending_command():
    lines = [line for line in (ROOT / ".ci" / "run").read_text().splitlines()
             if "signoff/pending" in line and not line.lstrip().startswith(("#", "echo"))]
    assert len(lines) == 1, lines
    return lines[0]


def run(folder):
    return subprocess.run(["bash", "-c", "set -euo pipefail\n" + pending_command() + "\necho after"],
                          cwd=folder, capture_output=True, text=True)


@pytest.mark.parametrize("text", ["", "\n\n", "# heading only\n"])
def test_an_empty_list_lets_ci_go_on(tmp_path, text):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(text)
    result = run(tmp_path)
    assert result.returncode == 0
    assert result.stdout.endswith("after\n")


def test_rows_are_printed_without_blank_lines(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("guess-race:spec:a   unmet\n\nvariant  later\n")
    result = run(tmp_path)
    assert result.returncode == 0
    assert result.stdout == "guess-race:spec:a   unmet\nvariant  later\nafter\n"


def test_a_missing_list_stops_ci(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "after" not in result.stdout
