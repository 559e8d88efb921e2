import re
import subprocess

import pytest

from .conftest import ROOT

DECK = (ROOT / "benches" / "ratio.sp").read_text()
STANDIN = (ROOT / "tests" / "cases" / "ratio" / "standin.sp").read_text()
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def run(folder, err, standin=STANDIN, gain=1e4):
    """The ratio deck on the stand-in at Cs/Ci off by err %, with the KLU solver that the
    sign-off configuration sets; ngspice's result.

    The stand-in's ideal elements leave nodes without a conductance to ground, on which
    ngspice's .ic handling stopped with 'out of memory', so every node gets a 1 Tohm shunt.
    """
    deck = DECK.splitlines()
    text = "\n".join([deck[0], ".option klu rshunt=1e12", ".param vdd=1.8", f".param err={err} gain={gain}", standin] + deck[1:]) + "\n"
    (folder / "ratio.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return subprocess.run(["ngspice", "-b", "ratio.sp"], cwd=folder, capture_output=True, text=True, timeout=300)


def figures(result):
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


@pytest.mark.parametrize("err", [1.05, -1.05, 0.0])
def test_ratio_error_is_read(tmp_path, err):
    result = run(tmp_path, err)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert found["cs_ci_error_pct"] == pytest.approx(err, abs=0.02)
    assert found["cs_ci"] == pytest.approx(32 / 24 * (1 + err / 100), rel=2e-4)
    # each step is Cs/Ci times the 0.12 V input, with the sign of the input
    assert found["step1_mv"] == pytest.approx(120 * found["cs_ci"], rel=2e-3)
    assert found["step2_mv"] == pytest.approx(-120 * found["cs_ci"], rel=2e-3)


def test_virtual_ground_is_taken_into_account(tmp_path):
    # an amplifier of gain 100 leaves about 1.6 mV on the virtual ground, which the plain
    # figure reads as a ratio error of about -4 %; the corrected one does not
    found = figures(run(tmp_path, 0.0, gain=100))
    assert found["cs_ci_plain_error_pct"] < -1
    assert found["cs_ci_error_pct"] == pytest.approx(0, abs=0.2)


def test_missing_virtual_ground_fails(tmp_path):
    broken = STANDIN.replace("vgp", "vgx")
    result = run(tmp_path, 0.0, broken)
    assert "cs_ci_error_pct =" not in result.stdout


SUPPLY = (ROOT / "benches" / "supply.sp").read_text()


def supply(folder, load_ma):
    """The supply deck on the stand-in with a resistor that draws load_ma from VDD."""
    standin = STANDIN.replace(".ends", f"Rload vdd vss {{1.8 / {load_ma}m}}\n.ends")
    deck = SUPPLY.splitlines()
    text = "\n".join([deck[0], ".option klu rshunt=1e12", ".param vdd=1.8 err=0 gain=1e4", standin] + deck[1:]) + "\n"
    (folder / "supply.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return subprocess.run(["ngspice", "-b", "supply.sp"], cwd=folder, capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("load_ma", [1.51, 0.7])
def test_supply_current_is_read(tmp_path, load_ma):
    result = supply(tmp_path, load_ma)
    assert result.returncode == 0, result.stderr
    assert figures(result)["idd_ma"] == pytest.approx(load_ma, rel=1e-3)
    header = (tmp_path / "stage.dat").read_text().split("\n")[0].split()
    assert header[:4] == ["time", "vid", "vod", "vsd"]
