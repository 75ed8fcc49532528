import dataclasses
import json
import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import converter_model as model  # noqa: E402
import ideal_loop as loop  # noqa: E402

CASES = ROOT / "tests/cases"
SWEEP = [0.45 * index / 200 for index in range(-200, 201)]


def with_gain(parameters, gain_db):
    gain = 10 ** (gain_db / 20)
    return dataclasses.replace(parameters,
                               first_four=model.Integrator(loop.A1, gain),
                               first_one=model.Integrator(loop.A1, gain),
                               second=model.Integrator(loop.A2, gain))


def mean_error(parameters, levels):
    return sum(model.dc_code(parameters, vin) - loop.FULL_CODE * vin / 0.5 for vin in levels) / len(levels)


def tt_parameters():
    return model.from_blocks(json.loads((CASES / "model_parameters_tt.json").read_text()))


# IDEAL PARAMETERS

def test_ideal_parameters_give_the_ideal_loop_codes():
    parameters = model.ideal()
    for vin in SWEEP:
        assert model.dc_code(parameters, vin) == loop.convert(vin)[0], vin


def test_ideal_parameters_keep_the_offset_of_the_ideal_loop():
    parameters = dataclasses.replace(model.ideal(), offset=0.02)
    for vin in (-0.35, -0.1, 0.0, 0.1, 0.35):
        assert model.dc_code(parameters, vin) == loop.convert(vin, offset=0.02)[0]


def test_sine_codes_sample_the_input_each_cycle():
    parameters = model.ideal()
    times = []

    def source(time):
        times.append(time)
        return 0.0

    model.convert(parameters, source, start=1e-3)
    assert len(times) == loop.CYCLES - loop.RESET_CYCLES
    assert times[0] == pytest.approx(1e-3 + 2.5 * parameters.period)
    assert times[-1] == pytest.approx(1e-3 + 149.5 * parameters.period)


# FINITE GAIN

def test_integrator_leak_and_gain_error():
    # a = 1/3, Cp/Ci = 0.3, A = 1000: D = 1 + 1.6333/1000, pole = 1.0013/D, gain = 1/D
    stage = model.Integrator(1 / 3, 1000.0, 0.3)
    assert stage.pole == pytest.approx(1.0013 / 1.0016333333, rel=1e-9)
    assert stage.step_gain == pytest.approx(1 / 1.0016333333, rel=1e-9)
    assert stage.transfer(0.1, 0.3, 1e-6) == pytest.approx(stage.pole * 0.1 + stage.step_gain * 0.1)


def test_summing_node_parasitic_worsens_the_gain_error():
    bare = model.Integrator(1 / 3, 1000.0, 0.0)
    loaded = model.Integrator(1 / 3, 1000.0, 0.5)
    assert loaded.step_gain < bare.step_gain < 1.0
    assert bare.pole < 1.0 and loaded.pole < 1.0


def test_lower_gain_pulls_codes_towards_zero():
    positive = [0.05 + 0.35 * index / 40 for index in range(41)]
    negative = [-level for level in positive]
    ideal = model.ideal()
    errors = [mean_error(with_gain(ideal, gain_db), positive) for gain_db in (30, 25, 20)]
    assert mean_error(ideal, positive) > errors[0] + 1 > errors[1] + 2 > errors[2] + 4
    assert mean_error(with_gain(ideal, 20), negative) == pytest.approx(-errors[2])


def test_high_gain_changes_no_code_at_the_dc_points():
    parameters = with_gain(model.ideal(), 80)
    for vin in (-0.35, 0.0, 0.35):
        assert model.dc_code(parameters, vin) == loop.convert(vin)[0]


# SETTLING

def test_linear_settling_leaves_exp_of_phase_over_tau():
    stage = model.Integrator(1 / 3, crossover=1e6 / (2 * math.pi))
    assert stage.settling_error(0.2, 3e-6) == pytest.approx(0.2 * math.exp(-3))
    assert stage.settling_error(-0.2, 3e-6) == pytest.approx(-0.2 * math.exp(-3))


def test_slewing_then_settling():
    # tau 1 us, 1 V/us: a 3 V step slews 2 us, then 1 V settles linearly for 2 us
    stage = model.Integrator(1 / 3, crossover=1e6 / (2 * math.pi), slew=1e6)
    assert stage.settling_error(3.0, 4e-6) == pytest.approx(math.exp(-2))
    assert stage.settling_error(-3.0, 1e-6) == pytest.approx(-2.0)
    assert stage.settling_error(0.5, 4e-6) == pytest.approx(0.5 * math.exp(-4))
    instant = model.Integrator(1 / 3, slew=1e6)
    assert instant.settling_error(3.0, 2e-6) == pytest.approx(1.0)
    assert instant.settling_error(-1.0, 2e-6) == 0.0
    assert instant.settling_error(0.0, 2e-6) == 0.0


def test_first_integrator_settling_is_a_coefficient_error_until_it_slews():
    # Linear settling only scales a1, which the CoI code does not see at DC. A slew limit of
    # 0.3 V over the phase bends the larger steps and moves the codes.
    parameters = model.ideal()
    levels = [0.05 + 0.35 * index / 20 for index in range(21)]
    ideal_codes = [loop.convert(vin)[0] for vin in levels]
    linear = model.Integrator(loop.A1, crossover=0.5 / parameters.phase_time)
    slewing = model.Integrator(loop.A1, crossover=5 / parameters.phase_time, slew=0.3 / parameters.phase_time)
    for stage, moved in ((linear, False), (slewing, True)):
        varied = dataclasses.replace(parameters, first_four=stage, first_one=stage)
        codes = [model.dc_code(varied, vin) for vin in levels]
        assert (codes != ideal_codes) is moved


# BLOCK PARAMETERS

def test_block_parameters_map_onto_the_model():
    parameters = tt_parameters()
    assert parameters.offset == pytest.approx(-0.02758056872037915)
    assert parameters.first_four.crossover == pytest.approx(23348850.0)
    assert parameters.first_one.crossover == pytest.approx(6109282.0)
    assert parameters.first(75) is parameters.first_four
    assert parameters.first(76) is parameters.first_one
    assert parameters.noise(75) == pytest.approx((2.1988929705194203e-08, 3.463814736801531e-08))
    assert parameters.noise(76)[1] == pytest.approx(3.637464719600826e-08)
    assert parameters.second.gain == pytest.approx(10 ** (59.3263 / 20))
    assert parameters.first_four.parasitic == pytest.approx(4.4142e-13 / 1.21583e-12, rel=1e-4)


def test_block_parameters_keep_the_dc_codes_close():
    parameters = tt_parameters()
    for vin in (-0.35, 0.0, 0.35):
        assert abs(model.dc_code(parameters, vin) - round(loop.FULL_CODE * vin / 0.5)) <= 12


# NOISE

def test_noise_draws_repeat_with_a_seed():
    parameters = tt_parameters()
    first = model.sine_codes(parameters, 0.25, 998.5, 24, seed=7)
    assert first == model.sine_codes(parameters, 0.25, 998.5, 24, seed=7)
    assert first != model.sine_codes(parameters, 0.25, 998.5, 24, seed=8)


def test_without_a_generator_there_is_no_noise():
    parameters = tt_parameters()
    codes = {model.dc_code(parameters, 0.1234) for _ in range(3)}
    assert len(codes) == 1
    drawn = {model.dc_code(parameters, 0.1234, numpy.random.default_rng(seed)) for seed in range(12)}
    assert len(drawn) > 1


def test_noise_spread_follows_the_variances():
    # 22.6 uV rms at the input is 0.5 code rms, so 200 codes spread by about that
    parameters = tt_parameters()
    generator = numpy.random.default_rng(3)
    codes = numpy.array([model.dc_code(parameters, 0.1234, generator) for _ in range(200)])
    assert 0.25 < codes.std() < 1.2
    quiet = dataclasses.replace(parameters, noise_four=(0.0, 0.0), noise_one=(0.0, 0.0))
    assert len({model.dc_code(quiet, 0.1234, numpy.random.default_rng(seed)) for seed in range(5)}) == 1


# SPECTRUM

def test_sndr_of_two_tones():
    count = 1024
    index = numpy.arange(count)
    record = 1000 * numpy.sin(2 * numpy.pi * 101 * index / count) + 10 * numpy.cos(2 * numpy.pi * 307 * index / count)
    assert model.sndr_db(record + 55, 101) == pytest.approx(40.0, abs=1e-9)
    assert model.sndr_db(record, 307) == pytest.approx(-40.0, abs=1e-9)


def test_sndr_refuses_a_bad_tone_bin():
    with pytest.raises(ValueError):
        model.sndr_db([1, -1] * 16, 16)
    with pytest.raises(ValueError):
        model.sndr_db([1, -1] * 16, 0)
    with pytest.raises(ValueError):
        model.sndr_db([3.0] * 32, 5)


def test_ideal_model_sndr_is_high():
    value, frequency, amplitude = model.sine_test(model.ideal(), seed=None)
    assert frequency == pytest.approx(998.5, abs=0.1)
    assert amplitude == pytest.approx(0.2506, abs=1e-4)
    assert 74 < value < 76
