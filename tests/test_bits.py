import subprocess
import sys

import numpy as np
import pytest

from oroprim.model import stage

from .conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import bits  # noqa: E402

CASES = ROOT / "tests" / "cases" / "bits"
VDD = 1.8
LSB22 = 0.144


def thermometer(value):
    """Comparator outputs for an output level of -2 to 2."""
    return [VDD if k < value + 2 else 0.0 for k in range(4)]


def resynchronised(u, y22_circuit):
    """The circuit's y21 when its y22* is y22_circuit, by the model's resynchronised recursion."""
    p, y21 = 0.0, []
    for n, y22 in enumerate(y22_circuit):
        y21.append(int(stage.quantize(p)))
        p += u[2 * n] + u[2 * n + 1] - y22
    return y21


def synthetic(u, y22_circuit=None):
    """A run on a 2.5 ns grid whose outputs are the model's, or follow y22_circuit where given.

    Each input sample holds over the half period in which it is taken, and each output level
    over its whole period.
    """
    periods = len(u) // 2
    result = stage.interleaved(np.array(u))
    y22 = list(result.y22_star) if y22_circuit is None else list(y22_circuit)
    y21 = resynchronised(u, y22)
    time = np.arange(0, periods * bits.PERIOD, 2.5e-9)
    half = np.minimum((time / (bits.PERIOD / 2) + 1e-9).astype(int), 2 * periods - 1)
    period = half // 2
    data = {"time": time, "vid": np.array(u)[half] * bits.VR / bits.K,
            "vod": np.zeros_like(time), "vsd": np.zeros_like(time)}
    for bank, levels in ((21, y21), (22, y22)):
        for k in range(4):
            data[f"y{bank}_{k}"] = np.array([thermometer(levels[n])[k] for n in period])
    return data


def test_equal_streams_agree():
    u = [0.3, 0.2, -0.4, 0.7, 0.9, -0.1, 0.2, 0.2]
    rows = bits.compare(synthetic(u), 4, VDD, LSB22)
    assert bits.mismatches(rows, LSB22) == ([], [])
    assert [row["y22"] for row in rows] == list(stage.interleaved(np.array(u)).y22_star)


def test_resynchronised_to_the_circuits_own_y22():
    # the circuit decides y22* = 1 in period 0 where the model says 0; the model's next
    # state follows the circuit, so only period 0 differs
    u = [0.45, 0.0, 0.0, 0.0, 0.0, 0.0]
    p, circuit = 0.0, []
    for n in range(3):
        circuit.append(1 if n == 0 else int(stage.quantize(p + u[2 * n])))
        p += u[2 * n] + u[2 * n + 1] - circuit[-1]
    rows = bits.compare(synthetic(u, circuit), 3, VDD, LSB22)
    outside, inside = bits.mismatches(rows, LSB22)
    assert [miss[:4] for miss in outside + inside] == [(0, "y22", 1, 0)]
    assert rows[1]["p"] == pytest.approx(0.45 - 1)
    assert rows[1]["y21_model"] == rows[1]["y21"] == -1


@pytest.mark.parametrize("where", ["outside", "inside"])
def test_band_edge(where):
    # a y22* mismatch just past and just inside 30 mV of the 0.5 LSB threshold
    u_value = 0.5 - (0.0301 if where == "outside" else 0.0299) / LSB22
    data = synthetic([u_value, 0.0], np.array([1]))
    outside, inside = bits.mismatches(bits.compare(data, 1, VDD, LSB22), LSB22)
    assert len(outside if where == "outside" else inside) == 1
    assert len(inside if where == "outside" else outside) == 0


def test_distance_picks_the_nearest_threshold_either_side():
    assert bits.distance(0.6) == pytest.approx(0.1)
    assert bits.distance(0.4) == pytest.approx(0.1)
    assert bits.distance(-1.3) == pytest.approx(0.2)
    assert bits.distance(-1.7) == pytest.approx(0.2)


def test_undecided_bit_fails():
    data = synthetic([0.0, 0.0])
    data["y21_1"] = np.full_like(data["time"], VDD / 2)
    with pytest.raises(ValueError, match="neither low nor high"):
        bits.compare(data, 1, VDD, LSB22)


def test_bubble_fails():
    data = synthetic([0.0, 0.0])
    data["y22_0"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="no thermometer code"):
        bits.compare(data, 1, VDD, LSB22)


def test_a_period_past_the_run_fails():
    with pytest.raises(ValueError, match="outside the run"):
        bits.compare(synthetic([0.0, 0.0]), 3, VDD, LSB22)


@pytest.mark.parametrize("case,says", [("wrong_columns", "columns"), ("garbled", "not a row of numbers"),
                                       ("short_row", "values for"), ("time_falls", "does not rise"), ("empty", "no rows")])
def test_bad_files_fail(case, says):
    with pytest.raises(ValueError, match=says):
        bits.read(CASES / f"{case}.dat")


def test_missing_file_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "bits.py"), str(tmp_path / "none.dat")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0 and "bits:" in result.stderr


@pytest.mark.parametrize("gain", [0.85, 1.0, 1.1])
def test_q22_gain_reads_the_summing_node_scale(gain):
    u = [0.3, 0.2, -0.4, 0.7, 0.9, -0.1, 0.2, 0.2]
    rows = bits.compare(synthetic(u), 4, VDD, LSB22)
    for row in rows:
        row["p_circuit"] = row["p"]
        row["q22_circuit"] = gain * (row["p"] + row["u_a"])
    assert bits.q22_gain(rows) == pytest.approx(gain)


def test_q22_gain_needs_a_signal():
    rows = bits.compare(synthetic([0.0, 0.0, 0.0, 0.0]), 2, VDD, LSB22)
    with pytest.raises(ValueError, match="cannot be read"):
        bits.q22_gain(rows)
