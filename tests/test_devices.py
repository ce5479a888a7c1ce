import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = sorted((ROOT / "cells").glob("*.spice"))

# The specification's devices, with their number of terminals
DEVICES = {"sky130_fd_pr__nfet_01v8": 4, "sky130_fd_pr__nfet_01v8_lvt": 4, "sky130_fd_pr__pfet_01v8": 4,
           "sky130_fd_pr__res_high_po": 3, "sky130_fd_pr__cap_mim_m3_1": 2}

# Besides these, an instance may only be a subcircuit defined in cells/, a kit standard cell
# (sky130_fd_sc_hd__*, the logic's cells at the channel's edge), a Cwire_* capacitor for an
# estimated wire load, or an XSPICE element whose model is one of the bridges or the d_cosim
# block that join the channel to its co-simulated logic. Every other line fails.
KIT_CELL = "sky130_fd_sc_hd__"
LOGIC_MODELS = {"adc_bridge", "dac_bridge", "d_cosim"}
DIRECTIVES = {".subckt", ".ends", ".include", ".param", ".model"}


def statements(text):
    """Lines with comments removed and continuations joined, with their line numbers."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:].strip()
        else:
            joined.append([number, line])
    return joined


def definitions(paths):
    allowed, models = dict(DEVICES), set()
    for path in paths:
        for _, line in statements(path.read_text()):
            words = line.split()
            if words[0].lower() == ".subckt" and len(words) > 1:
                allowed[words[1]] = len([word for word in words[2:] if "=" not in word])
            if words[0].lower() == ".model" and len(words) > 2:
                if words[2].split("(")[0] in LOGIC_MODELS:
                    models.add(words[1])
    return allowed, models


def problems(path, allowed, models):
    found = []
    for number, line in statements(path.read_text()):
        words = line.split()
        first = words[0].lower()
        if first.startswith("."):
            ok = first in DIRECTIVES
        elif first[0] == "x":
            *nodes, target = [word for word in words[1:] if "=" not in word] or [""]
            ok = allowed.get(target) == len(nodes) or (target.startswith(KIT_CELL) and nodes != [])
        elif first[0] == "c":
            ok = first.startswith("cwire_") and len(words) == 4
        elif first[0] == "a":
            ok = words[-1] in models
        else:
            ok = False
        if not ok:
            found.append(f"{path.name}:{number}: {line}")
    return found


def test_cells_found():
    assert {path.name for path in CELLS} >= {"medlar_dac.spice", "medlar_channel.spice"}


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.name)
def test_cell_uses_only_allowed_instances(path):
    assert problems(path, *definitions(CELLS)) == []


def test_foreign_devices_rejected():
    case = ROOT / "tests/cases/foreign_device.spice"
    found = problems(case, *definitions(CELLS + [case]))
    assert [entry.split(": ")[1].split()[0] for entry in found] == ["XP", "XR"]


@pytest.mark.parametrize("line", [
    "Rstray a b 10k",
    "Mbare d g s b nfet",
    "C1 a b 1p",
    "Cwire_a a b",
    "Xtwo a sky130_fd_pr__nfet_01v8",
    "xunknown a b medlar_missing",
    "acal [a] [b] cal_undefined",
    ".option klu",
    "Vsource a 0 1",
    "=broken",
])
def test_other_lines_rejected(tmp_path, line):
    path = tmp_path / "case.spice"
    path.write_text(f".subckt case a b\n{line}\n.ends case\n")
    assert len(problems(path, *definitions(CELLS))) == 1
