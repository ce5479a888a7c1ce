import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/mirror_surroundings.py"
CASE = ROOT / "tests/cases/mirror_island.spice"


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True, text=True)


def test_island_reference_finger_is_named():
    result = run(CASE, "--mirror", "gate,in")
    assert result.returncode == 1
    assert "4 fingers, 1 with other surroundings" in result.stdout
    assert result.stdout.split("\n")[1].split() == ["X3"]


def test_output_fingers_alone_pass():
    result = run(CASE, "--mirror", "gate")
    assert result.returncode == 0
    assert "3 fingers, 0 with other surroundings" in result.stdout


def test_island_found_in_either_order(tmp_path):
    lines = CASE.read_text().splitlines()
    reordered = tmp_path / "reordered.spice"
    reordered.write_text("\n".join(lines[:2] + [lines[5], lines[2], lines[3], lines[4]] + lines[6:]) + "\n")
    result = run(reordered, "--mirror", "gate,in")
    assert result.returncode == 1
    assert result.stdout.split("\n")[1].split() == ["X3"]


def test_gate_with_no_finger_fails():
    result = run(CASE, "--mirror", "nothing")
    assert result.returncode == 1
    assert "no finger on these gates" in result.stdout


def test_finger_without_areas_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text().replace("ad=2.61 pd=18.29 as=2.61", "pd=18.29", 1))
    result = run(garbled, "--mirror", "gate")
    assert result.returncode == 1
    assert "no drain or source area" in result.stdout


def test_missing_netlist_fails(tmp_path):
    assert run(tmp_path / "none.spice", "--mirror", "gate").returncode != 0
