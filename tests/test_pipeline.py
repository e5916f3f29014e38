# ==============================================================================
# test_pipeline.py : stage equations and codes against known answers
# ==============================================================================
import dataclasses
import math

import numpy as np
import pytest

from model import measure, pipeline

LSB   = measure.FULL_SCALE / 256
IDEAL = pipeline.Parameters.ideal()


def ramp(points_per_code=40):
    """Inputs across the full range, none on a code transition."""
    fraction = (np.arange(points_per_code) + 0.5) / points_per_code
    return -0.8 + LSB * (np.arange(256)[:, None] + fraction[None, :]).ravel()


def nominal_figures(loop_gain_db=200.0):
    figures = {"vref_v": 0.8, "pair12_memory": 0.0, "pair34_memory": 0.0, "pair56_memory": 0.0,
               "flash_trip_high_mv": 400.0, "flash_trip_middle_mv": 0.0, "flash_trip_low_mv": -400.0}
    for k in range(1, 7):
        size = 1.0 if k <= 2 else 0.5
        figures.update({f"stage{k}_cs_p_pf": size, f"stage{k}_cf_p_pf": size,
                        f"stage{k}_cs_n_pf": size, f"stage{k}_cf_n_pf": size,
                        f"stage{k}_gain_db": loop_gain_db + 7.0, f"stage{k}_loop_gain_db": loop_gain_db,
                        f"stage{k}_trip_high_mv": 200.0, f"stage{k}_trip_low_mv": -200.0,
                        f"stage{k}_noise_uv": 0.0})
    return figures


def with_stage(parameters, index, **changes):
    stages = list(parameters.stages)
    stages[index] = dataclasses.replace(stages[index], **changes)
    return dataclasses.replace(parameters, stages=tuple(stages))


def widths(codes, points_per_code):
    """Width of every code in LSB over a uniform ramp, both spans of a code that appears twice."""
    return np.bincount(codes, minlength=256) / points_per_code


# ------------------------------------------------------------------------------
# Stage steps
# ------------------------------------------------------------------------------
def test_stage_digit_edges():
    stage = IDEAL.stages[0]
    volts = np.array([-0.3, -0.2, -0.2 + 1e-9, 0.2, 0.2 + 1e-9, 0.5])
    assert list(pipeline.stage_digit(volts, stage)) == [0, 0, 1, 1, 2, 2]


def test_residue_of_each_digit():
    stage = IDEAL.stages[0]
    assert pipeline.residue(0.3, 2, stage, 0.8) == pytest.approx(-0.2)
    assert pipeline.residue(0.3, 1, stage, 0.8) == pytest.approx(0.6)
    assert pipeline.residue(-0.3, 0, stage, 0.8) == pytest.approx(0.2)


def test_residue_takes_each_side_and_the_loop_gain():
    stage = dataclasses.replace(IDEAL.stages[0], cs_p=1.2, cs_n=1.0, loop_gain_db=20.0)
    # p side 2.2 * 0.05 - 1.2 * 0.4, n side -2.0 * 0.05 + 1.0 * 0.4, and beta A = 10
    assert pipeline.residue(0.1, 2, stage, 0.8) == pytest.approx((-0.37 - 0.3) / 1.1)
    assert stage.closed_loop == pytest.approx(1 / 1.1)


def test_carry_mixes_previous_output():
    assert pipeline.carry(0.5, -0.3, 0.1) == pytest.approx(0.42)
    assert pipeline.carry(0.5, -0.3, 0.0) == 0.5


def test_flash_code_edges():
    volts = np.array([-0.5, -0.4, -0.3, 0.0, 0.1, 0.4, 0.5])
    assert list(pipeline.flash_code(volts, IDEAL.flash)) == [0, 0, 1, 1, 2, 2, 3]


def test_correction_weights():
    digits = np.array([[1] * 6, [2] * 6, [0] * 6, [2, 1, 1, 1, 1, 1], [1, 2, 1, 1, 1, 1], [1, 1, 1, 1, 1, 0]])
    flash = np.array([1, 3, 0, 1, 1, 1])
    assert list(pipeline.correct(digits, flash)) == [127, 255, 0, 191, 159, 125]


# ------------------------------------------------------------------------------
# Ideal part
# ------------------------------------------------------------------------------
def test_ideal_part_is_the_ideal_quantizer():
    volts = ramp()
    assert np.array_equal(pipeline.convert(volts, IDEAL), measure.ideal_code(volts))


def test_ideal_part_clips_beyond_both_ends():
    assert list(pipeline.convert([-2.0, -0.9, -0.8001, 0.8001, 0.9, 2.0], IDEAL)) == [0, 0, 0, 255, 255, 255]


def test_nominal_figures_give_the_ideal_codes():
    parameters = pipeline.Parameters.from_figures(nominal_figures())
    volts = ramp()
    assert np.array_equal(pipeline.convert(volts, parameters), measure.ideal_code(volts))


def test_figures_take_their_units():
    figures = nominal_figures(loop_gain_db=60.0)
    figures.update({"stage2_trip_high_mv": 215.0, "stage4_noise_uv": 120.0, "stage6_cf_n_pf": 0.52,
                    "pair34_memory": 2e-4, "flash_trip_low_mv": -390.0, "unrelated_figure": "text"})
    parameters = pipeline.Parameters.from_figures(figures)
    assert parameters.stages[1].trip_high == pytest.approx(0.215)
    assert parameters.stages[3].noise == pytest.approx(120e-6)
    assert parameters.stages[5].cf_n == pytest.approx(0.52)
    assert parameters.stages[0].closed_loop == pytest.approx(1 / 1.001)
    assert parameters.memory == (0.0, 2e-4, 0.0)
    assert parameters.flash.trip_low == pytest.approx(-0.39)


# ------------------------------------------------------------------------------
# Stage-1 gain error
# ------------------------------------------------------------------------------
# With Cs/Cf = 0.98 the stage-1 residue ends at +-0.396 V below each transition and starts at
# -+0.388 V above it. Codes 159 and 96 then span 0.687 LSB and codes 160 and 95 only 0.040 LSB,
# and every other code 1/0.99 LSB. At Cs/Cf = 0.96 codes 160 and 95 vanish.
def test_gain_one_percent_low_narrows_codes_at_the_transitions():
    points = 200
    found = widths(pipeline.convert(ramp(points), with_stage(IDEAL, 0, cs_p=0.98, cs_n=0.98)), points)
    assert np.all(found > 0)
    assert found[[95, 160]] == pytest.approx([0.040, 0.040], abs=0.01)
    assert found[[96, 159]] == pytest.approx([0.687, 0.687], abs=0.01)
    rest = np.delete(found, [0, 95, 96, 159, 160, 255])
    assert rest == pytest.approx(1 / 0.99, abs=0.01)


def test_gain_two_percent_low_misses_codes_at_the_transitions():
    codes = pipeline.convert(ramp(200), with_stage(IDEAL, 0, cs_p=0.96, cs_n=0.96))
    assert sorted(set(range(256)) - set(codes.tolist())) == [95, 160]


# With Cs/Cf = 1.02 the residue overshoots to +-0.404 V below each transition and restarts at
# -+0.412 V above it, so the code steps back by one at +-0.2 V. Codes 159 and 96 appear on both
# sides (0.990 + 0.950 LSB), codes 160 and 95 span 0.317 + 0.990 LSB, and no code is missing.
def test_gain_one_percent_high_widens_codes_at_the_transitions():
    points = 200
    volts = ramp(points)
    codes = pipeline.convert(volts, with_stage(IDEAL, 0, cs_p=1.02, cs_n=1.02))
    found = widths(codes, points)
    assert np.all(found > 0)
    assert found[[96, 159]] == pytest.approx([1.940, 1.940], abs=0.01)
    assert found[[95, 160]] == pytest.approx([1.307, 1.307], abs=0.01)
    rest = np.delete(found, [0, 95, 96, 159, 160, 255])
    assert rest == pytest.approx(1 / 1.01, abs=0.01)

    falls = np.nonzero(np.diff(codes) < 0)[0]
    assert volts[falls + 1] == pytest.approx([-0.2, 0.2], abs=LSB / points)
    assert list(codes[falls]) == [96, 160]
    assert list(codes[falls + 1]) == [95, 159]


# ------------------------------------------------------------------------------
# Memory of the shared amplifier
# ------------------------------------------------------------------------------
def memory_record():
    """Walks of one code at a time near mid scale, each broken once by a one-sample jump to an end."""
    rng = np.random.default_rng(3)
    codes = []
    for block in range(12):
        low, high, far = (118, 126, 254) if block % 2 == 0 else (130, 138, 1)
        walk = np.clip(low + 4 + np.cumsum(rng.integers(-1, 2, 40)), low, high)
        walk[20] = far
        codes.extend(walk.tolist())
    return -0.8 + (np.array(codes) + 0.5) * LSB


def test_memory_moves_codes_only_after_large_steps():
    volts = memory_record()
    steps = np.abs(np.diff(volts))
    large = np.nonzero(steps > 0.5)[0] + 1
    assert large.size == 24 and steps[steps < 0.5].max() < 0.11

    clean = pipeline.convert(volts, IDEAL)
    held = pipeline.convert(volts, dataclasses.replace(IDEAL, memory=(0.01, 0.0, 0.0)))
    assert np.array_equal(np.nonzero(held != clean)[0], large)

    # the residue is pulled toward the previous output, so a jump up reads one code low
    rising = np.diff(volts)[large - 1] > 0
    assert np.array_equal(clean[large] - held[large], np.where(rising, 1, -1))


def test_memory_scales_with_its_fraction():
    volts = memory_record()
    clean = pipeline.convert(volts, IDEAL)
    half = pipeline.convert(volts, dataclasses.replace(IDEAL, memory=(0.005, 0.0, 0.0)))
    double = pipeline.convert(volts, dataclasses.replace(IDEAL, memory=(0.02, 0.0, 0.0)))
    assert np.array_equal(half, clean)
    assert np.count_nonzero(double != clean) > 24


def test_sample_by_sample_path_matches_the_record_path():
    volts = ramp()
    tiny = dataclasses.replace(IDEAL, memory=(1e-12, 1e-12, 1e-12))
    assert np.array_equal(pipeline.convert(volts, tiny), measure.ideal_code(volts))


# ------------------------------------------------------------------------------
# Parameter checks
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, value", [
    ("stage3_cf_n_pf",       None),
    ("pair34_memory",        math.nan),
    ("stage2_gain_db",       "high"),
    ("vref_v",               math.inf),
    ("stage1_cs_p_pf",       0.0),
    ("stage5_cf_p_pf",       -0.5),
    ("stage6_gain_db",       -1.0),
    ("stage4_loop_gain_db",  -0.5),
    ("pair12_memory",        1.0),
    ("pair56_memory",        -1.0),
    ("vref_v",               0.0),
    ("stage2_noise_uv",      -1.0),
    ("stage4_trip_low_mv",   250.0),
    ("stage1_trip_high_mv",  900.0),
    ("flash_trip_middle_mv", 450.0),
    ("flash_trip_low_mv",    10.0),
    ("stage6_trip_low_mv",   True),
])
def test_bad_figure_is_refused_by_name(name, value):
    figures = nominal_figures()
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(pipeline.ParameterError, match=name):
        pipeline.Parameters.from_figures(figures)


def test_bad_input_record_is_refused():
    for volts in ([], [0.1, math.nan], [[0.1, 0.2]]):
        with pytest.raises(pipeline.InputError):
            pipeline.convert(volts, IDEAL)
    with pytest.raises(pipeline.ParameterError):
        pipeline.convert([0.1], nominal_figures())


# ------------------------------------------------------------------------------
# Comparator offsets
# ------------------------------------------------------------------------------
def offset(parameters, volts, stages=range(6)):
    for index in stages:
        stage = parameters.stages[index]
        parameters = with_stage(parameters, index, trip_high=stage.trip_high + volts,
                                trip_low=stage.trip_low + volts)
    return parameters


def test_offset_within_the_redundancy_is_corrected():
    volts = ramp()
    ideal = measure.ideal_code(volts)
    for shift in (0.05, -0.05):
        stages_only = offset(IDEAL, shift)
        assert measure.code_error(pipeline.convert(volts, stages_only), volts) == 0
        flash = pipeline.Flash(0.4 + shift, shift, -0.4 + shift)
        every = dataclasses.replace(stages_only, flash=flash)
        assert np.max(np.abs(pipeline.convert(volts, every) - ideal)) == 1


def test_offset_beyond_the_redundancy_is_not():
    volts = ramp()
    # a stage-1 trip at 450 mV leaves a residue of up to 0.9 V, 0.1 V past the back end's range
    for shift in (0.25, -0.25):
        assert measure.code_error(pipeline.convert(volts, offset(IDEAL, shift, [0])), volts) == 8


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def noisy(stage, microvolts):
    figures = nominal_figures()
    figures[f"stage{stage}_noise_uv"] = microvolts
    return pipeline.Parameters.from_figures(figures)


def test_noise_off_ignores_the_seed():
    volts = ramp(4)
    parameters = noisy(1, 300.0)
    first = pipeline.convert(volts, parameters, noise=False, seed=1)
    assert np.array_equal(first, pipeline.convert(volts, parameters, noise=False, seed=2))
    assert np.array_equal(first, measure.ideal_code(volts))


def test_noise_repeats_with_its_seed_only():
    volts = ramp(4)
    parameters = noisy(1, 300.0)
    first = pipeline.convert(volts, parameters, seed=1)
    assert np.array_equal(first, pipeline.convert(volts, parameters, seed=1))
    assert not np.array_equal(first, pipeline.convert(volts, parameters, seed=2))
    assert not np.array_equal(first, measure.ideal_code(volts))


def test_noise_is_referred_to_its_own_stage():
    volts = ramp(16)
    ideal = measure.ideal_code(volts)

    def spread(stage, microvolts):
        return np.sqrt(np.mean((pipeline.convert(volts, noisy(stage, microvolts)) - ideal) ** 2))

    # one LSB at the input is two at stage 2 and four at stage 3
    first = spread(1, 6250.0)
    assert spread(2, 12500.0) == pytest.approx(first, rel=0.05)
    assert spread(3, 25000.0) == pytest.approx(first, rel=0.05)
    assert spread(3, 12500.0) < 0.75 * first
