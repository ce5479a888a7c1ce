import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
from tables import worst_text  # noqa: E402


def test_two_sided_row_takes_the_value_nearest_either_limit():
    """0.996 lies 0.096 above 0.9; 0.9982 lies 0.1018 under 1.1 and 0.0982 above 0.9."""
    row = {"min": 0.9, "max": 1.1}
    found = {"tt": [0.9969], "ss_cold": [0.9982], "ss_hot": [0.9973], "ff_cold": [0.9978], "ff_hot": [0.996]}
    assert worst_text(row, found) == "0.996 at ff_hot"
    found["ss_cold"] = [1.095]
    assert worst_text(row, found) == "1.095 at ss_cold"


def test_one_sided_rows_pick_by_their_sense():
    found = {"tt": [61.1], "ff_hot": [54.4], "ss_cold": [66.8]}
    assert worst_text({"min": 20}, found) == "54.4 at ff_hot"
    assert worst_text({"max": 100}, found) == "66.8 at ss_cold"
