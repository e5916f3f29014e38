# ==============================================================================
# test_logic_vectors.py : logic bench vectors against their generator
# ==============================================================================
import numpy as np

from model import pipeline
from tb import logic_vectors


def rows():
    lines = logic_vectors.OUTPUT.read_text().splitlines()
    return [line.split() for line in lines if not line.startswith("#")]


def test_committed_vectors_equal_the_generator():
    assert logic_vectors.OUTPUT.read_text() == logic_vectors.text()


def test_vectors_reach_every_digit_flash_code_and_both_ends():
    table = rows()
    codes = {int(row[3]) for row in table}
    assert {0, 255} <= codes
    assert codes - {-1} == set(range(256))
    for stage in range(pipeline.STAGES):
        digits = {int(row[0][5 - stage]) + int(row[1][5 - stage]) for row in table}
        assert digits == {0, 1, 2}
    assert {row[2] for row in table} == {"000", "100", "110", "111"}


def test_expected_code_follows_the_skewed_digits():
    """Row k's code from stage 2j+1 and 2j+2 in row k + j and the flash in row k + 3."""
    table = rows()
    for row in range(0, len(table) - logic_vectors.DRAIN, 97):
        digits = [int(table[row + stage // 2][0][5 - stage]) + int(table[row + stage // 2][1][5 - stage])
                  for stage in range(pipeline.STAGES)]
        flash = table[row + logic_vectors.FLASH_DELAY][2].count("1")
        assert int(table[row][3]) == int(pipeline.correct(np.array([digits]), np.array([flash]))[0])
