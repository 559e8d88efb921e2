import numpy as np
import pytest

from oroprim.model import delay, stage


@pytest.fixture(scope="module")
def tone():
    return delay.tone()


@pytest.fixture(scope="module")
def found(tone):
    return delay.residues(tone[1])


def test_tone_is_coherent_and_in_band(tone):
    frequency, u = tone
    cycles = frequency * delay.LENGTH / delay.RATE
    assert cycles == round(cycles)
    assert 0 < frequency < delay.RATE / (2 * delay.OSR)
    assert np.max(np.abs(u)) == pytest.approx(delay.AMPLITUDE, rel=1e-3)


def test_one_sample_leaves_the_least_residue(found):
    assert min(found, key=found.get) == 1
    assert found[0] >= 10 * found[1]
    assert found[2] >= 10 * found[1]


def test_residue_at_one_sample_is_the_shaped_quantization_error(tone, found):
    assert found[1] == pytest.approx(delay.quantization_noise(tone[1]), rel=0.01)


def test_both_forms_give_the_stream(tone):
    assert np.array_equal(stage.conventional(tone[1])[0], stage.interleaved(tone[1]).y2)


def test_stream_of_the_wrong_length_is_refused(tone):
    u = tone[1]
    y2 = stage.interleaved(u).y2
    with pytest.raises(ValueError, match="samples"):
        delay.residue(u, y2[:-2], 1)
    with pytest.raises(ValueError, match="even number"):
        delay.residues(u[:-1])


def test_stream_with_a_nan_is_refused(tone):
    u = tone[1]
    y2 = stage.interleaved(u).y2.astype(float)
    y2[100] = np.nan
    with pytest.raises(ValueError, match="finite"):
        delay.residue(u, y2, 1)
    broken = u.copy()
    broken[7] = np.nan
    with pytest.raises(ValueError, match="finite"):
        delay.residues(broken)


@pytest.mark.parametrize("shift", [-1, 1.5, delay.LENGTH])
def test_delay_outside_the_stream_is_refused(tone, shift):
    u = tone[1]
    with pytest.raises(ValueError, match="delay"):
        delay.residue(u, stage.interleaved(u).y2, shift)
