import math
import os
import shutil
import subprocess
import sys

import pytest

from .conftest import ROOT

SCRIPT = ROOT / "benches" / "study" / "comparator_hand.py"
KIT = ROOT / "tests" / "cases" / "comparator_hand"


def run(environment, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, cwd=ROOT,
                          env=dict(environment, PYTHONPATH=str(ROOT)))


def figures(result):
    return {line.split(" = ")[0]: float(line.split(" = ")[1].split()[0]) for line in result.stdout.splitlines()
            if line.startswith("offset sigma")}


def test_preamplifier_pairs_from_the_kit_parameter():
    result = run(dict(os.environ, PDK_ROOT=str(KIT)), "6")
    assert result.returncode == 0, result.stderr
    # 4 mV um over 8 um2 a device, two devices a pair and two pairs
    assert f"preamplifier at the input: {2 * 4 / math.sqrt(8):.3f} mV" in result.stdout
    assert "offset sigma" in result.stdout


def test_a_higher_gain_lowers_the_latch_share():
    low = run(dict(os.environ, PDK_ROOT=str(KIT)), "3")
    high = run(dict(os.environ, PDK_ROOT=str(KIT)), "12")
    assert figures(low)["offset sigma"] > figures(high)["offset sigma"]


def test_without_the_kit_it_fails():
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run(environment, "6")
    assert result.returncode != 0 and "PDK_ROOT is not set" in result.stderr


def test_a_kit_without_a_parameter_fails(tmp_path):
    shutil.copytree(KIT, tmp_path / "kit")
    models = tmp_path / "kit" / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    models.write_text("\n".join(line for line in models.read_text().splitlines() if "pfet_01v8" not in line))
    result = run(dict(os.environ, PDK_ROOT=str(tmp_path / "kit")), "6")
    assert result.returncode != 0 and "no mismatch parameter for pfet_01v8" in result.stderr


@pytest.mark.parametrize("gain", ["0", "-2", "six"])
def test_a_gain_that_is_not_positive_fails(gain):
    result = run(dict(os.environ, PDK_ROOT=str(KIT)), gain)
    assert result.returncode != 0
