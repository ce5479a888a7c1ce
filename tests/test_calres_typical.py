import importlib.util
import pathlib

import pytest

from model.bench import BenchError

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("calres_typical", ROOT / "benches" / "calres_typical.py")
calres_typical = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(calres_typical)


def deck(switch=1, seed=7, trailer_switch=None):
    trailer_switch = switch if trailer_switch is None else trailer_switch
    return (f"* run\n.param MC_MM_SWITCH={switch}\n.option seed={seed} reltol=1e-4\nxchannel a b medlar_channel\n"
            f".control\nstop when v(trip) > 1.2\ntran 0.1n 17.3u 0 2n\nprint residual_pct\n.endc\n"
            f".param vdd=1.8\n.param MC_MM_SWITCH={trailer_switch}\n.end\n")


def test_a_run_without_mismatch_takes_its_own_code():
    assert calres_typical.nominal_deck(deck(switch=0)) is None


def test_a_sample_runs_its_deck_without_mismatch_at_the_nominal_seed():
    nominal = calres_typical.nominal_deck(deck())
    assert "MC_MM_SWITCH=1" not in nominal
    assert nominal.count(".param MC_MM_SWITCH=0") == 2
    assert ".option seed=1 reltol=1e-4" in nominal
    assert "xchannel a b medlar_channel" in nominal


def test_the_calibration_only_control_replaces_the_bench_control():
    nominal = calres_typical.nominal_deck(deck())
    assert "stop when v(trip)" not in nominal and "print residual_pct" not in nominal
    assert f"tran 0.1n {calres_typical.CALIBRATION_END}" in nominal
    assert nominal.count(".control") == 1 and nominal.count(".endc") == 1
    assert nominal.rstrip().endswith(".end")


def test_a_deck_with_two_switch_values_fails():
    with pytest.raises(BenchError):
        calres_typical.nominal_deck(deck(switch=1, trailer_switch=0))


def test_a_deck_without_a_control_section_fails():
    with pytest.raises(BenchError):
        calres_typical.nominal_deck(".param MC_MM_SWITCH=1\n.option seed=3\n.end\n")
