import subprocess
import sys

import pytest

from .conftest import ROOT

SCRIPT = ROOT / "benches" / "study" / "comparator_spread.py"
TEMPLATE = (ROOT / "tests" / "cases" / "comparator_spread" / "run.txt").read_text()


def runs(folder, samples):
    """One run folder a sample; samples gives each run's offsets at every condition and its worst."""
    for k, (offset, worst) in enumerate(samples):
        run = folder / f"tt_sample_{k + 1}"
        run.mkdir()
        (run / "run.log").write_text(TEMPLATE.replace("OFFSET", str(offset)).replace("WORST", str(worst)))
    return folder


def figures(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, cwd=ROOT)
    return result, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines() if " = " in line}


def test_mean_and_sigma_of_the_worst(tmp_path):
    result, found = figures(runs(tmp_path, [(1, 2), (3, 4), (5, 6)]))
    assert result.returncode == 0
    assert found["samples"] == 3
    assert found["worst_mean_mv"] == pytest.approx(4)
    assert found["worst_sigma_mv"] == pytest.approx(2)
    assert found["worst_3sigma_mv"] == pytest.approx(10)


@pytest.mark.parametrize("line", [0, 15])
def test_least_and_greatest_sigma_in_both_orders(tmp_path, line):
    folder = runs(tmp_path, [(1, 1), (3, 1), (1, 1), (3, 1)])
    # one condition of the last run, first or last in the log, spreads further than the others
    log = folder / "tt_sample_4" / "run.log"
    lines = log.read_text().splitlines()
    lines[line] = lines[line].replace("offset 3 mV", "offset 11 mV")
    log.write_text("\n".join(lines) + "\n")
    result, found = figures(folder)
    assert result.returncode == 0
    assert found["sigma_least_mv"] == pytest.approx(1.1547, abs=0.005)
    assert found["sigma_greatest_mv"] == pytest.approx(4.7610, abs=0.005)


def test_a_run_without_its_figure_fails(tmp_path):
    folder = runs(tmp_path, [(1, 2), (3, 4)])
    log = folder / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("offset_mv = 4", ""))
    result, found = figures(folder)
    assert result.returncode != 0 and "no offset_mv" in result.stderr


def test_a_run_short_of_conditions_fails(tmp_path):
    folder = runs(tmp_path, [(1, 2), (3, 4)])
    log = folder / "tt_sample_1" / "run.log"
    log.write_text("\n".join(log.read_text().splitlines()[1:]))
    result, found = figures(folder)
    assert result.returncode != 0 and "15 conditions" in result.stderr


def test_an_empty_folder_fails(tmp_path):
    result, found = figures(tmp_path)
    assert result.returncode != 0 and "no runs" in result.stderr


def test_a_corner_takes_only_its_own_runs(tmp_path):
    folder = runs(tmp_path, [(1, 2), (3, 4), (5, 8)])
    (folder / "tt_sample_2").rename(folder / "ss_cold_sample_1")
    (folder / "tt_sample_3").rename(folder / "ss_cold_sample_2")
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), "ss_cold"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0 and "samples = 2" in result.stdout and "worst_mean_mv = 6.00" in result.stdout


def test_one_sample_has_no_spread(tmp_path):
    folder = runs(tmp_path, [(1, 2)])
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0 and "needs two or more" in result.stderr
