import pathlib

import numpy as np
import pytest

from oroprim.model import cases, spectrum, stage

CASES = sorted((pathlib.Path(__file__).parent / "cases" / "model").glob("*.txt"))


def test_cases_are_present():
    kinds = [cases.read(path)[0] for path in CASES]
    assert kinds.count("in") >= 10 and kinds.count("out") >= 4


@pytest.mark.parametrize("path", [path for path in CASES if cases.read(path)[0] == "in"], ids=lambda path: path.stem)
def test_forms_agree_on_every_case_in_range(path):
    _, u = cases.read(path)
    assert np.max(np.abs(u)) <= 1.0
    conventional_y, conventional_p = stage.conventional(u)
    run = stage.interleaved(u)
    assert np.array_equal(conventional_y, run.y2)
    assert np.array_equal(conventional_p[0::2], run.p)
    assert not stage.saturates(u)


@pytest.mark.parametrize("path", [path for path in CASES if cases.read(path)[0] == "out"], ids=lambda path: path.stem)
def test_out_of_range_report_is_the_first_parting(path):
    _, u = cases.read(path)
    assert np.max(np.abs(u)) > 1.0
    parting = stage.first_parting(u)
    conventional_y = stage.conventional(u)[0]
    interleaved_y = stage.interleaved(u).y2
    if parting is None:
        assert np.array_equal(conventional_y, interleaved_y)
    else:
        assert np.array_equal(conventional_y[:parting], interleaved_y[:parting])
        assert conventional_y[parting] != interleaved_y[parting]


def test_dc_one_and_a_half_parts_at_sample_three():
    # by hand from p = 0: y2(0) = 0 and y22*(0) = Q[1.5] = 2, so p(2) = 0 + 1.5 - 2 + 1.5 = 1
    # y21(1) = 1, and p(2) + u = 2.5 needs y22* = 3, which Q22 clips to 2: y22 = 1
    # the conventional loop has p(3) = 1 + 1.5 - 1 = 1.5 and y2(3) = 2
    _, u = cases.read(pathlib.Path(__file__).parent / "cases" / "model" / "dc_+1.50.txt")
    assert stage.first_parting(u) == 3


def test_dc_minus_one_and_three_quarters_parts_at_sample_three():
    # p(2) = -1.5 gives y21 = -1, and p(2) + u = -3.25 clips y22* at -2: y22 = -1
    # the conventional loop has p(3) = -1.5 - 1.75 + 1 = -2.25 and y2(3) = -2
    _, u = cases.read(pathlib.Path(__file__).parent / "cases" / "model" / "dc_-1.75.txt")
    assert stage.first_parting(u) == 3


def test_quantizer_levels_and_thresholds():
    x = np.array([-9, -2.5, -2.49, -1.5, -1.49, -0.5, -0.49, 0.49, 0.5, 1.49, 1.5, 2.49, 2.5, 9])
    assert stage.quantize(x).tolist() == [-2, -2, -2, -1, -1, 0, 0, 0, 1, 1, 2, 2, 2, 2]


def test_scaled_thresholds():
    assert stage.quantize([0.45, 0.55], scale=1.0).tolist() == [0, 1]
    assert stage.quantize([0.45, 0.55], scale=0.8).tolist() == [1, 1]


def test_identity_of_the_fed_back_output():
    _, u = cases.read(pathlib.Path(__file__).parent / "cases" / "model" / "uniform.txt")
    run = stage.interleaved(u)
    assert np.array_equal(run.y22 + run.y21, run.y22_star)


def test_trim_codes_from_unit_counts():
    assert stage.k_of_code(4) == 2.0
    assert stage.k_of_code(0) == 1.75
    assert stage.k_of_code(7) == 2.1875
    steps = np.diff([stage.k_of_code(code) for code in range(8)])
    assert np.allclose(steps, 1 / 16)
    assert stage.q22_weight(4) == 1.0
    assert stage.q22_weight(0) == pytest.approx(32 / 28)


@pytest.mark.parametrize("code", [-1, 8, 2.5])
def test_trim_code_out_of_range_is_refused(code):
    with pytest.raises(ValueError, match="trim code"):
        stage.k_of_code(code)


@pytest.mark.parametrize("bad", [[], [[0.1, 0.2]], [0.1, float("nan")], [0.1, float("inf")]])
def test_garbled_input_is_refused(bad):
    with pytest.raises(ValueError):
        stage.conventional(bad)
    with pytest.raises(ValueError):
        stage.interleaved(bad)


def test_odd_length_is_refused_by_the_interleaved_form():
    with pytest.raises(ValueError, match="even number"):
        stage.interleaved([0.1, 0.2, 0.3])


def test_garbled_case_file_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("# range: in\n0.5\nhalf\n")
    with pytest.raises(ValueError, match="bad.txt:3"):
        cases.read(path)
    path.write_text("0.5\n0.25\n")
    with pytest.raises(ValueError, match="no '# range"):
        cases.read(path)
    path.write_text("# range: in\n")
    with pytest.raises(ValueError, match="no sample"):
        cases.read(path)


def test_committed_cases_equal_the_generator(tmp_path):
    cases.write(tmp_path)
    for path in CASES:
        assert (tmp_path / path.name).read_text() == path.read_text()


def test_sndr_of_a_known_sine_in_white_noise():
    fs, length, band = 400e6, 2 ** 16, 10e6
    tone = spectrum.coherent_tone(fs, length, 1e6)
    n = np.arange(length)
    amplitude, sigma = 1.0, 0.01
    y = amplitude * np.sin(2 * np.pi * tone * n / fs) + np.random.default_rng(1).normal(0, sigma, length)
    # the in-band share of white noise is 2 band / fs
    hand = 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * band / fs))
    assert spectrum.sndr(y, fs, band, tone) == pytest.approx(hand, abs=0.2)


def test_sndr_picks_the_strongest_tone_when_none_is_named():
    fs, length, band = 400e6, 2 ** 14, 10e6
    n = np.arange(length)
    low, high = spectrum.coherent_tone(fs, length, 1e6), spectrum.coherent_tone(fs, length, 3e6)
    noise = np.random.default_rng(2).normal(0, 1e-3, length)
    first = np.sin(2 * np.pi * low * n / fs) + 0.1 * np.sin(2 * np.pi * high * n / fs) + noise
    second = 0.1 * np.sin(2 * np.pi * low * n / fs) + np.sin(2 * np.pi * high * n / fs) + noise
    assert spectrum.sndr(first, fs, band) == pytest.approx(spectrum.sndr(first, fs, band, low))
    assert spectrum.sndr(second, fs, band) == pytest.approx(spectrum.sndr(second, fs, band, high))


@pytest.mark.parametrize("bad", [[], [1.0] * 10, [0.0] * 63 + [float("nan")], "abc"])
def test_sndr_refuses_a_garbled_stream(bad):
    with pytest.raises(ValueError):
        spectrum.sndr(bad, 400e6, 10e6)


def test_sndr_refuses_a_tone_outside_the_band():
    y = np.sin(2 * np.pi * np.arange(4096) / 16)
    with pytest.raises(ValueError, match="outside the band"):
        spectrum.sndr(y, 400e6, 10e6, tone=25e6)
