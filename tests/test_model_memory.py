# ==============================================================================
# test_model_memory.py : memory figure, capacitor paths and run timing
# ==============================================================================
from pathlib import Path

import pytest

from model import measure
from model.bench import ROOT, Corner
from tb import model_memory


def outputs(previous, residue, digit=1):
    return {"previous": previous, "residue": residue, "odd_digit": digit}


# ------------------------------------------------------------------------------
# Memory
# ------------------------------------------------------------------------------
def test_memory_is_residue_change_over_previous_change():
    value = model_memory.memory(outputs(0.7, 0.3007), outputs(-0.7, 0.2993))
    assert value == pytest.approx(1e-3)


def test_memory_keeps_its_sign():
    assert model_memory.memory(outputs(0.7, 0.29), outputs(-0.7, 0.30)) < 0


def test_memory_refuses_different_digits():
    with pytest.raises(measure.MeasureError):
        model_memory.memory(outputs(0.7, 0.3, digit=1), outputs(-0.7, 0.3, digit=2))


def test_memory_refuses_a_small_or_unknown_swing():
    with pytest.raises(measure.MeasureError):
        model_memory.memory(outputs(0.3, 0.3), outputs(-0.3, 0.3))
    with pytest.raises(measure.MeasureError):
        model_memory.memory(outputs(float("nan"), 0.3), outputs(-0.7, 0.3))


# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
def test_every_stage_has_four_capacitor_paths():
    paths = model_memory.capacitor_paths()
    assert len(paths) == 24
    assert paths["stage1_cf_p_pf"] == "@c.x12.xmdac1.xcfp.c1[capacitance]"
    assert paths["stage4_cs_n_pf"] == "@c.x34.xmdaceven.xcsn.c1[capacitance]"
    assert paths["stage5_cs_p_pf"] == "@c.x56.xmdacodd.xcsp.c1[capacitance]"


def test_deck_takes_the_pair_netlists_without_sizes_of_its_own(tmp_path):
    corner = Corner("tt", 1.8, 27.0, "", Path("header.spice"), Path("cells.spice"), tmp_path)
    deck = model_memory.deck_text(corner)
    assert f'.include "{ROOT}/design/pair12.spice"' in deck
    assert f'.include "{ROOT}/design/pair_miller.spice"' in deck
    pairs = [line for line in deck.splitlines() if line.startswith(("x12 ", "x34 ", "x56 "))]
    assert len(pairs) == 3
    assert not any("wc" in line for line in pairs)


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
def test_outputs_are_read_before_the_phases_fall():
    assert model_memory.PREVIOUS == pytest.approx(model_memory.SECOND_P1[1] - 1e-9)
    assert model_memory.MEASURED == pytest.approx(model_memory.SECOND_P2[1] - 1e-9)
    assert model_memory.MEASURED < model_memory.STOP


def test_full_phases_keep_the_clock_period():
    assert model_memory.SECOND_P2[1] - model_memory.FIRST_P2[1] == pytest.approx(200e-9)
    assert model_memory.SECOND_P2[0] - model_memory.SECOND_P1[1] == pytest.approx(2e-9)


def test_runs_differ_only_in_the_first_sample():
    plus = model_memory.input_points(+1, +1).split()
    minus = model_memory.input_points(-1, +1).split()
    assert plus[1] != minus[1]
    assert plus[-2:] == minus[-2:]
