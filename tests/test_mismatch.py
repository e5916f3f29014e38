# ==============================================================================
# test_mismatch.py : gathering of trim mismatch runs
# ==============================================================================
import shutil
from pathlib import Path

import pytest

from model import mismatch
from model.mismatch import MismatchError
from tb import bias_mismatch

RUN = Path(__file__).parent / "cases" / "trim_run"


def test_reads_every_sample():
    samples = mismatch.read_run(RUN)
    assert sorted(samples) == [1, 2, 3]
    assert samples[2] == {"front_amp tail a": -3.0, "front_amp output p": 1.0, "miller_amp 34 tail": 0.0}


def test_statistics_known_answer():
    mean, sigma, limit = mismatch.statistics([2.0, 3.0, 3.0])
    assert mean == pytest.approx(8 / 3)
    assert sigma == pytest.approx((1 / 3) ** 0.5)
    assert limit == pytest.approx(8 / 3 + 3 * (1 / 3) ** 0.5)


def test_worst_source_in_both_orders():
    assert mismatch.worst({"one": -3.0, "two": 2.0}) == ("one", -3.0)
    assert mismatch.worst({"two": 2.0, "one": -3.0}) == ("one", -3.0)


def test_report_table():
    text = bias_mismatch.report(mismatch.read_run(RUN))
    assert "| 1 | 2.00 | front_amp output p | -2.00 |" in text
    assert "| 2 | 3.00 | front_amp tail a | -3.00 |" in text
    assert "| 3 | 3.00 | front_amp output p | +3.00 |" in text
    assert "mean 2.67 %, sigma 0.58 %, mean + 3 sigma 4.40 %" in text
    assert "| front_amp tail a | +0.00 | 2.65 | 7.94 |" in text


def test_missing_sample_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    shutil.rmtree(tmp_path / "run/spec/trim/tt_temp_27_sample_2")
    with pytest.raises(MismatchError, match=r"samples \[2\]"):
        mismatch.read_run(tmp_path / "run")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(MismatchError, match="no sample logs"):
        mismatch.read_run(tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("bias_error_pct", "bias_ua"), "no source errors"),
    (lambda text: text.replace("bias_error_pct = 3", "bias_error_pct = 2.5"), "not the worst"),
    (lambda text: text + text.splitlines()[2] + "\n", "printed twice"),
    (lambda text: "\n".join(line for line in text.splitlines() if "miller" not in line), "same sources"),
])
def test_garbled_log_fails(tmp_path, change, message):
    shutil.copytree(RUN, tmp_path / "run")
    log = tmp_path / "run/spec/trim/tt_temp_27_sample_2/command.log"
    log.write_text(change(log.read_text()))
    with pytest.raises(MismatchError, match=message):
        mismatch.read_run(tmp_path / "run")


def test_output_pair_split():
    samples = {1: {"x output p": 1.0, "x output n": 3.0}, 2: {"x output p": 2.0, "x output n": 2.0},
               3: {"x output p": 4.0, "x output n": 2.0}}
    assert "| x output | +2.33 | 0.58 | 1.00 |" in bias_mismatch.report(samples)


def test_no_pair_no_pair_table():
    assert "Pair" not in bias_mismatch.report(mismatch.read_run(RUN))
