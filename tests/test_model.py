import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
from kowsar_measure import MeasureError, code_histogram, missing_codes, sndr_db  # noqa: E402
from kowsar_model import (  # noqa: E402
    BOLTZMANN, compile_model, model_parameters, read_codes, run_model)

CASES = pathlib.Path(__file__).resolve().parent / "cases"
RECORD = 8192
CYCLES = 127
BAND = 512

IDEAL_FIGURES = {f"weight{index}": 2.0 ** index for index in range(8)}
IDEAL_FIGURES.update({
    "weight_dummy": 1.0, "top_gain": 0.9, "csample_top_pf": 2.37,
    "res_zero": 0.0, "top_zero": 0.0, "res_pulse": 0.02, "top_pulse": 0.02 * 256 / 272,
    "noise_estimate_uv": 0.0, "offset_mv": 0.0, "ota_noise_uv": 0.0,
})


# SNDR of a synthetic tone with white noise of known power
def tone(amplitude, sigma, seed=1):
    index = numpy.arange(RECORD)
    noise = numpy.random.default_rng(seed).normal(0, sigma, RECORD)
    return amplitude * numpy.sin(2 * numpy.pi * CYCLES * index / RECORD) + noise


@pytest.mark.parametrize("sigma", [0.01, 0.1])
def test_sndr_of_known_noise(sigma):
    amplitude = 100.0
    # white noise spreads over RECORD/2 bins, BAND of them in the band
    expected = 10 * math.log10(amplitude ** 2 / 2 / (sigma ** 2 * BAND / (RECORD / 2)))
    assert sndr_db(tone(amplitude, sigma), CYCLES, BAND) == pytest.approx(expected, abs=0.5)


def test_sndr_counts_a_harmonic_in_band():
    index = numpy.arange(RECORD)
    clean = tone(100.0, 0.01)
    harmonic = clean + 1.0 * numpy.sin(2 * numpy.pi * 3 * CYCLES * index / RECORD)
    # third harmonic 40 dB down sets the SNDR
    assert sndr_db(harmonic, CYCLES, BAND) == pytest.approx(40.0, abs=0.5)


def test_sndr_needs_a_record():
    with pytest.raises(MeasureError):
        sndr_db(tone(100.0, 0.1)[:1000], CYCLES, BAND)
    with pytest.raises(MeasureError):
        sndr_db(tone(100.0, 0.1), 600, BAND)


# histogram and missing codes
def ramp_codes(per_code=18):
    return [code for code in range(256) for _ in range(per_code)]


def test_full_ramp_misses_nothing():
    assert missing_codes(ramp_codes()) == []


def test_one_missing_code_is_found():
    codes = [code if code != 127 else 128 for code in ramp_codes()]
    assert missing_codes(codes) == [127]
    assert code_histogram(codes)[128] == 36


def test_end_codes_count():
    codes = [code for code in ramp_codes() if code != 0] + [1] * 18
    assert missing_codes(codes) == [0]


def test_short_ramp_fails():
    with pytest.raises(MeasureError):
        missing_codes(ramp_codes(per_code=10))


def test_code_out_of_range_fails():
    with pytest.raises(MeasureError):
        code_histogram([12, 256])


# model output
def test_codes_read():
    assert read_codes(CASES / "model_codes_good.codes", 3) == [128, 129, 127]


@pytest.mark.parametrize("name", ["model_codes_garbled", "model_codes_wide", "model_codes_short",
                                  "model_codes_absent"])
def test_bad_codes_fail(name):
    with pytest.raises(MeasureError):
        read_codes(CASES / f"{name}.codes", 3)


# parameters from figures
def test_parameters_from_figures():
    parameters = model_parameters(IDEAL_FIGURES, 27.0)
    assert parameters["zero"] == pytest.approx(256 / 272)
    assert parameters["fir_offset"] == pytest.approx(0.0, abs=1e-12)
    kelvin = 300.15
    assert parameters["input_noise"] == pytest.approx(math.sqrt(2 * BOLTZMANN * kelvin / 2.37e-12))
    assert parameters["feedback_noise"] == pytest.approx(
        math.sqrt(4 * BOLTZMANN * kelvin / (2.37e-12 / 16)))


def test_offset_and_zero_separate():
    figures = dict(IDEAL_FIGURES, res_zero=0.001, top_zero=0.0015, res_pulse=0.021,
                   top_pulse=0.0015 + 0.9 * 0.02)
    parameters = model_parameters(figures, 27.0)
    assert parameters["zero"] == pytest.approx(0.9)
    assert parameters["fir_offset"] == pytest.approx(0.0015 - 0.9 * 0.001)


def test_flat_impulse_fails():
    with pytest.raises(MeasureError):
        model_parameters(dict(IDEAL_FIGURES, res_pulse=0.0001), 27.0)


# the model itself, noise-free with ideal weights
@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("model"))


def test_level_gives_ideal_mean(program, tmp_path):
    parameters = model_parameters(IDEAL_FIGURES, 27.0)
    codes = run_model(program, tmp_path, "level", parameters, 18,
                      {"stimulus": "level", "level": 0.45})
    assert sum(codes[2:]) / 16 == pytest.approx(243.2, abs=0.1)


def test_slipped_unit_leaves_a_missing_code(program, tmp_path):
    # bit 7 one unit short on both sides, so 255 units in all
    figures = {name: value * 256 / 255 if name.startswith("weight") else value
               for name, value in IDEAL_FIGURES.items()}
    figures["weight7"] = 127 * 256 / 255
    figures["weight_dummy"] = 256 / 255
    codes = run_model(program, tmp_path, "ramp", model_parameters(figures, 27.0), 4680,
                      {"stimulus": "ramp", "from": -0.5 - 2 / 256, "to": 0.5 + 2 / 256},
                      hold_clear=True)
    assert 127 in missing_codes(codes)


def test_missing_parameter_fails(program, tmp_path):
    parameters = model_parameters(IDEAL_FIGURES, 27.0)
    del parameters["zero"]
    with pytest.raises(MeasureError):
        run_model(program, tmp_path, "level", parameters, 18, {"stimulus": "level", "level": 0.0})
