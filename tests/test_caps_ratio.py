import re
import subprocess

import pytest

from .conftest import ROOT

DECK = (ROOT / "benches" / "caps_ratio.sp").read_text()
STANDIN = (ROOT / "tests" / "cases" / "caps_ratio" / "standin.sp").read_text()
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def run(folder, err, standin=STANDIN, wrong=0):
    """The caps_ratio deck at tt's supply on the stand-in with Cs/Ci off by err %; ngspice's result."""
    deck = DECK.splitlines()
    text = "\n".join([deck[0], ".param vdd=1.8", f".param err={err} wrong={wrong}", standin] + deck[1:]) + "\n"
    (folder / "caps_ratio.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return subprocess.run(["ngspice", "-b", "caps_ratio.sp"], cwd=folder, capture_output=True, text=True, timeout=120)


def figures(result):
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


@pytest.mark.parametrize("err", [1.01, -1.01, 0.0])
def test_ratio_error_is_read(tmp_path, err):
    result = run(tmp_path, err)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert found["cs_ci_error_pct"] == pytest.approx(err, abs=0.001)
    assert found["side_p_error_pct"] == pytest.approx(err, abs=0.001)
    assert found["cs_ci"] == pytest.approx(32 / 24 * (1 + err / 100), rel=1e-5)


def test_hand_calculation_from_the_unit_counts():
    from oroprim.blocks.stage2.caps import CapsParams

    params = CapsParams()
    # trim code 4 switches the third trim of sampler B, so Cs holds the main units and that trim
    assert (params.sampler + params.trims[2]) / params.ci == pytest.approx(32 / 24)


def test_reversed_ci_reads_its_sign(tmp_path):
    found = figures(run(tmp_path, 0.0, wrong=1))
    assert found["cs_ci_error_pct"] == pytest.approx(-200, abs=0.01)


def test_missing_array_fails(tmp_path):
    result = run(tmp_path, 0.0, STANDIN.replace(".subckt caps ", ".subckt other "))
    assert result.returncode != 0
    assert "cs_ci_error_pct =" not in result.stdout


def test_garbled_array_fails(tmp_path):
    # one port short, so the instances no longer fit the subcircuit
    result = run(tmp_path, 0.0, STANDIN.replace(" ca cb sub", " ca cb"))
    assert result.returncode != 0
    assert "cs_ci_error_pct =" not in result.stdout
